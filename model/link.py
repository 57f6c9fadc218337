"""The bit-by-bit link model of the lane: the interface that the logic's cocotb bench closes its loops on.

    from model.params import load_params
    from model.link import LinkModel, Impairments
    m = LinkModel(params, Impairments(ppm=0, sj_uipp=0, sj_hz=1e6, rj_ui_rms=0, noise=True,
                                      input_offset_mv=0), seed=1)
    w = m.next_word(codes, phase, quiet)   # one ckd period: w.d (8), w.e (8), w.err (4)
    m.sampling_phase_error_ui()            # phase errors of the last word's 8 data samples (UI)
    m.bits_sent()                          # TX bits sent so far

Time base: the lane bench's (TX bit k on [k UI, (k+1) UI]; the bench's ck0 source crosses 50 %
rising at 2 UI + phase UI/64 + 2 m UI), so a phase code means the same sampling instant in the
model and in the transistor lane; the clock-path delays and the latch aperture come from the block
simulations (model.params). Clock timing, frequency offset and jitter: model.jitter.

One word = clock cycles m .. m+3 of c0. In cycle j of the word:
  d[2j]    even data latch at c0 on the even summer         (taps: d[2j-1], d[2j-2], d[2j-3])
  e[2j]    edge latch at c90 on the odd summer              (taps of d[2j+1]: d[2j], d[2j-1], d[2j-2])
  d[2j+1]  odd data latch at c180 on the odd summer         (taps: d[2j], d[2j-1], d[2j-2])
  e[2j+1]  edge latch at c270 on the even summer            (taps of d[2j+2]: d[2j+1], d[2j], d[2j-1])
  Tap one of an edge sample comes from the data latch that has just decided (d[2j] for e[2j],
  d[2j+1] for e[2j+1]); at the edge instant it has settled by the part s of its change
  (params.edge_tap1_settled, c90 / c270, from the dfe block simulation):
      e[2j] from  v - T1 (s d[2j] + (1 - s) d[2j-2]) - T2 d[2j-1] - T3 d[2j-2]
  (d[2j-2] the same latch's previous decision), and the same one bit on for e[2j+1].
  err[j]   error latch at c0 on the even summer through the threshold (belongs to d[2j])
d[0] is the earliest bit. The taps hold the latches' own decisions (d = +1 for 1, -1 for 0).
Summer value: model.summer (Wiener model plus DAC currents); latches: model.sampler.
quiet: the transmitter's symbols sent while quiet count as 0 (the input held at its common mode);
noise, offsets and the clocks go on.
Transmitter pattern: PRBS7 (lanesim.prbs, seed 0x7F) from TX bit 0, repeating; before t = 0
the line holds bit 0's level (as in the lane bench).
"""
from dataclasses import dataclass

import numpy as np

from model.jitter import Impairments, unwrap_phase, source_t50_s, sj_delay_s, rx_clock_period_s  # noqa: F401
from model.pulse import Pulse, received_v, best_sampling_offset_s
from model.sampler import draw_offsets_v
from model.summer import Summer

CODE_LIMITS = dict(t1=63, t2=31, t3=31, offe=63, offo=63, th=63)


def prbs7_period():
    """One period (127 bits) of the lane's PRBS7: a(n) = a(n-6) xor a(n-7), seed 0x7F."""
    a = [1] * 7
    while len(a) < 127:
        n = len(a)
        a.append(a[n - 6] ^ a[n - 7])
    return np.array(a, dtype=np.int8)


PRBS7 = prbs7_period()


def sampling_instants(clock_delay_s, aperture_s, edge_aperture_s, ui=None):
    """The data instants against the midpoint of the edge instants around them, as the model places
    them (seconds after each clock's source crossing; T/4 = UI/2 between the phases at the source):
        data even  t_d0   = d(c0) + a_d            edges  t_e90  = UI/2 + d(c90) + a_e
        data odd   t_d180 = UI + d(c180) + a_d            t_e270 = 3 UI/2 + d(c270) + a_e
        offset even = t_d0 - (t_e270 - 2 UI + t_e90) / 2 = d(c0) + a_d - a_e - (d(c90) + d(c270)) / 2
        offset odd  = t_d180 - (t_e90 + t_e270) / 2     = d(c180) + a_d - a_e - (d(c90) + d(c270)) / 2
    a_d, a_e: the data and edge latches' apertures (params.latch_aperture_s, edge_latch_aperture_s);
    edge_aperture_s may be a dict of the two edge samplers' own apertures (c90, c270), whose mean
    is a_e. Negative: the data instant is early. offset_ui is the larger in size of the two, signed."""
    from model.params import UI_S
    ui = UI_S if ui is None else ui
    dl = clock_delay_s
    if isinstance(edge_aperture_s, dict):
        a_e = 0.5 * (edge_aperture_s["c90"] + edge_aperture_s["c270"])
    else:
        a_e = float(edge_aperture_s)
    mid = a_e + 0.5 * (dl["c90"] + dl["c270"])
    even = dl["c0"] + aperture_s - mid
    odd = dl["c180"] + aperture_s - mid
    worst = even if abs(even) >= abs(odd) else odd
    return dict(offset_even_s=even, offset_odd_s=odd, offset_even_ui=even / ui, offset_odd_ui=odd / ui,
                offset_ui=worst / ui)


@dataclass
class Word:
    d: list
    e: list
    err: list


def check_codes(codes, params):
    for k, lim in CODE_LIMITS.items():
        if k not in codes:
            raise ValueError(f"codes: {k} missing")
        if not -lim <= int(codes[k]) <= lim:
            raise ValueError(f"codes: {k} = {codes[k]} outside -{lim}..{lim}")
    for k in ("ctle_c", "ctle_r"):
        if k in codes and int(codes[k]) != getattr(params, k):
            raise ValueError(f"codes: {k} = {codes[k]}, but the parameters were simulated at "
                             f"{k} = {getattr(params, k)} (make a parameter set at that code)")


class LinkModel:
    def __init__(self, params, imp=None, seed=1):
        self.p = params
        self.imp = imp if imp is not None else Impairments()
        self.rng = np.random.default_rng(seed)
        self.ui = params.ui_s
        self.pulse = Pulse(params.pulse_wiener_in_v, params.pulse_t0_s, params.pulse_dt_s, self.ui)
        self.summer = Summer(params)
        self.off = draw_offsets_v(params, self.rng, self.imp.mismatch)
        self.sigma_v = params.noise_sigma_mv * 1e-3 if self.imp.noise else 0.0
        self.t_centre_s, _ = best_sampling_offset_s(self.pulse)
        dl = params.clock_delay_s
        apd, ape = params.latch_aperture_s, params.edge_latch_aperture_s
        # sampling instants after the ck0 source's t50, per clock phase (T_rx/4 apart at the source)
        self._t_rx = rx_clock_period_s(self.ui, self.imp.ppm)
        q = self._t_rx / 4.0
        self._lag = np.array([dl["c0"] + apd, q + dl["c90"] + ape, 2 * q + dl["c180"] + apd, 3 * q + dl["c270"] + ape])
        self._settled = (params.edge_tap1_settled["c90"], params.edge_tap1_settled["c270"])
        self._m = 0                 # next clock cycle
        self._phase = None          # unwrapped phase code
        self._hist = [-1.0, -1.0, -1.0]   # d(i-1), d(i-2), d(i-3) as +-1
        self._k0 = 0
        self._sym = np.zeros(0)
        self._quiet_from = None
        self._last_err_ui = []
        self._last_v = None
        self._bits_sent = 0

    # ------------------------------------------------------------ transmitter
    def _symbols_upto(self, k_hi, quiet):
        """Extend the TX symbols to bit k_hi; those added while quiet are 0."""
        n_have = self._k0 + len(self._sym)
        if k_hi < n_have:
            return
        ks = np.arange(n_have, k_hi + 1)
        a = 2.0 * PRBS7[np.maximum(ks, 0) % 127] - 1.0
        if quiet:
            a[:] = 0.0
        self._sym = np.concatenate((self._sym, a))
        # keep the last 256 bits before the oldest one still needed
        if len(self._sym) > 4096:
            drop = len(self._sym) - 1024
            self._sym = self._sym[drop:]
            self._k0 += drop

    def _received_v(self, t_eff, quiet):
        k_lo, k_hi = self.pulse.symbol_range(t_eff.min(), t_eff.max())
        if self._k0 == 0 and len(self._sym) == 0:
            # before t = 0 the line holds bit 0's level: symbols k < 0 are a_0
            self._k0 = min(k_lo, 0)
            self._sym = np.full(-self._k0, 2.0 * PRBS7[0] - 1.0)
        self._symbols_upto(k_hi, quiet)
        return received_v(self.pulse, self._sym, self._k0, t_eff)

    # ------------------------------------------------------------ one word
    def next_word(self, codes, phase, quiet):
        check_codes(codes, self.p)
        if not 0 <= int(phase) < 128:
            raise ValueError(f"phase {phase} outside 0..127")
        self._phase = int(phase) if self._phase is None else unwrap_phase(self._phase, phase)
        imp, ui = self.imp, self.ui
        m = self._m + np.arange(4)
        t50 = source_t50_s(m, self._phase, ui, imp.ppm)
        # instants in time order: per cycle c0 (d even), c90 (edge), c180 (d odd), c270 (edge)
        t = (t50[:, None] + self._lag[None, :]).ravel()
        rj = imp.rj_ui_rms * ui * self.rng.standard_normal(16) if imp.rj_ui_rms > 0 else 0.0
        t_eff = t - sj_delay_s(t, imp, ui) - rj
        x = self._received_v(t_eff, bool(quiet)) + imp.input_offset_mv * 1e-3
        vin = self.summer.transfer_v(x)
        noise = self.sigma_v * self.rng.standard_normal(16) if self.sigma_v > 0 else np.zeros(16)
        T1, T2, T3 = self.summer.tap_steps_v(codes)
        off_e = -self.summer.offset_step_v(codes["offe"]) + self.off["data_even"]
        off_o = -self.summer.offset_step_v(codes["offo"]) + self.off["data_odd"]
        th = self.summer.threshold_v(codes["th"])
        h1, h2, h3 = self._hist
        d, e, err = [0] * 8, [0] * 8, [0] * 4
        vd, ved = [0.0] * 8, [0.0] * 8
        for j in range(4):
            for half in (0, 1):            # 0: even (c0, edge c90 on odd), 1: odd (c180, edge c270 on even)
                i = 4 * j + 2 * half       # index of the data instant in t
                own = off_e if half == 0 else off_o
                v = vin[i] - T1 * h1 - T2 * h2 - T3 * h3 + own + noise[i]
                bit = 1 if v > 0 else 0
                d[2 * j + half] = bit
                vd[2 * j + half] = v
                if half == 0:
                    err[j] = 1 if v - th + self.off["error"] > 0 else 0
                h1, h2, h3 = (1.0 if bit else -1.0), h1, h2
                # edge after this bit, on the other summer whose taps hold this bit and the two before;
                # its tap one (this latch) has settled by the part s from the latch's previous bit (h3)
                other = off_o if half == 0 else off_e
                s = self._settled[half]
                ve = vin[i + 1] - T1 * (s * h1 + (1.0 - s) * h3) - T2 * h2 - T3 * h3 + other + noise[i + 1]
                lat = self.off["edge_c90"] if half == 0 else self.off["edge_c270"]
                ved[2 * j + half] = ve
                e[2 * j + half] = 1 if ve + lat > 0 else 0
        self._hist = [h1, h2, h3]
        self._last_v = ([float(x) for x in vd], [float(x) for x in ved], [float(x) for x in t_eff[0::2]],
                        [float(x) for x in t_eff[1::2]])
        self._m += 4
        # phase errors of the data samples without their random-jitter draws (the error-rate
        # estimate adds the random jitter as a Gaussian)
        te = (t - sj_delay_s(t, imp, ui))[[0, 2, 4, 6, 8, 10, 12, 14]]
        err_ui = (te - self.t_centre_s) / ui
        self._last_err_ui = [float(x) for x in err_ui - np.round(err_ui)]
        self._bits_sent = int(np.floor(source_t50_s(self._m, self._phase, ui, imp.ppm) / ui))
        return Word(d=d, e=e, err=err)

    def sampling_phase_error_ui(self):
        """Phase errors (UI, in -0.5 .. 0.5) of the last word's data samples against the eye centre
        (the instant after a bit's start that maximises the eye with taps 1..3 ideal): clock phase,
        frequency offset and sinusoidal jitter included, the random-jitter draws not (model.ber
        adds the random jitter as a Gaussian)."""
        return list(self._last_err_ui)

    def last_summer_v(self):
        """(data, edge) summer values (V, before the latches' own offsets) of the last word's
        samples and their effective instants (s): (v_data[8], v_edge[8], t_data[8], t_edge[8])."""
        return self._last_v

    def bits_sent(self):
        """TX bits sent up to the end of the last word (its next clock cycle's source crossing)."""
        return self._bits_sent

    def eye_centre_s(self):
        return self.t_centre_s
