# Design failures: what failed, its cause, its fix

Each entry is a failure seen while building Ondrel, with the run that showed it. Runs by hand are
at the typical corner unless named.

## Channel and forwarded-clock receiver

- **clk_rx's bias current did not stop with `en` low** (`python3 bench/clk_rx.py`): 71 uA still
  flowed. Cause: pulling node a to vdd left a path through the ref pair and the nmos tail, and
  pulling node b to vss opened a second one back through the pmos pair. Fix: a switch in series
  under the nmos tail, and b pulled to vdd; the off current fell to 0.09 uA.
- **One mismatch seed's operating point diverged in the clk_rx bench** (seed 10 of
  `python3 bench/clk_rx.py --mismatch 12`): the clock line's operating point came out at -2200 V.
  Cause: the load-copy transistors had drain, source and bulk all on vss, a singular internal node
  of the model. Fix: each copy's drain sits on its own node with its wire load.
- **clk_rx's input load stopped matching the data lane's** (`python3 bench/clk_rx.py`,
  `cin_mismatch_pct`): 80 % above two slicers after rx_slicer's trim devices moved off the input
  gate node. Fix: the copies of those devices were removed and the amplifier's input pair shrank
  from 8 + 8 to 4 + 4 fins; the load now matches within 2 % at typ, 3.6 % at slow.
- **clk_rx's duty error with mismatch is over its 2 ps budget** (not fixed;
  `python3 bench/clk_rx.py --mismatch 12`: sigma 1.42 ps, worst 2.95 ps over 12 seeds at 8 mV per
  device). Cause: an input offset of about 8 mV over an input slope of about 15 mV/ps moves both
  edges. Larger devices do not help under a per-device mismatch model of fixed sigma. A duty-cycle
  correction comes with the mismatch issue; without mismatch the duty error is 0.15 ps at typ.
