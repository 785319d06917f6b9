`timescale 1ps/1fs
// RX die's logic of one lane, placed beside the lane's analog: the gear and FIFO, both slicers'
// offset calibration, the eye search and interpolator decoder, alignment and the PRBS checker.
// Steps come from rx_common as a one-cycle go with the command and its settings on rx_wck, and the
// results stay here for rx_common to read, one word at a time, while the lane has answered the
// step. In an idle the lane stops its CKS for a multiple of 16 cycles of its free-running rx_fck2
// (64 CKS cycles), inside the TX pause as the lane sees it, so its dividers, slip and FIFO
// pointers stay as they were.
module rx_slice (
  // lane clocks and analog controls
  input  logic         rst_n,
  input  logic         rx_ck2,
  input  logic         rx_fck2,
  input  logic [7:0]   rx_q,
  output logic [63:0]  pi_ta,
  output logic [63:0]  pi_tb,
  output logic         pi_sea,
  output logic         pi_soa,
  output logic         pi_seb,
  output logic         pi_sob,
  output logic         cks_en,
  output logic         cks_gate,
  output logic         slc_cal,
  output logic [6:0]   slc_trim_e,
  output logic [6:0]   slc_trim_o,
  // step command and settings, rx_wck
  input  logic         rx_wck,
  input  logic         wck_rst_n,
  input  logic         go,
  input  logic [2:0]   cmd,
  input  logic         snap,
  input  logic [1:0]   order,
  input  logic [4:0]   cal_decisions,
  input  logic [3:0]   cal_discard,
  input  logic [15:0]  cal_timeout,
  input  logic [7:0]   eye_words,
  input  logic [3:0]   eye_discard,
  input  logic [3:0]   lock_words,
  input  logic [3:0]   pi_step,
  input  logic [15:0]  check_words,
  input  logic         idle_ack,
  input  logic         chk_hold,
  input  logic         gate_req,
  input  logic         half,
  input  logic         fifo_clear,
  output logic         lane_done,
  // marker, shared with the other lanes
  input  logic [7:0]   mark_count,
  input  logic [7:0]   lat_max,
  input  logic         mark_first,
  output logic         mark_hit,
  output logic         marked,
  // results
  output logic [1:0]   cal_status_even,
  output logic [1:0]   cal_status_odd,
  output logic [2:0]   eye_status,
  output logic [2:0]   align_status,
  output logic [7:0]   latency,
  output logic         check_pass,
  // register read-back, ref_ck domain
  input  logic [3:0]   read_addr,
  output logic [31:0]  read_data
);
  // step commands, as sent by seq
  localparam logic [2:0] RX_NONE = 3'd0, RX_CAL = 3'd1, RX_TRAIN = 3'd2, RX_ALIGN = 3'd3,
                         RX_MARK = 3'd4, RX_VERIFY = 3'd5, RX_CHECK = 3'd6, RX_IDLE = 3'd7;
  localparam logic [2:0] EYE_NO_OTHER = 3'd5;

  logic        start_cal, start_train, start_align, start_mark, start_verify, start_check;
  logic        lane_wck, lane_wck_rst_n;
  logic [15:0] gear_word, fifo_word, aligned_word;
  logic [7:0]  even_dec, odd_dec, code_req, eye_centre;
  logic        cal_busy_e, cal_busy_o, cal_done_e, cal_done_o;
  logic        pi_busy, reseed, locked, word_err, check_done, eye_done;
  logic        slip_toggle, hop_req, hop_done, align_done;
  logic [255:0] pass_map;
  logic [7:0]  eye_start;
  logic [8:0]  eye_width;
  logic [3:0]  slip;
  logic        hopped;
  logic [2:0]  delay;
  logic [31:0] snap_bits, snap_errors;

  // Lane gate on the free-running rx_fck2. The PI retimes cks_gate on its free fck4 and then on
  // CKS itself.
  lane_gate u_gate (
    .rx_wck(rx_wck), .wck_rst_n(wck_rst_n), .gate_req(gate_req), .delay(delay), .rx_fck2(rx_fck2),
    .rst_n(rst_n), .cks_gate(cks_gate));

  assign start_cal    = go && cmd == RX_CAL;
  assign start_train  = go && cmd == RX_TRAIN;
  assign start_align  = go && cmd == RX_ALIGN;
  assign start_mark   = go && cmd == RX_MARK;
  assign start_verify = go && cmd == RX_VERIFY;
  assign start_check  = go && cmd == RX_CHECK;

  rx_gear u_gear (
    .rx_ck2(rx_ck2), .rst_n(rst_n), .rx_q(rx_q), .slip(slip), .slip_toggle(slip_toggle),
    .wck(lane_wck), .wck_rst_n(lane_wck_rst_n), .word(gear_word));

  rx_fifo u_fifo (
    .wclk(lane_wck), .wrst_n(lane_wck_rst_n), .wdata(gear_word), .rclk(rx_wck),
    .rrst_n(wck_rst_n), .clear(fifo_clear),
    .rdata(fifo_word));

  // even slicer on even word bits, odd slicer on odd ones, whatever the slip parity
  for (genvar j = 0; j < 8; j++) begin : g_dec
    assign even_dec[j] = fifo_word[2 * j];
    assign odd_dec[j]  = fifo_word[2 * j + 1];
  end

  offset_cal u_cal_even (
    .clk(rx_wck), .rst_n(wck_rst_n), .start(start_cal), .stop(go && cmd != RX_CAL),
    .decisions(cal_decisions), .discard(cal_discard), .timeout(cal_timeout),
    .dec(even_dec), .trim(slc_trim_e), .busy(cal_busy_e), .done(cal_done_e),
    .status(cal_status_even));

  offset_cal u_cal_odd (
    .clk(rx_wck), .rst_n(wck_rst_n), .start(start_cal), .stop(go && cmd != RX_CAL),
    .decisions(cal_decisions), .discard(cal_discard), .timeout(cal_timeout),
    .dec(odd_dec), .trim(slc_trim_o), .busy(cal_busy_o), .done(cal_done_o),
    .status(cal_status_odd));

  assign slc_cal = cal_busy_e || cal_busy_o;

  align u_align (
    .clk(rx_wck), .rst_n(wck_rst_n), .start_align(start_align), .start_mark(start_mark),
    .start_verify(start_verify), .clear(start_cal),
    .stop(go && (cmd == RX_NONE || cmd == RX_TRAIN || cmd == RX_CHECK)), .half(half),
    .word_in(fifo_word), .word_out(aligned_word), .slip(slip), .slip_toggle(slip_toggle),
    .hop_req(hop_req), .hop_done(hop_done), .hop_failed(eye_status == EYE_NO_OTHER),
    .hopped(hopped), .latency(latency), .marked(marked), .delay(delay), .status(align_status),
    .done(align_done), .mark_count(mark_count), .lat_max(lat_max), .mark_first(mark_first),
    .hit(mark_hit));

  prbs_chk u_chk (
    .clk(rx_wck), .rst_n(wck_rst_n), .order(order), .word(aligned_word), .reseed(reseed), .hold(chk_hold),
    .win_start(start_check), .win_words(check_words), .snap(snap), .locked(locked),
    .word_err(word_err), .win_done(check_done), .win_pass(check_pass), .snap_bits(snap_bits),
    .snap_errors(snap_errors));

  eye_search u_eye (
    .clk(rx_wck), .rst_n(wck_rst_n), .start(start_train), .hop(hop_req),
    .stop(go && cmd != RX_TRAIN), .half(half), .words(eye_words), .discard(eye_discard),
    .lock_words(lock_words), .pi_busy(pi_busy), .chk_locked(locked), .chk_word_err(word_err),
    .chk_reseed(reseed), .code_req(code_req), .pass_map(pass_map), .centre(eye_centre),
    .win_start(eye_start), .win_width(eye_width), .status(eye_status), .done(eye_done),
    .hop_done(hop_done));

  pi_dec u_pi (
    .clk(rx_wck), .rst_n(wck_rst_n), .code_req(code_req), .step_wait(pi_step), .ta(pi_ta),
    .tb(pi_tb), .sea(pi_sea), .soa(pi_soa), .seb(pi_seb), .sob(pi_sob), .busy(pi_busy),
    .ready(cks_en));

  // register read-back: the lane's words at 0x100 + 16 * lane, held still while read
  always_comb
    case (read_addr)
      4'd0:    read_data = {20'd0, hopped, align_status, check_pass, eye_status, cal_status_odd,
                            cal_status_even};
      4'd1:    read_data = {17'd0, slc_trim_o, 1'b0, slc_trim_e};
      4'd2:    read_data = {7'd0, eye_width, eye_start, eye_centre};
      4'd3:    read_data = {13'd0, delay, latency, 4'd0, slip};
      4'd4:    read_data = snap_bits;
      4'd5:    read_data = snap_errors;
      4'd6,
      4'd7:    read_data = '0;
      default: read_data = pass_map[32 * read_addr[2:0] +: 32];
    endcase

  assign lane_done = (cmd == RX_CAL)   ? cal_done_e && cal_done_o :
                     (cmd == RX_TRAIN) ? eye_done :
                     (cmd == RX_ALIGN || cmd == RX_MARK || cmd == RX_VERIFY) ? align_done :
                     (cmd == RX_CHECK) ? check_done :
                     (cmd == RX_IDLE)  ? idle_ack : 1'b1;
endmodule
