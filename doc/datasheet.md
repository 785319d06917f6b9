# Ondrel datasheet (one lane in transistors, 17 lanes in the model, the lane logic)

Every figure names its corner, whether it comes from the transistor schematic ("schematic") or
the real-number model ("model"), the bits simulated where bits apply, and the run that made it.
Runs by hand are `python3 bench/NAME.py` at typ, or with `SIGNOFF_CORNER=slow|fast`; the lane,
model and logic runs below were made at commit e217cf5 (a fresh clone), whose benches and
circuits are this commit's. No noise or jitter source other than the TX clock's seeded random
jitter (0.2 ps rms) is simulated in the transistor lane, and no error rate is estimated (the
budget comes later).

## The lane (bench `lane`, schematic, with the model's replay)

Runs: `SIGNOFF_CORNER=C python3 bench/lane.py` at e217cf5 for C = typ, slow, fast. Each run
measures every block for the model at its corner (`bench/measure.py`), trains the model of 17
lanes with the real lane logic (lane 0 carries this lane's skew), runs the transistor lane at the
code the logic found for lane 0, and replays the same bits, aggressor streams and CK8T edges
through the model to compare the two receive pads on one grid. 184 bits are sent a run; `bits`
are those checked against the known PRBS7. Handoffs (DR-1): the even slicer into its CKSB retime
latch, each demultiplexer level on both edges of its clock, and q0..q7 at the 2 GHz falling edge
where `rx_gear` captures.

| figure | typ | slow | fast |
|---|---|---|---|
| `errors` | 0 | 0 | 0 |
| `bits` | 160 | 160 | 160 |
| `ui_ps` | 62.5 | 62.5 | 62.5 |
| `aggressors` | 2 | 2 | 2 |
| `eye_width_ui` | 0.776 | 0.368 | 0.904 |
| `model_eye_width_ui` | 0.796 | 0.408 | 0.904 |
| `model_eye_error_pct` | 2.577 | 10.87 | 0 |
| `eye_left_shift_ps` | -0.75 | -1.25 | -0.25 |
| `eye_right_shift_ps` | 0.5 | 1.25 | -0.25 |
| `timing_margin_ps` | 22.75 | 10.02 | 27.26 |
| `timing_margin_early_ps` | 22.75 | 10.02 | 27.26 |
| `timing_margin_late_ps` | 27.84 | 17.1 | 30.06 |
| `timing_margin_even_early_ps` | 24 | 12.55 | 28.18 |
| `timing_margin_even_late_ps` | 27.84 | 17.1 | 30.06 |
| `timing_margin_odd_early_ps` | 22.75 | 10.02 | 27.26 |
| `timing_margin_odd_late_ps` | 30.45 | 21.48 | 31.59 |
| `model_timing_margin_early_ps` | 25.76 | 16.47 | 28.72 |
| `model_timing_margin_late_ps` | 27.04 | 15.86 | 29.57 |
| `model_ckrx_error_ps` | -0.1286 | -0.1674 | -0.135 |
| `model_p0_error_ps` | -0.2183 | -0.2921 | -0.1788 |
| `model_pi_error_ps` | 1.579 | 3.091 | 0.6617 |
| `model_odd_sample_error_ps` | 1.953 | 3.158 | 1.479 |
| `model_tx_edge_error_mean_ps` | -0.03877 | -0.06991 | -0.01302 |
| `model_tx_edge_error_spread_ps` | 0.6666 | 1.046 | 0.4514 |
| `code` | 63 | 3 | 108 |
| `model_train_errors` | 0 | 0 | 0 |
| `model_train_lanes_trained` | 17 | 17 | 17 |
| `model_train_window_lane0` | 113 | 69 | 121 |
| `skew_ps` | 28.34 | 28.34 | 28.34 |
| `sampling_delay_ps` | 3.679 | 4.628 | 2.801 |
| `vref_mv` | 350.5 | 333.2 | 367.7 |
| `model_vref_mv` | 349.7 | 332.2 | 367.2 |
| `cks_even_to_odd_ps` | 60.41 | 58.98 | 60.96 |
| `cks_spacing_error_ps` | -2.09 | -3.516 | -1.537 |
| `cks_high_ps` | 63.31 | 62.15 | 63.72 |
| `energy_tx_pj_per_bit` | 0.004224 | 0.003994 | 0.00485 |
| `energy_drv_pj_per_bit` | 0.09035 | 0.07212 | 0.09874 |
| `energy_pi_pj_per_bit` | 0.04176 | 0.03535 | 0.05011 |
| `energy_rx_pj_per_bit` | 0.02573 | 0.02005 | 0.03431 |
| `energy_clock_lane_share_pj_per_bit` | 0.009853 | 0.006839 | 0.01185 |
| `energy_bench_ck8_pj_per_bit` | 0.004921 | 0.006556 | 0.01247 |
| `energy_bench_phases_pj_per_bit` | 0.00296 | 0.002636 | 0.003442 |
| `energy_multiphase_estimate_pj_per_bit` | 0.03 | 0.03 | 0.03 |
| `energy_pj_per_bit` | 0.2098 | 0.1775 | 0.2458 |
| `setup_even_retime_ps` | 95.87 | 84.47 | 104 |
| `hold_even_retime_ps` | 18.72 | 26.39 | 13.71 |
| `setup_even_level1_ps` | 71.55 | 74.42 | 69.17 |
| `hold_even_level1_ps` | 47.07 | 42.29 | 50.09 |
| `setup_odd_level1_ps` | 62.05 | 61.72 | 63.25 |
| `hold_odd_level1_ps` | 51.06 | 46.72 | 53.35 |
| `setup_even_level2a_ps` | 134.2 | 137.4 | 132.2 |
| `hold_even_level2a_ps` | 102.8 | 93.4 | 108.6 |
| `setup_even_level2b_ps` | 134.3 | 136.4 | 132.3 |
| `hold_even_level2b_ps` | 103.3 | 97.15 | 109.2 |
| `setup_odd_level2a_ps` | 134.3 | 137.2 | 132.3 |
| `hold_odd_level2a_ps` | 103 | 93.4 | 108.6 |
| `setup_odd_level2b_ps` | 134 | 136.4 | 131.9 |
| `hold_odd_level2b_ps` | 102.8 | 93.5 | 108.6 |
| `setup_gear_q0_ps` | 236.6 | 229.8 | 240.6 |
| `hold_gear_q0_ps` | 259.5 | 265 | 256.2 |
| `setup_gear_q1_ps` | 236 | 229.5 | 240 |
| `hold_gear_q1_ps` | 259 | 265.8 | 256 |
| `setup_gear_q2_ps` | 236 | 229.5 | 240 |
| `hold_gear_q2_ps` | 259.6 | 265.4 | 255.9 |
| `setup_gear_q3_ps` | 237 | 229.5 | 241.2 |
| `hold_gear_q3_ps` | 260.1 | 265 | 256.6 |
| `setup_gear_q4_ps` | 236.9 | 230.2 | 241.1 |
| `hold_gear_q4_ps` | 260.3 | 265.3 | 256.7 |
| `setup_gear_q5_ps` | 236.1 | 229.4 | 240.5 |
| `hold_gear_q5_ps` | 260.1 | 266.3 | 256.5 |
| `setup_gear_q6_ps` | 236.1 | 228.7 | 240.5 |
| `hold_gear_q6_ps` | 259.5 | 265.3 | 255.9 |
| `setup_gear_q7_ps` | 236 | 228.7 | 240 |
| `hold_gear_q7_ps` | 260.1 | 266.1 | 256.6 |
| `divider_start_tx4` | 0 | 0 | 0 |
| `divider_start_tx2` | 0 | 0 | 0 |
| `divider_start_rx4` | 1 | 1 | 1 |
| `divider_start_rx2` | 1 | 1 | 1 |
| `lane_sim_ns` | 13.1 | 13.1 | 13.1 |
| `lane_timepoints_per_ns` | 801.2 | 801.1 | 801.7 |
| `sim_ns` | 50.56 | 50.56 | 50.56 |
| `timepoints_per_ns` | 1018.7 | 1021.3 | 1021.4 |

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
1.2 pJ/bit) and the stretch row `energy_per_bit` (at most 0.5 at every corner) are met.

## The lane with every wire load doubled (`make wire2x`)

Runs at e217cf5: `make wire2x` (`signoff sim ... pi|lane --corner C --at wire=2`, one process
each), of which the pi run at typ and the lane run at fast finished; the other four stopped at once
because runs of one bench shared signoff's output folder (Design failures, The lane; the target now
runs one `signoff sim` for both benches). Those four were made again by hand:
`signoff sim signoff/ondrel.toml lane --corner typ,slow --at wire=2 --out build/wire2x_lane` and
`signoff sim signoff/ondrel.toml pi --corner slow,fast --at wire=2 --out build/wire2x_pi`. Each
`signoff sim` exits non-zero because the half-speed rows of the pi bench have no figure yet, and
the lane at slow fails.

| figure | typ | slow | fast |
|---|---|---|---|
| lane `errors` / `bits` | 0 / 160 | no run: the block measurements stop (below) | 0 / 160 |
| lane `eye_width_ui` / `model_eye_width_ui` | 0.752 / 0.776 | - | 0.892 / 0.892 |
| lane `model_eye_error_pct` | 3.19 | - | 0 |
| lane `timing_margin_ps` (early / late) | 23.29 (23.29 / 25.93) | - | 26.90 (26.90 / 29.79) |
| lane `code` | 49 | - | 100 |
| lane `energy_pj_per_bit` | 0.217 | - | 0.246 |
| lane `cks_even_to_odd_ps` | 60.39 | - | 61.09 |
| pi `inl_deg` / `min_step_deg` | 2.09 / 1.21 | 2.75 / 1.12 | 1.39 / 1.14 |
| pi `duty_error_ps` | 0.72 | 1.49 | 0.58 |
| pi `min_high_ps` / `min_low_ps` (DR-5) | 61.29 / 61.21 | 59.06 / 61.53 | 62.01 / 61.55 |

At slow with every wire load doubled the lane bench stops in its block measurements: ser8 keeps
the old value of d4 and d5 when they fall from 1 to 0 (Design failures, The lane). That failure
is open; it is a failure of the transmitter at that corner, not of the bench.

## The model (bench `model`, model)

Runs: `SIGNOFF_CORNER=C python3 bench/model.py --params F` at e217cf5, F being the block
parameters the lane run above measured at corner C (`measure/model_params.txt` in its run
folder); under the sign-off the model bench measures them itself, with the same decks and seeds.
Case `train` brings up 16 lanes and the spare with the real `lane_logic`, draws each lane's skew
and each slicer's mismatch (13 mV sigma, an estimate) from fixed seeds, and checks every product
lane's bits after `link_active`; case `caltimeout` gives one slicer an offset its trim cannot
cancel.

| figure | typ | slow | fast |
|---|---|---|---|
| `errors` (the bench's comparison plus the logic's checkers, 16 product lanes) | 0 | 0 | 0 |
| bits checked on every product lane after `link_active` | 256 | 256 | 256 |
| `lanes_trained` (of 17) | 17 | 17 | 17 |
| `train_time_us` (reset release to every lane active, on the 100 MHz reference) | 7.84 | 7.42 | 7.93 |
| `cal_timeout_cases` / `cal_timeout_misses` | 1 / 0 | 1 / 0 | 1 / 0 |
| eye window found by the search, narrowest / widest lane | 110 / 113 codes | 69 / 75 codes | 119 / 122 codes |
| simulated time, case `train` / `caltimeout` | 9.49 / 8.40 us | 9.07 / 7.85 us | 9.58 / 8.45 us |

Rows `model_errors`, `model_lanes_trained`, `model_train_time` (at most 20 us) and
`model_cal_timeout_*` are met at every corner. The model's part of each lane run above (lane 0
with the lane's skew) also trained 17 lanes with no error. The planted fault
`tests/faults/rx_slicer_weak_trim_sink.patch` (the slicer's trim sink at 4 fins instead of 18)
must make the model bench read fewer than 17 trained lanes. Checked by hand in parts: the
measurement decks' slicer scans on the patched netlist at typ measured every trim bit with its
sign, at 0.17 to 10.7 mV (about a quarter of the design's), and the model bench on the typ
parameters of the lane run with every trim step scaled by 0.25 read 0 trained lanes and 4096
errors.

## The logic (bench `logic`)

Run: `python3 bench/logic.py` at e217cf5, on the stated nominal parameter set
`tests/cases/model_params_nominal.txt` (no measured value; see the logic bench document).

| figure | value |
|---|---|
| `failures` (failed checks, plus any case that could not run) | 0 |
| `checks` | 1609 |
| `reset_unknown_outputs` / `reset_outputs_checked` (Icarus reset test) | 0 / 29122 |
| cases ending ACTIVE, status 0: `train`, `cal_timeout`, `dead_lane` (lane 5 remapped), `dead_at_check` (lane 12 remapped), `clock_late`, `second_eye`, `prbs23`, `prbs31` (no checker error) | 8 of 8 |
| cases ending FAIL as stated: `clock_absent` (status 1, count 0), `clock_6g4` (status 1, count 100), `clock_4g8` (status 1, count 75), `clock_stop` (status 2) | 4 of 4 |
| clock detect count a 1 us window at 8 GHz | 125 |
| simulator time, all cases (cores x s) / wall time | 1469 / 423 s |

Rows `logic_failures`, `logic_checks`, `logic_reset_unknowns` and `logic_reset_outputs` are met.
The planted fault `tests/faults/prbs_chk_single_constant_word.patch` must fail the bench.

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
| ser2 | output duty distortion as an 8 GHz clock | 0.17 ps | 0.33 ps | 0.66 ps | same |
| ser8 + tx_drv | PRBS7 through the channel: errors / bits | 0 / 144 | 0 / 144 | 0 / 144 | same |
| ser8 | latency, ck2 rising to the first bit at q | 646 ps | 631 ps | 656 ps | same |
| tx_drv | output resistance, four segments on | 37.8 ohm | 55.0 ohm | 26.5 ohm (two on: 53.0) | same |
| tx_drv | duty distortion at the receive pad (ser2 clock + tx_drv) | 1.17 ps | 3.75 ps | 2.02 ps | same |
| ser8 / tx_drv | energy | 4.25 / 86.4 fJ/bit | 4.03 / 69.8 fJ/bit | 4.88 / 92.4 fJ/bit | same |
| clk_rx | duty error at its output | 0.15 ps | 0.53 ps | 0.10 ps | `python3 bench/clk_rx.py` |
| clk_rx | delay, source to output (channel included) | 49.2 ps | 61.7 ps | 39.0 ps | same |
| clk_rx | input capacitance against two slicers | +2.0 % | +3.6 % | +2.0 % | same |
| clk_rx | duty error with 8 mV mismatch, 12 seeds: sigma / worst | 1.42 / 2.95 ps | not run | not run | `python3 bench/clk_rx.py --mismatch 12` |
| rx_slicer | clock to SR output at 5 / 20 / 350 mV | 33.3 / 29.8 / 28.4 ps | 46.1 / 41.0 / 38.5 ps | 24.6 / 22.1 / 21.2 ps | `python3 bench/rx.py slicer` at c134e76 |
| rx_slicer | sampling delay / aperture (10-90 %) | 3.9 / 5.5 ps | 4.9 / 7.0 ps | 2.9 / 4.5 ps | same |
| rx_slicer | input transmission gate on-resistance | 194 ohm | 284 ohm | 132 ohm | same |
| rx_slicer | kickback at the pad / on vref (peak to peak, two pads) | 1.27 / 1.04 mV | 0.97 / 0.54 mV | 1.70 / 1.85 mV | same |
| rx_slicer | clock pin load, clock low / high (small signal, 8 GHz) | 2.42 / 3.41 fF | 2.11 / 2.87 fF | 2.86 / 4.19 fF | same |
| rx_slicer | offset at code 0 | -0.03 mV | -0.03 mV | -0.02 mV | same |
| rx_slicer | trim: mean step over 126 steps / smallest / largest (DR-11) | 1.34 / 0.91 / 2.50 mV | 1.75 / 1.14 / 3.94 mV | 1.09 / 0.83 / 1.70 mV | same |
| rx_slicer | trim range, code -63 / +63 | +79.4 / -88.9 mV | +101.8 / -118.5 mV | +67.0 / -70.8 mV | same |
| rx_slicer | trim steps that do not move the trip the right way | 0 | 0 | 0 | same |
| rx_slicer | memory: trip after a 1 minus after a 0, worst of codes -63, 0, +63 | 0.46 mV | 1.02 mV | 0.30 mV | same |
| rx_lane | ideal PRBS7 input: errors / bits | 0 / 168 | 0 / 168 | not run | `python3 bench/rx.py lane` with the slicer before its trim redesign; not run since |
| rx_lane | smallest setup / hold at the handoffs | 59.3 / 14.7 ps | 59.7 / 17.5 ps | not run | same |
| rx_vref | VDD/2 divider current | 70 uA | | | from its resistors |
| PI | INL (256 codes, line of fixed slope, offset fitted) | 2.11 deg | 2.57 deg | 1.27 deg | sign-off at 3a0c219 (bench `pi`); the same figures from the sign-off run of c134e76, stopped after its pi, channel and logic benches |
| PI | smallest / largest step | 1.23 / 2.59 deg | 1.16 / 3.05 deg | 1.13 / 2.19 deg | same |
| PI | INL of subset A / subset B / pi_avg output alone | 7.13 / 6.99 / 1.44 deg | 4.87 / 4.97 / 1.36 deg | 9.62 / 9.45 / 1.20 deg | same |
| PI | CKS duty error, worst code | 0.50 ps | 1.84 ps | 0.36 ps | same |
| PI | DR-5: shortest CKS high / low across the 8 boundary codes, lines skewed +-20 ps | 61.1 / 61.5 ps | 58.8 / 62.0 ps | 61.8 / 61.8 ps | same |
| PI | supply current (PI with c2c) | 943 uA | 860 uA | 1060 uA | same |
| PI | INL / smallest step with every wire load doubled | 2.09 / 1.21 deg | 2.75 / 1.12 deg | 1.39 / 1.14 deg | same, `wire = 2` |
| PI | transient simulated a run (DR-10) | 76.6 ns | 76.6 ns | 76.6 ns | same |
