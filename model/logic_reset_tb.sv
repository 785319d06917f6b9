// logic_reset_tb: lane_logic alone, every output bit checked for X or Z around reset (Icarus).
`timescale 1ps/1fs

// Both resets fall from 1 to 0 at 1 ns: a reset held low from time 0 gives no edge, and Icarus
// then leaves the flops unknown. With +no_edge the test does exactly that and reports the unknown
// bits once, which must not be zero. Every input is driven to a known level throughout.
module logic_reset_tb;
  localparam int LANES = 17;

  logic                   tx_ck2, ref_ck, rx_wck, reg_we;
  wire                    tx_fck2 = tx_ck2;
  wire                    rx_wck8 = rx_wck;
  logic                   rst_n = 1'b0, tx_rst_n = 1'b0;   // low before time 0, so +no_edge sees no event
  logic [LANES-1:0]       rx_ck2;
  wire  [LANES-1:0]       rx_fck2 = rx_ck2;
  logic [LANES-1:0][7:0]  rx_q;
  logic [15:0]            sb_from_rx;
  logic [11:0]            reg_addr;
  logic [31:0]            reg_wdata;
  wire  [LANES-1:0][7:0]  tx_d;
  wire  [LANES-1:0][3:0]  tx_drv_en;
  wire  [LANES-1:0]       tx_park;
  wire                    tx_ck_en, tx_half, bias_en, rx_half, link_active;
  wire  [15:0]            sb_to_tx;
  wire  [LANES-1:0][63:0] pi_ta, pi_tb;
  wire  [LANES-1:0]       pi_sea, pi_soa, pi_seb, pi_sob, cks_en, cks_gate, slc_cal;
  wire  [LANES-1:0][6:0]  slc_trim_e, slc_trim_o;
  wire  [31:0]            reg_rdata;
  wire  [3:0]             seq_state, seq_status;

  lane_logic #(.LANES(LANES)) u_logic (.*);

  // every output bit of lane_logic, in port order
  wire [$bits(tx_d) + $bits(tx_drv_en) + $bits(tx_park) + 2 + $bits(pi_ta) + $bits(pi_tb) +
        4 * LANES + LANES + LANES + 1 + LANES + $bits(slc_trim_e) + $bits(slc_trim_o) + 1 + 16 + 32 + 4 + 4 + 1 - 1:0]
    outputs = {tx_d, tx_drv_en, tx_park, tx_ck_en, tx_half, pi_ta, pi_tb, pi_sea, pi_soa, pi_seb, pi_sob,
               cks_en, cks_gate, bias_en, slc_cal, slc_trim_e, slc_trim_o, rx_half, sb_to_tx, reg_rdata, seq_state,
               seq_status, link_active};

  // ---- clocks: `running` starts them all, `fast` stops all but ref_ck for the register read-back ----
  bit running, fast;

  initial begin
    tx_ck2 = 1'b0;
    wait (running);
    forever begin
      wait (fast);
      #(250.0) tx_ck2 = !tx_ck2;
    end
  end

  initial begin
    ref_ck = 1'b0;
    wait (running);
    #(3217.0);
    forever #(5000.0) ref_ck = !ref_ck;
  end

  initial begin
    rx_wck = 1'b0;
    wait (running);
    #(61.0);
    forever begin
      wait (fast);
      #(500.0) rx_wck = !rx_wck;
    end
  end

  for (genvar l = 0; l < LANES; l++) begin : g_lane
    logic [30:0] prbs;

    initial begin
      rx_ck2[l] = 1'b0;
      rx_q[l] = '0;
      prbs = 31'(l + 1);
      wait (running);
      #(7.0 * l);
      forever begin
        wait (fast);
        #(250.0);
        rx_ck2[l] = !rx_ck2[l];
        // new bits after the rising edge, stable at the falling edge
        if (rx_ck2[l]) begin
          for (int k = 0; k < 8; k++) prbs = {prbs[29:0], prbs[6] ^ prbs[5]};
          rx_q[l] = prbs[7:0];
        end
      end
    end
  end

  // sideband looped back with a delay, starting from its reset value
  initial sb_from_rx = 16'h7800;
  always @(sb_to_tx) sb_from_rx <= #(3000.0) sb_to_tx;

  // ---- the test ------------------------------------------------------------------------------------
  int unknown, checked, points;

  function automatic int count_unknown(input logic [$bits(outputs)-1:0] v);
    int n = 0;
    for (int i = 0; i < $bits(v); i++)
      if (v[i] === 1'bx || v[i] === 1'bz) n++;
    return n;
  endfunction

  task automatic check_outputs(input string when);
    int n;
    n = count_unknown(outputs);
    unknown += n;
    checked += $bits(outputs);
    points++;
    $display("# %s (seq_state %0d): %0d of %0d output bits unknown", when, seq_state, n, $bits(outputs));
    if (n != 0) begin
      if ($isunknown(tx_d)) $display("#   tx_d unknown");
      if ($isunknown(tx_drv_en)) $display("#   tx_drv_en unknown");
      if ($isunknown(tx_park)) $display("#   tx_park unknown");
      if ($isunknown({tx_ck_en, tx_half, bias_en, rx_half, link_active})) $display("#   a single-bit output unknown");
      if ($isunknown({pi_ta, pi_tb, pi_sea, pi_soa, pi_seb, pi_sob})) $display("#   PI lines unknown");
      if ($isunknown({cks_en, slc_cal, slc_trim_e, slc_trim_o})) $display("#   slicer controls unknown");
      if ($isunknown(sb_to_tx)) $display("#   sb_to_tx unknown");
      if ($isunknown(reg_rdata)) $display("#   reg_rdata unknown");
      if ($isunknown({seq_state, seq_status})) $display("#   seq_state or seq_status unknown");
    end
  endtask

  // every register address, one a ref_ck cycle: reg_rdata holds the one addressed a cycle earlier
  localparam int GLOBAL_REGS = 'h01A;
  localparam int ADDRESSES = GLOBAL_REGS + 16 * LANES;

  function automatic logic [11:0] address(input int i);
    return i < GLOBAL_REGS ? 12'(i) : 12'('h100 + i - GLOBAL_REGS);
  endfunction

  task automatic check_registers();
    int n;
    n = 0;
    @(negedge ref_ck);
    reg_addr = address(0);
    for (int i = 1; i <= ADDRESSES; i++) begin
      @(negedge ref_ck);
      for (int b = 0; b < 32; b++)
        if (reg_rdata[b] === 1'bx || reg_rdata[b] === 1'bz) n++;
      if ($isunknown(reg_rdata)) $display("#   register %03h reads %08h", address(i - 1), reg_rdata);
      if (i < ADDRESSES) reg_addr = address(i);
    end
    unknown += n;
    checked += 32 * ADDRESSES;
    points++;
    $display("# register read-back: %0d of %0d bits unknown over %0d addresses", n, 32 * ADDRESSES, ADDRESSES);
  endtask

  initial begin
    logic [$bits(outputs)-1:0] probe;
    unknown = 0;
    checked = 0;
    points = 0;
    running = 0;
    fast = 1;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;

    // the counter on a known answer: three X and two Z among known bits
    probe = '0;
    probe[0] = 1'bx;
    probe[7] = 1'bz;
    probe[1000] = 1'bx;
    probe[$bits(outputs) - 1] = 1'bx;
    probe[$bits(outputs) - 2] = 1'bz;
    probe[5] = 1'b1;
    $display("reset_counter_known_answer = %0d", count_unknown(probe));

    if ($test$plusargs("no_edge")) begin
      #(2000.0);
      $display("noedge_unknown_outputs = %0d", count_unknown(outputs));
      $finish;
    end
    rst_n = 1'b1;
    tx_rst_n = 1'b1;

    #(1000.0);
    rst_n = 1'b0;
    tx_rst_n = 1'b0;
    #(1000.0);
    check_outputs("resets held, no clock yet");
    running = 1;
    #(200000.0);
    check_outputs("resets held, clocks running for 200 ns");
    rst_n = 1'b1;
    tx_rst_n = 1'b1;
    #(20000.0);
    check_outputs("20 ns after release");
    #(180000.0);
    check_outputs("200 ns after release");
    #(800000.0);
    check_outputs("1 us after release");
    #(600000.0);
    check_outputs("1.6 us after release, calibrating");
    fast = 0;
    check_registers();
    check_outputs("after the register read-back, only ref_ck running");
    $display("reset_check_points = %0d", points);
    $display("reset_sim_us = %0.3f", $realtime * 1e-6);
    $display("reset_unknown_outputs = %0d", unknown);
    $display("reset_outputs_checked = %0d", checked);
    $finish;
  end
endmodule
