#!/usr/bin/env python3
"""Bench `slicer`: offset calibration of mismatched slicers by offset_cal in co-simulation.

One deck a mismatch seed: a slicer with its own rx_vref and one offset_cal (Icarus, d_cosim) in one
transient, so every trip below is measured on the same draws that the calibration saw. In order:
the trip at code 0, at +63 and at -63 (offset_cal held in reset, the trim lines forced), a
calibration with `in` parked at 0 V through 50 ohm and the trip at the code it found, then a
calibration with `in` driven through 50 ohm by full-swing 16 Gb/s PRBS7 and the trip at that code.
The trips come from rx.py's behavioural successive approximation (the middle of the narrowest
bracket), restarted from a stated start and first step for each search. The reference is rx_vref's,
as in the lane, so the calibration sees the reference's own impedance and the kickback it carries.

Figures (name = number): residual_offset_mv (worst |trip| at the codes found, both input modes),
residual_offset_parked_mv, residual_offset_prbs_mv, untrimmed_offset_mv (worst |trip| at code 0),
trim_lsb_mv (mean over seeds of (trip(-63) - trip(+63)) / 126), trim_lsb_min_mv, trim_lsb_max_mv,
trim_range_pos_mv (smallest trip(-63) - trip(0)), trim_range_neg_mv (trip(+63) - trip(0) nearest
zero), search_resolution_mv, residual_resolution_mv (the widest bracket at the codes found),
cal_codes (calibrations that ended with a code), cal_timeouts, seeds, cpu_s, core_minutes (CPU of
ngspice and Icarus), sim_ns, timepoints_per_ns.
"""
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

if __name__ == "__main__":
    sim.check_tools(["numpy"])

import numpy as np  # noqa: E402
import prbs  # noqa: E402
import rx  # noqa: E402

CELLS = ["rx_vref", "rx_slicer"]
SEEDS = list(range(1, 21))     # .option seed of each deck
MISMATCH_MV = 8.0              # delvtrand sigma on every device
PARALLEL = 2                   # decks run side by side, one ngspice thread each
TCK = rx.TCK                   # 8 GHz: slicer and offset_cal share the clock
T0 = 100e-12                   # clock edge 0: the first search's guard decision, which also settles the latches
MAX_STEP = "2p"
PAD_C = "150f"                 # pad capacitance behind the 50 ohm source, as in rx.py's kickback deck
SWITCH = 45e-12                # phase changes this long before a phase's first edge
PRBS_EDGE = 12e-12             # PRBS ramps, 0-100 %

# offset_cal in the wrapper, clocked mid-cycle: its trim changes in the slicer's reset phase, the
# decision right after is discarded (62 ps is too short for the trim to settle) and the next one,
# 190 ps after the change, is counted. One decision a trial is enough in a noiseless transient.
DECISIONS = 1
DISCARD = 1
TRIAL_EDGES = DISCARD + -(-DECISIONS // 8)   # edges from one trim change to the next
WALK = 2                                     # codes the walk may take past its first step
# sign, six bits and the walk's first step, plus the walk allowance; a calibration that needs more
# ends in its time-out at the window's end
CAL_CYCLES = (7 + 1 + WALK) * TRIAL_EDGES
TIMEOUT = CAL_CYCLES
WRAPPER = ["bench/offset_cal_cosim.sv", "rtl/offset_cal.sv"]

# searches: code (None: offset_cal's own trim), start of x, first step, trials. The update window
# moves x by 0.8 of each step (its area is 16 ps against rx.py's 20), so a first step of 40 mV
# reaches +-80 mV and its seventh trial comes 2.5 mV from the sixth (code +63 trips between -15 and
# -140 mV over the seeds and corners, code -63 as far the other way), and a first step of 5 mV
# reaches +-10 mV and its seventh trial comes 0.31 mV from the sixth. A code on a crossing leaves
# at most one trim step (3.94 mV at most) and the slicer's memory, well inside the small reach; a
# trip beyond it leaves the search one-sided, which fails the bench.
SEARCHES = {
    "untrimmed": (0, 0.0, 0.040, 7),
    "pos63": (63, -0.080, 0.040, 7),
    "neg63": (-63, 0.080, 0.040, 7),
    "parked": (None, 0.0, 0.005, 7),
    "prbs": (None, 0.0, 0.005, 7),
}
# phases in time order; a calibration is followed by the search of the same name
PLAN = [("search", "untrimmed"), ("search", "pos63"), ("search", "neg63"),
        ("cal", "parked"), ("search", "parked"), ("cal", "prbs"), ("search", "prbs")]


def edge(k):
    return T0 + k * TCK


def schedule():
    """(kind, name, first edge) of every phase, and the number of edges. A search spends its first
    edge on a guard decision, then one trial an edge; a calibration raises start at its first edge
    and runs CAL_CYCLES edges after it."""
    out, k = [], 0
    for kind, name in PLAN:
        out.append((kind, name, k))
        k += 1 + (SEARCHES[name][3] if kind == "search" else CAL_CYCLES)
    return out, k


def bpwl(points):
    """A bench waveform as a B-source value (no breakpoints), held after its last point."""
    pts = list(points) + [(1.0, points[-1][1])]
    return "V=pwl(time, " + ", ".join(f"{t:.12g}, {v:.6g}" for t, v in pts) + ")"


def levels(spans, rest=0.0):
    """Points of a waveform at `rest` that takes each span's level over [start, end), with 2 ps
    ramps; spans in time order, one may start where the last ended."""
    events = []
    for j, (start, end, level) in enumerate(spans):
        events.append((start, level))
        if j + 1 == len(spans) or spans[j + 1][0] > end:
            events.append((end, rest))
    pts, value = [(0.0, rest)], rest
    for when, level in events:
        pts += [(when, value), (when + 2e-12, level)]
        value = level
    return pts


def waveforms(vdd):
    """Bench control waveforms (name: points) and the search trial edges, from the schedule."""
    phases, n = schedule()
    stops = [edge(k) - SWITCH for _, _, k in phases[1:]] + [edge(n) - SWITCH]
    search, force_mag, force_sign, hold, start, target, cal_on = [], [], [], [], [], [], []
    cal_spans = []
    steps = [(0.0, 0.0)]
    for (kind, name, k), stop in zip(phases, stops):
        begin = edge(k) - SWITCH
        if kind == "search":
            code, x0, first, trials = SEARCHES[name]
            search.append((begin, stop, 1.0))
            hold.append((begin, begin + 30e-12, 1.0))
            target.append((begin, stop, x0))
            if code:
                force_mag.append((begin, stop, vdd))
                if code > 0:
                    force_sign.append((begin, stop, vdd))
            pts = rx.search_steps(edge(k + 1), first=first, steps=trials)
            steps += [(pts[0][0] - 1e-13, 0.0)] + pts + [(pts[-1][0] + 5e-14, 0.0)]
        else:
            # start covers the falling clock edge after edge k, where offset_cal samples it
            start.append((begin, edge(k) + 100e-12, vdd))
            cal_spans.append((name, begin, stop))
            # offset_cal sees the clock until the edge after its window, where its time-out acts
            cal_on.append((begin, edge(k + CAL_CYCLES + 2) - SWITCH, 1.0))
    first_cal = min(b for _, b, _ in cal_spans)
    win = [(0.0, 0.0)]
    for kind, name, k in phases:
        if kind == "search":
            for j in range(k + 1, k + 1 + SEARCHES[name][3]):
                t = edge(j) + rx.SEARCH_LATE
                win += [(t, 0.0), (t + rx.SEARCH_RISE, 1.0), (t + rx.SEARCH_FLAT, 1.0),
                        (t + rx.SEARCH_FLAT + rx.SEARCH_RISE, 0.0)]
    wave = {
        "srch": levels(search), "fmag": levels(force_mag), "fsign": levels(force_sign),
        "xhold": levels(hold), "xtarget": levels(target), "start": levels(start),
        "rstn": [(0.0, 0.0), (first_cal - 10e-12, 0.0), (first_cal - 8e-12, vdd)],
        "step": steps, "drv": prbs_points(cal_spans, vdd), "win": win, "calon": levels(cal_on),
    }
    return wave, phases, n


def prbs_points(cal_spans, vdd):
    """PRBS7 at 16 Gb/s, 0 V to VDD, over the PRBS calibration; 0 V elsewhere. Bit boundaries fall
    a quarter period after the clock edges, so the slicer samples mid-bit."""
    (begin, stop), = [(b, s) for name, b, s in cal_spans if name == "prbs"]
    ui = TCK / 2
    t_first = begin + SWITCH + TCK / 4 - ui
    nbits = int((stop - t_first) / ui)
    bits = prbs.prbs(7, nbits, prbs.SEED_VICTIM_PRBS7)
    pts, prev = [(0.0, 0.0)], 0
    for j, b in enumerate(bits):
        tb = t_first + j * ui
        if b != prev:
            pts += [(tb - PRBS_EDGE / 2, prev * vdd), (tb + PRBS_EDGE / 2, b * vdd)]
            prev = b
    pts += [(stop, prev * vdd), (stop + PRBS_EDGE, 0.0)]
    return pts


def deck(seed, vdd, pre, vvp):
    wave, phases, n = waveforms(vdd)
    tstop = edge(n - 1) + 90e-12   # the last trial's decision and offset_cal's outputs are read by then
    trims = " ".join(f"t{i}" for i in range(7))
    lines = [f"* slicer calibration, mismatch seed {seed}",
             # ngspice keeps the first seed it reads: this one, ahead of the corner header's
             f".option seed={seed}", pre, rx.supplies(),
             "Xvref ref vdd 0 rx_vref", f".ic v(ref)={vdd / 2:.6f}",
             rx.clock("ck", "ck", vdd, TCK, T0 - rx.CK_EDGE / 2)]
    lines += [f"B{name} {name} 0 {bpwl(pts)}" for name, pts in wave.items()]
    lines += ["Bcal cal 0 V=v(vdd)*(1-v(srch))",
              "Bsrc src 0 V=v(srch)*(v(ref)+v(x))+(1-v(srch))*v(drv)", "Rsrc src in 50",
              f"Cpad in 0 {PAD_C}"]
    lines += rx.search_node("", "q", hold=("xhold", "xtarget"))
    # trim lines: offset_cal's, or forced high for the +-63 searches while offset_cal is in reset
    lines += [f"Bt{i} t{i} 0 V=max(v(c{i}),v(fmag))" for i in range(6)]
    lines += ["Bt6 t6 0 V=max(v(c6),v(fsign))",
              f"Xs in ref ck cal {trims} q qb vdd 0 rx_slicer", ".ic v(q)=0 v(x)=0"]
    lines += [f"Cw{net} {net} 0 {rx.WL}" for net in ("in", "ref", "ck", "cal", "q", "qb")]
    lines += [f".model tod adc_bridge in_low={vdd / 2:.6f} in_high={vdd / 2:.6f} rise_delay=1e-12 fall_delay=1e-12",
              f".model toa dac_bridge out_low=0 out_high={vdd:.6f} t_rise=5e-12 t_fall=5e-12",
              # d_cosim's own output delay defaults to 1 ns, eight clock cycles
              f'.model ocal d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-12',
              # outside its windows offset_cal sees no clock or decision events
              "Bgck gck 0 V=v(ck)*v(calon)", "Bgq gq 0 V=v(q)*v(calon)",
              "Ain [gck rstn start gq] [dck drst dstart dq] tod",
              "Acal [dck drst dstart dq] [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dbusy ddone ds1 ds0] ocal",
              "Aout [dc6 dc5 dc4 dc3 dc2 dc1 dc0 dbusy ddone ds1 ds0] [c6 c5 c4 c3 c2 c1 c0 busy done s1 s0] toa"]
    vecs = "v(x) v(q) " + " ".join(f"v(c{i})" for i in range(7)) + " v(busy) v(done) v(s1) v(s0)"
    lines.append(f".tran 5p {tstop:.4e} 0 {MAX_STEP} uic\n.control\nrun\nlinearize {vecs}\n"
                 f"wrdata cal_s{seed:02d}.txt {vecs}\necho {sim.DONE}\n.endc\n.end\n")
    return "\n".join(lines), phases


COLUMNS = ["x", "q"] + [f"c{i}" for i in range(7)] + ["busy", "done", "s1", "s0"]


def cal_result(row, vdd):
    """(status, signed code) from one sample of offset_cal's outputs {name: volts}: status 2 is a
    code found, 3 a time-out, 1 still busy, 0 never started. The code is signed as in rx.py, t6 = 1
    positive."""
    bits = {}
    for name in ["busy", "done", "s1", "s0"] + [f"c{i}" for i in range(7)]:
        v = row.get(name)
        if v is None or not np.isfinite(v) or min(abs(v), abs(v - vdd)) > 0.1 * vdd:
            sim.fail(f"offset_cal output {name} is missing or not a logic level: {v}")
        bits[name] = int(v > vdd / 2)
    status = 2 * bits["s1"] + bits["s0"]
    if status == 2 and not (bits["done"] and not bits["busy"]):
        sim.fail("offset_cal reports a code but is not done")
    mag = sum(bits[f"c{i}"] << i for i in range(6))
    return status, (mag if bits["c6"] else -mag)


def measure_seed(t, v, phases, vdd):
    """Trips (V, with bracket widths) of every search, and each calibration's (status, code), from
    one deck's columns (COLUMNS order)."""
    if v.shape[1] != len(COLUMNS) or len(t) < 10:
        sim.fail("a calibration run's output has the wrong columns or too few samples")
    col = {name: v[:, i] for i, name in enumerate(COLUMNS)}
    trips, cals = {}, {}
    for kind, name, k in phases:
        if kind == "search":
            trials = SEARCHES[name][3]
            trips[name] = rx.search_result(t, col["x"], col["q"], edge(k + 1), vdd, steps=trials)
            if SEARCHES[name][0] is None:
                # the code offset_cal holds at the end of the search that measured it
                i = np.argmin(np.abs(t - (edge(k + trials) + 80e-12)))
                cals[name] = cal_result({c: col[c][i] for c in COLUMNS[2:]}, vdd)
    return trips, cals


def seed_figures(trips):
    """Offsets, LSB and ranges of one seed (V) from its searches' (trip, width)."""
    need = set(SEARCHES)
    if set(trips) != need:
        sim.fail(f"searches missing from a seed: {sorted(need - set(trips))}")
    tr = {k: float(v[0]) for k, v in trips.items()}
    if not all(np.isfinite(x) for x in tr.values()):
        sim.fail("a seed's trip is NaN")
    return {"untrimmed": tr["untrimmed"], "parked": tr["parked"], "prbs": tr["prbs"],
            "lsb": (tr["neg63"] - tr["pos63"]) / 126,
            "range_pos": tr["neg63"] - tr["untrimmed"], "range_neg": tr["pos63"] - tr["untrimmed"],
            "resolution": max(abs(float(v[1])) for v in trips.values()),
            "residual_resolution": max(abs(float(trips[k][1])) for k in ("parked", "prbs"))}


def summary(per_seed, cals):
    """Figures over seeds: worst offsets, LSB spread, worst ranges, calibration counts."""
    if not per_seed or len(cals) != len(per_seed):
        sim.fail("no seeds, or seeds without their calibrations")
    col = lambda key: np.array([s[key] for s in per_seed])  # noqa: E731
    parked, prbs_ = np.abs(col("parked")), np.abs(col("prbs"))
    status = [st for seed in cals for st, _ in seed.values()]
    return {
        "residual_offset_mv": 1e3 * max(parked.max(), prbs_.max()),
        "residual_offset_parked_mv": 1e3 * parked.max(),
        "residual_offset_prbs_mv": 1e3 * prbs_.max(),
        "untrimmed_offset_mv": 1e3 * np.abs(col("untrimmed")).max(),
        "trim_lsb_mv": 1e3 * col("lsb").mean(),
        "trim_lsb_min_mv": 1e3 * col("lsb").min(),
        "trim_lsb_max_mv": 1e3 * col("lsb").max(),
        "trim_range_pos_mv": 1e3 * col("range_pos").min(),
        "trim_range_neg_mv": 1e3 * col("range_neg").max(),
        "search_resolution_mv": 1e3 * col("resolution").max(),
        "residual_resolution_mv": 1e3 * col("residual_resolution").max(),
        "cal_codes": sum(st == 2 for st in status),
        "cal_timeouts": sum(st != 2 for st in status),
        "seeds": len(per_seed),
    }


def build_wrapper(d):
    """Compile the wrapper and offset_cal for Icarus into the run folder."""
    out = (d / "offset_cal_cosim.vvp").resolve()
    cmd = ["iverilog", "-g2012", "-s", "offset_cal_cosim", "-o", str(out),
           f"-Poffset_cal_cosim.DECISIONS={DECISIONS}", f"-Poffset_cal_cosim.DISCARD={DISCARD}",
           f"-Poffset_cal_cosim.TIMEOUT={TIMEOUT}", "-Poffset_cal_cosim.MID_CYCLE=1"] + [str(sim.ROOT / f) for f in WRAPPER]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not out.exists():
        sim.fail(f"iverilog could not compile the offset_cal wrapper:\n{r.stdout}{r.stderr}")
    return out


def run_seed(d, seed, vdd, pre, vvp):
    text, phases = deck(seed, vdd, pre, sim.cosim_file(d, vvp))
    sim.run(d, f"cal_s{seed:02d}", text)
    t, v = sim.wrdata(d / f"cal_s{seed:02d}.txt")
    return measure_seed(t, v, phases, vdd)


def main():
    sim.background()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sim.fail(f"{tool} (Icarus Verilog 13) is not on PATH")
    d = sim.run_dir("/tmp/ondrel_run/slicer/" + sim.corner())
    pre = sim.preamble(d, CELLS, mismatch_mv=MISMATCH_MV)
    vdd = sim.corner_value("vdd")
    vvp = build_wrapper(d)
    with ThreadPoolExecutor(PARALLEL) as ex:
        results = list(ex.map(lambda s: run_seed(d, s, vdd, pre, vvp), SEEDS))
    per_seed, cals = [], []
    for seed, (trips, cal) in zip(SEEDS, results):
        fig = seed_figures(trips)
        per_seed.append(fig)
        cals.append(cal)
        print(f"# seed {seed}: offset {fig['untrimmed'] * 1e3:+.2f} mV at code 0; parked code {cal['parked'][1]:+d} "
              f"(status {cal['parked'][0]}) leaves {fig['parked'] * 1e3:+.2f} mV; PRBS code {cal['prbs'][1]:+d} "
              f"(status {cal['prbs'][0]}) leaves {fig['prbs'] * 1e3:+.2f} mV; LSB {fig['lsb'] * 1e3:.3f} mV, "
              f"range {fig['range_neg'] * 1e3:+.1f} / {fig['range_pos'] * 1e3:+.1f} mV", file=sys.stderr)
    figs = summary(per_seed, cals)
    for name, value in figs.items():
        sim.figure(name, value)
    sim.figure("cpu_s", sum(sim.CPU.values()))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    sim.figure("core_minutes", (used.ru_utime + used.ru_stime) / 60)
    sim.cost_figures()
    if figs["cal_timeouts"]:
        sim.fail(f"{figs['cal_timeouts']} calibrations ended without a code")


if __name__ == "__main__":
    main()
