#!/usr/bin/env python3
"""Run one block bench at the crossed corners, outside the sign-off.

The locked corners pair process, supply, temperature and passives one way. These four crossings
stay inside the ranges but pair them otherwise:
  A  ss, 0.665 V, -40 C, R and C x1.2  (slow and cold)
  B  ff, 0.665 V, 125 C, R and C x0.8  (fast and hot at low supply)
  C  ss, 0.665 V, 125 C, R and C x0.8  (slow transistors, fast passives)
  D  ff, 0.735 V, -40 C, R and C x1.2  (fast transistors, slow passives)

Usage: python3 bench/crossed.py BENCH [A B C D] [-- bench arguments]
Each run writes its header and works in $CROSSED_ROOT/BENCH_X (default /tmp/ondrel_run/crossed),
with SIGNOFF_CORNER set to the nearer locked corner for any table the bench keys by corner.
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

# name: (process, vdd, temp, rscale and cscale, nearer locked corner)
CROSSINGS = {
    "A": ("SS", 0.665, -40, 1.2, "slow"),
    "B": ("FF", 0.665, 125, 0.8, "fast"),
    "C": ("SS", 0.665, 125, 0.8, "slow"),
    "D": ("FF", 0.735, -40, 1.2, "fast"),
}
BENCHES = ("channel", "tx", "rx", "clk_rx", "pi")


def header_text(name):
    """Corner header of crossing NAME, in the lines sim.header writes."""
    if name not in CROSSINGS:
        raise ValueError(f"unknown crossing {name!r} (known: {', '.join(CROSSINGS)})")
    proc, vdd, temp, scale, _ = CROSSINGS[name]
    model = sim.PDK / "models" / "ngspice" / f"7nm_{proc}.pm"
    return (f"* crossing {name}: {proc.lower()}, {vdd} V, {temp} C, R and C x{scale} (bench/crossed.py)\n"
            f".include {model}\n.option seed=1\n.temp {temp}\n.param vdd={vdd}\n"
            f".param rscale={scale}\n.param cscale={scale}\n.param wire=1\n")


def environment(name, folder):
    """Environment of a bench run at crossing NAME in FOLDER, as signoff would set it."""
    proc, vdd, temp, scale, near = CROSSINGS[name]
    head = folder / "header.spice"
    head.write_text(header_text(name))
    env = dict(os.environ, SIGNOFF_HEADER=str(head), SIGNOFF_CORNER=near, SIGNOFF_DIR=str(folder),
               SIGNOFF_PROCESS=proc.lower(), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
               SIGNOFF_RSCALE=str(scale), SIGNOFF_CSCALE=str(scale), SIGNOFF_WIRE="1",
               OMP_NUM_THREADS="1")
    env.pop("SIGNOFF_NETLIST", None)
    return env


def main(argv):
    if not argv or argv[0] not in BENCHES:
        sim.fail(f"usage: crossed.py BENCH [A B C D] [-- bench arguments], BENCH one of {', '.join(BENCHES)}")
    bench, rest = argv[0], argv[1:]
    extra = []
    if "--" in rest:
        extra = rest[rest.index("--") + 1:]
        rest = rest[:rest.index("--")]
    names = rest or list(CROSSINGS)
    for n in names:
        if n not in CROSSINGS:
            sim.fail(f"unknown crossing {n} (known: {', '.join(CROSSINGS)})")
    root = Path(os.environ.get("CROSSED_ROOT", "/tmp/ondrel_run/crossed"))
    failed = []
    for n in names:
        folder = root / f"{bench}_{n}"
        folder.mkdir(parents=True, exist_ok=True)
        print(f"== {bench} at crossing {n}: {header_text(n).splitlines()[0][2:]}", flush=True)
        r = subprocess.run([sys.executable, str(sim.ROOT / "bench" / f"{bench}.py"), *extra],
                           cwd=sim.ROOT, env=environment(n, folder), capture_output=True, text=True)
        (folder / "run.log").write_text(r.stdout + r.stderr)
        print(r.stdout, end="", flush=True)
        if r.returncode != 0:
            failed.append(n)
            print(f"== {bench} at crossing {n} failed (exit {r.returncode}):\n"
                  + "\n".join(r.stderr.splitlines()[-10:]), flush=True)
    if failed:
        sim.fail(f"{bench} failed at crossing {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
