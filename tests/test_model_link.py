"""Tests of the link model (model/): pulse cursors, DFE, noise, frequency offset, edges, worst picks,
parameter files. Synthetic parameter sets with known answers come from model/synthetic.py."""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
from model.params import load_params, save_params, ParamsError, params_to_dict, UI_S  # noqa: E402
from model.link import LinkModel, Impairments, PRBS7  # noqa: E402
from model.pulse import Pulse, received_v, best_sampling_offset_s  # noqa: E402
from model.synthetic import make_params, phase_for_offset  # noqa: E402
from model import ber as mber  # noqa: E402
from model import eye as meye  # noqa: E402

UI = UI_S
ZERO = dict(t1=0, t2=0, t3=0, offe=0, offo=0, th=0)
H = {-1: 0.010, 0: 0.200, 1: 0.060, 2: -0.025, 3: 0.012}


def run_words(m, codes, phase, n, quiet=False):
    ws = [m.next_word(codes, phase, quiet) for _ in range(n)]
    return ws


# ---------------------------------------------------------------- pulse

def test_known_pulse_gives_its_cursors():
    p = make_params(H, tau_s=0.4 * UI)
    pu = Pulse(p.pulse_wiener_in_v, p.pulse_t0_s, p.pulse_dt_s, UI)
    ks = [-1, 0, 1, 2, 3, 4]
    got = pu.cursors_v(0.4 * UI, ks)
    assert got == pytest.approx([H.get(k, 0.0) for k in ks], abs=1e-6)
    # half a UI later the triangles give the mean of neighbours
    assert pu.cursors_v(0.9 * UI, [0])[0] == pytest.approx(0.5 * (H[0] + H[1]), abs=1e-6)


def test_received_is_the_sum_of_shifted_pulses():
    p = make_params(H, tau_s=0.5 * UI)
    pu = Pulse(p.pulse_wiener_in_v, p.pulse_t0_s, p.pulse_dt_s, UI)
    a = np.array([1, -1, -1, 1, 1, -1, 1, 1, -1, -1], float)
    n = 6
    t = n * UI + 0.5 * UI
    want = sum(H.get(n - k, 0.0) * a[k] for k in range(len(a)))
    assert received_v(pu, a, 0, [t])[0] == pytest.approx(want, abs=1e-9)


def test_best_sampling_offset_finds_the_peak():
    p = make_params({0: 0.2, 1: 0.05, 4: 0.03}, tau_s=0.3 * UI)
    pu = Pulse(p.pulse_wiener_in_v, p.pulse_t0_s, p.pulse_dt_s, UI)
    tau, h = best_sampling_offset_s(pu)
    assert tau == pytest.approx(0.3 * UI, abs=UI / 200)
    assert h == pytest.approx(2 * (0.2 - 0.03), abs=1e-3)     # cursor 4 is not a tap


# ---------------------------------------------------------------- DFE

def dfe_values(codes, phase, n=20, h=H):
    p = make_params(h, tau_s=0.5 * UI)
    m = LinkModel(p, Impairments(noise=False), seed=3)
    out = []
    for w in run_words(m, dict(ZERO, **codes), phase, n)[4:]:
        out += m.last_summer_v()[0]
    return np.array(out)


def test_dfe_with_exact_taps_removes_them():
    ph, _ = phase_for_offset(0.5 * UI)
    # LSB 1 mV: codes equal to the cursors in mV
    v = dfe_values(dict(t1=60, t2=-25, t3=12), ph)
    # left: the main cursor and the pre-cursor (not a tap)
    assert np.max(np.abs(np.abs(v) - H[0])) <= H[-1] + 1e-4
    assert np.min(np.abs(v)) >= H[0] - H[-1] - 1e-4
    v0 = dfe_values({}, ph)
    isi = H[-1] + H[1] + abs(H[2]) + H[3]
    assert np.min(np.abs(v0)) == pytest.approx(H[0] - isi, abs=1e-4)
    # a tap of the wrong sign doubles its cursor
    vw = dfe_values(dict(t1=-60, t2=-25, t3=12), ph)
    assert np.min(np.abs(vw)) == pytest.approx(H[0] - H[-1] - 2 * H[1], abs=1e-4)


def test_offset_dac_sign_lowers_the_output():
    p = make_params({0: 0.2}, tau_s=0.5 * UI)
    ph, _ = phase_for_offset(0.5 * UI)
    m = LinkModel(p, Impairments(noise=False), seed=1)
    run_words(m, dict(ZERO, offe=30), ph, 2, quiet=True)
    m.next_word(dict(ZERO, offe=30), ph, True)
    v = np.array(m.last_summer_v()[0])
    assert v[0::2] == pytest.approx(-0.030, abs=1e-6)      # even path lowered by 30 LSB of 1 mV
    assert v[1::2] == pytest.approx(0.0, abs=1e-6)


def test_quiet_holds_the_input_at_common_mode():
    p = make_params(H, tau_s=0.5 * UI)
    ph, _ = phase_for_offset(0.5 * UI)
    m = LinkModel(p, Impairments(noise=False, input_offset_mv=5.0), seed=1)
    run_words(m, ZERO, ph, 6, quiet=True)
    v = np.array(m.last_summer_v()[0])
    assert v == pytest.approx(0.005, abs=1e-9)


def test_words_follow_the_prbs_in_time_order():
    p = make_params(H, tau_s=0.5 * UI)
    ph, _ = phase_for_offset(0.5 * UI)
    m = LinkModel(p, Impairments(noise=False), seed=1)
    d = []
    for w in run_words(m, dict(ZERO, t1=60, t2=-25, t3=12), ph, 40):
        d += w.d
    d = np.array(d[16:])
    ref = np.resize(PRBS7, 127 + len(d))
    offs = [o for o in range(127) if np.array_equal(d, ref[o:o + len(d)])]
    assert len(offs) == 1


# ---------------------------------------------------------------- noise and error rate

def test_gaussian_noise_error_rate_equals_q():
    sigma_mv, h0 = 50.0, 0.1            # x = h0 / sigma = 2
    p = make_params({0: h0}, tau_s=0.5 * UI, noise_sigma_mv=sigma_mv)
    ph, _ = phase_for_offset(0.5 * UI)
    m = LinkModel(p, Impairments(noise=True), seed=11)
    d = []
    for w in run_words(m, ZERO, ph, 5000):
        d += w.d
    d = np.array(d[16:])
    ref = np.resize(PRBS7, 127 + len(d))
    errs = min(int(np.sum(d != ref[o:o + len(d)])) for o in range(127))
    q = norm.sf(2.0)
    n = len(d)
    assert abs(errs / n - q) < 4 * math.sqrt(q * (1 - q) / n)
    assert errs / n > 0.6 * q            # not half of it (factor 2 would fail)


def test_ber_estimate_equals_closed_form():
    sigma_mv, h0 = 10.0, 0.05            # x = 5
    p = make_params({0: h0}, tau_s=0.5 * UI, noise_sigma_mv=sigma_mv)
    b = mber.ber_log10(p, ZERO, np.zeros(100), rj_ui_rms=0.0, residual_offset_mv=0.0)
    assert b == pytest.approx(math.log10(norm.sf(5.0)), abs=0.01)
    # a residual offset of 10 mV: the worse sign, x = 4
    b2 = mber.ber_log10(p, ZERO, np.zeros(100), rj_ui_rms=0.0, residual_offset_mv=10.0)
    assert b2 == pytest.approx(math.log10(0.5 * (norm.sf(4.0) + norm.sf(6.0))), abs=0.01)


def test_ber_phase_error_moves_the_instant():
    p = make_params({0: 0.1}, tau_s=0.5 * UI, noise_sigma_mv=10.0)
    # a phase error of e = 0.25 UI: the bit's triangle gives 0.075, its neighbour's +-0.025, so half
    # the patterns have x = 5 and half x = 10
    b = mber.ber_log10(p, ZERO, np.full(50, 0.25), rj_ui_rms=0.0, residual_offset_mv=0.0)
    assert b == pytest.approx(math.log10(0.5 * (norm.sf(5.0) + norm.sf(10.0))), abs=0.01)
    b0 = mber.ber_log10(p, ZERO, np.full(50, -0.25), rj_ui_rms=0.0, residual_offset_mv=0.0)
    assert b0 == pytest.approx(b, abs=0.01)


def test_residual_offsets_follow_the_seed_and_codes():
    p = make_params({0: 0.1}, noise_sigma_mv=1.0, offsets_sigma_mv=18.0)
    m = LinkModel(p, None, seed=5)
    r = mber.residual_offsets_mv(p, dict(ZERO, offe=7, offo=-3), seed=5)
    assert r["even"] == pytest.approx(m.off["data_even"] * 1e3 - 7.0)
    assert r["odd"] == pytest.approx(m.off["data_odd"] * 1e3 + 3.0)


def test_ber_rejects_bad_phase_errors():
    p = make_params({0: 0.1}, noise_sigma_mv=10.0)
    with pytest.raises(ValueError):
        mber.ber_log10(p, ZERO, [], 0.01)
    with pytest.raises(ValueError):
        mber.ber_log10(p, ZERO, [0.0, float("nan")], 0.01)


# ---------------------------------------------------------------- clocks

def test_frequency_offset_moves_the_phase_at_its_rate():
    ppm = 500.0
    p = make_params({0: 0.2}, tau_s=0.5 * UI)
    ph, _ = phase_for_offset(0.5 * UI)
    m = LinkModel(p, Impairments(noise=False, ppm=ppm), seed=1)
    e = []
    for _ in range(100):
        m.next_word(ZERO, ph, False)
        e.append(np.mean(m.sampling_phase_error_ui()))
    slope = np.polyfit(np.arange(100), np.unwrap(np.array(e) * 2 * np.pi) / (2 * np.pi), 1)[0]
    # per word 4 clock periods of 2 UI, each longer by 2 UI ppm 1e-6: later by 8 ppm 1e-6 UI
    assert slope == pytest.approx(8 * ppm * 1e-6, rel=0.02)


def test_phase_code_moves_the_instant_later():
    p = make_params({0: 0.2}, tau_s=0.5 * UI)
    e = []
    for ph in (10, 11, 12):
        m = LinkModel(p, Impairments(noise=False), seed=1)
        m.next_word(ZERO, ph, False)
        e.append(m.sampling_phase_error_ui()[0])
    assert np.diff(e) == pytest.approx([1 / 64, 1 / 64], abs=1e-9)


def test_phase_wrap_is_one_step():
    p = make_params({0: 0.2}, tau_s=0.5 * UI)
    m = LinkModel(p, Impairments(noise=False), seed=1)
    m.next_word(ZERO, 127, False)
    t0 = m.last_summer_v()[2][0]
    m.next_word(ZERO, 0, False)
    t1 = m.last_summer_v()[2][0]
    assert t1 - t0 == pytest.approx(8 * UI + UI / 64, abs=1e-15)


def test_edge_decisions_of_a_known_transition():
    # a slow pulse: the edge sample half a UI after the data instant sees the crossing between bits
    h = {0: 0.2}
    p = make_params(h, tau_s=0.5 * UI)
    for shift_ui, expect_first in ((-0.1, True), (0.1, False)):
        ph, _ = phase_for_offset((0.5 + shift_ui) * UI)
        m = LinkModel(p, Impairments(noise=False), seed=1)
        ws = run_words(m, ZERO, ph, 30)
        n_tr = 0
        for w in ws[2:]:
            for k in range(7):
                if w.d[k] != w.d[k + 1]:
                    n_tr += 1
                    # early clock: the edge sample still shows bit k; late: already bit k+1
                    assert w.e[k] == (w.d[k] if expect_first else w.d[k + 1])
        assert n_tr > 50


# ---------------------------------------------------------------- worst picks

def test_ber_takes_the_worse_phase_in_both_orders():
    p = make_params({0: 0.05}, tau_s=0.5 * UI, noise_sigma_mv=10.0)
    a = mber.ber_log10(p, ZERO, np.zeros(10), 0.0, residual_offset_mv={"even": -10.0, "odd": 0.0})
    b = mber.ber_log10(p, ZERO, np.zeros(10), 0.0, residual_offset_mv={"even": 0.0, "odd": -10.0})
    assert a == pytest.approx(b, abs=1e-9)
    assert a == pytest.approx(math.log10(0.5 * (norm.sf(4.0) + norm.sf(6.0))), abs=0.01)


def test_model_eye_takes_the_worse_summer_in_both_orders():
    base = dict(t1=60, t2=-25, t3=12, th=0, offe=0, offo=0)
    ph, _ = phase_for_offset(0.5 * UI)
    eyes = []
    for late in ("c0", "c180"):
        p = make_params(H, tau_s=0.5 * UI)
        p.clock_delay_s[late] = 0.1 * UI            # that summer is read 0.1 UI off its centre
        eyes.append(meye.model_eye(p, base, ph))
    a, b = eyes
    assert a["even"][0] < a["odd"][0] - 10 and b["odd"][0] < b["even"][0] - 10
    assert a["height_mv"] == pytest.approx(b["height_mv"], abs=1e-6)
    assert a["height_mv"] == pytest.approx(a["even"][0]) and b["height_mv"] == pytest.approx(b["odd"][0])
    assert a["width_ui"] == pytest.approx(min(a["even"][1], a["odd"][1]))
    # the centred summer: ISI left 2 (h0 - |h-1|)
    assert a["odd"][0] == pytest.approx(2 * (H[0] - H[-1]) * 1e3, abs=2.0)


def test_model_eye_width_of_a_triangle():
    p = make_params({0: 0.2}, tau_s=0.5 * UI)
    ph, _ = phase_for_offset(0.5 * UI)
    r = meye.model_eye(p, ZERO, ph)
    assert r["height_mv"] == pytest.approx(400.0, abs=2.0)
    assert r["width_ui"] == pytest.approx(1.0, abs=0.03)


# ---------------------------------------------------------------- parameter files

def test_params_round_trip(tmp_path):
    p = make_params(H)
    f = tmp_path / "p.json"
    save_params(p, f)
    q = load_params(f)
    assert params_to_dict(q) == params_to_dict(p)


def test_missing_params_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_params(tmp_path / "none.json")


@pytest.mark.parametrize("mutate", [
    lambda d: "{not json",
    lambda d: json.dumps(dict(d, noise_sigma_mv="big")),
    lambda d: json.dumps({k: v for k, v in d.items() if k != "tap1_mv"}),
    lambda d: json.dumps(dict(d, extra_key=1)),
    lambda d: json.dumps(dict(d, summer_dc_in_v=d["summer_dc_in_v"][::-1])),
    lambda d: json.dumps(dict(d, clock_delay_s={"c0": 1e-10})),
    lambda d: json.dumps(dict(d, pulse_wiener_in_v=d["pulse_wiener_in_v"][:50])),
    lambda d: json.dumps([1, 2, 3]),
    lambda d: json.dumps(d).replace('"noise_sigma_mv": 0.0', '"noise_sigma_mv": NaN'),
])
def test_garbled_params_file_fails(tmp_path, mutate):
    d = params_to_dict(make_params(H))
    f = tmp_path / "p.json"
    f.write_text(mutate(d))
    with pytest.raises(ParamsError):
        load_params(f)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_parameter_sets_load(corner):
    p = load_params(ROOT / "tests" / "cases" / "model" / f"params_{corner}.json")
    assert p.corner == corner and "_generated_by" not in p.sources
    # made by `make params` (model.blocksim standalone) or copied from a model bench's run folder (while
    # the standalone cell list, lanesim/netlist.py CELLS, lacks rx_clkbuf_d and rx_clkbuf_h)
    assert p.generated_by.startswith(("build/venv/bin/python -m model.blocksim",
                                      "model.blocksim.run_block_sims in the model bench"))


def test_codes_out_of_range_or_other_ctle_fail():
    p = make_params(H)
    m = LinkModel(p, Impairments(noise=False), seed=1)
    with pytest.raises(ValueError):
        m.next_word(dict(ZERO, t2=32), 0, False)
    with pytest.raises(ValueError):
        m.next_word(dict(ZERO, ctle_c=2, ctle_r=3), 0, False)
    with pytest.raises(ValueError):
        m.next_word(ZERO, 128, False)


def test_ber_keeps_the_random_jitter_tail():
    # a lone triangle: the eye closes at +-0.5 UI; with RJ of 0.1 UI rms and little noise the rate is
    # about P(|e| > 0.5 UI) = 2 Q(5) times the share of patterns then wrong (1/4 .. 1/2)
    p = make_params({0: 0.1}, tau_s=0.5 * UI, noise_sigma_mv=0.1)
    b = mber.ber_log10(p, ZERO, np.zeros(100), rj_ui_rms=0.1, residual_offset_mv=0.0)
    assert math.log10(2 * norm.sf(5.0) * 0.2) < b < math.log10(2 * norm.sf(5.0) * 0.6)
    # without the jitter the same eye gives the noise's own Q(1000): far below
    b0 = mber.ber_log10(p, ZERO, np.zeros(100), rj_ui_rms=0.0, residual_offset_mv=0.0)
    assert b0 < -1e4


def test_alexander_votes_of_known_words():
    from model.cdr import alexander_votes
    d = [0, 1, 1, 0, 0, 0, 1, 0]
    early = [0, 1, 1, 1, 0, 0, 1, 0]     # e(k) = d(k) at each transition (k = 0, 2, 5, 6)
    late = [1, 1, 0, 0, 0, 1, 0, 0]      # e(k) = d(k+1)
    assert alexander_votes(None, None, d, early) == 4
    assert alexander_votes(None, None, d, late) == -4
    # across the boundary: previous bit 1 then d[0] = 0 with the previous edge 1: early
    assert alexander_votes(1, 1, d, early) == 5


def test_mismatch_off_gives_the_nominal_offsets_for_every_seed():
    p = make_params(H)
    p.latch_offset_mv = 1.5
    p.data_path_offset_sigma_mv = p.edge_latch_offset_sigma_mv = p.error_latch_offset_sigma_mv = 18.0
    nom = p.latch_offset_mv * 1e-3
    for seed in (1, 2, 7):
        m = LinkModel(p, Impairments(mismatch=False), seed=seed)
        assert all(v == pytest.approx(nom, abs=1e-12) for v in m.off.values())
    a = LinkModel(p, Impairments(mismatch=True), seed=1).off
    b = LinkModel(p, Impairments(mismatch=True), seed=2).off
    assert a["data_even"] != pytest.approx(b["data_even"], abs=1e-6)
    # the draws are made either way: the noise stream after them is the same with and without mismatch
    r1 = LinkModel(p, Impairments(mismatch=False), seed=3).rng.standard_normal(4)
    r2 = LinkModel(p, Impairments(mismatch=True), seed=3).rng.standard_normal(4)
    assert np.allclose(r1, r2)


# ---------------------------------------------------------------- tap one at the edge samples

@pytest.mark.parametrize("s90, s270", [(0.25, 0.75), (0.75, 0.25), (1.0, 1.0)])
def test_edge_sample_sees_the_settled_part_of_tap_one(s90, s270):
    # no input (quiet), so an edge sample is its taps alone:
    #   v_e = -T1 (s d_new + (1 - s) d_old) - T2 d_mid - T3 d_old
    # with d_new the bit just decided, d_mid the bit before, d_old the same latch's previous bit;
    # tap 2 the largest, so the data run 1 1 0 0 ... and every latch changes its decision each period
    p = make_params({0: 0.2})
    p.edge_tap1_settled = dict(c90=s90, c270=s270)
    codes = dict(ZERO, t1=3, t2=20, t3=2)
    T1, T2, T3 = 3e-3, 20e-3, 2e-3
    m = LinkModel(p, Impairments(noise=False), seed=1)
    bits = []
    for _ in range(6):
        w = m.next_word(codes, 0, True)
        vd, ve = m.last_summer_v()[:2]
        bits += [2 * b - 1 for b in w.d]
        n0 = len(bits) - 8
        for k in range(8):
            i = n0 + k
            if i < 2:
                continue
            s = s90 if k % 2 == 0 else s270
            want = -T1 * (s * bits[i] + (1 - s) * bits[i - 2]) - T2 * bits[i - 1] - T3 * bits[i - 2]
            assert ve[k] == pytest.approx(want, abs=1e-12)
    # every latch changed its decision each period, so the settled part entered every edge sample
    assert all(bits[i] == -bits[i - 2] for i in range(2, len(bits)))


def test_settled_parts_out_of_range_or_missing_fail():
    p = make_params({0: 0.2})
    d = params_to_dict(p)
    for bad in ({"c90": 1.6, "c270": 0.8}, {"c90": 0.8, "c270": -0.1}, {"c90": 0.8}, {"c90": "x", "c270": 0.8}):
        d2 = dict(d, edge_tap1_settled=bad)
        from model.params import params_from_dict
        with pytest.raises(ParamsError):
            params_from_dict(d2)


def test_sampling_instants_known_answer_and_worse_of_both():
    from model.link import sampling_instants
    ps = 1e-12
    dl = dict(c0=100 * ps, c90=80 * ps, c180=104 * ps, c270=84 * ps)
    r = sampling_instants(dl, -10 * ps, 30 * ps)
    # midpoint of the edge instants: a_e + (d90 + d270) / 2 = 30 + 82 = 112 ps
    assert r["offset_even_s"] == pytest.approx(-22 * ps)
    assert r["offset_odd_s"] == pytest.approx(-18 * ps)
    assert r["offset_ui"] == pytest.approx(-22 * ps / UI)
    # the other order: the odd instant is now the worse one
    r = sampling_instants(dict(dl, c0=104 * ps, c180=100 * ps), -10 * ps, dict(c90=20 * ps, c270=40 * ps))
    assert r["offset_odd_s"] == pytest.approx(-22 * ps)
    assert r["offset_ui"] == pytest.approx(-22 * ps / UI)
    # late data instants are positive
    assert sampling_instants(dl, 30 * ps, 0.0)["offset_ui"] > 0
