"""Tests of the kick bench's post script (benches/kick.py): known answers on synthetic waveforms, the
worse summer and the worse reading (lane instants or each eye's own centre) picked in both orders,
inputs that must fail; the deck's pattern against PRBS7; the reference subcircuit current with rx_dfe."""
import re
from pathlib import Path

import numpy as np
import pytest

import kick  # benches/kick.py (pytest.ini pythonpath)
from lanesim import measure as lm
from lanesim.prbs import prbs7

ROOT = Path(__file__).resolve().parents[1]

UI = kick.UI
VDD = 1.2
NBITS = 138


def clock(t, t50):
    return VDD * (0.5 + 0.5 * np.tanh(12 * np.sin(np.pi / UI * (t - t50))))


def synthetic(dips, held=False, shift=0.0, scale=1.0):
    """Wrdata-like columns of one run: bit k centred at (k + 0.5) UI + shift, c0 rising at (k + 0.5) UI
    for even k and c180 for odd k (both at 0 V if held). Every summer output difference is +-100 mV
    x scale at its bit centres, linear between them, except the samples in dips: {summer: (bit index,
    level in V)}. At a shift s from a centre the eye height of a summer is then 200 x scale (1 - 2|s| /
    UI) mV (its transition bits fall linearly towards the next centre).
    """
    bits = prbs7(NBITS)
    tc = (np.arange(NBITS) + 0.5) * UI + shift
    t = np.arange(0, NBITS * UI + 1e-15, UI / 20)
    t = np.union1d(t, tc[(tc > 0) & (tc < t[-1])])  # the bit centres on the grid: exact peaks
    if held:
        d = {"time": t, "v(c0)": np.zeros_like(t), "v(c180)": np.zeros_like(t)}
    else:
        d = {"time": t, "v(c0)": clock(t, 0.5 * UI), "v(c180)": clock(t, 1.5 * UI)}
    for summer, (p, n) in (("even", ("sep", "sen")), ("odd", ("sop", "son"))):
        lev = np.where(bits == 1, 0.1, -0.1) * scale
        if summer in dips:
            k, v = dips[summer]
            lev = lev.copy()
            lev[k] = v
        diff = np.interp(t, tc, lev)
        d[f"v(xdfe.{p})"] = 1.0 + diff / 2
        d[f"v(xdfe.{n})"] = 1.0 - diff / 2
    return d, bits


def first_bit(bits, value, parity, start=10):
    return next(k for k in range(start, NBITS - 4) if bits[k] == value and k % 2 == parity)


def test_loss_pct_known_answer_and_sign():
    assert kick.loss_pct(100.0, 79.0) == pytest.approx(21.0)
    # the arguments are (reference, clocked): swapping them changes the sign and the base
    assert kick.loss_pct(79.0, 100.0) == pytest.approx(-26.582, abs=1e-3)


@pytest.mark.parametrize("ref", [0.0, -5.0, float("nan")])
def test_loss_pct_fails_on_a_closed_or_bad_reference_eye(ref):
    with pytest.raises(lm.MeasureError):
        kick.loss_pct(ref, 50.0)


def test_centre_eye_known_shift_and_height():
    # a summer whose bit centres lie 20 ps after the instants: its largest height (200 mV) 20 ps later
    d, bits = synthetic({}, shift=20e-12)
    ve = d["v(xdfe.sep)"] - d["v(xdfe.sen)"]
    ts = (np.arange(8, 136, 2) + 0.5) * UI
    h, s = kick.centre_eye(d["time"], ve, ts, bits[8:136:2])
    assert h == pytest.approx(200.0, abs=0.01)
    assert s == pytest.approx(20e-12, abs=0.6e-12)
    # at the instants themselves: 200 (1 - 2 x 20 ps / UI)
    assert lm.eye_height(d["time"], ve, ts, bits[8:136:2]) * 1e3 == pytest.approx(188.0, abs=0.01)
    # the sign of the shift: 20 ps earlier
    d, _ = synthetic({}, shift=-20e-12)
    ve = d["v(xdfe.sep)"] - d["v(xdfe.sen)"]
    h, s = kick.centre_eye(d["time"], ve, ts, bits[8:136:2])
    assert s == pytest.approx(-20e-12, abs=0.6e-12)


def test_centre_eye_fails_without_a_centre_inside_the_range():
    d, bits = synthetic({}, shift=20e-12)
    ve = d["v(xdfe.sep)"] - d["v(xdfe.sen)"]
    ts = (np.arange(8, 136, 2) + 0.5) * UI
    with pytest.raises(lm.MeasureError):
        kick.centre_eye(d["time"], ve, ts, bits[8:136:2], span_ui=0.02)   # +-13 ps: peak outside
    with pytest.raises(lm.MeasureError):
        kick.centre_eye(d["time"], ve, np.array([]), bits[:0])


def test_measure_known_heights_and_worse_summer_both_orders():
    _, bits = synthetic({})
    ke = first_bit(bits, 1, 0)      # an even-summer 1-bit
    ko = first_bit(bits, 0, 1)      # an odd-summer 0-bit
    ref, _ = synthetic({}, held=True)
    # even summer loses 15 %, odd 5 %
    clk, _ = synthetic({"even": (ke, 0.07), "odd": (ko, -0.09)})
    r = kick.measure(clk, ref, VDD)
    assert r["eye_ref_even_mv"] == pytest.approx(200.0, abs=0.01)
    assert r["eye_ref_odd_mv"] == pytest.approx(200.0, abs=0.01)
    assert r["eye_clocked_even_mv"] == pytest.approx(170.0, abs=0.01)
    assert r["eye_clocked_odd_mv"] == pytest.approx(190.0, abs=0.01)
    assert r["loss_even_pct"] == pytest.approx(15.0, abs=0.01)
    assert r["loss_odd_pct"] == pytest.approx(5.0, abs=0.01)
    assert r["eye_loss_pct"] == pytest.approx(15.0, abs=0.01)
    # the other order: the odd summer is worse
    clk, _ = synthetic({"even": (ke, 0.09), "odd": (ko, -0.07)})
    r = kick.measure(clk, ref, VDD)
    assert r["eye_loss_pct"] == pytest.approx(15.0, abs=0.01)
    assert r["loss_even_pct"] == pytest.approx(5.0, abs=0.01)
    # a dip in the reference run makes the loss negative (the reference is the base): runs not swapped
    clk, _ = synthetic({})
    ref2, _ = synthetic({"even": (ke, 0.05)}, held=True)
    r = kick.measure(clk, ref2, VDD)
    assert r["loss_even_pct"] == pytest.approx(100 * (150 - 200) / 150, abs=0.01)
    assert r["eye_loss_pct"] == pytest.approx(0.0, abs=0.01)


def test_measure_worse_reading_both_orders():
    # A: the reference eye peaks 20 ps before the lane's instants, the clocked one at them (190 mV):
    # at the instants the reference reads 188 mV (loss -1.06 %), at its own centre 200 (loss 5 %)
    ref, _ = synthetic({}, held=True, shift=-20e-12)
    clk, _ = synthetic({}, scale=0.95)
    r = kick.measure(clk, ref, VDD)
    assert r["eye_ref_even_mv"] == pytest.approx(188.0, abs=0.01)
    assert r["eye_ref_even_centre_mv"] == pytest.approx(200.0, abs=0.01)
    assert r["centre_ref_even_ps"] == pytest.approx(-20.0, abs=0.6)
    assert r["eye_clocked_odd_centre_mv"] == pytest.approx(190.0, abs=0.01)
    assert r["loss_even_pct"] == pytest.approx(100 * (188 - 190) / 188, abs=0.01)
    assert r["loss_odd_centre_pct"] == pytest.approx(5.0, abs=0.01)
    assert r["eye_loss_pct"] == pytest.approx(5.0, abs=0.01)
    # B: the clocked eye peaks 20 ps after the instants (200 mV there), the reference at them: the
    # instants' reading is the worse (6 %), the centres' 0 %
    ref, _ = synthetic({}, held=True)
    clk, _ = synthetic({}, shift=20e-12)
    r = kick.measure(clk, ref, VDD)
    assert r["loss_even_centre_pct"] == pytest.approx(0.0, abs=0.01)
    assert r["loss_odd_pct"] == pytest.approx(6.0, abs=0.01)
    assert r["centre_clocked_odd_ps"] == pytest.approx(20.0, abs=0.6)
    assert r["eye_loss_pct"] == pytest.approx(6.0, abs=0.01)


def test_measure_uses_the_clocked_runs_instants_after_the_warm_up():
    clk, _ = synthetic({})
    ref, _ = synthetic({}, held=True)
    r = kick.measure(clk, ref, VDD)
    # instants from 8 UI to the end less 1 UI: bit centres 8.5 .. 136.5 UI
    assert r["samples"] == 129


def test_measure_fails_when_the_reference_run_is_clocked():
    clk, _ = synthetic({})
    with pytest.raises(lm.MeasureError):
        kick.measure(clk, clk, VDD)


def test_measure_fails_when_a_run_does_not_align():
    clk, _ = synthetic({})
    ref, _ = synthetic({}, held=True)
    rng = np.random.default_rng(1)
    t = ref["time"]
    noise = np.interp(t, (np.arange(NBITS) + 0.5) * UI, rng.choice([-0.1, 0.1], NBITS))
    ref["v(xdfe.sep)"] = 1.0 + noise / 2
    ref["v(xdfe.sen)"] = 1.0 - noise / 2
    with pytest.raises(lm.MeasureError):
        kick.measure(clk, ref, VDD)


def write_wrdata(path, d):
    cols = ["time"] + kick.SAVE
    with open(path, "w") as f:
        f.write(" ".join(cols) + "\n")
        for row in np.column_stack([d[c] for c in cols]):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")


def write_runs(folder, clk, ref):
    write_wrdata(folder / kick.CLOCKED, clk)
    write_wrdata(folder / kick.REF, ref)


def test_main_prints_figures_and_fails_on_missing_or_garbled_input(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    clk, _ = synthetic({})
    held, _ = synthetic({}, held=True)
    write_runs(tmp_path, clk, held)
    assert kick.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^eye_loss_pct = 0\.00$", out, re.M)
    assert re.search(r"^eye_ref_even_mv = 200\.00$", out, re.M)
    assert re.search(r"^eye_ref_even_centre_mv = 200\.00$", out, re.M)
    # the reference run's file missing
    one = tmp_path / "one"
    one.mkdir()
    write_wrdata(one / kick.CLOCKED, clk)
    assert kick.main(["--dir", str(one), "--vdd", str(VDD)]) == 2
    # garbled
    bad = tmp_path / "bad"
    bad.mkdir()
    write_runs(bad, clk, held)
    (bad / kick.REF).write_text((ROOT / "tests" / "cases" / "wrdata_garbled.txt").read_text())
    assert kick.main(["--dir", str(bad), "--vdd", str(VDD)]) == 2
    assert "eye_loss_pct" not in capsys.readouterr().out
    # no vdd
    assert kick.main(["--dir", str(tmp_path)]) == 2


def test_main_fails_on_a_short_run(tmp_path):
    clk, _ = synthetic({})
    held, _ = synthetic({}, held=True)
    keep = held["time"] < 100 * UI
    write_runs(tmp_path, clk, {k: v[keep] for k, v in held.items()})
    assert kick.main(["--dir", str(tmp_path), "--vdd", str(VDD)]) == 2


def test_deck_pattern_is_prbs7():
    text = (ROOT / "benches" / "kick.sp").read_text()
    m = re.search(r"^Vpat pat 0 PWL\((.*?)\+ \)", text, re.M | re.S)
    assert m
    nums = re.findall(r"([0-9.]+)p (-?1)", m.group(1))
    t = np.array([float(a) * 1e-12 for a, _ in nums])
    v = np.array([int(b) for _, b in nums])
    centres = (np.arange(NBITS) + 0.5) * UI
    got = (np.interp(centres, t, v) > 0).astype(np.uint8)
    assert np.array_equal(got, prbs7(NBITS))
    assert kick.TSTOP == pytest.approx(NBITS * UI)


def test_reference_subcircuit_is_current():
    """benches/kick_ref.sp is what benches/kick_ref.py writes from the present spice/rx_dfe.sp."""
    import kick_ref
    assert kick_ref.main(["--check"]) == 0
    text = (ROOT / "benches" / "kick_ref.sp").read_text()
    assert text.count("sg13_lv_nmos w={wkls}") == 4 and text.count("sg13_lv_nmos w={wks}") == 2
    # the capacitors' gates on the sampler nets, everything else on vss
    for net in ("sep", "sen", "sop", "son", "thp", "thn"):
        assert re.search(rf"^xkc_{net} vss {net} vss vss sg13_lv_nmos", text, re.M)


def test_reference_subcircuit_build_is_rx_dfe_plus_caps():
    import kick_ref
    src = "* c\n.subckt rx_dfe a b vss\nr1 a b 1k\n.ends rx_dfe\n"
    out = kick_ref.build(src)
    assert ".subckt rx_dfe_kref a b vss\nr1 a b 1k\n" in out
    assert out.rstrip().endswith(".ends rx_dfe_kref")
    with pytest.raises(StopIteration):
        kick_ref.build("* no subcircuit\n")


def test_ngspice_seconds_reads_the_whole_deck():
    log = "Total analysis time (seconds) = 142.0\nTotal elapsed time (seconds) = 417.160 \n"
    assert kick.ngspice_seconds(log) == pytest.approx(417.16)
    assert kick.ngspice_seconds("Total analysis time (seconds) = 142.0\n") is None
