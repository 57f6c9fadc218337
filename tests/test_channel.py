"""Tests of the project's channel model (channel/channel.sp) and of its measuring script
(channel/s21.py). The loss and pulse tests run ngspice (plain RLC, no kit needed)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

REPO = Path(__file__).resolve().parent.parent
import s21  # channel/s21.py (pytest.ini pythonpath)


@pytest.mark.parametrize("channel,target", [("channel15", 15.0), ("channel18", 18.0)])
def test_loss_at_750mhz(channel, target):
    loss = s21.loss_at(750e6, channel)
    assert abs(loss - target) <= 0.3, f"{channel}: {loss:.3f} dB at 750 MHz"


def test_loss_shape():
    """Loss grows with frequency (no notch or ripple from the ladder below 3 GHz) and DC loss is
    small but present (the conductor's DC resistance)."""
    f = np.arange(0, 3e9 + 5e6, 50e6)
    loss = -20 * np.log10(np.abs(s21.sdd21(f, "channel15")))
    assert 0.3 < loss[0] < 1.5
    assert np.all(np.diff(loss) > 0)


def test_pulse_matches_ifft_of_s21():
    """ngspice transient pulse against IFFT(Sdd21 from ngspice .ac) within 5% of the peak."""
    err, r = s21.compare("channel15")
    assert err < 0.05, f"peak error {err * 100:.2f}% of the pulse peak"
    tp, cur = s21.cursors(r["t_tran"], r["v_tran"])
    # a lossy channel: the main cursor well below the lossless 400 mV, first post-cursor positive
    assert 0.1 < cur[0] < 0.25 and 0 < cur[1] < cur[0]


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " frequency v(rxp) v(rxp) v(rxn) v(rxn)\n",
    " frequency v(rxp) v(rxp) v(rxn) v(rxn)\n 1e7 0.4 -0.07 -0.4\n",
    " frequency v(rxp) v(rxp) v(rxn) v(rxn)\n 1e7 0.4 -0.07 -0.4 abc\n",
    " frequency v(rxp) v(rxp) v(rxn) v(rxn)\n 1e7 0.4 nan -0.4 0.07\n",
    "Error: no such vector\n",
])
def test_parser_rejects_garbled(text):
    with pytest.raises(s21.NgspiceError):
        s21.parse_wrdata(text, 5)


def test_parser_reads_good_output():
    text = (" frequency v(rxp) v(rxp) v(rxn) v(rxn)\n"
            " 1.0e+07 4.0e-01 -7.2e-02 -4.0e-01 7.2e-02\n"
            " 2.0e+07 3.9e-01 -1.4e-01 -3.9e-01 1.4e-01\n")
    d = s21.parse_wrdata(text, 5)
    assert d.shape == (2, 5) and d[1, 0] == 2e7 and d[0, 2] == -7.2e-2


def test_ngspice_failure_raises():
    with pytest.raises(s21.NgspiceError):
        s21.run_ngspice("* broken\nR1 a 0 1k\n.control\nnosuchcommand_xyz\n.endc\n.end\n", ["x.dat"])


def test_ifft_helper_first_order_lowpass():
    """IFFT of H = exp(-j2 pi f td)/(1 + j f/fc) with the trapezoid pulse against an exact
    time-domain simulation (scipy lsim of the same low-pass on a fine grid): catches a factor of
    2, a sign or conjugation error, and a wrong time origin."""
    fc, td = 1e9, 2e-9
    df = 10e6
    f = np.arange(0, 40e9 + df / 2, df)
    h = np.exp(-2j * np.pi * f * td) / (1 + 1j * f / fc)
    t, y = s21.ifft_response(f, h, s21.trapezoid_spectrum, f_pad=160e9)
    # exact: input trapezoid (amplitude V_OC) through the low-pass, delayed by td
    tt = np.arange(0, 12e-9, 0.5e-12)
    a = s21.V_OC
    tk = [0, s21.T0, s21.T0 + s21.T_EDGE, s21.T0 + s21.UI, s21.T0 + s21.UI + s21.T_EDGE, 1]
    u = np.interp(tt, tk, [0, 0, a, a, 0, 0])
    tau = 1 / (2 * np.pi * fc)
    _, ye, _ = signal.lsim(([1], [tau, 1]), u, tt)
    ye_d = np.interp(t, tt + td, ye, left=0.0)
    sel = (t > 0.5e-9) & (t < 10e-9)
    peak = ye.max()
    assert abs(y[sel].max() / peak - 1) < 0.01
    assert np.max(np.abs(y[sel] - ye_d[sel])) < 0.01 * peak
    # the peak lands after the delay, not before it (sign of the exponent)
    assert abs(t[np.argmax(y)] - (td + t[np.argmax(np.interp(t, tt, ye))])) < 10e-12


def test_ifft_helper_ideal_delay():
    """A pure delay returns the input pulse itself, shifted, with its 50% width of one UI."""
    td = 1.5e-9
    f = np.arange(0, 40e9 + 5e6, 10e6)
    t, y = s21.ifft_response(f, np.exp(-2j * np.pi * f * td), s21.trapezoid_spectrum, f_pad=160e9)
    assert abs(y.max() - s21.V_OC) < 0.02 * s21.V_OC
    above = t[y > s21.V_OC / 2]
    assert abs((above[-1] - above[0]) - s21.UI) < 10e-12
    assert abs(above[0] - (s21.T0 + s21.T_EDGE / 2 + td)) < 10e-12


def test_channel_sp_is_current():
    """channel.sp is what make_channel.py writes (no hand edit, no stale values)."""
    p = subprocess.run([sys.executable, str(REPO / "channel" / "make_channel.py"), "--check"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_channel_sp_plain_rlc():
    """Only R, L, C elements and subcircuit calls: no LTRA, TXL, CPL, T line or controlled source."""
    for ln in (REPO / "channel" / "channel.sp").read_text().splitlines():
        s = ln.strip()
        if not s or s.startswith("*") or s.startswith("."):
            continue
        assert s[0].upper() in "RLCX", ln
