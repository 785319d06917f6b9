`timescale 1ps/1fs
// Interpolator decoder: moves the applied code one step at a time toward the requested code.
// Subset A takes code c and subset B code c - 32; each subset's thermometer and Gray branch
// selects follow the decoder rule of the PI. A select may only move while its branch carries no
// unit: stepping up across a quadrant boundary the t line moves first and the select one cycle
// later, stepping down the select moves first and the t line one cycle later. The PI's output
// gate opens (ready) only after the lines have taken their reset value on this clock.
module pi_dec (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code_req,
  input  logic [3:0]  step_wait,
  output logic [63:0] ta,
  output logic [63:0] tb,
  output logic        sea,
  output logic        soa,
  output logic        seb,
  output logic        sob,
  output logic        busy,
  output logic        ready
);
  localparam logic [7:0] B_OFFSET = 8'd32;

  // {se, so, t[63:0]} of one subset at subset code s
  function automatic logic [65:0] lines(input logic [7:0] s);
    logic [63:0] t;
    logic [1:0]  sel;
    for (int i = 0; i < 64; i++)
      t[i] = (6'(i) < s[5:0]) ^ s[6];
    case (s[7:6])
      2'd0:    sel = 2'b00;
      2'd1:    sel = 2'b10;
      2'd2:    sel = 2'b11;
      default: sel = 2'b01;
    endcase
    return {sel, t};
  endfunction

  logic [7:0]  code, target, next_code;
  logic        pending, down;
  logic [3:0]  hold;
  logic [65:0] next_a, next_b, target_a, target_b;
  logic        same_selects;

  assign next_code    = (code < code_req) ? code + 8'd1 : code - 8'd1;
  assign next_a       = lines(next_code);
  assign next_b       = lines(next_code - B_OFFSET);
  assign target_a     = lines(target);
  assign target_b     = lines(target - B_OFFSET);
  assign same_selects = (next_a[65:64] == {sea, soa}) && (next_b[65:64] == {seb, sob});
  assign busy         = (code != code_req) || pending;

  // output gate enable, one cycle after the reset's release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ready <= 1'b0;
    else        ready <= 1'b1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code            <= '0;
      target          <= '0;
      pending         <= 1'b0;
      down            <= 1'b0;
      hold            <= '0;
      {sea, soa, ta}  <= lines(8'd0);
      {seb, sob, tb}  <= lines(8'd0 - B_OFFSET);
    end else if (pending) begin
      // second half of a boundary step
      pending <= 1'b0;
      if (down) begin
        code <= target;
        ta   <= target_a[63:0];
        tb   <= target_b[63:0];
      end else begin
        {sea, soa} <= target_a[65:64];
        {seb, sob} <= target_b[65:64];
      end
    end else if (hold != 4'd0) begin
      hold <= hold - 4'd1;
    end else if (code != code_req) begin
      hold   <= (step_wait > 4'd1) ? step_wait - 4'd1 : 4'd0;
      target <= next_code;
      down   <= (next_code < code);
      if (same_selects || next_code > code) begin
        code    <= next_code;
        ta      <= next_a[63:0];
        tb      <= next_b[63:0];
        pending <= !same_selects;
      end else begin
        {sea, soa} <= next_a[65:64];
        {seb, sob} <= next_b[65:64];
        pending    <= 1'b1;
      end
    end
endmodule
