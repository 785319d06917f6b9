// pi: the phase interpolator from p0 to CKS, by the measured table of CKS rising after p0.
`timescale 1ps/1fs

// The lines are read back to a code for each subset (subset B sits 32 codes behind A) and the
// output phase is their circular mean, as pi_avg averages the subsets. A new code takes effect
// at the next CKS rising edge; each rising edge is placed on the earliest p0 edge that keeps the
// CKS period above three quarters of its nominal value, so a wrap of the code past 255 moves
// the clock by a fraction of a period and never drops or adds a cycle. A free divider pair on the
// ungated CKS gives fck2, the clock of the lane logic's idle gate. The gate is retimed as the
// circuit does it, by a flop on the free fck4 rising edge and then pi_c2c's latch, which closes
// at CKS rising, and it skips whole pulses.
module pi (
  input  int          lane,
  input  real         p0_rise,   // next p0 rising edge, announced by p0_tick
  input  logic        p0_tick,
  input  logic [63:0] ta,
  input  logic        sea,
  input  logic        soa,
  input  logic [63:0] tb,
  input  logic        seb,
  input  logic        sob,
  input  logic        en,
  input  logic        gate,
  output logic        cks,
  output logic        cksb,
  output logic        fck2
);
  // aperture of the retime flop and of the latch, on each side of its clock edge
  localparam real APERTURE_PS = 10.0;
  // pi_c2c's latch holds from its closing edge: its hold need is negative at every corner (-10 to
  // -18 ps, bench rx_gate), so a change at or after CKS rising leaves the closed latch alone
  localparam real LATCH_HOLD_PS = 0.0;

  real period, rise, high, code, t_last_rise, t_next;
  real p0_times[4];   // the latest p0 rising edges, oldest first
  bit pending, emitting;

  // free dividers and the gate's retime
  real fck4_after_cks, fck2_after_fck4, retime_ckq;
  logic fdiv4, fdiv2, gate_retimed, gate_latched;
  real t_gate_change, t_retimed_change;

  // for the benches: pulses gated in this gate and in the last one, the first gated edge, the
  // first edge after the gate and the last fck2 rising edge
  int gated, gated_last;
  real t_gated_first, t_gate_opened, t_fck2_rise;

  // lines at the last CKS rising edge, or when en rose, for the DR-5 checks
  logic [63:0] ta_last, tb_last;
  logic [1:0] sa_last, sb_last;
  bit running;

  assign cksb = !cks;

  // a subset's code from its lines: only the number of units in each branch sets the phase
  function automatic real subset_code(logic [63:0] t, logic se, logic so);
    int k, ones;
    k = {se, so} == 2'b00 ? 0 : {se, so} == 2'b10 ? 1 : {se, so} == 2'b11 ? 2 : 3;
    ones = $countones(t);
    return real'(64 * k + ((k % 2 == 0) ? ones : 64 - ones));
  endfunction

  // rise and high time at a (fractional) code, interpolated circularly between table entries
  function automatic void lookup(real x);
    int n, i;
    real c0, c1, r0, r1, h0, h1, f;
    n = model_params::pi_n();
    i = n - 1;
    for (int k = 0; k < n; k++) if (model_params::pi_code(k) <= x) i = k;
    c0 = model_params::pi_code(i);
    r0 = model_params::pi_rise(i);
    h0 = model_params::pi_high(i);
    if (i == n - 1) begin
      c1 = model_params::pi_code(0) + 256.0;
      r1 = model_params::pi_rise(0);
      h1 = model_params::pi_high(0);
      if (x < c0) x += 256.0;
    end else begin
      c1 = model_params::pi_code(i+1);
      r1 = model_params::pi_rise(i+1);
      h1 = model_params::pi_high(i+1);
    end
    r1 += period * $floor((r0 + period / 256.0 * (c1 - c0) - r1) / period + 0.5);
    f = (x - c0) / (c1 - c0);
    rise = r0 + f * (r1 - r0);
    rise -= period * $floor(rise / period);
    high = h0 + f * (h1 - h0);
  endfunction

  // between two CKS edges a subset may move one t line, or its selects, never both
  function automatic void check_step(string name, logic [63:0] t, logic [63:0] t_last, logic [1:0] sel,
                                     logic [1:0] sel_last);
    if ($countones(t ^ t_last) > 1)
      model_params::fail($sformatf("pi lane %0d: %0d t lines of subset %s moved in one CKS period", lane,
                                   $countones(t ^ t_last), name));
    if (t != t_last && sel != sel_last)
      model_params::fail($sformatf("pi lane %0d: subset %s's t lines moved with its selects", lane, name));
  endfunction

  function automatic void keep_lines();
    ta_last = ta;
    tb_last = tb;
    sa_last = {sea, soa};
    sb_last = {seb, sob};
  endfunction

  function automatic void apply_code();
    real ca, cb, d, c;
    if (running) begin
      check_step("A", ta, ta_last, {sea, soa}, sa_last);
      check_step("B", tb, tb_last, {seb, sob}, sb_last);
    end
    keep_lines();
    ca = subset_code(ta, sea, soa);
    cb = subset_code(tb, seb, sob) + 32.0;
    d = cb - ca;
    d -= 256.0 * $floor(d / 256.0 + 0.5);
    c = ca + d / 2.0;
    c -= 256.0 * $floor(c / 256.0);
    if (c != code) begin
      code = c;
      lookup(c);
    end
  endfunction

  function automatic void try_schedule();
    foreach (p0_times[i]) begin
      real cand = p0_times[i] + rise;
      if (!pending && cand >= $realtime && cand > t_last_rise + 0.75 * period) begin
        t_next = cand;
        pending = 1;
      end
    end
  endfunction

  initial begin
    period = 2.0 * model_params::p("ui_ps");
    code = -1.0;
    foreach (p0_times[i]) p0_times[i] = -1.0e9;
    t_last_rise = -1.0e9;
    pending = 0;
    cks = 1'b0;
    running = 0;
    emitting = 0;
    fck4_after_cks = model_params::p("rx_fck4_after_cks_ps");
    fck2_after_fck4 = model_params::p("rx_fck2_after_fck4_ps");
    retime_ckq = model_params::p("rx_gate_retime_ckq_ps");
    if (model_params::sk("rx_fdiv4_start", lane) != 0 && model_params::sk("rx_fdiv4_start", lane) != 1)
      model_params::fail($sformatf("pi lane %0d: rx_fdiv4_start is not 0 or 1", lane));
    if (model_params::sk("rx_fdiv2_start", lane) != 0 && model_params::sk("rx_fdiv2_start", lane) != 1)
      model_params::fail($sformatf("pi lane %0d: rx_fdiv2_start is not 0 or 1", lane));
    fdiv4 = model_params::sk("rx_fdiv4_start", lane) != 0;
    fdiv2 = model_params::sk("rx_fdiv2_start", lane) != 0;
    fck2 = fdiv2;
    // the latch's window, and free_edge() needs fck2 within the CKS period that clocked fck4
    if (fck4_after_cks + retime_ckq < LATCH_HOLD_PS || fck4_after_cks + retime_ckq > period - APERTURE_PS)
      model_params::fail($sformatf("pi lane %0d: the retime flop changes %0.2f ps after CKS rising, outside its latch's window",
                                   lane, fck4_after_cks + retime_ckq));
    if (fck4_after_cks + fck2_after_fck4 > period - APERTURE_PS)
      model_params::fail($sformatf("pi lane %0d: fck2 follows CKS rising by %0.2f ps, more than a CKS period",
                                   lane, fck4_after_cks + fck2_after_fck4));
    gate_retimed = 1'b1;
    gate_latched = 1'b1;
    t_gate_change = -1.0e9;
    t_retimed_change = -1.0e9;
    gated = 0;
    gated_last = 0;
    t_gated_first = -1.0;
    t_gate_opened = -1.0;
    t_fck2_rise = -1.0e9;
    apply_code();
  end

  always @(gate) t_gate_change = $realtime;

  // One fck4 rising edge, fck4_after_cks after the CKS rising edge at t_cks: the retime flop takes
  // the gate, and fck2 toggles fck2_after_fck4 later. The logic changes the gate only on fck2
  // rising edges, so the flop's sample is read at this fck2 edge before the logic sees the edge,
  // and the gate must have held still since the flop's aperture opened.
  task automatic free_edge(real t_cks);
    real t_fck4;
    t_fck4 = t_cks + fck4_after_cks;
    #(fck4_after_cks + fck2_after_fck4);
    if (t_gate_change > t_fck4 - APERTURE_PS)
      model_params::fail($sformatf("pi lane %0d: the idle gate changes %0.2f ps after the fck4 edge that retimes it",
                                   lane, t_gate_change - t_fck4));
    if (gate != gate_retimed) begin
      gate_retimed = gate;
      t_retimed_change = t_fck4 + retime_ckq;
    end
    fdiv2 = !fdiv2;
    fck2 = fdiv2;
    if (fdiv2) t_fck2_rise = $realtime;
  endtask

  // CKS edges while one is scheduled. It runs as a process forked when an edge is scheduled and
  // none runs: a process waiting on `pending` would be polled by Verilator at every step.
  task automatic emit_edges();
    while (pending) begin
      #(t_next - $realtime);
      pending = 0;
      t_last_rise = $realtime;

      // pi_c2c's latch closes on the retime flop's output
      if ($realtime - t_retimed_change < APERTURE_PS)
        model_params::fail($sformatf("pi lane %0d: the retimed gate changes %0.2f ps before CKS rising", lane,
                                     $realtime - t_retimed_change));
      gate_latched = gate_retimed;
      if (!gate_latched) begin
        if (gated == 0) t_gated_first = $realtime;
        gated++;
      end else if (gated != 0) begin
        gated_last = gated;
        gated = 0;
        t_gate_opened = $realtime;
      end

      // the free dividers on the ungated tap
      fdiv4 = !fdiv4;
      if (fdiv4)
        fork
          free_edge($realtime);
        join_none

      if (en && gate_latched) begin
        cks = 1'b1;
        apply_code();
        running = 1;
        try_schedule();
        #(high);
        cks = 1'b0;
      end else begin
        apply_code();
        try_schedule();
      end
    end
    emitting = 0;
  endtask

  // The lines when en rises stand in for the last edge, so the step rule holds from the first edge
  // that en lets through, also when the clock starts later.
  always @(en) if ($realtime > 0) begin
    if (en && !running) begin
      keep_lines();
      running = 1;
    end else if (!en) begin
      running = 0;
    end
  end

  always @(p0_tick) if ($realtime > 0) begin
    for (int i = 0; i < 3; i++) p0_times[i] = p0_times[i+1];
    p0_times[3] = p0_rise;
    try_schedule();
    if (pending && !emitting) begin
      emitting = 1;
      fork
        emit_edges();
      join_none
    end
  end

endmodule
