#!/usr/bin/env python3
"""Post script of the kick bench (benches/kick.sp): eye height lost to the samplers' kickback.

Run with the project's venv python (standard library and numpy). Under signoff (post = ...) it reads
the deck's two wrdata files kick_clocked.txt (run 1: rx_dfe, samplers clocked) and kick_ref.txt (run 2:
the measurement reference rx_dfe_kref, every clock held low, with MOS capacitors presenting the clocked
samplers' average input capacitance) in $SIGNOFF_DIR; standalone, --dir names the run folder and --vdd
the supply (the sampling clocks are read at vdd/2).

Measure (lanesim.measure.summer_eyes, the lane bench's eye measure, and centre_eye below):
- instants: rising crossings of vdd/2 of the clocked run's buffered c0 (even summer) and c180 (odd
  summer) from WARMUP_UI to the end of the run less 1 UI (room for the eye's +-0.5 UI shifts);
- the reference run's c0 and c180 must stay below vdd/10 (held low);
- each run's samples are aligned to PRBS7 at those instants (summer_eyes); each summer's eye height
  (min over 1-bits - max over 0-bits) is read twice: at the lane's instants (the clocked run's clock
  crossings, for both runs) and at the run's own centre, the shift of all its instants within +-0.5 UI
  (1 ps grid) at which that summer's height is largest (the two runs' eyes peak at different shifts);
- loss of each summer and reading: 100 (h_ref - h_clocked) / h_ref (percent); eye_loss_pct: the
  largest of the four (two summers, two readings).
Any missing or unreadable input, clocks that are not held in the reference run, an unlocked
alignment, a height peak at the end of the shift range or a reference eye that is not open fails the
run (exit status 2, no figure printed).
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from lanesim import measure as lm
from lanesim.prbs import prbs7
from lanesim.wrdata import read_wrdata

UI = 1.0 / 1.5e9
WARMUP_UI = 8.0
TSTOP = 138 * UI
CLOCKED = "kick_clocked.txt"
REF = "kick_ref.txt"
SAVE = ["v(c0)", "v(c180)", "v(xdfe.sep)", "v(xdfe.sen)", "v(xdfe.sop)", "v(xdfe.son)"]
HELD_MAX = 0.1  # of vdd: the reference run's clocks must stay below this
CENTRE_SPAN_UI = 0.5
CENTRE_STEP_S = 1e-12


def loss_pct(h_ref_mv, h_clocked_mv):
    """Percent of the reference eye's height lost in the clocked run: 100 (h_ref - h_clocked) / h_ref.

    Raises MeasureError when the reference eye is not open (h_ref <= 0) or a height is not finite.
    """
    h_ref_mv = float(h_ref_mv)
    h_clocked_mv = float(h_clocked_mv)
    if not (np.isfinite(h_ref_mv) and np.isfinite(h_clocked_mv)):
        raise lm.MeasureError("loss_pct: a height is not finite")
    if h_ref_mv <= 0:
        raise lm.MeasureError(f"loss_pct: the reference eye is not open ({h_ref_mv:.3f} mV)")
    return 100.0 * (h_ref_mv - h_clocked_mv) / h_ref_mv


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


def summer_bits(tc0, tc1, offset, seed=lm.PRBS7_SEED):
    """The sent bit of each c0 and each c180 instant, from summer_eyes' alignment offset (its order)."""
    ts = np.concatenate((tc0, tc1))
    lab = np.concatenate((np.zeros(len(tc0), int), np.ones(len(tc1), int)))
    order = np.argsort(ts, kind="stable")
    lab = lab[order]
    ref = prbs7(len(ts) + lm.PRBS7_PERIOD, seed)
    sbits = ref[offset:offset + len(ts)]
    return sbits[lab == 0], sbits[lab == 1]


def centre_eye(t, v, t_samp, bits, ui=UI, span_ui=CENTRE_SPAN_UI, step_s=CENTRE_STEP_S):
    """The largest eye height of v over shifts of all instants t_samp within +-span_ui UI (grid step_s).

    Returns (height_mv, shift_s). A largest height at either end of the range (no centre inside it)
    or shifted instants that leave the waveform raise MeasureError.
    """
    t = np.asarray(t, float)
    t_samp = np.asarray(t_samp, float)
    if len(t_samp) == 0:
        raise lm.MeasureError("centre_eye: no sampling instants")
    n = int(np.floor(span_ui * ui / step_s))
    shifts = np.arange(-n, n + 1) * step_s
    if t_samp.min() + shifts[0] < t[0] or t_samp.max() + shifts[-1] > t[-1]:
        raise lm.MeasureError("centre_eye: the shifted instants leave the waveform")
    h = np.array([lm.eye_height(t, v, t_samp + s, bits) for s in shifts])
    k = int(np.argmax(h))
    if k == 0 or k == len(h) - 1:
        raise lm.MeasureError("centre_eye: the largest height lies at the end of the shift range")
    return float(h[k]) * 1e3, float(shifts[k])


def measure(clocked, ref, vdd):
    """Figures from the two runs' wrdata columns (dicts of numpy arrays: SAVE names and "time")."""
    for name in ("v(c0)", "v(c180)"):
        top = float(np.max(ref[name]))
        if top > HELD_MAX * vdd:
            raise lm.MeasureError(f"reference run: {name} reaches {top:.3f} V, not held low")
    tc0, tc1 = sampling_instants(clocked["time"], clocked["v(c0)"], clocked["v(c180)"], vdd)
    res = {}
    for name, data in (("clocked", clocked), ("ref", ref)):
        ve, vo = summer_diffs(data)
        ey = lm.summer_eyes(data["time"], ve, vo, tc0, tc1, UI)
        if not ey["locked"]:
            raise lm.MeasureError(f"{name} run: the summer samples do not align to PRBS7 "
                                  f"({ey['sign_errors']} of {ey['samples']} signs wrong)")
        be, bo = summer_bits(tc0, tc1, ey["offset"])
        for summer, v, tcs, bits, eye in (("even", ve, tc0, be, ey["even"]), ("odd", vo, tc1, bo, ey["odd"])):
            hc, sc = centre_eye(data["time"], v, tcs, bits)
            res[f"eye_{name}_{summer}_mv"] = eye[0]
            res[f"eye_{name}_{summer}_centre_mv"] = hc
            res[f"centre_{name}_{summer}_ps"] = sc * 1e12
        res[f"width_{name}_ui"] = ey["width_ui"]
        res["samples"] = ey["samples"]
    losses = []
    for summer in ("even", "odd"):
        res[f"loss_{summer}_pct"] = loss_pct(res[f"eye_ref_{summer}_mv"], res[f"eye_clocked_{summer}_mv"])
        res[f"loss_{summer}_centre_pct"] = loss_pct(res[f"eye_ref_{summer}_centre_mv"],
                                                   res[f"eye_clocked_{summer}_centre_mv"])
        losses += [res[f"loss_{summer}_pct"], res[f"loss_{summer}_centre_pct"]]
    res["eye_loss_pct"] = max(losses)
    return res


def ngspice_seconds(log_text):
    """ngspice's own elapsed time for the whole deck (all three runs) from `rusage all` ("Total elapsed
    time (seconds) = x"); None if absent. "Total analysis time" there counts the last run only."""
    m = re.findall(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", log_text)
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
        ref = read_wrdata(Path(run_dir) / REF, SAVE, t_stop=TSTOP)
        res = measure(clocked, ref, vdd)
    except (ValueError, lm.MeasureError) as e:
        print(f"kick.py: FAIL: {e}", file=sys.stderr)
        return 2
    for run in ("clocked", "ref"):
        for summer in ("even", "odd"):
            print(f"eye_{run}_{summer}_mv = {res[f'eye_{run}_{summer}_mv']:.2f}")
            print(f"eye_{run}_{summer}_centre_mv = {res[f'eye_{run}_{summer}_centre_mv']:.2f}")
            print(f"centre_{run}_{summer}_ps = {res[f'centre_{run}_{summer}_ps']:.0f}")
        print(f"width_{run}_ui = {res[f'width_{run}_ui']:.4f}")
    for k in ("loss_even_pct", "loss_odd_pct", "loss_even_centre_pct", "loss_odd_centre_pct", "eye_loss_pct"):
        print(f"{k} = {res[k]:.2f}")
    print(f"samples = {res['samples']}")
    log = Path(run_dir) / "run.log"
    sec = ngspice_seconds(log.read_text(errors="replace")) if log.exists() else None
    if sec is not None:
        print(f"ngspice_s = {sec:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
