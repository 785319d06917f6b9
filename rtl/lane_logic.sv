`timescale 1ps/1fs
// Ondrel lane logic for the model and the logic bench: the TX die's logic (tx_logic), and on the
// RX die the common part (rx_common) with one slice (rx_slice) beside each lane. Each of these is
// hardened on its own; the two dies meet only through the sideband. BLOCK is the idle's block of
// words on both dies, 256 in the product.
module lane_logic #(
  parameter int LANES = 17,
  parameter int BLOCK = 256
) (
  // TX die
  input  logic                   tx_ck2,
  input  logic                   tx_fck2,
  input  logic                   tx_rst_n,
  output logic [LANES-1:0][7:0]  tx_d,
  output logic [LANES-1:0][3:0]  tx_drv_en,
  output logic [LANES-1:0]       tx_park,
  output logic                   tx_ck_en,
  output logic                   tx_half,
  input  logic [15:0]            sb_from_rx,
  // RX die
  input  logic                   ref_ck,
  input  logic                   rst_n,
  input  logic                   rx_wck,
  input  logic                   rx_wck8,
  input  logic [LANES-1:0]       rx_ck2,
  input  logic [LANES-1:0]       rx_fck2,
  input  logic [LANES-1:0][7:0]  rx_q,
  output logic [LANES-1:0][63:0] pi_ta, pi_tb,
  output logic [LANES-1:0]       pi_sea, pi_soa, pi_seb, pi_sob,
  output logic [LANES-1:0]       cks_en,
  output logic [LANES-1:0]       cks_gate,
  output logic                   bias_en,
  output logic [LANES-1:0]       slc_cal,
  output logic [LANES-1:0][6:0]  slc_trim_e,
  output logic [LANES-1:0][6:0]  slc_trim_o,
  output logic                   rx_half,
  output logic [15:0]            sb_to_tx,
  // register port and status, ref_ck domain
  input  logic [11:0]            reg_addr,
  input  logic                   reg_we,
  input  logic [31:0]            reg_wdata,
  output logic [31:0]            reg_rdata,
  output logic [3:0]             seq_state,
  output logic [3:0]             seq_status,
  output logic                   link_active
);
  // rx_common to the slices
  logic                   wck_rst_n, go, snap, mark_first;
  logic [2:0]             cmd;
  logic [1:0]             run_order;
  logic [4:0]             run_cal_decisions;
  logic [3:0]             run_cal_discard, run_eye_discard, run_lock_words, run_pi_step;
  logic [15:0]            run_cal_timeout, run_check_words;
  logic [7:0]             run_eye_words, mark_count, lat_max;
  logic                   idle_ack, chk_hold, gate_req, run_half, fifo_clear;

  // the slices to rx_common
  logic [LANES-1:0]        lane_done, mark_hit, marked, check_pass;
  logic [LANES-1:0][1:0]   cal_status_even, cal_status_odd;
  logic [LANES-1:0][2:0]   eye_status, align_status;
  logic [LANES-1:0][7:0]   latency;
  logic [3:0]              read_addr;
  logic [LANES-1:0][31:0]  read_data;

  tx_logic #(.LANES(LANES), .BLOCK(BLOCK)) u_tx (
    .tx_ck2(tx_ck2), .tx_fck2(tx_fck2), .tx_rst_n(tx_rst_n), .sb_from_rx(sb_from_rx), .tx_d(tx_d),
    .tx_drv_en(tx_drv_en), .tx_park(tx_park), .tx_ck_en(tx_ck_en), .tx_half(tx_half));

  rx_common #(.LANES(LANES), .BLOCK(BLOCK)) u_rx (
    .ref_ck(ref_ck), .rst_n(rst_n), .rx_wck(rx_wck), .rx_wck8(rx_wck8), .bias_en(bias_en), .rx_half(rx_half),
    .sb_to_tx(sb_to_tx), .reg_addr(reg_addr), .reg_we(reg_we), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .seq_state(seq_state), .seq_status(seq_status),
    .link_active(link_active), .wck_rst_n(wck_rst_n), .go(go), .cmd(cmd), .snap(snap),
    .run_order(run_order), .run_cal_decisions(run_cal_decisions),
    .run_cal_discard(run_cal_discard), .run_cal_timeout(run_cal_timeout),
    .run_eye_words(run_eye_words), .run_eye_discard(run_eye_discard),
    .run_lock_words(run_lock_words), .run_pi_step(run_pi_step),
    .run_check_words(run_check_words), .idle_ack(idle_ack), .chk_hold(chk_hold),
    .gate_req(gate_req), .run_half(run_half),
    .fifo_clear(fifo_clear), .lane_done(lane_done), .mark_count(mark_count),
    .lat_max(lat_max), .mark_first(mark_first), .mark_hit(mark_hit), .marked(marked),
    .cal_status_even(cal_status_even), .cal_status_odd(cal_status_odd), .eye_status(eye_status),
    .align_status(align_status), .latency(latency), .check_pass(check_pass),
    .read_addr(read_addr), .read_data(read_data));

  for (genvar p = 0; p < LANES; p++) begin : g_rx
    rx_slice u_slice (
      .rst_n(rst_n), .rx_ck2(rx_ck2[p]), .rx_fck2(rx_fck2[p]), .rx_q(rx_q[p]), .pi_ta(pi_ta[p]), .pi_tb(pi_tb[p]),
      .pi_sea(pi_sea[p]), .pi_soa(pi_soa[p]), .pi_seb(pi_seb[p]), .pi_sob(pi_sob[p]),
      .cks_en(cks_en[p]), .cks_gate(cks_gate[p]), .slc_cal(slc_cal[p]), .slc_trim_e(slc_trim_e[p]),
      .slc_trim_o(slc_trim_o[p]), .rx_wck(rx_wck), .wck_rst_n(wck_rst_n), .go(go), .cmd(cmd),
      .snap(snap), .order(run_order), .cal_decisions(run_cal_decisions),
      .cal_discard(run_cal_discard), .cal_timeout(run_cal_timeout), .eye_words(run_eye_words),
      .eye_discard(run_eye_discard), .lock_words(run_lock_words), .pi_step(run_pi_step),
      .check_words(run_check_words), .idle_ack(idle_ack), .chk_hold(chk_hold),
      .gate_req(gate_req), .half(run_half),
      .fifo_clear(fifo_clear), .lane_done(lane_done[p]), .mark_count(mark_count),
      .lat_max(lat_max), .mark_first(mark_first), .mark_hit(mark_hit[p]), .marked(marked[p]),
      .cal_status_even(cal_status_even[p]), .cal_status_odd(cal_status_odd[p]),
      .eye_status(eye_status[p]), .align_status(align_status[p]),
      .latency(latency[p]), .check_pass(check_pass[p]), .read_addr(read_addr),
      .read_data(read_data[p]));
  end
endmodule
