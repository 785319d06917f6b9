"""Shared ngspice runner for Ondrel's benches.

Every bench deck is written into its own run folder with a .spiceinit that loads the
BSIM-CMG OSDI model, runs ngspice in batch with one thread, and is accepted only if the
log shows the analysis finished (an aborted ngspice run can still exit 0).

Under signoff the corner comes from $SIGNOFF_HEADER (models, .temp, vdd, rscale, cscale,
wire) and the cells from $SIGNOFF_NETLIST.  Run by hand, the typical corner is written
here in the same form and the cells are read from spice/{cell}.sp.
"""
import importlib.util
import os
import resource
import shutil
import subprocess
import threading
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
DONE = "ONDREL_RUN_FINISHED"

# The corners of signoff/ondrel.limits.toml, for runs by hand (signoff passes its own header).
CORNERS = {
    "typ": ("TT", 25, 0.700, 1.0, 1.0),
    "slow": ("SS", 125, 0.665, 1.2, 1.2),
    "fast": ("FF", -40, 0.735, 0.8, 0.8),
}

# tx_drv strength code (drv_en, bit k enables segment k) by corner: all four segments at slow,
# fewer where the devices are faster, so that the launch stays near the line's impedance. The
# benches and the model read it here; calibrating it against a reference resistor is later work.
DRIVER_STRENGTH = {"typ": 0x7, "slow": 0xF, "fast": 0x3}


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def check_tools(modules=("numpy",), simulator=True):
    """Fail at once, with one plain message, when the bench could not finish: ngspice missing from
    PATH, the ASAP7 models or the BSIM-CMG OSDI file missing, or a Python module missing.
    Benches call this before they simulate, so a missing module cannot stop a long run at its end."""
    missing = []
    if simulator:
        if shutil.which("ngspice") is None:
            missing.append("ngspice is not on PATH: install ngspice 45 with OSDI support and put it on PATH")
        osdi = PDK / "models" / "osdi" / "bsimcmg.osdi"
        if not osdi.exists():
            missing.append(f"the BSIM-CMG OSDI file {osdi} is missing: set $PDK_ROOT to the folder that holds asap7")
        for model in _model_files():
            if not model.exists():
                missing.append(f"the ASAP7 model {model} is missing: set $PDK_ROOT to the folder that holds asap7")
        for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if os.environ.get(var) and not Path(os.environ[var]).exists():
                missing.append(f"${var} names {os.environ[var]}, which does not exist")
    absent = [m for m in modules if importlib.util.find_spec(m) is None]
    if absent:
        missing.append(f"Python module{'s' if len(absent) > 1 else ''} {', '.join(absent)} not installed for "
                       f"{sys.executable}: run `make setup` (pip install numpy scipy matplotlib)")
    if missing:
        fail("this bench cannot run:\n  " + "\n  ".join(missing))


def _model_files():
    """The model files the corner header includes: signoff's header, or this corner's kit file."""
    if os.environ.get("SIGNOFF_HEADER"):
        h = Path(os.environ["SIGNOFF_HEADER"])
        if not h.exists():
            return []
        out = []
        for line in h.read_text().splitlines():
            tok = line.split()
            if len(tok) >= 2 and tok[0].lower() in (".include", ".inc", ".lib"):
                out.append(Path(tok[1].strip("'\"")))
        return out
    name = corner()
    if name not in CORNERS:
        fail(f"unknown corner {name} (known: {', '.join(CORNERS)})")
    return [PDK / "models" / "ngspice" / f"7nm_{CORNERS[name][0]}.pm"]


def driver_strength():
    """The strength code of this run's corner."""
    name = corner()
    if name not in DRIVER_STRENGTH:
        fail(f"no driver strength for corner {name} (known: {', '.join(DRIVER_STRENGTH)})")
    return DRIVER_STRENGTH[name]


def driver_enables(on, off="0", code=None):
    """tx_drv's en0..en3 nets for a strength code (this corner's by default)."""
    code = driver_strength() if code is None else code
    if not 0 < code < 16:
        fail(f"driver strength {code} is not a code of one to four segments")
    return " ".join(on if code >> k & 1 else off for k in range(4))


BACKGROUND_NICE = 10   # the sign-off starts every bench at once and the lane's chain is the longest


def background():
    """Under the sign-off, lower this bench's CPU priority (its simulators inherit it), so the lane
    bench's measurements, training and deck keep their cores."""
    if "SIGNOFF_DIR" in os.environ:
        os.nice(BACKGROUND_NICE)


def run_dir(default):
    """The bench's working folder: $SIGNOFF_DIR under signoff, else the given folder."""
    d = Path(os.environ.get("SIGNOFF_DIR", default))
    d.mkdir(parents=True, exist_ok=True)
    return d


def corner():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def header(d, wire=None):
    """Path of the corner header: signoff's, or one written here for a run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    name = corner()
    proc, temp, vdd, rs, cs = CORNERS[name]
    w = wire if wire is not None else float(os.environ.get("SIGNOFF_WIRE", 1))
    model = PDK / "models" / "ngspice" / f"7nm_{proc}.pm"
    if not model.exists():
        fail(f"ASAP7 model {model} is missing (is $PDK_ROOT set?)")
    p = d / "header.spice"
    p.write_text(f"* {name} (written by bench/sim.py for a run by hand)\n"
                 f".include {model}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
                 f".param rscale={rs}\n.param cscale={cs}\n.param wire={w}\n")
    return p


def netlist(d, cells):
    """Path of the leaf cells' netlist: signoff's, or one gathered from spice/ by hand."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"])
    p = d / "cells.spice"
    parts = []
    for c in cells:
        f = ROOT / "spice" / f"{c}.sp"
        if not f.exists():
            fail(f"cell file {f} is missing")
        parts.append(f.read_text())
    p.write_text("* leaf cells gathered by bench/sim.py\n" + "\n".join(parts))
    return p


def corner_value(key):
    """vdd, rscale, cscale or wire of this run's corner, read back from the header."""
    txt = header_text()
    for line in txt.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".param" and t[1].lower().startswith(key + "="):
            return float(t[1].split("=", 1)[1])
    fail(f"corner header has no .param {key}")


_HDR = {}


def header_text():
    if "txt" not in _HDR:
        raise RuntimeError("call preamble() first")
    return _HDR["txt"]


def preamble(d, cells, wire=None, mismatch_mv=0.0):
    """Lines every deck starts with: corner header, leaf cells, and the mismatch sigma."""
    h = header(d, wire)
    _HDR["txt"] = h.read_text()
    n = netlist(d, cells)
    return (f".include {h}\n.include {n}\n"
            f"* per-device threshold mismatch, sigma in volts (0 = off; the kit has no mismatch models)\n"
            f".param mm={mismatch_mv * 1e-3}\n")


def try_run(d, name, deck):
    """Write deck NAME.sp in folder d and run ngspice; return (None, log) when it finished, or
    (reason, log) when it did not. For a caller with a stated second way (a uic rerun); any
    other caller uses run()."""
    d = Path(d)
    # decks may run side by side in one folder: write .spiceinit once, whole, by a rename
    init = f"osdi {PDK / 'models' / 'osdi' / 'bsimcmg.osdi'}\nset num_threads=1\n"
    path = d / ".spiceinit"
    if not path.exists() or path.read_text() != init:
        tmp = d / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        tmp.write_text(init)
        os.replace(tmp, path)
    if DONE not in deck:
        fail(f"deck {name} does not echo {DONE} after its analyses")
    # rusage prints the transient time points, which the cost accounting reads
    deck = deck.replace(f"echo {DONE}", f"rusage all\necho {DONE}", 1)
    (d / f"{name}.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=d, capture_output=True, text=True, env=env)
    log = r.stdout + r.stderr
    (d / f"{name}.log").write_text(log)
    _account(name, deck, log)
    # a deck that pauses on a `stop` (and resumes) prints this line, which is no failure
    checked = log.replace("doAnalyses: pause requested", "")
    bad = [m for m in ("timestep too small", "simulation(s) aborted", "doAnalyses:", "no such vector",
                       "could not be found", "unknown subckt", "Error on line", "fatal") if m in checked]
    if r.returncode != 0 or DONE not in log or bad:
        tail = "\n".join(log.splitlines()[-15:])
        return f"ngspice run {d / name}.sp did not finish (exit {r.returncode}):\n{tail}", log
    return None, log


COST = []
CPU = {}   # transient CPU seconds by deck name


def _tran_stop(deck):
    """Sum of the stop times of the deck's transient analyses, in seconds."""
    total = 0.0
    for line in deck.splitlines():
        tok = line.split()
        if tok and tok[0].lower() in ("tran", ".tran") and len(tok) >= 3:
            total += float(tok[2].lower().replace("p", "e-12").replace("n", "e-9"))
    return total


def _account(name, deck, log):
    points = [int(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("Transient timepoints")]
    cpu = [float(line.split("=")[1]) for line in log.splitlines() if line.strip().startswith("Transient analysis time")]
    COST.append((name, _tran_stop(deck), points[-1] if points else 0))
    CPU[name] = cpu[-1] if cpu else 0.0


def account_saved(d, name):
    """Add a deck run earlier in folder d (NAME.sp and its log) to this run's cost, for a bench
    that measures saved results again."""
    deck, log = Path(d) / f"{name}.sp", Path(d) / f"{name}.log"
    if not deck.exists() or not log.exists():
        fail(f"deck {deck} or its log is missing")
    _account(name, deck.read_text(), log.read_text())


def cost_figures():
    """Print the transient simulated by every deck of this run, and its time points per ns."""
    ns = sum(c[1] for c in COST) * 1e9
    pts = sum(c[2] for c in COST)
    for name, tstop, p in COST:
        if tstop > 0:
            print(f"# deck {name}: {tstop * 1e9:.2f} ns, {p / (tstop * 1e9):.0f} time points per ns, "
                  f"{CPU.get(name, 0.0) / (tstop * 1e9):.1f} CPU-s per ns", file=sys.stderr)
    figure("sim_ns", ns)
    if ns > 0:
        figure("timepoints_per_ns", pts / ns)
    figure("core_minutes", child_cpu_s() / 60)


def child_cpu_s():
    """CPU seconds of every child process the bench has waited for: ngspice, the model's builds
    and runs, Icarus. The bench's own Python is not counted."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(d, name, deck):
    """Write deck NAME.sp in folder d, run ngspice, return the log text; fail loudly."""
    reason, log = try_run(d, name, deck)
    if reason:
        fail(reason)
    return log


def wrdata(path):
    """Read an ngspice wrdata file: column 0 time, then one (time, value) pair per vector."""
    import numpy as np
    a = np.loadtxt(path)
    if a.ndim == 1:
        a = a[None, :]
    return a[:, 0], a[:, 1::2]


def crossings(t, v, level, direction=0):
    """Interpolated times where v crosses level (direction +1 rising, -1 falling, 0 both)."""
    import numpy as np
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))):
        raise ValueError("crossings: the waveform holds a NaN or infinite sample")
    s = v - level
    i = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if direction > 0 else
                   (s[:-1] > 0) & (s[1:] <= 0) if direction < 0 else
                   (np.sign(s[:-1]) != np.sign(s[1:])) & (s[:-1] != 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def div2_ic(inst, state, clock_high=False):
    """.ic line that starts divider `inst` in state q = state (nets of spice/div2.sp): the master
    follows the slave while the divider's clock is low and holds its complement while it is high."""
    m = state if not clock_high else 1 - state
    v = lambda b: "{vdd}" if b else "0"  # noqa: E731
    return (f".ic v({inst}.slv)={v(state)} v({inst}.slvb)={v(1 - state)} "
            f"v({inst}.mst)={v(m)} v({inst}.mstb)={v(1 - m)}")


def ck_dff_ic(inst, state):
    """.ic line that starts flop `inst` (spice/ck_dff.sp) holding q = state with d = state, so it is
    consistent with either clock level: the slave holds q and the master follows d."""
    v = lambda b: "{vdd}" if b else "0"  # noqa: E731
    return (f".ic v({inst}.slv)={v(state)} v({inst}.slvb)={v(1 - state)} "
            f"v({inst}.mst)={v(1 - state)} v({inst}.mstb)={v(state)}")


def figure(name, value):
    """Print a figure as signoff reads it: 'name = number'."""
    print(f"{name} = {value:.6g}")
