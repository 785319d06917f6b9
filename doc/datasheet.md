# Ondrel datasheet (one lane in transistors, 17 lanes in the model, the lane logic)

Every figure names its corner, whether it comes from the transistor schematic ("schematic") or
the real-number model ("model"), the bits simulated where bits apply, and the run that made it.
The lane, model, slicer, PI and logic figures below come from the sign-off run of commit 4ea9353
(`signoff run signoff/ondrel.toml` inside `bash .ci/run` in a fresh clone), before the mode
circuits: the TX root clock's gate and mode mux, the post-PI divider with its mode muxes and
`pi_c2c`'s tap moved the full-rate lane at typ (by hand at a976771, doc/measurements.md) from code
70 to 85, pad eye 0.868 to 0.860 UI, timing margin 24.38 to 24.91 ps and energy 0.2233 to 0.2278
pJ/bit. The lane's free clocks and retime flop (`rx_fck`) with pi_c2c's new taps and gate latch gave 0
errors in 160 bits at code 84, eye 0.856 UI, margin 26.61 ps and 0.2173 pJ/bit at typ (by hand at
69d5291, doc/measurements.md), most of the change from new mismatch draws. The modes' figures are
in their own section. Runs by hand are `python3 bench/NAME.py` at typ, or with
`SIGNOFF_CORNER=slow|fast`. No noise or jitter source other than the TX clock's seeded random
jitter (0.2 ps rms) is simulated in the transistor lane. The error rates below are estimates of
the budget, with the noise and jitter they assume (Estimated margins and error rate).

## The lane (bench `lane`, schematic, with the model's replay)

Runs: bench `lane` in the sign-off of 4ea9353 at typ, slow and fast. Each run measures every
block for the model at its corner without mismatch (`bench/measure.py`), trains the model of 17
lanes with the real lane logic (lane 0 carries this lane's skew), and runs the transistor lane at
the code the logic found for lane 0. The transistor lane carries 8 mV of threshold mismatch on every
device (one seed), and calibrates its own two slicers through `offset_cal` in d_cosim before the
PRBS, measuring each slicer's trip at code 0 and at the code found in the same deck (doc/
measurements.md). The driver runs at the strength code of its corner (four segments at slow, three
at typ, two at fast). The model then replays the same bits, aggressor streams and CK8T edges so the
two receive pads are compared on one grid. 184 bits are sent a run; `bits` are those checked
against the known PRBS7 (152 at slow and fast, where the last capture edge falls just past the
checked window). Handoffs (DR-1): the even slicer into its CKSB retime latch, each demultiplexer level on
both edges of its clock, and q0..q7 at the 2 GHz falling edge where `rx_gear` captures.

| figure | typ | slow | fast |
|---|---|---|---|
| `errors` | 0 | 0 | 0 |
| `bits` | 160 | 152 | 152 |
| `ui_ps` | 62.5 | 62.5 | 62.5 |
| `aggressors` | 2 | 2 | 2 |
| `eye_width_ui` | 0.868 | 0.744 | 0.908 |
| `model_eye_width_ui` | 0.872 | 0.748 | 0.916 |
| `model_eye_error_pct` | 0.4608 | 0.5376 | 0.8811 |
| `eye_left_shift_ps` | -0.25 | -0.5 | -0.5 |
| `eye_right_shift_ps` | 0 | -0.25 | 0 |
| `timing_margin_ps` | 24.38 | 21.79 | 27.4 |
| `timing_margin_early_ps` | 24.38 | 21.79 | 27.4 |
| `timing_margin_late_ps` | 31.53 | 26.23 | 31.01 |
| `timing_margin_even_early_ps` | 26.26 | 25.09 | 27.97 |
| `timing_margin_even_late_ps` | 31.53 | 26.23 | 31.01 |
| `timing_margin_odd_early_ps` | 24.38 | 21.79 | 27.4 |
| `timing_margin_odd_late_ps` | 32.22 | 28.6 | 31.23 |
| `model_timing_margin_early_ps` | 27.54 | 26.47 | 29.15 |
| `model_timing_margin_late_ps` | 29.08 | 23.43 | 29.52 |
| `model_ckrx_error_ps` | 0.006071 | 0.2027 | -0.0317 |
| `model_p0_error_ps` | -0.2387 | -0.304 | -0.2077 |
| `model_pi_error_ps` | 1.896 | 1.925 | 1.305 |
| `model_odd_sample_error_ps` | 1.305 | 2.616 | 0.6797 |
| `model_tx_edge_error_mean_ps` | 0.01701 | -0.03029 | 0.02092 |
| `model_tx_edge_error_spread_ps` | 1.282 | 1.673 | 1.133 |
| `code` | 70 | 13 | 117 |
| `cal_code_even` | -3 | -3 | -3 |
| `cal_code_odd` | -5 | -5 | -5 |
| `offset_even_before_mv` | -2.253 | -3.5 | -1.788 |
| `offset_odd_before_mv` | -4.996 | -6.387 | -4.473 |
| `offset_even_after_mv` | 0.7122 | -0.04764 | 0.8203 |
| `offset_odd_after_mv` | 0.8567 | 0.6812 | 0.8285 |
| `offset_bracket_max_mv` | 1.086 | 1.069 | 0.7425 |
| `model_train_errors` | 0 | 0 | 0 |
| `model_train_lanes_trained` | 17 | 17 | 17 |
| `model_train_window_lane0` | 120 | 107 | 123 |
| `skew_ps` | 28.34 | 28.34 | 28.34 |
| `sampling_delay_ps` | 3.358 | 4.235 | 2.421 |
| `vref_mv` | 349.8 | 332.4 | 367.5 |
| `model_vref_mv` | 349.8 | 332.4 | 367.3 |
| `cks_even_to_odd_ps` | 61.05 | 59.74 | 61.77 |
| `cks_spacing_error_ps` | -1.452 | -2.761 | -0.7298 |
| `cks_high_ps` | 63.16 | 61.65 | 64 |
| `energy_tx_pj_per_bit` | 0.004227 | 0.003997 | 0.00486 |
| `energy_drv_pj_per_bit` | 0.1023 | 0.09909 | 0.09509 |
| `energy_pi_pj_per_bit` | 0.045 | 0.03737 | 0.05452 |
| `energy_rx_pj_per_bit` | 0.02614 | 0.02027 | 0.03521 |
| `energy_clock_lane_share_pj_per_bit` | 0.0117 | 0.01054 | 0.01117 |
| `energy_bench_ck8_pj_per_bit` | 0.001036 | 0.0008594 | 0.001294 |
| `energy_bench_phases_pj_per_bit` | 0.002887 | 0.002475 | 0.003304 |
| `energy_multiphase_estimate_pj_per_bit` | 0.03 | 0.03 | 0.03 |
| `energy_pj_per_bit` | 0.2233 | 0.2046 | 0.2354 |
| `setup_even_retime_ps` | 95.45 | 84.3 | 103.6 |
| `hold_even_retime_ps` | 18.81 | 26.55 | 13.48 |
| `setup_even_level1_ps` | 71.21 | 73.77 | 69.04 |
| `hold_even_level1_ps` | 46.67 | 42.06 | 50.91 |
| `setup_odd_level1_ps` | 62.57 | 62.25 | 63.49 |
| `hold_odd_level1_ps` | 50.32 | 44.92 | 53.16 |
| `setup_even_level2a_ps` | 134.5 | 139 | 132.1 |
| `hold_even_level2a_ps` | 101.7 | 91.07 | 108.1 |
| `setup_even_level2b_ps` | 134.7 | 138.7 | 132.5 |
| `hold_even_level2b_ps` | 102.4 | 95.84 | 108.3 |
| `setup_odd_level2a_ps` | 134.7 | 138.9 | 132.9 |
| `hold_odd_level2a_ps` | 101.9 | 91.28 | 108.2 |
| `setup_odd_level2b_ps` | 134.4 | 137.9 | 132.4 |
| `hold_odd_level2b_ps` | 102.2 | 91.08 | 107.8 |
| `setup_gear_q0_ps` | 235.7 | 228.7 | 240.4 |
| `hold_gear_q0_ps` | 259.3 | 264.3 | 255.9 |
| `setup_gear_q1_ps` | 235.8 | 229.6 | 240.4 |
| `hold_gear_q1_ps` | 259.1 | 265.4 | 255.7 |
| `setup_gear_q2_ps` | 235.9 | 229.8 | 239.9 |
| `hold_gear_q2_ps` | 260.3 | 265.7 | 255.7 |
| `setup_gear_q3_ps` | 235.9 | 229.4 | 239.6 |
| `hold_gear_q3_ps` | 259.4 | 263.7 | 255 |
| `setup_gear_q4_ps` | 236.9 | 230.3 | 239.9 |
| `hold_gear_q4_ps` | 260.4 | 265.3 | 256.2 |
| `setup_gear_q5_ps` | 236.1 | 229.1 | 240 |
| `hold_gear_q5_ps` | 259.8 | 265 | 256.2 |
| `setup_gear_q6_ps` | 236 | 228.7 | 240.1 |
| `hold_gear_q6_ps` | 259.7 | 265.9 | 256.2 |
| `setup_gear_q7_ps` | 236.3 | 229.5 | 240.5 |
| `hold_gear_q7_ps` | 260.2 | 266.2 | 256.7 |
| `divider_start_tx4` | 0 | 0 | 0 |
| `divider_start_tx2` | 0 | 0 | 0 |
| `divider_start_rx4` | 1 | 1 | 1 |
| `divider_start_rx2` | 1 | 1 | 1 |
| `lane_sim_ns` | 22.1 | 22.1 | 22.1 |
| `lane_timepoints_per_ns` | 802.7 | 691.4 | 912.7 |
| `sim_ns` | 68.08 | 68.08 | 68.08 |
| `timepoints_per_ns` | 917.7 | 884.7 | 955.7 |
| `core_minutes` | 37.57 | 34.16 | 41.11 |

Eye widths are measured at +-50 mV about the reference on a 0.25 ps grid, the transistor pad
resampled onto the replay's grid; `model_eye_error_pct` is the difference of the two widths over
the transistor width (row `model_eye_agreement`). `timing_margin_*` is the time from each
slicer's sampling instant (CKS plus the slicer's measured sampling delay) to the nearest +-20 mV
crossing, smallest over the checked bits. The `model_*_error_ps` figures compare the model's
CKRX, p0, CKS and serialiser edges with the transistor run's.

Energy per bit is integrated from the supply currents over whole 2 GHz cycles of the checked part
of the run: TX serialiser and dividers, the victim's driver, the PI with its c2c, the RX (slicers,
demultiplexers, dividers, rx_vref), a seventeenth of the forwarded clock's ser2, driver and clk_rx
(DR-17), the charge the bench's CK8T sources and the eight phase outputs deliver, and the
multiphase generator the bench stands in for as a stated model estimate of 0.03 pJ/bit (DR-13).
The aggressors' drivers are not charged to the lane. The rows: `energy_per_bit_typ` (at most
1.2 pJ/bit) and the stretch row `energy_per_bit` (at most 0.5 at every corner) are met. The bench's
CK8T sources are charged by the charge each rising edge delivers, summed with its sign. The
earlier figure summed only the positive current, and an ideal source into a capacitance rings in
sign from step to step at flat levels under the trapezoidal rule, so it read 0.038 pJ/bit at typ
against 0.001 now (measurements document, the bench clocks' energy). The lane's
`core_minutes` is the CPU of the bench's simulators and model builds while the sign-off ran every
bench at once on 8 cores. The deck itself took 69.5 / 56.3 / 75.7 CPU-s per simulated ns at typ / slow / fast there, with
every core busy, and about 40 on a quiet machine.

## Estimated margins and error rate (budget, estimate)

Run: `make budget` at 6c8bccb (`budget/budget.py`, no simulation), on the lane's measured edges and
block figures above and the block measurements of the lane bench in the sign-off of 30d1c7d (equal
to those of 4ea9353). These are estimates by a model of the budget; [Lane budget](budget.md) gives
every term with its run. Random terms are combined in rms and bounded terms added at their worst;
the rate is a direct Q function over both edges of the eye with a transition density of 0.5.

| noise and jitter assumed | typ | slow | fast |
|---|---|---|---|
| TX clock random jitter, each CK8T edge (seeded in the lane bench) | 0.2 ps rms | 0.2 ps rms | 0.2 ps rms |
| data edge against its sampling clock edge (two independent CK8T edges) | 0.28 ps rms | 0.28 ps rms | 0.28 ps rms |
| slicer input noise (`.noise`, sampling window), schematic | 1.19 mV rms | 1.42 mV rms | 1.05 mV rms |
| the same over the pad slope (25.7 / 16.3 / 33.9 mV/ps) | 0.05 ps rms | 0.09 ps rms | 0.03 ps rms |
| edge sigma, in rms | 0.287 ps | 0.296 ps | 0.285 ps |
| slicer aperture, half a side (bounded) | 3.32 ps | 4.46 ps | 2.44 ps |
| drift in idle, one side: 5 ps of skew and 20 mV of reference (plan, not simulated) | 6.56 ps | 7.46 ps | 6.18 ps |
| voltage, bounded: offset after calibration, kickback, reference error, memory | 4.58 mV | 3.88 mV | 6.47 mV |

| figure (estimate) | typ | slow | fast |
|---|---|---|---|
| timing margin early / late at 1e-12 | 19.04 / 26.19 ps | 15.25 / 19.69 ps | 22.95 / 26.56 ps |
| the same after the drift in idle | 12.48 / 19.63 ps | 7.79 / 12.23 ps | 16.77 / 20.38 ps |
| the plan's form, a side at 1e-12 / after drift | 20.36 / 13.80 ps | 14.10 / 6.65 ps | 22.60 / 16.42 ps |
| voltage margin at 1e-12 (pad half eye by peak distortion, both aggressors) | 303 mV | 238 mV | 343 mV |
| log10 estimated BER at the trained point / after drift | -1175 / -558 | -747 / -244 | -1673 / -948 |
| random sigma at the edges that would just reach 1e-12 after drift | 2.06 ps | 1.40 ps | 2.67 ps |

The rate is set by what the budget leaves out (the clock path's, supply and reference noise are not
known, and the lane's margins come from 152 to 160 bits), so the last row is the one to read: at
slow, up to 1.4 ps rms of random jitter at the edges would still meet 1e-12 after the drift.
`doc/plots/bathtub.png` is the bathtub at each corner.

## The lane with every wire load doubled (`make wire2x`)

ASAP7 has no analog layout here, so the layout step is taken as every wire load doubled (`wire = 2`:
each local net's 0.15 fF becomes 0.3 fF, and the hierarchy files' top-net loads double too). The
wire = 1 columns are the sign-off figures above (sign-off of 4ea9353). The wire = 2 runs were made
on the same circuits: `make wire2x` in a fresh clone of e8cdd2b (`signoff sim signoff/ondrel.toml pi lane
--corner typ,slow,fast --at wire=2`), of which the lane at typ and slow finished; its lane at fast
stopped in its block measurements on the serialiser deck's operating point, and its three PI runs
met signoff's 30-minute time-out while other runs shared the machine. Those four were made again at
8c1bb9a, one bench at one corner at a time (`signoff sim signoff/ondrel.toml lane --corner fast --at
wire=2` and `signoff sim signoff/ondrel.toml pi --corner C --at wire=2`). Between e8cdd2b and
8c1bb9a only the serialiser measurement deck's shunt and the PI bench's split into four decks
changed, no circuit. The wire = 2 lane runs still had the PRBS 12 ns into the deck (25.1 ns), the
sign-off's 9 ns (22.1 ns). Every `signoff sim` exits non-zero because the rows of the half-speed and
wake modes, not built yet, have no figure. Schematic throughout; the lane sends 184 bits of PRBS7
with 8 mV of mismatch on every device and calibrates its slicers in its own deck.

| figure | typ, wire = 1 | typ, wire = 2 | slow, wire = 1 | slow, wire = 2 | fast, wire = 1 | fast, wire = 2 |
|---|---|---|---|---|---|---|
| lane `errors` / `bits` | 0 / 160 | 0 / 160 | 0 / 152 | 0 / 152 | 0 / 152 | 0 / 152 |
| lane `eye_width_ui` (pad, +-50 mV) | 0.868 | 0.864 | 0.744 | 0.720 | 0.908 | 0.904 |
| lane `model_eye_error_pct` | 0.46 | 1.39 | 0.54 | 1.67 | 0.88 | 0.88 |
| lane `timing_margin_early_ps` | 24.38 | 24.45 | 21.79 | 18.20 | 27.40 | 26.87 |
| lane `timing_margin_late_ps` | 31.53 | 30.20 | 26.23 | 27.72 | 31.01 | 30.61 |
| lane `code` | 70 | 56 | 13 | 241 | 117 | 108 |
| lane `energy_pj_per_bit` | 0.223 | 0.227 | 0.205 | 0.209 | 0.235 | 0.240 |
| pi `inl_deg` | 2.11 | 2.09 | 2.57 | 2.75 | 1.27 | 1.39 |
| pi `min_step_deg` (above 0: monotonic) | 1.23 | 1.21 | 1.15 | 1.12 | 1.13 | 1.14 |
| pi `max_step_deg` | 2.59 | 2.71 | 2.95 | 3.10 | 2.19 | 2.23 |
| pi `duty_error_ps` | 0.50 | 0.72 | 1.84 | 1.49 | 0.36 | 0.58 |
| pi `min_high_ps` / `min_low_ps` (DR-5) | 61.06 / 61.48 | 61.29 / 61.21 | 58.82 / 61.99 | 59.06 / 61.53 | 61.83 / 61.77 | 62.01 / 61.55 |

Every lane and PI row holds at every corner with the wire loads doubled. The pad eye narrows by
0.004 UI at typ and fast and by 0.024 UI at slow, and the early timing margin at slow falls from
21.79 to 18.20 ps, the largest move of a margin. The trained code moves by 14 codes at typ, 28 at
slow (13 to 241, down through 0) and 9 at fast. The PI's INL moves by 0.18 deg or less and its
smallest step by 0.03 deg or less, so it stays monotonic.

At e217cf5 the lane at
slow with wire = 2 stopped in its block measurements because ser8 kept d4 and d5 high when they
fell. The cause was a 1-fin input inverter in front of the level-2 flop of ser2's d0 path, which
delayed each capture past the master's closing edge. The inverter now sits behind the flop
(213788c, Design failures, Transmitter), and the level-2 spare at slow with wire = 2 is 27.3 ps
falling and 23.8 ps rising (Blocks, ser8).

## The model (bench `model`, model)

Runs: bench `model` in the sign-off of 4ea9353 at each corner; it measures the block parameters
itself, with the same decks and seeds as the lane run above, and writes the driver's strength code
of the corner into CTRL.
Case `train` brings up 16 lanes and the spare with the real `lane_logic`, draws each lane's skew
and each slicer's mismatch (13 mV sigma, an estimate) from fixed seeds, and checks every product
lane's bits after `link_active`; case `caltimeout` gives one slicer an offset its trim cannot
cancel.

| figure | typ | slow | fast |
|---|---|---|---|
| `errors` (the bench's comparison plus the logic's checkers, 16 product lanes) | 0 | 0 | 0 |
| bits checked on every product lane after `link_active` | 256 | 256 | 256 |
| `lanes_trained` (of 17) | 17 | 17 | 17 |
| `train_time_us` (reset release to every lane active, on the 100 MHz reference) | 7.84 | 7.67 | 7.88 |
| `cal_timeout_cases` / `cal_timeout_misses` | 1 / 0 | 1 / 0 | 1 / 0 |
| eye window found by the search for lane 0 | 119 codes | 108 codes | 123 codes |
| `core_minutes` (with the block measurements) | 17.6 | 17.2 | 16.9 |

Rows `model_errors`, `model_lanes_trained`, `model_train_time` (at most 20 us) and
`model_cal_timeout_*` are met at every corner. The model's part of each lane run above (lane 0
with the lane's skew) also trained 17 lanes with no error. The planted fault
`tests/faults/rx_slicer_weak_trim_sink.patch` (the slicer's trim sink at 4 fins instead of 18)
made the model bench read fewer than 17 trained lanes at every corner in the same sign-off. It is
now caught by a shorter run, one bring-up at typ on the slicer's own measurement (`python3
bench/model.py --bring-up`, see [Ondrel real-number model](model.md), The model bench), which read 0 trained lanes under the
fault and 17 without it. Checked by hand in parts before: the
measurement decks' slicer scans on the patched netlist at typ measured every trim bit with its
sign, at 0.17 to 10.7 mV (about a quarter of the design's), and the model bench on the typ
parameters of the lane run with every trim step scaled by 0.25 read 0 trained lanes and 4096
errors.

## The logic (bench `logic`)

Run: bench `logic` in the sign-off of 4ea9353, on the stated nominal parameter set
`tests/cases/model_params_nominal.txt` (no measured value; see the logic bench document).

| figure | value |
|---|---|
| `failures` (failed checks, plus any case that could not run) | 0 |
| `checks` | 2169 |
| `reset_unknown_outputs` / `reset_outputs_checked` (Icarus reset test) | 0 / 29122 |
| cases ending ACTIVE, status 0: `train`, `cal_timeout` (lane 11 remapped), `dead_lane` (lane 5 remapped), `dead_at_check` (lane 12 remapped), `clock_late` (5 us), `clock_late_0u4`, `clock_late_2u0`, `clock_late_8u0` (DR-30), `second_eye`, `prbs23`, `prbs31` (no checker error) | 11 of 11 |
| cases ending FAIL as stated: `clock_absent` (status 1, count 0), `clock_6g4` (status 1, count 100), `clock_4g8` (status 1, count 75), `clock_stop` (status 2) | 4 of 4 |
| clock detect count a 1 us window at 8 GHz | 125 |
| `core_minutes` / `wall_s` (four simulator processes at once) | 10.7 / 236 |

Rows `logic_failures`, `logic_checks`, `logic_reset_unknowns` and `logic_reset_outputs` are met.
The planted fault `tests/faults/prbs_chk_single_constant_word.patch` must fail the cases `prbs23`
and `prbs31` (`python3 bench/logic.py --case prbs23 --case prbs31`, which prints `logic: 2 checks
failed` and exits 1 under it), and does so in the same sign-off.

With the modes (`SIGNOFF_DIR=... LOGIC_JOBS=4 python3 bench/logic.py` by hand at 87188b4, the same
nominal set): 0 failures in 2638 checks, reset test 0 unknown outputs in 29241, 11.9 core-minutes,
211 s. The cases `half_0` and `half_1` train at half speed from both post-PI divider start states
and stay ACTIVE for 3 us more with no checker error; `train` and `second_eye` now end with an idle
checked from the first word after the wake.

## Modes: half speed, idle and wake

| mode | entry | exit | what runs |
|---|---|---|---|
| full rate (16 Gb/s) | reset with `CTRL[8]` = 0; bring-up trains every lane | reset or `CTRL[0]` restart | everything |
| half speed (8 Gb/s, UI 125 ps) | reset or restart with `CTRL[8]` = 1: `seq` goes BIAS, HALF (sets `rx_half` and sideband bit 15, clears every FIFO for 40 reference cycles), then clock detect and the same training in 2 ns words | reset or restart with `CTRL[8]` = 0 | the PI at 8 GHz; the post-PI `div2` and `ck_mux2` give the slicers CKS / 2; the common word clock is CKRX / 16 through `ck_mux2`; the TX serialiser runs from CK8T / 2 through `tx_clk`'s mode mux; clock detect counts an unswitched CKRX / 8 (DR-25) |
| idle | from ACTIVE, `CTRL[9]` = 1 (a level), a whole block after entering ACTIVE and while the RX word count is in the first half of a 256-word block; sideband command 5; both dies stop at the next block end | the wake | forwarded clock, `clk_rx`, phases, PI and both word counters run; the TX root clock stops through `ck_gate` for whole blocks and `tx_drv` parks; each lane's CKS stops through `pi_c2c`'s gate for a multiple of 64 cycles, counted on its free-running `rx_fck2`, inside the pause; every code and trim stays |
| wake | `CTRL[9]` cleared, or the `IDLE` timer (blocks, 0 for none), sent in the first half of a block; both dies restart at the next block end | - | no search, no calibration, no alignment: the free-running checkers go on from the first word |

The logic's side is in doc/logic.md (Idle and wake, Half speed); the cells are in doc/blocks.md.
Each lane retimes its gate enable in a circuit on its own free-running clocks (`rx_fck`, doc/blocks.md),
whose windows and 64-cycle stops bench `rx_gate` measures at each corner.
The transistor wake deck runs the logic's own scheme: `tx_logic`, `rx_idle` and `lane_gate` are
co-simulated on the deck's transistor clocks, built with a 32-word block in place of the product's
256, and they pause the TX root clock through `tx_clk`'s retime and gate CKS through `rx_fck`
(doc/measurements.md, The wake deck, with the stand-ins for the sequencer and the marker alignment).
From the lane bench in `.ci/run` at fd80201 (schematic, 8 mV mismatch, trims of the full-rate
deck). The fast corner's lane bench stopped in its block measurements in that run (a half-speed
clock deck, fixed in d3855af) and was not run again.

| wake deck figure | typ | slow | kind |
|---|---|---|---|
| errors / bits after the wake, from the first data word | 0 / 140 | 0 / 134 | schematic, PRBS7 |
| errors / bits before the idle, on the deck's own alignment | 0 / 100 | 0 / 98 | schematic |
| TX words lost or repeated across the idle | 0 | 0 | schematic |
| TX root clock stopped / CKS gated (CK8T cycles) | 256 / 128 | 256 / 128 | schematic, logic co-simulated |
| lane gate inside the pause: after the stop / before the restart | 6.79 / 9.21 words | 6.81 / 9.19 words | schematic |
| wake deck length / CPU | 50.2 ns / 2279 s | 50.2 ns / 1848 s | |

The table below is from the sign-off of d3ef775, whose wake deck stopped both clocks for 64 cycles
from bench-placed enables.

Figures from the sign-off of d3ef775 (`bash .ci/run` in a fresh clone, SIGNOFF PASS; the logic
with the half-speed edge search of R2-4):

| figure | typ | slow | fast | kind, bits |
|---|---|---|---|---|
| half speed: errors / bits (two 12 ns decks, post-PI divider from 0 and from 1) | 0 / 133 | 0 / 133 | 0 / 129 | schematic, 8 Gb/s, trims of the full-rate deck forced |
| half speed: codes from the model's `train_half` (divider from 0, from 1) | 5, 5 | 197, 198 | 54, 53 | model training, lanes 0 and 1 with the lane's skew |
| half speed: UI / start states | 124.992 ps / 2 | 124.992 ps / 2 | 124.994 ps / 2 | schematic |
| half-speed clock duty (post-PI divider, worst of 256 codes, bench `pi`) | 49.27 % | 48.73 % | 49.56 % | schematic |
| wake: errors / bits after the wake, from the first word (one 20 ns deck) | 0 / 136 | 0 / 128 | 0 / 128 | schematic, at the full-rate code (85, 29, 130) |
| wake: idle words (64 cycles on the TX root clock and on CKS) | 8 | 8 | 8 | schematic |
| lane bench core-minutes (block measurements, four decks, model) | 68.3 | 60.4 | 76.1 | 52.3 / 46.6 / 59.4 in the sign-off of ced633c |

Runs by hand before it: in the model bench at typ (16a40bd), 9 lanes trained into the other eye
first lost no bit over the wake (DR-18), and half speed trained 17 lanes in 12.62 us.

The model's wake on the idle in whole blocks comes from one run of the model bench by hand at typ
on 9cc3980, with its own block measurements (the command and its cost are in Results of
doc/model.md). It ran five idles at full rate, woken by clearing `CTRL[9]` (1 and 2 blocks) and by
the IDLE timer (1, 2 and 40 blocks), each with 20 mV of reference drift and 5 ps of skew drift,
both signs of each over the five. The design now fails at every corner: the sign-off in `.ci/run`
at 97c6e84 read 622 / 595 / 622 checker errors at typ / slow / fast, each in the first word a
checker takes after its hold; the cause is not traced.

| model wake figure | typ | kind, bits |
|---|---|---|
| shortest / longest idle | 256 / 10,240 words | model, from the TX root clock's pause |
| word clocks from the TX restart to error-free data | 10 | model, worst of 16 lanes and 5 idles |
| bits checked after the wake in the first 64 word clocks | 880 | model, fewest of any lane and idle |
| checker errors over the five idles | 0 at 9cc3980; the design now reads 622 (failing, `.ci/run` at 97c6e84) | model, 123,104 bits a lane on 16 product lanes |
| CKS cycles gated (idles of 1, 2 and 40 blocks) | 1,920 / 3,968 / 81,792 | model, every lane a multiple of 64 inside the pause |
| slip or FIFO latency changes over an idle | 0 | model, 16 lanes and 5 idles |

### Idle power

An idle lane keeps its forwarded clock, `clk_rx`, phases, PI and free clocks running, so that it
can wake with its codes and no search. The wake deck measures each block's supply current over the
words before the pause (active) and inside the lane's gate less half a word clock at each end (idle),
with the free chains on supplies of their own. Run: the lane bench in `.ci/run` at fd80201 at typ
(schematic, code 83, 8 mV mismatch with the full-rate deck's trims; slow in the same run gave
2891 uW active and 940 uW idle, 32.5 %). The lane's power counts its own
blocks and a seventeenth of the forwarded clock's driver and receiver. The aggressors' drivers,
the bench's ideal phase sources (44.8 uW into the PI's inputs, in either state) and the PI's bias
reference (27.4 uA from the bench) are not in it.

| block (supply) | active | idle |
|---|---|---|
| serialiser and gated root clock (`tx`) | 139.1 uA | 0.1 uA |
| TX free chain, reset synchroniser, retime (`txf`) | 69.3 uA | 68.3 uA |
| driver (`drv`) | 2454.6 uA | 0.1 uA |
| PI with its CML bias and c2c (`pi`) | 935.9 uA | 857.6 uA |
| lane's free clocks and gate retime (`rfck`) | 33.5 uA | 34.0 uA |
| slicers, demultiplexers, dividers, reference (`rx`) | 595.6 uA | 355.5 uA |
| forwarded clock's ser2, driver and `clk_rx`, a seventeenth | 270.7 uA | 268.8 uA |
| lane power at 0.7 V | 3149 uW | 1109 uW (35.2 %) |

In idle the PI's CML keeps 54 % of the lane's power (600 uW), the receiver 22 % (249 uW, the
reference divider and the slicers' static current with CKS stopped), the forwarded clock's share
17 % (188 uW), and the two free chains 6 % (72 uW). The TX serialiser and the driver stop.

A deeper idle would turn the PI's CML bias off once the gate has closed. The PI's current would
then fall to leakage and save about 600 uW a lane (the idle lane near 510 uW, 16 % of active), a
stated estimate from these currents. Its cost is the bias's settling: from 0 V the PI's bias node
takes about 4 ns before CKS is within 0.5 ps of its final phase (the lane deck's first start,
Design failures, The lane), so the bias would have to come back at least 5 word clocks before the
gate opens. Each lane's gate request falls about 16 words before the wake's block end reaches the
lane (`GATE_UNTIL`, doc/logic.md), so turning the bias on with the request's fall would fit
without a longer wake. That is not built.

The wake time, from the TX restart to error-free data, is 10 word clocks in the model's wake runs
(above). In the wake deck every word after the restart is checked, with no error.

## Ports and registers

Analog blocks (one block a file in `spice/`; supplies last):

| block | ports | function |
|---|---|---|
| `div2` | ck ckb en rst q qb vdd vss | static /2, `en` low freezes it, `rst` presets q = 0 |
| `ser2` | d0 d1 ck ckb q vdd vss | 2:1 latch-and-mux |
| `tx_drv` | a en0 en1 en2 en3 park pad vdd vss | driver of four segments; `park` drives the pad low |
| `ck_gate` | ck ckb en gck gckb vdd vss | glitch-free clock gate (TX root clock) |
| `ck_mux2` | a b s y vdd vss | static clock mode mux, switched with the clock stopped |
| `ck_dff` | d ck ckb rst q qb vdd vss | static D flip-flop on ck rising, `rst` clears q while ck is low |
| `clk_rx` | in ref en out vdd vss | forwarded-clock receiver |
| `rx_vref` | vref vdd vss | VDD/2 reference |
| `rx_slicer` | in ref ck cal t0 .. t6 q qb vdd vss | StrongARM slicer with offset trim and calibration switch |
| `rx_demux2` | d ck ckb q0 q1 vdd vss | 1:2 demultiplexer |
| `pi_subset` | i ib q qb t0 .. t63 se so op on nbias vdd vss | CML interpolator subset |
| `pi_avg` | ap an bp bn op on nbias vdd vss | phase averaging stage |
| `pi_c2c` | ip in en ck ckb ckt ckbt vdd vss | CML to CMOS with glitch-free gate; `ckt`, `ckbt` the ungated taps that clock the lane's free dividers (DR-34) |
| `pi_bias` | iref nbias vdd vss | tail bias mirror |

Hierarchy files: `ser8` (d0..d7 ck ckb en q ck2 ck2b), `tx_clk` (ck ckb en half rck rckb: gate, CK8T / 2 and
mode muxes), `pi` (phases, t lines, se/so, iref, en, hen, half, cks, cksb, ckt, ckbt), `rx_lane`,
`rx_fck` (ckt ckbt gate fck2 en: the lane's free dividers to `rx_fck2` and the gate enable's retime flop).

Logic (`rtl/`): `tx_logic` on the TX die (ports `tx_ck2`, `tx_fck2`, the words `tx_d`, `tx_drv_en`,
`tx_park`, `tx_ck_en`, `tx_half`, the sideband in), `rx_slice` for each RX lane (its 2 GHz clock and
`rx_q`, the PI's t/se/so lines, `cks_en`, the slicers' `cal` and trims, the lane's register word
`read_data`) and `rx_common` (`ref_ck`, `rst_n`, `rx_wck`, `rx_wck8`, `bias_en`, `rx_half`, the
sideband out, the register port, `read_addr` to every slice). The register
map (port on `ref_ck`) is in doc/logic.md, Registers; the mode bits are `CTRL[8]` (half speed, taken at
bring-up), `CTRL[9]` (idle request) and `IDLE` at 0x01A (the wake timer in blocks).

The three logic blocks through the kit's OpenROAD flow (ASAP7 SLVT cells, SS and FF Liberty with a
5 % derate; `signoff sim signoff/ondrel.toml flow` on 6bea7e8, placed and routed, pre-sign-off
extraction by the flow): worst setup slack 20.5 ps and worst hold slack 7.2 ps over the three, 0
route DRC, 0 slew, capacitance and fanout violations (doc/flow.md). The flow's LVS was not run (its
`make lvs` fails as installed).

## Plots

`doc/plots/`: `channel_loss.png` (bench `channel`), `eye_typ.png`, `eye_slow.png` and `eye_fast.png`
(transistor lane and the model's replay; typ from a by-hand run before the mode circuits, slow and
fast from the saved lane runs of the sign-off of 30d1c7d, measured again with `--measure-only`),
`bathtub.png` (the budget, an estimate: `make budget`), `training_typ.png` (the model's training
trace, bench `model`) and `pi_inl.png` (bench `pi`). None shows the mode circuits' figures yet.

## Blocks

| block | figure | typ | slow | fast | run |
|---|---|---|---|---|---|
| channel | bare loss at 8 GHz, 50-ohm ports | 2.504 dB | 2.993 dB | 2.062 dB | `python3 bench/channel.py` |
| channel | loss with pads | 3.329 dB | 4.123 dB | 2.584 dB | same |
| channel | pulse against inverse FFT of S21, worst error | 0.014 % | 0.0098 % | 0.023 % | same |
| channel | NEXT / FEXT at 8 GHz, with pads | -28.8 / -34.3 dB | -29.0 / -33.3 dB | -28.7 / -36.3 dB | same |
| channel | phase delay, bare / with pads | 16.8 / 24.4 ps | 19.1 / 27.8 ps | 14.3 / 20.7 ps | same |
| div2 | toggles at 10.4 GHz (30 % over 8 GHz) without error | yes | yes | yes | `python3 bench/tx.py` |
| div2 | ck to q | 34.3 ps | 46.5 ps | 25.9 ps | same |
| ser2 | output duty distortion as an 8 GHz clock | 0.18 ps | 0.33 ps | 0.68 ps | `python3 bench/tx.py` at 213788c |
| ser8 + tx_drv | PRBS7 through the channel: errors / bits | 0 / 144 | 0 / 144 | 0 / 144 | same; 0 / 144 also at slow with wire = 2 |
| ser8 | level-2 spare, falling / rising input (what a0 gives less what the flop needs) | 68.3 / 64.4 ps | 48.3 / 43.3 ps | 82.2 / 77.1 ps | `python3 bench/tx.py --l2-window` at a95688b; 27.3 / 23.8 ps at slow with wire = 2 |
| ser8 | latency, ck2 rising to the first bit at q | 646 ps | 631 ps | 656 ps | same |
| tx_drv | strength code (segments on) | 7 (3) | F (4) | 3 (2) | `bench/sim.py` DRIVER_STRENGTH |
| tx_drv | launch resistance up / down at the code | 26.5 / 24.8 ohm | 31.7 / 26.6 ohm | 27.3 / 28.5 ohm | `python3 bench/tx.py` at e8bf34e |
| tx_drv | output resistance at the code (half swing) | 29.5 ohm | 32.1 ohm | 31.0 ohm | same |
| tx_drv | duty distortion at the receive pad (ser2 clock + tx_drv) | 1.94 ps | 5.89 ps | 0.03 ps | same |
| tx_drv | energy at the code | 96.9 fJ/bit | 95.1 fJ/bit | not collected | same |
| clk_rx | duty error at its output | 0.37 ps | 0.29 ps | 0.72 ps | `python3 bench/clk_rx.py` at ac09fe5 (input copy as the slicer's, DR-29) |
| clk_rx | delay, source to output (channel included), rise / fall | 44.3 / 44.7 ps | 58.8 / 58.5 ps | 32.7 / 33.4 ps | same |
| clk_rx | input capacitance against two slicers | +5.0 % | +10.5 % | +0.9 % | same |
| clk_rx | start from en | 0.80 ns | 0.82 ns | 0.54 ns | same |
| clk_rx | duty error with 8 mV mismatch, 12 seeds: sigma / worst | 0.64 / 1.13 ps | not rerun | not rerun | `python3 bench/clk_rx.py --mismatch 12` at ac09fe5 |
| clk_rx | edge shift after a 20 mV step of the clock level, settled (rise / fall) | 0.010 / 0.007 ps | 0.015 / 0.013 ps | 0.007 / 0.003 ps | `python3 bench/clk_rx.py --mismatch 12` at f44f7f0 (2-fin lvt tie copies) |
| clk_rx | duty error with 8 mV mismatch, 12 seeds, before DR-29: sigma / worst | 0.64 / 1.13 ps | 0.79 / 1.99 ps | 0.53 / 1.37 ps | same |
| rx_slicer | clock to SR output at 5 / 20 / 350 mV | 33.3 / 29.8 / 28.4 ps | 46.1 / 41.0 / 38.5 ps | 24.6 / 22.1 / 21.2 ps | `RX_JOBS=1 python3 bench/rx.py slicer` at 7eb7f48 (the trim before its 4-fin cells and the matched calibration gates) |
| rx_slicer | sampling delay / aperture (10-90 %) | 3.9 / 5.5 ps | 4.9 / 7.0 ps | 2.9 / 4.5 ps | same |
| rx_slicer | sampling delay / aperture with 20 ps clock edges | 3.6 / 6.5 ps | 4.6 / 8.0 ps | 2.4 / 5.0 ps | same |
| rx_slicer | input transmission gate on-resistance | 194 ohm | 284 ohm | 132 ohm | same |
| rx_slicer | kickback at the pad / on vref (peak to peak, two pads) | 1.27 / 1.04 mV | 0.97 / 0.54 mV | 1.70 / 1.85 mV | same |
| rx_slicer | clock pin load, clock low / high (small signal, 8 GHz) | 2.42 / 3.40 fF | 2.11 / 2.87 fF | 2.87 / 4.19 fF | same |
| rx_slicer | offset at code 0 | -0.03 mV | -0.04 mV | -0.03 mV | same |
| rx_slicer | trim: mean step over 126 steps / smallest / largest (DR-11) | 1.21 / 0.94 / 1.70 mV | 1.51 / 1.16 / 2.44 mV | 1.02 / 0.73 / 1.36 mV | same |
| rx_slicer | trim range, code -63 / +63 | +74.4 / -78.0 mV | +91.4 / -99.2 mV | +64.4 / -63.6 mV | same |
| rx_slicer | trim steps that do not move the trip the right way | 0 | 0 | 0 | same |
| rx_slicer | memory: trip after a 1 minus after a 0, worst of codes -63, 0, +63 | 0.25 mV | 0.48 mV | 0.19 mV | same |
| rx_slicer | offset left after calibration, worst of 20 seeds and both input modes (40 calibrations a corner, none timed out) | 1.83 mV | 1.74 mV | 2.56 mV | bench `slicer` in the sign-off of 4ea9353 |
| rx_slicer | offset before calibration, worst of 20 seeds | 32.2 mV | 35.1 mV | 32.3 mV | same |
| rx_slicer | trim range under mismatch, code +63 / -63, worst seed | +67.1 / -60.9 mV | +82.8 / -78.8 mV | +58.1 / -50.3 mV | same |
| rx_slicer | LSB under mismatch: mean (smallest, largest seed) | 1.22 (1.02, 1.41) mV | 1.52 (1.31, 1.74) mV | 1.06 (0.88, 1.24) mV | same |
| rx_slicer | slicer bench `core_minutes` | 6.9 | 6.9 | 7.2 | same |
| rx_lane | ideal PRBS7 input: errors / bits | 0 / 168 | 0 / 168 | not run | `python3 bench/rx.py lane` with the slicer before its trim redesign; not run since |
| rx_lane | smallest setup / hold at the handoffs | 59.3 / 14.7 ps | 59.7 / 17.5 ps | not run | same |
| rx_vref | VDD/2 divider current | 70 uA | | | from its resistors |
| PI | INL (256 codes, line of fixed slope, offset fitted) | 2.11 deg | 2.57 deg | 1.27 deg | bench `pi` in the sign-off of 4ea9353 (four decks of 64 codes side by side) |
| PI | smallest / largest step | 1.23 / 2.59 deg | 1.15 / 2.95 deg | 1.13 / 2.19 deg | same |
| PI | INL of subset A / subset B / pi_avg output alone | 7.13 / 7.00 / 1.44 deg | 4.87 / 4.98 / 1.36 deg | 9.62 / 9.46 / 1.20 deg | same |
| PI | CKS duty error, worst code | 0.50 ps | 1.84 ps | 0.36 ps | same |
| PI | DR-5: shortest CKS high / low across the 8 boundary codes, lines skewed +-20 ps | 61.1 / 61.5 ps | 58.8 / 62.0 ps | 61.8 / 61.8 ps | same |
| PI | supply current (PI with c2c) | 943 uA | 860 uA | 1060 uA | same |
| PI | INL / smallest step with every wire load doubled | 2.09 / 1.21 deg | 2.75 / 1.12 deg | 1.39 / 1.14 deg | `signoff sim ... pi --corner C --at wire=2` at 8c1bb9a |
| PI | transient simulated a run (DR-10) / `core_minutes` | 81.1 ns / 19.5 | 81.1 ns / 19.2 | 81.1 ns / 18.7 | bench `pi` in the sign-off of 4ea9353 |
