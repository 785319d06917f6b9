`timescale 1ps/1fs
// Ondrel lane logic: the TX die's word path and sideband end, and the RX die's lanes, sequencer
// and registers. The TX die runs on tx_ck2 and its word clock; the RX die on ref_ck (sequencer,
// registers, clock detect), rx_wck (every lane after its FIFO) and each lane's rx_ck2 and word
// clock. The two dies meet only through the sideband.
module lane_logic #(parameter int LANES = 17) (
  // TX die
  input  logic                   tx_ck2,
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
  input  logic [LANES-1:0]       rx_ck2,
  input  logic [LANES-1:0][7:0]  rx_q,
  output logic [LANES-1:0][63:0] pi_ta, pi_tb,
  output logic [LANES-1:0]       pi_sea, pi_soa, pi_seb, pi_sob,
  output logic [LANES-1:0]       cks_en,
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
  localparam int CFG_BITS = 80;

  // RX step commands, as sent by seq
  localparam logic [2:0] RX_NONE = 3'd0, RX_CAL = 3'd1, RX_TRAIN = 3'd2, RX_ALIGN = 3'd3,
                         RX_MARK = 3'd4, RX_VERIFY = 3'd5, RX_CHECK = 3'd6;
  localparam logic [2:0] EYE_NO_OTHER = 3'd5;

  // idle and half speed are not built: clocks run, full rate
  assign tx_ck_en = 1'b1;
  assign tx_half  = 1'b0;
  assign rx_half  = 1'b0;

  // TX die
  logic                   tx2_rst_n, txw_rst_n, tx_wck;
  logic [1:0]             tx_order;
  logic                   tx_remap_valid;
  logic [4:0]             tx_remap_lane;
  logic [LANES-1:0][15:0] tx_stream, tx_physical, tx_word;

  rst_sync u_tx2_rst (.clk(tx_ck2), .rst_n(tx_rst_n), .rst_n_out(tx2_rst_n));
  rst_sync u_txw_rst (.clk(tx_wck), .rst_n(tx_rst_n), .rst_n_out(txw_rst_n));

  // one generator per product lane, and one for the spare while it trains
  for (genvar p = 0; p < LANES; p++) begin : g_tx
    prbs_gen #(.SEED(31'h7F00_0000 ^ (31'(p + 1) * 31'h0123_4567))) u_gen (
      .clk(tx_wck), .rst_n(txw_rst_n), .order(tx_order), .word(tx_stream[p]));
  end

  remap #(.LANES(LANES), .WIDTH(16), .SCATTER(1'b1)) u_tx_remap (
    .valid(tx_remap_valid), .lane(tx_remap_lane), .din(tx_stream), .dout(tx_physical));

  tx_ctrl #(.LANES(LANES)) u_tx_ctrl (
    .clk(tx_wck), .rst_n(txw_rst_n), .sb_from_rx(sb_from_rx), .prbs_word(tx_physical),
    .order(tx_order), .remap_valid(tx_remap_valid), .remap_lane(tx_remap_lane),
    .word(tx_word), .park(tx_park), .drv_en(tx_drv_en));

  tx_gear #(.LANES(LANES)) u_tx_gear (
    .tx_ck2(tx_ck2), .rst_n(tx2_rst_n), .word(tx_word), .wck(tx_wck), .tx_d(tx_d));

  // RX die, ref_ck
  logic        ref_rst_n, wck_rst_n;
  logic        restart, hold;
  logic [1:0]  prbs_order;
  logic [4:0]  cal_decisions;
  logic [3:0]  cal_discard, eye_discard, lock_words, pi_step;
  logic [15:0] cal_timeout, check_words;
  logic [7:0]  eye_words;
  logic [15:0] bias_wait, sb_wait;
  logic [15:0] timeout_clock, timeout_cal, timeout_train, timeout_align, timeout_deskew,
               timeout_check;
  logic        snap_toggle, snap_request, snap_ack, snap_ack_sync;
  logic        win_done, win_pass, clock_ok, clk_restart;
  logic [7:0]  clock_count;
  logic [2:0]  seq_rx_cmd, sb_cmd;
  logic        req_toggle;
  logic [LANES-1:0] ack_toggle, ack_sync, lane_valid, used, failed;
  logic [LANES-1:0][3:0] fail_step;
  logic        remap_valid, fail_lane_valid;
  logic [4:0]  remap_lane, fail_lane;
  logic [31:0] train_time, word_gray, word_gray_sync;
  logic [CFG_BITS-1:0] cfg;

  rst_sync u_ref_rst (.clk(ref_ck), .rst_n(rst_n), .rst_n_out(ref_rst_n));
  rst_sync u_wck_rst (.clk(rx_wck), .rst_n(rst_n), .rst_n_out(wck_rst_n));

  // rx_wck domain results seen from ref_ck
  logic [LANES-1:0][1:0]   cal_status_even, cal_status_odd;
  logic [LANES-1:0][2:0]   eye_status, align_status;
  logic [LANES-1:0]        check_pass, hopped;
  logic [LANES-1:0][7:0]   eye_centre, eye_start, latency;
  logic [LANES-1:0][8:0]   eye_width;
  logic [LANES-1:0][255:0] pass_map;
  logic [LANES-1:0][3:0]   slip;
  logic [LANES-1:0][2:0]   delay;
  logic [LANES-1:0][31:0]  snap_bits, snap_errors;

  clk_det u_clk_det (
    .rx_wck(rx_wck), .wck_rst_n(wck_rst_n), .ref_ck(ref_ck), .ref_rst_n(ref_rst_n),
    .restart(clk_restart), .win_done(win_done), .win_pass(win_pass), .win_count(clock_count));

  sync2 #(.WIDTH(LANES)) u_ack_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(ack_toggle), .q(ack_sync));
  sync2 u_snap_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(snap_ack), .q(snap_ack_sync));
  sync2 #(.WIDTH(32)) u_word_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(word_gray), .q(word_gray_sync));

  seq #(.LANES(LANES)) u_seq (
    .clk(ref_ck), .rst_n(ref_rst_n), .restart(restart), .hold(hold),
    .bias_wait(bias_wait), .sb_wait(sb_wait), .timeout_clock(timeout_clock),
    .timeout_cal(timeout_cal), .timeout_train(timeout_train), .timeout_align(timeout_align),
    .timeout_deskew(timeout_deskew), .timeout_check(timeout_check),
    .win_done(win_done), .win_pass(win_pass), .ack_sync(ack_sync),
    .cal_status_even(cal_status_even), .cal_status_odd(cal_status_odd), .eye_status(eye_status),
    .align_status(align_status), .check_pass(check_pass),
    .state(seq_state), .status(seq_status), .link_active(link_active), .bias_en(bias_en),
    .clock_ok(clock_ok), .clk_restart(clk_restart), .rx_cmd(seq_rx_cmd), .req_toggle(req_toggle),
    .lane_valid(lane_valid), .sb_cmd(sb_cmd), .remap_valid(remap_valid), .remap_lane(remap_lane),
    .used(used), .failed(failed), .fail_step(fail_step), .fail_lane(fail_lane),
    .fail_lane_valid(fail_lane_valid), .train_time(train_time), .snap_request(snap_request));

  regs #(.LANES(LANES)) u_regs (
    .clk(ref_ck), .rst_n(ref_rst_n), .reg_addr(reg_addr), .reg_we(reg_we),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .restart(restart), .hold(hold), .prbs_order(prbs_order), .cal_decisions(cal_decisions),
    .cal_discard(cal_discard), .cal_timeout(cal_timeout), .eye_words(eye_words),
    .eye_discard(eye_discard), .lock_words(lock_words), .pi_step(pi_step),
    .check_words(check_words), .bias_wait(bias_wait), .sb_wait(sb_wait),
    .timeout_clock(timeout_clock), .timeout_cal(timeout_cal), .timeout_train(timeout_train),
    .timeout_align(timeout_align), .timeout_deskew(timeout_deskew),
    .timeout_check(timeout_check), .snap_toggle(snap_toggle), .snap_request(snap_request),
    .snap_ack_sync(snap_ack_sync), .sb_cmd(sb_cmd), .remap_valid(remap_valid),
    .remap_lane(remap_lane), .sb_to_tx(sb_to_tx), .state(seq_state), .status(seq_status),
    .link_active(link_active), .clock_ok(clock_ok), .clock_count(clock_count),
    .clock_pass(win_pass), .fail_lane(fail_lane), .fail_lane_valid(fail_lane_valid),
    .train_time(train_time), .used(used), .failed(failed), .fail_step(fail_step),
    .lane_valid(lane_valid), .word_gray_sync(word_gray_sync),
    .cal_status_even(cal_status_even), .cal_status_odd(cal_status_odd),
    .trim_even(slc_trim_e), .trim_odd(slc_trim_o), .eye_status(eye_status), .code(eye_centre),
    .win_start(eye_start), .win_width(eye_width), .pass_map(pass_map),
    .align_status(align_status), .slip(slip), .hopped(hopped), .latency(latency),
    .delay(delay), .check_pass(check_pass), .snap_bits(snap_bits), .snap_errors(snap_errors));

  assign cfg = {~failed, check_words, pi_step, lock_words, eye_discard, eye_words, cal_timeout,
                cal_discard, cal_decisions, prbs_order};

  // RX die, rx_wck
  logic                go, snap;
  logic [2:0]          cmd;
  logic [CFG_BITS-1:0] cfg_now;
  logic [LANES-1:0]    lane_done, lanes_ok;
  logic [15:0]         run_check_words;
  logic [3:0]          run_pi_step, run_lock_words, run_eye_discard, run_cal_discard;
  logic [7:0]          run_eye_words;
  logic [15:0]         run_cal_timeout;
  logic [4:0]          run_cal_decisions;
  logic [1:0]          run_order;
  logic                start_cal, start_train, start_align, start_mark, start_verify,
                       start_check;

  rx_cmd #(.LANES(LANES), .CFG_BITS(CFG_BITS)) u_rx_cmd (
    .clk(rx_wck), .rst_n(wck_rst_n), .req_toggle(req_toggle), .cmd(seq_rx_cmd), .cfg(cfg),
    .lane_done(lane_done), .snap_toggle(snap_toggle), .go(go), .cmd_now(cmd), .cfg_now(cfg_now),
    .ack_toggle(ack_toggle), .snap(snap), .snap_ack(snap_ack));

  assign {lanes_ok, run_check_words, run_pi_step, run_lock_words, run_eye_discard, run_eye_words,
          run_cal_timeout, run_cal_discard, run_cal_decisions, run_order} = cfg_now;

  assign start_cal    = go && cmd == RX_CAL;
  assign start_train  = go && cmd == RX_TRAIN;
  assign start_align  = go && cmd == RX_ALIGN;
  assign start_mark   = go && cmd == RX_MARK;
  assign start_verify = go && cmd == RX_VERIFY;
  assign start_check  = go && cmd == RX_CHECK;

  logic [LANES-1:0][15:0] fifo_word, aligned_word;
  logic [LANES-1:0]       slip_toggle, hop_req, hop_done, hop_failed, align_done;

  align #(.LANES(LANES)) u_align (
    .clk(rx_wck), .rst_n(wck_rst_n), .start_align(start_align), .start_mark(start_mark),
    .start_verify(start_verify), .clear(start_cal),
    .stop(go && (cmd == RX_NONE || cmd == RX_TRAIN || cmd == RX_CHECK)),
    .lanes_ok(lanes_ok), .word_in(fifo_word), .word_out(aligned_word), .slip(slip),
    .slip_toggle(slip_toggle), .hop_req(hop_req), .hop_done(hop_done), .hop_failed(hop_failed),
    .hopped(hopped), .latency(latency), .delay(delay), .status(align_status), .done(align_done),
    .word_gray(word_gray));

  for (genvar p = 0; p < LANES; p++) begin : g_rx
    logic        lane_wck, lane_wck_rst_n;
    logic [15:0] gear_word;
    logic [7:0]  even_dec, odd_dec, code_req;
    logic        cal_busy_e, cal_busy_o, cal_done_e, cal_done_o;
    logic        pi_busy, reseed, locked, word_err, win_done_lane, eye_done;

    rx_gear u_gear (
      .rx_ck2(rx_ck2[p]), .rst_n(rst_n), .rx_q(rx_q[p]), .slip(slip[p]),
      .slip_toggle(slip_toggle[p]), .wck(lane_wck), .wck_rst_n(lane_wck_rst_n),
      .word(gear_word));

    rx_fifo u_fifo (
      .wclk(lane_wck), .wrst_n(lane_wck_rst_n), .wdata(gear_word), .rclk(rx_wck),
      .rrst_n(wck_rst_n), .rd_hold(1'b0), .rdata(fifo_word[p]));

    // even slicer on even word bits, odd slicer on odd ones, whatever the slip parity
    for (genvar j = 0; j < 8; j++) begin : g_dec
      assign even_dec[j] = fifo_word[p][2 * j];
      assign odd_dec[j]  = fifo_word[p][2 * j + 1];
    end

    offset_cal u_cal_even (
      .clk(rx_wck), .rst_n(wck_rst_n), .start(start_cal), .stop(go && cmd != RX_CAL),
      .decisions(run_cal_decisions), .discard(run_cal_discard), .timeout(run_cal_timeout),
      .dec(even_dec), .trim(slc_trim_e[p]), .busy(cal_busy_e), .done(cal_done_e),
      .status(cal_status_even[p]));

    offset_cal u_cal_odd (
      .clk(rx_wck), .rst_n(wck_rst_n), .start(start_cal), .stop(go && cmd != RX_CAL),
      .decisions(run_cal_decisions), .discard(run_cal_discard), .timeout(run_cal_timeout),
      .dec(odd_dec), .trim(slc_trim_o[p]), .busy(cal_busy_o), .done(cal_done_o),
      .status(cal_status_odd[p]));

    assign slc_cal[p] = cal_busy_e || cal_busy_o;

    prbs_chk u_chk (
      .clk(rx_wck), .rst_n(wck_rst_n), .order(run_order), .word(aligned_word[p]),
      .reseed(reseed), .win_start(start_check), .win_words(run_check_words), .snap(snap),
      .locked(locked), .word_err(word_err), .win_done(win_done_lane),
      .win_pass(check_pass[p]), .snap_bits(snap_bits[p]),
      .snap_errors(snap_errors[p]));

    eye_search u_eye (
      .clk(rx_wck), .rst_n(wck_rst_n), .start(start_train), .hop(hop_req[p]),
      .stop(go && cmd != RX_TRAIN), .words(run_eye_words), .discard(run_eye_discard),
      .lock_words(run_lock_words), .pi_busy(pi_busy), .chk_locked(locked),
      .chk_word_err(word_err), .chk_reseed(reseed), .code_req(code_req),
      .pass_map(pass_map[p]), .centre(eye_centre[p]), .win_start(eye_start[p]),
      .win_width(eye_width[p]), .status(eye_status[p]), .done(eye_done),
      .hop_done(hop_done[p]));

    assign hop_failed[p] = eye_status[p] == EYE_NO_OTHER;

    pi_dec u_pi (
      .clk(rx_wck), .rst_n(wck_rst_n), .code_req(code_req), .step_wait(run_pi_step),
      .ta(pi_ta[p]), .tb(pi_tb[p]), .sea(pi_sea[p]), .soa(pi_soa[p]), .seb(pi_seb[p]),
      .sob(pi_sob[p]), .busy(pi_busy), .ready(cks_en[p]));

    assign lane_done[p] = (cmd == RX_CAL)   ? cal_done_e && cal_done_o :
                          (cmd == RX_TRAIN) ? eye_done :
                          (cmd == RX_ALIGN || cmd == RX_MARK || cmd == RX_VERIFY) ? align_done[p] :
                          (cmd == RX_CHECK) ? win_done_lane : 1'b1;
  end
endmodule
