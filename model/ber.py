"""Error-rate estimate of the lane at a trained state (model; an estimate, not a count).

Assumptions (printed with every estimate):
- Sampling phase: the distribution of the data samples' phase errors against the eye centre (UI),
  as the closed loop gives them (the CDR tracking the sinusoidal jitter and frequency offset), as
  a histogram of 1/256 UI bins, convolved with a Gaussian random jitter of rj_ui_rms, in the log
  domain over the histogram's span +-0.75 UI (the Gaussian's tails kept; past +-0.5 UI the sampled
  bit's own pulse is small and its errors count as they come).
- ISI: at each shifted instant tau = tau* + e UI, every pattern of the NSIG largest cursors of the
  Wiener pulse (model.pulse) after the taps' subtraction (the decisions fed back are taken right),
  both values of the sampled bit; the other cursors' magnitudes are added against the eye (worst case).
- Summer: static transfer f (limiting) on the received value, tap and offset DACs at the codes.
- Noise: the front end's simulated noise at the summer output (Gaussian, sigma from .noise).
- Offset: the data path's residual offset after trim at the summer output: either +-residual_offset_mv
  (default one offset-DAC LSB), the worse sign taken, or per path {"even": mV, "odd": mV}
  (residual_offsets_mv gives those of a LinkModel seed at the trained offset codes).
Per instant and pattern the error probability is Q(|v| / sigma) on the right side of the decision
(Q(x) = 1 - Phi(x), from scipy.special.log_ndtr so that tiny values stay exact), averaged over the
patterns and the bit's two values, then summed over the phase-error distribution:
    BER = sum_e w(e) mean_patterns Q(margin(tau* + e UI) / sigma).
Returns log10(BER).
"""
import itertools

import numpy as np
from scipy.special import log_ndtr, logsumexp

from model.pulse import Pulse, best_sampling_offset_s
from model.summer import Summer

NSIG = 12            # cursors enumerated exactly
BIN_UI = 1.0 / 256   # phase-error histogram bin
KS = range(-3, 23)   # cursor indices of the pulse window (0 = the sampled bit)


def log_phase_distribution(phase_error_ui, rj_ui_rms, bin_ui=BIN_UI, span_ui=0.75):
    """(grid_ui, ln w) of the phase-error histogram convolved with the random-jitter Gaussian, on a
    grid of bin_ui over the histogram's span widened by span_ui each side, in the log domain (so the
    Gaussian's far tails stay exact), normalised to sum 1. Bins are centred on multiples of bin_ui."""
    e = np.asarray(phase_error_ui, float).ravel()
    if e.size == 0 or not np.all(np.isfinite(e)):
        raise ValueError("phase errors: need a finite, non-empty array (UI)")
    j = np.round(e / bin_ui).astype(np.int64)
    ju, cnt = np.unique(j, return_counts=True)
    centres = ju * bin_ui
    logh = np.log(cnt / cnt.sum())
    if rj_ui_rms <= 0:
        return centres, logh
    lo = np.floor((centres.min() - span_ui) / bin_ui)
    hi = np.ceil((centres.max() + span_ui) / bin_ui)
    grid = np.arange(lo, hi + 1) * bin_ui
    z = (grid[:, None] - centres[None, :]) / rj_ui_rms
    logw = logsumexp(logh[None, :] - 0.5 * z * z, axis=1)
    return grid, logw - logsumexp(logw)


def log_error_probability(params, codes, tau_s, sigma_v, offset_v, nsig=NSIG):
    """ln of the mean error probability over the ISI patterns at the instant tau after a bit's start."""
    pulse = Pulse(params.pulse_wiener_in_v, params.pulse_t0_s, params.pulse_dt_s, params.ui_s)
    summer = Summer(params)
    T = summer.tap_steps_v(codes)
    ks = np.array([k for k in KS if k != 0])
    h = pulse.cursors_v(tau_s, ks)
    h0 = float(pulse.cursors_v(tau_s, [0])[0])
    # taps 1..3 act after the limiter; keep their cursors in the enumeration with the tap amounts
    order = np.argsort(-np.abs(h))
    sig = order[:nsig]
    rest = float(np.sum(np.abs(h[order[nsig:]])))
    pats = np.array(list(itertools.product((-1.0, 1.0), repeat=len(sig))))
    x_isi = pats @ h[sig]
    tap = np.zeros(len(pats))
    for n in (1, 2, 3):
        j = np.nonzero(ks[sig] == n)[0]
        if len(j):
            tap += T[n - 1] * pats[:, j[0]]
        else:   # a tap whose cursor is not enumerated: its data is the insignificant bit, take worst
            rest += abs(T[n - 1])
    logs = []
    for a0 in (1.0, -1.0):
        # received value, the rest of the ISI against the eye, then the summer
        x = a0 * h0 + x_isi - a0 * rest
        v = summer.transfer_v(x) - tap + offset_v
        margin = a0 * v
        logs.append(log_ndtr(-margin / sigma_v))
    lp = np.concatenate(logs)
    return float(logsumexp(lp) - np.log(len(lp)))


def _estimate_setup(params, residual_offset_mv, noise_sigma_mv):
    """(tau0 in s, noise sigma in V, residual offsets in V) of the estimate: the model's eye centre of
    the Wiener pulse, the front end's noise (or the one given), and the residual offset of both signs
    (or the even and odd ones given as a dict)."""
    pulse = Pulse(params.pulse_wiener_in_v, params.pulse_t0_s, params.pulse_dt_s, params.ui_s)
    tau0, _ = best_sampling_offset_s(pulse)
    sigma = (params.noise_sigma_mv if noise_sigma_mv is None else noise_sigma_mv) * 1e-3
    if sigma <= 0:
        raise ValueError("noise sigma must be positive")
    if isinstance(residual_offset_mv, dict):
        offsets = [float(residual_offset_mv["even"]) * 1e-3, float(residual_offset_mv["odd"]) * 1e-3]
    else:
        res = params.offset_mv[1] if residual_offset_mv is None else float(residual_offset_mv)
        offsets = [res * 1e-3, -res * 1e-3]
    return tau0, sigma, offsets


def ber_log10(params, codes, phase_error_ui, rj_ui_rms=0.01, residual_offset_mv=None, noise_sigma_mv=None,
              nsig=NSIG):
    """log10 of the estimated error rate (see the module header) for phase errors in UI against the
    model's eye centre (LinkModel.sampling_phase_error_ui)."""
    tau0, sigma, offsets = _estimate_setup(params, residual_offset_mv, noise_sigma_mv)
    grid, logw = log_phase_distribution(phase_error_ui, rj_ui_rms)
    worst = -np.inf
    for off in offsets:
        lps = np.array([log_error_probability(params, codes, tau0 + e * params.ui_s, sigma, off, nsig)
                        for e in grid])
        worst = max(worst, float(logsumexp(lps + logw)))
    return worst / np.log(10.0)


def bathtub_offsets_ui(half_span_ui=0.5, step_ui=1.0 / 32):
    """The bathtub's sampling-phase offsets (UI): -half_span .. +half_span in steps of step_ui,
    each a multiple of the phase histogram's bin BIN_UI."""
    n = int(round(half_span_ui / step_ui))
    return np.arange(-n, n + 1) * step_ui


def bathtub_log10(params, codes, phase_error_ui, offsets_ui, rj_ui_rms=0.01, residual_offset_mv=None,
                  noise_sigma_mv=None, nsig=NSIG):
    """Bathtub of the estimate: log10 BER (as ber_log10) with every data sample's phase error shifted
    by each offset d of offsets_ui (UI; d > 0 samples later than the closed loop did):
        bathtub(d) = ber_log10(params, codes, phase_error_ui + d, ...).
    Each d must be a multiple of BIN_UI (so that the shifted histogram is the same histogram moved by
    whole bins); the per-instant error probabilities are then computed once on a common grid and the
    result equals ber_log10 of the shifted phase errors. Returns an array of log10 BER, one per offset.
    Raises ValueError on empty or non-finite phase errors or offsets, or an offset off the bin grid."""
    d = np.asarray(offsets_ui, float).ravel()
    if d.size == 0 or not np.all(np.isfinite(d)):
        raise ValueError("bathtub offsets: need a finite, non-empty array (UI)")
    steps = np.round(d / BIN_UI)
    if np.any(np.abs(steps * BIN_UI - d) > 1e-9):
        raise ValueError(f"bathtub offsets must be multiples of {BIN_UI:g} UI")
    steps = steps.astype(np.int64)
    tau0, sigma, offsets = _estimate_setup(params, residual_offset_mv, noise_sigma_mv)
    grid, logw = log_phase_distribution(phase_error_ui, rj_ui_rms)
    jg = np.round(grid / BIN_UI).astype(np.int64)          # the grid's instants, in whole bins
    need = jg[None, :] + steps[:, None]                    # the same, shifted by each offset
    jlo = int(need.min())
    jall = np.arange(jlo, int(need.max()) + 1)
    out = np.full(len(d), -np.inf)
    for off in offsets:
        lps = np.array([log_error_probability(params, codes, tau0 + j * BIN_UI * params.ui_s, sigma, off, nsig)
                        for j in jall])
        for i in range(len(d)):
            out[i] = max(out[i], float(logsumexp(lps[need[i] - jlo] + logw)))
    return out / np.log(10.0)


def residual_offsets_mv(params, codes, seed):
    """Residual offsets (mV, at the summer output) of the even and odd data paths of a LinkModel made
    with this seed, at the offset codes: the path's own offset less the offset DAC's step."""
    from model.link import LinkModel
    from model.summer import Summer
    m = LinkModel(params, None, seed=seed)
    s = Summer(params)
    return {"even": (m.off["data_even"] - s.offset_step_v(codes["offe"])) * 1e3,
            "odd": (m.off["data_odd"] - s.offset_step_v(codes["offo"])) * 1e3}


def assumptions_text(params, rj_ui_rms, residual_offset_mv, n_samples, label):
    if isinstance(residual_offset_mv, dict):
        off = f"residual offsets even {residual_offset_mv['even']:+.2f} mV, odd {residual_offset_mv['odd']:+.2f} mV"
    else:
        res = params.offset_mv[1] if residual_offset_mv is None else residual_offset_mv
        off = f"residual offset +-{res:.2f} mV"
    return (f"estimate (model, {params.corner}): {label}; {n_samples} data samples, RJ {rj_ui_rms:g} UI rms, front-end noise {params.noise_sigma_mv:.3f} mV rms "
            f"(.noise, 10 MHz to 25 GHz), {off}, ISI of the {NSIG} largest cursors "
            f"enumerated (the rest worst case), summer limiting; decisions fed back taken right")


def reference_cdr_phase_errors(params, codes, phase0, sj_uipp, ppm=200.0, sj_hz=1e6, rj_ui_rms=0.01,
                               words=18750, settle_words=4000, seed=1):
    """Phase errors from the reference loop of model/cdr.py (not the RTL) on the model with the
    specification's impairments: for estimates made without the logic."""
    from model.cdr import run_reference_cdr
    from model.jitter import Impairments
    imp = Impairments(ppm=ppm, sj_uipp=sj_uipp, sj_hz=sj_hz, rj_ui_rms=rj_ui_rms, noise=True)
    e, _ = run_reference_cdr(params, imp, codes, phase0, words, seed=seed, settle_words=settle_words)
    return e


def main(argv=None):
    import argparse
    import json
    from model.params import load_params
    ap = argparse.ArgumentParser(description="error-rate estimate from phase-error samples (UI)")
    ap.add_argument("params")
    ap.add_argument("phase_errors", nargs="?",
                    help="text or .npy file of phase errors in UI (from the closed loop of the logic on the model)")
    ap.add_argument("--codes", required=True, help='JSON codes, with "phase" for --reference-cdr')
    ap.add_argument("--rj", type=float, default=0.01)
    ap.add_argument("--name", default="ber_log10")
    ap.add_argument("--reference-cdr", type=float, metavar="SJ_UIPP",
                    help="no file: make the phase errors with model/cdr.py's reference loop (not the RTL) at "
                         "this SJ (UIpp, 1 MHz) and 200 ppm")
    a = ap.parse_args(argv)
    p = load_params(a.params)
    c = json.loads(a.codes)
    if a.reference_cdr is not None:
        e = reference_cdr_phase_errors(p, c, int(c["phase"]), a.reference_cdr, rj_ui_rms=a.rj)
        label = f"phase errors of the reference loop (model/cdr.py, not the RTL), SJ {a.reference_cdr:g} UIpp 1 MHz, 200 ppm"
    elif a.phase_errors:
        e = np.load(a.phase_errors) if a.phase_errors.endswith(".npy") else np.loadtxt(a.phase_errors)
        label = f"phase errors from {a.phase_errors}"
    else:
        ap.error("give a phase-error file or --reference-cdr")
    b = ber_log10(p, c, e, a.rj)
    print("# " + assumptions_text(p, a.rj, None, len(np.ravel(e)), label))
    print(f"{a.name} = {b:.2f}")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
