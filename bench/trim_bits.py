#!/usr/bin/env python3
"""Trim bit order of one nominal slicer: its trip at code 0 and at every single-bit code of both signs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

if __name__ == "__main__":
    sim.check_tools(["numpy"])

import numpy as np  # noqa: E402
import rx  # noqa: E402

CELLS = ["rx_slicer"]
BITS = 6
CODES = [0] + [sign * (1 << k) for k in range(BITS) for sign in (1, -1)]
FIRST = 0.040          # reach +-80 mV: code 32 trips near 40 mV at every corner
TRIALS = 12            # the twelfth trial comes 0.2 mV from the eleventh
MAX_STEP = "2p"
SPREAD = 2.0           # every bit's weight per code lies within this factor of the median's


def deck(pre, vdd):
    """One slicer a code, all on one ideal reference and one clock, each searched from x = 0."""
    t0 = 100e-12 + rx.TCK
    lines = [f"* rx_slicer trim bits, {len(CODES)} codes", pre, rx.supplies(), f"Vref ref 0 {vdd / 2:.6f}",
             rx.clock("ck", "ck", vdd, rx.TCK, t0 - rx.TCK - rx.CK_EDGE / 2), f"Cwck ck 0 {rx.WL}",
             f"Cwref ref 0 {rx.WL}", f"Vstep step 0 {rx.pwl(rx.search_steps(t0, first=FIRST, steps=TRIALS))}",
             f"Vwin win 0 pulse(0 1 {t0 + rx.SEARCH_LATE:.4e} {rx.SEARCH_RISE:.4e} {rx.SEARCH_RISE:.4e} "
             f"{rx.SEARCH_FLAT - rx.SEARCH_RISE:.4e} {rx.TCK:.4e})"]
    for j, code in enumerate(CODES):
        lines += rx.search_node(j, f"q{j}")
        lines += [f"Bin{j} in{j} ref V=v(x{j})", f"Cwin{j} in{j} 0 {rx.WL}",
                  f"X{j} in{j} ref ck 0 {rx.trim_nodes(code)} q{j} qb{j} vdd 0 rx_slicer",
                  f"Cwq{j} q{j} 0 {rx.WL}", f"Cwqb{j} qb{j} 0 {rx.WL}", f".ic v(q{j})=0 v(x{j})=0"]
    vecs = " ".join(f"v(x{j}) v(q{j})" for j in range(len(CODES)))
    tstop = t0 + TRIALS * rx.TCK
    lines.append(f".tran 5p {tstop:.4e} 0 {MAX_STEP} uic\n.control\nrun\nlinearize {vecs}\n"
                 f"wrdata trim_bits.txt {vecs}\necho {sim.DONE}\n.endc\n.end\n")
    return "\n".join(lines), t0


def bit_figures(trips):
    """Weights (V a code) of each magnitude bit from trips {code: V}, (trip(-2^k) - trip(2^k)) / 2^(k+1),
    and the codes whose trip does not fall below the next lower code's."""
    need = set(CODES)
    if set(trips) != need:
        sim.fail(f"trips missing for codes {sorted(need - set(trips))}")
    if not all(np.isfinite(v) for v in trips.values()):
        sim.fail("a trim code's trip is NaN")
    weights = [(trips[-(1 << k)] - trips[1 << k]) / (2 << k) for k in range(BITS)]
    order = sorted(CODES)
    disorder = [b for a, b in zip(order, order[1:]) if not trips[b] < trips[a]]
    return weights, disorder


def problems(weights, disorder):
    """What breaks binary order: a bit whose weight lies outside SPREAD of the median's, or a code
    out of order."""
    mid = float(np.median(weights))
    out = []
    if not mid > 0:
        out.append(f"median bit weight {mid * 1e3:.3f} mV a code is not positive")
    else:
        out += [f"bit {k} weighs {w / mid:.2f} of the median" for k, w in enumerate(weights)
                if not mid / SPREAD <= w <= mid * SPREAD]
    out += [f"code {c} trips above the code below it" for c in disorder]
    return out


def main():
    # inside the project copy it checks, so a clean and a patched copy never share a folder
    d = sim.run_dir(sim.ROOT / "build" / "trim_bits" / sim.corner())
    pre = sim.preamble(d, CELLS)
    vdd = sim.corner_value("vdd")
    text, t0 = deck(pre, vdd)
    sim.run(d, "trim_bits", text)
    t, v = sim.wrdata(d / "trim_bits.txt")
    if v.shape[1] != 2 * len(CODES):
        sim.fail("the trim bit run's output has the wrong columns")
    trips = {}
    for j, code in enumerate(CODES):
        trip, width = rx.search_result(t, v[:, 2 * j], v[:, 2 * j + 1], t0, vdd, steps=TRIALS)
        trips[code] = trip
        print(f"# code {code:+d}: trip {trip * 1e3:+.2f} mV (bracket {width * 1e3:.2f} mV)", file=sys.stderr)
    weights, disorder = bit_figures(trips)
    for k, w in enumerate(weights):
        sim.figure(f"bit{k}_weight_mv", w * 1e3)
    sim.figure("weight_spread", max(weights) / min(weights) if min(weights) > 0 else float("inf"))
    sim.figure("codes_out_of_order", len(disorder))
    sim.figure("cpu_s", sum(sim.CPU.values()))
    bad = problems(weights, disorder)
    if bad:
        sim.fail("trim bits not binary: " + "; ".join(bad))
    print("trim bits binary and in order")


if __name__ == "__main__":
    main()
