#!/usr/bin/env python3
"""The lane bench's wake deck on the logic's own idle scheme: tx_logic, rx_idle and lane_gate in
d_cosim (Icarus) on the deck's transistor clocks."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
import sim  # noqa: E402

BLOCK = 32                 # the product builds 256; one idle block of 32 words covers an 8-word gate
STOP_BLOCK_END = 64        # S, the first block end after the deck's start
START_WORDS = 12           # RX words from the deck's start to S: at least four checked words before the stop
PIPELINE_WORDS = 3         # rx_gear's word and rx_fifo's distance, which the deck has no logic for
GATE_DELAY = 0             # lane_gate's deskew delay input
RESET_AT = 30e-12          # the logic's reset is released here, ahead of every clock edge
AFTER_RESTART = 9.5e-9     # deck time after the TX restart: the wake's latency and 127 checked bits
WORD = 1e-9                # 16-bit word at 16 Gb/s
START_SETTLE = 100e-12     # the dac bridges start from 0 V and take their levels within it
UI = 62.5e-12
TCK = 2 * UI

SOURCES = ("wake_cosim.sv",)
RTL = ("tx_logic.sv", "tx_ctrl.sv", "tx_gear.sv", "prbs_gen.sv", "remap.sv", "sync2.sv", "rst_sync.sv",
       "rx_idle.sv", "lane_gate.sv")
INPUTS = ["sch_rstn", "sch_go", "tfck2", "ck2t", "rck", "ckrx", "rfck2"]
OUTPUTS = (["txen", "park"] + [f"d{j}" for j in range(7, -1, -1)] + ["a1in", "a2in", "rxgate", "sch_req", "sch_hold"])


def counts(latency_words):
    """Start counts and the stand-in's command words. seq sent the idle step in the first half of
    the block before S, ahead of the deck: the deck starts START_WORDS RX words before S with the
    TX's sideband filter holding it, and rx_idle takes it at the deck's first word clock (IDLE_AT),
    which gives the same S. The wake step goes out in the first word after S. The TX count leads the
    RX count by the lane's latency, as the marker alignment leaves them."""
    rx_start = STOP_BLOCK_END - START_WORDS
    return {"BLOCK": BLOCK, "RX_START": rx_start, "TX_START": rx_start + latency_words, "IDLE_AT": rx_start + 1,
            "WAKE_AT": STOP_BLOCK_END + 1, "STOP": STOP_BLOCK_END, "RESTART": STOP_BLOCK_END + BLOCK}


def latency_words(params):
    """Words from a TX word count to the RX count of the same word at the checker: tx_gear's held
    word and half a 2 GHz cycle to ser8's capture, ser8 to its first bit, the channel's step and
    the sampler, then PIPELINE_WORDS of the RX logic."""
    import logic
    t50 = 0.5 * (logic.step_t50(params, "step_victim_rise") + logic.step_t50(params, "step_victim_fall"))
    delay = 1.25e-9 + (params["ser_first_bit_ps"] + t50 + params["slicer_delay_ps"]) * 1e-12
    return int(round(delay / WORD)) + PIPELINE_WORDS


def bits_literal(bits):
    """A Verilog literal whose bit i is bits[i]."""
    return f"{len(bits)}'b" + "".join(str(int(b)) for b in reversed(bits))


def stream_header(c, victim, agg1, agg2, agg_start, rx_div_start):
    keys = ("RX_START", "TX_START", "IDLE_AT", "WAKE_AT")
    lines = [f"localparam int {k} = {c[k]};" for k in keys]
    lines += [f"localparam int AGG_START = {agg_start};", f"localparam int RX_DIV_START = {rx_div_start};",
              f"localparam int GATE_DELAY = {GATE_DELAY};",
              f"localparam logic [{len(victim) - 1}:0] VICTIM = {bits_literal(victim)};",
              f"localparam logic [{len(agg1) - 1}:0] AGG1 = {bits_literal(agg1)};",
              f"localparam logic [{len(agg2) - 1}:0] AGG2 = {bits_literal(agg2)};"]
    return "\n".join(lines) + "\n"


def build(d, rtl, header):
    """Compile the wake deck's logic into run folder d; returns the build's path."""
    sources = [sim.ROOT / "bench" / f for f in SOURCES] + [Path(rtl) / f for f in RTL]
    missing = [str(f) for f in sources if not f.exists()]
    if missing:
        sim.fail(f"the wake deck's logic source {', '.join(missing)} is missing")
    (Path(d) / "wake_stream.svh").write_text(header)
    out = Path(d) / "wake_cosim.vvp"
    out.unlink(missing_ok=True)
    cmd = ["iverilog", "-g2012", "-s", "wake_cosim", f"-Pwake_cosim.BLOCK={BLOCK}", "-I", str(d), "-o", str(out)]
    r = subprocess.run(cmd + [str(f) for f in sources], capture_output=True, text=True)
    if r.returncode != 0 or not out.exists():
        sim.fail(f"iverilog could not compile the wake deck's logic:\n{r.stdout}{r.stderr}")
    return out


def plan(lane, params, t_cap0, rtl, t0=100e-12):
    """The wake deck's mode: its stream starts with ser8's capture at t_cap0, the logic stops and
    restarts the TX and gates CKS, and the deck ends AFTER_RESTART past the TX's restart."""
    c = counts(latency_words(params))
    launch = 0.25e-12 * sum(params[f"ser_ck{a}_{b}_ps"] for a in ("rise", "fall") for b in ("rise", "fall"))
    gate = params["gate_delay_ps"] * 1e-12
    t_go = t_cap0 - 0.5e-9 if t_cap0 - 0.5e-9 > 2 * RESET_AT else t_cap0
    t_first = t_go + 0.5e-9 + params["ser_first_bit_ps"] * 1e-12
    # the TX restarts at its count W + 1; its first word edge comes a 2 GHz cycle after t_cap0
    t_restart = t_cap0 + (c["RESTART"] + 1 - c["TX_START"]) * WORD
    tstop = t_restart + AFTER_RESTART
    n = int(tstop / UI) + 64
    victim = prbs.prbs(7, n, prbs.SEED_VICTIM_PRBS7)
    agg1 = prbs.prbs(15, n + 64, prbs.SEED_NEIGHBOUR1_PRBS15)
    agg2 = prbs.prbs(23, n + 64, prbs.SEED_NEIGHBOUR2_PRBS23)
    # aggressor bit k leaves with victim bit k - 16, as in the full-rate deck
    edge = t0 + gate + TCK / 2 * (int((t_go - t0 - gate) / (TCK / 2)) + 1)
    agg_start = int(round((edge + launch - t_first) / UI)) + 16 - 1
    if agg_start < 0:
        agg1, agg2 = [0] * -agg_start + agg1, [0] * -agg_start + agg2
        agg_start = 0
    extend_clock(lane, tstop)
    header = stream_header(c, victim, agg1, agg2, agg_start, 0)
    vvp = build(lane.d, rtl, header)
    return {"kind": "wake", "scheme": c, "t_first": t_first, "t_go": t_go, "launch": launch, "tstop": tstop,
            "vvp": str(vvp), "sent": victim, "data_times": [], "t_restart_estimate": t_restart}


def extend_clock(lane, tstop):
    """CK8T's jitter draws, from the same seed, on to the wake deck's end. The first draws stay as
    they are, so every deck's clock is unchanged over its own length."""
    import random
    import lane as lanebench
    n = 2 * int((tstop - lanebench.T0) / TCK + 8)
    if len(lane.jit) < n:
        rng = random.Random(lanebench.SEED_CLOCK_JITTER)
        lane.jit = [rng.gauss(0.0, lanebench.RJ_RMS) for _ in range(n)]


def deck_lines(lane, mode):
    """The co-simulated logic and its bridges: the deck's clocks in, the TX gate enable, park,
    ser8's words, the aggressors' bits and CKS's gate level out."""
    vdd = lane.vdd
    rst = sim_pwl([(0.0, vdd), (2e-12, vdd), (7e-12, 0.0), (RESET_AT, 0.0), (RESET_AT + 15e-12, vdd)])
    go = sim_pwl([(0.0, 0.0), (mode["t_go"], 0.0), (mode["t_go"] + 15e-12, vdd)])
    ins = [n for n in INPUTS if n != "rck"]
    L = [f"Bsch_rstn sch_rstn 0 {rst}", f"Bsch_go sch_go 0 {go}",
         # bridges and d_cosim default to 1 ns of delay
         f".model sch_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
         # the aggressors' bits leave a root edge as late as ser8's
         f".model sch_adc_root adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
         f"rise_delay={mode['launch'] - 2e-12:.4g} fall_delay={mode['launch'] - 2e-12:.4g}",
         f".model sch_dac dac_bridge out_low=0 out_high={vdd:.6g} out_undef=0 t_rise=5e-12 t_fall=5e-12",
         f".model sch_dac_bits dac_bridge out_low=0 out_high={vdd:.6g} out_undef=0 t_rise=20e-12 t_fall=20e-12",
         f'.model sch_logic d_cosim simulation="ivlng" sim_args=["{sim.cosim_file(lane.d, mode["vvp"])}"] delay=1e-12',
         f"Asch_in [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] sch_adc",
         "Asch_root [rck] [d_rck] sch_adc_root",
         f"Asch [{' '.join('d_' + n for n in INPUTS)}] [{' '.join('d_' + n for n in OUTPUTS)}] sch_logic"]
    bits = ["a1in", "a2in"]
    L.append(f"Asch_out [{' '.join('d_' + n for n in OUTPUTS if n not in bits)}] "
             f"[{' '.join(n for n in OUTPUTS if n not in bits)}] sch_dac")
    L.append(f"Asch_bits [{' '.join('d_' + n for n in bits)}] [{' '.join(bits)}] sch_dac_bits")
    return L


def sim_pwl(points):
    points = list(points) + [(1.0, points[-1][1])]
    return "V=pwl(time, " + ", ".join(f"{t:.12g}, {v}" for t, v in points) + ")"


# ---- the scheme on a short deck: tx_clk and ser8, rx_fck on an ideal tap pair ----------------
SHORT_SAVES = ["v(rck)", "v(ck2t)", "v(ser_q)", "v(txen)", "v(park)", "v(rxgate)", "v(rxen)", "v(ckt)", "v(sch_req)"]


def level_changes(t, v, vdd, after=START_SETTLE):
    """Falling and rising crossings of a logic level after the bridges' start from 0 V."""
    keep = lambda x: x[x > after]  # noqa: E731
    return keep(sim.crossings(t, v, vdd / 2, -1)), keep(sim.crossings(t, v, vdd / 2, +1))


def gate_figures(t, col, vdd, tck=TCK):
    """Stopped cycles of the TX root and of the tap-gated clock (rxen low, counted on the taps),
    and the logic's pause in words from tx_ck_en's low time."""
    rck = sim.crossings(t, col["v(rck)"], vdd / 2, +1)
    gaps = sorted(zip(*[rck[:-1], rck[1:]]), key=lambda e: e[0] - e[1])
    if len(rck) < 3:
        sim.fail("the TX root clock toggles too few times")
    a, b = gaps[0]
    en_f, en_r = level_changes(t, col["v(txen)"], vdd)
    rx_f, rx_r = level_changes(t, col["v(rxen)"], vdd)
    if len(en_f) != 1 or len(en_r) != 1 or len(rx_f) != 1 or len(rx_r) != 1:
        sim.fail("the logic's TX enable or the lane's gate did not fall and rise exactly once")
    ckt = sim.crossings(t, col["v(ckt)"], vdd / 2, +1)
    return {"tx_stopped_cycles": int(round((b - a) / tck)) - 1,
            "rx_gated_cycles": int(((ckt > rx_f[0]) & (ckt < rx_r[0])).sum()),
            "pause_words": (en_r[0] - en_f[0]) / WORD,
            "t_stop": float(a), "t_restart": float(b), "t_gate": float(rx_f[0]), "t_ungate": float(rx_r[0])}


def ser_bits(t, col, vdd, launch, ui=UI):
    """ser8's output bit on every root edge, read half a UI after its launch."""
    edges = np.sort(np.concatenate([sim.crossings(t, col["v(rck)"], vdd / 2, s) for s in (+1, -1)]))
    ts = edges + launch + ui / 2
    ts = ts[ts < t[-1]]
    return (np.interp(ts, t, col["v(ser_q)"]) > vdd / 2).astype(int), ts


def stream_errors(got, sent, first=None):
    """Errors of a received bit run against the stream it is a piece of: aligned on its first 32
    bits after `first` (default the first 1), then every later bit compared. (errors, bits, offset)"""
    got = np.asarray(got, int)
    sent = np.asarray(sent, int)
    k0 = int(np.argmax(got == 1)) if first is None else first
    if got[k0] != 1 and first is None:
        sim.fail("the received run holds no 1")
    if len(got) - k0 < 32:
        sim.fail("too few received bits to align on")
    key = got[k0:k0 + 32]
    hits = [o for o in range(len(sent) - 32) if np.array_equal(sent[o:o + 32], key)]
    if not hits:
        sim.fail("the received run matches the sent stream nowhere")
    o = hits[0] - k0
    n = min(len(got), len(sent) - o)
    seg = got[k0:n]
    return int((seg != sent[o + k0:o + n]).sum()), len(seg), o


def short_deck(d, params_file, rtl):
    import lane as lanebench
    import model
    params = model.read_values(params_file)
    ln = lanebench.Lane(d)
    vdd = ln.vdd
    ck2r = ln.clock_prerun()
    ck2r = ck2r[ck2r > 300e-12]
    mode = plan(ln, params, float(ck2r[0]), rtl)
    body = (["Bhalf_tx half_tx 0 V=0"] + ln.tx_clock_lines(wake=True)
            + ["Xser d0 d1 d2 d3 d4 d5 d6 d7 rck rckb den drs ser_q ck2t ck2tb vdd_tx 0 ser8",
               "Cld ser_q 0 {2f*cscale}", "Cpark park 0 {1f*cscale}", "Ca1 a1in 0 {1f*cscale}", "Ca2 a2in 0 {1f*cscale}",
               # an ideal tap pair and CKRX on CK8T itself
               "Vckt ckt ck8 0", "Vckbt ckbt ck8b 0", "Vckrx ckrx ck8 0",
               "Xfk ckt ckbt rxgate rfck2 rxen vdd_rfck 0 rx_fck", "Cl_rfck2 rfck2 0 {2f*cscale}", "Crxen rxen 0 {2f*cscale}"]
            + deck_lines(ln, mode) + ln.ic_lines(rx=False, wake=True)
            + [sim.div2_ic("xfk.xf4", ln.div_start["fck4"]),
               sim.div2_ic("xfk.xf2", ln.div_start["fck2"], ln.div_start["fck4"] == 1), sim.ck_dff_ic("xfk.xr", 1, 1)])
    sim.run(d, "wake_short", ln.deck("wake scheme on tx_clk, ser8 and rx_fck", body, mode["tstop"], SHORT_SAVES,
                                     "wake_short.dat"))
    (Path(d) / "wake_short.json").write_text(json.dumps(mode))
    measure_short(d, ln.vdd)


def measure_short(d, vdd):
    path = Path(d) / "wake_short.json"
    if not path.exists():
        sim.fail(f"{path} is missing: no short deck to measure in {d}")
    mode = json.loads(path.read_text())
    t, V = sim.wrdata(Path(d) / "wake_short.dat")
    if V.shape[1] != len(SHORT_SAVES):
        sim.fail(f"wake_short.dat holds {V.shape[1]} vectors, not {len(SHORT_SAVES)}")
    col = {n: V[:, i] for i, n in enumerate(SHORT_SAVES)}
    g = gate_figures(t, col, vdd)
    bits, ts = ser_bits(t, col, vdd, mode["launch"])
    # ser8's first two words carry its start-up state
    errors, n, _ = stream_errors(bits[16:], mode["sent"])
    after = int((ts > g["t_restart"]).sum())
    for k in ("tx_stopped_cycles", "rx_gated_cycles", "pause_words"):
        sim.figure(f"short_{k}", g[k])
    sim.figure("short_ser_errors", errors)
    sim.figure("short_ser_bits", n)
    sim.figure("short_ser_bits_after_restart", after)
    sim.figure("short_sim_ns", mode["tstop"] * 1e9)


# ---- the lane's wake deck, measured on its own words ------------------------------------------
def wake_stream_check(S, sent, n_align, least_park=16, longest_run=7):
    """The demultiplexer words of the wake deck as one bit run, aligned on its first n_align words,
    with the pause cut out: the stream must then run on exactly, no word lost or repeated. The
    pause is the longest stretch of at least least_park zeros (the park) with the runs of one level
    longer than the PRBS's longest run (longest_run) that join it: before the park and after it
    the pad holds ser8's last bit. The data may end and resume up to longest_run bits inside that
    stretch, and the cut takes the ends with the fewest errors, so a word lost or repeated at the
    wake leaves the rest of the run misaligned and counts. Returns errors and bits before and after
    the cut, and the cut's length."""
    import lane
    sent = np.asarray(sent, int)
    S = np.asarray(S, int)
    _, _, offs, mism = lane.check_words(S[:, :n_align], sent, n_align)
    base = min(offs)
    pos = sorted(o - base for o in offs)
    if pos != list(range(8)):
        sim.fail(f"wake check: the outputs carry bit positions {pos}, not one word of eight")
    n = S.shape[1]
    run = np.zeros(8 * n, int)
    for j, o in enumerate(offs):
        run[o - base + 8 * np.arange(n)] = S[j]

    # runs of one level: (start, length, level)
    edges = np.concatenate([[0], np.nonzero(np.diff(run))[0] + 1, [len(run)]])
    runs = [(int(a), int(b - a), int(run[a])) for a, b in zip(edges[:-1], edges[1:])]
    parks = [k for k, r in enumerate(runs) if r[2] == 0 and r[1] >= least_park]
    if not parks:
        sim.fail(f"wake check: no stretch of {least_park} parked zeros in the received run")
    k0 = k1 = max(parks, key=lambda k: runs[k][1])
    while k0 > 0 and runs[k0 - 1][1] > longest_run:
        k0 -= 1
    while k1 < len(runs) - 1 and runs[k1 + 1][1] > longest_run:
        k1 += 1
    r0, r1 = runs[k0][0], runs[k1][0] + runs[k1][1]
    if r0 < 8 * n_align:
        sim.fail("wake check: the pause begins inside the alignment words")
    best = None
    for a in range(r0, min(r0 + longest_run, r1) + 1):
        for b in range(max(r1 - longest_run, a), r1 + 1):
            got = np.concatenate([run[:a], run[b:]])
            idx = base + np.arange(len(got))
            ok = idx < len(sent)
            wrong = got[ok] != sent[idx[ok]]
            pre, post = wrong[:a], wrong[a:]
            if best is None or int(wrong.sum()) < best[0]:
                best = (int(wrong.sum()), int(pre.sum()), len(pre), int(post.sum()), len(post), b - a)
    if best[4] == 0:
        sim.fail("wake check: no transmitted bit after the pause")
    return {"pre_errors": best[1], "pre_bits": best[2], "post_errors": best[3], "post_bits": best[4],
            "parked_bits": best[5], "align_mismatches": mism}


def measure_wake(d, n_align=10):
    """The lane run's wake deck in folder d: the stops, the logic's pause and the stream across it."""
    import lane
    run = json.loads((Path(d) / "lane_run.json").read_text()) if (Path(d) / "lane_run.json").exists() else None
    if not run or "lane_wake" not in run.get("modes", {}):
        sim.fail(f"{d} holds no lane run with a wake deck")
    ln = lane.Lane(Path(d))
    info, t, col = lane.load_mode(ln, run, "lane_wake")
    vdd = ln.vdd
    m = info["mode"]
    if "scheme" not in m:
        sim.fail("the saved wake deck does not run the logic's idle scheme")
    tx_gap = lane.clock_gap(sim.crossings(t, col["v(rck)"], vdd / 2, +1), TCK)
    rx_gap = lane.clock_gap(sim.crossings(t, col["v(cks)"], vdd / 2, +1), TCK)
    en_f, en_r = level_changes(t, col["v(txen)"], vdd)
    if len(en_f) != 1 or len(en_r) != 1:
        sim.fail("the logic's TX enable did not fall and rise exactly once")
    t_settle = max(lane.T0 + 12 * TCK, m["t_first"] + 24 * UI)
    f2 = sim.crossings(t, col["v(ck2)"], vdd / 2, -1)
    ck = f2[(f2 > t_settle) & (f2 < t[-1] - 4 * TCK)]
    S = lane.demux_samples(t, [col[f"v(q{j})"] for j in range(8)], ck, vdd / 2)
    r = wake_stream_check(S, m["sent"], n_align)
    f = sim.figure
    f("scheme_wake_errors", r["post_errors"])
    f("scheme_wake_bits", r["post_bits"])
    f("scheme_wake_pre_errors", r["pre_errors"])
    f("scheme_wake_pre_bits", r["pre_bits"])
    f("scheme_wake_parked_bits", r["parked_bits"])
    f("scheme_wake_tx_idle_cycles", tx_gap[2])
    f("scheme_wake_rx_idle_cycles", rx_gap[2])
    f("scheme_wake_idle_words", min(tx_gap[2], rx_gap[2]) / 8)
    f("scheme_wake_pause_words", (en_r[0] - en_f[0]) / WORD)
    # the gate inside the pause: CKS's stop after the root's, its restart before the root's
    f("scheme_wake_gate_lead_words", (rx_gap[0] - tx_gap[0]) / WORD)
    f("scheme_wake_gate_lag_words", (tx_gap[1] - rx_gap[1]) / WORD)
    f("scheme_wake_sim_ns", t[-1] * 1e9)


def main():
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run-dir", required=True, help="run folder")
    ap.add_argument("--params", help="block parameters (model_params.txt of a lane run) for the short deck")
    ap.add_argument("--rtl", default=str(sim.ROOT / "rtl"), help="folder of the lane logic")
    ap.add_argument("--measure-lane", action="store_true", help="measure the wake deck of the lane run in the run folder")
    ap.add_argument("--measure-only", action="store_true", help="measure the short deck already in the run folder")
    args = ap.parse_args()
    d = sim.run_dir(Path(args.run_dir))
    if args.measure_lane:
        measure_wake(d)
        return
    if args.measure_only:
        import lane
        sim.account_saved(d, "wake_short")
        measure_short(d, lane.Lane(d).vdd)
    elif not args.params:
        sim.fail("the short deck needs --params")
    else:
        short_deck(d, args.params, args.rtl)
    sim.figure("short_cpu_s", sim.CPU.get("wake_short", 0.0))
    sim.cost_figures()


if __name__ == "__main__":
    main()
