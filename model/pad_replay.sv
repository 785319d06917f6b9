// pad_replay: one lane's receive pad from the model, on a time grid, for given TX stimuli.
`timescale 1ps/1fs

// The stimuli come from the file named by +replay, one item a line (times in ps):
//   ck8 T LEVEL          every CK8T edge, in time order
//   word T VALUE         ser8's inputs d[7:0] from time T (d0 the least significant bit)
//   capture T            a tx_ck2 rising edge at which the transistor ser8 captured a word
//   agg1 T UI BITS       aggressor 1: bit k (0 or 1) from T + k UI; agg2 likewise
//   window T0 T1 DT      the pad is written from T0 to T1 every DT
// The pad voltage goes to the file named by +out as lines of `T V`.
module pad_replay;
  typedef struct {
    real t;
    int  v;
  } item_t;

  item_t ck8_edges[$], words[$];
  real captures[$], model_captures[$];
  real agg_first[2], agg_ui[2];
  string agg_bits[2];
  real t0, t1, dt;
  string replay_file, out_file;

  logic ck8, agg1, agg2, q, ck2;
  logic [7:0] d;
  logic [3:0] strength;

  // the driver at the strength its step responses were measured at
  initial strength = 4'($rtoi(model_params::p("drv_strength")));

  pad_if pad ();
  ser8 #(.LANES(1), .RELEASED(1)) u_ser8 (.ck(ck8), .rst_n(1'b1), .en(1'b1), .half(1'b0), .d(d), .q(q), .ck2(ck2),
                                   .fck2(), .rst_sync_n(), .root());
  channel u_channel (.lane(0), .a(q), .en(strength), .park(1'b0), .agg1(agg1), .agg2(agg2), .pad(pad));

  function automatic real number(string text, int lineno);
    if (!model_params::is_number(text))
      model_params::fail($sformatf("%s line %0d: %s is not a number", replay_file, lineno, text));
    return text.atoreal();
  endfunction

  function automatic void read_replay();
    int fd, lineno = 0;
    bit have_window = 0;
    string line, tok[$];
    if (!$value$plusargs("replay=%s", replay_file)) model_params::fail("no +replay=FILE given");
    if (!$value$plusargs("out=%s", out_file)) model_params::fail("no +out=FILE given");
    fd = $fopen(replay_file, "r");
    if (fd == 0) model_params::fail($sformatf("cannot open %s", replay_file));
    agg_bits[0] = "";
    agg_bits[1] = "";
    while ($fgets(line, fd) != 0) begin
      lineno++;
      model_params::split(line, tok);
      if (tok.size() == 0 || tok[0][0] == "#") continue;
      if (tok[0] == "ck8" && tok.size() == 3)
        ck8_edges.push_back('{number(tok[1], lineno), int'(number(tok[2], lineno))});
      else if (tok[0] == "word" && tok.size() == 3)
        words.push_back('{number(tok[1], lineno), int'(number(tok[2], lineno))});
      else if (tok[0] == "capture" && tok.size() == 2)
        captures.push_back(number(tok[1], lineno));
      else if ((tok[0] == "agg1" || tok[0] == "agg2") && tok.size() == 4) begin
        automatic int k = tok[0] == "agg1" ? 0 : 1;
        agg_first[k] = number(tok[1], lineno);
        agg_ui[k] = number(tok[2], lineno);
        agg_bits[k] = tok[3];
        for (int i = 0; i < agg_bits[k].len(); i++)
          if (agg_bits[k][i] != "0" && agg_bits[k][i] != "1")
            model_params::fail($sformatf("%s line %0d: aggressor bits must be 0 or 1", replay_file, lineno));
      end else if (tok[0] == "window" && tok.size() == 4) begin
        t0 = number(tok[1], lineno);
        t1 = number(tok[2], lineno);
        dt = number(tok[3], lineno);
        have_window = 1;
      end else
        model_params::fail($sformatf("%s line %0d is not understood: %s", replay_file, lineno, line));
    end
    $fclose(fd);
    if (ck8_edges.size() < 2 || words.size() == 0 || captures.size() == 0 || !have_window ||
        agg_bits[0].len() == 0 || agg_bits[1].len() == 0)
      model_params::fail($sformatf("%s lacks ck8, word, capture, agg1, agg2 or window lines", replay_file));
    if (!(dt > 0.0 && t1 > t0 && t0 > 0.0)) model_params::fail("the replay window is empty");
    for (int i = 1; i < ck8_edges.size(); i++)
      if (ck8_edges[i].t <= ck8_edges[i-1].t || ck8_edges[i].v == ck8_edges[i-1].v)
        model_params::fail("the CK8T edges must alternate and rise in time");
  endfunction

  initial begin
    read_replay();
    ck8 = 1'b0;
    d = 8'(words[0].v);
    agg1 = 1'b0;
    agg2 = 1'b0;
  end

  // sources
  initial begin
    #0;
    foreach (ck8_edges[i]) begin
      #(ck8_edges[i].t - $realtime);
      ck8 = ck8_edges[i].v != 0;
    end
  end

  initial begin
    #0;
    foreach (words[i]) begin
      if (words[i].t > $realtime) #(words[i].t - $realtime);
      d = 8'(words[i].v);
    end
  end

  for (genvar k = 0; k < 2; k++) begin : g_agg
    initial begin
      #0;
      if (k == 0) agg1 = agg_bits[0][0] == "1"; else agg2 = agg_bits[1][0] == "1";
      for (int i = 1; i < agg_bits[k].len(); i++)
        if (agg_bits[k][i] != agg_bits[k][i-1]) begin
          automatic real t = agg_first[k] + i * agg_ui[k];
          if (t > $realtime) begin
            #(t - $realtime);
            if (k == 0) agg1 = agg_bits[0][i] == "1"; else agg2 = agg_bits[1][i] == "1";
          end
        end
    end
  end

  always @(posedge ck2) model_captures.push_back($realtime);

  // the pad on its grid, then the capture check
  initial begin
    int fd, n;
    real tol;
    #0;
    fd = $fopen(out_file, "w");
    if (fd == 0) model_params::fail($sformatf("cannot write %s", out_file));
    n = $rtoi((t1 - t0) / dt + 1e-6);
    for (int i = 0; i <= n; i++) begin
      automatic real t = t0 + i * dt;
      #(t - $realtime);
      $fdisplay(fd, "%0.4f %0.6f", t, pad.v(t));
    end
    $fclose(fd);
    // the model's ser8 must capture on the transistor ser8's edges
    tol = 0.25 * model_params::p("ui_ps");
    foreach (captures[i]) begin
      automatic real best = 1.0e9;
      if (captures[i] > t1 - tol) continue;
      foreach (model_captures[j])
        if (model_params::absr(model_captures[j] - captures[i]) < best)
          best = model_params::absr(model_captures[j] - captures[i]);
      if (best > tol)
        model_params::fail($sformatf("the model's ser8 captures %0.2f ps away from the edge at %0.2f ps", best,
                                     captures[i]));
    end
    $display("replay_points = %0d", n + 1);
    $finish;
  end
endmodule
