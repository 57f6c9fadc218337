"""The link model's parameters at one corner (LaneParams), stored as JSON.

Every figure comes from the block simulations of model/blocksim.py at that corner (transistors,
lane-like loads) unless its entry in `sources` names another origin. Units are in the field names:
_s seconds, _v volts, _mv millivolts, _hz hertz, _c degrees Celsius.

Conventions
- Symbols a_k = +1 for a sent 1, -1 for a sent 0; TX bit k occupies [k UI, (k+1) UI] (the lane
  bench's time base). The pulse responses are those of one symbol: x(t) = sum_k a_k p(t - k UI).
- Pulse samples: p[i] at t = pulse_t0_s + i pulse_dt_s.
- DAC tables: differential change of the summer output (mV) at the given code magnitudes, sign bit 0
  (tap: subtracts the tap's data; offset: lowers outp - outn; threshold: raises the error latch's
  decision level). Codes between table points are interpolated linearly.
- Clock delays: from the 50 % crossing of the bench's clock source EMF to the rising vdd/2
  crossing of the buffered clock (c0 c90 c180 c270).
- latch_aperture_s, edge_latch_aperture_s: the data / edge latches' effective sampling instant after
  their clock's vdd/2 crossing (the error latch is taken as the data latch).
- edge_tap1_settled: the part s (0..1.5; above 1 the change overshoots at that instant) of a tap-one change that the edge sample sees at its effective
  instant, per edge clock: c90 (odd summer, tap one from the even data latch decided at c0), c270
  (even summer, from the odd data latch at c180). The edge sample's tap one is
  T1 (s d_new + (1 - s) d_old), d_new the data latch's new decision and d_old its previous one
  (benches/model_blocks/dfe.sp, settle segment; model/blocksim.py analyse_settle).

load_params(path) fails loudly (ParamsError, or FileNotFoundError) on a missing file, a file that
is not JSON, a missing, unknown, mistyped or non-finite entry, or tables that do not fit together.
"""
import dataclasses
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

UI_S = 1.0 / 1.5e9

CLOCKS = ("c0", "c90", "c180", "c270")


class ParamsError(ValueError):
    """A parameter file is missing an entry, holds a wrong one, or is not a parameter file."""


@dataclass
class LaneParams:
    corner: str
    channel: int
    ctle_c: int
    ctle_r: int
    vdd_v: float
    temp_c: float
    ui_s: float
    # pulse responses (one symbol, TX bit 0 on [0, UI])
    pulse_t0_s: float
    pulse_dt_s: float
    pulse_summer_in_v: list        # CTLE output cp - cn (the summers' input), loaded by both summers
    pulse_wiener_in_v: list        # the same through the summer's small-signal dynamics at unit DC gain
    # summer: static transfer of the input pair (taps, offset and threshold at 0) and small-signal data
    summer_dc_in_v: list           # input difference (increasing)
    summer_dc_out_v: list          # output difference outp - outn
    summer_gain: float             # small-signal DC gain (slope of the transfer at 0)
    summer_bw_hz: float            # -3 dB bandwidth of the summer's small-signal response
    # DAC steps at the summer output (mV, sign bit 0), at code magnitudes
    tap1_codes: list
    tap1_mv: list
    tap2_codes: list
    tap2_mv: list
    tap3_codes: list
    tap3_mv: list
    offset_codes: list
    offset_mv: list
    threshold_codes: list
    threshold_mv: list
    # data latch (nominal, no mismatch)
    latch_offset_mv: float
    latch_sensitivity_mv: float
    latch_aperture_s: float        # data latches (c0, c180)
    edge_latch_aperture_s: float   # edge latches (c90, c270)
    # clock path: bench source EMF 50 % -> buffered clock vdd/2 crossing
    clock_delay_s: dict
    # tap one at the edge samples: the part of a tap-one change settled at each edge instant (c90 c270)
    edge_tap1_settled: dict
    # front-end noise at the summer output (differential rms)
    noise_sigma_mv: float
    # mismatch of the samplers (sigma, drawn once per seed by the model)
    edge_latch_offset_sigma_mv: float
    error_latch_offset_sigma_mv: float
    data_path_offset_sigma_mv: float
    sources: dict = field(default_factory=dict)
    cpu_s: dict = field(default_factory=dict)
    generated_by: str = ""

    # ------------------------------------------------------------ derived
    def pulse_times_s(self):
        import numpy as np
        return self.pulse_t0_s + self.pulse_dt_s * np.arange(len(self.pulse_summer_in_v))


_FLOATS = {f.name for f in dataclasses.fields(LaneParams) if f.type in (float, "float")}
_INTS = {f.name for f in dataclasses.fields(LaneParams) if f.type in (int, "int")}
_LISTS = {f.name for f in dataclasses.fields(LaneParams) if f.type in (list, "list")}
_DICTS = {f.name for f in dataclasses.fields(LaneParams) if f.type in (dict, "dict")}
_NAMES = [f.name for f in dataclasses.fields(LaneParams)]
_OPTIONAL = {"sources", "cpu_s", "generated_by"}


def _finite(name, x):
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ParamsError(f"parameter {name}: {x!r} is not a finite number")
    return float(x)


def check_params(p):
    """Raise ParamsError unless the parameters fit together (lengths, orders, ranges)."""
    if p.corner not in ("tt", "slow", "fast"):
        raise ParamsError(f"corner {p.corner!r} is not tt, slow or fast")
    if len(p.pulse_summer_in_v) < 100 or len(p.pulse_wiener_in_v) != len(p.pulse_summer_in_v):
        raise ParamsError("pulse responses missing or of different lengths")
    if not (0 < p.pulse_dt_s <= p.ui_s / 16):
        raise ParamsError("pulse_dt_s out of range")
    if p.pulse_t0_s > 0 or p.pulse_t0_s + p.pulse_dt_s * len(p.pulse_summer_in_v) < 4 * p.ui_s:
        raise ParamsError("the pulse response does not cover TX bit 0 and four post-cursors")
    if len(p.summer_dc_in_v) < 5 or len(p.summer_dc_in_v) != len(p.summer_dc_out_v):
        raise ParamsError("summer DC transfer missing or of unequal lengths")
    if any(b <= a for a, b in zip(p.summer_dc_in_v, p.summer_dc_in_v[1:])):
        raise ParamsError("summer_dc_in_v must increase")
    for n in ("tap1", "tap2", "tap3", "offset", "threshold"):
        c, v = getattr(p, n + "_codes"), getattr(p, n + "_mv")
        if len(c) < 2 or len(c) != len(v) or c[0] != 0:
            raise ParamsError(f"{n} DAC table must start at code 0 and have equal lengths")
        if any(b <= a for a, b in zip(c, c[1:])):
            raise ParamsError(f"{n}_codes must increase")
    for c in CLOCKS:
        if c not in p.clock_delay_s:
            raise ParamsError(f"clock_delay_s has no {c}")
        _finite(f"clock_delay_s.{c}", p.clock_delay_s[c])
    for c in ("c90", "c270"):
        if c not in p.edge_tap1_settled:
            raise ParamsError(f"edge_tap1_settled has no {c}")
        x = _finite(f"edge_tap1_settled.{c}", p.edge_tap1_settled[c])
        if not 0.0 <= x <= 1.5:
            raise ParamsError(f"edge_tap1_settled.{c} = {x} outside 0..1.5")
    if p.noise_sigma_mv < 0:
        raise ParamsError("noise_sigma_mv is negative")
    return p


def params_from_dict(d):
    if not isinstance(d, dict):
        raise ParamsError("a parameter file holds one JSON object")
    d = dict(d)
    gen = d.pop("_generated_by", None)
    unknown = set(d) - set(_NAMES)
    if unknown:
        raise ParamsError(f"unknown parameters: {sorted(unknown)}")
    missing = [n for n in _NAMES if n not in d and n not in _OPTIONAL]
    if missing:
        raise ParamsError(f"missing parameters: {missing}")
    kw = {}
    for n in _NAMES:
        if n not in d:
            continue
        x = d[n]
        if n in _FLOATS:
            kw[n] = _finite(n, x)
        elif n in _INTS:
            if isinstance(x, bool) or not isinstance(x, int):
                raise ParamsError(f"parameter {n}: {x!r} is not an integer")
            kw[n] = x
        elif n in _LISTS:
            if not isinstance(x, list):
                raise ParamsError(f"parameter {n} is not a list")
            kw[n] = [_finite(f"{n}[{i}]", v) for i, v in enumerate(x)]
        elif n in _DICTS:
            if not isinstance(x, dict):
                raise ParamsError(f"parameter {n} is not an object")
            kw[n] = x
        else:
            if not isinstance(x, str):
                raise ParamsError(f"parameter {n} is not a string")
            kw[n] = x
    if gen is not None:
        kw["generated_by"] = str(gen)
    return check_params(LaneParams(**kw))


def load_params(path):
    """LaneParams from a JSON file; raises FileNotFoundError or ParamsError (never a default)."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"parameter file {path} missing")
    try:
        d = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as e:
        raise ParamsError(f"parameter file {path} is not JSON: {e}")
    try:
        return params_from_dict(d)
    except ParamsError as e:
        raise ParamsError(f"{path}: {e}")


def params_to_dict(p):
    d = dataclasses.asdict(p)
    gen = d.pop("generated_by")
    out = {"_generated_by": gen}
    out.update(d)
    return out


def save_params(p, path):
    """Write LaneParams as JSON (the "_generated_by" key first)."""
    check_params(p)
    Path(path).write_text(json.dumps(params_to_dict(p), indent=1) + "\n")
