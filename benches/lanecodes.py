#!/usr/bin/env python3
"""Cursor fit of a lane run and the codes it gives: a development tool, not in the lane's path.

The lane's codes and clock phase come from the training logic on the link model (benches/link.py).
This procedure fits the cursors that a transistor run of benches/lane.py left at its summer outputs
(its run folder's lane.txt and measure.json) and proposes codes from them; the CTLE code choice in
the rx_ctle header was made with it (zero-tap runs at several CTLE codes):

1. Samples. At every rising vdd/2 crossing of the buffered c0 (even summer) and c180 (odd summer)
   after the first 24 UI, shifted by s (a grid of UI/64 over -0.5 .. +0.5 UI), the summer outputs
   x = v(sep) - v(sen), v(sop) - v(son) are read.
2. Fit. For each shift, by least squares over all samples of a summer,
       x(j) = c + sum_{k=-PRE..POST} h(k) a(j - k),      a = +1 for a sent 1, -1 for a sent 0,
   the summers' samples interleaved as one stream of bits (even sample i reads bit 2i, odd sample i
   bit 2i + 1, cursor k the bit k earlier in that stream), whose offset q (0..126) in the sent PRBS7
   is the one giving the largest main cursors at the unshifted instants. The fitted h(1..3) are the cursors left after the taps that the run
   applied; c is the summer's offset.
3. Prediction. With ideal taps 1 to 3 the worst-case eye height at shift s is
       2 (h(0) - sum_{k != 0, k not in 1..3} |h(k)|)       (linear, the worse of the two summers),
   and the chosen shift s* is the one with the largest predicted height.
4. Codes. phase = run phase + round(64 s*) (mod 128); tap k = run tap k + h(k) / LSB(k) at s*
   (the even and odd summers' mean); offe, offo = run offset + c / LSB(off) of each summer;
   th = h(0) / LSB(th). LSBs in mV at the summer output (the threshold's at the error latch input),
   per corner, from benches/blk_dac.sp (`signoff sim signoff/lane.toml blk_dac --corner X`; table
   LSBS below): tap 1 (two rx_idac in parallel) and the threshold interpolated in (code, mV) points,
   taps 2 and 3 and the offset (three rx_idac in parallel) one LSB each. A run of a corner not in the
   table uses the tt figures. Fitting a run made with the codes shows what is left.
   The shift and phase step hold for a run with the taps at 0; with taps on, the feedback moves with
   the clock but not with the shifted read-out, so for such a run only the cursors at the sampling
   instant itself (printed as cursors_at_instant_*) say how well the taps match.

Usage: lanecodes.py RUN_FOLDER  (prints the fitted cursors and the codes as `name = value`).
"""
import json
import sys
from pathlib import Path

import numpy as np

from lanesim import measure as lm
from lanesim.corners import CORNERS
from lanesim.deck import OUTFILE, SAVE
from lanesim.prbs import prbs7, PRBS7_SEED, PRBS7_PERIOD
from lanesim.wrdata import read_wrdata

UI = 1.0 / 1.5e9
PRE, POST = 1, 6
SKIP_UI = 24
# DAC steps at the summer output (mV), benches/blk_dac.sp at each corner (schematic; the offset's with
# three cells, 2026-12-20): tap 1 and the
# threshold as (codes, mV) curves, the others as one LSB.
LSBS = {
    "tt": dict(t1=([0, 1, 32, 63], [0.0, 1.133, 35.17, 68.32]), t23=0.566, off=1.701,
               th=([0, 1, 16, 63], [0.0, 3.99, 62.41, 244.2])),
    "slow": dict(t1=([0, 1, 32, 63], [0.0, 1.034, 32.07, 62.20]), t23=0.517, off=1.553,
                 th=([0, 1, 16, 63], [0.0, 3.68, 57.51, 225.1])),
    "fast": dict(t1=([0, 1, 32, 63], [0.0, 1.207, 37.44, 72.85]), t23=0.603, off=1.811,
                 th=([0, 1, 16, 63], [0.0, 4.19, 65.49, 256.1])),
}
TAP1_CURVE = LSBS["tt"]["t1"]
LSB_T23 = LSBS["tt"]["t23"]
LSB_OFF = LSBS["tt"]["off"]
LSB_TH = LSBS["tt"]["th"][1][3] / 63.0     # mean step over the full scale at tt


def _lsbs(corner):
    return LSBS.get(corner, LSBS["tt"])


def _code(mv, curve):
    codes, vals = curve
    mag = float(np.interp(abs(mv), vals, codes, right=codes[-1]))
    return int(np.sign(mv) * round(mag))


def tap1_code(mv, corner="tt"):
    """Tap-1 code (signed) for a tap of mv at the summer output, from the corner's tap-1 curve."""
    return _code(mv, _lsbs(corner)["t1"])


def tap1_mv(code, corner="tt"):
    codes, vals = _lsbs(corner)["t1"]
    return float(np.sign(code) * np.interp(abs(code), codes, vals))


def th_code(mv, corner="tt"):
    """Threshold code for a data level of mv (at the error latch input), from the corner's curve."""
    return _code(mv, _lsbs(corner)["th"])


def symbols(bits):
    return 2.0 * np.asarray(bits, float) - 1.0


def predicted_height(h):
    """Worst-case eye height (units of h) with ideal taps 1..3: 2 (h0 - sum of the other |h|)."""
    return 2.0 * (h[0] - sum(abs(v) for k, v in h.items() if k not in (0, 1, 2, 3)))


def fit_summer_pair(xe, xo, ref, q, pre=PRE, post=POST):
    """Fit each summer with the joint-stream model: sample i of the even summer reads bit 2i, of the
    odd one bit 2i + 1; cursor k of a summer refers to the joint stream's bit k earlier."""
    n = len(xe)
    joint = ref[q:q + 2 * n + 1]
    a = symbols(joint)
    ks = list(range(-pre, post + 1))
    out = []
    for par, x in ((0, xe), (1, xo)):
        rows = [i for i in range(n) if 2 * i + par - post >= 0 and 2 * i + par + pre < len(a)]
        A = np.array([[1.0] + [a[2 * i + par - k] for k in ks] for i in rows])
        sol, *_ = np.linalg.lstsq(A, np.asarray(x, float)[rows], rcond=None)
        out.append((float(sol[0]), {k: float(v) for k, v in zip(ks, sol[1:])}))
    return out


def analyse(t, ve, vo, tc0, tc1, grid=64, span=0.5):
    """Cursor fits over the shift grid. Returns a list of dicts (shift_ui, q, even, odd, height)."""
    n = min(len(tc0), len(tc1))
    tc0, tc1 = np.asarray(tc0[:n]), np.asarray(tc1[:n])
    if n < 40:
        raise lm.MeasureError(f"lanecodes: {n} sampling instants per summer, 40 needed")
    if tc1[0] < tc0[0]:
        raise lm.MeasureError("lanecodes: the first sampling instant must be a c0 edge")
    ref = prbs7(2 * n + 3 * PRBS7_PERIOD, PRBS7_SEED)
    m = int(round(span * grid))

    def fits(sh, q):
        return fit_summer_pair(np.interp(tc0 + sh, t, ve), np.interp(tc1 + sh, t, vo), ref, q)

    if tc0[0] - span * UI < t[0] or tc1[-1] + span * UI > t[-1]:
        raise lm.MeasureError("lanecodes: shifted instants leave the waveform")
    # the bits' offset in the sent PRBS7: the largest main cursors at the unshifted instants
    q = max(range(PRBS7_PERIOD), key=lambda q: sum(f[1][0] for f in fits(0.0, q)))
    res = []
    for s in range(-m, m + 1):
        fe, fo = fits(s / grid * UI, q)
        height = min(predicted_height(fe[1]), predicted_height(fo[1]))
        res.append(dict(shift_ui=s / grid, q=q, even=fe, odd=fo, height=height))
    return res


def codes_from(fit, run_codes, corner="tt"):
    """New codes from the chosen fit and the codes of the run that was fitted (mV figures inside),
    with the DAC steps of the run's corner."""
    fe, fo = fit["even"], fit["odd"]
    lsb = _lsbs(corner)
    h = {k: 0.5 * (fe[1][k] + fo[1][k]) * 1e3 for k in fe[1]}
    c = dict(run_codes)
    c["t1"] = tap1_code(tap1_mv(run_codes["t1"], corner) + h[1], corner)
    c["t2"] = int(round(run_codes["t2"] + h[2] / lsb["t23"]))
    c["t3"] = int(round(run_codes["t3"] + h[3] / lsb["t23"]))
    c["offe"] = int(round(run_codes["offe"] + fe[0] * 1e3 / lsb["off"]))
    c["offo"] = int(round(run_codes["offo"] + fo[0] * 1e3 / lsb["off"]))
    c["th"] = th_code(h[0], corner)
    c["phase"] = int(run_codes["phase"] + round(fit["shift_ui"] * 64)) % 128
    lim = dict(t1=63, t2=31, t3=31, offe=63, offo=63, th=63)
    for k, v in lim.items():
        c[k] = int(max(-v, min(v, c[k])))
    return c


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.split("\n\n")[-1], file=sys.stderr)
        return 2
    run = Path(argv[0])
    try:
        meta = json.loads((run / "measure.json").read_text())
    except (OSError, ValueError) as e:
        print(f"lanecodes: FAIL: no measure.json in {run}: {e}", file=sys.stderr)
        return 1
    try:
        data = read_wrdata(run / OUTFILE, SAVE)
        t = data["time"]
        half = meta.get("vdd", CORNERS[meta["corner"]]["vdd"]) / 2
        tc0 = lm.crossings(t, data["v(xlane.c0)"], half)
        tc1 = lm.crossings(t, data["v(xlane.c180)"], half)
        tc0 = tc0[(tc0 > SKIP_UI * UI) & (tc0 < t[-1] - UI)]
        tc1 = tc1[(tc1 > tc0[0]) & (tc1 < t[-1] - UI)]
        ve = data["v(xlane.xdfe.sep)"] - data["v(xlane.xdfe.sen)"]
        vo = data["v(xlane.xdfe.sop)"] - data["v(xlane.xdfe.son)"]
        res = analyse(t, ve, vo, tc0, tc1)
    except lm.MeasureError as e:
        print(f"lanecodes: FAIL: {e}", file=sys.stderr)
        return 1
    best = max(res, key=lambda r: r["height"])
    for r in res[::4]:
        he = r["even"][1]
        print(f"# shift {r['shift_ui']:+.3f} UI: h0 {he[0]*1e3:6.1f} h-1 {he[-1]*1e3:6.1f} h1 {he[1]*1e3:6.1f} "
              f"h2 {he[2]*1e3:6.1f} h3 {he[3]*1e3:6.1f} h4 {he[4]*1e3:6.1f} mV (even); predicted {r['height']*1e3:6.1f} mV")
    codes = codes_from(best, meta["codes"], meta.get("corner", "tt"))
    for name, f in (("even", best["even"]), ("odd", best["odd"])):
        c, h = f
        print(f"cursors_{name}_mv = " + " ".join(f"h{k}:{v*1e3:.2f}" for k, v in sorted(h.items())) + f" c:{c*1e3:.2f}")
    at0 = next(r for r in res if r["shift_ui"] == 0)
    for name, f in (("even", at0["even"]), ("odd", at0["odd"])):
        print(f"cursors_at_instant_{name}_mv = " + " ".join(f"h{k}:{v*1e3:.2f}" for k, v in sorted(f[1].items())))
    print(f"shift_ui = {best['shift_ui']:.4f}")
    print(f"predicted_height_mv = {best['height']*1e3:.2f}")
    for k in ("ctle_c", "ctle_r", "t1", "t2", "t3", "offe", "offo", "th", "phase"):
        print(f"{k} = {codes[k]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
