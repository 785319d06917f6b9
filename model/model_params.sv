// Model parameters and bench set-up, read from model_params.txt and model_setup.txt.
`timescale 1ps/1fs

package model_params;

  // One store for the whole model, loaded on first use. Its functions are class methods so that
  // the simulator compiles them once instead of inlining the file reader at every call.
  class store;
    static real prm[string];
    static real stp[string];
    static bit loaded;
    static string params_file, setup_file, case_name;

    // The response tables are fixed arrays because the pad sums read them at every slicer
    // decision, and Verilator indexes a dynamic array through a deque.
    localparam int STEP_MAX = 4096;
    static real step_dt, step_end;
    static real step_table[6][STEP_MAX];   // victim rise, fall, aggressor 1 rise, fall, aggressor 2 rise, fall
    static real pulse_table[2][3][STEP_MAX]; // victim second-edge corrections: [rise, fall][pulse of 1, 2, 3 UI]
    static real pi_code[], pi_rise[], pi_high[];
    static real trim_neg[6], trim_pos[6];
    static real pad_low, pad_high, ui;

    static function void fail(string msg);
      $display("ASSERTION at %0.3f ps: %s", $realtime, msg);
      $fatal(1, "model assertion: %s", msg);
    endfunction

    static function real absr(real x);
      return x < 0.0 ? -x : x;
    endfunction

    // ---- parsing ---------------------------------------------------------------------------
    static function bit is_space(byte c);
      return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    static function bit is_digit(byte c);
      return c >= "0" && c <= "9";
    endfunction

    // a plain decimal number with an optional exponent, nothing else
    static function bit is_number(string s);
      int i = 0, n = s.len(), digits = 0;
      if (n == 0) return 0;
      if (s[i] == "+" || s[i] == "-") i++;
      while (i < n && is_digit(s[i])) begin i++; digits++; end
      if (i < n && s[i] == ".") begin
        i++;
        while (i < n && is_digit(s[i])) begin i++; digits++; end
      end
      if (digits == 0) return 0;
      if (i < n && (s[i] == "e" || s[i] == "E")) begin
        i++;
        if (i < n && (s[i] == "+" || s[i] == "-")) i++;
        digits = 0;
        while (i < n && is_digit(s[i])) begin i++; digits++; end
        if (digits == 0) return 0;
      end
      return i == n;
    endfunction

    // the words of a line
    static function void split(string line, ref string tok[$]);
      string cur = "";
      tok.delete();
      for (int i = 0; i < line.len(); i++) begin
        if (is_space(line[i])) begin
          if (cur.len() > 0) tok.push_back(cur);
          cur = "";
        end else cur = {cur, string'(line[i])};
      end
      if (cur.len() > 0) tok.push_back(cur);
    endfunction

    static function void read_file(string fn, bit into_setup);
      int fd, lineno = 0;
      string line, tok[$];
      fd = $fopen(fn, "r");
      if (fd == 0) fail($sformatf("cannot open %s", fn));
      while ($fgets(line, fd) != 0) begin
        lineno++;
        split(line, tok);
        if (tok.size() == 0 || tok[0][0] == "#") continue;
        if (tok.size() != 2 || !is_number(tok[1]))
          fail($sformatf("%s line %0d is not 'name value': %s", fn, lineno, line));
        if (into_setup) begin
          if (stp.exists(tok[0])) fail($sformatf("%s line %0d repeats %s", fn, lineno, tok[0]));
          stp[tok[0]] = tok[1].atoreal();
        end else begin
          if (prm.exists(tok[0])) fail($sformatf("%s line %0d repeats %s", fn, lineno, tok[0]));
          prm[tok[0]] = tok[1].atoreal();
        end
      end
      $fclose(fd);
    endfunction

    // ---- access ----------------------------------------------------------------------------
    static function real p(string name);
      init();
      if (!prm.exists(name)) fail($sformatf("parameter %s is missing from %s", name, params_file));
      return prm[name];
    endfunction

    // A parameter that block measurements do not write yet: absent, it takes the nominal value
    // that the bench gives in its set-up as nominal.NAME, and says so once.
    static function real p_nominal(string name);
      init();
      if (prm.exists(name)) return prm[name];
      if (!stp.exists({"nominal.", name}))
        fail($sformatf("parameter %s is missing from %s and the set-up gives no nominal value", name, params_file));
      if (!stp.exists({"taken.", name})) begin
        stp[{"taken.", name}] = 1.0;
        $display("# parameter %s is not in %s: the nominal %g is taken", name, params_file, stp[{"nominal.", name}]);
      end
      return stp[{"nominal.", name}];
    endfunction

    static function real s(string name);
      init();
      if (!stp.exists(name)) fail($sformatf("set-up value %s is missing from %s", name, setup_file));
      return stp[name];
    endfunction

    static function int count(string name);
      real v = p(name);
      if (v != $rtoi(v) || v < 1) fail($sformatf("%s = %g is not a positive count", name, v));
      return $rtoi(v);
    endfunction

    static function void read_table(string name, int n, ref real t[]);
      t = new[n];
      for (int j = 0; j < n; j++) t[j] = p($sformatf("%s.%0d", name, j));
    endfunction

    // ---- load and check --------------------------------------------------------------------
    // init runs on every access, so it holds no locals: Verilator builds them at each call
    static function void init();
      if (!loaded) load();
    endfunction

    static function void load();
      string scalars[$], names[6];
      real swing, row[];
      int n;
      loaded = 1;
      if (!$value$plusargs("params=%s", params_file)) fail("no +params=FILE given");
      if (!$value$plusargs("setup=%s", setup_file)) fail("no +setup=FILE given");
      if (!$value$plusargs("case=%s", case_name)) case_name = "";
      read_file(params_file, 0);
      read_file(setup_file, 1);

      scalars = '{"vdd", "ui_ps", "ser_ckfall_rise_ps", "ser_ckfall_fall_ps", "ser_ckrise_rise_ps",
                  "ser_ckrise_fall_ps", "ser_first_bit_ps", "ser_edge_ps", "tx_ck2_after_ck8_ps",
                  "ser_ckfall_rise_short_ps", "ser_ckfall_fall_short_ps", "ser_ckrise_rise_short_ps",
                  "ser_ckrise_fall_short_ps", "ser_ckfall_rise_long_ps", "ser_ckfall_fall_long_ps",
                  "ser_ckrise_rise_long_ps", "ser_ckrise_fall_long_ps",
                  "step_dt_ps", "step_n", "pad_low_v", "pad_high_v", "vref_v",
                  "ckrx_rise_delay_ps", "ckrx_fall_delay_ps", "ckrx_rise_from", "p0_delay_ps", "pi_n",
                  "cks_load_ff", "cksb_load_ff", "slicer_delay_ps", "slicer_aperture_ps",
                  "slicer_offset_mv", "slicer_noise_mv", "slicer_ckq_ps", "slicer_reset_ps",
                  "rx_ck4_after_cks_ps", "rx_ck2_after_ck4_ps", "rx_q_after_ck2_ps",
                  "tx_free_root_ps", "tx_fck2_after_root_ps", "tx_retime_ckq_ps", "tx_rst_release_ps"};
      foreach (scalars[i]) void'(p(scalars[i]));

      // step responses: past its table a response counts as settled, so the table must end so
      n = count("step_n");
      if (n > STEP_MAX) fail($sformatf("step_n = %0d is longer than the model's tables (%0d)", n, STEP_MAX));
      step_dt = p("step_dt_ps");
      if (step_dt <= 0) fail("step_dt_ps must be positive");
      step_end = (n - 1) * step_dt;
      names = '{"step_victim_rise", "step_victim_fall", "step_agg1_rise", "step_agg1_fall",
                "step_agg2_rise", "step_agg2_fall"};
      foreach (names[k]) begin
        read_table(names[k], n, row);
        foreach (row[j]) step_table[k][j] = row[j];
      end
      for (int w = 1; w <= 3; w++) begin
        read_table($sformatf("pulse_rise_w%0d", w), n, row);
        foreach (row[j]) pulse_table[0][w-1][j] = row[j];
        read_table($sformatf("pulse_fall_w%0d", w), n, row);
        foreach (row[j]) pulse_table[1][w-1][j] = row[j];
      end
      ui = p("ui_ps");
      pad_low = p("pad_low_v");
      pad_high = p("pad_high_v");
      swing = pad_high - pad_low;
      if (swing <= 0) fail("pad_high_v must lie above pad_low_v");
      if (absr(step_table[0][n-1] - swing) > 0.02 * swing || absr(step_table[1][n-1] + swing) > 0.02 * swing)
        fail("the victim's step responses do not settle to the pad levels within their table");
      for (int k = 2; k < 6; k++)
        if (absr(step_table[k][n-1]) > 0.02 * swing)
          fail($sformatf("%s does not settle to zero within its table", names[k]));

      // interpolator table, rising in code
      n = count("pi_n");
      read_table("pi_code", n, pi_code);
      read_table("pi_rise_ps", n, pi_rise);
      read_table("pi_high_ps", n, pi_high);
      for (int i = 0; i < n; i++) begin
        if (pi_code[i] != $rtoi(pi_code[i]) || pi_code[i] < 0 || pi_code[i] > 255)
          fail($sformatf("pi_code.%0d = %g is not a code", i, pi_code[i]));
        if (i > 0 && pi_code[i] <= pi_code[i-1]) fail("pi_code must rise from entry to entry");
        if (pi_rise[i] < 0 || pi_rise[i] >= 2 * p("ui_ps")) fail($sformatf("pi_rise_ps.%0d lies outside one period", i));
        if (pi_high[i] <= 0 || pi_high[i] >= 2 * p("ui_ps")) fail($sformatf("pi_high_ps.%0d lies outside one period", i));
      end

      // trim steps are signed shifts of the trip point
      for (int k = 0; k < 6; k++) begin
        trim_neg[k] = p($sformatf("slicer_trim_neg_mv.%0d", k));
        trim_pos[k] = p($sformatf("slicer_trim_pos_mv.%0d", k));
        if (trim_neg[k] >= 0 || trim_pos[k] <= 0)
          fail($sformatf("trim bit %0d: slicer_trim_neg_mv must be negative and slicer_trim_pos_mv positive", k));
      end
      if (p("ckrx_rise_from") != 1 && p("ckrx_rise_from") != -1) fail("ckrx_rise_from must be +1 or -1");
    endfunction

    // step response `which` tau ps after its input's 50 % crossing: zero before, settled after
    static function real step(int which, real tau);
      real x, f;
      int j;
      if (tau <= 0.0) return 0.0;
      if (tau >= step_end) return which == 0 ? pad_high - pad_low : which == 1 ? pad_low - pad_high : 0.0;
      x = tau / step_dt;
      j = $rtoi(x);
      f = x - j;
      return step_table[which][j] + f * (step_table[which][j+1] - step_table[which][j]);
    endfunction

    // correction to a victim edge that follows the previous one by gap ps: the pulse tables,
    // linear in the gap between 1, 2 and 3 UI and zero from 4 UI on
    static function real pulse(bit up, real gap, real tau);
      real x, f, a, b;
      int w, j;
      if (tau <= 0.0 || tau >= step_end) return 0.0;
      x = gap / ui;
      if (x >= 4.0) return 0.0;
      if (x < 1.0) x = 1.0;
      w = $rtoi(x);
      f = x - w;
      j = $rtoi(tau / step_dt);
      a = pulse_table[up ? 0 : 1][w-1][j] + (tau / step_dt - j) * (pulse_table[up ? 0 : 1][w-1][j+1] - pulse_table[up ? 0 : 1][w-1][j]);
      b = 0.0;
      if (w < 3)
        b = pulse_table[up ? 0 : 1][w][j] + (tau / step_dt - j) * (pulse_table[up ? 0 : 1][w][j+1] - pulse_table[up ? 0 : 1][w][j]);
      return (1.0 - f) * a + f * b;
    endfunction

    // ---- seeded draws (xorshift64*, Box-Muller) ---------------------------------------------
    static function real uniform(inout longint unsigned st);
      st ^= st >> 12;
      st ^= st << 25;
      st ^= st >> 27;
      return real'((st * 64'h2545F4914F6CDD1D) >> 11) / 9007199254740992.0;
    endfunction

    static function real gauss(inout longint unsigned st);
      real u1, u2;
      u1 = uniform(st);
      u2 = uniform(st);
      if (u1 < 1e-300) u1 = 1e-300;
      return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction
  endclass

  // ---- short names for the models ----------------------------------------------------------
  function automatic void fail(string msg);
    store::fail(msg);
  endfunction

  function automatic real absr(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real p(string name);
    return store::p(name);
  endfunction

  function automatic real p_nominal(string name);
    return store::p_nominal(name);
  endfunction

  function automatic real pk(string name, int idx);
    return store::p($sformatf("%s.%0d", name, idx));
  endfunction

  function automatic real s(string name);
    return store::s(name);
  endfunction

  // set-up value `name.idx`, or `name` for idx -1
  function automatic real sk(string name, int idx);
    return store::s(idx < 0 ? name : $sformatf("%s.%0d", name, idx));
  endfunction

  function automatic string case_name();
    store::init();
    return store::case_name;
  endfunction

  // a slicer's mismatch offset; the time-out case moves one slicer beyond its trim range
  function automatic real slicer_mismatch_mv(int index);
    if (case_name() == "caltimeout" && index == $rtoi(s("caltimeout_slicer"))) return s("caltimeout_mismatch_mv");
    return sk("slicer_mismatch_mv", index);
  endfunction

  function automatic real step(int which, real tau);
    return store::step(which, tau);
  endfunction

  function automatic real pulse(bit up, real gap, real tau);
    return store::pulse(up, gap, tau);
  endfunction

  function automatic void split(string line, ref string tok[$]);
    store::split(line, tok);
  endfunction

  function automatic bit is_number(string text);
    return store::is_number(text);
  endfunction

  function automatic real step_end();
    store::init();
    return store::step_end;
  endfunction

  function automatic real gauss(inout longint unsigned st);
    return store::gauss(st);
  endfunction

  function automatic real trim_shift_mv(int bit_index, bit negative);
    store::init();
    return negative ? store::trim_neg[bit_index] : store::trim_pos[bit_index];
  endfunction

  function automatic int pi_n();
    store::init();
    return store::pi_code.size();
  endfunction

  function automatic real pi_code(int i);
    return store::pi_code[i];
  endfunction

  function automatic real pi_rise(int i);
    return store::pi_rise[i];
  endfunction

  function automatic real pi_high(int i);
    return store::pi_high[i];
  endfunction

  function automatic real pad_level(bit high);
    store::init();
    return high ? store::pad_high : store::pad_low;
  endfunction

  // a non-zero generator state from a set-up seed, mixed (splitmix64) so that nearby seeds differ
  function automatic longint unsigned seed(real v);
    longint unsigned z;
    z = longint'(v) + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    z = z ^ (z >> 31);
    return z == 0 ? 64'h1 : z;
  endfunction

endpackage
