#!/usr/bin/env python3
"""Bench `model`: the real-number model of 16 lanes and the spare around the real lane logic."""
import argparse
import math
import os
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

LANES = 17
SLICERS = 2 * LANES
VERILATOR_VERSION = "5.046"
RUN_LIMIT_S = 1800                # wall-clock guard on one model run; reaching it fails the bench

# set-up of the model bench
UI_PS = 62.5
CK8_JITTER_PS = 0.2               # TX clock random jitter on every edge, rms
CK8_FIRST_EDGE_PS = 100.0
REF_CK_PERIOD_PS = 10000.0        # 100 MHz RX reference clock
REF_CK_FIRST_EDGE_PS = 3217.0     # any phase: the reference is independent of CK8T
SIDEBAND_DELAY_PS = 3000.0
RESET_RELEASE_PS = 50000.0
RUN_LIMIT_US = 40.0               # simulated time allowed from reset release to link_active
MISMATCH_SIGMA_MV = 13.0          # slicer input offset, an estimate from the design review of the plan
CALTIMEOUT_FACTOR = 1.5           # the time-out case's slicer lies this far beyond its trim range
CKRX_PS_PER_MV = 0.0325           # clk_rx's edge move per mV of rx_vref, each edge (DR-21: 1.3 ps odd against even at 20 mV)
BLOCK_WORDS = 256                 # words of an idle block, lane_logic's BLOCK
# idle runs of the wake case: the IDLE timer in blocks, the word clocks after the sequencer took the
# idle at which CTRL[9] is cleared (-1: held, so the timer wakes the link), and the drift in idle;
# the last run is the long idle, 40 blocks (10,240 words)
WAKE_TIMER_BLOCKS = (0, 1, 65535, 2, 40)
WAKE_CLEAR_WORDS = (0, -1, 600, -1, -1)
WAKE_VREF_DRIFT_MV = (20.0, 20.0, -20.0, -20.0, 20.0)
WAKE_SKEW_DRIFT_PS = (5.0, -5.0, 5.0, -5.0, 5.0)
MODEL_JOBS = 2                    # model runs at once
# parameters the block measurements do not write yet, with their nominal values
NOMINAL_ONLY = {"gate_delay_ps": 6.0, "half_sample_delay_ps": 18.0, "half_tx_delay_ps": 18.0}

SEED_SETUP = 20261221             # every draw of the set-up below
SEED_CALTIMEOUT = 5               # which slicer the time-out case moves
CASES = ("wake", "caltimeout", "train_half")
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"

FIGURES = {
    "train": ["errors", "lanes_trained", "train_time_us", "sim_time_us"],
    "wake": ["errors", "lanes_trained", "train_time_us", "sim_time_us"],
    "caltimeout": ["cal_timeout_cases", "cal_timeout_misses", "sim_time_us"],
    "train_half": ["errors", "lanes_trained", "train_time_us", "sim_time_us"],
}


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


# ---- parameter and set-up files ----------------------------------------------------------------
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def read_values(path):
    """name -> value of a `name value` file, failing on any line that is not one."""
    out = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        tok = line.split()
        if not tok or tok[0].startswith("#"):
            continue
        if len(tok) != 2 or not NUMBER.match(tok[1]):
            fail(f"{path} line {n} is not 'name value': {line!r}")
        if tok[0] in out:
            fail(f"{path} line {n} repeats {tok[0]}")
        out[tok[0]] = float(tok[1])
    return out


def trim_range_mv(params, sign):
    """Largest trip-point shift of the trim in one direction (all six magnitude bits on)."""
    key = "slicer_trim_neg_mv" if sign < 0 else "slicer_trim_pos_mv"
    try:
        return sum(abs(params[f"{key}.{k}"]) for k in range(6))
    except KeyError as e:
        fail(f"parameter {e.args[0]} is missing")


TX_CHAIN_KEYS = ("tx_divh_start", "tx_fdiv4_start", "tx_fdiv2_start", "tx_fdivh_start")


def tx_chain_starts(rng):
    """Start states of the TX half-speed divider and of the free chain's three dividers."""
    return {k: rng.randint(0, 1) for k in TX_CHAIN_KEYS}


def setup_values(params, lane0=None):
    """The bench set-up: every seeded draw of the model bench, as name -> value."""
    rng = random.Random(SEED_SETUP)
    s = {
        "lanes": LANES,
        "ck8_jitter_ps": CK8_JITTER_PS,
        "ck8_jitter_seed": rng.randrange(1, 2**31),
        "ck8_first_edge_ps": CK8_FIRST_EDGE_PS,
        "ref_ck_period_ps": REF_CK_PERIOD_PS,
        "ref_ck_first_edge_ps": REF_CK_FIRST_EDGE_PS,
        "sideband_delay_ps": SIDEBAND_DELAY_PS,
        "reset_release_ps": RESET_RELEASE_PS,
        "run_limit_us": RUN_LIMIT_US,
        "tx_div4_start": rng.randint(0, 1),
        "tx_div2_start": rng.randint(0, 1),
        "mismatch_sigma_mv": MISMATCH_SIGMA_MV,
        "drv_en": int(params["drv_strength"]),
        "ckrx_ps_per_mv": CKRX_PS_PER_MV,
    }
    s["wake_runs"] = len(WAKE_TIMER_BLOCKS)
    for k, (n, c, dv, ds) in enumerate(zip(WAKE_TIMER_BLOCKS, WAKE_CLEAR_WORDS, WAKE_VREF_DRIFT_MV, WAKE_SKEW_DRIFT_PS)):
        s[f"wake_timer_blocks.{k}"] = n
        s[f"wake_clear_words.{k}"] = c
        s[f"wake_vref_drift_mv.{k}"] = dv
        s[f"wake_skew_drift_ps.{k}"] = ds
    for name, value in NOMINAL_ONLY.items():
        s[f"nominal.{name}"] = value
    # the half-speed dividers draw from their own generator, so the full-rate draws stay as they were
    half = random.Random(SEED_SETUP + 1)
    s["wck_div_start.3"] = half.randint(0, 1)
    for lane in range(LANES):
        s[f"rx_divh_start.{lane}"] = half.randint(0, 1)
    # so do each lane's free dividers beside its PI
    free = random.Random(SEED_SETUP + 3)
    for lane in range(LANES):
        s[f"rx_fdiv4_start.{lane}"] = free.randint(0, 1)
        s[f"rx_fdiv2_start.{lane}"] = free.randint(0, 1)
    # so do the TX half-speed divider and the free chain, which the reset presets with the others
    s.update(tx_chain_starts(random.Random(SEED_SETUP + 2)))
    for k in range(3):
        s[f"wck_div_start.{k}"] = rng.randint(0, 1)
    for lane in range(LANES):
        s[f"skew_ps.{lane}"] = round(rng.uniform(0.0, 2 * UI_PS), 4) % (2 * UI_PS)
        s[f"rx_div4_start.{lane}"] = rng.randint(0, 1)
        s[f"rx_div2_start.{lane}"] = rng.randint(0, 1)
        s[f"agg1_seed.{lane}"] = rng.randrange(1, 2**15)
        s[f"agg2_seed.{lane}"] = rng.randrange(1, 2**23)
    for i in range(SLICERS):
        s[f"slicer_mismatch_mv.{i}"] = round(rng.gauss(0.0, MISMATCH_SIGMA_MV), 4)
        s[f"slicer_noise_seed.{i}"] = rng.randrange(1, 2**31)
    if lane0:
        s.update(lane0)
    # the time-out case: one slicer, its offset beyond the trim that would have to cancel it
    pick = random.Random(SEED_CALTIMEOUT)
    s["caltimeout_slicer"] = pick.randrange(0, 2 * 16)
    s["caltimeout_mismatch_mv"] = round(CALTIMEOUT_FACTOR * trim_range_mv(params, -1), 4)
    return s


def write_values(path, values, title):
    lines = [f"# {title}"] + [f"{k} {v}" for k, v in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- the nominal parameter set (for development and the logic bench) ---------------------------
def nominal_params():
    """A stated nominal parameter set of plausible shape; no value in it is measured."""
    p = {"vdd": 0.7, "ui_ps": UI_PS, "drv_strength": 15}
    p.update(ser_ckfall_rise_ps=37.0, ser_ckfall_fall_ps=36.0, ser_ckrise_rise_ps=37.5,
             ser_ckrise_fall_ps=36.5, ser_edge_ps=18.0, tx_ck2_after_ck8_ps=68.0)
    # d0 leaves after the CK8T falling edge 5.5 periods after the one that raised tx_ck2
    p["ser_first_bit_ps"] = 5.5 * 2 * UI_PS + 0.5 * (37.0 + 36.0) - 68.0
    for k in ("ckfall_rise", "ckfall_fall", "ckrise_rise", "ckrise_fall"):
        # no pattern dependence
        p[f"ser_{k}_short_ps"] = p[f"ser_{k}_long_ps"] = p[f"ser_{k}_ps"]
    dt, n = 1.0, 400
    p.update(step_dt_ps=dt, step_n=n, pad_low_v=0.0, pad_high_v=0.7, vref_v=0.35)
    swing = p["pad_high_v"] - p["pad_low_v"]

    def edge(t, delay, tau):
        x = (t - delay) / tau
        return 0.0 if x <= 0 else 1.0 - (1.0 + x) * math.exp(-x)

    def ring(t, delay, amp):
        x = t - delay
        return 0.0 if x <= 0 else amp * math.sin(2 * math.pi * x / 60.0) * math.exp(-x / 40.0) * min(1.0, x / 10.0)

    def bump(t, delay, tau, amp):
        x = (t - delay) / tau
        return 0.0 if x <= 0 else amp * x * math.exp(1.0 - x)

    for j in range(n):
        t = j * dt
        p[f"step_victim_rise.{j}"] = swing * (edge(t, 24.0, 7.0) + ring(t, 34.0, 0.04))
        p[f"step_victim_fall.{j}"] = -swing * (edge(t, 24.4, 7.4) + ring(t, 34.4, 0.035))
        p[f"step_agg1_rise.{j}"] = bump(t, 22.0, 8.0, 0.018)
        p[f"step_agg1_fall.{j}"] = bump(t, 22.0, 8.0, -0.0175)
        p[f"step_agg2_rise.{j}"] = bump(t, 22.5, 9.0, 0.015)
        p[f"step_agg2_fall.{j}"] = bump(t, 22.5, 9.0, -0.0145)
        for w in (1, 2, 3):
            # no correction: a linear driver
            p[f"pulse_rise_w{w}.{j}"] = 0.0
            p[f"pulse_fall_w{w}.{j}"] = 0.0
    p.update(ckrx_rise_delay_ps=86.0, ckrx_fall_delay_ps=86.6, ckrx_rise_from=-1, p0_delay_ps=20.0)
    codes = sorted(set(range(0, 256, 4)) | {(32 * k + d) % 256 for k in range(8) for d in (-1, 1)})
    p["pi_n"] = len(codes)
    for i, c in enumerate(codes):
        rise = 31.0 + c * 2 * UI_PS / 256 + 0.9 * math.sin(2 * math.pi * c / 64) + 0.4 * math.sin(2 * math.pi * c / 256 + 1.0)
        p[f"pi_code.{i}"] = c
        p[f"pi_rise_ps.{i}"] = round(rise % (2 * UI_PS), 4)
        p[f"pi_high_ps.{i}"] = round(UI_PS + 0.25 * math.sin(2 * math.pi * c / 128), 4)
    p.update(cks_load_ff=11.0, cksb_load_ff=9.0, slicer_delay_ps=7.5, slicer_aperture_ps=10.0,
             slicer_offset_mv=0.4, slicer_noise_mv=1.0, slicer_ckq_ps=30.0, slicer_reset_ps=25.0)
    for k in range(6):
        p[f"slicer_trim_neg_mv.{k}"] = round(-1.5 * 2**k * (1 + 0.02 * (k - 2)), 4)
        p[f"slicer_trim_pos_mv.{k}"] = round(1.45 * 2**k * (1 + 0.015 * (k - 3)), 4)
    p.update(rx_ck4_after_cks_ps=34.0, rx_ck2_after_ck4_ps=34.0, rx_q_after_ck2_ps=18.0)
    # the free chain as the gated one; the retime's flops and the reset's release as ck_dff's
    p.update(tx_free_root_ps=6.0, tx_fck2_after_root_ps=68.0, tx_retime_ckq_ps=20.0, tx_rst_release_ps=32.0)
    p.update(rx_fck4_after_cks_ps=3.0, rx_fck2_after_fck4_ps=25.0, rx_gate_retime_ckq_ps=10.0)
    p.update(NOMINAL_ONLY)
    return {k: (round(v, 6) if isinstance(v, float) else v) for k, v in p.items()}


def write_nominal(path):
    lines = ["# Nominal model parameters, a stated set for development and the logic bench: no value here is measured.",
             "# Written by `python3 bench/model.py --write-nominal FILE` from its nominal_params()."]
    lines += [f"{k} {v}" for k, v in nominal_params().items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ---- the wake runs' figures ---------------------------------------------------------------------
RUN_LINE = re.compile(r"^wake_run (\d+) (\d+) ([01]) (\d+) (\d+) (\d+) (-?\d+\.\d+) (-?\d+\.\d+)$")
LANE_LINE = re.compile(r"^wake (\d+) (\d+) (\d+) ([01]) (\d+\.\d+) (\d+\.\d+) ([01]) (-?\d+) ([h01]+)$")
EDGES_A_WORD = 16                 # CK8T edges of one word at full rate, one a bit
FIFO_SLIP_WORDS = 0.5             # a FIFO latency that moves this far has lost or repeated a word


def wake_words(record):
    """rx_wck cycles from the TX restart to the first error-free word with no later error, counting
    that word (record: one letter a cycle, h held, 0 word without error, 1 word with errors); one
    more than the record when no such word was seen."""
    last_bad = record.rfind("1")
    good = record.find("0", last_bad + 1)
    return len(record) + 1 if good < 0 else good + 1


def pause_missed(timer, cleared, edges, pauses, held):
    """True unless the run paused the TX root once, for whole blocks (at least one), the checkers
    held for as many words, and a run woken by its timer lasted the timer's blocks (one woken by
    clearing CTRL[9] no more than them)."""
    words, rest = divmod(edges, EDGES_A_WORD)
    blocks, part = divmod(words, BLOCK_WORDS)
    if pauses != 1 or rest or part or blocks < 1 or held != words:
        return True
    if not cleared:
        return blocks != timer
    return timer != 0 and blocks > timer


def wake_figures(text, runs, lanes):
    """The wake figures of a wake case's log; every run must give its own line and list every lane
    in `lanes` once."""
    run_seen, seen = {}, {}
    for line in text.splitlines():
        if line.startswith("wake_run "):
            m = RUN_LINE.match(line)
            if not m:
                fail(f"unparsed wake run line {line!r}")
            run = int(m.group(1))
            if run in run_seen:
                fail(f"wake run {run} is given twice")
            run_seen[run] = tuple(int(g) for g in m.groups()[1:6]) + (float(m.group(7)), float(m.group(8)))
        elif line.startswith("wake "):
            m = LANE_LINE.match(line)
            if not m:
                fail(f"unparsed wake line {line!r}")
            run, lane, gated, slip = (int(g) for g in m.groups()[:4])
            fifo = abs(float(m.group(6)) - float(m.group(5))) >= FIFO_SLIP_WORDS
            hopped, errors = int(m.group(7)), int(m.group(8))
            if (run, lane) in seen:
                fail(f"wake run {run} lists lane {lane} twice")
            seen[(run, lane)] = (gated, slip, int(fifo), hopped, errors, m.group(9))
    if set(run_seen) != set(range(runs)):
        fail(f"the wake case gives {len(run_seen)} run lines where {runs} are due")
    want = {(r, l) for r in range(runs) for l in lanes}
    if set(seen) != want:
        fail(f"the wake runs list {len(seen)} lane records where {len(want)} are due")
    idle = {run: v[2] / EDGES_A_WORD for run, v in run_seen.items()}
    f = {"wake_words": 0, "wake_bits": None,
         "wake_idle_words": min(idle.values()), "wake_long_idle_words": max(idle.values()),
         "wake_pause_misses": sum(pause_missed(*v[:5]) for v in run_seen.values()),
         "wake_errors": 0, "wake_gate_misses": 0, "wake_slip_changes": 0, "wake_fifo_changes": 0,
         "wake_hopped_lanes": len({l for (r, l), v in seen.items() if v[3]}), "wake_hopped_errors": 0,
         "wake_vref_drift_mv": min(abs(v[5]) for v in run_seen.values()),
         "wake_skew_drift_ps": min(abs(v[6]) for v in run_seen.values())}
    for (run, lane), (gated, slip, fifo, hopped, errors, record) in seen.items():
        bits = 16 * (record.count("0") + record.count("1"))
        f["wake_words"] = max(f["wake_words"], wake_words(record))
        f["wake_bits"] = bits if f["wake_bits"] is None else min(f["wake_bits"], bits)
        f["wake_errors"] += errors
        # a multiple of 64 CKS cycles, and inside the pause with a word to spare at each end
        f["wake_gate_misses"] += int(gated <= 0 or gated % 64 != 0 or gated > 8 * (idle[run] - 2))
        f["wake_slip_changes"] += slip
        f["wake_fifo_changes"] += fifo
        if hopped:
            f["wake_hopped_errors"] += errors
    return f


# ---- tools, build and runs ---------------------------------------------------------------------
def check_tools(rtl, measuring=True, modules=("numpy",)):
    """Verilator, the model and RTL sources, and (when the block measurements run here) ngspice,
    the kit and the Python modules, before anything simulates."""
    import sim
    sim.check_tools(list(modules), simulator=measuring)
    exe = shutil.which("verilator")
    if not exe:
        fail("verilator is not on PATH")
    out = subprocess.run([exe, "--version"], capture_output=True, text=True).stdout
    if VERILATOR_VERSION not in out:
        fail(f"Verilator {VERILATOR_VERSION} is needed, found: {out.strip()}")
    if not (Path(rtl) / "lane_logic.sv").exists():
        fail(f"{rtl}/lane_logic.sv is missing")
    for f in model_sources():
        if not f.exists():
            fail(f"{f} is missing")


def model_sources(top="ondrel_model"):
    m = ROOT / "model"
    if top == "pad_replay":
        blocks = ["div2", "ser8", "channel"]
    else:
        blocks = ["div2", "ser8", "channel", "clk_rx", "phase_src", "pi", "rx_slicer", "rx_demux2",
                  "rx_lane", "rx_vref", "wck_div"]
    return [m / "model_params.sv"] + [m / f"{b}.sv" for b in blocks] + [m / f"{top}.sv"]


def build(run_dir, rtl, top="ondrel_model"):
    """One Verilator build of `top` in run_dir; returns the binary and the build's wall time."""
    obj = run_dir / f"obj_{top}"
    shutil.rmtree(obj, ignore_errors=True)
    rtl_files = sorted(Path(rtl).glob("*.sv")) if rtl else []
    # -O1 on the simulation loop's C++ runs the model as fast as -O2 and much faster than the
    # default -Os, and compiles faster than either; the start-up code is left unoptimised
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "--top-module", top, "--Mdir", str(obj),
           "-o", top, "-O3", "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_SLOW=-O0",
           "-MAKEFLAGS", "OPT_GLOBAL=-O1",
           "-Wno-ZERODLY", "-Wno-REALCVT", "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM",
           "-Wno-DECLFILENAME", "-Wno-MULTITOP", "-Wno-fatal",
           *[str(f) for f in model_sources(top)], *[str(f) for f in rtl_files]]
    t0 = time.time()
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True,
                       env={**os.environ, "MAKEFLAGS": "-j2"})
    (run_dir / f"build_{top}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        sys.stderr.write((r.stdout + r.stderr)[-4000:])
        fail(f"the Verilator build of {top} failed (log in {run_dir}/build_{top}.log)")
    exe = obj / top
    if not exe.exists():
        fail(f"the Verilator build of {top} left no binary")
    warned = [ln for ln in (r.stdout + r.stderr).splitlines()
              if ln.startswith("%Warning") and str(ROOT / "model") in ln]
    print(f"# {len(warned)} Verilator warnings in model/", file=sys.stderr)
    return exe, time.time() - t0


def start_case(exe, run_dir, case, params_file, setup_file):
    log = open(run_dir / f"run_{case}.log", "w")
    proc = subprocess.Popen([str(exe), f"+params={params_file}", f"+setup={setup_file}", f"+case={case}"],
                            cwd=run_dir, stdout=log, stderr=subprocess.STDOUT, text=True)
    return proc, log, time.time()


def finish_case(run_dir, case, started):
    """Check a finished case's log and return its figures and its log."""
    proc, log, _ = started
    log.close()
    text = (run_dir / f"run_{case}.log").read_text()
    if proc.returncode != 0 or "ASSERTION" in text or "%Error" in text:
        sys.stderr.write(text[-4000:])
        fail(f"case {case}: the model run failed (log in {run_dir}/run_{case}.log)")
    figs = {}
    for line in text.splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", line)
        if m:
            try:
                val = float(m.group(2))
            except ValueError:
                val = math.nan
            if not math.isfinite(val):
                fail(f"case {case}: unparsed figure line {line!r}")
            figs[m.group(1)] = val
    for name in FIGURES[case]:
        if name not in figs:
            fail(f"case {case}: figure {name} is missing from the model's output")
    return figs, text


def run_cases(run_dir, params_file, setup, cases, rtl):
    """Write the set-up, build the model and run the cases side by side, one core each; returns
    each case's figures and log, the wall times and the build time."""
    setup_file = run_dir / "model_setup.txt"
    write_values(setup_file, setup,
                 f"Ondrel model bench set-up, written by bench/model.py (seed {SEED_SETUP}); "
                 f"slicer mismatch sigma {MISMATCH_SIGMA_MV} mV is an estimate, not measured")
    exe, t_build = build(run_dir, rtl)
    started, walls = {}, {}
    waiting = list(cases)
    t_first = time.time()
    while waiting or len(walls) < len(started):
        while waiting and len(started) - len(walls) < MODEL_JOBS:
            case = waiting.pop(0)
            started[case] = start_case(exe, run_dir, case, params_file, setup_file)
        for case, (proc, _, t0) in started.items():
            if case not in walls and proc.poll() is not None:
                walls[case] = time.time() - t0
        if time.time() - t_first > RUN_LIMIT_S:
            for proc, _, _ in started.values():
                proc.kill()
            fail(f"the model ran past {RUN_LIMIT_S} s")
        time.sleep(0.2)
    results, logs = {}, {}
    for case in cases:
        results[case], logs[case] = finish_case(run_dir, case, started[case])
    return results, logs, walls, t_build


# ---- the pad replay for the lane bench ----------------------------------------------------------
def replay_dividers(params, ck8_rise, capture0):
    """TX divider start states that put the model's tx_ck2 rising edge on the transistor ser8's
    capture edge: ck4 rises on every second CK8T rising edge and tx_ck2 on every second ck4 one."""
    delay = params["tx_ck2_after_ck8_ps"] * 1e-12
    rises = [t for t in ck8_rise if t > 0]
    j = min(range(len(rises)), key=lambda i: abs(rises[i] + delay - capture0))
    s4 = j % 2
    s2 = ((j - s4) // 2) % 2
    return s4, s2


def pad_replay(run_dir, params_file, ck8_rise, ck8_fall, words, word_times, captures, agg1, agg2,
               agg_first, t_start, t_stop, dt=0.5e-12, ui=UI_PS * 1e-12):
    """The model's receive pad for the lane bench's own stimuli (times in seconds).

    ck8_rise, ck8_fall: CK8T's 50 % edges; words: ser8's input words (d0 the LSB), word k applied
    from word_times[k]; captures: the tx_ck2 rising edges on which the transistor ser8 captured;
    agg1, agg2: the aggressor bits, bit k from agg_first[i] + k ui. Returns the grid's times and the
    pad voltages (lists), from t_start to t_stop every dt."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    params = read_values(params_file)
    if not captures or not words or len(words) != len(word_times):
        fail("pad replay: give the words, their times and the capture edges")
    s4, s2 = replay_dividers(params, ck8_rise, captures[0])
    setup = run_dir / "replay_setup.txt"
    # the replay's ser8 starts out of reset, its free chain in step with the serialiser's dividers
    write_values(setup, {"tx_div4_start": s4, "tx_div2_start": s2, "tx_divh_start": 0, "tx_fdiv4_start": s4,
                         "tx_fdiv2_start": s2, "tx_fdivh_start": 0},
                 "Ondrel pad replay set-up, written by bench/model.py: the TX divider start states")
    edges = sorted([(t, 1) for t in ck8_rise] + [(t, 0) for t in ck8_fall])
    ps = 1e12
    lines = ["# Ondrel pad replay stimuli, written by bench/model.py"]
    lines += [f"ck8 {t * ps:.6f} {v}" for t, v in edges if t > 0]
    lines += [f"word {max(t, 0.0) * ps:.6f} {int(w)}" for t, w in zip(word_times, words)]
    lines += [f"capture {t * ps:.6f}" for t in captures]
    for name, bits, t0 in (("agg1", agg1, agg_first[0]), ("agg2", agg2, agg_first[1])):
        lines.append(f"{name} {t0 * ps:.6f} {ui * ps:.6f} {''.join(str(int(b)) for b in bits)}")
    lines.append(f"window {t_start * ps:.6f} {t_stop * ps:.6f} {dt * ps:.6f}")
    stim = run_dir / "replay_stimuli.txt"
    stim.write_text("\n".join(lines) + "\n")
    exe, _ = build(run_dir, None, top="pad_replay")
    out = run_dir / "replay_pad.txt"
    r = subprocess.run([str(exe), f"+params={Path(params_file).resolve()}", f"+setup={setup}",
                        f"+replay={stim}", f"+out={out}"], cwd=run_dir, capture_output=True, text=True,
                       timeout=RUN_LIMIT_S)
    log = r.stdout + r.stderr
    (run_dir / "replay.log").write_text(log)
    if r.returncode != 0 or "ASSERTION" in log or "%Error" in log or "replay_points" not in log:
        sys.stderr.write(log[-4000:])
        fail(f"the pad replay failed (log in {run_dir}/replay.log)")
    t, v = [], []
    for line in out.read_text().splitlines():
        a, b = line.split()
        t.append(float(a) * 1e-12)
        v.append(float(b))
    return t, v


def params_from_measure(run_dir):
    """model_params.txt measured at this run's corner by bench/measure.py, in this run's folder."""
    try:
        import measure
    except ImportError as e:
        fail(f"bench/measure.py cannot be imported ({e}): give the block parameters with --params FILE")
    if not hasattr(measure, "measure"):
        fail("bench/measure.py has no measure(run_dir) entry point")
    mdir = run_dir / "measure"
    mdir.mkdir(parents=True, exist_ok=True)
    measure.measure(mdir)
    path = mdir / "model_params.txt"
    if not path.exists():
        fail(f"bench/measure.py wrote no {path}")
    return path


def plot_training(log, params_file):
    """One lane's pass map over the sweep and the code the search chose (typ, by hand only)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    m = re.search(r"^# pass_map lane (\d+) ([0-9a-f]{64})$", log, re.M)
    c = re.search(rf"^code_lane{m.group(1) if m else 0} = (\d+)$", log, re.M)
    if not m or not c:
        fail("the train case printed no pass map or code for the plot")
    lane, bits = int(m.group(1)), int(m.group(2), 16)
    passed = [(bits >> k) & 1 for k in range(256)]
    code = int(c.group(1))
    fig, ax = plt.subplots(figsize=(6, 2.4), dpi=100)
    ax.bar(range(256), passed, width=1.0, color="C0", label="pass")
    ax.axvline(code, color="C3", lw=1.5, label=f"centre {code}")
    ax.set_xlim(0, 256)
    ax.set_yticks([0, 1], ["fail", "pass"])
    ax.set_xlabel("PI code")
    ax.set_title(f"Ondrel model, typ, lane {lane}: eye sweep (bench/model.py, {Path(params_file).name})",
                 fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    out = ROOT / "doc" / "plots" / "training_typ.png"
    fig.savefig(out)
    print(f"# training plot written to {out}", file=sys.stderr)


# ---- self-test: known answers and inputs that must fail ------------------------------------------
def _fails(fn, *args):
    try:
        fn(*args)
    except SystemExit as e:
        return e.code != 0
    return False


def _replay_case(run_dir, params_file, shift=0.0):
    """A short replay: 40 CK8T periods, PRBS7 words, captures on the model's own edges (+ shift)."""
    import prbs
    ui = UI_PS * 1e-12
    rise = [100e-12 + k * 2 * ui for k in range(40)]
    fall = [t + ui for t in rise]
    delay = read_values(params_file)["tx_ck2_after_ck8_ps"] * 1e-12
    captures = [rise[3 + 4 * w] + delay + shift for w in range(9)]
    bits = prbs.prbs(7, 64, prbs.SEED_VICTIM_PRBS7)
    words = [sum(bits[8 * w + j] << j for j in range(8)) for w in range(8)]
    times = [0.0] + [captures[w] - 2 * ui for w in range(1, 8)]
    agg = prbs.prbs(15, 100, prbs.SEED_NEIGHBOUR1_PRBS15)
    return pad_replay(run_dir, params_file, rise, fall, words, times, captures, agg, agg[::-1],
                      (captures[0], captures[0]), captures[2], captures[6])


def self_test(run_dir):
    """Known answers of the bench's own parts, and inputs that must make it fail."""
    nominal = ROOT / "tests" / "cases" / "model_params_nominal.txt"
    text = nominal.read_text()
    checks = []

    def check(name, ok):
        checks.append((name, ok))
        print(f"{'ok' if ok else 'FAILED'}: {name}")

    run_dir.mkdir(parents=True, exist_ok=True)
    p = read_values(nominal)
    check("the nominal set parses", len(p) > 2000)
    garbled = run_dir / "garbled.txt"
    garbled.write_text(text.replace("\nslicer_ckq_ps 30.0\n", "\nslicer_ckq_ps 30.0.1\n"))
    check("a garbled value fails the parser", _fails(read_values, garbled))
    repeated = run_dir / "repeated.txt"
    repeated.write_text(text + "vdd 0.7\n")
    check("a repeated name fails the parser", _fails(read_values, repeated))
    check("the time-out slicer sits 1.5 trim ranges out",
          abs(setup_values(p)["caltimeout_mismatch_mv"] - 1.5 * sum(abs(p[f"slicer_trim_neg_mv.{k}"]) for k in range(6))) < 1e-3)
    check("the set-up is the same from run to run", setup_values(p) == setup_values(p))
    rise = [100e-12 + k * 125e-12 for k in range(12)]
    got = [replay_dividers({"tx_ck2_after_ck8_ps": 68.0}, rise, rise[j] + 68e-12) for j in (4, 5, 6, 7)]
    check("replay divider states for captures on CK8T edges 4, 5, 6, 7", got == [(0, 0), (1, 0), (0, 1), (1, 1)])

    # the model itself, through the small pad replay build
    t, v = _replay_case(run_dir / "replay_ok", nominal)
    swing = p["pad_high_v"] - p["pad_low_v"]
    check("the replay's pad swings between the pad levels",
          min(v) < p["pad_low_v"] + 0.1 * swing and max(v) > p["pad_high_v"] - 0.1 * swing)
    check("the replay's grid is 0.5 ps", abs((t[1] - t[0]) - 0.5e-12) < 1e-16)
    check("a replay whose captures miss the model's tx_ck2 fails",
          _fails(_replay_case, run_dir / "replay_shift", nominal, 30e-12))
    missing = run_dir / "missing.txt"
    missing.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("slicer_reset_ps ")) + "\n")
    check("a missing parameter fails the model", _fails(_replay_case, run_dir / "replay_missing", missing))
    # the model's own parser, given the garbled file past the bench's
    ok_dir = run_dir / "replay_ok"
    r = subprocess.run([str(ok_dir / "obj_pad_replay" / "pad_replay"), f"+params={garbled}",
                        f"+setup={ok_dir / 'replay_setup.txt'}", f"+replay={ok_dir / 'replay_stimuli.txt'}",
                        f"+out={run_dir / 'garbled_pad.txt'}"], capture_output=True, text=True)
    check("a garbled parameter fails the model", r.returncode != 0 and "is not 'name value'" in r.stdout + r.stderr)
    unsettled = run_dir / "unsettled.txt"
    unsettled.write_text("\n".join(f"step_victim_rise.{int(p['step_n']) - 1} 0.5" if ln.startswith(f"step_victim_rise.{int(p['step_n']) - 1} ") else ln
                                   for ln in text.splitlines()) + "\n")
    check("a victim step that has not settled fails the model",
          _fails(_replay_case, run_dir / "replay_unsettled", unsettled))
    failed = [name for name, ok in checks if not ok]
    print(f"self-test: {len(checks) - len(failed)} passed, {len(failed)} failed")
    return not failed


def slicer_on_nominal(run_dir):
    """The nominal parameter set with the slicer's own parameters measured at this run's corner in
    run_dir/measure, written to run_dir/model_params.txt."""
    import measure
    import sim
    measured = {}
    for name, value in measure.measure_slicer(run_dir / "measure").items():
        for i, x in enumerate(value) if isinstance(value, list) else [(None, value)]:
            measured[name if i is None else f"{name}.{i}"] = f"{float(x):.7g}"
    absent = sorted(set(measured) - set(read_values(NOMINAL)))
    if absent:
        fail(f"the nominal set has no {', '.join(absent)}")
    lines = [f"# Written by bench/model.py --bring-up: {NOMINAL.name} with the slicer's {len(measured)} "
             f"parameters measured at corner {sim.corner()} in this run"]
    for line in NOMINAL.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if not name.startswith("#"):
            lines.append(f"{name} {measured[name]}" if name in measured else line)
    path = run_dir / "model_params.txt"
    path.write_text("\n".join(lines) + "\n")
    values = read_values(path)
    print(f"# measured slicer: offset {values['slicer_offset_mv']:+.2f} mV, trim range "
          f"-{trim_range_mv(values, -1):.1f} / +{trim_range_mv(values, +1):.1f} mV", file=sys.stderr)
    return path


def bring_up(run_dir, params_file, rtl):
    """One bring-up of all lanes, with the model bench's own set-up (case train): its figures, then a
    failure in the model's own words when the logic's bring-up failed."""
    import sim
    params = read_values(params_file)
    results, logs, walls, t_build = run_cases(run_dir, params_file, setup_values(params), ("train",), rtl)
    train = results["train"]
    for name in ("errors", "lanes_trained", "train_time_us", "sim_time_us"):
        print(f"{name} = {train[name]:g}")
    print(f"wall_s_train = {walls['train']:g}")
    print(f"build_s = {t_build:g}")
    sim.cost_figures()
    failed = bring_up_failure(logs["train"])
    if failed:
        fail(f"case train: {failed}")


def bring_up_failure(log):
    """The model's own line when its log says the logic's bring-up failed, else None."""
    m = re.search(r"^# (the bring-up failed: .*)$", log, re.M)
    return m.group(1) if m else None


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", help="block parameters (model_params.txt) instead of bench/measure.py's; by hand only")
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the lane logic (default rtl/)")
    ap.add_argument("--run-dir", help="run folder by hand (default /tmp/ondrel_run/model/bench)")
    ap.add_argument("--write-nominal", metavar="FILE", help="write the nominal parameter set and stop")
    ap.add_argument("--self-test", action="store_true", help="known answers and failing inputs, then stop")
    ap.add_argument("--bring-up", action="store_true",
                    help="the slicer's measurements on the nominal set of every other block, and one bring-up "
                         "of the model (case train); fails when the logic's bring-up fails")
    args = ap.parse_args()
    if args.write_nominal:
        write_nominal(args.write_nominal)
        return
    if args.self_test:
        sys.exit(0 if self_test(Path(args.run_dir or "/tmp/ondrel_run/model/self_test")) else 1)
    by_hand = "SIGNOFF_DIR" not in os.environ
    if not by_hand and (args.params or args.run_dir):
        fail("under sign-off the model takes only the parameters measured in its own run: no --params or --run-dir")
    if args.bring_up and args.params:
        fail("--bring-up measures the slicer itself: no --params")
    # doc/plots is written only by a run in the default folder
    plot = by_hand and not args.run_dir and not args.bring_up and os.environ.get("SIGNOFF_CORNER", "typ") == "typ"
    check_tools(args.rtl, measuring=not args.params, modules=["numpy"] + (["matplotlib"] if plot else []))
    import sim
    sim.background()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.run_dir or "/tmp/ondrel_run/model/bench").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    if args.bring_up:
        bring_up(run_dir, slicer_on_nominal(run_dir), args.rtl)
        return
    params_file = Path(args.params).resolve() if args.params else params_from_measure(run_dir)
    if not params_file.exists():
        fail(f"{params_file} is missing")
    params = read_values(params_file)
    results, logs, walls, t_build = run_cases(run_dir, params_file, setup_values(params), CASES, args.rtl)

    def f(name, value):
        print(f"{name} = {value:g}")
    train, cal = results["wake"], results["caltimeout"]
    for name in ("errors", "lanes_trained", "train_time_us"):
        f(name, train[name])
    if re.search(r"^# the bring-up failed:", logs["wake"], re.M):
        # no link, so no idle and no wake ran: nothing idled, drifted or was checked after a wake
        print("# case wake: the bring-up failed, so no idle or wake ran; wake_idle_words, wake_long_idle_words, "
              "wake_bits and the drifts read 0 and the other wake figures are not printed", file=sys.stderr)
        for name in ("wake_idle_words", "wake_long_idle_words", "wake_bits", "wake_vref_drift_mv",
                     "wake_skew_drift_ps"):
            f(name, 0)
    else:
        m = re.search(r"remap (-?\d+)$", logs["wake"], re.M)
        if not m:
            fail("case wake: no remap line in its log")
        remap = int(m.group(1))
        product = [lane for lane in range(LANES) if lane != (remap if remap >= 0 else LANES - 1)]
        for name, value in wake_figures(logs["wake"], len(WAKE_TIMER_BLOCKS), product).items():
            f(name, value)
    for name in ("cal_timeout_cases", "cal_timeout_misses"):
        f(name, cal[name])
    half = results["train_half"]
    for name in ("errors", "lanes_trained", "train_time_us", "errors_bench", "errors_checker",
                 "bits_checked_per_lane"):
        if name in half:
            f(f"half_{name}", half[name])
    for lane in range(LANES):
        if f"code_lane{lane}" in half:
            f(f"half_code_lane{lane}", half[f"code_lane{lane}"])
    for lane in range(LANES):
        for key in ("code", "window"):
            if f"{key}_lane{lane}" in train:
                f(f"{key}_lane{lane}", train[f"{key}_lane{lane}"])
    for name in ("errors_bench", "errors_checker", "bits_checked_per_lane"):
        if name in train:
            f(name, train[name])
    for case in CASES:
        f(f"sim_time_us_{case}", results[case]["sim_time_us"])
        f(f"wall_s_{case}", walls[case])
    f("build_s", t_build)
    for k, v in params.items():
        if k.startswith("sim_ns."):
            f(k.replace(".", "_"), v)
    sim.cost_figures()

    if plot and "code_lane0" in train:
        plot_training(logs["wake"], params_file)


if __name__ == "__main__":
    main()
