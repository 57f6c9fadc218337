"""Measures the project's channel model (channel/channel.sp) with ngspice.

Run from the repo root:  build/venv/bin/python channel/s21.py
  - ngspice .ac (batch, one thread, plain RLC: no kit needed) between 50 ohm single-ended source
    and load on each line, driven differentially (+1 / -1): Sdd21 = V(rxp) - V(rxn).
    This is Sdd21 between 100 ohm differential terminations; DC comes from an operating point.
  - prints loss_750mhz_db for channel15 and channel18 and the loss at DC;
  - runs a transient of a single-bit pulse (one UI = 666.7 ps, 30 ps edges, 800 mV differential
    open-circuit swing from a 100 ohm differential source into a 100 ohm load: 400 mV at the load at
    DC) and compares it with the pulse response computed from Sdd21 by inverse FFT;
  - prints the cursors h-1..h3 (mV) at UI spacing around the pulse peak;
  - writes docs/plots/channel_loss.png (loss to 3 GHz, 750 MHz marked; from ngspice .ac).
Exit status is non-zero, with a message, if ngspice fails or its output is missing or garbled,
or if a figure is outside its target.
"""
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
CHANNEL_SP = REPO / "channel" / "channel.sp"
PLOT = REPO / "docs" / "plots" / "channel_loss.png"
NGSPICE = os.environ.get("NGSPICE", "ngspice")

UI = 1 / 1.5e9            # s
T_EDGE = 30e-12           # s, 0-100% edge of the bench transmitter
V_OC = 0.8                # V, differential open-circuit swing (800 mVppd transmitter)
T0 = 1e-9                 # s, start of the pulse in the transient
DF = 10e6                 # Hz, .ac grid step (period of the inverse FFT: 100 ns)
F_MAX = 20e9              # Hz, top of the .ac grid
F_PAD = 160e9             # Hz, the grid is zero-padded to this for a 3.125 ps time step
CHANNELS = ("channel15", "channel18")
TARGETS = {"channel15": 15.0, "channel18": 18.0}
LOSS_TOL = 0.3            # dB
PULSE_TOL = 0.05          # of the pulse peak


class NgspiceError(RuntimeError):
    pass


# ------------------------------------------------------------------ ngspice and its output
def parse_wrdata(text, ncols):
    """Parse ngspice `wrdata` output written with wr_singlescale and wr_vecnames: one header line
    of names, then rows of ncols numbers. Returns an array (rows, ncols). Raises NgspiceError if the
    text is empty, has no header, has a row of another width, a value that is not a finite number,
    or no data row."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise NgspiceError("ngspice output is empty")
    head = lines[0].split()
    if len(head) != ncols:
        raise NgspiceError(f"ngspice output header has {len(head)} columns, expected {ncols}: {lines[0][:80]!r}")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        parts = ln.split()
        if len(parts) != ncols:
            raise NgspiceError(f"ngspice output line {n} has {len(parts)} columns, expected {ncols}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise NgspiceError(f"ngspice output line {n} is not numeric: {ln[:80]!r}") from None
        if not all(np.isfinite(vals)):
            raise NgspiceError(f"ngspice output line {n} holds a non-finite value")
        rows.append(vals)
    if not rows:
        raise NgspiceError("ngspice output has a header but no data")
    return np.array(rows)


def run_ngspice(deck, outputs, workdir=None):
    """Run `ngspice -b` on deck text in a temporary folder (its own .spiceinit: one thread).
    Returns ({output name: file text}, wall seconds). Raises NgspiceError on a non-zero exit, an
    error message, or a missing output file."""
    with tempfile.TemporaryDirectory(prefix="channel_", dir=workdir) as tmp:
        tmp = Path(tmp)
        (tmp / ".spiceinit").write_text("set num_threads=1\n")
        (tmp / "deck.cir").write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp))
        t = time.perf_counter()
        try:
            p = subprocess.run([NGSPICE, "-b", "deck.cir"], cwd=tmp, env=env, capture_output=True,
                               text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise NgspiceError(f"ngspice did not run: {e}") from None
        wall = time.perf_counter() - t
        log = p.stdout + p.stderr
        if p.returncode != 0:
            raise NgspiceError(f"ngspice exited {p.returncode}:\n{log[-2000:]}")
        marks = ("fatal", "aborted", "timestep too small", "singular matrix", "no such vector",
                 "cannot recover")
        bad = [ln for ln in log.splitlines()
               if ln.lower().lstrip().startswith("error") or any(m in ln.lower() for m in marks)]
        if bad:
            raise NgspiceError("ngspice reported:\n" + "\n".join(bad[:10]))
        out = {}
        for name in outputs:
            f = tmp / name
            if not f.exists():
                raise NgspiceError(f"ngspice wrote no {name}:\n{log[-2000:]}")
            out[name] = f.read_text()
        return out, wall


def _bench(channel, sources, analysis):
    return f"""* channel bench: {channel} between 50 ohm single-ended terminations, driven differentially
.include {CHANNEL_SP}
{sources}
Rsp sp txp 50
Rsn sn txn 50
Rlp rxp 0 50
Rln rxn 0 50
X1 txp txn rxp rxn 0 {channel}
.control
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def sdd21(freqs, channel="channel15"):
    """Complex Sdd21 of the channel at the given frequencies (Hz; 0 allowed: an operating point).
    The frequencies must form a linear grid f0 + k*df, or be a single value (plus DC)."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    fac = freqs[freqs > 0]
    if len(fac) == 0:
        raise ValueError("need at least one frequency above 0")
    if len(fac) > 1:
        step = np.diff(fac)
        if not np.allclose(step, step[0], rtol=1e-9, atol=1e-3):
            raise ValueError("frequencies above 0 must be a linear grid")
    src = "Vsp sp 0 dc 1 ac 1\nVsn sn 0 dc -1 ac 1 180"
    ana = ("op\nwrdata op.dat v(rxp) v(rxn)\n"
           f"ac lin {len(fac)} {fac[0]:.12g} {fac[-1]:.12g}\nwrdata ac.dat v(rxp) v(rxn)")
    out, _ = run_ngspice(_bench(channel, src, ana), ["op.dat", "ac.dat"])
    op = parse_wrdata(out["op.dat"], 3)
    ac = parse_wrdata(out["ac.dat"], 5)
    if op.shape[0] != 1 or ac.shape[0] != len(fac):
        raise NgspiceError(f"ngspice wrote {ac.shape[0]} ac rows, expected {len(fac)}")
    if not np.allclose(ac[:, 0], fac, rtol=1e-6):
        raise NgspiceError("ngspice ac frequencies differ from the grid asked for")
    h_ac = (ac[:, 1] + 1j * ac[:, 2]) - (ac[:, 3] + 1j * ac[:, 4])
    h_dc = op[0, 1] - op[0, 2]
    res = np.empty(len(freqs), dtype=complex)
    res[freqs > 0] = h_ac
    res[freqs <= 0] = h_dc
    return res


def loss_at(f, channel="channel15"):
    """Differential insertion loss |Sdd21| in dB (positive) at frequency f (Hz, 0 for DC)."""
    h = sdd21([f], channel) if f > 0 else sdd21([0.0, 1.0], channel)[:1]
    return float(-20 * np.log10(np.abs(h[0])))


# ------------------------------------------------------------------ pulse from S21 by inverse FFT
def trapezoid_spectrum(f, amp=V_OC, width=UI, edge=T_EDGE, t0=T0):
    """Fourier transform of a pulse of height amp, linear edges of 0-100% time edge, rising from
    t0, 50% width `width`: amp*width*sinc(f*width)*sinc(f*edge)*exp(-j2 pi f (t0+edge/2+width/2))."""
    return (amp * width * np.sinc(f * width) * np.sinc(f * edge)
            * np.exp(-2j * np.pi * f * (t0 + edge / 2 + width / 2)))


def ifft_response(f, h, x_spec, f_pad=None):
    """Time response y(t) = integral of H(f) X(f) exp(j 2 pi f t) df of a real system, from H on a
    linear grid f = 0, df, ..., f_max (H[0] the DC value; H is taken as 0 above f_max, up to f_pad)
    and the input's Fourier transform X (a function of f). Conjugate symmetry makes y real; the
    Nyquist bin is dropped. Returns (t, y) with t = 0 .. 1/df - dt and dt = 1/(2 f_pad)."""
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if abs(f[0]) > 1e-9 * df or not np.allclose(np.diff(f), df, rtol=1e-9):
        raise ValueError("ifft_response needs a linear grid starting at 0 Hz")
    n_half = len(f) - 1 if f_pad is None else int(round(f_pad / df))
    fg = np.arange(n_half + 1) * df
    y_f = np.zeros(n_half + 1, dtype=complex)
    m = min(len(f), n_half + 1)
    y_f[:m] = np.asarray(h)[:m] * x_spec(fg[:m])
    y_f[0] = y_f[0].real
    y_f[-1] = 0.0
    dt = 1 / (2 * n_half * df)
    y = np.fft.irfft(y_f, n=2 * n_half) / dt
    return np.arange(2 * n_half) * dt, y


def pulse_from_s21(channel="channel15"):
    """Pulse response (t, v) at the load, from ngspice .ac Sdd21 by inverse FFT. The matched load
    sees half the open-circuit swing: v = IFFT(Sdd21/2 * X)."""
    f = np.arange(0, F_MAX + DF / 2, DF)
    h = sdd21(f, channel)
    return ifft_response(f, h / 2, trapezoid_spectrum, f_pad=F_PAD)


def pulse_response(channel="channel15", t_stop=15e-9, t_step=1e-12):
    """Single-bit pulse response (t, v) from an ngspice transient: the differential load voltage
    V(rxp)-V(rxn) for a source of +-V_OC/2 on each line through 50 ohm."""
    a = V_OC / 2
    pts = [(0, 0), (T0, 0), (T0 + T_EDGE, a), (T0 + UI, a), (T0 + UI + T_EDGE, 0)]
    pwl_p = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
    pwl_n = " ".join(f"{t:.6g} {-v:.6g}" for t, v in pts)
    src = f"Vsp sp 0 pwl({pwl_p})\nVsn sn 0 pwl({pwl_n})"
    ana = f"tran {t_step:.6g} {t_stop:.6g} 0 {t_step:.6g}\nwrdata tran.dat v(rxp) v(rxn)"
    out, _ = run_ngspice(_bench(channel, src, ana), ["tran.dat"])
    d = parse_wrdata(out["tran.dat"], 3)
    if d[-1, 0] < 0.99 * t_stop:
        raise NgspiceError(f"ngspice transient stopped at {d[-1, 0]:.3g} s of {t_stop:.3g} s")
    return d[:, 0], d[:, 1] - d[:, 2]


def cursors(t, v, pre=1, post=3):
    """Cursor values at UI spacing around the peak: {k: v(t_peak + k UI)} for k = -pre..post."""
    i = int(np.argmax(v))
    if 0 < i < len(v) - 1:      # parabolic refinement of the peak time
        y0, y1, y2 = v[i - 1], v[i], v[i + 1]
        den = y0 - 2 * y1 + y2
        dtp = 0.5 * (y0 - y2) / den * (t[i + 1] - t[i]) if den != 0 else 0.0
    else:
        dtp = 0.0
    tp = t[i] + dtp
    return tp, {k: float(np.interp(tp + k * UI, t, v)) for k in range(-pre, post + 1)}


def compare(channel="channel15"):
    """Transient pulse against the IFFT of S21: (peak error / pulse peak, results dict)."""
    tf, vf = pulse_from_s21(channel)
    tt, vt = pulse_response(channel)
    sel = tf <= tt[-1]
    vt_i = np.interp(tf[sel], tt, vt)
    peak = vf.max()
    err = float(np.max(np.abs(vt_i - vf[sel])) / peak)
    return err, dict(t_ifft=tf, v_ifft=vf, t_tran=tt, v_tran=vt, peak=peak)


def step_delay(t, v):
    """50% delay of the step response s(t) = sum_k p(t - k UI), from the pulse start's 50% point."""
    dt = t[1] - t[0]
    shift = UI / dt
    s = np.zeros_like(v)
    k = 0
    while k * shift < len(v):
        s += np.interp(t - k * UI, t, v, left=0.0, right=v[-1])
        k += 1
    final = s[-1]
    i = int(np.argmax(s >= final / 2))
    return t[i] - (T0 + T_EDGE / 2), final


def tran_cost(channel="channel15", t_stop=300e-9, t_step=5e-12):
    """Wall time (s) of an ngspice transient of the channel alone with PRBS7 data, 30 ps edges."""
    reg = 0x7F
    bits = []
    for _ in range(int(t_stop / UI) + 1):
        newb = ((reg >> 6) ^ (reg >> 5)) & 1
        reg = ((reg << 1) | newb) & 0x7F
        bits.append(newb)
    a = V_OC / 2
    pts = [(0.0, -a if bits[0] == 0 else a)]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            v0, v1 = (a if bits[n - 1] else -a), (a if bits[n] else -a)
            pts += [(n * UI, v0), (n * UI + T_EDGE, v1)]
    pwl_p = " ".join(f"{t:.6g} {v/2:.6g}" for t, v in pts)
    pwl_n = " ".join(f"{t:.6g} {-v/2:.6g}" for t, v in pts)
    src = f"Vsp sp 0 pwl({pwl_p})\nVsn sn 0 pwl({pwl_n})"
    ana = f"tran {t_step:.6g} {t_stop:.6g}\nwrdata tran.dat v(rxp) v(rxn)"
    out, wall = run_ngspice(_bench(channel, src, ana), ["tran.dat"])
    parse_wrdata(out["tran.dat"], 3)
    return wall


def plot(curves, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for n, (name, (f, loss, l750)) in enumerate(curves.items()):
        line, = ax.plot(f / 1e9, -loss, label=name)
        ax.plot([0.75], [-l750], "o", color=line.get_color())
        ax.annotate(f"{l750:.2f} dB at 750 MHz", (0.75, -l750), textcoords="offset points",
                    xytext=(6, 4) if n == 0 else (-14, -14), fontsize=8)
    ax.axvline(0.75, color="grey", lw=0.6, ls=":")
    ax.set_xlim(0, 3)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|Sdd21| (dB)")
    ax.set_title("Channel model loss, ngspice .ac (100 ohm diff., pads incl.)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def main():
    ok = True
    curves = {}
    f_plot = np.arange(0, 3e9 + 5e6, 10e6)
    for ch in CHANNELS:
        h = sdd21(f_plot, ch)
        loss = -20 * np.log10(np.abs(h))
        l750 = loss_at(750e6, ch)
        curves[ch] = (f_plot, loss, l750)
        good = abs(l750 - TARGETS[ch]) <= LOSS_TOL
        ok &= good
        print(f"{ch}: loss_750mhz_db = {l750:.3f}   (target {TARGETS[ch]} +- {LOSS_TOL}: "
              f"{'pass' if good else 'FAIL'})")
        print(f"{ch}: loss_dc_db = {loss[0]:.3f}   loss at 375 MHz, 1.5 GHz, 3 GHz = "
              f"{np.interp(375e6, f_plot, loss):.2f}, {np.interp(1.5e9, f_plot, loss):.2f}, "
              f"{np.interp(3e9, f_plot, loss):.2f} dB")
    plot(curves)
    print(f"plot: {PLOT.relative_to(REPO)}")
    for ch in CHANNELS:
        err, r = compare(ch)
        good = err <= PULSE_TOL
        ok &= good
        tp, cur = cursors(r["t_tran"], r["v_tran"])
        tpf, curf = cursors(r["t_ifft"], r["v_ifft"])
        delay, final = step_delay(r["t_ifft"], r["v_ifft"])
        print(f"{ch}: pulse transient vs IFFT(Sdd21): peak error = {err * 100:.2f}% of the peak "
              f"({r['peak'] * 1e3:.1f} mV)   (limit {PULSE_TOL * 100:.0f}%: {'pass' if good else 'FAIL'})")
        print(f"{ch}: pulse peak at {(tp - T0 - T_EDGE / 2 - UI / 2) * 1e12:.0f} ps after the input "
              f"pulse centre; step 50% delay {delay * 1e12:.0f} ps; step at DC {final * 1e3:.1f} mV "
              f"(of 400 mV lossless)")
        print(f"{ch}: cursors (800 mVppd TX, 100 ohm source and load; 400 mV lossless step), mV:")
        print("   transient: " + "  ".join(f"h{k}={v * 1e3:.1f}" for k, v in cur.items()))
        print("   IFFT:      " + "  ".join(f"h{k}={v * 1e3:.1f}" for k, v in curf.items()))
    for ch in CHANNELS:
        for tstep in (5e-12, 1e-12):
            wall = tran_cost(ch, 300e-9, tstep)
            print(f"{ch}: ngspice 300 ns transient of the channel alone (PRBS7, 30 ps edges, "
                  f"tstep {tstep * 1e12:.0f} ps): {wall:.2f} s wall")
    if not ok:
        print("channel: a figure is outside its target")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NgspiceError as e:
        print(f"channel/s21.py: ngspice failed: {e}", file=sys.stderr)
        sys.exit(2)
