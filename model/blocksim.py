"""Block simulations that give the link model its parameters (ngspice, transistors, lane-like loads).

Each block simulation is a plain ngspice deck in benches/model_blocks/ that includes a file NAME.inc
written here into its run folder (corner header, cells, levels, channel, stimulus and, for the
transients, the analysis and .meas lines). The decks, in the order they run, and what each gives:

- frontend.sp  transmitter, channel with pads, rx_term, rx_ctle at the CTLE code, rx_bias, and rx_dfe
               (both summers and every sampler) as the CTLE's load, clocks static: .ac from the TX
               differential EMF to the CTLE output cp - cn and to the summer output sep - sen (20 MHz
               steps from 0 Hz, the DC gains, to 25 GHz) with its operating point kept (common
               modes) and .noise of v(sep, sen): two operating points in all.
               Pulse responses of one symbol (800 mVppd from 100 ohm, 30 ps edges, bit 0 on [0, UI])
               from the transfer functions: p(t) = 2 Re sum_n w_n H(f_n) R(f_n) exp(j 2 pi f_n t) df
               (pulse_from_response); the Wiener model's linear part is the summer-output pulse over
               the summer's own DC gain H_sum(0) / H_ctle(0). Noise: the written spectrum's integral (rms).
- dfe.sp       rx_dfe driven at the CTLE output common mode, one netlist for every analysis:
               operating points at offset and threshold codes, a .dc of the input difference (the
               summer's static transfer with its limiting), and a transient for the tap steps: a 1
               loaded into every data latch and flip-flop, the clocks stopped so that they hold it,
               then the tap codes stepped in 4 ns windows; then the settle segment: the clocks run
               at 750 MHz with a square-wave input that flips every data latch each clock period,
               first at tap-one code 0, then at code SETTLE_CODE, and the difference of the two
               gives the tap-one change at each summer output against time after the deciding
               latch's clock (analyse_settle): the part settled at each edge sampler's instant
               (edge_tap1_settled, with the instants from latch.sp).
- latch.sp     rx_clk (the bench's clock EMFs) and rx_dfe with lane-like clock loads: a vernier of
               summer-output crossings against the buffered clocks gives the latches' effective
               sampling instants (data and edge latches), the sensitivity met, and the clock-path
               delays from the source EMF's 50 % to each buffered clock's vdd/2 crossing.
- lane_step.sp (check only, --check-step) the whole lane behind the channel sending a step: its
               CTLE-output pulse p(t) = (y(t) - y(t - UI)) / 2 and clock delays beside the blocks'.
               At tt, r=2 c=5 (`python -m model.blocksim --corner tt --check-step`): CTLE output at
               the pulse peak h0 134.6 mV from .ac against 131.1 mV from the lane's step, h-1 3.4 / 2.7,
               h1 19.7 / 20.4, h2 7.0 / 6.8, h3 5.3 / 5.1 mV; clock delays c0 173.15 / 173.18,
               c90 165.45 / 165.48, c180 174.99 / 174.95, c270 167.94 / 167.90 ps (blocks / lane).

Not simulated (stated in each parameter set's `sources`): the data latch's own offset (0, the cells
are symmetric and nominal), the samplers' mismatch sigma (18 mV, an assumption), the latches' own
noise (the .noise covers the front end and summers only).

Entry points
- run_block_sims(run_dir, header_path, netlist_path, channel=15, ctle_c=..., ctle_r=...) -> LaneParams
  (under signoff: header $SIGNOFF_HEADER, cells $SIGNOFF_NETLIST, corner, vdd and temperature from
  SIGNOFF_CORNER / SIGNOFF_VDD / SIGNOFF_TEMP or the header); raises BlockSimError on any ngspice
  error or a measure that did not run.
- python -m model.blocksim --corner tt --out FILE [--channel 15] [--ctle-c C] [--ctle-r R] [--check-step]
  standalone: writes the corner header, .spiceinit and cells (lanesim.corners.standalone, as the lane
  bench does) into build/model/<corner>/.
"""
import argparse
import datetime
import hashlib
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from lanesim import corners, deck, ngspice, wrdata
from lanesim import measure as lm
from lanesim import netlist
from lanesim.rtl import ctle_reset_code
from model.link import sampling_instants
from model.params import LaneParams, save_params, UI_S

ROOT = netlist.ROOT
DECKS = ROOT / "benches" / "model_blocks"
MAXSTEP_S = 10e-12      # maximum step of the latch and lane-step transients (the lane deck's, benches/lane.py)


def default_ctle_code(corner="tt"):
    """(ctle_c, ctle_r) that the lane uses for the 15 dB trace: the logic's CTLE register reset value
    (rtl/rx_ctrl.sv, lanesim.rtl.ctle_reset_code), the same at every corner."""
    return ctle_reset_code()


STEP_BIT = 4            # TX bit at which the step goes from 0 to 1
STEP_UI_AFTER = 26      # UI simulated after the step (the pulse response's tail)
GRID_S = 2e-12          # pulse-response grid
PRE_UI = 3              # UI of the pulse response kept before its bit
POST_UI = 22            # UI kept after its bit


class BlockSimError(RuntimeError):
    """A block simulation failed (ngspice error, a measure that did not run, a missing file)."""


# ---------------------------------------------------------------- running

class Env:
    """Where a block simulation gets its header and cells, and where it runs."""

    def __init__(self, run_dir, header_path, netlist_path, vdd, env=None):
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.header = Path(header_path).resolve()
        self.netlist = Path(netlist_path).resolve()
        for p in (self.header, self.netlist):
            if not p.exists():
                raise BlockSimError(f"missing {p}")
        self.vdd = float(vdd)
        self.env = dict(os.environ if env is None else env)
        self.cpu_s = {}

    def includes(self, channel=True):
        inc = [str(self.header), str(self.netlist)]
        for lv in netlist.levels(self.netlist):
            p = ROOT / lv
            if not p.exists():
                raise BlockSimError(f"{lv} missing")
            inc.append(str(p))
        if channel:
            ch = ROOT / "channel" / "channel.sp"
            if not ch.exists():
                raise BlockSimError("channel/channel.sp missing")
            inc.append(str(ch))
        return [f".include {p}" for p in inc]

    def run(self, name, inc_lines):
        """Copy deck benches/model_blocks/NAME.sp into NAME/ of the run folder with its NAME.inc,
        run ngspice, check its log; returns (folder, log text)."""
        src = DECKS / f"{name}.sp"
        if not src.exists():
            raise BlockSimError(f"deck {src} missing")
        d = self.run_dir / name
        d.mkdir(parents=True, exist_ok=True)
        for f in d.glob("*.txt"):
            f.unlink()
        (d / f"{name}.inc").write_text("\n".join(inc_lines) + "\n")
        (d / "deck.cir").write_text(src.read_text())
        try:
            cpu = ngspice.run(d, self.env, recovered_homotopy_ok=True)
        except ngspice.NgspiceError as e:
            raise BlockSimError(f"{name}: {e}")
        key, k = name, 2
        while key in self.cpu_s:        # a deck run again (the latch vernier replanned) keeps both times
            key, k = f"{name}_run{k}", k + 1
        self.cpu_s[key] = cpu
        text = (d / "ngspice.log").read_text(errors="replace")
        return d, text


homotopy_warning_recovered = ngspice.homotopy_warning_recovered


def printed_figures(text, names):
    """Figures printed as `name = number` in an ngspice log (lanesim.ngspice); BlockSimError when one
    is missing."""
    try:
        return ngspice.printed_figures(text, names)
    except ngspice.NgspiceError as e:
        raise BlockSimError(str(e))


def read_table(path, names):
    """A wrdata file whose header names its scale itself (lanesim.wrdata); BlockSimError when it is
    missing or garbled."""
    try:
        return wrdata.read_table(path, names)
    except lm.MeasureError as e:
        raise BlockSimError(str(e))


code_resistors = deck.code_resistors          # 1 kohm from each code pin to vdd or ground, as the lane deck


def clock_sources(phase):
    """The lane deck's four clock EMFs behind 50 ohm (ck0 rising 50 % at 2 UI + phase UI/64)."""
    return deck.clock_sources(phase, UI_S)


def clock_t50_s(phase):
    """First 50 % rising crossing of the bench's ck0 source EMF: t50 = 2 UI + phase UI/64."""
    return deck.clock_t50_s(phase, UI_S)


# ---------------------------------------------------------------- pulse response and clock delay

def step_bits(n_bits, step_bit=STEP_BIT):
    b = np.zeros(n_bits, dtype=np.uint8)
    b[step_bit:] = 1
    return b


def pulse_from_step(t, y, ui=UI_S):
    """Pulse response of a linear system from its step response: p(t) = (y(t) - y(t - UI)) / 2.

    y is the response to symbols a_k = -1 before the step and +1 from it on (a swing of 2 symbol
    amplitudes), so that y = sum_k a_k p(t - k UI) gives y(t) - y(t - UI) = 2 p(t - k_step UI).
    t: uniform grid in s. Returns p on the same grid (p = 0 where t - UI is before the grid).
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    y_del = np.interp(t - ui, t, y, left=y[0])
    return 0.5 * (y - y_del)


def run_lane_step(env, channel, ctle_c, ctle_r, phase=0):
    n_bits = STEP_BIT + STEP_UI_AFTER
    tstop = n_bits * UI_S
    bits = step_bits(n_bits)
    codes = dict(ctle_c=ctle_c, ctle_r=ctle_r)
    inc = ["* written by model/blocksim.py: lane step response"] + env.includes()
    inc += [deck.pwl_line("vtxp", "txep", "0", deck.pwl_points(bits, deck.TX_EMF, deck.TX_CM)),
            deck.pwl_line("vtxn", "txen", "0", deck.pwl_points(1 - bits, deck.TX_EMF, deck.TX_CM)),
            f"xch txp txn padp padn 0 channel{channel}"]
    inc += clock_sources(phase)
    inc += code_resistors(codes)
    inc += [f".tran {MAXSTEP_S:g} {tstop:.6e} 0 {MAXSTEP_S:g}"]
    d, _ = env.run("lane_step", inc)
    names = ["v(xlane.cp)", "v(xlane.cn)", "v(xlane.xdfe.sep)", "v(xlane.xdfe.sen)", "v(xlane.xdfe.sop)",
             "v(xlane.xdfe.son)", "v(xlane.c0)", "v(xlane.c90)", "v(xlane.c180)", "v(xlane.c270)",
             "v(ck0e)", "v(padp)", "v(padn)"]
    try:
        data = wrdata.read_wrdata(d / "lane_step.txt", names, t_stop=tstop)
    except lm.MeasureError as e:
        raise BlockSimError(f"lane_step: {e}")
    t = data["time"]
    grid = np.arange(0.0, tstop, GRID_S)
    res = {}
    for key, (p, n) in dict(ctle=("v(xlane.cp)", "v(xlane.cn)"), sum_even=("v(xlane.xdfe.sep)", "v(xlane.xdfe.sen)"),
                            sum_odd=("v(xlane.xdfe.sop)", "v(xlane.xdfe.son)"), pad=("v(padp)", "v(padn)")).items():
        y = np.interp(grid, t, data[p] - data[n])
        pr = pulse_from_step(grid, y)
        # TX bit STEP_BIT -> bit 0: keep [-PRE_UI, POST_UI] UI around bit 0
        t0 = STEP_BIT * UI_S
        tt = np.arange(-PRE_UI * UI_S, POST_UI * UI_S, GRID_S)
        res[key] = np.interp(tt + t0, grid, pr, left=0.0, right=np.nan)
        if np.any(np.isnan(res[key])):
            raise BlockSimError("lane_step: the pulse response window leaves the simulation")
        res[key + "_dc_v"] = float(y[-1])  # final value of the step (all ones)
        res[key + "_start_v"] = float(y[0])
    res["t_s"] = np.arange(-PRE_UI * UI_S, POST_UI * UI_S, GRID_S)
    # common modes at the operating point
    res["ctle_cm_v"] = float(0.5 * (data["v(xlane.cp)"][0] + data["v(xlane.cn)"][0]))
    # clock delays: ck0 EMF t50 -> buffered crossings of vdd/2 (after the first 2 UI, to skip start-up)
    half = env.vdd / 2
    t50 = clock_t50_s(phase)
    delays = {}
    for i, c in enumerate(["c0", "c90", "c180", "c270"]):
        cr = lm.crossings(t, data[f"v(xlane.{c})"], half)
        cr = cr[cr > 2 * UI_S]
        if len(cr) < 4:
            raise BlockSimError(f"lane_step: too few rising crossings of {c}")
        src = t50 + i * UI_S / 2 + 2 * UI_S * np.arange(-4, 40)
        dl = np.array([x - src[np.argmin(np.abs(src - x + 0.15e-9))] for x in cr])
        delays[c] = float(np.mean(dl[1:]))
    # check the source EMF crossing itself against t50
    cr = lm.crossings(t, data["v(ck0e)"], half)
    if len(cr) < 2 or abs(((cr[0] - t50) / (2 * UI_S)) - round((cr[0] - t50) / (2 * UI_S))) * 2 * UI_S > 2e-12:
        raise BlockSimError("lane_step: ck0 source EMF does not cross at t50")
    res["clock_delay_s"] = delays
    return res



# ---------------------------------------------------------------- front end: ac and noise

TX_SYMBOL_EMF_V = 2 * deck.TX_EMF   # differential EMF of one symbol a = +1 (each side +-400 mV)


def tx_symbol_spectrum(f_hz, ui=UI_S, edge_s=deck.TX_EDGE):
    """Fourier transform (V s) of one TX symbol's differential EMF: 0.8 V on [0, UI] with linear
    edges of edge_s (0-100 %) centred on 0 and UI, i.e. a box of UI convolved with a box of edge_s:
        R(f) = 0.8 UI sinc(f UI) sinc(f edge_s) exp(-j pi f UI)."""
    f = np.asarray(f_hz, float)
    return TX_SYMBOL_EMF_V * ui * np.sinc(f * ui) * np.sinc(f * edge_s) * np.exp(-1j * np.pi * f * ui)


def pulse_from_response(f_hz, h, h_dc, t_s):
    """One symbol's pulse response p(t) from a transfer function H(f) (per volt of differential EMF):
        p(t) = 2 Re sum_n w_n H(f_n) R(f_n) exp(j 2 pi f_n t) df,
    on the uniform grid f_n = n df (n = 0 .. N, f_0 = 0 with H(0) = h_dc), trapezoidal weights
    (w_0 = w_N = 1/2). The grid's time window 1/df must exceed the response's length."""
    f = np.concatenate(([0.0], np.asarray(f_hz, float)))
    df = f[2] - f[1]
    if np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise BlockSimError("pulse_from_response: the frequency grid is not uniform from 0")
    hh = np.concatenate(([h_dc], np.asarray(h, complex)))
    y = hh * tx_symbol_spectrum(f)
    w = np.ones(len(f))
    w[0] = w[-1] = 0.5
    t = np.asarray(t_s, float)
    out = np.empty(len(t))
    for i in range(0, len(t), 2000):
        ph = np.exp(2j * np.pi * np.outer(t[i:i + 2000], f))
        out[i:i + 2000] = 2.0 * df * np.real(ph @ (w * y))
    return out


def run_frontend(env, channel, ctle_c, ctle_r):
    """Pulse responses (CTLE output and summer output, small signal) and the summer-output noise."""
    inc = ["* written by model/blocksim.py: front end ac and noise"] + env.includes()
    inc += [f"xch txp txn padp padn 0 channel{channel}"]
    inc += code_resistors(dict(ctle_c=ctle_c, ctle_r=ctle_r))
    d, text = env.run("frontend", inc)
    fig = printed_figures(text, ["ctle_cm_v", "sum_cm_v", "ctle_offset_v", "sum_offset_v", "h_ctle_dc",
                                 "h_sum_dc"])
    try:
        ac = read_table(d / "frontend_ac.txt", ["frequency", "f_hz", "hc_re", "hc_im", "hs_re", "hs_im"])
        nz = read_table(d / "frontend_noise.txt", ["frequency", "psd"])
    except lm.MeasureError as e:
        raise BlockSimError(f"frontend: {e}")
    # the grid's first point is 0 Hz: the DC gains printed (h_ctle_dc, h_sum_dc); the rest from 20 MHz
    if ac["f_hz"][0] != 0.0 or abs(ac["hc_re"][0] - fig["h_ctle_dc"]) > 1e-5 * abs(fig["h_ctle_dc"]) or \
            abs(ac["hs_re"][0] - fig["h_sum_dc"]) > 1e-5 * abs(fig["h_sum_dc"]):
        raise BlockSimError("frontend: the ac table does not start at 0 Hz with the printed DC gains")
    f = ac["f_hz"][1:]
    hc = ac["hc_re"][1:] + 1j * ac["hc_im"][1:]
    hs = ac["hs_re"][1:] + 1j * ac["hs_im"][1:]
    t = np.arange(-PRE_UI * UI_S, POST_UI * UI_S, GRID_S)
    res = dict(t_s=t, f_hz=f, h_ctle=hc, h_sum=hs, **fig)
    res["ctle"] = pulse_from_response(f, hc, fig["h_ctle_dc"], t)
    res["sum_lin"] = pulse_from_response(f, hs, fig["h_sum_dc"], t)
    # the summer's own small-signal response: H_sum / H_ctle, its -3 dB bandwidth
    g = hs / hc
    g0 = fig["h_sum_dc"] / fig["h_ctle_dc"]
    below = np.nonzero(np.abs(g) < abs(g0) / np.sqrt(2))[0]
    res["summer_gain_ac"] = float(g0)
    res["summer_bw_hz"] = float(f[below[0]]) if len(below) else float("nan")
    # noise: rms of v(sep, sen), the trapezoidal integral of the written spectrum (10 MHz to 25 GHz);
    # ngspice's own integral (noise_total_v) can print nan when a source's density is 0 somewhere
    f_n, psd = nz["frequency"], nz["psd"]
    if len(f_n) < 100 or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BlockSimError("frontend: the noise spectrum is short, negative or not finite")
    res["noise_sigma_v"] = float(np.sqrt(np.sum(0.5 * (psd[1:] ** 2 + psd[:-1] ** 2) * np.diff(f_n))))
    if not res["noise_sigma_v"] > 0:
        raise BlockSimError("frontend: no noise integrated")
    m = re.findall(r"^\s*noise_total_v\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    res["noise_total_ngspice_v"] = float(m[-1]) if m else float("nan")
    res["noise_f_hz"] = f_n
    res["noise_psd"] = psd
    return res


# ---------------------------------------------------------------- summer DC transfer and DAC steps

SUM_DC_CODES = dict(off=[1, 2, 4, 8, 16, 32, 48, 63], th=[1, 2, 4, 8, 16, 32, 48, 63])
CML_SWING_V = 0.31      # held CML low level below vdd (rx_latch, rx_mux headers), for the .nodeset only
TAP_DATA_MIN_V = 0.2    # a held tap datum must be at least this (p - n) to count as a 1


def dc_code_sources():
    """Sources of the offset and threshold code pins of the dfe deck: each pin from its own source
    vcode_PIN (dc 0) through 1 kohm; the deck's alter lines set them for its operating points and
    return them to 0 before its transient."""
    lines = []
    for pre, nb in (("offe_", 7), ("offo_", 7), ("th_", 7)):
        for b in range(nb):
            lines += [f"vcode_{pre}{b} s_{pre}{b} 0 dc 0", f"rcode_{pre}{b} s_{pre}{b} {pre}{b} 1k"]
    return lines


def analyse_dc(d, text):
    """The dfe deck's DC figures: the summers' transfer (dfe_dc.txt) and the offset and threshold DAC
    tables (mV, sign 0) from the operating points' printed figures."""
    names = ["zero_v", "zero_th_v"]
    for k, codes in SUM_DC_CODES.items():
        names += [f"{k}_c{c}" for c in codes]
    fig = printed_figures(text, names)
    dc = read_table(d / "dfe_dc.txt", ["v-sweep", "xe", "xo"])
    res = dict(dc_in_v=dc["v-sweep"], dc_even_v=dc["xe"], dc_odd_v=dc["xo"], figures=fig)
    # DAC tables (mV, sign 0): taps and offset lower sep - sen, the threshold raises the decision level
    for k, codes in SUM_DC_CODES.items():
        ref = fig["zero_th_v"] if k == "th" else fig["zero_v"]
        sign = 1.0 if k == "th" else -1.0
        res[k + "_codes"] = [0] + codes
        res[k + "_mv"] = [0.0] + [sign * (fig[f"{k}_c{c}"] - ref) * 1e3 for c in codes]
    return res


# ---------------------------------------------------------------- entry points

def standalone_env(corner, run_dir):
    """A standalone run folder (lanesim.corners.standalone: the corner header, .spiceinit and cells)."""
    header, cells, env = corners.standalone(run_dir, corner, netlist.CELLS)
    return Env(run_dir, header, cells, corners.CORNERS[corner]["vdd"], env)


def vdd_from_header(path):
    m = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(path).read_text(), re.M | re.I)
    if not m:
        raise BlockSimError(f"no .param vdd in {path}")
    return float(m[-1])


# ---------------------------------------------------------------- tap DAC steps (transient)

TAP_CODES = dict(t1=[1, 2, 4, 8, 16, 32, 48, 63], t2=[1, 2, 4, 8, 16, 31], t3=[1, 2, 4, 8, 16, 31])
TAPS_WINDOW_S = 4e-9
TAPS_LONG_WINDOW_S = 14e-9     # codes 1 and 2: the DAC's smallest units settle slowly
TAPS_REF_WINDOW_S = 20e-9      # code-0 references after a list: the recovery from code 31 or 63 is slow
TAPS_START_S = 2.5e-9
CODE_EDGE_S = 20e-12
CLOCK_EDGE_S = 40e-12
TAPS_TSTEP_S = 5e-12
# Maximum step of the dfe deck's transient. It reads settled levels (each window's end, the DAC nodes
# settling over nanoseconds), not edges: against a 20 ps reference (the same deck, only the maximum
# step changed; standalone runs of this function on the tt model bench's header and cells,
# 2026-12-20) every tap table entry moved by at most 0.02 uV at 50 ps, 0.10 uV at 200 ps and 5.0 uV at
# 500 ps (tap-1 code 1: 1.1092 mV); transient Newton iterations 22,272 / 10,142 / 3,917 / 2,699.
TAPS_MAXSTEP_S = 200e-12


pwl_levels = deck.pwl_levels


def taps_windows():
    """Windows of the tap deck: (dac, code, length) in order, code-0 references around each DAC's
    list; codes 1 and 2 get long windows (their units alone charge the DAC's nodes), and so do the
    references after each list (the recovery from the largest code)."""
    w = [("ref", 0, TAPS_WINDOW_S)]
    for k, codes in TAP_CODES.items():
        w += [(k, c, TAPS_LONG_WINDOW_S if c <= 2 else TAPS_WINDOW_S) for c in codes]
        w += [("ref", 0, TAPS_REF_WINDOW_S)]
    return w


def run_dfe(env, cm_v):
    """The dfe deck (benches/model_blocks/dfe.sp): the summers' DC transfer (.dc), the offset and
    threshold DAC steps (operating points) and the tap DAC steps (transient), one netlist. Returns
    the DC figures (analyse_dc) and the tap figures (analyse_taps) in one dict."""
    vdd = env.vdd
    inc = ["* written by model/blocksim.py: summer DC transfer and DAC steps"] + env.includes(channel=False)
    inc += [f".param cm={cm_v:.6f}"]
    # loading sequence (see the deck's header): c0 up at 0.3 ns, down 0.8, up 1.3, down 1.8 and
    # stays low; c180 its complement (the flip-flops' sel / selb pairs need complementary clocks);
    # c90 low, c270 high; input +0.3 V until 2.1 ns
    ns = 1e-9
    tk = [0, 0.3 * ns, 0.8 * ns, 1.3 * ns, 1.8 * ns]
    wins = taps_windows()
    starts = list(TAPS_START_S + np.concatenate(([0.0], np.cumsum([w[2] for w in wins])[:-1])))
    tstop = starts[-1] + wins[-1][2]
    sp = settle_plan(tstop)
    ck0_t, ck0_v = tk + sp["c0_times"], [0, vdd, 0, vdd, 0] + [vdd * x for x in sp["c0_levels"]]
    inc.append(pwl_levels("vck0", "ck0s", ck0_t, ck0_v, CLOCK_EDGE_S))
    inc.append(pwl_levels("vck180", "ck180s", ck0_t, [vdd - v for v in ck0_v], CLOCK_EDGE_S))
    ck90_t, ck90_v = [0.0] + sp["c90_times"], [0.0] + [vdd * x for x in sp["c90_levels"]]
    inc.append(pwl_levels("vck90", "ck90s", ck90_t, ck90_v, CLOCK_EDGE_S))
    inc.append(pwl_levels("vck270", "ck270s", ck90_t, [vdd - v for v in ck90_v], CLOCK_EDGE_S))
    inc.append(deck.pwl_line("vd", "vd", "0", [(0.0, 0.3), (2.1e-9, 0.3), (2.2e-9, 0.0)] + sp["input_pts"]))
    inc.append(deck.pwl_line("vtick", "tick", "0", sp["tick_pts"]))
    inc.append("rtick tick 0 1k")
    pins = {"t1": ("t1_", 7), "t2": ("t2_", 6), "t3": ("t3_", 6)}
    for k, (pre, nb) in pins.items():
        for b in range(nb):
            lv = [0.0] + [vdd if (w[0] == k and (w[1] >> b) & 1 and b < nb - 1) else 0.0 for w in wins]
            tv = [0.0] + starts
            if k == "t1":       # the settle segment: code 0, then SETTLE_CODE (sign 0)
                tv += [sp["t_code_b"]]
                lv += [vdd if (SETTLE_CODE >> b) & 1 and b < nb - 1 else 0.0]
            inc.append(pwl_levels(f"vcode_{pre}{b}", f"s_{pre}{b}", tv, lv, CODE_EDGE_S))
            inc.append(f"rcode_{pre}{b} s_{pre}{b} {pre}{b} 1k")
    inc += dc_code_sources()
    t_taps_end = tstop
    tstop = sp["tstop"]
    inc.append(f".tran {TAPS_TSTEP_S:g} {tstop:.6e} 0 {TAPS_MAXSTEP_S:g}")
    names = []
    for i, (w, t0) in enumerate(zip(wins, starts)):
        n = f"w{i}_{w[0]}_c{w[1]}"
        names.append(n)
        inc.append(f".meas tran {n} find par('v(xdfe.sep)-v(xdfe.sen)') at={t0 + w[2] - 50e-12:.6e}")
    for n, (a, b) in dict(tapdata_t1_v=("xdfe.lop", "xdfe.lon"), tapdata_t2_v=("dep", "den"),
                          tapdata_t3_v=("xdfe.f2op", "xdfe.f2on")).items():
        inc.append(f".meas tran {n} find par('v({a})-v({b})') at={t_taps_end - 50e-12:.6e}")
        names.append(n)
    d, text = env.run("dfe", inc)
    res = analyse_dc(d, text)
    res.update(analyse_taps(text, names, wins))
    res["settle"] = analyse_settle(d / "dfe_settle.txt", vdd, sp)
    return res


# ---------------------------------------------------------------- tap one at the edge instants (transient)

SETTLE_CODE = 28             # tap-one code of the settle segment's second part (sign 0): within the
                             # trained tap-one codes (27 to 32 at tt, slow and fast), on the lower five
                             # magnitude bits (docs/failures/model-settle-code-bit5.md)
SETTLE_AMP_V = 0.15          # square-wave input (differential, the latch deck's zigzag peak)
SETTLE_LEAD_S = 1e-9         # from the end of the tap windows to the first clock rise
SETTLE_TICK_S = 20e-12       # time-point spacing forced in the read windows (the deck's maximum step is 200 ps)
SETTLE_GRID_S = 5e-12        # grid of the settled part against time after the deciding clock
SETTLE_FULL_AT = 0.5         # the full change: its value this part of a clock period after the clock
                             # (just before the deciding latch turns transparent)
# clock periods of the segment: (tap-one code on, input pattern); pattern "c90": the odd bit opposite
# the even bit of its period (the input crosses at c90, none at c270), "c270": the odd bit equal to the
# even bit (crosses at c270 only); the even bit flips every period, so both latches change their
# decisions every period
SETTLE_PERIODS = ([(False, "c90")] * 4 + [(False, "c270")] * 4 + [(True, "c90")] * 6 + [(True, "c270")] * 4)
SETTLE_READS = {"c90": ((2, 3), (12, 13)), "c270": ((6, 7), (16, 17))}   # (code off, code on) periods
SETTLED_MAX = 1.5            # a settled part above 1 is an overshoot of the change at that instant
SETTLE_VECTORS = ["v(c0)", "v(c180)", "v(xdfe.sep)", "v(xdfe.sen)", "v(xdfe.sop)", "v(xdfe.son)"]


def settle_plan(t_end):
    """The settle segment after the tap windows (which end at t_end): c0 rising at t_r(m) = t_end +
    SETTLE_LEAD_S + m T (T = 2 UI, one m for each entry of SETTLE_PERIODS), c180 its complement, c90
    a quarter period after c0, c270 its complement. The input (+-SETTLE_AMP_V) takes the even bit of
    period m (+ for m even) a quarter period before t_r(m), with c270, and its odd bit a quarter period
    after, with c90, as SETTLE_PERIODS' pattern says: at each edge sampler's instant of its read periods
    the input crosses zero, as at a transition in the lane. Tap-one code 0, then SETTLE_CODE from a
    quarter period before the first period that has it. Read periods (SETTLE_READS): the same pattern
    and parity with the code off and on, with time points forced every SETTLE_TICK_S over the half
    period read after the deciding latch's clock. Levels of c0 and c90 as fractions of vdd."""
    T = 2 * UI_S
    n = len(SETTLE_PERIODS)
    tr = t_end + SETTLE_LEAD_S + T * np.arange(n)
    c0_t, c0_v, c90_t, c90_v = [], [], [], []
    for t in tr:
        c0_t += [float(t), float(t + T / 2)]
        c0_v += [1, 0]
        c90_t += [float(t + T / 4), float(t + 3 * T / 4)]
        c90_v += [1, 0]
    pts, lvl = [], 0.0
    for m, (t, (_, pat)) in enumerate(zip(tr, SETTLE_PERIODS)):
        even = SETTLE_AMP_V if m % 2 == 0 else -SETTLE_AMP_V
        odd = -even if pat == "c90" else even
        for tc, new in ((float(t - T / 4), even), (float(t + T / 4), odd)):
            if new != lvl:
                pts += [(tc, lvl), (tc + CLOCK_EDGE_S, new)]
                lvl = new
    ticks = []
    for name, reads in SETTLE_READS.items():
        shift = 0.0 if name == "c90" else T / 2      # the deciding latch's clock: c0, or c180
        for m in [m for pair in reads for m in pair]:
            ta, tb = tr[m] + shift - 20e-12, tr[m] + shift + SETTLE_FULL_AT * T + 20e-12
            k = np.arange(0.0, tb - ta, SETTLE_TICK_S)
            ticks += [(float(ta + x), 1e-6 * (i % 2)) for i, x in enumerate(k)]
    ticks.sort()
    first_on = next(m for m, (on, _) in enumerate(SETTLE_PERIODS) if on)
    return dict(tstop=float(tr[-1] + T + 0.1e-9), c0_times=c0_t, c0_levels=c0_v, c90_times=c90_t,
                c90_levels=c90_v, input_pts=pts, tick_pts=[(0.0, 0.0)] + ticks,
                t_code_b=float(tr[first_on] - T / 4), t_rise=[float(x) for x in tr], period_s=T)


def settled_part(t, y_a, y_b, t_clk_a, t_clk_b, period, grid=SETTLE_GRID_S, full_at=SETTLE_FULL_AT):
    """The settled part s(tau) of a tap-one change at one summer output, tau after the deciding
    latch's clock: the tap-one contribution y = y_b - y_a (the summer output with the tap-one code on,
    minus the same period with it off), read tau after each clock crossing t_clk_b[i] (and t_clk_a[i]
    for the reference), scaled by its own value at full_at x period (the held decision, full change):
        s(tau) = (1 + y(tau) / y(full)) / 2,
    averaged over the periods given (the latch flips every period, so y runs from -y(full) to +y(full)).
    Returns (tau grid, s). Raises BlockSimError where the change is too small to read or has no sign."""
    tau = np.arange(0.0, full_at * period + grid / 2, grid)
    parts = []
    for ta, tb in zip(t_clk_a, t_clk_b):
        y = np.interp(tb + tau, t, y_b) - np.interp(ta + tau, t, y_a)
        full = y[-1]
        if abs(full) < 1e-3:
            raise BlockSimError(f"settle: tap-one change {full * 1e3:.2f} mV at the end of the hold: not read")
        parts.append(0.5 * (1.0 + y / full))
    return tau, np.mean(parts, axis=0)


def analyse_settle(path, vdd, plan):
    """The settle segment's tables from dfe_settle.txt: for the odd summer (tap one from the even latch,
    clocked by c0; read by the c90 edge sampler) and the even summer (odd latch, c180; the c270 edge
    sampler), the settled part of a tap-one change against time after that latch's clock crossing."""
    try:
        data = wrdata.read_wrdata(path, SETTLE_VECTORS)
    except lm.MeasureError as e:
        raise BlockSimError(f"dfe settle: {e}")
    t = data["time"]
    T = plan["period_s"]
    out = {}
    for clk, (sp, sn), name in (("c0", ("v(xdfe.sop)", "v(xdfe.son)"), "c90"),
                                ("c180", ("v(xdfe.sep)", "v(xdfe.sen)"), "c270")):
        cr = lm.crossings(t, data[f"v({clk})"], vdd / 2, rising=True)
        shift = 0.0 if clk == "c0" else T / 2
        def clock_at(m):
            want = plan["t_rise"][m] + shift
            near = cr[np.abs(cr - want) < 0.25 * T]
            if len(near) != 1:
                raise BlockSimError(f"dfe settle: {len(near)} {clk} crossings near {want * 1e9:.3f} ns")
            return float(near[0])
        off, on = SETTLE_READS[name]
        ta = [clock_at(m) for m in off]
        tb = [clock_at(m) for m in on]
        y = data[sp] - data[sn]
        tau, s = settled_part(t, y, y, ta, tb, T)
        out[name] = dict(tau_s=[float(x) for x in tau], settled=[float(x) for x in s])
    return out


def edge_settled(settle, clock_delay_s, aperture_each_s, ui=UI_S):
    """The settled part of tap one at each edge sampler's effective instant: the c90 sampler's instant
    lies T/4 + (c90 - c0 clock delays) + its aperture after c0 (the even latch's clock), the c270
    sampler's T/4 + (c270 - c180) + its aperture after c180. Raises BlockSimError outside the table."""
    q = 0.5 * ui
    res = {}
    for edge, data_clk in (("c90", "c0"), ("c270", "c180")):
        tau = q + clock_delay_s[edge] - clock_delay_s[data_clk] + aperture_each_s[edge]
        tab = settle[edge]
        if not tab["tau_s"][0] <= tau <= tab["tau_s"][-1]:
            raise BlockSimError(f"edge sampler {edge}: instant {tau * 1e12:.1f} ps after {data_clk} "
                                f"outside the settle table")
        res[edge] = float(np.interp(tau, tab["tau_s"], tab["settled"]))
        if not 0.0 <= res[edge] <= SETTLED_MAX:
            raise BlockSimError(f"edge sampler {edge}: settled part {res[edge]:.3f} outside 0..{SETTLED_MAX}")
        res[edge + "_tau_s"] = float(tau)
    return res


def analyse_taps(text, names, wins):
    """The tap DAC tables (mV, sign 0) from the dfe deck's transient measures (names: the window
    measures in window order, then the held data's)."""
    fig = printed_figures(text, names)
    for n in ("t1", "t2", "t3"):
        if fig[f"tapdata_{n}_v"] < TAP_DATA_MIN_V:
            raise BlockSimError(f"dfe: the held {n} datum is {fig[f'tapdata_{n}_v']:.3f} V, not a 1")
    vals = [fig[n] for n in names[:len(wins)]]
    res = dict(tap_figures=fig)
    for k in TAP_CODES:
        # reference: the code-0 windows before and after the DAC's list (mean)
        idx = [i for i, w in enumerate(wins) if w[0] == k]
        ref = 0.5 * (vals[idx[0] - 1] + vals[idx[-1] + 1])
        res[k + "_codes"] = [0] + TAP_CODES[k]
        res[k + "_mv"] = [0.0] + [-(vals[i] - ref) * 1e3 for i in idx]   # a held 1 with sign 0 lowers sep - sen
        res[k + "_ref_drift_mv"] = (vals[idx[-1] + 1] - vals[idx[0] - 1]) * 1e3
    return res


# ---------------------------------------------------------------- samplers and clock path (transient)

LATCH_CYCLES = 20              # clock cycles of the vernier (4 sampler instants each)
LATCH_AMP_V = 0.15             # zigzag peak at the summer input
LATCH_SHIFT_S = (-50e-12, 100e-12)    # planned shifts of the summer-output crossings after the clock
CLOCK_DELAY_PRIOR_S = dict(tt=168e-12, slow=228e-12, fast=127e-12)   # spice/rx_clk.sp header, for planning
SUMMER_DELAY_PRIOR_S = 75e-12    # summer input to output crossing: 76 ps in the latch deck at slow on the extracted rx_tap1 (replanned run)
SENSE_MIN_V = 0.25             # a decision is resolved when its read is at least this from its threshold
# sampler i: clock, summer read for its crossing, output of its decision: the data latches' FF1
# flip-flop (CML, differential: (p, n)); the edge samplers' CMOS stream (rx_sa, read against vdd/2:
# (p, None))
SAMPLERS = [("c0", ("v(xdfe.sep)", "v(xdfe.sen)"), ("v(dep)", "v(den)")),
            ("c90", ("v(xdfe.sop)", "v(xdfe.son)"), ("v(ee)", None)),
            ("c180", ("v(xdfe.sop)", "v(xdfe.son)"), ("v(dop)", "v(don)")),
            ("c270", ("v(xdfe.sep)", "v(xdfe.sen)"), ("v(eo)", None))]
LATCH_VECTORS = ["v(c0)", "v(c90)", "v(c180)", "v(c270)", "v(ck0e)", "v(xdfe.sep)", "v(xdfe.sen)",
                 "v(xdfe.sop)", "v(xdfe.son)", "v(dep)", "v(den)", "v(dop)", "v(don)", "v(ee)", "v(eo)"]


def decision_read_v(data, fp, fn, vdd):
    """A sampler's decision signal: the differential flip-flop output data[fp] - data[fn], or a CMOS
    stream against vdd/2 (fn None). Positive for a 1."""
    if fn is None:
        return data[fp] - vdd / 2
    return data[fp] - data[fn]


def vernier_shifts_s(n, lo=LATCH_SHIFT_S[0], hi=LATCH_SHIFT_S[1]):
    """Planned shifts of n sampler instants (n even): an odd-stride permutation (stride coprime with
    n, near 0.59 n) of an even grid over [lo, hi], so that even (rising) and odd (falling) samples
    each cover the whole span and neighbouring crossings stay at least 0.4 UI apart."""
    from math import gcd
    stride = next(s for s in range(int(0.59 * n) | 1, n, 2) if gcd(s, n) == 1)
    k = np.arange(n)
    return lo + (hi - lo) * ((stride * k) % n) / (n - 1)


def zigzag_points(t_cross, amp):
    """PWL points of a zigzag through 0 at the times t_cross (rising at even index, falling at
    odd), with peaks of +-amp half way between crossings."""
    pts = [(0.0, -amp), (t_cross[0] - 0.5 * (t_cross[1] - t_cross[0]), -amp)]
    for i, tc in enumerate(t_cross):
        pts.append((tc, 0.0))
        if i + 1 < len(t_cross):
            pk = amp if i % 2 == 0 else -amp
            pts.append((0.5 * (tc + t_cross[i + 1]), pk))
    last = amp if (len(t_cross) - 1) % 2 == 0 else -amp
    pts.append((t_cross[-1] + 0.5 * (t_cross[-1] - t_cross[-2]), last))
    return pts


def transition_shift_s(delta, ones, ones_below):
    """Shift at which a sampler's outcome changes: ones_below True means 1s are expected for
    shifts below the transition. Midpoint between the last expected and the first unexpected
    outcome; raises when the outcomes are not separated (more than one out of order)."""
    order = np.argsort(delta)
    dl, on = np.asarray(delta)[order], np.asarray(ones)[order]
    if not ones_below:
        on = 1 - on
    # best split: count of misplaced samples for each split position
    n = len(dl)
    cost = [int(np.sum(on[:i] == 0) + np.sum(on[i:] == 1)) for i in range(n + 1)]
    i = int(np.argmin(cost))
    if cost[i] > 1 or i == 0 or i == n:
        raise BlockSimError(f"latch: outcomes not separated by one shift (split {i} of {n}, {cost[i]} out of order)")
    return 0.5 * (dl[i - 1] + dl[i])


def run_latch(env, cm_v, corner):
    """The samplers' aperture, sensitivity and the clock delays (one .tran; see analyse_latch).

    The vernier is planned from prior clock and summer delays. When the decisions do not bracket a
    transition (the priors are off by more than the vernier's margin, e.g. after a change of the
    sampler's clock load), the deck runs once more, planned on the delays that the first run
    measured."""
    prior = CLOCK_DELAY_PRIOR_S.get(corner, CLOCK_DELAY_PRIOR_S["tt"])
    try:
        return _latch_pass(env, cm_v, [prior] * 4, SUMMER_DELAY_PRIOR_S)
    except LatchPlanError as e:
        clk, summ = e.measured
    res = _latch_pass(env, cm_v, clk, summ)
    res["replanned"] = dict(clock_delay_s=clk, summer_delay_s=summ)
    return res


class LatchPlanError(BlockSimError):
    """The vernier did not bracket a sampler's transition; carries the delays that were measured."""
    def __init__(self, msg, measured):
        super().__init__(msg)
        self.measured = measured


def _latch_pass(env, cm_v, clk_prior, summer_delay):
    ui = UI_S
    inc = ["* written by model/blocksim.py: samplers and clock path"] + env.includes(channel=False)
    inc += [f".param cm={cm_v:.6f}"]
    inc += clock_sources(0)
    inc += code_resistors({})
    n = 4 * LATCH_CYCLES
    shifts = vernier_shifts_s(n)
    k = np.arange(n)
    t_clk_plan = clock_t50_s(0) + 2 * ui * (1 + k // 4) + (k % 4) * ui / 2 + np.asarray(clk_prior)[k % 4]
    t_out_plan = t_clk_plan + shifts
    t_in = t_out_plan - summer_delay
    pts = zigzag_points(t_in, LATCH_AMP_V)
    inc.append(deck.pwl_line("vd", "vd", "0", pts))
    tstop = t_clk_plan[-1] + 2.5 * ui
    inc.append(f".tran {MAXSTEP_S:g} {tstop:.6e} 0 {MAXSTEP_S:g}")
    d, _ = env.run("latch", inc)
    return analyse_latch(d, env.vdd, float(np.mean(clk_prior)), t_out_plan, tstop, t_in=t_in)


def analyse_latch(d, vdd, prior, t_out_plan, tstop, ui=UI_S, t_in=None):
    """The latch deck's figures from its latch.txt (see run_latch). With t_in (the input's planned
    zero crossings), a vernier that brackets no transition raises LatchPlanError carrying the
    measured clock delays (c0 c90 c180 c270) and the median summer delay (input to output crossing)."""
    n = len(t_out_plan)
    try:
        data = wrdata.read_wrdata(d / "latch.txt", LATCH_VECTORS, t_stop=tstop)
    except lm.MeasureError as e:
        raise BlockSimError(f"latch: {e}")
    t = data["time"]
    half = vdd / 2
    # clock delays: buffered rising crossings against the source EMF's t50 (+ i UI/2 + 2 m UI)
    delays, t_clk = {}, {}
    for i, c in enumerate(["c0", "c90", "c180", "c270"]):
        cr = lm.crossings(t, data[f"v({c})"], half)
        src0 = clock_t50_s(0) + i * ui / 2
        m = np.round((cr - src0 - prior) / (2 * ui))
        dl = cr - (src0 + 2 * ui * m)
        keep = m >= 1
        if np.sum(keep) < LATCH_CYCLES:
            raise BlockSimError(f"latch: too few rising crossings of {c}")
        delays[c] = float(np.mean(dl[keep]))
        t_clk[c] = dict(zip(m[keep].astype(int), cr[keep]))
    # each sampler instant: actual clock crossing, actual summer-output crossing, decision
    rows, t_cross = [], []
    for j in range(n):
        cyc, i = 1 + j // 4, j % 4
        clk, (sp, sn), (fp, fn) = SAMPLERS[i]
        if cyc not in t_clk[clk]:
            raise BlockSimError(f"latch: no {clk} crossing in cycle {cyc}")
        tc = t_clk[clk][cyc]
        v = data[sp] - data[sn]
        rising = j % 2 == 0
        cr = lm.crossings(t, v, 0.0, rising=rising)
        near = cr[np.abs(cr - t_out_plan[j]) < 0.12e-9]
        if len(near) != 1:
            raise BlockSimError(f"latch: sample {j}: {len(near)} summer crossings near the planned one")
        ts = float(near[0])
        t_cross.append(ts)
        i0 = np.searchsorted(t, ts)
        slope = float((v[min(i0 + 2, len(v) - 1)] - v[max(i0 - 2, 0)]) / (t[min(i0 + 2, len(t) - 1)] - t[max(i0 - 2, 0)]))
        q = float(np.interp(tc + 1.5 * ui, t, decision_read_v(data, fp, fn, vdd)))
        rows.append((ts - tc, 1 if q > 0 else 0, abs(q), rising, abs(slope), i))
    rows = np.array(rows, dtype=float)
    dl, dec, mag, ris, sl, which = rows.T
    # the zigzag alternates, so the data latches (c0, c180: even instants) see rising crossings and
    # the edge latches (c90, c270) falling ones; with no mismatch the cells have no offset (they are
    # symmetric), so each transition is that latch kind's aperture delay
    # each sampler alone (its samples all have one polarity); data = mean of c0 and c180, edge = mean
    # of c90 and c270
    r = ris > 0.5
    ap = {}
    for i, (clk, _, _) in enumerate(SAMPLERS):
        sel = which == i
        try:
            ap[clk] = transition_shift_s(dl[sel], dec[sel].astype(int), ones_below=bool(np.all(r[sel])))
        except BlockSimError as e:
            if t_in is None:
                raise
            summer = float(np.median(np.asarray(t_cross) - np.asarray(t_in)))
            raise LatchPlanError(str(e), ([delays[c] for c in ("c0", "c90", "c180", "c270")], summer))
    ap_data = 0.5 * (ap["c0"] + ap["c180"])
    ap_edge = 0.5 * (ap["c90"] + ap["c270"])
    weak = mag < SENSE_MIN_V
    spacing = max(float(np.max(np.diff(np.sort(dl[which == i])))) for i in range(4))
    ap_each = np.array([ap[SAMPLERS[int(i)][0]] for i in which])
    v_eff = sl * np.abs(dl - ap_each)   # input at each sampler's effective instant
    if np.any(weak):
        sens_v = float(np.max(v_eff[weak]))
    else:
        sens_v = float(np.min(v_eff))   # every decision resolved: the smallest input that was
    return dict(clock_delay_s=delays, aperture_s=float(ap_data), edge_aperture_s=float(ap_edge),
                aperture_each_s={k: float(v) for k, v in ap.items()},
                sensitivity_v=sens_v, sensitivity_bound=not np.any(weak), resolution_s=spacing,
                slope_v_per_s=float(np.mean(sl)), rows=rows, weak=int(np.sum(weak)))

SAMPLER_OFFSET_SIGMA_MV = 18.0


def run_block_sims(run_dir, header_path, netlist_path, channel=15, ctle_c=None, ctle_r=None, corner=None,
                   env=None, vdd=None, temp=None, command=None):
    """Run every block simulation and return the LaneParams of this corner.

    ctle_c, ctle_r: the CTLE code (default: default_ctle_code(corner), the logic's reset value).
    Raises BlockSimError on any ngspice error or a measure that did not run."""
    if env is None:
        if vdd is None:
            vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else vdd_from_header(header_path)
        env = Env(run_dir, header_path, netlist_path, vdd)
    corner = corner or os.environ.get("SIGNOFF_CORNER", "tt")
    dc, dr = default_ctle_code(corner)
    ctle_c = dc if ctle_c is None else int(ctle_c)
    ctle_r = dr if ctle_r is None else int(ctle_r)
    if temp is None and os.environ.get("SIGNOFF_TEMP"):
        temp = float(os.environ["SIGNOFF_TEMP"])
    if temp is None:
        m = re.findall(r"^\s*\.temp\s+([-0-9.eE+]+)", Path(header_path).read_text(), re.M | re.I)
        if not m:
            raise BlockSimError(f"no .temp in {header_path}")
        temp = float(m[-1])
    h = hashlib.sha256(Path(env.netlist).read_bytes())
    for lv in netlist.levels(env.netlist) + ["channel/channel.sp"]:
        h.update((ROOT / lv).read_bytes())
    sources = {"netlist_sha256": h.hexdigest()[:16] + " (cells netlist, levels and channel as simulated)"}
    fe = run_frontend(env, channel, ctle_c, ctle_r)
    sources["pulse"] = "benches/model_blocks/frontend.sp (.ac, TX symbol spectrum, inverse transform)"
    sources["noise_sigma_mv"] = ("benches/model_blocks/frontend.sp (.noise of v(sep, sen), the spectrum "
                                 "integrated from 10 MHz to 25 GHz)")
    sd = run_dfe(env, fe["ctle_cm_v"])
    tp = sd
    sources["summer"] = "benches/model_blocks/dfe.sp (.dc of the input), summer_bw_hz from frontend.sp"
    sources["offset_threshold"] = "benches/model_blocks/dfe.sp (operating points)"
    g0 = fe["summer_gain_ac"]
    xin, xe = sd["dc_in_v"], sd["dc_even_v"]
    i0 = int(np.argmin(np.abs(xin)))
    gain_dc = float((xe[i0 + 1] - xe[i0 - 1]) / (xin[i0 + 1] - xin[i0 - 1]))
    sources["checks"] = {f"t{n}_ref_drift_mv": round(tp[f"t{n}_ref_drift_mv"], 4) for n in (1, 2, 3)}
    taps = {f"tap{n}": (tp[f"t{n}_codes"], [round(x, 4) for x in tp[f"t{n}_mv"]]) for n in (1, 2, 3)}
    sources["taps"] = "benches/model_blocks/dfe.sp (.tran, tap data held by the DFE's latches and flip-flops)"
    la = run_latch(env, fe["ctle_cm_v"], corner)
    latch = dict(offset_mv=0.0, sensitivity_mv=la["sensitivity_v"] * 1e3, aperture_s=la["aperture_s"],
                 edge_aperture_s=la["edge_aperture_s"])
    sources["checks"].update(latch_resolution_ps=round(la["resolution_s"] * 1e12, 2), latch_weak_decisions=la["weak"],
                             **{f"latch_aperture_{k}_ps": round(v * 1e12, 2) for k, v in la["aperture_each_s"].items()})
    sources["latch"] = ("benches/model_blocks/latch.sp (vernier of summer-output crossings against the "
                        "buffered clocks; offset 0: symmetric cells without mismatch; sensitivity: "
                        + ("every decision resolved, the smallest input met" if la["sensitivity_bound"]
                           else "the largest input left unresolved") + ")")
    clk = {k: float(v) for k, v in la["clock_delay_s"].items()}
    sources["clock_delay_s"] = ("benches/model_blocks/latch.sp (rx_clk with rx_dfe and capacitors for the "
                                "demultiplexers' clock pins)")
    sources["sampler_offsets"] = "edge and error latch offset sigma 18 mV (stated assumption); data path the same"
    es = edge_settled(sd["settle"], clk, la["aperture_each_s"])
    sources["edge_tap1_settled"] = ("benches/model_blocks/dfe.sp (settle segment: tap-one change at code "
                                    f"{SETTLE_CODE} against time after the deciding latch's clock) at each edge "
                                    "sampler's instant from latch.sp: "
                                    + ", ".join(f"{k} {es[k + '_tau_s'] * 1e12:.1f} ps" for k in ("c90", "c270")))
    inst = sampling_instants(clk, la["aperture_s"], la["aperture_each_s"])
    sources["checks"].update(data_instant_offset_ui=round(inst["offset_ui"], 4),
                             data_instant_offset_even_ui=round(inst["offset_even_ui"], 4),
                             data_instant_offset_odd_ui=round(inst["offset_odd_ui"], 4))
    print(f"# block simulations at {corner}: data instant against the midpoint of its edge instants "
          f"(latch.sp): even {inst['offset_even_ui']:+.4f} UI, odd {inst['offset_odd_ui']:+.4f} UI "
          f"({inst['offset_even_s'] * 1e12:+.1f} / {inst['offset_odd_s'] * 1e12:+.1f} ps); tap one settled "
          f"at the edge instants: c90 {es['c90']:.3f}, c270 {es['c270']:.3f}")
    print(f"data_instant_offset_ui = {inst['offset_ui']:.4f}")
    t = fe["t_s"]
    p = LaneParams(
        corner=corner, channel=channel, ctle_c=ctle_c, ctle_r=ctle_r, vdd_v=env.vdd, temp_c=temp, ui_s=UI_S,
        pulse_t0_s=float(t[0]), pulse_dt_s=GRID_S,
        pulse_summer_in_v=[round(float(x), 7) for x in fe["ctle"]],
        pulse_wiener_in_v=[round(float(x), 7) for x in fe["sum_lin"] / g0],
        summer_dc_in_v=[float(x) for x in xin], summer_dc_out_v=[float(x) for x in xe],
        summer_gain=gain_dc, summer_bw_hz=fe["summer_bw_hz"],
        tap1_codes=taps["tap1"][0], tap1_mv=taps["tap1"][1], tap2_codes=taps["tap2"][0], tap2_mv=taps["tap2"][1],
        tap3_codes=taps["tap3"][0], tap3_mv=taps["tap3"][1],
        offset_codes=sd["off_codes"], offset_mv=sd["off_mv"], threshold_codes=sd["th_codes"], threshold_mv=sd["th_mv"],
        latch_offset_mv=latch["offset_mv"], latch_sensitivity_mv=latch["sensitivity_mv"],
        latch_aperture_s=latch["aperture_s"], edge_latch_aperture_s=latch["edge_aperture_s"],
        clock_delay_s=dict(clk),
        edge_tap1_settled={k: round(es[k], 4) for k in ("c90", "c270")},
        noise_sigma_mv=fe["noise_sigma_v"] * 1e3,
        edge_latch_offset_sigma_mv=SAMPLER_OFFSET_SIGMA_MV, error_latch_offset_sigma_mv=SAMPLER_OFFSET_SIGMA_MV,
        data_path_offset_sigma_mv=SAMPLER_OFFSET_SIGMA_MV,
        sources=sources, cpu_s={k: round(v, 2) for k, v in env.cpu_s.items()},
        generated_by=command or "model.blocksim.run_block_sims")
    return p


def print_step_check(env, p):
    """The whole lane's step response (lane_step.sp) against the block simulations: the CTLE output's
    cursors at the pulse peak and the clock delays, printed as name = value."""
    st = run_lane_step(env, p.channel, p.ctle_c, p.ctle_r)
    from model.pulse import Pulse
    pa = Pulse(p.pulse_summer_in_v, p.pulse_t0_s, p.pulse_dt_s, p.ui_s)
    ps = Pulse(st["ctle"], st["t_s"][0], GRID_S, p.ui_s)
    tau = pa.peak_offset_s()
    for k in range(-1, 4):
        print(f"ctle_h{k}_ac_mv = {pa.cursors_v(tau, [k])[0] * 1e3:.2f}")
        print(f"ctle_h{k}_step_mv = {ps.cursors_v(tau, [k])[0] * 1e3:.2f}")
    for c in ("c0", "c90", "c180", "c270"):
        print(f"clock_delay_{c}_blocks_ps = {p.clock_delay_s[c] * 1e12:.2f}")
        print(f"clock_delay_{c}_lane_ps = {st['clock_delay_s'][c] * 1e12:.2f}")
    print(f"lane_step_cpu_s = {env.cpu_s['lane_step']:.1f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="block simulations of the link model at one corner (standalone)")
    ap.add_argument("--corner", choices=sorted(corners.CORNERS), default="tt")
    ap.add_argument("--out", required=True, help="parameter file (JSON) to write")
    ap.add_argument("--channel", type=int, choices=[15, 18], default=15)
    ap.add_argument("--ctle-c", type=int, help="CTLE code c (default: the RTL's reset value)")
    ap.add_argument("--ctle-r", type=int, help="CTLE code r (default: the RTL's reset value)")
    ap.add_argument("--run-dir", help="run folder (default build/model/<corner>)")
    ap.add_argument("--reanalyse-latch", action="store_true", help=argparse.SUPPRESS)
    ap.add_argument("--check-step", action="store_true",
                    help="also run benches/model_blocks/lane_step.sp (the whole lane, about 100 CPU s) and "
                         "print its pulse cursors and clock delays beside the block simulations'")
    a = ap.parse_args(argv)
    run_dir = Path(a.run_dir) if a.run_dir else ROOT / "build" / "model" / a.corner
    env = standalone_env(a.corner, run_dir)
    dc, dr = default_ctle_code(a.corner)
    a.ctle_c = dc if a.ctle_c is None else a.ctle_c
    a.ctle_r = dr if a.ctle_r is None else a.ctle_r
    cmd = (f"build/venv/bin/python -m model.blocksim --corner {a.corner} --out {a.out} --channel {a.channel} "
           f"--ctle-c {a.ctle_c} --ctle-r {a.ctle_r}")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    t0 = time.time()
    try:
        p = run_block_sims(run_dir, env.header, env.netlist, a.channel, a.ctle_c, a.ctle_r, corner=a.corner,
                           env=env, vdd=corners.CORNERS[a.corner]["vdd"], temp=corners.CORNERS[a.corner]["temp"],
                           command=f"{cmd} ({date})")
    except BlockSimError as e:
        print(f"blocksim: FAIL: {e}", file=sys.stderr)
        return 1
    save_params(p, a.out)
    if a.check_step:
        try:
            print_step_check(env, p)
        except BlockSimError as e:
            print(f"blocksim: FAIL: {e}", file=sys.stderr)
            return 1
    print(f"blocksim: {a.corner}: wrote {a.out}; CPU {sum(env.cpu_s.values()):.1f} s "
          f"({', '.join(f'{k} {v:.1f}' for k, v in env.cpu_s.items())}), wall {time.time() - t0:.1f} s",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
