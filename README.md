# Ondrel

Ondrel is a die-to-die PHY slice in the style of UCIe, for chiplets on a silicon interposer: 16
single-ended data lanes and a spare at 16 Gb/s NRZ with a forwarded 8 GHz half-rate clock, a
per-lane deskew phase interpolator with phase averaging, a half-speed mode at 8 Gb/s and an idle
state that keeps its trained codes. It is designed pre-layout on the ASAP7 0.7 V FinFET predictive
models (0.7 V +-5 %, -40 to 125 C), as hand-written SPICE for ngspice, with SystemVerilog logic and
models and a short Python budget to come. This first cut builds one data lane and its clock path in
transistors at the typical corner.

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

## Results

RESULTS_TABLE

How the lane was closed: first on behavioural stand-ins, then block by block in transistors
(`python3 bench/lane.py --behav LIST` at typ, run folders under /tmp, bench code between commits
21a44ac and bd369d5; the early steps used a fixed 10 ps or 7.4 ps sampling delay and a longer
crossing run, and the PI table then had 71 codes):

| step | blocks still behavioural | errors / bits | pad eye | timing margin | code |
|---|---|---|---|---|---|
| 1 | TX, driver, forwarded clock, clk_rx, PI, RX | 0 / 192 | 0.86 UI | 28.0 ps | 161 (ideal table) |
| 2 | forwarded clock, clk_rx, PI, RX | 0 / 204 | 0.724 UI | 19.3 ps | 126 (ideal table) |
| 3 | PI, RX | not completed: the first attempt stopped at 11.3 ns on "timestep too small" (CKRX then had no load, see `docs/failures.md`); the second was stopped to free the cores | | | |
| 4 | RX | 0 / 165 | 0.732 UI | 15.3 ps | 207 (measured table) |
| 5 | none | STEP5 | | | |

The behavioural stand-ins live in the bench (`bench/lane.py`): an ideal serialiser (a PWL bit
stream), a 40-ohm source for the driver, a tanh comparator for clk_rx, a second phase source
delayed by the code's ideal step for the PI, and sampling of the pad at CKS plus the sampling
delay for the RX. The signed-off lane has none of them.

## Use

Two commands do all set-up and use on a fresh machine with the tools below:

- `make lane`: the main job, the transistor lane at the typical corner. It prints the errors, the
  bits checked, the eye width at the receive pad, the timing margin, the energy per bit and their
  breakdowns, and writes `docs/plots/eye_typ.png`. Its run folder is `build/lane/typ`.
- `make test`: what CI runs (`.ci/run` installs numpy, scipy and matplotlib with pip first): the
  sign-off `signoff run signoff/ondrel.toml`, then the pending list `signoff/pending`. It fails on
  SIGNOFF FAIL or ERROR.

One block bench at the typical corner: `make pi`, `make channel`, `make tx`, `make rx`,
`make clk_rx`. Any bench at another corner by hand: `SIGNOFF_CORNER=slow python3 bench/pi.py`.
Under the sign-off, one bench at one corner: `signoff sim signoff/ondrel.toml lane --corner typ`.

## Tools the project needs

- `signoff`, the project's sign-off. Its last line is the verdict: SIGNOFF PASS, OPEN, PARTIAL,
  FAIL or ERROR. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every open item stands on
  `signoff/pending` with its reason.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT/asap7` (models/ngspice and
  models/osdi/bsimcmg.osdi).
- Python 3 with numpy, scipy and matplotlib.

## Layout of the repository

| folder | what |
|---|---|
| `spice/` | one block a file (leaf cells) and the hierarchy files `ser8.sp`, `pi.sp`, `rx_lane.sp` |
| `bench/` | the channel (`channel.sp`), the bench phase source (`phase_src.sp`), the bench scripts and the shared runner `sim.py` |
| `signoff/` | `ondrel.toml` (cells, benches), `ondrel.limits.toml` (the locked specification, a byte copy), `pending` |
| `docs/` | `datasheet.md`, `review.md` (the review table), `failures.md` (design failures, cause and fix), `plots/` |
| `rtl/`, `model/`, `budget/`, `flow/`, `tests/faults/` | the logic, models, budget, flow and planted faults: not built yet (see `signoff/pending`) |

Conventions: every resistor is `{R*rscale}`, every capacitor `{C*cscale}`, each local net carries
one wire load `{0.15f*wire*cscale}`, and every device carries `delvtrand={agauss(0,mm,1)}` with the
mismatch sigma `mm` set to zero by every bench of this cut.
