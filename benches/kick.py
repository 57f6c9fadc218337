#!/usr/bin/env python3
"""Post script of the kick bench (benches/kick.sp): eye height lost to the samplers' kickback.

Run with the project's venv python (standard library and numpy). Under signoff (post = ...) it reads
the deck's two wrdata files kick_clocked.txt and kick_held.txt in $SIGNOFF_DIR; standalone, --dir
names the run folder and --vdd the supply (the sampling clocks are read at vdd/2).

Measure (lanesim.measure.summer_eyes, the lane bench's eye measure):
- instants: rising crossings of vdd/2 of the clocked run's buffered c0 (even summer) and c180 (odd
  summer) from WARMUP_UI to the end of the run less 1 UI (room for the eye's +-0.5 UI shifts);
- both runs (clocked, held) are measured at those same instants; the held run's c0 and c180 must stay
  below vdd/10 (held low); summer_eyes aligns the samples' signs to PRBS7 and returns each summer's
  eye height (min over 1-bits - max over 0-bits);
- loss of each summer: 100 (h_held - h_clocked) / h_held (percent); eye_loss_pct: the larger of the two.
Any missing or unreadable input, clocks that are not held in the held run, an unlocked alignment or a
held eye that is not open fails the run (exit status 2, no figure printed).
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lanesim import measure as lm
from lanesim.wrdata import read_wrdata

UI = 1.0 / 1.5e9
WARMUP_UI = 8.0
TSTOP = 138 * UI
CLOCKED = "kick_clocked.txt"
HELD = "kick_held.txt"
SAVE = ["v(c0)", "v(c180)", "v(xdfe.sep)", "v(xdfe.sen)", "v(xdfe.sop)", "v(xdfe.son)"]
HELD_MAX = 0.1  # of vdd: the held run's clocks must stay below this


def loss_pct(h_held_mv, h_clocked_mv):
    """Percent of the held eye's height lost in the clocked run: 100 (h_held - h_clocked) / h_held.

    Raises MeasureError when the held eye is not open (h_held <= 0) or a height is not finite.
    """
    h_held_mv = float(h_held_mv)
    h_clocked_mv = float(h_clocked_mv)
    if not (np.isfinite(h_held_mv) and np.isfinite(h_clocked_mv)):
        raise lm.MeasureError("loss_pct: a height is not finite")
    if h_held_mv <= 0:
        raise lm.MeasureError(f"loss_pct: the held eye is not open ({h_held_mv:.3f} mV)")
    return 100.0 * (h_held_mv - h_clocked_mv) / h_held_mv


def sampling_instants(t, c0, c180, vdd, t_from=WARMUP_UI * UI, t_to=None):
    """Rising crossings of vdd/2 of c0 and c180 within [t_from, t_to) (t_to: the end less 1 UI)."""
    if t_to is None:
        t_to = t[-1] - UI
    half = vdd / 2
    tc0 = lm.crossings(t, c0, half)
    tc1 = lm.crossings(t, c180, half)
    tc0 = tc0[(tc0 >= t_from) & (tc0 < t_to)]
    tc1 = tc1[(tc1 >= t_from) & (tc1 < t_to)]
    return tc0, tc1


def summer_diffs(data):
    """(even, odd) summer output differences of one run's wrdata columns."""
    return data["v(xdfe.sep)"] - data["v(xdfe.sen)"], data["v(xdfe.sop)"] - data["v(xdfe.son)"]


def measure(clocked, held, vdd):
    """Figures from the two runs' wrdata columns (dicts of numpy arrays: SAVE names and "time")."""
    for name in ("v(c0)", "v(c180)"):
        top = float(np.max(held[name]))
        if top > HELD_MAX * vdd:
            raise lm.MeasureError(f"held run: {name} reaches {top:.3f} V, not held low")
    tc0, tc1 = sampling_instants(clocked["time"], clocked["v(c0)"], clocked["v(c180)"], vdd)
    eyes = {}
    for name, data in (("clocked", clocked), ("held", held)):
        ve, vo = summer_diffs(data)
        ey = lm.summer_eyes(data["time"], ve, vo, tc0, tc1, UI)
        if not ey["locked"]:
            raise lm.MeasureError(f"{name} run: the summer samples do not align to PRBS7 "
                                  f"({ey['sign_errors']} of {ey['samples']} signs wrong)")
        eyes[name] = ey
    a, b = eyes["clocked"], eyes["held"]
    res = dict(samples=a["samples"],
               eye_clocked_even_mv=a["even"][0], eye_clocked_odd_mv=a["odd"][0],
               eye_held_even_mv=b["even"][0], eye_held_odd_mv=b["odd"][0],
               width_clocked_ui=a["width_ui"], width_held_ui=b["width_ui"])
    res["loss_even_pct"] = loss_pct(res["eye_held_even_mv"], res["eye_clocked_even_mv"])
    res["loss_odd_pct"] = loss_pct(res["eye_held_odd_mv"], res["eye_clocked_odd_mv"])
    res["eye_loss_pct"] = max(res["loss_even_pct"], res["loss_odd_pct"])
    return res


def cpu_seconds(log_text):
    """ngspice's own CPU time from `rusage all` ("Total analysis time (seconds) = x"); None if absent."""
    m = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
    return float(m[-1]) if m else None


def main(argv=None):
    ap = argparse.ArgumentParser(description="kick bench post script (see the module header)")
    ap.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    ap.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    a = ap.parse_args(argv)
    run_dir = a.dir or os.environ.get("SIGNOFF_DIR")
    vdd = a.vdd if a.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if not run_dir or vdd is None:
        print("kick.py: FAIL: no run folder or vdd ($SIGNOFF_DIR, $SIGNOFF_VDD or --dir, --vdd)", file=sys.stderr)
        return 2
    try:
        vdd = float(vdd)
        clocked = read_wrdata(Path(run_dir) / CLOCKED, SAVE, t_stop=TSTOP)
        held = read_wrdata(Path(run_dir) / HELD, SAVE, t_stop=TSTOP)
        res = measure(clocked, held, vdd)
    except (ValueError, lm.MeasureError) as e:
        print(f"kick.py: FAIL: {e}", file=sys.stderr)
        return 2
    for k in ("eye_clocked_even_mv", "eye_clocked_odd_mv", "eye_held_even_mv", "eye_held_odd_mv"):
        print(f"{k} = {res[k]:.2f}")
    print(f"width_clocked_ui = {res['width_clocked_ui']:.4f}")
    print(f"width_held_ui = {res['width_held_ui']:.4f}")
    print(f"loss_even_pct = {res['loss_even_pct']:.2f}")
    print(f"loss_odd_pct = {res['loss_odd_pct']:.2f}")
    print(f"eye_loss_pct = {res['eye_loss_pct']:.2f}")
    print(f"samples = {res['samples']}")
    log = Path(run_dir) / "run.log"
    cpu = cpu_seconds(log.read_text(errors="replace")) if log.exists() else None
    if cpu is not None:
        print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
