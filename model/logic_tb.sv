// logic_tb: the logic bench, lane_logic with the block models of 17 lanes under one case's stimulus.
`timescale 1ps/1fs

// The case comes from the set-up file (names tb_*): the forwarded clock's source, start and stop,
// a lane whose slicers see a pad stuck at 0 V, the PRBS order with a deposit of the TX generators
// ahead of their longest run, and the outcome the case must end in. Every assertion is counted
// in `checks`, every one that fails in `failures`.
module logic_tb;
  localparam int LANES = 17;
  localparam int SPARE = 16;
  localparam int DEAD_A = 5;    // lanes that carry a second receiver on a pad stuck at 0 V
  localparam int DEAD_B = 12;
  localparam logic [15:0] MARKER = 16'h5A3C;
  localparam int S_CLKDET = 2, S_CAL = 3, S_TRAIN = 4, S_ALIGN = 5, S_DESKEW = 6, S_CHECK = 7,
                 S_ACTIVE = 8, S_FAIL = 15;
  localparam int MIN_BITS = 8192;       // fewest bits a product lane must be compared on
  localparam int MIN_WORDS = 600;       // fewest aligned words a product lane must be compared on

  // register map (rtl/regs.sv)
  localparam int REG_CTRL = 'h001, REG_STATUS = 'h002, REG_TRAIN_TIME = 'h003, REG_CLOCK = 'h004,
                 REG_FAILED = 'h005, REG_WORDS = 'h007, REG_SNAP = 'h008, REG_PRODUCT = 'h009,
                 REG_TO_CLOCK = 'h014, REG_LANE = 'h100;
  localparam int LSTAT = 0, LTRIM = 1, LEYE = 2, LALIGN = 3, LBITS = 4, LERRORS = 5;

  // ---- checks ------------------------------------------------------------------------------------
  int checks, failures;

  function automatic void check(bit ok, string what);
    string verdict;
    checks++;
    if (!ok) failures++;
    verdict = ok ? "ok" : "FAILED";
    $display("%s: %s", verdict, what);
  endfunction

  function automatic int tb(string name);
    return $rtoi(model_params::s(name));
  endfunction

  // ---- bench sources -----------------------------------------------------------------------------
  logic ck8, ref_ck, rst_n, tx_die_rst_n, tx_rst_n;
  real ui;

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

  // ---- lane_logic --------------------------------------------------------------------------------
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

  localparam int BLOCK = 256;    // the product's idle block

  lane_logic #(.LANES(LANES), .BLOCK(BLOCK)) u_logic (.*);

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


  // ---- forwarded clock: the model's path or a bench clock, gated while low ---------------------
  logic ckrx_model, ckrx_bench, ckrx_source, ckrx_gate, ckrx_want, ckrx;
  real vref, vref_drift_mv, skew_drift_ps[LANES];
  bit use_bench_clock;

  initial begin
    vref_drift_mv = 0.0;
    foreach (skew_drift_ps[l]) skew_drift_ps[l] = 0.0;
  end

  clk_rx u_clk_rx (.ck8(ck8), .vref(vref), .ckrx(ckrx_model));
  rx_vref u_vref (.drift_mv(vref_drift_mv), .vref(vref));

  initial begin
    real half;
    use_bench_clock = tb("tb_ckrx_bench") != 0;
    half = 0.5 * model_params::s("tb_ckrx_period_ps");
    ckrx_bench = 1'b0;
    if (use_bench_clock) begin
      #(model_params::s("ck8_first_edge_ps"));
      forever begin
        ckrx_bench = 1'b1;
        #(half);
        ckrx_bench = 1'b0;
        #(half);
      end
    end
  end

  assign ckrx_source = use_bench_clock ? ckrx_bench : ckrx_model;

  // the gate follows ckrx_want on the source's falling edge, so no pulse is cut
  initial begin
    ckrx_want = tb("tb_ckrx_late_ns") == 0 && tb("tb_ckrx_absent") == 0;
    ckrx_gate = ckrx_want;
  end
  always @(negedge ckrx_source) ckrx_gate = ckrx_want;
  assign ckrx = ckrx_source && ckrx_gate;

  wck_div u_wck (.ckrx(ckrx), .half(rx_half), .wck(rx_wck), .wck8(rx_wck8));

  // ---- lanes ---------------------------------------------------------------------------------------
  logic tx_root;
  logic [LANES-1:0] tx_q, agg1, agg2, p0_tick, cks, cksb, dead, dead_armed;
  logic [LANES-1:0][7:0] q_live;
  real p0_rise[LANES];

  ser8 #(.LANES(LANES)) u_ser8 (.ck(ck8), .rst_n(tx_die_rst_n), .en(tx_ck_en), .half(tx_half), .d(tx_d), .q(tx_q), .ck2(tx_ck2),
                                 .fck2(tx_fck2), .rst_sync_n(tx_rst_n), .root(tx_root));
  agg_src #(.LANES(LANES), .ORDER(15), .TAP(14), .SEED("agg1_seed")) u_agg1 (.ck(tx_root), .q(agg1));
  agg_src #(.LANES(LANES), .ORDER(23), .TAP(18), .SEED("agg2_seed")) u_agg2 (.ck(tx_root), .q(agg2));

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    pad_if pad ();

    channel #(.LANES(LANES)) u_channel (.lane(l), .a(tx_q), .en(tx_drv_en[l]), .park(tx_park), .agg1(agg1),
                                        .agg2(agg2), .pad(pad));

    phase_src u_phase (.lane(l), .ckrx(ckrx), .drift_ps(skew_drift_ps[l]), .p0_rise(p0_rise[l]), .p0_tick(p0_tick[l]));
    pi u_pi (.lane(l), .p0_rise(p0_rise[l]), .p0_tick(p0_tick[l]), .ta(pi_ta[l]), .sea(pi_sea[l]),
             .soa(pi_soa[l]), .tb(pi_tb[l]), .seb(pi_seb[l]), .sob(pi_sob[l]), .en(cks_en[l] && bias_en), .gate(cks_gate[l]),
             .cks(cks[l]), .cksb(cksb[l]), .fck2(rx_fck2[l]));
    rx_lane u_rx (.lane(l), .cks(cks[l]), .cksb(cksb[l]), .en(1'b1), .half(rx_half), .cal(slc_cal[l]), .trim_e(slc_trim_e[l]),
                  .trim_o(slc_trim_o[l]), .vref(vref), .pad(pad), .q(q_live[l]), .ck2(rx_ck2[l]));

    // A dead lane: a second receiver on the same clocks and trims whose slicers read a pad held
    // at pad_low_v; its demultiplexer outputs replace the live ones while `dead` is set.
    if (l == DEAD_A || l == DEAD_B) begin : g_dead
      pad_if stuck ();
      logic [7:0] q_dead;

      initial begin
        stuck.base = model_params::pad_level(1'b0);
        stuck.step_end = model_params::step_end();
        stuck.keep = stuck.step_end + 300.0;
        stuck.dropped = -1.0e9;
      end

      // clocked only in the case that uses it, which sets tb_dead_lane before time 0
      rx_lane u_rx (.lane(l), .cks(cks[l] && dead_armed[l]), .cksb(cksb[l] && dead_armed[l]), .en(1'b1), .half(rx_half),
                    .cal(slc_cal[l]), .trim_e(slc_trim_e[l]), .trim_o(slc_trim_o[l]), .vref(vref), .pad(stuck),
                    .q(q_dead), .ck2());
      assign rx_q[l] = dead[l] ? q_dead : q_live[l];
    end else begin : g_live
      assign rx_q[l] = q_live[l];
    end
  end

  // ---- records: transmitted and received bits, aligned words -------------------------------------
  bit          recording;
  bit          tx_bits[LANES][$];
  bit          rx_bits[LANES][$];
  logic [15:0] rx_words[LANES][$];
  int          tx_at_check[LANES], rx_at_check[LANES], words_at_check;
  bit          check_seen;
  bit          ffff_locked[LANES];      // an all-ones word reached the checker while it was locked
  real         ffff_time[LANES];
  logic [LANES-1:0] chk_locked;
  logic [LANES-1:0][7:0] first_centre, centre_now;
  bit          first_taken;

  // one process a lane: Verilator 5.046 pushes onto the wrong queue of an array of queues when
  // the array index is a loop variable
  for (genvar l = 0; l < LANES; l++) begin : g_record
    assign chk_locked[l] = u_logic.g_rx[l].u_slice.locked;
    assign centre_now[l] = u_logic.g_rx[l].u_slice.eye_centre;

    always @(posedge tx_ck2) if (recording)
      for (int k = 0; k < 8; k++) tx_bits[l].push_back(tx_d[l][k]);

    // the lane's own divider output, whose trigger the logic's capture already has
    always @(negedge g_lane[l].u_rx.ck2) if (recording)
      for (int k = 0; k < 8; k++) rx_bits[l].push_back(rx_q[l][k]);

    always @(negedge rx_wck) if (recording) begin
      rx_words[l].push_back(u_logic.g_rx[l].u_slice.aligned_word);
      if (u_logic.g_rx[l].u_slice.aligned_word == 16'hFFFF && chk_locked[l] && check_seen && !ffff_locked[l]) begin
        ffff_locked[l] = 1;
        ffff_time[l] = $realtime;
      end
    end
  end

  // ---- sequencer states seen by the bench ----------------------------------------------------------
  real state_time[16];
  real t_release, t_start, t_clock_on, t_clock_off, t_dead;

  initial foreach (state_time[i]) state_time[i] = -1.0;

  always @(seq_state) if ($realtime > 0) begin
    state_time[seq_state] = $realtime;
    $display("# seq_state %0d at %0.3f us", seq_state, ($realtime - t_start) * 1e-6);
    if (seq_state == 4'(S_DESKEW)) recording = 1;
    if (seq_state == 4'(S_ALIGN) && !first_taken) begin
      first_centre = centre_now;
      first_taken = 1;
    end
    if (seq_state == 4'(S_CHECK) && !check_seen) begin
      check_seen = 1;
      for (int l = 0; l < LANES; l++) begin
        tx_at_check[l] = tx_bits[l].size();
        rx_at_check[l] = rx_bits[l].size();
      end
      words_at_check = rx_words[0].size();
    end
  end

  // ---- case events -----------------------------------------------------------------------------------
  // the forwarded clock: late start, or a stop some time after a state's entry
  initial begin
    int late_ns, stop_state;
    t_clock_on = -1.0;
    t_clock_off = -1.0;
    late_ns = tb("tb_ckrx_late_ns");
    stop_state = tb("tb_ckrx_stop_state");
    wait (t_release > 0);
    if (late_ns > 0) begin
      #(late_ns * 1000.0);
      ckrx_want = 1'b1;
      t_clock_on = $realtime;
      $display("# forwarded clock starts at %0.3f us", ($realtime - t_start) * 1e-6);
    end
    if (stop_state >= 0) begin
      wait (seq_state == 4'(stop_state));
      #(model_params::s("tb_ckrx_stop_after_ns") * 1000.0);
      ckrx_want = 1'b0;
      t_clock_off = $realtime;
      $display("# forwarded clock stops at %0.3f us", ($realtime - t_start) * 1e-6);
    end
  end

  // a lane's pad stuck at 0 V, from the start or some time after a state's entry
  initial begin
    int lane, state;
    dead = '0;
    t_dead = -1.0;
    lane = tb("tb_dead_lane");
    state = tb("tb_dead_state");
    dead_armed = lane >= 0 ? LANES'(1) << lane : '0;
    if (lane >= 0) begin
      if (lane != DEAD_A && lane != DEAD_B) model_params::fail("tb_dead_lane names a lane without a second receiver");
      if (state >= 0) begin
        wait (seq_state == 4'(state));
        #(model_params::s("tb_dead_after_ns") * 1000.0);
      end
      @(posedge rx_ck2[lane]);
      dead[lane] = 1'b1;
      t_dead = $realtime;
      $display("# lane %0d: pad stuck at 0 V from %0.3f us", lane, ($realtime - t_start) * 1e-6);
    end
  end

  // the TX generators set a short way ahead of their longest run of ones, at the entry of CHECK
  bit deposit;
  real t_deposit;

  // a plain deposit between two word clock edges: a force would make Verilator evaluate the
  // generators' next state at every NBA step of the whole model
  for (genvar l = 0; l < LANES; l++) begin : g_deposit
    always @(posedge deposit) u_logic.u_tx.g_tx[l].u_gen.hist = 31'(longint'(model_params::sk("tb_run_state", l)));
  end

  initial begin
    deposit = 0;
    t_deposit = -1.0;
    if (tb("tb_long_run") != 0) begin
      wait (seq_state == 4'(S_CHECK));
      @(posedge u_logic.u_tx.tx_wck);
      #(200.0);
      deposit = 1;
      t_deposit = $realtime;
      $display("# TX generators set ahead of their longest run at %0.3f us", ($realtime - t_start) * 1e-6);
    end
  end

  // ---- the bench's own measurements on the records ---------------------------------------------------
  // first position in [from, to) where the marker starts (bit 0 first), or -1
  function automatic int find_marker(ref bit q[$], input int from, input int to);
    for (int i = from; i + 16 <= q.size() && i < to; i++) begin
      int j = 0;
      while (j < 16 && q[i + j] == MARKER[j]) j++;
      if (j == 16) return i;
    end
    return -1;
  endfunction

  // the first two markers a whole number of words apart: a chance match in the data, off the
  // markers' word grid, must not stand in for either
  function automatic void find_markers(ref bit q[$], input int to, output int first, output int second);
    first = -1;
    second = -1;
    for (int i = find_marker(q, 0, to); i >= 0; i = find_marker(q, i + 1, to))
      for (int k = i + 16; k + 16 <= q.size() && k < to; k += 16) begin
        int j = 0;
        while (j < 16 && q[k + j] == MARKER[j]) j++;
        if (j == 16) begin
          first = i;
          second = k;
          return;
        end
      end
    first = find_marker(q, 0, to);
  endfunction

  // differing bits between received bit j and transmitted bit j + offset, where both exist
  function automatic int count_errors(ref bit rx[$], ref bit tx[$], input int offset, output int bits);
    int errors = 0;
    bits = 0;
    for (int j = 0; j < rx.size(); j++)
      if (j + offset >= 0 && j + offset < tx.size()) begin
        bits++;
        errors += int'(rx[j] != tx[j + offset]);
      end
    return errors;
  endfunction

  // longest run of ones in [from, end) and where it starts
  function automatic int longest_ones(ref bit q[$], input int from, output int at);
    int run = 0, best = 0;
    at = -1;
    for (int i = from; i < q.size(); i++) begin
      run = q[i] ? run + 1 : 0;
      if (run > best) begin
        best = run;
        at = i - run + 1;
      end
    end
    return best;
  endfunction

  function automatic logic [15:0] word_at(ref bit q[$], input int at);
    logic [15:0] w;
    for (int k = 0; k < 16; k++) w[k] = q[at + k];
    return w;
  endfunction

  // words a FIFO wrote after `word`, among its four entries as the gate froze them (4: none holds it)
  function automatic int written_after(logic [15:0] mem[4], logic [1:0] wptr, logic [15:0] word);
    for (int k = 1; k <= 4; k++)
      if (mem[2'(wptr - 2'(k))] == word) return k - 1;
    return 4;
  endfunction

  // a time after an edge of a 500 ps clock, taken to the nearest of its edges
  function automatic real nearest_edge(real after_ps);
    real x;
    x = after_ps - 500.0 * $floor(after_ps / 500.0);
    return x > 250.0 ? x - 500.0 : x;
  endfunction

  // known answers: a framed PRBS7 stream with its marker, received 37 bits late with 3 flipped
  // bits and 90 bits late with none, a stream without the marker, and a run of 23 ones
  task automatic self_test();
    bit tx[$], rx[$], prbs[$];
    int at, bits, errors, late[2], flips[2], got, pos;
    late = '{37, 90};
    flips = '{3, 0};
    prbs = '{1, 1, 1, 1, 1, 1, 1};
    while (prbs.size() < 900) prbs.push_back(prbs[prbs.size() - 7] ^ prbs[prbs.size() - 6]);
    for (int w = 0; w < 6; w++) for (int k = 0; k < 16; k++) tx.push_back(k < 8);
    for (int k = 0; k < 16; k++) tx.push_back(MARKER[k]);
    foreach (prbs[i]) tx.push_back(prbs[i]);
    for (int c = 0; c < 2; c++) begin
      rx.delete();
      for (int j = 0; j < late[c]; j++) rx.push_back(j % 3 == 0);
      foreach (tx[i]) rx.push_back(tx[i]);
      for (int e = 0; e < flips[c]; e++) rx[late[c] + 200 + 50 * e] = !rx[late[c] + 200 + 50 * e];
      at = find_marker(rx, 0, rx.size());
      errors = count_errors(rx, tx, find_marker(tx, 0, tx.size()) - at, bits);
      check(at == late[c] + 96 && errors == flips[c] && bits == tx.size(),
            $sformatf("self-test: marker at %0d (known %0d), %0d errors in %0d bits (known %0d in %0d)",
                      at, late[c] + 96, errors, bits, flips[c], tx.size()));
      check((at % 2 == 1) == (late[c] % 2 == 1), $sformatf("self-test: parity of a %0d-bit offset", late[c]));
    end
    check(find_marker(prbs, 0, prbs.size()) == -1, "self-test: a stream without the marker has none");
    rx = tx;
    for (int k = 0; k < 16; k++) rx[300 + k] = MARKER[k];
    for (int k = 0; k < 16; k++) rx[736 + k] = MARKER[k];
    find_markers(rx, rx.size(), at, pos);
    check(at == 96 && pos == 736,
          $sformatf("self-test: markers at %0d and %0d past a chance match at 300 (known 96 and 736)", at, pos));
    check(word_at(tx, 96) == MARKER, "self-test: the marker word reads back bit 0 first");
    rx = prbs;
    for (int k = 0; k < 23; k++) rx[400 + k] = 1'b1;
    rx[399] = 1'b0;
    rx[423] = 1'b0;
    got = longest_ones(rx, 0, pos);
    check(got == 23 && pos == 400, $sformatf("self-test: a run of 23 ones read as %0d at %0d", got, pos));
    got = longest_ones(rx, 410, pos);
    check(got == 13 && pos == 410, $sformatf("self-test: its last 13 ones read as %0d at %0d", got, pos));
    begin
      logic [15:0] mem[4];
      mem = '{16'h1111, 16'h2222, 16'h3333, 16'h4444};
      // written last at entry 1, then 0, 3 and 2 before
      check(written_after(mem, 2'd2, 16'h2222) == 0 && written_after(mem, 2'd2, 16'h4444) == 2 &&
            written_after(mem, 2'd2, 16'h3333) == 3 && written_after(mem, 2'd2, 16'h5A3C) == 4,
            "self-test: words written after a word among the four FIFO entries");
    end
    check(nearest_edge(-499.0) == 1.0 && nearest_edge(-250.5) == 249.5 && nearest_edge(0.5) == 0.5 &&
          nearest_edge(374.0) == -126.0, "self-test: a time taken to the nearest 500 ps edge");
  endtask

  // ---- register port ---------------------------------------------------------------------------------
  task automatic reg_write(input int addr, input logic [31:0] data);
    @(negedge ref_ck);
    reg_addr = 12'(addr);
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_ck);
    reg_we = 1'b0;
  endtask

  // one register a ref_ck cycle: reg_rdata holds the register addressed a cycle earlier
  task automatic reg_read_many(input int addr[$], output logic [31:0] data[$]);
    data.delete();
    @(negedge ref_ck);
    reg_addr = 12'(addr[0]);
    for (int i = 1; i <= addr.size(); i++) begin
      @(negedge ref_ck);
      data.push_back(reg_rdata);
      if (i < addr.size()) reg_addr = 12'(addr[i]);
    end
  endtask

  task automatic reg_read(input int addr, output logic [31:0] data);
    int a[$];
    logic [31:0] d[$];
    a.push_back(addr);
    reg_read_many(a, d);
    data = d[0];
  endtask

  // ---- idle and wake ---------------------------------------------------------------------------------
  // tb_idle_plan: the idles a case runs once ACTIVE, in this order
  localparam int S_IDLE = 10, REG_IDLE = 'h01A;
  localparam int PLAN_TIES = 8, PLAN_CLEARED = 1, PLAN_LONG_TIMER = 2, PLAN_HELD = 4;
  localparam real TIE_WINDOW_PS = 10.0;   // a lane whose fck2 edge lies this close to an rx_wck edge can tie
  localparam real GAP_PS = 1000.0;        // a longer gap between TX root edges is a pause

  int fifo_fill[LANES], gated_cycles[LANES], hold_words;
  logic [LANES-1:0] hold_used, first_after, first_seen, req_last;
  logic [15:0] word_next[LANES], pred_next[LANES], first_word[LANES], first_pred[LANES], last_data[LANES];
  real t_wck_rise, t_root, t_gap_start, t_gap_end;
  real t_req_rise[LANES], t_req_fall[LANES];
  logic [LANES-1:0] sync_at_rise, sync_at_fall;
  logic gate_req_last;
  bit req_changed;

  // word counts at which each die took the idle command and the wake, and the fewest words any
  // die had left to the block end it then chose
  longint tx_armed_at, tx_woken_at, rx_armed_at, rx_woken_at, spare_words;
  int tx_state_last;
  logic rx_run_last, rx_woken_last;
  real t_gate_opened[LANES], fck2_seen[LANES];
  logic [15:0] fifo_mem[LANES][4];
  logic [1:0] fifo_wptr[LANES];
  bit take_fifo, take_phase;

  // ties: lanes whose request changes at their fck2 edge, the offset of that edge after the
  // request before and after the drift inside the gate, and the drift that places it
  bit tie_lane[LANES];
  real tie_before[LANES], tie_after[LANES], drift_base[LANES];

  initial begin
    hold_used = '0;
    first_seen = '1;
    first_after = '0;
    req_last = '0;
    gate_req_last = 1'b0;
    tx_state_last = 0;
    rx_run_last = 1'b0;
    rx_woken_last = 1'b0;
    spare_words = -1;
    req_changed = 0;
    hold_words = 0;
    take_fifo = 0;
    take_phase = 0;
    t_root = -1.0e9;
    t_gap_start = -1.0;
    t_gap_end = -1.0;
    foreach (tie_lane[l]) begin
      tie_lane[l] = 0;
      tie_before[l] = 0.0;
      tie_after[l] = 0.0;
      drift_base[l] = 0.0;
    end
  end

  always @(tx_root) begin
    if ($realtime - t_root > GAP_PS) begin
      t_gap_start = t_root;
      t_gap_end = $realtime;
    end
    t_root = $realtime;
  end

  always @(posedge rx_wck) t_wck_rise = $realtime;
  always @(negedge rx_wck) begin
    if (u_logic.chk_hold) hold_words++;
    if (int'(u_logic.u_tx.u_tx_ctrl.idle_state) != tx_state_last) begin
      tx_state_last = int'(u_logic.u_tx.u_tx_ctrl.idle_state);
      if (tx_state_last == 1) tx_armed_at = longint'(u_logic.u_tx.u_tx_ctrl.count);
      if (tx_state_last == 3) tx_woken_at = longint'(u_logic.u_tx.u_tx_ctrl.count);
    end
    if (u_logic.u_rx.u_idle.idle_run && !rx_run_last) rx_armed_at = longint'(u_logic.u_rx.word_count);
    if (u_logic.u_rx.u_idle.woken && !rx_woken_last) rx_woken_at = longint'(u_logic.u_rx.word_count);
    rx_run_last = u_logic.u_rx.u_idle.idle_run;
    rx_woken_last = u_logic.u_rx.u_idle.woken;
    if (u_logic.gate_req != gate_req_last) begin
      gate_req_last = u_logic.gate_req;
      req_changed = !req_changed;
    end
  end

  for (genvar l = 0; l < LANES; l++) begin : g_idle_peek
    always @(negedge rx_wck) begin
      fifo_fill[l] = int'(2'(u_logic.g_rx[l].u_slice.u_fifo.wptr - u_logic.g_rx[l].u_slice.u_fifo.rptr));
      if (!hold_used[l] && u_logic.chk_hold) last_data[l] = word_next[l];
      if (hold_used[l] && !u_logic.chk_hold) first_seen[l] = 1'b0;
      if (!hold_used[l] && !first_seen[l]) begin
        first_after[l] = u_logic.g_rx[l].u_slice.u_chk.word_err;
        first_word[l] = word_next[l];
        first_pred[l] = pred_next[l];
        first_seen[l] = 1'b1;
      end
      hold_used[l] = u_logic.chk_hold;
      word_next[l] = u_logic.g_rx[l].u_slice.u_chk.word;
      pred_next[l] = u_logic.g_rx[l].u_slice.u_chk.pred;
      // the lane's request changed on the rx_wck rising edge before
      if (u_logic.g_rx[l].u_slice.u_gate.gate_lane != req_last[l]) begin
        if (req_last[l]) t_req_fall[l] = t_wck_rise;
        else t_req_rise[l] = t_wck_rise;
        req_last[l] = u_logic.g_rx[l].u_slice.u_gate.gate_lane;
      end
    end
    always @(posedge rx_wck) begin
      gated_cycles[l] = g_lane[l].u_pi.gated_last;
      t_gate_opened[l] = g_lane[l].u_pi.t_gate_opened;
    end
    // The lane's request changes 8 rx_wck cycles less its deskew delay after rx_common's. Its
    // synchroniser is read 750 ps after that change, between the fck2 edges 2 ps and 498 ps after
    // it and the ones after those, so the read tells which edge took the change.
    always @(req_changed) begin
      real wait_ps, word_ps;
      logic rising;
      rising = gate_req_last;
      word_ps = tb("tb_half") != 0 ? 2000.0 : 1000.0;
      wait_ps = real'(8 - int'(u_logic.g_rx[l].u_slice.delay)) * word_ps + 750.0 - 0.5 * word_ps;
      #(wait_ps);
      if (rising) sync_at_rise[l] = u_logic.g_rx[l].u_slice.u_gate.req_sync;
      else sync_at_fall[l] = u_logic.g_rx[l].u_slice.u_gate.req_sync;
    end
    // the FIFO as the gate froze it
    always @(take_fifo) begin
      for (int i = 0; i < 4; i++) fifo_mem[l][i] = u_logic.g_rx[l].u_slice.u_fifo.mem[i];
      fifo_wptr[l] = u_logic.g_rx[l].u_slice.u_fifo.wptr;
    end
    always @(take_phase) fck2_seen[l] = g_lane[l].u_pi.t_fck2_rise;
  end

  function automatic real absr(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic bit product_lane(int l, int remap_lane);
    return !(l == remap_lane || (remap_lane < 0 && l == SPARE));
  endfunction

  // each lane's fck2 rising edge after the rx_wck rising edge nearest to it, ps
  task automatic fck2_phases(output real phase[LANES]);
    @(posedge rx_wck);
    #(1.0);
    take_phase = !take_phase;
    #(0.001);
    foreach (phase[l]) phase[l] = nearest_edge(fck2_seen[l] - t_wck_rise);
  endtask

  // Ties: the lanes whose fck2 rising edge lies at an rx_wck rising edge, where the request
  // changes, are moved by a small skew drift so that the edge comes 2 ps after the change, 2 ps
  // before it, or with it; two groups cross from one side to the other inside the gate.
  task automatic place_ties();
    real phase[LANES], offset, at_rise[5], at_fall[5];
    int n;
    offset = model_params::s("tb_tie_ps");
    at_rise = '{offset, -offset, offset, -offset, 0.0};
    at_fall = '{offset, -offset, -offset, offset, 0.0};
    fck2_phases(phase);
    n = 0;
    for (int l = 0; l < LANES; l++) begin
      $display("# lane %0d: fck2 rises %0.3f ps after rx_wck", l, phase[l]);
      if (absr(phase[l]) < TIE_WINDOW_PS) begin
        tie_lane[l] = 1;
        tie_before[l] = at_rise[n % 5];
        tie_after[l] = at_fall[n % 5];
        drift_base[l] = tie_before[l] - phase[l];
        skew_drift_ps[l] = drift_base[l];
        n++;
      end
    end
    $display("tie_lanes = %0d", n);
    check(n >= 4, $sformatf("%0d lanes have their fck2 edge within %0g ps of an rx_wck edge (at least 4)", n, TIE_WINDOW_PS));
    repeat (4) @(posedge rx_wck);
    fck2_phases(phase);
    for (int l = 0; l < LANES; l++)
      if (tie_lane[l])
        check(absr(phase[l] - tie_before[l]) < 1.0,
              $sformatf("lane %0d: fck2 rises %0.4f ps after rx_wck, placed at %0g ps (drift %0.3f ps)", l, phase[l],
                        tie_before[l], drift_base[l]));
  endtask

  // checker snapshot, slip, counts and FIFO fill of every lane
  int slip_before[LANES], bits_before[LANES], errors_before[LANES], fill_before[LANES];

  task automatic lane_counts(output int slip[LANES], output int bits[LANES], output int errors[LANES],
                             output int fill[LANES]);
    logic [31:0] r;
    reg_write(REG_SNAP, 32'd1);
    do reg_read(REG_SNAP, r); while (!r[0]);
    for (int l = 0; l < LANES; l++) begin
      reg_read(REG_LANE + 16 * l + LALIGN, r);
      slip[l] = int'(r[3:0]);
      reg_read(REG_LANE + 16 * l + LBITS, r);
      bits[l] = int'(r);
      reg_read(REG_LANE + 16 * l + LERRORS, r);
      errors[l] = int'(r);
      fill[l] = fifo_fill[l];
    end
  endtask

  // no checker error since the counts before, and slip and fill as they were; these counts are
  // the next idle's counts before
  task automatic compare_counts(input string name, input int remap_lane);
    int slip[LANES], bits[LANES], errors[LANES], fill[LANES];
    lane_counts(slip, bits, errors, fill);
    for (int l = 0; l < LANES; l++) begin
      if (!product_lane(l, remap_lane)) continue;
      check(errors[l] == errors_before[l] && bits[l] > bits_before[l] + 1600,
            $sformatf("%s, lane %0d: no checker error (%0d errors in %0d bits)", name, l, errors[l] - errors_before[l],
                      bits[l] - bits_before[l]));
      check(slip[l] == slip_before[l] && fill[l] == fill_before[l],
            $sformatf("%s, lane %0d: slip %0d -> %0d, FIFO fill %0d -> %0d", name, l, slip_before[l], slip[l],
                      fill_before[l], fill[l]));
    end
    slip_before = slip;
    bits_before = bits;
    errors_before = errors;
    fill_before = fill;
  endtask

  // The stop: the sequencer in IDLE, then every product lane gated. The FIFOs are read while
  // their write side stands still, and the drift is stepped inside the gate.
  task automatic idle_stop(input string name, input int remap_lane, output bit ok);
    bit gated_all;
    ok = 0;
    repeat (300) begin
      @(posedge ref_ck);
      if (seq_state == 4'(S_IDLE)) break;
    end
    check(seq_state == 4'(S_IDLE), $sformatf("%s: the idle request takes the sequencer to IDLE", name));
    if (seq_state != 4'(S_IDLE)) return;
    hold_words = 0;
    gated_all = 0;
    repeat (2000) begin
      @(posedge rx_wck);
      gated_all = 1;
      for (int l = 0; l < LANES; l++)
        if (product_lane(l, remap_lane) && cks_gate[l]) gated_all = 0;
      if (gated_all) break;
    end
    check(gated_all, $sformatf("%s: every product lane's CKS is gated", name));
    if (!gated_all) return;
    repeat (2) @(posedge rx_wck);
    take_fifo = !take_fifo;
    vref_drift_mv = model_params::s("tb_idle_vref_mv");
    for (int l = 0; l < LANES; l++)
      skew_drift_ps[l] = drift_base[l] + (tie_lane[l] ? tie_after[l] - tie_before[l] : model_params::s("tb_idle_skew_ps"));
    ok = 1;
  endtask

  // The wake: back in ACTIVE, both dies took the same block ends, the TX paused for exactly the
  // words between them and the checkers held for as many, and every product lane's gate lay
  // inside the pause with a word to spare at each end.
  task automatic idle_wake(input string name, input int remap_lane, input int min_blocks, input int max_blocks);
    bit back;
    longint stop_rx, restart_rx, stop_tx, restart_tx, pause;
    real word_ps, ui_bit, flight, gap;
    back = 0;
    repeat (2000) begin
      @(posedge ref_ck);
      if (seq_state != 4'(S_IDLE)) begin
        back = 1;
        break;
      end
    end
    check(back && seq_state == 4'(S_ACTIVE) && seq_status == 0,
          $sformatf("%s: the idle ends in ACTIVE (seq_state %0d, status %0d)", name, seq_state, seq_status));
    repeat (2) @(posedge rx_wck);
    vref_drift_mv = 0.0;
    foreach (skew_drift_ps[l]) skew_drift_ps[l] = drift_base[l];

    ui_bit = model_params::p("ui_ps") * (tb("tb_half") != 0 ? 2.0 : 1.0);
    word_ps = 16.0 * ui_bit;
    flight = model_params::s("tb_flight_ps");
    stop_rx = longint'(u_logic.u_rx.u_idle.stop_at);
    restart_rx = longint'(u_logic.u_rx.u_idle.restart_at);
    stop_tx = longint'(u_logic.u_tx.u_tx_ctrl.stop_at);
    restart_tx = longint'(u_logic.u_tx.u_tx_ctrl.restart_at);
    pause = restart_rx - stop_rx;
    gap = t_gap_end - t_gap_start;
    $display("# %s: block ends %0d and %0d (RX), %0d and %0d (TX); TX root stopped %0.3f ns; checkers held %0d words",
             name, stop_rx, restart_rx, stop_tx, restart_tx, gap * 1e-3, hold_words);
    begin
      longint spare[4];
      spare = '{stop_tx - tx_armed_at, restart_tx - tx_woken_at, stop_rx - rx_armed_at, restart_rx - rx_woken_at};
      $display("# %s: the TX took the idle command %0d words before its block end and the wake %0d before; the RX %0d and %0d",
               name, spare[0], spare[1], spare[2], spare[3]);
      foreach (spare[i]) if (spare_words < 0 || spare[i] < spare_words) spare_words = spare[i];
    end
    check(stop_tx == stop_rx && restart_tx == restart_rx,
          $sformatf("%s: both dies stop at word %0d and restart at %0d (TX %0d, %0d)", name, stop_rx, restart_rx, stop_tx, restart_tx));
    check(pause % BLOCK == 0 && pause >= min_blocks * BLOCK && pause <= max_blocks * BLOCK,
          $sformatf("%s: the idle lasts %0d words, %0d to %0d blocks of %0d", name, pause, min_blocks, max_blocks, BLOCK));
    check(absr(gap - (real'(pause) * word_ps + ui_bit)) < 0.25 * ui_bit,
          $sformatf("%s: the TX root stops %0.3f ns between bit 15 and bit 0 (%0d words and a bit: %0.3f ns)", name,
                    gap * 1e-3, pause, (real'(pause) * word_ps + ui_bit) * 1e-3));
    check(longint'(hold_words) == pause, $sformatf("%s: the checkers hold for %0d words (%0d)", name, hold_words, pause));

    for (int l = 0; l < LANES; l++) begin
      int stop_margin;
      real wake_margin;
      if (!product_lane(l, remap_lane)) continue;
      // stop: non-data words written after the last data word and before the gate
      stop_margin = written_after(fifo_mem[l], fifo_wptr[l], last_data[l]);
      // wake: the first data bit reaches the sampler this long after the gate opened
      wake_margin = (t_gap_end + flight - t_gate_opened[l]) / word_ps;
      $display("# %s, lane %0d: %0d CKS pulses gated, stop margin %0d words, wake margin %0.2f words, request %0.3f to %0.3f us",
               name, l, gated_cycles[l], stop_margin, wake_margin, t_req_rise[l] * 1e-6, t_req_fall[l] * 1e-6);
      $display("stop_margin_%s_lane%0d = %0d", name, l, stop_margin);
      $display("wake_margin_%s_lane%0d = %0.3f", name, l, wake_margin);
      check(gated_cycles[l] > 0 && gated_cycles[l] % 64 == 0,
            $sformatf("%s, lane %0d: CKS gated for %0d cycles, a multiple of 64", name, l, gated_cycles[l]));
      check(stop_margin >= 1, $sformatf("%s, lane %0d: the gate closes %0d words after the last data word was written",
                                        name, l, stop_margin));
      check(wake_margin >= 1.0, $sformatf("%s, lane %0d: the gate opens %0.2f words before the first data bit", name, l,
                                          wake_margin));
      check(first_seen[l] && !first_after[l],
            $sformatf("%s, lane %0d: the first word after the wake is checked without error (%04h, %04h expected)", name,
                      l, first_word[l], first_pred[l]));
      if (tie_lane[l]) begin
        // an fck2 edge 2 ps after the change takes it, one 2 ps before leaves it to the next edge
        $display("# %s, lane %0d: fck2 edge %0g ps after the request's rise and %0g ps after its fall; synchroniser %0d and %0d 750 ps after them",
                 name, l, tie_before[l], tie_after[l], sync_at_rise[l], sync_at_fall[l]);
        if (tie_before[l] != 0.0) begin
          string rise_edge, fall_edge;
          rise_edge = sync_at_rise[l] ? "at its edge" : "an edge later";
          fall_edge = sync_at_fall[l] ? "an edge later" : "at its edge";
          check(sync_at_rise[l] == (tie_before[l] > 0.0) && sync_at_fall[l] == (tie_after[l] < 0.0),
                $sformatf("%s, lane %0d: the synchroniser takes the rise %s and the fall %s", name, l, rise_edge, fall_edge));
        end
      end
    end
  endtask

  // the RX word count, read directly (the bench's own reference)
  function automatic longint rx_words_now();
    return longint'(u_logic.u_rx.word_count);
  endfunction

  // one idle woken by clearing CTRL[9], with the IDLE timer at `blocks`
  task automatic idle_cleared(input string name, input int remap_lane, input int blocks);
    logic [31:0] r, ctrl;
    longint cleared_at, stop;
    bit ok;
    reg_write(REG_IDLE, 32'(blocks));
    reg_read(REG_IDLE, r);
    check(r == 32'(blocks), $sformatf("%s: IDLE reads %0d after the write (%0d)", name, r, blocks));
    reg_read(REG_CTRL, ctrl);
    reg_write(REG_CTRL, ctrl | 32'h200);
    idle_stop(name, remap_lane, ok);
    if (!ok) return;
    // stay a block inside the idle, then clear the request
    stop = longint'(u_logic.u_rx.u_idle.stop_at);
    while (rx_words_now() < stop + BLOCK) @(posedge rx_wck);
    reg_write(REG_CTRL, ctrl);
    cleared_at = rx_words_now();
    idle_wake(name, remap_lane, int'((cleared_at - stop) / BLOCK) + 1, int'((cleared_at - stop) / BLOCK) + 2);
    compare_counts(name, remap_lane);
  endtask

  // CTRL[9] held with a timer of one block: two idles back to back, then the request cleared
  task automatic idle_held(input int remap_lane);
    logic [31:0] ctrl;
    longint restart_first, stop_second;
    bit ok;
    reg_write(REG_IDLE, 32'd1);
    reg_read(REG_CTRL, ctrl);
    reg_write(REG_CTRL, ctrl | 32'h200);
    idle_stop("held_1", remap_lane, ok);
    if (!ok) return;
    idle_wake("held_1", remap_lane, 1, 1);
    restart_first = longint'(u_logic.u_rx.u_idle.restart_at);
    idle_stop("held_2", remap_lane, ok);
    if (!ok) return;
    stop_second = longint'(u_logic.u_rx.u_idle.stop_at);
    $display("active_words_between_idles = %0d", stop_second - restart_first);
    check(stop_second - restart_first >= BLOCK,
          $sformatf("held: %0d words in ACTIVE between the two idles (at least a block)", stop_second - restart_first));
    reg_write(REG_CTRL, ctrl);
    idle_wake("held_2", remap_lane, 1, 1);
    compare_counts("held", remap_lane);
    repeat (2 * BLOCK) @(posedge rx_wck);
    check(seq_state == 4'(S_ACTIVE) && tx_ck_en,
          $sformatf("held: with the request cleared no third idle follows (seq_state %0d)", seq_state));
  endtask

  task automatic idle_plan(input int remap_lane);
    int plan;
    plan = tb("tb_idle_plan");
    lane_counts(slip_before, bits_before, errors_before, fill_before);
    if ((plan & PLAN_TIES) != 0) place_ties();
    if ((plan & PLAN_CLEARED) != 0) idle_cleared("cleared", remap_lane, 0);
    if ((plan & PLAN_LONG_TIMER) != 0) idle_cleared("timer_65535", remap_lane, 65535);
    if ((plan & PLAN_HELD) != 0) idle_held(remap_lane);
    $display("command_spare_words = %0d", spare_words);
  endtask

  // ---- the case ------------------------------------------------------------------------------------
  initial begin
    int order, expect_state, expect_status, expect_remap, expect_step, expect_eye, cal_slicer,
        expect_count, expect_hops, long_run, run_order, clock_timeout;
    real run_limit, period, t_end;
    logic [31:0] status, clock, failed_reg, product, train_time, words_reg, r;
    int words_at_read;
    int remap_lane, used_count;
    logic [LANES-1:0] used;

    checks = 0;
    failures = 0;
    recording = 0;
    check_seen = 0;
    first_taken = 0;
    foreach (ffff_locked[l]) ffff_locked[l] = 0;
    t_release = -1.0;
    rst_n = 1'b1;
    tx_die_rst_n = 1'b1;
    reg_addr = '0;
    reg_we = 1'b0;
    reg_wdata = '0;

    self_test();
    order = tb("tb_prbs_order");
    expect_state = tb("tb_expect_state");
    expect_status = tb("tb_expect_status");
    expect_remap = tb("tb_expect_remap");
    expect_step = tb("tb_expect_fail_step");
    expect_eye = tb("tb_expect_eye_status");
    cal_slicer = tb("tb_cal_slicer");
    expect_count = tb("tb_expect_clock_count");
    expect_hops = tb("tb_expect_hops");
    long_run = tb("tb_long_run");
    clock_timeout = tb("tb_clock_timeout");
    run_limit = model_params::s("run_limit_us") * 1.0e6;
    period = model_params::s("ref_ck_period_ps");

    // resets fall shortly after time 0, so every asynchronous reset sees its edge
    #(1000.0);
    rst_n = 1'b0;
    tx_die_rst_n = 1'b0;
    #(model_params::s("reset_release_ps") - $realtime);
    rst_n = 1'b1;
    tx_die_rst_n = 1'b1;
    t_release = $realtime;
    t_start = $realtime;

    // other settings for the whole bring-up: hold and restart, write them, release the hold; the
    // register port leaves its reset two ref_ck cycles after the release
    if (order != 0 || clock_timeout > 0 || tb("tb_half") != 0) begin
      repeat (4) @(posedge ref_ck);
      reg_write(REG_CTRL, 32'h0000_00F3 | (32'(order) << 2) | (tb("tb_half") != 0 ? 32'h100 : 32'h0));
      if (clock_timeout > 0) reg_write(REG_TO_CLOCK, 32'(clock_timeout));
      reg_write(REG_CTRL, 32'h0000_00F0 | (32'(order) << 2) | (tb("tb_half") != 0 ? 32'h100 : 32'h0));
      t_start = $realtime;
      reg_read(REG_CTRL, r);
      check(r[3:2] == 2'(order) && !r[1], $sformatf("CTRL reads PRBS order %0d and no hold after the writes (%08h)", order, r));
      if (clock_timeout > 0) begin
        reg_read(REG_TO_CLOCK, r);
        check(r == 32'(clock_timeout), $sformatf("TO_CLOCK reads %0d after the write (%0d)", r, clock_timeout));
      end
    end

    // run to ACTIVE or FAIL, or to the bench's own limit
    t_end = t_start + run_limit;
    while ($realtime < t_end && seq_state != 4'(S_ACTIVE) && seq_state != 4'(S_FAIL)) @(posedge ref_ck);
    check(seq_state == 4'(S_ACTIVE) || seq_state == 4'(S_FAIL),
          $sformatf("the bring-up ends in ACTIVE or FAIL within %0g us (seq_state %0d)", run_limit * 1e-6, seq_state));

    // the logic takes a checker snapshot on entering ACTIVE: the check window's counts
    if (seq_state == 4'(S_ACTIVE)) begin
      int polls;
      polls = 0;
      do begin
        reg_read(REG_SNAP, r);
        polls++;
      end while (!r[0] && polls < 50);
      check(r[0] == 1'b1, $sformatf("the checker snapshot taken on entering ACTIVE is complete (%0d reads)", polls));
    end else begin
      // time for the park to reach the TX die
      repeat (40) @(posedge ref_ck);
    end

    begin
      int a[$];
      logic [31:0] d[$];
      a = '{REG_STATUS, REG_CLOCK, REG_FAILED, REG_PRODUCT, REG_TRAIN_TIME, REG_WORDS};
      reg_read_many(a, d);
      {status, clock, failed_reg, product, train_time, words_reg} = {d[0], d[1], d[2], d[3], d[4], d[5]};
      words_at_read = rx_words[0].size();
    end
    remap_lane = status[29] ? int'(status[28:24]) : -1;
    $display("state = %0d", seq_state);
    $display("status = %0d", seq_status);
    $display("remap = %0d", remap_lane);
    $display("failing_lane = %0d", status[21] ? int'(status[20:16]) : -1);
    $display("clock_count = %0d", clock[7:0]);
    $display("train_time_us = %0.3f", train_time * period * 1e-6);

    // ---- outcome of the sequencer ----
    check(seq_state == 4'(expect_state) && seq_status == 4'(expect_status),
          $sformatf("the bring-up ends in state %0d with status %0d (expected %0d, %0d)",
                    seq_state, seq_status, expect_state, expect_status));
    check(status[3:0] == seq_state && status[7:4] == seq_status && status[8] == link_active,
          $sformatf("STATUS reads the sequencer's state, status and link_active (%08h)", status));
    check(remap_lane == expect_remap, $sformatf("remapped lane %0d (expected %0d)", remap_lane, expect_remap));
    if (expect_count >= 0)
      check(int'(clock[7:0]) >= expect_count - 2 && int'(clock[7:0]) <= expect_count + 2,
            $sformatf("clock detect counts %0d in its last window (expected %0d +- 2)", clock[7:0], expect_count));

    if (expect_state == S_FAIL) begin
      check(!link_active && tx_park == '1, $sformatf("FAIL: link_active low and every TX lane parked (%05h)", tx_park));
      if (expect_status == 1 || expect_status == 2)
        check(!status[21], "FAIL: no lane is named, the clock is not a lane's");
      if (expect_status == 1) begin
        real wait_us, timeout_us;
        wait_us = (state_time[S_FAIL] - state_time[S_CLKDET]) * 1e-6;
        timeout_us = (clock_timeout > 0 ? clock_timeout : 1000) * period * 1e-6;
        check(wait_us > timeout_us - 0.02 && wait_us < timeout_us + 0.05,
              $sformatf("status 1 comes at the clock-detect time-out, %0.3f us after CLKDET (%0.2f us)", wait_us, timeout_us));
      end
      if (expect_status == 2) begin
        real after_us;
        after_us = (state_time[S_FAIL] - t_clock_off) * 1e-6;
        check(t_clock_off > 0 && after_us > 0.0 && after_us < 2.05,
              $sformatf("status 2 comes %0.3f us after the clock stopped (within two 1 us windows)", after_us));
      end
    end

    if (t_clock_on > 0)
      check(state_time[S_CAL] > t_clock_on && state_time[S_CAL] < t_clock_on + 2.05e6,
            $sformatf("calibration starts %0.3f us after the late clock, within two 1 us windows",
                      (state_time[S_CAL] - t_clock_on) * 1e-6));

    if (expect_state == S_ACTIVE && seq_state == 4'(S_ACTIVE)) begin
      int a[$];
      logic [31:0] d[$];
      logic [31:0] lstat[LANES], leye[LANES], lalign[LANES], lbits[LANES], lerrors[LANES], trim;
      int n2[LANES], n2_ref, hops, first_odd, lat_sum_ref;
      longint sum_errors, sum_bits, sum_words, sum_bad_words, sum_chk_errors, sum_chk_bits;
      bit word_ok[LANES];
      real bench_train_us;

      // lanes that carry product data at the end
      used = remap_lane >= 0 ? ~(LANES'(1) << remap_lane) : ~(LANES'(1) << SPARE);
      used_count = $countones(used);

      for (int l = 0; l < LANES; l++) begin
        a.push_back(REG_LANE + 16 * l + LSTAT);
        a.push_back(REG_LANE + 16 * l + LEYE);
        a.push_back(REG_LANE + 16 * l + LALIGN);
        a.push_back(REG_LANE + 16 * l + LBITS);
        a.push_back(REG_LANE + 16 * l + LERRORS);
      end
      if (cal_slicer >= 0) a.push_back(REG_LANE + 16 * (cal_slicer / 2) + LTRIM);
      reg_read_many(a, d);
      for (int l = 0; l < LANES; l++) begin
        lstat[l] = d[5 * l];
        leye[l] = d[5 * l + 1];
        lalign[l] = d[5 * l + 2];
        lbits[l] = d[5 * l + 3];
        lerrors[l] = d[5 * l + 4];
        $display("# lane %0d: LSTAT %08h code %0d window %0d start %0d slip %0d latency %0d delay %0d checker %0d errors in %0d bits",
                 l, lstat[l], leye[l][7:0], leye[l][24:16], leye[l][15:8], lalign[l][3:0], lalign[l][15:8],
                 lalign[l][18:16], lerrors[l], lbits[l]);
        $display("code_lane%0d = %0d", l, leye[l][7:0]);
      end
      trim = cal_slicer >= 0 ? d[5 * LANES] : '0;

      // the TX scatter: physical lane p carries product lane p below the remap, p - 1 above it
      begin
        logic [LANES-1:0][15:0] stream_before;
        int wrong, product_lane;
        wrong = 0;
        @(negedge u_logic.u_tx.tx_wck);
        stream_before = u_logic.u_tx.tx_stream;
        repeat (32) begin
          @(negedge u_logic.u_tx.tx_wck);
          for (int p = 0; p < LANES; p++) begin
            product_lane = (remap_lane >= 0 && p > remap_lane) ? p - 1 : p;
            if (used[p] && u_logic.u_tx.tx_word[p] != stream_before[product_lane]) wrong++;
          end
          stream_before = u_logic.u_tx.tx_stream;
        end
        check(wrong == 0, $sformatf("TX: every product lane's generator on its physical lane, %0d wrong words in 32", wrong));
      end
      $display("# records: %0d TX bits, %0d RX bits, %0d words on lane 0; at CHECK %0d, %0d, %0d",
               tx_bits[0].size(), rx_bits[0].size(), rx_words[0].size(), tx_at_check[0], rx_at_check[0], words_at_check);

      bench_train_us = (state_time[S_ACTIVE] - t_start) * 1e-6;
      check(train_time * period * 1e-6 > bench_train_us - 0.0305 && train_time * period * 1e-6 < bench_train_us + 0.0305,
            $sformatf("TRAIN_TIME reads %0.3f us, the bench sees ACTIVE %0.3f us after the start (+- 3 ref_ck cycles)",
                      train_time * period * 1e-6, bench_train_us));
      check(clock[8] && clock[7:0] >= 8'd123 && clock[7:0] <= 8'd127,
            $sformatf("clock detect passes with %0d in its last window", clock[7:0]));
      check(product[15:0] == '0, $sformatf("PRODUCT: no product lane failed after the remap (%08h)", product));

      // the failed lane: step, results, and where the spare took over
      if (expect_remap >= 0) begin
        int lr;
        lr = expect_remap;
        check(failed_reg[LANES-1:0] == (LANES'(1) << lr),
              $sformatf("FAILED names lane %0d only (%05h)", lr, failed_reg[LANES-1:0]));
        check(int'(lstat[lr][19:16]) == expect_step,
              $sformatf("lane %0d failed in seq_state %0d (expected %0d)", lr, lstat[lr][19:16], expect_step));
        if (expect_eye >= 0)
          check(int'(lstat[lr][6:4]) == expect_eye,
                $sformatf("lane %0d: eye status %0d (expected %0d)", lr, lstat[lr][6:4], expect_eye));
        check(tx_park == (LANES'(1) << lr), $sformatf("TX parks lane %0d only (%05h)", lr, tx_park));
      end else begin
        check(failed_reg[LANES-1:0] == '0, $sformatf("FAILED names no lane (%05h)", failed_reg[LANES-1:0]));
        check(tx_park == (LANES'(1) << SPARE), $sformatf("TX parks the unused spare only (%05h)", tx_park));
      end

      // a calibration that cannot converge ends in its own search time-out, saturated
      if (cal_slicer >= 0) begin
        int lane;
        logic [1:0] st;
        logic [6:0] tr;
        real cal_us;
        lane = cal_slicer / 2;
        st = (cal_slicer % 2 == 1) ? lstat[lane][3:2] : lstat[lane][1:0];
        tr = (cal_slicer % 2 == 1) ? trim[14:8] : trim[6:0];
        cal_us = (state_time[S_TRAIN] - state_time[S_CAL]) * 1e-6;
        check(st == 2'd3, $sformatf("slicer %0d: calibration status %0d (expected 3, time-out)", cal_slicer, st));
        check(tr[6] == 1'(tb("tb_expect_trim_sign")) && tr[5:0] != '0,
              $sformatf("slicer %0d: the search left trim %02h, sign %0d as the offset needs (expected %0d)",
                        cal_slicer, tr, tr[6], tb("tb_expect_trim_sign")));
        check(cal_us > 0.512 && cal_us < 1.5,
              $sformatf("CAL ends after %0.3f us, at the search's own time-out (512 words) and not the step's (2 us)",
                        cal_us));
      end

      // every product lane: results, the bench's own bit and word comparisons, the checker
      n2_ref = -1;
      lat_sum_ref = -1;
      hops = 0;
      first_odd = 0;
      sum_errors = 0;
      sum_bits = 0;
      sum_words = 0;
      sum_bad_words = 0;
      sum_chk_errors = 0;
      sum_chk_bits = 0;
      for (int l = 0; l < LANES; l++) begin
        int t1, t2, r1, r2, offset, bits, errors, nwords, bad_words, marks, moved;
        bit parity_ok;
        bit tx[$], rx[$];
        logic [15:0] words[$];
        word_ok[l] = 0;
        n2[l] = -1;
        if (!used[l]) continue;
        check(lstat[l][12] && lstat[l][1:0] == 2'd2 && lstat[l][3:2] == 2'd2 && lstat[l][6:4] == 3'd1 &&
              lstat[l][7] && lstat[l][10:8] == 3'd1 && !lstat[l][13] && lstat[l][14],
              $sformatf("lane %0d: valid, calibrated, centred, checked, aligned, carries product (LSTAT %08h)", l, lstat[l]));
        // in half speed an odd slip is kept (one eye; both dies stop and restart on single bits)
        if (tb("tb_half") == 0)
          check(lalign[l][0] == 1'b0, $sformatf("lane %0d: slip %0d is even", l, lalign[l][3:0]));
        if (lat_sum_ref < 0) lat_sum_ref = int'(lalign[l][15:8]) + int'(lalign[l][18:16]);
        check(int'(lalign[l][15:8]) + int'(lalign[l][18:16]) == lat_sum_ref,
              $sformatf("lane %0d: latency %0d + delay %0d = %0d words, as every lane", l, lalign[l][15:8],
                        lalign[l][18:16], lat_sum_ref));

        // bits: the marker fixes the offset; the even slicer must take the even TX bits
        tx = tx_bits[l];
        rx = rx_bits[l];
        words = rx_words[l];
        find_markers(tx, tx_at_check[l], t1, t2);
        find_markers(rx, rx_at_check[l], r1, r2);
        check(t1 >= 0 && t2 > t1 && (t2 - t1) % 16 == 0 && r1 >= 0 && r2 - r1 == t2 - t1,
              $sformatf("lane %0d: both markers sent (bits %0d, %0d) and received (bits %0d, %0d)", l, t1, t2, r1, r2));
        if (t1 < 0 || r1 < 0) continue;
        offset = t1 - r1;
        parity_ok = (r1 % 2) == 0 || tb("tb_half") != 0;
        check(parity_ok, $sformatf("lane %0d: the even slicer takes the even TX bits (marker at received bit %0d)", l, r1));
        errors = count_errors(rx, tx, offset, bits);
        check(errors == 0 && bits >= MIN_BITS,
              $sformatf("lane %0d: bench comparison %0d errors in %0d bits (at least %0d)", l, errors, bits, MIN_BITS));
        $display("bench_errors_lane%0d = %0d", l, errors);
        $display("bench_bits_lane%0d = %0d", l, bits);
        sum_errors += errors;
        sum_bits += bits;

        // words at the checker: from the aligned marker on, each is the TX word at the same place
        marks = 0;
        for (int n = 0; n < words_at_check; n++)
          if (words[n] == MARKER) begin
            marks++;
            n2[l] = n;
          end
        nwords = 0;
        bad_words = 0;
        if (marks == 2 && t2 >= 0)
          for (int k = 0; n2[l] + k < words.size() && t2 + 16 * k + 16 <= tx.size(); k++) begin
            nwords++;
            bad_words += int'(words[n2[l] + k] != word_at(tx, t2 + 16 * k));
          end
        if (n2_ref < 0) n2_ref = n2[l];
        check(marks == 2 && n2[l] == n2_ref,
              $sformatf("lane %0d: two markers at the checker, the second in word %0d with every lane (word %0d)",
                        l, n2[l], n2_ref));
        word_ok[l] = marks == 2 && n2[l] == n2_ref && bad_words == 0 && nwords >= MIN_WORDS && parity_ok;
        check(bad_words == 0 && nwords >= MIN_WORDS,
              $sformatf("lane %0d: %0d of %0d received words differ from the transmitted words at the aligned latency (at least %0d)",
                        l, bad_words, nwords, MIN_WORDS));
        $display("words_ok_lane%0d = %0d", l, word_ok[l]);
        $display("words_lane%0d = %0d", l, nwords);
        sum_words += nwords;
        sum_bad_words += bad_words;

        // the logic's own checker over the same time
        check(lerrors[l] == 0 && lbits[l] > 0,
              $sformatf("lane %0d: checker %0d errors in %0d bits", l, lerrors[l], lbits[l]));
        sum_chk_errors += lerrors[l];
        sum_chk_bits += lbits[l];

        // the eye the search found first, and the hop
        moved = (int'(leye[l][7:0]) - int'(first_centre[l]) + 256) % 256;
        hops += int'(lstat[l][11]);
        if (moved >= 96 && moved <= 160) first_odd++;
        check(lstat[l][11] == (moved >= 96 && moved <= 160) && (moved == 0 || (moved >= 96 && moved <= 160)),
              $sformatf("lane %0d: first centre %0d, final code %0d, hop flag %0d", l, first_centre[l],
                        leye[l][7:0], lstat[l][11]));

        // the longest run of ones of the order in use, after the checker locked
        if (long_run != 0) begin
          int run, at, phase;
          run_order = order == 2 ? 23 : 31;
          run = longest_ones(tx, tx_at_check[l], at);
          phase = t2 >= 0 ? (at - t2) % 16 : -1;
          $display("# lane %0d: run of %0d ones sent at %0.3f us (word phase %0d); all-ones word at the locked checker at %0.3f us",
                   l, run, (state_time[S_CHECK] - t_start + (at - tx_at_check[l]) * ui) * 1e-6, phase,
                   (ffff_time[l] - t_start) * 1e-6);
          check(run == run_order, $sformatf("lane %0d: the TX sent its run of %0d ones (longest run %0d)", l, run_order, run));
          check(ffff_locked[l], $sformatf("lane %0d: an all-ones word reached the checker while it was locked", l));
        end
      end
      $display("product_lanes = %0d", used_count);
      $display("bench_errors = %0d", sum_errors);
      $display("bench_bits = %0d", sum_bits);
      $display("word_errors = %0d", sum_bad_words);
      $display("words = %0d", sum_words);
      $display("checker_errors = %0d", sum_chk_errors);
      $display("checker_bits = %0d", sum_chk_bits);
      $display("hopped_lanes = %0d", hops);
      $display("first_in_second_eye = %0d", first_odd);
      if (expect_hops > 0)
        check(first_odd >= expect_hops,
              $sformatf("%0d product lanes found the second eye first (at least %0d expected)", first_odd, expect_hops));

      // the RX word counter starts at the aligned marker
      begin
        int since;
        since = words_at_read - n2_ref;
        check(n2_ref >= 0 && int'(words_reg) <= since && int'(words_reg) > since - 60,
              $sformatf("WORDS reads %0d, %0d words after the aligned marker when read", words_reg, since));
      end
    end

    // ---- half speed: still ACTIVE three clock-detector windows later ----
    if (tb("tb_half") != 0 && seq_state == 4'(S_ACTIVE)) begin
      check(rx_half && tx_half, "both dies run at half speed");
      repeat (300) @(posedge ref_ck);
      check(seq_state == 4'(S_ACTIVE) && seq_status == 0,
            $sformatf("three clock-detector windows later the link is still ACTIVE (seq_state %0d, status %0d)",
                      seq_state, seq_status));
    end

    // ---- idles, with the reference and skew drifted inside each ----
    if (tb("tb_idle_plan") != 0 && seq_state == 4'(S_ACTIVE)) idle_plan(remap_lane);

    $display("sim_us = %0.3f", $realtime * 1e-6);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
