`timescale 1ps/1fs
// Logic of the lane bench's wake deck: the product's tx_logic, rx_idle and lane_gate on the deck's
// transistor clocks, with the bench's words on the gated TX clocks and a stand-in for seq that
// sends the idle and wake steps to both dies in the first half of a block. The deck's ROM
// (wake_stream.svh, written by bench/wake_scheme.py) holds the bit streams and the start counts.
module wake_cosim #(
  parameter int BLOCK = 32
) (
  input  logic       rst_n,
  input  logic       stream_go,
  input  logic       tx_fck2,
  input  logic       tx_ck2,
  input  logic       tx_root,
  input  logic       ckrx,
  input  logic       rx_fck2,
  output logic       tx_ck_en,
  output logic       tx_park,
  output logic [7:0] tx_d,
  output logic       agg1,
  output logic       agg2,
  output logic       cks_gate,
  output logic       gate_req,
  output logic       chk_hold
);
  `include "wake_stream.svh"

  localparam logic [2:0] CMD_ACTIVE = 3'd4, CMD_IDLE = 3'd5, RX_IDLE = 3'd7;
  localparam logic [15:0] SB_ACTIVE = {1'b0, 4'hF, 1'b0, 5'd0, 2'd0, CMD_ACTIVE};
  localparam logic [15:0] SB_IDLE = {1'b0, 4'hF, 1'b0, 5'd0, 2'd0, CMD_IDLE};

  logic [1:0][7:0]  logic_d;
  logic [1:0][3:0]  drv_en;
  logic [1:0]       park;
  logic             half;
  logic [15:0]      sideband;
  logic [2:0]       rx_div;
  logic             rx_wck, rx_go;
  logic [31:0]      rx_count;
  logic [31:0]      byte_index, agg_index;

  // TX die: lane 0 carries the bench's words, lane 1 is the parked spare
  tx_logic #(.LANES(2), .BLOCK(BLOCK)) u_tx (
    .tx_ck2(tx_ck2), .tx_fck2(tx_fck2), .tx_rst_n(rst_n), .sb_from_rx(sideband), .tx_d(logic_d),
    .tx_drv_en(drv_en), .tx_park(park), .tx_ck_en(tx_ck_en), .tx_half(half));

  // The link has run for a while and seq has sent the idle step: at the reset's release the
  // sideband filter holds IDLE after ACTIVE, so tx_ctrl takes the step on its first word, and the
  // word count stands at TX_START. Forced once, then left to the logic.
  initial begin
    @(negedge rst_n);
    @(posedge rst_n);
    force u_tx.u_tx_ctrl.u_sb_sync.meta = SB_IDLE;
    force u_tx.u_tx_ctrl.u_sb_sync.q = SB_IDLE;
    force u_tx.u_tx_ctrl.sb_last = SB_IDLE;
    force u_tx.u_tx_ctrl.sb = SB_IDLE;
    force u_tx.u_tx_ctrl.same_count = 2'd3;
    force u_tx.u_tx_ctrl.cmd_last = CMD_ACTIVE;
    force u_tx.u_tx_ctrl.count = 32'(TX_START);
    #1;
    release u_tx.u_tx_ctrl.u_sb_sync.meta;
    release u_tx.u_tx_ctrl.u_sb_sync.q;
    release u_tx.u_tx_ctrl.sb_last;
    release u_tx.u_tx_ctrl.sb;
    release u_tx.u_tx_ctrl.same_count;
    release u_tx.u_tx_ctrl.cmd_last;
    release u_tx.u_tx_ctrl.count;
  end

  assign tx_park = park[0];

  // bench words on the gated clocks
  always_ff @(negedge tx_ck2 or negedge rst_n)
    if (!rst_n)          byte_index <= '0;
    else if (stream_go)  byte_index <= byte_index + 32'd1;

  always_ff @(negedge tx_ck2 or negedge rst_n)
    if (!rst_n)          tx_d <= '0;
    else if (stream_go)  tx_d <= VICTIM[8 * byte_index +: 8];

  always @(posedge tx_root or negedge tx_root or negedge rst_n)
    if (!rst_n)          agg_index <= 32'(AGG_START);
    else if (stream_go)  agg_index <= agg_index + 32'd1;

  assign agg1 = stream_go && !tx_park && AGG1[agg_index];
  assign agg2 = stream_go && !tx_park && AGG2[agg_index];

  // RX die: word clock CKRX / 8 and the word count from the lane's latency
  always_ff @(posedge ckrx or negedge rst_n)
    if (!rst_n) rx_div <= 3'(RX_DIV_START);
    else        rx_div <= rx_div + 3'd1;

  assign rx_wck = rx_div[2];

  always_ff @(posedge rx_wck or negedge rst_n)
    if (!rst_n) rx_count <= 32'(RX_START);
    else        rx_count <= rx_count + 32'd1;

  // seq stand-in: the idle step (sent before the deck) to rx_idle, then the wake step in the first
  // half of a block
  always_ff @(posedge rx_wck or negedge rst_n)
    if (!rst_n) begin
      rx_go    <= 1'b0;
      sideband <= SB_IDLE;
    end else begin
      rx_go <= (rx_count + 32'd1 == 32'(IDLE_AT)) || (rx_count + 32'd1 == 32'(WAKE_AT));
      if (rx_count + 32'd1 == 32'(IDLE_AT))
        sideband <= SB_IDLE;
      if (rx_count + 32'd1 == 32'(WAKE_AT))
        sideband <= SB_ACTIVE;
    end

  rx_idle #(.BLOCK(BLOCK)) u_idle (
    .clk(rx_wck), .rst_n(rst_n), .go(rx_go), .cmd(RX_IDLE), .word_count(rx_count), .idle_ack(),
    .chk_hold(chk_hold), .gate_req(gate_req));

  lane_gate u_gate (
    .rx_wck(rx_wck), .wck_rst_n(rst_n), .gate_req(gate_req), .delay(3'(GATE_DELAY)),
    .rx_fck2(rx_fck2), .rst_n(rst_n), .cks_gate(cks_gate));
endmodule
