# Ondrel real-number model

The model stands in for the transistor lane wherever a run is too long for ngspice: the bring-up of
16 lanes and the spare with the real `lane_logic`, the calibration time-out, and the long idle and
wake with the reference and skew drift. Every block of the lane has an event-driven SystemVerilog model in `model/`, named
after the block, in `` `timescale 1ps/1fs ``. A model works on edge times taken with `$realtime`
(fs resolution), so the bench clock's jitter and every measured delay reach the sampling instants
as they are, and the receive pad is a real-valued function of time that a slicer reads at its own
sampling instant. Every number comes from the parameter file that `bench/measure.py` writes at the
run's corner; none is typed into a model.

The model bench is `python3 bench/model.py`. It first runs `measure()` of `bench/measure.py` in its
own run folder at the run's corner (see [Block measurements for the model](measurements.md)), then
writes the bench set-up, builds `model/ondrel_model.sv` with the RTL in `rtl/` (Verilator 5.046,
`--binary --timing`, one build in the run folder) and runs three cases, two at a time: `wake`,
`caltimeout` and `train_half`. Case `wake` is case `train` followed by the idle runs, so the bench takes its
training figures from it; the lane bench still runs `train` alone. By hand, `--params FILE` takes
a parameter file instead of measuring, and `--run-dir` names the run folder. Under the sign-off both are refused, so a signed-off model always runs on
the parameters measured in its own run. `--bring-up` is a short run for the planted slicer fault
(see The model bench, below).

## Parameters and set-up

Two plain files feed a run, both `name value` or `name.index value` a line, with `#` starting a
comment. `model_params.txt` holds the block measurements (times in ps, voltages in V, offsets and
trim steps in mV), and each feeds one model:

| parameters | model |
|---|---|
| `ui_ps` | CK8T period (2 UI), the PI's period, the tolerances below |
| `ser_ck{fall,rise}_{rise,fall}_{short,long}_ps` | `ser8`: each bit's delay after its CK8T edge |
| `ser_first_bit_ps`, `ser_ckfall_rise_ps`, `ser_ckfall_fall_ps`, `tx_ck2_after_ck8_ps` | `ser8`: the first bit's CK8T edge, the dividers |
| `ser_ck{fall,rise}_{rise,fall}_ps` | the aggressors' delays |
| `step_dt_ps`, `step_n`, `step_victim_{rise,fall}.j`, `step_agg{1,2}_{rise,fall}.j`, `pulse_{rise,fall}_w{1,2,3}.j`, `pad_low_v`, `pad_high_v` | `channel` |
| `ckrx_rise_delay_ps`, `ckrx_fall_delay_ps`, `ckrx_rise_from` | `clk_rx` |
| `p0_delay_ps` | `phase_src` |
| `pi_n`, `pi_code.i`, `pi_rise_ps.i`, `pi_high_ps.i` | `pi` |
| `slicer_delay_ps`, `slicer_aperture_ps`, `slicer_offset_mv`, `slicer_trim_{neg,pos}_mv.k`, `slicer_noise_mv`, `slicer_ckq_ps`, `slicer_reset_ps` | `rx_slicer` |
| `rx_ck4_after_cks_ps`, `rx_ck2_after_ck4_ps`, `rx_q_after_ck2_ps` | `rx_lane`'s dividers, `rx_demux2`, the retime latch, `wck_div` |
| `vref_v` | `rx_vref` |
| `gate_delay_ps` | `ser8`: the TX root clock gate's delay, added to every root clock edge |
| `tx_free_root_ps`, `tx_fck2_after_root_ps` | `ser8`: the free root after CK8T, and fck2 after the free root |
| `tx_retime_ckq_ps`, `tx_rst_release_ps` | `ser8`: each retime flop's delay, and the dividers' enable after its CK8T falling edge |
| `half_sample_delay_ps` | `rx_lane`: the post-PI div2 and its ck_mux2, CKS rising to the slicers' clock edge |
| `half_tx_delay_ps` | `ser8`: the TX mode mux's CK8T / 2, CK8T rising to the root clock edge |
| `rx_fck4_after_cks_ps`, `rx_fck2_after_fck4_ps`, `rx_gate_retime_ckq_ps` | `pi`: the free divider pair on the ungated CKS and the gate's retime flop |
| `vdd`, `ser_edge_ps`, `cks_load_ff`, `cksb_load_ff` | checked present; information from the measurement decks |
| `sim_ns.DECK` | not read by the model; the bench prints them as `sim_ns_DECK` |

`bench/measure.py` does not write `gate_delay_ps`, `half_sample_delay_ps`, `half_tx_delay_ps`,
`rx_fck4_after_cks_ps`, `rx_fck2_after_fck4_ps` and `rx_gate_retime_ckq_ps` yet. Until it does, the
bench puts their nominal values (6, 18, 18, 34, 34 and 20 ps) in the set-up as
`nominal.NAME`, and a model that finds a name missing from the parameter file takes that value and
prints `# parameter NAME is not in FILE: the nominal V is taken` once.

`model_setup.txt` holds the bench's own draws and is written by `bench/model.py`.
`model/model_params.sv` reads both once, on first use, from the plusargs `+params=` and `+setup=`.
It fails the run on a line that is not exactly a name and a plain number, on a repeated name, on any
missing name of the agreed list, and on tables that contradict themselves: a victim step that has
not settled to the pad levels by the end of its table (2 % of the swing), an aggressor step that has
not returned to zero, PI codes out of order, a trim bit with the wrong sign, a `step_n` above 4,096
(the size of its tables). Its functions are class methods so that Verilator compiles the reader
once.

| set-up name | what | value in the bench |
|---|---|---|
| `ck8_jitter_ps`, `ck8_jitter_seed` | CK8T random jitter on every edge, rms, and its seed | 0.2 ps |
| `ck8_first_edge_ps` | first CK8T rising edge | 100 ps |
| `ref_ck_period_ps`, `ref_ck_first_edge_ps` | RX reference clock | 10 ns, 3.217 ns |
| `sideband_delay_ps` | `sb_to_tx` to `sb_from_rx` | 3 ns |
| `reset_release_ps` | `rst_n` and the TX die's reset release (both fall at 1 ns); `ser8` synchronises the TX one into `tx_rst_n` | 50 ns |
| `run_limit_us` | simulated time allowed for the bring-up | 40 us |
| `tx_div4_start`, `tx_div2_start` | TX divider start states | drawn |
| `tx_divh_start`, `tx_fdiv4_start`, `tx_fdiv2_start`, `tx_fdivh_start` | start states of the TX half-speed divider and of the free chain's three dividers, until the reset presets them | drawn from a generator of their own (seed 20261223), so the other draws are unchanged |
| `wck_div_start.k` | word-clock divider start states, k = 0..2 | drawn |
| `skew_ps.L` | lane L's phase source skew, uniform in [0, 125) ps | drawn |
| `rx_div4_start.L`, `rx_div2_start.L` | lane L's CKS divider start states | drawn |
| `rx_fdiv4_start.L`, `rx_fdiv2_start.L` | lane L's free divider pair beside its PI | drawn from a generator of their own (seed 20261224) |
| `agg1_seed.L`, `agg2_seed.L` | lane L's PRBS15 and PRBS23 aggressor seeds | drawn |
| `slicer_mismatch_mv.I` | slicer I's input offset (I = 2L even, 2L + 1 odd), Gaussian | sigma 13 mV |
| `slicer_noise_seed.I` | slicer I's noise draws | drawn |
| `caltimeout_slicer`, `caltimeout_mismatch_mv` | the slicer the time-out case moves, and its offset | 1.5 trim ranges |
| `ckrx_ps_per_mv` | `clk_rx`'s edge move per mV of `rx_vref` drift, each edge | 0.0325 ps/mV, an estimate (DR-21) |
| `wake_runs`, `wake_timer_blocks.k`, `wake_clear_words.k`, `wake_vref_drift_mv.k`, `wake_skew_drift_ps.k` | the wake case's idle runs, and run k's IDLE timer, the word clocks after which CTRL[9] is cleared (-1 to hold it), its reference and skew drift | 5 runs (see The model bench) |
| `nominal.NAME` | nominal values of parameters not measured yet | see above |
| `rx_divh_start.L`, `wck_div_start.3` | post-PI divider start states, the word clock's fourth divider | drawn from a generator of their own (seed 20261222), so the full-rate draws are unchanged |

Every draw comes from one Python generator seeded with 20261221, so a set-up is the same in every
run; the time-out case's slicer comes from seed 5 and lies on a product lane. The 13 mV mismatch
sigma is an estimate from the design review of the plan, until the slicer bench measures the offset
over its seeds. `setup_values()` takes overrides for lane 0, so that the lane bench can give model
lane 0 the transistor lane's skew and RX divider start states, and its two slicers no mismatch. The
model draws its jitter and noise with its own generator (xorshift64* and Box-Muller), seeded from
these values.

`tests/cases/model_params_nominal.txt` is a stated nominal set for development and for the logic
bench, written by `python3 bench/model.py --write-nominal FILE`. It has step responses of a
plausible shape (24 ps of line delay, a 15 ps edge with a little ringing, 15 to 18 mV of crosstalk)
and round numbers elsewhere. It describes a linear driver without pattern dependence: every pulse
correction is zero and each short delay equals its long one. None of its values is measured.

## The transmitter

`div2` toggles on its clock's rising edge when `en` is high, after the delay named by its `DELAY`
parameter, from the start state named by its `START` parameter and its `index` (the lane). An
enable that falls while the clock is high takes effect at the next rising edge, as the latch of the
transistor divider does.

`ser8` holds the TX clock root that serves all 17 lanes, and follows `tx_clk` (see the blocks
document) edge for edge. The gate sits on CK8T's complement ahead of the half-speed divider: its
latch takes the retimed enable on each CK8T falling edge, and a stop leaves the gated CK8T, and with
it the root, high after a rising edge, which sends an odd bit. A root edge leaves `gate_delay_ps`
after its CK8T edge at full rate, and `half_tx_delay_ps` later again at half speed, where the
half-speed divider toggles on the gated CK8T's rising edges. Two `div2`, each with half of
`tx_ck2_after_ck8_ps`, make `tx_ck2` from the root. Beside them the free-running twin of the same
chain gives the free root (`tx_free_root_ps` after CK8T) and, through two `div2` with half of
`tx_fck2_after_root_ps` each, `fck2`, the TX die's control clock, in step with `tx_ck2`.

The die's reset (`rst_n`) clears the synchroniser at once. The synchroniser's three flops step on
CK8T falling edges: the second gives the TX logic's reset (`rst_sync_n`, which the tops wire to
`lane_logic`'s `tx_rst_n`) and the preset, which puts every divider of both chains at q = 0 and
clears the speed select and the retime; the third enables the dividers one CK8T period later,
`tx_rst_release_ps` after its edge, so both chains start on the next CK8T rising edge whatever
their start states. The speed select (`half`, the logic's `tx_half`) passes two flops on CK8T
falling edges before it moves the mode muxes and enables the half-speed dividers, and the preset
clears it.

The logic's `tx_ck_en` is retimed as the circuit does it: a flop on `fck4` rising takes its
complement, two flops on the free root's rising edges follow, then one on CK8T rising (two at half
speed), each `tx_retime_ckq_ps` after its clock, and the gate's latch takes the last one's
complement on CK8T falling. With the logic's stop flop on the `tx_fck2` edge halfway through a free
word, the root stops on the rising edge that sends bit 15 of a word, and restarts a whole number of
words later with the falling edge that sends bit 0 of the next. The gated root clock also clocks
the aggressor sources, so they stop with the victim in an idle.

In half speed (`half`, the logic's `tx_half`) the root comes from CK8T / 2 through the mode mux,
`half_tx_delay_ps` after the CK8T rising edge that toggles it, and d0 leaves on the root edge as
many edges after the one that raised `tx_ck2` as at full rate (11 on the nominal set). On every `tx_ck2` rising edge
(time t_c) it takes each lane's word `d[7:0]` and books its bits on CK8T edges that have not come
yet. The first bit leaves on the falling edge nearest to

    t_c + ser_first_bit_ps - (ser_ckfall_rise_ps + ser_ckfall_fall_ps) / 2

and bit k on the k-th edge after it, which puts d0, d2, d4, d6 on falling edges and the odd bits on
rising ones. The bench asserts that this edge is a falling edge and lies within a quarter UI of the
expected time. A bit that changes `q` does so at its own edge's time plus a delay chosen by three
things: the launching edge (fall or rise), the direction of `q`, and whether the lane's previous
bit also changed `q` (short, after a one-UI run) or not (long). That is
`ser_ck{fall,rise}_{rise,fall}_{short,long}_ps`, so each bit carries the jitter of the CK8T edge that
launched it. In the transistors a change right after a change leaves sooner, by 0.7 to 3.0 ps over
the corners (see Results in [Block measurements for the model](measurements.md)), which is why the
two cases are kept apart. Two bits whose delays would put them out of order are an assertion.

`channel` is `tx_drv`, the interposer line and both pads, seen at the victim's receive pad. It
records every edge of the victim's driver input (`q`, or low while `park` is high) and of the two
aggressor inputs, at its 50 % time t_e. The pad voltage at any past time t is

    v(t) = V_base + sum over victim edges [s_v,dir(t - t_e) + c_dir(g_e, t - t_e)]
                  + sum over aggressor edges s_ak,dir(t - t_e)

where s is the measured step response of that source and direction, linear between its samples
`step_dt_ps` apart, zero before t_e and settled after its table: `pad_high_v - pad_low_v` (victim
rising), its negative (victim falling) or 0 (aggressor). V_base starts at `pad_low_v`. An edge older
than the table plus 300 ps is dropped and V_base moves to the settled level it left behind, so the
sum never drifts. The pad is read through the interface `pad_if` and its function `v(t)`, which the
slicers call; it refuses a time ahead of the simulation or before its dropped edges. A victim edge
sent while the driver strength `tx_drv_en` is not all four segments is an assertion, because the
step responses are measured at that strength only.

The driver and the line are not linear, so an edge that closely follows another does not simply add
its step. c is the victim edge's pulse correction, the measured difference between a pulse and the
sum of its two steps (see [Block measurements for the model](measurements.md)). It is chosen by the
edge's own direction (`pulse_rise_w*` for a rising edge) and by g_e, the time since the previous
victim edge, in UI:

| g_e | correction |
|---|---|
| below 1 UI | the 1 UI table |
| 1 to 3 UI | linear between the tables of 1, 2 and 3 UI |
| 3 to 4 UI | linear from the 3 UI table to zero |
| 4 UI and more | none |

The first victim edge has none. Like a step, a correction is zero before t_e and past its table, and
the measurement makes it end at zero. For example, a falling edge 1.5 UI after a rising one adds
half of `pulse_fall_w1` and half of `pulse_fall_w2`.

The aggressors are bench sources (`agg_src` in `ondrel_model.sv`): each lane has a PRBS15 stream
(x^15 + x^14 + 1) and a PRBS23 stream (x^23 + x^18 + 1) from its own seeds, one bit per CK8T edge
with ser8's mean delay of each kind (`ser_ck{fall,rise}_{rise,fall}_ps`, without the short and long
split), so they run on the victim's TX clock and carry its jitter. Their steps carry no pulse
correction.

## The clock path

`clk_rx` is the whole forwarded path, from CK8T through ser2, the clock lane's `tx_drv`, the
shielded line and `clk_rx`. CKRX rises `ckrx_rise_delay_ps` after the CK8T edge named by
`ckrx_rise_from` (+1 rising, -1 falling) and falls `ckrx_fall_delay_ps` after the other one.
`clk_rx` compares the clock against `rx_vref`, so a reference Δv above `vref_v` delays the rising
edge and advances the falling one by `ckrx_ps_per_mv` per mV each.

`phase_src` stands in for the multiphase generator. Phase 0 rises `p0_delay_ps + skew` after each
CKRX rising edge. It is passed on as the time of its next rising edge, announced at the CKRX edge
that causes it, so the 17 lanes share CKRX's events and add none of their own.

`pi` reads the decoder lines back to a code, one per subset. For selects (se, so) = 00, 10, 11, 01
the quadrant k is 0, 1, 2, 3, and with n the number of t lines at one the subset code is
64k + n for even k and 64k + 64 - n for odd k. Only the number of units in each branch sets the
phase, so a line pattern that is not a plain thermometer, as between the t step and the select step
of a boundary crossing, still reads as the phase it gives. Subset B reads 32 codes behind A, and the
output code is the circular mean of code A and code B + 32, as `pi_avg` averages the two subsets.
CKS then rises `pi_rise_ps` after p0 and stays high `pi_high_ps`, both interpolated linearly
between the measured codes, circularly (after the last entry comes the first, 256 codes on, and
the rise times are unwrapped onto the code's slope of 125/256 ps a code). CKSB is the complement of
CKS.

A new code takes effect at the next CKS rising edge. Each rising edge is placed on the earliest p0
edge for which it comes more than three quarters of a period after the last one, so a code that
wraps from 255 to 0 moves the clock by half a picosecond and neither drops nor adds a cycle. The
model asserts the rules of DR-5 at every rising edge: since the last one, no subset may have moved
more than one t line, nor its t lines and its selects together. `en` (the logic's `cks_en` and
`bias_en`) gates CKS low glitch-free, skipping whole pulses. For the first edge after `en` rises the
lines as they stood when it rose stand in for the last edge, so the rule holds from the first edge
the PI lets through, also when the forwarded clock starts long after `en`.

A free divider pair on the ungated CKS gives the lane's `fck2` (CKS / 4 at both speeds), the clock
of the logic's idle gate. The first divider toggles `rx_fck4_after_cks_ps` after every ungated CKS
rising edge, the second `rx_fck2_after_fck4_ps` after every fck4 rising edge, each from its start
state `rx_fdiv4_start.L` and `rx_fdiv2_start.L`. The logic's gate (`cks_gate`, its flop on
`rx_fck2` rising) is retimed as the circuit does it:

1. A flop takes the gate on each fck4 rising edge, and its output follows `rx_gate_retime_ckq_ps`
   later.
2. `pi_c2c`'s latch, open while CKS is low, takes the flop's output and closes at CKS rising.
3. A closed latch holding 0 skips that CKS pulse.

The model makes no choice of its own. It asserts that the gate holds still from 10 ps before the
fck4 edge that takes it until the fck2 edge that this fck4 edge causes, and that the flop's output
changes after one CKS rising edge and at least 10 ps before the next. The latch's hold need is
negative at every corner (-10 to -18 ps against the tap edge, bench `rx_gate`), so a change right
after the edge that closed it is safe; at fast the flop's output comes 9.3 ps after CKS rising. The logic changes the
gate only on `rx_fck2` rising edges, which come `rx_fck2_after_fck4_ps` after an fck4 edge and
250 ps less that before the next, so on the nominal set the flop's windows are 34 and 216 ps and
the latch's 54 and 71 ps. For the benches the model counts the pulses it skipped in each gate
(`gated_last`) and keeps the times of the first skipped edge, of the first edge after the gate and
of the last fck2 rising edge.

## The receiver

`rx_slicer` decides at `t_ck + slicer_delay_ps` on the pad voltage averaged over its aperture. The
sampling function is a Gaussian whose 10-90 % width is `slicer_aperture_ps` (sigma = aperture /
2.563), taken at nine points over +-2.5 sigma:

    v_s = sum_i w_i v(t_ck + slicer_delay_ps + tau_i)
    q = 1000 (v_s - vref) + n > slicer_offset_mv + mismatch + sum over set trim bits k of step_k

where n is a fresh Gaussian draw of rms `slicer_noise_mv` for every decision and step_k is
`slicer_trim_neg_mv.k` when t6 = 1 and `slicer_trim_pos_mv.k` when t6 = 0 (negative and positive
shifts of the trip point). With `cal` high the input pair sees the reference on both gates, so the
pad term is zero and the decision is noise against the trip point. `q` changes at
`t_ck + slicer_ckq_ps`, or at the end of the aperture if that comes later. A rising clock edge that
comes less than `slicer_reset_ps` after the clock fell is an assertion.

`rx_demux2` takes `d` at its clock's falling edge into `q0` and at the rising edge into `q1`, and
releases both `rx_q_after_ck2_ps` after the rising edge. `rx_lane` wires the blocks exactly as
`spice/rx_lane.sp`:

| instance | input | clock | outputs |
|---|---|---|---|
| even slicer | pad | CKS | se |
| odd slicer | pad | CKSB | so |
| retime latch, transparent while CKSB is high | se | CKSB | ser |
| div4 (`rx_ck4_after_cks_ps`, `rx_div4_start.L`) | | CKS | ck4, ck4b |
| div2 (`rx_ck2_after_ck4_ps`, `rx_div2_start.L`) | | ck4 | ck2 (`rx_ck2`) |
| even level 1 | ser | ck4b | e0, e1 |
| odd level 1 | so | ck4b | o0, o1 |
| level 2 | e0, e1, o0, o1 | ck2 | q0/q4, q2/q6, q1/q5, q3/q7 |

So q[0], q[2], q[4], q[6] always come from the even slicer, q[0] is the earliest bit for the start
states of the rx bench, and other divider states rotate the word by an even number of bits, as in
the transistors. The retime latch takes the demultiplexer's delay.

In half speed (`half`, the logic's `rx_half`) the post-PI div2 toggles on CKS rising, from its
start state `rx_divh_start.L`, `half_sample_delay_ps` later, and the lane's ck_mux2 gives its
output to the even slicer and the div4, and its complement to the odd slicer and the retime latch.
The mux takes a new select only while CKS and CKS / 2 are both low, so it never cuts a pulse.

`rx_vref` gives `vref_v` plus the bench's drift. `phase_src` adds the bench's skew drift to p0. `wck_div` makes the common word clock `rx_wck` = CKRX / 8 from three
`div2`, or CKRX / 16 from a fourth in half speed, through a ck_mux2 that switches while both its
inputs are low; `rx_wck8` is the unswitched CKRX / 8 that clock detect counts. No divider of that
chain is measured yet, so each takes `rx_ck4_after_cks_ps`, and the mux adds no delay.

## The model bench

`model/ondrel_model.sv` holds the bench sources (CK8T at 2 `ui_ps` with seeded jitter on every
edge, `ref_ck`, the resets, the aggressors), the TX root and 17 lanes of models, `lane_logic` from
`rtl/` with every port connected, and the sideband with its delay. The resets fall at 1 ns, so every
asynchronous reset sees an edge, and rise at `reset_release_ps`.

Case `train` waits for `link_active`. Then the bench compares at least 256 received bits of every
product lane (lanes 0 to 15, or all but the remapped lane) with the bits that lane's `ser8` took: it
records every word at capture and every `rx_q` word from `link_active` on, aligns the received
stream on its first 64 bits against the last 4096 transmitted ones, checks that the transmitted bits
obey the PRBS7 recurrence, and counts every differing bit. It then takes a checker snapshot through
the register port and reads each lane's checker bits and errors. `errors` is the sum of both counts.
`lanes_trained` counts the lanes (spare included) whose status reads OK, with eye search and
alignment both OK. `train_time_us` is the number of `ref_ck` periods from the reset release to
`link_active`. Every lane's code and window width are printed, and in runs by hand at typ in the
default run folder lane 0's pass map goes to the plot `doc/plots/training_typ.png` (a run given
`--run-dir` leaves the plot alone).

When the bring-up fails (a non-zero `seq_status`, or no `link_active` within `run_limit_us`), the case
still ends normally, so that the failure shows in its figures rather than as a broken run. It lists
each lane's status and trims, and prints `errors` = 4096 (the 256 bits of each of the 16 product
lanes that it would have checked), `bits_checked_per_lane` = 0, `lanes_trained` as the lanes whose
status reads trained, and `train_time_us` = `run_limit_us`. It prints no codes or windows, and the
bench then draws no training plot.

Before a case starts, the bench checks its own comparison on two known answers, PRBS7 streams
received 37 and 90 bits late with 3 and 5 flipped bits.

Case `wake` runs `train` and then five idles on the protocol of Idle and wake in
[Logic](logic.md), each with its own reference and skew drift:

| run | IDLE | woken by | idle the protocol gives | drift |
|---|---|---|---|---|
| 0 | 0 | CTRL[9] cleared as soon as the sequencer is in IDLE | 1 block | +20 mV, +5 ps |
| 1 | 1 | the timer | 1 block | +20 mV, -5 ps |
| 2 | 65535 | CTRL[9] cleared 600 word clocks after the sequencer took the idle | 2 or 3 blocks | -20 mV, +5 ps |
| 3 | 2 | the timer | 2 blocks | -20 mV, -5 ps |
| 4 | 40 | the timer | 40 blocks (10,240 words) | +20 mV, +5 ps |

The drift is the offset of the reference and of every lane's p0 from where training left them. It
is stepped once every lane's `cks_gate` is low and stays after the wake, so run 1 moves the skew by
10 ps and leaves the reference, and run 4 moves both from run 3's values, by 40 mV and 10 ps.

Each run writes IDLE, sets CTRL[9] and waits for the sequencer's IDLE state. A run woken by clearing
then clears CTRL[9] at once (run 0), or once its word clocks have passed and every lane is gated
(run 2). A timer run holds CTRL[9] until the link is back in ACTIVE, so only the timer can wake it.
From the TX restart the bench records, for 64 `rx_wck` cycles and every lane, whether the checker
held (`h`), took a word without error (`0`) or with errors (`1`). Back in ACTIVE it takes a checker
snapshot and reads every lane's slip, bits and errors, and its FIFO latency. That snapshot also
starts the next run, so a run's errors count from before its idle command to after its wake. Every
wait has a limit in word clocks (3 blocks for the idle command, 2 blocks for every lane's gate, the
run's timer or clear and 3 blocks more for the TX restart, a block for ACTIVE), and a wait past its
limit or a non-zero status fails the case.

The figures come from what the model did. At full rate ser8's gated root moves on every CK8T edge,
so a root edge that follows more than one CK8T edge ends a pause, and the bench adds up the CK8T
edges skipped, 16 a word. The checkers' hold is the `rx_wck` cycles with `chk_hold` set. A lane's
gated CKS cycles are the PI model's count of the pulses its latch held in the lane's last gate,
read as 0 when that gate did not end within the run. The FIFO latency is the time from an entry's
write on the lane's word clock to its read on `rx_wck`, in words. The drift moves it by a few ps,
and a lost or repeated word would move it by a whole word. The case runs at full rate only, because
the pause count expects a root edge on every CK8T edge.

The bench prints a line a run, `wake_run RUN IDLE CLEARED EDGES PAUSES HELD VREF_MV SKEW_PS`, and a
line a product lane and run, `wake RUN LANE GATED SLIP_CHANGED FIFO_BEFORE FIFO_AFTER HOPPED ERRORS RECORD`.
`wake_figures()` in `bench/model.py` reads them and fails on a garbled, repeated or missing line
(every run must give its own line and list every product lane):

| figure | meaning |
|---|---|
| `wake_idle_words`, `wake_long_idle_words` | shortest and longest TX pause over the runs, in words |
| `wake_pause_misses` | runs whose TX pause was not a single run of whole blocks (at least one), whose checkers held for another number of words, or whose timer woke the link after another number of blocks (a cleared run: more blocks than a non-zero timer) |
| `wake_words` | worst over lanes and runs: `rx_wck` cycles from the TX restart to the first error-free word with no later error in the record, counting that word (65 if none) |
| `wake_bits` | least over lanes and runs: 16 times the words checked in the record |
| `wake_errors` | checker errors between the snapshots, summed over lanes and runs |
| `wake_gate_misses` | lane runs whose gated CKS cycles are not a non-zero multiple of 64, or more than 8 a word of the pause less two words (a word to spare at each end) |
| `wake_slip_changes` | lane runs whose checker slip changed |
| `wake_fifo_changes` | lane runs whose FIFO latency moved by half a word or more |
| `wake_hopped_lanes`, `wake_hopped_errors` | product lanes that hopped to the even eye in training (DR-18), and their errors over the wakes |
| `wake_vref_drift_mv`, `wake_skew_drift_ps` | least drift magnitude over the runs |

`tests/test_model_wake.py` checks `wake_figures()` on a known log of three runs over lanes 0 and 3
(`tests/cases/wake_log.txt`) in both line orders, the pause rule on nine pauses, and a missing lane,
a missing run line, a garbled record, FIFO latency and run line, repeated lines and an empty log.

Case `train_half` is case `train` with CTRL[8] set at the restart, so the link is brought up at
half speed (8 Gb/s); it prints the same figures. The model bench prints them as `half_errors`,
`half_lanes_trained`, `half_train_time_us` and `half_code_laneL`. The lane bench runs it alone with
lane 0's `rx_divh_start.0` set, once for each post-PI divider state. The bench runs its three cases
two at a time.

Case `caltimeout` runs the same bring-up with slicer `caltimeout_slicer` offset by
`caltimeout_mismatch_mv`, 1.5 times the full negative trim range. It counts a miss unless that
slicer's calibration status reads time-out, its lane is the remapped one, the spare's eye search and
alignment read OK and `link_active` came.

The register fields the bench reads are those of `rtl/regs.sv`: status at 0x002 (remap valid and
lane, `link_active`), the snapshot at 0x008, and each lane's bank at 0x100 + 16 L (status word,
window and code, checker bits and errors, the pass map). A change there must be followed in the
bench's `REG_` constants.

The bench prints `errors`, `lanes_trained` and `train_time_us` of case `train`, `cal_timeout_cases`
and `cal_timeout_misses` of case `caltimeout`, each lane's `code_laneL` and `window_laneL` where the
train case printed them, `errors_bench`, `errors_checker`, `bits_checked_per_lane`, the simulated
time and wall time of each case, the build time, the transient of every measurement deck, and
`core_minutes`, the CPU time of every process the bench started (ngspice, the Verilator build and the
two model runs; `bench/sim.py`). A
failed build, an assertion, a missing or unparsed figure, or a case that runs past 30 minutes of wall
time ends the bench with an error and no figures.

The model bench is part of the sign-off at every corner, with all 11 transistor cells of the lane
(the block measurements run on them) and 40 minutes a run.

The planted fault `tests/faults/rx_slicer_weak_trim_sink.patch` draws the slicer's trim sink with 4
fins instead of 18. Every trim step then measures at about a quarter of its size, so the trim reaches
-14.9 / +19.1 mV at typ against -62.4 / +71.4 mV, no longer covers the drawn mismatch, and more
slicers end in their time-out than the spare can replace. The sign-off catches it with a short run
of this bench, `python3 bench/model.py --bring-up --run-dir build/model_bring_up`, in the planted
copy and in a clean one. `--bring-up` measures the slicer alone (`measure_slicer()` in
`bench/measure.py`: the `rx_lane` and `cks_edges` decks for its clock, the slicer scans and the
noise deck, the same decks as the full measurement), puts those 18 parameters in place of the
slicer's in the nominal set, and runs case `train` once. It prints the training figures and fails
with the model's own line when the logic's bring-up fails.

| run at typ, `MEASURE_JOBS=2` | lanes trained | errors | result | core-minutes | wall |
|---|---|---|---|---|---|
| clean copy | 17 | 0 | exit 0 | 5.34 | 3 min 41 s |
| planted copy | 0 | 4096 | exit 1, "case train: the bring-up failed: seq_state 15, seq_status 3, failing lane 1" | 4.65 | 3 min 3 s |

Both runs were made at c2f3f57, each in a clone of the project, with the slicer's decks in
transistors and the rest of the lane from the nominal set. The slicer's 18 parameters came out equal
to those of a full block measurement of the same netlists, clean and planted alike. A
bring-up on the full measurement of every block instead (a first form of this option) had the same
outcomes, for 11.72 and 11.70 core-minutes. The two short runs come to 10.0 core-minutes. Before,
the fault reran the whole model bench at every corner on the planted copy: at typ the full
measurement (about 9.8 core-minutes of ngspice) and 1.82 for the build and the three cases
(`--params` on that measurement), which all stop early when the bring-up fails. That is about 35
core-minutes for three corners on a quiet machine (slow and fast taken as typ, not run), and the
clean bench cost 18.7 / 18.1 / 17.7 core-minutes a corner in the loaded sign-off of d3ef775.

## The pad replay

`model/pad_replay.sv` gives the lane bench the model's receive pad for its own stimuli, so both eyes
are measured by one routine on identical bits. `pad_replay()` in `bench/model.py` takes the CK8T
edge times, ser8's words with the times the transistor bench applied them, the `tx_ck2` edges on
which the transistor ser8 captured them, the two aggressor streams with the time of their first bit,
and a window; it returns the pad voltage on a grid over the window (0.5 ps unless asked otherwise;
the lane bench asks for 0.25 ps). It chooses the TX divider start states that put the model's
`tx_ck2` on the first capture edge, and the replay fails if any later capture edge lies more than a
quarter UI from the model's. The aggressor edges are those of the lane bench's sources, on its bit
grid.

The lane bench uses the model twice. Before its transistor run it runs `measure()` in its own run
folder and then case `train` alone, with model lane 0 given the transistor lane's skew and RX divider
start states and no slicer mismatch. The transistor lane then runs at the code the logic trained
lane 0 to. The bench fails if the model remapped lane 0 or printed no code for it. After the
transistor run it replays the model's pad for the same bits and compares the two:

| figure | comparison |
|---|---|
| `eye_width_ui`, `model_eye_width_ui` | pad eye at +-50 mV about each one's reference (the run's mean vref, the model's `vref_v`), both folded on the transistors' bit grid, 0.25 ps bins |
| `model_eye_error_pct` | \|model eye - transistor eye\| / transistor eye |
| `eye_left_shift_ps`, `eye_right_shift_ps` | the model eye's edges less the transistors' |
| `model_timing_margin_early_ps`, `model_timing_margin_late_ps` | the model pad's margins at +-20 mV about the model's own sampling instants |
| `model_ckrx_error_ps`, `model_p0_error_ps`, `model_pi_error_ps` | each clock stage's model delay less its phase in the run (CKRX after CK8T, p0 after CKRX, CKS after p0) |
| `model_odd_sample_error_ps` | the model's CKS high time (its CKSB rises as CKS falls) less the run's CKSB rising after CKS rising |
| `model_tx_edge_error_mean_ps`, `model_tx_edge_error_spread_ps` | ser8's delays in the run (q crossing after its CK8T edge) less the model's delay of their kind, short and long apart: mean and peak-to-peak |
| `model_train_errors`, `model_train_lanes_trained`, `model_train_window_lane0` | the train case's figures |

## Checks

`python3 bench/model.py --self-test` checks the bench's own parts on known answers and on inputs
that must fail, using the small pad replay build: the parser against a garbled value and a repeated
name, the time-out slicer's offset, the replay's divider states for captures on four successive
CK8T edges, a replay whose pad swings between the pad levels on a 0.5 ps grid, and failures of the
model on a capture edge 30 ps off, a missing parameter, a garbled parameter and an unsettled victim
step. It runs on the nominal set, whose pulse corrections are zero and whose short and long delays
are equal, so the model's choice and blend of pulse corrections and its short and long delays have
no known-answer check of their own. They are exercised only by the lane bench's comparison with the
transistors (Results).

## Results

Model figures with measured parameters come from the lane bench, which runs case `train` on the
parameters it has just measured at its corner:
`SIGNOFF_CORNER=C python3 bench/lane.py --run-dir /tmp/ondrel_run/s7/hand/lane_C` for C = typ, slow
and fast, on commit e217cf5, with model lane 0 set up as the transistor lane (skew 28.34 ps, RX
dividers started at 1 and 1, no mismatch on its two slicers). The other lanes keep the bench's
draws. Each run's parameters are in `measure/model_params.txt` of its folder (see Results in
[Block measurements for the model](measurements.md)) and its model log in `model/run_train.log`.

| figure | typ | slow | fast |
|---|---|---|---|
| `errors` (bench comparison + checkers) | 0 + 0 | 0 + 0 | 0 + 0 |
| bits compared on every product lane, by the bench and by each checker | 256, 10,016 to 10,032 | 256, 10,016 to 10,032 | 256, 10,016 to 10,032 |
| `lanes_trained` (remapped lane) | 17 (none) | 17 (none) | 17 (none) |
| `train_time_us` | 7.84 | 7.42 | 7.93 |
| windows | 110 to 113 codes | 69 to 75 codes | 119 to 122 codes |
| lane 0: code, window | 63, 113 | 3, 69 | 108, 121 |
| simulated, wall time of the case | 9.49 us, 69 s | 9.07 us, 70 s | 9.58 us, 84 s |
| Verilator build, wall time | 42.5 s | 39.7 s | 38.7 s |

The same runs compared the model with the transistor lane (schematic) on the same bits, at the code
above (the figures are those of the table under The pad replay; 160 bits checked in the transistor
lane, 0 errors at every corner):

| figure | typ | slow | fast |
|---|---|---|---|
| `eye_width_ui`, `model_eye_width_ui` | 0.776, 0.796 | 0.368, 0.408 | 0.904, 0.904 |
| `model_eye_error_pct` | 2.6 | 10.9 | 0.0 |
| `eye_left_shift_ps`, `eye_right_shift_ps` | -0.75, +0.50 | -1.25, +1.25 | -0.25, -0.25 |
| `timing_margin_early_ps`, `timing_margin_late_ps` (transistors) | 22.7, 27.8 | 10.0, 17.1 | 27.3, 30.1 |
| `model_timing_margin_early_ps`, `model_timing_margin_late_ps` | 25.8, 27.0 | 16.5, 15.9 | 28.7, 29.6 |
| `model_ckrx_error_ps`, `model_p0_error_ps`, `model_pi_error_ps` | -0.13, -0.22, +1.58 | -0.17, -0.29, +3.09 | -0.13, -0.18, +0.66 |
| `model_odd_sample_error_ps` | +1.95 | +3.16 | +1.48 |
| `model_tx_edge_error_mean_ps`, `model_tx_edge_error_spread_ps` | -0.04, 0.67 | -0.07, 1.05 | -0.01, 0.45 |
| `vref_mv`, `model_vref_mv` | 350.5, 349.7 | 333.2, 332.2 | 367.7, 367.2 |

The model's eye is within 11 % of the transistors' at every corner; with one delay per edge kind
and no pulse corrections it was 71 % wider at slow (see Real-number model and logic bench in
[Design failures](failures.md)). The largest remaining errors are in the clock path. The model's
CKS comes 0.7 ps (fast) to 3.1 ps (slow) late against the lane's, from the PI table. The model's
CKSB is the complement of CKS, while the lane's CKSB rises 59.0 to 61.0 ps after CKS
(`cks_even_to_odd_ps` of the same runs), so the odd slicer's instant comes a further 1.5 to 3.2 ps
late. The eye widths are read in 0.25 ps bins, so an edge shift of 0.25 ps is one bin.

Case `caltimeout` has no figures on measured parameters here, because the lane bench runs only
`train` (the model bench under the sign-off runs both). The one run of the whole model bench recorded
here is on the nominal set (`python3 bench/model.py --params tests/cases/model_params_nominal.txt`,
by hand on commit 93c9075, before the pulse corrections and the short and long delays). Those
changes do not act on the nominal set, whose corrections are zero and whose short and long delays
are equal, but the run has not been repeated on this commit. It shows that the model and the logic
work together and says nothing of the design's margins:

| figure | value | what was simulated |
|---|---|---|
| `errors` (bench comparison + checkers) | 0 + 0 | 256 bits a product lane by the bench, 10,032 by each checker |
| `lanes_trained` | 17 | |
| `train_time_us` | 7.95 | 9.6 us simulated |
| `cal_timeout_cases` / `cal_timeout_misses` | 1 / 0 | slicer 16 (lane 8) at 147.7 mV; 8.4 us simulated |
| windows | 118 to 124 codes | every lane |
| build / run wall time | 53 s on two cores / 62 s and 53 s, one core a case (3.5 core-minutes in all) | |

The whole model bench with its own block measurements was run by hand at typ on commit 9cc3980:
`MEASURE_JOBS=2 SIGNOFF_DIR=/work/runs/model/typ2 python3 bench/model.py`. The measurements write
every parameter but the PI's free dividers and gate retime (`rx_fck4_after_cks_ps`,
`rx_fck2_after_fck4_ps`, `rx_gate_retime_ckq_ps`), for which the nominal 34, 34 and 20 ps were
taken. Model figures:

| figure | value |
|---|---|
| `errors`, `lanes_trained`, `train_time_us` (case `wake`) | 0, 17, 7.87 (no lane remapped, windows 118 to 121 codes) |
| `wake_idle_words`, `wake_long_idle_words` | 256, 10,240 (runs of 256, 256, 512, 512 and 10,240 words) |
| `wake_pause_misses` | 0 (one pause a run, the checkers held exactly the pause, the timer runs took 1, 2 and 40 blocks) |
| `wake_vref_drift_mv`, `wake_skew_drift_ps` | 20, 5 |
| `wake_words` | 10 (every lane and run: 9 held cycles from the TX restart, then no error) |
| `wake_bits` | 880 (55 words a lane and run) |
| `wake_errors` | 0 in 24,288 to 24,928 checked bits a lane and run (123,104 a lane over the five runs, 16 product lanes) |
| `wake_gate_misses` | 0 (1,920, 3,968 and 81,792 CKS cycles gated for idles of 1, 2 and 40 blocks) |
| `wake_slip_changes`, `wake_fifo_changes` | 0, 0 (FIFO latencies 1.998 to 2.885 words, none moved by more than 0.011) |
| `wake_hopped_lanes`, `wake_hopped_errors` | 10, 0 |
| `cal_timeout_cases`, `cal_timeout_misses` | 1, 0 (slicer 16, lane 8 remapped) |
| `half_errors` (bench + checkers), `half_lanes_trained`, `half_train_time_us` | 0 + 0, 17, 10.66 |
| simulated time, CPU time | `wake` 30.4 us, 137 s; `caltimeout` 8.5 us, 60 s; `train_half` 12.3 us, 61 s |
| `core_minutes` | 19.37 (block measurements 826 CPU-s of ngspice, model build about 78 CPU-s) |

The machine was busy with other runs. A first run of the same command on eaf3e7b, before the FIFO
latency replaced the fill (see Idle and wake and half speed in [Design failures](failures.md)),
took 14.32 core-minutes with 567 CPU-s of ngspice and 118 CPU-s for the wake case, and gave the same
figures except `wake_fifo_changes` = 5.

The long idle costs little because an idle model mostly counts clocks: the TX, the pad and every
slicer stand still. On the nominal set, with the build of bc7233d run twice side by side, the wake
case took 92.0 CPU-s for 18.6 us without the long idle (`wake_runs` = 4) and 106.6 CPU-s for
30.3 us with it, so its 11.8 us of simulated time cost 14.5 CPU-s. The wake case of 314e633, with
four idles of one block and a snapshot before and after each, took 121.5 CPU-s for 20.5 us on the
same set in a bench run at another time. The runs
now share their snapshots, which saves about 2 us of register reads in active data.

The 9 held cycles are the link's latency from the TX restart to the checker, so `wake_words` counts
the pipeline and no errors. Ten of the 16 product lanes hopped to the even eye in training; in this
design the eye does not matter to the wake, because each lane samples the parked pad across both
ends of the TX pause (see Idle and wake in [Logic](logic.md)).

## What the model leaves out

- The pad is a superposition of step responses measured one edge at a time, rising and falling
  apart, and each victim edge adds a correction chosen only by the time since the edge before it.
  How earlier edges shape it is left out, the aggressors' edges carry no correction, and driver
  strengths other than all four segments are not modelled.
- ser8's delay depends on the bit before (short or long) and on nothing further back; in the lane
  runs above what remains spreads its edges by 0.45 to 1.05 ps peak to peak. The aggressors take the
  mean delays.
- The only random jitter is the bench's, on CK8T. The clock path, the PI and the dividers add delay
  but no jitter, and the PI's CKS high time is its table's at every edge.
- CKSB is the complement of CKS. In the lane CKSB rises 1.5 to 3.5 ps less than half a period after
  CKS rises, so the model's odd slicer decides 1.5 to 3.2 ps later after its even one than the
  lane's does (Results).
- A PI code change takes effect whole at the next edge. The PI's own settling after a step is left
  out, and so is any glitch between line moves, which the DR-5 assertions guard instead.
- The slicer has no memory of its last decision, no metastability and no kickback, and its reset
  time is only checked. Its noise is white, one draw a decision.
- A trim code moves the trip point by the sum of its bits' steps, each measured alone. The slicer's
  negative range is larger than that sum (by 13 mV at typ in the slicer bench), so the model's
  calibration ends at other codes than the transistors' would near full scale.
- `rx_vref` is ideal apart from the wake run's drift, which is a step inside the idle. The skew
  drift moves every lane's p0 by the same step. `clk_rx`'s move with the reference is an estimate
  (`ckrx_ps_per_mv`), not measured.
- The retime latch and the first demultiplexer level take the second level's measured delay, and
  the word-clock dividers take the RX divider's.
- At half speed the pad is the same superposition of step responses at 125 ps bits; the step
  responses and delays measured at full rate are used as they are, and the muxes' delays are the
  nominal `half_sample_delay_ps` and `half_tx_delay_ps` until measured.
- The clock gates switch ideally: metastability of the retime flops is not modelled, only their
  10 ps windows are asserted. The lane's gate flop changes exactly on `rx_fck2` rising in the
  RTL, so the model sees none of the logic's launch delay, which the circuit adds to the flop's hold
  window and takes from its setup window. The TX gate's retime flops take no delay of their own.
- The RX FIFO is observed only in the wake runs (its latency before and after). The logic gives no
  collision status, so a collision shows only as checker errors after the FIFO.
