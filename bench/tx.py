#!/usr/bin/env python3
"""Bench `tx`: div2, tx_drv resistance, ser2 duty and ser8 PRBS7 through the channel."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np  # noqa: E402

import prbs  # noqa: E402
import sim  # noqa: E402

CELLS = ["div2", "ser2", "tx_drv"]
F_CK = 8e9                 # bench clock
T = 1 / F_CK               # 125 ps
UI = T / 2                 # 62.5 ps at 16 Gb/s
TR_CK = 15e-12             # bench clock edges
TR_D = 20e-12              # bench data edges
WORDS = 18                 # 8-bit words: 144 bits, every bit of PRBS7 at least once
SEED = int(os.environ.get("SIGNOFF_SEED", "1"))
DIV_DELAY_EST = 35e-12     # nominal ck -> divider output delay, for placing the data edges only
# At the fast corner (-40 C) the initial operating point of the driver decks found a singular
# matrix (node xdrv.xs2.pg) and every gmin/source stepping failed, and at ss, -40 C the div2 deck's
# point went NaN with 1 Tohm; 10 Gohm from every node to ground (70 pA, as the other benches use)
# lets both converge.
OPTIONS = ".option rshunt=1e10"
Z0 = 40.0                  # the line's impedance, the driver's launch load
TR_A0 = 7e-12              # a0's edge in the window deck, as ser2's output at slow
WINDOW_SETUPS = [(65 - 4 * k) * 1e-12 for k in range(21)]   # a0 before the estimated ck4 fall


def pwl(times, values, tr):
    """PWL text for a bench source stepping to values[i] at times[i] with edge tr (values in V)."""
    pts = [(0.0, values[0])]
    for t, v0, v1 in zip(times, values[:-1], values[1:]):
        if v1 != v0:
            pts += [(t, v0), (t + tr, v1)]
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)


def wire(nets):
    return "\n".join(f"Cw_top_{n} {n} 0 {{0.15f*wire*cscale}}" for n in nets)


def clock_src(vdd):
    return (f"vck ck 0 pulse(0 {vdd} {T/2} {TR_CK} {TR_CK} {T/2-TR_CK} {T})\n"
            f"vckb ckb 0 pulse({vdd} 0 {T/2} {TR_CK} {TR_CK} {T/2-TR_CK} {T})")


def channel_lines():
    """The victim line from bench/channel.sp, quiet neighbours and clock line behind 40 ohm."""
    return ("Xch pad ta1 ta2 tc rv ra1 ra2 rc 0 channel\n"
            "Rq1 ta1 0 {40*rscale}\nRq2 ta2 0 {40*rscale}\nRqc tc 0 {40*rscale}")


CHANNEL_NETS = ["ta1", "ta2", "tc", "rv", "ra1", "ra2", "rc"]


def deck_div2(d, pre, vdd):
    f = 1.3 * F_CK
    tp = 1 / f
    # en falls while ck is low (settled before the next rising edge), rises while ck is high
    t_off, t_on, t_end = 40.05 * tp, 60.55 * tp, 90 * tp
    deck = f"""* tx bench: div2 at {f/1e9:g} GHz, freeze with en
{pre}
{OPTIONS}
vsup vdd 0 {{vdd}}
vck ck 0 pulse(0 {{vdd}} {tp/2} {TR_CK} {TR_CK} {tp/2-TR_CK} {tp})
vckb ckb 0 pulse({{vdd}} 0 {tp/2} {TR_CK} {TR_CK} {tp/2-TR_CK} {tp})
ven en 0 pwl(0 {{vdd}} {t_off} {{vdd}} {t_off+20e-12} 0 {t_on} 0 {t_on+20e-12} {{vdd}})
Xd ck ckb en 0 q qb vdd 0 div2
Cq q 0 {{5f*cscale}}
Cqb qb 0 {{5f*cscale}}
{wire(["ck", "ckb", "en", "q", "qb"])}
{sim.div2_ic("xd", 0)}
.tran 0.5p {t_end}
.control
run
wrdata {d}/tx_div2.txt v(ck) v(q) v(qb) v(en)
echo ONDREL_RUN_FINISHED
.endc
.end
"""
    sim.run(d, "tx_div2", deck)
    t, v = sim.wrdata(d / "tx_div2.txt")
    ckr = sim.crossings(t, v[:, 0], vdd / 2, 1)
    qe = sim.crossings(t, v[:, 1], vdd / 2, 0)
    qbe = sim.crossings(t, v[:, 2], vdd / 2, 0)
    # the enable is sampled while ck is low: a rising edge toggles when en was high before it
    ckr = ckr[ckr < t_end - tp]   # the last edge's toggle may fall past the end of the run
    t_cut = ckr[-1] + 0.9 * tp
    qe, qbe = qe[qe < t_cut], qbe[qbe < t_cut]
    expect = int(np.sum(np.interp(ckr - 0.1 * tp, t, v[:, 3]) > vdd / 2))
    # while frozen (from one period after en falls until en rises) q and qb must not move
    tog_frozen = int(np.sum((qe > t_off + tp) & (qe < t_on)) + np.sum((qbe > t_off + tp) & (qbe < t_on)))
    sim.figure("div2_test_ghz", f / 1e9)
    sim.figure("div2_toggle_errors", abs(len(qe) - expect) + abs(len(qbe) - expect) + tog_frozen)
    sim.figure("div2_toggles_while_frozen", tog_frozen)
    dl = [x - ckr[ckr < x].max() for x in qe if np.any(ckr < x)]
    sim.figure("div2_ck_to_q_ps", 1e12 * float(np.mean(dl)))


def launch_resistance(v_pad, vdd, z0, up):
    """Driver resistance from its pad voltage into z0 returned to the other rail (up: pulling up)."""
    if not 0 < v_pad < vdd:
        sim.fail(f"launch: pad at {v_pad:g} V lies outside (0, {vdd:g}) V")
    return z0 * (vdd - v_pad) / v_pad if up else z0 * v_pad / (vdd - v_pad)


def deck_rout(d, pre, vdd):
    L = [f"* tx bench: tx_drv output resistance (chord at VDD/2) and launch into Z0\n{pre}\n{OPTIONS}",
         "vsup vdd 0 {vdd}", "vhi hi 0 {vdd}"]
    nets = ["hi"]
    # launch: each edge starts from a rail into the line's Z0, at this corner's strength
    en = sim.driver_enables("hi")
    L += [f"Xlu hi {en} 0 plu vdd 0 tx_drv", f"Rlu plu 0 {Z0}", f"Xld 0 {en} 0 pld vdd 0 tx_drv", f"Rld pld hi {Z0}"]
    nets += ["plu", "pld"]
    for k in range(1, 5):
        en = " ".join("hi" if i < k else "0" for i in range(4))
        L += [f"Xu{k} hi {en} 0 pu{k} vdd 0 tx_drv", f"vu{k} pu{k} 0 {{vdd/2}}",
              f"Xd{k} 0 {en} 0 pd{k} vdd 0 tx_drv", f"vd{k} pd{k} 0 {{vdd/2}}"]
        nets += [f"pu{k}", f"pd{k}"]
    L += ["Xpk hi hi hi hi hi hi ppk vdd 0 tx_drv", "vpk ppk 0 {vdd/2}",
          "Xoff hi 0 0 0 0 0 poff vdd 0 tx_drv", "voff poff 0 {vdd/2}", wire(nets + ["ppk", "poff"]),
          ".control", "op",
          *[f"print i(vu{k}) i(vd{k})" for k in range(1, 5)], "print i(vpk) i(voff)", "print v(plu) v(pld)",
          "echo ONDREL_RUN_FINISHED", ".endc", ".end"]
    log = sim.run(d, "tx_rout", "\n".join(L) + "\n")
    cur = {}
    for line in log.splitlines():
        p = line.split("=")
        if len(p) == 2 and p[0].strip().startswith(("i(v", "v(pl")):
            cur[p[0].strip()[2:-1]] = float(p[1])
    need = [f"v{s}{k}" for k in range(1, 5) for s in "ud"] + ["vpk", "voff", "plu", "pld"]
    if any(n not in cur for n in need):
        sim.fail("tx_rout: missing a current or pad voltage in the log")
    for k in (4, 3, 2, 1):
        ru = (vdd / 2) / abs(cur[f"vu{k}"])
        rd = (vdd / 2) / abs(cur[f"vd{k}"])
        tag = "" if k == 4 else f"_{k}seg"
        sim.figure(f"rout{tag}_ohm", (ru + rd) / 2)
        sim.figure(f"rout{tag}_up_ohm", ru)
        sim.figure(f"rout{tag}_dn_ohm", rd)
    # park with a = 1 must pull the pad down like a = 0: the pad source then delivers current
    # into the pad (ngspice's i(v) < 0); a pull-up would give i(v) > 0 and fails the figure (-1)
    sim.figure("park_rout_ohm", (vdd / 2) / -cur["vpk"] if cur["vpk"] < 0 else -1)
    sim.figure("off_leak_ua", 1e6 * abs(cur["voff"]))
    code = sim.driver_strength()
    sim.figure("drv_strength", code)
    sim.figure("drv_segments", bin(code).count("1"))
    sim.figure("rlaunch_up_ohm", launch_resistance(cur["plu"], vdd, Z0, True))
    sim.figure("rlaunch_dn_ohm", launch_resistance(cur["pld"], vdd, Z0, False))


def deck_dcd(d, pre, vdd, hdr_chan):
    tstop = 40 * T
    deck = f"""* tx bench: ser2 as an 8 GHz clock, duty at q and at the receive pad
{pre}
{hdr_chan}
{OPTIONS}
vsup vdd 0 {{vdd}}
vdrv vdd_drv 0 {{vdd}}
{clock_src("{vdd}")}
Xs vdd 0 ck ckb q vdd 0 ser2
Xdrv q {sim.driver_enables("vdd")} 0 pad vdd_drv 0 tx_drv
{channel_lines()}
{wire(["ck", "ckb", "q", "pad"] + CHANNEL_NETS)}
.tran 0.5p {tstop}
.control
run
wrdata {d}/tx_dcd.txt v(q) v(rv)
echo ONDREL_RUN_FINISHED
.endc
.end
"""
    sim.run(d, "tx_dcd", deck)
    t, v = sim.wrdata(d / "tx_dcd.txt")
    out = {}
    for j, name in enumerate(("q", "far")):
        r = sim.crossings(t, v[:, j], vdd / 2, 1)
        f = sim.crossings(t, v[:, j], vdd / 2, -1)
        r, f = r[r > 10 * T], f[f > 10 * T]
        if len(r) < 10 or len(f) < 10:
            sim.fail(f"tx_dcd: {name} does not toggle")
        hi = [x - r[r < x].max() for x in f if np.any(r < x)]
        lo = [x - f[f < x].max() for x in r if np.any(f < x)]
        out[name] = (np.mean(hi), np.mean(lo))
    # DCD: the difference of the two half-periods (the odd and even UI lengths), |t_high - t_low|
    sim.figure("dcd_ps", 1e12 * abs(out["q"][0] - out["q"][1]))
    # at the near-end pad the launched step sits near VDD/2 until the far-end reflection returns,
    # so the duty is read at the receive pad, where the receiver sees it
    sim.figure("dcd_far_ps", 1e12 * abs(out["far"][0] - out["far"][1]))
    sim.figure("q_high_ps", 1e12 * out["q"][0])
    sim.figure("far_high_ps", 1e12 * out["far"][0])


def handoff(edges, captures):
    """Setup and hold of each data edge (s): the time to the first capture edge after it and from
    the last one before it."""
    edges, captures = np.asarray(edges, float), np.sort(np.asarray(captures, float))
    if len(edges) == 0 or len(captures) == 0:
        raise ValueError("handoff: no data edge or no capture edge")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(captures))):
        raise ValueError("handoff: an edge time is not finite")
    i = np.searchsorted(captures, edges, side="right")
    if np.any(i == 0) or np.any(i == len(captures)):
        raise ValueError("handoff: a data edge has no capture edge on one side")
    return captures[i] - edges, edges - captures[i - 1]


def ideal_ck2_rising(s4, s2, n_ck):
    """Rising times of ck2 (ideal, no delay) for divider start states s4, s2 (q = state)."""
    q4, q2, out = s4, s2, []
    for k in range(n_ck):
        t = T / 2 + k * T + TR_CK / 2
        q4 ^= 1
        if q4 == 1:
            q2 ^= 1
            if q2 == 1:
                out.append(t)
    return np.array(out)


def deck_prbs(d, pre, vdd, hdr_chan):
    rng = np.random.default_rng(SEED)
    s4, s2 = (int(x) for x in rng.integers(0, 2, 2))
    sim.figure("seed", SEED)
    sim.figure("div4_start_q", s4)
    sim.figure("div2_start_q", s2)
    tx = prbs.prbs(7, 8 * WORDS, prbs.SEED_VICTIM_PRBS7)
    n_ck = int(8 * (WORDS + 3))
    cap = ideal_ck2_rising(s4, s2, n_ck) + 2 * DIV_DELAY_EST
    # word w is captured at cap[w]; it is replaced on the following ck2 falling edge (cap + T2/2)
    change = cap[:WORDS] + 2 * T
    tstop = cap[WORDS - 1] + 4 * T + 800e-12
    L = [f"* tx bench: ser8 + tx_drv, PRBS7 at 16 Gb/s\n{pre}\n{hdr_chan}\n{OPTIONS}",
         "vser vdd_ser 0 {vdd}", "vdrv vdd_drv 0 {vdd}", "ven en 0 {vdd}", "vhi hi 0 {vdd}",
         clock_src("{vdd}")]
    for k in range(8):
        vals = [vdd * tx[8 * w + k] for w in range(WORDS)]
        L.append(f"vd{k} d{k} 0 pwl({pwl(change[:WORDS - 1], vals, TR_D)})")
    L += ["Xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb en 0 q ck2 ck2b vdd_ser 0 ser8",
          f"Xdrv q {sim.driver_enables('hi')} 0 pad vdd_drv 0 tx_drv",
          channel_lines(),
          wire([f"d{k}" for k in range(8)] + ["ck", "ckb", "en", "hi", "q", "ck2", "ck2b", "pad"]
               + CHANNEL_NETS),
          sim.div2_ic("xser.xdiv4", s4), sim.div2_ic("xser.xdiv2", s2),
          # uic: at fast (-40 C) the initial operating point of the whole tree failed (node
          # xser.xdiv4.enx) even with rshunt, klu or gmin stepping; the run starts instead from the
          # dividers' .ic states with every other node at 0 V, and the first words flush the tree
          f".tran 0.5p {tstop} uic",
          ".control", "run",
          f"wrdata {d}/tx_prbs.txt v(ck) v(ck2) v(q) v(pad) v(rv) i(vser) i(vdrv) i(vck) i(vckb) "
          "v(xser.a0) v(xser.b0) v(xser.ck4)",
          "echo ONDREL_RUN_FINISHED", ".endc", ".end"]
    sim.run(d, "tx_prbs", "\n".join(L) + "\n")
    t, v = sim.wrdata(d / "tx_prbs.txt")
    ck, ck2, q, rv = v[:, 0], v[:, 1], v[:, 2], v[:, 4]
    i_ser, i_drv, i_ck, i_ckb = (v[:, j] for j in range(5, 9))
    ckr = sim.crossings(t, ck, vdd / 2, 1)
    # crossings before the first ck edge are the uic start settling, not clock edges
    c2r = sim.crossings(t, ck2, vdd / 2, 1)
    c2r = c2r[c2r > ckr[0]]
    # the measured ck2 rising edge that captures word w lies between two data changes
    bounds = np.concatenate(([0.0], change + TR_D))
    capm = []
    for w in range(WORDS):
        lo, hi = bounds[w], (change[w] if w < len(change) else np.inf)
        e = c2r[(c2r > lo) & (c2r < hi)]
        if len(e) != 1:
            sim.fail(f"tx_prbs: {len(e)} ck2 rising edges capture word {w}")
        capm.append(e[0])
    capm = np.array(capm)
    setup = capm[1:] - (change[:WORDS - 1] + TR_D)
    hold = change[:WORDS - 1] - capm[:WORDS - 1]
    sim.figure("l1_setup_ps", 1e12 * setup.min())
    sim.figure("l1_hold_ps", 1e12 * hold.min())

    # handoff margins inside ser8: time from a data edge to the capture edge after it (setup)
    # and from the capture edge to the next data edge (hold); flop setup/hold not subtracted
    a0, b0, ck4 = v[:, 9], v[:, 10], v[:, 11]
    setup = {}
    c4f = sim.crossings(t, ck4, vdd / 2, -1)
    for tag, data, edges in (("l2", a0, c4f), ("l3", b0, ckr)):
        for name, way in (("", 0), ("_rise", 1), ("_fall", -1)):
            de = sim.crossings(t, data, vdd / 2, way)
            de = de[(de > capm[1]) & (de < capm[WORDS - 2])]
            try:
                su, ho = handoff(de, edges)
            except ValueError as e:
                sim.fail(f"tx_prbs {tag}: {e}")
            sim.figure(f"{tag}_setup{name}_ps", 1e12 * su.min())
            if tag == "l2" and name:
                setup[name[1:]] = su.min()
            if not name:
                sim.figure(f"{tag}_hold_ps", 1e12 * ho.min())

    results = {}
    # bits are decided at ser8's q and at the receive pad; at the TX pad the launched step sits
    # near VDD/2 until the far-end reflection returns, so no decision is made there
    for name, w in (("q", q), ("far", rv)):
        ed = sim.crossings(t, w, vdd / 2, 0)
        ed = ed[ed > capm[0]]
        # UI grid: bit boundaries sit at ck edges (both) plus a fixed delay
        ph = np.angle(np.mean(np.exp(2j * np.pi * (ed - ckr[0]) / UI))) / (2 * np.pi) * UI % UI
        t0 = ckr[0] + ph
        n = int((t[-1] - t0) / UI) - 1
        centres = t0 + (np.arange(n) + 0.5) * UI
        bits = (np.interp(centres, t, w) > vdd / 2).astype(int)
        # bit 0 (d0 of word 0) starts after capm[0]: find the start index that matches the stream
        best = None
        for s in range(n):
            if centres[s] < capm[0]:
                continue
            m = min(len(tx), n - s)
            if m < len(tx):
                break
            err = int(np.sum(bits[s:s + m] != np.array(tx[:m])))
            if best is None or err < best[1]:
                best = (s, err, m)
        if best is None:
            sim.fail(f"tx_prbs: the run is too short to compare {name}")
        s, err, m = best
        # horizontal margin at the sampling instant: nearest VDD/2 crossing to any bit centre
        dist = np.abs(ed[:, None] - centres[None, s:s + m]).min(axis=0)
        results[name] = (s, err, m, centres[s] - UI / 2 - capm[0], 1e12 * dist.min())
    sim.figure("errors", results["q"][1] + results["far"][1])
    sim.figure("bits", min(results["q"][2], results["far"][2]))
    sim.figure("errors_q", results["q"][1])
    sim.figure("errors_far", results["far"][1])
    sim.figure("latency_ps", 1e12 * results["q"][3])
    sim.figure("far_latency_ps", 1e12 * results["far"][3])
    sim.figure("q_min_edge_to_centre_ps", results["q"][4])
    sim.figure("far_min_edge_to_centre_ps", results["far"][4])

    # energy over whole words in steady state: from the capture of word 2 to that of word WORDS-3
    a, b = capm[2], capm[WORDS - 3]
    nb = 8 * (WORDS - 5)
    sel = (t >= a) & (t <= b)

    def energy(i):
        return -vdd * np.trapezoid(i[sel], t[sel])

    sim.figure("energy_ser8_fj_per_bit", 1e15 * energy(i_ser) / nb)
    sim.figure("energy_drv_fj_per_bit", 1e15 * energy(i_drv) / nb)
    # the ideal clock sources take back what they put into the gates, so their v*i integrates to
    # almost nothing; a CMOS clock buffer in their place draws VDD times the charge it sources
    e_ck = vdd * sum(np.trapezoid(np.maximum(-i, 0)[sel], t[sel]) for i in (i_ck, i_ckb))
    sim.figure("energy_ckin_fj_per_bit", 1e15 * e_ck / nb)
    return t, v, ckr, setup


def window_slots(n):
    """a0's value in each ck4 period of the window deck, and the tests: (slot, direction, index of
    the edge time). Every tested edge follows two periods of the other value."""
    vals = [1, 0, 1, 0]
    for _ in range(n):
        vals += [1, 1, 0, 0]
    vals += [1, 1]
    tests = []
    for i in range(n):
        tests.append((4 + 4 * i + 2, -1, i))
        tests.append((4 + 4 * i + 4, 1, i))
    return vals, tests


def window_extract(t, ck4, a0, q, vdd, vals, tests):
    """Each test's setup (s, a0's crossing to the ck4 falling edge that captures it) and whether
    the ser2 under test sent the slot's value while ck4 was next high. Slot j starts at ck4's j-th
    rising edge."""
    h = vdd / 2
    r4, f4 = sim.crossings(t, ck4, h, +1), sim.crossings(t, ck4, h, -1)
    out = []
    for j, way, _ in tests:
        if j + 2 > len(r4):
            raise ValueError(f"window: ck4 has no rising edge after slot {j}")
        lo, hi = r4[j], r4[j + 1]
        x = sim.crossings(t, a0, h, way)
        x = x[(x > lo) & (x < hi)]
        if len(x) != 1 or vals[j] != (way > 0) or vals[j - 1] == vals[j]:
            raise ValueError(f"window: slot {j} has {len(x)} a0 edges of its direction")
        cap = f4[(f4 > lo) & (f4 < hi)]
        nxt = f4[f4 > hi]
        if len(cap) != 1 or not len(nxt):
            raise ValueError(f"window: slot {j} has no single capture edge")
        sample = hi + 0.7 * (nxt[0] - hi)
        got = int(np.interp(sample, t, q) > h)
        out.append((way, cap[0] - x[0], got == vals[j]))
    return out


def window_need(setups, passed):
    """The smallest setup that passed above every failed one, and the largest failed setup (s)."""
    setups, passed = np.asarray(setups, float), np.asarray(passed, bool)
    if len(setups) == 0 or len(setups) != len(passed) or not np.all(np.isfinite(setups)):
        raise ValueError("window: setups and results do not pair up")
    if passed.all() or not passed.any():
        raise ValueError("window: the sweep does not bracket the capture's limit")
    worst = setups[~passed].max()
    above = setups[passed & (setups > worst)]
    if not len(above):
        raise ValueError("window: no setup above the largest failure passed")
    return above.min(), worst


def deck_l2_window(d, pre, vdd):
    """A level-2 ser2 on a real xdiv4 (and xdiv2 as its other load), a0 from an ideal source whose
    edges step one WINDOW_STEP later each test, d1 held low."""
    n = len(WINDOW_SETUPS)
    vals, tests = window_slots(n)
    ck_rise = lambda k: T / 2 + k * T + TR_CK / 2  # noqa: E731
    # an edge WINDOW_SETUPS[i] before the estimated ck4 fall, one CK8 period after slot j's start
    pts = [(0.0, vals[0] * vdd)]
    edge_of = {j: i for j, _, i in tests}
    for j in range(1, len(vals)):
        if vals[j] == vals[j - 1]:
            continue
        setup = WINDOW_SETUPS[edge_of[j]] if j in edge_of else WINDOW_SETUPS[0]
        te = ck_rise(2 * j + 1) + DIV_DELAY_EST - setup
        pts += [(te - TR_A0 / 2, vals[j - 1] * vdd), (te + TR_A0 / 2, vals[j] * vdd)]
    tstop = ck_rise(2 * len(vals) + 1)
    src = " ".join(f"{a:.6e} {b:.5g}" for a, b in pts)
    deck = f"""* tx bench: level-2 capture window of ser2 on xdiv4
{pre}
{OPTIONS}
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vlo lo 0 0
{clock_src("{vdd}")}
va0 a0 0 pwl({src})
Xdiv4 ck ckb en 0 ck4 ck4b vdd 0 div2
Xdiv2 ck4 ck4b en 0 ck2 ck2b vdd 0 div2
Xut a0 lo ck4b ck4 b0 vdd 0 ser2
Xl2 lo lo ck4b ck4 b1 vdd 0 ser2
Xl3 b0 b1 ck ckb q vdd 0 ser2
Cck2 ck2 0 {{5f*cscale}}
Cck2b ck2b 0 {{5f*cscale}}
{wire(["ck", "ckb", "en", "lo", "a0", "ck4", "ck4b", "ck2", "ck2b", "b0", "b1", "q"])}
{sim.div2_ic("xdiv4", 0)}
{sim.div2_ic("xdiv2", 0)}
.tran 0.5p {tstop:.6e} uic
.control
run
wrdata {d}/tx_l2_window.txt v(ck4) v(a0) v(b0)
echo ONDREL_RUN_FINISHED
.endc
.end
"""
    sim.run(d, "tx_l2_window", deck)
    t, v = sim.wrdata(d / "tx_l2_window.txt")
    try:
        res = window_extract(t, v[:, 0], v[:, 1], v[:, 2], vdd, vals, tests)
        need = {}
        for way, name in ((-1, "fall"), (1, "rise")):
            rows = [(su, ok) for w, su, ok in res if w == way]
            need[name] = window_need([r[0] for r in rows], [r[1] for r in rows])
    except ValueError as e:
        sim.fail(f"tx_l2_window: {e}")
    for name, (ok, bad) in need.items():
        sim.figure(f"l2_need_{name}_ps", 1e12 * ok)
        sim.figure(f"l2_fail_{name}_ps", 1e12 * bad)
    return {name: ok for name, (ok, _) in need.items()}


def plots(d, t, v, vdd, ckr):
    """Small PNGs in the run folder: the eye at the receive pad and a stretch of the waveforms."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("note: matplotlib missing, no plots", file=sys.stderr)
        return
    q, pad, rv = v[:, 2], v[:, 3], v[:, 4]
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    t0, t_end = ckr[8], t[-1] - 2 * T
    for k in range(int((t_end - t0) / T)):
        m = (t >= t0 + k * T) & (t <= t0 + (k + 1) * T)
        ax.plot(1e12 * (t[m] - t0 - k * T), rv[m], color="C0", lw=0.5, alpha=0.5)
    ax.set_xlabel("time in one 8 GHz period (ps)")
    ax.set_ylabel("receive pad (V)")
    ax.set_title(f"tx: PRBS7 16 Gb/s at the receive pad ({sim.corner()})", fontsize=9)
    fig.tight_layout()
    fig.savefig(d / f"tx_eye_{sim.corner()}.png")
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6, 3), dpi=100)
    m = (t > ckr[20]) & (t < ckr[20] + 3e-9)
    for w, name in ((q, "ser8 q"), (pad, "TX pad"), (rv, "RX pad")):
        ax.plot(1e9 * t[m], w[m], lw=0.8, label=name)
    ax.axhline(vdd / 2, color="k", lw=0.4)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    fig.savefig(d / f"tx_wave_{sim.corner()}.png")
    plt.close(fig)


def main():
    sim.check_tools(["numpy"])
    d = sim.run_dir(f"/tmp/ondrel_run/tx/bench_{sim.corner()}")
    pre = sim.preamble(d, CELLS)
    vdd = sim.corner_value("vdd")
    chan = sim.ROOT / "bench" / "channel.sp"
    if not chan.exists():
        sim.fail(f"{chan} is missing")
    hdr_chan = f".include {sim.ROOT / 'spice' / 'ser8.sp'}\n.include {chan}"
    deck_div2(d, pre, vdd)
    deck_rout(d, pre, vdd)
    deck_dcd(d, pre, vdd, hdr_chan)
    t, v, ckr, setup = deck_prbs(d, pre, vdd, hdr_chan)
    plots(d, t, v, vdd, ckr)
    # level 2's spare setup: the tree's a0 edges against what a level-2 flop needs
    if "--l2-window" in sys.argv[1:]:
        need = deck_l2_window(d, pre, vdd)
        for name in need:
            sim.figure(f"l2_spare_{name}_ps", 1e12 * (setup[name] - need[name]))


if __name__ == "__main__":
    main()
