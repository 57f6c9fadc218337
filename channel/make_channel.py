"""Builds channel/channel.sp, the project's RLGC model of a board trace with a connector.

Run: build/venv/bin/python channel/make_channel.py   (rewrites channel/channel.sp)
     build/venv/bin/python channel/make_channel.py --check   (exit 1 if channel.sp is stale)

The ladder is fitted and tuned here with an exact two-port (ABCD) calculation of the very element
values written to channel.sp; channel/s21.py then measures the written file with ngspice.

Construction of one line (single-ended, 50 ohm; the differential channel is two uncoupled lines):
  pad C | half line | connector | half line | pad C
  half line = N/2 sections; a section is a series impedance Z (external L, DC resistance, and a chain
  of parallel R-L branches for the skin effect) and a shunt admittance Y (a capacitor plus series R-C
  (Debye) branches for the dielectric loss). Shunts are split in halves at the ends of each half line
  (pi sections), so the two halves meet at the connector with one full shunt.
"""
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, nnls

HERE = Path(__file__).resolve().parent
OUT = HERE / "channel.sp"

Z0 = 50.0                 # ohm, single-ended line impedance (100 ohm differential, uncoupled)
F_REF = 750e6             # Hz, the Nyquist frequency of 1.5 Gb/s
TD_SEC = 30e-12           # s, delay of one section of channel15 (cut-off 1/(pi*30 ps) = 10.6 GHz)
V_PROP = 0.15             # m/ns: a velocity of c/2 (effective permittivity 4)
N15, N18 = 30, 34         # sections per line
SKIN_FRAC = 0.62          # share of the line's loss (in neper, at 750 MHz) set by the conductor
RAC_OVER_RDC = 12.5       # skin resistance at 750 MHz over DC resistance
C_PAD = 200e-15           # F, pad and ESD capacitance at each end of each line
L_CONN = 0.8e-9           # H, connector series inductance (two 0.4 nH halves)
C_CONN = 0.5e-12          # F, connector shunt capacitance (between the halves)
TARGET15, TARGET18 = 15.0, 18.0   # dB, |Sdd21| at 750 MHz

# Fixed corner frequencies of the fit branches (geometric).
SKIN_CORNERS = [8e6 * 6 ** k for k in range(5)]      # 8 MHz .. 10.4 GHz (ratio 6)
DIEL_CORNERS = [40e6 * 4 ** k for k in range(4)]     # 40 MHz .. 2.56 GHz (ratio 4)


def fit_skin():
    """Weights r_k of branches R_k || L_k (corner f_k = R_k/(2 pi L_k)) whose series sum
    approximates sqrt(f/1 Hz)*(1+j) ohm from 15 MHz to 6 GHz (non-negative least squares)."""
    f = np.logspace(np.log10(15e6), np.log10(6e9), 400)
    t = np.sqrt(f) * (1 + 1j)
    a = np.array([(1j * f / k) / (1 + 1j * f / k) for k in SKIN_CORNERS]).T / np.abs(t)[:, None]
    b = t / np.abs(t)
    r, _ = nnls(np.vstack([a.real, a.imag]), np.concatenate([b.real, b.imag]))
    return r


def fit_diel():
    """Capacitances c_k of series R-C branches (corner f_k = 1/(2 pi R_k C_k)) whose summed
    conductance approximates G = f/1 Hz siemens (a constant loss tangent) from 30 MHz to 4 GHz."""
    f = np.logspace(np.log10(30e6), np.log10(4e9), 400)
    w = 2 * np.pi * f
    a = np.array([(w ** 2 / (2 * np.pi * k)) / (1 + (f / k) ** 2) for k in DIEL_CORNERS]).T / f[:, None]
    c, _ = nnls(a, np.ones_like(f))
    return c


def section_values(x):
    """Element values of one channel15 section for a line loss of x neper at 750 MHz (before pads
    and connector), split SKIN_FRAC : 1-SKIN_FRAC between conductor and dielectric."""
    n = N15
    # Whole-line targets at 750 MHz, in neper: alpha_c = R/(2 Z0), alpha_d = G Z0 / 2.
    a_c = x * SKIN_FRAC
    a_d = x * (1 - SKIN_FRAC)
    r750 = 2 * Z0 * a_c / n               # ohm per section at 750 MHz (skin part)
    g750 = 2 * a_d / Z0 / n               # S per section at 750 MHz
    rs = fit_skin() * r750 / math.sqrt(F_REF)
    skin = [(r, r / (2 * math.pi * fk)) for r, fk in zip(rs, SKIN_CORNERS) if r > 0]
    cs = fit_diel() * g750 / F_REF
    diel = [(1 / (2 * math.pi * fk * c), c) for c, fk in zip(cs, DIEL_CORNERS) if c > 0]
    w = 2 * math.pi * F_REF
    zs = sum(r * (1j * w * l) / (r + 1j * w * l) for r, l in skin)
    l_int = zs.imag / w
    yd = sum(1j * w * c / (1 + 1j * w * r * c) for r, c in diel)
    c_deb = yd.imag / w
    l_ext = Z0 * TD_SEC - l_int          # total inductance at 750 MHz = Z0 * delay
    c_inf = TD_SEC / Z0 - c_deb          # total capacitance at 750 MHz = delay / Z0
    assert l_ext > 0 and c_inf > 0, (l_ext, c_inf)
    return dict(l_ext=l_ext, r_dc=r750 / RAC_OVER_RDC, skin=skin, c_inf=c_inf, diel=diel)


def rnd(v):
    return float(f"{v:.5g}")


def rounded(sv):
    return dict(l_ext=rnd(sv["l_ext"]), r_dc=rnd(sv["r_dc"]),
                skin=[(rnd(r), rnd(l)) for r, l in sv["skin"]], c_inf=rnd(sv["c_inf"]),
                diel=[(rnd(r), rnd(c)) for r, c in sv["diel"]])


# ---------------------------------------------------------------- exact two-port of the model
def _ser(z):
    o = np.ones_like(z)
    return np.array([[o, z], [0 * o, o]])


def _sh(y):
    o = np.ones_like(y)
    return np.array([[o, 0 * o], [y, o]])


def _mul(*ms):
    out = ms[0]
    for m in ms[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def _pow(m, n):
    out = None
    base = m
    while n:
        if n & 1:
            out = base if out is None else _mul(out, base)
        base = _mul(base, base)
        n >>= 1
    return out


def zy(sv, f, sc=1.0):
    w = 2 * np.pi * f
    z = sc * (1j * w * sv["l_ext"] + sv["r_dc"]
              + sum(r * (1j * w * l) / (r + 1j * w * l) for r, l in sv["skin"]))
    y = sc * (1j * w * sv["c_inf"] + sum(1j * w * c / (1 + 1j * w * r * c) for r, c in sv["diel"]))
    return z, y


def sdd21_model(sv, f, n, sc=1.0):
    """|Sdd21| (complex) of the channel with n sections a line, section scale sc, between 50 ohm
    single-ended (100 ohm differential) terminations. Uncoupled lines: Sdd21 = S21 of one line."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    w = 2 * np.pi * f
    z, y = zy(sv, f, sc)
    sec = _mul(_sh(y / 2), _ser(z), _sh(y / 2))
    half = _pow(sec, n // 2)
    conn = _mul(_ser(1j * w * L_CONN / 2), _sh(1j * w * C_CONN), _ser(1j * w * L_CONN / 2))
    pad = _sh(1j * w * C_PAD)
    m = _mul(pad, half, conn, half, pad)
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(sv, f, n, sc=1.0):
    return -20 * np.log10(np.abs(sdd21_model(sv, f, n, sc)))


def design():
    x = brentq(lambda x: loss_db(rounded(section_values(x)), F_REF, N15)[0] - TARGET15, 1.2, 2.0,
               xtol=1e-6)
    sv = rounded(section_values(x))
    sc = brentq(lambda s: loss_db(sv, F_REF, N18, s)[0] - TARGET18, 0.8, 1.5, xtol=1e-7)
    return sv, rnd(sc)


def delays(sv, n, sc):
    """Group delay at 750 MHz, and time of the single-bit pulse peak after the input pulse's centre."""
    import s21   # channel/s21.py, this script's folder
    df = 1e6
    ph = np.unwrap(np.angle(sdd21_model(sv, [F_REF - df, F_REF + df], n, sc)))
    gd = -(ph[1] - ph[0]) / (2 * np.pi * 2 * df)
    f = np.arange(0, 20e9 + 5e6, 10e6)
    h = sdd21_model(sv, np.where(f > 0, f, 1e-3), n, sc)
    t, v = s21.ifft_response(f, h / 2, s21.trapezoid_spectrum, f_pad=160e9)
    tp, _ = s21.cursors(t, v)
    return gd, tp - (s21.T0 + s21.T_EDGE / 2 + s21.UI / 2)


def _pulse_cursors(h):
    import s21   # channel/s21.py, this script's folder
    f = np.arange(0, 20e9 + 5e6, 10e6)
    t, v = s21.ifft_response(f, h(np.where(f > 0, f, 1e-3)) / 2, s21.trapezoid_spectrum, f_pad=160e9)
    return s21.cursors(t, v)[1]


def long_line_check(sv, td_long=6.67e-9):
    """Cursors (mV) of this ladder (channel15) and of a continuous line (exact cosh/sinh two-port)
    with the same skin and dielectric networks, delay td_long (L and C raised to keep 50 ohm at
    750 MHz), the same pads and connector, its loss scaled to the same 15 dB at 750 MHz."""
    def cont(f, x):
        f = np.atleast_1d(f)
        w, w0 = 2 * np.pi * f, 2 * np.pi * F_REF
        zs = lambda w: sum(r * (1j * w * l) / (r + 1j * w * l) for r, l in sv["skin"])
        yd = lambda w: sum(1j * w * c / (1 + 1j * w * r * c) for r, c in sv["diel"])
        k = x * N15 / 2                      # half line on each side of the connector
        l_ext = Z0 * td_long / 2 - k * zs(w0).imag / w0
        c_inf = td_long / 2 / Z0 - k * yd(w0).imag / w0
        z = k * (sv["r_dc"] + zs(w)) + 1j * w * l_ext
        y = k * yd(w) + 1j * w * c_inf
        g, zc = np.sqrt(z * y), np.sqrt(z / y)
        half = np.array([[np.cosh(g), zc * np.sinh(g)], [np.sinh(g) / zc, np.cosh(g)]])
        conn = _mul(_ser(1j * w * L_CONN / 2), _sh(1j * w * C_CONN), _ser(1j * w * L_CONN / 2))
        pad = _sh(1j * w * C_PAD)
        m = _mul(pad, half, conn, half, pad)
        return 2 / (m[0, 0] + m[0, 1] / Z0 + m[1, 0] * Z0 + m[1, 1])
    x = brentq(lambda x: -20 * np.log10(abs(cont(F_REF, x)[0])) - TARGET15, 0.5, 1.5)
    c_long = _pulse_cursors(lambda f: cont(f, x))
    c_lad = _pulse_cursors(lambda f: sdd21_model(sv, f, N15))
    return ({k: v * 1e3 for k, v in c_lad.items()}, {k: v * 1e3 for k, v in c_long.items()})


def fmt(v, unit=""):
    for e, p in [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")]:
        if abs(v) < 1000 * e:
            return f"{v / e:.5g}{p}{unit}"
    return f"{v:.5g}{unit}"


def write(sv, sc):
    f = np.array([1.0, 375e6, 750e6, 1.5e9, 3e9])
    l15 = loss_db(sv, f, N15)
    l18 = loss_db(sv, f, N18, sc)
    seclen = TD_SEC * V_PROP * 1e9          # m
    len15 = N15 * seclen
    len18 = N18 * seclen * sc
    w = 2 * np.pi * F_REF
    z750, y750 = zy(sv, np.array([F_REF]))
    r750 = z750.real[0]
    g750 = y750.real[0]
    tand = g750 / y750.imag[0]
    per_m = 1 / seclen
    gd15, pk15 = delays(sv, N15, 1.0)
    gd18, pk18 = delays(sv, N18, sc)
    c_lad, c_long = long_line_check(sv)
    fz = np.array([10e6, 100e6, 750e6, 3e9])
    zz, yz = zy(sv, fz)
    zc_txt = ", ".join(f"{abs(v):.1f} ohm at {lab}" for v, lab in
                       zip(np.sqrt(zz / yz), ("10 MHz", "100 MHz", "750 MHz", "3 GHz")))
    zc_txt += ("\n*     (R_dc and the skin chain's internal inductance raise it at low frequency, more than"
               "\n*     on a long trace of the same loss)")
    dmax = max(abs(c_lad[k] - c_long[k]) for k in c_lad)
    cl_txt = " ".join(f"h{k}={c_lad[k]:.1f}" for k in c_lad)
    cg_txt = " ".join(f"h{k}={c_long[k]:.1f}" for k in c_long)
    skin_txt = " ".join(f"{fmt(r, 'ohm')}||{fmt(l, 'H')}" for r, l in sv["skin"])
    diel_txt = " ".join(f"{fmt(r, 'ohm')}+{fmt(c, 'F')}" for r, c in sv["diel"])
    hdr = f"""\
* channel/channel.sp : the project's own channel model, a board trace with a connector.
* Written by channel/make_channel.py (do not edit by hand; rerun it). Measured by channel/s21.py.
*
* Subcircuits:  channel15 txp txn rxp rxn gnd   (|Sdd21| = {l15[2]:.2f} dB at 750 MHz)
*               channel18 txp txn rxp rxn gnd   (|Sdd21| = {l18[2]:.2f} dB at 750 MHz)
* Each is two uncoupled single-ended 50 ohm lines (100 ohm differential): txp->rxp and txn->rxn.
* Plain R, L, C elements only (no LTRA, TXL or CPL).
*
* One line:  200 fF pad+ESD | N/2 sections | connector | N/2 sections | 200 fF pad+ESD
*   pad+ESD capacitance: 200 fF to gnd at txp, txn, rxp and rxn.
*   connector: lumped T, 0.4 nH + 0.4 nH series with 0.5 pF shunt between them (a 40 ohm, 20 ps
*     discontinuity for the connector and its vias), in the middle of each line.
*   section (pi): series Z = L_ext + R_dc + skin chain; shunt Y = C_inf + Debye branches, half of Y
*     at each end of the section.
*   skin chain: parallel R||L branches in series, corners 8 MHz..10.4 GHz (ratio 6), fitted to a
*     resistance and internal reactance both growing as sqrt(f) (within 4% from 30 MHz to 3 GHz).
*   dielectric: series R-C branches in parallel, corners 40 MHz..2.6 GHz (ratio 4), fitted to a
*     conductance growing as f (a constant loss tangent, within 5% from 50 MHz to 3 GHz; above
*     about 4 GHz it grows more slowly); their causal counterpart, a capacitance falling with
*     frequency, comes with them.
*   L_ext and C_inf are set so that at 750 MHz the line's total inductance and capacitance give
*     50 ohm and {TD_SEC * 1e12:.0f} ps a section.
*
* Section values (channel15; channel18 uses the same section scaled by sc={sc}: a longer section):
*   L_ext={fmt(sv['l_ext'], 'H')}  R_dc={fmt(sv['r_dc'], 'ohm')}  C_inf={fmt(sv['c_inf'], 'F')}
*   skin R||L: {skin_txt}
*   Debye R+C: {diel_txt}
* Per unit length (section = {seclen * 1e3:.3f} mm at c/2, i.e. effective permittivity 4):
*   at 750 MHz: R = {r750 * per_m:.4g} ohm/m, L = {(z750.imag[0] / w) * per_m * 1e9:.4g} nH/m,
*   C = {(y750.imag[0] / w) * per_m * 1e12:.4g} pF/m, G = {g750 * per_m:.4g} S/m (loss tangent {tand:.3f}, an effective value of this short equivalent);
*   R_dc = {sv['r_dc'] * per_m:.4g} ohm/m.
*   line impedance |sqrt(Z/Y)|: {zc_txt}
* channel15: {N15} sections a line, length {len15 * 100:.1f} cm, section delay {TD_SEC * 1e12:.1f} ps.
* channel18: {N18} sections a line, length {len18 * 100:.1f} cm, section delay {TD_SEC * sc * 1e12:.1f} ps.
*
* This is an electrically short equivalent of a long, lossy trace: it holds the loss (the sqrt(f)
* conductor part, {SKIN_FRAC * 100:.0f}% of the line's loss at 750 MHz, and the dielectric part growing as f)
* and the 50 ohm impedance, but its loss per metre is roughly ten times a typical FR4 trace's and
* its bulk delay that much shorter, so that {N15}-{N18} sections keep the ladder's cut-off
* (about {1 / (math.pi * TD_SEC * sc) / 1e9:.0f} GHz) well above 3 GHz. Check (make_channel.py, exact two-ports): a
* continuous line with the same networks, the same pads and connector, 6.67 ns of delay (1 m at c/2)
* and the same 15 dB gives single-bit cursors within {dmax:.1f} mV of this ladder's (800 mVppd, mV):
*   this ladder (channel15): {cl_txt}
*   continuous 6.67 ns line: {cg_txt}
*
* Loss |Sdd21| between 100 ohm differential terminations, pads included (exact two-port of these
* values; channel/s21.py measures the same with ngspice .ac):
*   f          DC      375 MHz  750 MHz  1.5 GHz  3 GHz
*   channel15  {l15[0]:.2f}    {l15[1]:.2f}     {l15[2]:.2f}    {l15[3]:.2f}    {l15[4]:.2f}  dB
*   channel18  {l18[0]:.2f}    {l18[1]:.2f}     {l18[2]:.2f}    {l18[3]:.2f}    {l18[4]:.2f}  dB
* Delay (same two-port): group delay at 750 MHz {gd15 * 1e12:.0f} ps (channel15), {gd18 * 1e12:.0f} ps (channel18);
*   single-bit pulse peak {pk15 * 1e12:.0f} ps / {pk18 * 1e12:.0f} ps after the input pulse's centre.
"""
    lines = [hdr]
    lines.append("* series impedance of one section, scaled by sc")
    lines.append(".subckt ch_z a b params: sc=1")
    lines.append(f"L0 a z1 {{sc*{sv['l_ext']:.5g}}}")
    lines.append(f"R0 z1 z2 {{sc*{sv['r_dc']:.5g}}}")
    node = 2
    for k, (r, l) in enumerate(sv["skin"], 1):
        nxt = "b" if k == len(sv["skin"]) else f"z{node + 1}"
        lines.append(f"R{k} z{node} {nxt} {{sc*{r:.5g}}}")
        lines.append(f"L{k} z{node} {nxt} {{sc*{l:.5g}}}")
        node += 1
    lines.append(".ends ch_z")
    lines.append("")
    lines.append("* shunt admittance of one section, scaled by k (k = sc/2 at the ends of a half line)")
    lines.append(".subckt ch_y a g params: k=1")
    lines.append(f"C0 a g {{k*{sv['c_inf']:.5g}}}")
    for j, (r, c) in enumerate(sv["diel"], 1):
        lines.append(f"R{j} a y{j} {{{r:.5g}/k}}")
        lines.append(f"C{j} y{j} g {{k*{c:.5g}}}")
    lines.append(".ends ch_y")
    lines.append("")
    lines.append("* connector: 0.4 nH, 0.5 pF shunt, 0.4 nH")
    lines.append(".subckt ch_conn a b g")
    lines.append(f"L1 a m {L_CONN / 2:.5g}")
    lines.append(f"C1 m g {C_CONN:.5g}")
    lines.append(f"L2 m b {L_CONN / 2:.5g}")
    lines.append(".ends ch_conn")
    lines.append("")

    def half(name, n, s):
        out = [f"* half line: {n} pi sections", f".subckt {name} a b g"]
        nodes = ["a"] + [f"n{i}" for i in range(1, n)] + ["b"]
        for i in range(n + 1):
            k = s / 2 if i in (0, n) else s
            out.append(f"XY{i} {nodes[i]} g ch_y k={k:.6g}")
        for i in range(n):
            out.append(f"XZ{i + 1} {nodes[i]} {nodes[i + 1]} ch_z sc={s:.6g}")
        out.append(f".ends {name}")
        out.append("")
        return out

    lines += half("ch_half15", N15 // 2, 1.0)
    lines += half("ch_half18", N18 // 2, sc)
    for name, h in (("channel15", "ch_half15"), ("channel18", "ch_half18")):
        lines.append(f".subckt {name} txp txn rxp rxn gnd")
        lines.append(f"CPTP txp gnd {C_PAD:.5g}")
        lines.append(f"CPTN txn gnd {C_PAD:.5g}")
        lines.append(f"CPRP rxp gnd {C_PAD:.5g}")
        lines.append(f"CPRN rxn gnd {C_PAD:.5g}")
        for pol in ("p", "n"):
            lines.append(f"XA{pol} tx{pol} m1{pol} gnd {h}")
            lines.append(f"XC{pol} m1{pol} m2{pol} gnd ch_conn")
            lines.append(f"XB{pol} m2{pol} rx{pol} gnd {h}")
        lines.append(f".ends {name}")
        lines.append("")
    return "\n".join(lines)


def main():
    sv, sc = design()
    text = write(sv, sc)
    if "--check" in sys.argv:
        if OUT.read_text() != text:
            print("channel/channel.sp is stale: rerun channel/make_channel.py")
            return 1
        print("channel/channel.sp is current")
        return 0
    OUT.write_text(text)
    print(f"wrote {OUT}: sc18={sc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
