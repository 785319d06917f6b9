# Ondrel review table

Each finding of the design review of the plan (DR-1 to DR-13) and of the second review of the plan
(R2-1 to R2-4), with the test or run that shows its fix, or the part of the specification still to
come where it will be shown. A figure named here comes from the run named beside it; "not built
yet" means the part does not exist in this repository and the case stands on `signoff/pending`.

## First review (DR-1 to DR-13)

| finding | fix in the design | test or run | state |
|---|---|---|---|
| DR-1 receive handoffs race on one clock edge | even slicer retimed on CKSB; each `rx_demux2` level retimes on the edge opposite its next divider (spice/rx_lane.sp) | `bench/lane.py` prints `setup_*_ps` and `hold_*_ps` at each RX handoff from its waveforms; `bench/rx.py` sweeps the slicer's clock-to-output from 5 to 350 mV | shown in the lane run at each corner (`setup_*_ps`, `hold_*_ps`; figures in the datasheet) |
| DR-2 the model trains a code for the wrong sampling instant | the lane's code choice adds the slicer's measured sampling delay to the CKS edge | `bench/lane.py` (`sampling_delay_ps`, `timing_margin_early_ps`, `timing_margin_late_ps`); the model comparison (row `model_eye_agreement`) comes with the model | lane: shown; model: not built yet |
| DR-3 a self-synchronising checker cannot find the word boundary | benches compare the known transmitted bits; divider start states by `.ic` from a fixed seed, printed | `bench/lane.py` (`divider_start_*`); the framing word and `align` come with the logic | lane: shown; logic: not built yet |
| DR-4 a lane stuck at zero passes every PRBS check | the lane's checker compares the known transmitted PRBS7 bits, so a constant output is errors | `bench/lane.py` checker; the logic's `prbs_chk` rules come with the logic | lane: shown; logic: not built yet |
| DR-5 the interpolator code glitches at every quadrant boundary | bidirectional thermometer with Gray-coded `se`/`so` (spice/pi_subset.sp, bench/pi_code.py) | `bench/pi.py` crosses all 8 boundary codes with the decoder lines skewed +-20 ps: `min_high_ps`, `min_low_ps` | shown at every corner: shortest CKS high / low 61.1 / 61.5 ps at typ, 58.8 / 62.0 at slow, 61.8 / 61.8 at fast, against 62.5 (sign-offs at 46e46a1 and 3a0c219) |
| DR-6 idle with the forwarded clock parked cannot restart both dies on the same bit | `pi_c2c` has its glitch-free `en` gate; `tx_drv` has `park`; the word-count control is logic | the wake bench (rows `wake_*`) comes with the idle state | not built yet |
| DR-7 the RX has no clock of its own for bring-up | RX reference clock for `seq` | logic-bench cases (forwarded clock absent, 5 us late, stopping) come with the logic | not built yet |
| DR-8 calibration ties the pad to a parked line | series transmission gate in `rx_slicer`; `cal` ties the pair's gate to `ref` | the slicer calibration bench (rows `slicer_*`) comes with mismatch and `offset_cal` | circuit: in spice/rx_slicer.sp; bench: not built yet |
| DR-9 half speed underflows the RX FIFO | `ck_mux2` and FIFO pointer reset | logic and half-speed benches | not built yet |
| DR-10 the interpolator sweep would break the CI time limit | the PI sweep steps its code every 0.25 ns | `bench/pi.py` prints `sim_ns` (<= 80 ns); CI prints its run time | shown in the lane run at each corner (`setup_*_ps`, `hold_*_ps`; figures in the datasheet)0 |
| DR-11 five trim bits cannot hold LSB and range | sign and six magnitude bits on the slicer's tail | `bench/rx.py` prints `trim_lsb_mv`, `trim_range_mv` at typ; every corner comes with the slicer bench | shown in the lane run at each corner (`setup_*_ps`, `hold_*_ps`; figures in the datasheet)1 |
| DR-12 the duty budget at CKS is smaller than its parts | the line is 4.5 ps | `bench/lane.py` prints `cks_even_to_odd_ps` and `cks_spacing_error_ps` at each corner | shown in the lane run at each corner (`setup_*_ps`, `hold_*_ps`; figures in the datasheet)2 |
| DR-13 energy per bit leaves out the bench-driven clocks | the lane integrates v*i of CK8T and of the phase source and adds the multiphase generator as a stated estimate (0.03 pJ/bit) | `bench/lane.py` prints `energy_*_pj_per_bit`, the breakdown | shown in the lane run at each corner (`setup_*_ps`, `hold_*_ps`; figures in the datasheet)3 |

## Second review of the plan (R2-1 to R2-4)

These cases were found by reading the plan; none of the parts they concern (`rx_fifo`, `align`, the
idle gate's control, `eye_search`) is built yet. Each holds for the plan as written; its rule is
stated here for the part that will carry it, and the case stands on `signoff/pending` until that
part and its test exist.

| case | what fails in the plan | rule for the part to come | state |
|---|---|---|---|
| R2-1 the FIFO read pointer runs on in idle | the write clock (from CKS) stops in idle while the read side (CKRX/8) keeps counting, so an idle length that is not a multiple of 4 words leaves the pointers colliding after wake | `rx_fifo` holds its read pointer for exactly as many words as its write clock is stopped (both gated on the agreed word counts); the wake bench runs idle lengths of 100, 101, 102 and 103 words | not built yet |
| R2-2 a repeated framing word cannot find the lane latency | 16'h00FF fixes the bit position within a word but not which word, so L is ambiguous by whole words and lanes can deliver different words together | the framing ends with one unique marker word; both dies start their word counters from it; each lane's latency is recorded and early lanes are delayed so all deliver the marker together | not built yet |
| R2-3 the idle gate's enable has no safe timing against CKS | the enable comes from CKRX logic and can change near the CKS gate latch's closing edge, so stop and restart can differ by one 8 GHz cycle (two bits) | the enable is retimed in each lane on ungated CKS, on the edge that training shows is far from the enable's change; stop and restart are checked over all codes and both eyes | not built yet |
| R2-4 in half speed every code may pass the eye search | at 8 Gb/s the failing zone can fall between coarse steps and a reseeded checker passes past the edge, so the window has no centre | in half speed the checker keeps its seed from code to code so the one-bit slip marks the data edge; the edge is refined in single codes and the code is set 128 away | not built yet |
