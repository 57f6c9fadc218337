"""Measurement code of the lane: lanesim.measure, lanesim.wrdata, lanesim.deck code pins, and the lane
bench benches/lane.py (measure(), its deck, its codes file).

Synthetic signals with known answers: planted bit errors, shifted streams, an NRZ eye of known
height and width, constant and pulsed supply power, broken wrdata files, and a whole synthetic lane
output (words, clocks, summers, supply current) through lane.measure().
"""
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
import numpy as np  # noqa: E402
import pytest  # noqa: E402

from lanesim import measure as lm  # noqa: E402
from lanesim import deck, wrdata  # noqa: E402
import lane  # noqa: E402  (benches/lane.py, pytest.ini pythonpath)
from lanesim.prbs import prbs7  # noqa: E402

CASES = HERE / "cases"
UI = deck.UI


def flip(bits, where):
    b = np.array(bits, dtype=np.uint8).copy()
    b[list(where)] ^= 1
    return b


# ---------------------------------------------------------------- bit comparison

def test_count_errors_planted_both_orders():
    sent = prbs7(300)
    rx3 = flip(sent, [5, 100, 299])
    rx5 = flip(sent, [0, 1, 50, 51, 200])
    assert lm.count_errors(rx3, sent) == 3
    assert lm.count_errors(sent, rx3) == 3
    assert lm.count_errors(rx5, sent) == 5
    assert lm.count_errors(sent, rx5) == 5
    # the two received streams differ from each other in 8 places, in either order
    assert lm.count_errors(rx3, rx5) == 8
    assert lm.count_errors(rx5, rx3) == 8


def test_count_errors_with_offset_both_orders():
    sent = prbs7(400)
    rx = flip(sent[37:37 + 254], [3, 4, 250])
    assert lm.count_errors(rx, sent, 37) == 3
    assert lm.count_errors(sent, rx, -37) == 3
    assert lm.count_errors(rx, sent, 36) > 50  # off by one bit is not a match


def test_count_errors_no_overlap_fails():
    with pytest.raises(lm.MeasureError):
        lm.count_errors([1, 0], [1, 0, 1], 5)


def test_align_finds_offset():
    full = prbs7(1000)
    for shift in (0, 37, 126, 200):
        rx = full[shift:shift + 254]
        al = lm.align(rx, prbs7(254 + 127))
        assert al.offset == shift % 127
        assert al.errors == 0 and al.compared == 254 and al.locked


def test_align_with_errors():
    full = prbs7(600)
    rx = flip(full[90:90 + 300], [10, 20, 30, 299])
    al = lm.align(rx, prbs7(300 + 127))
    assert (al.offset, al.errors, al.locked) == (90, 4, True)


def test_align_no_lock():
    rng = np.random.default_rng(7)
    rx = rng.integers(0, 2, 300)
    assert not lm.align(rx, prbs7(427)).locked
    assert not lm.align(np.ones(300, int), prbs7(427)).locked
    assert not lm.align(1 - prbs7(300), prbs7(427)).locked  # inverted polarity does not lock
    with pytest.raises(lm.MeasureError):
        lm.align([], prbs7(127))
    with pytest.raises(lm.MeasureError):
        lm.align(prbs7(200), prbs7(127))


# ---------------------------------------------------------------- eye

def nrz(bits, amp, t, tr, jitter, t0=0.0):
    """NRZ +-amp, bit k on [t0 + k UI, t0 + (k+1) UI], linear edges of tr (0-100 %) centred on the
    boundary shifted by jitter[k] (the edge into bit k)."""
    lv = amp * (2 * np.asarray(bits, float) - 1)
    pts_t, pts_v = [t[0]], [lv[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            b = t0 + k * UI + jitter[k]
            pts_t += [b - tr / 2, b + tr / 2]
            pts_v += [lv[k - 1], lv[k]]
    pts_t.append(t[-1])
    pts_v.append(lv[-1])
    return np.interp(t, pts_t, pts_v)


def synthetic_eye(h_mv, w_ui, n=200, seed=3):
    """Known eye: height h_mv at the bit centres, width w_ui from edges jittered by +-(1-w)/2 UI."""
    bits = prbs7(n)
    j = (1 - w_ui) / 2 * UI
    rng = np.random.default_rng(seed)
    jitter = j * np.where(rng.integers(0, 2, n) == 1, 1.0, -1.0)
    t = np.arange(0, (n + 1) * UI, UI / 200)
    v = nrz(bits, h_mv / 2e3, t, 0.1 * UI, jitter)
    centres = (np.arange(1, n - 1) + 0.5) * UI
    return t, v, centres, bits[1:n - 1]


def test_eye_known_height_width():
    t, v, ts, b = synthetic_eye(120.0, 0.70)
    h, w = lm.eye(t, v, ts, b, UI)
    assert h == pytest.approx(120.0, abs=0.01)
    assert w == pytest.approx(0.70, abs=0.005)
    t, v, ts, b = synthetic_eye(45.0, 0.40)
    h, w = lm.eye(t, v, ts, b, UI)
    assert h == pytest.approx(45.0, abs=0.01)
    assert w == pytest.approx(0.40, abs=0.005)


def test_eye_sampled_on_clock_edges():
    """Sampling instants from a clock's rising edges (at the bit centres) give the eye; the falling
    edges (at the bit boundaries) give a closed eye."""
    t, v, ts, b = synthetic_eye(120.0, 0.70)
    n = len(ts) + 2
    # clock 0/1.2 V, rising at each bit centre (k + 0.5) UI, falling at the boundaries, 20 ps edges
    tk, vk = [t[0]], [0.0]
    for k in range(n):
        for edge, lv in (((k + 0.5) * UI, 1.2), ((k + 1) * UI, 0.0)):
            tk += [edge - 10e-12, edge + 10e-12]
            vk += [1.2 - lv, lv]
    tk.append(t[-1])
    vk.append(0.0)
    clk = np.interp(t, tk, vk)
    rise = lm.crossings(t, clk, 0.6, rising=True)
    fall = lm.crossings(t, clk, 0.6, rising=False)
    rise = rise[(rise > 1 * UI) & (rise < (n - 1) * UI)]
    fall = fall[(fall > 1.2 * UI) & (fall < (n - 1) * UI)]
    assert np.allclose(rise, ts, atol=1e-13)
    h, w = lm.eye(t, v, rise, b, UI)
    assert h == pytest.approx(120.0, abs=0.01) and w == pytest.approx(0.70, abs=0.005)
    bf = b[:len(fall)]
    hf, wf = lm.eye(t, v, fall, bf, UI)
    assert hf < 0 and wf == 0.0


def test_eye_wrong_bits_close_it():
    t, v, ts, b = synthetic_eye(120.0, 0.70)
    h, w = lm.eye(t, v, ts, np.roll(b, 1), UI)
    assert h < 0 and w == 0.0


def test_eye_needs_both_values_and_room():
    t, v, ts, b = synthetic_eye(120.0, 0.70)
    with pytest.raises(lm.MeasureError):
        lm.eye(t, v, ts, np.ones(len(ts), int), UI)
    with pytest.raises(lm.MeasureError):
        lm.eye(t, v, ts[:5] - 1.2 * UI, b[:5], UI)
    with pytest.raises(lm.MeasureError):
        lm.eye(t, v, ts, b[:-1], UI)


def test_worse_eye_both_orders():
    a = (100.0, 0.30)
    b = (80.0, 0.50)
    assert lm.worse_eye(a, b) == (80.0, 0.30)
    assert lm.worse_eye(b, a) == (80.0, 0.30)
    c = (-5.0, 0.0)
    assert lm.worse_eye(a, c) == (-5.0, 0.0)
    assert lm.worse_eye(c, a) == (-5.0, 0.0)


# ---------------------------------------------------------------- energy

def test_energy_constant():
    t = np.linspace(0, 200 * UI, 4001)
    p = np.full_like(t, 12e-3)  # 12 mW
    # 12 mW x 666.67 ps = 8 pJ a bit
    assert lm.energy(t, p, 50 * UI, 150 * UI, 100) == pytest.approx(8.0, rel=1e-9)
    # a window that is not on the grid
    assert lm.energy(t, p, 50.3 * UI, 150.3 * UI, 100) == pytest.approx(8.0, rel=1e-9)


def test_energy_pulsed():
    # 20 mW during the first quarter of each UI, 0 otherwise: 5 mW mean, 3.333 pJ a bit
    tt, pp = [], []
    for k in range(200):
        a = k * UI
        tt += [a, a + 0.25 * UI, a + 0.25 * UI + 1e-15, a + UI - 1e-15]
        pp += [20e-3, 20e-3, 0.0, 0.0]
    t, p = np.array(tt), np.array(pp)
    e = lm.energy(t, p, 20 * UI, 120 * UI, 100)
    assert e == pytest.approx(20e-3 * 0.25 * UI * 1e12, rel=1e-4)
    assert e == pytest.approx(3.3333, rel=1e-3)


def test_energy_bad_window():
    t = np.linspace(0, 10e-9, 101)
    p = np.ones_like(t)
    with pytest.raises(lm.MeasureError):
        lm.energy(t, p, 5e-9, 11e-9, 5)
    with pytest.raises(lm.MeasureError):
        lm.energy(t, p, 5e-9, 4e-9, 5)
    with pytest.raises(lm.MeasureError):
        lm.energy(t, p, 1e-9, 4e-9, 0)


# ---------------------------------------------------------------- files

NAMES = ["v(a)", "i(vs)"]


def test_read_wrdata_good():
    d = wrdata.read_wrdata(CASES / "wrdata_good.txt", NAMES, t_stop=4e-11)
    assert np.allclose(d["time"], [0, 1e-11, 2e-11, 3e-11, 4e-11])
    assert np.allclose(d["v(a)"], [0, 0.1, 0.2, 0.3, 0.4])
    assert np.allclose(d["i(vs)"], -1e-3)


@pytest.mark.parametrize("case", ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_truncated.txt",
                                  "wrdata_garbled.txt", "wrdata_shortline.txt"])
def test_read_wrdata_bad_files(case):
    with pytest.raises(lm.MeasureError):
        wrdata.read_wrdata(CASES / case, NAMES)


def test_read_wrdata_short_of_stop_or_wrong_names():
    with pytest.raises(lm.MeasureError):
        wrdata.read_wrdata(CASES / "wrdata_good.txt", NAMES, t_stop=5e-11)
    with pytest.raises(lm.MeasureError):
        wrdata.read_wrdata(CASES / "wrdata_good.txt", ["v(a)", "i(vx)"])
    with pytest.raises(lm.MeasureError):
        wrdata.read_wrdata(CASES / "wrdata_good.txt", ["v(a)"])


# ---------------------------------------------------------------- the whole measurement

def square(t, t_rise, period, vdd, edge=20e-12):
    """0/vdd square wave, 50 % duty, rising 50 % crossings at t_rise + m period (m >= 0)."""
    tk, vk = [t[0]], [0.0]
    m = 0
    while t_rise + m * period < t[-1]:
        r = t_rise + m * period
        f = r + period / 2
        tk += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        vk += [0.0, vdd, vdd, 0.0]
        m += 1
    tk.append(t[-1] + 1e-9)
    vk.append(0.0)
    return np.interp(t, tk, vk)


def synthetic_lane(n_bits=416, latency=20, planted=(70, 150), amp_e=0.2, amp_o=0.15, vdd=1.2,
                   edge_planted=()):
    """A lane output as ngspice would write it: received bit r = sent bit r - latency (ones before),
    words of 8 on ckd (edges at 1 ns + 8 m UI, words change 100 ps after), planted errors at
    received indices; both summers carry sent bit k centred on its sampler edge 3 ns + k UI (c0 for
    even k, c180 for odd k), +-amp_e and +-amp_o; the supply draws 10 mA."""
    t = np.arange(0, n_bits * UI, 5e-12)
    sent = prbs7(n_bits)
    nw = int((t[-1] - 1e-9) // (8 * UI)) + 1
    rx = np.ones(8 * nw, dtype=np.uint8)
    rx[latency:] = sent[:8 * nw - latency]
    rx = flip(rx, [p for p in planted])
    # edge stream: between equal data bits the edge equals them; at a transition it takes the later
    # bit (a clock sampling late); edge_planted flips chosen edge bits
    ed = np.append(rx[1:], rx[-1])
    ed = flip(ed, [p for p in edge_planted])
    data = {"time": t}
    wstart = 1e-9 + 8 * UI * np.arange(nw) + 100e-12
    idx = np.searchsorted(wstart, t, side="right") - 1
    for i in range(8):
        lv = vdd * rx[np.arange(nw) * 8 + i].astype(float)
        data[f"v(d{i})"] = np.where(idx >= 0, lv[np.clip(idx, 0, None)], 0.0)
        le = vdd * ed[np.arange(nw) * 8 + i].astype(float)
        data[f"v(e{i})"] = np.where(idx >= 0, le[np.clip(idx, 0, None)], 0.0)
    data["v(ckd)"] = square(t, 1e-9, 8 * UI, vdd)
    data["v(xlane.c0)"] = square(t, 3e-9, 2 * UI, vdd)
    data["v(xlane.c180)"] = square(t, 3e-9 + UI, 2 * UI, vdd)
    tk = np.arange(n_bits) * UI + 3e-9  # sampler edge of sent bit k
    for side, amp in (("e", amp_e), ("o", amp_o)):
        x = nrz(sent, amp, t, 0.1 * UI, np.zeros(n_bits), t0=3e-9 - UI / 2)
        p, nn = ("sep", "sen") if side == "e" else ("sop", "son")
        data[f"v(xlane.xdfe.{p})"] = 0.9 + x / 2
        data[f"v(xlane.xdfe.{nn})"] = 0.9 - x / 2
    data["i(vvdd)"] = np.full_like(t, -10e-3)
    return data, sent, tk


def test_measure_synthetic_lane():
    data, sent, _ = synthetic_lane()
    r = lane.measure(data, 1.2, 416)
    nwords = r["words"]
    assert r["bits"] == (nwords - lane.PREAMBLE // 8) * 8 and r["bits"] >= 254
    assert r["errors"] == 2 and r["locked"]
    assert r["alignment"] == (lane.PREAMBLE - 20) % 127
    assert r["eye_height_mv"] == pytest.approx(300.0, abs=0.1)   # odd summer: 2 x 150 mV
    assert r["eye_even"][0] == pytest.approx(400.0, abs=0.1)
    assert r["eye_width_ui"] == pytest.approx(1.0, abs=0.01)
    assert r["energy_pj_per_bit"] == pytest.approx(1.2 * 10e-3 * UI * 1e12, rel=1e-6)


def test_measure_synthetic_lane_edges():
    """Edge words: no mismatch when every edge between equal bits equals them; planted edge flips
    between equal bits are counted, flips at transitions are not judged."""
    data, _, _ = synthetic_lane(planted=())
    r = lane.measure(data, 1.2, 416)
    assert r["edge_mismatches"] == 0
    rx = np.array([1] * 20 + list(prbs7(416)), dtype=np.uint8)  # as synthetic_lane's received stream
    comp = rx[lane.PREAMBLE:lane.PREAMBLE + r["bits"]]
    assert r["edge_samples"] == int(np.count_nonzero(comp[:-1] == comp[1:]))
    # pick two compared positions without a transition after them and one with a transition
    base = lane.PREAMBLE
    same = [k for k in range(10, r["bits"] - 2) if comp[k] == comp[k + 1]]
    trans = [k for k in range(10, r["bits"] - 2) if comp[k] != comp[k + 1]]
    data2, _, _ = synthetic_lane(planted=(), edge_planted=(base + same[0], base + same[5], base + trans[0]))
    r2 = lane.measure(data2, 1.2, 416)
    assert r2["edge_mismatches"] == 2
    assert r2["edge_samples"] == r["edge_samples"]


def test_edge_mismatches_known_counts():
    d = [1, 1, 0, 0, 0, 1, 0, 1, 1]
    e = [1, 0, 0, 1, 1, 0, 1, 1, 0]   # judged k: 0 (1 ok), 2 (0 ok), 3 (1 against 0: miss), 7 (1 ok)
    assert lm.edge_mismatches(d, e) == (1, 4)
    e2 = [0, 0, 1, 1, 1, 0, 1, 0, 0]  # every judged edge flipped: all four miss; transitions ignored
    assert lm.edge_mismatches(d, e2) == (4, 4)
    e3 = list(d[1:]) + [0]            # edges equal to the later bit: no miss
    assert lm.edge_mismatches(d, e3) == (0, 4)


def test_edge_mismatches_bad_input_fails():
    with pytest.raises(lm.MeasureError):
        lm.edge_mismatches([1, 1, 0], [1, 1])          # lengths differ
    with pytest.raises(lm.MeasureError):
        lm.edge_mismatches([1], [1])                   # too short
    with pytest.raises(lm.MeasureError):
        lm.edge_mismatches([1, 0, 1, 0], [1, 0, 1, 0])  # no equal neighbours
    with pytest.raises(lm.MeasureError):
        lm.edge_mismatches([1, 2, 1], [1, 1, 1])        # garbled bit


def test_measure_without_edges_fails():
    data, _, _ = synthetic_lane(planted=())
    del data["v(e3)"]
    with pytest.raises(KeyError):
        lane.measure(data, 1.2, 416)


def test_measure_synthetic_lane_swapped_amplitudes():
    data, _, _ = synthetic_lane(amp_e=0.1, amp_o=0.25, planted=())
    r = lane.measure(data, 1.2, 416)
    assert r["errors"] == 0
    assert r["eye_height_mv"] == pytest.approx(200.0, abs=0.1)   # even summer is the worse now
    assert r["eye_odd"][0] == pytest.approx(500.0, abs=0.1)


def test_measure_word_order_matters():
    """d7..d0 reversed on the pins: the stream no longer aligns, every compared bit counts."""
    data, _, _ = synthetic_lane(planted=())
    rev = dict(data)
    for i in range(8):
        rev[f"v(d{i})"] = data[f"v(d{7 - i})"]
    r = lane.measure(rev, 1.2, 416)
    assert not r["locked"] and r["alignment"] == -1 and r["errors"] == r["bits"]


def test_measure_without_words_fails():
    data, _, _ = synthetic_lane(planted=())
    data["v(ckd)"] = np.zeros_like(data["time"])
    with pytest.raises(lm.MeasureError):
        lane.measure(data, 1.2, 416)


def test_code_bits_sign_magnitude():
    assert deck.code_bits("t1", -5) == {"t1_0": 1, "t1_1": 0, "t1_2": 1, "t1_3": 0, "t1_4": 0,
                                        "t1_5": 0, "t1_6": 1}
    assert deck.code_bits("t2", 31) == {"t2_0": 1, "t2_1": 1, "t2_2": 1, "t2_3": 1, "t2_4": 1, "t2_5": 0}
    assert deck.code_bits("ctle_c", 6) == {"ctle_c0": 0, "ctle_c1": 1, "ctle_c2": 1}
    with pytest.raises(ValueError):
        deck.code_bits("t2", 32)
    with pytest.raises(ValueError):
        deck.code_bits("ctle_r", -1)


# ---------------------------------------------------------------- deck

def subckt_ports(path, name):
    text = Path(path).read_text().splitlines()
    out, on = [], False
    for ln in text:
        s = ln.split("*")[0].strip() if not ln.lstrip().startswith("*") else ""
        if s.lower().startswith(".subckt " + name + " ") or s.lower() == ".subckt " + name:
            out, on = s.split()[2:], True
        elif on and s.startswith("+"):
            out += s[1:].split()
        elif on:
            break
    return out


def test_deck_lane_ports_match_rx_lane():
    ports = subckt_ports(HERE.parent / "spice" / "rx_lane.sp", "rx_lane")
    assert len(ports) == 76
    bench = lane.lane_ports()
    assert bench[:-1] == ports[:-1] and ports[-1] == "vss" and bench[-1] == "0"
    standin = subckt_ports(HERE.parent / "benches" / "standin" / "rx_lane.sp", "rx_lane")
    assert standin == ports


def test_deck_sources():
    codes = dict(ctle_c=5, ctle_r=1, t1=-3, t2=0, t3=0, offe=0, offo=0, th=0, phase=32)
    d = lane.deck_text(["h.spice"], 15, 64, codes)
    lines = d.splitlines()
    # transmitter starts at bit 0 = 1: txp at 0.9 + 0.4, txn at 0.9 - 0.4 (EMF)
    i = next(k for k, ln in enumerate(lines) if ln.startswith("vtxp "))
    assert lines[i + 1].split()[1:3] == ["0.000000e+00", "1.300000"]
    j = next(k for k, ln in enumerate(lines) if ln.startswith("vtxn "))
    assert lines[j + 1].split()[1:3] == ["0.000000e+00", "0.500000"]
    # first edge of PRBS7 from 0x7F: 1 -> 0 into bit 7, ramp centred on 7 UI
    t_a, v_a, t_b, v_b = (float(x) for x in lines[i + 1].split()[3:7])
    assert t_a == pytest.approx(7 * UI - 15e-12, abs=1e-15) and v_a == pytest.approx(1.3)
    assert t_b == pytest.approx(7 * UI + 15e-12, abs=1e-15) and v_b == pytest.approx(0.5)
    # ck0: 50 % of the rising edge at 2 UI + 32 UI/64 = 2.5 UI; ck180 one UI later; period 2 UI
    def clock(name):
        ln = next(ln for ln in lines if ln.startswith(f"b{name} "))
        m = re.fullmatch(r"b\S+ (\S+) 0 v=\{vdd\}\*\(0\.5\+0\.5\*tanh\(([\d.eE+-]+)\*sin\(([\d.eE+-]+)"
                         r"\*\(time-([\d.eE+-]+)\)\)\)\)", ln)
        assert m and m.group(1) == f"{name}e"
        k, w, t50 = (float(m.group(i)) for i in (2, 3, 4))
        return lambda t: 1.2 * (0.5 + 0.5 * np.tanh(k * np.sin(w * (t - t50))))
    ck0, ck180 = clock("ck0"), clock("ck180")
    for m_ in (0, 3):
        t50 = 2.5 * UI + 2 * m_ * UI
        assert ck0(t50) == pytest.approx(0.6, abs=1e-6)
        assert ck0(t50 + 5e-12) > 0.6 > ck0(t50 - 5e-12)          # rising there
        assert ck0(t50 + UI / 2) > 1.19 and ck0(t50 - UI / 2) < 0.01
        assert ck180(t50 + UI) == pytest.approx(0.6, abs=1e-6)
        assert ck180(t50 + UI + 5e-12) > 0.6
    # 10-90 % rise of about 39 ps
    tt = np.linspace(2.5 * UI - 100e-12, 2.5 * UI + 100e-12, 20001)
    v = ck0(tt)
    rise = tt[np.argmax(v > 0.9 * 1.2)] - tt[np.argmax(v > 0.1 * 1.2)]
    assert rise == pytest.approx(39e-12, abs=2e-12)
    for name in ("ck0", "ck90", "ck180", "ck270"):
        assert f"r{name} {name}e {name} 50" in lines
    # codes: ctle_c = 5 -> c0 c2 high; t1 = -3 -> t1_0 t1_1 and the sign t1_6 high
    high = {ln.split()[1] for ln in lines if ln.startswith("rc_") and ln.split()[2] == "vdd"}
    assert high == {"ctle_c0", "ctle_c2", "ctle_r0", "t1_0", "t1_1", "t1_6"}
    assert "iiref vdd iref 0.0001" in lines and "vvdd vdd 0 {vdd}" in lines
    # analysis: the deck's options just before .tran (10 ps first step, DECK_MAXSTEP = 20 ps at most)
    k = lines.index(".tran 1e-11 4.266667e-08 0 2e-11")
    assert lines[k - 1] == lane.DECK_OPTIONS
    assert sum(ln.startswith(".option") for ln in lines) == 1
    assert ".temp" not in d


def test_deck_reference_form():
    """--reference: no option line and a 5 ps step; the rest of the deck is the same."""
    codes = dict(ctle_c=0, ctle_r=0, t1=0, t2=0, t3=0, offe=0, offo=0, th=0, phase=0)
    new = lane.deck_text(["h.spice"], 15, 64, codes).splitlines()
    ref = lane.deck_text(["h.spice"], 15, 64, codes, reference=True).splitlines()
    assert not any(ln.startswith(".option") for ln in ref)
    assert ".tran 5e-12 4.266667e-08 0 5e-12" in ref and ".tran 1e-11 4.266667e-08 0 2e-11" in new
    diff = [ln for ln in new if ln not in ref]
    assert diff == ["* stop time 4.266667e-08 s (64 UI), maximum step 2e-11 s.", lane.DECK_OPTIONS,
                    ".tran 1e-11 4.266667e-08 0 2e-11"]
    assert len(ref) == len(new) - 1


def test_codes_from_file_training_result_and_plain(tmp_path):
    p = tmp_path / "train_A.json"
    p.write_text('{"codes": {"ctle_c": 5, "ctle_r": 2, "t1": 25, "t2": 11, "t3": 7, "offe": -5, '
                 '"offo": 13, "th": 34}, "phase": 105, "train_ui": 29400}')
    c = lane.codes_from_file(p)
    assert c == dict(ctle_c=5, ctle_r=2, t1=25, t2=11, t3=7, offe=-5, offo=13, th=34, phase=105)
    q = tmp_path / "plain.json"
    q.write_text('{"ctle_c": 1, "ctle_r": 0, "t1": 3, "t2": 0, "t3": 0, "offe": 0, "offo": 0, "th": 2, "phase": 7}')
    assert lane.codes_from_file(q)["phase"] == 7 and lane.codes_from_file(q)["t1"] == 3


def test_codes_from_file_missing_or_garbled_fails(tmp_path):
    p = tmp_path / "c.json"
    p.write_text('{"codes": {"t1": 25}, "phase": 105}')
    with pytest.raises(ValueError):
        lane.codes_from_file(p)
    p.write_text("not json")
    with pytest.raises(ValueError):
        lane.codes_from_file(p)
    p.write_text("[1, 2]")
    with pytest.raises(ValueError):
        lane.codes_from_file(p)
    with pytest.raises(OSError):
        lane.codes_from_file(tmp_path / "missing.json")


def test_summer_eyes_needs_alternating_clocks_and_enough_edges():
    data, _, _ = synthetic_lane(planted=())
    t = data["time"]
    ve = data["v(xlane.xdfe.sep)"] - data["v(xlane.xdfe.sen)"]
    vo = data["v(xlane.xdfe.sop)"] - data["v(xlane.xdfe.son)"]
    tc0 = lm.crossings(t, data["v(xlane.c0)"], 0.6)
    tc1 = lm.crossings(t, data["v(xlane.c180)"], 0.6)
    sel0 = tc0[(tc0 > 30 * UI) & (tc0 < 380 * UI)]
    sel1 = tc1[(tc1 > 30 * UI) & (tc1 < 380 * UI)]
    ey = lm.summer_eyes(t, ve, vo, sel0, sel1, UI)
    assert ey["even"][0] == pytest.approx(400.0, abs=0.1) and ey["odd"][0] == pytest.approx(300.0, abs=0.1)
    assert ey["height_mv"] == pytest.approx(300.0, abs=0.1)
    ey2 = lm.summer_eyes(t, vo, ve, sel0, sel1, UI)            # summers swapped: the worse is still 300 mV
    assert ey2["height_mv"] == pytest.approx(300.0, abs=0.1) and ey2["even"][0] == pytest.approx(300.0, abs=0.1)
    with pytest.raises(lm.MeasureError):
        lm.summer_eyes(t, ve, vo, sel0, np.delete(sel1, 10), UI)  # two c0 edges in a row
    with pytest.raises(lm.MeasureError):
        lm.summer_eyes(t, ve, vo, sel0[:5], sel1[:5], UI)      # too few instants
