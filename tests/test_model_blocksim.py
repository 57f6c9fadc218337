"""Tests of the block-simulation measurements (model/blocksim.py) on signals with known answers,
and of their failures on missing or garbled input. No ngspice run here."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from model import blocksim as bs  # noqa: E402

UI = bs.UI_S


def rc_step(t, tau):
    return np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)


def test_pulse_from_step_of_a_linear_system():
    # y = sum a_k p(t - k UI) with a = -1 before the step at bit 4, +1 after: p is recovered
    tau = 100e-12
    t = np.arange(0, 30 * UI, 1e-12)
    box = lambda x: rc_step(x, tau) - rc_step(x - UI, tau)          # noqa: E731  (pulse of one symbol)
    y = sum((1.0 if k >= 4 else -1.0) * box(t - k * UI) for k in range(-40, 30))
    p = bs.pulse_from_step(t, y)
    want = box(t - 4 * UI)
    sel = t > 2 * UI
    assert np.max(np.abs(p[sel] - want[sel])) < 3e-3        # linear interpolation at the kinks (1 ps grid)
    assert np.max(p) == pytest.approx(np.max(want), rel=1e-3)


def test_pulse_from_response_of_an_rc():
    # H = 1 / (1 + j f / fc): the symbol's trapezoid (0.8 V, UI, 30 ps edges) through an RC
    fc = 2e9
    tau = 1 / (2 * np.pi * fc)
    f = np.arange(1, 1251) * 20e6
    h = 1 / (1 + 1j * f / fc)
    t = np.arange(-UI, 6 * UI, 1e-12)
    p = bs.pulse_from_response(f, h, 1.0, t)
    # reference: the trapezoid convolved with the RC's impulse response in the time domain
    dt = 1e-12
    tt = np.arange(-UI, 8 * UI, dt)
    e = 30e-12
    x = 0.8 * np.clip(np.minimum((tt + e / 2) / e, (UI + e / 2 - tt) / e), 0, 1)
    g = np.exp(-np.arange(0, 20 * tau, dt) / tau) * dt / tau
    ref = np.convolve(x, g)[:len(tt)]
    r = np.interp(t, tt, ref)
    assert np.max(p) == pytest.approx(np.max(r), rel=0.01)
    assert np.max(np.abs(p - r)) < 0.01 * 0.8
    assert t[np.argmax(p)] == pytest.approx(t[np.argmax(r)], abs=5e-12)


def test_pulse_from_response_needs_a_uniform_grid():
    with pytest.raises(bs.BlockSimError):
        bs.pulse_from_response(np.array([1e6, 2e6, 4e6]), np.ones(3), 1.0, np.zeros(3))


def test_transition_shift_picks_the_split_and_fails_when_mixed():
    d = np.array([-30, -20, -10, 0, 10, 20, 30]) * 1e-12
    ones = np.array([1, 1, 1, 1, 0, 0, 0])
    assert bs.transition_shift_s(d, ones, True) == pytest.approx(5e-12)
    assert bs.transition_shift_s(d[::-1], ones[::-1], True) == pytest.approx(5e-12)
    assert bs.transition_shift_s(d, 1 - ones, False) == pytest.approx(5e-12)
    with pytest.raises(bs.BlockSimError):
        bs.transition_shift_s(d, np.array([1, 0, 1, 0, 1, 0, 1]), True)
    with pytest.raises(bs.BlockSimError):
        bs.transition_shift_s(d, np.ones(7, int), True)       # no transition inside the span


def test_vernier_covers_the_span_for_both_polarities():
    n = 80
    s = bs.vernier_shifts_s(n)
    lo, hi = bs.LATCH_SHIFT_S
    for sub in (s[0::2], s[1::2]):
        assert sub.min() == pytest.approx(lo) or sub.max() == pytest.approx(hi)
        assert np.max(np.diff(np.sort(sub))) <= 2.1 * (hi - lo) / (n - 1)
    assert np.max(np.abs(np.diff(s))) < 0.6 * UI - 1e-15          # neighbours stay 0.4 UI apart


def test_zigzag_crosses_zero_where_planned():
    tc = np.array([1.0, 1.3, 1.7, 2.0]) * 1e-9
    pts = bs.zigzag_points(tc, 0.15)
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0)
    for i, c in enumerate(tc):
        assert np.interp(c, t, v) == pytest.approx(0.0, abs=1e-12)
        sl = np.interp(c + 1e-12, t, v) - np.interp(c - 1e-12, t, v)
        assert (sl > 0) == (i % 2 == 0)


def test_printed_figures_and_missing_measures():
    text = "a = 1.5\n  bb =  -2e-3 \nnoise_total_v = \n"
    assert bs.printed_figures(text, ["a", "bb"]) == {"a": 1.5, "bb": -2e-3}
    with pytest.raises(bs.BlockSimError):
        bs.printed_figures(text, ["noise_total_v"])       # printed without a value: did not run
    with pytest.raises(bs.BlockSimError):
        bs.printed_figures(text, ["c"])


def test_read_table_fails_on_missing_or_garbled(tmp_path):
    f = tmp_path / "x.txt"
    with pytest.raises(bs.BlockSimError):
        bs.read_table(f, ["frequency", "psd"])
    f.write_text(" frequency psd\n 1e6 2e-9\n 2e6 x\n")
    with pytest.raises(bs.BlockSimError):
        bs.read_table(f, ["frequency", "psd"])
    f.write_text(" frequency other\n 1e6 2e-9\n 2e6 3e-9\n")
    with pytest.raises(bs.BlockSimError):
        bs.read_table(f, ["frequency", "psd"])
    f.write_text(" frequency psd\n 1e6 2e-9\n 2e6 3e-9\n")
    assert bs.read_table(f, ["frequency", "psd"])["psd"] == pytest.approx([2e-9, 3e-9])


def test_tx_symbol_spectrum_at_dc_is_the_symbol_area():
    assert abs(bs.tx_symbol_spectrum(np.array([0.0]))[0]) == pytest.approx(0.8 * UI)


def test_missing_header_fails(tmp_path):
    with pytest.raises(bs.BlockSimError):
        bs.Env(tmp_path, tmp_path / "none.spice", tmp_path / "none2.spice", 1.2)


def test_singular_matrix_is_fatal_unless_the_stepping_recovers():
    ok = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node x.a",
          "Warning: Dynamic gmin stepping failed", "Note: Starting source stepping",
          "Note: Source stepping completed", "No. of Data Rows : 10"]
    assert bs.homotopy_warning_recovered(ok, 1)
    bad = ["Warning: singular matrix:  check node x.a", "No. of Data Rows : 10"]
    assert not bs.homotopy_warning_recovered(bad, 0)
    late = ["No. of Data Rows : 10", "Warning: singular matrix:  check node x.a", "Error: aborted"]
    assert not bs.homotopy_warning_recovered(late, 1)


def test_latch_deck_replans_once_on_measured_delays(monkeypatch):
    calls = []

    def fake_pass(env, cm_v, clk, summ):
        calls.append((list(clk), summ))
        if len(calls) == 1:
            raise bs.LatchPlanError("no split", ([230e-12, 220e-12, 240e-12, 225e-12], 75e-12))
        return {"aperture_s": 1e-12}

    monkeypatch.setattr(bs, "_latch_pass", fake_pass)
    r = bs.run_latch(None, 0.9, "slow")
    assert calls[0] == ([bs.CLOCK_DELAY_PRIOR_S["slow"]] * 4, bs.SUMMER_DELAY_PRIOR_S)
    assert calls[1] == ([230e-12, 220e-12, 240e-12, 225e-12], 75e-12)   # per phase, in c0 c90 c180 c270 order
    assert r["replanned"]["summer_delay_s"] == 75e-12


def test_latch_deck_fails_when_the_replanned_vernier_brackets_nothing(monkeypatch):
    def fake_pass(env, cm_v, clk, summ):
        raise bs.LatchPlanError("no split", ([200e-12] * 4, 60e-12))

    monkeypatch.setattr(bs, "_latch_pass", fake_pass)
    with pytest.raises(bs.BlockSimError):
        bs.run_latch(None, 0.9, "tt")


# --- the dfe deck's figures (one netlist: operating points, .dc and the tap transient) ---

def dfe_dc_log(zero=0.001, zero_th=-0.002, off_lsb=-1.1e-3, th_lsb=4.0e-3):
    """A dfe deck log with the DC figures: the offset lowers sep - sen by off_lsb a code, the
    threshold raises the decision level by th_lsb a code."""
    lines = [f"zero_v = {zero}", f"zero_th_v = {zero_th}"]
    for c in bs.SUM_DC_CODES["off"]:
        lines.append(f"off_c{c} = {zero + off_lsb * c}")
    for c in bs.SUM_DC_CODES["th"]:
        lines.append(f"th_c{c} = {zero_th + th_lsb * c}")
    return "\n".join(lines) + "\n"


def write_dfe_dc(d, n=5):
    x = np.linspace(-0.6, 0.6, n)
    rows = "\n".join(f" {v:.6e} {0.5 * v:.6e} {0.4 * v:.6e}" for v in x)
    (d / "dfe_dc.txt").write_text(" v-sweep xe xo\n" + rows + "\n")


def test_dfe_dc_tables_known_and_signed(tmp_path):
    write_dfe_dc(tmp_path)
    r = bs.analyse_dc(tmp_path, dfe_dc_log())
    assert r["off_codes"] == [0] + bs.SUM_DC_CODES["off"]
    # offset: a larger code lowers sep - sen, the table is positive; the reference is zero_v
    assert r["off_mv"][1] == pytest.approx(1.1) and r["off_mv"][-1] == pytest.approx(1.1 * 63)
    # threshold: the table is positive when the decision level rises; the reference is zero_th_v
    assert r["th_mv"][1] == pytest.approx(4.0) and r["th_mv"][4] == pytest.approx(32.0)
    # swapped signs show as negative tables (not folded into magnitudes)
    r2 = bs.analyse_dc(tmp_path, dfe_dc_log(off_lsb=1.1e-3, th_lsb=-4.0e-3))
    assert r2["off_mv"][1] == pytest.approx(-1.1) and r2["th_mv"][1] == pytest.approx(-4.0)
    assert r["dc_even_v"][-1] == pytest.approx(0.3) and r["dc_odd_v"][0] == pytest.approx(-0.24)


def test_dfe_dc_missing_figure_or_table_fails(tmp_path):
    with pytest.raises(bs.BlockSimError):
        bs.analyse_dc(tmp_path, dfe_dc_log())                        # no dfe_dc.txt
    write_dfe_dc(tmp_path)
    text = dfe_dc_log().replace("th_c48", "th_c47")
    with pytest.raises(bs.BlockSimError):
        bs.analyse_dc(tmp_path, text)                                # a measure that did not print
    (tmp_path / "dfe_dc.txt").write_text(" v-sweep xe\n 0 0\n 1 1\n")
    with pytest.raises(bs.BlockSimError):
        bs.analyse_dc(tmp_path, dfe_dc_log())                        # garbled table


def taps_log(wins, lsb=(-1.0e-3, -0.3e-3, -0.25e-3), held=0.5):
    """The dfe deck's transient measures: sep - sen 0.01 V at every reference window, lowered by
    |lsb| a code in each DAC's windows; the held data at `held`."""
    names, lines = [], []
    for i, (k, c, _) in enumerate(wins):
        n = f"w{i}_{k}_c{c}"
        names.append(n)
        v = 0.01 if k == "ref" else 0.01 + {"t1": lsb[0], "t2": lsb[1], "t3": lsb[2]}[k] * c
        lines.append(f"{n} = {v}")
    for n in ("tapdata_t1_v", "tapdata_t2_v", "tapdata_t3_v"):
        names.append(n)
        lines.append(f"{n} = {held}")
    return "\n".join(lines) + "\n", names


def test_dfe_tap_tables_known_and_held_data_checked():
    wins = bs.taps_windows()
    text, names = taps_log(wins)
    r = bs.analyse_taps(text, names, wins)
    assert r["t1_codes"] == [0] + bs.TAP_CODES["t1"]
    assert r["t1_mv"][1] == pytest.approx(1.0) and r["t1_mv"][-1] == pytest.approx(63.0)
    assert r["t2_mv"][-1] == pytest.approx(0.3 * 31) and r["t3_mv"][-1] == pytest.approx(0.25 * 31)
    assert r["t1_ref_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    text, names = taps_log(wins, held=0.1)                           # a held datum that is not a 1
    with pytest.raises(bs.BlockSimError):
        bs.analyse_taps(text, names, wins)
    text, names = taps_log(wins)
    with pytest.raises(bs.BlockSimError):
        bs.analyse_taps(text.replace("tapdata_t3_v", "tapdata_tx_v"), names, wins)


def test_dc_code_sources_give_every_offset_and_threshold_pin_a_source():
    lines = bs.dc_code_sources()
    for pre in ("offe_", "offo_", "th_"):
        for b in range(7):
            assert f"vcode_{pre}{b} s_{pre}{b} 0 dc 0" in lines
            assert f"rcode_{pre}{b} s_{pre}{b} {pre}{b} 1k" in lines
    deck = (ROOT / "benches" / "model_blocks" / "dfe.sp").read_text()
    altered = set(re.findall(r"^alter (vcode_\w+) dc", deck, re.M))
    assert altered and altered <= {ln.split()[0] for ln in lines}    # the deck alters only sources that exist


def test_env_keeps_the_time_of_a_deck_run_twice(tmp_path, monkeypatch):
    h = tmp_path / "h.spice"
    h.write_text("* h\n")
    env = bs.Env(tmp_path, h, h, 1.2)
    monkeypatch.setattr(bs, "DECKS", tmp_path)
    (tmp_path / "x.sp").write_text("* x\n")

    def fake_run(d, env, recovered_homotopy_ok=False):
        (d / "ngspice.log").write_text("done\n")
        return 1.5

    monkeypatch.setattr(bs.ngspice, "run", fake_run)
    env.run("x", [])
    env.run("x", [])
    assert env.cpu_s == {"x": 1.5, "x_run2": 1.5}


# --- the samplers' decision read (latch deck): CML flip-flop outputs and rx_sa CMOS streams ---

def test_decision_read_cml_and_cmos_streams():
    d = {"v(dep)": np.array([0.9, 0.6]), "v(den)": np.array([0.6, 0.9]), "v(ee)": np.array([1.2, 0.0])}
    assert np.allclose(bs.decision_read_v(d, "v(dep)", "v(den)", 1.2), [0.3, -0.3])
    # a CMOS stream against vdd/2: high is a 1, low a 0, at the corner's supply
    assert np.allclose(bs.decision_read_v(d, "v(ee)", None, 1.2), [0.6, -0.6])
    assert np.allclose(bs.decision_read_v(d, "v(ee)", None, 1.14), [0.63, -0.57])
    # the edge samplers read their CMOS streams, the data latches their flip-flop pairs
    reads = {clk: fo for clk, _, fo in bs.SAMPLERS}
    assert reads["c90"] == ("v(ee)", None) and reads["c270"] == ("v(eo)", None)
    assert reads["c0"] == ("v(dep)", "v(den)") and reads["c180"] == ("v(dop)", "v(don)")
    assert all(v in bs.LATCH_VECTORS for v in ("v(ee)", "v(eo)"))
    with pytest.raises(KeyError):
        bs.decision_read_v(d, "v(eo)", None, 1.2)       # a stream missing from the file


# ---------------------------------------------------------------- tap one at the edge instants

def test_settled_part_of_an_exponential_change():
    # tap one at a summer output from -A to +A with time constant tau0 after the clock at tc:
    #   y = A (1 - 2 exp(-(t - tc) / tau0)), so s(tau) = 1 - exp(-tau / tau0); the reference periods
    # (code 0) carry the same other waveform at the same phase, which the difference removes
    T, A = 2 * UI, 0.02
    t = np.arange(0, 10e-9, 1e-12)
    tcs_a = [1e-9, 1e-9 + T]
    tcs_b = [1e-9 + 3 * T, 1e-9 + 4 * T]
    other = 0.003 * np.sin(2 * np.pi * (t - 1e-9) / T)

    def part(tau0):
        y_b = other.copy()
        for i, tc in enumerate(tcs_b):
            sgn = 1 if i % 2 == 0 else -1
            sel = (t >= tc) & (t < tc + T)
            y_b[sel] += sgn * A * (1 - 2 * np.exp(-(t[sel] - tc) / tau0))
        return bs.settled_part(t, other, y_b, tcs_a, tcs_b, T)

    tau, s = part(60e-12)
    assert np.interp(60e-12, tau, s) == pytest.approx(1 - np.exp(-1), abs=0.01)
    assert np.interp(180e-12, tau, s) == pytest.approx(1 - np.exp(-3), abs=0.01)
    # twice as slow: a factor 2 in the time constant shows
    tau, s = part(120e-12)
    assert np.interp(60e-12, tau, s) == pytest.approx(1 - np.exp(-0.5), abs=0.01)


def test_settled_part_without_a_change_fails():
    T = 2 * UI
    t = np.arange(0, 6e-9, 1e-12)
    y = 1e-4 * np.sin(2 * np.pi * t / T)
    with pytest.raises(bs.BlockSimError):
        bs.settled_part(t, y, y, [1e-9], [1e-9 + 2 * T], T)


def test_edge_settled_reads_each_edge_at_its_own_instant():
    tau = [i * 5e-12 for i in range(135)]
    settle = {"c90": dict(tau_s=tau, settled=[min(1.0, x / 400e-12) for x in tau]),
              "c270": dict(tau_s=tau, settled=[min(1.0, x / 800e-12) for x in tau])}
    ps = 1e-12
    dl = dict(c0=200 * ps, c90=170 * ps, c180=202 * ps, c270=172 * ps)
    ap = dict(c0=-9 * ps, c90=30 * ps, c180=-7 * ps, c270=40 * ps)
    r = bs.edge_settled(settle, dl, ap)
    # c90: UI/2 + (170 - 200) + 30 = UI/2 ps after c0; c270: UI/2 + (172 - 202) + 40 = UI/2 + 10 ps after c180
    assert r["c90_tau_s"] == pytest.approx(0.5 * UI)
    assert r["c270_tau_s"] == pytest.approx(0.5 * UI + 10 * ps)
    assert r["c90"] == pytest.approx(0.5 * UI / 400e-12, abs=1e-3)
    assert r["c270"] == pytest.approx((0.5 * UI + 10 * ps) / 800e-12, abs=1e-3)
    with pytest.raises(bs.BlockSimError):
        bs.edge_settled(settle, dict(dl, c90=600 * ps), ap)
