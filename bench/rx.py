#!/usr/bin/env python3
"""Bench `rx`: the receiver data path (rx_vref, rx_slicer, rx_demux2, rx_lane with div2).

Decks (each in this run's folder, one ngspice thread, at the corner of sim.py's header):
  slicer_ckq    clock-to-SR output for |in - ref| = 5 to 350 mV, alternating sign each cycle;
  slicer_aper   sampling delay and aperture: a +-A step moved across the clock edge in 0.25 ps
                steps, with static biases of -0.8 A, 0 and +0.8 A (10, 50 and 90 % of the
                sampling function's integral), with the bench's clock edges and again with 20 ps
                (10-90 %) edges;
  slicer_trip   trip point (in - ref at which q flips) of all 127 trim codes, eight slicers a
                deck, $RX_JOBS decks (2 unless set) run side by side: each slicer's input is
                moved by a successive approximation, x(n+1) = x(n) -+ s(n) after decision n,
                s(n) = 150 mV * 0.6^n, 18 decisions; the trip is the middle of the narrowest bracket of a 0 and a 1;
  slicer_mem    memory: the same search at codes -63, 0 and +63 with every trial decision
                preceded by one at x + 10 mV (a 1) or at x - 10 mV (a 0); the difference of the
                two trips is what the previous decision moves the next one by;
  slicer_kick   kickback: two pads driven through 50 ohm with 150 fF of pad capacitance, each
                with two slicers (even on CKS, odd on CKSB) and its own rx_vref, as in a lane;
  slicer_ckload the slicer's clock pin capacitance at 8 GHz, small signal, clock low and high;
  lane          rx_lane with an ideal 16 Gb/s PRBS7 input, 300 mV swing about VDD/2, CKS/CKSB
                sampling mid-eye, ref from rx_vref; the dividers' start states set by .ic from a
                fixed seed.

Figures (name = number): ck_to_q_20mv_ps, ck_to_q_5mv_ps, ck_to_q_350mv_ps, sampling_delay_ps,
aperture_ps, sampling_delay_20ps_edges_ps, aperture_20ps_edges_ps, kickback_mv, vref_kickback_mv, tg_on_ohm, ck_load_low_ff, ck_load_high_ff,
slicer_offset_mv, trim_lsb_mv (mean step over the 126 steps), trim_step_min_mv,
trim_step_max_mv, trim_range_pos_mv, trim_range_neg_mv, trim_range_mv, trim_nonmonotonic_steps,
trim_resolution_mv, trim_memory_mv, errors, bits, setup_min_ps, hold_min_ps and the margin of
each handoff, rx_div4_start, rx_div2_start.
"""
import os
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
import sim  # noqa: E402

CELLS = ["rx_vref", "rx_slicer", "rx_demux2", "div2"]
TCK = 125e-12            # 8 GHz half-rate clock
UI = TCK / 2             # 16 Gb/s
CK_EDGE = 12.5e-12       # bench clock ramp 0-100 % (10 ps 10-90 %)
SLOW_EDGE = 25e-12       # a slower clock for a second aperture figure (20 ps 10-90 %)
SEED_DIVIDER_START = 3   # start states of the RX dividers (.ic), fixed seed
WL = "{0.15f*wire*cscale}"
DONE = f"echo {sim.DONE}"


def pwl(points):
    """PWL source text from (time, value) pairs, wrapped on continuation lines."""
    out, line = [], "pwl("
    for t, v in points:
        item = f" {t:.5e} {v:.6f}"
        if len(line) + len(item) > 200:
            out.append(line)
            line = "+"
        line += item
    out.append(line + " )")
    return "\n".join(out)


def clock(name, node, vdd, period, delay, high=None, edge=CK_EDGE):
    """Ideal clock with linear edges of 0-100 % time edge: first 50 % rising crossing at delay + edge / 2."""
    pw = (high if high is not None else period / 2) - edge
    return f"V{name} {node} 0 pulse(0 {vdd} {delay:.4e} {edge:.4e} {edge:.4e} {pw:.4e} {period:.4e})"


def trim_nodes(code):
    """Trim bits t0..t6 (as supply node names) for a signed code -63..+63.
    Positive code = t6 = 1 (adds current on the in side, trip point moves negative)."""
    m = abs(code)
    bits = ["vdd" if (m >> k) & 1 else "0" for k in range(6)]
    bits.append("vdd" if code > 0 else "0")
    return " ".join(bits)


def supplies():
    """Supply, and a 10 Gohm shunt on every node: the OSDI BSIM-CMG devices add no gmin, so the
    nodes between two off trim switches have no DC path and the operating point fails without it
    (10 Gohm draws 70 pA at 0.7 V: no effect on any figure)."""
    return "Vdd vdd 0 {vdd}\n.option rshunt=1e10\n"


def slicer_inst(name, inp, ref, ck, code=0, cal="0"):
    """A slicer with its outputs loaded by a retime latch input each, as in rx_lane."""
    return (f"X{name} {inp} {ref} {ck} {cal} {trim_nodes(code)} q{name} qb{name} vdd 0 rx_slicer\n"
            f"XL{name} q{name} vdd 0 lq{name} vdd 0 rx_demux2_lat\n"
            f"XLb{name} qb{name} vdd 0 lqb{name} vdd 0 rx_demux2_lat\n"
            f"Cwq{name} q{name} 0 {WL}\nCwqb{name} qb{name} 0 {WL}\n"
            f"Cwlq{name} lq{name} 0 {WL}\nCwlqb{name} lqb{name} 0 {WL}\n"
            f".ic v(q{name})=0\n")   # the SR latch's start state (its DC point is bistable)


# ------------------------------------------------------------------------------------------------
# (a) slicer
# ------------------------------------------------------------------------------------------------
def slicer_ckq(d, pre, vdd):
    amps = [5, 10, 20, 50, 100, 200, 350]
    ncyc = 8
    t0 = 100e-12
    deck = ["* rx_slicer clock-to-q vs input", pre, supplies(), f"Vref ref 0 {vdd / 2:.6f}",
            clock("ck", "ck", vdd, TCK, t0 - CK_EDGE / 2), f"Cwck ck 0 {WL}", f"Cwref ref 0 {WL}"]
    for a in amps:
        pts = [(0, vdd / 2 - a * 1e-3)]
        for n in range(ncyc):
            tc = t0 + n * TCK - TCK / 2          # input changes at ck falling, mid between samples
            s = 1 if n % 2 == 0 else -1
            pts += [(tc, vdd / 2 - s * a * 1e-3), (tc + 10e-12, vdd / 2 + s * a * 1e-3)]
        deck.append(f"Vin{a} in{a} 0 {pwl(pts)}")
        deck.append(f"Cwin{a} in{a} 0 {WL}")
        deck.append(slicer_inst(f"a{a}", f"in{a}", "ref", "ck"))
    tstop = t0 + ncyc * TCK
    vecs = " ".join(["v(ck)"] + [f"v(qa{a}) v(qba{a})" for a in amps])
    deck.append(f".tran 0.25p {tstop:.4e}\n.control\nrun\nwrdata ckq.txt {vecs}\n{DONE}\n.endc\n.end\n")
    sim.run(d, "slicer_ckq", "\n".join(deck))
    t, v = sim.wrdata(d / "ckq.txt")
    res = {}
    for i, a in enumerate(amps):
        q, qb = v[:, 1 + 2 * i], v[:, 2 + 2 * i]
        dl = []
        for n in range(2, ncyc):
            te = t0 + n * TCK
            want = 1 if n % 2 == 0 else 0
            w = (t > te) & (t < te + TCK * 0.9)
            # each decision flips q and qb; the later of the two 50 % crossings is the SR output
            cq = sim.crossings(t[w], q[w], vdd / 2, 1 if want else -1)
            cqb = sim.crossings(t[w], qb[w], vdd / 2, -1 if want else 1)
            if len(cq) == 0 or len(cqb) == 0:
                sim.fail(f"slicer gave a wrong or no decision at {a} mV, cycle {n}")
            dl.append(max(cq[0], cqb[0]) - te)
        res[a] = max(dl)
    return res


def slicer_aperture(d, pre, vdd, amp=0.050, edge=CK_EDGE):
    """A step from -amp to +amp (about ref + bias) at the clock edge + offset, one offset a cycle;
    returns the step times (50 %, from ck rising 50 %) where the decision flips for biases of
    -0.8, 0 and +0.8 amp: the 10, 50 and 90 % points of the sampling function's integral.
    Coarse scan in 1 ps steps, then 0.25 ps steps around each coarse flip."""
    biases = {"m": -0.8, "z": 0.0, "p": 0.8}
    coarse = {k: np.arange(-6e-12, 26e-12 + 1e-15, 1e-12) for k in biases}
    name = "" if edge == CK_EDGE else f"_{edge * 1e12:.0f}ps"
    fl = _aperture_scan(d, pre, vdd, amp, biases, coarse, "c" + name, edge)
    fine = {k: np.arange(fl[k] - 1.25e-12, fl[k] + 1.25e-12 + 1e-15, 0.25e-12) for k in biases}
    return _aperture_scan(d, pre, vdd, amp, biases, fine, "f" + name, edge)


def _aperture_scan(d, pre, vdd, amp, biases, offsets, tag, edge):
    t0 = 100e-12
    ncyc = max(len(o) for o in offsets.values())
    deck = [f"* rx_slicer sampling delay and aperture ({tag})", pre, supplies(), f"Vref ref 0 {vdd / 2:.6f}",
            clock("ck", "ck", vdd, TCK, t0 - edge / 2, edge=edge), f"Cwck ck 0 {WL}", f"Cwref ref 0 {WL}"]
    for key, b in biases.items():
        lo, hi = vdd / 2 + b * amp - amp, vdd / 2 + b * amp + amp
        pts = [(0, lo)]
        offs = list(offsets[key]) + [offsets[key][-1]] * (ncyc - len(offsets[key]))
        for n, o in enumerate(offs):
            te = t0 + n * TCK
            # 1 ps step at te + o (50 % at te + o); back to lo at te + 70 ps, during ck low
            pts += [(te + o - 0.5e-12, lo), (te + o + 0.5e-12, hi), (te + 70e-12, hi), (te + 71e-12, lo)]
        deck.append(f"Vin{key} in{key} 0 {pwl(pts)}")
        deck.append(f"Cwin{key} in{key} 0 {WL}")
        deck.append(slicer_inst(key, f"in{key}", "ref", "ck"))
    tstop = t0 + ncyc * TCK
    vecs = " ".join([f"v(q{k})" for k in biases])
    deck.append(f".tran 0.25p {tstop:.4e}\n.control\nrun\nwrdata aper{tag}.txt {vecs}\n{DONE}\n.endc\n.end\n")
    sim.run(d, f"slicer_aper_{tag}", "\n".join(deck))
    t, v = sim.wrdata(d / f"aper{tag}.txt")
    flips = {}
    for i, key in enumerate(biases):
        offs = offsets[key]
        dec = np.array([v[np.searchsorted(t, t0 + n * TCK + 60e-12), i] > vdd / 2 for n in range(len(offs))])
        # early step: +amp dominates (1); late step: -amp (0). One flip expected.
        ch = np.nonzero(dec[:-1] != dec[1:])[0]
        if len(ch) != 1 or not dec[0] or dec[-1]:
            sim.fail(f"aperture scan {tag} for bias {key} did not flip once from 1 to 0: {dec.astype(int)}")
        flips[key] = 0.5 * (offs[ch[0]] + offs[ch[0] + 1])
    return flips


TRIM_CODES = list(range(-63, 64))
SEARCH_FIRST = 0.150     # first step of the search, V
SEARCH_RATIO = 0.6       # step ratio: above 0.5, so an early wrong step is made good later
SEARCH_STEPS = 18        # last step 3 uV; the bracket, not the step, gives the resolution
SEARCH_SLICERS = 8       # slicers a deck: a deck's cost grows faster than its slicer count
JOBS_DEFAULT = 2         # decks run side by side, one ngspice thread each ($RX_JOBS)
MEM_CODES = [-63, 0, 63]
MEM_PRESET = 0.010       # the forcing decision before each trial, V from the trial input


SEARCH_RISE = 4e-12      # update window: ramp, from SEARCH_LATE after the trial's ck rising
SEARCH_FLAT = 16e-12
SEARCH_LATE = 75e-12


def search_steps(t_first, per=1, first=SEARCH_FIRST, steps=SEARCH_STEPS):
    """Step-current points of one search whose trial n is at t_first + (n per + per - 1) TCK: after
    trial n the current is first * SEARCH_RATIO^n / (SEARCH_RISE + SEARCH_FLAT). The update window
    is a trapezoid of 16 ps area, so x moves by 0.8 of first * SEARCH_RATIO^n."""
    area = SEARCH_RISE + SEARCH_FLAT
    out = []
    for n in range(steps):
        ts = t_first + (n * per + per - 1) * TCK
        v = first * SEARCH_RATIO ** n / area
        out += [(ts, v), (ts + per * TCK - 1e-13, v)]
    return out


def search_node(k, q, step="step", win="win", hold=None):
    """x{k} on 1 F, moved -step when q{k} = 1 and +step when 0 inside the update window; with
    hold, a node pair (enable, target), x is pulled to the target within about 1 ps while the
    enable is 1."""
    pull = f"+v({hold[0]})*(v({hold[1]})-v(x{k}))*1e12" if hold else ""
    return [f"Cx{k} x{k} 0 1", f"Bx{k} 0 x{k} I=-v({win})*v({step})*(2*v({q})/v(vdd)-1){pull}"]


def search_result(t, x, q, t_first, vdd, per=1, steps=SEARCH_STEPS):
    """(trip, bracket width) of one search from its waveforms: x 5 ps before each trial's clock
    edge and q 70 ps after it."""
    xs, qs = [], []
    for n in range(steps):
        te = t_first + (n * per + per - 1) * TCK
        xs.append(x[np.argmin(np.abs(t - (te - 5e-12)))])
        qs.append(q[np.argmin(np.abs(t - (te + 70e-12)))] > vdd / 2)
    return bracket(xs, qs)


def trip_search(d, pre, vdd, codes, tag, preset=0.0):
    """Trip points of the given trim codes, one slicer each, by successive approximation.

    Slicer j sees in = ref + x_j (+ the preset), x_j a node on 1 F moved after each trial by a
    current pulse of known area: -s(n) when q = 1, +s(n) when q = 0. With a preset every trial
    follows a cycle at x_j + preset. Returns [(trip, bracket width)], trip and width in V."""
    # The deck starts from uic: an operating point of a hundred slicers costs more than their
    # transient. The first decision (at t0 - TCK) only settles the latches and is not used.
    t0 = 100e-12 + TCK
    per = 2 if preset else 1
    ncyc = per * SEARCH_STEPS + 2
    deck = [f"* rx_slicer trip search ({tag})", pre, supplies(), f"Vref ref 0 {vdd / 2:.6f}",
            clock("ck", "ck", vdd, TCK, t0 - TCK - CK_EDGE / 2), f"Cwck ck 0 {WL}", f"Cwref ref 0 {WL}"]
    deck.append(f"Vstep step 0 {pwl(search_steps(t0, per))}")
    tw = t0 + (per - 1) * TCK + SEARCH_LATE
    deck.append(f"Vwin win 0 pulse(0 1 {tw:.4e} {SEARCH_RISE:.4e} {SEARCH_RISE:.4e} "
                f"{SEARCH_FLAT - SEARCH_RISE:.4e} {per * TCK:.4e})")
    if preset:
        # on from 45 ps before a preset cycle's edge until 47 ps before the trial's edge
        deck.append(f"Vpre pre 0 pulse(0 {preset:.6f} {t0 - 45e-12:.4e} 2e-12 2e-12 {TCK - 2e-12:.4e} {2 * TCK:.4e})")
    else:
        deck.append("Vpre pre 0 0")
    for j, c in enumerate(codes):
        k = f"{tag}{j}"
        deck += search_node(k, f"q{k}")
        deck += [f"Bin{k} in{k} ref V=v(x{k})+v(pre)", f"Cwin{k} in{k} 0 {WL}",
                 f"X{k} in{k} ref ck 0 {trim_nodes(c)} q{k} qb{k} vdd 0 rx_slicer",
                 f"Cwq{k} q{k} 0 {WL}", f"Cwqb{k} qb{k} 0 {WL}", f".ic v(q{k})=0 v(x{k})=0"]
    vecs = " ".join(f"v(x{tag}{j}) v(q{tag}{j})" for j in range(len(codes)))
    tstop = t0 + (ncyc - 1) * TCK
    deck.append(f".tran 5p {tstop:.4e} 0 0.5p uic\n.control\nrun\nlinearize {vecs}\n"
                f"wrdata trip{tag}.txt {vecs}\n{DONE}\n.endc\n.end\n")
    sim.run(d, f"slicer_trip_{tag}", "\n".join(deck))
    t, v = sim.wrdata(d / f"trip{tag}.txt")
    return [search_result(t, v[:, 2 * j], v[:, 2 * j + 1], t0, vdd, per) for j in range(len(codes))]


def bracket(xs, qs):
    """Trip from trial inputs and decisions: the middle of the highest input that gave 0 and the
    lowest that gave 1. The width is negative when some 0 lies above some 1 (a decision that
    the input alone does not explain); a search with only 0s or only 1s fails."""
    if len(xs) != len(qs) or not np.all(np.isfinite(xs)):
        sim.fail("a trip search's trial inputs are missing or hold a NaN")
    ones = [x for x, q in zip(xs, qs) if q]
    zeros = [x for x, q in zip(xs, qs) if not q]
    if not ones or not zeros:
        sim.fail("a trip search saw only one decision: its trip lies outside the searched range")
    lo, hi = max(zeros), min(ones)
    return 0.5 * (lo + hi), hi - lo


def jobs():
    """Decks run side by side: $RX_JOBS, else JOBS_DEFAULT."""
    text = os.environ.get("RX_JOBS", str(JOBS_DEFAULT))
    if not text.isdigit() or int(text) < 1:
        sim.fail(f"RX_JOBS must be a whole number of at least 1, not {text!r}")
    return int(text)


def deck_parts(codes, per):
    """Codes split into decks of at most per slicers, interleaved so that the decks hold
    codes from the whole range."""
    if not codes or per < 1 or len(set(codes)) != len(codes):
        sim.fail("a trip search needs distinct codes and at least one slicer a deck")
    ndeck = -(-len(codes) // per)
    return [list(codes[i::ndeck]) for i in range(ndeck)]


def trip_points(d, pre, vdd, codes):
    """All codes' trips, SEARCH_SLICERS slicers a deck, jobs() decks run side by side."""
    parts = deck_parts(codes, SEARCH_SLICERS)
    with ThreadPoolExecutor(jobs()) as ex:
        res = list(ex.map(lambda i: trip_search(d, pre, vdd, parts[i], f"t{i}"), range(len(parts))))
    found = {}
    for part, r in zip(parts, res):
        found.update(zip(part, r))
    return [found[c] for c in codes]


def trim_stats(codes, trips):
    """Step statistics of trip points (V) over consecutive codes -63..+63. A step is the trip's
    fall from one code to the next, so every step of a monotonic trim is positive."""
    if list(codes) != list(range(-63, 64)) or len(trips) != 127:
        sim.fail("trim statistics need the trips of all 127 codes, -63 to +63 in order")
    tr = np.asarray(trips, float)
    if not np.all(np.isfinite(tr)):
        sim.fail("a trim code's trip point is NaN")
    steps = tr[:-1] - tr[1:]
    zero = tr[63]
    return {"lsb": (tr[0] - tr[-1]) / 126, "step_min": steps.min(), "step_max": steps.max(),
            "range_pos": tr[0] - zero, "range_neg": tr[-1] - zero, "nonmonotonic": int((steps <= 0).sum()),
            "offset": zero}


def memory_check(d, pre, vdd):
    """Trip after a 1 minus trip after a 0, at each code of MEM_CODES."""
    with ThreadPoolExecutor(min(2, jobs())) as ex:
        after1, after0 = ex.map(lambda p: trip_search(d, pre, vdd, MEM_CODES, "m1" if p > 0 else "m0", preset=p),
                                [MEM_PRESET, -MEM_PRESET])
    return {c: (a[0] - b[0], max(abs(a[1]), abs(b[1]))) for c, a, b in zip(MEM_CODES, after1, after0)}


def slicer_kickback(d, pre, vdd):
    """Two pads (50 ohm source, 150 fF pad), each with an even and an odd slicer and its own
    rx_vref, as in a lane; returns (pad kickback, vref kickback) in volts, the larger peak-to-peak
    ripple within one clock period."""
    t0 = 100e-12
    ncyc = 16
    lev = [0.005, 0.150]     # in - ref: a marginal and a full input
    deck = ["* rx_slicer kickback on pad and vref", pre, supplies(),
            clock("ck", "cks", vdd, TCK, t0 - CK_EDGE / 2),
            clock("ckb", "cksb", vdd, TCK, t0 - CK_EDGE / 2 + TCK / 2), f"Cwcks cks 0 {WL}", f"Cwcksb cksb 0 {WL}"]
    for j, l in enumerate(lev):
        deck += [f"Xvref{j} vref{j} vdd 0 rx_vref", f"Cwvref{j} vref{j} 0 {WL}",
                 f"Vsrc{j} src{j} 0 {vdd / 2 + l:.6f}", f"Rsrc{j} src{j} pad{j} 50",
                 f"Cpad{j} pad{j} 0 150f", slicer_inst(f"e{j}", f"pad{j}", f"vref{j}", "cks"),
                 slicer_inst(f"o{j}", f"pad{j}", f"vref{j}", "cksb")]
    tstop = t0 + ncyc * TCK
    vecs = " ".join([f"v(pad{j})" for j in range(len(lev))] + [f"v(vref{j})" for j in range(len(lev))])
    deck.append(f".tran 0.25p {tstop:.4e}\n.control\nrun\nwrdata kick.txt {vecs}\n{DONE}\n.endc\n.end\n")
    sim.run(d, "slicer_kick", "\n".join(deck))
    t, v = sim.wrdata(d / "kick.txt")
    return kick_ripple(t, v, t0, ncyc, len(lev))


def kick_ripple(t, v, t0, ncyc, npad):
    """Kickback as the largest peak-to-peak excursion within one clock period over the last 8
    periods, over the pads (columns 0..npad-1) and over the references (the next npad columns).
    vref also drifts slowly after the first decision (its 2.5 ns time constant recovering from
    the slicers' start-up charge); that drift is not kickback and is excluded."""
    if not np.all(np.isfinite(v[:, :2 * npad])):
        sim.fail("the kickback run holds a NaN sample")

    def pp(col):
        r = []
        for k in range(ncyc - 8, ncyc):
            w = (t >= t0 + k * TCK) & (t < t0 + (k + 1) * TCK)
            r.append(np.ptp(v[w, col]))
        return max(r)
    return max(pp(j) for j in range(npad)), max(pp(npad + j) for j in range(npad))


def tg_resistance(d, pre, vdd):
    """On-resistance of the series input gate at mid-rail (cal = 0): a 1 mV DC source from the
    pad to the pair's gate.  The gate net is reached by its flattened name x1.gp, which ngspice
    joins to the subcircuit's internal net."""
    deck = ["* rx_slicer input gate resistance", pre, supplies(),
            f"Vref ref 0 {vdd / 2:.6f}", f"Vin in 0 {vdd / 2:.6f}", f"Vgp x1.gp 0 {vdd / 2 - 0.001:.6f}",
            "X1 in ref 0 0 0 0 0 0 0 0 0 q qb vdd 0 rx_slicer", f"Cwq q 0 {WL}", f"Cwqb qb 0 {WL}",
            ".control\nop\nlet rtg = 0.001/abs(i(vin))\nprint rtg\n" + DONE + "\n.endc\n.end\n"]
    log = sim.run(d, "slicer_tg", "\n".join(deck))
    for line in log.splitlines():
        t = line.split("=")
        if len(t) == 2 and t[0].strip() == "rtg":
            return float(t[1])
    sim.fail("input gate run printed no resistance")


def clock_load(d, pre, vdd):
    """Capacitance at the slicer's ck pin at 8 GHz, small signal, with ck held low and high."""
    out = []
    for lev in (0.0, vdd):
        deck = [f"* rx_slicer clock pin load, ck at {lev:.3f} V", pre, supplies(),
                f"Vref ref 0 {vdd / 2:.6f}", f"Vin in 0 {vdd / 2 + 0.01:.6f}", f"Vck ck 0 dc {lev:.6f} ac 1",
                "X1 in ref ck 0 0 0 0 0 0 0 0 q qb vdd 0 rx_slicer", f"Cwq q 0 {WL}", f"Cwqb qb 0 {WL}",
                ".control\nac lin 1 8e9 8e9\nlet cck = -imag(i(vck))/(2*pi*8e9)\nprint cck\n" + DONE + "\n.endc\n.end\n"]
        log = sim.run(d, f"slicer_ckload_{'high' if lev else 'low'}", "\n".join(deck))
        val = [line.split("=")[1] for line in log.splitlines() if line.strip().startswith("cck") and "=" in line]
        if not val:
            sim.fail("clock load run printed no capacitance")
        out.append(float(val[-1]))
    return out


def part_slicer(d):
    pre = sim.preamble(d, CELLS)
    vdd = sim.corner_value("vdd")
    ckq = slicer_ckq(d, pre, vdd)
    for a in sorted(ckq):
        print(f"# ck_to_q at {a} mV: {ckq[a] * 1e12:.2f} ps", file=sys.stderr)
    sim.figure("ck_to_q_5mv_ps", ckq[5] * 1e12)
    sim.figure("ck_to_q_20mv_ps", ckq[20] * 1e12)
    sim.figure("ck_to_q_350mv_ps", ckq[350] * 1e12)
    fl = slicer_aperture(d, pre, vdd)
    sim.figure("sampling_delay_ps", fl["z"] * 1e12)
    sim.figure("aperture_ps", abs(fl["p"] - fl["m"]) * 1e12)
    slow = slicer_aperture(d, pre, vdd, edge=SLOW_EDGE)
    sim.figure("sampling_delay_20ps_edges_ps", slow["z"] * 1e12)
    sim.figure("aperture_20ps_edges_ps", abs(slow["p"] - slow["m"]) * 1e12)
    kp, kr = slicer_kickback(d, pre, vdd)
    sim.figure("kickback_mv", kp * 1e3)
    sim.figure("vref_kickback_mv", kr * 1e3)
    sim.figure("tg_on_ohm", tg_resistance(d, pre, vdd))
    cl = clock_load(d, pre, vdd)
    sim.figure("ck_load_low_ff", cl[0] * 1e15)
    sim.figure("ck_load_high_ff", cl[1] * 1e15)
    found = trip_points(d, pre, vdd, TRIM_CODES)
    trips = [f[0] for f in found]
    for c, (tr, w) in zip(TRIM_CODES, found):
        print(f"# trim code {c:+d}: trip {tr * 1e3:+.3f} mV (bracket {w * 1e3:.3f} mV)", file=sys.stderr)
    st = trim_stats(TRIM_CODES, trips)
    sim.figure("slicer_offset_mv", st["offset"] * 1e3)
    sim.figure("trim_lsb_mv", st["lsb"] * 1e3)
    sim.figure("trim_step_min_mv", st["step_min"] * 1e3)
    sim.figure("trim_step_max_mv", st["step_max"] * 1e3)
    sim.figure("trim_range_pos_mv", st["range_pos"] * 1e3)
    sim.figure("trim_range_neg_mv", st["range_neg"] * 1e3)
    sim.figure("trim_range_mv", min(st["range_pos"], -st["range_neg"]) * 1e3)
    sim.figure("trim_nonmonotonic_steps", st["nonmonotonic"])
    # a negative bracket means two decisions at one input disagreed: its size counts as error
    sim.figure("trim_resolution_mv", max(abs(w) for _, w in found) * 1e3)
    mem = memory_check(d, pre, vdd)
    for c, (dm, w) in mem.items():
        print(f"# memory at code {c:+d}: trip after a 1 minus after a 0 = {dm * 1e3:+.3f} mV "
              f"(brackets within {w * 1e3:.3f} mV)", file=sys.stderr)
    sim.figure("trim_memory_mv", max(abs(dm) for dm, _ in mem.values()) * 1e3)
    return fl["z"]


# ------------------------------------------------------------------------------------------------
# (b) rx_lane with an ideal PRBS7 input
# ------------------------------------------------------------------------------------------------
LANE_BITS = 200          # 12.5 ns of input; the first words fill the pipeline
LANE_SKIP_WORDS = 4      # words discarded while the dividers and demultiplexers fill
SWING = 0.300            # input swing, peak to peak, about VDD/2
DATA_EDGE = 12e-12       # input ramp 0-100 % (about 10 ps 10-90 %)
DIVIDERS = ("xrx.xdiv4", "xrx.xdiv2")


def margins(data_t, cap_t):
    """Smallest setup and hold of data transitions (times) against capture edges (times)."""
    data_t = np.sort(data_t)
    su, ho = [], []
    for tc in cap_t:
        k = np.searchsorted(data_t, tc)
        if k > 0:
            su.append(tc - data_t[k - 1])
        if k < len(data_t):
            ho.append(data_t[k] - tc)
    if not su or not ho:
        sim.fail("a handoff shows no data transitions around its capture edges")
    return min(su), min(ho)


def part_lane(d, sdelay=None):
    pre = sim.preamble(d, CELLS)
    vdd = sim.corner_value("vdd")
    rng = random.Random(SEED_DIVIDER_START)
    s4, s2 = rng.randint(0, 1), rng.randint(0, 1)
    sd = 8e-12 if sdelay is None else sdelay   # slicer sampling delay (measured in part (a) if run)
    tb0 = 200e-12                              # first bit starts here
    bits = prbs.prbs(7, LANE_BITS, prbs.SEED_VICTIM_PRBS7)
    lo, hi = vdd / 2 - SWING / 2, vdd / 2 + SWING / 2
    pts = [(0, hi if bits[0] else lo)]
    for i in range(1, LANE_BITS):
        if bits[i] != bits[i - 1]:
            tt = tb0 + i * UI
            pts += [(tt - DATA_EDGE / 2, hi if bits[i - 1] else lo), (tt + DATA_EDGE / 2, hi if bits[i] else lo)]
    # CKS rising 50 % so that the even slicer samples bit 0's centre (less its sampling delay)
    tcks = tb0 + UI / 2 - sd
    while tcks - CK_EDGE > 20e-12:
        tcks -= TCK            # start the clock early, low at t = 0
    tstop = tb0 + LANE_BITS * UI
    deck = ["* rx_lane with an ideal 16 Gb/s PRBS7 input", pre, f".include {sim.ROOT / 'spice' / 'rx_lane.sp'}",
            supplies(), "Xvref ref vdd 0 rx_vref", f"Cwref ref 0 {WL}",
            f"Vin in 0 {pwl(pts)}", f"Cwin in 0 {WL}",
            clock("cks", "cks", vdd, TCK, tcks - CK_EDGE / 2),
            clock("cksb", "cksb", vdd, TCK, tcks - CK_EDGE / 2 + TCK / 2),
            f"Cwcks cks 0 {WL}", f"Cwcksb cksb 0 {WL}",
            "Ven en 0 {vdd}", "Vcal cal 0 0",
            "Xrx in ref cks cksb en cal 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 ck2 ck2b vdd 0 rx_lane"]
    for n in [f"q{k}" for k in range(8)] + ["ck2", "ck2b"]:
        deck.append(f"Cw{n} {n} 0 {WL}\nCl{n} {n} 0 {{0.5f*cscale}}")   # wire and the logic's flop input
    # start states; CKS is low at t = 0, ck4 is high if xdiv4 starts with q = 1
    deck.append(sim.div2_ic(DIVIDERS[0], s4))
    deck.append(sim.div2_ic(DIVIDERS[1], s2, bool(s4)))
    deck.append(".ic v(xrx.se)=0 v(xrx.so)=0")
    vecs = ("v(cks) v(cksb) v(xrx.se) v(xrx.ser) v(xrx.so) v(xrx.ck4) v(xrx.e0) v(xrx.e1) v(xrx.o0) "
            "v(xrx.o1) v(ck2) " + " ".join(f"v(q{k})" for k in range(8)) + " v(ref)")
    deck.append(f".tran 0.5p {tstop:.4e}\n.control\nrun\nwrdata lane.txt {vecs}\n{DONE}\n.endc\n.end\n")
    print(f"# rx dividers start: {DIVIDERS[0]} q={s4}, {DIVIDERS[1]} q={s2} (seed {SEED_DIVIDER_START})",
          file=sys.stderr)
    sim.run(d, "lane", "\n".join(deck))
    t, v = sim.wrdata(d / "lane.txt")
    col = {n: v[:, i] for i, n in enumerate(["cks", "cksb", "se", "ser", "so", "ck4", "e0", "e1", "o0",
                                              "o1", "ck2"] + [f"q{k}" for k in range(8)] + ["ref"])}
    h = vdd / 2
    cr = lambda n, dr=0: sim.crossings(t, col[n], h, dr)  # noqa: E731
    tsettle = tb0 + 8 * TCK
    live = lambda a: a[a > tsettle]  # noqa: E731
    # DR-1 handoffs: data transitions against the capture (closing) edges
    hand = {
        "slicer_retime": (cr("se"), cr("cks", 1)),                        # retime latch closes at CKS rising
        "demux1": (np.concatenate([cr("ser"), cr("so")]), cr("ck4")),     # level 1 samples on both ck4 edges
        "demux2": (np.concatenate([cr(n) for n in ("e0", "e1", "o0", "o1")]), cr("ck2")),  # both ck2 edges
        "gear_ck2_fall": (np.concatenate([cr(f"q{k}") for k in range(8)]), cr("ck2", -1)),  # logic capture
    }
    smin, hmin = [], []
    for name, (dt, ct) in hand.items():
        su, ho = margins(live(dt), live(ct))
        sim.figure(f"setup_{name}_ps", su * 1e12)
        sim.figure(f"hold_{name}_ps", ho * 1e12)
        smin.append((su, name))
        hmin.append((ho, name))
    print(f"# smallest setup at {min(smin)[1]}, smallest hold at {min(hmin)[1]}", file=sys.stderr)
    sim.figure("setup_min_ps", min(smin)[0] * 1e12)
    sim.figure("hold_min_ps", min(hmin)[0] * 1e12)
    # words: q0..q7 read at each ck2 falling edge
    words = []
    for tc in cr("ck2", -1):
        k = np.searchsorted(t, tc)
        words.append([int(col[f"q{j}"][k] > h) for j in range(8)])
    words = np.array(words[LANE_SKIP_WORDS:])
    nw = len(words)
    if nw < 12:
        sim.fail("too few words captured")
    # alignment once, on the first 10 words: each q_j is bits[8 (w + skip) + s_j] for one shift s_j
    shifts = []
    for j in range(8):
        best = None
        for s in range(-8 * LANE_SKIP_WORDS - 64, 8):
            idx = [8 * (w + LANE_SKIP_WORDS) + s for w in range(10)]
            if min(idx) < 0:
                continue
            ok = sum(words[w, j] == bits[idx[w]] for w in range(10))
            if best is None or ok > best[0]:
                best = (ok, s)
        shifts.append(best[1])
    errors, checked = 0, 0
    for w in range(nw):
        for j in range(8):
            b = 8 * (w + LANE_SKIP_WORDS) + shifts[j]
            if 0 <= b < LANE_BITS:
                checked += 1
                errors += int(words[w, j] != bits[b])
    order = sorted(range(8), key=lambda j: shifts[j])
    print(f"# bit shifts of q0..q7 against the word count: {shifts} (time order q{order}); "
          f"latency {-min(shifts)} bits before the word's ck2 falling edge", file=sys.stderr)
    if max(shifts) - min(shifts) != 7 or len(set(shifts)) != 8:
        print("# q0..q7 do not carry 8 consecutive bits: every bit counts as an error", file=sys.stderr)
        errors = checked
    sim.figure("errors", errors)
    sim.figure("bits", checked)
    sim.figure("rx_div4_start", s4)
    sim.figure("rx_div2_start", s2)


def main():
    sim.check_tools(["numpy"])
    d = sim.run_dir("/tmp/ondrel_run/rx/" + sim.corner())
    which = sys.argv[1:] or ["slicer", "lane"]
    sd = None
    if "slicer" in which:
        sd = part_slicer(d)
    if "lane" in which:
        part_lane(d, sd)


if __name__ == "__main__":
    main()
