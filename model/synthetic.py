"""Synthetic parameter sets with known answers (for the model's tests and for checks by hand).

make_params(cursors_v, ...) builds LaneParams whose Wiener pulse has exactly the given cursors at
the instant tau_s after a bit's start (a sum of triangles of half-base one UI, centred
at tau_s + k UI on a grid of UI/600, so p(tau_s + k UI) = h_k and p is linear in between), a linear summer (f(x) = x
over +-2 V), DAC tables linear with the given LSBs, zero clock delays and apertures unless given.
"""
import numpy as np

from model.params import LaneParams, UI_S, check_params


def triangle_pulse(cursors_v, tau_s, ui=UI_S, dt=UI_S / 600, pre_ui=3, post_ui=22):
    t = -pre_ui * ui + dt * np.arange(int(round((pre_ui + post_ui) * ui / dt)))
    p = np.zeros(len(t))
    for k, h in cursors_v.items():
        c = tau_s + k * ui
        p += h * np.clip(1.0 - np.abs(t - c) / ui, 0.0, None)
    return t, p


def make_params(cursors_v, tau_s=0.5 * UI_S, noise_sigma_mv=0.0, lsb_mv=(1.0, 1.0, 1.0, 1.0, 1.0),
                clock_delay_s=0.0, aperture_s=0.0, edge_aperture_s=None, corner="tt", offsets_sigma_mv=0.0,
                edge_tap1_settled=1.0):
    t, p = triangle_pulse(cursors_v, tau_s)
    l1, l2, l3, lo, lt = lsb_mv
    params = LaneParams(
        corner=corner, channel=15, ctle_c=7, ctle_r=3, vdd_v=1.2, temp_c=27.0, ui_s=UI_S,
        pulse_t0_s=float(t[0]), pulse_dt_s=float(t[1] - t[0]), pulse_summer_in_v=list(p), pulse_wiener_in_v=list(p),
        summer_dc_in_v=[-2.0, -1.0, 0.0, 1.0, 2.0], summer_dc_out_v=[-2.0, -1.0, 0.0, 1.0, 2.0],
        summer_gain=1.0, summer_bw_hz=1e12,
        tap1_codes=[0, 63], tap1_mv=[0.0, 63 * l1], tap2_codes=[0, 31], tap2_mv=[0.0, 31 * l2],
        tap3_codes=[0, 31], tap3_mv=[0.0, 31 * l3], offset_codes=[0, 63], offset_mv=[0.0, 63 * lo],
        threshold_codes=[0, 63], threshold_mv=[0.0, 63 * lt],
        latch_offset_mv=0.0, latch_sensitivity_mv=0.0, latch_aperture_s=aperture_s,
        edge_latch_aperture_s=aperture_s if edge_aperture_s is None else edge_aperture_s,
        clock_delay_s=dict(c0=clock_delay_s, c90=clock_delay_s, c180=clock_delay_s, c270=clock_delay_s),
        edge_tap1_settled=dict(c90=edge_tap1_settled, c270=edge_tap1_settled),
        noise_sigma_mv=noise_sigma_mv, edge_latch_offset_sigma_mv=offsets_sigma_mv,
        error_latch_offset_sigma_mv=offsets_sigma_mv, data_path_offset_sigma_mv=offsets_sigma_mv,
        sources={"all": "synthetic (model/synthetic.py)"}, generated_by="model/synthetic.py")
    return check_params(params)


def phase_for_offset(tau_s, clock_delay_s=0.0, aperture_s=0.0, ui=UI_S):
    """Phase code (and the residual in s) that puts the even data instant at tau_s after an even bit's
    start: 2 UI + p UI/64 + delay + aperture = 2 m UI + tau."""
    x = (tau_s - clock_delay_s - aperture_s) / ui * 64.0
    p = int(round(x)) % 128
    return p, (x - round(x)) * ui / 64.0
