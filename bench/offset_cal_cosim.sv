`timescale 1ps/1fs
// Co-simulation wrapper of offset_cal for one slicer (ngspice d_cosim, Icarus).
// Pins in d_cosim order: inputs [clk rst_n start decision], outputs [trim6..trim0 busy done status1 status0].
// The decision is sampled on clk falling, mid reset phase of a slicer clocked by clk rising, into a
// history whose bit 0 is the newest; trim changes just after clk rising. With MID_CYCLE, offset_cal
// runs on clk falling instead, its trim changes in the slicer's reset phase, and it reads the
// newest decision as it stands at that edge.
module offset_cal_cosim #(
  parameter int DECISIONS = 4,
  parameter int DISCARD   = 5,
  parameter int TIMEOUT   = 200,
  parameter bit MID_CYCLE = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  output logic [6:0] trim,
  output logic       busy,
  output logic       done,
  output logic [1:0] status
);
  logic [7:0] history;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      history <= '0;
    else
      history <= {history[6:0], decision};

  offset_cal cal (
    .clk       (MID_CYCLE ? !clk : clk),
    .rst_n     (rst_n),
    .start     (start),
    .stop      (1'b0),
    .decisions (5'(DECISIONS)),
    .discard   (4'(DISCARD)),
    .timeout   (16'(TIMEOUT)),
    .dec       (MID_CYCLE ? {history[6:0], decision} : history),
    .trim      (trim),
    .busy      (busy),
    .done      (done),
    .status    (status)
  );
endmodule
