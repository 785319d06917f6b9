// div2: divide-by-2 with a seeded start state, a glitch-free enable and a preset.
`timescale 1ps/1fs

module div2 #(
  parameter string DELAY = "rx_ck4_after_cks_ps",  // ck rising to q, from the parameter file
  parameter real   DELAY_SCALE = 1.0,
  parameter string START = "rx_div4_start",         // start state, from the set-up
  parameter bit    NOMINAL = 0                        // DELAY may take its nominal value
) (
  input  int   index,   // set-up index (a lane), -1 for none
  input  logic ck,
  input  logic en,
  input  logic rst = 1'b0,
  output logic q,
  output logic qb
);
  real delay;
  logic state;

  initial begin
    delay = DELAY_SCALE * (NOMINAL ? model_params::p_nominal(DELAY) : model_params::p(DELAY));
    if (model_params::sk(START, index) != 0 && model_params::sk(START, index) != 1)
      model_params::fail($sformatf("div2 start state %s.%0d is not 0 or 1", START, index));
    state = model_params::sk(START, index) != 0;
    q = state;
    qb = !state;
  end

  // en is held by a latch open while ck is low, so its level at the rising edge counts
  always @(posedge ck) if ($realtime > 0 && rst) begin
    preset();
  end else if ($realtime > 0 && en) begin
    state = !state;
    fork
      automatic logic v = state;
      begin
        #(delay);
        // a preset meanwhile wins
        if (state == v) begin
          q = v;
          qb = !v;
        end
      end
    join_none
  end

  // The preset pulls the slave low while the enable holds the clock low, and the circuit's rst
  // comes with en low, so the model takes it as a level.
  always @(posedge rst) preset();

  task automatic preset();
    state = 1'b0;
    q = 1'b0;
    qb = 1'b1;
  endtask
endmodule
