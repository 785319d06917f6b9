// ondrel_model: the model bench, 17 lanes of block models around the real lane_logic.
`timescale 1ps/1fs

// The bench runs the case named by +case: `train` brings the link up from reset and checks
// every product lane's PRBS7 bits against the transmitted ones; `caltimeout` does the same with
// one slicer's offset beyond its trim range and checks that its search timed out and that its
// lane went to the spare. Figures are printed as `name = number`.
module ondrel_model;
  localparam int LANES = 17;
  localparam int SPARE = 16;
  localparam int CHECK_BITS = 256;   // bits compared on every product lane after link_active

  // register map of lane_logic (rtl/regs.sv)
  localparam int REG_CTRL = 'h001;        // drv_en 7:4, hold 1, restart 0
  localparam int REG_STATUS = 'h002;      // remap valid 29, remap lane 28:24, link_active 8, status 7:4, state 3:0
  localparam int REG_TRAIN_TIME = 'h003;  // ref_ck cycles of the bring-up
  localparam int REG_SNAP = 'h008;        // write 1: snapshot the checkers; reads 1 once it is taken
  localparam int REG_LANE = 'h100;        // + 16 lane + word: 0 status, 2 window and code, 4 bits,
                                          //   5 errors, 8..15 pass map
  localparam int CAL_TIMEOUT = 3, EYE_OK = 1, ALIGN_OK = 1;

  // ---- bench sources -------------------------------------------------------------------------
  logic ck8, ref_ck, rst_n, tx_die_rst_n, tx_rst_n;
  real ui, t_release;

  initial begin
    longint unsigned rng;
    real t0, sigma, period, t;
    longint k;
    ui = model_params::p("ui_ps");
    period = 2.0 * ui;
    rng = model_params::seed(model_params::s("ck8_jitter_seed"));
    sigma = model_params::s("ck8_jitter_ps");
    t0 = model_params::s("ck8_first_edge_ps");
    ck8 = 1'b0;
    for (k = 0; ; k++) begin
      t = t0 + k * period + sigma * model_params::gauss(rng);
      #(t - $realtime);
      ck8 = 1'b1;
      t = t0 + k * period + ui + sigma * model_params::gauss(rng);
      #(t - $realtime);
      ck8 = 1'b0;
    end
  end

  initial begin
    real half;
    half = 0.5 * model_params::s("ref_ck_period_ps");
    ref_ck = 1'b0;
    #(model_params::s("ref_ck_first_edge_ps"));
    forever begin
      ref_ck = 1'b1;
      #(half);
      ref_ck = 1'b0;
      #(half);
    end
  end

  // ---- lane_logic ------------------------------------------------------------------------------
  logic                   tx_ck2, tx_fck2;
  logic [LANES-1:0][7:0]  tx_d;
  logic [LANES-1:0][3:0]  tx_drv_en;
  logic [LANES-1:0]       tx_park;
  logic                   tx_ck_en, tx_half;
  logic [15:0]            sb_from_rx, sb_to_tx;
  logic                   rx_wck, rx_wck8;
  logic [LANES-1:0]       rx_ck2, rx_fck2;
  logic [LANES-1:0][7:0]  rx_q;
  logic [LANES-1:0][63:0] pi_ta, pi_tb;
  logic [LANES-1:0]       pi_sea, pi_soa, pi_seb, pi_sob, cks_en, cks_gate, slc_cal;
  logic                   bias_en, rx_half, link_active;
  logic [LANES-1:0][6:0]  slc_trim_e, slc_trim_o;
  logic [11:0]            reg_addr;
  logic                   reg_we;
  logic [31:0]            reg_wdata, reg_rdata;
  logic [3:0]             seq_state, seq_status;

  lane_logic #(.LANES(LANES)) u_logic (.*);

  // sideband between the dies
  initial sb_from_rx = '0;
  always @(sb_to_tx) begin
    fork
      automatic logic [15:0] v = sb_to_tx;
      begin
        #(model_params::s("sideband_delay_ps"));
        sb_from_rx = v;
      end
    join_none
  end


  // ---- forwarded clock, reference, word clock ------------------------------------------------
  logic ckrx;
  real vref, vref_drift_mv, skew_drift_ps;

  initial begin
    vref_drift_mv = 0.0;
    skew_drift_ps = 0.0;
  end

  clk_rx u_clk_rx (.ck8(ck8), .vref(vref), .ckrx(ckrx));
  rx_vref u_vref (.drift_mv(vref_drift_mv), .vref(vref));
  wck_div u_wck (.ckrx(ckrx), .half(rx_half), .wck(rx_wck), .wck8(rx_wck8));

  // ---- lanes -----------------------------------------------------------------------------------
  logic tx_root;
  logic [LANES-1:0] tx_q, agg1, agg2, p0_tick, cks, cksb;
  real p0_rise[LANES];

  ser8 #(.LANES(LANES)) u_ser8 (.ck(ck8), .rst_n(tx_die_rst_n), .en(tx_ck_en), .half(tx_half), .d(tx_d), .q(tx_q), .ck2(tx_ck2),
                                 .fck2(tx_fck2), .rst_sync_n(tx_rst_n), .root(tx_root));
  agg_src #(.LANES(LANES), .ORDER(15), .TAP(14), .SEED("agg1_seed")) u_agg1 (.ck(tx_root), .q(agg1));
  agg_src #(.LANES(LANES), .ORDER(23), .TAP(18), .SEED("agg2_seed")) u_agg2 (.ck(tx_root), .q(agg2));

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    pad_if pad ();

    channel #(.LANES(LANES)) u_channel (.lane(l), .a(tx_q), .en(tx_drv_en[l]), .park(tx_park), .agg1(agg1),
                                        .agg2(agg2), .pad(pad));

    phase_src u_phase (.lane(l), .ckrx(ckrx), .drift_ps(skew_drift_ps), .p0_rise(p0_rise[l]), .p0_tick(p0_tick[l]));
    pi u_pi (.lane(l), .p0_rise(p0_rise[l]), .p0_tick(p0_tick[l]), .ta(pi_ta[l]), .sea(pi_sea[l]),
             .soa(pi_soa[l]), .tb(pi_tb[l]), .seb(pi_seb[l]), .sob(pi_sob[l]), .en(cks_en[l] && bias_en), .gate(cks_gate[l]),
             .cks(cks[l]), .cksb(cksb[l]), .fck2(rx_fck2[l]));
    rx_lane u_rx (.lane(l), .cks(cks[l]), .cksb(cksb[l]), .en(1'b1), .half(rx_half), .cal(slc_cal[l]), .trim_e(slc_trim_e[l]),
                  .trim_o(slc_trim_o[l]), .vref(vref), .pad(pad), .q(rx_q[l]), .ck2(rx_ck2[l]));
  end

  // ---- the bench's own check: received bits against transmitted bits ----------------------------
  bit tx_bits[LANES][$];
  bit rx_bits[LANES][$];
  bit recording;

  for (genvar l = 0; l < LANES; l++) begin : g_record
    always @(posedge tx_ck2) if ($realtime > 0) begin
      for (int k = 0; k < 8; k++) tx_bits[l].push_back(tx_d[l][k]);
      while (tx_bits[l].size() > 4096) void'(tx_bits[l].pop_front());
    end
    always @(negedge rx_ck2[l]) if (recording && rx_bits[l].size() < CHECK_BITS)
      for (int k = 0; k < 8; k++) rx_bits[l].push_back(rx_q[l][k]);
  end

  // errors of one lane's received bits against its transmitted bits, aligned on the first 64
  function automatic int compare(int l, output int bits);
    int best = -1, best_at = 0, n, errors;
    n = rx_bits[l].size();
    bits = n;
    for (int at = 0; at + n <= tx_bits[l].size(); at++) begin
      int m = 0;
      for (int j = 0; j < 64; j++) m += (tx_bits[l][at + j] != rx_bits[l][j]);
      if (best < 0 || m < best) begin
        best = m;
        best_at = at;
      end
    end
    if (best < 0) model_params::fail($sformatf("lane %0d: too few transmitted bits to compare (%0d, %0d)", l, tx_bits[l].size(), n));
    for (int j = 7; j < n; j++)
      if (tx_bits[l][best_at + j] != (tx_bits[l][best_at + j - 7] ^ tx_bits[l][best_at + j - 6]))
        model_params::fail($sformatf("lane %0d: the TX does not send PRBS7 after link_active", l));
    errors = 0;
    for (int j = 0; j < n; j++) errors += (tx_bits[l][best_at + j] != rx_bits[l][j]);
    return errors;
  endfunction

  // known answers for compare(): a PRBS7 stream received 37 bits late with 3 bits flipped after
  // the 64 it aligns on, and one received 90 bits late with 5 flipped, two of them among those 64
  function automatic void check_compare();
    bit prbs[$];
    int bits, got;
    int late[2] = '{37, 90};
    int flips[2] = '{3, 5};
    int first[2] = '{70, 20};
    prbs = '{1, 1, 1, 1, 1, 1, 1};
    while (prbs.size() < 700) prbs.push_back(prbs[prbs.size() - 7] ^ prbs[prbs.size() - 6]);
    for (int k = 0; k < 2; k++) begin
      tx_bits[0] = prbs;
      rx_bits[0].delete();
      for (int j = 0; j < CHECK_BITS; j++) rx_bits[0].push_back(prbs[late[k] + j]);
      for (int e = 0; e < flips[k]; e++) rx_bits[0][first[k] + 40 * e] = !rx_bits[0][first[k] + 40 * e];
      got = compare(0, bits);
      if (got != flips[k] || bits != CHECK_BITS)
        model_params::fail($sformatf("compare() counts %0d errors in %0d bits where %0d in %0d are known",
                                     got, bits, flips[k], CHECK_BITS));
    end
    tx_bits[0].delete();
    rx_bits[0].delete();
  endfunction

  // ---- register port ---------------------------------------------------------------------------
  task automatic reg_read(input int addr, output logic [31:0] data);
    @(negedge ref_ck);
    reg_addr = 12'(addr);
    @(negedge ref_ck);
    data = reg_rdata;
  endtask

  task automatic reg_write(input int addr, input logic [31:0] data);
    @(negedge ref_ck);
    reg_addr = 12'(addr);
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_ck);
    reg_we = 1'b0;
  endtask

  function automatic bit lane_trained(logic [31:0] s);
    return s[12] && s[6:4] == 3'(EYE_OK) && s[10:8] == 3'(ALIGN_OK);
  endfunction

  // ---- idle and wake -------------------------------------------------------------------------------
  localparam int REG_IDLE = 'h01A;        // wake timer in blocks, 0 for none
  localparam int S_IDLE = 10, S_ACTIVE = 8;
  localparam int BLOCK = 256;             // words of an idle block, lane_logic's BLOCK
  localparam int WAKE_RECORD = 64;        // rx_wck cycles recorded from the TX restart

  real fifo_words[LANES];
  int gated_cycles[LANES];
  real gate_opened[LANES];
  bit hopped_lane[LANES];
  string wake_word[LANES];
  bit wake_armed, wake_recording;
  logic [LANES-1:0] chk_hold_used;
  longint word_clocks, held_words, ck8_edges, ck8_at_root, pause_edges;
  int pauses;

  initial begin
    wake_armed = 0;
    wake_recording = 0;
    chk_hold_used = '0;
    word_clocks = 0;
    held_words = 0;
    ck8_edges = 0;
    ck8_at_root = 0;
    pause_edges = 0;
    pauses = 0;
  end

  // TX pause as ser8's root shows it: at full rate every CK8T edge moves the root a gate delay
  // later, so a root edge that follows more than one CK8T edge ends a pause of the edges between
  always @(ck8) if ($realtime > 0) ck8_edges++;
  always @(tx_root) if ($realtime > 0) begin
    longint skipped;
    skipped = ck8_edges - ck8_at_root - 1;
    ck8_at_root = ck8_edges;
    if (skipped > 0) begin
      pause_edges += skipped;
      pauses++;
      if (wake_armed) begin
        wake_armed = 0;
        wake_recording = 1;
      end
    end
  end

  // word clocks and the checkers' hold
  always @(negedge rx_wck) begin
    word_clocks++;
    if (u_logic.chk_hold) held_words++;
  end

  for (genvar l = 0; l < LANES; l++) begin : g_peek
    real t_written[4];

    // The FIFO's latency, from an entry's write on the lane's word clock to its read on rx_wck, in
    // words. We keep it rather than the pointers' distance at one instant, which reads one word
    // more or less whenever the write edge crosses that instant under the drift.
    always @(posedge u_logic.g_rx[l].u_slice.lane_wck) t_written[u_logic.g_rx[l].u_slice.u_fifo.wptr] = $realtime;
    always @(posedge rx_wck) fifo_words[l] = ($realtime - t_written[u_logic.g_rx[l].u_slice.u_fifo.rptr]) / (16.0 * ui);

    // the checker's verdict on the word it took at the last rx_wck edge ('h': held)
    always @(negedge rx_wck) begin
      if (wake_recording && wake_word[l].len() < WAKE_RECORD)
        wake_word[l] = {wake_word[l], chk_hold_used[l] ? "h" : u_logic.g_rx[l].u_slice.u_chk.word_err ? "1" : "0"};
      chk_hold_used[l] = u_logic.chk_hold;
    end
    always @(posedge rx_wck) begin
      gated_cycles[l] = g_lane[l].u_pi.gated_last;
      gate_opened[l] = g_lane[l].u_pi.t_gate_opened;
    end
  end

  // checker snapshot, then each lane's slip, checked bits, errors and FIFO latency
  task automatic lane_counts(output int slip[LANES], output int bits[LANES], output int errors[LANES],
                             output real fifo[LANES]);
    logic [31:0] r;
    reg_write(REG_SNAP, 32'd1);
    do reg_read(REG_SNAP, r); while (!r[0]);
    for (int l = 0; l < LANES; l++) begin
      reg_read(REG_LANE + 16 * l + 3, r);
      slip[l] = int'(r[3:0]);
      reg_read(REG_LANE + 16 * l + 4, r);
      bits[l] = int'(r);
      reg_read(REG_LANE + 16 * l + 5, r);
      errors[l] = int'(r);
      fifo[l] = fifo_words[l];
    end
  endtask

  // a wait of the wake runs that has lasted more than `words` word clocks since `start` fails
  function automatic void check_wait(longint start, longint words, int run, string what);
    if (word_clocks - start > words)
      model_params::fail($sformatf("wake run %0d: %s within %0d word clocks", run, what, words));
    if (seq_status != 0)
      model_params::fail($sformatf("wake run %0d: the link failed with status %0d before %s", run, seq_status, what));
  endfunction

  // Each run sets the IDLE timer and CTRL[9], steps the drift once every lane is gated, and is
  // woken by clearing CTRL[9] a number of word clocks after the sequencer took the idle, or by
  // the timer with CTRL[9] held until the link is back in ACTIVE. A run's checker snapshot at
  // its end is the next run's start.
  task automatic wake_runs(input int remap_lane);
    logic [31:0] r, ctrl;
    int runs;
    int slip_before[LANES], bits_before[LANES], errors_before[LANES];
    int slip[LANES], bits[LANES], errors[LANES];
    real fifo_before[LANES], fifo[LANES];
    runs = $rtoi(model_params::s("wake_runs"));
    ctrl = {24'd0, 4'($rtoi(model_params::s("drv_en"))), 4'b0000};
    for (int l = 0; l < LANES; l++) begin
      reg_read(REG_LANE + 16 * l, r);
      hopped_lane[l] = r[11];
    end
    lane_counts(slip_before, bits_before, errors_before, fifo_before);

    for (int run = 0; run < runs; run++) begin
      int timer, clear_words, gated[LANES];
      real dv, ds, t_start;
      longint start, entered, limit;
      timer = $rtoi(model_params::sk("wake_timer_blocks", run));
      clear_words = $rtoi(model_params::sk("wake_clear_words", run));
      dv = model_params::sk("wake_vref_drift_mv", run);
      ds = model_params::sk("wake_skew_drift_ps", run);
      if (clear_words < 0 && timer == 0) model_params::fail($sformatf("wake run %0d has neither a timer nor a clear", run));
      limit = clear_words < 0 ? longint'(timer) * BLOCK : longint'(clear_words);
      reg_write(REG_IDLE, 32'(timer));
      t_start = $realtime;
      pause_edges = 0;
      pauses = 0;
      held_words = 0;
      foreach (wake_word[l]) wake_word[l] = "";
      wake_armed = 1;

      // the idle command
      reg_write(REG_CTRL, ctrl | 32'h200);
      start = word_clocks;
      while (seq_state != 4'(S_IDLE)) begin
        @(posedge rx_wck);
        check_wait(start, 3 * BLOCK, run, "the sequencer takes the idle");
      end
      entered = word_clocks;
      $display("# wake run %0d: IDLE at %0.3f us", run, $realtime * 1e-6);
      $fflush();
      if (clear_words == 0) reg_write(REG_CTRL, ctrl);

      // drift once every lane is gated
      while (cks_gate != '0) begin
        @(posedge rx_wck);
        check_wait(entered, 2 * BLOCK, run, "every lane's CKS is gated");
      end
      vref_drift_mv = dv;
      skew_drift_ps = ds;

      // the wake
      if (clear_words > 0) begin
        while (word_clocks < entered + longint'(clear_words)) @(posedge rx_wck);
        reg_write(REG_CTRL, ctrl);
      end
      while (!wake_recording) begin
        @(posedge rx_wck);
        check_wait(entered, limit + 3 * BLOCK, run, "the TX restarts");
      end
      $display("# wake run %0d: TX restart at %0.3f us", run, $realtime * 1e-6);
      while (wake_word[0].len() < WAKE_RECORD) @(posedge rx_wck);
      wake_recording = 0;
      start = word_clocks;
      while (seq_state != 4'(S_ACTIVE)) begin
        @(posedge rx_wck);
        check_wait(start, longint'(BLOCK), run, "the link is back in ACTIVE");
      end
      if (clear_words < 0) reg_write(REG_CTRL, ctrl);

      lane_counts(slip, bits, errors, fifo);
      foreach (gated[l]) gated[l] = gate_opened[l] > t_start ? gated_cycles[l] : 0;
      $display("wake_run %0d %0d %0d %0d %0d %0d %0.3f %0.3f", run, timer, int'(clear_words >= 0), pause_edges, pauses,
               held_words, dv, ds);
      for (int l = 0; l < LANES; l++) begin
        if (l == remap_lane || (remap_lane < 0 && l == SPARE)) continue;
        $display("# wake run %0d lane %0d: %0d CKS cycles gated, slip %0d -> %0d, FIFO latency %0.3f -> %0.3f words, hopped %0d, checker %0d errors in %0d bits",
                 run, l, gated[l], slip_before[l], slip[l], fifo_before[l], fifo[l], hopped_lane[l],
                 errors[l] - errors_before[l], bits[l] - bits_before[l]);
        $display("wake %0d %0d %0d %0d %0.3f %0.3f %0d %0d %s", run, l, gated[l], int'(slip[l] != slip_before[l]),
                 fifo_before[l], fifo[l], hopped_lane[l], errors[l] - errors_before[l], wake_word[l]);
      end
      slip_before = slip;
      bits_before = bits;
      errors_before = errors;
      fifo_before = fifo;
    end
  endtask

  // ---- the case --------------------------------------------------------------------------------
  string case_name;
  bit training, half_speed;
  longint ref_edges;

  always @(posedge ref_ck) if (rst_n) ref_edges++;

  task automatic wait_link(input real limit_ps, output bit up);
    real t_end = $realtime + limit_ps;
    up = 0;
    while ($realtime < t_end) begin
      @(posedge ref_ck);
      if (link_active) begin
        up = 1;
        break;
      end
      if (seq_status != 0) break;
    end
  endtask

  initial begin
    bit up;
    logic [31:0] r, status;
    int errors_bench, errors_checker, bits, min_bits, trained, remap_lane;
    longint link_edges;
    real period;

    check_compare();
    if (!$value$plusargs("case=%s", case_name)) model_params::fail("no +case=train|wake|caltimeout given");
    if (case_name != "train" && case_name != "wake" && case_name != "caltimeout" && case_name != "train_half")
      model_params::fail({"unknown case ", case_name});
    half_speed = case_name == "train_half";
    training = case_name != "caltimeout";
    // the resets fall shortly after time 0 so that every asynchronous reset sees its edge
    rst_n = 1'b1;
    tx_die_rst_n = 1'b1;
    reg_addr = '0;
    reg_we = 1'b0;
    reg_wdata = '0;
    recording = 0;
    ref_edges = 0;
    period = model_params::s("ref_ck_period_ps");
    t_release = model_params::s("reset_release_ps");
    #(1000.0);
    rst_n = 1'b0;
    tx_die_rst_n = 1'b0;
    #(t_release - $realtime);
    rst_n = 1'b1;
    tx_die_rst_n = 1'b1;

    // driver strength for the whole bring-up: hold and restart, write it, release the hold; the
    // register port leaves its reset two ref_ck cycles after the release
    repeat (4) @(posedge ref_ck);
    reg_write(REG_CTRL, {23'd0, half_speed, 4'($rtoi(model_params::s("drv_en"))), 4'b0011});
    reg_write(REG_CTRL, {23'd0, half_speed, 4'($rtoi(model_params::s("drv_en"))), 4'b0000});

    wait_link(1.0e6 * model_params::s("run_limit_us"), up);
    link_edges = ref_edges;
    $display("# seq_state %0d, seq_status %0d at %0.3f us", seq_state, seq_status, $realtime * 1e-6);
    reg_read(REG_STATUS, status);
    remap_lane = status[29] ? int'(status[28:24]) : -1;
    reg_read(REG_TRAIN_TIME, r);
    $display("# the logic's own bring-up time: %0d ref_ck cycles; remap %0d", r, remap_lane);

    if (!up)
      for (int l = 0; l < LANES; l++) begin
        logic [31:0] s, t;
        reg_read(REG_LANE + 16 * l, s);
        reg_read(REG_LANE + 16 * l + 1, t);
        $display("# lane %0d: status %08h, trims %08h", l, s, t);
      end

    if (training && !up) begin
      // no link: every bit the run would have checked counts as an error, and the training time
      // as the run's limit
      trained = 0;
      for (int l = 0; l < LANES; l++) begin
        reg_read(REG_LANE + 16 * l, r);
        trained += int'(lane_trained(r));
      end
      $display("# the bring-up failed: seq_state %0d, seq_status %0d, failing lane %0d", seq_state, seq_status,
               status[21] ? int'(status[20:16]) : -1);
      $display("errors = %0d", CHECK_BITS * (LANES - 1));
      $display("bits_checked_per_lane = 0");
      $display("lanes_trained = %0d", trained);
      $display("train_time_us = %0.3f", model_params::s("run_limit_us"));
    end else if (training) begin
      // the bench's own comparison on every product lane, then the checkers over the same time
      recording = 1;
      for (int l = 0; l < LANES; l++)
        if (l != remap_lane && !(remap_lane < 0 && l == SPARE))
          while (rx_bits[l].size() < CHECK_BITS) @(posedge ref_ck);
      reg_write(REG_SNAP, 32'd1);
      do reg_read(REG_SNAP, r); while (!r[0]);
      errors_bench = 0;
      errors_checker = 0;
      min_bits = CHECK_BITS;
      trained = 0;
      for (int l = 0; l < LANES; l++) begin
        logic [31:0] s, e, b;
        int n;
        reg_read(REG_LANE + 16 * l, s);
        trained += int'(lane_trained(s));
        if (l == remap_lane || (remap_lane < 0 && l == SPARE)) continue;
        n = compare(l, bits);
        errors_bench += n;
        if (bits < min_bits) min_bits = bits;
        reg_read(REG_LANE + 16 * l + 4, b);
        reg_read(REG_LANE + 16 * l + 5, e);
        errors_checker += int'(e);
        $display("# lane %0d: bench %0d errors in %0d bits, checker %0d errors in %0d bits", l, n, bits, e, b);
        if (b == 0) model_params::fail($sformatf("lane %0d: the logic's checker counted no bits", l));
      end
      $display("errors = %0d", errors_bench + errors_checker);
      $display("errors_bench = %0d", errors_bench);
      $display("errors_checker = %0d", errors_checker);
      $display("bits_checked_per_lane = %0d", min_bits);
      $display("lanes_trained = %0d", trained);
      $display("train_time_us = %0.3f", link_edges * period * 1e-6);
      for (int l = 0; l < LANES; l++) begin
        reg_read(REG_LANE + 16 * l + 2, r);
        $display("code_lane%0d = %0d", l, r[7:0]);
        $display("window_lane%0d = %0d", l, r[24:16]);
      end
      begin
        automatic string map = "";
        for (int w = 7; w >= 0; w--) begin
          reg_read(REG_LANE + 8 + w, r);
          map = {map, $sformatf("%08h", r)};
        end
        $display("# pass_map lane 0 %s", map);
      end
      if (case_name == "wake") wake_runs(remap_lane);
    end else begin
      int slicer, lane, miss;
      logic [1:0] cal_status;
      slicer = $rtoi(model_params::s("caltimeout_slicer"));
      lane = slicer / 2;
      reg_read(REG_LANE + 16 * lane, r);
      reg_read(REG_LANE + 16 * SPARE, status);
      cal_status = (slicer % 2 == 1) ? r[3:2] : r[1:0];
      // a miss unless the search ended in its time-out with its status set, its lane went to
      // the spare and the spare trained
      miss = int'(!(up && cal_status == 2'(CAL_TIMEOUT) && remap_lane == lane && lane_trained(status)));
      $display("# slicer %0d (lane %0d): calibration status %0d, remapped lane %0d, spare trained %0d, link_active %0d",
               slicer, lane, cal_status, remap_lane, lane_trained(status), up);
      $display("cal_timeout_cases = 1");
      $display("cal_timeout_misses = %0d", miss);
      $display("caltimeout_train_time_us = %0.3f", link_edges * period * 1e-6);
    end
    $display("sim_time_us = %0.3f", $realtime * 1e-6);
    $finish;
  end
endmodule

// Aggressor bit streams on the victim's TX clock, one per lane from the lane's own seed: one bit
// per CK8T edge, leaving as a ser8 bit would (its measured delays).
module agg_src #(
  parameter int    LANES = 17,
  parameter int    ORDER = 15,
  parameter int    TAP = 14,
  parameter string SEED = "agg1_seed"
) (
  input  logic             ck,
  output logic [LANES-1:0] q
);
  longint unsigned state[LANES];
  longint unsigned mask;
  real fall_rise, fall_fall, rise_rise, rise_fall;
  logic [LANES-1:0] q_next;

  initial begin
    mask = (64'd1 << ORDER) - 1;
    for (int l = 0; l < LANES; l++) begin
      state[l] = longint'(model_params::sk(SEED, l)) & mask;
      if (state[l] == 0) model_params::fail($sformatf("%s.%0d must be non-zero", SEED, l));
    end
    fall_rise = model_params::p("ser_ckfall_rise_ps");
    fall_fall = model_params::p("ser_ckfall_fall_ps");
    rise_rise = model_params::p("ser_ckrise_rise_ps");
    rise_fall = model_params::p("ser_ckrise_fall_ps");
    q = '0;
    q_next = '0;
  end

  always @(ck) if ($realtime > 0) begin
    logic [LANES-1:0] v, up, down;
    for (int l = 0; l < LANES; l++) begin
      v[l] = state[l][ORDER-1];
      state[l] = ((state[l] << 1) | {63'd0, state[l][ORDER-1] ^ state[l][TAP-1]}) & mask;
    end
    up = v & ~q_next;
    down = ~v & q_next;
    q_next = v;
    if (up != 0)
      fork
        automatic logic [LANES-1:0] m = up;
        automatic real dd = ck ? rise_rise : fall_rise;
        begin
          #(dd);
          q = q | m;
        end
      join_none
    if (down != 0)
      fork
        automatic logic [LANES-1:0] m = down;
        automatic real dd = ck ? rise_fall : fall_fall;
        begin
          #(dd);
          q = q & ~m;
        end
      join_none
  end
endmodule
