"""The model's eye at the summer outputs, measured as the lane bench measures the transistor lane's.

Pattern and instants (benches/lane.py): PRBS7 from seed 0x7F, SIM_BITS = 296 TX bits (the line holds
bit 0's level before t = 0 and the last bit's after the last), the bench's ck0 source crossing 50 %
at 2 UI + phase UI/64 + 2 m UI; the even summer is read at the buffered c0's rising vdd/2 crossings
(source crossing plus the clock-path delay, not delayed by the latch aperture), the odd summer at
c180's, in the compared window (from MEASURE_FROM_UI, which stands for the lane's 24-bit preamble
after its first full word clock period, to the end less 1 UI).
Waveforms (noise off, no sampler mismatch): each summer's output
    v(t) = f(x_w(t)) - sum_k T_k tap_k(t) - O(c_off)
(model.summer), where tap_k(t) is the datum that tap k holds at time t: the decision of the bit k
before, switched in a delay after its deciding clock crossing and held for one clock period
(2 UI): tap 1 from the other phase's data latch (delay tap1_delay), tap 2 from the own phase's
FF1 (delay ff_delay), tap 3 from the other phase's FF2 (one clock period after that phase's FF1),
through the summer's output pole (first order at summer_bw_hz). The delays are the cells' header
figures (TAP_DELAYS_S); the latch's tracking between decisions is not modelled, so the width is
the less certain figure. The decisions are the model's
own (sign of v at the aperture-delayed instant, in time order).
Measure: lanesim.measure eye() (height at the instant in mV, width in UI over shifts of
1/64 UI up to +-0.5 UI) on each summer, and worse_eye() of the two.
"""

import numpy as np

from lanesim import measure as lm
from model.jitter import source_t50_s
from model.link import PRBS7
from model.pulse import Pulse
from model.summer import Summer


SIM_BITS = 296
MEASURE_FROM_UI = 29.0     # first full ckd period about 5 UI after t = 0, then the 24-bit preamble
GRID_S = 2e-12
# data latch clock to output (100 mV input) and FF1 clock to output (200 mV input), from the cells'
# headers (cells/rx_latch.sch, cells/rx_mux.sch), per corner; not simulated by model/blocksim.py.
# The pseudo-CML latch's 100 mV figure lies half way between its 50 mV and 200 mV figures
# (benches/blk_latch.sp latch_ckq_50mv_ps 149 / 241 / 91 ps, latch_ckq_200mv_ps 80 / 213 / 44 ps at
# tt / slow / fast), as regeneration takes a time in proportion to the log of the input.
TAP_DELAYS_S = dict(tt=(115e-12, 152e-12), slow=(227e-12, 195e-12), fast=(68e-12, 139e-12))


def lane_pattern_symbols(n_bits=SIM_BITS):
    """a_k = +-1 of the lane bench's pattern (PRBS7 from the seed), k = 0 .. n_bits - 1."""
    k = np.arange(n_bits)
    return 2.0 * PRBS7[k % 127] - 1.0


def received_on_grid_v(pulse, sym, t):
    """x(t) = sum_k a_k p(t - k UI) on the grid t; before bit 0 the line holds a_0, after the last
    bit the last symbol (steps of the held levels: the pulse sums of the symbols out of range)."""
    ui = pulse.ui_s
    n = len(sym)
    k_lo, k_hi = pulse.symbol_range(t.min(), t.max())
    ks = np.arange(k_lo, k_hi + 1)
    a = np.where(ks < 0, sym[0], np.where(ks >= n, sym[-1], sym[np.clip(ks, 0, n - 1)]))
    x = np.zeros(len(t))
    for k, ak in zip(ks, a):
        lo = np.searchsorted(t, k * ui + pulse.t0_s)
        hi = np.searchsorted(t, k * ui + pulse.t_end_s)
        if hi > lo:
            x[lo:hi] += ak * pulse.value_v(t[lo:hi] - k * ui)
    return x


def first_order_lowpass(t, y, f3db_hz):
    """y through a first-order low-pass of corner f3db (exact step invariance on a uniform grid)."""
    dt = t[1] - t[0]
    a = np.exp(-2 * np.pi * f3db_hz * dt)
    from scipy.signal import lfilter
    return lfilter([1 - a], [1, -a], y, zi=[y[0]])[0]


def model_summer_waveforms(params, codes, phase, n_bits=SIM_BITS, corner=None):
    """Grid t and the summer outputs (even, odd) over the lane pattern, plus the read instants
    (c0 and c180 crossings) in the compared window and the model's decisions at them."""
    ui = params.ui_s
    pulse = Pulse(params.pulse_wiener_in_v, params.pulse_t0_s, params.pulse_dt_s, ui)
    summer = Summer(params)
    sym = lane_pattern_symbols(n_bits)
    t = np.arange(0.0, n_bits * ui, GRID_S)
    vin = summer.transfer_v(received_on_grid_v(pulse, sym, t))
    T = summer.tap_steps_v(codes)
    off = (summer.offset_step_v(codes["offe"]), summer.offset_step_v(codes["offo"]))
    dl = params.clock_delay_s
    m = np.arange(-1, n_bits // 2 + 1)
    t50 = source_t50_s(m, phase, ui, 0.0)
    tc = (t50 + dl["c0"], t50 + ui + dl["c180"])           # read instants (even, odd)
    ts = (tc[0] + params.latch_aperture_s, tc[1] + params.latch_aperture_s)   # decisions
    # decisions in time order (joint stream: even instant i then odd instant i), taps from them
    inst = np.ravel(np.column_stack(ts))
    phase_of = np.tile([0, 1], len(m))
    ok = (inst > 0) & (inst < t[-1])
    inst, phase_of = inst[ok], phase_of[ok]
    v_at = [np.interp(inst, t, vin)]
    dec = np.zeros(len(inst))
    hist = [-1.0, -1.0, -1.0]
    for i in range(len(inst)):
        v = v_at[0][i] - T[0] * hist[0] - T[1] * hist[1] - T[2] * hist[2] - off[phase_of[i]]
        dec[i] = 1.0 if v > 0 else -1.0
        hist = [dec[i], hist[0], hist[1]]
    tq, tff = TAP_DELAYS_S.get(corner or params.corner, TAP_DELAYS_S["tt"])
    clk_inst = np.ravel(np.column_stack(tc))[ok]
    out = []
    for ph in (0, 1):
        taps = np.zeros(len(t))
        for k, Tk in enumerate(T, start=1):
            # tap k of summer ph holds decisions of parity (ph - k) mod 2
            sel = phase_of == (ph - k) % 2
            sw = clk_inst[sel] + (tq if k == 1 else tff if k == 2 else 2 * ui + tff)
            d = dec[sel]
            idx = np.searchsorted(sw, t, side="right") - 1
            held = np.where(idx >= 0, d[np.clip(idx, 0, len(d) - 1)], -1.0)
            taps += Tk * held
        taps = first_order_lowpass(t, taps, params.summer_bw_hz)
        out.append(vin - taps - off[ph])
    return t, out[0], out[1], tc, dec, inst, phase_of


def model_eye(params, codes, phase, n_bits=SIM_BITS, measure_from_ui=MEASURE_FROM_UI):
    """(height_mv, width_ui) of the worse summer, and both summers' eyes, as the lane bench measures."""
    ui = params.ui_s
    t, ve, vo, tc, dec, inst, phase_of = model_summer_waveforms(params, codes, phase, n_bits)
    lo, hi = measure_from_ui * ui, t[-1] - ui
    te = tc[0][(tc[0] >= lo) & (tc[0] < hi)]
    to = tc[1][(tc[1] >= lo) & (tc[1] < hi)]
    ey = lm.summer_eyes(t, ve, vo, te, to, ui)     # the lane bench's own measure
    return dict(height_mv=ey["height_mv"], width_ui=ey["width_ui"], even=ey["even"], odd=ey["odd"],
                sign_errors=ey["sign_errors"], samples=ey["samples"])


if __name__ == "__main__":
    import argparse
    import json
    from model.params import load_params
    ap = argparse.ArgumentParser(description="the model's eye at the summer outputs (lane bench measure)")
    ap.add_argument("params")
    ap.add_argument("--codes", required=True, help='JSON: {"t1": 8, ..., "phase": 42}')
    a = ap.parse_args()
    p = load_params(a.params)
    c = json.loads(a.codes)
    r = model_eye(p, c, int(c["phase"]))
    print(f"model_eye_height_mv = {r['height_mv']:.2f}")
    print(f"model_eye_width_ui = {r['width_ui']:.4f}")
    print(f"model_eye_even = {r['even'][0]:.2f} mV {r['even'][1]:.4f} UI; odd = {r['odd'][0]:.2f} mV {r['odd'][1]:.4f} UI")
