`timescale 1ps/1fs
// TX die's lane logic: one PRBS generator per lane, the spare-lane scatter, the sideband end and
// the 16:8 gear. The word pipeline runs on tx_ck2 from the gated serialiser clock; the sideband,
// word count, park and gate enable run on tx_fck2 from the free-running divider beside the gate.
// tx_rst_n comes from tx_clk's synchroniser, which releases both divider chains on one CK8T edge,
// so every clock here starts after it and the logic has no synchroniser of its own. Sideband bit
// 15 selects half speed (the serialiser's root from CK8T / 2).
module tx_logic #(
  parameter int LANES = 17,
  parameter int BLOCK = 256
) (
  input  logic                  tx_ck2,
  input  logic                  tx_fck2,
  input  logic                  tx_rst_n,
  input  logic [15:0]           sb_from_rx,
  output logic [LANES-1:0][7:0] tx_d,
  output logic [LANES-1:0][3:0] tx_drv_en,
  output logic [LANES-1:0]      tx_park,
  output logic                  tx_ck_en,
  output logic                  tx_half
);
  logic                   tx_wck, tx_fwck;
  logic [1:0]             tx_order;
  logic                   tx_remap_valid;
  logic [4:0]             tx_remap_lane;
  logic [LANES-1:0][15:0] tx_stream, tx_physical, tx_word;
  logic                   word_ck_en, fword_start, ck_stop;

  // free-running word clock, in step with tx_gear's
  always_ff @(posedge tx_fck2 or negedge tx_rst_n)
    if (!tx_rst_n) tx_fwck <= 1'b0;
    else           tx_fwck <= ~tx_fwck;

  // one generator per product lane, and one for the spare while it trains
  for (genvar p = 0; p < LANES; p++) begin : g_tx
    prbs_gen #(.SEED(31'h7F00_0000 ^ (31'(p + 1) * 31'h0123_4567))) u_gen (
      .clk(tx_wck), .rst_n(tx_rst_n), .order(tx_order), .word(tx_stream[p]));
  end

  remap #(.LANES(LANES), .WIDTH(16), .SCATTER(1'b1)) u_tx_remap (
    .valid(tx_remap_valid), .lane(tx_remap_lane), .din(tx_stream), .dout(tx_physical));

  tx_ctrl #(.LANES(LANES), .BLOCK(BLOCK)) u_tx_ctrl (
    .clk(tx_fwck), .rst_n(tx_rst_n), .wclk(tx_wck), .wrst_n(tx_rst_n), .sb_from_rx(sb_from_rx),
    .prbs_word(tx_physical), .order(tx_order), .remap_valid(tx_remap_valid),
    .remap_lane(tx_remap_lane), .word(tx_word), .park(tx_park), .drv_en(tx_drv_en),
    .ck_en(word_ck_en), .half(tx_half));

  // The stop flop takes tx_ctrl's enable on the tx_fck2 edge halfway through each free word, one
  // tx_fck2 cycle after tx_fwck moved it. tx_clk retimes it through the free chain into the gate,
  // which then stops the root right after bit 15 of a word and restarts it whole words later. Reset
  // leaves the gate open: tx_clk holds both divider chains at their preset until they start together.
  always_ff @(posedge tx_fck2 or negedge tx_rst_n)
    if (!tx_rst_n) begin
      fword_start <= 1'b1;
      ck_stop     <= 1'b0;
    end else begin
      fword_start <= ~fword_start;
      if (!fword_start)
        ck_stop <= !word_ck_en;
    end

  assign tx_ck_en = !ck_stop;

  tx_gear #(.LANES(LANES)) u_tx_gear (
    .tx_ck2(tx_ck2), .rst_n(tx_rst_n), .word(tx_word), .wck(tx_wck), .tx_d(tx_d));
endmodule
