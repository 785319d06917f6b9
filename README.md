# Ondrel

Ondrel is a die-to-die PHY slice in the style of UCIe, for chiplets on a silicon interposer: 16
single-ended data lanes and a spare at 16 Gb/s NRZ with a forwarded 8 GHz half-rate clock, a
per-lane deskew phase interpolator with phase averaging, a half-speed mode at 8 Gb/s and an idle
state that keeps its trained codes. It is designed pre-layout on the ASAP7 0.7 V FinFET predictive
models (0.7 V +-5 %, -40 to 125 C), as hand-written SPICE for ngspice, with SystemVerilog logic
and real-number models. This cut builds one data lane and its clock path in transistors, the lane
logic for 16 lanes and the spare (`rtl/`), and a real-number model of every block (`model/`) whose
parameters are measured from the transistor blocks in the same run. The logic trains all 17 lanes
on the model at each corner, and the transistor lane then runs at the code the logic found. The
half-speed mode, the idle state, the OpenROAD flow of the logic and the budget are not built yet
(`signoff/pending`).

```
 TX die                                   interposer 2 mm                  RX die
 bench words  d[7:0]   +-------+  16G  +------+ pad ~~~~~~~~~~~~~~~ pad  +-----------+ even +----------+
 (PRBS7) ------------> | ser8  |-----> |tx_drv|--||-- victim RLGC --||-+->| rx_slicer |----->| demux 1:4|--> q0..q3
                       |8:4:2:1|       +------+   2 aggressors (PRBS15, |  +-----------+      +----------+
 CK8T (bench 8 GHz) -> | div2 x2|                  PRBS23, tx_drv)      +->| rx_slicer |----->| demux 1:4|--> q4..q7
   |                   +-------+                                            +-----------+ odd  +----------+
   |   ser2 as clock  +------+ pad ~~~ clock line (shielded) ~~~ pad  +------+   ^ ref (rx_vref)  ^ CKS/CKSB, div2 x2
   +----------------> |tx_drv|--||------------------------------||--->|clk_rx|--> CKRX
                      +------+                                        +------+      |
                          bench phase source: 0/45/90/135 deg of CKRX + unknown skew
                                  |
                                  v
                  pi_subset A (0/90) + pi_subset B (45/135) -> pi_avg -> pi_c2c -> CKS/CKSB
                  (pi_bias from the bench bias current; code[7:0] by the decoder rule)
```

The lane logic (`rtl/lane_logic.sv` and its modules: `seq` on the 100 MHz RX reference clock,
`offset_cal`, `eye_search`, `align`, `prbs_gen`, `prbs_chk`, `tx_gear`, `rx_gear`, `rx_fifo`,
`pi_dec`, `regs`, `remap`) is described in `doc/logic.md`; the models in `doc/model.md`; the block
measurements that feed them in `doc/measurements.md`; each circuit block in `doc/blocks.md`.

## Results

"schematic": the transistor netlists of `spice/` (pre-layout, every local net with its 0.15 fF
wire load). "model": the real-number model, its parameters measured at the same corner in the
same run. The runs: `SIGNOFF_CORNER=C python3 bench/lane.py`, `python3 bench/model.py --params`
(on the parameters that lane run measured) and `python3 bench/logic.py`, by hand at e217cf5 in a
fresh clone; the PI and channel figures from the sign-off at 3a0c219, which the sign-off run of
c134e76 repeated before it was stopped (its lane runs preceded the last model changes). The
datasheet (`doc/datasheet.md`) holds every figure with its run.

| figure | corner | value | bits or codes | kind | run |
|---|---|---|---|---|---|
| lane PRBS7 errors / bits checked, at the code the logic trained on the model | typ / slow / fast | 0 / 160 each | PRBS7, 184 sent | schematic | lane by hand at e217cf5 |
| code the logic chose for lane 0 (window found by the search) | typ / slow / fast | 63 (113) / 3 (69) / 108 (121) | 256 codes | model | same |
| receive-pad eye width at +-50 mV, transistors / model | typ / slow / fast | 0.776 / 0.796, 0.368 / 0.408, 0.904 / 0.904 UI | as above | schematic / model | same |
| model against transistors: eye width error (row at most 20 %) | typ / slow / fast | 2.6 / 10.9 / 0 % | as above | both | same |
| timing margin at the trained code, smaller side (early / late) | typ / slow / fast | 22.7 (22.7 / 27.8) / 10.0 (10.0 / 17.1) / 27.3 (27.3 / 30.1) ps | as above | schematic | same |
| energy per bit (breakdown in the datasheet) | typ / slow / fast | 0.210 / 0.178 / 0.246 pJ/bit | as above | schematic + stated estimate | same |
| CKS even-to-odd spacing (62.5 ps ideal) | typ / slow / fast | 60.41 / 58.98 / 60.96 ps | | schematic | same |
| model of 16 lanes and the spare: errors / lanes trained | typ / slow / fast | 0 / 17 at each | 256 bits a lane | model | model by hand at e217cf5 |
| model: training time, reset release to every lane active | typ / slow / fast | 7.84 / 7.42 / 7.93 us | | model | same |
| model: calibration time-outs caught / missed | typ / slow / fast | 1 / 0 at each | | model | same |
| logic bench: failed checks / checks; reset outputs X or Z / checked | nominal | 0 / 1609; 0 / 29122 | 12 cases | model + RTL | logic by hand at e217cf5 |
| slicer trim: mean step / range at code -63 and +63 (DR-11) | typ / slow / fast | 1.34 mV +79/-89, 1.75 mV +102/-119, 1.09 mV +67/-71 mV | 127 codes | schematic | `bench/rx.py slicer` at c134e76 |
| slicer sampling delay / aperture | typ / slow / fast | 3.9 / 5.5, 4.9 / 7.0, 2.9 / 4.5 ps | | schematic | same |
| PI INL / smallest step | typ / slow / fast | 2.11 / 1.23, 2.57 / 1.16, 1.27 / 1.13 deg | 256 codes | schematic | sign-off at 3a0c219 and at c134e76 |
| channel bare loss at 8 GHz | typ / slow / fast | 2.504 / 2.993 / 2.062 dB | | bench element | same |
| lane with every wire load doubled: errors / bits, pad eye, model eye error | typ / slow / fast | 0 / 160, 0.752 UI, 3.2 %; no run (ser8 fails, see failures); 0 / 160, 0.892 UI, 0 % | PRBS7 | schematic / model | `make wire2x` at e217cf5 and its reruns (datasheet) |

Open rows stand on `signoff/pending` with their reasons: the receive-pad eye at slow (0.368 UI
against 0.55, and the stretch row of the pad eye at every corner), and every row of the parts not
built yet (half speed, idle and wake, the slicer calibration bench over mismatch seeds, the flow).
The lane bench costs about 29 CPU-minutes a corner (block measurements 15, the 13.1 ns lane deck
at 801 time points per ns about 11, the model's training and replay the rest), the model bench
about 17.

No noise source other than the TX clock's seeded random jitter (0.2 ps rms) is simulated in the
transistor lane, so no error rate is estimated here; the budget that states the noise and jitter
behind one comes later.

How the lane was closed: first on behavioural stand-ins, then block by block in transistors
(`python3 bench/lane.py --behav LIST` at typ, run folders under /tmp, bench code between commits
21a44ac and 070a130, so not the signed-off bench: the early steps used a fixed 10 ps or 7.4 ps
sampling delay, a longer crossing run without the PI's load on the phases, a PI table of 71 codes,
and a reference still settling from 0 V; step 5's saved waveforms were measured again with the
checker of 46e46a1 by `--measure-only`, the first checker having aligned on too few samples):

| step | blocks still behavioural | errors / bits | pad eye | timing margin | code |
|---|---|---|---|---|---|
| 1 | TX, driver, forwarded clock, clk_rx, PI, RX | 0 / 192 | 0.86 UI | 28.0 ps | 161 (ideal table) |
| 2 | forwarded clock, clk_rx, PI, RX | 0 / 204 | 0.724 UI | 19.3 ps | 126 (ideal table) |
| 3 | PI, RX | not completed: the first attempt stopped at 11.3 ns on "timestep too small" (CKRX then had no load, see `doc/failures.md`); the second was stopped to free the cores | | | |
| 4 | RX | 0 / 165 | 0.732 UI | 15.3 ps | 207 (measured table) |
| 5 | none | 0 / 152 | 0.728 UI | 14.1 ps | 207 (measured table) |

The behavioural stand-ins were an ideal serialiser (a PWL bit stream), a 40-ohm source for the
driver, a tanh comparator for clk_rx, a second phase source delayed by the code's ideal step for
the PI, and sampling of the pad at CKS plus the sampling delay for the RX; the bench has since
dropped them, and the signed-off lane has none of them.

## Use

Two commands do all set-up and use on a fresh machine with the tools below:

- `make lane`: the main job. It measures every block at the typical corner, trains the 17-lane
  model with the real lane logic, runs the transistor lane at the code the logic found for lane 0,
  and compares the two receive pads. It prints the errors, the bits checked, the eye width at the
  receive pad, the model's eye and its error, the timing margin, the energy per bit and their
  breakdowns, and writes `doc/plots/eye_typ.png`. Its run folder is `/tmp/ondrel_run/lane/typ`.
- `make test`: what CI runs (`.ci/run` installs numpy, scipy and matplotlib with pip first, and
  make, Verilator and Icarus with apt where they are missing): the measurement tests
  (`tests/run.py`), the sign-off `signoff run signoff/ondrel.toml`, then the pending list
  `signoff/pending`. It fails on SIGNOFF FAIL or ERROR.

Other targets: `make model` (the model bench at typ), `make logic` (the logic bench), `make tests`
(the measurement tests alone), `make measure` (the block measurements alone), `make wire2x` (the
pi and lane benches at every corner with every wire load doubled, outside CI; see the datasheet),
and one block bench at the typical corner: `make pi`, `make channel`, `make tx`, `make rx`,
`make clk_rx`. Any bench at another corner by hand: `SIGNOFF_CORNER=slow python3 bench/pi.py`.
Under the sign-off, one bench at one corner: `signoff sim signoff/ondrel.toml lane --corner typ`.

## Tools the project needs

- `signoff`, the project's sign-off. Its last line is the verdict: SIGNOFF PASS, OPEN, PARTIAL,
  FAIL or ERROR. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every open item stands on
  `signoff/pending` with its reason.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT/asap7` (models/ngspice and
  models/osdi/bsimcmg.osdi).
- Verilator 5.046 (the model, the logic bench), Icarus Verilog 13 (the logic's reset test).
- Python 3 with numpy, scipy and matplotlib.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file (leaf cells) and the hierarchy files `ser8.sp`, `pi.sp`, `rx_lane.sp` |
| `bench/` | the channel (`channel.sp`), the bench phase source (`phase_src.sp`), the bench scripts, the block measurements for the model (`measure.py`), the model and logic benches, and the shared runner `sim.py` |
| `rtl/` | the lane logic, synthesisable SystemVerilog, top `lane_logic` |
| `model/` | the real-number models, one a block, the model's top `ondrel_model.sv`, the pad replay and the logic bench's testbenches |
| `tests/` | the tests of the measurement code (`run.py`, listed misses in `misses`), planted faults (`faults/`), inputs the project writes (`cases/`) |
| `signoff/` | `ondrel.toml` (cells, benches, faults), `ondrel.limits.toml` (the locked specification, a byte copy), `pending` |
| `doc/` | `datasheet.md`, `blocks.md`, `logic.md`, `logic_bench.md`, `model.md`, `measurements.md`, `design_review.rst` (the review table), `failures.md` (design failures, cause and fix), `plots/` |
| `budget/`, `flow/` | the budget and the flow of the logic: not built yet (see `signoff/pending`) |

Conventions: every resistor is `{R*rscale}`, every capacitor `{C*cscale}`, each local net carries
one wire load `{0.15f*wire*cscale}`, and every device carries `delvtrand={agauss(0,mm,1)}` with the
mismatch sigma `mm` set to zero by every transistor bench of this cut (the model draws slicer
mismatch itself).
