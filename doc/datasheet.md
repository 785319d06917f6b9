# Ondrel datasheet (one lane in transistors, 17 lanes in the model, the lane logic)

Every figure names its corner, whether it comes from the transistor schematic ("schematic") or
the real-number model ("model"), the bits simulated where bits apply, and the run that made it.
The lane, model, slicer and logic figures below come from the sign-off run of commit a90f51e
(`signoff run signoff/ondrel.toml` inside `bash .ci/run` in a fresh clone), whose benches and
circuits are this commit's. Runs by hand are `python3 bench/NAME.py` at typ, or with
`SIGNOFF_CORNER=slow|fast`. No noise or jitter source other than the TX clock's seeded random
jitter (0.2 ps rms) is simulated in the transistor lane, and no error rate is estimated (the
budget comes later).

## The lane (bench `lane`, schematic, with the model's replay)

Runs: bench `lane` in the sign-off of a90f51e at typ, slow and fast. Each run measures every
block for the model at its corner without mismatch (`bench/measure.py`), trains the model of 17
lanes with the real lane logic (lane 0 carries this lane's skew), and runs the transistor lane at
the code the logic found for lane 0. The transistor lane carries 8 mV of threshold mismatch on every
device (one seed), and calibrates its own two slicers through `offset_cal` in d_cosim before the
PRBS, measuring each slicer's trip at code 0 and at the code found in the same deck (doc/
measurements.md). The driver runs at the strength code of its corner (four segments at slow, three
at typ, two at fast). The model then replays the same bits, aggressor streams and CK8T edges so the
two receive pads are compared on one grid. 184 bits are sent a run; `bits` are those checked
against the known PRBS7 (152 at slow, where the last capture edge falls just past the checked
window). Handoffs (DR-1): the even slicer into its CKSB retime latch, each demultiplexer level on
both edges of its clock, and q0..q7 at the 2 GHz falling edge where `rx_gear` captures.

| figure | typ | slow | fast |
|---|---|---|---|
| `errors` | 0 | 0 | 0 |
| `bits` | 160 | 152 | 152 |
| `ui_ps` | 62.5 | 62.5 | 62.5 |
| `aggressors` | 2 | 2 | 2 |
| `eye_width_ui` | 0.876 | 0.76 | 0.92 |
| `model_eye_width_ui` | 0.876 | 0.756 | 0.924 |
| `model_eye_error_pct` | 0 | 0.5263 | 0.4348 |
| `eye_left_shift_ps` | -0.25 | 0 | -0.25 |
| `eye_right_shift_ps` | -0.25 | -0.25 | 0 |
| `timing_margin_ps` | 24.46 | 21.19 | 26.91 |
| `timing_margin_early_ps` | 24.46 | 21.19 | 26.91 |
| `timing_margin_late_ps` | 31.33 | 27.07 | 31.23 |
| `timing_margin_even_early_ps` | 26.29 | 24.41 | 27.92 |
| `timing_margin_even_late_ps` | 31.33 | 27.07 | 31.23 |
| `timing_margin_odd_early_ps` | 24.46 | 21.19 | 26.91 |
| `timing_margin_odd_late_ps` | 32.31 | 29.68 | 31.9 |
| `model_timing_margin_early_ps` | 27.66 | 25.92 | 28.82 |
| `model_timing_margin_late_ps` | 28.82 | 24.44 | 30.09 |
| `model_ckrx_error_ps` | 0.05916 | 0.1608 | 0.06898 |
| `model_p0_error_ps` | -0.2252 | -0.289 | -0.2019 |
| `model_pi_error_ps` | 1.986 | 1.874 | 1.337 |
| `model_odd_sample_error_ps` | 1.307 | 2.634 | 0.6792 |
| `model_tx_edge_error_mean_ps` | -0.002066 | -0.03546 | 0.01388 |
| `model_tx_edge_error_spread_ps` | 1.265 | 1.664 | 1.097 |
| `code` | 71 | 12 | 117 |
| `cal_code_even` | -2 | -3 | -2 |
| `cal_code_odd` | -4 | -4 | -4 |
| `offset_even_before_mv` | -2.594 | -3.387 | -1.875 |
| `offset_odd_before_mv` | -4.988 | -6.279 | -4.42 |
| `offset_even_after_mv` | -0.4189 | -0.1441 | -0.2581 |
| `offset_odd_after_mv` | -0.3944 | -0.7196 | -0.2645 |
| `offset_bracket_max_mv` | 1.083 | 1.045 | 0.7537 |
| `model_train_errors` | 0 | 0 | 0 |
| `model_train_lanes_trained` | 17 | 17 | 17 |
| `model_train_window_lane0` | 120 | 107 | 123 |
| `skew_ps` | 28.34 | 28.34 | 28.34 |
| `sampling_delay_ps` | 3.24 | 4.189 | 2.362 |
| `vref_mv` | 349.9 | 332.5 | 367.5 |
| `model_vref_mv` | 349.6 | 332.1 | 367.2 |
| `cks_even_to_odd_ps` | 61.05 | 59.73 | 61.78 |
| `cks_spacing_error_ps` | -1.451 | -2.765 | -0.7225 |
| `cks_high_ps` | 63.15 | 61.65 | 64 |
| `energy_tx_pj_per_bit` | 0.004228 | 0.004004 | 0.004853 |
| `energy_drv_pj_per_bit` | 0.1023 | 0.09915 | 0.09508 |
| `energy_pi_pj_per_bit` | 0.04502 | 0.03735 | 0.05451 |
| `energy_rx_pj_per_bit` | 0.02626 | 0.02032 | 0.03532 |
| `energy_clock_lane_share_pj_per_bit` | 0.01169 | 0.01054 | 0.01115 |
| `energy_bench_ck8_pj_per_bit` | 0.03847 | 0.007065 | 0.03756 |
| `energy_bench_phases_pj_per_bit` | 0.003032 | 0.002641 | 0.003489 |
| `energy_multiphase_estimate_pj_per_bit` | 0.03 | 0.03 | 0.03 |
| `energy_pj_per_bit` | 0.261 | 0.2111 | 0.272 |
| `setup_even_retime_ps` | 95.39 | 84.34 | 103.7 |
| `hold_even_retime_ps` | 18.83 | 26.49 | 13.51 |
| `setup_even_level1_ps` | 71.19 | 73.61 | 68.99 |
| `hold_even_level1_ps` | 46.97 | 41.87 | 50.78 |
| `setup_odd_level1_ps` | 62.5 | 62.16 | 63.5 |
| `hold_odd_level1_ps` | 50.4 | 45 | 53.02 |
| `setup_even_level2a_ps` | 135.1 | 138.8 | 132.3 |
| `hold_even_level2a_ps` | 101.6 | 91.09 | 108 |
| `setup_even_level2b_ps` | 134.7 | 138.2 | 132.2 |
| `hold_even_level2b_ps` | 102.7 | 96.06 | 108.3 |
| `setup_odd_level2a_ps` | 134.9 | 138.8 | 132.6 |
| `hold_odd_level2a_ps` | 102 | 91.27 | 108 |
| `setup_odd_level2b_ps` | 134.2 | 137.8 | 132.1 |
| `hold_odd_level2b_ps` | 101.5 | 90.88 | 107.5 |
| `setup_gear_q0_ps` | 235.6 | 228.9 | 240.7 |
| `hold_gear_q0_ps` | 259.7 | 264.8 | 256.1 |
| `setup_gear_q1_ps` | 235.4 | 229.5 | 240.6 |
| `hold_gear_q1_ps` | 259.4 | 265.4 | 255.9 |
| `setup_gear_q2_ps` | 235.5 | 230.2 | 239.8 |
| `hold_gear_q2_ps` | 260.2 | 266.6 | 256.3 |
| `setup_gear_q3_ps` | 236 | 229.7 | 239.1 |
| `hold_gear_q3_ps` | 260 | 264.2 | 255.6 |
| `setup_gear_q4_ps` | 236.4 | 230.2 | 239.4 |
| `hold_gear_q4_ps` | 259.7 | 265.1 | 256.2 |
| `setup_gear_q5_ps` | 235.8 | 229.4 | 240.5 |
| `hold_gear_q5_ps` | 259.8 | 265.2 | 256.3 |
| `setup_gear_q6_ps` | 235.8 | 228.3 | 240.1 |
| `hold_gear_q6_ps` | 260 | 265.6 | 256.3 |
| `setup_gear_q7_ps` | 235.8 | 229.2 | 240.5 |
| `hold_gear_q7_ps` | 260.5 | 266.1 | 256.3 |
| `divider_start_tx4` | 0 | 0 | 0 |
| `divider_start_tx2` | 0 | 0 | 0 |
| `divider_start_rx4` | 1 | 1 | 1 |
| `divider_start_rx2` | 1 | 1 | 1 |
| `lane_sim_ns` | 25.1 | 25.1 | 25.1 |
| `lane_timepoints_per_ns` | 894.2 | 816.7 | 1022 |
| `sim_ns` | 62.56 | 62.56 | 62.56 |
| `timepoints_per_ns` | 1014 | 985.5 | 1067 |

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
1.2 pJ/bit) and the stretch row `energy_per_bit` (at most 0.5 at every corner) are met. The bench
CK8T term rose from 0.005 to 0.038 pJ/bit at typ once the calibration phase was put in front of the
PRBS; the ideal CK8T source shows current at flat clock levels in the earlier runs too, so this term
is not trusted and is left in the total as an overestimate (open).

## The lane with every wire load doubled (`make wire2x`)

ASAP7 has no analog layout here, so the layout step is taken as every wire load doubled (`wire = 2`:
each local net's 0.15 fF becomes 0.3 fF, and the hierarchy files' top-net loads double too). The
wire = 1 columns are the sign-off figures above (XXW1RUN). The wire = 2 runs were made on the same
circuits: `make wire2x` in a fresh clone of e8cdd2b (`signoff sim signoff/ondrel.toml pi lane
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

| figure | typ, wire = 1 / 2 | slow, wire = 1 / 2 | fast, wire = 1 / 2 |
|---|---|---|---|
| lane `errors` / `bits` | XXW1_ERR_T / 0 / 160 | XXW1_ERR_S / 0 / 152 | XXW1_ERR_F / 0 / 152 |
| lane `eye_width_ui` (pad, +-50 mV) | XXW1_EYE_T / 0.864 | XXW1_EYE_S / 0.720 | XXW1_EYE_F / 0.904 |
| lane `model_eye_error_pct` | XXW1_MEE_T / 1.39 | XXW1_MEE_S / 1.67 | XXW1_MEE_F / 0.88 |
| lane `timing_margin_early_ps` / `timing_margin_late_ps` | XXW1_M_T / 24.45 / 30.20 | XXW1_M_S / 18.20 / 27.72 | XXW1_M_F / 26.87 / 30.61 |
| lane `code` | XXW1_C_T / 56 | XXW1_C_S / 241 | XXW1_C_F / 108 |
| lane `energy_pj_per_bit` | XXW1_E_T / 0.227 | XXW1_E_S / 0.209 | XXW1_E_F / 0.240 |
| pi `inl_deg` | XXW1_INL_T / 2.09 | XXW1_INL_S / 2.75 | XXW1_INL_F / 1.39 |
| pi `min_step_deg` (above 0: monotonic) / `max_step_deg` | XXW1_ST_T / 1.21 / 2.71 | XXW1_ST_S / 1.12 / 3.10 | XXW1_ST_F / 1.14 / 2.23 |
| pi `duty_error_ps` | XXW1_D_T / 0.72 | XXW1_D_S / 1.49 | XXW1_D_F / 0.58 |
| pi `min_high_ps` / `min_low_ps` (DR-5) | XXW1_HL_T / 61.29 / 61.21 | XXW1_HL_S / 59.06 / 61.53 | XXW1_HL_F / 62.01 / 61.55 |

Every lane and PI row holds at every corner with the wire loads doubled. XXW1_MOVES At e217cf5 the lane at
slow with wire = 2 stopped in its block measurements because ser8 kept d4 and d5 high when they
fell. The cause was a 1-fin input inverter in front of the level-2 flop of ser2's d0 path, which
delayed each capture past the master's closing edge. The inverter now sits behind the flop
(213788c, Design failures, Transmitter), and the level-2 spare at slow with wire = 2 is 27.3 ps
falling and 23.8 ps rising (Blocks, ser8).

## The model (bench `model`, model)

Runs: bench `model` in the sign-off of a90f51e at each corner; it measures the block parameters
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
| `train_time_us` (reset release to every lane active, on the 100 MHz reference) | 7.99 | 7.76 | 7.92 |
| `cal_timeout_cases` / `cal_timeout_misses` | 1 / 0 | 1 / 0 | 1 / 0 |
| eye window found by the search for lane 0 | 119 codes | 109 codes | 123 codes |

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

Run: bench `logic` in the sign-off of a90f51e, on the stated nominal parameter set
`tests/cases/model_params_nominal.txt` (no measured value; see the logic bench document).

| figure | value |
|---|---|
| `failures` (failed checks, plus any case that could not run) | 0 |
| `checks` | 1621 |
| `reset_unknown_outputs` / `reset_outputs_checked` (Icarus reset test) | 0 / 29122 |
| cases ending ACTIVE, status 0: `train`, `cal_timeout`, `dead_lane` (lane 5 remapped), `dead_at_check` (lane 12 remapped), `clock_late`, `second_eye`, `prbs23`, `prbs31` (no checker error) | 8 of 8 |
| cases ending FAIL as stated: `clock_absent` (status 1, count 0), `clock_6g4` (status 1, count 100), `clock_4g8` (status 1, count 75), `clock_stop` (status 2) | 4 of 4 |
| clock detect count a 1 us window at 8 GHz | 125 |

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
| rx_slicer | offset left after calibration, worst of 20 seeds and both input modes | 1.71 mV (bench fails: seed 4 times out) | 1.36 mV | 2.66 mV | bench `slicer` in the sign-off of a90f51e |
| rx_slicer | offset before calibration, worst of 20 seeds | 32.4 mV | 34.5 mV | 31.9 mV | same |
| rx_slicer | LSB under mismatch: mean (smallest, largest seed) | 1.22 (1.03, 1.41) mV | 1.52 (1.31, 1.74) mV | 1.06 (0.89, 1.24) mV | same |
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
