`timescale 1ps/1fs
// Two offset_cal_cosim wrappers, for the even and odd slicers of one lane, in one d_cosim instance.
// Icarus runs one design per ngspice process (a second d_cosim instance finds its library in use),
// so a deck with two slicers under calibration uses this module.
module offset_cal_cosim_pair #(
  parameter int DECISIONS = 4,
  parameter int DISCARD   = 5,
  parameter int TIMEOUT   = 200
) (
  input  logic       clk_even,
  input  logic       clk_odd,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision_even,
  input  logic       decision_odd,
  output logic [6:0] trim_even,
  output logic [6:0] trim_odd,
  output logic       busy_even,
  output logic       done_even,
  output logic [1:0] status_even,
  output logic       busy_odd,
  output logic       done_odd,
  output logic [1:0] status_odd
);
  offset_cal_cosim #(.DECISIONS(DECISIONS), .DISCARD(DISCARD), .TIMEOUT(TIMEOUT)) even (
    .clk      (clk_even),
    .rst_n    (rst_n),
    .start    (start),
    .decision (decision_even),
    .trim     (trim_even),
    .busy     (busy_even),
    .done     (done_even),
    .status   (status_even)
  );

  offset_cal_cosim #(.DECISIONS(DECISIONS), .DISCARD(DISCARD), .TIMEOUT(TIMEOUT)) odd (
    .clk      (clk_odd),
    .rst_n    (rst_n),
    .start    (start),
    .decision (decision_odd),
    .trim     (trim_odd),
    .busy     (busy_odd),
    .done     (done_odd),
    .status   (status_odd)
  );
endmodule
