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
- **clk_rx's copies of the calibration ties stayed 2-fin lvt devices** after the slicer's ties became
  28-fin slvt pairs with its matched calibration mode (seen reading the netlists against DR-29).
  Its input load then read 7.7 % below two slicers at typ, 3.6 % at slow and 10.2 % at fast
  (bench `clk_rx`'s input-load deck at 584ee48). Fix: 28-fin slvt copies, their far ends on the
  opposite rail, so that they are off by VDD/2 like the ties: +5.0 / +10.5 / +0.9 % at typ / slow /
  fast (`python3 bench/clk_rx.py` at ac09fe5). Tried in the same deck: the far ends on their own
  rails gave the same capacitance but 1.64 uA of off current at slow against 0.17 uA, and both ends
  on the gate node read 18.7 % above at typ.
- **clk_rx's duty error with mismatch was over its 2 ps budget** (`python3 bench/clk_rx.py --mismatch 12`
  on the comparator clk_rx of the first cut: sigma 1.42 ps, worst 2.95 ps over 12 seeds at 8 mV per
  device). Cause: an input offset of about 8 mV over an input slope of about 15 mV/ps moves both
  edges, and larger devices do not help under a per-device mismatch model of fixed sigma. Fix: the
  threshold comes from the clock itself (AC coupling into a self-biased inverter, f44f7f0, DR-21), so
  an offset no longer shifts the two edges apart. The same bench at ac09fe5, with the input copy
  following the slicer's ties (DR-29), reads sigma 0.64 ps and worst 1.13 ps at typ.

## Transmitter

- **div2's enable-latch keeper had the wrong polarity** (seen reading the netlist, before any
  simulation): the keeper inverter was fed from the latch's true output. Fix: fed from the
  complement.
- **Transmit-pad duty error of 15.5 ps** (`python3 bench/tx.py`). Cause: the segment pre-driver's
  turn-on paths were unbalanced, and the duty was read at the near-end pad, where the launched step
  rests near VDD/2 for about 34 ps and a crossing means nothing. Fix: the duty is read at the
  receive pad; the NAND pull-down went to 14 fins and the NOR pull-up to 11; 1.17 ps at typ.
- **ser2's duty error of 1.73 ps at typ, 1.96 ps at fast** (`python3 bench/tx.py`, `dcd_ps`).
  Cause: the mux's rising path (pmos side) was slower than its falling path. Fix: the clock pmos
  next to the mux node went from 3 to 4 fins; 0.17 ps.
- **Level 3 of ser8 cannot capture half an 8 GHz period after launch** (`python3 bench/tx.py`).
  Cause: from CK8T rising through xdiv4 and the level-2 mux takes 45 ps at typ and 61 ps at slow,
  against 62.5 ps. Fix: level 3 captures on the next CK8T rising edge, one whole period after
  launch; its hold margin is the divider-plus-mux delay, 27 ps at fast.
- **ser8 lost d4 and d5 when they fell, at slow with every wire load doubled**
  (`signoff sim signoff/ondrel.toml lane --corner slow --at wire=2` at e217cf5, whose block
  measurements stopped on "ser8's output does not carry the words sent"; again at 584ee48 in
  measure.py's serialiser deck alone, and in bench `tx` with `SIGNOFF_CORNER=slow SIGNOFF_WIRE=2`,
  4 errors in 144 bits at q). d4 and d5 enter level 2 on the d0 path of its ser2, just after d0 and
  d1 of the same word, and every failing slot carried that bit (a 1 each time, like the previous
  word's d4 or d5, which first looked like the cause). Only a fall after two high periods of a0 or
  a2 failed. Cause: the d0 path led through a 1-fin input inverter (17 ps at slow with wire = 2) into its
  master,
  and the master closes when ck4b rises, about 12 ps before ck4 falls, because xdiv4's qb comes one
  inverter ahead of q. The new state had not settled when the keeper turned on, and the keeper
  pulled it back. The level-2 window deck of bench `tx` (at a95688b, run on the ser2 of 584ee48)
  finds that a falling a0 needed 48.7 ps before ck4 falls at slow with wire = 2 (34.2 ps with single
  wire loads), and ser8 gave it 45 ps. `l2_setup_ps` had read 45 ps without alarm, because it does
  not subtract the flop's own need. d6 and d7 enter level 2 on the d1 path, which has no inverter,
  and moving the word changes later had changed nothing, because level 1 has 250 ps to spare. Fix:
  the inverter moved behind the slave (2 fins, driving the mux), so the master takes its input
  directly. At slow with wire = 2 a level-2 flop now needs 17.1 ps (falling) and 25.6 ps (rising),
  which leaves 27.3 and 23.8 ps spare, and bench `tx` gives 0 errors in 144 bits at typ, slow, fast
  and slow with wire = 2 (`python3 bench/tx.py --l2-window` at a95688b; figures in Blocks, ser8).
  ser2's duty as a clock moved by 0.02 ps at most (0.18 / 0.33 / 0.68 ps at typ / slow / fast), and
  measure.py's serialiser deck, called alone at 213788c, now passes at slow with wire = 2.
- **The fast corner's operating point failed** (singular matrix at the driver's gate nodes and the
  divider's enable latch). Fix: `.option rshunt`, and the PRBS decks start from the dividers' `.ic`
  states with `uic`.
- **At slow the receive-pad duty distortion of ser2 plus tx_drv was 3.75 ps**, and with the
  resized driver below it is 5.89 ps (`bench/tx.py` at e8bf34e, slow). Cause: the pull-up is weaker
  than the pull-down at slow (launch 31.7 against 26.6 ohm). Tried on the tx deck only: 150 pmos
  fins (0.34 / 1.52 / 2.35 ps at slow / typ / fast), a wider NOR and pg pull-down (0.26 / 2.07 /
  2.93 ps), 142 pmos fins (its fast operating point failed). Not fixed; the DR-12 duty budget has no
  line for the TX driver, and the lane's eye at slow carries it.
- **Receive-pad eye of 0.368 UI at slow against 0.55** (`SIGNOFF_CORNER=slow python3 bench/lane.py`
  at e217cf5). Cause: the driver was rated at 55 ohm at half swing but launched from a rail like
  about 89 ohm, and the pad's swing kicked back through Cgd onto the segment gates, which a NAND and
  a NOR held weakly (10 ps of data-dependent timing on pg and ng at slow). Attempts on a reduced slow
  deck (ser8, tx_drv, both aggressors, the channel, the lane's eye routine): as built 0.372 UI;
  inverter gate drivers with output devices 1.5 times wider, 0.696 UI at slow but 0.896 at fast
  (below the earlier 0.904, rejected); output devices of 130 pmos and 106 nmos fins with the gate
  drivers scaled up, 0.752 at slow, 0.840 at typ on three segments and 0.904 at fast on two. Fix: the
  last, with the strength code by corner (four segments at slow, three at typ, two at fast). The lane
  at e8bf34e reads 0.748 / 0.872 / 0.912 UI at slow / typ / fast.
- **At fast all four driver segments gave 26.5 ohm**, under the 35 to 60 ohm the strength code was
  meant to hold, and the lane ran with all four on at every corner. Fix: the strength code by corner
  above.

## Receiver

- **Every operating point came out NaN** (`python3 bench/rx.py`). Cause: the OSDI BSIM-CMG devices
  add no gmin; the nodes between two off trim switches float, and the SR latch is bistable. Fix:
  `.option rshunt=1e10` in every deck and an `.ic` on the SR latch outputs.
- **The slicer read 1 for inputs below 20 mV.** Cause: with t6 = 0 the trim's sign switches sat on
  top and hung 63 fins on one side only, a capacitive offset over 10 mV. Fix: the magnitude switch
  sits on top of each trim stack, so at code 0 no trim node loads either side.
- **Device names starting with P were refused** ("unable to find definition of model"): ngspice
  reads P as another element. Fix: every device name starts with N.
- **An ac estimate of the input gate's resistance gave 32 ohm**, wrong: the gate is not a series
  RC. Fix: measured at DC on the gate's inner node; 194 ohm at typ, 284 ohm at slow.
- **The offset trim did not meet DR-11** (`python3 bench/rx.py slicer` before the redesign): code 0
  tripped at +4.0 mV and the steps at +-1 were 1.2 and 1.4 mV, but code -63 reached +92 mV, codes
  +32 and +63 did not flip within -300 mV, and near code -63 the decisions alternated from memory
  in trim-stack nodes that were never reset. Cause: current added to one branch gives an offset
  near n Vt ln(ratio), compressive one way and runaway the other, and the units were about five
  times too strong. Fix: complementary banks on the slicer's own clocked trim sink (`Ntt`): every
  code keeps 63 unit fins on the sink, split between the in side, the ref side and a dump to VDD,
  so the total trim current is the same at every code; a keeper lifts the sink early in reset, a
  park rail holds every unused unit deep off, and the sign rails are 128 fins each. Now (same
  bench, every corner, see the datasheet) the trim is monotonic over all 127 codes with a mean
  step of 1.09 to 1.75 mV; single steps still range from 0.83 mV (fast) to 3.94 mV (slow, at
  the in side's high codes, where the units' current grows fastest), which DR-11's 1 to 2 mV
  does not allow (open).
- **The trim's two ranges were unequal** (first cut of the complementary banks): the in side's trip
  point runs away sooner than the ref side's. Fix: an extra dump unit of 24 fins (`Nbu`) that
  conducts while t6 = 1, giving the in-side units less current.
- **A trim ramp cannot measure a trim with memory.** Cause: the old bench moved the input slowly
  through the trip point, so a slicer that remembers its last decision flips late one way. Fix: the
  bench finds each code's trip by a successive approximation over 18 decisions, and checks memory
  by preceding every trial with a decision 10 mV the other way.
- **The slicer's aperture was 10.5 ps against the 6 ps budget** (`python3 bench/rx.py slicer` before
  the redesign). Cause: slow integration with 63 fins of trim-switch drain on each side. Fix: the
  trim units moved to their own sink, the tail grew from 12 to 24 fins and buffers separate the
  StrongARM from the SR latch, so the latch's state-dependent load no longer reaches the
  integrating nodes. Aperture now 5.5 ps at typ and 4.5 ps at fast, but 7.0 ps at slow (9.4 ps with the
  lane's slower CKS edges in bench/measure.py), still over the budget there (open).
- **The slicer's clock load rose** (bench/measure.py, CKS pin with the lane's load: 1.68 fF before,
  3.91, 3.44 and 4.67 fF at typ, slow and fast at e217cf5) with the stronger tail, the trim sink
  and the keeper's clock inverter. Left as it is: the
  PI drives it with CKS edges of 17 ps (20-80 %) at typ, and the lane closes at every corner.

- **Calibration trimmed an offset that use does not have** (bench `slicer` at c457105: 43 mV left
  after calibration at every corner, some calibrations timed out; the lane deck's calibration at
  fast ran the even slicer to full scale and the lane took 73 errors in 160 bits). With mm = 0 the
  trip at code 0 was -0.06 mV, yet calibration chose code +33 and left -40.8 mV. Cause: with cal = 1
  the pair's gate gp was held to ref only by the 2-fin cal tie while gn stayed on the 28-fin dummy
  gate, so the evaluation's kickback moved gp and not gn. Attempts: the dummy opened by cal like the
  input gate, 9.88 mV left at typ (both gates on weak ties follow kickback, so calibration saw about
  0.7 of the offset); the dummy opened by cal and the ties made 28-fin slvt like the input gate,
  1.54 mV at typ and 2.73 mV at slow on the earlier trim. Fix: the latter, so each gate sees one
  28-fin gate to its source in either mode.
- **Binary trim units do not match under the bench's mismatch** (bench `slicer` with the matched
  calibration gates on the trim of 7eb7f48: 6.58 mV left at typ and 5.94 mV at slow, two and one
  calibrations timed out). The mismatch is 8 mV a device whatever its size, so a 32-fin unit carries
  32 times the current error of bit 0: at seeds 10 and 15 the carry from code 31 to 32 stepped by
  about 6 mV (5.8 LSB), and offset_cal, which reports the code on one side of the crossing, left the
  whole step. Fix: the units of bits 2 to 5 are built of 4-fin cells (one, two, four and eight
  cells), whose errors add like the square root of their number, as in a unit-element array; the
  cells share the nodes of the unit they replace, so the trim's nominal steps do not move. Left
  after calibration: 1.71 / 1.30 / 2.66 mV at typ / slow / fast (bench `slicer` on the cells with
  the earlier restart rule).
- **Calibrations timed out with their code already within an LSB** (the same runs: seeds 4 and 8 at
  typ, 20 at slow). Cause: offset_cal's binary search can end one code beside the best, where a
  neighbour's trip lies within the slicer's memory (0.25 to 0.5 mV) of zero; a 4-decision majority
  there comes out either way, the one-LSB check fails, and the search restarted from the top, met the
  same decisions again and ran into its time-out, which would cost the lane its spare. Fix: a failed
  check moves the result one code toward the side that failed and checks again
  (`rtl/offset_cal.sv`); the slicer and lane benches allow one such walk inside their windows.
- **The walk of the check stepped for ever beside an uneven trim step (DR-23)** (bench `slicer` at
  1af7bee, typ: seed 4 timed out in both calibrations, also with 240 cycles). Cause: the check wanted
  ones one code below the result and zeros one code above. Beside a code whose trip lies within the
  slicer's memory of zero, the two neighbours answered alike after each move, and the walk went back
  and forth between them. Fix: `offset_cal` ends on a crossing. After the binary search a walk steps
  one way from the last trial until a code's majority differs from the code before it, and keeps the
  code before it. It never comes back to a code, and past full scale it holds full scale until its
  time-out. The testbench `model/offset_cal_tb.sv` (`tests/test_offset_cal.py`) sweeps offsets over
  even and uneven steps, memory of either sign and noise. Bench `slicer` at 8915169: every
  calibration ends with a code at typ, slow and fast (worst left 1.83 / 1.74 / 2.56 mV).
- **A trim set in the slicer's reset phase does not reach the next decision** (bench `slicer` at typ
  with offset_cal clocked on the falling edge and the first decision counted: seeds 3 and 5 ran to
  code +30 and timed out). With the trim set at the rising edge and the first decision counted, seeds
  10 and 15 at slow still did, because the decision 119 ps after the change from 0 to +32 answered
  for code 0. Fix: offset_cal on the falling edge with one decision discarded, so the decision
  counted comes 190 ps after the change, for the same two cycles a trial.
- **The slicer bench cost 48 core-minutes a corner** (bench `slicer` at 584ee48, typ, seed 4 alone:
  143 CPU-s for 31 ns, 706 time points a ns; about 24 minutes with two decks side by side). Each
  ASAP7 device costs about 11 us a Newton iteration and the 2 ps largest step sets most time points,
  so the cost follows the simulated cycles. Cause: two calibration windows of 89 cycles (a majority
  of 4 behind 5 discarded cycles, a decide cycle and room for two checks and a walk), five searches
  of 12 or 13 trials, and a periodic update window whose breakpoints added 10 % of the time points.
  Fix: one decision a trial and a decision that sets the next trim at once (20 cycles a
  calibration), searches of 7 trials (5 mV first step at the codes found), the update window only at
  the trials, and offset_cal's clock gated outside its windows: 82 cycles and 23,000 Newton
  iterations a seed against 247 and 74,000, 10.3 ns. `signoff sim` at 8915169 read 13.9 / 13.6 /
  11.2 core-minutes at typ / slow / fast, at 1.45 to 1.84 ms of CPU a Newton iteration as the machine's load
  changed (open: over the 12 core-minutes aimed at whenever an iteration costs more than 1.57 ms). A
  larger step or a clock without breakpoints was not taken: against a 1 ps step the trip at code 0
  of seeds 1 to 3 at typ moved up to 0.09 mV at 2 ps, 0.07 mV at 2.5 ps, 0.31 mV at 3 ps and 0.12 mV
  with a B-source clock at 2 ps, and
  the trips at +-63 up to 1.0, 3.8, 1.0 and 2.8 mV, for 15 to 26 % fewer time points.
- **d_cosim's own delay is 1 ns by default**: the trim lagged the decisions by eight slicer cycles
  and stale decisions were counted (first slicer-bench deck). Fix: `delay=1e-12` on the d_cosim
  model, as on the bridges.
- **A second Icarus d_cosim instance in one ngspice process fails** ("This VVP simulation has
  already run and can not be reused"; private copies of libvvp.so abort in codespace_init). Fix: one
  d_cosim holding both slicers' calibrations (`bench/offset_cal_cosim_pair.sv`) in the lane deck.
- **A run folder whose path held capitals stopped the lane bench** with "the even slicer's
  calibration: not done". Cause: ngspice lowers the case of the whole `.model` line, so d_cosim's
  `sim_args` named a file that does not exist. vvp printed "Unable to open input file", the
  co-simulation came up with no ports, and the deck ran to its end without the logic and exited 0.
  Fix: the lane and slicer benches keep the Icarus build in the run folder, where ngspice runs, and
  pass it by its lower-case file name alone (`sim.cosim_file`). `sim.run` also fails a deck whose
  log holds either message. A 20 ns deck of `offset_cal` alone in a folder named `Run_Folder`
  showed both: by the file name its busy line rose after the start request, and by the absolute path
  it stayed low and the run failed on the log's message. The lane bench's own full-rate deck, run for
  its first 1.5 ns in a folder named `Run` under one named `Lane_Short`, had both calibrations busy
  after the start request.
- **A mismatch seed written after the corner header was ignored** (ngspice keeps the first
  `.option seed` it reads). Fix: the benches write their seed ahead of the header.
- **The slicer aperture is 7.0 ps at slow and 7.5 ps at ss, 0.665 V, -40 C** (bench `rx` at
  7eb7f48 and the slow and cold crossing), against the 6 ps the timing budget gives the aperture and
  the setup and hold window together. The 63 unit drains on each of dp and dn set it (4.5 ps without
  them). A 36-fin tail (6.5 ps), a 32-fin slvt tail (6.75 ps) and a halved bank (6.0 ps, but bit 0
  weighed 0.3 of bit 1) did not close it (open).

## Interpolator

- **The PI was unpowered, its outputs at 20 mV** (`python3 bench/pi.py`). Cause: ngspice 45
  replaces an X-line node named like a `.param` (`vdd`) by the parameter's value beyond the line's
  100th node, and `pi` has 147 ports. Fix: every deck connects the PI's supply to a net named
  otherwise (the bench's `vddpi`, the lane's `vdd_pi`).
- **Unit tails crushed to 46 mV with a series select switch.** Cause: a select switch, a pass
  device and a tail do not fit under the pair's source at about 0.33 V with full-swing inputs.
  Fix: the branch is selected at the pair's gates; larger pairs; unit current lowered to 4.5 uA.
- **A five-device unit cost about 55 CPU-seconds per ns of transient.** Fix: a three-device unit
  with a pmos path to the even node (no inverter of t needed); about 20 s/ns.
- **INL periodic in 180 degrees, 2.2 degrees.** Cause: the 4-fin pmos paths loaded the even node
  more than the 2-fin nmos paths loaded the odd one, so the odd branch was about 1.3 ps early.
  Fix: 5-fin nmos paths.
- **A jump of about 3 LSB at every subset quadrant boundary** (4.4 degrees in subset A). Cause: a
  selected pair carrying no unit current still couples charge into the outputs, and its sign flips
  with se/so. A keep-alive, neutralising dummies and extra capacitance on the shared nodes did not
  help (the last made it 10.5 degrees). Fix: pairs from 48 to 24 fins: 1.35 degrees in subset A,
  0.78 after averaging. This residual is still the largest INL term (the steps every 32 codes in
  `doc/plots/pi_inl.png`).
- **CKS high time 2.3 ps too long.** Cause: the c2c's NOR pull-down was too weak. Fix: NOR pull-up
  to pull-down 9:4 and a 5-fin NAND pull-up; duty error 0.5 ps at typ.
- **Bench faults in the PI sweep**: the duty at code 255 read NaN (the last pulse ran past the end
  of the run), and the boundary check counted pulses stretched by the next segment's jump. Fix: the
  previous whole pulse is used, each crossing segment is 0.625 ns, and only pulses wholly inside
  their window are counted.
- **CKS did not restart at slow once the real retime flop drove the gate** (bench `rx_gate` at
  slow: the root clock stopped and never ran again, and in the flop's window deck it stopped at the
  first trial and ignored the next 71). Cause: pi_c2c's gate latch held its state with an
  unclocked rvt keeper, which the input gate had to overpower. An ideal source did so, but the
  ck_dff's 2-fin output sagged to 0.54 V through the open input gate and the latch node rose only
  to 0.31 V, below its inverter's trip point. Every deck before had driven `en` from an ideal
  source. Fix: the keeper is clocked, on only while the latch holds, so nothing opposes the input
  gate (two more devices). The restart then works at slow with the flop.
- **The PI decks lost their operating point at fast with the free dividers** (a 2 ns deck of the
  PI bench's at code 0, at fast: gmin and source stepping failed, singular matrix at the free
  divider's devices). Cause: at the operating point pi_c2c sits at its self-biased trip point, so
  the taps are at mid-rail, and a div2 whose enable is high then closes an ill-conditioned loop.
  `.ic` on the dividers' latches and on the taps did not help, and neither did a supply ramp. Fix:
  1 Gohm from every node in every PI deck (`.option rshunt=1e9`, as the serialiser deck has), which
  moved CKS by under 0.002 ps at typ. The window decks of bench `rx_gate` raise the post-PI
  divider's enable (at half speed) and pi_c2c's `en` (in the latch decks) 20 ps after the
  operating point. With the divider's enable high there the operating point failed at typ, and with
  `en` high at fast.
- **The lane's PI start deck lost its operating point once the gate latch's keeper was clocked**
  (`python3 bench/lane.py` at typ: gmin and source stepping failed, trouble at pi_c2c's coupling
  node). Cause: at the operating point c1 and c2 sit at mid-rail, so the latch's input gate and its
  clocked keeper are both half on, and with the gate open that deck found no solution at any step.
  Fix: the start deck holds the gate closed; in the lane decks the latch takes the open enable in
  the first cycle. The start deck then ran at typ, slow and fast, for full-rate and half-speed codes.

## The lane

- **The whole lane's operating point does not converge** (`python3 bench/lane.py`, crossing run:
  "Timestep too small; initial timepoint: trouble with node xser.xdiv4.enx"; the same deck without
  its `.ic` lines failed the same way). Fix: the lane's decks start with `uic` from the dividers'
  seeded `.ic` states (every other node from 0 V), and checking starts 20 bits after the first bit
  leaves ser8.
- **Aggressor bit streams started before t = 0**: their PWL held negative times, which ngspice
  takes without complaint and simulates wrongly. Fix: edges before t = 0 are dropped.
- **The PI's code lines ta1 and ta2 shared their names with the aggressor lines' transmit ends**
  (ngspice stopped on a duplicate wire-load capacitor, so the short was never simulated). Fix: the
  lane names the code lines pc_ta0 ... pc_sob.
- **The crossing run cost four times the expected time per ns.** Cause: clk_rx's output drove only
  its 0.15 fF wire load (the bench phase source draws no current), a node stiff enough to ring
  numerically and cut the time step to 0.1 ps (4090 time points per ns against 959 without clk_rx).
  Fix: CKRX carries a stated 5 fF for the multiphase generator's input it drives in the product;
  1467 time points per ns.
- **The lane's simulation time is over its budget** (architecture: the lane bench within 18
  CPU-minutes a corner). Each ASAP7 device costs about 24 us per Newton iteration through OSDI; ser8
  alone costs about 19 CPU-s per ns at a 1 ps step and the PI about 20. Measures: a 2 ps largest
  step (ser8's edges moved by at most 0.09 ps against 1 ps, 40 % less cost), a crossing run of 64
  bits instead of the whole run, a PI table of 32 coarse and 9 fine codes instead of 256, and the
  slicer's 50 % point alone. The remaining cost is stated with the results.
- **The reference was still settling through the lane run** (`python3 bench/lane.py --behav rx`:
  `vref_mv = 321` against 350). Cause: the lane starts with `uic`, so rx_vref's 1 pF decoupling
  charged from 0 V through 2.5 kohm, a 2.5 ns time constant in a 13 ns run. Fix: `.ic` puts vref at
  its divider's value, VDD/2.
- **The lane's checker found no alignment in error-free runs** (step 5 at typ; the fast run at
  494a138 printed `errors = 152`, `bits = 152` with an eye of 0.9 UI). Cause: the alignment
  matched each output on too few samples (3, then 6), so false candidate offsets appeared, and the
  search took only each output's first candidate in a word. Fix: 10 samples per output, and any
  choice of one candidate per output that gives eight distinct word positions; the same saved
  fast run then measures 0 errors in 152 bits (`--measure-only`).
- **CI's sign-off voided the fast lane runs although they measured 0 errors** (`.ci/run` of 3a0c219
  in a fresh clone: `lane_errors: 1 of 3 runs gave no value: at fast`, SIGNOFF FAIL; the same runs
  printed `errors = 0`, `bits = 152`). Cause: at fast the PI-table deck has no operating point, and
  its stated uic rerun was reached through the shared runner's failure path, which prints an
  `error:` line before the bench goes on; signoff takes any such line as a failed run. Fix: the
  PI table runs its first try through `sim.try_run`, which reports without an `error:` line, keeps
  that log as `lane_pi_*_no_op.log` and reruns from uic only where the log shows the failed
  operating point; any other failure still fails the bench.
- **The checker reported every bit wrong where 3 were** (the slow, wire = 2 run of the same CI:
  `errors = 136`, `bits = 136`, alignment "no alignment"). Cause: the alignment asked for an exact
  match of each output on its first 10 samples, so one real bit error in them voided it. Fix: for
  each base offset, the assignment of outputs to word positions with the fewest mismatches on those
  samples (`scipy.optimize.linear_sum_assignment`), the base with the fewest taken; the saved run
  then measures 3 errors in 136 bits with 2 mismatches in the 80 alignment samples, and the saved
  typ, slow and fast runs still measure 0 (`--measure-only` on that CI's lane.dat files).
- **Open: 3 errors in 136 bits at slow with every wire load doubled** (stretch row
  `lane_errors_wire2x`, same CI run, code 123, timing margin at the pad 8.8 ps, pad eye 0.308 UI).
  Every RX handoff keeps at least 20 ps of setup and hold there, so the errors come from the
  slicers deciding on the slow, narrow eye (the same cause as the open `pad_eye_width` at slow);
  it is left to the work on the corners.
- **The lane deck stopped at 11.93 ns** ("Timestep too small ... xser.xdiv4.enx", deck with B-source
  PWL sources). Cause: a B-source PWL extrapolates past its last point, so the data-word sources
  ramped to tens of volts after the last word change. Fix: a hold point 1 s after the last.
- **Without breakpoints the step sits at the largest step everywhere**: at 2 ps the pad edges moved
  0.27 ps against a 0.5 ps reference. Fix: a 1.25 ps largest step (0.12 ps).
- **The phase source's 5 mV comparator quantised every phase edge to the step grid** (about
  0.2 ps rms). Fix: a 20 mV comparator in the lane.
- **The lane measured its first figures on a drifting CKS**: the PI bias charged from 0 V for about
  4 ns (CKS 5.9 ps late at 2.83 ns, 2.6 ps at 3.3 ns, 0.5 ps at 4.1 ns). Fix: the PI starts from
  its operating point, computed in the same run.
- **Cost of the lane deck, attempts** (typ, time points per ns of the full lane): the deck as it was,
  1796 (101.6 CPU-s per ns); B-source PWL sources, 1553; phase-source delay lines at rel = 10, 676;
  both at a 2 ps step, 505 (pad edges 0.335 ps off); trtol = 1, 644; 1.5 ps, 671 (0.185 ps);
  1.25 ps, 804 (0.124 ps); 1 ps, 1004 (0.114 ps); with the 20 mV comparator, 804 (0.137 ps); with
  the PI started from its operating point, 804 and 1.33 ns of start-up (0.124 ps). Taken: the last.
  Full typ run: 801 time points per ns, 50.6 CPU-s per ns, 0 errors in 160 bits.
- **The lane's bench sources rounded their edge times to 1 ps after 10 ns** (found by the tests of
  `bench/lane.py`: times written with five digits). CK8T's edges late in the run carried up to
  0.5 ps of rounding, more than the 0.2 ps of injected jitter. Fix: twelve digits.
- **The first aggressor bit kept in a stream starting before t = 0 was off by one** (same tests):
  the whole edge width was used where half is meant. Fix: an edge is kept when its start, half an
  edge before the boundary, lies at or after 0. The model's replay takes the same bit, so the two
  runs still agree.
- **Several lane measurements returned a number from bad input** (same tests): a NaN sample counted
  as outside the eye band, a missing odd clock edge paired the wrong edges, an integral past the
  samples held the last one, and a PI code below the table's first code was clamped rather than
  wrapped. Fix: each refuses the input or reads the next edge, and the PI table wraps.
- **`make wire2x` lost four of its six runs** (at e217cf5: "another run is using
  build/signoff/ondrel.sim.lane; give another --out"). Cause: the target started one `signoff sim`
  per bench and corner side by side, and runs of one bench share signoff's output folder. Fix: one
  `signoff sim` for both benches and every corner, with its own `--out`; the four lost runs were
  made again by hand with their own folders.
- **The lane's calibration ran the even slicer to full scale at fast** (lane bench with mismatch at
  8784217, fast: 73 errors in 160 bits, the calibration still busy when the PRBS began, so `cal`
  stayed high). Cause: the slicer's calibration mode trimmed an offset that use does not have (see
  Receiver). Fix: the matched calibration tie and dummy; a lane still busy, not done or timed out at
  the end of its window now fails the bench.
- **The lane's trip searches drifted on their 1 F integrators** (lane bench at 8784217): the bench
  clock's current on a charged 1 F node lost precision. Fix: 10 fF integrators and a 1 S pad switch
  (dc23313); the typ offsets moved by under 0.2 mV.
- **The wrapper's discard of 5 left no room for the trip searches in a 10 ns budget.** Fix: the lane
  discards 4 cycles, the fewest that count only decisions taken at the new trim (63 cycles a
  search, 77 with one walk of the check, in a 12 ns calibration and search phase).
- **With mismatch the model's eye at slow read 24.1 % wide of the transistors'** (lane bench at
  dc23313 with the earlier driver, slow; row at most 20 %). Cause: the transistor lane's TX devices
  now carry mismatch that the model's edges, measured without it, do not: the TX edge spread rose
  from 1.05 to 1.66 ps and the transistor eye narrowed by 1.25 ps a side. The resized driver's
  wider eye (0.748 UI at slow without mismatch) leaves the same picoseconds a smaller share; the
  sign-off of 4ea9353 reads 0.54 % at slow (datasheet).
- **At slow with the calibration in front, the lane checks 152 bits, not 160**: the last 2 GHz
  capture edge falls 1.6 ps past the checked window's end. Still above the 127 bits of its row.
- **CI took 61 minutes against the 60 it must stay within** (`.ci/run` in a fresh clone of eb86723,
  3668 s: 49 minutes of benches, 12 of planted faults). Cause: the sign-off runs up to eight bench
  runs at once, and the PI sweep's four decks and the block measurements' three workers put about
  27 simulators on the 8 cores. The lane's block measurements took 21 minutes of wall time for 15
  CPU-minutes, so its deck started 24 minutes in, and the three decks then ran alone for 20
  minutes. Fix: under the sign-off every bench but the lane runs at nice 10, so the lane's chain
  takes the cores first and the other benches fill the rest (`.ci/run` of 4ea9353: 3334 s, the
  lane's block measurements 7.7 minutes of wall time, the benches done 40 minutes in).

## Crossed corners

The block benches ran once at four crossings inside the specification's ranges (`make crossed`,
`bench/crossed.py`): A ss, 0.665 V, -40 C, R and C x1.2; B ff, 0.665 V, 125 C, x0.8; C ss, 0.665 V,
125 C, x0.8; D ff, 0.735 V, -40 C, x1.2.

- **The tx bench found no operating point at A** (`python3 bench/crossed.py tx A` at a96fc20): every
  node of the div2 deck went to NaN at node xd.enx under the deck's 1 Tohm shunt. div2 itself was
  not at fault: with 10 Gohm, as the rx, lane and measurement decks use, the deck converges. Fix:
  the tx decks use 10 Gohm; every tx figure is met at A to D with the resized driver (run at
  6ad9408 on e8bf34e's driver).
- **The interpolator's INL is 5.99 degrees at A** against 2.57 at slow (bench `pi`, a96fc20), inside
  the 10-degree row. Almost all of it is one term with a 128-code (180-degree) period, 5.5 degrees,
  which averaging the two subsets only halves; it fits a delay offset between the even (pmos pass)
  and odd (nmos pass) branches that grows at ss and -40 C. That cause is read from the residual's
  shape and was not tested (open, no row missed).
- **The slicer's aperture is 7.5 ps at A** (7.0 ps at slow; see Receiver), over its budget (open).
- **The driver's code by corner gives 40 ohm of launch at B** (bench `tx` at B): the table keys the
  code by the nearer locked corner, so B gets fast's two segments, which at 0.665 V and 125 C launch
  at 40.5 / 38.9 ohm against the 25 to 32 ohm aimed at. Every tx figure holds at B; a code calibrated
  against a reference resistor, which is later work, would choose three segments there.

## Block measurements for the model

- **A deck run side by side with others started with no device model**: sim.try_run rewrote
  `.spiceinit` for every deck and the decks raced. Fix: one subfolder per deck in bench/measure.py,
  and `.spiceinit` written whole by a rename, only when it differs.
- **The slicer decks' operating point took 64 of 89 CPU-s** (gmin and source stepping). Fix: start
  from uic with the clock-low node states; the decisions are identical.
- **Slicer stage 1 took 646 CPU-s**: too many instances and staggered step edges. Fix: fewer
  instances, steps without breakpoints (1625 to 1074 time points per ns), resets in two stages.
- **Slicer timings moved 1.2 ps rms at a 2 ps largest step** (0.12 ps at 1 ps); the PI table moved
  up to 0.78 ps. Fix: 1 ps in the measurement decks.
- **Fine trim ramps flipped three times**: each instance's first decision depended on its start
  state. Fix: a warm-up decision 20 mV below each ramp.
- **Centring the aperture scan on the offset moved its 90 % point out of the bracket.** Fix: the
  aperture scan starts at stage 2, centred on the offset found so far, with 1.5 ps of room.
- **The forwarded-clock delay at slow was read on a runt pulse**: the path is 127 ps, longer than a
  period, and a 20 ps marker made a runt; the path was still settling at 0.66 ns. Fix: the first
  edge to move after a 12 ps marker names the cause; the delay is read on the last two regular
  cycles, which must agree within 0.2 ps.
- **The victim's step response at slow needed 352 ps to settle.** Fix: 480 ps segments for the
  victim, 340 ps for aggressors.
- **The PI window missed an edge at slow** (an edge on the window's border after a code step). Fix:
  the edge is taken within 10 ps outside the window.
- **Slow CKS edges (23 to 27 ps, 20-80 %) were longer than the shortest low times to test.** Fix:
  overlapping ramps meet at their intersection; the reset scan starts at 4 ps.
- **The CK4 delay depends on the CKS edge** (3 ps at slow). Fix: a separate 0.475 ns rx_div deck
  after the PI, driven by the measured CKS edges.
- **`.noise` at the metastable balance point gave 117 nV/rtHz** (the pair in triode). Fix: `.noise`
  at the start of integration (clock high, pair drains at VDD), 5.1 nV/rtHz, weighted by a
  Gaussian window from the measured aperture (53 GHz noise bandwidth at typ).
- **measure() costs 13 to 14 CPU-minutes a corner against 8 planned** (open); the slicer scans take
  more than half, and the serialiser deck grew from 1.8 to 8.8 ns with the victim's steps and
  pulses (DR-2 above; the 1 ns victim step deck went). At 2b9be53 about 14 (device evaluations
  108 to 98 M at typ, see Cost in [Block measurements for the model](measurements.md)); still open.
- **The serialiser deck found no operating point at fast** once ser2's d0 inverter moved behind
  its flop (the lane bench at fast with every wire load doubled, `make wire2x` at e8cdd2b, and the
  deck alone at fast with single wire loads): gmin and source stepping failed, trouble at node
  `xser.xdiv4.enx`. The tree's start is the same problem `bench/tx.py` meets at fast, where it runs
  from uic; this deck measures from its first words and needs the operating point. Fix: the deck's
  shunt at 1 Gohm in place of 10 Gohm (0.7 nA a node). At fast the deck then runs, and at typ its
  delays move by at most 0.26 ps on the mean and 0.52 ps on the class of one-UI falls launched by
  a rising edge (ser8's deck alone, both shunts side by side).
- **A PI table of five codes a subset (0, 4, 16, 28 and 31; 40 codes, 11.5 ns) moved the table**
  (the table deck alone at typ at 8c1bb9a, against the 72-code table of the same commit at the
  codes both hold): after its 12-code jumps the CKS edges moved by up to 0.29 ps and the high times
  by up to 1.1 ps, against 0.04 and 0.31 ps for the interpolation of the 72-code table between
  every eighth code. Cause: two periods after a code step do not settle a 12-code jump; the error
  grows with the jump. Not done: the table keeps every fourth code (its 4-code jumps leave, by the
  same rate, about 0.1 ps of the same error, part of what the check against the full sweep sees).
- **The serialiser deck from `uic` moved `vref_v` by +2.8 mV** (ser8's deck alone at typ at
  8c1bb9a, with and without `uic`; steps, pulses and delays equal within 1 uV and 0.001 ps, and
  `ser_edge_ps` by +0.02 ps through q's edges before the first word). Cause: rx_vref's 2.5 ns time
  constant, and the pad slicers' start from 0 V kick it. `.ic` on all 35 ser2 latches' stored
  nodes did not shorten the operating point either (3046 iterations with and without; dynamic and
  true gmin stepping fail, source stepping ends it). Not done: the deck keeps its operating point,
  about 3000 iterations of 1006 devices (11 % of its cost).
- **CKS's edges written from the PI table deck at a stop moved the table** (`measure()` at typ on
  this branch, the table deck with `stop when time > 1.325 ns`, a `wrdata` of CKS, `resume`, and
  the first code held 1.2 ns in place of 1.5): from code 4 on the CKS edges moved by +0.15 to
  +0.18 ps and the high times by up to 1.07 ps against the table of 8c1bb9a, and ngspice printed
  `doAnalyses: Too many iterations without convergence` at the stop, which the run rightly treats
  as a failed deck. The cause is not separated (the stop, or the shorter first code). Not done: the
  `cks_edges` deck and the 1.5 ns first code stay.
- **The trim scans at a 2 ps largest step moved the trims** (the slicer scans alone at typ at
  8c1bb9a, every deck at 2 ps): trim steps by up to one 0.093 mV spacing and bit 5 with t6 = 0 by
  three (0.28 mV), `slicer_ckq_ps` by +0.12 ps, while the sampling function and the reset time came
  out the same. Fix: the trims and clock-to-q stay at 1.25 ps and the other scans went to 2 ps. A
  coarse first stage alone would save under 5 %, since the next stage at 1.25 ps must measure its
  bracket's ends again.
- **measure.Run took a relative run folder as given**, so every deck named its corner header by a
  path that ngspice, started in the deck's own folder, could not find. Fix: the folder is resolved
  first.
- **The TX clock deck spent 70 of its 112 CPU-s on its operating point** (typ, once `tx_clk` held
  the free chain, the reset synchroniser and the retime). Fix: the deck starts from `.ic` states
  with `uic`, the synchroniser one edge from its release and the dividers at their preset, which
  also gives the release's delay and a retime flop's clock-to-q from the first edges (40.9 CPU-s).
- **The free chain's first reading passed a divider a period late** (`tests/test_tx_clk.py`, before
  the measurement was committed): it took fck2 after the free root's latest rising edge, so a fck2
  130 ps late aliased onto the next root edge and read as 5 ps. Fix: each divider is read against
  its own clock, within half a CK8T period.

## Logic

- **pi_dec put a unit in the wrong branch for one cycle on a downward boundary crossing** (the
  pi_dec bench: 23 failures, for example code 192 to 191). Cause: the thermometer moved before the
  select. Fix: the select moves first going down and the thermometer first going up, so the select
  always moves while the branch it changes carries no current.
- **seq waited on failed lanes** (found in the code before a run showed it): a failed lane that
  stopped answering held every later step to its time-out. Fix: seq waits only for lanes not yet
  failed.
- **rx_gear's barrel sat in the half-cycle path after the 2 GHz capture** (found in the code). Fix:
  a register stage before the barrel, one word more latency.
- **A late forwarded clock moved 32 t lines of subset B in one CKS period** (DR-30; logic bench
  at 584ee48, `clock_late`'s set-up with the clock at 2 us and the divider states of `train` or
  `cal_timeout`: the PI model of lane 6 or 12 stopped the run 50 ns after the clock started). Cause:
  Verilator starts every variable at 0, and the `rx_wck` reset synchroniser resets its output to
  the 0 it already holds, so `pi_dec` saw no reset edge and kept all-zero lines, not code 0's
  (subset B at code 224: 32 t lines and `sob` set). The first `rx_wck` edge then applied the reset.
  With the clock running from reset that edge comes while `bias_en` is low; with a late clock the PI
  already ran. A word clock whose last divider starts at 1 rises at time 0 and resets the decoder
  then, which is why some divider states passed. In silicon the reset's level holds the lines, but
  the PI still ran whenever its decoder's domain was in reset. Fix: `pi_dec` drives `cks_en`, low in
  reset and high one `rx_wck` cycle after the release, so CKS starts only on settled lines. The PI
  model's step rule now also checks the first edge after `en` rises against the lines when it rose;
  on the logic of 584ee48 it stops `clock_late_0u4`, `clock_late_2u0` and `clock_late_8u0` at their
  first CKS edges, and at 0a4d780 all four late-clock runs reach ACTIVE
  (`LOGIC_JOBS=2 python3 bench/logic.py`).
- **Icarus 13 refused constructs that Verilator and Yosys take**: a variable index into a packed
  2-D array on the left of a procedural assignment, two variable indices into a 3-D packed array,
  `matches` as a name, and function calls in always_comb ("sorry: constant selects"). Fix: generate
  loops, flat `+:` selects, another name and continuous assigns.

## Real-number model and logic bench

- **The model's eye at slow was 71 % wider than the transistors'** (lane bench at slow, 0.616 against
  0.36 UI at +-50 mV; typ 9.3 %, fast 1.8 %). The model's crossing after a one-UI run came 10.4 ps
  late and after runs of 3 to 7 UI 1.7 to 3 ps early. Three attempts, each measured on the same
  saved slow lane run by replaying the model with new block measurements:
  1. Cause: tx_drv and the channel at slow are not linear; an isolated one-UI pulse through them
     crosses 12.4 ps earlier than the sum of the measured rising and falling steps says (a deck of
     the driver and channel alone with an ideal input). Fix: the measurement deck also sends pulses
     of 1, 2 and 3 UI each way, and the model adds each edge's correction, the pulse minus the
     summed steps, chosen by the time since the previous edge (linear between 1, 2 and 3 UI, none
     from 4 UI). Slow 71 % to 30 %; typ 6.7 %, fast 0.9 %.
  2. Cause: the steps were driven from an ideal source, while in the lane ser8 drives tx_drv; the
     lane's pad crossed 1 to 3 ps later after long runs than the step deck's. Fix: the victim's
     steps and pulses come from ser8 itself, timed from its own output crossings, in the
     serialiser deck. Slow 30 % to 28 %.
  3. Cause: ser8's output crossing comes 2.4 to 2.8 ps sooner when the bit before it was itself a
     change (one-UI run) than after a longer run (lane at slow: 20.0 to 20.2 ps against 22.6 to
     22.9 ps, each within 0.12 ps), while the model used one mean delay per edge kind. Fix: the
     serialiser deck measures the delay for both cases and the model's ser8 uses them. Slow 28 % to
     13 %.

- **A planted slicer fault that the model rows did not see** (first try of the model bench's
  circuit fault): bit 4's trim units drawn at bit 5's 32 fins. On the typ parameters of the lane
  run with bit 4's steps set to 90 % of bit 5's, the model still trained 17 lanes with no error:
  the calibration's search and its final check cope with most offsets under that trim. The planted
  fault is instead the trim sink at a quarter of its size, which the calibration cannot cover.
- **The model took 7 to 9 minutes to build** (900 C++ files): each lane's index as a module
  parameter made a copy of every module, and Verilator inlined the parameter-file reader at every
  call. Fix: lane and slicer indices are input ports and the reader is a class; about 53 s.
- **The model recorded no transmitted bits**: a loop over an array of queues in one always block
  compiled to code that lost the pushes (Verilator 5.046; in the logic bench `q[l].push_back(x)`
  with a loop index put 575,152 bits in lane 0's queue). Fix: one recording block per lane.
- **Asynchronous resets never fired**: resets low at time 0 give no edge. Fix: they fall at 1 ns.
- **A false PI assertion**: a thermometer-shape check fired on a downward boundary crossing. Fix:
  the model decodes from the count of units in each branch.
- **Two pad-replay check errors**: femtosecond rounding made a pad read look ahead of time, and
  capture edges at the window's end were checked before the model's edge arrived. Fix: both
  rounded and bounded.
- **A model case took 77 s.** Fix: -O1, one TX root, shared aggressor sources and p0 passed as edge
  times: 60 s.
- **force is slow in Verilator**: a force on the generator's register cost a fifth of the logic
  bench's run. Fix: a plain deposit.
- **vvp (Icarus 13) crashed** on a for loop in an automatic task holding a local queue. Fix: a
  function.
- **Declarations with initialisers inside an initial block ran once at time 0.** Fix: separate
  assignments.
- **PRBS23 all-ones words at the wrong phases**: the run of 23 ones holds a whole all-ones word only
  at word phases 0 and 9 to 15; the bench's self-test found the first placement wrong. Fix: those
  phases only.
- **The first CTRL write was lost**: it landed in the reset synchroniser's window. Fix: the bench
  waits four reference cycles after reset (open as a property of the logic: writes in the first two
  cycles after reset are lost).
- **The logic bench spent 27.9 core-minutes against its budget of 15** (not met;
  `LOGIC_JOBS=2 python3 bench/logic.py` at 0a4d780, and 28.0 at aaae4df). Cause: the machine ran
  near a load of 7 on 8 cores, and each case took about twice its earlier CPU time (`train` 131 s
  against 67 s; 142 s for the logic of 584ee48 beside it), while DR-30's three late-clock runs
  added about one case each. On a quiet machine we expect about 13. A profile of `train` (perf)
  puts 24 % of a case in Verilator's trigger evaluation, 11 % in memory allocation and 9 % in the
  model's step-response sums, so a cheaper case needs work on the model.
- **The logic bench still cost 21.5 core-minutes at 8c1bb9a** (463 s of wall time
  beside other jobs, `LOGIC_JOBS=4 python3 bench/logic.py`). Cause, from a profile (perf) of
  `train`: a fifth of a case went to string-keyed lookups and allocation in the model's parameter
  store (`pulse()` looked up `ui_ps` by name for every victim edge of every pad sum, and `init()`,
  called at every access, built two local queues each time), and a third to Verilator's
  scheduling, which evaluates every trigger and polls every waiting process at every round of about
  a million time steps per simulated microsecond. Fix (d19868f): the store holds `ui` and its
  `init()` has no locals, the response tables are fixed arrays, the pad sum skips settled aggressor
  edges (they add exactly zero), the channel reads the lane vectors (four triggers instead of 68),
  the PI forks its edge process instead of waiting on `pending` (17 polled processes fewer), and
  the RX record waits on the divider's own edge. `train` went from 79 to 47 CPU-s side by side,
  and every case log stayed equal line by line.
- **Delays in blocking always blocks made the logic bench slower** (`train` 70 CPU-s against 61,
  side by side). We replaced the forks of `rx_slicer`, `div2` and `rx_demux2` by
  `always @(posedge ck) begin ... #d ... end`, to save each fork's allocations and its extra round.
  Cause: each such block is a process waiting on an event, which Verilator polls at every round of
  every time step, and there were a hundred more of them. Fix: the forks stay.
- **A concatenated sensitivity kept every trigger**: `@({a, park, agg1, agg2})` in the channel still
  gave four triggers a lane, because Verilator splits the concatenation. Fix: the channel takes the
  vectors of all lanes and reads its own bits.
- **Compiler and build options gained nothing** (CPU-s of `train`, each against `OPT_FAST=-O1` side
  by side): `OPT_FAST=-O2` 69 against 69, no module inlining (`-fno-inline`) 66 against 61,
  `--inline-mult 1` 62 against 61, `-Os` 66 against 52, `-O0` 265 against 52. A larger
  `--output-split` and a serial build (`VM_PARALLEL_BUILDS=0`, 89 CPU-s) left the build within the
  85 to 110 CPU-s of the parallel one. The logic bench keeps `-O3` with `OPT_FAST=-O1`.
- **A comment failed the Verilator build**: a `//` line in `model/channel.sv` whose first word was
  Verilator is read as a pragma (`BADVLTPRAGMA`). Fix: reworded.
- **Two wrong expectations in the logic bench**: a timed-out trim is not saturated, and the training
  time's tolerance was one-sided. Fix: the bench expects the trim where the time-out left it, and
  +-3 cycles.

## Budget

- **The peak-distortion eye of the pad steps was far narrower than the lane's eye** (a trial by
  hand of the superposition `budget/budget.py` uses, on the pad steps of the sign-off of 30d1c7d): at +-50 mV it
  gave about 0.67, 0.36 and 0.86 UI at typ, slow and fast against the 0.868, 0.744 and 0.908 UI the
  transistor lane measured. Cause: the steps are added linearly with only the one-UI correction,
  the rising and falling edges differ, and every other bit is taken at its worst at each phase on
  its own. Fix: the budget takes its timing from the lane's measured edges and uses the peak
  distortion only for the eye's height at its best phase.
- **The estimated error rate printed 0** (first run of `python3 budget/budget.py`): the Q function
  underflows past about 38 sigma, and the lane's edges lie 60 sigma and more away. Fix: the rate
  is printed as log10, from scipy's log_ndtr.

## The lane's mode decks

- **The wake deck's CKS stopped eight cycles late**: the XSPICE flop standing in for the gate
  enable's retime flop launched about 1 ns after the tap's edge, though its clock delay was 17 ps.
  Cause: `d_dff` has output delays of its own (`rise_delay`, `fall_delay`), which default to 1 ns
  like the bridges'. Fix: both set to 1 ps.
- **The half-speed decks first read 15 errors in 128 bits**: their checker started 8 bits after the
  estimated first bit and aligned on its first four captures, but at 8 Gb/s the receiver's pipeline
  still held the serialiser's start-up state there (the pad itself was right: 0 mismatches over 68
  samples a deck after 3.5 ns). Cause: the pipeline's depth is about 24 bits at either rate, twice
  as long in time at half speed, and a 12 ns deck cannot give up 3 ns. Fix: the half-speed checker
  aligns on its last four captures and counts every bit the alignment places at or after the
  stream's first, from the RX dividers' last irregular cycle on (0 errors in 131 bits, same decks).
- **The wake deck's checker on its own words read errors across a clean wake** (the lane bench at
  typ at 0020dca, the wake deck with a 10-word pause and an 8-word gate: 4 errors in 101 bits after
  the wake and 5 words lost, and 14 errors in 148 bits with none lost once the alignment after the
  gate allowed for PRBS7's 127-bit period). Cause: the checker split the captures at CKS's stop and
  aligned the part after it on its last words, but the receiver's pipeline, about 24 bits deep,
  stops with CKS and carries the last data words before the gate past it, so they came out after
  the restart and were read against the later alignment. Fix: the captures are read in order and
  split at the run of all-zero words that the parked pad leaves between the two streams.
- **The wake deck's last captures read a stopped clock**: the 26.84 ns wake deck's CK8T ended at
  25.1 ns, because the bench drew the clock's jittered edges for the 22.1 ns full-rate deck, and the
  last capture read 4 errors. Fix: the edges reach 32 ns, every deck takes those up to two
  periods past its end, and a deck that would run past them fails.
- **The first short deck of the wake scheme never restarted the TX**: `tx_ck_en` fell at 13.7 ns
  and stayed low, and the lane's gate request never fell. Cause: the bench's CK8T source holds its
  last level after the jitter draws run out, and they were sized for the 22 ns full-rate deck, so
  CK8T, and with it CKRX and every word clock, stopped at 25 ns, before the wake step. Fix: the wake
  plan draws the jitter on from the same seed to the deck's end, which leaves every deck's clock as
  it was over its own length (short deck: `tx_ck_en` low for 32.0 words, 0 errors in 390 bits).
- **The scheme's first check of the lane's wake deck read 89 errors in 190 bits after the wake**,
  though the words after the gate aligned on their own with no error. Cause: the check cut only
  the zeros of the park, but `tx_ctrl` parks the driver a word after the stop and releases it a
  word before the restart, and over those words the pad holds ser8's last bit (16 ones before the
  park in that run). Fix: the cut also takes every run of one level longer than PRBS7's longest
  that joins the park (0 errors in 166 bits, same deck).
- **The wake deck's logic first stayed at X** in an Icarus run of its top on ideal clocks: a reset
  held low from time 0 gives no falling edge, so no asynchronous reset ran. Fix: the reset starts
  high and falls at 2 to 7 ps before it is released at 30 ps.
- **The scheme's short deck never paused the TX once the lane decks held `tx_root` alone** (run by
  hand at b9a0f3b's parent, typ): `tx_ck_en` stayed high while the lane's gate closed and opened on
  time. Cause: the short deck asked the lane bench for its TX clock lines without saying it was a
  wake deck, so it got the gated chain alone and no free `tfck2`, and the TX logic never ran. Fix:
  the short deck takes the wake deck's `tx_clk` and its `.ic` states (0 errors in 270 bits, 256
  root cycles stopped, 128 gated, 50.2 ns).

## Logic flow

- **A generated clock on the divider flop's own output kept the tree builder running** (`tx_logic`,
  `tx_wck` on `u_tx_gear.wck`'s QN: clock tree synthesis had not finished after more than a minute,
  where the whole step takes 45 s otherwise). Fix: the divided clock starts one gate later.
- **The divided clock's first gate came out a buffer** (`tx_logic`: `at_mean_arrival: tx_wck reaches
  every register inverted` when the SDC was read again after the tree). Cause: synthesis buffers
  the flop's QN ahead of the inverter that makes the clock, so a clock on the buffer reaches every
  register through one inversion. Fix: the SDC helper walks from QN through buffers to the
  inverters and starts the clock there.
- **The tree builder crashed on the divided clock's inverter** (signal 11 in
  `sta::Sta::checkFanoutPreamble` during clock tree synthesis of `tx_logic` and `rx_slice`). Cause:
  the stock step's `repair_clock_inverters` clones the inverter that carries the generated clock.
  Fix: `flow/pre_cts.tcl` marks the first gates of every generated clock dont_touch.
- **The TX word reached the 2 GHz stage 422 ps late** (`tx_logic` after the tree, slow corner). Cause:
  the words change on `tx_wck`, whose tree starts behind the divider flop and the inverter, 455 ps
  after `tx_ck2`'s, and `tx_gear` took them half a 2 GHz period later. Fix: `tx_gear` takes each word
  into a `tx_ck2` register on the edge that starts the next word (one word more latency), and the
  2 GHz mux reads that register.
- **The RX slice's word logic missed 1 GHz by up to 960 ps** at the kit's slow corner (SS, 0.63 V,
  100 C) with RVT cells: the PRBS checker's error count, the offset calibration's search and the
  alignment's offset, all through chains of full-adder cells. Cause: the kit's adder map gives
  ripple adders, and RVT cells are slow at SS. Fix: yosys's own adders and SLVT cells. On the
  synthesised `rx_slice` alone (no wires), the worst of those endpoints went from -1,075 ps (RVT,
  kit adders) to -59 ps (LVT) and +8 ps (SLVT).
- **`lat_max` took 2.5 ns through `rx_common`** (after placement, SLVT cells, slow corner), against
  1.3 ns even with the two cycles it has. Cause: `align_common` found the largest latency by a
  17-step loop, a chain of compare-and-select stages. Fix: a tree of pairwise maxima, five levels;
  20,000 random lane sets in Icarus gave the loop's answer every time.
- **The TX 2 GHz stage's select missed by 183 ps** (`tx_logic` after the tree, with the word
  already taken on `tx_ck2`): the divider's QN fanned out through buffers to 408 selects and
  enables, and `tx_d` took the chosen byte half a 2 GHz period after it. Also, repair after the tree
  stopped with ODB-0445. Fix: the byte is chosen on `tx_ck2` rising and only registered on the
  falling edge; the tree is built with `-apply_ndr none`.
- **The TX word clock's inverter also drove the gear's data selects** (`tx_logic` after the tree:
  -101 ps on all 272 byte registers). Cause: synthesis took `!wck` for the selects from the
  inverter that makes `tx_wck`, so the tree builder counted those gates as sinks and balanced them
  with a chain of 31 delay buffers, which then lay in the data path. Fix: `tx_gear` keeps `!wck` in
  a register of its own (`word_start`), whose reset value differs so synthesis cannot merge it
  with the divider.
- **Detailed routing of `rx_slice` cost 37 CPU-minutes** (40 % utilisation, `PLACE_DENSITY` 0.60,
  one thread): its first pass left 2,501 violations on M2 and M3. Fix: 30 % and 0.45, 21
  CPU-minutes with two threads: about as many violations after the first pass (2,595), each pass
  cheaper. The bench is still over its budget (signoff/pending, cost_flow_bench).
- **Detailed routing of `rx_common` did not finish** (RTL of 585f21d, 90 x 90 um die, its 6,806
  ports on every track of the edge): 7,607 violations after the first pass, 1,425 after the
  second, more than 45 CPU-minutes in routing. Cause: `regs` took all 16 words of every lane as
  ports and muxed 272 words of 32 bits, half of them pass-map words (16,855 cells). Fix: each slice
  returns the one word that `reg_addr[3:0]` selects, and `rx_common` muxes 17 words: 6,127 cells,
  1,192 ports, a 54 x 54 um die that routes clean.
- **The SDCs had not followed the RTL** (checked at cdc9ae1 against 585f21d): `rx_wck8` had no
  clock, so clock detect's counter and its Gray crossing were not timed, and the idle and
  half-speed ports of both blocks (`word_count`, `idle_stop`, `idle_run`, `chk_hold`, `run_half`
  or `half`, `fifo_clear`, `run_idle_words` or `idle_words`, `rx_half`, `cks_gate`) had no delay,
  so the timer skipped those paths. Fix:
  the clock and the crossing bounds, and every port in its group. Only `rst_n` is left without an
  input delay, as its bound is a `set_max_delay`.
- **`PLACE_DENSITY` 0.35 did not cut the RX blocks' CPU clearly** (cdc9ae1 with 0.35 in place of
  0.45, three threads): `rx_slice` 25.0 CPU-minutes instead of 27.2 and `rx_common` 17.4 instead
  of 18.0, but the machine's load had dropped from about 30 to 12 runnable processes between the
  runs, and detailed routing's first pass left about as many violations (2,689 and 1,996 against
  2,874 and 1,786). The slice's setup slack at slow fell from 20.5 to 8.4 ps. Fix: none, both
  blocks keep 0.45.
- **Passive OpenMP waits did not cut detailed routing's CPU** (`OMP_WAIT_POLICY=PASSIVE`,
  `rx_common`'s detailed routing run again twice from the global route of cdc9ae1, three
  threads): 11.5 CPU-minutes with and without it, and the same violations pass by pass (1,786,
  255, 105, 4, 0). The same step took 12.0 CPU-minutes in the full run, on a busier machine.
  Fix: none, the setting is not used.

- **The TX gate enable reached its port 221 ps late** (`tx_logic` after the tree at 7f3859e, slow
  corner, against one CK8T period after `tx_fck2`). Cause: `tx_ck_en` was the enable flop ORed with
  `tx_ctrl`'s reset, which comes from a `tx_fwck` flop, and `tx_fwck`'s tree ends about 230 ps after
  `tx_fck2`'s. Fix: one `tx_fck2` flop holds a stop bit, cleared by reset, and takes `tx_ctrl`'s
  enable and its reset on the `tx_fck2` edge that starts the next word, so `tx_ck_en` is that
  flop's own output (99 ps after `tx_fck2` at slow) and the crossing from `tx_fwck` has a whole
  word.
- **The flow stopped when the SDC was read again after the tree** (`tx_logic`: gate enable flop
  not found). Cause: the tie cell of the flop's set pin is named after the flop. Fix: the SDC
  takes the one flop master among the cells of that name.
- **The TX logic's reset failed recovery by 24 ps at slow and 29 ps at fast** (`bench/flow.py
  tx_logic` at c34bd35, two threads). Cause: the constraint counted `tx_rst_n`'s release from a
  rising edge of `tx_ck2` (280 ps after it), and `tx_gear`'s flops on `tx_ck2` falling were then
  checked against the falling edge 250 ps after that rising edge, which comes before the release.
  In the circuit the release leads the first falling edge by 471 ps. Fix: the release counts from a
  falling edge (29 ps after it), which checks the flops on either edge against the edge that
  follows the release.

## Idle and wake and half speed

- **The sequencer left the idle before the TX restarted** (the logic bench's `train`, the first cut
  of the idle in blocks: back in ACTIVE about 230 ns before W, the checkers held 318 of 512 words,
  and the next idle's figures read this one's pause). Cause: the idle step and the wake each flip
  the step toggle, so after the wake the lanes' answer to the step before the idle matched it again.
  Fix: the lanes answer the idle step at once and the wake once the checkers run again
  (`idle_ack`), and the sequencer sends the wake only after the first answer. On the same case all
  461 checks then passed.

- **The TX paused at a place that changed with its divider start state.** The model bench on the
  nominal set first showed the word before the checkers' skip half read from the parked pad, then,
  after the enable was moved to fit, the logic bench's `second_eye` case (another TX start state)
  showed the first bit after wake read as the held level. Cause: before `tx_ctrl` saw its first
  clock edge in reset, its enable read 0 (two-state simulation), so the root clock gate stopped the
  serialiser for a few hundred ps at reset release and the gated dividers ran one or two CK8T
  cycles behind their free-running copy. Fix: `tx_ck_en` is held open until `tx_ctrl` has left its
  reset; with the two divider chains in step the enable passes two `tx_fck2` flops and one CK8T
  flop, and the pause falls after a word's bit 15 at every start state.
- **The model's wake runs measured their own set-up, not the idle** (the model bench on the nominal
  set at 314e633: `wake_idle_words` = 100 and `wake_gate_misses` = 64, every lane of every run,
  while each idle lasted a 256-word block). Cause: the runs still wrote 100 to 103 to IDLE as RX
  gated words after IDLE became a wake timer in blocks, took the idle length from that number and
  compared the gated CKS cycles with 8 times it. Fix: the runs set the timer or clear CTRL[9], take
  the idle from the CK8T edges the TX root skipped and from the checkers' hold, and check each
  gate against a multiple of 64 and the pause.
- **A FIFO change at every wake that was none** (the first model bench at typ with the block
  idles, eaf3e7b: `wake_fifo_changes` = 5, all on lane 9, whose fill read 3, 2, 3, 2, 3 and 2
  words with no checker error and no slip). Cause: the bench read the pointers' distance at every
  falling `rx_wck` edge, and lane 9 writes its FIFO half a word before a read, at that instant,
  so the 5 ps skew drift moved the write across it. Fix: the bench compares the FIFO latency from
  write to read in words, which the same runs move from 2.498 to 2.508 and back on lane 9, and
  counts a move of half a word or more.
- **The PI chose its retime edge at reset.** The reset's rise of `cks_gate` counted as the gate's
  first change and fixed the retime edge before CKS ran, so at typ lane 6's stop came 7.6 ps from
  the chosen edge and the model's margin assertion ended the run. Fix: the edge is chosen at each
  stop and kept for its restart.
- **The wake run hung.** The bench waited for the TX enable to fall after it had already fallen
  (the TX stops about 15 words before the RX lanes gate). Fix: it waits only while the enable is
  still high.
- **The half-speed switch clipped a slicer clock.** Switching the slicers from CKS to CKS / 2 with
  a plain select gave rx_slicer 7 a clock pulse 18.5 ps after its clock fell (model assertion).
  Fix: the model's ck_mux2 takes a new select only while both its inputs are low.
- **The half-speed edge walk missed an edge above code 252** (aafb579, found by reading the walk and
  shown by `tests/test_eye_search_half.py`): a lane whose one-code edge lay at 254 or 255 ended with
  eye status 3. Cause: after code 252 the walk asked for code 0, and `pi_dec` reaches it by stepping
  down through every code, so the sampling instant went back across no edge and code 0 passed. Fix:
  above 252 the walk takes single codes up to 255 before code 0 (f7a850e). Neither bench case had an
  edge there, so their codes did not change.
- **The flow's TX gear broke the idle**: the gear that took each TX word on `tx_ck2` a word later
  (585f21d, met timing in the flow) added one word of TX latency, and merged with the idle logic the
  logic bench's `train` and `second_eye` cases read 6 to 11 checker errors a lane over the idle and
  wake (32 failed checks, `python3 bench/logic.py` on the merge). Cause: the TX gate stops on a word
  count that the idle logic sets against the old gear's latency. Fix: the flow's gear is back, and
  `tx_ctrl` drops the gate enable, raises park, lowers it and opens the gate again each one word
  later, so the pause keeps its place among the words (`train` and `second_eye` at 7f3859e: 0 of
  522 checks failed, against 32 with the gear alone).
- **One retime flop on fck4 could not give the TX gate a fixed CK8T edge** (the first plan for
  the gate enable, checked against `tx_clk`'s delays at 88f43a4, schematic, decks run by hand at
  each corner). Cause: with the gate on CK8T's complement its latch closes on CK8T falling, 62.5 ps
  after each rising edge, and every edge of the free chain lands a fixed delay after a CK8T rising
  edge: fck4 34, 44 and 60 ps later at fast, typ and slow, and a ck_dff 15 to 29 ps after its
  clock, so a flop on fck4 would move the enable 49 to 89 ps after CK8T rising, across the latch's
  closing edge. At half speed the root alone comes 57 ps after CK8T rising at slow and fck4 90 ps.
  The CK8T edge on which the gate acts would have changed with the corner. Fix: a flop on fck4 takes
  the logic's enable over a window of two root periods, two flops on the free root bring it to the
  next word start, and a flop on CK8T itself (two at half speed, where a root period is two CK8T
  periods) hands it to the latch 15 to 29 ps after CK8T rising (blocks document, `tx_clk`).
- **The TX logic's reset left with the dividers** (bench `tx_clk` at cd9074a, schematic): the
  synchroniser's last flop released the logic and enabled both divider chains on the same CK8T
  edge, so the release led the first `tx_fck2` edge by only 93, 101 and 112 ps at fast, typ and
  slow, which a reset tree across the logic's flops would have to beat. Fix: the logic's reset and
  the preset leave the synchroniser's second flop, one CK8T period before the third enables the
  dividers.
- **The lane's TX clock pre-run saw its first capture edge a CK8T period late** (typ, the decks of
  fe451de before the fix). Cause: the decks start from `.ic` states with `uic`, and the new gate's
  enable latch started at 0 V, which reads as stopped, so the root stayed high until CK8T first
  went high: the first `tx_ck2` edge came at 299.9 ps, beside the pre-run's filter at 300 ps, where
  the base had it at 174.0 ps. Fix: the lane decks start both gates' latches enabled, as the
  released state implies (174.6 ps).
- **The planted slicer fault stopped being caught**: in the sign-off of ced633c the fault
  `rx_slicer_weak_trim_sink` made the model bench exit 1 at every corner ("case wake: figure
  wake_vref_drift_mv is missing"), so `model_lanes_trained` had no value rather than a failing one.
  Cause: with no link the wake case runs no idle and prints no wake figures, and the bench required
  them. Fix: when the bring-up fails the bench prints the training figures (0 lanes trained) and
  reads 0 idle words, 0 bits after the wake and 0 drift, leaving `wake_words` out; checked by
  `python3 bench/model.py --params` on the parameters that sign-off's fault run measured (0 lanes
  trained, exit 0) and on its clean typ parameters.
- **The sign-off of e861484 ended red**: the PI bench at typ passed its 30-minute time-out (nice 10
  beside the lane's four decks; 29.3 minutes in the run before), and under the planted slicer fault
  the block measurements at slow stopped in the PI table's window search ("no CKS falling edge in the
  window at 12.375 ns"). Cause of the stop: in that window a code step stretched the period, the
  previous pulse fell 0.2 ps before the window and the pulse rising in it fell 0.1 ps after it, so
  no falling edge lay inside. Fix: a pulse leaving its window takes the last pulse falling within a
  period before its edge (38620d2, with a test of that geometry); `signoff sim` of the model bench at
  slow on a patched copy then read 0 lanes trained.
- **The PI and model benches ran out of time in the sign-off of 7fbd624 and of 5210aa2's tree**: the
  PI bench's `minutes = 20`, set to lengthen its time-out, shortened it: a bench's `minutes` is its
  whole limit, and only the default of 10 is tripled. In 5210aa2's tree (`.ci/run` in a fresh clone
  beside two flow runs) the PI bench stopped at 20 minutes at every corner and the model bench at 40
  minutes at typ and one other corner. Fix: both at 60 minutes.
- **The sign-off stopped every row that names the lane bench's cells** (`.ci/run` in a fresh clone
  at fd80201's parent, and the run before it: "two [[cell]] entries of ck_dff set reason", 9 of 52
  rows judged, after about 17 minutes). Cause: the TX clock work and the RX gate work each gave
  `ck_dff` its own `[[cell]]` entry in `signoff/ondrel.toml`, and the merge kept both;
  `signoff validate` reads the keys and passes them. Fix: one entry that names both uses.
- **The lane and model benches stopped at fast in their block measurements** (`.ci/run` at fd80201:
  "ngspice run .../cks_half.sp did not finish", timestep too small 57 ps in, on the PI's select
  source). Cause: the half-speed clock deck left the post-PI divider to the operating point, which
  puts it mid-rail, and at fast the first clock edges then stopped the transient; the lane's decks
  set it by `.ic` and never met it. Fix: the deck starts the divider at q = 0 (the deck then ends at
  fast; the delay it measures does not depend on the start state, since it is taken from the
  rising edge the divider follows).
- **The model stopped at fast on its own window check of the gate's retime** (by hand after
  d3855af, fast: "the retime flop changes 9.26 ps after CKS rising, outside its latch's window").
  Cause: the PI model asked the retime flop's output to change at least 10 ps after the CKS rising
  edge that closes `pi_c2c`'s latch, but the latch's hold need is negative at every corner (bench
  `rx_gate`: -9.95 ps at fast, hold margin 33.9 ps), and at fast fck4 follows CKS by 2.2 ps and the
  flop's clock-to-output is 7.05 ps. Fix: the model asks only that the change come after that edge
  (and 10 ps before the next).
- **The model's wakes read a few errors at fast** (model bench by hand at ebd8a60, fast, on the
  block parameters of d3855af: 4 to 12 checker errors a lane in each of the five idles, 622 in all,
  with every lane's slip, FIFO latency and gated cycles as at the other corners). Every error lies
  in the first word each checker takes after its hold, about half its bits, as a parked word read
  against the PRBS would give, so at fast the hold seems to end a word before the data reaches the
  checker. Two causes are ruled out by runs of the model bench at fast on edited parameter files:
  the RX gate retime's three parameters at their typ values (622 errors again) and every TX clock
  parameter at its typ value (605). Not traced further yet; typ and slow fail the same way (622 and
  595 in `.ci/run` at 97c6e84). The row stays open on `signoff/pending`.
