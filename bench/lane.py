#!/usr/bin/env python3
"""Bench `lane`: one Ondrel data lane in transistors at the code the logic trains on the model."""
import argparse
import json
import math
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
import model  # noqa: E402


def eye_plot_wanted():
    # doc/plots is written only by a run in the default folder
    own_folder = any(a == "--run-dir" or a.startswith("--run-dir=") for a in sys.argv[1:])
    return ("SIGNOFF_DIR" not in os.environ and not own_folder
            and os.environ.get("SIGNOFF_WIRE", "1") in ("1", "1.0"))


if __name__ == "__main__":
    # tools, kit files and modules before anything simulates: the checker needs scipy at the end
    modules = ["numpy", "scipy"] + (["matplotlib"] if eye_plot_wanted() else [])
    if "--measure-only" in sys.argv:
        sim.check_tools(modules, simulator=False)
    else:
        model.check_tools(model.ROOT / "rtl", measuring=True, modules=modules)
        # the slicers' calibration runs the logic in Icarus, inside the lane deck
        if shutil.which("iverilog") is None:
            sim.fail("this bench cannot run: iverilog (Icarus 13, with libvvp for ngspice's d_cosim) is not on PATH")

import numpy as np  # noqa: E402
import prbs  # noqa: E402
import rx  # noqa: E402

UI = 62.5e-12          # 16 Gb/s
TCK = 2 * UI           # 8 GHz half-rate clock
WORDS = 23             # 8-bit words sent to ser8: 184 bits
T0 = 100e-12           # first CK8T rising edge
EDGE = 15e-12          # bench clock edges (10-90 %)
RJ_RMS = 0.2e-12       # TX clock random jitter, seeded
EYE_BAND = 0.050       # pad eye: +-50 mV about the reference
MARGIN_BAND = 0.020    # timing margin: +-20 mV about the reference
EYE_DT = 0.25e-12      # common grid of both eyes
N_ALIGN = 10           # samples of each demultiplexer output used once for the alignment
MULTIPHASE_PJ = 0.03   # stated estimate of the multiphase generator the bench stands in for (DR-13)
CLOCK_LANE_SHARE = 1 / 17

# Mode decks, beside the full-rate deck, with its trims forced
HALF_UI = 2 * UI               # 8 Gb/s
HALF_TSTOP = 12e-9
HALF_N_ALIGN = 4
LANE_JOBS = 4                  # decks at once (LANE_JOBS lowers it): the full-rate deck and the three mode decks
WORD_BITS = 16                 # a TX word at full rate: the checker counts lost and repeated words in these
WAKE_N_ALIGN = 6               # captures the wake checker aligns each side of the idle on

# Switched capacitance of rx_fck on each of pi_c2c's taps (bench rx_gate, tap_load_ff and tapb_load_ff),
# put on the taps of the decks that leave rx_fck out
TAP_LOAD_FF = {"typ": (0.48, 0.48), "slow": (0.42, 0.43), "fast": (0.56, 0.56)}
POLL_S = 5.0
CLOCK_SPAN = 32e-9             # CK8T's jittered edges reach this far; every deck must end before

# Largest time step. The lane's decks post no breakpoints (bench sources as B-sources, phase
# source without them), so this is their step almost everywhere. Against a 0.5 ps step the
# receive pad's crossings come 0.27 ps late at 2 ps (up to 0.15 ps of it at ser8's output, the
# rest in the driver and the channel ladder) and 0.1 ps late at 1.25 ps. Against 1.25 ps, 1.6 ps
# moves the pad's crossings 0.09 ps and CKS's 0.17 ps later, with 14 % fewer time points.
MAX_STEP = "1.6p"

SEED_CLOCK_JITTER = 20261219   # the TX clock's jitter draws
SEED_PHASE_SKEW = 8            # the unknown skew of the phase source against CKRX
SEED_DIVIDER_START = 3         # start states of every divider (.ic)
SEED_MISMATCH = 20261215       # threshold draws of the lane deck, in the order its devices are read
MISMATCH_MV = 8.0              # threshold sigma of every device in the lane deck

# Calibration and offset measurement, in the lane deck ahead of the PRBS. The logic calibrates both
# slicers with the TX parked (sending zeros); then a bench switch forces the pad for a trip search
# of each slicer at code 0 and again at the code found.
PRE = 9e-9                     # the PRBS starts this much later; whole 2 GHz periods
CAL_RESET = 0.3e-9             # the logic leaves reset
CAL_START = 0.55e-9            # start request, once CKS runs steadily; 150 ps wide
CAL_DECISIONS = 4              # majority of 4: the transient is noiseless
CAL_DISCARD = 4                # the decisions counted come 1 to 4 slicer cycles after the trim changed
CAL_TIMEOUT = 50               # slicer cycles, 5 a trial: sign, six bits and the walk's first step take 40, two more walk codes 50
SEARCH_RATIO = 0.55            # trial step ratio, above 0.5 so a wrong early step is made good
SEARCH_BEFORE = 8              # trials at code 0
SEARCH_BEFORE_STEP = 0.050     # first step at code 0 (range +-111 mV, the trim's)
SEARCH_AFTER = 8               # least trials at the calibrated code (more when they fit)
SEARCH_AFTER_STEP = 0.050      # first step at the calibrated code, so a wrong code is measured too
SEARCH_SETTLE = 150e-12        # trim lines and pad settle between the phases
SEARCH_WINDOW = 30e-12         # nominal update window of a trial (pad on the other slicer, its clock high)
SEARCH_GUARD = 30e-12          # trials only this far from a phase boundary
DECISION_READ = 110e-12        # a decision is read this long after its clock edge
FORCE_SIEMENS = 1.0            # the bench switch on the pad
SEARCH_CAP = 10e-15            # trial integrators
RELEASE_LEAD = 60e-12          # the switch opens this long before the first PRBS bit leaves ser8
# levels the calibration logic drives: trims t6..t0 of each slicer, then busy, done and status
CAL_LINES = ([f"cal_te{k}" for k in range(6, -1, -1)] + [f"cal_to{k}" for k in range(6, -1, -1)]
             + ["cal_be", "cal_de", "cal_se1", "cal_se0", "cal_bo", "cal_do", "cal_so1", "cal_so0"])

CELLS = ["div2", "ser2", "tx_drv", "clk_rx", "rx_vref", "rx_slicer", "rx_demux2",
         "pi_subset", "pi_avg", "pi_c2c", "pi_bias", "ck_mux2", "ck_gate", "ck_dff", "inv"]

TX_DIVIDERS = ("xser.xdiv4", "xser.xdiv2")   # ser8's 8->4 and 4->2 GHz dividers
RX_DIVIDERS = ("xrx.xdiv4", "xrx.xdiv2")     # rx_lane's CKS->4 and 4->2 GHz dividers
# DR-1: (name, data net, capturing clock net, capturing edge) at each RX handoff. A 1:2
# demultiplexer samples its input on both edges of its clock (rx_demux2.sp); the retime latch
# closes when CKSB falls; the logic's 8:16 stage captures q0..q7 on ck2 falling.
RX_HANDOFFS = [
    ("even_retime", "v(xrx.se)", "v(cksb)", "fall"),
    ("even_level1", "v(xrx.ser)", "v(xrx.ck4)", "both"),
    ("odd_level1", "v(xrx.so)", "v(xrx.ck4)", "both"),
    ("even_level2a", "v(xrx.e0)", "v(ck2)", "both"),
    ("even_level2b", "v(xrx.e1)", "v(ck2)", "both"),
    ("odd_level2a", "v(xrx.o0)", "v(ck2)", "both"),
    ("odd_level2b", "v(xrx.o1)", "v(ck2)", "both"),
] + [(f"gear_q{j}", f"v(q{j})", "v(ck2)", "fall") for j in range(8)]
PHASES = ["p0", "p45", "p90", "p135", "n0", "n45", "n90", "n135"]
SUPPLIES = ["tx", "drv", "agg", "fck", "ckr", "pi", "rx", "ctl", "txf", "rfck"]
# the wake deck's supplies by block: the TX free chain, reset synchroniser and retime (txf) and the
# lane's free clocks (rfck) are on their own; tx is ser8 and the gated chain
LANE_SUPPLIES = ["tx", "txf", "drv", "pi", "rfck", "rx"]
# shared devices whose mismatch draws every lane deck prints, as (full-rate deck's name, wake deck's)
DRAW_PROBES = [("n.xser.xdiv4.nen_tn", "n.xser.xdiv4.nen_tn"), ("n.xrx.xse.ncali", "n.xrx.xse.ncali"),
               ("n.xtxc.xmb.nb2_p", "n.xtxc.xroot.xmb.nb2_p")]


def pwl(points):
    """A bench waveform as the value of a B-source. A PWL voltage source would post a breakpoint at
    every corner, after which ngspice cuts its step to a tenth and restarts at first order.
    Points start at t = 0. The pwl function extends its last segment past the last point (a PWL
    source holds the level), so a point 1 s later holds the final level."""
    points = list(points) + [(1.0, points[-1][1])]
    return "V=pwl(time, " + ", ".join(f"{t:.12g}, {v}" for t, v in points) + ")"


def first_kept_bit(t_first, ui, edge):
    """Index of the first bit whose leading edge, centred on its boundary, starts at t >= 0."""
    return max(0, int(math.ceil((edge / 2 - t_first) / ui - 1e-9)))


def bits_pwl(bits, t_first, ui, hi, edge=20e-12, lo="0"):
    """A bit stream as a PWL with linear edges of `edge` centred on the bit boundaries; bit k
    occupies [t_first + k ui, t_first + (k+1) ui); edges before t = 0 are dropped."""
    lvl = lambda b: hi if b else lo  # noqa: E731
    k0 = first_kept_bit(t_first, ui, edge)
    pts = [(0.0, lvl(bits[max(k0 - 1, 0)]))]
    for k in range(max(k0, 1), len(bits)):
        if bits[k] != bits[k - 1]:
            tb = t_first + k * ui
            pts.append((tb - edge / 2, lvl(bits[k - 1])))
            pts.append((tb + edge / 2, lvl(bits[k])))
    return pwl(pts)


class Lane:
    def __init__(self, d):
        self.d = d
        self.pre = sim.preamble(d, CELLS)
        # ngspice keeps the first .option seed it reads: the lane deck's goes before the corner header
        self.pre_mismatch = f".option seed={SEED_MISMATCH}\n" + sim.preamble(d, CELLS, mismatch_mv=MISMATCH_MV)
        self.vdd = sim.corner_value("vdd")
        self.ck8_load = None
        rng = random.Random(SEED_CLOCK_JITTER)
        n_edges = 2 * math.ceil(CLOCK_SPAN / TCK)
        self.jit = [rng.gauss(0.0, RJ_RMS) for _ in range(n_edges)]
        self.skew = random.Random(SEED_PHASE_SKEW).uniform(0.0, 125e-12)
        rs = random.Random(SEED_DIVIDER_START)
        self.div_start = {name: rs.randint(0, 1) for name in ("tx4", "tx2", "rx4", "rx2", "fck4", "fck2")}
        self.nbits = 8 * WORDS
        self.victim = prbs.prbs(7, self.nbits, prbs.SEED_VICTIM_PRBS7)
        self.agg1 = prbs.prbs(15, self.nbits + 64, prbs.SEED_NEIGHBOUR1_PRBS15)
        self.agg2 = prbs.prbs(23, self.nbits + 64, prbs.SEED_NEIGHBOUR2_PRBS23)
        # the wake deck's longer streams, which begin as the full-rate deck's

    # ---- sources -------------------------------------------------------------------------
    def ck8_edges(self, tstop):
        """CK8T rising and falling edge times (50 % points), jittered, up to two periods past tstop."""
        n = len(self.jit) // 2
        if T0 + (n - 1) * TCK < tstop + 2 * TCK:
            sim.fail(f"a deck of {tstop * 1e9:.2f} ns runs past CK8T's last edge")
        n = min(n, int((tstop + 2 * TCK - T0) / TCK) + 1)
        rise = [T0 + k * TCK + self.jit[2 * k] for k in range(n)]
        fall = [T0 + k * TCK + TCK / 2 + self.jit[2 * k + 1] for k in range(n)]
        return rise, fall

    def clock_lines(self, tstop):
        rise, fall = self.ck8_edges(tstop)
        hi, tr = self.vdd, EDGE / 0.8
        p, pb = [(0.0, 0.0)], [(0.0, hi)]
        for r, f in zip(rise, fall):
            p += [(r - tr / 2, 0.0), (r + tr / 2, hi), (f - tr / 2, hi), (f + tr / 2, 0.0)]
            pb += [(r - tr / 2, hi), (r + tr / 2, 0.0), (f - tr / 2, 0.0), (f + tr / 2, hi)]
        # 0 V probes for the sources' currents (energy)
        return [f"Bck8 ck8_s 0 {pwl(p)}", "Vck8 ck8 ck8_s 0", f"Bck8b ck8b_s 0 {pwl(pb)}", "Vck8b ck8b ck8b_s 0"]

    def agg_first(self, t_first):
        """Time of the aggressors' bit 0: 16 bits ahead of the victim's first bit."""
        return t_first - 16 * UI

    def words(self):
        """ser8's parallel words, d0 the least significant bit."""
        return [sum(self.victim[8 * w + j] << j for j in range(8)) for w in range(WORDS)]

    # ---- deck pieces -----------------------------------------------------------------------
    def supplies(self):
        return [f"Vs_{n} vdd_{n} 0 {{vdd}}" for n in SUPPLIES]

    def top_wire(self, nets):
        return [f"Cw_top_{n} {n} 0 {{0.15f*wire*cscale}}" for n in nets]

    def tx_lines(self, data_times, t_first, mode=None):
        """Victim TX (tx_clk, ser8 and tx_drv) and both aggressors' tx_drv copies."""
        mode = mode or {"kind": "full"}
        ui = HALF_UI if mode["kind"] == "half" else UI
        wake = mode["kind"] == "wake"
        L = []
        for j in range(0 if wake else 8):
            bj = [self.victim[8 * w + j] for w in range(len(data_times))]
            # zero words until the first one: the pad is held low, as parked, through calibration
            pts = [(0.0, 0.0), (data_times[0] - 10e-12, 0.0), (data_times[0] + 10e-12, self.vdd if bj[0] else 0.0)]
            for w in range(1, len(data_times)):
                tc = data_times[w]
                pts += [(tc - 10e-12, self.vdd if bj[w - 1] else 0.0),
                        (tc + 10e-12, self.vdd if bj[w] else 0.0)]
            L.append(f"Bd{j} d{j} 0 {pwl(pts)}")
        # the serialiser's root clock (clock_tail): gate, and CK8T/2 at half speed
        if mode["kind"] != "wake":
            L.append(f"Btxen txen 0 V={self.vdd:.6g}")
        L.append(f"Bhalf_tx half_tx 0 V={self.vdd if mode['kind'] == 'half' else 0.0:.6g}")
        L.append("Xser d0 d1 d2 d3 d4 d5 d6 d7 rck rckb den drs ser_q ck2t ck2tb vdd_tx 0 ser8")
        L += self.top_wire([f"d{j}" for j in range(8)] + ["ck2t", "ck2tb"])
        if not wake:
            L.append("Bpark park 0 V=0")
        L.append(f"Xdrv ser_q {sim.driver_enables('vdd_ctl')} park tv vdd_drv 0 tx_drv")
        L += self.top_wire(["ser_q", "park"])
        # aggressors: tx_drv copies on the neighbours, bit streams on the victim's TX clock
        for k, bits in ((1, self.agg1), (2, self.agg2)):
            if not wake:
                L.append(f"Ba{k} a{k}in 0 {bits_pwl(bits[:self.nbits + 32], t_first - 16 * ui, ui, self.vdd)}")
            L.append(f"Xagg{k} a{k}in {sim.driver_enables('vdd_ctl')} 0 ta{k} vdd_agg 0 tx_drv")
            L += self.top_wire([f"a{k}in"])
        return L

    def tx_clock_lines(self, wake=False):
        """The wake deck's tx_clk, with the die's reset released from the start: its synchroniser, the
        free chain and the retime start from .ic states (ic_lines) in step with the serialiser's
        dividers. The other decks hold the gated chain (tx_root) alone, with the serialiser's divider
        enable and preset as levels and the rest of tx_clk as its measured load on CK8T."""
        if wake:
            return (["Xtxc ck8 ck8b vdd_ctl txen half_tx rck rckb tfck2 rsn den drs vdd_tx vdd_txf 0 tx_clk"]
                    + self.top_wire(["txen", "half_tx", "rck", "rckb", "tfck2", "rsn", "den", "drs"]))
        load = self.ck8_load or (0.0, 0.0)
        return (["Xtxc ck8 ck8b txen half_tx drs rck rckb vdd_tx 0 tx_root",
                 f"Bden den 0 V={self.vdd:.6g}", "Bdrs drs 0 V=0",
                 f"Cl_ck8 ck8 0 {load[0]:.4g}f", f"Cl_ck8b ck8b 0 {load[1]:.4g}f"]
                + self.top_wire(["txen", "half_tx", "rck", "rckb", "den", "drs"]))

    def clock_tail(self, mode=None):
        """The lane's clock control after every device the decks share, so that the shared devices
        draw the same mismatch in each deck: tx_root alone and the gate held open, or in the wake
        deck tx_clk, rx_fck and the controls of the pause (wake_controls)."""
        kind = (mode or {"kind": "full"})["kind"]
        L = self.tx_clock_lines(wake=kind == "wake")
        if kind == "wake":
            L += ["Xfk ckt ckbt rxgate rfck2 rxen vdd_rfck 0 rx_fck", "Cl_rfck2 rfck2 0 {2f*cscale}"]
            L += self.top_wire(["rxgate", "rfck2"])
            L += self.wake_controls(mode)
        else:
            if sim.corner() not in TAP_LOAD_FF:
                sim.fail(f"no measured load of rx_fck on pi_c2c's taps at corner {sim.corner()}")
            tap, tapb = TAP_LOAD_FF[sim.corner()]
            L += [f"Brxen rxen 0 V={self.vdd:.6g}", f"Cl_ckt ckt 0 {tap:g}f", f"Cl_ckbt ckbt 0 {tapb:g}f"]
        return L

    def wake_controls(self, mode):
        """The wake deck's control: the logic's idle scheme co-simulated on the deck's clocks drives
        tx_clk's enable, park, ser8's words, the aggressors and rx_fck's gate level (bench/wake_scheme.py)."""
        import wake_scheme
        return wake_scheme.deck_lines(self, mode)

    def fclk_lines(self):
        """Forwarded clock: ser2 as a clock (d0 = 1, d1 = 0), a tx_drv copy at the data's strength, the
        shielded line, clk_rx."""
        return ["Xfser vdd_ctl 0 ck8 ck8b fser_q vdd_fck 0 ser2",
                f"Xfdrv fser_q {sim.driver_enables('vdd_ctl')} 0 tc vdd_fck 0 tx_drv",
                "Xckr rc vdd_ctl ckrx vdd_ckr 0 clk_rx"] + self.top_wire(["fser_q"])

    def channel_lines(self):
        return ["Xch tv ta1 ta2 tc rv ra1 ra2 rc 0 channel",
                "Xvref vref vdd_rx 0 rx_vref"] + self.top_wire(
                    ["tv", "ta1", "ta2", "tc", "rv", "ra1", "ra2", "rc", "vref", "ck8", "ck8b", "ckrx"])

    def phase_lines(self):
        return [f"Xph ckrx p0 p45 p90 p135 n0 n45 n90 n135 vdd_ctl 0 phase_src skew={self.skew:.4e} rel=10 vcmp=20m",
                "* the multiphase generator's input that CKRX drives (a delay line's first stage):",
                "* a stated estimate, 5 fF; the bench's phase source itself draws no current from ckrx",
                "Cmpg ckrx 0 {5f*cscale}"] + self.top_wire(PHASES)

    def pi_lines(self, code, mode=None):
        import pi_code
        mode = mode or {"kind": "full"}
        half = mode["kind"] == "half"
        L = []
        lines = pi_code.decode(code)
        keys = [f"ta{i}" for i in range(64)] + ["sea", "soa"] + [f"tb{i}" for i in range(64)] + ["seb", "sob"]
        nets = [f"pc_{k}" for k in keys]     # the code lines; "pc_" keeps them apart from the lines' nets
        for k, n in zip(keys, nets):
            L.append(f"Vc_{k} {n} 0 {'{vdd}' if lines[k] else '0'}")
        L.append(f"Bhen hen 0 V={self.vdd if half else 0.0:.6g}")
        L.append(f"Bhalf_rx half_rx 0 V={self.vdd if half else 0.0:.6g}")
        L.append("Xpi p0 p45 p90 p135 n0 n45 n90 n135 " + " ".join(nets) + " iref rxen hen half_rx cks cksb ckt ckbt vdd_pi 0 pi")
        L += self.bias_lines()
        L += self.top_wire(nets + ["iref", "cks", "cksb", "ckt", "ckbt", "rxen", "hen", "half_rx"])
        return L

    def bias_lines(self):
        # bench bias current: 20 uA with 50 kohm output resistance (bench/phase_src.sp's bias_src)
        return ["Xib iref vdd_ctl 0 bias_src ibias=20u rout=50k"]

    def rx_lines(self):
        qs = " ".join(f"q{j}" for j in range(8))
        trims = " ".join(f"t{side}{k}" for side in "eo" for k in range(7))
        L = [f"Xrx rv vref cks cksb vdd_ctl cal {trims} {qs} ck2 ck2b vdd_rx 0 rx_lane"]
        L += self.top_wire([f"q{j}" for j in range(8)] + ["ck2", "ck2b"])
        return L

    def ic_lines(self, rx=True, half_state=0, tx_half=False, wake=False):
        """Divider start states by .ic from the seed (nets named by the divider's file), and the
        reference at its divider's value: from 0 V its 1 pF would take 2.5 ns per time constant."""
        L = [f".ic v(vref)={self.vdd / 2:.4f}"]
        # the first divider's clock (CK8T) starts low; the second's is the first's output
        # tx_clk's half-speed divider starts at q = 0, so the serialiser's root clock starts low
        tx4, tx2 = self.div_start["tx4"], self.div_start["tx2"]
        root = "xtxc.xroot" if wake else "xtxc"
        L.append(sim.div2_ic(f"{root}.xh", 0))
        L.append(sim.div2_ic(TX_DIVIDERS[0], tx4))
        L.append(sim.div2_ic(TX_DIVIDERS[1], tx2, tx4 == 1))
        L.append(sim.ck_gate_ic(f"{root}.xg", 1))
        if wake:
            # the free chain in step, the reset released, the speed select taken and the gate open
            L += [sim.div2_ic("xtxc.xhf", 0), sim.div2_ic("xtxc.xf4", tx4), sim.div2_ic("xtxc.xf2", tx2, tx4 == 1)]
            L += [sim.ck_dff_ic(f"xtxc.{n}", 1, 1, clock_high=True) for n in ("xs1", "xs2", "xs3")]
            L += [sim.ck_dff_ic(f"xtxc.{n}", int(tx_half), int(tx_half), clock_high=True) for n in ("xh1", "xh2")]
            L.append(sim.ck_dff_ic("xtxc.xp", 0, 0, clock_high=tx4 == 1))
            L += [sim.ck_dff_ic(f"xtxc.{n}", 0, 0) for n in ("xr1", "xr2", "xb0", "xb")]
            L.append(sim.ck_gate_ic("xtxc.xgf", 1))
        if rx:
            L.append(sim.div2_ic("xpi.xh", half_state))
            L.append(sim.div2_ic(RX_DIVIDERS[0], self.div_start["rx4"]))
            L.append(sim.div2_ic(RX_DIVIDERS[1], self.div_start["rx2"], self.div_start["rx4"] == 1))
        if rx and wake:
            L.append(sim.div2_ic("xfk.xf4", self.div_start["fck4"]))
            L.append(sim.div2_ic("xfk.xf2", self.div_start["fck2"], self.div_start["fck4"] == 1))
            L.append(sim.ck_dff_ic("xfk.xr", 1, 1))
        return L

    def pi_start_lines(self, code, half=False):
        """.ic for the phase source, the PI and its bias at their operating point with CKRX held low,
        as the lane stands at t = 0, computed here by a deck of those blocks alone at the same code.
        From 0 V the bias current takes about 4 ns to charge the PI's bias node, and CKS drifts
        until it has."""
        name = f"lane_pi_start_{code}" + ("_half" if half else "")
        # The gate is closed here: open, with pi_c2c's clocked latch keeper, the operating point fails.
        # In the lane decks the latch takes the open enable within the first cycle.
        body = ["Vckrx ckrx 0 0"] + self.phase_lines() + self.pi_lines(code, {"kind": "half" if half else "full"}) + [
            "Brxen rxen 0 V=0", "Ccka cks 0 {4f*cscale}", "Cckb cksb 0 {2f*cscale}"]
        deck = "\n".join([
            f"* Ondrel lane bench: start state of the PI at code {code}", self.pre,
            ".include " + str(sim.ROOT / "bench" / "phase_src.sp"),
            ".include " + str(sim.ROOT / "spice" / "pi.sp"),
            *self.supplies(), *body, ".option rshunt=1e10",
            ".control", "set num_threads=1", "op", "print all", f"echo {sim.DONE}", ".endc", ".end", ""])
        log = sim.run(self.d, name, deck)
        # CKS and CKSB stay at 0 V, as the RX dividers' .ic states assume
        keep = re.compile(r"^((xpi|xph|xib)\.[\w.]+|iref|[pn](0|45|90|135)) = (\S+)$")
        # the post-PI divider and the mode muxes start from their own .ic and 0 V, as CKS does
        drop = re.compile(r"^xpi\.(xh\.|xma\.|xmb\.|ckp$|ckpb$|ckh$|ckhb$)")
        op = {m.group(1): float(m.group(4)) for m in map(keep.match, log.splitlines()) if m and not drop.match(m.group(1))}
        if "xpi.nbias" not in op:
            sim.fail(f"{name}: the operating point printed no PI bias node")
        ics = [f"v({n})={v:.6g}" for n, v in op.items()]
        return [".ic " + " ".join(ics[i:i + 8]) for i in range(0, len(ics), 8)]

    def deck(self, title, body, tstop, saves, out, mismatch=False, pause=None, wake=False):
        return "\n".join([
            f"* Ondrel lane bench: {title}", self.pre_mismatch if mismatch else self.pre,
            ".include " + str(sim.ROOT / "bench" / "channel.sp"),
            ".include " + str(sim.ROOT / "bench" / "phase_src.sp"),
            *[".include " + str(sim.ROOT / "spice" / f) for f in ("tx_root.sp", "tx_clk.sp", "ser8.sp", "pi.sp",
                                                                   "rx_lane.sp", "rx_fck.sp")],
            *self.supplies(), *self.clock_lines(tstop), *body,
            "* 10 Gohm from every node to ground: the OSDI devices add no gmin, and the nodes",
            "* between two off switches (slicer trim stacks) would float",
            ".option rshunt=1e10",
            "* KLU: the same time points and waveforms as the default sparse solver, with less than half",
            "* its factor and solve time (no lane deck runs .noise, which KLU breaks)",
            ".option klu",
            ".control", "set num_threads=1",
            f"save {' '.join(saves)}",
            *([f"print @{probe[1] if wake else probe[0]}[delvtrand]" for probe in DRAW_PROBES] if mismatch else []),
            *([f"stop when time > {pause[0]:.6e}"] if pause else []),
            # uic: the operating point of the whole lane does not converge (doc/failures.md);
            # every divider starts from its seeded .ic and the PI from its operating point
            f"tran 1p {tstop:.4e} 0 {MAX_STEP} uic",
            # the calibration's trims for the mode decks, written as soon as it ends
            *([f"wrdata {pause[1]} {' '.join(pause[2])}", f"shell touch {pause[3]}", "delete all", "resume"]
              if pause else []),
            f"wrdata {out} {' '.join(saves)}",
            f"echo {sim.DONE}", ".endc", ".end", ""])

    # ---- runs ------------------------------------------------------------------------------
    def clock_prerun(self, half=False):
        """ser8's capture clock (2 GHz, 1 GHz at half speed), from its own dividers behind tx_clk;
        returns its rising edge times."""
        tag = "_half" if half else ""
        body = [f"Vtxen txen 0 {self.vdd:.6g}", f"Vhalf_tx half_tx 0 {self.vdd if half else 0.0:.6g}",
                *self.tx_clock_lines(),
                "Xser 0 0 0 0 0 0 0 0 rck rckb den drs ser_q ck2t ck2tb vdd_tx 0 ser8",
                "Cld ser_q 0 {2f*cscale}"] + self.top_wire(["ser_q", "ck2t", "ck2tb"]) + self.ic_lines(rx=False, tx_half=half)
        txt = self.deck("TX clock pre-run" + (" at half speed" if half else ""), body, 3e-9 if half else 2e-9,
                        ["v(ck2t)"], f"ck2{tag}.dat")
        sim.run(self.d, f"ck2_prerun{tag}", txt)
        t, v = sim.wrdata(self.d / f"ck2{tag}.dat")
        return sim.crossings(t, v[:, 0], self.vdd / 2, +1)

    def ck8_load_prerun(self):
        """tx_clk's load on CK8T and its complement beyond tx_root's, in fF: the charge per rising
        edge that each draws from the ideal clock over eight cycles, tx_clk on ck8 and tx_root alone
        on a copy of the clock."""
        twin = [line.replace("ck8", "ckr8") for line in self.clock_lines(T0 + 12 * TCK)]
        body = twin + [f"Btxen txen 0 V={self.vdd:.6g}", "Bhalf_tx half_tx 0 V=0",
                       *self.tx_clock_lines(wake=True),
                       "Xser 0 0 0 0 0 0 0 0 rck rckb den drs ser_q ck2t ck2tb vdd_tx 0 ser8",
                       "Xroot ckr8 ckr8b txen half_tx 0 rrck rrckb vdd_tx 0 tx_root",
                       "Xser2 0 0 0 0 0 0 0 0 rrck rrckb vdd_ctl 0 sq2 c22 c22b vdd_tx 0 ser8",
                       "Cld ser_q 0 {2f*cscale}", "Cld2 sq2 0 {2f*cscale}",
                       sim.div2_ic("xroot.xh", 0), sim.ck_gate_ic("xroot.xg", 1),
                       sim.div2_ic("xser2.xdiv4", 0), sim.div2_ic("xser2.xdiv2", 0)]
        body += [x for x in self.ic_lines(rx=False, wake=True)]
        saves = ["v(ck8)", "v(ck8b)", "v(ckr8)", "v(ckr8b)", "i(Vck8)", "i(Vck8b)", "i(Vckr8)", "i(Vckr8b)"]
        sim.run(self.d, "ck8_load", self.deck("tx_clk's load on CK8T", body, T0 + 12 * TCK, saves, "ck8_load.dat"))
        t, V = sim.wrdata(self.d / "ck8_load.dat")
        col = dict(zip(saves, V.T))
        t1, t2 = T0 + 3 * TCK, T0 + 11 * TCK
        out = []
        for a, b in (("ck8", "ckr8"), ("ck8b", "ckr8b")):
            rises = sim.crossings(t, col[f"v({a})"], self.vdd / 2, +1)
            edges = int(np.sum((rises >= t1) & (rises < t2)))
            e = [driver_energy(t, -col[f"i(V{n})"], col[f"v({n})"], self.vdd, t1, t2) for n in (a, b)]
            out.append((e[0] - e[1]) / self.vdd ** 2 / edges * 1e15)
        if min(out) <= 0:
            sim.fail(f"tx_clk loads CK8T less than tx_root alone ({out[0]:.3f} and {out[1]:.3f} fF)")
        self.ck8_load = tuple(out)
        print(f"# tx_clk beyond tx_root loads CK8T with {out[0]:.3f} fF and its complement with {out[1]:.3f} fF",
              file=sys.stderr)
        return self.ck8_load

    def tx_timing(self, first_bit, half=False, pre=PRE):
        """Times at which the bench changes ser8's words, and the first bit's time at ser8's q
        (`first_bit` after the capturing edge, measured in this run)."""
        ck2r = self.clock_prerun(half)
        # edges in the first 300 ps are the dividers' start from uic, not capture edges
        ck2r = ck2r[ck2r > 300e-12]
        if len(ck2r) < 2:
            sim.fail("ser8's capture clock did not toggle in the pre-run")
        # words change half a capture period away from the capturing (rising) edge
        word = 8 * (HALF_UI if half else UI)
        t_cap0 = ck2r[0]
        times = [t_cap0 + pre + (w - 0.5) * word for w in range(WORDS)]
        return times, t_cap0 + pre + first_bit

    def body(self, code, data_times, t_first, phases, vvp):
        return (self.tx_lines(data_times, t_first) + self.fclk_lines() + self.channel_lines()
                + self.phase_lines() + self.pi_lines(code) + self.rx_lines()
                + self.cal_lines(phases, vvp) + self.search_lines(phases) + self.clock_tail()
                + self.ic_lines() + self.pi_start_lines(code))

    def mode_body(self, code, data_times, t_first, mode, trims, pi_start):
        """A mode deck: the full-rate deck's devices in its order, mode and idle as control inputs,
        the calibration's trims forced and no trip searches."""
        forced = ["Vcal cal 0 0"] + [f"Bt{side}{k} t{side}{k} 0 V={self.vdd if (trims[side] >> k) & 1 else 0.0:.6g}"
                                     for side in "eo" for k in range(7)]
        forced += self.top_wire(["cal"] + [f"t{side}{k}" for side in "eo" for k in range(7)])
        return (self.tx_lines(data_times, t_first, mode) + self.fclk_lines() + self.channel_lines()
                + self.phase_lines() + self.pi_lines(code, mode) + self.rx_lines() + forced + self.clock_tail(mode)
                + self.ic_lines(half_state=mode.get("state", 0), tx_half=mode["kind"] == "half",
                                wake=mode["kind"] == "wake") + pi_start)

    def tstop(self):
        return T0 + PRE + (WORDS + 3) * 8 * UI

    # ---- calibration and trip searches ahead of the PRBS -------------------------------------
    def phases(self, t_first):
        """Times of the deck's phases for a PRBS whose first bit leaves ser8 at t_first: the logic's
        calibration from CAL_START, its status and trims read at `zero` (trims to code 0 there),
        the search at code 0 in [b0, b1], the trims back at b1, the search at the calibrated code
        in [a0, release], and the pad released."""
        start_end = CAL_START + 150e-12
        zero = start_end + CAL_TIMEOUT * TCK
        b0 = zero + SEARCH_SETTLE
        b1 = b0 + SEARCH_BEFORE * TCK
        a0 = b1 + SEARCH_SETTLE
        release = t_first - RELEASE_LEAD
        if release - a0 < SEARCH_AFTER * TCK:
            sim.fail(f"the search at the calibrated code gets {(release - a0) / TCK:.1f} trials, fewer than "
                     f"{SEARCH_AFTER}: the PRBS starts too early")
        return {"start_end": start_end, "zero": zero, "b0": b0, "b1": b1, "a0": a0, "release": release}

    def cal_lines(self, ph, vvp):
        """The logic's offset_cal for both slicers in one d_cosim (Icarus runs one design a process):
        slicer clocks and decisions, reset and start in as events until `zero`, the trims and the
        status out as levels. The trim lines carry code 0 from `zero` to `b1`."""
        vdd = self.vdd
        ins = ["cal_cke", "cal_cko", "cal_rstn", "cal_start", "cal_qe", "cal_qo"]
        outs = CAL_LINES
        win = pwl([(0.0, 1), (ph["zero"], 1), (ph["zero"] + EDGE, 0)])
        rst = pwl([(0.0, 0.0), (CAL_RESET, 0.0), (CAL_RESET + EDGE, vdd)])
        start = pwl([(0.0, 0.0), (CAL_START, 0.0), (CAL_START + EDGE, vdd), (ph["start_end"], vdd),
                     (ph["start_end"] + EDGE, 0.0)])
        sel = pwl([(0.0, 1), (ph["zero"], 1), (ph["zero"] + EDGE, 0), (ph["b1"], 0), (ph["b1"] + EDGE, 1)])
        L = [f"Bcal_win cal_win 0 {win}", f"Bcal_rstn cal_rstn 0 {rst}", f"Bcal_start cal_start 0 {start}",
             # past the window the logic sees no edges, so it adds no events to the PRBS
             "Bcal_cke cal_cke 0 V=v(cks)*v(cal_win)", "Bcal_cko cal_cko 0 V=v(cksb)*v(cal_win)",
             "Bcal_qe cal_qe 0 V=v(xrx.se)*v(cal_win)", "Bcal_qo cal_qo 0 V=v(xrx.so)*v(cal_win)",
             # every bridge and the d_cosim itself default to 1 ns of delay
             f".model cal_adc adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} rise_delay=1e-12 fall_delay=1e-12",
             f".model cal_dac dac_bridge out_low=0 out_high={vdd:.6g} t_rise=5e-12 t_fall=5e-12",
             f'.model cal_logic d_cosim simulation="ivlng" sim_args=["{sim.cosim_file(self.d, vvp)}"] delay=1e-12',
             f"Acal_in [{' '.join(ins)}] [{' '.join('d_' + n for n in ins)}] cal_adc",
             f"Acal [{' '.join('d_' + n for n in ins)}] [{' '.join('d_' + n for n in outs)}] cal_logic",
             f"Acal_out [{' '.join('d_' + n for n in outs)}] [{' '.join(outs)}] cal_dac",
             "Bcal cal 0 V=max(v(cal_be), v(cal_bo))",
             f"Bcal_sel cal_sel 0 {sel}"]
        L += [f"Bt{side}{k} t{side}{k} 0 V=v(cal_t{side}{k})*v(cal_sel)" for side in "eo" for k in range(7)]
        L += self.top_wire(["cal"] + [f"t{side}{k}" for side in "eo" for k in range(7)])
        return L

    def search_lines(self, ph):
        """Bench switch on the pad for both trip searches. Each slicer has its own successive
        approximation: the pad shows the even slicer's trial around CKS rising and the odd one's
        around CKSB rising, and swaps about a quarter period after each edge (CKS through a 200 ps
        low-pass). A trial moves down after a 1 and up after a 0, by a step that falls by
        SEARCH_RATIO a cycle, while the pad shows the other slicer and the other clock is high."""
        vdd = self.vdd
        on = pwl([(0.0, 0), (ph["zero"], 0), (ph["zero"] + EDGE, 1), (ph["release"], 1), (ph["release"] + EDGE, 0)])
        tau = TCK / math.log(1 / SEARCH_RATIO)
        L = [f"Bsr_on sr_on 0 {on}",
             "Bsr_lp 0 sr_lp I=(v(cks)-v(sr_lp))*1m", "Csr_lp sr_lp 0 0.2p",
             f"Bsr_sel sr_sel 0 V=0.5+0.5*tanh({100 / vdd:.6g}*(v(sr_lp)-{vdd / 2:.6g}))"]
        even, odd = [], []
        for k, (t0, t1, first) in enumerate(((ph["b0"], ph["b1"], SEARCH_BEFORE_STEP),
                                             (ph["a0"], ph["release"], SEARCH_AFTER_STEP))):
            act = pwl([(0.0, 0), (t0, 0), (t0 + EDGE, 1), (t1, 1), (t1 + EDGE, 0)])
            L += [f"Bsr_a{k} sr_a{k} 0 {act}",
                  f"Bsr_s{k} sr_s{k} 0 V=v(sr_a{k})*{first / SEARCH_WINDOW:.6g}*exp(-(time-{t0:.12g})/{tau:.6g})",
                  f"Csr_xe{k} sr_xe{k} 0 {SEARCH_CAP:g}",
                  f"Bsr_xe{k} 0 sr_xe{k} I=-{SEARCH_CAP:g}*v(sr_s{k})*v(sr_sel)*v(cksb)/{vdd:.6g}*(2*v(xrx.se)/{vdd:.6g}-1)",
                  f"Csr_xo{k} sr_xo{k} 0 {SEARCH_CAP:g}",
                  f"Bsr_xo{k} 0 sr_xo{k} I=-{SEARCH_CAP:g}*v(sr_s{k})*(1-v(sr_sel))*v(cks)/{vdd:.6g}*(2*v(xrx.so)/{vdd:.6g}-1)",
                  f".ic v(sr_xe{k})=0 v(sr_xo{k})=0"]
            even.append(f"v(sr_a{k})*v(sr_xe{k})")
            odd.append(f"v(sr_a{k})*v(sr_xo{k})")
        L.append(f"Bsr_pad 0 rv I={FORCE_SIEMENS:g}*v(sr_on)*(v(vref)+(1-v(sr_sel))*({'+'.join(even)})"
                 f"+v(sr_sel)*({'+'.join(odd)})-v(rv))")
        return L


# ---- the model: training and the pad replay ----------------------------------------------------
def model_reads_gate_delay():
    """Whether the model's sources read gate_delay_ps (the TX root clock gate's delay)."""
    files = list((sim.ROOT / "model").glob("*.sv")) + [sim.ROOT / "bench" / "model.py"]
    return any("gate_delay_ps" in f.read_text() for f in files if f.exists())


def lane0_setup(lane, gate_ps=0.0):
    """Model lane 0 as the transistor lane: its skew, no slicer mismatch, its RX divider states.
    gate_ps, the TX root clock gate's delay, comes off the skew where the model lacks it: the
    data then reach the slicers that much later against the clock, as in the transistors."""
    return {"skew_ps.0": round(lane.skew * 1e12 - gate_ps, 4),
            "slicer_mismatch_mv.0": 0.0, "slicer_mismatch_mv.1": 0.0,
            "rx_div4_start.0": lane.div_start["rx4"], "rx_div2_start.0": lane.div_start["rx2"]}


def train_model(lane, params_file, rtl):
    """The logic's codes for this lane, trained on the model: the full-rate code of lane 0 (case
    train), and the half-speed codes of lanes 0 and 1 (case train_half), both carrying this lane's
    skew and RX divider states, lane 0 with the post-PI divider starting at 0 and lane 1 at 1."""
    mdir = lane.d / "model"
    mdir.mkdir(exist_ok=True)
    params = model.read_values(params_file)
    gate_ps = 0.0 if model_reads_gate_delay() else params["gate_delay_ps"]
    if gate_ps:
        print(f"# the model does not read gate_delay_ps: lane 0 trains at the skew less the gate's "
              f"{gate_ps:.2f} ps", file=sys.stderr)
    setup = model.setup_values(params, lane0_setup(lane, gate_ps))
    for k, v in lane0_setup(lane, gate_ps).items():
        name, _, idx = k.rpartition(".")
        setup[f"{name}.{int(idx) + (2 if name.startswith('slicer_mismatch') else 1)}"] = v
    setup["rx_divh_start.0"], setup["rx_divh_start.1"] = 0, 1
    results, logs, walls, _ = model.run_cases(mdir, params_file, setup, ("train", "train_half"), rtl)
    fig = results["train"]
    remaps = {}
    for case in ("train", "train_half"):
        m = re.search(r"; remap (-?\d+)$", logs[case], re.M)
        if not m:
            sim.fail(f"the model's {case} case printed no remap line")
        remaps[case] = m.group(1)
        lanes = (0,) if case == "train" else (0, 1)
        if int(m.group(1)) in lanes:
            sim.fail(f"the model's {case} case remapped lane {m.group(1)}, which carries this lane's skew, to the spare")
        for n in lanes:
            if f"code_lane{n}" not in results[case] or f"window_lane{n}" not in results[case]:
                sim.fail(f"the model's {case} case printed no code for lane {n}")
    half = results["train_half"]
    fig["half_codes"] = (int(half["code_lane0"]), int(half["code_lane1"]))
    fig["half_windows"] = (half["window_lane0"], half["window_lane1"])
    print(f"# model: {fig['lanes_trained']:g} lanes trained, {fig['errors']:g} errors, lane 0 code "
          f"{fig['code_lane0']:g} in a window of {fig['window_lane0']:g} codes, remap {remaps['train']}, "
          f"{walls['train']:.0f} s; half speed: {half['lanes_trained']:g} lanes trained, {half['errors']:g} "
          f"errors, codes {fig['half_codes'][0]} and {fig['half_codes'][1]} (post-PI divider from 0 and 1), "
          f"remap {remaps['train_half']}, {walls['train_half']:.0f} s", file=sys.stderr)
    return int(fig["code_lane0"]), fig


def replay(lane, params_file, run, captures):
    """The model's receive pad for this run's bits, aggressor streams and CK8T edges; the root
    clock's gate delay is the model ser8's own, or added here where the model lacks it."""
    rise, fall = lane.ck8_edges(lane.tstop())
    if not model_reads_gate_delay():
        gate = model.read_values(params_file)["gate_delay_ps"] * 1e-12
        rise, fall = [r + gate for r in rise], [f + gate for f in fall]
    k0 = first_kept_bit(lane.agg_first(run["t_first"]), UI, 20e-12)
    k0 = max(k0 - 1, 0)
    t_agg = lane.agg_first(run["t_first"]) + k0 * UI
    times = [0.0] + list(run["data_times"][1:])
    t_start = run["t_first"] + 8 * UI
    t_stop = lane.tstop() - UI
    return model.pad_replay(lane.d / "replay", params_file, rise, fall, lane.words(), times, list(captures),
                            lane.agg1[k0:lane.nbits + 32], lane.agg2[k0:lane.nbits + 32], (t_agg, t_agg),
                            t_start, t_stop, dt=EYE_DT)


# ---- measurements: small functions on arrays -----------------------------------------------------
# uniform grid t0 + k dt up to t1, and v on it by linear interpolation
def resample(t, v, t0, t1, dt):
    n = int(math.floor((t1 - t0) / dt + 1e-6)) + 1
    tg = t0 + dt * np.arange(n)
    return tg, np.interp(tg, t, v)


# circular mean of phases modulo period
def circ_mean(ph, period):
    ph = np.asarray(ph, float)
    if ph.size == 0 or not np.all(np.isfinite(ph)):
        sim.fail("a circular mean of no phases, or of a NaN phase")
    a = np.exp(2j * np.pi * ph / period)
    return float(np.mod(np.angle(a.mean()) * period / (2 * np.pi), period))


# wrap a time difference into [-period/2, period/2)
def wrap(x, period):
    return float(np.mod(x + period / 2, period) - period / 2)


# eye opening of a uniform-grid waveform at +-band about vref, folded at ui from t_ref: (width, left, right), edges as phases after t_ref
def eye_opening(tg, vg, vref, band, t_ref, ui):
    if len(tg) < 2 or not np.all(np.isfinite(vg)):
        sim.fail("the eye's waveform is empty or holds a NaN sample")
    dt = tg[1] - tg[0]
    nb = int(round(ui / dt))
    if abs(nb * dt - ui) > 1e-3 * dt:
        sim.fail(f"eye grid {dt * 1e12:g} ps does not divide the UI")
    bins = np.mod(np.round((tg - t_ref) / dt).astype(int), nb)
    inside = np.zeros(nb, bool)
    inside[bins[np.abs(vg - vref) < band]] = True
    if not inside.any():
        sim.fail("the waveform never enters the eye band: no data edges to fold")
    if inside.all():
        return 0.0, float("nan"), float("nan")
    # longest circular run of clear bins, counted from an inside bin
    k0 = int(np.argmax(inside))
    clear = ~np.roll(inside, -k0)
    best, start, run = 0, 0, 0
    for i, c in enumerate(clear):
        run = run + 1 if c else 0
        if run > best:
            best, start = run, i - run + 1
    left = (k0 + start - 0.5) * dt
    return best * dt, float(np.mod(left, ui)), float(np.mod(left + best * dt, ui))


# bit grid of a waveform: a time on it from the circular mean of its vref crossings
def bit_grid(t, v, vref, ui):
    xs = sim.crossings(t, v, vref)
    if len(xs) < 4:
        sim.fail(f"{len(xs)} crossings of the reference: no bit grid to fold on")
    return float(xs[0] + circ_mean(np.mod(xs - xs[0], ui), ui))


# time from each sampling instant back to the last and on to the next +-band crossing (0 inside the band): smallest of each side
def band_margins(t, v, vref, band, ts):
    edges = np.sort(np.concatenate([sim.crossings(t, v, vref + band), sim.crossings(t, v, vref - band)]))
    left, right = [], []
    for s in ts:
        i = np.searchsorted(edges, s)
        if i == 0 or i >= len(edges):
            continue
        if abs(np.interp(s, t, v) - vref) < band:
            left.append(0.0)
            right.append(0.0)
        else:
            left.append(s - edges[i - 1])
            right.append(edges[i] - s)
    if not left:
        sim.fail("no sampling instants between band crossings to measure the timing margin at")
    return min(left), min(right)


# setup and hold of a handoff: data changes before and after each capturing edge, smallest of each
def setup_hold(capture, changes):
    su, ho = [], []
    for c in capture:
        i = np.searchsorted(changes, c)
        if 0 < i < len(changes):
            su.append(c - changes[i - 1])
            ho.append(changes[i] - c)
    if not su:
        return None
    return min(su), min(ho)


# mean time from each edge to the next edge of another clock (odd sampling instant after the even one)
def edge_spacing(first, second):
    first, second = np.asarray(first, float), np.sort(np.asarray(second, float))
    idx = np.searchsorted(second, first, side="right")
    ok = idx < len(second)
    if ok.sum() < 3:
        sim.fail("too few clock edges after settling for the odd/even spacing")
    return float(np.mean(second[idx[ok]] - first[ok]))


# logic levels of each output at the capture times: array [output, capture]
def demux_samples(t, outputs, captures, threshold):
    if any(not np.all(np.isfinite(q)) for q in outputs):
        sim.fail("a demultiplexer output holds a NaN sample")
    return np.array([(np.interp(captures, t, q) > threshold).astype(int) for q in outputs])


# the demultiplexer words against the transmitted bits: (errors, bits, offset of each output, mismatches in the alignment)
def check_words(S, sent, n_align):
    # Alignment, found once on the first n_align samples and then fixed: output j carries
    # sent[B + k_j + 8 n] for one base offset B and eight distinct word positions k_j. For each B the
    # positions are the assignment with the fewest mismatches on those samples, so that a bit error
    # there does not void the alignment; the B with the fewest mismatches is taken, the smallest on a
    # tie. Every sample whose bit was transmitted is then compared, the alignment samples included.
    from scipy.optimize import linear_sum_assignment
    sent = np.asarray(sent)
    if S.shape[0] != 8 or S.shape[1] < n_align:
        sim.fail(f"checker: {S.shape[1]} demultiplexer words, fewer than the {n_align} the alignment needs")
    best = None
    for base in range(len(sent) - 8 * (n_align - 1) - 7):
        cost = np.array([[int(np.sum(sent[base + k + 8 * np.arange(n_align)] != S[j, :n_align])) for k in range(8)]
                         for j in range(8)])
        rows, ks = linear_sum_assignment(cost)
        c = int(cost[rows, ks].sum())
        if best is None or c < best[0]:
            best = (c, [base + int(k) for k in ks])
    if best is None:
        sim.fail("checker: too few transmitted bits for the alignment")
    mism, offs = best
    errors = bits = 0
    for j, o in enumerate(offs):
        idx = o + 8 * np.arange(S.shape[1])
        ok = idx < len(sent)
        errors += int(np.sum(sent[idx[ok]] != S[j, ok]))
        bits += int(ok.sum())
    return errors, bits, offs, mism


# the demultiplexer words against the transmitted bits, aligned on the last n_align words: (errors, bits, offset of each
# output at the first word, mismatches in the alignment). Every sample whose aligned bit was transmitted is compared, so
# the first words may hold bits from before the stream (negative offsets), which are not counted.
def check_words_tail(S, sent, n_align):
    if S.shape[0] != 8 or S.shape[1] < n_align:
        sim.fail(f"checker: {S.shape[1]} demultiplexer words, fewer than the {n_align} the alignment needs")
    lead = S.shape[1] - n_align
    _, _, offs_tail, mism = check_words(S[:, lead:], sent, n_align)
    offs = [o - 8 * lead for o in offs_tail]
    sent = np.asarray(sent)
    errors = bits = 0
    for j, o in enumerate(offs):
        idx = o + 8 * np.arange(S.shape[1])
        ok = (idx >= 0) & (idx < len(sent))
        errors += int(np.sum(sent[idx[ok]] != S[j, ok]))
        bits += int(ok.sum())
    return errors, bits, offs, mism


# trapezoid integral of y over [t1, t2], the ends interpolated
def integral(t, y, t1, t2):
    if len(t) < 2 or not (t[0] <= t1 <= t2 <= t[-1]) or not np.all(np.isfinite(y)):
        sim.fail(f"integral over [{t1:g}, {t2:g}] s: outside the samples, reversed, or a NaN sample")
    m = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[m], [t2]))
    yy = np.concatenate(([np.interp(t1, t, y)], y[m], [np.interp(t2, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


# energy a CMOS driver from vdd spends on the clock it drives: vdd times the charge it delivers on each rising edge in [t1, t2),
# from the sample nearest the middle of the low phase before the edge to the one nearest the middle of the high phase
# after it. The trapezoidal rule's current into a capacitance alternates in sign from step to step at a flat level:
# summed with its sign between two samples it gives exactly the charge (rectified, it read as a current drawn at flat
# levels), and a window end between samples would take a part of one alternation.
def driver_energy(t, i_out, v_out, vdd, t1, t2):
    t, i_out, v_out = (np.asarray(a, float) for a in (t, i_out, v_out))
    if not (len(t) == len(i_out) == len(v_out)) or not (np.all(np.isfinite(v_out)) and np.all(np.isfinite(i_out))):
        sim.fail("a clock source's voltage and current differ in length or hold a NaN sample")
    rises = sim.crossings(t, v_out, vdd / 2, +1)
    falls = sim.crossings(t, v_out, vdd / 2, -1)
    charge, edges = 0.0, 0
    for r in rises[(rises >= t1) & (rises < t2)]:
        before, after = falls[falls < r], falls[falls > r]
        if not len(before) or not len(after):
            sim.fail(f"the clock's rising edge at {r * 1e9:.4f} ns has no falling edge on both sides")
        a, b = (int(np.argmin(np.abs(t - x))) for x in (0.5 * (before[-1] + r), 0.5 * (r + after[0])))
        charge += float(np.sum(0.5 * (i_out[a:b] + i_out[a + 1:b + 1]) * np.diff(t[a:b + 1])))
        edges += 1
    if not edges:
        sim.fail("no rising edge of the clock between the energy window's ends")
    if charge <= 0:
        sim.fail("a clock source delivers no charge on its rising edges: its current's sign is reversed")
    return vdd * charge


# lane energy per bit by part over [t1, t2] (J); supply currents as the probes read them (negative when drawn), and each
# bench clock source's (voltage, current delivered)
def energy_breakdown(t, supply, clock_out, vdd, t1, t2, bits):
    e = {k: -vdd * integral(t, supply[k], t1, t2) / bits for k in ("tx", "drv", "pi", "rx")}
    e["clock_lane_share"] = -vdd * (integral(t, supply["fck"], t1, t2) + integral(t, supply["ckr"], t1, t2)) \
        / bits * CLOCK_LANE_SHARE
    e["bench_ck8"] = sum(driver_energy(t, clock_out[k][1], clock_out[k][0], vdd, t1, t2) for k in ("ck8", "ck8b")) / bits
    e["bench_phases"] = sum(driver_energy(t, clock_out[p][1], clock_out[p][0], vdd, t1, t2) for p in PHASES) / bits
    e["multiphase_estimate"] = MULTIPHASE_PJ * 1e-12
    return e


# signed trim code from the levels of t6 (the sign) and t5..t0: positive with t6 set, as the slicer bench counts
def trim_code(levels, vdd):
    levels = np.asarray(levels, float)
    if levels.shape != (7,) or not np.all(np.isfinite(levels)):
        sim.fail("a trim code needs the levels of t6..t0")
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        sim.fail("a trim line sits between the rails")
    bits = levels > vdd / 2
    mag = sum(int(b) << (5 - i) for i, b in enumerate(bits[1:]))
    return mag if bits[0] else -mag


# outcome of one slicer's calibration from the levels of busy, done, status1 and status0: "ok" or the failure
def cal_outcome(levels, vdd):
    levels = np.asarray(levels, float)
    if levels.shape != (4,) or not np.all(np.isfinite(levels)):
        sim.fail("a calibration outcome needs the levels of busy, done and the two status lines")
    if np.any(np.abs(levels - vdd / 2) < 0.3 * vdd):
        sim.fail("a calibration status line sits between the rails")
    busy, done, s1, s0 = levels > vdd / 2
    if busy:
        return "still busy"
    if not done:
        return "not done"
    return {2: "ok", 3: "timed out"}.get(2 * int(s1) + int(s0), f"status {2 * int(s1) + int(s0)}")


# trials of a trip search: the pad less the reference at each sampling instant (clock edge plus the
# sampling delay) at least `guard` inside [t0, t1], and the slicer's decision `read` after its edge
def search_trials(t, pad, ref, q, edges, t_sd, t0, t1, vdd, guard=SEARCH_GUARD, read=DECISION_READ):
    t, pad, ref, q = (np.asarray(a, float) for a in (t, pad, ref, q))
    if not (len(t) == len(pad) == len(ref) == len(q)) or len(t) < 2:
        sim.fail("a trip search's waveforms are missing or differ in length")
    if not all(np.all(np.isfinite(a)) for a in (t, pad, ref, q)):
        sim.fail("a trip search's waveform holds a NaN sample")
    edges = np.asarray(edges, float)
    ts = edges + t_sd
    keep = (ts >= t0 + guard) & (ts <= t1 - guard) & (edges + read <= t[-1])
    if keep.sum() < 3:
        sim.fail(f"a trip search in [{t0 * 1e9:.3f}, {t1 * 1e9:.3f}] ns has {int(keep.sum())} trials")
    xs = np.interp(ts[keep], t, pad - ref)
    qv = np.interp(edges[keep] + read, t, q)
    if np.any(np.abs(qv - vdd / 2) < 0.3 * vdd):
        sim.fail("a trip search's decision sits between the rails when it is read")
    return xs, qv > vdd / 2


# the logic's codes and each slicer's trip at code 0 and at its code, from the lane run: {side: {code, before, after}}
def calibration(t, col, ph, cks_rise, cksb_rise, t_sd, vdd):
    at = lambda name, x: float(np.interp(x, t, col[f"v({name})"]))  # noqa: E731
    t_read = ph["zero"] - 20e-12
    out = {}
    for s, name, edges in (("e", "even", cks_rise), ("o", "odd", cksb_rise)):
        outcome = cal_outcome([at(f"cal_{n}", t_read) for n in (f"b{s}", f"d{s}", f"s{s}1", f"s{s}0")], vdd)
        if outcome != "ok":
            sim.fail(f"the {name} slicer's calibration failed: {outcome} after {CAL_TIMEOUT} slicer cycles")
        res = {"code": trim_code([at(f"cal_t{s}{k}", t_read) for k in range(6, -1, -1)], vdd)}
        for tag, t0, t1 in (("before", ph["b0"], ph["b1"]), ("after", ph["a0"], ph["release"])):
            xs, qs = search_trials(t, col["v(rv)"], col["v(vref)"], col[f"v(xrx.s{s})"], edges, t_sd, t0, t1, vdd)
            res[tag] = rx.bracket(xs, qs)
            print(f"# {name} slicer, trip search {tag} calibration: {len(xs)} trials, trip "
                  f"{res[tag][0] * 1e3:.3f} mV, bracket {res[tag][1] * 1e3:.3f} mV", file=sys.stderr)
        out[name] = res
    return out


# figures of calibration(): codes, offsets in mV, and the widest bracket (a negative width by its size)
def calibration_figures(cal):
    out = {f"cal_code_{n}": cal[n]["code"] for n in ("even", "odd")}
    for tag in ("before", "after"):
        for n in ("even", "odd"):
            out[f"offset_{n}_{tag}_mv"] = cal[n][tag][0] * 1e3
    out["offset_bracket_max_mv"] = max(abs(cal[n][g][1]) for n in ("even", "odd") for g in ("before", "after")) * 1e3
    return out


# CKS rising edge after p0 at a code, from the model's table (linear between codes, circular)
def pi_rise_at(codes, rise, code, period=TCK, n_codes=256):
    if len(codes) < 2 or not np.all(np.isfinite(rise)) or not np.isfinite(code):
        sim.fail("PI table with fewer than two codes, or a NaN entry")
    order = np.argsort(codes)
    c = np.asarray(codes, float)[order]
    r = np.unwrap(np.asarray(rise, float)[order] * 2 * np.pi / period) * period / (2 * np.pi)
    c = np.concatenate([c, [c[0] + n_codes]])
    r = np.concatenate([r, [r[0] + period]])
    x = c[0] + np.mod(code - c[0], n_codes)        # the code within one turn from the table's first
    return float(np.mod(np.interp(x, c, r), period))


# each crossing's delay after the latest launching edge, less the model's delay for its kind (launch rising or falling, q rising or falling,
# and with three-part keys whether the crossing came one UI after the one before it)
def launch_residuals(crossings, directions, launch_rise, launch_fall, delays):
    if len(crossings) != len(directions):
        sim.fail("serialiser crossings and their directions differ in number")
    order = np.argsort(crossings)
    crossings, directions = np.asarray(crossings)[order], np.asarray(directions)[order]
    launches = np.concatenate([launch_rise, launch_fall])
    kinds = np.concatenate([np.ones(len(launch_rise), int), np.zeros(len(launch_fall), int)])
    order = np.argsort(launches)
    launches, kinds = launches[order], kinds[order]
    out = []
    split = len(next(iter(delays))) == 3
    for i, (x, up) in enumerate(zip(crossings, directions)):
        k = np.searchsorted(launches, x) - 1
        if k < 0 or (split and i == 0):
            continue
        key = (int(kinds[k]), int(up))
        if split:
            # one UI after the crossing before it, within a quarter UI
            key += (int(abs(x - crossings[i - 1] - UI) < UI / 4),)
        out.append(x - launches[k] - delays[key])
    if len(out) < 8:
        sim.fail("too few serialiser output edges to compare with the model's delays")
    return np.array(out)


# phase of each event after the latest reference edge, modulo period: circular mean
def phase_after(events, refs, period):
    refs = np.asarray(refs)
    idx = np.searchsorted(refs, events) - 1
    ok = idx >= 0
    if ok.sum() < 2:
        sim.fail("too few edges to measure a clock phase")
    return circ_mean(np.mod(np.asarray(events)[ok] - refs[idx[ok]], period), period)


# ---- the bench ---------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--measure-only", action="store_true", help="measure the lane run already in the run folder")
    ap.add_argument("--wake-only", action="store_true",
                    help="run the wake deck again in the run folder, with the saved run's code and trims, and measure")
    ap.add_argument("--rtl", default=str(sim.ROOT / "rtl"), help="folder of the lane logic (default rtl/)")
    ap.add_argument("--run-dir", help="run folder by hand (default /tmp/ondrel_run/lane/CORNER)")
    args = ap.parse_args()
    if "SIGNOFF_DIR" in os.environ and args.run_dir:
        sim.fail("under sign-off the run folder is $SIGNOFF_DIR")
    d = sim.run_dir(Path(args.run_dir or f"/tmp/ondrel_run/lane/{sim.corner()}"))
    lane = Lane(d)
    if args.measure_only:
        for name in ("lane",) + MODE_DECKS:
            sim.account_saved(d, name)
    elif args.wake_only:
        for name in ("lane", "lane_half0", "lane_half1"):
            sim.account_saved(d, name)
        rerun_wake(lane)
    else:
        run_lane(lane, args.rtl)
    measure_saved(lane)
    lane_cost = [c for c in sim.COST if c[0] == "lane"]
    if not lane_cost or lane_cost[-1][1] <= 0:
        sim.fail("the lane deck's cost was not recorded")
    sim.figure("lane_sim_ns", lane_cost[-1][1] * 1e9)
    sim.figure("lane_timepoints_per_ns", lane_cost[-1][2] / (lane_cost[-1][1] * 1e9))
    sim.figure("lane_cpu_s", sim.CPU.get("lane", 0.0))
    for name in MODE_DECKS:
        cost = [c for c in sim.COST if c[0] == name]
        if not cost or cost[-1][1] <= 0:
            sim.fail(f"the {name} deck's cost was not recorded")
        sim.figure(f"{name}_sim_ns", cost[-1][1] * 1e9)
        sim.figure(f"{name}_cpu_s", sim.CPU.get(name, 0.0))
    sim.cost_figures()


MODE_DECKS = ("lane_wake", "lane_half0", "lane_half1")


def lane_saves():
    """Vectors the lane run writes: waveforms, supply and clock-source currents, phase-source nodes."""
    sav = ["v(rv)", "v(vref)", "v(ck8)", "v(ck8b)", "v(ck2t)", "v(ser_q)", "v(ckrx)", "v(p0)", "v(cks)", "v(cksb)",
           "v(ra1)", "v(ra2)", "v(ck2)"] + [f"v(q{j})" for j in range(8)] + [n for h in RX_HANDOFFS for n in (h[1], h[2])]
    cur = [f"i(Vs_{n})" for n in SUPPLIES] + ["i(Vck8)", "i(Vck8b)"]
    cal = ["v(xrx.se)", "v(xrx.so)"] + [f"v({n})" for n in CAL_LINES]
    return (list(dict.fromkeys(sav + [f"v({p})" for p in PHASES] + cal)) + cur
            + [f"v(xph.x_{p})" for p in PHASES])


def lane_jobs():
    text = os.environ.get("LANE_JOBS", str(LANE_JOBS))
    if not text.isdigit() or not 2 <= int(text) <= LANE_JOBS:
        sim.fail(f"LANE_JOBS must be a whole number from 2 to {LANE_JOBS}, not {text!r}")
    return int(text)


def draws(log):
    """The mismatch draws a lane deck printed, by device."""
    found = dict(re.findall(r"^@([\w.]+)\[delvtrand\] = (\S+)$", log, re.M))
    if len(found) != len(DRAW_PROBES):
        sim.fail(f"a lane deck printed {len(found)} of the {len(DRAW_PROBES)} mismatch draws it should")
    return found


def check_draws(d, names):
    """Every mode deck's shared devices draw the mismatch of the full-rate deck, whose trims they take."""
    def log(name):
        path = Path(d) / f"{name}.log"
        if not path.exists():
            sim.fail(f"{path} is missing: no mismatch draws to compare")
        return draws(path.read_text())
    ref = log("lane")
    for name in names:
        got = log(name)
        for full, wake in DRAW_PROBES:
            mine = got.get(wake if name == "lane_wake" else full)
            if mine != ref.get(full):
                sim.fail(f"{name}: device {full} draws {mine} where the full-rate deck drew {ref.get(full)}: "
                         "the trims found there do not fit this deck")
    print(f"# mismatch draws of {len(DRAW_PROBES)} shared devices equal in the full-rate deck and "
          f"{', '.join(names)}", file=sys.stderr)


def cal_logic(d, rtl):
    """Both slicers' offset_cal, compiled for d_cosim (Icarus) into the run folder."""
    sources = [sim.ROOT / "bench" / "offset_cal_cosim_pair.sv", sim.ROOT / "bench" / "offset_cal_cosim.sv",
               Path(rtl) / "offset_cal.sv"]
    missing = [str(f) for f in sources if not f.exists()]
    if missing:
        sim.fail(f"the calibration logic's source {', '.join(missing)} is missing")
    out = Path(d) / "offset_cal_pair.vvp"
    out.unlink(missing_ok=True)
    top = "offset_cal_cosim_pair"
    cmd = (["iverilog", "-g2012", "-s", top, f"-P{top}.DECISIONS={CAL_DECISIONS}", f"-P{top}.DISCARD={CAL_DISCARD}",
            f"-P{top}.TIMEOUT={CAL_TIMEOUT}", "-o", str(out)] + [str(f) for f in sources])
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0 or not out.exists():
        sim.fail(f"iverilog could not compile the calibration logic:\n{r.stdout}{r.stderr}")
    return out


def run_lane(lane, rtl):
    params_file = model.params_from_measure(lane.d)
    code, fig = train_model(lane, params_file, rtl)
    run_deck(lane, rtl, params_file, code, fig)


def half_code(params, skew, gate_ps):
    """The half-speed code by the bench's own rule, until the model trains at half speed: the code
    whose sampling instant (the mean of the even and odd slicers' at half speed) sits at the centre
    of a 125 ps bit at the pad. Half-speed bits leave on the serialiser root clock's edges, which
    follow CK8T rising edges by the gate's and the half-speed divider's delays."""
    import logic
    ui = params["ui_ps"]
    launch = np.mean([params[f"ser_ck{a}_{b}_ps"] for a in ("rise", "fall") for b in ("rise", "fall")])
    t50 = 0.5 * (logic.step_t50(params, "step_victim_rise") + logic.step_t50(params, "step_victim_fall"))
    # after a CK8T falling edge, as logic.eye_geometry counts; the launching rising edge lies a UI away
    centre = ui + gate_ps + params["half_tx_delay_ps"] + launch + t50 + ui
    base = (params["ckrx_rise_delay_ps"] + (ui if params["ckrx_rise_from"] > 0 else 0.0)
            + params["p0_delay_ps"] + params["slicer_delay_ps"]
            + 0.5 * (params["half_sample_delay_ps"] + params["half_odd_sample_delay_ps"]))
    period = 2 * ui

    def miss(c):
        d = (base + skew + logic.pi_rise(params, c) - centre) % period
        return min(d, period - d)
    return min(range(256), key=miss)


def wake_plan(lane, params, data_times, t_first, rtl=None):
    """The wake deck's stream starts with ser8's first capture, as the full-rate deck's does PRE
    later; the co-simulated logic then stops, parks and restarts the TX and gates CKS."""
    import wake_scheme
    t_cap0 = data_times[0] - PRE + 4 * UI
    return wake_scheme.plan(lane, params, t_cap0, rtl or str(sim.ROOT / "rtl"), T0)


def read_trims(path, vdd):
    """Trim codes (t6..t0 as bits, t0 the LSB) of both slicers from the levels the full-rate deck
    wrote when its calibration ended; fails unless both calibrations ended ok."""
    t, v = sim.wrdata(path)
    if v.shape[1] != len(CAL_LINES):
        sim.fail(f"{path} holds {v.shape[1]} vectors, not the calibration's {len(CAL_LINES)}")
    last = dict(zip(CAL_LINES, v[-1]))
    out = {}
    for side in "eo":
        status = cal_outcome([last[f"cal_{n}"] for n in (f"b{side}", f"d{side}", f"s{side}1", f"s{side}0")], vdd)
        if status != "ok":
            sim.fail(f"the {'even' if side == 'e' else 'odd'} slicer's calibration: {status}; no trims to force")
        bits = [last[f"cal_t{side}{k}"] > vdd / 2 for k in range(7)]
        if any(abs(last[f"cal_t{side}{k}"] - vdd / 2) < 0.3 * vdd for k in range(7)):
            sim.fail("a trim line sits between the rails when the calibration ends")
        out[side] = sum(int(b) << k for k, b in enumerate(bits))
    return out


def mode_saves(kind):
    sav = ["v(rv)", "v(ck2)", "v(rck)", "v(cks)", "v(cksb)", "v(ser_q)"] + [f"v(q{j})" for j in range(8)]
    if kind == "half":
        sav += ["v(xpi.ckh)"]
    else:
        sav += ["v(txen)", "v(rxen)", "v(park)", "v(rxgate)", "v(rfck2)", "v(tfck2)", "v(rsn)"]
        sav += [f"v({p})" for p in PHASES] + [f"v(xph.x_{p})" for p in PHASES] + [f"i(Vs_{n})" for n in SUPPLIES]
    return sav


def run_deck(lane, rtl, params_file, code, fig):
    """The transistor lane at the trained code, the model's replay of its bits, and the mode decks
    beside it: they start, with the trims forced, as soon as the full-rate deck's calibration ends."""
    params = model.read_values(params_file)
    lane.ck8_load_prerun()
    data_times, t_first = lane.tx_timing(params["ser_first_bit_ps"] * 1e-12)
    phases = lane.phases(t_first)
    vvp = cal_logic(lane.d, rtl)
    sav = lane_saves()
    body = lane.body(code, data_times, t_first, phases, vvp)
    ready = lane.d / "cal_trims.ready"
    ready.unlink(missing_ok=True)
    pause = (phases["zero"] - 10e-12, "cal_trims.dat", [f"v({n})" for n in CAL_LINES], ready.name)

    # the mode decks' timing, codes and PI start states, ahead of the full-rate deck
    gate_ps = 0.0 if model_reads_gate_delay() else params["gate_delay_ps"]
    code_half = fig["half_codes"]
    rule = half_code(params, lane.skew * 1e12, gate_ps)
    print(f"# half speed: codes {code_half[0]} and {code_half[1]} from the model's train_half case "
          f"(the bench's own rule gives {rule}); full-rate code {code}", file=sys.stderr)
    first_half = 2 * params["ser_first_bit_ps"] * 1e-12
    times_h, t_first_h = lane.tx_timing(first_half, half=True, pre=0.0)
    plan = wake_plan(lane, params, data_times, t_first, rtl)
    modes = {"lane_wake": (code, plan, lane.pi_start_lines(code), plan["tstop"])}
    for state in (0, 1):
        m = {"kind": "half", "state": state, "t_first": t_first_h, "data_times": times_h}
        modes[f"lane_half{state}"] = (code_half[state], m, lane.pi_start_lines(code_half[state], half=True), HALF_TSTOP)

    import time
    from concurrent.futures import ThreadPoolExecutor
    # the full-rate deck on a thread of its own, the mode decks LANE_JOBS - 1 at a time beside it (and
    # beside the model's replay once it ends)
    with ThreadPoolExecutor(max_workers=1) as full_ex, ThreadPoolExecutor(max_workers=lane_jobs() - 1) as ex:
        full = full_ex.submit(sim.run, lane.d, "lane", lane.deck(f"lane at code {code}, calibrated in this deck", body,
                                                            lane.tstop(), sav, "lane.dat", mismatch=True, pause=pause))
        while not ready.exists():
            if full.done():
                full.result()
                sim.fail("the full-rate deck ended without writing its calibration's trims")
            time.sleep(POLL_S)
        trims = read_trims(lane.d / "cal_trims.dat", lane.vdd)
        print(f"# trims forced in the mode decks: even {trims['e']:07b}, odd {trims['o']:07b} (t6..t0)", file=sys.stderr)
        jobs = {}
        for name, (c, m, start, tstop) in modes.items():
            b = lane.mode_body(c, m["data_times"], m["t_first"], m, trims, start)
            title = f"{name[5:]} deck at code {c}, trims of the full-rate deck"
            jobs[name] = ex.submit(sim.run, lane.d, name, lane.deck(title, b, tstop, mode_saves(m["kind"]),
                                                                    f"{name}.dat", mismatch=True,
                                                                    wake=m["kind"] == "wake"))
        full.result()
        run = {"code": code, "t_first": t_first, "data_times": list(data_times), "saves": sav, "phases": phases,
               "ck8_load_ff": list(lane.ck8_load),
               "params": str(params_file), "model": {k: fig[k] for k in ("errors", "lanes_trained", "window_lane0")},
               "gate_ps_in_training": gate_ps, "trims": trims, "modes": {}}
        t, V = sim.wrdata(lane.d / "lane.dat")
        ck2t = V[:, sav.index("v(ck2t)")]
        captures = sim.crossings(t, ck2t, lane.vdd / 2, +1)
        captures = captures[captures > data_times[0] + TCK]
        replay(lane, params_file, run, captures)
        for name, job in jobs.items():
            job.result()
            c, m, _, tstop = modes[name]
            run["modes"][name] = {"code": c, "mode": m, "saves": mode_saves(m["kind"])}
    (lane.d / "lane_run.json").write_text(json.dumps(run))


def saved_run(lane, missing):
    """The lane run saved in the folder and its block parameters; fails with `missing` without it."""
    path = lane.d / "lane_run.json"
    if not path.exists():
        sim.fail(f"{path} is missing: {missing}")
    run = json.loads(path.read_text())
    return path, run, model.read_values(run["params"])


def rerun_wake(lane):
    """The wake deck alone, again, at the code and trims of the run saved in the folder."""
    path, run, params = saved_run(lane, "no saved run whose wake deck to run again")
    lane.ck8_load = tuple(run["ck8_load_ff"])
    code, trims = run["code"], run["trims"]
    plan = wake_plan(lane, params, run["data_times"], run["t_first"])
    body = lane.mode_body(code, plan["data_times"], plan["t_first"], plan, trims, lane.pi_start_lines(code))
    sim.run(lane.d, "lane_wake", lane.deck(f"wake deck at code {code}, trims of the full-rate deck", body,
                                           plan["tstop"], mode_saves("wake"), "lane_wake.dat", mismatch=True,
                                           wake=True))
    run["modes"]["lane_wake"] = {"code": code, "mode": plan, "saves": mode_saves("wake")}
    path.write_text(json.dumps(run))


def measure_saved(lane):
    """Measure the lane run and the model's replay saved in the run folder."""
    _, run, params = saved_run(lane, f"no lane run to measure in {lane.d}")
    t, V = sim.wrdata(lane.d / "lane.dat")
    if V.shape[1] != len(run["saves"]):
        sim.fail(f"lane.dat holds {V.shape[1]} vectors where the run saved {len(run['saves'])}")
    col = {n: V[:, i] for i, n in enumerate(run["saves"])}
    missing = [n for n in lane_saves() if n not in col]
    if missing:
        sim.fail(f"the saved lane run lacks {', '.join(missing[:4])}: it was written by another version of this bench")
    rp = lane.d / "replay" / "replay_pad.txt"
    if not rp.exists():
        sim.fail(f"{rp} is missing: the model's pad replay did not run")
    R = np.loadtxt(rp)
    if R.ndim != 2 or R.shape[1] != 2 or len(R) < 100:
        sim.fail(f"{rp} is not a list of time and voltage")
    check_draws(lane.d, MODE_DECKS)
    free_clocks = measure_wake(lane, run)
    measure(lane, t, col, run, params, R[:, 0] * 1e-12, R[:, 1], free_clocks)
    measure_half(lane, run)


def load_mode(lane, run, name):
    info = run.get("modes", {}).get(name)
    if not info:
        sim.fail(f"the saved lane run has no {name} deck")
    t, V = sim.wrdata(lane.d / f"{name}.dat")
    if V.shape[1] != len(info["saves"]):
        sim.fail(f"{name}.dat holds {V.shape[1]} vectors where the run saved {len(info['saves'])}")
    return info, t, {n: V[:, i] for i, n in enumerate(info["saves"])}


# the longest stop of a clock: (last rising edge before it, first after it, rising edges left out)
def clock_gap(rises, period):
    rises = np.asarray(rises, float)
    if len(rises) < 3:
        sim.fail("a gated clock toggles too few times to find its stop")
    gaps = np.diff(rises)
    i = int(np.argmax(gaps))
    return float(rises[i]), float(rises[i + 1]), int(round(gaps[i] / period)) - 1


# wake check: the demultiplexer's captures in order, which run on across the lane's gate (ck2 stops with CKS), read
# as TX words of `word` bits counted from the stream's first bit. The pad is parked for the TX pause less the gate,
# so the captures hold a run of all-zero words (no 8 bits of PRBS7 are all 0). The captures before the run are
# aligned on their first words, those after it on their last ones, each as the full-rate checker does. A word with
# at most one 1 or at most one 0 is idle (every 16 bits of PRBS7 hold at least three of each): beside the park the
# pad holds ser8's last bit for a word, so the last data word before the run and the first after it give the words lost
# (positive) or repeated (negative). A stream of period `period` bits aligns as well a period later: after the run
# the alignment nearest the continuation is taken, so a slip is read modulo the period. Every bit from the first
# capture to the last data word before, and from the first data word after to the last capture, is compared.
def wake_words(S, sent, n_align=WAKE_N_ALIGN, word=WORD_BITS, period=127):
    sent = np.asarray(sent)
    S = np.asarray(S)
    if S.ndim != 2 or S.shape[0] != 8:
        sim.fail("wake check: the samples are not eight demultiplexer outputs")
    idle = np.nonzero(~S.any(axis=0))[0]
    if not len(idle):
        sim.fail("wake check: no all-zero capture, so no idle between the words")
    # the longest run of all-zero captures
    runs = np.split(idle, np.nonzero(np.diff(idle) > 1)[0] + 1)
    run = max(runs, key=len)
    pieces = {"pre": S[:, :run[0]], "post": S[:, run[-1] + 1:]}

    def read(Sp, offs):
        rx = {}
        for j, o in enumerate(offs):
            for k in range(Sp.shape[1]):
                if 0 <= o + 8 * k < len(sent):
                    rx[o + 8 * k] = int(Sp[j, k])
        whole = [w for w in range(len(sent) // word) if all(word * w + b in rx for b in range(word))]
        return rx, [w for w in whole if 1 < sum(rx[word * w + b] for b in range(word)) < word - 1]

    parts = {}
    for part, Sp in pieces.items():
        name = "before" if part == "pre" else "after"
        if Sp.shape[1] < n_align:
            sim.fail(f"wake check: {Sp.shape[1]} captures {name} the idle, fewer than the {n_align} the alignment needs")
        if part == "pre":
            parts[part] = read(Sp, check_words(Sp, sent, n_align)[2])
        else:
            offs = check_words_tail(Sp, sent, n_align)[2]
            last = max(parts["pre"][1])
            periodic = len(sent) > period and np.array_equal(sent[period:], sent[:-period])
            shifts = range(-3, 4) if periodic else (0,)
            options = [o for o in (read(Sp, [x + m * period for x in offs]) for m in shifts) if o[1]]
            if not options:
                sim.fail("wake check: no data word after the idle")
            parts[part] = min(options, key=lambda o: abs(min(o[1]) - last - 1))
        if not parts[part][1]:
            sim.fail(f"wake check: no data word {name} the idle")
    rx_pre, data_pre = parts["pre"]
    rx_post, data_post = parts["post"]
    last, first = max(data_pre), min(data_post)
    pre = [i for i in rx_pre if i < word * (last + 1)]
    post = [i for i in rx_post if i >= word * first]
    return {"pre_errors": sum(int(rx_pre[i] != sent[i]) for i in pre), "pre_bits": len(pre),
            "post_errors": sum(int(rx_post[i] != sent[i]) for i in post), "post_bits": len(post),
            "last_word": last, "first_word": first, "lost_words": first - last - 1,
            "idle_captures": len(run)}


# mean current drawn from each supply over [t1, t2] (A); the probes read it negative
def mean_currents(t, supply, t1, t2):
    if not t2 > t1:
        sim.fail("a current window that is empty or reversed")
    return {k: -integral(t, i, t1, t2) / (t2 - t1) for k, i in supply.items()}


def measure_wake(lane, run):
    """The wake deck's figures: the pause from its clocks, the checker on its own words, and each
    block's supply current while active and in idle. Returns the free clocks' energy per bit while
    active, which the full-rate deck no longer holds."""
    f = sim.figure
    vdd = lane.vdd
    info, t, col = load_mode(lane, run, "lane_wake")
    m = info["mode"]
    tx_gap = clock_gap(sim.crossings(t, col["v(rck)"], vdd / 2, +1), TCK)
    rx_gap = clock_gap(sim.crossings(t, col["v(cks)"], vdd / 2, +1), TCK)
    t_settle = max(T0 + 12 * TCK, m["t_first"] + 24 * UI)
    f2 = sim.crossings(t, col["v(ck2)"], vdd / 2, -1)
    ck = f2[(f2 > t_settle) & (f2 < t[-1] - 4 * TCK)]
    S = demux_samples(t, [col[f"v(q{j})"] for j in range(8)], ck, vdd / 2)
    r = wake_words(S, m["sent"])
    print(f"# wake: TX root clock stopped {tx_gap[2]} cycles from {tx_gap[0] * 1e9:.3f} ns, CKS {rx_gap[2]} "
          f"cycles from {rx_gap[0] * 1e9:.3f} ns; checker on the deck's own words: {r['idle_captures']} idle "
          f"captures, last data word before them {r['last_word']}, first after them {r['first_word']} "
          f"({WORD_BITS}-bit TX words)", file=sys.stderr)
    f("wake_errors", r["post_errors"])
    f("wake_bits", r["post_bits"])
    f("wake_pre_errors", r["pre_errors"])
    f("wake_pre_bits", r["pre_bits"])
    f("wake_lost_words", abs(r["lost_words"]))
    f("wake_tx_idle_cycles", tx_gap[2])
    f("wake_pause_words", tx_gap[2] / 8)
    f("wake_rx_idle_cycles", rx_gap[2])
    f("wake_idle_words", min(tx_gap[2], rx_gap[2]) / 8)
    f("wake_code", info["code"])
    # the gate inside the pause: CKS's stop after the root's, and its restart before it, in words
    f("wake_gate_lead_words", (rx_gap[0] - tx_gap[0]) / (8 * TCK))
    f("wake_gate_lag_words", (tx_gap[1] - rx_gap[1]) / (8 * TCK))

    # supply current by block: active over the words before the stop, idle inside the lane's gate
    supply = {n: col[f"i(Vs_{n})"] for n in SUPPLIES}
    windows = {"active": (t_settle, tx_gap[0]), "idle": (rx_gap[0] + 4 * TCK, rx_gap[1] - 4 * TCK)}
    r_src = 100.0 * sim.corner_value("rscale")
    power = {}
    for tag, (t1, t2) in windows.items():
        cur = mean_currents(t, supply, t1, t2)
        for n in SUPPLIES:
            f(f"wake_{tag}_ua_{n}", cur[n] * 1e6)
        phases = sum(driver_energy(t, (col[f"v(xph.x_{p})"] - col[f"v({p})"]) / r_src, col[f"v(xph.x_{p})"], vdd,
                                   t1, t2) for p in PHASES) / (t2 - t1)
        f(f"wake_{tag}_uw_bench_phases", phases * 1e6)
        lane_w = vdd * sum(cur[n] for n in LANE_SUPPLIES) + vdd * (cur["fck"] + cur["ckr"]) * CLOCK_LANE_SHARE
        f(f"wake_{tag}_uw_lane", lane_w * 1e6)
        power[tag] = (cur, lane_w)
    f("wake_idle_to_active_pct", 100 * power["idle"][1] / power["active"][1])
    cur = power["active"][0]
    return vdd * (cur["txf"] + cur["rfck"]) * UI


def measure_half(lane, run):
    """The half-speed decks' figures."""
    f = sim.figure
    vdd = lane.vdd
    half_errors = half_bits = 0
    uis, phases = [], []
    for state in (0, 1):
        name = f"lane_half{state}"
        info, t, col = load_mode(lane, run, name)
        m = info["mode"]
        r = sim.crossings(t, col["v(rck)"], vdd / 2, +1)
        r = r[r > 1e-9]
        if len(r) < 4:
            sim.fail(f"{name}: the serialiser's root clock toggles too few times")
        uis.append(float(np.mean(np.diff(r))) / 2)
        hr = sim.crossings(t, col["v(xpi.ckh)"], vdd / 2, +1)
        phases.append(circ_mean(np.mod(hr[hr > 1e-9] - T0, 2 * TCK), 2 * TCK))
        # from the RX dividers' last irregular cycle on; the alignment comes from the last words
        t_settle = T0 + 12 * TCK
        f2 = sim.crossings(t, col["v(ck2)"], vdd / 2, -1)
        irregular = np.nonzero(np.abs(np.diff(f2) - 8 * HALF_UI) > 20e-12)[0]
        if len(irregular):
            t_settle = max(t_settle, f2[min(irregular[-1] + 2, len(f2) - 1)])
        ck = f2[(f2 > t_settle) & (f2 < t[-1] - TCK)]
        S = demux_samples(t, [col[f"v(q{j})"] for j in range(8)], ck, vdd / 2)
        errors, bits, offs, mism = check_words_tail(S, lane.victim, HALF_N_ALIGN)
        cr = sim.crossings(t, col["v(cks)"], vdd / 2, +1)
        cf = sim.crossings(t, col["v(cks)"], vdd / 2, -1)
        cr = cr[cr > max(t_settle, m["t_first"])]
        duty = 100 * edge_spacing(cr, cf[cf > t_settle]) / float(np.mean(np.diff(cr)))
        print(f"# {name}: post-PI divider started at {state}, {mism} mismatches on the alignment samples, "
              f"offsets {', '.join(str(o) for o in offs)}", file=sys.stderr)
        f(f"half{state}_errors", errors)
        f(f"half{state}_bits", bits)
        f(f"half{state}_code", info["code"])
        f(f"half{state}_divider_phase_ps", phases[-1] * 1e12)
        f(f"half{state}_cks_duty_pct", duty)
        half_errors += errors
        half_bits += bits
    f("half_errors", half_errors)
    f("half_bits", half_bits)
    f("half_ui_ps", float(np.mean(uis)) * 1e12)
    # the decks' post-PI dividers run a CKS period apart when their start states took
    f("half_start_states", 1 + int(abs(wrap(phases[1] - phases[0], 2 * TCK)) > TCK / 2))


def measure(lane, t, col, run, params, t_model, v_model, free_clocks):
    vdd = lane.vdd
    f = sim.figure
    code = run["code"]
    t_sd = params["slicer_delay_ps"] * 1e-12
    ck8r = sim.crossings(t, col["v(ck8)"], vdd / 2, +1)
    ck8f = sim.crossings(t, col["v(ck8)"], vdd / 2, -1)
    ui_ps = np.mean(np.diff(ck8r)) / 2 * 1e12

    # checking starts 24 bits after the first transmitted bit left ser8, when the receiver's
    # pipeline holds only transmitted bits, and after the RX dividers' last irregular cycle
    t_settle = max(T0 + 12 * TCK, run["t_first"] + 24 * UI)
    f2 = sim.crossings(t, col["v(ck2)"], vdd / 2, -1)
    irregular = np.nonzero(np.abs(np.diff(f2) - 8 * UI) > 20e-12)[0]
    if len(irregular):
        t_settle = max(t_settle, f2[min(irregular[-1] + 2, len(f2) - 1)])
    t_end = min(t[-1], t_model[-1]) - UI
    w = t > t_settle
    vr = float(col["v(vref)"][w].mean())
    vr_model = params["vref_v"]

    # aggressors: neighbour far ends that switched with their patterns
    aggs = sum(1 for n in ("v(ra1)", "v(ra2)") if len(sim.crossings(t[w], col[n][w], vdd / 2)) >= 10)

    # errors and bits: q0..q7 at ck2 falling against the transmitted bits (DR-4)
    ck = f2[(f2 > t_settle) & (f2 < t[-1] - 4 * TCK)]
    S = demux_samples(t, [col[f"v(q{j})"] for j in range(8)], ck, vdd / 2)
    errors, bits, offs, mism = check_words(S, lane.victim, N_ALIGN)
    print(f"# alignment: {mism} mismatches on the {8 * N_ALIGN} alignment samples; bit offset of each "
          f"output: {', '.join(str(o) for o in offs)}", file=sys.stderr)

    # both eyes on one grid, folded on the transistors' bit grid
    if t_model[0] > t_settle:
        sim.fail("the model's replay starts after the lane settles")
    tg, vt = resample(t, col["v(rv)"], t_settle, t_end, EYE_DT)
    vm = np.interp(tg, t_model, v_model)
    t_ref = bit_grid(tg, vt, vr, UI)
    t_ref = tg[0] + EYE_DT * round((t_ref - tg[0]) / EYE_DT)
    w_t, left_t, right_t = eye_opening(tg, vt, vr, EYE_BAND, t_ref, UI)
    w_m, left_m, right_m = eye_opening(tg, vm, vr_model, EYE_BAND, t_ref, UI)
    if w_t <= 0:
        sim.fail("the transistors' pad eye is closed: no model agreement can be measured")

    # timing margin: the pad around each slicer's sampling instants (CKS rising for the even
    # slicer, CKSB rising for the odd one, each plus the measured sampling delay)
    cr = sim.crossings(t, col["v(cks)"], vdd / 2, +1)
    cf = sim.crossings(t, col["v(cks)"], vdd / 2, -1)
    cbr = sim.crossings(t, col["v(cksb)"], vdd / 2, +1)
    sides = {}
    for name, edges in (("even", cr), ("odd", cbr)):
        ts = edges + t_sd
        sides[name] = band_margins(t, col["v(rv)"], vr, MARGIN_BAND, ts[(ts > t_settle + UI) & (ts < t_end)])
    early = min(s[0] for s in sides.values())
    late = min(s[1] for s in sides.values())

    # the model's clock path against the transistors', each stage as a phase modulo TCK
    ckrx_r = sim.crossings(t, col["v(ckrx)"], vdd / 2, +1)
    p0_r = sim.crossings(t, col["v(p0)"], vdd / 2, +1)
    win = lambda x: x[(x > t_settle) & (x < t_end)]  # noqa: E731
    ckrx_ref = ck8r if params["ckrx_rise_from"] > 0 else ck8f
    tr_ckrx = phase_after(win(ckrx_r), ckrx_ref, TCK)
    tr_p0 = phase_after(win(p0_r), ckrx_r, TCK)
    tr_cks = phase_after(win(cr), p0_r, TCK)
    n_pi = int(params["pi_n"])
    pi_codes = [params[f"pi_code.{i}"] for i in range(n_pi)]
    md_ckrx = np.mod(params["ckrx_rise_delay_ps"] * 1e-12, TCK)
    md_p0 = np.mod(params["p0_delay_ps"] * 1e-12 + lane.skew, TCK)
    md_cks = pi_rise_at(pi_codes, [params[f"pi_rise_ps.{i}"] * 1e-12 for i in range(n_pi)], code)
    md_high = np.interp(code, pi_codes, [params[f"pi_high_ps.{i}"] * 1e-12 for i in range(n_pi)])
    err = {"ckrx": wrap(md_ckrx - tr_ckrx, TCK), "p0": wrap(md_p0 - tr_p0, TCK), "pi": wrap(md_cks - tr_cks, TCK)}
    err_rise = sum(err.values())
    err_fall = err_rise + wrap(md_high - phase_after(win(cbr), cr, TCK), TCK)
    # the model's own margins: its pad at its own sampling instants
    model_sides = []
    for edges, e in ((cr, err_rise), (cbr, err_fall)):
        ts = edges + t_sd + e
        model_sides.append(band_margins(tg, vm, vr_model, MARGIN_BAND, ts[(ts > t_settle + UI) & (ts < t_end - UI)]))

    # ser8's output edges against the model's delay of each kind, after a one-UI run or a longer one
    sq = col["v(ser_q)"]
    up = sim.crossings(t, sq, vdd / 2, +1)
    dn = sim.crossings(t, sq, vdd / 2, -1)
    xs_q = np.concatenate([up, dn])
    dir_q = np.concatenate([np.ones(len(up), int), np.zeros(len(dn), int)])
    keep = (xs_q > t_settle) & (xs_q < t_end)
    delays = {(k, u, s): params[f"ser_ck{'rise' if k else 'fall'}_{'rise' if u else 'fall'}_{'short' if s else 'long'}_ps"]
              * 1e-12 for k in (0, 1) for u in (0, 1) for s in (0, 1)}
    gate = params["gate_delay_ps"] * 1e-12
    tx_res = launch_residuals(xs_q[keep], dir_q[keep], ck8r + gate, ck8f + gate, delays)

    # odd/even spacing at the slicers' clock pins (DR-12): CKSB rising after CKS rising
    spacing = edge_spacing(cr[cr > t_settle], cbr[cbr > t_settle])
    cks_high = edge_spacing(cr[cr > t_settle], cf[cf > t_settle])

    # energy per bit over whole 2 GHz cycles after settling
    t2 = t_settle + 4 * TCK * int((t[-1] - t_settle - TCK) / (4 * TCK))
    supply = {n: col[f"i(Vs_{n})"] for n in SUPPLIES}
    r_src = 100.0 * sim.corner_value("rscale")
    clock_out = {"ck8": (col["v(ck8)"], -col["i(Vck8)"]), "ck8b": (col["v(ck8b)"], -col["i(Vck8b)"])}
    clock_out.update({p: (col[f"v(xph.x_{p})"], (col[f"v(xph.x_{p})"] - col[f"v({p})"]) / r_src) for p in PHASES})
    e = energy_breakdown(t, supply, clock_out, vdd, t_settle, t2, (t2 - t_settle) / UI)
    # the TX free chain with its reset synchroniser and retime, and the lane's free clocks, from the wake deck
    e["free_clocks"] = free_clocks

    f("errors", errors)
    f("bits", bits)
    f("ui_ps", ui_ps)
    f("aggressors", aggs)
    f("eye_width_ui", w_t / UI)
    f("model_eye_width_ui", w_m / UI)
    f("model_eye_error_pct", 100 * abs(w_m - w_t) / w_t)
    f("eye_left_shift_ps", wrap(left_m - left_t, UI) * 1e12)
    f("eye_right_shift_ps", wrap(right_m - right_t, UI) * 1e12)
    f("timing_margin_ps", min(early, late) * 1e12)
    f("timing_margin_early_ps", early * 1e12)
    f("timing_margin_late_ps", late * 1e12)
    for name, (e_, l_) in sides.items():
        f(f"timing_margin_{name}_early_ps", e_ * 1e12)
        f(f"timing_margin_{name}_late_ps", l_ * 1e12)
    f("model_timing_margin_early_ps", min(s[0] for s in model_sides) * 1e12)
    f("model_timing_margin_late_ps", min(s[1] for s in model_sides) * 1e12)
    f("model_ckrx_error_ps", err["ckrx"] * 1e12)
    f("model_p0_error_ps", err["p0"] * 1e12)
    f("model_pi_error_ps", err["pi"] * 1e12)
    f("model_odd_sample_error_ps", (err_fall - err_rise) * 1e12)
    f("model_tx_edge_error_mean_ps", float(np.mean(tx_res)) * 1e12)
    f("model_tx_edge_error_spread_ps", float(np.ptp(tx_res)) * 1e12)
    f("code", code)
    for k, v in calibration_figures(calibration(t, col, run["phases"], cr, cbr, t_sd, vdd)).items():
        f(k, v)
    for k in ("errors", "lanes_trained", "window_lane0"):
        f(f"model_train_{k}", run["model"][k])
    f("skew_ps", lane.skew * 1e12)
    f("sampling_delay_ps", t_sd * 1e12)
    f("vref_mv", vr * 1e3)
    f("model_vref_mv", vr_model * 1e3)
    f("cks_even_to_odd_ps", spacing * 1e12)
    f("cks_spacing_error_ps", (spacing - UI) * 1e12)
    f("cks_high_ps", cks_high * 1e12)
    for k, v in e.items():
        f(f"energy_{k}_pj_per_bit", v * 1e12)
    f("energy_pj_per_bit", sum(e.values()) * 1e12)
    for name, dnet, cnet, edge in RX_HANDOFFS:
        ce = sim.crossings(t, col[cnet], vdd / 2, {"rise": +1, "fall": -1, "both": 0}[edge])
        de = sim.crossings(t, col[dnet], vdd / 2)
        sh = setup_hold(ce[ce > t_settle], de[de > t_settle - TCK])
        if sh is None:
            sim.fail(f"handoff {name}: no data changes around its capture edges")
        f(f"setup_{name}_ps", sh[0] * 1e12)
        f(f"hold_{name}_ps", sh[1] * 1e12)
    for k, v in lane.div_start.items():
        f(f"divider_start_{k}", v)
    if eye_plot_wanted():
        plot_eye(tg, vt, vm, vr, t_ref)


def plot_eye(tg, vt, vm, vr, t_ref):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ph = np.mod(tg - t_ref + UI / 2, 2 * UI) - UI / 2
    brk = np.nonzero(np.diff(ph) < 0)[0] + 1
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for v, color, label in ((vt, "C0", "transistors"), (vm, "C1", "model")):
        for k, (seg_t, seg_v) in enumerate(zip(np.split(ph, brk), np.split(v, brk))):
            ax.plot(seg_t * 1e12, seg_v * 1e3, lw=0.4, color=color, alpha=0.5, label=label if k == 0 else None)
    ax.axhspan((vr - EYE_BAND) * 1e3, (vr + EYE_BAND) * 1e3, color="C3", alpha=0.15, label="+-50 mV band")
    ax.set_xlabel("time in two UI (ps)")
    ax.set_ylabel("receive pad (mV)")
    ax.set_title(f"Ondrel lane, {sim.corner()}: transistor lane run and the model's replay (bench/lane.py)", fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    out = sim.ROOT / "doc" / "plots" / f"eye_{sim.corner()}.png"
    fig.savefig(out)
    print(f"# eye plot written to {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
