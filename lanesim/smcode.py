"""Functions of the logic benches that need no simulator: sign-magnitude codes, the Alexander vote,
PRBS7 bits (a streaming generator for the harness's own source) and the UI count of a run. Tested by
tests/test_logic_tb.py."""

# Code widths of rx_ctrl's outputs (bits, sign bit on top, 1 = negative) and their magnitude limits.
WIDTHS = {"t1": 7, "t2": 6, "t3": 6, "offe": 7, "offo": 7, "th": 7}
LIMITS = {"t1": 63, "t2": 31, "t3": 31, "offe": 63, "offo": 63, "th": 63}
UI_PER_CKD = 8          # one ckd period carries 8 bits (4 even, 4 odd)
UI_PER_WORD = 16


def sm_decode(value, width):
    """Sign-magnitude bits (top bit sign, 1 = negative) -> signed int. Raises on a value that does
    not fit the width."""
    if not isinstance(value, int) or value < 0 or value >= (1 << width):
        raise ValueError(f"code {value!r} does not fit {width} bits")
    mag = value & ((1 << (width - 1)) - 1)
    return -mag if (value >> (width - 1)) & 1 else mag


def sm_encode(value, width):
    """Signed int -> sign-magnitude bits; raises when |value| exceeds the magnitude field."""
    lim = (1 << (width - 1)) - 1
    if not isinstance(value, int) or abs(value) > lim:
        raise ValueError(f"code {value!r} does not fit {width}-bit sign-magnitude")
    return ((1 << (width - 1)) | -value) if value < 0 else value


def decode_codes(raw):
    """raw: dict of the RTL's code outputs as unsigned ints (t1 t2 t3 offe offo th ctle_c ctle_r) ->
    the model's codes dict (signed taps, offsets and threshold; CTLE codes unsigned)."""
    out = {k: sm_decode(raw[k], w) for k, w in WIDTHS.items()}
    out["ctle_c"] = int(raw["ctle_c"])
    out["ctle_r"] = int(raw["ctle_r"])
    if not 0 <= out["ctle_c"] <= 7 or not 0 <= out["ctle_r"] <= 3:
        raise ValueError("CTLE code out of range")
    return out


def alexander(d0, e, d1):
    """One Alexander phase-detector vote for data bits d0 then d1 with the edge sample e between them:
    +1 clock early (raise the phase code: sample later), -1 clock late, 0 no transition."""
    for b in (d0, e, d1):
        if b not in (0, 1):
            raise ValueError("bits must be 0 or 1")
    if d0 == d1:
        return 0
    return 1 if e == d0 else -1


def alexander_word(prev_d, prev_e, d, e):
    """Net vote (early - late) of one 16-bit word as rx_cdr forms it: the previous word's last bit and
    edge with this word's first bit, then the pairs inside the word."""
    if len(d) != 16 or len(e) != 16:
        raise ValueError("a word has 16 data and 16 edge bits")
    net = alexander(prev_d, prev_e, d[0])
    for k in range(15):
        net += alexander(d[k], e[k], d[k + 1])
    return net


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (x^7 + x^6 + 1): s(k) = s(k-6) xor s(k-7). Returns (bits, state)."""
    if state & 0x7F == 0:
        raise ValueError("PRBS7 state must be non-zero")
    hist = [(state >> i) & 1 for i in range(7)]     # hist[6] newest
    out = []
    for _ in range(n):
        b = hist[1] ^ hist[0]
        out.append(b)
        hist = hist[1:] + [b]
    st = sum(b << i for i, b in enumerate(hist))
    return out, st


def ckd_to_ui(n_ckd):
    if n_ckd < 0:
        raise ValueError("negative period count")
    return n_ckd * UI_PER_CKD
