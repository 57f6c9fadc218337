"""The samplers: data, edge and error latches as comparators with their own offsets.

A latch decides 1 when the differential voltage at its input plus its own offset is above 0:
    d = 1  if  v + v_latch_off > 0.
Its effective sampling instant is the clock's vdd/2 crossing plus the latch aperture delay
(model.params latch_aperture_s). The error latch reads the even summer through the threshold:
    err = 1  if  v - Th(c_th) + v_err_off > 0.
Offsets of the edge and error latches are drawn once per model seed from their sigmas; each data
path (summer and latch) gets its own offset the same way; the nominal latch offset (no mismatch,
from the block simulation) adds to every latch.
"""
import numpy as np


def draw_offsets_v(params, rng, mismatch=True):
    """Offsets (volts) of the even and odd data paths, the two edge latches (c90, c270) and the
    error latch, drawn from their sigmas, each plus the nominal latch offset. With mismatch False
    every offset is the nominal one (a lane without mismatch, as the transistor lane bench); the
    five draws are made either way, so the rest of the random stream does not depend on it."""
    nom = params.latch_offset_mv * 1e-3
    sd = params.data_path_offset_sigma_mv * 1e-3
    se = params.edge_latch_offset_sigma_mv * 1e-3
    sr = params.error_latch_offset_sigma_mv * 1e-3
    z = rng.standard_normal(5)
    if not mismatch:
        z = np.zeros(5)
    return dict(data_even=nom + sd * z[0], data_odd=nom + sd * z[1], edge_c90=nom + se * z[2],
                edge_c270=nom + se * z[3], error=nom + sr * z[4])
