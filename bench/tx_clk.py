#!/usr/bin/env python3
"""Bench `tx_clk`: the TX clock chains from reset, the gate enable's retime windows, stop and restart."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import sim  # noqa: E402
from tx import handoff  # noqa: E402

CELLS = ["div2", "ser2", "ck_mux2", "ck_gate", "ck_dff", "inv"]
T = 125e-12                # CK8T period
UI = T / 2
EDGE = 15e-12 / 0.8        # CK8T 0-100 % ramp (15 ps 10-90 %), as the lane deck's
T_RESET = 0.53e-9          # the die's reset released, off every CK8T edge
LOGIC_EDGE = 15e-12        # the logic's outputs, 0-100 %
# tx_ck_en after tx_fck2 rising: the flow's slow figure for the stop (the late extreme) and a bound
# of 0 ps for the restart (the early extreme), since the logic's flop launches after its own clock
LAUNCH_MAX = 99e-12
LAUNCH_MIN = 0.0
BYTE_DELAY = 50e-12        # the bench's bytes after tx_ck2 falling
MAX_STEP = 1e-12
# divider start states (.ic), gated then free: XH, ser8's pair and their twins, chosen unequal
STARTS = {"full": ((1, 1, 0), (0, 0, 1)), "half": ((0, 1, 1), (1, 0, 0))}
# stop requests (on, off), the die's reset inside the second pause (low, high) and the logic's speed
# select, ns; the reset ends the full-rate deck's second pause, and that request ends before the
# stop flop's first edge after the release
PLAN = {"full": {"stop": [(2.2, 3.7), (5.1, 7.2)], "reset": (6.25, 6.65), "half_on": None, "tstop": 8.6},
        "half": {"stop": [(3.6, 6.6)], "reset": None, "half_on": 1.35, "tstop": 10.6}}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def ck8_lines(vdd, tstop):
    """CK8T and its complement, rising at k T (50 %), linear ramps."""
    n = int(tstop / T) + 2
    p, pb = [(0.0, 0.0)], [(0.0, vdd)]
    for k in range(1, n):
        r, f = k * T, k * T + UI
        p += [(r - EDGE / 2, 0.0), (r + EDGE / 2, vdd), (f - EDGE / 2, vdd), (f + EDGE / 2, 0.0)]
        pb += [(r - EDGE / 2, vdd), (r + EDGE / 2, 0.0), (f - EDGE / 2, 0.0), (f + EDGE / 2, vdd)]
    return [f"Vck ck 0 {pwl(p)}", f"Vckb ckb 0 {pwl(pb)}"]


def level_source(name, node, vdd, steps, edge=20e-12):
    """A level starting low, changed at each time in steps (ns), alternating high and low."""
    pts, v = [(0.0, 0.0)], 0.0
    for t in steps:
        t = t * 1e-9
        pts += [(t, v), (t + edge, vdd - v)]
        v = vdd - v
    return f"V{name} {node} 0 {pwl(pts)}"


def logic_lines(vdd):
    """The logic's stand-in, in XSPICE: the stop flop on tx_fck2 rising takes the bench's request on
    the edge halfway through each free word (the word count and its phase leave reset with the
    synchronised reset, as tx_logic's do), and drives tx_ck_en LAUNCH_MAX after tx_fck2 when it
    stops and LAUNCH_MIN after it when it restarts. ser8's bytes mark the word's second half on d6
    (d7 is always 1), so q carries ones at bits 7, 14 and 15 of every word."""
    ramp = LOGIC_EDGE
    # adc 1 ps, the dac's half ramp and a 1.25 ps step of the digital event queue (measured)
    late = lambda d: max(d - 1e-12 - ramp / 2 - 1.25e-12, 1e-13)  # noqa: E731
    g = "rise_delay=1e-13 fall_delay=1e-13"
    return [
        f".model lb_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
        f".model lb_dac dac_bridge out_low=0 out_high={vdd:.6g} t_rise={ramp:.4g} t_fall={ramp:.4g}",
        f".model lb_inv d_inverter {g}",
        f".model lb_and d_and {g}",
        f".model lb_or d_or {g}",
        f".model lb_tog d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 {g}",
        f".model lb_stop d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 "
        f"rise_delay={late(LAUNCH_MAX):.4g} fall_delay={late(LAUNCH_MIN):.4g}",
        f".model lb_byte d_dff clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 "
        f"rise_delay={BYTE_DELAY:.4g} fall_delay={BYTE_DELAY:.4g}",
        "Alb_in [fck2 ck2t rst_sync_n req] [lb_fck2 lb_ck2t lb_rstn lb_req] lb_adc",
        "Alb_rst lb_rstn lb_rst lb_inv",
        # free word phase: 1 on the edge that starts a word
        "Alb_ws lb_wsn lb_fck2 lb_rst null lb_ws lb_wsn lb_tog",
        # the stop flop keeps its value at word starts and takes the request halfway through the word
        "Alb_keep [lb_ws lb_stop] lb_keep lb_and",
        "Alb_take [lb_wsn lb_req] lb_take lb_and",
        "Alb_next [lb_keep lb_take] lb_next lb_or",
        "Alb_stop lb_next lb_fck2 null lb_rst lb_stop null lb_stop",
        "Alb_en lb_stop lb_en lb_inv",
        # bytes: low half after the first tx_ck2 edge of a word, high half after the second
        "Alb_ck2n lb_ck2t lb_ck2tn lb_inv",
        "Alb_half lb_hn lb_ck2t null lb_rst lb_h lb_hn lb_tog",
        "Alb_d6 lb_hn lb_ck2tn null lb_rst lb_d6 null lb_byte",
        "Alb_out [lb_en lb_d6] [en d6] lb_dac",
    ]


def deck(d, speed, corner_pre, vdd):
    plan = PLAN[speed]
    tstop = plan["tstop"] * 1e-9
    reset = [T_RESET * 1e9] + (list(plan["reset"]) if plan["reset"] else [])
    req = [t for pair in plan["stop"] for t in pair]
    gated, free = STARTS[speed]
    L = [f"* tx_clk bench: {speed}, the chains from unequal start states, two stops", corner_pre,
         f".include {sim.ROOT / 'spice' / 'ser8.sp'}", f".include {sim.ROOT / 'spice' / 'tx_root.sp'}",
         f".include {sim.ROOT / 'spice' / 'tx_clk.sp'}",
         "Vdd vdd 0 {vdd}", *ck8_lines(vdd, tstop),
         level_source("rst", "rst_n", vdd, reset), level_source("req", "req", vdd, req),
         level_source("half", "half", vdd, [plan["half_on"]]) if plan["half_on"] else "Vhalf half 0 0",
         "Vd7 d7 0 {vdd}", *[f"Vd{k} d{k} 0 0" for k in range(6)],
         "Xtc ck ckb rst_n en half rck rckb fck2 rst_sync_n div_en div_rst vdd vdd 0 tx_clk",
         "Xser d0 d1 d2 d3 d4 d5 d6 d7 rck rckb div_en div_rst q ck2t ck2tb vdd 0 ser8",
         # the logic's clock and reset pins and tx_drv's input, as stated loads
         "Cq q 0 {2f*cscale}", "Cfck2 fck2 0 {2f*cscale}", "Cck2t ck2t 0 {2f*cscale}", "Crsn rst_sync_n 0 {2f*cscale}",
         *logic_lines(vdd),
         *[f"Cw_top_{n} {n} 0 {{0.15f*wire*cscale}}" for n in
           ("ck", "ckb", "rst_n", "en", "half", "req", "rck", "rckb", "fck2", "rst_sync_n", "rst_sync", "q", "ck2t",
            "ck2tb", "d6", "d7")],
         sim.div2_ic("xtc.xroot.xh", gated[0]), sim.div2_ic("xser.xdiv4", gated[1]), sim.div2_ic("xser.xdiv2", gated[2]),
         sim.div2_ic("xtc.xhf", free[0]), sim.div2_ic("xtc.xf4", free[1]), sim.div2_ic("xtc.xf2", free[2]),
         ".option rshunt=1e10",
         ".control",
         # uic: every flop starts at 0 V, as at power-up, and the dividers from their .ic states
         f"tran 1p {tstop:.4e} 0 {MAX_STEP:.3e} uic",
         f"wrdata {d / f'tx_clk_{speed}.txt'} {' '.join(SAVES)}",
         f"echo {sim.DONE}", ".endc", ".end", ""]
    return "\n".join(L)


SAVES = ["v(ck)", "v(rck)", "v(ck2t)", "v(fck2)", "v(xtc.froot)", "v(xtc.fck4)", "v(xser.ck4)", "v(en)",
         "v(xtc.stop_in)", "v(xtc.p1)", "v(xtc.r1)", "v(xtc.r2)", "v(xtc.b0)", "v(xtc.bm)", "v(xtc.enr)", "v(q)",
         "v(rst_sync_n)", "v(div_en)", "v(div_rst)", "v(xtc.half_r)", "v(xtc.xroot.g8)", "v(rst_n)"]


# ---- what the flops and latches need --------------------------------------------------------------
NEED_OFFSETS = [x * 1e-12 for x in range(-30, 22, 2)]   # data edge after the capturing edge
NEED_READ = 60e-12                                        # outcome read this long after that edge


def need_schedule():
    """Capturing CK8T rising edges and data offsets: each offset twice, once for each direction."""
    xs = [x for x in NEED_OFFSETS for _ in (0, 1)]
    return [(2 + 2 * i) * T for i in range(len(xs))], xs


def need_deck(d, corner_pre, vdd):
    """ck_dff (capturing on ck rising), the gate's enable latch (closing on CK8T falling) and a
    divider's enable (taken on ck rising), each fed an edge that walks through its capturing edge."""
    caps, xs = need_schedule()
    tstop = caps[-1] + 2 * T
    src = {}
    for name, shift in (("d", 0.0), ("eg", UI), ("ed", 0.0)):
        pts, val = [(0.0, 0.0)], 0.0
        for c, x in zip(caps, xs):
            te = c + shift + x
            pts += [(te - 5e-12, val), (te + 5e-12, vdd - val)]
            val = vdd - val
        src[name] = f"V{name} {name} 0 {pwl(pts)}"
    L = ["* tx_clk bench: what ck_dff, the gate's latch and div2's enable need", corner_pre,
         "Vdd vdd 0 {vdd}", *ck8_lines(vdd, tstop), *src.values(),
         "Xff d ck ckb 0 q qb vdd 0 ck_dff", "Cq q 0 {1f*cscale}",
         "Xg ckb ck eg g8b g8 vdd 0 ck_gate", "Cg8 g8 0 {3f*cscale}", "Cg8b g8b 0 {3f*cscale}",
         "Xdv ck ckb ed 0 dq dqb vdd 0 div2", "Cdq dq 0 {5f*cscale}", "Cdqb dqb 0 {5f*cscale}",
         *[f"Cw_top_{n} {n} 0 {{0.15f*wire*cscale}}" for n in ("ck", "ckb", "d", "eg", "ed", "q", "qb", "g8",
                                                              "g8b", "dq", "dqb")],
         sim.div2_ic("xdv", 0),
         ".option rshunt=1e10", ".control", f"tran 1p {tstop:.4e} 0 {MAX_STEP:.3e} uic",
         f"wrdata {d / 'tx_clk_need.txt'} v(q) v(g8) v(dq)", f"echo {sim.DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def capture_boundary(xs, captured):
    """Setup and hold need (s) from captures at walked data offsets (data edge after the capturing
    edge): the need for setup is minus the latest offset up to which every edge was taken, and
    the need for hold the earliest offset from which none was."""
    xs, captured = np.asarray(xs, float), np.asarray(captured, bool)
    if len(xs) < 2 or len(xs) != len(captured) or np.any(np.diff(xs) <= 0):
        raise ValueError("capture_boundary: offsets must rise and pair with the outcomes")
    if not captured[0] or captured[-1]:
        raise ValueError("capture_boundary: the walk does not cross the capturing edge")
    taken = xs[np.argmin(captured) - 1]
    missed = xs[len(xs) - np.argmax(captured[::-1])]
    return -float(taken), float(missed)


def need_measure(d, vdd):
    """(setup need, hold need) of each element and data direction, s."""
    t, v = sim.wrdata(d / "tx_clk_need.txt")
    caps, xs = need_schedule()
    h = vdd / 2
    out = {}
    for col, name in ((0, "ck_dff"), (1, "gate_latch"), (2, "div2_en")):
        rows = {"rise": [], "fall": []}
        for i, (c, x) in enumerate(zip(caps, xs)):
            rising = i % 2 == 0
            if name == "ck_dff":
                ok = (np.interp(c + NEED_READ, t, v[:, col]) > h) == rising
            elif name == "gate_latch":
                # the gate passes CK8T's fall once its enable is high: g8 low after it
                ok = (np.interp(c + UI + NEED_READ, t, v[:, col]) < h) == rising
            else:
                # an enabled divider toggles on the edge
                before, after = np.interp(c - 10e-12, t, v[:, col]), np.interp(c + NEED_READ, t, v[:, col])
                ok = ((before > h) != (after > h)) == rising
            rows["rise" if rising else "fall"].append((x, ok))
        for way, r in rows.items():
            out[(name, way)] = capture_boundary([a for a, _ in r], [b for _, b in r])
    return out


# ---- measurements ---------------------------------------------------------------------------------
def in_step(a, b, t_from, t_to):
    """Largest distance (s) from each edge of a in [t_from, t_to] to the nearest edge of b."""
    a, b = np.asarray(a, float), np.sort(np.asarray(b, float))
    a = a[(a >= t_from) & (a <= t_to)]
    if len(a) == 0 or len(b) < 2:
        raise ValueError("in_step: no edges to compare")
    i = np.clip(np.searchsorted(b, a), 1, len(b) - 1)
    return float(np.max(np.minimum(np.abs(a - b[i - 1]), np.abs(b[i] - a))))


def pulse_widths(rises, falls):
    """Widths (s) of every whole high pulse (rise to next fall) and low pulse (fall to next rise)."""
    rises, falls = np.sort(np.asarray(rises, float)), np.sort(np.asarray(falls, float))
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError("pulse_widths: the clock toggles too few times")
    j = np.searchsorted(falls, rises)
    high = falls[j[j < len(falls)]] - rises[j < len(falls)]
    j = np.searchsorted(rises, falls)
    low = rises[j[j < len(rises)]] - falls[j < len(rises)]
    return high, low


def gaps(rises, period, least=3):
    """Stops of a clock: (last rising edge before, first after, rising edges left out) for every
    spacing of at least `least` periods, in time order."""
    rises = np.sort(np.asarray(rises, float))
    out = []
    for a, b in zip(rises[:-1], rises[1:]):
        n = int(round((b - a) / period)) - 1
        if n >= least - 1:
            out.append((float(a), float(b), n))
    return out


def high_run(t, q, level, t_stop, t_probe, ui):
    """Bits of the run of ones that q holds through a stop: q must be high at t_probe, and the run
    began at q's last rising crossing before it; bits launched up to the root edge at t_stop."""
    if np.interp(t_probe, t, q) <= level:
        return 0
    r = sim.crossings(t, q, level, +1)
    r = r[r < t_probe]
    if not len(r):
        raise ValueError("high_run: q never rose before the stop")
    return int(round((t_stop - r[-1]) / ui)) + 1


def word_phase(edge, word_starts, period, word):
    """Root periods from the latest word-start edge at or before `edge`, modulo one word."""
    word_starts = np.sort(np.asarray(word_starts, float))
    before = word_starts[word_starts <= edge + period / 4]
    if not len(before):
        raise ValueError("word_phase: no word start before the edge")
    return int(round((edge - before[-1]) / period)) % word


def window(data, captures, t_from, t_to):
    """Setup and hold (s) of the data crossings in [t_from, t_to] at the capture edges: the
    smaller of each over those crossings."""
    data = np.asarray(data, float)
    data = data[(data >= t_from) & (data <= t_to)]
    if not len(data):
        raise ValueError("window: no data edge in the interval")
    su, ho = handoff(data, captures)
    return float(su.min()), float(ho.min())


def last_before(edges, t):
    e = np.asarray(edges, float)
    e = e[e < t]
    if not len(e):
        raise ValueError("no edge before the time asked")
    return float(e[-1])


def measure(d, speed, vdd):
    t, v = sim.wrdata(d / f"tx_clk_{speed}.txt")
    col = dict(zip([s[2:-1] for s in SAVES], v.T))
    h = vdd / 2
    up = lambda n: sim.crossings(t, col[n], h, +1)  # noqa: E731
    dn = lambda n: sim.crossings(t, col[n], h, -1)  # noqa: E731
    root = T if speed == "full" else 2 * T
    word = 8
    out = {}
    ck_up, ck_dn = up("ck"), dn("ck")
    froot_up, rck_up, fck2_up, ck2t_up = up("xtc.froot"), up("rck"), up("fck2"), up("ck2t")

    # each release of the dividers' enable, against their first clock edges; the preset and the
    # logic's reset leave one CK8T period earlier
    rst_low = dn("rst_n")
    releases = up("div_en")
    releases = releases[releases > T_RESET]
    rst_up = up("rst_n")
    if len(releases) != len(rst_up):
        raise ValueError(f"the die's reset rose {len(rst_up)} times and the dividers' enable {len(releases)}")
    preset_off, logic_up = dn("div_rst"), up("rst_sync_n")
    for k, t_rel in enumerate(releases):
        tag = "release" if k == 0 else f"release{k + 1}"
        off = preset_off[(preset_off < t_rel) & (preset_off > t_rel - 2 * T)]
        logic = logic_up[(logic_up < t_rel) & (logic_up > t_rel - 2 * T)]
        if len(off) != 1 or len(logic) != 1:
            raise ValueError(f"{tag}: the preset or the logic's reset did not end once in the cycle ahead of the release")
        out[f"{tag}_logic_lead_ps"] = (fck2_up[fck2_up > t_rel][0] - logic[0]) * 1e12
        su = [handoff([t_rel], e)[0][0] for e in (froot_up, rck_up)]
        ho = [handoff([t_rel], e)[1][0] for e in (froot_up, rck_up)]
        out[f"{tag}_setup_ps"] = min(su) * 1e12
        out[f"{tag}_hold_ps"] = min(ho) * 1e12
        out[f"{tag}_preset_off_lead_ps"] = (froot_up[froot_up > t_rel][0] - off[0]) * 1e12
        out[f"{tag}_after_ck8_fall_ps"] = (t_rel - last_before(ck_dn, t_rel)) * 1e12

    # stops of the gated root; a stop that the die's reset ended is reported on its own
    resets = [(a, releases[releases > a][0]) for a in rst_low if a > T_RESET]
    found = gaps(rck_up, root)
    stops, by_reset = [], []
    for a, b, n in found:
        (by_reset if any(lo <= b <= hi + 2 * root for lo, hi in resets) else stops).append((a, b, n))
    out["stops"] = len(stops)
    out["stops_ended_by_reset"] = len(by_reset)

    # chains in step: every tx_ck2 rising edge near a tx_fck2 one, away from starts and stops
    t_start = releases[0] + 2 * root
    if speed == "half":
        hr = up("xtc.half_r")
        if not len(hr):
            raise ValueError("the speed select never rose")
        t_start = hr[0] + 4 * root
    marks = sorted([(a, b + 2 * root) for a, b, _ in found] + [(lo, hi + 2 * root) for lo, hi in resets])
    spans, lo_t = [], t_start
    for a, b in marks:
        if a > lo_t:
            spans.append((lo_t, a))
        lo_t = max(lo_t, b)
    spans.append((lo_t, t[-1] - root))
    out["in_step_ps"] = max(in_step(ck2t_up, fck2_up, a, b) for a, b in spans if b - a > 4 * root) * 1e12
    out["in_step_spans"] = sum(1 for a, b in spans if b - a > 4 * root)
    steady = fck2_up[fck2_up > t_start]
    out["fck2_after_root_ps"] = float(np.mean([x - last_before(froot_up, x) for x in steady])) * 1e12
    steady = froot_up[froot_up > t_start]
    out["root_after_ck8_ps"] = float(np.mean([x - last_before(ck_up, x - 2e-12) for x in steady])) * 1e12

    # the root clock's pulses from the first release on
    rck_dn = dn("rck")
    hi, lo = pulse_widths(rck_up[rck_up > releases[0]], rck_dn[rck_dn > releases[0]])
    out["rck_min_high_ps"] = float(hi.min()) * 1e12
    out["rck_min_low_ps"] = float(lo.min()) * 1e12

    q_up, q_dn = up("q"), dn("q")
    fck4_up = up("xtc.fck4")
    en_up, en_dn = up("en"), dn("en")
    for k, (a, b, n) in enumerate(stops):
        tag = f"stop{k + 1}"
        # free word grid since the latest release: a word starts on every second tx_fck2 rising edge,
        # counted from the free root edge that raised it
        t_rel = releases[releases < a][-1]
        first = fck2_up[fck2_up > t_rel]
        lead = first[0] - last_before(froot_up, first[0])
        out[f"{tag}_word_phase"] = word_phase(a, first[0::2] - lead, root, word)
        out[f"{tag}_pause_words"] = n / word
        out[f"{tag}_high_run_bits"] = high_run(t, col["q"], h, a, 0.5 * (a + b), root / 2)
        # after the restart q drops for bit 0 and rises again for bit 7
        fall = q_dn[q_dn > 0.5 * (a + b)]
        rise = q_up[q_up > fall[0]] if len(fall) else []
        if not len(fall) or not len(rise):
            raise ValueError(f"{tag}: q does not move after the restart")
        out[f"{tag}_restart_low_bits"] = int(round((rise[0] - fall[0]) / (root / 2)))
        e_stop, e_go = en_dn[(en_dn < a) & (en_dn > a - 8 * root)], en_up[(en_up > a) & (en_up < b)]
        for way, e_en in (("stop", e_stop), ("restart", e_go)):
            if len(e_en) != 1:
                raise ValueError(f"{tag}: tx_ck_en made {len(e_en)} {way} edges")
            out[f"{tag}_{way}_launch_ps"] = (e_en[0] - last_before(fck2_up, e_en[0])) * 1e12
            lo_t, hi_t = e_en[0] - root / 4, e_en[0] + 6 * root
            stages = [("p", "xtc.stop_in", fck4_up), ("r1", "xtc.p1", froot_up), ("r2", "xtc.r1", froot_up)]
            if speed == "half":
                stages.append(("b0", "xtc.r2", ck_up))
            stages += [("b", "xtc.bm", ck_up), ("latch", "xtc.enr", ck_dn)]
            for name, node, caps in stages:
                su, ho = window(np.concatenate([up(node), dn(node)]), caps, lo_t, hi_t)
                out[f"{tag}_{way}_{name}_setup_ps"] = su * 1e12
                out[f"{tag}_{way}_{name}_hold_ps"] = ho * 1e12
        # the first stage's hold had the logic launched at the early extreme
        for way in ("stop", "restart"):
            out[f"{tag}_{way}_p_hold_zero_launch_ps"] = (out[f"{tag}_{way}_p_hold_ps"]
                                                         - out[f"{tag}_{way}_launch_ps"] + LAUNCH_MIN * 1e12)
    for k, (a, b, n) in enumerate(by_reset):
        out[f"reset_stop{k + 1}_root_periods"] = n
    return out


STAGES = {"p": "ck_dff", "r1": "ck_dff", "r2": "ck_dff", "b0": "ck_dff", "b": "ck_dff", "latch": "gate_latch"}


def summary(res, need):
    """Per stage the least setup and hold time over the stops and restarts, and their slack against
    what the element needs (its worse data direction); the release against the dividers' enable."""
    out = {}
    for stage, element in STAGES.items():
        for side in ("setup", "hold"):
            keys = [k for k in res if k.endswith(f"_{stage}_{side}_ps") and k.startswith("stop")]
            if stage == "p" and side == "hold":
                keys += [k for k in res if k.endswith("_p_hold_zero_launch_ps")]
            if not keys:
                continue
            worst = min(res[k] for k in keys)
            n = max(need[(element, way)][0 if side == "setup" else 1] for way in ("rise", "fall")) * 1e12
            out[f"{stage}_{side}_ps"] = worst
            out[f"{stage}_{side}_slack_ps"] = worst - n
    for side, k in (("setup", 0), ("hold", 1)):
        rel = [v for key, v in res.items() if key.startswith("release") and key.endswith(f"_{side}_ps")]
        out[f"release_{side}_slack_ps"] = min(rel) - need[("div2_en", "rise")][k] * 1e12
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run-dir", default="/tmp/ondrel_run/tx_clk")
    ap.add_argument("--corner", action="append", help="typ, slow or fast (repeatable; default all three)")
    ap.add_argument("--speed", action="append", help="full or half (repeatable; default both)")
    ap.add_argument("--events", action="store_true", help="also print each stop's and restart's own windows")
    args = ap.parse_args()
    sim.check_tools(["numpy"])
    corners = args.corner or ["typ", "slow", "fast"]
    speeds = args.speed or ["full", "half"]
    root = Path(os.environ.get("SIGNOFF_DIR", args.run_dir))
    jobs = []
    for corner in corners:
        os.environ["SIGNOFF_CORNER"] = corner
        for speed in ["need"] + speeds:
            d = root / f"{corner}_{speed}"
            d.mkdir(parents=True, exist_ok=True)
            pre = sim.preamble(d, CELLS)
            vdd = sim.corner_value("vdd")
            text = need_deck(d, pre, vdd) if speed == "need" else deck(d, speed, pre, vdd)
            jobs.append((corner, speed, d, vdd, text))
    with ThreadPoolExecutor(2) as ex:
        futs = [ex.submit(sim.run, d, f"tx_clk_{speed}", text) for corner, speed, d, vdd, text in jobs]
        for f in futs:
            f.result()
    for corner in corners:
        need_job = next(j for j in jobs if j[0] == corner and j[1] == "need")
        try:
            need = need_measure(need_job[2], need_job[3])
        except ValueError as e:
            sim.fail(f"tx_clk {corner} needs: {e}")
        for (element, way), (su, ho) in sorted(need.items()):
            sim.figure(f"{corner}_{element}_{way}_setup_need_ps", su * 1e12)
            sim.figure(f"{corner}_{element}_{way}_hold_need_ps", ho * 1e12)
        for _, speed, d, vdd, _ in (j for j in jobs if j[0] == corner and j[1] != "need"):
            try:
                res = measure(d, speed, vdd)
            except ValueError as e:
                sim.fail(f"tx_clk {corner} {speed}: {e}")
            for k, val in res.items():
                if args.events or not k.startswith("stop") or "_setup_ps" not in k and "_hold_ps" not in k:
                    sim.figure(f"{corner}_{speed}_{k}", val)
            for k, val in summary(res, need).items():
                sim.figure(f"{corner}_{speed}_{k}", val)
    sim.cost_figures()


if __name__ == "__main__":
    main()
