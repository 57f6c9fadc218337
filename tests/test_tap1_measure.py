"""Tests of the measurement functions of the tap-one bench (benches/tap1.py): known answers on
synthetic waveforms, worst-case picks in both orders, and inputs that must fail."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
import tap1  # benches/tap1.py (pytest.ini pythonpath)

CASES = ROOT / "tests" / "cases" / "tap1"
UI = tap1.UI
PS = 1e-12


def grid(t0=0.0, t1=4e-9, dt=0.5e-12):
    return np.arange(t0, t1, dt)


def settling(t, ts, v0, v1, tau):
    """v0 until ts, then an exponential approach to v1 with time constant tau."""
    x = np.clip(t - ts, 0.0, None)
    return v0 + (v1 - v0) * (1.0 - np.exp(-x / tau))


# ---------------------------------------------------------------- loop delay

def test_loop_delay_known_answer_both_directions():
    t = grid()
    te, ts, tau = 1.5e-9, 1.5e-9 + 60 * PS, 50 * PS
    want = 60 * PS + tau * math.log(10)                  # 175.1 ps
    for v0, v1 in ((-0.02, 0.02), (0.02, -0.02)):
        d = settling(t, ts, v0, v1, tau)
        dl, step = tap1.loop_delay(t, d, te)
        assert dl == pytest.approx(want, abs=0.5 * PS)
        assert step == pytest.approx(v1 - v0, rel=1e-3)  # sign kept


def test_loop_delay_scales_with_the_time_constant():
    t = grid()
    te = 1.5e-9
    d1 = settling(t, te, 0.0, 0.04, 40 * PS)
    d2 = settling(t, te, 0.0, 0.04, 80 * PS)
    a, _ = tap1.loop_delay(t, d1, te)
    b, _ = tap1.loop_delay(t, d2, te)
    assert b == pytest.approx(2 * a, rel=0.01)
    assert a == pytest.approx(40 * PS * math.log(10), abs=0.5 * PS)


def test_loop_delay_is_measured_from_the_edge_not_the_start():
    # the same waveform, edge 30 ps later: 30 ps less delay (a swapped reference would add)
    t = grid()
    d = settling(t, 1.5e-9, 0.0, 0.04, 50 * PS)
    a, _ = tap1.loop_delay(t, d, 1.5e-9)
    b, _ = tap1.loop_delay(t, d, 1.53e-9)
    assert a - b == pytest.approx(30 * PS, abs=0.5 * PS)


def test_loop_delay_zero_when_done_before_the_edge():
    t = grid()
    d = settling(t, 1.0e-9, 0.0, 0.04, 20 * PS)        # 90 % at 1.046 ns, edge at 1.5 ns
    dl, _ = tap1.loop_delay(t, d, 1.5e-9)
    assert dl == 0.0


def test_loop_delay_takes_the_last_entry_into_the_band():
    t = grid()
    te = 1.5e-9
    d = settling(t, te, 0.0, 0.04, 20 * PS)
    dip = (t > te + 200 * PS) & (t < te + 240 * PS)      # falls back below 90 % once, before 0.5 UI
    dl, _ = tap1.loop_delay(t, np.where(dip, 0.02, d), te)
    assert dl == pytest.approx(240 * PS, abs=1 * PS)
    # a dip after the half UI (the next data transition moving the tap weight) does not count
    late = (t > te + 0.6 * UI) & (t < te + 0.7 * UI)
    dl2, _ = tap1.loop_delay(t, np.where(late, 0.035, d), te)
    assert dl2 == pytest.approx(20 * PS * math.log(10), abs=0.5 * PS)


def test_loop_delay_after_the_half_ui():
    # a slow step (170 ps): 90 % of the step to the end of the hold is reached after the half UI,
    # at its first entry there
    t = grid()
    te = 1.5e-9
    tau = 170 * PS
    d = settling(t, te, 0.0, 0.04, tau)
    v1 = float(np.interp(te + 0.95 * UI, t, d))
    want = -tau * math.log(1 - 0.9 * v1 / 0.04)
    dl, st = tap1.loop_delay(t, d, te)
    assert dl > 0.5 * UI
    assert dl == pytest.approx(want, abs=0.5 * PS)


def test_loop_delay_fails_without_step_or_when_unsettled():
    t = grid()
    with pytest.raises(tap1.MeasureError):
        tap1.loop_delay(t, np.zeros_like(t), 1.5e-9)


def test_loop_delay_fails_outside_the_run():
    t = grid(0, 1.6e-9)
    d = settling(t, 1.0e-9, 0.0, 0.04, 20 * PS)
    with pytest.raises(tap1.MeasureError):
        tap1.loop_delay(t, d, 1.5e-9)


# ---------------------------------------------------------------- keep time

def test_keep_time_known_answer_both_signs():
    t = grid()
    te, td, tau = 1.5e-9, 1.5e-9 + 40 * PS, 30 * PS
    for sign in (1, -1):
        # from +H through zero to -H: 90 % of H is left at td + tau ln(2 / 1.9)
        c = sign * 0.025 * np.where(t < td, 1.0, np.exp(-(t - td) / tau) * 2 - 1)
        kp, held = tap1.keep_time(t, c, te, sign, te)
        assert held == pytest.approx(sign * 0.025, rel=1e-6)
        assert kp == pytest.approx(40 * PS + tau * math.log(2 / 1.9), abs=0.3 * PS)
        c2 = sign * 0.025 * np.where(t < td, 1.0, np.exp(-(t - td) / tau))
        kp2, _ = tap1.keep_time(t, c2, te, sign, te)
        assert kp2 == pytest.approx(40 * PS + tau * math.log(1 / 0.9), abs=0.3 * PS)   # 43.2 ps


def test_keep_time_negative_before_the_edge_and_scaled():
    t = grid()
    te = 1.5e-9
    c = 0.02 * np.where(t < te - 20 * PS, 1.0, np.exp(-(t - te + 20 * PS) / (30 * PS)))
    kp, _ = tap1.keep_time(t, c, te, 1, te - 25 * PS)
    assert kp == pytest.approx(-20 * PS + 30 * PS * math.log(1 / 0.9), abs=0.3 * PS)
    assert kp < 0
    c2 = 0.02 * np.where(t < te - 20 * PS, 1.0, np.exp(-(t - te + 20 * PS) / (60 * PS)))
    kp2, _ = tap1.keep_time(t, c2, te, 1, te - 25 * PS)
    assert kp2 - kp == pytest.approx(30 * PS * math.log(1 / 0.9), abs=0.3 * PS)
    # the same waveform judged against an edge 10 ps later: 10 ps less (a swapped reference adds)
    kp3, _ = tap1.keep_time(t, c, te + 10 * PS, 1, te - 25 * PS)
    assert kp - kp3 == pytest.approx(10 * PS, abs=0.1 * PS)


def test_keep_time_held_value_at_the_other_latch_opening():
    # the correction drifts from 30 mV to 20 mV before the other latch opens; held = 20 mV there
    t = grid()
    te = 1.5e-9
    drift = 0.02 + 0.01 * np.exp(-np.clip(t - (te - 300 * PS), 0, None) / (60 * PS))
    c = np.where(t < te + 30 * PS, drift, drift * np.exp(-(t - te - 30 * PS) / (20 * PS)))
    kp, held = tap1.keep_time(t, c, te, 1, te + 5 * PS)
    assert held == pytest.approx(float(np.interp(te + 5 * PS, t, c)), rel=1e-6)
    assert held == pytest.approx(0.02, abs=0.0002)
    assert kp == pytest.approx(30 * PS + 20 * PS * math.log(1 / 0.9), abs=0.5 * PS)


def test_keep_time_fails_on_wrong_sign_small_or_no_departure():
    t = grid()
    te = 1.5e-9
    c = 0.025 * np.where(t < te + 40 * PS, 1.0, -1.0)
    with pytest.raises(tap1.MeasureError):
        tap1.keep_time(t, c, te, -1, te)                      # held value of the other sign
    with pytest.raises(tap1.MeasureError):
        tap1.keep_time(t, 0.001 * np.ones_like(t), te, 1, te)   # 1 mV: no correction
    with pytest.raises(tap1.MeasureError):
        tap1.keep_time(t, 0.025 * np.ones_like(t), te, 1, te)   # never leaves
    with pytest.raises(tap1.MeasureError):
        tap1.keep_time(t, c, 3.9e-9, 1, 3.9e-9 + 0.2e-9)        # opening outside the run


def test_open_time_nearest_falling_clock():
    t = grid(0, 3e-9)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * t / 1e-9)                # falls through 0.6 at 0.5, 1.5, 2.5 ns
    assert tap1.open_time(t, v, 0.6, 1.48e-9) == pytest.approx(1.5e-9, abs=1e-13)
    assert tap1.open_time(t, v, 0.6, 1.55e-9) == pytest.approx(1.5e-9, abs=1e-13)
    with pytest.raises(tap1.MeasureError):
        tap1.open_time(t, v, 0.6, 1.0e-9)                      # 0.5 ns from any fall: none within 0.3 UI
    # two falls within 0.3 UI (150 ps before, 30 ps after): the nearer one
    w = np.where(t < 1.35e-9, 1.0, np.where(t < 1.45e-9, 0.0, np.where(t < 1.53e-9, 1.0, 0.0)))
    assert tap1.open_time(t, w, 0.5, 1.5e-9) == pytest.approx(1.53e-9, abs=1.5e-12)


# ---------------------------------------------------------------- hold search

def test_hold_from_tests_bracket_any_order():
    # (tau, z, changed): the crossing z of the latest reversal that changed, the tau gap to the next
    tests = [(200 * PS, 10 * PS, True), (170 * PS, -20 * PS, True), (220 * PS, 30 * PS, False),
             (206 * PS, 21 * PS, False), (203 * PS, 12 * PS, True)]
    z, gap, overlap = tap1.hold_from_tests(tests)
    assert z == pytest.approx(12 * PS) and gap == pytest.approx(3 * PS) and overlap == 0.0
    assert tap1.hold_from_tests(list(reversed(tests))) == (z, gap, overlap)


def test_hold_from_tests_latest_crossing_of_any_change():
    # a change whose crossing lies later than that of the latest changing reversal: its crossing counts
    tests = [(200 * PS, 15 * PS, True), (203 * PS, 12 * PS, True), (206 * PS, 21 * PS, False)]
    for order in (tests, list(reversed(tests))):
        z, gap, overlap = tap1.hold_from_tests(order)
        assert z == pytest.approx(15 * PS) and gap == pytest.approx(3 * PS) and overlap == 0.0


def test_hold_from_tests_overlap_kept_conservative():
    # a non-change at 198 ps below a change at 203 ps: the later change counts, overlap 5 ps
    tests = [(198 * PS, 8 * PS, False), (203 * PS, 12 * PS, True), (206 * PS, 21 * PS, False),
             (190 * PS, 1 * PS, True)]
    z, gap, overlap = tap1.hold_from_tests(tests)
    assert z == pytest.approx(12 * PS) and gap == pytest.approx(3 * PS) and overlap == pytest.approx(5 * PS)
    with pytest.raises(tap1.MeasureError):                    # 15 ps overlap: not history fuzz
        tap1.hold_from_tests([(188 * PS, 0.0, False), (203 * PS, 12 * PS, True), (206 * PS, 0.0, False)])


def test_hold_from_tests_fails_without_bracket():
    with pytest.raises(tap1.MeasureError):
        tap1.hold_from_tests([(1 * PS, 0.0, True), (5 * PS, 0.0, True)])
    with pytest.raises(tap1.MeasureError):
        tap1.hold_from_tests([(1 * PS, 0.0, False), (5 * PS, 0.0, False)])
    with pytest.raises(tap1.MeasureError):
        tap1.hold_from_tests([(5 * PS, 0.0, False), (8 * PS, 0.0, True)])   # nothing after the change
    with pytest.raises(tap1.MeasureError):
        tap1.hold_from_tests([])


def test_next_points():
    assert tap1.next_points([(0.0, True), (2 * PS, False)]) == []
    pts = tap1.next_points([(0.0, True), (40 * PS, False)])
    assert pts == pytest.approx([10 * PS, 20 * PS, 30 * PS])
    pts = tap1.next_points([(-8 * PS, False), (0.0, True), (40 * PS, False)])   # overlap below
    assert pts == pytest.approx([10 * PS, 20 * PS, 30 * PS])
    assert min(tap1.next_points([(0.0, True), (10 * PS, True)])) > 10 * PS     # all changed: later
    assert max(tap1.next_points([(0.0, False), (10 * PS, False)])) < 0.0       # none changed: earlier


def test_hold_schedule_levels_and_kinds():
    taus = {k: [0.2e-9, 0.21e-9] for k in tap1.KINDS}
    lag = 0.4e-9
    periods, levels, times, tests = tap1.hold_schedule(taus, lag)
    order = [("even", "up"), ("even", "down")] * 2 + [("odd", "up"), ("odd", "down")] * 2
    assert [k for _, k, _ in tests] == order
    assert [tau for _, _, tau in tests] == [0.2e-9, 0.2e-9, 0.21e-9, 0.21e-9] * 2
    assert all(i % 2 == 0 for i, k, _ in tests if k[0] == "even")
    assert all(i % 2 == 1 for i, k, _ in tests if k[0] == "odd")
    # no test within the 3 edges before another (taps 1 to 3 of its summer)
    assert np.all(np.diff([i for i, _, _ in tests]) >= 4)
    assert np.all(np.diff(times) > 0) and len(levels) == len(times) + 1

    def level_at(x):
        k = int(np.searchsorted(times, x))
        return levels[k]
    for i, kind, tau in tests:
        e = tap1.edge_emf(i, periods)
        pre = -1 if kind[1] == "up" else 1
        # before the reversal the input is at its start level since before the other latch's edge
        # (1 UI earlier) and it reverses tau after the edge; the own latch 2 UI before saw settled data
        assert np.sign(level_at(e - 1.2 * tap1.UI)) == pre
        # the 3 edges before (taps 1 to 3 of its summer) all saw the start level, the first test too
        for k in (1, 2, 3):
            ek = tap1.edge_emf(i - k, periods)
            for dt in (-0.1e-9, 0.0, 0.1e-9, 0.25e-9):
                assert np.sign(level_at(ek + dt)) == pre
        assert np.sign(level_at(e + tau - 1e-12)) == pre
        assert np.sign(level_at(e + tau + 1e-12)) == -pre
        assert min(abs(np.array(times) - (e - 2 * tap1.UI))) > 0.1e-9


def test_reversal_crossing_and_decision():
    t = grid()
    te = 1.5e-9
    v = np.where(t < te + 25 * PS, -0.1, 0.1)
    v = np.convolve(v, np.ones(21) / 21, mode="same")
    z = tap1.reversal_crossing(t[20:-20], v[20:-20], te, True)
    assert z - te == pytest.approx(25 * PS, abs=1 * PS)
    with pytest.raises(tap1.MeasureError):
        tap1.reversal_crossing(t[20:-20], v[20:-20], te, False)
    out = np.where(t < te + 50 * PS, -0.05, 0.3)
    assert tap1.decision(t, out, te) == 1
    assert tap1.decision(t, -out, te) == 0
    with pytest.raises(tap1.MeasureError):
        tap1.decision(t, 0.05 * np.ones_like(t), te)


# ---------------------------------------------------------------- edges, crossings, worst

def test_crossings_and_edge_times():
    t = grid(0, 3e-9)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * t / 1e-9)
    up = tap1.crossings(t, v, 0.6, True)
    assert up[0] == pytest.approx(1e-9, abs=1e-13)
    dn = tap1.crossings(t, v, 0.6, False)
    assert dn[0] == pytest.approx(0.5e-9, abs=1e-13)
    e = tap1.edge_times(t, v, 0.6, [0.9e-9, 1.8e-9])
    assert e == pytest.approx([1e-9, 2e-9], abs=1e-13)
    with pytest.raises(tap1.MeasureError):
        tap1.edge_times(t, v, 0.6, [1.1e-9], window=0.5e-9)


def test_worst_picks_the_largest_in_both_orders():
    a = {"x": 3.0, "y": 5.0}
    b = {"y": 5.0, "x": 3.0}
    assert tap1.worst(a) == (5.0, "y")
    assert tap1.worst(b) == (5.0, "y")
    with pytest.raises(tap1.MeasureError):
        tap1.worst({})


def _m(keeps):
    loops = {("even", "up", (0.0, 0.5), 2): 100 * PS, ("odd", "down", (0.0, 0.5), 5): 300 * PS,
             ("even", "down", (0.0, 0.5), 10): 50 * PS, ("odd", "up", (0.0, 0.5), 7): 200 * PS}
    small = {("even", "up", (0.0, 0.5), 3): 250 * PS, ("odd", "down", (0.0, 0.5), 4): 120 * PS}
    return dict(loops=loops, loops_small=small, loops_all=dict(loops, extra=400 * PS), steps=[0.05, 0.048],
                keeps=keeps, opens=_opens(keeps), data=0.1, data_small=0.04, buf=0.17e-9, dsum=60 * PS,
                offset=-3 * PS,
                settings=[(sk, du) for sk in tap1.SKEWS for du in tap1.DUTIES])


def _fill():
    """Keep times on every swept setting, longer than those a test picks as worst (edges 1000 on)."""
    out = {}
    for lat, ks in (("even", 1.0), ("odd", -1.0)):
        for j, (sk, du) in enumerate((sk, du) for sk in tap1.SKEWS for du in tap1.DUTIES):
            v = 200 * PS + ks * sk + 13 * PS * (du - 0.5) * 100
            out[(lat, "up", (sk, du), 1000 + 2 * j)] = v
            out[(lat, "down", (sk, du), 1001 + 2 * j)] = v + 5 * PS
    return out


def _opens(keeps):
    """The other latch's opening for each keep case, from its clock setting alone."""
    return {k: (1 if k[0] == "even" else -1) * k[2][0] + (k[2][1] - 0.5) * tap1.T for k in keeps}


def test_figures_worst_of_each_latch_in_both_orders():
    holds = {("even", "up"): (10 * PS, 2 * PS, 0.0), ("even", "down"): (20 * PS, 1 * PS, 4 * PS),
             ("odd", "up"): (-5 * PS, 3 * PS, 0.0), ("odd", "down"): (0.0, 1.5 * PS, 0.0)}
    k1 = {("even", "up", (0.0, 0.5), 2): 80 * PS, ("even", "down", (-2e-11, 0.47), 4): 35 * PS,
          ("odd", "up", (0.0, 0.5), 3): 70 * PS, ("odd", "down", (2e-11, 0.47), 5): 10 * PS}
    k2 = dict(reversed(list(k1.items())))
    for keeps in (k1, k2):
        keeps = {**_fill(), **keeps} if keeps is k1 else {**keeps, **_fill()}
        f, lk = tap1.figures(_m(keeps), holds)
        assert f["loop_delay_ps"] == pytest.approx(300)
        assert f["loop_delay_ui"] == pytest.approx(300 * PS / UI)
        assert f["loop_delay_all_ui"] == pytest.approx(400 * PS / UI)
        assert f["loop_delay_small_ui"] == pytest.approx(250 * PS / UI)
        assert f["loop_delay_lane_ui"] == pytest.approx(300 * PS / UI)
        assert lk[:2] == ("odd", "down")
        assert f["data_mv"] == pytest.approx(100) and f["data_small_mv"] == pytest.approx(40)
        assert f["data_offset_ps"] == pytest.approx(-3)
        assert f["tap1_step_mv"] == pytest.approx(48)
        assert f["keep_even_ps"] == pytest.approx(35) and f["keep_odd_ps"] == pytest.approx(10)
        assert f["hold_even_ps"] == pytest.approx(20) and f["hold_odd_ps"] == pytest.approx(0)
        assert f["keep_ps"] == pytest.approx(10)
        assert f["keep_nominal_ps"] == pytest.approx(70)
        # per latch: even 35 - 20 = 15, odd 10 - 0 = 10
        assert f["hold_margin_ps"] == pytest.approx(10)
        assert f["hold_res_ps"] == pytest.approx(3)
        assert f["hold_fuzz_ps"] == pytest.approx(4)
        c = tap1.clock_limits(keeps, _opens(keeps), {"even": 20 * PS, "odd": 0.0}, _m(keeps)["settings"])
        for k in ("skew_limit_ps", "duty_limit_pct", "skew_slope_even", "duty_slope_odd_ps_pct", "flip_odd_ps"):
            assert f[k] == pytest.approx(c[k])
    holds2 = dict(holds)
    holds2[("odd", "up")] = (15 * PS, 1 * PS, 0.0)          # odd latch: 10 - 15 = -5 (negative kept)
    f, _ = tap1.figures(_m({**_fill(), **k1}), holds2)
    assert f["hold_margin_ps"] == pytest.approx(-5)
    holds3 = dict(holds)
    holds3[("even", "down")] = (28 * PS, 1 * PS, 0.0)       # even latch: 35 - 28 = 7 (odd 10)
    f, _ = tap1.figures(_m({**_fill(), **k2}), holds3)
    assert f["hold_margin_ps"] == pytest.approx(7)


def test_figures_fail_without_measurements():
    with pytest.raises(tap1.MeasureError):
        tap1.figures(_m({}), {k: (0.0, 1e-12, 0.0) for k in tap1.KINDS})


# ---------------------------------------------------------------- files and codes

def test_read_wrdata_good():
    d = tap1.read_wrdata(CASES / "wrdata_good.txt", ["a_c0", "a_sep"])
    assert d["time"][-1] == pytest.approx(2e-12)
    assert d["a_sep"] == pytest.approx([1.0, 1.1, 1.2])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_truncated.txt", "wrdata_header.txt",
                                  "wrdata_short.txt", "no_such_file.txt"])
def test_read_wrdata_bad(name):
    with pytest.raises(tap1.MeasureError):
        tap1.read_wrdata(CASES / name, ["a_c0", "a_sep"])


def test_code_pins():
    assert tap1.code_pins(22, 7) == [0, 1, 1, 0, 1, 0, 0]
    assert tap1.code_pins(-5, 7) == [1, 0, 1, 0, 0, 0, 1]
    assert tap1.code_pins(11, 6) == [1, 1, 0, 1, 0, 0]
    with pytest.raises(ValueError):
        tap1.code_pins(64, 7)


def test_main_schedule_covers_every_case():
    periods, bits, amps, seg, combos, usable = tap1.main_schedule()
    assert len(set(combos)) == 9 and combos[0] == combos[1] == (0.0, 0.5)
    assert len(periods) * 2 == len(bits) == len(amps) == len(seg) == len(usable)
    hard, keep = {0: set(), 1: set()}, set()
    for i in range(2, len(bits)):
        if not usable[i]:
            continue
        assert periods[i // 2] == combos[seg[i]]
        lat, dirn = ("even" if i % 2 == 0 else "odd"), ("up" if bits[i] else "down")
        if seg[i] in hard and bits[i] != bits[i - 2] and bits[i - 1] == bits[i - 2]:
            hard[seg[i]].add((lat, dirn))
        if bits[i] != bits[i - 1]:
            keep.add((lat, dirn, combos[seg[i]]))
    assert len(hard[0]) == 4 and len(hard[1]) == 4
    assert len(keep) == 36
    assert {amps[i] for i in range(len(bits)) if seg[i] == 0} == {tap1.AMP_SMALL}
    assert {amps[i] for i in range(len(bits)) if seg[i] >= 1} == {tap1.AMP}
    # the first edge of every clock setting is not used (its other clock comes from the last setting)
    for i in range(1, len(bits)):
        if seg[i] != seg[i - 1]:
            assert not usable[i]


def test_data_transitions_halfway_and_amplitudes():
    levels, times = tap1.data_transitions([0, 1, 1, 0], 0.4e-9, [0.1, 0.1, 0.2, 0.2])
    assert levels == pytest.approx([-0.1, 0.1, 0.2, -0.2])
    assert times == pytest.approx([tap1.T0 + k * tap1.UI + 0.4e-9 for k in range(3)])


def test_clock_edges_skew_and_duty():
    e = tap1.clock_edges([(0.0, 0.5), (-2e-11, 0.47)], 1e-9)
    r0, f0 = e["ck0"]
    r1, f1 = e["ck180"]
    assert f0[1] - r0[1] == pytest.approx(0.47 * tap1.T)
    assert r1[1] - r0[1] == pytest.approx(tap1.T / 2 - 2e-11)
    assert r1[0] - r0[0] == pytest.approx(tap1.T / 2)


def _hold_waves(tests, periods, outs, zs, vdd=1.2, buf=0.17e-9):
    """Synthetic waveforms of a hold run: clocks at the EMF edges + buf, each tested latch's input
    crossing zero z after its edge, its output at the read given by outs."""
    t = grid(0, tap1.edge_emf(tests[-1][0], periods) + 1.2e-9, 1e-12)
    ck = tap1.clock_edges(periods, tap1.T0)
    d = {"time": t}
    for name, ph in (("a_c0", "ck0"), ("a_c180", "ck180")):
        v = np.zeros_like(t)
        for r, f in zip(*ck[ph]):
            v += 0.5 * (np.tanh(5.6e10 * (t - r - buf)) - np.tanh(5.6e10 * (t - f - buf)))
        d[name] = vdd * v
    for k in ("sep", "sen", "sop", "son", "lep", "len", "lop", "lon"):
        d[f"a_{k}"] = np.zeros_like(t)
    for (i, kind, tau), out, z in zip(tests, outs, zs):
        te = tap1.edge_emf(i, periods) + buf
        s = 1 if kind[1] == "up" else -1
        win = (t > te - 0.6 * UI) & (t < te + UI)
        side = "e" if kind[0] == "even" else "o"
        vin = np.where(t < te + z, -s * 0.1, s * 0.1)
        d[f"a_s{side}p"] = np.where(win, vin / 2, d[f"a_s{side}p"])
        d[f"a_s{side}n"] = np.where(win, -vin / 2, d[f"a_s{side}n"])
        d[f"a_l{side}p"] = np.where(win & (t > te + 0.5 * UI), out / 2, d[f"a_l{side}p"])
        d[f"a_l{side}n"] = np.where(win & (t > te + 0.5 * UI), -out / 2, d[f"a_l{side}n"])
    return d


def test_measure_hold_outcomes_and_crossings():
    taus = {k: [0.2e-9] for k in tap1.KINDS}
    periods, levels, times, tests = tap1.hold_schedule(taus, 0.4e-9)
    kinds = [k for _, k, _ in tests]
    assert kinds == tap1.KINDS
    # even up: decided 1 (changed); even down: decided 1 (kept); odd up: undecided, its old
    # decision's side (counted changed); odd down: decided 0 (changed)
    outs = [0.3, 0.3, -0.02, -0.3]
    zs = [12 * PS, -8 * PS, 20 * PS, 5 * PS]
    got = tap1.measure_hold(_hold_waves(tests, periods, outs, zs), 1.2, periods, tests)
    assert [g[0] for g in got] == kinds
    assert [g[2] for g in got] == [True, False, True, True]
    for g, z in zip(got, zs):
        assert g[1] == pytest.approx(z, abs=1.5 * PS)


# ---------------------------------------------------------------- the main run, end to end (synthetic)

def _main_waves(buf=170e-12, dsum=96e-12, C=0.025, A=0.1, ramp=5e-12, dep=40e-12, vdd=1.2):
    """Synthetic waveforms of the main run: clocks from the schedule's EMF edges + buf; copy b's summer
    outputs carry the data (A) only, crossing zero dsum after each data transition; copy a adds a tap-one
    correction C that steps ramp-fast L_i after each latch edge at the other summer and, where the other
    latch's held decision differs from the bit sampled, leaves over dep from K_i after that latch's
    clock falls. Returns (waves, schedule, {i: L_i}, {i: K_i}, t_open per edge)."""
    periods, bits, amps, seg, combos, usable = tap1.main_schedule()
    lag = tap1.BUF_EST["tt"] + 0.5 * UI - tap1.SUM_EST["tt"] + tap1.EDGE_CLEAR
    levels, times = tap1.data_transitions(bits, lag, amps)
    n = len(bits)
    t = np.arange(0, tap1.T0 + len(periods) * tap1.T + 0.4e-9, 1e-12)
    ck = tap1.clock_edges(periods, tap1.T0)
    d = {"time": t}
    for ph in ("c0", "c180"):
        v = np.zeros_like(t)
        for r, f in zip(*ck["ck" + ph[1:]]):
            v += 0.5 * (np.tanh(5.6e10 * (t - r - buf)) - np.tanh(5.6e10 * (t - f - buf)))
        d[f"a_{ph}"] = d[f"b_{ph}"] = vdd * v
    te = np.array([tap1.edge_emf(i, periods) + buf for i in range(n)])
    falls = {"c0": np.array(ck["ck0"][1]) + buf, "c180": np.array(ck["ck180"][1]) + buf}
    # data at the summer outputs (copy b), levels switching at the transitions + dsum
    x = np.full_like(t, levels[0] / tap1.AMP * A)
    for tt, lv in zip(times, levels[1:]):
        w = np.clip((t - tt - dsum + 20e-12) / 40e-12, 0, 1)
        x = np.where(t >= tt + dsum - 20e-12, x + (lv / tap1.AMP * A - x) * w, x)
    L = {i: (80 + 3 * (i % 7)) * 1e-12 for i in range(n)}
    K = {i: (30 + 2 * (i % 5)) * 1e-12 for i in range(n)}
    corr = {0: np.zeros_like(t), 1: np.zeros_like(t)}          # correction at the even (0) / odd (1) summer
    t_open = {}
    for i in range(n):
        s_i = 2 * bits[i] - 1
        tgt = corr[1 - i % 2]                                   # latch i feeds the other summer
        k = t >= te[i] + L[i]
        w = np.clip((t[k] - te[i] - L[i]) / ramp, 0, 1)
        tgt[k] = -C * s_i * w + tgt[k] * (1 - w)
        if i >= 1 and bits[i] != bits[i - 1]:
            other = falls["c180" if i % 2 == 0 else "c0"]
            to = other[np.argmin(np.abs(other - te[i]))]
            t_open[i] = to
            own = corr[i % 2]
            k = (t >= to + K[i]) & (t < te[i] + L[i] + 1 * UI)
            w = np.clip((t[k] - to - K[i]) / dep, 0, 1)
            own[k] = own[k] * (1 - w) + (-C * s_i) * w
    for s in ("e", "o"):
        c = corr[0 if s == "e" else 1]
        d[f"b_s{s}p"], d[f"b_s{s}n"] = x / 2, -x / 2
        d[f"a_s{s}p"], d[f"a_s{s}n"] = (x + c) / 2, -(x + c) / 2
    for x_ in ("a", "b"):
        for s, par in (("e", 0), ("o", 1)):
            out = np.zeros_like(t)
            for i in range(par, n, 2):
                out = np.where(t >= te[i] + 30e-12, 0.3 * (2 * bits[i] - 1), out)
            d[f"{x_}_l{s}p"], d[f"{x_}_l{s}n"] = out / 2, -out / 2
    return d, (periods, bits, amps, seg, combos, usable, times), L, K, t_open, te


def test_measure_main_end_to_end():
    d, sch, L, K, t_open, te = _main_waves()
    periods, bits, amps, seg, combos, usable, times = sch
    m = tap1.measure_main(d, 1.2, periods, bits, amps, seg, combos, usable, times)
    # loop delays: the step's 90 % point, L + 0.9 x 5 ps after the edge, at the right edges only
    assert len(m["loops"]) >= 4 and len(m["loops_small"]) >= 4
    for k, v in list(m["loops"].items()) + list(m["loops_small"].items()):
        i = k[3]
        assert k[0] == ("even" if i % 2 == 0 else "odd") and k[1] == ("up" if bits[i] else "down")
        assert bits[i] != bits[i - 2] and bits[i - 1] == bits[i - 2]
        assert v == pytest.approx(L[i] + 4.5e-12, abs=0.6e-12)
    assert m["steps"] == pytest.approx([0.05] * len(m["steps"]), rel=0.01)
    # keep times: 90 % of the held value is left 2 ps after K past the other latch's falling clock
    assert len({k[:3] for k in m["keeps"]}) == 36
    for k, v in m["keeps"].items():
        i = k[3]
        assert v == pytest.approx(t_open[i] + K[i] + 2e-12 - te[i], abs=0.6e-12)
    assert m["data"] == pytest.approx(0.1, rel=0.01)
    assert m["data_small"] == pytest.approx(0.1 * tap1.AMP_SMALL / tap1.AMP, rel=0.01)
    assert m["buf"] == pytest.approx(170e-12, abs=0.5e-12)
    assert m["dsum"] == pytest.approx(96e-12, abs=1e-12)
    # placed halfway: the synthetic data cross 96 ps after the transitions, the clocks 170 ps after the EMF
    want = (tap1.BUF_EST["tt"] - 170e-12) + (96e-12 - tap1.SUM_EST["tt"]) + tap1.EDGE_CLEAR
    assert m["offset"] == pytest.approx(want, abs=1e-12)
    # clock limits from these keep times: the other latch's clock fall moves with skew (+ for the even
    # latch, whose other clock c180 is the skewed one; - for the odd) and with duty (T / 100 a %)
    assert m["settings"] == sorted(set(combos))
    assert set(m["opens"]) == set(m["keeps"])
    for k, v in m["opens"].items():
        assert v == pytest.approx(t_open[k[3]] - te[k[3]], abs=0.5e-12)
    c = tap1.clock_limits(m["keeps"], m["opens"], {"even": 0.0, "odd": 0.0}, m["settings"])
    assert c["skew_slope_even"] == pytest.approx(1.0, abs=0.02)
    assert c["skew_slope_odd"] == pytest.approx(-1.0, abs=0.02)
    assert c["duty_slope_even_ps_pct"] == pytest.approx(tap1.T * 1e12 / 100, abs=0.2)
    assert c["duty_slope_odd_ps_pct"] == pytest.approx(tap1.T * 1e12 / 100, abs=0.2)
    for lat, par in (("even", 0), ("odd", 1)):
        want = min(K[k[3]] for k in m["keeps"] if k[0] == lat) + 2e-12
        assert c[f"flip_{lat}_ps"] == pytest.approx(want * 1e12, abs=0.6)


def test_measure_main_catches_a_wrong_decision():
    d, sch, L, K, t_open, te = _main_waves()
    periods, bits, amps, seg, combos, usable, times = sch
    i = 20
    k = (d["time"] > te[i] + 0.5 * UI) & (d["time"] < te[i] + UI)
    d["b_lep"] = np.where(k, -d["b_lep"], d["b_lep"])
    with pytest.raises(tap1.MeasureError):
        tap1.measure_main(d, 1.2, periods, bits, amps, seg, combos, usable, times)


# ---------------------------------------------------------------- clock limits (skew, duty)

SETTINGS = [(sk, du) for sk in tap1.SKEWS for du in tap1.DUTIES]


def _cases(lat, o0, ks, kd_pct, flip, extra=30 * PS, base=0):
    """(keeps, opens) of one latch on every swept setting: the other latch opens o0 + ks x skew +
    kd_pct (ps/%) x (duty - 50 %) after the edge, and the correction leaves flip after that for 'up'
    and flip + extra for 'down'."""
    keeps, opens = {}, {}
    for j, (sk, du) in enumerate(SETTINGS):
        o = o0 + ks * sk + kd_pct * PS * (du - 0.5) * 100
        for n, (dirn, f) in enumerate((("up", flip), ("down", flip + extra))):
            k = (lat, dirn, (sk, du), base + 2 * j + n)
            keeps[k], opens[k] = o + f, o
    return keeps, opens


def _both(even, odd):
    ke, oe = _cases("even", *even)
    ko, oo = _cases("odd", *odd)
    return {**ke, **ko}, {**oe, **oo}


def test_clock_limits_known_answer_and_slopes():
    keeps, opens = _both((0.0, 1.0, 13.0, 150 * PS), (-10 * PS, -0.9, 12.0, 150 * PS))
    hold = {"even": 20 * PS, "odd": 30 * PS}
    c = tap1.clock_limits(keeps, opens, hold, SETTINGS)
    # model margins at skew 0, duty 50 %: even 0 + 150 - 20 = 130 ps, odd -10 + 150 - 30 = 110 ps
    assert c["margin0_even_ps"] == pytest.approx(130) and c["margin0_odd_ps"] == pytest.approx(110)
    assert c["flip_even_ps"] == pytest.approx(150) and c["flip_odd_ps"] == pytest.approx(150)
    assert c["skew_slope_even"] == pytest.approx(1.0) and c["skew_slope_odd"] == pytest.approx(-0.9)
    assert c["duty_slope_even_ps_pct"] == pytest.approx(13.0)
    assert c["duty_slope_odd_ps_pct"] == pytest.approx(12.0)
    # skew with duty within +-3 %: even (130 - 39) / 1 = 91, odd (110 - 36) / 0.9 = 82.2
    assert c["skew_limit_ps"] == pytest.approx(74 / 0.9)
    # duty with skew within +-20 ps: even (130 - 20) / 13 = 8.46, odd (110 - 18) / 12 = 7.67
    assert c["duty_limit_pct"] == pytest.approx(92 / 12)
    assert c["clock_fit_rms_ps"] == pytest.approx(0, abs=1e-6)


def test_clock_limits_shortest_flip_counts_longer_keeps_do_not():
    keeps, opens = _both((0.0, 1.0, 13.0, 150 * PS), (0.0, -1.0, 13.0, 150 * PS))
    hold = {"even": 10 * PS, "odd": 10 * PS}
    ref = tap1.clock_limits(keeps, opens, hold, SETTINGS)
    assert ref["skew_limit_ps"] == pytest.approx(140 - 39)
    # keeps that wait 200 ps longer at three settings (the other latch's input late): no change
    k2 = dict(keeps)
    for k in k2:
        if k[0] == "even" and k[2][1] == 0.53:
            k2[k] += 200 * PS
    assert tap1.clock_limits(k2, opens, hold, SETTINGS) == pytest.approx(ref)
    # one case 25 ps shorter after the opening: the whole even model drops by 25 ps
    k3 = dict(keeps)
    k3[("even", "up", (0.0, 0.5), 8)] -= 25 * PS
    c = tap1.clock_limits(k3, opens, hold, SETTINGS)
    assert c["flip_even_ps"] == pytest.approx(125)
    assert c["skew_limit_ps"] == pytest.approx(115 - 39)
    assert c["duty_limit_pct"] == pytest.approx((115 - 20) / 13)


def test_clock_limits_worst_latch_in_both_orders():
    # the even latch binds here (small margin); dict order reversed gives the same
    keeps, opens = _both((0.0, 1.0, 13.0, 60 * PS), (0.0, -1.0, 13.0, 200 * PS))
    hold = {"even": 10 * PS, "odd": 10 * PS}
    a = tap1.clock_limits(keeps, opens, hold, SETTINGS)
    rk = dict(reversed(list(keeps.items())))
    ro = dict(reversed(list(opens.items())))
    b = tap1.clock_limits(rk, ro, dict(reversed(list(hold.items()))), list(reversed(SETTINGS)))
    assert a == pytest.approx(b)
    assert a["skew_limit_ps"] == pytest.approx(50 - 39)
    assert a["duty_limit_pct"] == pytest.approx(30 / 13)
    # the latches' roles swapped: the odd latch binds, the same limits
    sw = lambda d: {("odd" if k[0] == "even" else "even",) + k[1:]: v for k, v in d.items()}
    c = tap1.clock_limits(sw(keeps), sw(opens), hold, SETTINGS)
    assert c["skew_limit_ps"] == pytest.approx(11) and c["duty_limit_pct"] == pytest.approx(30 / 13)
    # a longer hold time on the binding latch lowers the limits; on the other it does not
    d = tap1.clock_limits(keeps, opens, {"even": 20 * PS, "odd": 10 * PS}, SETTINGS)
    assert d["skew_limit_ps"] == pytest.approx(1.0)
    e = tap1.clock_limits(keeps, opens, {"even": 10 * PS, "odd": 20 * PS}, SETTINGS)
    assert e["skew_limit_ps"] == pytest.approx(11)


def test_clock_limits_sign_of_the_skew_slope():
    # an opening that moves against the skew (the odd latch's, or a swapped clock) gives a negative slope
    keeps, opens = _both((0.0, -1.0, 13.0, 150 * PS), (0.0, 1.0, 13.0, 150 * PS))
    c = tap1.clock_limits(keeps, opens, {"even": 0.0, "odd": 0.0}, SETTINGS)
    assert c["skew_slope_even"] == pytest.approx(-1.0) and c["skew_slope_odd"] == pytest.approx(1.0)


def test_clock_limits_negative_when_short_and_noisy_fit():
    keeps, opens = _both((0.0, 1.0, 13.0, 50 * PS), (0.0, -1.0, 13.0, 200 * PS))
    c = tap1.clock_limits(keeps, opens, {"even": 10 * PS, "odd": 10 * PS}, SETTINGS)
    assert c["skew_limit_ps"] == pytest.approx(40 - 39)
    c = tap1.clock_limits(keeps, opens, {"even": 20 * PS, "odd": 10 * PS}, SETTINGS)
    assert c["skew_limit_ps"] == pytest.approx(30 - 39)          # short already at 47 % duty
    o2 = dict(opens)
    o2[("even", "up", (0.0, 0.5), 8)] += 9 * PS                  # one opening off the plane
    k2 = {k: v + (9 * PS if k == ("even", "up", (0.0, 0.5), 8) else 0.0) for k, v in keeps.items()}
    c2 = tap1.clock_limits(k2, o2, {"even": 10 * PS, "odd": 10 * PS}, SETTINGS)
    assert c2["clock_fit_rms_ps"] > 1.0


def test_clock_limits_fail_on_missing_or_flat_input():
    keeps, opens = _both((0.0, 1.0, 13.0, 150 * PS), (0.0, -1.0, 13.0, 150 * PS))
    hold = {"even": 20 * PS, "odd": 30 * PS}
    drop = lambda d: {k: v for k, v in d.items() if not (k[0] == "odd" and k[2] == (20e-12, 0.53))}
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(drop(keeps), drop(opens), hold, SETTINGS)   # one setting of one latch missing
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(keeps, drop(opens), hold, SETTINGS)         # openings of fewer cases
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(keeps, opens, {"even": 20 * PS}, SETTINGS)  # no hold time of the odd latch
    ev = lambda d: {k: v for k, v in d.items() if k[0] == "even"}
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(ev(keeps), ev(opens), hold, SETTINGS)       # no odd latch at all
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(keeps, opens, hold, SETTINGS[:-1])          # a keep at an unswept setting
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(keeps, opens, hold, [(0.0, 0.5), (0.0, 0.47)])   # one skew only
    k, o = _both((0.0, 0.0, 13.0, 150 * PS), (0.0, -1.0, 13.0, 150 * PS))
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(k, o, hold, SETTINGS)                       # opening does not follow the skew
    k, o = _both((0.0, 1.0, 13.0, 150 * PS), (0.0, -1.0, 0.0, 150 * PS))
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits(k, o, hold, SETTINGS)                       # nor the duty
    with pytest.raises(tap1.MeasureError):
        tap1.clock_limits({}, {}, hold, SETTINGS)
