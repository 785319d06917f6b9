`timescale 1ps/1fs
// Phase-compensation FIFO of 4 words, lane word clock to the common RX word clock.
// The read side starts once the first write is seen through a two-flop synchroniser, which
// leaves two to three words between the pointers. Clear, on the read clock, empties the FIFO at
// the half-speed switch and both sides start again. An idle stops the write clock for a multiple
// of 4 words while the read side runs on, so the pointers keep their distance.
module rx_fifo (
  input  logic        wclk,
  input  logic        wrst_n,
  input  logic [15:0] wdata,
  input  logic        rclk,
  input  logic        rrst_n,
  input  logic        clear,
  output logic [15:0] rdata
);
  logic [15:0] mem [4];
  logic [1:0]  wptr, rptr;
  logic        wr_started, rd_started, wr_clear;

  sync2 u_clear_sync (.clk(wclk), .rst_n(wrst_n), .d(clear), .q(wr_clear));

  always_ff @(posedge wclk or negedge wrst_n)
    if (!wrst_n) begin
      for (int i = 0; i < 4; i++)
        mem[i] <= '0;
      wptr       <= '0;
      wr_started <= 1'b0;
    end else if (wr_clear) begin
      wptr       <= '0;
      wr_started <= 1'b0;
    end else begin
      mem[wptr]  <= wdata;
      wptr       <= wptr + 2'd1;
      wr_started <= 1'b1;
    end

  sync2 u_start_sync (.clk(rclk), .rst_n(rrst_n), .d(wr_started), .q(rd_started));

  always_ff @(posedge rclk or negedge rrst_n)
    if (!rrst_n) begin
      rptr  <= '0;
      rdata <= '0;
    end else if (clear) begin
      rptr <= '0;
    end else if (rd_started) begin
      rdata <= mem[rptr];
      rptr  <= rptr + 2'd1;
    end
endmodule
