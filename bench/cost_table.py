#!/usr/bin/env python3
"""Core-minutes and wall time of every bench run that signoff left under a build folder."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^core_minutes = (\S+)\s*$")


def bench_runs(root):
    """(run, bench, corner, folder) of every spec/BENCH/CORNER/command.log under root, and of
    spec/BENCH/command.log for a bench without corners (corner `-`); run is the path before `spec`
    (empty for the sign-off's own benches, a fault's copy otherwise)."""
    root = Path(root)
    out = []
    for log in sorted(root.rglob("command.log")):
        parts = log.relative_to(root).parts
        if len(parts) >= 4 and parts[-4] == "spec":
            out.append(("/".join(parts[:-4]), parts[-3], parts[-2], log.parent))
        elif len(parts) >= 3 and parts[-3] == "spec":
            out.append(("/".join(parts[:-3]), parts[-2], "-", log.parent))
    return out


def core_minutes(log_text):
    """The bench's printed core_minutes, or None when it printed none or an unreadable one."""
    value = None
    for line in log_text.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                value = float(m.group(1))
            except ValueError:
                return None
    if value is not None and not value >= 0:
        return None
    return value


def wall_minutes(folder):
    """From signoff's command file (written as the bench starts) to the bench's log's last write."""
    cmd, log = folder / "command.log.cmd", folder / "command.log"
    if not cmd.exists() or not log.exists():
        return None
    return (log.stat().st_mtime - cmd.stat().st_mtime) / 60


def table(root):
    """Lines of the table, one a bench run, then the totals; a missing figure reads `missing`."""
    runs = bench_runs(root)
    if not runs:
        return [f"no bench runs under {root}"]
    fmt = lambda x: "missing" if x is None else f"{x:.1f}"  # noqa: E731
    lines = ["| run | bench | corner | core-minutes | wall minutes |", "|---|---|---|---|---|"]
    total, missing = 0.0, 0
    for run, bench, corner, folder in runs:
        cm = core_minutes((folder / "command.log").read_text(errors="replace"))
        wm = wall_minutes(folder)
        if cm is None:
            missing += 1
        else:
            total += cm
        lines.append(f"| {run or 'sign-off'} | {bench} | {corner} | {fmt(cm)} | {fmt(wm)} |")
    lines.append(f"core-minutes of the benches that printed them: {total:.1f}; "
                 f"{missing} of {len(runs)} bench runs printed none (missing)")
    return lines


def main():
    if len(sys.argv) != 2:
        print("usage: cost_table.py BUILD_FOLDER", file=sys.stderr)
        return 2
    root = Path(sys.argv[1])
    if not root.is_dir():
        print(f"cost table: {root} is not a folder: no sign-off output to read", file=sys.stderr)
        return 1
    print("\n".join(table(root)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
