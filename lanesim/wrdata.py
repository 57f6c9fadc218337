"""ngspice wrdata files as arrays (written with wr_singlescale and wr_vecnames: one scale column).

read_wrdata(path, names, t_stop=None)  a transient's file: "time" and each vector
read_table(path, names)                a file whose header names its scale itself (frequency, v-sweep)
Both raise MeasureError (lanesim.measure) on a missing, empty, short or garbled file.
"""
import numpy as np

from lanesim.measure import MeasureError


def _norm(name):
    """Vector name as ngspice writes it in a wrdata header, lower case, without v( )."""
    s = name.strip().lower()
    if s.startswith("v(") and s.endswith(")") and "," not in s:
        s = s[2:-1]
    return s


def _read_text(path):
    """The whole file as ASCII text; MeasureError when it is missing or unreadable."""
    try:
        with open(path, "r", encoding="ascii", errors="strict") as f:
            return f.read()
    except FileNotFoundError:
        raise MeasureError(f"wrdata file missing: {path}")
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"wrdata file unreadable: {path}: {e}")


def read_wrdata(path, names, t_stop=None):
    """Read an ngspice `wrdata` file written with wr_singlescale and wr_vecnames.

    names: the vectors given to wrdata, in order. Returns a dict: "time" and each name -> numpy
    array. Raises MeasureError when the file is missing or empty, its header does not name these
    vectors, a line is short, long or not numeric, time does not increase, or (t_stop given) the
    data stop before t_stop.
    """
    text = _read_text(path)
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise MeasureError(f"wrdata file empty: {path}")
    head = lines[0].split()
    want = ["time"] + [_norm(n) for n in names]
    if [_norm(h) for h in head] != want:
        raise MeasureError(f"wrdata header {head} does not match {want}: {path}")
    ncol = len(want)
    if not text.endswith("\n"):
        raise MeasureError(f"wrdata file truncated (no final newline): {path}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != ncol:
            raise MeasureError(f"wrdata line {k} has {len(parts)} fields, not {ncol}: {path}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise MeasureError(f"wrdata line {k} is not numeric: {path}")
    if len(rows) < 2:
        raise MeasureError(f"wrdata file has {len(rows)} data lines: {path}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"wrdata file holds a non-finite value: {path}")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"wrdata time goes backwards: {path}")
    if t_stop is not None and t[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"wrdata stops at {t[-1]:.6g} s, before the stop time {t_stop:.6g} s: {path}")
    out = {"time": t}
    for i, n in enumerate(names):
        out[n] = data[:, i + 1]
    return out



def read_table(path, names):
    """A wrdata file whose header names its scale itself (e.g. frequency), as a dict of arrays."""
    text = _read_text(path)
    lines = [ln.split() for ln in text.splitlines() if ln.strip()]
    if not lines or [h.lower() for h in lines[0]] != [n.lower() for n in names]:
        raise MeasureError(f"{path}: header {lines[0] if lines else None} is not {names}")
    try:
        a = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a line is not numeric")
    if a.ndim != 2 or a.shape[0] < 2 or a.shape[1] != len(names) or not np.all(np.isfinite(a)):
        raise MeasureError(f"{path}: short or malformed")
    return {n: a[:, i] for i, n in enumerate(names)}
