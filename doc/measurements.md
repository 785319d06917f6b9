# Block measurements for the model

The real-number model is only as good as its numbers, so we measure every one of them on the
transistor netlists at the run's corner and read none from a datasheet. `bench/measure.py` does this
for both benches that need it: `model` and `lane` call `measure(run_dir)`, which runs every deck in
that folder through the corner header and cell netlist of the run (`$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` under sign-off, the typical header and `spice/` by hand), writes
`model_params.txt` there and returns the same values. Both benches give it the folder `measure/` of
their own run folder. The two benches share no results: each measures in its own run folder (review
finding DR-16 of the design review of the plan). By hand, `python3 bench/measure.py` runs at typ in
`/tmp/ondrel_run/measure/typ`, and `SIGNOFF_CORNER=slow` or `fast` selects the other corners.

## How a run works

Each deck starts with the corner header, so every resistor, capacitor and wire load in it carries
the corner's `rscale`, `cscale` and `wire`, and every block is loaded as it is in the lane:

| block | load in the decks | where it comes from |
|---|---|---|
| ser8's q | a `tx_drv` with all four segments on, driving the victim line | the lane's victim driver |
| neighbour lines | `tx_drv` copies with their inputs held low (driven only in the aggressor decks) | the lane's aggressor drivers |
| `tx_drv` pads | the channel of `bench/channel.sp` with 150 fF pads at both ends | the lane |
| receive pad | the even and odd slicers' inputs, one clock high and one low, `ref` from `rx_vref` | `rx_lane`: at any instant one slicer decides and the other resets |
| CKRX | `clk_rx`'s output with 5 fF for the multiphase generator's input | the lane's stated estimate |
| p0 ... n135 | the PI's phase inputs | the lane |
| CKS, CKSB | the capacitances measured on an `rx_lane`'s clock pins in the same run | the lane's `rx_lane` |
| slicer q | the retime latch's input; qb its wire only | the even slicer in `rx_lane` |
| aggressor inputs | 20 ps linear edges | the lane's aggressor sources |

Up to three ngspice runs go at once, one thread each, and each deck runs in its own subfolder of the
run folder. A deck that needs another's result waits for it: the PI table and a short deck at code 0
(`cks_edges`) take their clock load from the `rx_lane` deck, and the slicer scans and the `rx_div`
deck take CKS's edges from `cks_edges`, so they run beside the table instead of after it. Each
slicer stage is dealt out to three decks that run side by side. `MEASURE_JOBS=1` or `2` lowers the
number of runs at once on a shared machine. The stages are still dealt out to three decks, so the
decks and every parameter stay the same.

The largest time step is 1.25 ps, except in the PI decks, which keep 1 ps, and the slicer decks of
the sampling function and the reset time, which run at 2 ps (see Cost). At 2 ps the PI table moves by 0.25 ps on average and up to 0.78 ps against the
interpolator bench's sweep, and a slicer's decision times move by 1.2 ps rms against a 0.5 ps step
(0.12 ps rms at 1 ps). At 1.25 ps the table's CKS edges drifted from the 1 ps run's by 0.005 ps at
its first code to 0.08 ps at its ninth, and the sampling function's 10 and 90 % points moved by
0.24 and 0.26 ps at typ (with a last stage of 0.5 ps spacing), which is why those decks kept 1 ps. At
8c1bb9a, with 0.43 ps brackets in the last stage, the three stages of the sampling function and
both of the reset time at 2 ps gave the same brackets as at 1 and 1.25 ps (the slicer scans alone at
typ), and a stage-4 deck of the sampling function made the same 36 decisions; the trims' decisions
lie near their trip points and do move at 2 ps (see Design failures), so they keep 1.25 ps. In the last trim stage of the slicer scans, 1 of 210
decisions changed between 1 ps and 1.25 ps (6 of 210 at 2 ps), so the trip points move by less than
that stage's 0.17 mV spacing.

A measurement that cannot be made stops the run with its reason and leaves no parameter file: a deck
that does not finish, a missing edge, a scan whose decision does not flip exactly once inside its
range (a trip point outside its ramp, say), a PI table that does not rise with the code in time
order, a step response that has not settled, a pulse correction that does not return to zero, a
serialiser output that does not carry the bits sent, a forwarded clock that has not settled before
its markers. The file of an earlier run in the same folder is removed first, so nothing stale is ever
read.

## The measurements

### Clock load and receiver timing (decks `rx_lane` and `rx_div`)

An `rx_lane` is driven by ideal CKS and CKSB (complementary, linear edges) through 0 V probes, with
its input a 16 Gb/s pattern of eight ones and eight zeros at 300 mV about `ref`, so that every
demultiplexer output changes every word. Its dividers start from `.ic` states.

The clock load is the charge each probe passes on an edge, from halfway through the low phase to
halfway through the high phase, divided by `vdd`, averaged over rising and falling edges and over
one whole 2 GHz period after two settling cycles. The charge includes what the complementary clock
couples in, so the number is the grounded capacitance that loads the PI's output the same way in the
table deck (measuring with `rx_lane` itself hung on the PI costs three times as much, review finding
DR-20). The PI table needs this load, so the `rx_lane` deck runs first, with 12.5 ps edges on CKS;
the load does not depend on them (0.6 % between 12.5 and 45 ps edges at slow). The same deck gives
`ck2` after the `ck4` rising edge that toggles it, and the demultiplexer outputs after the `ck2`
rising edge that releases them. All eight outputs move together, falling at one edge and rising at
the next, and the two directions differ (8.1 and 11.5 ps at typ), so the figure is the mean of the
two.

`ck4`'s delay after CKS does depend on CKS's edge: at slow it reads 35.3 ps with 12.5 ps edges and
38.3 ps with 45 ps ones, near CKS's own edge there. It comes from a second, short deck (`rx_div`,
0.475 ns) after the PI table, with CKS's measured 20-80 % times as linear edges: the mean delay of
`ck4`'s edges, both ways, after the CKS rising edge that toggles each.

### Interpolator table and p0 (deck `pi_table`)

This is the interpolator bench's sweep deck (`bench/pi.py`) with three changes: the codes are every
fourth code and both codes beside each subset boundary (32k - 1 and 32k), 72 codes; the skew is
zero; and CKS and CKSB carry the capacitances just measured. Each code holds 0.25 ns (settle one
period, measure the next), the t lines move first and se/so 20 ps later, and the first code holds
1.5 ns while `pi_c2c`'s AC coupling settles, so the deck simulates 19.5 ns.

For each code we take CKS's rising edge in the second period of its step, less p0's latest rising
edge before it, and the high time of that pulse (or of the previous whole pulse, when this one runs
into the next code's step). Near a window's border a code step can move the edge just out of it; the
edge within 10 ps after the window, which the next code cannot reach yet, is then taken (or else the
one within 10 ps before it). The table must rise with the code in time order and span less than one
period. `p0_delay_ps` is p0's rising edge after CKRX's in the same deck, the mean over the table;
p0's load changes a little with the code, and its delay moves by 0.22 ps over the table at typ,
which the model does not carry. The slicer decks and `rx_div` take CKS's 20-80 % rise and fall
times from `cks_edges`, which holds code 0 with the same load for 1.5 ns and four periods more (the
medians of the edges after 1.5 ns); the table's own medians over all its codes are in the
parameter file's notes.

The model interpolates the table linearly between its codes. The check against the full sweep is
below.

`pi` now ends in the post-PI divider and two mode muxes (`ck_mux2`), and CKS is the muxes' output,
the slicers' clock. So the table, `cks_edges` and the clock load all stand at the slicers' pins, and
the mux's full-rate delay is part of every table entry. pi_c2c's taps carry the lane's free
dividers and retime flop (`rx_fck`) in `cks_edges`, with a stated 2 fF on `rx_fck2` for the logic's
clock pin, and in the table and `cks_half` their measured switched capacitance, a stated 0.48 fF a
tap (doc/blocks.md, pi).

### Mode and gate delays (decks `cks_edges`, `cks_half`, `tx_clock`)

The model gets the delays that the half-speed mode and idle add, and the TX clock chain's own
(names agreed with the model):

| parameter | what it is | deck |
|---|---|---|
| `half_sample_delay_ps` | how much later the even slicer's clock rises after pi_c2c's CKS at half speed than at full rate | `cks_half` against `cks_edges` |
| `half_odd_sample_delay_ps` | the same for the odd slicer's clock (information: qb leads q) | `cks_half` against `cks_edges` |
| `gate_delay_ps` | the serialiser's root clock after CK8T at full rate (gate and mux), mean of both edges | `tx_clock` |
| `half_tx_delay_ps` | how much later the root clock's edges come at half speed, each after the CK8T rising edge that causes it | `tx_clock` |
| `cks_after_ckp_ps` | the slicers' clock after pi_c2c's CKS at full rate (the mux), for the lane's wake timing | `cks_edges` |
| `tx_free_root_ps` | the free-running root after CK8T at full rate, mean of both edges | `tx_clock` |
| `tx_fck2_after_root_ps` | the free dividers' fck4 after the free root's rising edge plus fck2 after fck4's | `tx_clock` |
| `tx_retime_ckq_ps` | the gate enable's last retime flop, CK8T rising to its output into the gate's latch | `tx_clock` |
| `tx_rst_release_ps` | the dividers' enable after the CK8T falling edge on which the synchroniser releases it | `tx_clock` |
| `rx_fck4_after_cks_ps` | the free fck4's edges after the CKS rising edge of the root cycle whose tap edge toggled them, mean of both edges (either sign) | `cks_edges` |
| `rx_fck2_after_fck4_ps` | `rx_fck2`'s edges after the fck4 rising edge that toggled them, mean of both edges | `cks_edges` |
| `rx_gate_retime_ckq_ps` | the retime flop's output after its fck4 rising edge, mean of rise and fall | `cks_edges` |

The free chain's parameters come from `cks_edges` without lengthening it. From 0.45 to 0.95 ns, while
pi_c2c's coupling settles, the deck's gate level follows `rx_fck2` (a launch at the clock's own
edge), so the retime flop's output falls and rises once or twice, and CKS stops for a few cycles
well before 1.5 ns. Only the flop's captures whose data changed at least 50 ps before the fck4 edge
and 10 ps after the one before count, clear of its aperture (which lies between 37 and 14 ps before
its clock edge over the three corners, bench `rx_gate`), and there must be a rise and a fall among them. The delays after CKS and fck4 are
read from 1.5 ns on, as the CKS edges are. In the model the free chain is the root clock's
ungated CKS edges, fck4 toggling `rx_fck4_after_cks_ps` after each and fck2 `rx_fck2_after_fck4_ps`
after each fck4 rise, both from their own start states. The retime flop takes the gate level on
fck4 rising, and the level acts from the root edge one period after the one that toggled that fck4
edge (doc/blocks.md, rx_fck). In the lane bench's block measurements at typ (69d5291, schematic)
they came out at 3.25, 25.36 and 9.87 ps, and the deck took 38 CPU-s.

`cks_edges` now saves pi_c2c's own output too, and `cks_half` is the same deck (code 0, the lane's
clock load) in half-speed mode for four periods after the start. `tx_clock` drives two `tx_clk`,
one in each mode, from the lane's CK8T source for ten periods, each into a `ser8` with zero words,
and reads from the fifth period on. A full-rate path's edges must lie less than half a period after
the source edge of their own direction, so an inverted path fails. A half-speed clock's rising edges
must come every two periods, and less than half a period after the full-rate path's, so a divider
toggled by the falling edges fails. At typ (decks run alone at 769b3a9, schematic): 20.28 ps for the
full-rate mux, 23.28 and 13.97 ps more at half speed, a 20.08 ps gate and 17.57 ps more at half
speed. The two PI decks cost 42 and 53 CPU-s and `tx_clock` 60 CPU-s (14 periods then; 10 now).

Since `tx_clk` holds the free chain, the reset synchroniser and the gate's retime (see the blocks
document), `tx_clock` starts each instance with both chains at their preset, the synchroniser one
CK8T falling edge from releasing the dividers, and the retime's last flop holding a stop that it
drops on the first CK8T rising edge, so the release and the flop's clock-to-q come from the first
edges of the run at no extra length. The free dividers are read each against its own clock, within
half a CK8T period, so a divider on the wrong edge fails. The deck starts from these `.ic` states
with `uic`, because the operating point of the new flops took 70 of its 112 CPU-s at typ. At typ
(fe451de, run by hand alone, schematic): gate 19.62 ps, 18.55 ps more at half speed, free root
18.85 ps, fck2 52.25 ps after it, 14.41 ps from CK8T to the retime flop's output and 19.92 ps from
CK8T falling to the dividers' enable, in 40.9 CPU-s against 21.7 before.

### Serialiser, victim steps and pulses (deck `ser8`)

ser8 runs from CK8T as the lane drives it (8 GHz, 15 ps 10-90 % linear edges, no jitter), its
dividers started so that `ck2` rises soon after the first CK8T edge, and its parallel inputs change
halfway between capture edges. Its q drives a `tx_drv` and the channel, with both neighbours' drivers
in place and held low, so the victim's driver is driven by ser8 itself, as in the lane. The deck
simulates 7.45 ns: it stops about 130 ps after the last word's first bit leaves q (the fall that
ends the last pulse's gap), past the CK8T edge after it.

It sends two words, 10010110 and 11010010 (d0 first), then a word of zeros. Together they hold every
kind of transition at least twice: rising and falling, launched by a CK8T falling edge (d0, d2, d4,
d6) and by a rising one (d1, d3, d5, d7). Eleven more words carry the victim's pattern, from low:

| part | bits |
|---|---|
| step up, step down | 8 UI high, 8 UI low |
| pulses high from low | 1 UI high then 7 UI low, 2 UI then 7, 3 UI then 7 |
| step up | 8 UI high |
| pulses low from high | 1 UI low then 7 UI high, 2 UI then 7, 3 UI then 7 |

and zeros to the end of the last word. The lengths follow from the slowest settling, at slow: a
step settles within 0.2 mV in 376 ps there, inside the 85 % of 8 UI (424 ps) that the check asks
for, and each correction table (`step_n` samples, 377 at slow) ends before the 7 UI after a pulse
run out. Steps of 10 UI and gaps of 9 UI took 8.8 ns. Every length changed by an even number of
bits, so each transition is launched by the same kind of CK8T edge as before and the means over all
transitions of a kind keep their mixture of short and long ones.

Each crossing of q is assigned to the latest CK8T edge before it, and the crossings must carry exactly
the bits sent, with the even bits on falling edges; otherwise the run stops. A transition is short
when the bit before it was itself a change (it ends a one-UI run; q counts as low before the first
bit) and long otherwise. `ser_ck{fall,rise}_{rise,fall}_{short,long}_ps` are the mean delays of the
eight kinds (launching edge, direction of q, short or long), and each kind must occur at least once.
The four `ser_ck{fall,rise}_{rise,fall}_ps` are the means over all transitions of a kind, short and
long together, the victim's pattern included. The model takes them for the aggressors and for
placing each word's first bit, and the logic bench for its eye geometry. `ser_first_bit_ps` runs
from the `ck2` rising edge that captures the second word to that word's d0 at q (its d0 differs from
the first word's d7, so it crosses). `ser_edge_ps` is q's mean 20-80 % time. `tx_ck2_after_ck8_ps`
adds the `ck2` rising edge's delay after the `ck4` rising edge that toggles it and that edge's delay
after its CK8T rising edge.

### Driver and channel steps (decks `ser8`, `step_agg1`, `step_agg2`)

The victim's step responses come from the step up and the step down of the `ser8` deck. Each is the
receive pad's voltage at 1 ps spacing from ser8's own q crossing of that edge, less its value just
before, over the 8 UI until the next edge. Timing the steps from q, not from an ideal source, keeps
the driver's response to ser8's real edge in the table, and the model adds the same step at the same
q crossing.

In each aggressor deck three `tx_drv`s drive the victim and both neighbours, all four segments on,
and the clock line is quiet. One aggressor's input steps up and, 340 ps later, down with the lane's
20 ps linear edge, while the others stay low.

The receive pad must have settled within 0.2 mV for the last 15 % of each step, or the run stops.
`step_n` is the longest settling (within 0.2 mV of the end) over the six responses, plus one sample.
Every response is cut to `step_n` samples, or held at its last value up to `step_n` if it is
shorter, as the model holds every response beyond its table. `pad_low_v` and `pad_high_v` are the
pad's levels 5 ps before the victim's rising and falling steps, and `vref_v` is `rx_vref`'s output
before the step up. The aggressors' responses are taken with the victim held low, and rising and
falling steps are measured apart because the driver is not linear.

### Pulse corrections (deck `ser8`)

The model adds the step responses of every edge, so it assumes superposition. The driver and channel
are not linear enough for that at slow: there, an isolated one-UI pulse crossed 12.4 ps earlier than
the sum of its two steps says (see Real-number model and logic bench in
[Design failures](failures.md)). Each victim edge therefore carries a correction, measured on the six
pulses of the pattern.

For a pulse whose edges cross q at t_a and t_b, the correction is the pad less the sum of the level
before t_a and the two measured steps (each from its own q crossing), from t_b on, `step_n` samples
at 1 ps. The same difference just before t_b (the pad less the first step alone) is subtracted, so
the table holds only what the second edge adds beyond its own step. Each pulse must last its width
within 0.1 UI, the table must end before the pattern's next edge, and it must end within 2 mV of zero,
because the model drops it after its table; it is then shifted by its last value so that it ends at
zero. The tables are named by the second edge's direction and the pulse's width:
`pulse_fall_w{1,2,3}` after a high pulse, `pulse_rise_w{1,2,3}` after a low one. How the model
chooses and blends them is told under The transmitter in [Ondrel real-number model](model.md).

### Forwarded clock (deck `clock`)

CK8T drives a `ser2` wired as a clock (d0 = 1, d1 = 0), a `tx_drv`, the shielded clock line and
`clk_rx`, whose output carries the multiphase generator's 5 fF.
The path's delay is long (about 95 ps at typ and 127 ps at slow, more than a period), so the nearest
edge does not tell which CK8T edge causes a CKRX edge. Two markers settle it: one CK8T falling edge
and, two cycles later, one rising edge arrive 12 ps late. The first CKRX edge in time to move by
about that much is the one the marker caused (later edges may move too, as they follow the disturbed
pulse). That gives the kind of CKRX edge each CK8T edge causes, `ckrx_rise_from`, and a rough delay;
the delays themselves are read on the last two regular cycles before the first marker, which must
agree within 0.2 ps (the path settles from its operating point in about five cycles at slow).

### Slicer (decks `slicer_s1a` to `slicer_s4aper` and `noise`)

The slicer decks hold many slicers side by side, each with its own input source, so that a scan
costs instances rather than nanoseconds. Every slicer carries the even slicer's load in the lane,
and the shared clock has CKS's measured 20-80 % rise and fall times as linear edges. The decks start
with `uic` from the clock-low state (q low and qb high, xa, xb, dp, dn and calb at `vdd`, t6b as
the sign sets it, the pair's gates at VDD/2, on whichever of those nets the slicer netlist has; every
other node starts at 0 V, and each instance's first cycle is a preset decision that is checked but
not scanned). Without it, the operating point of 26 slicers needed gmin and source stepping and took
64 of the run's 89 CPU-s, and the decisions came out the same.

Each quantity is a scan: a level (an input voltage, a step's time or a clock's low time) at which a
decision flips. Stage 1 covers a wide range, and each later stage places its levels inside the
bracket that the stage before found. A trim scan takes ten levels (two instances) in stage 1 and
five (one instance) in each of stages 2 to 4, which resolves a 180 mV range to 0.09 mV; three
stages of ten levels resolved it to 0.17 mV with six instances a scan against five. The decisions across all levels
of a stage must flip exactly once. Stage 1's trims go to three decks (`slicer_s1a` to `_s1c`) and
each later stage's to two, at the 1.25 ps largest step; the reset scans (stages 1 and 2, three low
times an instance) and the sampling function's steps (stages 2 to 4) have a deck of their own in
each stage (`slicer_s1reset`, `slicer_s2aper` and so on) at 2 ps. Each deck stops 2 ps after
clock-to-q's window (0.9 of a period) after its last clock edge closes.

| quantity | stimulus | range of stage 1 | stages |
|---|---|---|---|
| offset (trim 0) | input staircase, one level a cycle | -50 to +50 mV | 4 |
| trim bit k with t6 = 1 | the same, t6 and bit k set | -150 to +30 mV | 4 |
| trim bit k with t6 = 0 | the same, bit k set | -30 to +150 mV | 4 |
| sampling function (10, 50, 90 %) | a step from -A to +A moved across the clock edge, ten levels a stage | -12 to +32 ps | 3 (stages 2 to 4) |
| reset time | a strong decision, a short low time, a weak decision | 4 to 62.5 ps, 1.7 ps at the end | 2 (stages 1 and 2) |
| clock-to-q at 20 mV | +-20 mV, alternating | | stage 1 |

Trip points. A slicer's staircase changes level while its clock is low. Its first cycle decides 20
mV below the scan, so every level is decided after a 0, as it would be in one rising ramp. A slicer
can carry a few tenths of a millivolt from one decision to the next (0.3 to 1.0 mV at code -63 in
the slicer bench's memory check), and without this the first decision of an instance near the trip
point depended on its start state. The trip point is the
midpoint of the last bracket, `slicer_offset_mv` the trip point at trim 0, and each trim step the
trip point with one magnitude bit and the sign set, less the offset. No mismatch is drawn.

Sampling function. Each step instance first decides high, then steps its input from -A to +A (A = 50
mV, 2 ps edge) at the clock's 50 % crossing plus an offset, returning to -A while the clock is low.
With a constant bias b A added, the decision flips where the part of the sampling function after the
step holds (1 - b)/2 of its weight, so b = -0.8, 0 and +0.8 give its 10, 50 and 90 % points. The
steps are centred on the trip point found so far, so the offset does not bias them, which is why
this scan starts at stage 2; stages 3 and 4 span the bracket before widened by 1.5 ps for the
centre's last move, which leaves 0.33 ps between levels at the end. `slicer_delay_ps` is the 50 % point and `slicer_aperture_ps` the 90 % point less the 10 %
point. The steps are tanh edges without breakpoints; a stage-3 deck at typ took 1074 time points
with them against 1625 with linear steps in an otherwise alike deck.

Reset time. Each instance has its own clock: a decision at +-200 mV, then CKS low for the time under
test, then a decision at -+20 mV. The decision is free of the last one when the weak input wins;
`slicer_reset_ps` is the shortest low time at which it does, the upper end of the last bracket over
both signs, so it errs long by at most 1.7 ps. That is enough for what the model does with it, an
assertion on CKS's low time, which is near 62 ps in normal operation. Low times shorter than the
clock's edges are clock pulses that do not reach the rail, the two ramps meeting where they cross,
with the 50 % crossings where asked.

Clock-to-q. `slicer_ckq_ps` is CKS's rising 50 % crossing to the later of q's and qb's crossings at
+-20 mV, the worst of the five decisions after the first, as the `rx` bench defines its figure.

Noise. ngspice's `.noise` is a small-signal analysis about an operating point, and a clocked
comparator has none that lasts. We take the one at which the noise is sampled: the clock high, `in`
= `ref` = VDD/2 and the pair's drains held at `vdd`, their precharged level as integration starts,
so the input pair is in saturation at its integration current. The output is the difference of the
two drain currents, and `.noise` refers it to `in` (the series input gate's noise included). At the
metastable balance point instead, the pair sits in triode and the latch's noise dominates: 117
nV/rtHz against 5.1 nV/rtHz here (the first slicer at typ). The input-referred density is then
weighted by the sampling function's spectrum, taken as a Gaussian with the measured 10-90 % width:
`slicer_noise_mv` = sqrt(integral of S(f) exp(-(2 pi f sigma)^2) df) from 1 MHz to 1 THz. That
window's equivalent noise bandwidth, 1/(4 sigma sqrt(pi)), is 56.9 GHz in the typ run below (a
6.36 ps aperture), where the density at 1 GHz is 5.08 nV/rtHz. The latch's own noise during
regeneration is left out. KLU is not used (it breaks `.noise`).

## The lane's mismatch and its own calibration

The transistor lane runs with threshold mismatch on every device (8 mV sigma, one seed,
`SEED_MISMATCH` in `bench/lane.py`, written ahead of the corner header because ngspice keeps the
first seed it reads). The draws follow the order in which the devices are read, so a trim found in
another deck would not fit these slicers (DR-15), and the lane calibrates its own two slicers inside
its own deck before the PRBS. The block measurements behind the model, the serialiser clock pre-run
and the PI start-state deck run without mismatch, and the model's lane 0 has no slicer offset, so
the trained code is that of a nominal lane.

The deck opens with the calibration while the TX sends zero words, which holds the pad low as a
parked driver does. The logic's `offset_cal` runs in ngspice's d_cosim under Icarus, one instance
for both slicers (`bench/offset_cal_cosim_pair.sv`) because Icarus runs one design per ngspice
process. The even copy is clocked by CKS and the odd one by CKSB, and each takes its own slicer's
output at the falling edge of its clock. A trial takes the majority of four decisions, counted one
to four cycles after the trim changed (five cycles a trial), which is enough because the transient
has no noise. The sign, six bits and the walk's first step take 40 slicer cycles and two more walk
codes 50; the bench reads busy, done and status 50 cycles after the start request, and a slicer
still busy, not done or timed out fails the bench.

Then a bench switch (1 S) forces the pad and each slicer's trip point is found twice, with its trim
lines held at code 0 (eight trials) and at the code found (the trials that fit, at least eight). The
pad shows the even trial around each CKS rising edge and the odd trial around each CKSB rising
edge, so both slicers are searched at once. After a 1 the trial moves down and after a 0 up, by
50 mV at first and 0.55 times as much each cycle after. The trials are read back as the pad less
the reference at each sampling instant (the clock edge plus the measured sampling delay) and the
decisions 110 ps after the edge. As in the slicer bench, the trip is the middle of the bracket
between the highest input that gave a 0 and the lowest that gave a 1, and a search with only 0s or
only 1s fails the bench. The switch opens 60 ps before the first PRBS bit leaves the serialiser,
and the PRBS part follows unchanged, 9 ns later than without the calibration (a 22.1 ns deck).
The search at the code found then gets 11 trials. With the PRBS 12 ns in (before the calibration
window went from 78 to 50 cycles) it got 35, and the lane at typ with 9 ns (`python3 bench/lane.py`
at 4f6a9d7 with the PRBS at 9 ns, schematic, 160 bits) read 0 errors, a pad eye of 0.868 UI, a timing
margin of 24.38 ps and offsets after calibration of +0.71 and +0.86 mV.
The figures are `cal_code_even` and `cal_code_odd` (positive with t6 set), `offset_even_before_mv`,
`offset_odd_before_mv`, `offset_even_after_mv` and `offset_odd_after_mv` (trip points at code 0
and at the code found) and `offset_bracket_max_mv` (the widest bracket).

## The mode decks: wake and half speed

Three more transistor decks run beside the full-rate deck (DR-28). They hold the same devices in the
same order under the same mismatch seed, with mode and idle as control inputs (`half` and `hen`,
the two gate enables, park), so the full-rate deck's calibration fits their slicers. The wake deck
adds the clocks' control devices after all of them. The full-rate
deck pauses (`stop when`) the moment its calibration ends, writes the logic's trim and status lines
to `cal_trims.dat`, and goes on; the bench then reads the two trim codes, fails unless both
calibrations ended ok, and starts the three decks with those trims forced and no trip searches.
Up to four ngspice processes then run together: the full-rate deck, and the mode decks
`LANE_JOBS` - 1 at a time beside it (`LANE_JOBS` 2 to 4, default 4). Their PI start states come from their own operating-point
decks, run before the full-rate deck.

The clocks' control sits at the end of every lane deck, after every device the decks share, so
that the shared devices draw the same mismatch in each. The full-rate and half-speed decks hold
only the gated chain of the TX clocks (`tx_root`), with ser8's divider enable and preset as
levels, the gate enable and speed select as levels straight into it, and pi's `en` held high. The
devices they leave out are replaced by their measured switched capacitance: `rx_fck` on each of
pi_c2c's taps (0.48 and 0.48 fF at typ, 0.42 and 0.43 at slow, 0.56 and 0.56 at fast, bench
`rx_gate`'s `tap_load_ff` and `tapb_load_ff`), and the rest of `tx_clk` on CK8T and its complement,
which a short deck of the run (`ck8_load`) measures at the run's corner as the charge per rising
edge that `tx_clk` draws from the ideal clock beyond what `tx_root` alone draws (2.18 and 2.03 fF
at typ). The wake deck holds the whole `tx_clk` at the place of `tx_root`, whose devices come first
in it, and `rx_fck` after it. Every deck prints the draws of three shared devices (the first of
ser8, the even slicer's first and the gated chain's last), and the bench fails unless each mode
deck's equal the full-rate deck's, whose trims they take.

The free clocks have supplies of their own in the wake deck: `vdd_txf` for the TX free chain, reset
synchroniser, speed select and retime, and `vdd_rfck` for `rx_fck`. Since the other decks no longer
hold them, the full-rate deck's energy takes their share from the wake deck's active words
(`energy_free_clocks_pj_per_bit`).

### The wake deck

The wake deck runs at the full-rate code, and the logic's own idle scheme controls it. One
d_cosim instance (Icarus, `bench/wake_cosim.sv`, compiled into the run folder by
`bench/wake_scheme.py`) holds the product's `tx_logic`, `rx_idle` and `lane_gate`, built with a
block of 32 words instead of the product's 256. It runs on the deck's transistor clocks through
adc bridges and drives the deck through dac bridges, in place of every bench source of the pause
(`wake_controls` in bench/lane.py):

| logic | clock in the deck | drives |
|---|---|---|
| `tx_logic` (two lanes, lane 1 the parked spare) | `tfck2` (tx_clk's free fck2), `ck2t` (ser8's ck2) | `txen` (tx_clk's `en`) from `tx_ck_en`, `park` from lane 0's `tx_park` |
| the bench's word ROM | `ck2t` falling, gated | ser8's `d0`..`d7` |
| the aggressors' bit ROMs | both edges of the gated root `rck` | `a1in`, `a2in`, held low while parked |
| `rx_idle` and `lane_gate` | CKRX / 8 inside the co-simulation, and the lane's free `rfck2` | `rxgate` (rx_fck's gate input) from `cks_gate` |

So the TX pause and the lane's gate are made by the logic and the transistor retime chains, and
the bench places nothing against a clock edge. The words only advance on the gated clocks, so the
stream stops and resumes with the serialiser. The RX logic's word clock is divided inside the
co-simulation rather than by transistor dividers, because the deck then holds no devices beyond
the shared ones and the control chains, and the word clock's phase against the data only moves the
request within a word, which the gate's synchroniser absorbs anyway.

A few parts of the product cannot run in a deck of about 60 ns, and stand-ins take their place:

- The sequencer runs on the 100 MHz reference and sends its commands over the sideband. The top
  stands in for it: the idle step went out in the first half of block 1, before the deck starts,
  so S = 64, and the wake step goes out at RX word 65, so W = 96 and the pause is one block. The
  deck starts 12 RX words before S (RX word 52), enough for four checked words before the stop.
- The logic leaves reset 30 ps into the deck, ahead of every clock edge. At that moment the TX's
  sideband filter is forced once to hold the idle step after ACTIVE, as on a running link that has
  just been sent it, and the TX word count to its start value. `tx_ctrl` takes the step on its
  first word clock and `rx_idle` on the deck's first RX word clock; both compute the same S from
  their counts, as they would from the first half of the block.
- The dies' word counts start aligned as the marker alignment would align them. The TX count leads
  the RX count by the lane's latency, which is tx_gear's held word, half a 2 GHz cycle to ser8's
  capture, ser8's first bit, the channel's step and the sampler from the block measurements,
  rounded to whole words, plus 3 words for `rx_gear` and `rx_fifo`, which the deck does not hold.
  `lane_gate`'s deskew delay is 0.

With the product's gate constants (`GATE_FROM` 2, `GATE_UNTIL` 16, `GATE_LEAD` 8) a pause of 32
words gives a request of 14 words and a gate of 16 words (128 CKS cycles). The TX root stops for
256 CK8T cycles. The deck ends 9.5 ns after the TX restart, which leaves room for the wake's latency
and at least 127 checked bits. CK8T's jitter draws go on from the same seed to the deck's end.

The wake checker reads the pause from the deck's own waveforms and aligns on the deck's own words.
The stops are the longest gaps between rising edges of the root clock and of CKS, in whole periods.
The demultiplexer's captures are taken in order from the full-rate deck's settling rule to the
deck's end, and they run on across the lane's gate, because ck2 stops with CKS. That matters: the
receiver's pipeline is about 24 bits deep, so the last data words before the gate come out of it
only after the restart. Between the last word before the pause and the first after it the pad is
parked (from two words after the stop to a word before the restart, as `tx_ctrl` parks it), so
the captures hold a run of all-zero words, which no 8 bits of PRBS7 are. The captures before that run are aligned on their first six
words and those after it on their last six, each as the full-rate checker does, and each received
bit is placed at its index in the sent stream. The stream is read in TX words of 16 bits from its
first bit. A word with at most one 1 or at most one 0 is idle (every 16 bits of PRBS7 hold at least
three of each, and beside the park the pad holds ser8's last bit for a word), so the last data word
before the run and the first after it show whether a word was lost (`wake_lost_words` counts the
difference from the next word). PRBS7 repeats every 127 bits, so the alignment after the run is
taken among those a period apart as the one nearest the continuation, and a slip is read modulo 127
bits (up to three words either way). Every bit from the first capture to the last data word before
the run, and from the first data word after it to the last capture, is compared.

| figure | meaning |
|---|---|
| `wake_errors`, `wake_bits` | errors and bits checked from the first data word after the wake to the deck's end |
| `wake_pre_errors`, `wake_pre_bits` | the same before the pause, from the settling rule of the full-rate deck to the last data word |
| `wake_lost_words` | TX words lost or repeated across the idle |
| `wake_tx_idle_cycles`, `wake_rx_idle_cycles` | CK8T cycles cut at the root clock and at CKS |
| `wake_idle_words` | the smaller of the two over 8 (word clocks of CKRX / 8) |
| `wake_gate_lead_words`, `wake_gate_lag_words` | CKS's stop after the root clock's, and its restart before the root's, in words |
| `wake_active_ua_S`, `wake_idle_ua_S` | mean current of supply S over the words before the stop and inside the lane's gate (half a word clock in from each end) |
| `wake_active_uw_lane`, `wake_idle_uw_lane` | the lane's power: its own supplies, and a seventeenth of the forwarded clock's driver and receiver |
| `wake_active_uw_bench_phases`, `wake_idle_uw_bench_phases` | what the bench's ideal phase sources deliver to the PI |
| `wake_idle_to_active_pct` | the lane's idle power against its active power |

In the sign-off's run inside `.ci/run` at fd80201 (schematic, the scheme's deck of 50.2 ns; code 83
at typ and 25 at slow, trims of each corner's full-rate deck) the wake deck gave:

| figure | typ | slow |
|---|---|---|
| `wake_errors`, `wake_bits` | 0, 140 | 0, 134 |
| `wake_pre_errors`, `wake_pre_bits` | 0, 100 | 0, 98 |
| `wake_lost_words` | 0 (last data word before the idle 6, first after it 7) | 0 |
| `wake_tx_idle_cycles`, `wake_rx_idle_cycles`, `wake_idle_words`, `wake_pause_words` | 256, 128, 16, 32 | 256, 128, 16, 32 |
| `wake_gate_lead_words`, `wake_gate_lag_words` | 6.79, 9.21 | 6.81, 9.19 |
| `wake_idle_to_active_pct` | 35.2 | 32.5 |
| `lane_wake_sim_ns`, `lane_wake_cpu_s` | 50.2, 2279 | 50.2, 1848 |

At typ the TX root clock stopped from 8.245 ns and CKS from 15.032 ns, and 31 captures read all
zeros between the two streams. The fast corner's lane bench stopped in its block measurements in
that run (the half-speed clock deck, Design failures) and was not run again on the fix.

Before the logic's scheme drove it, the wake deck paused the TX for 80 CK8T cycles from a
bench-placed enable and gated CKS for 64 cycles from a bench request on an XSPICE flop. At typ
(schematic; `LANE_JOBS=2 MEASURE_JOBS=2 python3 bench/lane.py --run-dir DIR` at 0020dca, then
`python3 bench/lane.py --run-dir DIR --wake-only` at 688f8d6 for the wake deck with the checker
and the clock of the failures document; code 83, trims 0001111 and 0001001), the three shared
devices drew alike in all four decks, and:

| figure | typ |
|---|---|
| `wake_errors`, `wake_bits` | 0, 132 |
| `wake_pre_errors`, `wake_pre_bits` | 0, 84 |
| `wake_lost_words` | 0 (last data word before the idle 5, first after it 6) |
| `wake_tx_idle_cycles`, `wake_rx_idle_cycles`, `wake_idle_words` | 80, 64, 8 |
| `wake_gate_lead_words`, `wake_gate_lag_words` | 0.79, 1.21 |
| `half_errors`, `half_bits` | 0, 133 (66 and 67) |

The TX root clock stopped from 7.245 ns and CKS from 8.032 ns. Three captures read all zeros
between the two streams. The wake deck took 1238 CPU-s for 26.84 ns (875 time points per ns).

We first ran the scheme on a short deck of its own (`python3 bench/wake_scheme.py --run-dir DIR
--params FILE`): `tx_clk` and `ser8` on the bench's CK8T, and `rx_fck` on an ideal tap pair (CK8T
itself, which is also CKRX there), with the same co-simulation and the same length. It reads
ser8's output half a UI after each root edge and checks it against the stream. On the schematic at
typ (40d5e10, block parameters of a lane run at typ) the TX root stopped for 256 CK8T cycles,
`tx_ck_en` stayed low for 32.0 words, `rx_fck`'s retimed enable stayed low for 128 tap cycles, and
ser8 sent 390 bits with no error across the pause, 181 of them after the restart. It took
625 CPU-s.

The scheme's own check (`python3 bench/wake_scheme.py --measure-lane --run-dir DIR` on a lane run)
reads the wake deck alone. It aligns the demultiplexer's outputs on the deck's first ten 2 GHz words
after settling, joins every word into one bit run, and cuts out the longest stretch of zeros (the
park and the gate, at least 16 bits). Only zeros are cut, so a word lost or repeated at the wake
leaves the rest of the run misaligned and counts as errors. The cut's length is the one with the
fewest errors, at most 12 bits short of the stretch, because the PRBS's own runs of up to six zeros
may sit at either end.

| figure | meaning |
|---|---|
| `scheme_wake_errors`, `scheme_wake_bits` | errors and bits after the cut |
| `scheme_wake_pre_errors`, `scheme_wake_pre_bits` | the same before it, alignment words included |
| `scheme_wake_parked_bits` | the bits cut |
| `scheme_wake_tx_idle_cycles`, `scheme_wake_rx_idle_cycles` | CK8T cycles cut at the root clock and at CKS |
| `scheme_wake_idle_words` | the smaller of the two over 8 |
| `scheme_wake_pause_words` | the time `tx_ck_en` stays low, in words |

The pause the check cuts is the park with the levels beside it. `tx_ctrl` parks the driver a word
after the stop and releases it a word before the restart, and over those words the pad holds
ser8's last bit. So the cut takes the longest stretch of zeros together with every run of one level
longer than seven bits (PRBS7's longest) that joins it, and lets the data end and resume up to
seven bits inside it.

At typ the lane's wake deck (schematic at 40d5e10, code 83, trims 1000001 and 1001011 from the
full-rate deck's calibration, block parameters and training of the same run, in a run folder
where the lane bench's steps were run two decks at a time) gave:

| figure | typ |
|---|---|
| `scheme_wake_errors`, `scheme_wake_bits` | 0, 166 |
| `scheme_wake_pre_errors`, `scheme_wake_pre_bits` | 0, 194 |
| `scheme_wake_parked_bits` | 256 |
| `scheme_wake_tx_idle_cycles`, `scheme_wake_rx_idle_cycles`, `scheme_wake_idle_words` | 256, 128, 16 |
| `scheme_wake_pause_words` | 32.0 |
| `scheme_wake_gate_lead_words`, `scheme_wake_gate_lag_words` | 6.79, 9.21 |
| `lane_wake_sim_ns`, `lane_wake_cpu_s` | 57.7, 2791 |

The TX root stopped from 14.245 ns and CKS from 21.035 ns. The 256 bits cut and the 128 CKS
cycles of the gate (another 256 bits never captured) make exactly the 32 words of the pause, so no
word was lost or repeated. The deck cost 48.4 CPU-s per ns, about what the 20 ns deck before it
cost per ns (1,043 CPU-s in a run at typ on fb669f6), so the scheme's whole-block pause makes the
wake deck 2.9 times as long and about 1,750 CPU-s dearer. With it the lane bench came to 5,447 CPU-s of ngspice at typ
(block measurements 617, full-rate deck 1131, wake deck 2791, half-speed decks 481 and 427), or
91 core-minutes against the 60 budgeted.

The two half-speed decks (12 ns each) run at 8 Gb/s with `half` and `hen` high in the TX and the
RX and the post-PI divider started at 0 and at 1 by `.ic`. Until the model's `train_half` case
exists their code comes from the bench's own rule (`half_code`): the code whose sampling instant, the
mean of the even and the odd slicer's at half speed, sits at the centre of a 125 ps bit at the pad,
from the same parameters as the logic bench's eye geometry, with the half-speed bits launched on the
root clock's edges after CK8T rising edges. Their checker takes every capture from the RX
dividers' last irregular cycle on, aligns on the last four, and counts every bit that the alignment
places at or after the stream's first bit, since at 8 Gb/s the first captures still hold the
serialiser's start-up state; an error in a counted bit of an early capture counts.

| figure | meaning |
|---|---|
| `half_errors`, `half_bits` | over both decks |
| `half0_*`, `half1_*` | each deck's errors, bits, code, the slicers' clock duty and its divider's phase |
| `half_ui_ps` | half the root clock's period |
| `half_start_states` | 2 when the two decks' post-PI dividers run a CKS period apart |

Every deck prints its simulated ns and CPU-s (`lane_sim_ns`, `lane_cpu_s`, `lane_wake_sim_ns`, ...).

At typ (schematic; `signoff sim signoff/ondrel.toml lane --corner typ` at a976771, which gave the
same figures as the first run at 4d9738d once that run's half-speed decks were measured again with
the checker's fix in the failures document): the model trained lane 0 to code 85, and the
half-speed rule gave code 19. The full-rate deck's calibration ended 7 ns in, and the three decks
ran beside it with trims 1000001 (even) and 1001011 (odd).

| figure | typ |
|---|---|
| `wake_errors`, `wake_bits` | 0, 136 |
| `wake_pre_errors`, `wake_pre_bits` | 0, 8 |
| `wake_tx_idle_cycles`, `wake_rx_idle_cycles`, `wake_idle_words` | 64, 64, 8 |
| `half_errors`, `half_bits` | 0, 131 (65 and 66) |
| `half_ui_ps` | 124.99 |
| `half_start_states` | 2 (divider phases 153.0 and 28.1 ps) |
| `half0_cks_duty_pct`, `half1_cks_duty_pct` | 49.58, 49.48 |

The TX root clock stopped from 3.245 ns and CKS from 3.281 ns, each for 64 cycles, and in a
shorter scratch deck (8 cycles, code 112, nominal trims) the pad at every sampling instant read the
PRBS bit by bit through the stop: the even slicer's last sample before idle takes bit 30, the odd
one bit 31, and the first after the wake bit 32.

With the free chain in every deck, pi_c2c's 2-fin taps and its clocked gate latch, the bench ran
twice at typ at 69d5291 (`python3 bench/lane.py --run-dir DIR`, schematic, 160 bits at full rate),
and both runs printed the same figures. Against the run of 0c64f56 (the same command):

| figure | 0c64f56 | 69d5291 |
|---|---|---|
| `errors`, `bits` | 0, 160 | 0, 160 |
| trained code, window | 85, 120 | 84, 118 |
| `eye_width_ui`, `timing_margin_ps` | 0.860, 24.91 | 0.856, 26.61 |
| `energy_pj_per_bit` (PI, RX) | 0.2278 (0.0464, 0.0281) | 0.2173 (0.0376, 0.0262) |
| `half_errors`, `half_bits`, codes | 0, 133, 5 and 5 | 0, 133, 4 and 3 |
| `wake_errors`, `wake_bits` | 0, 136 | 0, 128 |
| `wake_tx_idle_cycles`, `wake_rx_idle_cycles` | 64, 64 | 64, 64 |
| full-rate, wake and half-speed decks' transient iterations | 73236, 64389, 30190, 30193 | 73922, 65620, 30040, 30112 |
| circuit equations of the full-rate deck | 6818 | 7087 |
| `core_minutes` | 52.2 | 84.6 and 64.1 |

pi_c2c's two new keeper devices move every later device's mismatch draw, the PI's bias mirror and
the receiver's among them, so the slicers' offsets (-13.7 and -1.9 mV before calibration, against
+1.2 and +11.5) and the PI's supply (858 against 1061 uA) changed with them. Without mismatch the
PI bench drew 5 uA more with the stated tap load and 34 uA more with the real chain (doc/blocks.md,
pi), so the lower energy is the draws'. The cost is not comparable between the runs. The block
measurements' `ser8` and `tx_clock` decks, which hold none of the changed cells, took 42 % to 64 %
more CPU than in the run of 0c64f56 at the same iteration counts, in both runs, on a machine shared
with other work. By the simulator's own counts the full-rate deck does about 5 % more work
(iterations times equations), and the other decks about as much.

Cost at typ in the run at a976771, one ngspice thread a deck, four at a time: the full-rate deck
22.1 ns in 1708 CPU-s, the wake deck 20 ns in 1349 CPU-s, the half-speed decks 12 ns in 691 and
699 CPU-s (627 time points per ns, against 864 to 870 at full rate). The bench took 91.5
core-minutes (the block measurements 1086 CPU-s of them) and 40 minutes of wall time on a machine
shared with other jobs, against the 60 core-minutes budgeted with the modes. The wake deck started 7 minutes
into the full-rate deck and ended a few minutes before it.

The full-rate deck now carries the TX root clock's gate and mux, the post-PI divider, the mode
muxes and the tap, and its figures moved against the sign-off of 4ea9353 at typ as follows. The
trained code went from 70 to 85, the pad eye from 0.868 to 0.860 UI, the timing margin from 24.38
to 24.91 ps (the late side from 31.53 to 29.48 ps), the model's eye error from 0.46 to 1.40 %, and
the energy from 0.2233 to 0.2278 pJ/bit (TX 0.0042 to 0.0060, PI 0.0450 to 0.0464, RX 0.0261 to
0.0281). The mux in the slicers' clocks moved CKSB against CKS, so the odd/even spacing error went
from -1.45 to -2.91 ps and the model's odd-sample error from 1.31 to 2.63 ps. The model's TX edges
now carry the gate as one delay for both edges (`gate_delay_ps`, the mean), which moved the mean
TX edge error from 0.02 to -1.20 ps and its spread from 1.28 to 3.09 ps. The slicers' mismatch
draws moved with the devices read ahead of them, so the offsets before calibration are new ones
(+1.18 and +11.52 mV, against -2.25 and -5.00) and so are the trims; after calibration +-1 mV as
before. Until the model reads `gate_delay_ps`, the bench trains lane 0 at its skew less the gate's
delay, which puts the model's data as late against its clock as the transistors' (20.16 ps at typ);
without that the trained code would sit about 41 codes early.

## The bench clocks' energy in the lane deck

The lane's energy per bit charges it with what the bench's CK8T sources and the eight phase outputs
deliver, as if CMOS drivers drove those nets (`energy_bench_ck8_pj_per_bit` and
`energy_bench_phases_pj_per_bit`, `driver_energy()` in `bench/lane.py`). A driver spends vdd times
the charge it delivers on each rising edge, and we take that charge from the source's current,
summed with its sign, from the sample nearest the middle of the low phase before the edge to the
one nearest the middle of the high phase after it.

The sum has to be signed and has to end on samples. An ideal voltage source that drives a
capacitance reads, under the trapezoidal rule, a current that alternates in sign from one time step
to the next once its voltage goes flat after a corner, and that ringing does not die out. Its
signed trapezoidal sum between two samples is exactly C times the voltage step, but rectified it
looks like a current drawn at flat levels. The earlier figure summed only the positive current:
0.03847 pJ/bit for CK8T at typ in the sign-off of a90f51e, against 0.00104 pJ/bit from the charge on
the rising edges in `signoff sim signoff/ondrel.toml lane --corner typ` at d3b1eb9 (schematic, code
71, 160 bits; 2.2 fF a source: ser8's dividers and last stage and the forwarded clock's ser2). In the
lane bench's deck at 584ee48 (code 71) the current at flat CK8T levels changed sign at 5874 of its
5924 samples over the checked part, with a mean of -1.2 uA and a mean magnitude of 875 uA. The phase
outputs drive their loads through the phase source's 100-ohm resistors and show no ringing; their
term went from 0.00303 to 0.00288 pJ/bit on that deck's waveforms, because the window stops at the
middle of the high phase. The lane's total at typ is 0.2234 pJ/bit in the run of d3b1eb9 (0.261 in
the sign-off of a90f51e). The sign-off of 4ea9353 reads 0.00104 pJ/bit for CK8T and 0.2233 pJ/bit
in all at typ, as the datasheet gives. The
known-answer test drives a capacitance with a clock through the trapezoidal rule, ringing included
(`tests/test_lane.py`, DriverEnergy).

## Results

Schematic, no mismatch, the bench clock without jitter. The figures are those of `measure()` as the
lane bench calls it, `SIGNOFF_CORNER=C python3 bench/lane.py --run-dir /tmp/ondrel_run/s7/hand/lane_C`
for C = typ, slow and fast, on commit e217cf5. Each corner's parameter file is
`measure/model_params.txt` in its run folder, and the rows not named as parameters are read from
its tables or from the notes in its header. These runs predate the cheaper decks (the 1.25 ps step,
the shorter victim pattern, four slicer stages); how far that moved each parameter at typ is given
under Cost below.

| parameter | typ | slow | fast |
|---|---|---|---|
| `ser_ckfall_rise_ps`, `ser_ckfall_fall_ps` | 16.65, 16.56 | 21.86, 22.02 | 13.21, 12.85 |
| `ser_ckrise_rise_ps`, `ser_ckrise_fall_ps` | 16.76, 16.41 | 22.05, 21.79 | 13.28, 12.75 |
| `ser_ckfall_rise_short_ps`, `_long_ps` | 15.42, 17.26 | 19.88, 22.85 | 12.43, 13.60 |
| `ser_ckfall_fall_short_ps`, `_long_ps` | 15.36, 16.96 | 20.25, 22.61 | 12.05, 13.11 |
| `ser_ckrise_rise_short_ps`, `_long_ps` | 15.49, 17.27 | 20.03, 22.85 | 12.48, 13.60 |
| `ser_ckrise_fall_short_ps`, `_long_ps` | 15.85, 16.96 | 20.96, 22.61 | 12.38, 13.11 |
| `ser_first_bit_ps` | 646.0 | 629.9 | 656.4 |
| `ser_edge_ps` | 2.94 | 4.33 | 2.26 |
| `tx_ck2_after_ck8_ps` | 56.83 | 77.54 | 43.52 |
| `step_n` (1 ps apart) | 326 | 377 | 324 |
| victim step at the pad, 50 % after ser8's q, rising and falling | 55.6, 57.2 ps | 79.3, 80.4 ps | 42.0, 43.3 ps |
| `pad_low_v`, `pad_high_v` | 0.000, 0.700 | 0.000, 0.665 | 0.000, 0.735 |
| `vref_v` | 0.3497 | 0.3322 | 0.3672 |
| aggressor step, peak at the victim's pad, rising and falling | 17.5, -17.5 mV | 13.7, -14.2 mV | 20.6, -20.2 mV |
| `pulse_rise_w1`, `pulse_fall_w1`, peak | +65.9, -77.6 mV | +128.0, -132.0 mV | -11.1, +16.9 mV |
| `pulse_rise_w2`, `pulse_fall_w2`, peak | -3.2, +2.8 mV | +18.9, -30.6 mV | +0.7, -1.1 mV |
| `pulse_rise_w3`, `pulse_fall_w3`, peak | -0.5, +0.8 mV | -0.4, -2.9 mV | -0.3, +0.4 mV |
| `ckrx_rise_delay_ps`, `ckrx_fall_delay_ps` | 95.28, 95.32 | 126.78, 123.52 | 72.40, 73.38 |
| `ckrx_rise_from` | -1 | -1 | -1 |
| `p0_delay_ps` | 19.97 | 20.00 | 19.94 |
| `cks_load_ff`, `cksb_load_ff` | 3.91, 3.94 | 3.44, 3.46 | 4.67, 4.70 |
| CKS 20-80 % rise, fall (ps) | 14.80, 14.81 | 20.34, 18.85 | 11.82, 12.51 |
| `pi_rise_ps` at codes 0 and 255 | 50.13, 49.22 | 68.10, 67.04 | 35.39, 34.65 |
| `pi_high_ps`, lowest and highest | 62.04, 62.97 | 61.40, 62.43 | 62.40, 63.28 |
| `slicer_offset_mv` | 0.00 | 0.00 | 0.00 |
| `slicer_trim_neg_mv.0` to `.5` | -1.16, -1.98, -4.30, -8.60, -17.69, -36.20 | -1.16, -2.31, -4.79, -10.08, -20.66, -42.98 | -0.99, -1.82, -3.80, -7.77, -15.54, -31.57 |
| `slicer_trim_pos_mv.0` to `.5` | 1.16, 2.31, 4.63, 9.42, 18.84, 37.69 | 1.49, 2.64, 5.62, 11.24, 22.64, 45.79 | 1.16, 1.98, 4.13, 8.43, 16.69, 32.73 |
| `slicer_delay_ps` | 3.68 | 4.63 | 2.80 |
| `slicer_aperture_ps` | 6.36 | 9.43 | 4.97 |
| `slicer_ckq_ps` | 29.12 | 40.18 | 21.51 |
| `slicer_reset_ps` | 20.71 | 29.07 | 17.37 |
| `slicer_noise_mv` | 1.23 | 1.39 | 1.05 |
| `rx_ck4_after_cks_ps` | 28.09 | 37.93 | 21.56 |
| `rx_ck2_after_ck4_ps` | 24.70 | 34.02 | 18.85 |
| `rx_q_after_ck2_ps` | 9.79 | 14.35 | 6.86 |

A peak of a pulse correction is its largest excursion. The one-UI corrections peak 53 to 55 ps after
the second edge at typ and 74 to 76 ps at slow, a few ps before the pad's 50 % crossing, and 52 to 56
ps at fast, about 10 ps after it, so they move the crossing. They matter at every corner and change
sign between slow and fast; from 3 UI on the corrections are under 3 mV. A transition after a one-UI run leaves ser8 1.1 to 1.8 ps
sooner than one after a longer run at typ, 1.6 to 3.0 ps at slow and 0.7 to 1.2 ps at fast, and the
four mean delays lie nearer the long ones because the victim's pattern holds mostly long runs.

The offset is zero to within the scan's resolution because nothing in the netlist is unmatched
without mismatch draws; the trim steps are quoted from it. A few figures are worth knowing before
reading the model's results. The forwarded clock's path is longer than a period at slow, and its two
edges differ there by 3.3 ps, so CKRX's high time is 59.2 ps, the transmit side's duty distortion
included. CKS's edges depend on the slicers' clock pins: with the 3.91 fF measured at typ, CKS rises
in 14.8 ps (20-80 %). The slicer's sampling delay and aperture are measured with those edges, which
is why they are read from the PI's CKS and not from an ideal clock. The aperture here (6.36 ps at
typ, 9.43 ps at slow) is wider than the slicer bench's with its 10 ps clock edges (5.5 and 7.0 ps,
see rx_slicer in [Ondrel blocks](blocks.md)).

The model's trim adds the steps of the bits that are set, each measured with that bit alone. The
slicer's trim is not additive at full scale. In the slicer bench at typ (same section), the single
bits with t6 = 1 add up to -75.9 mV while code +63 trips at -88.9 mV, and with t6 = 0 they add up to
+77.6 mV against +79.4 mV at code -63. The in side's extra current runs away as it grows, so a sum of
single bits understates the negative range, by 13 mV at typ in the slicer bench. The model's sums
from the table above are -69.9 and +74.1 mV at typ.

## Cost

The machine these figures come from was shared with other runs, so ngspice's CPU time swings with the
load (up to about twice the unloaded figure). The count that does not depend on it is the number of
device evaluations: each deck's transient Newton iterations times its transistors. The run before is
`signoff sim signoff/ondrel.toml model --corner typ` at 584ee48, the run after the block measurements
of `signoff sim signoff/ondrel.toml lane --corner typ` at d3b1eb9, both schematic, no mismatch.

| deck | ns before / after | time points per ns | transistors | device evaluations (M) | CPU-s, loaded |
|---|---|---|---|---|---|
| `rx_lane` | 1.225 / 1.225 | 1102 / 909 | 716 | 3.15 / 2.71 | 46.5 / 44.7 |
| `ser8` | 8.8 / 7.8 | 1115 / 903 | 1006 | 31.58 / 23.7 | 433 / 392 |
| `clock` | 1.535 / 1.535 | 1105 / 897 | 151 | 0.78 / 0.67 | 17.2 / 12.1 |
| `step_agg1`, `step_agg2` | 0.72 each | 1028 / 828 | 552 | 0.94 / 0.78 each | 20.0 / 18.0, 16.0 |
| `pi_table` | 19.5 / 19.5 | 1101 / 1025 | 499 | 33.07 / 31.05 | 383 / 448 |
| `cks_edges` | - / 2.0 | - / 1012 | 499 | - / 3.19 | - / 47.2 |
| `rx_div` | 0.475 / 0.475 | 1114 / 907 | 716 | 1.21 / 1.03 | 17.2 / 21.1 |
| slicer decks | 3 x 0.83 / 12 x 0.83 | 1137 to 1280 / 937 to 1107 | 6125 to 7175 a stage / 1050 to 2100 a deck | 66.1 / 46.0 | 855 / 688 |
| all | 35.47 / 43.93 | | | 137.8 / 109.9 | 1792 / 1670 |

A whole `measure()` took 1290 s of wall time before and 598 s after: the slicer stages run as three
decks side by side, and they no longer wait for the PI table. The device evaluations fell by a fifth
(by about 2 M less with the PULSE CKRX that the PI decks use again, see below).
The table is now the largest single deck, and its 1 ps step and two periods a code stay (see below);
the slicer scans are next. Unloaded, the run before cost about 15 CPU-minutes (885 CPU-s in the
e217cf5 runs above), so the measurements now come to about 12, against the 8 that the design review's
budget (DR-31) asks for.

The parameters moved little between the two runs at typ. The largest moves: `slicer_delay_ps` 3.24 to
3.36 ps and `slicer_aperture_ps` 6.72 to 6.64 ps (both within the last stage's spacing of either
run), the trim steps by up to 0.13 mV (bit 5, positive; the old 0.17 mV spacing), `ckrx_*_delay_ps`
by +0.10 ps and `ser_edge_ps` by +0.08 ps (the 1.25 ps step), `p0_delay_ps` by +0.08 ps and the PI
table's CKS edges by -0.02 ps on average and 0.16 ps at most (a breakpoint-free CKRX in that run,
since dropped, see below), the serialiser's delays by up to 0.03 ps, the step responses and pulse
corrections by up to 1.4 mV, and `step_n` from 318 to 317. The PI decks of the runs of d3b1eb9 drove
CKRX from a B-source with the same linear edges, whose corners post no breakpoints (1025 time points
per ns against 1101); the benches now use the PULSE source again, for the reason below.

The interpolator bench (`bench/pi.py`, 256 codes, 76.6 ns at 1 ps) took 19.8 core-minutes and 17.4
minutes at typ at 584ee48 (`python3 bench/pi.py`, 130.5 M device evaluations), over the 15
core-minutes of its budget, and it is unchanged but for its cost figures: its sweep and crossing
decks at 1 ps and two periods a code are what its figures need, as the attempts below show. With
the breakpoint-free CKRX of d3b1eb9 (`signoff sim signoff/ondrel.toml pi --corner C`) the sweep took
7 % fewer time points, but the figures moved with the time grid: at typ `inl_deg` 2.113 to 2.003 and
`min_step_deg` 1.234 to 1.235, single codes by up to 0.08 ps (0.25 degrees of their INL); at slow
2.479 and 1.055, at fast 1.156 and 0.856 (2.57 / 1.16 and 1.27 / 1.13 in the sign-off of a90f51e).
A smallest step that moves by 0.27 degrees at fast is more than such a change may move it, so the
PULSE source stays.

At slow and fast the cheaper measurements ran through as well, `signoff sim signoff/ondrel.toml
model --corner C` at d3b1eb9: 17 lanes trained with 0 errors, training 7.70 and 7.96 us, one
calibration time-out case and no miss, 43.93 ns of measurement decks in 369 and 461 s of wall time;
the steps settled within 0.2 mV in 321 and 325 ps, well inside the 8 UI, and the CKS edges from the
deck at code 0 equal the table's medians (20.31 / 18.83 ps at slow, 11.81 / 12.50 ps at fast; 14.78
/ 14.79 against 14.78 / 14.80 ps at typ). The model bench printed 23.6 and 28.1 core-minutes and took
9.4 and 11.6 minutes there; at typ before, it took 35.3 core-minutes and 24.8 minutes.

The sweep now runs as four decks side by side, each of 64 consecutive codes from its own 1.5 ns
start (codes 16 to 79, 80 to 143, 144 to 207, and 208 to 15 across the wrap), so the bench's wall
time is about a quarter of the sweep's plus the crossing deck, for 70 ns of sweep in place of 65.5.
Each deck starts 16 codes from either subset's boundary. At typ (`python3 bench/pi.py` at this
change, schematic, 256 codes) the figures equal the single deck's to the digits printed: `inl_deg`
2.113, `min_step_deg` 1.234, `max_step_deg` 2.586, `duty_error_ps` 0.496, `min_high_ps` /
`min_low_ps` 61.06 / 61.48 and 943 uA of supply, against 2.113, 1.234, 2.59, 0.50, 61.1 / 61.5 and
943 uA from one deck. The run printed 20.9 core-minutes on a loaded machine and took about 10 minutes.

What did not pay, all at typ on the interpolator bench's sweep (`bench/pi.py`):

- A largest step of 1.25 ps with the breakpoint-free CKRX cut the sweep's time points by a quarter,
  but moved the smallest step from 1.23 to 0.82 degrees and the largest from 2.59 to 3.06.
- One period a code instead of two, each code moved 20 ps after the CKS rising edge of the code
  before (from a short deck that finds where CKS rises), halved the sweep, but moved the smallest step
  to 0.21 degrees (the subset boundary 31 to 32, whose se/so lines then settle 85 ps before the edge)
  and single codes by up to 0.34 ps. In the 1 ps sweep, a CKS edge that comes 50 ps or less after its
  code's t line moved still shows the old code, at 75 to 87 ps a fifth of the step is left and at 100
  to 125 ps about 5 %, so a code needs most of a period before the edge that is measured.
- Taking the eight crossings that the sweep passes through itself (se/so after the t line) from the
  sweep instead of the crossing deck: the shortest pulses around them differ by up to 1 ps between
  the two decks, because the crossing deck reaches each boundary from a jump.

In the lane deck at typ, with 8 mV mismatch, the 25.1 ns run took 862 time points per ns at the
1.25 ps largest step (3.8 Newton iterations a point), so the step and not the bench sources set its
cost. Bench sources with rounded corners saved no time points. Over 5 ns of a lane deck whose PRBS
starts after 2 ns, 1.6 ps gave 14 % fewer time points than 1.25 ps and moved the pad's crossings by
+0.09 ps, CKS's by +0.17 ps and CKRX's by +0.14 ps, with the same decisions; 2 ps gave 22 % fewer and
moved them by +0.23, +0.41 and +0.34 ps. The lane deck runs at 1.6 ps.

The whole lane bench at typ, `signoff sim signoff/ondrel.toml lane --corner typ` at d3b1eb9 against
the sign-off of a90f51e (the lane's bench code and netlists are those of 584ee48 there): 0 errors in
160 bits (0 in 160), pad eye 0.880 UI (0.876), model eye 0.876 UI (0.876), timing margin 24.68 ps,
24.68 early and 31.13 late (24.5, 24.5 and 31.3), offsets before and after the calibration -2.54 and
-0.46 mV even, -5.00 and -0.28 mV odd (-2.6 / -0.42 and -5.0 / -0.14), code 71 in a window of 119
(71, 120), energy 0.2234 pJ/bit (0.261, see above). The lane deck took 20073 time points (800 a ns)
and 77719 Newton iterations, against 22444 and 85627 at 1.25 ps in the same deck at 584ee48: 159 M
device evaluations against 175 M. The bench printed 62.8 core-minutes and took 43.6 minutes of wall
time on the shared machine, where one device evaluation cost 10.9 us of CPU in the deck and 15.2 us
in the measurements, against 6.4 us in the unloaded runs of e217cf5 above. At 6.4 us that is about
12 core-minutes of measurements and 17 for the deck (40 CPU-s a simulated ns, within the 50 of the
budget), besides the model's build, training and replay.

At 2b9be53 the slicer's reset-time and sampling-function scans run at the 2 ps largest step in a
deck of their own in each stage (`slicer_s1reset`, `slicer_s2aper` to `_s4aper`), with three low
times a reset instance (four instances a stage in place of six), every slicer deck stops 2 ps after
clock-to-q's window after its last clock edge (0.80 ns in place of 0.83), and the serialiser deck
stops at 7.45 ns in place of 7.8. `SIGNOFF_CORNER=typ python3 bench/measure.py` with `SIGNOFF_DIR`
in a folder of its own, at 8c1bb9a and at 2b9be53, schematic, on a machine loaded to 10 to 16
runnable processes on 8 cores:

| | 8c1bb9a | 2b9be53 |
|---|---|---|
| device evaluations (M, without `rx_lane` and `rx_div`) | 108.2 | 98.4 |
| slicer decks (M) | 46.0 | 37.2 |
| `ser8` (M) | 23.6 | 22.6 |
| `core_minutes` (loaded) | 17.8 | 16.7 |
| wall (loaded) | 426 s | 371 s |

Every parameter came out equal to the digits written but two: `slicer_ckq_ps` by -0.017 ps (its
deck no longer holds the reset instances) and `tx_ck2_after_ck8_ps` by +0.069 ps (the shorter deck
leaves out its last `ck2` edges from the mean). At about 8.3 us a device evaluation (the 15.4
core-minutes of 8c1bb9a on a quiet machine) the run comes to about 14 core-minutes, against the 8
of the budget: the trims' scans (30 M, one 0.47 M instance-run for each 2.6 bits), the PI table
(33 M) and the serialiser deck (23 M) remain, and the attempts to cut those are under Block
measurements for the model in [Design failures](failures.md).

### The lane decks' solver, start and length

The lane bench at typ at 0c64f56 (`python3 bench/lane.py --run-dir DIR` on a quiet machine,
schematic, 8 mV mismatch) cost 52.2 core-minutes: 541 CPU-s of block measurements, 897 CPU-s for the
22.1 ns full-rate deck, 793 for the 20 ns wake deck and 359 for each 12 ns half-speed deck. We tried
the cheap cuts on the first 3 ns of that run's full-rate deck, its `tran` cut to 3 ns and its pause
left out, each in a folder of its own, two at a time:

| change | CPU-s for 3 ns | time points | against the default solver |
|---|---|---|---|
| none (the default sparse solver) | 107.6, 101.3 | 2413 | |
| `.option klu` | 95.4, 96.9 | 2413 | the same time points within 4.5 fs; 44 CKS and 4 pad crossings within 0.001 ps |
| `.option klu` and `method=gear` | 113.4 | 2958 | CKS crossings 0.71 ps later on average and 0.88 at most, the pad's 0.42 ps |

KLU takes 4.5 s for the matrix factor and solve steps against 9.7 to 10.9 s, and leaves the rest,
the device evaluations (87 to 93 s, which swing by a few percent from run to run), as it was. The
lane decks now use it, for about 6 % of their CPU from those steps alone and 8 % on average in these
runs. Gear took 23 % more time points and moved the edges, so it was dropped.

The start from `uic` costs little. The first nanosecond took 40.5 CPU-s (850 time points) in a 1 ns
run of the same deck, against about 32 CPU-s a nanosecond over the next two, so the start adds
about 8 CPU-s to each deck. CKS is steady early: in the base run its mean phase after CK8T is 57.7 ps
from 0.5 to 1 ns, 55.7 ps from 1 to 1.5 ns, and 55.4 to 55.8 ps in every half nanosecond after that
up to 8 ns. What settles slowly is the reference, which falls from its 350 mV start to 334 mV at 1 ns
and is within 1.5 mV of its final value only after 8 ns, inside the calibration. It is part of what
the calibration sees, so the start stays as it is.

The half-speed decks cannot be shorter. They checked 66 and 67 bits, 133 against the 127 of row
`half_speed_bits`, at about 8 bits a deck for each nanosecond. Their first 3.7 ns go to the start
and the serialiser's latency: the first bit leaves `ser8` 2.49 ns in, and the first demultiplexer
word that holds a transmitted bit comes at 3.7 ns. The 6 spare bits allow less than 0.4 ns a deck,
worth about 24 CPU-s for the two.

### The clocks' control devices in the wake deck alone

tx_clk's free chain, reset synchroniser and retime (403 devices) and rx_fck (101) sat in every lane
deck. They now sit only in the wake deck, after every shared device, and the other decks hold the
gated chain with the rest as measured loads (The mode decks: wake and half speed). The base is a
run of main at 1b5fbb7 at typ on the same shared machine an hour earlier (`python3 bench/lane.py
--run-dir DIR`, four decks at once). Ours is `LANE_JOBS=2 MEASURE_JOBS=2 python3 bench/lane.py
--run-dir DIR` at 0020dca, schematic, 8 mV mismatch, two simulations at a time:

| | 1b5fbb7 | 0020dca |
|---|---|---|
| block measurements (CPU-s) | 626 | 721 |
| full-rate deck, 22.1 ns (CPU-s; time points, iterations) | 1029 (19235, 74083) | 832 (19321, 73634) |
| wake deck (CPU-s for ns) | 929 for 20 | 1290 for 26.84 |
| half-speed decks, 12 ns each (CPU-s) | 401, 399 | 342, 325 |
| `core_minutes` | 60.5 | 62.8 |

The full-rate deck took the same time points and iterations for 19 % less CPU, and the half-speed
decks 16 % less. The block measurements, which did not change, took 15 % more, which is the
machine's load. The wake deck grew from 20 to 26.84 ns, because it now checks at least four words
before the pause (96 bits sent ahead of it, against 32), pauses 10 words so that the lane's 8-word
gate lies inside with a word to spare at each end, and runs 127 bits past the restart. At 48 CPU-s
a nanosecond that ate the other decks' saving, so the bench stayed above 60 core-minutes at typ.

The largest time step of the mode decks was tried at 2.5 ps against 1.6 ps on their first 5 ns
(scratch decks of this bench at 0020dca, typ, the run's trims, one at a time). The half-speed deck
took 101 CPU-s against 152 (2051 time points against 3144), but CKS's crossings came 0.98 ps later
on average (1.17 ps at most) and the pad's 0.63 ps, against the 0.17 ps we accepted for 1.6 ps. The
wake deck, at full rate, barely used the larger step (4430 time points against 4634, 234 CPU-s
against 255) and still moved CKS by 0.36 ps. At 2 ps the half-speed deck took 117 CPU-s (2529 time
points), with CKS 0.38 ps and the pad 0.30 ps later. Every mode deck stays at 1.6 ps.

## The PI table against the full sweep

`python3 bench/measure.py --pi-check DIR` runs only the table deck, with the interpolator bench's
stated CKS/CKSB load (4 and 2 fF) and seeded skew, and compares it, interpolated between its 72
codes, with the 256-code sweep that `python3 bench/pi.py` saved in DIR. At typ (the sweep run with
`SIGNOFF_DIR` set to a folder of its own, then the check) the worst difference over all 256 codes is
0.193 ps, at code 124, against the 0.49 ps of one LSB; the mean is 0.013 ps. The largest differences
sit on the table's own codes (0.193 ps) as much as between them (0.192 ps), and they drift slowly
along the codes: they come from the two decks' different histories (the sweep reaches code 124 at
32.5 ns, the table at 10 ns, and `pi_c2c`'s self-biased inputs keep moving), not from the
interpolation. With a 2 ps largest step the same check gives 0.78 ps, which is why the deck keeps 1
ps. CKS's high time agrees within 0.07 ps on average, with runs of codes 0.3 to 0.4 ps apart that
follow the same histories.

## Limits and open points

- The serialiser's delay is split only by whether the bit before was a change. A dependence on
  bits further back is left out; the lane bench's `model_tx_edge_error_spread_ps` shows what
  remains (see Results in [Ondrel real-number model](model.md)).
- A victim edge's pulse correction depends only on the time since the edge before it. Runs of one or
  two UI in a row (0101, 0110) are corrected edge by edge, from pulses measured after 9 UI of rest,
  and the aggressors' edges carry no correction.
- The trim bits are measured one at a time and the model adds them; at full scale the slicer's trim
  is not additive (Results above).
- p0's delay moves with the code by up to 0.26 ps (fast) over the table; the model takes its mean.
- The noise figure rests on one operating point (the start of integration) and leaves out the
  latch's noise during regeneration; a transient-noise run with seeded sources would check it.
- The aggressors' steps are measured with the victim held low; the victim's driver is nearly
  symmetric, and aggressor 1 and aggressor 2 come out equal within 0.001 mV, as the channel is built.
- The phase source in the table deck is the interpolator bench's (5 mV comparator, delay-line
  breakpoints kept); the lane's 20 mV comparator adds about 0.015 ps to p0's delay.
- A run costs about 14 core-minutes a corner at 2b9be53 (15 at 8c1bb9a), above the 8 planned for
  the model measurements, about a third each in the serialiser deck, the PI table and the slicer
  scans (see Cost).
