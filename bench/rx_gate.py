#!/usr/bin/env python3
"""Bench `rx_gate`: the lane's free clocks on pi_c2c's taps, the gate enable's retime and its windows."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
import pi as pibench  # noqa: E402
from pi_code import decode  # noqa: E402

ROOT = sim.ROOT
TCK = pibench.PERIOD
CELLS = pibench.CELLS
JOBS = int(os.environ.get("RX_GATE_JOBS", "2"))

# The logic's gate level leaves rx_slice this long after rx_fck2 rises at the port: a stated range.
# Its earliest is the clock's own edge; its latest is the TX die's tx_ck_en (99 ps after tx_fck2 at
# slow in the flow, a flop on a 2 GHz tree as rx_slice's will be) with room for the tree of a slice.
LAUNCH_MIN = 0.0
LAUNCH_MAX = 150e-12

# gate decks: name, code, the logic stand-in's launch, half speed
GATE_DECKS = (("gate_code0", 0, 10e-12, False),
              ("gate_code128", 128, 150e-12, False),
              ("gate_half", 128, 10e-12, True))
HOLD_FCK2 = 16                # rx_fck2 cycles the logic holds the gate level low
T_REQUEST = 1.6e-9            # the logic's request, after pi_c2c's coupling has settled
GATE_TSTOP = 11.2e-9
XS_RAMP = 10e-12              # the stand-in's output ramp, 0 to 100 %
GATE_PROBES = ["v(xpi.ckp)", "v(cks)", "v(ckt)", "v(xfk.fck4)", "v(fck2)", "v(en)", "v(gate)"]

# window decks: pi_c2c from an ideal sine pair standing in for pi_avg (about the swing it gives)
DRIVE_CM = 0.55
DRIVE_AMP = 0.12
WINDOW_SETTLE = 1.5e-9        # the trials start after pi_c2c's coupling settles
SWEEP_PS = np.arange(-50, 21, 2)
TRIAL_RAMP = 10e-12
PUSH_OUT = 1.1                # a capture is clean while its clock-to-output stays within 10 % of the far one's
PULSE_TOL = 0.1               # a clean CKS pulse is within 10 % of half a period, and reaches 90 % of vdd
CKQ_FAR = 10e-12              # data changes at least this long after an edge give the reference clock-to-output
WINDOW_PROBES = ["v(ckt)", "v(xfk.fck4)", "v(en)", "v(ckp)", "v(gate)", "v(fck2)", "v(ckbt)", "i(Vtp)", "i(Vtpb)"]


class GateError(ValueError):
    pass


SAVED = {"measure_only": False}


def run(d, name, deck):
    """Run a deck, or with --measure-only take the one saved in the run folder."""
    if SAVED["measure_only"]:
        if not (Path(d) / f"{name}.dat").exists():
            sim.fail(f"{Path(d) / name}.dat is missing: no saved run of deck {name} to measure")
        sim.account_saved(d, name)
    else:
        sim.run(d, name, deck)


def need(cond, msg):
    if not cond:
        raise GateError(msg)


# ---- extraction: pure functions on edge times -----------------------------------------------------
def latest(edges, t):
    """The latest edge at or before t, or None."""
    edges = np.asarray(edges, float)
    k = np.searchsorted(edges, t, side="right") - 1
    return float(edges[k]) if k >= 0 else None


def delays_after(events, causes, window):
    """Each event's delay after the latest cause before it; every delay must lie in [0, window)."""
    out = []
    for e in events:
        c = latest(causes, e)
        need(c is not None and 0 <= e - c < window, f"an edge at {e * 1e12:.1f} ps has no cause within "
             f"{window * 1e12:.0f} ps before it")
        out.append(e - c)
    return np.array(out)


def fck4_after_cks(fck4_edges, ckt_rises, cks_rises, period=TCK):
    """Delay of each fck4 edge after the CKS rising edge of the root cycle whose tap edge toggled it:
    the tap edge is the latest before the fck4 edge, and CKS's edge is the nearest to that tap edge
    within half a period. Edges whose root cycle has no CKS edge (the gate stopped it) are left out."""
    out = []
    cks_rises = np.asarray(cks_rises, float)
    for e in fck4_edges:
        r = latest(ckt_rises, e)
        if r is None or e - r >= period:
            continue
        if not len(cks_rises):
            continue
        k = int(np.argmin(np.abs(cks_rises - r)))
        if abs(cks_rises[k] - r) < period / 2:
            out.append(e - cks_rises[k])
    need(len(out) >= 2, "too few fck4 edges with a running CKS to take their delay")
    return np.array(out)


def clock_stop(rises, period):
    """The one stop of a gated clock: (last rising edge before it, first after it, cycles left out).
    Every other spacing of the rising edges must be one period within 10 %."""
    rises = np.asarray(rises, float)
    need(len(rises) >= 4, "the gated clock toggles too few times")
    gaps = np.diff(rises)
    i = int(np.argmax(gaps))
    rest = np.delete(gaps, i)
    need(np.all(np.abs(rest - period) < 0.1 * period), "the gated clock has a period other than its own "
         f"besides its stop ({np.min(rest) * 1e12:.1f} to {np.max(rest) * 1e12:.1f} ps)")
    n = gaps[i] / period - 1
    need(abs(n - round(n)) < 0.1, f"the stop lasts {n:.2f} periods, not a whole number")
    need(round(n) >= 1, "the clock never stopped")
    return float(rises[i]), float(rises[i + 1]), int(round(n))


def pulse_times(rises, falls, stop=None):
    """High times (rise to next fall) and low times (fall to next rise), leaving out the two that
    meet `stop` (the last rise before it, the first after it): the high from its first edge and the
    low into its second. One of them holds the stopped level, which a divider behind the gate may
    hold high."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    high, low = [], []
    for r in rises:
        f = falls[falls > r]
        if len(f) and not (stop and r == stop[0]):
            high.append(f[0] - r)
    for f in falls:
        r = rises[rises > f]
        if len(r) and not (stop and r[0] == stop[1]):
            low.append(r[0] - f)
    need(high and low, "no whole pulse to measure")
    return np.array(high), np.array(low)


def retime_cycles(change, fck4_rises, ckt_rises, period=TCK):
    """The retime of one change of the gate level: (the first fck4 rising edge after it, which
    takes it, and the tap edge that toggled that fck4 edge)."""
    e = np.asarray(fck4_rises, float)
    e = e[e > change]
    need(len(e) > 0, "no fck4 edge after a change of the gate level")
    tap = latest(ckt_rises, e[0])
    need(tap is not None and e[0] - tap < period, "no tap edge before the retiming fck4 edge")
    return float(e[0]), tap


def stop_position(stop, tap, period=TCK):
    """Whole root periods from the retiming tap edges to the first root edge each end of a stop
    moved: the first missing edge after tap[0] and the first restored one after tap[1].
    stop: (last rising edge before it, first after it)."""
    before, after = stop
    out = []
    for x in ((before + period - tap[0]) / period, (after - tap[1]) / period):
        need(abs(x - round(x)) < 0.25, f"a stop's edge lies {x:.2f} periods from its tap edge")
        out.append(int(round(x)))
    return tuple(out)


def classify_capture(change, new_level, clock, q_edges, q_wave, vdd, ckq_ref, push=PUSH_OUT):
    """Which clock edge took one change of a flop's data at time `change`: "early" (the latest
    clock edge at or before the change plus half a period, within the data's aperture), "late"
    (the next one), or "aperture" when the output came more than `push` times its reference
    clock-to-output after its edge, or moved on the early edge without changing.
    clock: rising edges of the capturing clock. q_edges: the output's crossings in the direction of
    new_level. q_wave: (t, q) to look for a glitch. Returns (outcome, clock-to-output)."""
    clock = np.asarray(clock, float)
    k = int(np.argmin(np.abs(clock - change)))
    early, late = clock[k], clock[k + 1] if k + 1 < len(clock) else None
    need(late is not None, "no clock edge after a trial")
    q = np.asarray(q_edges, float)
    q = q[(q > min(early, change)) & (q < late + (late - early))]
    need(len(q) >= 1, f"the output never took a data change at {change * 1e12:.1f} ps")
    if len(q) > 1:
        return "aperture", float("nan")
    t, v = q_wave
    if q[0] < late:
        d = q[0] - early
        return ("early" if 0 < d <= push * ckq_ref else "aperture"), d
    d = q[0] - late
    m = (t >= early) & (t < late)
    old = 0.0 if new_level else vdd
    glitch = np.max(np.abs(v[m] - old)) > 0.1 * vdd if np.any(m) else False
    return ("late" if d <= push * ckq_ref and not glitch else "aperture"), d


def aperture(offsets, outcomes):
    """Setup and hold of a capture from trials at offsets after the clock edge (s), each outcome
    "early", "late" or "aperture". Setup: the lead of the latest offset still taken cleanly on the
    edge; hold: the earliest offset taken cleanly on the next edge. The outcomes must run early,
    aperture, late in offset order, and the sweep must start early and end late."""
    order = np.argsort(offsets)
    x = np.asarray(offsets, float)[order]
    o = [outcomes[i] for i in order]
    need(o[0] == "early", "the sweep's earliest change was not taken on the edge: widen the sweep")
    need(o[-1] == "late", "the sweep's latest change was not left for the next edge: widen the sweep")
    last_early = max(i for i, v in enumerate(o) if v == "early")
    first_late = min(i for i, v in enumerate(o) if v == "late")
    need(last_early < first_late, "the captures do not run early, aperture, late across the sweep")
    need(all(v == "early" for v in o[:last_early + 1]) and all(v == "late" for v in o[first_late:]),
         "a clean capture lies inside the aperture")
    return float(-x[last_early]), float(x[first_late])


def pulse_state(t, ck, vdd, tap, period=TCK):
    """The root clock's pulse at a tap edge: "none" (below 10 % of vdd over the period around it),
    "full" (one pulse rising within a quarter period of the tap edge, high for half a period within
    10 % and reaching 90 % of vdd), else "runt"."""
    m = (t >= tap - period / 4) & (t < tap + 3 * period / 4)
    need(np.count_nonzero(m) > 4, "too few samples around a tap edge")
    seg_t, seg = t[m], ck[m]
    if np.max(seg) < 0.1 * vdd:
        return "none"
    r = sim.crossings(seg_t, seg, vdd / 2, +1)
    f = sim.crossings(t, ck, vdd / 2, -1)
    if len(r) != 1 or np.max(seg) < 0.9 * vdd:
        return "runt"
    f = f[f > r[0]]
    if not len(f) or abs(f[0] - r[0] - period / 2) > PULSE_TOL * period / 2:
        return "runt"
    return "full"


def latch_outcome(stop, states):
    """A gate change near tap edge k, from the pulses at k - 1, k and k + 1: "early" when it acts
    from k, "late" when it acts from k + 1, else "aperture". stop: True for en falling."""
    before, at, after = states
    on, off = ("full", "none") if stop else ("none", "full")
    if before == on and at == off and after == off:
        return "early"
    if before == on and at == on and after == off:
        return "late"
    return "aperture"


def retime_ckq(fck4_rises, gate_changes, en_changes, before=50e-12, after=10e-12, period=2 * TCK):
    """Clock-to-output of the retime flop: for each change of its output, the delay after the
    latest fck4 rising edge, kept only where the data's last change before that edge came at least
    `before` ahead of it and `after` behind the fck4 edge before it, clear of the flop's aperture
    (27 to 18 ps ahead of its clock at typ, 37 to 28 at slow: bench rx_gate)."""
    out = []
    for c in en_changes:
        e = latest(fck4_rises, c)
        if e is None or c - e >= period / 2:
            continue
        g = latest(gate_changes, e)
        if g is None or e - g < before or g - (e - period) < after:
            continue
        out.append(c - e)
    return np.array(out)


def free_chain_params(t, cks, ckt, fck4, fck2, gate, en, vdd, t_from):
    """The model's free-chain parameters from one full-rate deck (ps): fck4 after CKS from t_from
    on, fck2 after fck4, and the retime flop's clock-to-output over its clean captures."""
    def cross(x, s):
        return sim.crossings(t, x, vdd / 2, s)
    ckt_r, cks_r = cross(ckt, +1), cross(cks, +1)
    cks_r = cks_r[cks_r > t_from]
    f4r, f4f, f2r, f2f = cross(fck4, +1), cross(fck4, -1), cross(fck2, +1), cross(fck2, -1)
    d4 = [np.mean(fck4_after_cks(e[e > t_from], ckt_r, cks_r)) for e in (f4r, f4f)]
    d2 = [np.mean(delays_after(e[e > t_from], f4r, TCK)) for e in (f2r, f2f)]
    changes = np.sort(np.concatenate([cross(gate, +1), cross(gate, -1)]))
    ckq = [retime_ckq(f4r, changes, cross(en, s)) for s in (+1, -1)]
    need(all(len(q) for q in ckq), "the retime flop's output made no clean rise and fall")
    return {"rx_fck4_after_cks_ps": 0.5 * (d4[0] + d4[1]) * 1e12,
            "rx_fck2_after_fck4_ps": 0.5 * (d2[0] + d2[1]) * 1e12,
            "rx_gate_retime_ckq_ps": 0.5 * (np.mean(ckq[0]) + np.mean(ckq[1])) * 1e12}


# ---- decks --------------------------------------------------------------------------------------
def logic_lines(vdd, launch, t_request=T_REQUEST, hold=HOLD_FCK2):
    """An XSPICE stand-in of the logic's gate flop on rx_fck2: after the request, the level is low
    for exactly `hold` rx_fck2 cycles, launched `launch` after rx_fck2 rises (50 % to 50 %)."""
    delay = launch - 1e-12 - XS_RAMP / 2
    if delay < 1e-12:
        sim.fail(f"the stand-in cannot launch {launch * 1e12:.1f} ps after its clock")
    L = [f"Vrq rq vss PWL(0 0 {t_request:.6g} 0 {t_request + XS_RAMP:.6g} {vdd:.6g})",
         f".model fk_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
         f".model fk_dac dac_bridge out_low=0 out_high={vdd:.6g} t_rise={XS_RAMP:.4g} t_fall={XS_RAMP:.4g}",
         ".model fk_ff d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0",
         f".model fk_launch d_dff clk_delay={delay:.6g} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 "
         "fall_delay=1e-12 ic=1",
         ".model fk_nand d_nand rise_delay=1e-12 fall_delay=1e-12",
         "Afk_in [rq fck2] [d_rq d_fck2] fk_adc"]
    prev = "d_rq"
    for i in range(1, hold + 1):
        L.append(f"Afk_s{i} {prev} d_fck2 null null d_s{i} d_s{i}b fk_ff")
        prev = f"d_s{i}"
    # low from the first edge after the request to the edge on which the shift register fills
    L += [f"Afk_g [d_rq d_s{hold}b] d_g fk_nand",
          "Afk_o d_g d_fck2 null null d_gate d_gateb fk_launch",
          "Afk_out [d_gate] [gate] fk_dac"]
    return "\n".join(L)


def gate_deck(d, pre, vdd, skew, name, code, launch, half):
    ev = [(0.0, decode(code), "t"), (0.0, decode(code), "s")]
    body = pibench.deck_lines(skew, vdd, pibench.DEFAULT_LOAD, ev, GATE_TSTOP, name, GATE_PROBES,
                              hen=int(half), half=int(half), gate=logic_lines(vdd, launch))
    run(d, name, f"* lane gate held {HOLD_FCK2} rx_fck2 cycles at code {code} (bench/rx_gate.py)\n{pre}{body}")
    return sim.wrdata(Path(d) / f"{name}.dat")


def c2c_deck(half, en_line, gate_line, tstop, name, en_net="en"):
    """pi_c2c from an ideal sine pair with pi's own loads behind it (post-PI divider, mode muxes, the
    lane's clock load) and the free chain on its taps. The post-PI divider starts just after the
    operating point, whose mid-rail clock leaves a running divider singular."""
    top = ["ip", "in", "en", "gate", "hen", "half", "ckp", "ckpb", "ckh", "ckhb", "cks", "cksb", "ckt", "ckbt",
           "fck2", "enr"]
    wl = "\n".join(f"Cw_{n} {n} vss {{0.15f*wire*cscale}}" for n in top)
    fen = "en" if en_net == "en" else "enr"
    return f"""
.include {ROOT / 'spice' / 'rx_fck.sp'}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vip ip vss SIN({DRIVE_CM} {DRIVE_AMP} 8e9 0 0 -90)
Vin in vss SIN({DRIVE_CM} {DRIVE_AMP} 8e9 0 0 90)
{en_line}
{gate_line}
Vhen hen vss {"PWL(0 0 20p 0 30p {vdd})" if half else 0}
Vhalf half vss {"{vdd}" if half else 0}
XC ip in en ckp ckpb ckt ckbt vdd vss pi_c2c
XH ckp ckpb hen vss ckh ckhb vdd vss div2
XMA ckp ckh half cks vdd vss ck_mux2
XMB ckpb ckhb half cksb vdd vss ck_mux2
* the free chain's clock pins through 0 V probes
Vtp ckt ckt_pin 0
Vtpb ckbt ckbt_pin 0
xfk ckt_pin ckbt_pin gate fck2 {fen} vdd vss rx_fck
Cl_fck2 fck2 vss {{2f*cscale}}
{pibench.DEFAULT_LOAD}
{wl}
.option rshunt=1e9
.control
option numdgt=9
tran 1p {tstop:.6g} 0 1e-12
wrdata {name}.dat {' '.join(WINDOW_PROBES)}
echo {sim.DONE}
.endc
.end
"""


def pwl_toggles(vdd, changes, rise_at=None):
    """A PWL source's points: a level that toggles at each change time (50 % point), high from the
    start, or from rise_at when given."""
    level = 1
    pts = [(0.0, level)] if rise_at is None else [(0.0, 0), (rise_at, 0), (rise_at + TRIAL_RAMP, 1)]
    for c in changes:
        pts += [(c - TRIAL_RAMP / 2, level), (c + TRIAL_RAMP / 2, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:.9g} {v * vdd:.6g}" for t, v in pts)


def window_clock(d, pre, vdd):
    """The window decks' clocks with no trial: the last tap and fck4 rising edges after the
    settling, and the switched capacitance of the free chain on each tap (F)."""
    name = "win_clock"
    tstop = WINDOW_SETTLE + 8 * TCK
    deck = c2c_deck(False, "", "Vgate gate vss {vdd}", tstop, name)
    run(d, name, f"* pi_c2c on an ideal drive, no trial (bench/rx_gate.py)\n{pre}{deck}")
    t, v = sim.wrdata(Path(d) / f"{name}.dat")
    ckt = sim.crossings(t, v[:, 0], vdd / 2, +1)
    fck4 = sim.crossings(t, v[:, 1], vdd / 2, +1)
    m = t > WINDOW_SETTLE - 4 * TCK
    need(len(ckt[ckt > t[m][0]]) >= 6 and len(fck4[fck4 > t[m][0]]) >= 3, "the window deck's clocks do not run")
    ck, f4 = ckt[ckt > t[m][0]], fck4[fck4 > t[m][0]]
    need(np.all(np.abs(np.diff(ck) - TCK) < 0.5e-12), "the ideal drive's tap edges are not periodic after settling")
    loads = []
    for col, cur in ((0, 7), (6, 8)):
        m = t > WINDOW_SETTLE
        r, f = (sim.crossings(t[m], v[m, col], vdd / 2, s) for s in (+1, -1))
        loads.append(tap_capacitance(t, v[:, cur], r, f, vdd))
    return ck[-1], f4[-1], loads


def tap_capacitance(t, i, rises, falls, vdd):
    """A tap's switched capacitance, as the block measurements take a clock pin's."""
    import measure
    try:
        return measure.pin_capacitance(t, i, rises, falls, vdd)
    except measure.MeasureError as e:
        raise GateError(str(e))


def periodic(ref, period, t_from, n):
    """n edge times of a periodic clock with an edge at ref, the first at or after t_from."""
    k0 = int(np.ceil((t_from - ref) / period - 1e-9))
    return ref + period * (k0 + np.arange(n))


def flop_window(d, pre, vdd, fck4_ref):
    """Trials of the retime flop: the gate level changes at each offset of the sweep from an fck4
    rising edge, falling then rising, one trial every other fck4 rising edge."""
    name = "win_flop"
    offsets = np.repeat(SWEEP_PS * 1e-12, 2)
    edges = periodic(fck4_ref, 2 * TCK, WINDOW_SETTLE, 2 * len(offsets))[0::2]
    changes = edges + offsets
    tstop = changes[-1] + 4 * TCK
    deck = c2c_deck(False, "", f"Vgate gate vss PWL({pwl_toggles(vdd, changes)})", tstop, name)
    run(d, name, f"* retime flop's window, {len(changes)} trials (bench/rx_gate.py)\n{pre}{deck}")
    t, v = sim.wrdata(Path(d) / f"{name}.dat")
    f4 = sim.crossings(t, v[:, 1], vdd / 2, +1)
    en = v[:, 2]
    f4 = f4[f4 > WINDOW_SETTLE - 2 * TCK]
    for e in edges:
        need(np.min(np.abs(f4 - e)) < 1e-12, "the flop deck's fck4 edges moved from the clock deck's")
    real = [c - f4[np.argmin(np.abs(f4 - c))] for c in changes]
    ups, downs = sim.crossings(t, en, vdd / 2, +1), sim.crossings(t, en, vdd / 2, -1)
    ckq = {}
    for pol, q in ((0, downs), (1, ups)):
        far = [c for i, c in enumerate(changes) if i % 2 == pol and real[i] >= CKQ_FAR]
        dl = [q[q > c][0] - latest(f4, q[q > c][0]) for c in far if len(q[q > c])]
        need(len(dl) >= 4, "too few far trials for the flop's reference clock-to-output")
        ckq[pol] = float(np.median(dl))
    res = {0: ([], []), 1: ([], [])}
    for i, c in enumerate(changes):
        pol = i % 2          # the level starts high: even trials fall, odd ones rise
        outcome, _ = classify_capture(c, pol, f4, ups if pol else downs, (t, en), vdd, ckq[pol])
        res[pol][0].append(real[i])
        res[pol][1].append(outcome)
    out = {}
    for pol, tag in ((0, "fall"), (1, "rise")):
        out[tag] = aperture(*res[pol])
    out["ckq"] = ckq
    return out


def latch_window(d, pre, vdd, ckt_ref, half):
    """Trials of pi_c2c's gate latch: en changes at each offset from a tap edge, falling then
    rising, one trial every third tap edge."""
    name = f"win_latch{'_half' if half else ''}"
    offsets = np.repeat(SWEEP_PS * 1e-12, 2)
    taps = periodic(ckt_ref, TCK, WINDOW_SETTLE, 3 * len(offsets))[0::3]
    changes = taps + offsets
    tstop = changes[-1] + 4 * TCK
    # en rises just after the operating point: with the gate open there, the operating point fails at fast
    deck = c2c_deck(half, f"Ven en vss PWL({pwl_toggles(vdd, changes, rise_at=20e-12)})", "Vgate gate vss {vdd}",
                    tstop, name, en_net="enr")
    run(d, name, f"* pi_c2c's gate latch window, {len(changes)} trials (bench/rx_gate.py)\n{pre}{deck}")
    t, v = sim.wrdata(Path(d) / f"{name}.dat")
    ckt = sim.crossings(t, v[:, 0], vdd / 2, +1)
    ckp = v[:, 3]
    res = {0: ([], []), 1: ([], [])}
    for i, (c, k) in enumerate(zip(changes, taps)):
        tap = ckt[np.argmin(np.abs(ckt - k))]
        need(abs(tap - k) < 1e-12, "the latch deck's tap edges moved from the clock deck's")
        states = [pulse_state(t, ckp, vdd, tap + j * TCK) for j in (-1, 0, 1)]
        pol = i % 2
        res[pol][0].append(c - tap)
        res[pol][1].append(latch_outcome(pol == 0, states))
    return {tag: aperture(*res[pol]) for pol, tag in ((0, "stop"), (1, "restart"))}


def runts(high, low, period):
    """Pulses whose high or low time lies more than PULSE_TOL from half the period."""
    half = period / 2
    return int(np.sum(np.abs(np.asarray(high) - half) > PULSE_TOL * half)
               + np.sum(np.abs(np.asarray(low) - half) > PULSE_TOL * half))


def gate_figures(t, v, vdd, half, launch):
    """Figures of one gate deck, from pi_c2c's coupling settled on."""
    t0 = pibench.T_START

    def edges(col, s):
        x = sim.crossings(t, v[:, col], vdd / 2, s)
        return x[x > t0]
    ckp_r, ckp_f = edges(0, +1), edges(0, -1)
    cks_r, cks_f = edges(1, +1), edges(1, -1)
    ckt = edges(2, +1)
    f4r, f4f = edges(3, +1), edges(3, -1)
    f2r, f2f = edges(4, +1), edges(4, -1)
    enr, enf = edges(5, +1), edges(5, -1)
    gr, gf = edges(6, +1), edges(6, -1)
    need(len(gf) == 1 and len(gr) == 1, f"the gate level changed {len(gf)} + {len(gr)} times, not twice")
    need(len(enf) == 1 and len(enr) == 1, f"the retimed enable changed {len(enf)} + {len(enr)} times, not twice")
    need(np.all(np.abs(np.diff(f2r) - 4 * TCK) < 2e-12), "rx_fck2 missed a cycle or changed its period")
    held = (gr[0] - gf[0]) / (4 * TCK)
    need(abs(held - HOLD_FCK2) < 0.05, f"the gate level was held for {held:.2f} rx_fck2 cycles")
    f = {}
    root = clock_stop(ckp_r, TCK)
    period = 2 * TCK if half else TCK
    cks = clock_stop(cks_r, period)
    need(cks_r[-1] > cks[1] + 3 * period, "too few CKS cycles after the restart")
    f["stopped_root_cycles"] = root[2]
    f["stopped_cks_cycles"] = cks[2]
    high, low = pulse_times(cks_r, cks_f, cks[:2])
    rh, rl = pulse_times(ckp_r, ckp_f, root[:2])
    f["min_high_ps"], f["max_high_ps"], f["min_low_ps"] = high.min() * 1e12, high.max() * 1e12, low.min() * 1e12
    f["stopped_high"] = int(cks_f[cks_f > cks[0]][0] > cks[0] + period)
    f["runt_pulses"] = runts(high, low, period) + runts(rh, rl, TCK)
    launches = [gf[0] - latest(f2r, gf[0]), gr[0] - latest(f2r, gr[0])]
    need(abs(np.mean(launches) - launch) < 3e-12, "the logic stand-in launched off its stated delay")
    f["launch_ps"] = float(np.mean(launches)) * 1e12
    taps, arrivals, ckq = [], [], []
    for change, en_change in ((gf[0], enf[0]), (gr[0], enr[0])):
        e, tap = retime_cycles(change, f4r, ckt)
        need(0 < en_change - e < TCK, "the retimed enable did not change on the first fck4 edge after the gate level")
        taps.append(tap)
        arrivals.append(en_change - tap)
        ckq.append(en_change - e)
    f["arrival_stop_ps"], f["arrival_restart_ps"] = arrivals[0] * 1e12, arrivals[1] * 1e12
    f["stop_after_tap_cycles"], f["restart_after_tap_cycles"] = stop_position(root[:2], taps)
    f["rx_fck2_after_fck4_ps"] = 0.5 * (np.mean(delays_after(f2r, f4r, TCK)) + np.mean(delays_after(f2f, f4r, TCK))) * 1e12
    f["rx_gate_retime_ckq_ps"] = float(np.mean(ckq)) * 1e12
    if not half:
        f["rx_fck4_after_cks_ps"] = 0.5 * (np.mean(fck4_after_cks(f4r, ckt, cks_r))
                                           + np.mean(fck4_after_cks(f4f, ckt, cks_r))) * 1e12
    return f


def margins(gates, flop, latches):
    """Setup and hold margins of both retime stages over every deck (ps)."""
    d42 = [g["rx_fck2_after_fck4_ps"] for g in gates.values()]
    t_su = max(flop["fall"][0], flop["rise"][0]) * 1e12
    t_h = max(flop["fall"][1], flop["rise"][1]) * 1e12
    arrivals = [g[k] for g in gates.values() for k in ("arrival_stop_ps", "arrival_restart_ps")]
    su2 = max(w[k][0] for w in latches.values() for k in ("stop", "restart")) * 1e12
    h2 = max(w[k][1] for w in latches.values() for k in ("stop", "restart")) * 1e12
    return {"retime_setup_ps": t_su, "retime_hold_ps": t_h, "latch_setup_ps": su2, "latch_hold_ps": h2,
            "launch_window_min_ps": t_h - min(d42), "launch_window_max_ps": 2 * TCK * 1e12 - t_su - max(d42),
            "stage1_setup_margin_ps": 2 * TCK * 1e12 - t_su - max(d42) - LAUNCH_MAX * 1e12,
            "stage1_hold_margin_ps": min(d42) + LAUNCH_MIN * 1e12 - t_h,
            "arrival_min_ps": min(arrivals), "arrival_max_ps": max(arrivals),
            "stage2_setup_margin_ps": TCK * 1e12 - su2 - max(arrivals),
            "stage2_hold_margin_ps": min(arrivals) - h2}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--measure-only", action="store_true", help="measure the decks already in the run folder")
    SAVED["measure_only"] = ap.parse_args().measure_only
    sim.background()
    sim.check_tools(["numpy"], simulator=not SAVED["measure_only"])
    d = sim.run_dir(f"/tmp/ondrel_run/rx_gate/{sim.corner()}")
    pre = sim.preamble(d, CELLS)
    vdd = sim.corner_value("vdd")
    skew = pibench.skew_of_seed()
    print(f"# corner {sim.corner()}, skew {skew * 1e12:.3f} ps, logic launch stated {LAUNCH_MIN * 1e12:.0f} to "
          f"{LAUNCH_MAX * 1e12:.0f} ps after rx_fck2", file=sys.stderr)
    try:
        with ThreadPoolExecutor(max_workers=JOBS) as ex:
            clock = ex.submit(window_clock, d, pre, vdd)
            jobs = {name: ex.submit(gate_deck, d, pre, vdd, skew, name, code, launch, half)
                    for name, code, launch, half in GATE_DECKS}
            ckt_ref, f4_ref, taps = clock.result()
            f_flop = ex.submit(flop_window, d, pre, vdd, f4_ref)
            f_latch = {half: ex.submit(latch_window, d, pre, vdd, ckt_ref, half) for half in (False, True)}
            gates = {}
            for name, code, launch, half in GATE_DECKS:
                t, v = jobs[name].result()
                gates[name] = gate_figures(t, v, vdd, half, launch)
            flop = f_flop.result()
            latches = {h: f.result() for h, f in f_latch.items()}
    except GateError as e:
        sim.fail(f"bench/rx_gate.py at {sim.corner()}: {e}")
    for name, g in gates.items():
        for k, val in g.items():
            sim.figure(f"{name}_{k}", val)
    full = [g for g in gates.values() if "rx_fck4_after_cks_ps" in g]
    for k in ("rx_fck4_after_cks_ps", "rx_fck2_after_fck4_ps", "rx_gate_retime_ckq_ps"):
        sim.figure(k, float(np.mean([g[k] for g in full])))
    for pol in ("fall", "rise"):
        sim.figure(f"retime_setup_{pol}_ps", flop[pol][0] * 1e12)
        sim.figure(f"retime_hold_{pol}_ps", flop[pol][1] * 1e12)
    for half, w in latches.items():
        for k in ("stop", "restart"):
            sim.figure(f"latch_setup_{k}{'_half' if half else ''}_ps", w[k][0] * 1e12)
            sim.figure(f"latch_hold_{k}{'_half' if half else ''}_ps", w[k][1] * 1e12)
    for k, val in margins(gates, flop, latches).items():
        sim.figure(k, val)
    sim.figure("tap_load_ff", taps[0] * 1e15)
    sim.figure("tapb_load_ff", taps[1] * 1e15)
    sim.cost_figures()


if __name__ == "__main__":
    main()
