#!/usr/bin/env python3
"""Cost table of a sign-off run: the wall time of every bench run that `signoff run` made, by bench and
corner, as a Markdown table (for the README's cost table).

    build/venv/bin/python docs/costs.py build/signoff/lane [build/signoff/tap1 ...]
    make costs RUN=checkout

What it reads: signoff writes, for each run of a bench, a folder holding the command line it ran
(`run.log.cmd` for a deck, `command.log.cmd` for a command bench), written when the run starts, and the
run's log (`run.log` or `command.log`), written until the run ends. A run's wall time is the latest
modification time of any other file in its folder (subfolders included) less the modification time of its
`.cmd` file. On a machine with as many cores as parallel jobs each run has a core of its own, so its wall
time is close to its CPU time; on a loaded machine it is longer. The table says so in its heading.

Folders: spec/BENCH/CORNER[/...] are the rows' runs (a bench with samples has one folder a sample below
its corner; they are summed, and counted); any other folder holding a `.cmd` file is listed under its
own path, up to its last part (a planted fault, faults/NAME, is one run: the runs of its own sign-off
inside its folder are part of it and not counted again).

A second table gives, for each bench and corner (and each fault), the minutes from the earliest start of
any run in the folders given to its first run's start and to its last run's end, in the order of the
first starts: signoff's queue as it ran, and where a long run started late.

A folder without any run, a run folder whose log is missing, or a time that goes backwards is an error
(exit 1): the table is never written from part of a run.
"""
import argparse
import sys
from collections import OrderedDict
from pathlib import Path

LOGS = {"run.log.cmd": "run.log", "command.log.cmd": "command.log"}


class CostError(RuntimeError):
    """The run folder cannot give its costs."""


def run_seconds(folder):
    """Wall seconds of one run folder: latest mtime of its files less the mtime of its .cmd file."""
    folder = Path(folder)
    cmds = [folder / c for c in LOGS if (folder / c).exists()]
    if len(cmds) != 1:
        raise CostError(f"{folder}: expected one of {sorted(LOGS)}, found {len(cmds)}")
    log = folder / LOGS[cmds[0].name]
    if not log.exists():
        raise CostError(f"{folder}: {log.name} missing (the run did not write its log)")
    start = cmds[0].stat().st_mtime
    end = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file() and p != cmds[0])
    if end < start:
        raise CostError(f"{folder}: its files are older than its command line")
    return end - start


def bench_runs(run_root):
    """[(group, corner), run folder] of every bench run of one sign-off output folder (build/signoff/NAME),
    leaving out the runs inside another run (a planted fault's own sign-off)."""
    root = Path(run_root)
    if not root.is_dir():
        raise CostError(f"{root}: no such folder")
    cmds = sorted(p for c in LOGS for p in root.rglob(c))
    if not cmds:
        raise CostError(f"{root}: no bench run in it")
    folders = {c.parent for c in cmds}
    runs = []
    for cmd in cmds:
        if any(a in folders for a in cmd.parent.parents):
            continue                    # a run inside another run (a planted fault's own sign-off)
        rel = cmd.parent.relative_to(root).parts
        if len(rel) >= 3 and rel[0] == "spec":
            key = (rel[1], rel[2])
        elif len(rel) >= 2:
            key = ("/".join(rel[:-1]), rel[-1])
        else:
            key = ("/".join(rel) or ".", "")
        runs.append((key, cmd.parent))
    return runs


def collect(run_root):
    """{(group, corner): [seconds of each run]} of one sign-off output folder (build/signoff/NAME)."""
    out = OrderedDict()
    for key, folder in bench_runs(run_root):
        out.setdefault(key, []).append(run_seconds(folder))
    return out


def run_span(folder):
    """(start, end) of one run folder, as file times: its .cmd file, and the latest of its other files."""
    secs = run_seconds(folder)
    cmds = [Path(folder) / c for c in LOGS if (Path(folder) / c).exists()]
    start = cmds[0].stat().st_mtime
    return start, start + secs


def spans(run_root):
    """{(group, corner): (first start, last end)} of one sign-off output folder, grouped as collect()."""
    out = OrderedDict()
    for key, folder in bench_runs(run_root):
        s, e = run_span(folder)
        if key in out:
            s, e = min(s, out[key][0]), max(e, out[key][1])
        out[key] = (s, e)
    return out


def queue_table(spans_by_config):
    """Markdown table of when each bench and corner ran: minutes from the earliest start of any run in
    the configurations given to its first start and to its last end, in the order of the first starts."""
    t0 = min(s for sp in spans_by_config.values() for s, _ in sp.values())
    rows = sorted(((s - t0, e - t0, name, g, c) for name, sp in spans_by_config.items()
                   for (g, c), (s, e) in sp.items()))
    lines = ["| configuration | bench or folder | corner | first start (min) | last end (min) |",
             "|---|---|---|---|---|"]
    for s, e, name, g, c in rows:
        lines.append(f"| {name} | {g} | {c} | {s / 60:.1f} | {e / 60:.1f} |")
    return "\n".join(lines) + "\n"


def table(costs_by_config):
    """Markdown table: configuration, bench (or folder), corner, runs, minutes (sum), and the total."""
    lines = ["| configuration | bench or folder | corner | runs | wall minutes |", "|---|---|---|---|---|"]
    total = 0.0
    for name, costs in costs_by_config.items():
        for (group, corner), secs in costs.items():
            total += sum(secs)
            lines.append(f"| {name} | {group} | {corner} | {len(secs)} | {sum(secs) / 60:.1f} |")
    lines.append(f"| all | | | | {total / 60:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="cost table of sign-off runs (see the module header)")
    ap.add_argument("runs", nargs="+", help="sign-off output folders, e.g. build/signoff/lane")
    a = ap.parse_args(argv)
    try:
        costs = OrderedDict((Path(r).name, collect(r)) for r in a.runs)
    except CostError as e:
        print(f"costs.py: FAIL: {e}", file=sys.stderr)
        return 1
    print("Wall time of each bench run (from its folder's file times; close to CPU time where every "
          "parallel job had a core)\n")
    print(table(costs), end="")
    print("\nWhen each bench and corner ran (minutes from the first run's start; the queue's order)\n")
    print(queue_table(OrderedDict((Path(r).name, spans(r)) for r in a.runs)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
