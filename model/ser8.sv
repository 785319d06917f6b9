// ser8: the TX clock root and its free-running twin, the TX reset, the 8:1 serialisers.
`timescale 1ps/1fs

// One TX clock root serves every lane, as in the model bench; each lane's word is captured on
// tx_ck2 rising and its bits leave at successive root edges plus the measured delays, so the bench
// clock's jitter is carried into every bit. The model follows tx_clk: a gate on CK8T's
// complement, the half-speed divider and the mode mux, beside them a free-running twin of the same
// chain that gives fck2, a reset synchroniser that presets and releases every divider, and the
// gate enable's retime through the free chain's flops into the gate's latch.
module ser8 #(
  parameter int LANES = 1,
  parameter bit RELEASED = 0   // start out of reset, every divider at its set-up state
) (
  input  logic                  ck,          // CK8T
  input  logic                  rst_n,       // the TX die's reset, asynchronous
  input  logic                  en,          // the logic's gate enable, 1 = running
  input  logic                  half,        // the logic's speed select, root clock from CK8T / 2
  input  logic [LANES-1:0][7:0] d,
  output logic [LANES-1:0]      q,
  output logic                  ck2,
  output logic                  fck2,
  output logic                  rst_sync_n,  // the synchronised reset, the TX logic's only one
  output logic                  root         // gated root clock, for the aggressors
);
  real ui, first_bit, fall_rise, fall_fall;
  real dly[2][2][2];   // [launch rising][q rising][after a one-UI run]
  string edge_name[2] = '{"fall", "rise"};
  string run_name[2] = '{"long", "short"};
  logic gck, froot, fck4, ck4;
  real gate_delay, half_delay, free_delay, ckq, release_delay;
  longint first_edges, n_rise;
  longint n_edge;
  real t_edge, t_last_out;
  logic last_rising;
  logic [LANES-1:0] q_next, changed;
  logic [LANES-1:0] slot_bits[64];
  bit slot_full[64];

  // synchroniser, speed select, gate and retime state
  logic s1, preset, div_en, h1, half_r;
  logic g8, gate_open, xh, fxh;
  logic p1, r1, r2, b0, stop;

  initial begin
    ui = model_params::p("ui_ps");
    first_bit = model_params::p("ser_first_bit_ps");
    fall_rise = model_params::p("ser_ckfall_rise_ps");
    fall_fall = model_params::p("ser_ckfall_fall_ps");
    foreach (dly[a, b, c])
      dly[a][b][c] = model_params::p($sformatf("ser_ck%s_%s_%s_ps", edge_name[a], edge_name[b], run_name[c]));
    gate_delay = model_params::p_nominal("gate_delay_ps");
    half_delay = model_params::p_nominal("half_tx_delay_ps");
    free_delay = model_params::p("tx_free_root_ps");
    ckq = model_params::p("tx_retime_ckq_ps");
    release_delay = model_params::p("tx_rst_release_ps");
    // in half speed d0 leaves this many root edges after the rising edge that raised tx_ck2
    first_edges = longint'($floor((model_params::p("tx_ck2_after_ck8_ps") + first_bit - 0.5 * (fall_rise + fall_fall)) / ui + 0.5));
    n_rise = 0;
    q = '0;
    q_next = '0;
    changed = '0;
    n_edge = 0;
    t_edge = 0.0;
    t_last_out = 0.0;
    last_rising = 1'b0;
    foreach (slot_full[i]) slot_full[i] = 0;
    // at power-up the gate enable's flops hold a stop until the reset clears them
    s1 = RELEASED;
    rst_sync_n = RELEASED;
    preset = !RELEASED;
    div_en = RELEASED;
    {h1, half_r} = '0;
    {p1, r1, r2, b0, stop} = RELEASED ? 5'b0 : 5'b11111;
    g8 = 1'b0;
    gate_open = RELEASED;
    xh = model_params::s("tx_divh_start") != 0;
    fxh = model_params::s("tx_fdivh_start") != 0;
    gck = 1'b0;
    froot = 1'b0;
  end

  // the die's reset clears the synchroniser at once; the preset and the clears follow it
  always @(negedge rst_n) begin
    s1 = 1'b0;
    rst_sync_n = 1'b0;
    preset = 1'b1;
    div_en = 1'b0;
    clear();
  end

  always @(posedge preset) clear();

  task automatic clear();
    {h1, half_r} = '0;
    {p1, r1, r2, b0, stop} = '0;
    xh = 1'b0;
    fxh = 1'b0;
  endtask

  // A root edge leaves its mux after the gate and, at half speed, the half-speed divider. The
  // speed select changes while CK8T is low, when both mux inputs are low unless a stop holds the
  // gated CK8T high.
  task automatic send_root(logic gated, logic v);
    real t = (gated ? gate_delay : free_delay) + (half_r ? half_delay : 0.0);
    fork
      begin
        #(t);
        if (gated) gck = v;
        else froot = v;
      end
    join_none
  endtask

  // CK8T falling: the gate's latch closes on the retimed enable, the synchroniser and the speed
  // select step. The logic's reset and the preset leave the synchroniser's second flop, the
  // dividers' enable its third, one CK8T period later.
  always @(negedge ck) if ($realtime > 0) begin
    logic s1_next, s2_next, h1_next, half_next;
    gate_open = !stop;
    if (gate_open && g8) begin
      g8 = 1'b0;
      if (!half_r) send_root(1, 1'b0);
    end
    if (!half_r) send_root(0, 1'b0);
    s1_next = rst_n;
    s2_next = s1 && rst_n;
    h1_next = half && !preset;
    half_next = h1 && !preset;
    fork
      automatic logic v1 = s1_next, v2 = s2_next, vr = rst_sync_n && rst_n, vh1 = h1_next, vh = half_next;
      begin
        #(ckq);
        s1 = v1 && rst_n;
        rst_sync_n = v2 && rst_n;
        preset = !rst_sync_n;
        h1 = vh1 && !preset;
        // the mode mux moves to the other input; the gated one may be held high by a stop
        if (half_r != (vh && !preset)) begin
          half_r = vh && !preset;
          send_root(1, half_r ? xh : g8);
          send_root(0, half_r ? fxh : 1'b0);
        end
      end
      begin
        #(release_delay);
        div_en = vr && rst_n;
      end
    join_none
  end

  // CK8T rising: the gated CK8T rises (it stays high while stopped), each half-speed divider
  // toggles, and the two CK8T flops of the retime take their inputs
  always @(posedge ck) if ($realtime > 0) begin
    logic b0_next, stop_next;
    if (!g8) begin
      g8 = 1'b1;
      if (half_r && !preset) begin
        xh = !xh;
        send_root(1, xh);
      end else if (!half_r) begin
        send_root(1, 1'b1);
      end
    end
    if (half_r && !preset) begin
      fxh = !fxh;
      send_root(0, fxh);
    end else if (!half_r) begin
      send_root(0, 1'b1);
    end
    b0_next = r2 && !preset;
    stop_next = (half_r ? b0 : r2) && !preset;
    fork
      automatic logic vb0 = b0_next, vs = stop_next;
      begin
        #(ckq);
        if (!preset) begin
          b0 = vb0;
          stop = vs;
        end
      end
    join_none
  end

  // the free root's two flops, and the first stage on fck4 that takes the logic's enable
  always @(posedge froot) if ($realtime > 0) begin
    logic r1_next, r2_next;
    r1_next = p1 && !preset;
    r2_next = r1 && !preset;
    fork
      automatic logic v1 = r1_next, v2 = r2_next;
      begin
        #(ckq);
        if (!preset) begin
          r1 = v1;
          r2 = v2;
        end
      end
    join_none
  end

  always @(posedge fck4) if ($realtime > 0) begin
    logic p1_next;
    p1_next = !en && !preset;
    fork
      automatic logic v = p1_next;
      begin
        #(ckq);
        if (!preset) p1 = v;
      end
    join_none
  end

  assign root = gck;

  div2 #(.DELAY("tx_ck2_after_ck8_ps"), .DELAY_SCALE(0.5), .START("tx_div4_start")) u_div4 (
    .index(-1), .ck(gck), .en(div_en), .rst(preset), .q(ck4), .qb());
  div2 #(.DELAY("tx_ck2_after_ck8_ps"), .DELAY_SCALE(0.5), .START("tx_div2_start")) u_div2 (
    .index(-1), .ck(ck4), .en(div_en), .rst(preset), .q(ck2), .qb());
  div2 #(.DELAY("tx_fck2_after_root_ps"), .DELAY_SCALE(0.5), .START("tx_fdiv4_start")) u_fdiv4 (
    .index(-1), .ck(froot), .en(div_en), .rst(preset), .q(fck4), .qb());
  div2 #(.DELAY("tx_fck2_after_root_ps"), .DELAY_SCALE(0.5), .START("tx_fdiv2_start")) u_fdiv2 (
    .index(-1), .ck(fck4), .en(div_en), .rst(preset), .q(fck2), .qb());

  // capture: d0 leaves after the CK8T falling edge that ser_first_bit_ps points at, the
  // other bits after the following edges in turn
  always @(posedge ck2) if ($realtime > 0) begin
    real target;
    longint ahead, first;
    if (half_r) begin
      if (!last_rising || first_edges[0] != 1'b1)
        model_params::fail("ser8: in half speed d0 would not leave on a falling root edge");
      first = n_rise + first_edges;
    end else begin
      target = $realtime + first_bit - 0.5 * (fall_rise + fall_fall);
      ahead = longint'($floor((target - t_edge) / ui + 0.5));
      if (ahead < 1 || model_params::absr(target - t_edge - ahead * ui) > 0.25 * ui)
        model_params::fail("ser8: ser_first_bit_ps does not point at a coming CK8T edge");
      if ((last_rising ^ ahead[0]) == 1'b1)
        model_params::fail("ser8: ser_first_bit_ps puts d0 after a CK8T rising edge");
      first = n_edge + ahead;
    end
    for (int k = 0; k < 8; k++) begin
      automatic int slot = int'((first + longint'(k)) % 64);
      if (slot_full[slot]) model_params::fail("ser8: a word overlaps the one before");
      for (int l = 0; l < LANES; l++) slot_bits[slot][l] = d[l][k];
      slot_full[slot] = 1;
    end
  end

  // launch: rising and falling bits of one edge leave after their own delays
  always @(gck) if ($realtime > 0) begin
    int slot;
    n_edge++;
    t_edge = $realtime;
    last_rising = gck;
    if (gck) n_rise = n_edge;
    slot = int'(n_edge % 64);
    if (slot_full[slot]) begin
      logic [LANES-1:0] v, up, down, m;
      real d, t_prev;
      v = slot_bits[slot];
      slot_full[slot] = 0;
      up = v & ~q_next;
      down = ~v & q_next;
      q_next = v;
      // a change right after a change leaves sooner: four groups, each with its own delay
      t_prev = t_last_out;
      for (int g = 0; g < 4; g++) begin
        m = (g[1] ? up : down) & (g[0] ? changed : ~changed);
        d = dly[gck][g[1]][g[0]];
        if (m != 0) begin
          if ($realtime + d <= t_prev) model_params::fail("ser8: its delays reorder two bits");
          if ($realtime + d > t_last_out) t_last_out = $realtime + d;
          fork
            automatic logic [LANES-1:0] mask = m;
            automatic real dd = d;
            automatic bit rising = g[1];
            begin
              #(dd);
              if (rising) q = q | mask;
              else q = q & ~mask;
            end
          join_none
        end
      end
      changed = up | down;
    end
  end
endmodule
