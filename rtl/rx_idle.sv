`timescale 1ps/1fs
// RX end of an idle, on rx_wck. The idle step takes the next block end S of the RX word count as
// the stop and a second idle step (the wake) the block end W after it as the restart. From these
// it holds the checkers for the W - S words that carry no data and raises the lanes' shared gate
// request inside them. Any other step ends the idle at once.
module rx_idle #(
  parameter int BLOCK = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        go,
  input  logic [2:0]  cmd,
  input  logic [31:0] word_count,
  output logic        idle_ack,
  output logic        chk_hold,
  output logic        gate_req
);
  localparam logic [2:0] RX_IDLE = 3'd7;
  localparam int BLOCK_BITS = $clog2(BLOCK);
  // Each slice delays gate_req by 8 words less its deskew delay, so these counts place every
  // lane's request GATE_FROM words after the stop and GATE_UNTIL before the restart, less its
  // delay. Their sum is 2 modulo 8 words, which keeps the request's fall 4 rx_fck2 cycles from
  // the slice's gate boundary at full rate and 8 at half speed.
  localparam logic [31:0] GATE_LEAD = 32'd8;
  localparam logic [31:0] GATE_FROM = 32'd2;
  localparam logic [31:0] GATE_UNTIL = 32'd16;

  logic [31:0] stop_at, restart_at;
  logic        idle_run, woken, before_stop;

  function automatic logic [31:0] block_end(input logic [31-BLOCK_BITS:0] index);
    return {index + 1'b1, BLOCK_BITS'(0)};
  endfunction

  assign before_stop = (word_count - stop_at) >= 32'h8000_0000;

  // the lanes' answer: the idle step at once, the wake once the checkers run again
  assign idle_ack = !idle_run || !woken;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stop_at    <= '0;
      restart_at <= '0;
      idle_run   <= 1'b0;
      woken      <= 1'b0;
      chk_hold   <= 1'b0;
      gate_req   <= 1'b0;
    end else if (go && cmd == RX_IDLE && !idle_run) begin
      stop_at  <= block_end(word_count[31:BLOCK_BITS]);
      idle_run <= 1'b1;
      woken    <= 1'b0;
    end else if (go && cmd == RX_IDLE && !woken) begin
      // a wake taken before the stop restarts a block after it
      restart_at <= block_end(before_stop ? stop_at[31:BLOCK_BITS] : word_count[31:BLOCK_BITS]);
      woken      <= 1'b1;
    end else if (go) begin
      idle_run <= 1'b0;
      woken    <= 1'b0;
      chk_hold <= 1'b0;
      gate_req <= 1'b0;
    end else if (idle_run) begin
      if (word_count + 32'd1 == stop_at)
        chk_hold <= 1'b1;
      if (word_count + 32'd1 == stop_at + GATE_FROM - GATE_LEAD)
        gate_req <= 1'b1;
      if (woken && word_count + 32'd1 == restart_at - GATE_UNTIL - GATE_LEAD)
        gate_req <= 1'b0;
      if (woken && word_count + 32'd1 == restart_at)
        chk_hold <= 1'b0;
      if (woken && word_count == restart_at + 32'd2)
        idle_run <= 1'b0;
    end
endmodule
