`timescale 1ps/1fs
// RX die's common logic: the sequencer, registers, clock detect and spare remap on ref_ck, and on
// rx_wck the end of the step handshake and the shared part of alignment. It sends each step to
// the lane slices (rx_slice) and reads their results while they hold still, one 32-bit word a
// slice at the address bits it drives to all of them.
module rx_common #(
  parameter int LANES = 17,
  parameter int BLOCK = 256
) (
  input  logic                   ref_ck,
  input  logic                   rst_n,
  input  logic                   rx_wck,
  input  logic                   rx_wck8,
  output logic                   bias_en,
  output logic                   rx_half,
  output logic [15:0]            sb_to_tx,
  // register port and status, ref_ck domain
  input  logic [11:0]            reg_addr,
  input  logic                   reg_we,
  input  logic [31:0]            reg_wdata,
  output logic [31:0]            reg_rdata,
  output logic [3:0]             seq_state,
  output logic [3:0]             seq_status,
  output logic                   link_active,
  // step command and settings to the lanes, rx_wck
  output logic                   wck_rst_n,
  output logic                   go,
  output logic [2:0]             cmd,
  output logic                   snap,
  output logic [1:0]             run_order,
  output logic [4:0]             run_cal_decisions,
  output logic [3:0]             run_cal_discard,
  output logic [15:0]            run_cal_timeout,
  output logic [7:0]             run_eye_words,
  output logic [3:0]             run_eye_discard,
  output logic [3:0]             run_lock_words,
  output logic [3:0]             run_pi_step,
  output logic [15:0]            run_check_words,
  // idle, shared by the lanes
  output logic                   idle_ack,
  output logic                   chk_hold,
  output logic                   gate_req,
  output logic                   run_half,
  output logic                   fifo_clear,
  input  logic [LANES-1:0]       lane_done,
  // marker, shared by the lanes
  output logic [7:0]             mark_count,
  output logic [7:0]             lat_max,
  output logic                   mark_first,
  input  logic [LANES-1:0]       mark_hit,
  input  logic [LANES-1:0]       marked,
  // lane results
  input  logic [LANES-1:0][1:0]   cal_status_even,
  input  logic [LANES-1:0][1:0]   cal_status_odd,
  input  logic [LANES-1:0][2:0]   eye_status,
  input  logic [LANES-1:0][2:0]   align_status,
  input  logic [LANES-1:0][7:0]   latency,
  input  logic [LANES-1:0]        check_pass,
  // register read-back from the slices, ref_ck domain
  output logic [3:0]              read_addr,
  input  logic [LANES-1:0][31:0]  read_data
);
  localparam int CFG_BITS = 80;
  localparam logic [2:0] RX_MARK = 3'd4, RX_VERIFY = 3'd5;

  // ref_ck
  logic        ref_rst_n;
  logic        restart, hold, idle_request, half_request, half_mode, half_switch;
  logic        wck8_rst_n;
  logic [15:0] idle_blocks;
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
  logic [LANES-1:0] ack_toggle, ack_sync, lane_valid, used, failed, lanes_ok;
  logic [LANES-1:0][3:0] fail_step;
  logic        remap_valid, fail_lane_valid;
  logic [4:0]  remap_lane, fail_lane;
  logic [31:0] train_time, word_gray, word_gray_sync, word_ref;
  // rx_wck
  logic [31:0] word_count;
  logic [CFG_BITS-1:0] cfg, cfg_now;

  function automatic logic [31:0] gray_to_bin(input logic [31:0] g);
    logic [31:0] b;
    b[31] = g[31];
    for (int i = 30; i >= 0; i--)
      b[i] = b[i + 1] ^ g[i];
    return b;
  endfunction

  assign word_ref = gray_to_bin(word_gray_sync);

  rst_sync u_ref_rst (.clk(ref_ck), .rst_n(rst_n), .rst_n_out(ref_rst_n));
  rst_sync u_wck_rst (.clk(rx_wck), .rst_n(rst_n), .rst_n_out(wck_rst_n));
  rst_sync u_wck8_rst (.clk(rx_wck8), .rst_n(rst_n), .rst_n_out(wck8_rst_n));

  // clock detect counts the unswitched CKRX / 8 tap, so the speed switch is no lost clock
  clk_det u_clk_det (
    .rx_wck(rx_wck8), .wck_rst_n(wck8_rst_n), .ref_ck(ref_ck), .ref_rst_n(ref_rst_n),
    .restart(clk_restart), .win_done(win_done), .win_pass(win_pass), .win_count(clock_count));

  sync2 #(.WIDTH(LANES)) u_ack_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(ack_toggle), .q(ack_sync));
  sync2 u_snap_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(snap_ack), .q(snap_ack_sync));
  sync2 #(.WIDTH(32)) u_word_sync (.clk(ref_ck), .rst_n(ref_rst_n), .d(word_gray), .q(word_gray_sync));

  seq #(.LANES(LANES), .BLOCK(BLOCK)) u_seq (
    .clk(ref_ck), .rst_n(ref_rst_n), .restart(restart), .hold(hold),
    .idle_request(idle_request), .idle_blocks(idle_blocks), .half_request(half_request),
    .word_count(word_ref),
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
    .fail_lane_valid(fail_lane_valid), .train_time(train_time), .snap_request(snap_request),
    .half_mode(half_mode), .half_switch(half_switch));

  // ck_mux2, the post-PI dividers and the TX mode mux follow the mode directly and switch
  // glitch-free
  assign rx_half = half_mode;

  regs #(.LANES(LANES)) u_regs (
    .clk(ref_ck), .rst_n(ref_rst_n), .reg_addr(reg_addr), .reg_we(reg_we),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .restart(restart), .hold(hold), .prbs_order(prbs_order), .cal_decisions(cal_decisions),
    .cal_discard(cal_discard), .cal_timeout(cal_timeout), .eye_words(eye_words),
    .eye_discard(eye_discard), .lock_words(lock_words), .pi_step(pi_step),
    .check_words(check_words), .bias_wait(bias_wait), .sb_wait(sb_wait),
    .timeout_clock(timeout_clock), .timeout_cal(timeout_cal), .timeout_train(timeout_train),
    .timeout_align(timeout_align), .timeout_deskew(timeout_deskew),
    .timeout_check(timeout_check), .idle_request(idle_request), .half_request(half_request),
    .idle_blocks(idle_blocks),
    .snap_toggle(snap_toggle), .snap_request(snap_request),
    .snap_ack_sync(snap_ack_sync), .sb_cmd(sb_cmd), .remap_valid(remap_valid),
    .remap_lane(remap_lane), .half_mode(half_mode), .sb_to_tx(sb_to_tx), .state(seq_state), .status(seq_status),
    .link_active(link_active), .clock_ok(clock_ok), .clock_count(clock_count),
    .clock_pass(win_pass), .fail_lane(fail_lane), .fail_lane_valid(fail_lane_valid),
    .train_time(train_time), .used(used), .failed(failed), .fail_step(fail_step),
    .lane_valid(lane_valid), .word_count(word_ref), .lane_word(read_data));

  assign read_addr = reg_addr[3:0];

  assign cfg = {~failed, check_words, pi_step, lock_words, eye_discard, eye_words, cal_timeout,
                cal_discard, cal_decisions, prbs_order};

  // rx_wck
  sync2 u_half_sync (.clk(rx_wck), .rst_n(wck_rst_n), .d(half_mode), .q(run_half));
  sync2 u_switch_sync (.clk(rx_wck), .rst_n(wck_rst_n), .d(half_switch), .q(fifo_clear));

  rx_cmd #(.LANES(LANES), .CFG_BITS(CFG_BITS)) u_rx_cmd (
    .clk(rx_wck), .rst_n(wck_rst_n), .req_toggle(req_toggle), .cmd(seq_rx_cmd), .cfg(cfg),
    .lane_done(lane_done), .snap_toggle(snap_toggle), .go(go), .cmd_now(cmd), .cfg_now(cfg_now),
    .ack_toggle(ack_toggle), .snap(snap), .snap_ack(snap_ack));

  assign {lanes_ok, run_check_words, run_pi_step, run_lock_words, run_eye_discard, run_eye_words,
          run_cal_timeout, run_cal_discard, run_cal_decisions, run_order} = cfg_now;

  align_common #(.LANES(LANES)) u_align (
    .clk(rx_wck), .rst_n(wck_rst_n), .start_mark(go && cmd == RX_MARK),
    .start_verify(go && cmd == RX_VERIFY), .lanes_ok(lanes_ok), .marked(marked),
    .latency(latency), .hit(mark_hit), .mark_count(mark_count), .lat_max(lat_max),
    .mark_first(mark_first), .word_count(word_count), .word_gray(word_gray));

  // Idle: the block ends where both dies stop and restart, the checkers' hold over the words
  // between them, and the lanes' gate request.
  rx_idle #(.BLOCK(BLOCK)) u_idle (
    .clk(rx_wck), .rst_n(wck_rst_n), .go(go), .cmd(cmd), .word_count(word_count),
    .idle_ack(idle_ack), .chk_hold(chk_hold), .gate_req(gate_req));
endmodule
