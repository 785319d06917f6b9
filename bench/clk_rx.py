#!/usr/bin/env python3
"""Bench `clk_rx`: the forwarded clock through its line into the receiver."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

CHANNEL = Path(__file__).resolve().parent / "channel.sp"
PER = 125e-12
T_ON = 3.0e-9
T_END = 3.6e-9
MM_MV = 8.0        # threshold mismatch sigma per device


def transient(d, name, mismatch_mv=0.0, seed=None):
    """One run through the clock line, returning its figures."""
    pre = sim.preamble(d, ["clk_rx", "rx_vref"], mismatch_mv=mismatch_mv)
    vdd = sim.corner_value("vdd")
    # ngspice keeps the first .option seed it reads: a mismatch seed goes before the header
    first = f".option seed={seed}\n" if seed is not None else ""
    deck = f"""* clk_rx through the clock line
{first}{pre}.include {CHANNEL}
Vdd vdd 0 {{vdd}}
Vdrx vddrx 0 {{vdd}}
* bench clock source: 8 GHz, 15 ps edges, 40 ohm (ideal bench elements)
Vck src 0 pulse(0 {{vdd}} 0 15p 15p 47.5p 125p)
Rsc src tc {{40*rscale}}
Rsv tv 0 {{40*rscale}}
Rs1 ta1 0 {{40*rscale}}
Rs2 ta2 0 {{40*rscale}}
Xch tv ta1 ta2 tc rv ra1 ra2 rc 0 channel
Xrx rc ref en out vddrx 0 clk_rx
Xvr ref vdd 0 rx_vref
Ven en 0 pwl(0 {{vdd}} {T_ON:.6g} {{vdd}} {T_ON + 20e-12:.6g} 0)
Cld out 0 {{2f*cscale}}
* wire loads of the deck's own nets
Cw_rc rc 0 {{0.15f*wire*cscale}}
Cw_ref ref 0 {{0.15f*wire*cscale}}
Cw_en en 0 {{0.15f*wire*cscale}}
Cw_out out 0 {{0.15f*wire*cscale}}
.ic v(ref)={{vdd/2}}
.options method=gear
.control
tran 0.25p {T_END:.6g} 0 0.25p
wrdata {d}/{name}_tr.txt v(src) v(rc) v(out) i(Vdrx) v(ref)
echo {sim.DONE}
.endc
.end
"""
    sim.run(d, name, deck)
    t, y = sim.wrdata(d / f"{name}_tr.txt")
    if t[-1] < T_END * 0.999 or not np.all(np.isfinite(y)):
        sim.fail(f"{name}: transient incomplete or non-finite")
    src, vin, out, idd, ref = y.T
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
    e_cyc = np.trapezoid(g(-idd)[w] * vdd, tg[w]) / 8
    off = (tg >= T_END - 4 * PER)  # whole cycles, so the input's capacitive currents average out
    return {
        "duty_error_ps": abs(np.mean(dev)) * 1e12,
        "duty_error_signed_ps": np.mean(dev) * 1e12,
        "duty_error_worst_ps": np.max(np.abs(dev)) * 1e12,
        "delay_ps": delay(r_out, r_src) * 1e12,
        "delay_fall_ps": delay(f_out, f_src) * 1e12,
        "swing_in_mv": (vin_w.max() - vin_w.min()) * 1e3,
        "in_mean_mv": np.mean(vin_w) * 1e3,
        "ref_mv": np.mean(g(ref)[w]) * 1e3,
        "energy_fj_per_cycle": e_cyc * 1e15,
        "off_out_max_mv": np.max(np.abs(g(out)[off])) * 1e3,
        "off_current_ua": abs(np.mean(g(idd)[off])) * 1e6,
    }


def main():
    sim.check_tools(["numpy"])
    d = sim.run_dir("/tmp/ondrel_run/clk_rx")
    figs = transient(d, "clk_rx")
    vdd = sim.corner_value("vdd")
    figs.update(input_load(d, vdd))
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
Xrx i1 ref hi o1 vdd 0 clk_rx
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
