"""Tests of the error-rate estimate's bathtub (model/ber.py bathtub_log10): known answers on synthetic
pulses (model/synthetic.py), the sign of the offset, its agreement with ber_log10 of shifted phase
errors, the worse residual offset in both orders, and bad input."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
from model import ber as mber  # noqa: E402
from model.params import UI_S  # noqa: E402
from model.synthetic import make_params  # noqa: E402

ZERO = dict(t1=0, t2=0, t3=0, offe=0, offo=0, th=0)
NS = 6      # cursors enumerated: more than the synthetic pulses have non-zero at any instant


def lg(*q):
    return math.log10(sum(q) / len(q))


def test_symmetric_isi_gives_a_symmetric_bathtub_lowest_at_zero():
    p = make_params({-1: 0.02, 0: 0.1, 1: 0.02}, tau_s=0.5 * UI_S, noise_sigma_mv=10.0)
    d = mber.bathtub_offsets_ui(0.375, 1.0 / 16)
    b = mber.bathtub_log10(p, ZERO, np.zeros(20), d, rj_ui_rms=0.02, residual_offset_mv=0.0, nsig=NS)
    assert len(b) == len(d)
    i0 = int(np.argmin(np.abs(d)))
    assert d[i0] == 0.0
    assert int(np.argmin(b)) == i0
    assert b == pytest.approx(b[::-1], abs=0.02)
    # walls rise monotonically away from the centre
    assert np.all(np.diff(b[i0:]) > 0) and np.all(np.diff(b[:i0 + 1]) < 0)
    # without random jitter the centre is the closed form: margins 0.1 +- 0.02 +- 0.02 over 10 mV
    b0 = mber.bathtub_log10(p, ZERO, np.zeros(20), [0.0], rj_ui_rms=0.0, residual_offset_mv=0.0, nsig=NS)
    assert b0[0] == pytest.approx(lg(norm.sf(14.0), norm.sf(10.0), norm.sf(10.0), norm.sf(6.0)), abs=0.01)


def test_a_positive_offset_samples_later():
    # one post-cursor, no taps: at +0.25 UI the cursors are h-1 0.025, h0 0.0875, h1 0.0375;
    # at -0.25 UI h0 0.075, h1 0.0625, h2 0.0125 (triangles of half-base one UI), noise 10 mV
    p = make_params({0: 0.1, 1: 0.05}, tau_s=0.5 * UI_S, noise_sigma_mv=10.0)
    b = mber.bathtub_log10(p, ZERO, np.zeros(10), [-0.25, 0.25], rj_ui_rms=0.0, residual_offset_mv=0.0, nsig=NS)
    late = lg(norm.sf(15.0), norm.sf(10.0), norm.sf(7.5), norm.sf(2.5))
    early = lg(norm.sf(15.0), norm.sf(12.5), norm.sf(2.5), 0.5)
    assert abs(late - early) > 0.5            # the two sides differ: a swapped sign is seen
    assert b[1] == pytest.approx(late, abs=0.01)
    assert b[0] == pytest.approx(early, abs=0.01)


def test_bathtub_equals_the_estimate_of_shifted_phase_errors():
    p = make_params({-1: 0.01, 0: 0.1, 1: 0.04, 2: -0.01}, tau_s=0.5 * UI_S, noise_sigma_mv=8.0)
    e = np.random.default_rng(3).normal(0.02, 0.03, 400)
    d = [-0.125, 0.0, 0.1875]
    b = mber.bathtub_log10(p, ZERO, e, d, rj_ui_rms=0.01, residual_offset_mv=2.0, nsig=NS)
    for x, y in zip(d, b):
        assert y == pytest.approx(mber.ber_log10(p, ZERO, e + x, rj_ui_rms=0.01, residual_offset_mv=2.0, nsig=NS), abs=1e-6)


def test_bathtub_takes_the_worse_residual_offset_in_both_orders():
    p = make_params({0: 0.05, 1: 0.01}, tau_s=0.5 * UI_S, noise_sigma_mv=10.0)
    d = [-0.125, 0.0, 0.125]
    a = mber.bathtub_log10(p, ZERO, np.zeros(5), d, 0.0, residual_offset_mv={"even": -10.0, "odd": 0.0}, nsig=NS)
    b = mber.bathtub_log10(p, ZERO, np.zeros(5), d, 0.0, residual_offset_mv={"even": 0.0, "odd": -10.0}, nsig=NS)
    c = mber.bathtub_log10(p, ZERO, np.zeros(5), d, 0.0, residual_offset_mv={"even": 0.0, "odd": 0.0}, nsig=NS)
    assert a == pytest.approx(b, abs=1e-9)
    assert np.all(a > c + 0.5)


def test_bathtub_rejects_bad_input():
    p = make_params({0: 0.1}, noise_sigma_mv=10.0)
    with pytest.raises(ValueError):
        mber.bathtub_log10(p, ZERO, [], [0.0], 0.01)                 # no phase errors
    with pytest.raises(ValueError):
        mber.bathtub_log10(p, ZERO, [0.0, float("nan")], [0.0], 0.01)
    with pytest.raises(ValueError):
        mber.bathtub_log10(p, ZERO, [0.0], [], 0.01)                 # no offsets
    with pytest.raises(ValueError):
        mber.bathtub_log10(p, ZERO, [0.0], [float("inf")], 0.01)
    with pytest.raises(ValueError):
        mber.bathtub_log10(p, ZERO, [0.0], [0.001], 0.01)            # off the histogram's bins
