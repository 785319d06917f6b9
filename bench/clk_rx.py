#!/usr/bin/env python3
"""Bench `clk_rx`: the forwarded clock through its line into the receiver."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import sim  # noqa: E402

CHANNEL = Path(__file__).resolve().parent / "channel.sp"
PER = 125e-12
T_ON = 3.0e-9
T_END = 3.6e-9
MM_MV = 8.0        # threshold mismatch sigma per device

# common-level step deck: en rises at T_EN, the clock's level steps by STEP_MV at T_STEP
T_EN = 0.5e-9
T_STEP = 3.0e-9
T_STEP_END = 5.5e-9
STEP_MV = 20.0
WINDOW = 8 * PER   # cycles averaged before the step and at the end
SETTLE_PS = 0.5    # a high time within this of its final value counts as settled


def deck(d, name, pre, en_pwl, level_pwl, t_end):
    # ngspice keeps the first .option seed it reads: the caller puts a mismatch seed in pre's place
    return f"""* clk_rx through the clock line
{pre}.include {CHANNEL}
Vdd vdd 0 {{vdd}}
Vdrx vddrx 0 {{vdd}}
* bench clock source: 8 GHz, 15 ps edges, 40 ohm (ideal bench elements), on a common level
Vck src lv pulse(0 {{vdd}} 0 15p 15p 47.5p 125p)
Vlv lv 0 {level_pwl}
Rsc src tc {{40*rscale}}
Rsv tv 0 {{40*rscale}}
Rs1 ta1 0 {{40*rscale}}
Rs2 ta2 0 {{40*rscale}}
Xch tv ta1 ta2 tc rv ra1 ra2 rc 0 channel
Xrx rc en out vddrx 0 clk_rx
Ven en 0 {en_pwl}
Cld out 0 {{2f*cscale}}
* wire loads of the deck's own nets
Cw_rc rc 0 {{0.15f*wire*cscale}}
Cw_en en 0 {{0.15f*wire*cscale}}
Cw_out out 0 {{0.15f*wire*cscale}}
.options method=gear
.control
tran 0.25p {t_end:.6g} 0 0.25p
wrdata {d}/{name}_tr.txt v(src) v(rc) v(out) i(Vdrx) v(lv)
echo {sim.DONE}
.endc
.end
"""


def simulate(d, name, pre, en_pwl, level_pwl, t_end):
    sim.run(d, name, deck(d, name, pre, en_pwl, level_pwl, t_end))
    t, y = sim.wrdata(d / f"{name}_tr.txt")
    if t[-1] < t_end * 0.999 or not np.all(np.isfinite(y)):
        sim.fail(f"{name}: transient incomplete or non-finite")
    return t, y.T


def transient(d, name, mismatch_mv=0.0, seed=None):
    """One run through the clock line, returning its figures."""
    pre = sim.preamble(d, ["clk_rx"], mismatch_mv=mismatch_mv)
    vdd = sim.corner_value("vdd")
    first = f".option seed={seed}\n" if seed is not None else ""
    en = f"pwl(0 {{vdd}} {T_ON:.6g} {{vdd}} {T_ON + 20e-12:.6g} 0)"
    t, (src, vin, out, idd, _) = simulate(d, name, first + pre, en, "0", T_END)
    # uniform grid for integrals
    tg = np.arange(0, T_END, 0.05e-12)
    g = lambda v: np.interp(tg, t, v)  # noqa: E731
    w = (tg >= T_ON - 8 * PER) & (tg < T_ON)
    half = vdd / 2
    r_out = sim.crossings(t, out, half, +1)
    f_out = sim.crossings(t, out, half, -1)
    r_src = sim.crossings(t, src, half, +1)
    f_src = sim.crossings(t, src, half, -1)
    lo, hi = T_ON - 8 * PER, T_ON
    rw = r_out[(r_out >= lo) & (r_out < hi)]
    if len(rw) < 7:
        sim.fail(f"{name}: clk_rx output toggles {len(rw)} times in the 8-cycle window")
    highs = []
    for r in rw:
        nf = f_out[f_out > r]
        if len(nf):
            highs.append(nf[0] - r)
    dev = np.array(highs) - PER / 2

    def delay(out_edges, src_edges):
        ds = []
        for e in out_edges[(out_edges >= lo) & (out_edges < hi)]:
            s = src_edges[src_edges < e]
            ds.append(e - s[-1])
        return np.mean(ds)

    vin_w = g(vin)[w]
    m = (t >= lo) & (t < hi)
    e_rise, e_fall = measure.edge_times(t[m], out[m], 0.0, vdd)
    e_cyc = np.trapezoid(g(-idd)[w] * vdd, tg[w]) / 8
    off = (tg >= T_END - 4 * PER)  # whole cycles, so the input's capacitive currents average out
    return {
        "duty_error_ps": abs(np.mean(dev)) * 1e12,
        "duty_error_signed_ps": np.mean(dev) * 1e12,
        "duty_error_worst_ps": np.max(np.abs(dev)) * 1e12,
        "delay_ps": delay(r_out, r_src) * 1e12,
        "delay_fall_ps": delay(f_out, f_src) * 1e12,
        "out_rise_2080_ps": np.mean(e_rise) * 1e12,
        "out_fall_2080_ps": np.mean(e_fall) * 1e12,
        "swing_in_mv": (vin_w.max() - vin_w.min()) * 1e3,
        "in_mean_mv": np.mean(vin_w) * 1e3,
        "energy_fj_per_cycle": e_cyc * 1e15,
        "off_out_max_mv": np.max(np.abs(g(out)[off])) * 1e3,
        "off_current_ua": abs(np.mean(g(idd)[off])) * 1e6,
    }


def cycles(t, src, out, half):
    """Each output cycle as (rise time, high time, rise delay, fall delay), the delays from the
    source's latest crossing of the same kind before the output edge."""
    r_out = sim.crossings(t, out, half, +1)
    f_out = sim.crossings(t, out, half, -1)
    r_src = sim.crossings(t, src, half, +1)
    f_src = sim.crossings(t, src, half, -1)
    rows = []
    for r in r_out:
        nf = f_out[f_out > r]
        sr = r_src[r_src < r]
        if not len(nf) or not len(sr):
            continue
        sf = f_src[f_src < nf[0]]
        if not len(sf):
            continue
        rows.append((r, nf[0] - r, r - sr[-1], nf[0] - sf[-1]))
    return np.array(rows).reshape(-1, 4)


def step_figures(rows, t_en, t_step, t_end, window, settle):
    """Start-up from en and the shift of edges and duty that the clock's level step causes.

    rows: cycles() of the run. The settled values are the means over the window before t_step
    and over the window before t_end; start-up is the time from t_en to the first cycle from
    which every high time before t_step stays within settle of the settled one."""
    if len(rows) == 0:
        raise ValueError("step run: the output never toggles")
    r, high, dr, df = rows.T
    pre = (r >= t_step - window) & (r < t_step)
    post = (r >= t_end - window) & (r < t_end)
    if pre.sum() < 4 or post.sum() < 4:
        raise ValueError(f"step run: {pre.sum()} cycles before the step and {post.sum()} at the end, "
                         f"need 4 each")
    h0, r0, f0 = high[pre].mean(), dr[pre].mean(), df[pre].mean()
    run = (r > t_en) & (r < t_step)
    bad = np.nonzero(run & (np.abs(high - h0) > settle))[0]
    first = bad[-1] + 1 if len(bad) else np.nonzero(run)[0][0]
    after = r >= t_step
    return {
        "start_ns": (r[first] - t_en) * 1e9,
        "step_rise_shift_ps": (dr[post].mean() - r0) * 1e12,
        "step_fall_shift_ps": (df[post].mean() - f0) * 1e12,
        "step_duty_shift_ps": (high[post].mean() - h0) * 1e12,
        "step_duty_peak_ps": np.max(np.abs(high[after] - h0)) * 1e12,
    }


def step_run(d):
    """en rising at T_EN, then a STEP_MV step of the clock's common level at T_STEP."""
    pre = sim.preamble(d, ["clk_rx"])
    vdd = sim.corner_value("vdd")
    en = f"pwl(0 0 {T_EN:.6g} 0 {T_EN + 20e-12:.6g} {{vdd}})"
    level = f"pwl(0 0 {T_STEP:.6g} 0 {T_STEP + 20e-12:.6g} {STEP_MV * 1e-3:.6g})"
    t, (src, _, out, _, lv) = simulate(d, "clk_rx_step", pre, en, level, T_STEP_END)
    # the source's crossings are read on its own swing, without the level
    rows = cycles(t, src - lv, out, vdd / 2)
    return step_figures(rows, T_EN, T_STEP, T_STEP_END, WINDOW, SETTLE_PS * 1e-12)


def main():
    sim.check_tools(["numpy"])
    d = sim.run_dir("/tmp/ondrel_run/clk_rx")
    figs = transient(d, "clk_rx")
    vdd = sim.corner_value("vdd")
    figs.update(input_load(d, vdd))
    try:
        figs.update(step_run(d))
    except ValueError as e:
        sim.fail(str(e))
    if len(sys.argv) > 2 and sys.argv[1] == "--mismatch":
        n = int(sys.argv[2])
        duty = np.array([transient(d, f"clk_rx_mm{k}", MM_MV, seed=k)["duty_error_signed_ps"]
                         for k in range(1, n + 1)])
        figs.update({"mm_seeds": n, "mm_duty_error_worst_ps": np.max(np.abs(duty)),
                     "mm_duty_error_mean_ps": np.mean(duty), "mm_duty_error_sigma_ps": np.std(duty)})
    for k, v in figs.items():
        sim.figure(k, v)


def input_load(d, vdd):
    """Input capacitance at 8 GHz of clk_rx and of a data pad's two slicers, at in = ref = VDD/2.

    The slicers' clock is held high (deciding), because with it low their operating point does
    not converge."""
    sl = "0 0 0 0 0 0 0"
    deck = f"""* input load of clk_rx and of a data lane's two slicers
{sim.preamble(d, ["clk_rx", "rx_slicer"])}Vdd vdd 0 {{vdd}}
Vref ref 0 {{vdd/2}}
Vhi hi 0 {{vdd}}
Vin1 i1 0 dc {{vdd/2}} ac 1
Xrx i1 hi o1 vdd 0 clk_rx
Vin2 i2 0 dc {{vdd/2}} ac 1
Xs1 i2 ref hi 0 {sl} q1 qb1 vdd 0 rx_slicer
Xs2 i2 ref hi 0 {sl} q2 qb2 vdd 0 rx_slicer
.control
ac lin 1 8g 8g
wrdata {d}/clk_rx_cin.txt imag(i(Vin1)) imag(i(Vin2))
echo {sim.DONE}
.endc
.end
"""
    sim.run(d, "clk_rx_cin", deck)
    a = np.atleast_2d(np.loadtxt(d / "clk_rx_cin.txt"))
    w = 2 * np.pi * 8e9
    c = np.abs(a[0, 1::2]) / w * 1e15
    return {"cin_ff": c[0], "cin_lane_ff": c[1], "cin_mismatch_pct": 100 * (c[0] / c[1] - 1)}


if __name__ == "__main__":
    main()
