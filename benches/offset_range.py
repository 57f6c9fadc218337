#!/usr/bin/env python3
"""Spread of the untrimmed offset over a mismatch run of the offset bench, against the trim range.

Reads the run logs that `signoff sim signoff/lane.toml offset --corner C --samples N --out DIR` leaves
in DIR/spec/offset/C_sample_K/run.log (benches/offset.sp's figures) and prints, as `name = value`:
  samples                          the number of samples read (every sample must hold all figures)
  mean_<p>_mv, sigma_<p>_mv        mean and standard deviation (N - 1) of path p's signed untrimmed
                                   offset: the midpoint of its two decision edges with code 0
                                   (untrimmed_mid_<p>_mv, the offset without the decision memory)
  sigma_edge_<p>_mv                the same for the worse edge with code 0 (untrimmed_<p>_mv)
  lsb_<p>_mv                       offset-DAC LSB of path p referred to the summer input: the
                                   least-squares slope through 0 of the samples' midpoint shift
                                   (trimmed - untrimmed) against their trimmed code, i.e. their
                                   lsb_<p>_mv weighted by the code squared
  range_<p>_mv                     the trim range, 63 codes x lsb_<p>_mv
  coverage_<p>_sigma               range_<p>_mv / sigma_<p>_mv
  coverage_worst_sigma             the smaller coverage of the two paths
  range_5sigma_<p>_mv              the range that 5 sigma of path p would need (5 x sigma, plus the
                                   mean's magnitude), and lsb_5sigma_<p>_mv = that / 63
  sigma_5sigma_<p>_mv              the sigma at which the present range covers 5 sigma
                                   ((range - |mean|) / 5)
  residual_worst_mv                the largest residual offset after trim over the samples (their
                                   residual_mv, the worse edge of the worse path)
  cal_fail_samples                 the number of samples whose offset search failed (cal_fail 1)
Paths p: even, odd. A missing folder, a sample without a figure or a garbled value is an error
(exit status 1, no figures). Usage: offset_range.py DIR/spec/offset CORNER
"""
import math
import re
import sys
from pathlib import Path

CODES = 63
PATHS = ("even", "odd")
NEEDED = [f"{k}_{p}" for p in PATHS for k in ("untrimmed_mid", "untrimmed", "lsb", "code")] + ["residual", "cal_fail"]
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class RangeError(Exception):
    pass


def read_log(path):
    """The figures of one run log: {name: float}; every needed figure present and finite."""
    text = Path(path).read_text()
    fig = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m:
            try:
                fig[m.group(1)] = float(m.group(2))
            except ValueError as exc:
                raise RangeError(f"{path}: {m.group(1)} is not a number: {m.group(2)!r}") from exc
    names = {"untrimmed_mid_even": "untrimmed_mid_even_mv", "untrimmed_mid_odd": "untrimmed_mid_odd_mv",
             "untrimmed_even": "untrimmed_even_mv", "untrimmed_odd": "untrimmed_odd_mv",
             "lsb_even": "lsb_even_mv", "lsb_odd": "lsb_odd_mv", "code_even": "code_even", "code_odd": "code_odd",
             "residual": "residual_mv", "cal_fail": "cal_fail"}
    out = {}
    for key in NEEDED:
        name = names[key]
        if name not in fig:
            raise RangeError(f"{path}: no figure {name} (a voided or unfinished run)")
        if not math.isfinite(fig[name]):
            raise RangeError(f"{path}: {name} is not finite")
        out[key] = fig[name]
    return out


def collect(folder, corner):
    """The figures of every sample folder CORNER_sample_K under folder, in the order of K."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RangeError(f"{folder}: no such folder")
    runs = []
    for d in folder.iterdir():
        m = re.fullmatch(re.escape(corner) + r"_sample_(\d+)", d.name)
        if m and d.is_dir():
            runs.append((int(m.group(1)), d))
    if not runs:
        raise RangeError(f"{folder}: no {corner}_sample_K folders")
    runs.sort()
    return [read_log(d / "run.log") for _, d in runs]


def stats(values):
    n = len(values)
    if n < 2:
        raise RangeError("at least two samples are needed for a standard deviation")
    mean = sum(values) / n
    var = sum((v - mean) ** 2 for v in values) / (n - 1)
    return mean, math.sqrt(var)


def figures(samples):
    """The printed figures (a dict, in print order) from the samples' figures."""
    out = {"samples": float(len(samples))}
    cover = []
    for p in PATHS:
        mean, sigma = stats([s[f"untrimmed_mid_{p}"] for s in samples])
        _, sigma_edge = stats([s[f"untrimmed_{p}"] for s in samples])
        # least-squares slope of (trimmed - untrimmed midpoint) against the code, through 0: each
        # sample's LSB weighted by its code squared (a small code's LSB carries the edges' noise)
        w = sum(s[f"code_{p}"] ** 2 for s in samples)
        if w == 0:
            raise RangeError(f"no sample of the {p} path has a trimmed code other than 0 (no LSB)")
        lsb = sum(s[f"lsb_{p}"] * s[f"code_{p}"] ** 2 for s in samples) / w
        if not lsb > 0:
            raise RangeError(f"the {p} path's mean LSB is not positive: {lsb}")
        if not sigma > 0:
            raise RangeError(f"the {p} path's untrimmed offsets do not spread (sigma {sigma})")
        rng = CODES * lsb
        out[f"mean_{p}_mv"] = mean
        out[f"sigma_{p}_mv"] = sigma
        out[f"sigma_edge_{p}_mv"] = sigma_edge
        out[f"lsb_{p}_mv"] = lsb
        out[f"range_{p}_mv"] = rng
        out[f"coverage_{p}_sigma"] = rng / sigma
        out[f"range_5sigma_{p}_mv"] = 5 * sigma + abs(mean)
        out[f"lsb_5sigma_{p}_mv"] = (5 * sigma + abs(mean)) / CODES
        out[f"sigma_5sigma_{p}_mv"] = (rng - abs(mean)) / 5
        cover.append(rng / sigma)
    out["coverage_worst_sigma"] = min(cover)
    out["residual_worst_mv"] = max(abs(s["residual"]) for s in samples)
    out["cal_fail_samples"] = float(sum(1 for s in samples if s["cal_fail"] != 0))
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        fig = figures(collect(argv[1], argv[2]))
    except (RangeError, OSError) as exc:
        print(f"offset_range.py: {exc}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
