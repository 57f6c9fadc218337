"""Clock timing and jitter of the link model.

Receiver clock (the bench's clock sources, then the clock path): clock cycle m of ck0 crosses 50 %
rising at
    t50(m) = 2 UI + m T_rx + P UI_rx / 64,    T_rx = 2 UI (1 + ppm 1e-6),  UI_rx = T_rx / 2,
with P the unwrapped phase code (the RTL's phase mod 128; each change is taken as the step of
least size, so a wrap 127 -> 0 is one step later, not a jump of 2 UI). ck90, ck180, ck270 follow at
+T_rx/4, +T_rx/2, +3 T_rx/4; each buffered clock crosses vdd/2 a clock-path delay later, and a
latch samples its summer a latch aperture delay after that crossing.
The frequency offset is the receiver's: ppm > 0 makes the receiver clock slower than the
transmitter's bit rate (1/UI).

Transmitter jitter: the received waveform is delayed by
    J(t) = (sj_uipp / 2) UI sin(2 pi sj_hz t)  (+ random jitter, Gaussian, rj_ui_rms UI rms,
                                                 drawn independently for every sampling instant),
so a latch that samples at t sees the data at t_eff = t - J(t) - rj.
"""
from dataclasses import dataclass

import numpy as np

PHASE_STEPS = 128          # phase codes per clock period (2 UI), 1/64 UI a step


@dataclass
class Impairments:
    ppm: float = 0.0               # receiver clock slower than the transmitter by ppm 1e-6
    sj_uipp: float = 0.0           # sinusoidal jitter of the data, UI peak to peak
    sj_hz: float = 1e6             # its frequency
    rj_ui_rms: float = 0.0         # random jitter, UI rms, independent per sampling instant
    noise: bool = True             # front-end noise at the summer output (simulated sigma)
    input_offset_mv: float = 0.0   # extra offset at both summer inputs (differential, mV)
    mismatch: bool = True          # draw the samplers' and data paths' mismatch offsets (False: nominal)


def unwrap_phase(prev_unwrapped, code):
    """Unwrapped phase after the RTL sets `code` (0..127): the nearest value congruent to code."""
    d = (int(code) - prev_unwrapped) % PHASE_STEPS
    if d > PHASE_STEPS // 2:
        d -= PHASE_STEPS
    return prev_unwrapped + d


def rx_clock_period_s(ui_s, ppm):
    """Receiver clock period T_rx = 2 UI (1 + ppm 1e-6)."""
    return 2.0 * ui_s * (1.0 + ppm * 1e-6)


def source_t50_s(m, phase_unwrapped, ui_s, ppm):
    """50 % rising crossing of the ck0 source EMF in clock cycle m (array or int)."""
    t_rx = rx_clock_period_s(ui_s, ppm)
    return 2.0 * ui_s + np.asarray(m) * t_rx + phase_unwrapped * (t_rx / 2.0) / 64.0


def sj_delay_s(t_s, imp, ui_s):
    """Sinusoidal-jitter delay of the data J(t) = (sj_uipp/2) UI sin(2 pi sj_hz t)."""
    if imp.sj_uipp == 0.0:
        return np.zeros_like(np.asarray(t_s, float))
    return 0.5 * imp.sj_uipp * ui_s * np.sin(2.0 * np.pi * imp.sj_hz * np.asarray(t_s, float))
