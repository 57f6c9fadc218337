"""Deck writing shared by the lane deck (benches/lane.py) and the block simulations (model/blocksim.py).

The bench's sources, as every deck of the lane drives them:
- transmitter: each side an EMF of +-TX_EMF around TX_CM behind TX_RS, linear edges of TX_EDGE (0-100 %)
  centred on the bit boundaries, TX bit k on [k UI, (k+1) UI] (pwl_points, pwl_line);
- clocks: four 750 MHz CMOS phases 0 V / vdd, each an EMF vdd (1 + tanh(CK_K sin(2 pi (t - t50) / 2 UI))) / 2
  behind CK_RS, ck0's rising 50 % crossing at t50 = 2 UI + phase UI/64 + 2 m UI, ck90 ck180 ck270 at
  +UI/2 +UI +3UI/2 (clock_t50_s, clock_sources);
- codes: every code pin through R_CODE to the vdd net (bit 1) or to ground (bit 0), sign-magnitude
  for the signed codes (code_bits, code_resistors).
The lane run folder: the lane deck writes the vectors SAVE into OUTFILE (wrdata), which the lane's
measures, its plots and benches/lanecodes.py read.
"""
import numpy as np

UI = 1.0 / 1.5e9
TX_CM = 0.90          # V, transmitter common mode
TX_EMF = 0.40         # V, each side's EMF amplitude (+-200 mV a side into a matched load)
TX_RS = 50.0          # ohm a side
TX_EDGE = 30e-12      # s, 0-100 % linear
CK_K = 12.0           # clock EMF vdd/2 (1 + tanh(CK_K sin(2 pi t / 2 UI))): 39 ps 10-90 %
CK_RS = 50.0          # ohm
IREF = 100e-6         # A
R_CODE = 1e3          # ohm

# code name -> (pin prefix, bits, signed)
CODE_FIELDS = {
    "ctle_c": ("ctle_c", 3, False),
    "ctle_r": ("ctle_r", 2, False),
    "t1": ("t1_", 7, True),
    "t2": ("t2_", 6, True),
    "t3": ("t3_", 6, True),
    "offe": ("offe_", 7, True),
    "offo": ("offo_", 7, True),
    "th": ("th_", 7, True),
}
CODE_ORDER = list(CODE_FIELDS) + ["phase"]
ZERO_CODES = dict(ctle_c=0, ctle_r=0, t1=0, t2=0, t3=0, offe=0, offo=0, th=0, phase=0)

# the lane deck's saved vectors and its wrdata file
SAVE = ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(d5)", "v(d6)", "v(d7)",
        "v(e0)", "v(e1)", "v(e2)", "v(e3)", "v(e4)", "v(e5)", "v(e6)", "v(e7)", "v(ckd)",
        "v(xlane.c0)", "v(xlane.c180)", "v(xlane.xdfe.sep)", "v(xlane.xdfe.sen)",
        "v(xlane.xdfe.sop)", "v(xlane.xdfe.son)", "i(vvdd)"]
OUTFILE = "lane.txt"


def code_bits(name, value):
    """{pin: 0/1} of a code; sign-magnitude (top bit = sign, 1 = negative) for the signed ones."""
    prefix, nbits, signed = CODE_FIELDS[name]
    value = int(value)
    mag_bits = nbits - 1 if signed else nbits
    mag = abs(value)
    if mag >= (1 << mag_bits) or (value < 0 and not signed):
        raise ValueError(f"code {name} = {value} out of range")
    pins = {f"{prefix}{i}": (mag >> i) & 1 for i in range(mag_bits)}
    if signed:
        pins[f"{prefix}{nbits - 1}"] = 1 if value < 0 else 0
    return pins


def code_resistors(codes):
    """R_CODE from each code pin to vdd (bit 1) or ground (bit 0); codes not given are 0."""
    lines = []
    for name in CODE_FIELDS:
        for pin, b in code_bits(name, codes.get(name, 0)).items():
            lines.append(f"rc_{pin} {pin} {'vdd' if b else '0'} {R_CODE:g}")
    return lines


def clock_t50_s(phase, ui=UI):
    """First 50 % rising crossing of the bench's ck0 source EMF: t50 = 2 UI + phase UI/64."""
    return 2 * ui + phase * ui / 64


def clock_sources(phase, ui=UI):
    """The bench's four clock EMFs (ck0e .. ck270e) behind CK_RS into ck0 ck90 ck180 ck270."""
    per = 2 * ui
    out = []
    for i, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        t50 = clock_t50_s(phase, ui) + i * ui / 2
        out.append(f"b{name} {name}e 0 v={{vdd}}*(0.5+0.5*tanh({CK_K:g}*sin({2 * np.pi / per:.9e}*(time-{t50:.9e}))))")
        out.append(f"r{name} {name}e {name} {CK_RS:g}")
    return out


def pwl_points(bits, amp, cm, ui=UI, edge=TX_EDGE):
    """PWL (t, v) of one transmitter side: cm + amp for 1 and cm - amp for 0, edge ramps centred on k UI."""
    lv = [cm + amp if b else cm - amp for b in bits]
    pts = [(0.0, lv[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts.append((k * ui - edge / 2, lv[k - 1]))
            pts.append((k * ui + edge / 2, lv[k]))
    return pts


def pwl_line(name, np_, nn, pts):
    """A PWL voltage source from (t, v) points, four points a continuation line."""
    body = [f"{name} {np_} {nn} PWL("]
    for i in range(0, len(pts), 4):
        body.append("+ " + " ".join(f"{t:.6e} {v:.6f}" for t, v in pts[i:i + 4]))
    body.append("+ )")
    return "\n".join(body)


def pwl_levels(name, node, times, levels, edge):
    """PWL source from piecewise-constant levels: level[i] from times[i] (times[0] = 0) on, with
    linear edges of `edge` starting at each change."""
    pts = [(0.0, levels[0])]
    for t, a, b in zip(times[1:], levels[:-1], levels[1:]):
        if a != b:
            pts += [(t, a), (t + edge, b)]
    body = " ".join(f"{t:.6e} {v:.6f}" for t, v in pts)
    return f"{name} {node} 0 PWL({body})"
