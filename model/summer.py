"""The summer: a Wiener model (the input pair's small-signal dynamics, then its static transfer with
limiting) plus the tap, offset and threshold currents into the same load.

Summer output (differential, volts) at an instant, for the decision of bit i:
    v = f(x_w + v_in_off) - sum_{n=1..3} T_n(c_n) d(i - n) - O(c_off) + v_own
with x_w the received signal through the summer's dynamics (model.pulse with the Wiener pulse),
f the static transfer (table, interpolated; clamped beyond its ends), d = +-1 the decisions that
the taps hold, T_n and O the DAC steps at the code (signed: sign-magnitude code c > 0 means sign
bit 0, which subtracts the tap's data and lowers outp - outn), v_own the path's own offset.
The error latch compares v with the threshold level Th(c_th) (c_th > 0: decides 1 above +Th).
"""
import numpy as np


def dac_step_v(code, codes, mv):
    """Signed DAC step in volts at a signed code: sign(code) x table(|code|) (mV table, linear)."""
    c = int(code)
    return float(np.sign(c) * np.interp(abs(c), codes, mv) * 1e-3)


class Summer:
    def __init__(self, params):
        self.dc_in_v = np.asarray(params.summer_dc_in_v, float)
        self.dc_out_v = np.asarray(params.summer_dc_out_v, float)
        self.p = params

    def transfer_v(self, x_v):
        """Static transfer f: input-pair input difference -> output difference (limiting)."""
        return np.interp(x_v, self.dc_in_v, self.dc_out_v)

    def tap_steps_v(self, codes):
        """(T1, T2, T3) in volts at the signed tap codes (positive: subtracts the tap's data)."""
        p = self.p
        return (dac_step_v(codes["t1"], p.tap1_codes, p.tap1_mv),
                dac_step_v(codes["t2"], p.tap2_codes, p.tap2_mv),
                dac_step_v(codes["t3"], p.tap3_codes, p.tap3_mv))

    def offset_step_v(self, code):
        """O in volts at the signed offset code (positive lowers outp - outn)."""
        return dac_step_v(code, self.p.offset_codes, self.p.offset_mv)

    def threshold_v(self, code):
        """Error latch decision level in volts at the signed threshold code."""
        return dac_step_v(code, self.p.threshold_codes, self.p.threshold_mv)
