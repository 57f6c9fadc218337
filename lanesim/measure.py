"""The lane's measures (the lane bench benches/lane.py, the model's eye model/eye.py, benches/lanecodes.py):
pure functions on arrays.

python3 standard library and numpy only. Every function raises MeasureError (a ValueError) when
its input cannot give a figure; none of them returns a default in place of a measurement.

Conventions
- Bits are 0/1 integers. A received stream is compared bit by bit with a sent reference:
  received[i] against sent[i + offset].
- Times in seconds, voltages in volts; eye() returns its height in mV and its width in UI;
  energy() returns pJ per bit.
"""
import math
from collections import namedtuple

import numpy as np

from lanesim.prbs import prbs7, PRBS7_PERIOD, PRBS7_SEED  # noqa: F401  (the checker's reference)


class MeasureError(ValueError):
    """A measurement could not be made from its input."""


Alignment = namedtuple("Alignment", "offset errors compared locked")

LOCK_FRACTION = 0.10  # aligned if at most this fraction of the compared bits differ


# ---------------------------------------------------------------- waveforms

def crossings(t, v, level, rising=True):
    """Times at which v crosses level (upwards if rising, else downwards), linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * (-v0) / (v1 - v0)


def sample_words(t, dvecs, ckd, vth):
    """Receive the lane's words: one word per ckd period.

    dvecs: the 8 waveforms d0..d7 (d0 earliest). For each pair of consecutive rising crossings of
    ckd through vth, each d is read at the middle of the period (the words change after ckd rises).
    Returns (bits, edges, marginal): bits in time order (word k's d0..d7 at bits[8k:8k+8]), edges the
    rising crossings (word k lies between edges[k] and edges[k+1]), marginal the count of reads
    within 10 % of vdd (2 * vth) of the threshold.
    """
    if len(dvecs) != 8:
        raise MeasureError("sample_words: need the 8 vectors d0..d7")
    edges = crossings(t, ckd, vth, rising=True)
    if len(edges) < 2:
        raise MeasureError("sample_words: ckd has fewer than two rising edges")
    mids = 0.5 * (edges[:-1] + edges[1:])
    vals = np.array([np.interp(mids, t, d) for d in dvecs])  # 8 x words
    bits = (vals > vth).astype(np.uint8).T.reshape(-1)
    marginal = int(np.sum(np.abs(vals - vth) < 0.2 * vth))
    return bits, edges, marginal


# ---------------------------------------------------------------- bits

def count_errors(received, sent, offset=0):
    """Mismatches between received[i] and sent[i + offset] over their overlap (an int).

    With equal lengths and offset 0 the count does not depend on the order of the arguments.
    Raises MeasureError when the two do not overlap.
    """
    a = np.asarray(received).astype(np.int64).ravel()
    b = np.asarray(sent).astype(np.int64).ravel()
    if offset >= 0:
        n = min(len(a), len(b) - offset)
        x, y = a[:n], b[offset:offset + n]
    else:
        n = min(len(a) + offset, len(b))
        x, y = a[-offset:-offset + n], b[:n]
    if n <= 0:
        raise MeasureError("count_errors: the streams do not overlap")
    return int(np.count_nonzero(x != y))


def align(received, sent, lock_fraction=LOCK_FRACTION):
    """Best alignment of received against sent: received[i] compared with sent[i + offset].

    Searches every offset 0 .. len(sent) - len(received) (give sent at least one PRBS period longer
    than received to cover a whole period) and returns Alignment(offset, errors, compared, locked)
    for the offset with the fewest mismatches (the smallest such offset). locked is False when even
    that offset leaves more than lock_fraction of the bits wrong: then there is no alignment.
    """
    a = np.asarray(received).astype(np.int64).ravel()
    b = np.asarray(sent).astype(np.int64).ravel()
    n = len(a)
    if n == 0:
        raise MeasureError("align: no received bits")
    if len(b) < n:
        raise MeasureError("align: the sent reference is shorter than the received stream")
    best = None
    for o in range(len(b) - n + 1):
        e = int(np.count_nonzero(a != b[o:o + n]))
        if best is None or e < best[1]:
            best = (o, e)
    o, e = best
    return Alignment(o, e, n, e <= lock_fraction * n)


# ---------------------------------------------------------------- edges

def edge_mismatches(data_bits, edge_bits):
    """Edge samples that contradict the data around them: returns (mismatches, samples).

    data_bits and edge_bits are the lane's received streams in time order, of equal length, with
    edge_bits[k] taken between data_bits[k] and data_bits[k + 1]. Where data_bits[k] equals
    data_bits[k + 1] there is no transition, so the edge sample between them must equal both;
    samples counts those positions (k = 0 .. n - 2) and mismatches those whose edge bit differs.
    Edge samples at transitions carry the clock's phase error and are not judged.
    """
    d = np.asarray(data_bits).astype(np.int64).ravel()
    e = np.asarray(edge_bits).astype(np.int64).ravel()
    if len(d) != len(e):
        raise MeasureError(f"edge_mismatches: {len(d)} data bits against {len(e)} edge bits")
    if len(d) < 2:
        raise MeasureError("edge_mismatches: fewer than two bits")
    if np.any((d != 0) & (d != 1)) or np.any((e != 0) & (e != 1)):
        raise MeasureError("edge_mismatches: bits must be 0 or 1")
    same = d[:-1] == d[1:]
    samples = int(np.count_nonzero(same))
    if samples == 0:
        raise MeasureError("edge_mismatches: no two equal neighbouring data bits to judge an edge by")
    return int(np.count_nonzero(same & (e[:-1] != d[:-1]))), samples


# ---------------------------------------------------------------- eye

def eye_height(t, v, t_samp, bits):
    """min over 1-bits minus max over 0-bits of v at the instants t_samp (volts)."""
    bits = np.asarray(bits).astype(bool)
    if bits.all() or not bits.any():
        raise MeasureError("eye: the bits need both values")
    x = np.interp(t_samp, t, v)
    return float(np.min(x[bits]) - np.max(x[~bits]))


def eye(t, v, t_samp, bits, ui, steps=64, span=0.5):
    """Eye of the differential waveform v(t) at its sampling instants t_samp.

    bits: the value (0/1) of the bit that each instant samples. The height at a shift s is
    eye_height at t_samp + s; the figure's height is that at s = 0 (in mV). The width is the span of
    shifts around 0, on a grid of ui/steps and interpolated linearly between grid points, over which
    the height stays positive, limited to +-span UI (in UI; 0 when the height at 0 is not positive).
    Returns (height_mv, width_ui). Sampling instants whose shifted time leaves the waveform are
    an error.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    t_samp = np.asarray(t_samp, float)
    if len(t_samp) == 0:
        raise MeasureError("eye: no sampling instants")
    if len(bits) != len(t_samp):
        raise MeasureError("eye: bits and sampling instants differ in number")
    if t_samp.min() - span * ui < t[0] or t_samp.max() + span * ui > t[-1]:
        raise MeasureError("eye: the shifted instants leave the waveform")
    m = int(round(span * steps))
    shifts = np.arange(-m, m + 1) / steps  # in UI
    h = np.array([eye_height(t, v, t_samp + s * ui, bits) for s in shifts])
    h0 = h[m]
    if h0 <= 0:
        return h0 * 1e3, 0.0
    right = shifts[-1]
    for k in range(m + 1, 2 * m + 1):
        if h[k] <= 0:
            right = shifts[k - 1] + (shifts[k] - shifts[k - 1]) * h[k - 1] / (h[k - 1] - h[k])
            break
    left = shifts[0]
    for k in range(m - 1, -1, -1):
        if h[k] <= 0:
            left = shifts[k + 1] - (shifts[k + 1] - shifts[k]) * h[k + 1] / (h[k + 1] - h[k])
            break
    return h0 * 1e3, float(right - left)


def summer_eyes(t, ve, vo, tc0, tc1, ui, seed=PRBS7_SEED):
    """Eyes of both summers, each at its own clock's instants, and the worse of the two.

    ve, vo: the even and odd summer output differences on the time grid t; tc0, tc1: the rising
    crossings of the even and odd sampling clocks (c0, c180) to measure at. The instants of both, in
    time order, form one stream of samples; the sent bit of each is found by aligning the stream's
    signs to the PRBS7 from seed (sample j is sent bit (j + offset) mod 127). Returns a dict: height_mv
    and width_ui of the worse summer (lower height, lower width, worse_eye), even and odd (each
    summer's (height_mv, width_ui)), offset, sign_errors, samples and locked of the alignment.
    """
    tc0 = np.asarray(tc0, float)
    tc1 = np.asarray(tc1, float)
    if len(tc0) < 8 or len(tc1) < 8:
        raise MeasureError(f"too few sampling clock edges in the window (c0 {len(tc0)}, c180 {len(tc1)})")
    ts = np.concatenate((tc0, tc1))
    lab = np.concatenate((np.zeros(len(tc0), int), np.ones(len(tc1), int)))
    order = np.argsort(ts, kind="stable")
    ts, lab = ts[order], lab[order]
    if np.any(lab[1:] == lab[:-1]):
        raise MeasureError("c0 and c180 rising edges do not alternate")
    x = np.where(lab == 0, np.interp(ts, t, ve), np.interp(ts, t, vo))
    signs = (x > 0).astype(np.uint8)
    ref = prbs7(len(signs) + PRBS7_PERIOD, seed)
    al = align(signs, ref)
    sbits = ref[al.offset:al.offset + len(signs)]
    even = eye(t, ve, ts[lab == 0], sbits[lab == 0], ui)
    odd = eye(t, vo, ts[lab == 1], sbits[lab == 1], ui)
    h, w = worse_eye(even, odd)
    return dict(height_mv=h, width_ui=w, even=even, odd=odd, offset=al.offset, sign_errors=al.errors,
                samples=len(signs), locked=bool(al.locked))


def worse_eye(*eyes):
    """The worse of several (height, width) eyes: the lowest height and the lowest width."""
    if not eyes:
        raise MeasureError("worse_eye: no eye")
    return min(e[0] for e in eyes), min(e[1] for e in eyes)


# ---------------------------------------------------------------- energy

def energy(t, p, t0, t1, bits):
    """Energy per bit in pJ: the integral of the power p(t) (W) from t0 to t1, divided by bits.

    The integral is trapezoidal on the samples, with p interpolated linearly at t0 and t1.
    """
    t = np.asarray(t, float)
    p = np.asarray(p, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"energy: window {t0:.4g}..{t1:.4g} s outside the data {t[0]:.4g}..{t[-1]:.4g} s")
    if not bits > 0 or not math.isfinite(bits):
        raise MeasureError("energy: the bit count must be positive")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    e = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))
    return e / bits * 1e12
