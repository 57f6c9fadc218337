"""The datasheet's plots (generated PNGs), each from one named run: the functions of benches/plots.py
(its command line) and docs/datasheet.py.

plot_training(run_dir, out, label)   training trace (model): t1 t2 t3 th, offsets and phase against UI
                                     from reset, from run_dir/train_A.json of benches/link.py
plot_eyes(lane_dir, out, label)      eyes at both summer outputs (transistors) from a lane run folder
                                     (lane.txt and measure.json of benches/lane.py): two UI of the summer
                                     difference around each sampling instant of the compared window,
                                     coloured by the decided bit
bathtub_of_run(run_dir)              (offsets, log10 BER) of one model-bench run folder (params.json,
                                     train_B.json), its value at offset 0 the bench's ber_log10
plot_bathtub(curves, out, label)     the bathtub of the error-rate estimate, one curve a corner
"""
import json
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from lanesim.deck import OUTFILE, SAVE, UI  # noqa: E402
from lanesim.measure import crossings  # noqa: E402
from lanesim.wrdata import read_wrdata  # noqa: E402


def wrapped(text, width=95):
    """A plot title with each of its lines wrapped to width characters (long run labels)."""
    return "\n".join(textwrap.fill(line, width) for line in text.split("\n"))


def plot_training(run_dir, out, label=None):
    r = json.loads((Path(run_dir) / "train_A.json").read_text())
    cols = r["trace_columns"]
    tr = np.array(r["trace"], float)
    if tr.ndim != 2 or tr.shape[1] != len(cols) or len(tr) < 2:
        raise SystemExit("plots.py: the training trace is empty or garbled")
    c = {name: tr[:, i] for i, name in enumerate(cols)}
    ui = c["ckd"] * 8
    fig, ax = plt.subplots(3, 1, figsize=(7.5, 6.5), sharex=True)
    for k in ("t1", "t2", "t3"):
        ax[0].step(ui, c[k], where="post", label=k)
    ax[0].set_ylabel("tap code")
    ax[0].legend(loc="upper left", ncol=3, fontsize=8)
    ax[1].step(ui, c["th"], where="post", label="th", color="k")
    ax[1].step(ui, c["offe"], where="post", label="offe")
    ax[1].step(ui, c["offo"], where="post", label="offo")
    ax[1].set_ylabel("code")
    ax[1].legend(loc="upper left", ncol=3, fontsize=8)
    ax[2].step(ui, c["phase"], where="post", label="phase", color="tab:purple")
    ax[2].step(ui, c["locked"] * 10, where="post", label="locked x 10", color="tab:gray")
    ax[2].set_ylabel("phase code (1/64 UI)")
    ax[2].set_xlabel("UI from reset")
    ax[2].legend(loc="upper left", ncol=2, fontsize=8)
    states = r.get("states", [])
    for name_t in states:
        for a in ax:
            a.axvline(name_t[0] * 8, color="0.8", lw=0.6)
    if r.get("train_ui"):
        for a in ax:
            a.axvline(r["train_ui"], color="tab:red", lw=1.0, ls="--")
    entered = ", ".join(f"{n} {k * 8}" for k, n in states)
    fig.suptitle(wrapped(f"Training on the model (RTL in Icarus), {label or run_dir}: settled and locked at "
                         f"{r.get('train_ui')} UI (red)\nstates entered at UI: {entered}"), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def plot_eyes(lane_dir, out, label=None):
    lane_dir = Path(lane_dir)
    m = json.loads((lane_dir / "measure.json").read_text())
    data = read_wrdata(lane_dir / OUTFILE, SAVE, t_stop=m["sim_bits"] * UI)
    t = data["time"]
    vdd = max(np.max(data["v(xlane.c0)"]), 0.5)
    half = vdd / 2
    ta, tb = m["window_s"]
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for i, (clk, p, n, name) in enumerate((("v(xlane.c0)", "sep", "sen", "even"),
                                           ("v(xlane.c180)", "sop", "son", "odd"))):
        v = data[f"v(xlane.xdfe.{p})"] - data[f"v(xlane.xdfe.{n})"]
        tc = crossings(t, data[clk], half)
        tc = tc[(tc >= max(ta, t[0] + UI)) & (tc < min(tb, t[-1] - UI))]
        signs = (np.interp(tc, t, v) > 0).astype(np.uint8)
        for tk, s in zip(tc, signs):
            sel = (t >= tk - UI) & (t <= tk + UI)
            ax[i].plot((t[sel] - tk) / UI, v[sel] * 1e3, color="tab:blue" if s else "tab:orange", lw=0.3, alpha=0.5)
        ax[i].axvline(0, color="k", lw=0.6)
        h, w = m[f"eye_{name}"]
        ax[i].set_title(f"{name} summer: {h:.1f} mV, {w:.3f} UI", fontsize=9)
        ax[i].set_xlabel("UI from the sampling clock's crossing")
    ax[0].set_ylabel("summer output difference (mV)")
    fig.suptitle(wrapped(f"Eyes at the summer outputs, transistors, {m['corner']} corner, {m['bits']} bits "
                         f"compared, {label or lane_dir}"), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=72)


BATHTUB_RJ_UI_RMS = 0.01     # the random jitter of benches/link.py's estimates (RJ_UI_RMS)
BATHTUB_CORNERS = ("tt", "slow", "fast")


def bathtub_of_run(run_dir, offsets_ui=None):
    """(offsets_ui, log10 BER) of one model-bench run folder: run B's data-sample phase errors
    (train_B.json) shifted by each offset, at run B's codes, on the corner's parameters (params.json),
    with the random jitter and residual offset of benches/link.py's ber_log10 figure; so the value at
    offset 0 is that figure. Raises on a missing or unusable file."""
    from model import ber as mber
    from model.params import load_params
    run_dir = Path(run_dir)
    params = load_params(str(run_dir / "params.json"))
    r = json.loads((run_dir / "train_B.json").read_text())
    pe = r.get("phase_errors_ui") or []
    if not (r.get("cal_done") and r.get("locked")) or len(pe) == 0:
        raise ValueError(f"{run_dir}: run B did not lock, or gave no phase errors")
    codes = {k: int(v) for k, v in r["codes"].items()}
    d = mber.bathtub_offsets_ui() if offsets_ui is None else np.asarray(offsets_ui, float)
    return d, mber.bathtub_log10(params, codes, pe, d, rj_ui_rms=BATHTUB_RJ_UI_RMS)


def plot_bathtub(curves, out, label=None):
    """curves: {corner: (offsets_ui, log10 BER)}."""
    if not curves:
        raise ValueError("bathtub: no curves")
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    for corner, (d, b) in curves.items():
        ax.plot(d, b, marker=".", ms=3, lw=1, label=corner)
    ax.axhline(-12, color="tab:red", lw=0.8, ls="--", label="1e-12")
    ax.axvline(0, color="0.6", lw=0.6)
    lo = min(float(np.min(b)) for _, b in curves.values())
    ax.set_ylim(lo - 5, 1)
    ax.set_xlabel("sampling-phase offset added to the trained phase (UI; > 0 later)")
    ax.set_ylabel("log10 estimated BER")
    ax.legend(fontsize=8, loc="center right")
    ax.grid(lw=0.3)
    fig.suptitle(wrapped("Bathtub of the error-rate estimate (model): training run B's phase errors (200 ppm, "
                         f"0.2 UIpp SJ at 1 MHz)\nshifted, 0.01 UI rms RJ, simulated front-end noise; {label or ''}"),
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
