# Ondrel

Ondrel is a die-to-die PHY slice in the style of UCIe, for chiplets on a silicon interposer: 16
single-ended data lanes and a spare at 16 Gb/s NRZ with a forwarded 8 GHz half-rate clock, a
per-lane deskew phase interpolator with phase averaging, a half-speed mode at 8 Gb/s and an idle
state that keeps its trained codes. It is designed pre-layout on the ASAP7 0.7 V FinFET predictive
models (0.7 V +-5 %, -40 to 125 C), as hand-written SPICE for ngspice, with SystemVerilog logic
and real-number models. This cut builds one data lane and its clock path in transistors, the lane
logic for 16 lanes and the spare (`rtl/`), and a real-number model of every block (`model/`) whose
parameters are measured from the transistor blocks in the same run. The logic trains all 17 lanes
on the model at each corner, and the transistor lane then runs at the code the logic found. A budget
(`budget/`) turns the measured eye and the block figures into estimated margins and an error rate.
The half-speed mode and the idle state are built in transistors, logic and model (doc/datasheet.md,
Modes). The logic's three parts go through the kit's OpenROAD flow (`flow/`, doc/flow.md) in the
sign-off's bench `flow`, or by `make flow`.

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

The lane logic is split as it is placed: `rtl/tx_logic.sv` on the TX die (`tx_ctrl`, `tx_gear`,
`prbs_gen`), `rtl/rx_slice.sv` beside each of the 17 RX lanes (`offset_cal`, `eye_search`, `align`,
`prbs_chk`, `rx_gear`, `rx_fifo`, `pi_dec`) and `rtl/rx_common.sv` once on the RX die (`seq` on the
100 MHz RX reference clock, `regs`, `remap`, `clk_det`), with `rtl/lane_logic.sv` only their
wrapper for the model and the logic bench. It is described in `doc/logic.md`; the models in `doc/model.md`; the block
measurements that feed them in `doc/measurements.md`; each circuit block in `doc/blocks.md`.

## Results

"schematic": the transistor netlists of `spice/` (pre-layout, every local net with its 0.15 fF
wire load). "model": the real-number model, its parameters measured at the same corner in the
same run. The lane, model, slicer, PI and logic figures of the specification's rows come from the
sign-off run of 4ea9353 inside `bash .ci/run` in a fresh clone, the half-speed figures from the
sign-off of d3ef775, and the idle and wake figures from the runs named in the last column,
as in the datasheet (`doc/datasheet.md`), which holds every figure with its run. The sign-off of
the commit at hand prints its own figures in CI.

| figure | corner | value | bits, codes or seeds | kind | run |
|---|---|---|---|---|---|
| lane PRBS7 errors / bits checked, with 8 mV mismatch on every device and the slicers calibrated in the deck | typ / slow / fast | 0 / 160, 0 / 152, 0 / 152 | PRBS7, 184 sent | schematic | sign-off of 4ea9353 |
| code the logic chose for lane 0 on the model (window found) | typ / slow / fast | 70 (120) / 13 (107) / 117 (123) | 256 codes | model | same |
| receive-pad eye width at +-50 mV, transistors / model (row 0.55 UI at slow) | typ / slow / fast | 0.868 / 0.872, 0.744 / 0.748, 0.908 / 0.916 UI | as above | schematic / model | same |
| timing margin at the trained code, smaller side (early / late) | typ / slow / fast | 24.4 (24.4 / 31.5) / 21.8 (21.8 / 26.2) / 27.4 (27.4 / 31.0) ps | as above | schematic | same |
| lane slicers' offset before / after their calibration in the lane deck, even; odd | typ / slow / fast | -2.3 / +0.71, -5.0 / +0.86; -3.5 / -0.05, -6.4 / +0.68; -1.8 / +0.82, -4.5 / +0.83 mV | one mismatch seed | schematic | same |
| energy per bit (breakdown in the datasheet) | typ / slow / fast | 0.223 / 0.205 / 0.235 pJ/bit | as above | schematic + stated estimate | same |
| slicer offset left after calibration, worst of 20 seeds, two calibrations each (row 5 mV) | typ / slow / fast | 1.83 / 1.74 / 2.56 mV, no time-out | 20 seeds, 8 mV a device | schematic | same |
| model of 16 lanes and the spare: errors / lanes trained / training time | typ / slow / fast | 0 / 17 / 7.84 us, 0 / 17 / 7.67 us, 0 / 17 / 7.88 us | 256 bits a lane | model | same |
| logic bench: failed checks / checks; reset outputs X or Z / checked | nominal | 0 / 2169; 0 / 29122 | 15 cases | model + RTL | same |
| PI INL / smallest step | typ / slow / fast | 2.11 / 1.23, 2.57 / 1.15, 1.27 / 1.13 deg | 256 codes | schematic | same |
| channel bare loss at 8 GHz | typ / slow / fast | 2.504 / 2.993 / 2.062 dB | | bench element | same |
| lane with every wire load doubled: errors / bits, pad eye, smaller margin | typ / slow / fast | 0 / 160, 0.864 UI, 24.45 ps; 0 / 152, 0.720 UI, 18.20 ps; 0 / 152, 0.904 UI, 26.87 ps | as above | schematic | `make wire2x` at e8cdd2b and 8c1bb9a (datasheet) |
| PI with every wire load doubled: INL / smallest step | typ / slow / fast | 2.09 / 1.21, 2.75 / 1.12, 1.39 / 1.14 deg | 256 codes | schematic | same |
| slicer trim: mean step / range at code -63 and +63 (DR-11) | typ / slow / fast | 1.21 mV +74/-78, 1.51 mV +91/-99, 1.02 mV +64/-64 mV | 127 codes | schematic | `RX_JOBS=1 bench/rx.py slicer` at 7eb7f48 |
| slicer sampling delay / aperture | typ / slow / fast | 3.9 / 5.5, 4.9 / 7.0, 2.9 / 4.5 ps | | schematic | same |
| tx_drv launch resistance at its strength code | typ / slow / fast | 26.5 / 24.8 (3 segments), 31.7 / 26.6 (4), 27.3 / 28.5 (2) ohm | | schematic | `bench/tx.py` at e8bf34e |
| clk_rx duty error with mismatch, worst of 12 seeds | typ | 1.13 ps | 12 seeds | schematic | `bench/clk_rx.py --mismatch 12` at ac09fe5 |
| half speed: errors / bits (two 12 ns decks, post-PI divider from 0 and from 1) | typ / slow / fast | 0 / 133, 0 / 133, 0 / 129 | PRBS7 at 8 Gb/s | schematic | sign-off of d3ef775 |
| wake deck on the logic's idle scheme: errors / bits after the wake; before it; words lost; TX pause | typ | 0 / 140; 0 / 100; 0; 32 words (CKS gated 128 cycles) | PRBS7 | schematic, logic co-simulated | lane bench in `.ci/run` at fd80201 |
| idle lane's power against an active one's | typ | 1109 / 3149 uW (35.2 %) | | schematic | same |
| model: longest idle, errors over five idles, word clocks to error-free data | typ | 10,240 words, 622 (failing), 10 | 123,104 bits a lane, 16 lanes | model | model bench by hand at 9cc3980; the errors `.ci/run` at 97c6e84 |
| logic bench: failed checks / checks; reset outputs X or Z / checked | nominal | 0 / 3238; 0 / 29241 | 17 cases, idles in four of them at both speeds | model + RTL | `LOGIC_JOBS=2 bench/logic.py` at 080020b |

Open rows stand on `signoff/pending` with their reasons: costs over their budgets (the flow bench
among them), the model's wake row (`model_wake_errors`), which fails at every corner, 622 / 595 /
622 checker errors over five idles at typ / slow / fast (`.ci/run` at 97c6e84), and the parts of
the modes not built yet. The block benches also ran once at four crossed corners outside CI
(`make crossed`; doc/failures.md, Crossed corners).

CI's cost: `make test` prints a table of every bench run's core-minutes (the CPU of its simulators
and builds) and wall time after the sign-off. The sign-off runs up to eight bench runs at once, so
the benches share the 8 cores. Under it every bench but the lane lowers its CPU priority (nice 10),
because the lane's chain of block measurements, model training and transistor deck is the longest.
In the sign-off of 4ea9353 inside `.ci/run` (3334 s in all on 8 cores, 40 minutes of benches
and 15 of planted faults) the benches printed these core-minutes a corner (typ / slow / fast): lane
44.5 / 39.2 / 47.6, of which the block measurements about 17 and the 22.1 ns transistor deck 69.5 /
56.3 / 75.7 CPU-s per simulated ns; model 21.3 / 20.8 / 21.4; PI 22.0 / 21.6 / 22.5; slicer 9.1 /
8.8 / 9.4; channel 1.0; logic 11.9 (one run); 362 in all. On a quiet machine the same work costs
less (the block measurements about 14 core-minutes, the PI bench 13, the lane deck about 40 CPU-s
per ns), because the sign-off keeps every core busy and the simulators then share the caches
and memory of the machine. Over their budgets are the block measurements (8 a corner), the PI bench (15) and the lane
deck (50 CPU-s per ns); the slicer bench (12) is within. The run of eb86723 without the lower
priority took 3668 s.

No noise source other than the TX clock's seeded random jitter (0.2 ps rms) is simulated in the
transistor lane. The error rate is an estimate of the budget (`make budget`, doc/budget.md), which
states the noise and jitter behind it: at slow, 15.25 ps of early margin at 1e-12 and 7.79 ps after
the drift in idle (estimates, from the lane bench's figures in the sign-off of 4ea9353).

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
`make crossed BENCH=NAME CROSSINGS="A B C D"` (one block bench at the four crossed corners,
outside CI), and one block bench at the typical corner: `make pi`, `make channel`, `make tx`,
`make rx`, `make clk_rx`, `make slicer` (the slicer calibration over 20 mismatch seeds),
`make trim_bits` (the trim's binary weights on 13 slicers, the short check the trim-bit fault
meets), and `make budget` (the estimated margins and error rate from recorded figures, no
simulation; it writes `doc/plots/bathtub.png`). Any bench at another corner by hand: `SIGNOFF_CORNER=slow python3 bench/pi.py`.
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
| `rtl/` | the lane logic, synthesisable SystemVerilog: `tx_logic`, `rx_slice` and `rx_common`, the parts the flow hardens, and their wrapper `lane_logic` |
| `model/` | the real-number models, one a block, the model's top `ondrel_model.sv`, the pad replay and the logic bench's testbenches |
| `tests/` | the tests of the measurement code (`run.py`, listed misses in `misses`), planted faults (`faults/`), inputs the project writes (`cases/`) |
| `signoff/` | `ondrel.toml` (cells, benches, faults), `ondrel.limits.toml` (the locked specification, a byte copy), `pending` |
| `doc/` | `datasheet.md`, `blocks.md`, `logic.md`, `logic_bench.md`, `flow.md`, `model.md`, `measurements.md`, `design_review.rst` (the review table), `budget.md` (the lane budget), `failures.md` (design failures, cause and fix), `plots/` |
| `budget/` | the lane budget (`budget.py`), its inputs with their runs (`inputs.toml`) and the lane's pad steps (`pad_steps.csv`) |
| `flow/` | the logic's OpenROAD flow: `run.sh`, each part's configuration and SDC (doc/flow.md) |

Conventions: every resistor is `{R*rscale}`, every capacitor `{C*cscale}`, each local net carries
one wire load `{0.15f*wire*cscale}`, and every device carries `delvtrand={agauss(0,mm,1)}`. The
mismatch sigma `mm` is 8 mV in the lane bench's decks and the slicer bench (fixed seeds), and in
`bench/clk_rx.py --mismatch`; the other block benches and the block measurements set it to zero,
and the model draws its slicers' mismatch itself.
