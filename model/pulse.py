"""Pulse responses: the received signal as a sum of shifted single-symbol responses.

x(t) = sum_k a_k p(t - k UI),  a_k = +1 / -1 (TX bit k on [k UI, (k+1) UI]),
with p sampled on a uniform grid p[i] = p(t0 + i dt) and interpolated linearly; p = 0 off the grid.
"""
import numpy as np


class Pulse:
    """A pulse response on a uniform grid (volts; times in seconds)."""

    def __init__(self, p_v, t0_s, dt_s, ui_s):
        self.p_v = np.asarray(p_v, float)
        self.t0_s = float(t0_s)
        self.dt_s = float(dt_s)
        self.ui_s = float(ui_s)
        self.t_end_s = self.t0_s + self.dt_s * (len(self.p_v) - 1)

    def value_v(self, tau_s):
        """p(tau) by linear interpolation; 0 outside the grid."""
        idx = (np.asarray(tau_s, float) - self.t0_s) / self.dt_s
        i0 = np.floor(idx).astype(np.int64)
        fr = idx - i0
        ok = (i0 >= 0) & (i0 < len(self.p_v) - 1)
        i0c = np.clip(i0, 0, len(self.p_v) - 2)
        v = self.p_v[i0c] * (1.0 - fr) + self.p_v[i0c + 1] * fr
        return np.where(ok, v, 0.0)

    def symbol_range(self, t_lo_s, t_hi_s):
        """Indices k of the symbols whose pulses reach any instant in [t_lo, t_hi]."""
        k_lo = int(np.floor((t_lo_s - self.t_end_s) / self.ui_s))
        k_hi = int(np.ceil((t_hi_s - self.t0_s) / self.ui_s))
        return k_lo, k_hi

    def cursors_v(self, tau_s, ks):
        """Cursors h_k = p(tau + k UI) of the bit sampled at tau after its start (k > 0: post-cursors)."""
        ks = np.asarray(ks)
        return self.value_v(tau_s + ks * self.ui_s)

    def peak_offset_s(self):
        """Offset after its bit's start at which the pulse peaks."""
        return self.t0_s + self.dt_s * int(np.argmax(self.p_v))


def received_v(pulse, symbols, k0, t_s):
    """x(t) = sum_k a_k p(t - k UI) at the instants t_s (array), with symbols[j] = a_{k0 + j}.

    Symbols outside the array count as 0 (nothing sent). Vectorised over instants and symbols.
    """
    t_s = np.atleast_1d(np.asarray(t_s, float))
    k_lo, k_hi = pulse.symbol_range(t_s.min(), t_s.max())
    k_lo, k_hi = max(k_lo, k0), min(k_hi, k0 + len(symbols) - 1)
    if k_hi < k_lo:
        return np.zeros(len(t_s))
    ks = np.arange(k_lo, k_hi + 1)
    a = symbols[ks - k0]
    tau = t_s[:, None] - ks[None, :] * pulse.ui_s
    return pulse.value_v(tau) @ a


def best_sampling_offset_s(pulse, taps=3, grid=512):
    """Sampling offset tau* (after a bit's start) that maximises the worst-case eye with the first
    `taps` post-cursors removed exactly:  height(tau) = 2 (h0(tau) - sum_{k not in 0..taps} |h_k(tau)|).
    Searched on a grid of UI/grid over the whole pulse; returns (tau*, height)."""
    ui = pulse.ui_s
    kmin = int(np.floor((pulse.t0_s) / ui)) - 1
    kmax = int(np.ceil((pulse.t_end_s) / ui)) + 1
    taus = np.arange(pulse.t0_s, pulse.t_end_s, ui / grid)
    ks = np.arange(kmin - int(pulse.t_end_s / ui) - 2, kmax + 2)
    best = (None, -np.inf)
    h = pulse.value_v(taus[:, None] + ks[None, :] * ui)
    main = ks == 0
    rest = (ks < 0) | (ks > taps)
    height = 2.0 * (h[:, main][:, 0] - np.sum(np.abs(h[:, rest]), axis=1))
    i = int(np.argmax(height))
    best = (float(taus[i]), float(height[i]))
    return best
