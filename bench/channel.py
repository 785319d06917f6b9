#!/usr/bin/env python3
"""Bench `channel`: loss, crosstalk and pulse check of the interposer channel."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

CHANNEL = Path(__file__).resolve().parent / "channel.sp"
PLOT = sim.ROOT / "doc" / "plots" / "channel_loss.png"

DF = 0.5e9          # frequency step = 1 / time window
NF = 2000           # steps to FMAX
FMAX = NF * DF      # 1 THz, so the time grid is 1 / (2 FMAX) = 0.5 ps
T_WIN = 1 / DF      # 2 ns
F0 = 8e9            # reporting frequency (the clock's fundamental)
# source pulse: 0 -> 1 V -> 0, linear edges of TR, 50 % width W, starting to rise at T0
AMP, T0, TR, W = 1.0, 20e-12, 10e-12, 62.5e-12
RPORT = 50          # port reference impedance of the measurement (ideal, not a component)


def terminated(prefix, driven):
    """Port lines for one instance: 50-ohm source on the driven input, 50 ohm on every other end."""
    ends = ["tv", "ta1", "ta2", "tc", "rv", "ra1", "ra2", "rc"]
    lines = []
    for e in ends:
        n = f"{e}_{prefix}"
        if e == driven:
            lines.append(f"Rs_{prefix} s_{prefix} {n} {RPORT}")
        else:
            lines.append(f"Rt_{e}_{prefix} {n} 0 {RPORT}")
    return lines, " ".join(f"{e}_{prefix}" for e in ends)


def pwl():
    pts = [(0, 0), (T0, 0), (T0 + TR, AMP), (T0 + W, AMP), (T0 + W + TR, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def pulse_spectrum(f):
    """Exact Fourier transform of the PWL trapezoid: a W-wide rectangle convolved with a TR-wide
    unit-area rectangle, centred at T0 + (W + TR) / 2."""
    tc = T0 + (W + TR) / 2
    return AMP * W * np.sinc(f * W) * np.sinc(f * TR) * np.exp(-2j * np.pi * f * tc)


def plot_wanted():
    return sim.corner() == "typ" and not os.environ.get("SIGNOFF_DIR")


def main():
    sim.background()
    sim.check_tools(["numpy"] + (["matplotlib"] if plot_wanted() else []))
    d = sim.run_dir("/tmp/ondrel_run/channel")
    pre = sim.preamble(d, [])
    inst = []
    cases = {"b": ("line4", "tv"), "p": ("channel", "tv"), "xb": ("line4", "ta1"),
             "xp": ("channel", "ta1")}
    for k, (sub, drv) in cases.items():
        term, ports = terminated(k, drv)
        inst += [f"* {sub}, driven at {drv}", f"X{k} {ports} 0 {sub}"] + term
    body = "\n".join(inst)

    # ---- ac ----
    acsrc = "\n".join(f"V{k} s_{k} 0 dc 0 ac 1" for k in cases)
    outs = ["rv_b", "rv_p", "tv_xb", "rv_xb", "tv_xp", "rv_xp"]
    vec = " ".join(f"real(v({o})) imag(v({o}))" for o in outs)
    ac_deck = f"""* channel: ac response, 50-ohm ports
{pre}.include {CHANNEL}
{body}
{acsrc}
.control
ac lin {NF + 1} 0 {FMAX:.6g}
wrdata {d}/ch_ac.txt {vec}
echo {sim.DONE}
.endc
.end
"""
    sim.run(d, "channel_ac", ac_deck)
    a = np.loadtxt(d / "ch_ac.txt")
    f = a[:, 0]
    v = a[:, 1::2]
    if v.shape != (NF + 1, 2 * len(outs)) or not np.all(np.isfinite(v)):
        sim.fail(f"ac output has shape {v.shape} or non-finite values")
    if abs(f[1] - DF) > 1 or abs(f[-1] - FMAX) > 1e3:
        sim.fail("ac frequency grid is not the planned one")
    H = {o: v[:, 2 * i] + 1j * v[:, 2 * i + 1] for i, o in enumerate(outs)}
    i0 = int(round(F0 / DF))
    s21b, s21p = 2 * H["rv_b"], 2 * H["rv_p"]
    nextp, fextp = 2 * H["tv_xp"], 2 * H["rv_xp"]
    db = lambda x: 20 * np.log10(np.maximum(np.abs(x), 1e-30))  # noqa: E731
    w0 = 2 * np.pi * F0
    delay_b = -np.unwrap(np.angle(s21b))[i0] / w0
    delay_p = -np.unwrap(np.angle(s21p))[i0] / w0

    # ---- transient ----
    trsrc = f"Vb s_b 0 {pwl()}\nVp s_p 0 {pwl()}\nVxb s_xb 0 0\nVxp s_xp 0 0"
    tr_deck = f"""* channel: pulse response, 50-ohm source and load
{pre}.include {CHANNEL}
{body}
{trsrc}
.options method=trap
.control
tran 0.1p {T_WIN:.6g} 0 0.1p
wrdata {d}/ch_tr.txt v(rv_b) v(rv_p) v(s_b)
echo {sim.DONE}
.endc
.end
"""
    sim.run(d, "channel_tran", tr_deck)
    t, y = sim.wrdata(d / "ch_tr.txt")
    if t[-1] < T_WIN * 0.999 or not np.all(np.isfinite(y)):
        sim.fail(f"transient ended at {t[-1]:.4g} s or has non-finite values")

    m = 2 * NF
    tg = np.arange(m) / (2 * FMAX)                  # 0.5 ps grid over the 2 ns window
    X = pulse_spectrum(f)
    errs = {}
    waves = {}
    for key, col in (("b", 0), ("p", 1)):
        vfft = np.fft.irfft(H[f"rv_{key}"] * X, n=m) * DF * m
        vtr = np.interp(tg, t, y[:, col])
        peak = np.max(np.abs(vtr))
        errs[key] = 100 * np.max(np.abs(vtr - vfft)) / peak
        waves[key] = (vtr, vfft)
    # the source check: the deck's source against the spectrum used, same grid
    vsrc_fft = np.fft.irfft(X, n=m) * DF * m
    src_err = 100 * np.max(np.abs(np.interp(tg, t, y[:, 2]) - vsrc_fft)) / AMP
    if src_err > 1.0:
        sim.fail(f"source spectrum does not match the deck's source ({src_err:.3g} %)")

    sim.figure("loss_db", -db(s21b[i0]))
    sim.figure("loss_pads_db", -db(s21p[i0]))
    sim.figure("pulse_fft_error_pct", max(errs.values()))
    sim.figure("pulse_fft_error_bare_pct", errs["b"])
    sim.figure("pulse_fft_error_pads_pct", errs["p"])
    sim.figure("next_db", db(nextp[i0]))
    sim.figure("fext_db", db(fextp[i0]))
    sim.figure("delay_ps", delay_b * 1e12)
    sim.figure("delay_pads_ps", delay_p * 1e12)
    sim.figure("pulse_peak_pads_mv", 1e3 * np.max(waves["p"][0]))
    sim.figure("source_fft_error_pct", src_err)
    sim.cost_figures()

    if plot_wanted():
        plot(f, db, s21b, s21p, 2 * H["tv_xp"], 2 * H["rv_xp"], 2 * H["tv_xb"], 2 * H["rv_xb"],
             tg, waves)


def plot(f, db, s21b, s21p, nxp, fxp, nxb, fxb, tg, waves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = (f > 0) & (f <= 40e9)
    fg = f[k] / 1e9
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4), dpi=80)
    ax[0].plot(fg, db(s21b[k]), label="bare")
    ax[0].plot(fg, db(s21p[k]), label="with 150 fF pads")
    i0 = int(round(F0 / DF))
    ax[0].plot([8, 8], [db(s21b[i0]), db(s21p[i0])], "ko", ms=4)
    ax[0].axvline(8, color="0.6", lw=0.8)
    ax[0].set(xlabel="frequency (GHz)", ylabel="|S21| (dB)", title="victim, 50-ohm ports")
    ax[0].legend(fontsize=8)
    ax[0].grid(alpha=0.3)
    ax[1].plot(fg, db(nxp[k]), label="NEXT, pads")
    ax[1].plot(fg, db(fxp[k]), label="FEXT, pads")
    ax[1].plot(fg, db(nxb[k]), "--", label="NEXT, bare")
    ax[1].plot(fg, db(fxb[k]), "--", label="FEXT, bare")
    ax[1].plot([8, 8], [db(nxp[i0]), db(fxp[i0])], "ko", ms=4)
    ax[1].axvline(8, color="0.6", lw=0.8)
    ax[1].set(xlabel="frequency (GHz)", ylabel="dB", title="one neighbour into the victim",
              ylim=(-60, 0))
    ax[1].legend(fontsize=8)
    ax[1].grid(alpha=0.3)
    vtr, vfft = waves["p"]
    j = tg <= 300e-12
    ax[2].plot(tg[j] * 1e12, vtr[j] * 1e3, label="transient")
    ax[2].plot(tg[j] * 1e12, vfft[j] * 1e3, "--", label="IFFT of ac S21")
    ax[2].set(xlabel="time (ps)", ylabel="far end (mV)", title="62.5 ps pulse, with pads")
    ax[2].legend(fontsize=8)
    ax[2].grid(alpha=0.3)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)


if __name__ == "__main__":
    main()
