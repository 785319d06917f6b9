"""Bench `pi`: INL, steps, duty and boundary crossings of the interpolator."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
from pi_code import decode, boundary_codes, N_CODES  # noqa: E402

ROOT = sim.ROOT
PERIOD = 125e-12          # 8 GHz
T_CODE = 0.25e-9          # one code step: settle one period, measure the next
T_START = 1.5e-9          # first code: pi_c2c's AC-coupled inputs settle from the operating point
T_EDGE = 10e-12           # code-line edges
T_SEL = 20e-12            # se/so move this long after the t lines in the sweep
CHUNKS = 4                # sweep decks side by side, 64 codes each
CHUNK_FIRST = 16          # first code of the first deck: 16 codes from either subset's boundary
SEED = 20261219           # fixed seed of the unknown skew
CELLS = ["pi_subset", "pi_avg", "pi_c2c", "pi_bias", "div2", "ck_mux2", "ck_dff"]
LINES = ([f"ta{i}" for i in range(64)] + ["sea", "soa"] + [f"tb{i}" for i in range(64)] + ["seb", "sob"])
PHASES = ["p0", "p45", "p90", "p135", "n0", "n45", "n90", "n135"]


def skew_of_seed(seed=SEED):
    return float(np.random.default_rng(seed).uniform(0.0, 125e-12))


def pwl_sources(events, vdd):
    """Voltage sources for the decoder lines. events: list of (time, code-dict or None, which),
    applied in order; 'which' is 't' (t lines), 's' (se/so) or 'all'."""
    level = {n: None for n in LINES}
    pts = {n: [] for n in LINES}
    for t, lv, which in events:
        for n in LINES:
            sel = n.startswith("se") or n.startswith("so")
            if which == "t" and sel or which == "s" and not sel:
                continue
            v = lv[n]
            if level[n] is None:
                pts[n].append((0.0, v))
            elif v != level[n]:
                pts[n].append((t, level[n]))
                pts[n].append((t + T_EDGE, v))
            level[n] = v
    out = []
    for n in LINES:
        p = " ".join(f"{t:.6g} {v * vdd:.6g}" for t, v in pts[n])
        out.append(f"V{n} {n} vss PWL({p})")
    return "\n".join(out)


# the free dividers and the gate's retime flop on pi_c2c's taps (spice/rx_fck.sp), and the logic's
# rx_fck2 clock pin as a stated capacitance: a clock tree's first buffer and its wire
FREE_CHAIN = """xfk ckt ckbt gate fck2 en vddpi vss rx_fck
Cl_fck2 fck2 vss {2f*cscale}"""
GATE_OPEN = "Vgate gate vss {vdd}"
# The long decks put the free chain's measured switched capacitance on the taps instead: 0.48 fF a
# tap at typ (0.42 at slow, 0.56 at fast; bench rx_gate, tap_load_ff). Its 101 devices add about a
# sixth to the sweep's, and the table moves by under 0.07 deg of INL with the real chain in place
# (doc/blocks.md, pi). The gate is then held open at pi's en.
TAP_LOADS = """Cl_ckt ckt vss {0.48f*cscale}
Cl_ckbt ckbt vss {0.48f*cscale}
Ven en vss {vdd}"""


def deck_lines(skew, vdd, extra_lines, events, tstop, name, probes, include_hier=True, tmax=1e-12, hen=0, half=0,
               gate=GATE_OPEN, free_chain=True):
    """Deck body after the preamble. hen enables the post-PI divider, half selects it; `gate` drives
    the logic's gate level into the retime flop (held open by default). free_chain=False puts the
    chain's stated load on the taps in its place."""
    ta = " ".join(f"ta{i}" for i in range(64))
    tb = " ".join(f"tb{i}" for i in range(64))
    top = ["ckrx", "iref", "en", "hen", "half", "cks", "cksb", "ckt", "ckbt"] + (["gate", "fck2"] if free_chain else [])
    top += PHASES + LINES
    inc = ""
    if include_hier:
        inc = "".join(f".include {ROOT / f}\n" for f in ("spice/pi.sp", "spice/rx_fck.sp", "bench/phase_src.sp"))
    wl = "\n".join(f"Cw_{n} {n} vss {{0.15f*wire*cscale}}" for n in top)
    probe = " ".join(probes)
    return f"""{inc}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* ideal 8 GHz CKRX: 15 ps linear edges, 50 % duty (50 % crossing 7.5 ps after each period start)
Vck ckrx vss PULSE(0 {{vdd}} 0 15p 15p 47.5p 125p)
xph ckrx p0 p45 p90 p135 n0 n45 n90 n135 vdd vss phase_src skew={skew:.6g} tbase=20p
xib iref vdd vss bias_src ibias=20u rout=50k
{gate if free_chain else ""}
Vhen hen vss {"{vdd}" if hen else 0}
Vhalf half vss {"{vdd}" if half else 0}
* the PI's supply through a 0 V probe: ngspice 45 replaces an X-line node named like a .param
* (vdd) by the parameter's value beyond the line's 100th node, and pi has 151 ports
Vpi vddpi vdd 0
xpi p0 p45 p90 p135 n0 n45 n90 n135 {ta} sea soa {tb} seb sob iref en hen half cks cksb ckt ckbt vddpi vss pi
{FREE_CHAIN if free_chain else TAP_LOADS}
* 1 Gohm from every node: at fast the free dividers, clocked by the taps' mid-rail operating
* point, leave the operating point singular without it; it moves CKS by under 0.002 ps at typ
.option rshunt=1e9
{extra_lines}
* wire loads of the deck's own nets
{wl}
* decoder lines
{pwl_sources(events, vdd)}
.control
option numdgt=9
tran 1p {tstop:.6g} 0 {tmax:.3e}
meas tran {name}_ipi avg i(vpi) from={T_START:.6g} to={tstop:.6g}
wrdata {name}.dat {probe}
echo ONDREL_RUN_FINISHED
.endc
.end
"""


DEFAULT_LOAD = """* CKS/CKSB load as in the lane: two slicer clock inputs and a div2 ck input on cks (4 fF),
* the div2 ckb input and the even slicer's retiming latch on cksb (2 fF): stated capacitances
Cl_cks cks vss {4f*cscale}
Cl_cksb cksb vss {2f*cscale}"""

SWEEP_PROBES = ["v(cks)", "v(p0)", "v(xpi.aop)-v(xpi.aon)", "v(xpi.bop)-v(xpi.bon)", "v(xpi.vop)-v(xpi.von)",
                "v(xpi.ckh)"]
HALF_COLUMN = SWEEP_PROBES.index("v(xpi.ckh)")


def chunk_codes():
    """The codes of each sweep deck, in the order applied: CHUNKS runs of consecutive codes (mod
    256), each starting at CHUNK_FIRST plus a multiple of the run's length, where neither subset
    crosses a boundary."""
    n = N_CODES // CHUNKS
    return [[(CHUNK_FIRST + k * n + i) % N_CODES for i in range(n)] for k in range(CHUNKS)]


def sweep_events(codes):
    ev = []
    for i, c in enumerate(codes):
        t0 = 0.0 if i == 0 else T_START + i * T_CODE
        ev.append((t0, decode(c), "t"))
        ev.append((t0 + (T_SEL if i else 0.0), decode(c), "s"))
    return ev, T_START + len(codes) * T_CODE


def first_after(times, t0, t1):
    sel = times[(times >= t0) & (times < t1)]
    return sel[0] if len(sel) else np.nan


def sweep_measure(path, vdd, n_codes):
    """CKS rising after p0, CKS high time and the three subset outputs' crossings after p0, for
    each of the deck's n_codes codes in the order applied."""
    t, v = sim.wrdata(path)
    cks, p0 = v[:, 0], v[:, 1]
    r_cks = sim.crossings(t, cks, vdd / 2, +1)
    f_cks = sim.crossings(t, cks, vdd / 2, -1)
    r_p0 = sim.crossings(t, p0, vdd / 2, +1)
    diffs = [sim.crossings(t, v[:, k], 0.0, +1) for k in (2, 3, 4)]
    rise, high, sub = [], [], [[], [], []]
    for c in range(n_codes):
        w0 = T_START + c * T_CODE + PERIOD
        w1 = w0 + PERIOD
        r = first_after(r_cks, w0, w1)
        if np.isnan(r):
            sim.fail(f"no CKS rising edge in the window of code {c}")
        pr = r_p0[r_p0 <= r]
        if not len(pr):
            sim.fail(f"no p0 rising edge before code {c}'s CKS edge")
        rise.append(r - pr[-1])
        f = first_after(f_cks, r, r + PERIOD)
        if not np.isfinite(f) or f > w1 + 1e-12:  # the pulse leaves the window: use the previous whole pulse
            f = first_after(f_cks, w0, w1)
            rp = r_cks[r_cks < f]
            r = rp[-1]
        high.append(f - r)
        for k in range(3):
            x = first_after(diffs[k], w0, w1)
            pr = r_p0[r_p0 <= x]
            sub[k].append(x - pr[-1] if len(pr) else np.nan)
    return np.array(rise), np.array(high), [np.array(s) for s in sub]


def half_duty(t, ckh, vdd, starts, t_end):
    """Duty (%) of the divided clock at each code: the high time of the first pulse rising at least
    half an 8 GHz period into the code's slot (from `starts`), over the time to the next rising
    edge; the last code, whose next rising edge may lie past t_end, takes the last whole period."""
    r = sim.crossings(t, ckh, vdd / 2, +1)
    f = sim.crossings(t, ckh, vdd / 2, -1)
    r = r[r <= t_end]
    out = []
    for s0 in starts:
        k = np.nonzero(r >= s0 + PERIOD / 2)[0]
        k = [i for i in k if i + 1 < len(r)]
        if not k:
            k = [i for i in range(len(r) - 1) if r[i] >= s0 - 2 * PERIOD]
            if not k:
                sim.fail("the divided clock has no whole period at a code")
            k = [k[-1]]
        i = k[0]
        fall = f[(f > r[i]) & (f < r[i + 1])]
        if len(fall) != 1:
            sim.fail(f"the divided clock has {len(fall)} falling edges in one period")
        period = r[i + 1] - r[i]
        if abs(period - 2 * PERIOD) > PERIOD / 4:
            sim.fail(f"the divided clock's period is {period * 1e12:.1f} ps, not twice the PI's")
        out.append(100 * (fall[0] - r[i]) / period)
    return np.array(out)


def half_duty_measure(path, vdd, n_codes):
    t, v = sim.wrdata(path)
    if v.shape[1] <= HALF_COLUMN:
        sim.fail(f"{path} holds no divided clock")
    starts = [T_START + i * T_CODE for i in range(n_codes)]
    return half_duty(t, v[:, HALF_COLUMN], vdd, starts, T_START + n_codes * T_CODE)


def phase_deg(t_rel):
    """Unwrapped phase in degrees of the 8 GHz period, starting in [0, 360)."""
    ph = (np.asarray(t_rel) / PERIOD * 360.0) % 360.0
    return np.degrees(np.unwrap(np.radians(ph)))


def inl_of(ph):
    c = np.arange(len(ph))
    res = ph - 360.0 / N_CODES * c
    res = res - res.mean()
    return res


def table(d, pre, extra_lines=DEFAULT_LOAD, skew=None, name="pi_table", include_hier=True, pool=None):
    """256-code sweep with the caller's preamble, CKS/CKSB load lines and skew (seconds), the
    post-PI divider running beside the full-rate CKS.

    Returns the CKS rising edge after p0's (ps), the CKS high time (ps), each per code, and the
    nanoseconds simulated; the divided clock's duty per code is left in table.last_half_duty."""
    if skew is None:
        skew = skew_of_seed()
    vdd = sim.corner_value("vdd")
    rise, high = np.full(N_CODES, np.nan), np.full(N_CODES, np.nan)
    half = np.full(N_CODES, np.nan)
    sub = [np.full(N_CODES, np.nan) for _ in range(3)]
    ipi, ns = [], 0.0

    def one(k, codes):
        ev, tstop = sweep_events(codes)
        deck = (f"* PI code sweep, codes {codes[0]} to {codes[-1]} (bench/pi.py)\n{pre}"
                + deck_lines(skew, vdd, extra_lines, ev, tstop, f"{name}_{k}", SWEEP_PROBES, include_hier, hen=1,
                             free_chain=False))
        log = sim.run(d, f"{name}_{k}", deck)
        path = Path(d) / f"{name}_{k}.dat"
        return codes, sweep_measure(path, vdd, len(codes)), half_duty_measure(path, vdd, len(codes)), \
            meas_value(log, f"{name}_{k}_ipi"), tstop

    # the sweep's decks side by side, one ngspice thread each
    ex = pool or ThreadPoolExecutor(max_workers=CHUNKS)
    try:
        done = [ex.submit(one, k, codes) for k, codes in enumerate(chunk_codes())]
        for f in done:
            codes, (r, h, s), hd, i, tstop = f.result()
            rise[codes], high[codes], half[codes] = r, h, hd
            for k in range(3):
                sub[k][codes] = s[k]
            ipi.append(i)
            ns += tstop * 1e9
    finally:
        if pool is None:
            ex.shutdown()
    if not np.all(np.isfinite(rise)) or not np.all(np.isfinite(high)):
        sim.fail("the sweep decks left a code without a CKS edge")
    table.last_sub = sub
    table.last_half_duty = half
    # every deck holds the same number of codes, so the mean of the decks' averages is the sweep's
    table.last_ipi = float(np.mean(ipi))
    return rise * 1e12, high * 1e12, ns


SEG = 0.625e-9    # one boundary crossing: 0.375 ns to settle at b - 1 after the jump, 0.25 ns at b
T_SETTLE_X = 0.375e-9


def meas_value(log, key):
    """Value of a .meas result in an ngspice log ('key = value'); fails if it is missing."""
    for line in log.splitlines():
        tok = line.split()
        if len(tok) >= 3 and tok[0].lower() == key.lower() and tok[1] == "=":
            return float(tok[2])
    sim.fail(f"measure {key} missing from the log")


def crossing_events():
    """16 crossings: each boundary code b entered from b - 1, se/so 20 ps before the t line
    (sgn +1) and 20 ps after it (sgn -1).  Returns events, marks (b, sgn, t line time), tstop."""
    ev, marks = [], []
    t = T_START - T_SETTLE_X
    for sgn in (+1, -1):
        for b in boundary_codes():
            lo, hi = decode((b - 1) % N_CODES), decode(b)
            t0 = 0.0 if not ev else t
            ev.append((t0, lo, "t"))
            ev.append((t0, lo, "s"))
            ts = t + T_SETTLE_X
            tsel = ts - sgn * T_SEL
            for tt, which in sorted([(ts, "t"), (tsel, "s")]):
                ev.append((tt, hi, which))
            marks.append((b, sgn, ts))
            t += SEG
    return ev, marks, t


def crossing_measure(path, vdd, marks):
    """Shortest CKS high and low time among the pulses lying wholly in [ts - 1 period, ts + 0.25 ns)
    around each crossing (ts: the t line's move), i.e. before the next segment's jump."""
    t, v = sim.wrdata(path)
    cks = v[:, 0]
    r = sim.crossings(t, cks, vdd / 2, +1)
    f = sim.crossings(t, cks, vdd / 2, -1)
    hi, lo = [], []
    for b, sgn, ts in marks:
        a0, a1 = ts - PERIOD, ts + SEG - T_SETTLE_X
        for x in r[(r >= a0) & (r < a1)]:
            nf = f[(f > x) & (f < a1)]
            if len(nf):
                hi.append(nf[0] - x)
        for x in f[(f >= a0) & (f < a1)]:
            nr = r[(r > x) & (r < a1)]
            if len(nr):
                lo.append(nr[0] - x)
    if len(hi) < 2 * len(marks) or len(lo) < 2 * len(marks):
        sim.fail("too few CKS pulses around the boundary crossings")
    return min(hi), min(lo)


def plot_wanted():
    return sim.corner() == "typ" and not os.environ.get("SIGNOFF_DIR") and float(os.environ.get("SIGNOFF_WIRE", 1)) == 1


def main():
    sim.background()
    sim.check_tools(["numpy"] + (["matplotlib"] if plot_wanted() else []))
    d = sim.run_dir("/tmp/ondrel_run/pi/bench")
    pre = sim.preamble(d, CELLS)
    vdd = sim.corner_value("vdd")
    skew = skew_of_seed()
    print(f"# corner {sim.corner()}, skew seed {SEED}: skew {skew * 1e12:.3f} ps", file=sys.stderr)
    ev2, marks, tstop2 = crossing_events()
    deck2 = (f"* PI boundary crossings with skewed decoder lines (bench/pi.py)\n{pre}"
             + deck_lines(skew, vdd, DEFAULT_LOAD, ev2, tstop2, "pi_cross", ["v(cks)"], free_chain=False))
    # four ngspice processes at most: the last sweep deck waits for the crossing deck
    with ThreadPoolExecutor(max_workers=CHUNKS) as ex:
        cross = ex.submit(sim.run, d, "pi_cross", deck2)
        rise_ps, high_ps, _ = table(d, pre, DEFAULT_LOAD, skew, pool=ex)
        cross.result()
    sub = table.last_sub
    ph = phase_deg(rise_ps * 1e-12)
    res = inl_of(ph)
    steps = np.diff(np.append(ph, ph[0] + 360.0))
    min_high, min_low = crossing_measure(d / "pi_cross.dat", vdd, marks)
    np.savetxt(d / "pi_table.txt", np.column_stack([np.arange(N_CODES), rise_ps, ph, res, high_ps]),
               header="code cks_rise_after_p0_ps phase_deg inl_deg high_ps")
    sim.figure("skew_ps", skew * 1e12)
    sim.figure("codes", int(np.sum(np.isfinite(rise_ps))))
    sim.figure("inl_deg", float(np.max(np.abs(res))))
    sim.figure("min_step_deg", float(np.min(steps)))
    sim.figure("max_step_deg", float(np.max(steps)))
    sim.figure("duty_error_ps", float(np.max(np.abs(high_ps - PERIOD / 2 * 1e12))))
    sim.figure("min_high_ps", min_high * 1e12)
    sim.figure("min_low_ps", min_low * 1e12)
    sim.figure("pi_supply_ua", -table.last_ipi * 1e6)
    # the post-PI divider's output at every code; the row takes the code farthest from 50 %
    half = table.last_half_duty
    worst = half[int(np.argmax(np.abs(half - 50.0)))]
    sim.figure("half_duty_pct", float(worst))
    sim.figure("half_duty_min_pct", float(np.min(half)))
    sim.figure("half_duty_max_pct", float(np.max(half)))
    # per-subset phase errors (differential zero crossings), for the plot (typ only)
    subres = []
    for s in sub:
        if np.all(np.isfinite(s)):
            subres.append(inl_of(phase_deg(s)))
        else:
            subres.append(None)
    for lab, r in zip(("inl_a_deg", "inl_b_deg", "inl_avg_deg"), subres):
        if r is not None:
            sim.figure(lab, float(np.max(np.abs(r))))
    sim.cost_figures()
    if plot_wanted():
        plot(res, subres, ROOT / "doc" / "plots" / "pi_inl.png")


def plot(res, subres, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = np.arange(N_CODES)
    fig, ax = plt.subplots(figsize=(5.5, 3), dpi=80)
    for r, lab in zip(subres, ("subset A (0/90)", "subset B (45/135)", "pi_avg output")):
        if r is not None:
            ax.plot(c, r, lw=0.9, label=lab)
    ax.plot(c, res, "k", lw=1.4, label="CKS (after pi_c2c)")
    ax.set_xlabel("code")
    ax.set_ylabel("phase error (deg of 8 GHz)")
    ax.set_xlim(0, 255)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("PI phase error vs code, typ (python3 bench/pi.py)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    main()
