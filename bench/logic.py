#!/usr/bin/env python3
"""Bench `logic`: the lane logic with the block models, case by case, and the Icarus reset test.

python3 bench/logic.py [--self-test] [--case NAME]

LOGIC_JOBS=N (1 to 4, default 4) sets the simulator processes at once.

Builds model/logic_tb.sv with rtl/ and the block models (Verilator), runs every case on the stated
nominal parameter set tests/cases/model_params_nominal.txt, up to four at a time, and runs the reset
test model/logic_reset_tb.sv in Icarus. Prints `failures`, `checks`, `reset_unknown_outputs` and
`reset_outputs_checked` as `name = number`, and each case's outcome as information. A missing or
wrong tool, or a build that fails, ends the bench with no figure and a non-zero exit; a case that
crashes, asserts, prints no result or runs past its limit counts as a failure. With --case, any
failed check also ends the run with `logic: N checks failed` and exit 1.
"""
import argparse
import math
import os
import random
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model as model_bench  # noqa: E402  the model bench's set-up draws and parameter reader

PARAMS = ROOT / "tests" / "cases" / "model_params_nominal.txt"
LANES = 17
SPARE = 16
VERILATOR_VERSION = "5.046"
ICARUS_VERSION = "13."
JOBS = 4                     # simulator processes at once (LOGIC_JOBS lowers it)
CASE_LIMIT_S = 900           # wall-clock guard on one case; reaching it is a failure
RUN_LIMIT_US = 30.0          # simulated time from the start of bring-up to ACTIVE or FAIL

ACTIVE, FAIL = 8, 15
S_CAL, S_TRAIN, S_CHECK = 3, 4, 7
DEAD_LANES = (5, 12)         # lanes of model/logic_tb.sv with a second receiver on a stuck pad
RUN_WORDS = 200              # TX words from the generator deposit to its longest run of ones
WRONG_RATE_TIMEOUT = 400     # ref_ck cycles of clock detect in the wrong-rate cases (default 1000)
SECOND_EYE_CODES = (188, 198)  # even-eye centre codes placed for the second-eye case
CODE_TOLERANCE = 6           # predicted against trained even-eye centre, codes
# the idles of a case (model/logic_tb.sv runs them in this order): place ties, IDLE = 0 woken by
# clearing CTRL[9], IDLE = 65535 woken the same way, two idles with CTRL[9] held and IDLE = 1
PLAN_TIES, PLAN_CLEARED, PLAN_LONG_TIMER, PLAN_HELD = 8, 1, 2, 4
TIE_PS = 2.0                 # a tied lane's fck2 edge is moved this far to either side of its request
# more late-clock runs: start after reset release (ns) and the seed of their divider start states;
# every one of these seeds starts the word clock's last divider at 0, so the first rx_wck rising
# edge comes with the clock
LATE_RUNS = (("clock_late_0u4", 400, 2), ("clock_late_2u0", 2000, 3), ("clock_late_8u0", 8000, 5))

MODEL_BLOCKS = ["div2", "ser8", "channel", "clk_rx", "phase_src", "pi", "rx_slicer", "rx_demux2",
                "rx_lane", "rx_vref", "wck_div"]


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


# ---- the cases ---------------------------------------------------------------------------------
@dataclass
class Case:
    name: str
    about: str
    values: dict = field(default_factory=dict)
    active: bool = True
    divider_seed: int = 0        # 0: the divider plan; else seeded start states outside the plan
    ties: bool = False           # the clock lane moved so that lanes' fck2 edges meet their requests


def tb_defaults():
    d = {
        "tb_ckrx_bench": 0, "tb_ckrx_period_ps": 2 * model_bench.UI_PS, "tb_ckrx_absent": 0,
        "tb_ckrx_late_ns": 0, "tb_ckrx_stop_state": -1, "tb_ckrx_stop_after_ns": 0,
        "tb_dead_lane": -1, "tb_dead_state": -1, "tb_dead_after_ns": 0,
        "tb_prbs_order": 0, "tb_long_run": 0, "tb_clock_timeout": 0,
        "tb_expect_state": ACTIVE, "tb_expect_status": 0, "tb_expect_remap": -1,
        "tb_expect_fail_step": -1, "tb_expect_eye_status": -1, "tb_cal_slicer": -1, "tb_expect_trim_sign": 0,
        "tb_expect_clock_count": -1, "tb_expect_hops": 0, "tb_idle_plan": 0, "tb_half": 0,
        "tb_idle_vref_mv": 20.0, "tb_idle_skew_ps": 5.0, "tb_tie_ps": TIE_PS,
        "run_limit_us": RUN_LIMIT_US,
    }
    for lane in range(LANES):
        d[f"tb_run_state.{lane}"] = 0
    return d


def case_list(params):
    pos_range = model_bench.trim_range_mv(params, +1)
    cal_slicer = 2 * 11 + 1
    cases = [
        Case("train", "normal training of 17 lanes, then an idle with IDLE = 0 woken by clearing CTRL[9] and two "
             "idles back to back with CTRL[9] held and IDLE = 1, each with 20 mV and 5 ps of drift",
             {"tb_idle_plan": PLAN_CLEARED | PLAN_HELD}),
        Case("cal_timeout", "slicer 23 (lane 11, odd) 1.5 positive trim ranges below zero",
             {f"slicer_mismatch_mv.{cal_slicer}": round(-1.5 * pos_range, 4), "tb_cal_slicer": cal_slicer,
              "tb_expect_trim_sign": 0, "tb_expect_remap": 11, "tb_expect_fail_step": S_CAL}),
        Case("dead_lane", "lane 5's pad stuck at 0 V from the start",
             {"tb_dead_lane": 5, "tb_expect_remap": 5, "tb_expect_fail_step": S_TRAIN, "tb_expect_eye_status": 2}),
        Case("dead_at_check", "lane 12's pad stuck at 0 V from 100 ns into CHECK",
             {"tb_dead_lane": 12, "tb_dead_state": S_CHECK, "tb_dead_after_ns": 100, "tb_expect_remap": 12,
              "tb_expect_fail_step": S_CHECK}),
        Case("clock_absent", "no forwarded clock",
             {"tb_ckrx_absent": 1, "tb_expect_state": FAIL, "tb_expect_status": 1, "tb_expect_clock_count": 0},
             active=False),
        Case("clock_6g4", "forwarded clock at 6.4 GHz, clock-detect time-out 4 us",
             {"tb_ckrx_bench": 1, "tb_ckrx_period_ps": 1e6 / 6400, "tb_clock_timeout": WRONG_RATE_TIMEOUT,
              "tb_expect_state": FAIL, "tb_expect_status": 1, "tb_expect_clock_count": 100}, active=False),
        Case("clock_4g8", "forwarded clock at 4.8 GHz, clock-detect time-out 4 us",
             {"tb_ckrx_bench": 1, "tb_ckrx_period_ps": round(1e6 / 4800, 6), "tb_clock_timeout": WRONG_RATE_TIMEOUT,
              "tb_expect_state": FAIL, "tb_expect_status": 1, "tb_expect_clock_count": 75}, active=False),
        Case("clock_late", "forwarded clock starting 5 us after reset release", {"tb_ckrx_late_ns": 5000}),
        *[Case(name, f"forwarded clock starting {ns / 1000:g} us after reset release, divider start states of seed {seed}",
               {"tb_ckrx_late_ns": ns}, divider_seed=seed) for name, ns, seed in LATE_RUNS],
        Case("clock_stop", "forwarded clock stopping 1 us into TRAIN",
             {"tb_ckrx_stop_state": S_TRAIN, "tb_ckrx_stop_after_ns": 1000, "tb_expect_state": FAIL,
              "tb_expect_status": 2}, active=False),
        Case("second_eye", "skews that put the odd eye first in the code scan on every lane, the clock lane moved "
             "so that lanes' fck2 edges meet their gate requests, then an idle with IDLE = 65535 woken by clearing CTRL[9]",
             {"tb_expect_hops": 1, "tb_idle_plan": PLAN_TIES | PLAN_LONG_TIMER}, ties=True),
        Case("half_0", "half speed, every post-PI divider started at 0, ACTIVE over three clock-detector windows, "
             "then two idles back to back with CTRL[9] held and IDLE = 1",
             {"tb_half": 1, "tb_idle_plan": PLAN_HELD, **{f"rx_divh_start.{lane}": 0 for lane in range(LANES)}}),
        Case("half_1", "half speed, every post-PI divider started at 1, ACTIVE over three clock-detector windows, "
             "the clock lane moved so that lanes' fck2 edges meet their gate requests, then an idle with IDLE = 0",
             {"tb_half": 1, "tb_idle_plan": PLAN_TIES | PLAN_CLEARED,
              **{f"rx_divh_start.{lane}": 1 for lane in range(LANES)},
              **{f"rx_fdiv4_start.{lane}": lane % 2 for lane in range(LANES)},
              **{f"rx_fdiv2_start.{lane}": (lane // 2) % 2 for lane in range(LANES)}}, ties=True),
        Case("prbs23", "PRBS23 with every generator set 200 words ahead of its run of 23 ones",
             {"tb_prbs_order": 2, "tb_long_run": 1}),
        Case("prbs31", "PRBS31 with every generator set 200 words ahead of its run of 31 ones",
             {"tb_prbs_order": 3, "tb_long_run": 1}),
    ]
    return cases


def tx_offset(d):
    """CK8T periods by which the free TX divider pair would lead the serialiser's without the
    preset: the difference of their two-bit states, the first divider the low bit."""
    gated = d["tx_div4_start"] + 2 * d["tx_div2_start"]
    free = d["tx_fdiv4_start"] + 2 * d["tx_fdiv2_start"]
    return (free - gated) % 4


def divider_plan(cases):
    """Divider start states: the k-th full-rate case that reaches ACTIVE takes word-clock state k,
    TX state k mod 4 and gives lane L the RX state (L + k) mod 4, so those cases cover them all.
    Its free TX pair starts (k + k // 4) mod 4 states from the serialiser's and its half-speed
    dividers at k mod 2 and k // 2 mod 2, so four cases cover every offset between the chains.
    The half-speed cases keep the bench's draws and set the post-PI dividers themselves."""
    plan = {}
    k = 0
    for c in cases:
        if not c.active or c.divider_seed or c.values.get("tb_half"):
            continue
        free = (k + k + k // 4) % 4
        d = {"tx_div4_start": k % 2, "tx_div2_start": (k // 2) % 2, "tx_fdiv4_start": free % 2,
             "tx_fdiv2_start": free // 2, "tx_divh_start": k % 2, "tx_fdivh_start": (k // 2) % 2}
        for j in range(3):
            d[f"wck_div_start.{j}"] = (k >> j) & 1
        for lane in range(LANES):
            s = (lane + k) % 4
            d[f"rx_div4_start.{lane}"] = s % 2
            d[f"rx_div2_start.{lane}"] = s // 2
            f = (3 * lane + k) % 4
            d[f"rx_fdiv4_start.{lane}"] = f % 2
            d[f"rx_fdiv2_start.{lane}"] = f // 2
        plan[c.name] = d
        k += 1
    return plan


def seeded_dividers(seed):
    """Divider start states drawn from a seed: TX, word clock, then each lane's RX pair."""
    rng = random.Random(seed)
    d = {"tx_div4_start": rng.randint(0, 1), "tx_div2_start": rng.randint(0, 1)}
    for j in range(3):
        d[f"wck_div_start.{j}"] = rng.randint(0, 1)
    for lane in range(LANES):
        d[f"rx_div4_start.{lane}"] = rng.randint(0, 1)
        d[f"rx_div2_start.{lane}"] = rng.randint(0, 1)
    for lane in range(LANES):
        d[f"rx_fdiv4_start.{lane}"] = rng.randint(0, 1)
        d[f"rx_fdiv2_start.{lane}"] = rng.randint(0, 1)
    d.update(model_bench.tx_chain_starts(rng))
    return d


# ---- where the even eye lies (for the second-eye case) -----------------------------------------
def step_t50(params, name):
    """Time of the victim step's 50 % point after its input's crossing, ps."""
    n = int(params["step_n"])
    dt = params["step_dt_ps"]
    half = 0.5 * abs(params["pad_high_v"] - params["pad_low_v"])
    prev = 0.0
    for j in range(n):
        v = abs(params[f"{name}.{j}"])
        if v >= half:
            return dt * (j - 1 + (half - prev) / (v - prev)) if j > 0 else 0.0
        prev = v
    fail(f"{name} never reaches half its swing")


def pi_rise(params, code):
    """CKS rising after p0 at a code, interpolated circularly as the pi model does, ps."""
    period = 2 * params["ui_ps"]
    n = int(params["pi_n"])
    codes = [params[f"pi_code.{i}"] for i in range(n)]
    rises = [params[f"pi_rise_ps.{i}"] for i in range(n)]
    i = max([k for k in range(n) if codes[k] <= code], default=n - 1)
    c0, r0 = codes[i], rises[i]
    if i == n - 1:
        c1, r1 = codes[0] + 256, rises[0]
        x = code + 256 if code < c0 else code
    else:
        c1, r1 = codes[i + 1], rises[i + 1]
        x = code
    r1 += period * math.floor((r0 + period / 256 * (c1 - c0) - r1) / period + 0.5)
    return (r0 + (x - c0) / (c1 - c0) * (r1 - r0)) % period


def eye_geometry(params):
    """The even TX bit's centre at the pad and the even slicer's sampling instant at code 0 and
    skew 0, both after the CK8T falling edge that launches the bit, and CKS rising at every code.

    Even bits leave on CK8T falling edges (ser8), late by the TX root gate; CKRX rises after the CK8T
    edge ckrx_rise_from names; the even slicer decides slicer_delay_ps after CKS rising."""
    ui = params["ui_ps"]
    gate = params.get("gate_delay_ps", model_bench.NOMINAL_ONLY["gate_delay_ps"])
    launch = gate + 0.5 * (params["ser_ckfall_rise_ps"] + params["ser_ckfall_fall_ps"])
    t50 = 0.5 * (step_t50(params, "step_victim_rise") + step_t50(params, "step_victim_fall"))
    centre = launch + t50 + 0.5 * ui
    base = (params["ckrx_rise_delay_ps"] + (ui if params["ckrx_rise_from"] > 0 else 0.0)
            + params["p0_delay_ps"] + params["slicer_delay_ps"])
    return centre, base, [pi_rise(params, c) for c in range(256)]


def even_eye_code(params, skew):
    """The code whose even-slicer sampling instant sits at the centre of an even TX bit at the pad."""
    period = 2 * params["ui_ps"]
    centre, base, rise = eye_geometry(params)

    def miss(c):
        d = (base + skew + rise[c] - centre) % period
        return min(d, period - d)
    return min(range(256), key=miss)


def half_eye_geometry(params):
    """The half-speed bit's centre at the pad and the sampling instant at code 0 and skew 0, both
    after a CK8T falling edge, and CKS rising at every code.

    Half-speed bits leave on the root clock's edges, which follow CK8T rising edges by the
    half-speed divider and the TX root gate; both slicers sample half_sample_delay_ps after CKS
    rising edges a bit apart."""
    ui = params["ui_ps"]

    def nominal(name):
        return params.get(name, model_bench.NOMINAL_ONLY[name])
    launch = sum(params[f"ser_ck{a}_{b}_ps"] for a in ("rise", "fall") for b in ("rise", "fall")) / 4
    t50 = 0.5 * (step_t50(params, "step_victim_rise") + step_t50(params, "step_victim_fall"))
    # after the CK8T falling edge; the launching rising edge lies a full-rate UI later
    centre = ui + nominal("gate_delay_ps") + nominal("half_tx_delay_ps") + launch + t50 + ui
    _, base, rise = eye_geometry(params)
    return centre, base + nominal("half_sample_delay_ps"), rise


def half_eye_code(params, skew):
    """The code whose half-speed sampling instant sits at the centre of a 125 ps bit at the pad."""
    period = 2 * params["ui_ps"]
    centre, base, rise = half_eye_geometry(params)

    def miss(c):
        d = (base + skew + rise[c] - centre) % period
        return min(d, period - d)
    return min(range(256), key=miss)


def flight_ps(params, half):
    """From the TX root edge that launches a bit to the middle of that bit at the receive pad, ps."""
    t50 = 0.5 * (step_t50(params, "step_victim_rise") + step_t50(params, "step_victim_fall"))
    if half:
        launch = sum(params[f"ser_ck{a}_{b}_ps"] for a in ("rise", "fall") for b in ("rise", "fall")) / 4
        return launch + t50 + params["ui_ps"]
    return 0.5 * (params["ser_ckfall_rise_ps"] + params["ser_ckfall_fall_ps"]) + t50 + 0.5 * params["ui_ps"]


def fck2_phase(params, half):
    """Where each lane's fck2 rising edges fall after rx_wck rising edges, modulo a CKS period, ps.

    Training puts CKS at the eye, so the phase comes from the eye's place against the clock lane:
    fck2 follows CKS rising by the free dividers, and rx_wck follows CKRX rising by three dividers
    (four at half speed). A lane's free divider state picks one of four CKS edges."""
    period = 2 * params["ui_ps"]
    if half:
        centre, base, _ = half_eye_geometry(params)
    else:
        centre, base, _ = eye_geometry(params)
    ckrx = params["ckrx_rise_delay_ps"] + (params["ui_ps"] if params["ckrx_rise_from"] > 0 else 0.0)
    cks = centre - (base - ckrx - params["p0_delay_ps"])
    fck2 = cks + params["rx_fck4_after_cks_ps"] + params["rx_fck2_after_fck4_ps"]
    wck = ckrx + (4 if half else 3) * params["rx_ck4_after_cks_ps"]
    return (fck2 - wck) % period


def tie_params(params, half):
    """The clock lane's delays moved so that fck2 edges meet rx_wck edges (CKRX and the word clock
    move; training brings CKS back to the eye)."""
    period = 2 * params["ui_ps"]
    shift = fck2_phase(params, half)
    if shift > period / 2:
        shift -= period
    return {"ckrx_rise_delay_ps": round(params["ckrx_rise_delay_ps"] + shift, 4),
            "ckrx_fall_delay_ps": round(params["ckrx_fall_delay_ps"] + shift, 4)}


def case_params(params, case):
    """The parameter set of a case: the nominal set, with the clock lane moved in the tie cases."""
    return {**params, **tie_params(params, bool(case.values.get("tb_half")))} if case.ties else params


def second_eye_skews(params):
    """Skews that put each lane's even eye centre in SECOND_EYE_CODES, so that the odd eye lies at
    the low codes the scan meets first and the even eye must be strictly wider to win."""
    lo, hi = SECOND_EYE_CODES
    period = 2 * params["ui_ps"]
    centre, base, rise = eye_geometry(params)
    skews = {}
    for lane in range(LANES):
        target = lo + (hi - lo) * lane // (LANES - 1)
        skews[f"skew_ps.{lane}"] = round((centre - base - rise[target]) % period, 4) % period
    return skews


# ---- TX generator states ahead of the longest run ---------------------------------------------------
LAGS = {0: (7, 6), 1: (15, 14), 2: (23, 18), 3: (31, 28)}


def run_state(order, at):
    """prbs_gen's 31-bit register (bit 0 the oldest bit) whose stream, from the next bit on, holds
    its run of ones (as long as the order) starting `at` bits later."""
    a, b = LAGS[order]
    x = [0] * (31 + at + a)
    for j in range(31 + at, 31 + at + a):
        x[j] = 1
    for j in range(31 + at + a - 1, a - 1, -1):
        x[j - a] = x[j] ^ x[j - b]
    return sum(bit << i for i, bit in enumerate(x[:31]))


def generator_bits(order, state, words):
    """The bits prbs_gen sends from a register value, bit 0 of each word first (as its advance())."""
    a, b = LAGS[order]
    h = [(state >> i) & 1 for i in range(31)]
    out = []
    for _ in range(words):
        e = h + [0] * 16
        for j in range(31, 47):
            e[j] = e[j - a] ^ e[j - b]
        out += e[31:47]
        h = e[16:47]
    return out


def longest_run(bits):
    best, at, run = 0, -1, 0
    for i, v in enumerate(bits):
        run = run + 1 if v else 0
        if run > best:
            best, at = run, i - run + 1
    return best, at


# word phases at which a run holds a whole all-ones word: 23 ones only from phase 0 or 9 to 15
RUN_PHASES = {2: [0, 9, 10, 11, 12, 13, 14, 15], 3: list(range(16))}


def run_states(order):
    """Every lane's deposit: the run starts RUN_WORDS words on, at one of the word phases where it
    holds an all-ones word, lane by lane in turn."""
    phases = RUN_PHASES[order]
    return {f"tb_run_state.{lane}": run_state(order, 16 * RUN_WORDS + phases[lane % len(phases)])
            for lane in range(LANES)}


# ---- set-up files -------------------------------------------------------------------------------
def case_setup(params, case, dividers):
    params = case_params(params, case)
    s = model_bench.setup_values(params)
    s.update(tb_defaults())
    s["tb_flight_ps"] = round(flight_ps(params, bool(case.values.get("tb_half"))), 4)
    s.update(seeded_dividers(case.divider_seed) if case.divider_seed else dividers.get(case.name, {}))
    if case.name == "second_eye":
        s.update(second_eye_skews(params))
    if case.values.get("tb_long_run"):
        s.update(run_states(case.values["tb_prbs_order"]))
    s.update(case.values)
    return s


# ---- tools, build, runs ------------------------------------------------------------------------
def check_tools():
    for tool in ("verilator", "iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    out = subprocess.run(["verilator", "--version"], capture_output=True, text=True).stdout
    if VERILATOR_VERSION not in out:
        fail(f"Verilator {VERILATOR_VERSION} is needed, found: {out.strip()}")
    r = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
    first = (r.stdout + r.stderr).splitlines()[0] if (r.stdout + r.stderr) else ""
    if f"version {ICARUS_VERSION}" not in first:
        fail(f"Icarus Verilog {ICARUS_VERSION}x is needed, found: {first}")
    r = subprocess.run(["vvp", "-V"], capture_output=True, text=True)
    if f"version {ICARUS_VERSION}" not in (r.stdout + r.stderr):
        fail("vvp of Icarus Verilog 13 is needed")
    for f in verilator_sources() + [ROOT / "model" / "logic_reset_tb.sv", PARAMS]:
        if not f.exists():
            fail(f"{f} is missing")


def rtl_sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(f.name == "lane_logic.sv" for f in files):
        fail("rtl/lane_logic.sv is missing")
    return files


def verilator_sources():
    m = ROOT / "model"
    # ondrel_model.sv is read for its aggressor source, agg_src
    return ([m / "model_params.sv"] + [m / f"{b}.sv" for b in MODEL_BLOCKS]
            + [m / "ondrel_model.sv", m / "logic_tb.sv"])


def build(run_dir):
    obj = run_dir / "obj_logic_tb"
    shutil.rmtree(obj, ignore_errors=True)
    cmd = ["verilator", "--binary", "--timing", "-j", str(JOBS), "--top-module", "logic_tb", "--Mdir", str(obj),
           "-o", "logic_tb", "-O3", "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_SLOW=-O0",
           "-MAKEFLAGS", "OPT_GLOBAL=-O1",
           "-Wno-ZERODLY", "-Wno-REALCVT", "-Wno-UNUSEDSIGNAL", "-Wno-UNUSEDPARAM", "-Wno-DECLFILENAME",
           "-Wno-MULTITOP", "-Wno-fatal",
           *[str(f) for f in verilator_sources()], *[str(f) for f in rtl_sources()]]
    t0 = time.time()
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, env={**os.environ, "MAKEFLAGS": f"-j{JOBS}"})
    (run_dir / "build_logic_tb.log").write_text(r.stdout + r.stderr)
    exe = obj / "logic_tb"
    if r.returncode != 0 or not exe.exists():
        sys.stderr.write((r.stdout + r.stderr)[-4000:])
        fail(f"the Verilator build failed (log in {run_dir}/build_logic_tb.log)")
    return exe, time.time() - t0


def build_reset(run_dir):
    out = run_dir / "logic_reset_tb.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(out), str(ROOT / "model" / "logic_reset_tb.sv"),
           *[str(f) for f in rtl_sources()]]
    t0 = time.time()
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    (run_dir / "build_reset.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.exists():
        sys.stderr.write((r.stdout + r.stderr)[-4000:])
        fail(f"the Icarus build of the reset test failed (log in {run_dir}/build_reset.log)")
    return out, time.time() - t0


FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def parse_figures(text, needed):
    """name -> value of every `name = number` line; raises ValueError on an unparsed figure line
    or a missing needed name."""
    figs = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"unparsed figure line {line!r}")
            if not math.isfinite(figs[m.group(1)]):
                raise ValueError(f"figure line without a finite number {line!r}")
    missing = [n for n in needed if n not in figs]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figs


@dataclass
class Job:
    name: str
    cmd: list
    log: Path
    needed: list
    proc: object = None
    start: float = 0.0
    wall: float = 0.0
    timed_out: bool = False


def run_jobs(jobs, run_dir):
    """Runs the jobs, JOBS at a time, in the order given."""
    waiting = list(jobs)
    running = []
    while waiting or running:
        while waiting and len(running) < JOBS:
            j = waiting.pop(0)
            j.log_file = open(j.log, "w")
            j.proc = subprocess.Popen(j.cmd, cwd=run_dir, stdout=j.log_file, stderr=subprocess.STDOUT, text=True)
            j.start = time.time()
            running.append(j)
        time.sleep(0.2)
        for j in list(running):
            if j.proc.poll() is None and time.time() - j.start > CASE_LIMIT_S:
                j.proc.kill()
                j.proc.wait()
                j.timed_out = True
            if j.proc.poll() is not None:
                j.wall = time.time() - j.start
                j.log_file.close()
                running.remove(j)


def job_result(job):
    """(figures, why it failed or None)"""
    text = job.log.read_text() if job.log.exists() else ""
    if job.timed_out:
        return {}, f"ran past the bench's limit of {CASE_LIMIT_S} s"
    if "ASSERTION" in text:
        line = next(ln for ln in text.splitlines() if "ASSERTION" in ln)
        return {}, f"a model assertion: {line}"
    if job.proc.returncode != 0 or "%Error" in text:
        return {}, f"the simulation ended with exit {job.proc.returncode}"
    try:
        return parse_figures(text, job.needed), None
    except ValueError as e:
        return {}, str(e)


# ---- self-test of the bench's own parts ------------------------------------------------------------
def self_test(params):
    """Known answers and inputs that must fail; returns (checks, failures)."""
    results = []

    def check(name, ok):
        results.append(ok)
        print(f"# {'ok' if ok else 'FAILED'}: self-test: {name}")

    figs = parse_figures("# x\nfailures = 0\nchecks = 12\nsim_us = 9.5\n", ["failures", "checks"])
    check("figures parse", figs == {"failures": 0.0, "checks": 12.0, "sim_us": 9.5})
    for bad, needed in (("failures = 0x\nchecks = 3\n", ["failures"]), ("checks = 3\n", ["failures", "checks"])):
        try:
            parse_figures(bad, needed)
            check(f"a garbled or missing figure fails ({bad.strip()!r})", False)
        except ValueError:
            check(f"a garbled or missing figure fails ({bad.strip()!r})", True)

    class Done:
        def __init__(self, rc):
            self.returncode = rc
    tmp = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logicbench")) / "self_test"
    tmp.mkdir(parents=True, exist_ok=True)
    good = "state = 8\nstatus = 0\nremap = -1\nsim_us = 9\nchecks = 5\nfailures = 0\n"
    needed = ["failures", "checks", "sim_us", "state", "status", "remap"]
    for name, text, rc, late, bad in (("a clean case", good, 0, False, False),
                                      ("a model assertion", "ASSERTION at 5.000 ps: x\n" + good, 1, False, True),
                                      ("a non-zero exit", good, 134, False, True),
                                      ("a missing figure", good.replace("remap = -1\n", ""), 0, False, True),
                                      ("an unparsed figure", good.replace("sim_us = 9", "sim_us = nine"), 0, False, True),
                                      ("a case past the limit", good, 0, True, True)):
        log = tmp / "case.log"
        log.write_text(text)
        job = Job("x", [], log, needed, proc=Done(rc), timed_out=late)
        figs, why = job_result(job)
        check(f"{name} {'fails' if bad else 'passes'}", (why is not None) == bad and (bad or figs.get("checks") == 5))

    for order, at in ((2, 16 * RUN_WORDS + 5), (3, 16 * RUN_WORDS), (0, 40)):
        n = LAGS[order][0]
        bits = generator_bits(order, run_state(order, at), RUN_WORDS + 8)
        run, where = longest_run(bits)
        check(f"PRBS{n} register set {at} bits ahead of its run: run {run} at {where}", run == n and where == at)
    for order in (2, 3):
        for phase in range(16):
            bits = generator_bits(order, run_state(order, 16 * RUN_WORDS + phase), RUN_WORDS + 8)
            whole = any(all(bits[16 * w: 16 * w + 16]) for w in (RUN_WORDS, RUN_WORDS + 1))
            if whole != (phase in RUN_PHASES[order]):
                break
        check(f"PRBS{LAGS[order][0]}: the run holds a whole all-ones word exactly at phases {RUN_PHASES[order]}",
              whole == (phase in RUN_PHASES[order]))
    seq = []
    h = [1] * 7
    for _ in range(300):
        h.append(h[-7] ^ h[-6])
    seq = h[7:]
    got = generator_bits(0, sum(b << (24 + i) for i, b in enumerate(h[:7])), 10)
    check("generator_bits follows x^7 + x^6 + 1 from a known register", got == seq[:160])

    # a synthetic link: straight PI, no delays but the ones named, known centre code
    syn = {"ui_ps": 62.5, "ser_ckfall_rise_ps": 10.0, "ser_ckfall_fall_ps": 10.0, "ckrx_rise_delay_ps": 0.0,
           "ckrx_rise_from": -1, "p0_delay_ps": 0.0, "slicer_delay_ps": 0.0, "step_n": 3, "step_dt_ps": 10.0,
           "pad_high_v": 1.0, "pad_low_v": 0.0, "step_victim_rise.0": 0.0, "step_victim_rise.1": 0.0,
           "step_victim_rise.2": 1.0, "step_victim_fall.0": 0.0, "step_victim_fall.1": 0.0,
           "step_victim_fall.2": -1.0, "pi_n": 4, "gate_delay_ps": 0.0}
    for i, c in enumerate((0, 64, 128, 192)):
        syn[f"pi_code.{i}"] = c
        syn[f"pi_rise_ps.{i}"] = c * 125.0 / 256
    # 50 % at 15 ps, centre at 10 + 15 + 31.25 = 56.25 ps -> code 115.2; a 20 ps skew moves it 41 codes down
    check("even-eye code of a synthetic link", even_eye_code(syn, 0.0) == 115)
    check("even-eye code moves down with skew", even_eye_code(syn, 20.0) == 74)
    # a 10 ps TX root gate moves the centre to 66.25 ps, code 135.7
    check("even-eye code with a 10 ps TX root gate", even_eye_code({**syn, "gate_delay_ps": 10.0}, 0.0) == 136)
    # half speed: launch 10 ps, centre at 62.5 + 10 + 15 + 62.5 = 150 ps, 25 ps into a 125 ps bit
    half = {**syn, "ser_ckrise_rise_ps": 10.0, "ser_ckrise_fall_ps": 10.0, "half_tx_delay_ps": 0.0,
            "half_sample_delay_ps": 0.0}
    check("half-speed code of a synthetic link", half_eye_code(half, 0.0) == 51)
    check("half-speed code moves down with a later sampling clock",
          half_eye_code({**half, "half_sample_delay_ps": 20.0}, 0.0) == 10)
    check("half-speed code moves up with a later TX root", half_eye_code({**half, "half_tx_delay_ps": 10.0}, 0.0) == 72)
    # fck2 after rx_wck: CKS at 56.25 ps, fck2 20 ps later, rx_wck three 20 ps dividers after CKRX at 0
    free = {**syn, "rx_ck4_after_cks_ps": 20.0, "rx_fck4_after_cks_ps": 10.0, "rx_fck2_after_fck4_ps": 10.0,
            "ckrx_fall_delay_ps": 0.5}
    check("fck2 phase of a synthetic link", abs(fck2_phase(free, False) - 16.25) < 1e-9)
    check("the tie shift brings fck2 onto rx_wck",
          min(fck2_phase({**free, **tie_params(free, False)}, False), 125.0 - fck2_phase({**free, **tie_params(free, False)}, False)) < 1e-6)
    # half speed: CKS at 150 - 125 = 25 ps, fck2 at 45, rx_wck after four dividers at 80
    check("fck2 phase of a synthetic link at half speed", abs(fck2_phase({**free, **half}, True) - 90.0) < 1e-9)
    check("the tie shift moves the clock lane by less than half a period",
          tie_params({**free, **half}, True)["ckrx_rise_delay_ps"] == -35.0)
    check("flight of a full-rate bit", abs(flight_ps(free, False) - 56.25) < 1e-9)
    check("flight of a half-speed bit", abs(flight_ps({**free, **half}, True) - 87.5) < 1e-9)
    syn["ckrx_rise_from"] = 1
    check("even-eye code with CKRX after CK8T rising", even_eye_code(syn, 0.0) == 243)

    cases = case_list(params)
    plan = divider_plan(cases)
    cover = coverage({c: {"words_ok": {lane: 1 for lane in range(LANES)}} for c in plan}, plan)
    check("the divider plan covers every start state and chain offset",
          cover == {"tx": 4, "rx": 4, "wck": 8, "tx_offset": 4, "rx_free": 4})
    check("a free pair one state ahead is one CK8T period ahead",
          tx_offset({"tx_div4_start": 1, "tx_div2_start": 1, "tx_fdiv4_start": 0, "tx_fdiv2_start": 0}) == 1)
    check("the plan leaves out the seeded late-clock runs", not any(name in plan for name, _, _ in LATE_RUNS))
    check("every seeded late-clock run starts the word clock's last divider at 0",
          all(seeded_dividers(seed)["wck_div_start.2"] == 0 for _, _, seed in LATE_RUNS))
    short = dict(list(plan.items())[:-1])
    cover = coverage({c: {"words_ok": {lane: 1 for lane in range(LANES)}} for c in short}, short)
    check("coverage sees a word-clock state that is missing", cover["wck"] == 7)
    first = next(iter(plan))
    cover = coverage({c: {"words_ok": {lane: int(c != first or lane % 4 != 0) for lane in range(LANES)}} for c in plan}, plan)
    check("coverage drops states whose words were not all equal", cover["rx"] == 4 and cover["wck"] == 7)
    return len(results), results.count(False)


def coverage(results, plan):
    """Divider start states under which every product lane's received words equalled its
    transmitted words: distinct TX, RX-lane and word-clock states."""
    tx, rx, wck, offsets, free = set(), set(), set(), set(), set()
    for name, d in plan.items():
        r = results.get(name)
        if not r:
            continue
        ok = r["words_ok"]
        if not ok or not all(ok.values()):
            continue
        tx.add((d["tx_div4_start"], d["tx_div2_start"]))
        offsets.add(tx_offset(d))
        wck.add(tuple(d[f"wck_div_start.{j}"] for j in range(3)))
        for lane, good in ok.items():
            if good:
                rx.add((d[f"rx_div4_start.{lane}"], d[f"rx_div2_start.{lane}"]))
                free.add((d[f"rx_fdiv4_start.{lane}"], d[f"rx_fdiv2_start.{lane}"]))
    return {"tx": len(tx), "rx": len(rx), "wck": len(wck), "tx_offset": len(offsets), "rx_free": len(free)}


def single_case_verdict(failures):
    """Exit code and closing line of a run with --case, which fails on any failed check."""
    if failures < 0 or failures != int(failures):
        raise ValueError(f"not a count of failures: {failures!r}")
    if failures:
        return 1, f"logic: {int(failures)} checks failed"
    return 0, ""


# ---- main ------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--self-test", action="store_true", help="the bench's own known answers, then stop")
    ap.add_argument("--case", action="append", help="run only this case (repeatable; no figures of the whole bench)")
    args = ap.parse_args()
    global JOBS
    jobs_env = os.environ.get("LOGIC_JOBS", str(JOBS))
    if not jobs_env.isdigit() or not 1 <= int(jobs_env) <= JOBS:
        fail(f"LOGIC_JOBS must be 1 to {JOBS}, not {jobs_env!r}")
    JOBS = int(jobs_env)
    params = model_bench.read_values(PARAMS)
    if args.self_test:
        n, bad = self_test(params)
        print(f"self-test: {n - bad} passed, {bad} failed")
        sys.exit(1 if bad else 0)

    t_bench = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logicbench")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    check_tools()
    n_self, bad_self = self_test(params)

    cases = case_list(params)
    if args.case:
        cases = [c for c in cases if c.name in args.case]
        if not cases:
            fail(f"no case named {args.case}")
    plan = divider_plan(case_list(params))
    setups, param_files = {}, {}
    for c in cases:
        setups[c.name] = case_setup(params, c, plan)
        model_bench.write_values(run_dir / f"setup_{c.name}.txt", setups[c.name],
                                 f"Ondrel logic bench set-up of case {c.name} ({c.about}), written by bench/logic.py")
        param_files[c.name] = PARAMS
        if c.ties:
            param_files[c.name] = run_dir / f"params_{c.name}.txt"
            model_bench.write_values(param_files[c.name], case_params(params, c),
                                     f"Nominal model parameters with the clock lane moved for case {c.name}, "
                                     "written by bench/logic.py")

    exe, build_s = build(run_dir)
    vvp, reset_build_s = build_reset(run_dir)

    needed = ["failures", "checks", "sim_us", "state", "status", "remap"]
    jobs = [Job("reset", ["vvp", "-n", str(vvp)], run_dir / "run_reset.log",
                ["reset_unknown_outputs", "reset_outputs_checked", "reset_counter_known_answer", "reset_sim_us"]),
            Job("reset_no_edge", ["vvp", "-n", str(vvp), "+no_edge"], run_dir / "run_reset_no_edge.log",
                ["noedge_unknown_outputs"])]
    for c in cases:
        jobs.append(Job(c.name, [str(exe), f"+params={param_files[c.name]}", f"+setup={run_dir / f'setup_{c.name}.txt'}",
                                 f"+case={c.name}"], run_dir / f"run_{c.name}.log", needed))
    # the longest cases first
    order = {"half_0": -5, "half_1": -4, "clock_late_8u0": -3, "clock_late_2u0": -2, "clock_late_0u4": -1, "clock_late": 0, "prbs23": 1, "prbs31": 2, "dead_at_check": 3, "cal_timeout": 4, "second_eye": 5,
             "train": 6, "dead_lane": 7, "clock_6g4": 8, "clock_4g8": 9, "reset": 10, "clock_stop": 11,
             "clock_absent": 12, "reset_no_edge": 13}
    jobs.sort(key=lambda j: order.get(j.name, 99))
    run_jobs(jobs, run_dir)

    checks, failures = n_self, bad_self
    results, crashed = {}, False
    reset_figs = None
    for j in jobs:
        figs, why = job_result(j)
        if why:
            crashed = True
            checks += 1
            failures += 1
            print(f"# FAILED: {j.name} could not run: {why} (log {j.log})")
            continue
        if j.name == "reset":
            checks += 1
            if figs["reset_counter_known_answer"] != 5:
                failures += 1
                print(f"# FAILED: the reset test's counter reads {figs['reset_counter_known_answer']:g} unknown bits where 5 are known")
            reset_figs = figs
            continue
        if j.name == "reset_no_edge":
            checks += 1
            if figs["noedge_unknown_outputs"] <= 0:
                failures += 1
                print("# FAILED: a reset with no edge shows no unknown output, so the reset test cannot see one")
            continue
        text = j.log.read_text()
        for line in text.splitlines():
            if line.startswith("FAILED"):
                print(f"# {j.name}: {line}")
        checks += int(figs["checks"])
        failures += int(figs["failures"])
        figs["words_ok"] = {int(m.group(1)): int(m.group(2))
                            for m in re.finditer(r"^words_ok_lane(\d+) = (\d+)$", text, re.M)}
        figs["codes"] = {int(m.group(1)): int(m.group(2))
                         for m in re.finditer(r"^code_lane(\d+) = (\d+)$", text, re.M)}
        figs["windows"] = {int(m.group(1)): (int(m.group(2)), int(m.group(3)), int(m.group(4)))
                           for m in re.finditer(r"^# lane (\d+): LSTAT \S+ code (\d+) window (\d+) start (\d+)",
                                                text, re.M)}
        figs["wall_s"] = j.wall
        results[j.name] = figs

    # every divider start state, each with every product lane's words equal
    if not args.case:
        cover = coverage(results, plan)
        for key, full in (("tx", 4), ("rx", 4), ("wck", 8), ("rx_free", 4)):
            checks += 1
            if cover[key] != full:
                failures += 1
                print(f"# FAILED: {cover[key]} of {full} {key} divider start states ran with every word equal")
    else:
        cover = None

    # the bench's own prediction of the even eye against the trained codes
    if "train" in results and results["train"]["state"] == ACTIVE:
        s = setups["train"]
        worst = 0
        for lane, code in results["train"]["codes"].items():
            if lane == SPARE:
                continue
            pred = even_eye_code(params, s[f"skew_ps.{lane}"])
            worst = max(worst, min((code - pred) % 256, (pred - code) % 256))
        checks += 1
        if worst > CODE_TOLERANCE:
            failures += 1
            print(f"# FAILED: the even eye lies up to {worst} codes from the bench's prediction (limit {CODE_TOLERANCE})")
        print(f"# even-eye prediction: within {worst} codes of the trained centres")

    # half speed: the edge search's window and its centre against the bench's own prediction
    for c in cases:
        r = results.get(c.name)
        if not c.values.get("tb_half") or not r or r["state"] != ACTIVE:
            continue
        s = setups[c.name]
        worst, odd = 0, []
        for lane, code in r["codes"].items():
            if lane == SPARE:
                continue
            window = r["windows"].get(lane)
            if window is None or window[1] != 255 or (window[2] + 127) % 256 != code:
                odd.append(lane)
            pred = half_eye_code(case_params(params, c), s[f"skew_ps.{lane}"])
            worst = max(worst, min((code - pred) % 256, (pred - code) % 256))
        checks += 2
        if odd or len(r["codes"]) != LANES:
            failures += 1
            print(f"# FAILED: {c.name}: lanes {odd} show no edge-search window (255 codes, centre 127 past its start)")
        if worst > CODE_TOLERANCE:
            failures += 1
            print(f"# FAILED: {c.name}: the eye lies up to {worst} codes from the bench's prediction (limit {CODE_TOLERANCE})")
        print(f"# {c.name}: half-speed eye prediction within {worst} codes of the trained centres")

    def f(name, value):
        print(f"{name} = {value:g}")
    f("failures", failures)
    f("checks", checks)
    if reset_figs is not None:
        f("reset_unknown_outputs", reset_figs["reset_unknown_outputs"])
        f("reset_outputs_checked", reset_figs["reset_outputs_checked"])
    for c in cases:
        r = results.get(c.name)
        if not r:
            continue
        for key in ("state", "status", "remap", "failing_lane", "clock_count", "train_time_us", "product_lanes",
                    "bench_errors", "bench_bits", "word_errors", "words", "checker_errors", "checker_bits",
                    "hopped_lanes", "first_in_second_eye", "tie_lanes", "active_words_between_idles", "command_spare_words", "failures",
                    "checks", "sim_us"):
            if key in r:
                f(f"{c.name}_{key}", r[key])
        f(f"{c.name}_wall_s", round(r["wall_s"], 1))
    if reset_figs is not None:
        f("reset_sim_us", reset_figs["reset_sim_us"])
    if cover:
        f("tx_divider_states", cover["tx"])
        f("tx_chain_offsets", cover["tx_offset"])
        f("rx_divider_states", cover["rx"])
        f("wck_divider_states", cover["wck"])
        f("rx_free_divider_states", cover["rx_free"])
    f("build_s", round(build_s + reset_build_s, 1))
    f("sim_core_s", round(sum(j.wall for j in jobs), 1))
    f("wall_s", round(time.time() - t_bench, 1))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    f("core_minutes", round((used.ru_utime + used.ru_stime) / 60, 2))
    # a run of single cases judges itself; the whole bench leaves that to its `failures` row
    if args.case:
        code, line = single_case_verdict(failures)
        if code:
            print(line)
            sys.exit(code)
    if crashed:
        sys.exit(1)


if __name__ == "__main__":
    main()
