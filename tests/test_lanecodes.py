"""Tests of the lane's codes procedure (benches/lanecodes.py): cursor fit, prediction and codes."""
import sys
from pathlib import Path

import numpy as np
import pytest

import lanecodes as lc  # noqa: E402
from lanesim import measure as lm  # noqa: E402
from lanesim.prbs import prbs7  # noqa: E402

UI = lc.UI


def synthetic(h, c_even=0.0, c_odd=0.0, n=80, q=37, t0=30 * UI):
    """Summer waveforms whose values at the sampling instants follow the cursor model exactly.

    Joint bit j (instant t0 + j UI) is sent bit q + j; even sample i is joint bit 2i (at c0), odd
    sample i joint bit 2i + 1 (at c180, one UI later). Both summers carry the same signal (as from
    one CTLE output), linear between instants, plus their own offset.
    """
    ref = prbs7(2 * n + 400)
    a = 2.0 * ref - 1.0
    j = np.arange(-20, 2 * n + 20)
    val = np.zeros(len(j))
    for k, hk in h.items():
        val += hk * a[q + j - k]
    tj = t0 + j * UI
    t = np.union1d(tj, np.linspace(tj[0], tj[-1], 40 * len(tj)))
    v = np.interp(t, tj, val)
    tc0 = t0 + 2 * np.arange(n) * UI
    tc1 = tc0 + UI
    return t, v + c_even, v + c_odd, tc0, tc1, ref, q


def test_fit_recovers_known_cursors():
    h = {-1: 0.004, 0: 0.050, 1: 0.021, 2: -0.009, 3: 0.003, 4: 0.0015, 5: 0.0, 6: -0.001}
    t, ve, vo, tc0, tc1, ref, q = synthetic(h, c_even=0.002, c_odd=-0.003)
    (ce, he), (co, ho) = lc.fit_summer_pair(np.interp(tc0, t, ve), np.interp(tc1, t, vo), ref, q)
    for k, v in h.items():
        assert he[k] == pytest.approx(v, abs=1e-6)
        assert ho[k] == pytest.approx(v, abs=1e-6)
    assert ce == pytest.approx(0.002, abs=1e-6)
    assert co == pytest.approx(-0.003, abs=1e-6)


def test_analyse_finds_offset_and_best_shift():
    h = {-1: 0.004, 0: 0.050, 1: 0.021, 2: -0.009, 3: 0.003, 4: 0.0015}
    t, ve, vo, tc0, tc1, ref, q = synthetic(h)
    res = lc.analyse(t, ve, vo, tc0, tc1)
    best = max(res, key=lambda r: r["height"])
    # the waveform is linear between instants, so the samples themselves are the best point
    assert best["shift_ui"] == pytest.approx(0.0, abs=1e-9)
    assert best["even"][1][1] == pytest.approx(0.021, abs=1e-5)
    # predicted height: 2 (h0 - |h-1| - |h4|) = 2 (50 - 4 - 1.5) mV
    assert best["height"] == pytest.approx(2 * (0.050 - 0.004 - 0.0015), abs=1e-5)


def test_predicted_height_sign_and_factor():
    h = {-1: -0.005, 0: 0.040, 1: 0.030, 2: 0.010, 3: -0.004, 4: -0.002, 5: 0.001}
    assert lc.predicted_height(h) == pytest.approx(2 * (0.040 - 0.005 - 0.002 - 0.001))
    h2 = dict(h)
    h2[-1] = 0.005
    assert lc.predicted_height(h2) == pytest.approx(lc.predicted_height(h))


def test_codes_from_signs_and_lsbs():
    fit = dict(shift_ui=-3 / 64, even=(0.0026, {0: 0.05, 1: 0.0257, 2: 0.00645, 3: -0.00258, -1: 0, 4: 0}),
               odd=(-0.00129, {0: 0.05, 1: 0.0257, 2: 0.00645, 3: -0.00258, -1: 0, 4: 0}))
    run = dict(ctle_c=7, ctle_r=3, t1=0, t2=0, t3=0, offe=0, offo=0, th=0, phase=1)
    c = lc.codes_from(fit, run)
    assert c["t1"] == lc.tap1_code(25.7)
    assert 21 <= c["t1"] <= 24                # 25.7 mV at about 1.13 mV a step (tt)
    assert c["t2"] == 11 and c["t3"] == -5     # 6.45 / 0.566 and -2.58 / 0.566
    assert c["offe"] == 2 and c["offo"] == -1  # a positive offset asks for a positive code (1.701 mV)
    assert c["th"] == round(50 / lc.LSB_TH)
    assert c["phase"] == (1 - 3) % 128
    assert c["ctle_c"] == 7 and c["ctle_r"] == 3
    # residual cursors add to the run's own codes
    c2 = lc.codes_from(fit, dict(run, t2=3, t3=-1))
    assert c2["t2"] == 14 and c2["t3"] == -6


def test_tap1_curve_round_trip():
    for code in (1, 5, 20, 32, 50, 63, -7):
        assert lc.tap1_code(lc.tap1_mv(code)) == code


def test_too_few_instants_fail():
    h = {0: 0.05, 1: 0.02}
    t, ve, vo, tc0, tc1, ref, q = synthetic(h, n=30)
    with pytest.raises(lm.MeasureError):
        lc.analyse(t, ve, vo, tc0, tc1)


def test_odd_first_fails():
    h = {0: 0.05, 1: 0.02}
    t, ve, vo, tc0, tc1, ref, q = synthetic(h)
    with pytest.raises(lm.MeasureError):
        lc.analyse(t, ve, vo, tc0 + 2 * UI, tc1)
