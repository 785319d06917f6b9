`timescale 1ps/1fs
// offset_cal against a behavioural slicer with uneven trim steps, memory and noise.
module offset_cal_tb;
  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [4:0]  decisions;
  logic [3:0]  discard;
  logic [15:0] timeout;
  logic [7:0]  dec;
  logic [6:0]  trim;
  logic        busy, done;
  logic [1:0]  status;

  offset_cal dut (
    .clk(clk), .rst_n(rst_n), .start(start), .stop(1'b0), .decisions(decisions), .discard(discard),
    .timeout(timeout), .dec(dec), .trim(trim), .busy(busy), .done(done), .status(status)
  );

  always #5 clk = !clk;

  // slicer: trip (mV) at each signed trim value, t6 = 1 negative as in offset_cal
  real    trip_at[-63:63];
  real    memory_mv, noise_mv;
  logic   word_mode, last_q;
  int     seed;

  function automatic int value(input logic [6:0] t);
    return t[6] ? -int'(t[5:0]) : int'(t[5:0]);
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = ($urandom(seed) % 1000000 + 1) / 1000001.0;
    u2 = ($urandom(seed) % 1000000) / 1000000.0;
    seed = seed + 1;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endfunction

  // a decision keeps to the last one within the memory band; ones mean the trip lies below zero
  function automatic logic decide();
    real v;
    v = -trip_at[value(trim)] + (last_q ? memory_mv : -memory_mv) + noise_mv * gauss();
    last_q = v > 0.0;
    return last_q;
  endfunction

  always @(negedge clk)
    if (word_mode) for (int k = 0; k < 8; k++) dec[k] <= decide();
    else dec <= {dec[6:0], decide()};

  task automatic run_case(input string name, input real offset_mv, input real lsb_mv, input int big_at,
                          input real big_mv, input real mem, input real noise, input int n, input int d,
                          input logic words);
    int edges, revisit;
    logic [126:0] visited;
    real cum;
    trip_at[0] = offset_mv;
    cum = 0.0;
    for (int u = 1; u <= 63; u++) begin
      cum += (u == big_at) ? big_mv : lsb_mv;
      trip_at[u] = offset_mv + cum;
    end
    cum = 0.0;
    for (int u = -1; u >= -63; u--) begin
      cum += (u == big_at) ? big_mv : lsb_mv;
      trip_at[u] = offset_mv - cum;
    end
    memory_mv = mem;
    noise_mv = noise;
    word_mode = words;
    decisions = 5'(n);
    discard = 4'(d);
    timeout = 16'd1000;
    last_q = 1'b0;
    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    #1;
    edges = 1;
    revisit = 0;
    visited = '0;
    while (!done && edges < 1100) begin
      @(posedge clk);
      #1;
      edges++;
      // each trial of the walk starts with a full settle
      if (busy && dut.walking && !dut.held && dut.wait_count == discard) begin
        if (visited[value(trim) + 63]) revisit = 1;
        visited[value(trim) + 63] = 1'b1;
      end
    end
    $display("case %s offset %0.3f lsb %0.3f big_at %0d big %0.3f memory %0.3f noise %0.3f n %0d d %0d status %0d code %0d trip %0.4f edges %0d revisit %0d",
             name, offset_mv, lsb_mv, big_at, big_mv, mem, noise, n, d, status, value(trim), trip_at[value(trim)],
             edges, revisit);
  endtask

  initial begin
    string name;
    seed = 7;
    decisions = 5'd4;
    discard = 4'd5;
    timeout = 16'd100;
    dec = '0;
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;

    // noiseless sweeps: the slicer bench's settings with even steps, hysteresis and alternation,
    // then an uneven step under the old bench settings and the lane bench's
    for (int i = 0; i <= 420; i++) begin
      real off;
      off = -84.0 + 0.4 * i;
      name = $sformatf("sweep_%0d", i);
      run_case({"even_", name}, off, 1.2, 99, 0.0, 0.0, 0.0, 1, 1, 1'b0);
      run_case({"memory_", name}, off, 1.2, 99, 0.0, 0.5, 0.0, 1, 1, 1'b0);
      run_case({"flip_", name}, off, 1.2, 99, 0.0, -0.5, 0.0, 1, 1, 1'b0);
      run_case({"uneven_", name}, off, 1.0, -9, 3.94, 0.5, 0.0, 4, 5, 1'b0);
      run_case({"lane_", name}, off, 0.83, 20, 3.94, 0.5, 0.0, 4, 4, 1'b0);
    end
    // the register defaults, eight decisions a word, with noise
    for (int i = 0; i <= 60; i++)
      run_case($sformatf("noise_%0d", i), -60.0 + 2.0 * i, 1.2, 99, 0.0, 0.3, 0.6, 16, 8, 1'b1);
    $display("offset_cal_tb finished");
    $finish;
  end
endmodule
