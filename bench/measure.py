#!/usr/bin/env python3
"""Block measurements for the model: every deck at the run's corner, written to model_params.txt."""
import os
import string
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
import pi as pibench  # noqa: E402
import rx_gate  # noqa: E402
from pi_code import N_CODES  # noqa: E402

UI = 62.5e-12
TCK = 2 * UI
CELLS = ["div2", "ser2", "tx_drv", "clk_rx", "rx_vref", "rx_slicer", "rx_demux2",
         "pi_subset", "pi_avg", "pi_c2c", "pi_bias", "ck_mux2", "ck_gate", "ck_dff", "inv"]
WL = "{0.15f*wire*cscale}"
WORKERS = 3          # decks each slicer scan stage is dealt to, and decks run at once
# Largest time step, as the lane deck's (bench/lane.py). The PI table keeps 1 ps: at 1.25 ps its
# CKS edges drift away from the 1 ps run by up to 0.08 ps over its first nine codes.
MAX_STEP = 1.25e-12
PI_MAX_STEP = 1e-12
# the sampling function's and the reset time's scans decide on strong inputs: at 2 ps they made the
# same decisions as at 1 and 1.25 ps (doc/measurements.md, Cost); the trims' near-trip ones do not
COARSE_MAX_STEP = 2e-12

# bench sources as the lane drives them (bench/lane.py)
CK8_RAMP = 15e-12 / 0.8       # CK8T: 15 ps 10-90 %, linear
AGG_RAMP = 20e-12             # aggressor inputs: 20 ps linear edges
DATA_RAMP = 20e-12            # ser8's parallel inputs
CKS_RAMP = 12.5e-12           # ideal CKS/CKSB of the rx_lane deck (bench/rx.py's clock)

# the interpolator table
PI_STEP = 4
PI_SUBSET_SPAN = 32
CKS_EDGE_PERIODS = 4          # CKS periods of the edges deck after the PI's start
# While pi_c2c settles, the retime flop's data follows rx_fck2 over this window, so that its
# output toggles (and stops CKS) before the edges are measured; the deck grows by nothing.
RETIME_WINDOW = (0.45e-9, 0.95e-9)

# step responses
STEP_DT = 1e-12
STEP_SEG = {"victim": 480e-12, "agg1": 340e-12, "agg2": 340e-12}
STEP_SETTLE_TOL = 0.2e-3
PULSE_WIDTHS = (1, 2, 3)      # victim pulses, in UI, whose second edge gets a correction table
PULSE_END_TOL = 2e-3          # a correction must end within this of zero

# slicer scans
SLC_T0 = 60e-12               # first CKS rising 50 % in the slicer decks
SLC_CYCLES = 6
APER_AMP = 0.050
APER_BIASES = {"lo": -0.8, "mid": 0.0, "hi": 0.8}
APER_RAMP = 2e-12
APER_ROOM = 1.5e-12
RESET_STRONG = 0.200
RESET_WEAK = 0.020
RESET_LOW_MIN = 4e-12
CKQ_MV = 20.0
TRIM_SPAN = {"zero": (-0.050, 0.050), "pos": (-0.030, 0.150), "neg": (-0.150, 0.030)}
STAGES = 4
RESET_STAGES = 2
RESET_PER = 3                 # low times an instance tests
FCLK_MARK = 12e-12


class MeasureError(ValueError):
    pass


def need(cond, msg):
    if not cond:
        raise MeasureError(msg)


# ---- extraction steps: pure functions on arrays ---------------------------------------------
def latest_before(events, causes, window):
    """For each event time, the delay after the latest cause before it; the delay must lie in
    (0, window)."""
    causes = np.sort(np.asarray(causes))
    out = []
    for e in np.asarray(events):
        k = np.searchsorted(causes, e) - 1
        need(k >= 0, f"an edge at {e * 1e12:.1f} ps has no cause before it")
        d = e - causes[k]
        need(0 < d < window, f"an edge at {e * 1e12:.1f} ps lies {d * 1e12:.1f} ps after its cause, "
             f"beyond {window * 1e12:.1f} ps")
        out.append(d)
    return np.array(out)


def edge_times(t, v, v0, v1, lo=0.2, hi=0.8):
    """lo-hi transition times of every rising and falling edge of v between levels v0 and v1:
    (rising list, falling list)."""
    a, b = v0 + lo * (v1 - v0), v0 + hi * (v1 - v0)
    out = []
    for direction in (+1, -1):
        first, second = (a, b) if direction > 0 else (b, a)
        c1 = sim.crossings(t, v, first, direction)
        c2 = sim.crossings(t, v, second, direction)
        d = []
        for x in c1:
            y = c2[c2 > x]
            if len(y) and (not len(c1[c1 > x]) or y[0] < c1[c1 > x][0]):
                d.append(y[0] - x)
        out.append(np.array(d))
    return out


def switched_charge(t, i, t_from, t_to):
    """Charge delivered by a current between two times (trapezoid on the simulator's points)."""
    m = (t > t_from) & (t < t_to)
    tt = np.concatenate(([t_from], t[m], [t_to]))
    ii = np.concatenate(([np.interp(t_from, t, i)], i[m], [np.interp(t_to, t, i)]))
    return float(np.trapezoid(ii, tt))


def pin_capacitance(t, i, rises, falls, vdd):
    """Switched capacitance of a clock pin from the charge its source delivers on each edge: the
    charge from mid-low to mid-high on a rising edge, less the charge on the falling edge after
    it, over vdd, averaged over whole periods (a rising edge and its falling edge)."""
    need(len(rises) >= 2 and len(falls) >= 2, "too few clock edges to measure a pin's charge")
    q = []
    for r in rises:
        f_before = falls[falls < r]
        f_after = falls[falls > r]
        if not len(f_before) or len(f_after) < 1:
            continue
        f = f_after[0]
        r_after = rises[rises > f]
        if not len(r_after):
            continue
        q_rise = switched_charge(t, i, 0.5 * (f_before[-1] + r), 0.5 * (r + f))
        q_fall = -switched_charge(t, i, 0.5 * (r + f), 0.5 * (f + r_after[0]))
        q.append(0.5 * (q_rise + q_fall))
    need(len(q) >= 1, "no whole clock period to measure a pin's charge")
    c = np.mean(q) / vdd
    need(c > 0, f"a clock pin's switched charge is not positive ({c * 1e15:.3f} fF)")
    return float(c)


def step_samples(t, v, t_step, dt, n):
    """v at t_step + j dt (j = 0..n-1) minus v just before the step's input edge."""
    v0 = np.interp(t_step - 0.5 * dt, t, v)
    return np.interp(t_step + dt * np.arange(n), t, v) - v0


def hold_to(resp, n):
    """A settled response cut or held at its last value to n samples."""
    resp = np.asarray(resp)
    return resp[:n] if len(resp) >= n else np.concatenate([resp, np.full(n - len(resp), resp[-1])])


def settle_index(resp, tol):
    """First index from which the response stays within tol of its last sample."""
    resp = np.asarray(resp, float)
    need(len(resp) > 0 and np.all(np.isfinite(resp)), "a step response is empty or holds a NaN")
    off = np.nonzero(np.abs(resp - resp[-1]) >= tol)[0]
    return int(off[-1] + 1) if len(off) else 0


# a slicer decides the level after a 1 differently from the level after a 0 by its memory (up to
# about 0.5 mV); finer scans see that as extra flips next to the trip
FLIP_BAND_STEPS = 2


def flip_point(levels, decisions, rising=True):
    """The level at which a scan flips its decision: decisions 0 then 1 for rising levels
    (rising=True), or 1 then 0 (rising=False). Returns (midpoint, lower, upper). Extra flips are
    taken as the slicer's memory only when they lie within FLIP_BAND_STEPS adjacent steps with at
    least two clean levels on either side; the bracket then spans the band."""
    lv = np.asarray(levels, float)
    dec = np.asarray(decisions, bool)
    need(len(lv) == len(dec) and len(lv) >= 2, "a scan needs two or more decisions")
    order = np.argsort(lv)
    lv, dec = lv[order], dec[order]
    if not rising:
        dec = ~dec
    need(dec[-1], "the scan never flips: the flip lies beyond its upper end")
    need(not dec[0], "the scan starts flipped: the flip lies beyond its lower end")
    ch = np.nonzero(dec[1:] != dec[:-1])[0]
    if len(ch) > 1:
        need(ch[-1] - ch[0] <= FLIP_BAND_STEPS and ch[0] >= 1 and ch[-1] <= len(dec) - 3,
             f"the scan flips {len(ch)} times: {dec.astype(int)}")
    lo, hi = lv[ch[0]], lv[ch[-1] + 1]
    return 0.5 * (lo + hi), lo, hi


def unwrap_period(x, period):
    """Add whole periods so that a cyclic sequence never steps back by more than half a period."""
    x = np.asarray(x, float).copy()
    for k in range(1, len(x)):
        while x[k] < x[k - 1] - period / 2:
            x[k:] += period
    return x


def pi_windows(t, cks, p0, starts, vdd, period=TCK, slide=10e-12):
    """For each measuring window [s, s + period): CKS's rising edge in it, less p0's latest rising
    edge before it (in [0, period)), and its high time (a pulse leaving the window is replaced by
    the previous whole pulse, the one falling last within a period before the edge). A code step can move the edge just out of its window; the edge
    within `slide` after it is then taken (settled, and ahead of the next code's effect), or else
    the one within `slide` before it."""
    r_cks = sim.crossings(t, cks, vdd / 2, +1)
    f_cks = sim.crossings(t, cks, vdd / 2, -1)
    r_p0 = sim.crossings(t, p0, vdd / 2, +1)
    rise, high = [], []
    for s in starts:
        r = r_cks[(r_cks >= s) & (r_cks < s + period)]
        if not len(r):
            after = r_cks[(r_cks >= s + period) & (r_cks < s + period + slide)]
            before = r_cks[(r_cks >= s - slide) & (r_cks < s)]
            r = after[:1] if len(after) else before[-1:]
        need(len(r) == 1, f"{len(r)} CKS rising edges in the window at {s * 1e9:.3f} ns")
        r = r[0]
        pr = r_p0[r_p0 <= r]
        need(len(pr) > 0, f"no p0 rising edge before the CKS edge at {r * 1e9:.3f} ns")
        rise.append(r - pr[-1])
        f = f_cks[f_cks > r]
        if not len(f) or f[0] > s + period:
            f = f_cks[(f_cks >= r - period) & (f_cks < r)]
            need(len(f) > 0, f"no CKS falling edge within a period before the edge at {r * 1e9:.3f} ns")
            rp = r_cks[r_cks < f[-1]]
            need(len(rp) > 0, "no whole CKS pulse in a window")
            high.append(f[-1] - rp[-1])
        else:
            high.append(f[0] - r)
    return np.array(rise), np.array(high)


def table_in_time_order(codes, rise, period=TCK):
    """Unwrapped CKS edge times of a PI table in code order; fails unless they rise with the code
    and close the circle (the last code earlier than the first code's next period)."""
    need(np.all(np.diff(np.asarray(codes)) > 0), "the PI table's codes are not in rising order")
    u = unwrap_period(rise, period)
    need(np.all(np.diff(u) > 0), "the PI table is not monotonic in time order: "
         + ", ".join(f"{a}->{b}" for a, b, d in zip(codes[:-1], codes[1:], np.diff(u)) if d <= 0))
    need(u[-1] < u[0] + period, "the PI table spans more than one period")
    return u


def table_interpolate(codes, rise, all_codes=N_CODES, period=TCK):
    """CKS edge time at every code by linear interpolation of the table, circularly."""
    u = table_in_time_order(codes, rise, period)
    c = np.concatenate([codes, [codes[0] + all_codes]])
    u = np.concatenate([u, [u[0] + period]])
    return np.interp(np.arange(all_codes), c, u)


def first_moved(edges, phases, period, t_mark, t_end, threshold):
    """The first edge in time in [t_mark, t_end) that lies more than threshold off its kind's
    regular grid (phase + k period): (kind, time, shift). Edges after it may move too (they
    follow the disturbed pulse); none before it can, so it is the edge the marker caused."""
    cand = []
    for kind, e in edges.items():
        e = np.asarray(e)
        e = e[(e >= t_mark) & (e < t_end)]
        dev = np.mod(e - phases[kind] + period / 2, period) - period / 2
        cand += [(float(x), kind, float(d)) for x, d in zip(e, dev)]
    cand.sort()
    for x, kind, d in cand:
        if abs(d) > threshold:
            return kind, x, d
    raise MeasureError("no edge moved after the marker")


def gaussian_sigma(width_10_90):
    """Standard deviation of a Gaussian whose integral rises from 10 to 90 % in the given width."""
    return width_10_90 / (2 * 1.2815516)


def window_noise(f, s_in, sigma):
    """rms of input noise (one-sided density s_in, V/sqrt(Hz), at frequencies f) seen through a
    Gaussian sampling function of standard deviation sigma."""
    f, s_in = np.asarray(f, float), np.asarray(s_in, float)
    need(len(f) >= 2 and len(f) == len(s_in) and np.all(np.diff(f) > 0)
         and np.all(np.isfinite(s_in)), "the noise spectrum is empty, short, unordered or holds a NaN")
    w = np.exp(-(2 * np.pi * f * sigma) ** 2)
    return float(np.sqrt(np.trapezoid(np.asarray(s_in) ** 2 * w, f)))


def params_text(values, head):
    """model_params.txt: one 'name value' a line."""
    lines = [f"# {h}" for h in head]
    for k, v in values.items():
        if isinstance(v, (list, tuple, np.ndarray)):
            for i, x in enumerate(v):
                lines.append(f"{k}.{i} {fmt(x)}")
        else:
            lines.append(f"{k} {fmt(v)}")
    return "\n".join(lines) + "\n"


def fmt(x):
    if isinstance(x, (int, np.integer)):
        return str(int(x))
    need(np.isfinite(x), "a parameter is not a finite number")
    return f"{float(x):.7g}"


# ---- deck pieces ------------------------------------------------------------------------------
def pwl(points):
    """PWL source text from (time, value) pairs, wrapped on continuation lines."""
    out, line = [], "PWL("
    last = -1.0
    for t, v in points:
        need(t > last, f"PWL times must rise ({t:.4e} after {last:.4e})")
        last = t
        item = f" {t:.6e} {v:.6g}"
        if len(line) + len(item) > 180:
            out.append(line)
            line = "+"
        line += item
    out.append(line + " )")
    return "\n".join(out)


def clock_points(rises, falls, ramp_r, ramp_f, vdd, start_high=False):
    """A clock from its 50 % crossing times with linear edges of full width ramp_r and ramp_f.
    Where two ramps overlap (a pulse shorter than its edges) they meet at their intersection, so
    the pulse does not reach the rail and its 50 % crossings stay where they were asked."""
    ev = sorted([(r, +1) for r in rises] + [(f, -1) for f in falls])
    v = vdd if start_high else 0.0
    pts = [(0.0, v)]
    prev = None
    for t, s in ev:
        w = ramp_r if s > 0 else ramp_f
        a, b = t - w / 2, t + w / 2
        nv = vdd if s > 0 else 0.0
        if prev is not None and a < prev[1]:
            pa, pb, pw = prev
            x = (1 + pa / pw + a / w) / (1 / pw + 1 / w)
            level = (x - a) / w
            level = vdd * (level if s > 0 else 1 - level)
            pts[-1] = (x, level)
        else:
            pts.append((a, v))
        pts.append((b, nv))
        prev = (a, b, w)
        v = nv
    return pts


def wires(nets):
    return "\n".join(f"Cw_{n} {n} 0 {WL}" for n in nets)


def trim_nodes(neg, magnitude):
    """t0..t6 for a trim: t5..t0 the magnitude, t6 = 1 moves the trip point negative."""
    bits = ["vdd" if (magnitude >> k) & 1 else "0" for k in range(6)]
    return " ".join(bits + ["vdd" if neg else "0"])


def channel_block(rx_ck=("vdd", "0")):
    """The channel with 150 fF pads (bench/channel.sp), the receive pad loaded by the lane's two
    slicers (one deciding, one in reset: the even slicer's clock high, the odd one's low) with
    their reference from rx_vref."""
    return "\n".join([
        f".include {sim.ROOT / 'bench' / 'channel.sp'}",
        "Xch tv ta1 ta2 tc rv ra1 ra2 rc 0 channel",
        "Xvref vref vdd 0 rx_vref",
        f"Xse rv vref {rx_ck[0]} 0 {trim_nodes(False, 0)} se seb vdd 0 rx_slicer",
        f"Xso rv vref {rx_ck[1]} 0 {trim_nodes(False, 0)} so sob vdd 0 rx_slicer",
        wires(["tv", "ta1", "ta2", "tc", "rv", "ra1", "ra2", "rc", "vref", "se", "seb", "so", "sob"]),
        ".ic v(vref)={vdd/2} v(se)=0 v(so)=0"])


def tran_control(tstop, saves, out, tmax=MAX_STEP, extra="", shunt=1e10):
    return "\n".join([
        f".option rshunt={shunt:.0e}".replace("e+", "e"),
        ".control",
        f"tran 1p {tstop:.6e} 0 {tmax:.3e}{extra}",
        f"wrdata {out} {' '.join(saves)}",
        f"echo {sim.DONE}",
        ".endc", ".end", ""])


def tran_ns(deck):
    """The transient a deck simulates, ns (its tran lines' stop times)."""
    total = 0.0
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0].lower() in ("tran", ".tran"):
            total += float(tok[2].lower().rstrip("s").replace("p", "e-12").replace("n", "e-9"))
    return total * 1e9


class Run:
    def __init__(self, d):
        self.d = Path(d).resolve()
        self.d.mkdir(parents=True, exist_ok=True)
        self.pre = sim.preamble(self.d, CELLS)
        self.vdd = sim.corner_value("vdd")
        self.slicer_nets = subckt_nets(sim.netlist(self.d, CELLS), "rx_slicer")
        self.ns = {}
        self.folder = {}
        self.notes = []

    def run(self, name, deck):
        # one folder a deck: sim.try_run rewrites .spiceinit for every deck, and an ngspice
        # starting while another thread rewrites it in the same folder loads no device model
        folder = self.d / name
        folder.mkdir(exist_ok=True)
        log = sim.run(folder, name, deck)
        self.ns[name] = tran_ns(deck)
        self.folder[name] = folder
        return log

    def note(self, text):
        self.notes.append(text)
        print(f"# {text}", file=sys.stderr)

    def data(self, out):
        name = out.rsplit(".", 1)[0]
        return sim.wrdata(self.folder[name] / out)


# ---- rx_lane: the clock pins' load and the RX divider and demultiplexer timing ----------------
def deck_rx_lane(run, name, n_cyc, ramps=(CKS_RAMP, CKS_RAMP)):
    """An rx_lane on ideal CKS/CKSB with the given linear edges (rise, fall) through 0 V probes,
    its input eight ones and eight zeros at +-150 mV about ref, so every demultiplexer output
    moves every word; each bit centred 5 ps after its slicer's clock edge."""
    vdd = run.vdd
    t_r0 = 60e-12
    rises = [t_r0 + k * TCK for k in range(n_cyc + 1)]
    falls = [r + TCK / 2 for r in rises]
    tstop = t_r0 + n_cyc * TCK + 40e-12
    n_bits = 2 * n_cyc + 2
    bits = [(k // 8) % 2 for k in range(n_bits)]
    lo, hi = vdd / 2 - 0.150, vdd / 2 + 0.150
    tb0 = t_r0 + 5e-12 - UI / 2
    pts = [(0.0, hi if bits[0] else lo)]
    for k in range(1, n_bits):
        if bits[k] != bits[k - 1]:
            tb = tb0 + k * UI
            pts += [(tb - 5e-12, hi if bits[k - 1] else lo), (tb + 5e-12, hi if bits[k] else lo)]
    qs = [f"q{j}" for j in range(8)]
    deck = "\n".join([
        "* rx_lane: clock pin load and RX timing (bench/measure.py)", run.pre,
        f".include {sim.ROOT / 'spice' / 'rx_lane.sp'}",
        "Vdd vdd 0 {vdd}",
        f"Vcks cks 0 {pwl(clock_points(rises, falls, ramps[0], ramps[1], vdd))}",
        f"Vcksb cksb 0 {pwl(clock_points(falls, rises, ramps[1], ramps[0], vdd, start_high=True))}",
        "* 0 V probes between the clock nets and the rx_lane pins",
        "Vpa cks cks_pin 0", "Vpb cksb cksb_pin 0",
        f"Vin in 0 {pwl(pts)}",
        "Xvref ref vdd 0 rx_vref",
        "Xrx in ref cks_pin cksb_pin vdd 0 " + " ".join(["0"] * 14) + " " + " ".join(qs) + " ck2 ck2b vdd 0 rx_lane",
        wires(["cks", "cksb", "in", "ref", "ck2", "ck2b"] + qs),
        sim.div2_ic("xrx.xdiv4", 0), sim.div2_ic("xrx.xdiv2", 0),
        ".ic v(ref)={vdd/2} v(xrx.se)=0 v(xrx.so)=0",
        tran_control(tstop, ["v(cks)", "v(cksb)", "i(Vpa)", "i(Vpb)", "v(xrx.ck4)", "v(ck2)"]
                     + [f"v({q})" for q in qs], f"{name}.dat")])
    run.run(name, deck)
    t, v = run.data(f"{name}.dat")
    return t, v


def rx_load_extract(t, v, vdd):
    """CKS and CKSB pin capacitance over one 2 GHz period after two settling cycles; ck2 after its
    ck4 rising edge; the demultiplexer outputs after the ck2 rising edge that releases them, from
    the second on (the pipeline then holds input bits), the mean of rising and falling outputs."""
    cks, cksb, ia, ib, ck4, ck2 = (v[:, k] for k in range(6))
    q = v[:, 6:14]
    h = vdd / 2
    r_cks, f_cks = sim.crossings(t, cks, h, +1), sim.crossings(t, cks, h, -1)
    r_cksb, f_cksb = sim.crossings(t, cksb, h, +1), sim.crossings(t, cksb, h, -1)
    need(len(r_cks) >= 6, "too few CKS cycles in the rx_lane deck")
    w0 = r_cks[2] - TCK / 4
    w1 = w0 + 4 * TCK
    sel = lambda e: e[(e > w0) & (e < w1)]  # noqa: E731
    near = lambda e: e[(e > w0 - TCK) & (e < w1 + TCK)]  # noqa: E731
    c_cks = pin_capacitance(t, ia, sel(r_cks), near(f_cks), vdd)
    c_cksb = pin_capacitance(t, ib, sel(r_cksb), near(f_cksb), vdd)
    r4 = sim.crossings(t, ck4, h, +1)
    d2 = [latest_before(e[e > r4[0]], r4, TCK)
          for e in (sim.crossings(t, ck2, h, +1), sim.crossings(t, ck2, h, -1))]
    need(all(len(d) >= 1 for d in d2), "the RX 2 GHz clock toggled too few times after ck4")
    r2 = sim.crossings(t, ck2, h, +1)
    need(len(r2) >= 2, "the RX 2 GHz clock toggled too few times")
    dq = {}
    for direction in (+1, -1):
        eq = np.concatenate([sim.crossings(t, q[:, j], h, direction) for j in range(8)])
        eq = eq[eq > r2[1]]
        need(len(eq) > 0, "the demultiplexer outputs do not move both ways")
        dq[direction] = latest_before(eq, r2, 2 * TCK)
    return {"cks_load_ff": c_cks * 1e15, "cksb_load_ff": c_cksb * 1e15,
            "rx_ck2_after_ck4_ps": 0.5 * (np.mean(d2[0]) + np.mean(d2[1])) * 1e12,
            "rx_q_after_ck2_ps": 0.5 * (np.mean(dq[1]) + np.mean(dq[-1])) * 1e12,
            "_rx_q_rise_ps": float(np.mean(dq[1])) * 1e12, "_rx_q_fall_ps": float(np.mean(dq[-1])) * 1e12}


def rx_div_extract(t, v, vdd):
    """ck4's edges (both) after the CKS rising edge that toggles each, after one settling cycle."""
    cks, ck4 = v[:, 0], v[:, 4]
    r_cks = sim.crossings(t, cks, vdd / 2, +1)
    need(len(r_cks) >= 3, "too few CKS cycles in the divider deck")
    e4 = sim.crossings(t, ck4, vdd / 2, 0)
    d4 = [latest_before(e[e > r_cks[1]], r_cks, TCK / 2)
          for e in (sim.crossings(t, ck4, vdd / 2, +1), sim.crossings(t, ck4, vdd / 2, -1))]
    need(all(len(d) >= 1 for d in d4), "ck4 toggled too few times")
    return {"rx_ck4_after_cks_ps": 0.5 * (np.mean(d4[0]) + np.mean(d4[1])) * 1e12}


# ---- PI table ---------------------------------------------------------------------------------
def pi_codes():
    """Every fourth code and both codes beside each subset boundary (32 k - 1 and 32 k)."""
    c = set(range(0, N_CODES, PI_STEP))
    for k in range(N_CODES // PI_SUBSET_SPAN):
        c |= {(PI_SUBSET_SPAN * k - 1) % N_CODES, PI_SUBSET_SPAN * k}
    return sorted(c)


def lane_clock_load(c_cks, c_cksb):
    return (f"* the lane's clock load, measured in this run (rx_lane deck)\n"
            f"Cl_cks cks vss {c_cks * 1e-15:.6e}\nCl_cksb cksb vss {c_cksb * 1e-15:.6e}")


def deck_cks_edges(run, c_cks, c_cksb):
    """CKS's 20-80 % rise and fall times (medians) at code 0 with the lane's clock load, from a
    short PI deck, so that the slicer decks need not wait for the whole table; the delay of the
    slicers' clock (the full-rate mux) after pi_c2c's CKS; and the free chain's parameters."""
    from pi_code import decode
    vdd = run.vdd
    ev = [(0.0, decode(0), "t"), (0.0, decode(0), "s")]
    tstop = pibench.T_START + CKS_EDGE_PERIODS * TCK
    w0, w1 = RETIME_WINDOW
    # pwl() extends its last segment past its last point: the point 1 s on holds the window closed
    gate = (f"Bgate gate vss V={vdd:.6g}-({vdd:.6g}-v(fck2))*pwl(time, 0, 0, {w0:.6g}, 0, {w0 + 10e-12:.6g}, 1, "
            f"{w1:.6g}, 1, {w1 + 10e-12:.6g}, 0, 1, 0)")
    body = pibench.deck_lines(0.0, vdd, lane_clock_load(c_cks, c_cksb), ev, tstop, "cks_edges",
                              ["v(cks)", "v(xpi.ckp)", "v(ckt)", "v(xfk.fck4)", "v(fck2)", "v(gate)", "v(en)"],
                              tmax=PI_MAX_STEP, gate=gate)
    run.run("cks_edges", f"* CKS edges at code 0 (bench/measure.py)\n{run.pre}" + body)
    t, v = run.data("cks_edges.dat")
    rise, fall = cks_edge_extract(t, v[:, 0], vdd, pibench.T_START)
    return rise, fall, full_rate_delay(t, v[:, 1], v[:, 0], vdd, pibench.T_START), rx_free_chain_extract(t, v, vdd)


def rx_free_chain_extract(t, v, vdd):
    """The free chain's parameters from the CKS edges deck's vectors (cks, ckp, ckt, fck4, fck2,
    gate, en), from pi_c2c's settling on."""
    try:
        return rx_gate.free_chain_params(t, v[:, 0], v[:, 2], v[:, 3], v[:, 4], v[:, 5], v[:, 6], vdd,
                                         pibench.T_START)
    except rx_gate.GateError as e:
        raise MeasureError(f"free chain: {e}")


def cks_edge_extract(t, cks, vdd, t_from):
    """Medians of CKS's 20-80 % rise and fall times after t_from."""
    m = t >= t_from
    er, ef = edge_times(t[m], cks[m], 0.0, vdd)
    need(len(er) >= 2 and len(ef) >= 2, "too few CKS edges to measure their 20-80 % times")
    return float(np.median(er)), float(np.median(ef))


def deck_pi(run, c_cks, c_cksb, codes=None, skew=0.0, load=None, name="pi_table", tmax=PI_MAX_STEP):
    from pi_code import decode
    codes = pi_codes() if codes is None else codes
    vdd = run.vdd
    ev = []
    for i, c in enumerate(codes):
        t0 = 0.0 if i == 0 else pibench.T_START + i * pibench.T_CODE
        ev.append((t0, decode(c), "t"))
        ev.append((t0 + (pibench.T_SEL if i else 0.0), decode(c), "s"))
    tstop = pibench.T_START + len(codes) * pibench.T_CODE
    if load is None:
        load = lane_clock_load(c_cks, c_cksb)
    body = pibench.deck_lines(skew, vdd, load, ev, tstop, name, ["v(cks)", "v(p0)", "v(ckrx)"], tmax=tmax,
                              free_chain=False)
    run.run(name, f"* PI table (bench/measure.py)\n{run.pre}" + body)
    t, v = run.data(f"{name}.dat")
    starts = [pibench.T_START + i * pibench.T_CODE + TCK for i in range(len(codes))]
    return pi_extract(t, v, vdd, codes, starts)


def pi_extract(t, v, vdd, codes, starts):
    cks, p0, ckrx = v[:, 0], v[:, 1], v[:, 2]
    rise, high = pi_windows(t, cks, p0, starts, vdd)
    table_in_time_order(np.array(codes), rise)
    er, ef = edge_times(t, cks, 0.0, vdd)
    r_p0 = sim.crossings(t, p0, vdd / 2, +1)
    r_p0 = r_p0[r_p0 > starts[0]]
    dp0 = latest_before(r_p0, sim.crossings(t, ckrx, vdd / 2, +1), TCK / 2)
    return {"codes": list(codes), "rise": rise, "high": high,
            "cks_rise_2080": float(np.median(er)), "cks_fall_2080": float(np.median(ef)),
            "p0_delay": float(np.mean(dp0)), "p0_spread": float(np.ptp(dp0))}


# ---- mode and gate delays: the half-speed clocks and the TX root clock's gate --------------------
HALF_PERIODS = 4              # CKS periods of the half-speed PI deck after the PI's start
TXC_CYCLES = 10               # CK8T periods of the TX root clock deck
TXC_FROM = 4                  # its delays are read from this CK8T period on


def full_rate_delay(t, src, out, vdd, t_from):
    """Mean delay of a full-rate clock path: out's rising edges after src's latest rising edge
    and its falling edges after src's latest falling edge, each within half a period, so an
    inverted path fails."""
    h = vdd / 2
    d = []
    for direction in (+1, -1):
        e = sim.crossings(t, out, h, direction)
        e = e[e > t_from]
        need(len(e) >= 2, "the clock path's output toggles too few times")
        d.append(latest_before(e, sim.crossings(t, src, h, direction), TCK / 2))
    return float(0.5 * (np.mean(d[0]) + np.mean(d[1])))


def half_rate_delays(t, src, outs, vdd, t_from, full):
    """Mean delay of each half-speed output's rising edges after src's latest rising edge, less
    the full-rate path's delay `full`; the divider adds between 0 and half a period, so a divider
    that toggled on src's falling edges fails."""
    h = vdd / 2
    r_src = sim.crossings(t, src, h, +1)
    out = []
    for y in outs:
        e = sim.crossings(t, y, h, +1)
        e = e[e > t_from]
        need(len(e) >= 2, "a half-speed clock toggles too few times")
        per = np.diff(e)
        need(np.all(np.abs(per - 2 * TCK) < TCK / 4), "a half-speed clock does not run at half the rate")
        d = latest_before(e, r_src, TCK) - full
        need(np.all((d > 0) & (d < TCK / 2)), f"a half-speed clock's edges come {np.mean(d) * 1e12:.1f} ps after "
             "the full-rate path's: not from its source's rising edges")
        out.append(float(np.mean(d)))
    return out


def deck_cks_half(run, c_cks, c_cksb, full):
    """The PI at code 0 with the lane's clock load in half-speed mode: the slicers' clocks after
    pi_c2c's CKS, against the full-rate delay `full`: (even, odd) in seconds."""
    from pi_code import decode
    vdd = run.vdd
    ev = [(0.0, decode(0), "t"), (0.0, decode(0), "s")]
    tstop = pibench.T_START + HALF_PERIODS * TCK
    # the post-PI divider from a set state: from the operating point's mid-rail state the fast
    # corner's first clock edges stop the transient on a step too small
    load = lane_clock_load(c_cks, c_cksb) + "\n" + sim.div2_ic("xpi.xh", 0)
    body = pibench.deck_lines(0.0, vdd, load, ev, tstop, "cks_half",
                              ["v(xpi.ckp)", "v(cks)", "v(cksb)"], tmax=PI_MAX_STEP, hen=1, half=1, free_chain=False)
    run.run("cks_half", f"* slicers' clocks at half speed, code 0 (bench/measure.py)\n{run.pre}" + body)
    t, v = run.data("cks_half.dat")
    return half_rate_delays(t, v[:, 0], [v[:, 1], v[:, 2]], vdd, pibench.T_START, full)


def deck_tx_clock(run):
    """tx_clk at full rate and at half speed, each into a ser8 (gate delay, half-speed extra), the
    free chain at full rate (root delay, fck2 after the root), the gate retime's last flop and the
    dividers' release from reset, s. Both chains start at their preset, the synchroniser one CK8T edge from its
    release, and the retime's last flop holding a stop that it drops on the first CK8T rising edge."""
    vdd = run.vdd
    rises, falls = ck8_edges(TXC_CYCLES)
    tstop = SER_T0 + (TXC_CYCLES - 1) * TCK
    lines = []
    for k, half in ((0, 0), (1, 1)):
        x = f"xtc{k}"
        lines += [f"Xtc{k} ck8 ck8b vdd vdd {'vdd' if half else 0} rck{k} rckb{k} fck2{k} rsn{k} den{k} drs{k} vdd vdd 0 tx_clk",
                  f"Xser{k} 0 0 0 0 0 0 0 0 rck{k} rckb{k} den{k} drs{k} q{k} c2{k} c2b{k} vdd 0 ser8",
                  f"Cq{k} q{k} 0 {{2f*cscale}}", f"Cf{k} fck2{k} 0 {{2f*cscale}}", f"Cr{k} rsn{k} 0 {{2f*cscale}}",
                  *[sim.div2_ic(f"{x}.{n}", 0) for n in ("xroot.xh", "xhf", "xf4", "xf2")],
                  sim.div2_ic(f"xser{k}.xdiv4", 0), sim.div2_ic(f"xser{k}.xdiv2", 0),
                  # CK8T starts low: the flops on its falling edge hold in their masters
                  sim.ck_dff_ic(f"{x}.xs1", 1, 1, clock_high=True), sim.ck_dff_ic(f"{x}.xs2", 1, 1, clock_high=True),
                  sim.ck_dff_ic(f"{x}.xs3", 0, 1, clock_high=True),
                  sim.ck_dff_ic(f"{x}.xh1", half, half, clock_high=True),
                  sim.ck_dff_ic(f"{x}.xh2", half, half, clock_high=True),
                  *[sim.ck_dff_ic(f"{x}.{n}", 0, 0) for n in ("xp", "xr1", "xr2", "xb0")],
                  sim.ck_dff_ic(f"{x}.xb", 1, 0)]
    deck = "\n".join([
        "* TX root clock: gate and half-speed mux into ser8, the free chain, reset and retime (bench/measure.py)",
        run.pre, f".include {sim.ROOT / 'spice' / 'ser8.sp'}", f".include {sim.ROOT / 'spice' / 'tx_root.sp'}",
        f".include {sim.ROOT / 'spice' / 'tx_clk.sp'}",
        "Vdd vdd 0 {vdd}", ck8_sources(vdd, rises, falls), *lines,
        wires(["ck8", "ck8b"] + [f"{n}{k}" for k in (0, 1) for n in ("rck", "rckb", "q", "c2", "c2b", "fck2", "rsn",
                                                                      "den", "drs")]),
        # uic: the operating point of the flops and dividers took 70 CPU-s at typ; every state that
        # matters starts from its .ic and the rest settles within the first CK8T period
        tran_control(tstop, ["v(ck8)", "v(rck0)", "v(rck1)", "v(rckb1)", "v(xtc0.froot)", "v(xtc0.fck4)", "v(fck20)",
                             "v(xtc0.enr)", "v(den0)"], "tx_clock.dat", extra=" uic")])
    run.run("tx_clock", deck)
    t, v = run.data("tx_clock.dat")
    gate, half = tx_clock_extract(t, v, vdd, rises[TXC_FROM])
    free = tx_free_chain_extract(t, v[:, 0], v[:, 4], v[:, 5], v[:, 6], vdd, rises[TXC_FROM])
    ckq = first_after(t, v[:, 0], v[:, 7], vdd, +1)
    release = first_after(t, v[:, 0], v[:, 8], vdd, -1)
    return {"gate": gate, "half": half, "free_root": free[0], "fck2_after_root": free[1], "ckq": ckq,
            "release": release}


def tx_clock_extract(t, v, vdd, t_from):
    """(gate delay, half-speed extra delay) from CK8T and the root clocks at full rate and half
    speed; the extra is the mean of the half-speed clock's two edges (rck rising and falling,
    each after a CK8T rising edge)."""
    ck8, rck0, rck1, rckb1 = (v[:, k] for k in range(4))
    gate = full_rate_delay(t, ck8, rck0, vdd, t_from)
    even, odd = half_rate_delays(t, ck8, [rck1, rckb1], vdd, t_from, gate)
    return gate, 0.5 * (even + odd)


def tx_free_chain_extract(t, ck8, root, fck4, fck2, vdd, t_from):
    """(root delay, fck2 after the root), s: the free root's full-rate delay after CK8T, then each
    divider's rising edges after its clock's latest rising edge, within half a CK8T period so that
    a divider on the wrong edge fails."""
    h = vdd / 2
    delay = full_rate_delay(t, ck8, root, vdd, t_from)
    total = 0.0
    for out, src in ((fck4, root), (fck2, fck4)):
        e = sim.crossings(t, out, h, +1)
        e = e[e > t_from]
        need(len(e) >= 1, "a free divider does not rise after the chain starts")
        total += float(np.mean(latest_before(e, sim.crossings(t, src, h, +1), TCK / 2)))
    return delay, total


def first_after(t, ck8, out, vdd, edge):
    """Delay (s) from the first CK8T edge of the given direction (+1 rising, -1 falling) to the
    output's first rising crossing after it, which must come within half a CK8T period."""
    h = vdd / 2
    e = sim.crossings(t, ck8, h, edge)
    need(len(e) >= 1, "CK8T has no edge of that direction")
    r = sim.crossings(t, out, h, +1)
    r = r[r > e[0]]
    need(len(r) >= 1 and r[0] - e[0] < TCK / 2, "the output does not rise within half a CK8T period of the edge")
    return float(r[0] - e[0])


# ---- ser8 with its tx_drv load ----------------------------------------------------------------
SER_T0 = 100e-12
SER_WORDS = ([1, 0, 0, 1, 0, 1, 1, 0], [1, 1, 0, 1, 0, 0, 1, 0], [0] * 8)
VICTIM_SETTLE = 8             # bits after each victim step: settled within 0.2 mV by 6 UI at slow
PULSE_GAP = 7                 # bits after each victim pulse: longer than a step's table at slow


def victim_words():
    """Words after SER_WORDS that carry the victim's steps and pulses: a step up and down, pulses
    of PULSE_WIDTHS UI high from low, a step up, then as many low pulses from high."""
    bits = [0, 0] + [1] * VICTIM_SETTLE + [0] * VICTIM_SETTLE
    for w in PULSE_WIDTHS:
        bits += [1] * w + [0] * PULSE_GAP
    bits += [1] * VICTIM_SETTLE
    for w in PULSE_WIDTHS:
        bits += [0] * w + [1] * PULSE_GAP
    bits += [0] * (8 - len(bits) % 8)
    return tuple(bits[k:k + 8] for k in range(0, len(bits), 8))


VICTIM_WORDS = victim_words()


def ck8_edges(n, t0=SER_T0, marks=()):
    """CK8T's 50 % crossings: rising at t0 + k TCK, falling half a period later; marks is a list
    of (edge kind, index, shift) moving single edges."""
    rises = [t0 + k * TCK for k in range(n)]
    falls = [r + TCK / 2 for r in rises]
    for kind, k, dt in marks:
        (rises if kind == "rise" else falls)[k] += dt
    return rises, falls


def ck8_sources(vdd, rises, falls):
    return "\n".join([f"Vck8 ck8 0 {pwl(clock_points(rises, falls, CK8_RAMP, CK8_RAMP, vdd))}",
                      f"Vck8b ck8b 0 {pwl(clock_points(falls, rises, CK8_RAMP, CK8_RAMP, vdd, True))}"])


def deck_ser8(run):
    """ser8 into its tx_drv and the channel, the aggressor drivers held low: ser8's delays from
    SER_WORDS, then the victim's step responses and pulses from VICTIM_WORDS, every edge timed
    from ser8's own q crossing."""
    vdd = run.vdd
    words = SER_WORDS + VICTIM_WORDS
    rises, falls = ck8_edges(16 + 4 * (len(VICTIM_WORDS) + 1))
    # the 2 GHz capture edges, estimated for the data changes only (measured below): xdiv4 and
    # xdiv2 start at q = 0, so ck2 rises one divider delay pair after the first CK8T rising edge
    cap_est = SER_T0 + 70e-12
    changes = [cap_est + 2 * TCK + w * 4 * TCK for w in range(len(words) - 1)]
    src = []
    for j in range(8):
        lv = [w[j] * vdd for w in words]
        pts = [(0.0, lv[0])]
        for tc, a, b in zip(changes, lv[:-1], lv[1:]):
            if a != b:
                pts += [(tc - DATA_RAMP / 2, a), (tc + DATA_RAMP / 2, b)]
        src.append(f"Vd{j} d{j} 0 {pwl(pts)}")
    # ends about 130 ps after the last word's first bit leaves q (the fall after the last pulse's
    # gap), past the CK8T edge that follows it; nothing later is read
    tstop = 1.8e-9 + len(VICTIM_WORDS) * 8 * UI + 150e-12
    deck = "\n".join([
        "* ser8 into its tx_drv: delays, edge and the victim's responses (bench/measure.py)", run.pre,
        f".include {sim.ROOT / 'spice' / 'ser8.sp'}",
        "Vdd vdd 0 {vdd}", ck8_sources(vdd, rises, falls), *src,
        "Xser d0 d1 d2 d3 d4 d5 d6 d7 ck8 ck8b vdd 0 ser_q ck2t ck2tb vdd 0 ser8",
        f"Xdrv ser_q {sim.driver_enables('vdd')} 0 tv vdd 0 tx_drv",
        f"Xda1 0 {sim.driver_enables('vdd')} 0 ta1 vdd 0 tx_drv", f"Xda2 0 {sim.driver_enables('vdd')} 0 ta2 vdd 0 tx_drv",
        "Rqc tc 0 {40*rscale}",
        channel_block(),
        wires([f"d{j}" for j in range(8)] + ["ck8", "ck8b", "ser_q", "ck2t", "ck2tb"]),
        sim.div2_ic("xser.xdiv4", 0), sim.div2_ic("xser.xdiv2", 0),
        # the tree's operating point at fast needs the shunt at 1 Gohm (0.7 nA a node)
        tran_control(tstop, ["v(ck8)", "v(ck2t)", "v(xser.ck4)", "v(ser_q)", "v(rv)", "v(vref)"], "ser8.dat",
                     shunt=1e9)])
    run.run("ser8", deck)
    t, v = run.data("ser8.dat")
    out = ser8_extract(t, v[:, :4], vdd, changes, words)
    out["_victim"] = victim_extract(t, v[:, 4], v[:, 5], out["_times"], [b for w in words for b in w],
                                    8 * len(SER_WORDS))
    return out


def ser8_extract(t, v, vdd, changes, words=SER_WORDS):
    ck8, ck2, ck4, q = (v[:, k] for k in range(4))
    h = vdd / 2
    r8, f8 = sim.crossings(t, ck8, h, +1), sim.crossings(t, ck8, h, -1)
    r4 = sim.crossings(t, ck4, h, +1)
    r2 = sim.crossings(t, ck2, h, +1)
    # tx_ck2 rising after the CK8T rising edge that toggled ck4 that toggled it
    d_24 = latest_before(r2, r4, 2 * TCK)
    d_48 = latest_before(r2 - d_24, r8, TCK / 2)
    caps = [e for e in r2 if changes[0] < e < changes[1]]
    need(len(caps) == 1, f"{len(caps)} ck2 rising edges capture the second word")
    words = ser8_match(t, q, vdd, r8, f8, words)
    ser = words["delays"]
    er, ef = edge_times(t, q, 0.0, vdd)
    return {"ser_ckfall_rise_ps": ser[("fall", 1)], "ser_ckfall_fall_ps": ser[("fall", -1)],
            "ser_ckrise_rise_ps": ser[("rise", 1)], "ser_ckrise_fall_ps": ser[("rise", -1)],
            "ser_first_bit_ps": (words["first"] - caps[0]) * 1e12,
            "ser_edge_ps": 0.5 * (np.mean(er) + np.mean(ef)) * 1e12,
            "tx_ck2_after_ck8_ps": float(np.mean(d_24 + d_48)) * 1e12,
            "_ser_edge_rise_ps": float(np.mean(er)) * 1e12, "_ser_edge_fall_ps": float(np.mean(ef)) * 1e12,
            "_times": words["times"],
            **{f"ser_ck{a}_{'rise' if b > 0 else 'fall'}_{c}_ps": v for (a, b, c), v in words["split"].items()}}


def ser8_match(t, q, vdd, r8, f8, words=SER_WORDS):
    """Each q crossing is launched by the latest CK8T edge before it; the crossings must carry the
    bits sent (second and third words, and the first word's transitions from d1 on) with d0, d2,
    d4, d6 launched by falling edges. Returns the mean delay per (launching edge, q direction)
    and the time of the second word's d0."""
    edges = np.sort(np.concatenate([r8, f8]))
    kind = {float(e): "rise" for e in r8} | {float(e): "fall" for e in f8}
    xs = sim.crossings(t, q, vdd / 2, 0)
    dirs = np.sign(np.interp(xs + 1e-13, t, q) - vdd / 2).astype(int)
    seen = {}
    for x, s in zip(xs, dirs):
        k = np.searchsorted(edges, x) - 1
        if k >= 0 and x - edges[k] < TCK / 2:
            seen[int(k)] = (x, int(s), x - edges[k])
    bits = [b for w in words for b in w]
    want = {n: (1 if bits[n] else -1) for n in range(1, len(bits)) if bits[n] != bits[n - 1]}
    fits = []
    for i0 in range(len(edges)):
        if kind[float(edges[i0])] != "fall":
            continue
        span = range(i0 + 1, i0 + max(want) + 2)
        if span[-1] >= len(edges):
            break
        got = {k - i0: seen[k][1] for k in span if k in seen}
        if got == {n: s for n, s in want.items()}:
            fits.append(i0)
    need(len(fits) == 1, f"ser8's output does not carry the words sent ({len(fits)} alignments fit)")
    i0 = fits[0]
    n1 = len(words[0])
    need(bits[n1] != bits[n1 - 1], "the second word's d0 must differ from the first word's d7")
    delays = {(a, b): [] for a in ("rise", "fall") for b in (1, -1)}
    split = {(a, b, c): [] for a in ("rise", "fall") for b in (1, -1) for c in ("short", "long")}
    for n, s in want.items():
        x, _, dl = seen[i0 + n]
        delays[(kind[float(edges[i0 + n])], s)].append(dl)
        # short: the bit before this one was itself a change (a run of one UI), q low before bit 0
        short = bits[n - 1] != (bits[n - 2] if n >= 2 else 0)
        split[(kind[float(edges[i0 + n])], s, "short" if short else "long")].append(dl)
    for key, dl in split.items():
        need(len(dl) > 0, f"no q transition of kind {key} in the words sent")
    return {"delays": {k: float(np.mean(dl)) * 1e12 for k, dl in delays.items()},
            "first": seen[i0 + n1][0], "times": {n: seen[i0 + n][0] for n in want},
            "split": {k: float(np.mean(dl)) * 1e12 for k, dl in split.items()}}


# ---- driver and channel step responses at the victim's receive pad -------------------------
def deck_steps(run, which, edge_2080=None):
    """Two steps of one tx_drv input (which = victim, agg1, agg2), rising then falling, the other
    inputs held low; the victim's input edge is ser8's (20-80 % time edge_2080, linear), the
    aggressors' the lane's 20 ps linear edges."""
    vdd = run.vdd
    ramp = edge_2080 / 0.6 if which == "victim" else AGG_RAMP
    t1 = 40e-12
    t2 = t1 + STEP_SEG[which]
    tstop = t2 + STEP_SEG[which]
    src = {"victim": "0", "agg1": "0", "agg2": "0"}
    src[which] = pwl([(0.0, 0.0), (t1 - ramp / 2, 0.0), (t1 + ramp / 2, vdd),
                      (t2 - ramp / 2, vdd), (t2 + ramp / 2, 0.0)])
    name = f"step_{which}"
    deck = "\n".join([
        f"* tx_drv and channel: {which} input steps (bench/measure.py)", run.pre,
        "Vdd vdd 0 {vdd}",
        f"Vv vin 0 {src['victim']}", f"Va1 a1in 0 {src['agg1']}", f"Va2 a2in 0 {src['agg2']}",
        f"Xdv vin {sim.driver_enables('vdd')} 0 tv vdd 0 tx_drv",
        f"Xda1 a1in {sim.driver_enables('vdd')} 0 ta1 vdd 0 tx_drv",
        f"Xda2 a2in {sim.driver_enables('vdd')} 0 ta2 vdd 0 tx_drv",
        "Rqc tc 0 {40*rscale}",
        channel_block(), wires(["vin", "a1in", "a2in"]),
        tran_control(tstop, ["v(rv)", "v(vref)", "v(vin)", "v(a1in)", "v(a2in)"], f"{name}.dat")])
    run.run(name, deck)
    t, v = run.data(f"{name}.dat")
    col = {"victim": 2, "agg1": 3, "agg2": 4}[which]
    return step_extract(t, v[:, 0], v[:, col], v[:, 1], vdd)


def step_extract(t, pad, inp, vref, vdd):
    tr = sim.crossings(t, inp, vdd / 2, +1)
    tf = sim.crossings(t, inp, vdd / 2, -1)
    need(len(tr) == 1 and len(tf) == 1 and tr[0] < tf[0], "a step deck's input must rise once, then fall")
    n = int(round((tf[0] - tr[0]) / STEP_DT)) - 1
    out = {}
    for key, ts, t_end in (("rise", tr[0], tf[0]), ("fall", tf[0], t[-1])):
        n_k = min(n, int((t_end - ts) / STEP_DT) - 1)
        resp = step_samples(t, pad, ts, STEP_DT, n_k)
        k = settle_index(resp, STEP_SETTLE_TOL)
        need(k < 0.85 * n_k, f"the receive pad has not settled {n_k * STEP_DT * 1e12:.0f} ps after a {key} step "
             f"(within {STEP_SETTLE_TOL * 1e3:.1f} mV only from {k * STEP_DT * 1e12:.0f} ps)")
        out[key] = resp
        out[f"{key}_settle"] = k
    out["before"] = float(np.interp(tr[0] - 5e-12, t, pad))
    out["between"] = float(np.interp(tf[0] - 5e-12, t, pad))
    out["vref"] = float(np.interp(tr[0] - 5e-12, t, vref))
    return out


def victim_extract(t, pad, vref, times, bits, start):
    """The victim's step responses and pulses from the pattern's bits from index start on, each
    transition at its ser8 q crossing (times: bit index -> time). Returns the step dict of
    step_extract and "pulses": [(first edge, rising, second edge, rising, next edge)]."""
    ns = [n for n in range(start, len(bits)) if bits[n] != bits[n - 1]]
    nw = len(PULSE_WIDTHS)
    need(len(ns) >= 4 * nw + 3 and all(n in times for n in ns), "ser8's output lacks the victim's pattern")
    ev = [(times[n], bool(bits[n])) for n in ns]
    need(ev[0][1] and not ev[1][1], "the victim's pattern must start with a step up, then down")
    out = {}
    for key, k in (("rise", 0), ("fall", 1)):
        n_k = int(round((ev[k + 1][0] - ev[k][0]) / STEP_DT)) - 1
        resp = step_samples(t, pad, ev[k][0], STEP_DT, n_k)
        j = settle_index(resp, STEP_SETTLE_TOL)
        need(j < 0.85 * n_k, f"the receive pad has not settled {n_k * STEP_DT * 1e12:.0f} ps after a {key} step "
             f"(within {STEP_SETTLE_TOL * 1e3:.1f} mV only from {j * STEP_DT * 1e12:.0f} ps)")
        out[key] = resp
        out[f"{key}_settle"] = j
    out["before"] = float(np.interp(ev[0][0] - 5e-12, t, pad))
    out["between"] = float(np.interp(ev[1][0] - 5e-12, t, pad))
    out["vref"] = float(np.interp(ev[0][0] - 5e-12, t, vref))
    # high pulses from index 2, the step up, then low pulses
    firsts = [2 + 2 * i for i in range(nw)] + [3 + 2 * nw + 2 * i for i in range(nw)]
    out["pulses"] = [(ev[i][0], ev[i][1], ev[i + 1][0], ev[i + 1][1], ev[i + 2][0]) for i in firsts]
    out["_t"], out["_pad"] = t, pad
    return out


def superposed(t, v0, edges, rise, fall, dt):
    """The pad as its level before the first edge plus each edge's measured step response;
    edges are (time, rising) pairs, a response held at its last sample past its table."""
    out = np.full(len(t), float(v0))
    grid = dt * np.arange(len(rise))
    for te, up in edges:
        tab = rise if up else fall
        tau = t - te
        out += np.where(tau > 0, np.interp(tau, grid, tab), 0.0)
    return out


def pulse_extract(t, pad, pulses, rise, fall, n, dt=STEP_DT):
    """Correction tables of the pulses' second edges: the pad minus the superposed step responses,
    from the second edge on (n samples every dt). pulses: [(first edge, rising, second edge,
    rising, next edge)]. Returns {("fall" | "rise", width in UI): table}, keyed by the second
    edge's direction."""
    out = {}
    for ta, up_a, tb, up_b, t_next in pulses:
        need(up_a != up_b, "a pulse's two edges must go opposite ways")
        w = int(round((tb - ta) / UI))
        need(w in PULSE_WIDTHS and abs(tb - ta - w * UI) < 0.1 * UI, f"a pulse of {(tb - ta) * 1e12:.1f} ps is not one of the widths")
        need(tb + n * dt < t_next, "a pulse's correction table reaches the next edge")
        v0 = np.interp(ta - 0.5 * dt, t, pad)
        tt = tb + dt * np.arange(n)
        corr = np.interp(tt, t, pad) - superposed(tt, v0, [(ta, up_a), (tb, up_b)], rise, fall, dt)
        pre = tb - 0.5 * dt
        corr -= np.interp(pre, t, pad) - superposed(np.array([pre]), v0, [(ta, up_a)], rise, fall, dt)[0]
        need(np.all(np.isfinite(corr)), "a pulse correction holds a NaN")
        need(abs(corr[-1]) < PULSE_END_TOL, f"the correction after a {w} UI pulse ends {corr[-1] * 1e3:.2f} mV from zero")
        key = ("rise" if up_b else "fall", w)
        need(key not in out, f"two pulses of {w} UI with the same second edge")
        out[key] = corr - corr[-1]
    need(len(out) == 2 * len(PULSE_WIDTHS), "the pulses do not cover every width both ways")
    return out


# ---- forwarded clock: CK8T -> ser2 -> tx_drv -> clock line -> clk_rx -> CKRX -----------------
def deck_clock(run):
    vdd = run.vdd
    n = 12
    k_fall, k_rise = 8, 10
    rises, falls = ck8_edges(n, marks=[("fall", k_fall, FCLK_MARK), ("rise", k_rise, FCLK_MARK)])
    tstop = SER_T0 + (n - 1) * TCK + 60e-12
    deck = "\n".join([
        "* forwarded clock path (bench/measure.py)", run.pre,
        "Vdd vdd 0 {vdd}", ck8_sources(vdd, rises, falls),
        "Xfser vdd 0 ck8 ck8b fser_q vdd 0 ser2",
        f"Xfdrv fser_q {sim.driver_enables('vdd')} 0 tc vdd 0 tx_drv",
        f".include {sim.ROOT / 'bench' / 'channel.sp'}",
        "Xch tv ta1 ta2 tc rv ra1 ra2 rc 0 channel",
        "Rqv tv 0 {40*rscale}", "Rq1 ta1 0 {40*rscale}", "Rq2 ta2 0 {40*rscale}",
        "Xckr rc vdd ckrx vdd 0 clk_rx",
        "* the multiphase generator's input on CKRX, as in the lane (a stated 5 fF)",
        "Cmpg ckrx 0 {5f*cscale}",
        wires(["ck8", "ck8b", "fser_q", "tv", "ta1", "ta2", "tc", "rv", "ra1", "ra2", "rc", "ckrx"]),
        tran_control(tstop, ["v(ck8)", "v(ckrx)"], "clock.dat")])
    run.run("clock", deck)
    t, v = run.data("clock.dat")
    return clock_extract(t, v[:, 0], v[:, 1], vdd, falls[k_fall], falls[k_fall], rises[k_rise])


def clock_extract(t, ck8, ckrx, vdd, t_regular_end, t_mark_fall, t_mark_rise):
    """CKRX's edges against the CK8T edges that cause them. The regular delay is read on the last
    two edges of each kind before t_regular_end, which must agree (the path settled from its
    operating point); each marker (one CK8T edge moved late, the falling one first) moves one CKRX
    edge first, which tells which CK8T edge causes which CKRX edge and roughly how late (the
    path's delay may exceed a period)."""
    h = vdd / 2
    r8, f8 = sim.crossings(t, ck8, h, +1), sim.crossings(t, ck8, h, -1)
    edges = {"rise": sim.crossings(t, ckrx, h, +1), "fall": sim.crossings(t, ckrx, h, -1)}
    reg = lambda e: e[e < t_regular_end][-2:]  # noqa: E731
    need(all(len(reg(e)) == 2 for e in edges.values()), "CKRX does not toggle before the markers")
    phases = {k: float(np.median(np.mod(reg(e), TCK))) for k, e in edges.items()}
    found = {}
    for name, t_mark, t_end, cause in (("fall", t_mark_fall, t_mark_rise, f8), ("rise", t_mark_rise, t[-1], r8)):
        kind, x, dev = first_moved(edges, phases, TCK, t_mark, t_end, FCLK_MARK / 2)
        need(0.5 * FCLK_MARK < dev < 2 * FCLK_MARK, f"the CK8T {name} marker moved a CKRX {kind} edge by "
             f"{dev * 1e12:.1f} ps, not about {FCLK_MARK * 1e12:.0f} ps")
        need(kind not in found, f"both markers moved CKRX {kind} edges first")
        t_cause = cause[np.argmin(np.abs(cause - t_mark))]
        found[kind] = (name, x - t_cause)
    out = {}
    for kind, e in edges.items():
        name, coarse = found[kind]
        cause = f8 if name == "fall" else r8
        dl = np.array([x - cause[np.argmin(np.abs(cause - (x - coarse)))] for x in reg(e)])
        need(np.ptp(dl) < 0.2e-12, f"CKRX {kind} delays have not settled before the markers "
             f"({np.ptp(dl) * 1e12:.2f} ps apart)")
        out[f"ckrx_{kind}_delay_ps"] = float(np.mean(dl)) * 1e12
    out["ckrx_rise_from"] = 1 if found["rise"][0] == "rise" else -1
    return out


# ---- slicer scans: trims, sampling function, reset time, clock-to-q --------------------------
class Scan:
    """One quantity found by moving a level until a decision flips, over stages of instances."""

    def __init__(self, key, kind, levels, per_instance, **opts):
        self.key, self.kind, self.per = key, kind, per_instance
        self.opts = opts
        self.levels = list(levels)
        self.known = []          # (level, decision) from earlier stages
        self.result = None

    def chunks(self):
        return [self.levels[i:i + self.per] for i in range(0, len(self.levels), self.per)]

    def refine(self, n):
        """Levels strictly inside the bracket of the last stage."""
        _, lo, hi = self.result
        self.levels = [lo + (hi - lo) * (j + 1) / (n + 1) for j in range(n)]


def slicer_line(name, inp, ck, ckb, neg=False, mag=0, inner=None):
    """A slicer with the even slicer's load in the lane: q into the retime latch (clocked by CKSB),
    qb on its wire only. inner: the slicer's own nets, to start a uic run from the clock-low state
    (precharged); None for an operating point."""
    lines = [f"X{name} {inp} ref {ck} 0 {trim_nodes(neg, mag)} q{name} qb{name} vdd 0 rx_slicer",
             f"XL{name} q{name} {ckb} {ck} lq{name} vdd 0 rx_demux2_lat",
             wires([inp, f"q{name}", f"qb{name}", f"lq{name}"])]
    if inner is not None:
        start = {"xa": "{vdd}", "xb": "{vdd}", "dp": "{vdd}", "dn": "{vdd}", "calb": "{vdd}",
                 "t6b": "0" if neg else "{vdd}", "gp": "{vdd/2}", "gn": "{vdd/2}"}
        ics = [f"v(q{name})=0", f"v(qb{name})={{vdd}}"]
        ics += [f"v(x{name}.{n})={v}" for n, v in start.items() if n in inner]
        lines.append(".ic " + " ".join(ics))
    return "\n".join(lines)


def subckt_nets(path, name):
    """Every token of a subcircuit's body in a netlist file (its nets among them)."""
    body, inside = set(), False
    for line in Path(path).read_text().splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            inside = True
            body |= set(tok[2:])
        elif inside and tok[0].lower() == ".ends":
            return body
        elif inside and not tok[0].startswith("*"):
            body |= set(tok[1:])
    need(False, f"the netlist {path} holds no subcircuit {name}")


class SlicerDeck:
    def __init__(self, run, ramps, tag, cycles=SLC_CYCLES, tmax=MAX_STEP):
        self.run, self.vdd, self.tag = run, run.vdd, tag
        self.ramp_r, self.ramp_f = ramps
        self.cycles, self.tmax = cycles, tmax
        self.inner = run.slicer_nets
        self.rises = [SLC_T0 + k * TCK for k in range(cycles)]
        self.falls = [r + TCK / 2 for r in self.rises]
        self.lines, self.saves, self.reads = [], [], []
        self.tstop = 0.0
        self.n = 0

    def inst(self, end=None):
        """A new instance's name; the deck runs until its last decision is read (0.85 of a period
        after its clock edge) and clock-to-q's window has closed (0.9), or until `end`."""
        self.n += 1
        self.tstop = max(self.tstop, (self.rises[-1] if end is None else end) + 0.9 * TCK + 2e-12)
        return f"{self.tag}{self.n}"

    def level_source(self, name, pts):
        ref = self.vdd / 2
        self.lines.append(f"Vin{name} in{name} 0 {pwl([(t, ref + v) for t, v in pts])}")

    def step_source(self, name, v0, steps, width):
        """Input steps without breakpoints: each (time, new level) a tanh edge with the 20-80 %
        time of a linear ramp of the given width, centred on its time."""
        tau = 0.6 * width / (2 * np.arctanh(0.6))
        terms = [f"{self.vdd / 2 + v0:.6g}"]
        level = v0
        for t, v in steps:
            terms.append(f"{(v - level) / 2:.6g}*(1+tanh((time-{t:.6e})/{tau:.4e}))")
            level = v
        expr = " +\n+ ".join(terms)
        self.lines.append(f"Bin{name} in{name} 0 V={expr}")

    def trim(self, scan, levels, floor):
        """Staircase input, one level a cycle, changed as the clock falls. The first cycle decides
        at `floor`, below the scan, so every level is decided after a 0, as in one rising ramp."""
        name = self.inst()
        lv = [floor] + list(levels)
        pts = [(0.0, lv[0])]
        for j in range(1, len(lv)):
            tf = self.falls[j - 1]
            pts += [(tf, lv[j - 1]), (tf + 10e-12, lv[j])]
        self.level_source(name, pts)
        self.lines.append(slicer_line(name, f"in{name}", "ck", "ckb", scan.opts["neg"], scan.opts["mag"], self.inner))
        self.saves.append(f"v(q{name})")
        self.reads.append((scan, floor, f"q{name}", self.rises[0] + 0.85 * TCK, 0, "preset"))
        for j, x in enumerate(levels, start=1):
            self.reads.append((scan, x, f"q{name}", self.rises[j] + 0.85 * TCK, True, "test"))

    def aperture(self, scan, offsets, centre):
        """First cycle decides high; then one step from -A to +A a cycle, at the clock edge plus
        an offset, back to -A while the clock is low."""
        name = self.inst()
        b = scan.opts["bias"]
        lo, hi = centre + (b - 1) * APER_AMP, centre + (b + 1) * APER_AMP
        back = 75e-12
        steps = [(self.rises[0] + back, lo)]
        for j, o in enumerate(offsets, start=1):
            te = self.rises[j]
            steps += [(te + o, hi), (te + back, lo)]
        self.step_source(name, hi, steps, APER_RAMP)
        self.lines.append(slicer_line(name, f"in{name}", "ck", "ckb", inner=self.inner))
        self.saves.append(f"v(q{name})")
        self.reads.append((scan, None, f"q{name}", self.rises[0] + 0.85 * TCK, 1, "preset"))
        for j, o in enumerate(offsets, start=1):
            self.reads.append((scan, o, f"q{name}", self.rises[j] + 0.85 * TCK, True, "test"))

    def reset(self, scan, lows):
        """Own clock: a strong decision, then CKS low for the time under test, then a weak decision
        of the other sign; the weak one must come out right."""
        s = scan.opts["sign"]
        rises, t = [], SLC_T0
        for low in lows:
            rises += [t, t + TCK / 2 + low]
            t = rises[-1] + TCK
        name = self.inst(end=rises[-1])
        falls = [r + TCK / 2 for r in rises]
        strong, weak = s * RESET_STRONG, -s * RESET_WEAK
        steps = []
        for k in range(len(lows)):
            pre, test = rises[2 * k], rises[2 * k + 1]
            steps += [(pre + 49e-12, weak), (test + 79e-12, strong)]
        self.step_source(name, strong, steps, 8e-12)
        ck = pwl(clock_points(rises, falls, self.ramp_r, self.ramp_f, self.vdd))
        ckb = pwl(clock_points(falls, rises, self.ramp_f, self.ramp_r, self.vdd, True))
        self.lines += [f"Vck{name} ck{name} 0 {ck}", f"Vckb{name} ckb{name} 0 {ckb}",
                       wires([f"ck{name}", f"ckb{name}"]),
                       slicer_line(name, f"in{name}", f"ck{name}", f"ckb{name}", inner=self.inner)]
        self.saves.append(f"v(q{name})")
        want = 1 if s > 0 else 0
        for k, low in enumerate(lows):
            self.reads.append((scan, low, f"q{name}", rises[2 * k] + 60e-12, want, "preset"))
            self.reads.append((scan, low, f"q{name}", rises[2 * k + 1] + 0.85 * TCK, 1 - want, "test"))

    def ckq(self):
        """Alternating +-20 mV, changed as the clock falls."""
        name = "ckq"
        self.tstop = max(self.tstop, self.rises[-1] + 0.9 * TCK + 2e-12)
        a = CKQ_MV * 1e-3
        lv = [a if k % 2 == 0 else -a for k in range(self.cycles)]
        pts = [(0.0, lv[0])]
        for j in range(1, self.cycles):
            pts += [(self.falls[j - 1], lv[j - 1]), (self.falls[j - 1] + 10e-12, lv[j])]
        self.level_source(name, pts)
        self.lines.append(slicer_line(name, f"in{name}", "ck", "ckb", inner=self.inner))
        self.saves += ["v(qckq)", "v(qbckq)", "v(ck)"]

    def deck(self):
        vdd = self.vdd
        ck = pwl(clock_points(self.rises, self.falls, self.ramp_r, self.ramp_f, vdd))
        ckb = pwl(clock_points(self.falls, self.rises, self.ramp_f, self.ramp_r, vdd, True))
        return "\n".join([
            f"* rx_slicer scans, stage {self.tag} (bench/measure.py)", self.run.pre,
            "Vdd vdd 0 {vdd}", "Vref ref 0 {vdd/2}", f"Vck ck 0 {ck}", f"Vckb ckb 0 {ckb}",
            wires(["ref", "ck", "ckb"]), *self.lines,
            tran_control(self.tstop, self.saves, f"slicer_{self.tag}.dat", self.tmax, " uic")])

    def simulate(self):
        name = f"slicer_{self.tag}"
        self.run.run(name, self.deck())
        t, v = self.run.data(f"{name}.dat")
        col = {s[2:-1]: v[:, k] for k, s in enumerate(self.saves)}
        got = {}
        for scan, level, q, t_read, want, role in self.reads:
            d = bool(np.interp(t_read, t, col[q]) > self.vdd / 2)
            if role == "preset":
                need(d == bool(want), preset_failure(scan, level, self.tag))
                continue
            got.setdefault(scan, []).append((level, d == bool(want) if scan.kind == "reset" else d))
        return t, col, got


def preset_failure(scan, level, tag):
    if scan.kind == "trim":
        return (f"slicer trim {scan.key}, stage {tag[1:]}: decides 1 at {level * 1e3:.1f} mV, below its ramp, "
                f"so its trip point lies beyond the ramp's lower end")
    if scan.kind == "aper":
        return (f"slicer aperture {scan.key}, stage {tag[1:]}: the first decision, {APER_AMP * 1e3:.0f} mV up, "
                f"came out low")
    return (f"slicer reset {scan.key}, stage {tag[1:]}: the {RESET_STRONG * 1e3:.0f} mV decision before a "
            f"{level * 1e12:.1f} ps low time came out wrong")


def ckq_extract(t, ck, q, qb, vdd, rises):
    """CKS rising to the later of q's and qb's 50 % crossings, worst over the decisions after the
    first."""
    h = vdd / 2
    out = []
    for k in range(1, len(rises)):
        r = sim.crossings(t, ck, h, +1)
        r = r[np.argmin(np.abs(r - rises[k]))]
        w = (t > r) & (t < r + 0.9 * TCK)
        cq = sim.crossings(t[w], q[w], h, 0)
        cqb = sim.crossings(t[w], qb[w], h, 0)
        need(len(cq) == 1 and len(cqb) == 1, f"the 20 mV decision {k} did not flip q and qb once")
        out.append(max(cq[0], cqb[0]) - r)
    return float(np.max(out))


def slicer_scans(run, ramps, pool=None, parts=1):
    """The slicer's trims, offset, sampling function, reset time and clock-to-q at 20 mV. Each
    stage's instances are dealt out to `parts` decks, run side by side in `pool` when given."""
    per = SLC_CYCLES - 1
    # two instances a trim scan in stage 1, then one a stage: 180 mV resolved to 0.09 mV
    trims = [Scan("offset", "trim", np.linspace(*TRIM_SPAN["zero"], 2 * per), per, neg=False, mag=0)]
    for k in range(6):
        for neg in (True, False):
            side = "neg" if neg else "pos"
            trims.append(Scan((side, k), "trim", np.linspace(*TRIM_SPAN[side], 2 * per), per, neg=neg, mag=1 << k))
    apers = [Scan(key, "aper", np.linspace(-12e-12, 32e-12, 2 * per), per, bias=b)
             for key, b in APER_BIASES.items()]
    resets = [Scan(("reset", s), "reset", np.linspace(RESET_LOW_MIN, TCK / 2, 2 * RESET_PER), RESET_PER, sign=s)
              for s in (1, -1)]
    for stage in range(1, STAGES + 1):
        # the trims' decks at the fine step; the sampling function's and the reset time's scans
        # share a deck of their own at the coarse step
        n = parts - 1 if stage > 1 and parts > 1 else parts
        decks = [SlicerDeck(run, ramps, f"s{stage}" + (string.ascii_lowercase[k] if n > 1 else "")) for k in range(n)]
        dealt = iter(range(10 ** 6))
        deal = lambda: decks[next(dealt) % n]  # noqa: E731
        centre = 0.0 if stage == 1 else trims[0].result[0]
        for sc in trims:
            floor = (sc.result[1] if sc.result else sc.levels[0]) - 0.020
            for ch in sc.chunks():
                deal().trim(sc, ch, floor)
        coarse = SlicerDeck(run, ramps, f"s{stage}" + ("aper" if stage > 1 else "reset"), tmax=COARSE_MAX_STEP)
        if stage > 1:
            for sc in apers:
                for ch in sc.chunks():
                    coarse.aperture(sc, ch, centre)
        for sc in resets if stage <= RESET_STAGES else []:
            for ch in sc.chunks():
                coarse.reset(sc, ch)
        if coarse.n:
            decks.append(coarse)
        if stage == 1:
            decks[0].ckq()
        runs = list(pool.map(SlicerDeck.simulate, decks)) if pool else [sd.simulate() for sd in decks]
        got = {}
        for _, _, g in runs:
            for sc, pairs in g.items():
                got.setdefault(sc, []).extend(pairs)
        if stage == 1:
            t, col, _ = runs[0]
            ckq = ckq_extract(t, col["ck"], col["qckq"], col["qbckq"], run.vdd, decks[0].rises)
        for sc in trims + (resets if stage <= RESET_STAGES else []):
            pairs = sc.known + got[sc]
            try:
                sc.result = flip_point([p[0] for p in pairs], [p[1] for p in pairs])
            except MeasureError as e:
                raise MeasureError(f"slicer {sc.kind} {sc.key}, stage {stage}: {e}") from None
            sc.known = [p for p in pairs if p[0] in (sc.result[1], sc.result[2])]
        for sc in apers if stage > 1 else []:
            pairs = got[sc]
            try:
                sc.result = flip_point([p[0] for p in pairs], [p[1] for p in pairs], rising=False)
            except MeasureError as e:
                raise MeasureError(f"slicer aperture {sc.key}, stage {stage}: {e}") from None
        for sc in trims + (resets if stage <= RESET_STAGES else []) + (apers if stage > 1 else []):
            unit, scale = ("mV", 1e3) if sc.kind == "trim" else ("ps", 1e12)
            run.note(f"slicer stage {stage} {sc.kind} {sc.key}: "
                     f"{sc.result[1] * scale:.3f} .. {sc.result[2] * scale:.3f} {unit}")
        if stage < STAGES:
            for sc in trims:
                sc.refine(per)
            for sc in resets:
                sc.refine(6)
            # the sampling function is scanned about the trip point found so far (from stage 2
            # on), so the last stage spans the bracket with room for the centre's last move
            for sc in apers if stage > 1 else []:
                _, lo, hi = sc.result
                sc.levels = list(np.linspace(lo - APER_ROOM, hi + APER_ROOM, 2 * per))
    tr = {sc.key: sc.result[0] for sc in trims}
    off = tr["offset"]
    out = {"slicer_offset_mv": off * 1e3,
           "slicer_trim_neg_mv": [(tr[("neg", k)] - off) * 1e3 for k in range(6)],
           "slicer_trim_pos_mv": [(tr[("pos", k)] - off) * 1e3 for k in range(6)],
           "slicer_delay_ps": apers[1].result[0] * 1e12,
           "slicer_aperture_ps": (apers[2].result[0] - apers[0].result[0]) * 1e12,
           "slicer_ckq_ps": ckq * 1e12,
           "slicer_reset_ps": max(sc.result[2] for sc in resets) * 1e12}
    need(out["slicer_aperture_ps"] > 0, "the sampling function's 90 % point comes before its 10 % point")
    need(all(x < 0 for x in out["slicer_trim_neg_mv"]), "a trim bit with t6 = 1 does not move the trip point negative")
    need(all(x > 0 for x in out["slicer_trim_pos_mv"]), "a trim bit with t6 = 0 does not move the trip point positive")
    return out


def deck_noise(run):
    """Input-referred noise density of the slicer's integrating stage: clock high, in = ref, the
    pair's drains held at their precharged level (vdd) as integration starts; the output is the
    difference of the two drain currents (through 1 kohm transresistances)."""
    deck = "\n".join([
        "* rx_slicer input noise (bench/measure.py)", run.pre,
        "Vdd vdd 0 {vdd}", "Vref ref 0 {vdd/2}", "Vin in 0 dc {vdd/2} ac 1",
        "Vck ck 0 {vdd}", "Vckb ckb 0 0",
        slicer_line("n", "in", "ck", "ckb"),
        wires(["ref", "ck", "ckb"]),
        "Vdp xn.dp 0 {vdd}", "Vdn xn.dn 0 {vdd}",
        "Hp op 0 Vdp 1k", "Hn on 0 Vdn 1k",
        ".option rshunt=1e10",
        ".control",
        "op",
        "print i(vdp) i(vdn) v(xn.tl)",
        "noise v(op, on) vin dec 20 1e6 1e12",
        "setplot noise1",
        "wrdata noise.dat inoise_spectrum",
        f"echo {sim.DONE}", ".endc", ".end", ""])
    log = run.run("noise", deck)
    cur = {}
    for line in log.splitlines():
        tok = line.replace("=", " ").split()
        if len(tok) == 2 and tok[0] in ("i(vdp)", "i(vdn)", "v(xn.tl)"):
            cur[tok[0]] = float(tok[1])
    need(len(cur) == 3, "the noise deck printed no operating point")
    need(abs(cur["i(vdp)"] - cur["i(vdn)"]) < 0.01 * abs(cur["i(vdp)"]) and abs(cur["i(vdp)"]) > 1e-6,
         f"the slicer's noise operating point is not balanced: {cur}")
    f, s = run.data("noise.dat")
    return {"f": f, "s": s[:, 0], "i_pair": abs(cur["i(vdp)"]), "v_tail": cur["v(xn.tl)"]}


def pi_check(run, sweep_dir, tmax):
    """The table of this module against bench/pi.py's 256-code sweep (its pi_table.txt), both with
    the pi bench's stated load and seeded skew: worst difference over all codes of the table
    interpolated between its codes."""
    ref = np.loadtxt(Path(sweep_dir) / "pi_table.txt")
    need(ref.shape[0] == N_CODES, f"{sweep_dir}/pi_table.txt does not hold {N_CODES} codes")
    full = unwrap_period(ref[:, 1] * 1e-12, TCK)
    res = deck_pi(run, 0, 0, skew=pibench.skew_of_seed(), load=pibench.DEFAULT_LOAD,
                  name=f"pi_check_{tmax * 1e12:.0f}ps", tmax=tmax)
    codes = np.array(res["codes"])
    interp = table_interpolate(codes, res["rise"])
    diff = interp - full
    diff -= np.round(diff / TCK) * TCK
    return diff, res


class Params(dict):
    """The parameter values (name -> number, or list for a table); as a path, the file written."""

    def __init__(self, values, path):
        super().__init__(values)
        self.path = Path(path)

    def __fspath__(self):
        return str(self.path)


def jobs():
    """Decks run at once: $MEASURE_JOBS, else WORKERS. The slicer scans are still dealt to WORKERS
    decks, so the decks and their figures do not depend on it."""
    text = os.environ.get("MEASURE_JOBS", str(WORKERS))
    if not text.isdigit() or not 1 <= int(text) <= WORKERS:
        sim.fail(f"MEASURE_JOBS must be a whole number from 1 to {WORKERS}, not {text!r}")
    return int(text)


def measure(run_dir):
    """Run every deck at the run's corner in run_dir, write model_params.txt there and return its
    values."""
    out = Path(run_dir) / "model_params.txt"
    out.unlink(missing_ok=True)
    workers = jobs()
    cpu0 = sim.child_cpu_s()
    wall0 = time.time()
    run = Run(run_dir)
    ex = ThreadPoolExecutor(workers)
    try:
        f_rx = ex.submit(lambda: rx_load_extract(*deck_rx_lane(run, "rx_lane", 9), run.vdd))
        f_ser = ex.submit(deck_ser8, run)
        f_clk = ex.submit(deck_clock, run)
        f_txc = ex.submit(deck_tx_clock, run)
        rx = f_rx.result()
        f_pi = ex.submit(deck_pi, run, rx["cks_load_ff"], rx["cksb_load_ff"])
        f_edges = ex.submit(deck_cks_edges, run, rx["cks_load_ff"], rx["cksb_load_ff"])
        f_agg = [ex.submit(deck_steps, run, w) for w in ("agg1", "agg2")]
        f_noise = ex.submit(deck_noise, run)
        cks_edges = f_edges.result()
        f_half = ex.submit(deck_cks_half, run, rx["cks_load_ff"], rx["cksb_load_ff"], cks_edges[2])
        ramps = (cks_edges[0] / 0.6, cks_edges[1] / 0.6)
        f_div = ex.submit(lambda: rx_div_extract(*deck_rx_lane(run, "rx_div", 3, ramps), run.vdd))
        slc = slicer_scans(run, ramps, ex, WORKERS)
        ser = f_ser.result()
        clk, noise = f_clk.result(), f_noise.result()
        agg = [f.result() for f in f_agg]
        vic = ser["_victim"]
        pi = f_pi.result()
        div = f_div.result()
        half = f_half.result()
        txc = f_txc.result()
    except BaseException as e:
        # decks not started yet are dropped; running ones finish before the process exits
        ex.shutdown(wait=False, cancel_futures=True)
        if isinstance(e, MeasureError):
            sim.fail(f"bench/measure.py at {sim.corner()}: {e}")
        raise
    ex.shutdown()
    sigma = gaussian_sigma(slc["slicer_aperture_ps"] * 1e-12)
    noise_mv = window_noise(noise["f"], noise["s"], sigma) * 1e3
    steps = {"victim": vic, "agg1": agg[0], "agg2": agg[1]}
    n = max(r[f"{k}_settle"] for r in steps.values() for k in ("rise", "fall")) + 1
    p = {"vdd": run.vdd, "ui_ps": UI * 1e12, "drv_strength": sim.driver_strength()}
    p.update({k: ser[k] for k in ("ser_ckfall_rise_ps", "ser_ckfall_fall_ps", "ser_ckrise_rise_ps",
                                  "ser_ckrise_fall_ps", "ser_first_bit_ps", "ser_edge_ps", "tx_ck2_after_ck8_ps")})
    p.update({k: v for k, v in ser.items() if k.endswith(("_short_ps", "_long_ps"))})
    p["step_dt_ps"] = STEP_DT * 1e12
    p["step_n"] = n
    for w, r in steps.items():
        for k in ("rise", "fall"):
            p[f"step_{w}_{k}"] = list(hold_to(r[k], n))
    p["pad_low_v"], p["pad_high_v"], p["vref_v"] = vic["before"], vic["between"], vic["vref"]
    try:
        corr = pulse_extract(vic["_t"], vic["_pad"], vic["pulses"], p["step_victim_rise"], p["step_victim_fall"], n)
    except MeasureError as e:
        sim.fail(f"bench/measure.py at {sim.corner()}: {e}")
    for (k, w), c in sorted(corr.items()):
        p[f"pulse_{k}_w{w}"] = list(c)
    p.update(clk)
    p["p0_delay_ps"] = pi["p0_delay"] * 1e12
    p["pi_n"] = len(pi["codes"])
    p["pi_code"] = list(pi["codes"])
    p["pi_rise_ps"] = list(pi["rise"] * 1e12)
    p["pi_high_ps"] = list(pi["high"] * 1e12)
    p["cks_load_ff"], p["cksb_load_ff"] = rx["cks_load_ff"], rx["cksb_load_ff"]
    p.update(slc)
    p["slicer_noise_mv"] = noise_mv
    p["rx_ck4_after_cks_ps"] = div["rx_ck4_after_cks_ps"]
    p["cks_after_ckp_ps"] = cks_edges[2] * 1e12
    p.update(cks_edges[3])
    p["half_sample_delay_ps"] = half[0] * 1e12
    p["half_odd_sample_delay_ps"] = half[1] * 1e12
    p["gate_delay_ps"] = txc["gate"] * 1e12
    p["half_tx_delay_ps"] = txc["half"] * 1e12
    p["tx_free_root_ps"] = txc["free_root"] * 1e12
    p["tx_fck2_after_root_ps"] = txc["fck2_after_root"] * 1e12
    p["tx_retime_ckq_ps"] = txc["ckq"] * 1e12
    p["tx_rst_release_ps"] = txc["release"] * 1e12
    for k in ("rx_ck2_after_ck4_ps", "rx_q_after_ck2_ps"):
        p[k] = rx[k]
    for name, ns in run.ns.items():
        p[f"sim_ns.{name}"] = ns
    cpu = sim.child_cpu_s() - cpu0
    run.note(f"CKS edges 20-80 % at code 0 (slicer decks): rise {cks_edges[0] * 1e12:.2f} ps, fall "
             f"{cks_edges[1] * 1e12:.2f} ps; over the table: rise {pi['cks_rise_2080'] * 1e12:.2f} ps, fall "
             f"{pi['cks_fall_2080'] * 1e12:.2f} ps; p0 delay spread over the table {pi['p0_spread'] * 1e12:.3f} ps")
    run.note(f"slicers' clock {cks_edges[2] * 1e12:.2f} ps after pi_c2c's CKS at full rate; at half speed "
             f"{half[0] * 1e12:.2f} ps (even) and {half[1] * 1e12:.2f} ps (odd) later")
    run.note(f"free chain: fck4 {cks_edges[3]['rx_fck4_after_cks_ps']:.2f} ps after CKS, fck2 "
             f"{cks_edges[3]['rx_fck2_after_fck4_ps']:.2f} ps after fck4, the retime flop's clock to output "
             f"{cks_edges[3]['rx_gate_retime_ckq_ps']:.2f} ps")
    run.note(f"ser8 q 20-80 %: rise {ser['_ser_edge_rise_ps']:.2f} ps, fall {ser['_ser_edge_fall_ps']:.2f} ps; "
             f"demultiplexer outputs rise {rx['_rx_q_rise_ps']:.2f} ps, fall {rx['_rx_q_fall_ps']:.2f} ps after ck2")
    run.note(f"slicer noise: {noise['s'][np.searchsorted(noise['f'], 1e9)] * 1e9:.2f} nV/rtHz at 1 GHz, pair current "
             f"{noise['i_pair'] * 1e6:.1f} uA a side, window sigma {sigma * 1e12:.2f} ps "
             f"(equivalent noise bandwidth {1 / (4 * sigma * np.sqrt(np.pi)) / 1e9:.1f} GHz)")
    agg_diff = max(np.max(np.abs(agg[0][k] - agg[1][k])) for k in ("rise", "fall"))
    run.note(f"steps settle within {STEP_SETTLE_TOL * 1e3:.1f} mV in {n - 1} ps; "
             f"aggressor 1 and 2 differ by up to {agg_diff * 1e3:.3f} mV")
    for name, ns, tp, c in deck_costs(run):
        run.note(f"deck {name}: {ns:.3f} ns, {tp:.0f} time points per ns, {c:.1f} CPU-s")
    run.note(f"measure: {sum(run.ns.values()):.2f} ns in {len(run.ns)} decks, {cpu:.0f} CPU-s of ngspice, "
             f"{time.time() - wall0:.0f} s wall")
    head = [f"Ondrel block parameters at corner {sim.corner()}, written by bench/measure.py",
            f"run folder {run.d}", f"cpu_s {cpu:.0f} (ngspice, all decks)"] + run.notes
    try:
        out.write_text(params_text(p, head))
    except MeasureError as e:
        sim.fail(f"bench/measure.py at {sim.corner()}: {e}")
    return Params(p, out)


def measure_slicer(run_dir):
    """The slicer's parameters alone, from the same decks as in measure(): the rx_lane deck for the
    clock load, the CKS edges at code 0 that clock the slicer decks, the slicer scans and the noise
    deck. Returns name -> value, a list for each trim table."""
    run = Run(run_dir)
    ex = ThreadPoolExecutor(jobs())
    try:
        f_noise = ex.submit(deck_noise, run)
        rx = rx_load_extract(*deck_rx_lane(run, "rx_lane", 9), run.vdd)
        cks_edges = deck_cks_edges(run, rx["cks_load_ff"], rx["cksb_load_ff"])
        slc = slicer_scans(run, (cks_edges[0] / 0.6, cks_edges[1] / 0.6), ex, WORKERS)
        noise = f_noise.result()
    except BaseException as e:
        ex.shutdown(wait=False, cancel_futures=True)
        if isinstance(e, MeasureError):
            sim.fail(f"bench/measure.py at {sim.corner()}: {e}")
        raise
    ex.shutdown()
    sigma = gaussian_sigma(slc["slicer_aperture_ps"] * 1e-12)
    slc["slicer_noise_mv"] = window_noise(noise["f"], noise["s"], sigma) * 1e3
    return slc


def deck_costs(run):
    """ns, time points per ns and analysis CPU-s of each deck, from its log."""
    rows = []
    for name, ns in run.ns.items():
        log = (run.folder[name] / f"{name}.log").read_text()
        pts = [int(x.split("=")[1]) for x in log.splitlines() if x.strip().startswith("Transient timepoints")]
        cpu = [float(x.split("=")[1]) for x in log.splitlines() if x.strip().startswith("Total analysis time")]
        rows.append((name, ns, (pts[-1] / ns) if pts and ns else 0.0, cpu[-1] if cpu else 0.0))
    return rows


def main():
    import argparse
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--pi-check", metavar="SWEEP_DIR",
                    help="only compare the PI table with bench/pi.py's sweep saved in SWEEP_DIR")
    args = ap.parse_args()
    sim.check_tools(("numpy",))
    d = sim.run_dir("/tmp/ondrel_run/measure/" + sim.corner())
    if args.pi_check:
        run = Run(d)
        try:
            diff, _ = pi_check(run, args.pi_check, 1e-12)
        except MeasureError as e:
            sim.fail(str(e))
        k = int(np.argmax(np.abs(diff)))
        at = set(pi_codes())
        print(f"# worst at code {k}; at table codes {np.max(np.abs([diff[c] for c in at])) * 1e12:.3f} ps, "
              f"between them {np.max(np.abs([diff[c] for c in range(N_CODES) if c not in at])) * 1e12:.3f} ps",
              file=sys.stderr)
        sim.figure("pi_table_worst_diff_ps", abs(diff[k]) * 1e12)
        sim.figure("pi_table_mean_diff_ps", float(np.mean(diff)) * 1e12)
        sim.cost_figures()
        return
    p = measure(d)
    for k, v in p.items():
        if not isinstance(v, list) and not k.startswith("sim_ns."):
            sim.figure(k, v)
    sim.cost_figures()


if __name__ == "__main__":
    main()
