// channel: tx_drv, the interposer line and the pads, as the sum of measured step responses.
`timescale 1ps/1fs

// The victim's receive pad, readable at any past instant: its settled level plus the step
// responses of every edge still ringing, the victim's and both aggressors'.
interface pad_if;
  real victim_t[$], victim_gap[$], agg1_t[$], agg2_t[$];
  bit victim_up[$], agg1_up[$], agg2_up[$];
  real base;      // settled level of the victim before its oldest listed edge
  real keep;      // edges older than this (ps) have settled and are dropped
  real dropped;   // the latest dropped edge
  real step_end;  // length of the step responses' table
  real last_victim; // the latest victim edge

  function automatic void add(int source, bit up, real t);
    real oldest = t - keep;
    case (source)
      0: begin
        victim_t.push_back(t);
        victim_gap.push_back(t - last_victim);
        victim_up.push_back(up);
        last_victim = t;
        while (victim_t[0] < oldest) begin
          base = model_params::pad_level(victim_up[0]);
          dropped = victim_t.pop_front();
          void'(victim_gap.pop_front());
          void'(victim_up.pop_front());
        end
      end
      1: begin
        agg1_t.push_back(t);
        agg1_up.push_back(up);
        while (agg1_t[0] < oldest) begin
          dropped = agg1_t.pop_front();
          void'(agg1_up.pop_front());
        end
      end
      default: begin
        agg2_t.push_back(t);
        agg2_up.push_back(up);
        while (agg2_t[0] < oldest) begin
          dropped = agg2_t.pop_front();
          void'(agg2_up.pop_front());
        end
      end
    endcase
  endfunction

  // pad voltage at time t (V); t must not lie ahead of the simulation time
  // (a settled aggressor edge adds exactly zero, so it is skipped)
  function automatic real v(real t);
    real sum = base;
    if (t > $realtime + 0.001) model_params::fail("pad voltage asked for ahead of time");
    if (t < dropped + step_end)
      model_params::fail("pad voltage asked for before the edges still listed");
    foreach (victim_t[i])
      sum += model_params::step(victim_up[i] ? 0 : 1, t - victim_t[i])
           + model_params::pulse(victim_up[i], victim_gap[i], t - victim_t[i]);
    foreach (agg1_t[i]) if (t - agg1_t[i] < step_end) sum += model_params::step(agg1_up[i] ? 2 : 3, t - agg1_t[i]);
    foreach (agg2_t[i]) if (t - agg2_t[i] < step_end) sum += model_params::step(agg2_up[i] ? 4 : 5, t - agg2_t[i]);
    return sum;
  endfunction
endinterface

// The TX inputs come as the vectors of every lane, so that the lanes share four simulator
// triggers instead of having four each. Each channel reads its own lane's bits.
module channel #(
  parameter int LANES = 1
) (
  input  int               lane,
  input  logic [LANES-1:0] a,      // victim tx_drv inputs (ser8 q)
  input  logic [3:0]       en,     // this lane's driver segments
  input  logic [LANES-1:0] park,   // drivers park their pads low
  input  logic [LANES-1:0] agg1,   // aggressor tx_drv inputs
  input  logic [LANES-1:0] agg2,
  pad_if                   pad
);
  logic drive_last, agg1_last, agg2_last;
  logic [3:0] strength;

  initial begin
    real code;
    code = model_params::p("drv_strength");
    if (code != $rtoi(code) || code < 1 || code > 15)
      model_params::fail($sformatf("drv_strength = %g is not a driver strength code", code));
    strength = 4'($rtoi(code));
    pad.base = model_params::p("pad_low_v");
    pad.step_end = model_params::step_end();
    pad.keep = pad.step_end + 300.0;
    pad.dropped = -1.0e9;
    pad.last_victim = -1.0e9;
    drive_last = 1'b0;
    agg1_last = 1'b0;
    agg2_last = 1'b0;
  end

  // the driver's input is a, or low while parked; the step responses hold for the strength
  // they were measured at, so an edge at any other strength has no model
  always @(a or park or agg1 or agg2) if ($realtime > 0) begin
    if ((a[lane] && !park[lane]) != drive_last) begin
      if (!park[lane] && en != strength)
        model_params::fail($sformatf("channel: driver strength %b is not modelled (measured at %b)", en, strength));
      drive_last = a[lane] && !park[lane];
      pad.add(0, drive_last, $realtime);
    end
    if (agg1[lane] != agg1_last) begin
      agg1_last = agg1[lane];
      pad.add(1, agg1_last, $realtime);
    end
    if (agg2[lane] != agg2_last) begin
      agg2_last = agg2[lane];
      pad.add(2, agg2_last, $realtime);
    end
  end
endmodule
