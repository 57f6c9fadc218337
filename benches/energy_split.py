#!/usr/bin/env python3
"""Energy by block: the lane deck of a lane run, rerun with each block on its own metered supply net.

Usage: build/venv/bin/python benches/energy_split.py RUN_DIR [--out DIR] [--from-ui N]
  RUN_DIR   a lane bench's run folder holding its deck.cir (under signoff: the run's
            spec/lane/<corner>/lane/, with ngspice's SPICE_USERINIT_DIR the run's spice/ folder,
            found beside spec/ or given in the environment)
  --out     where the split deck runs (default RUN_DIR/../energy_split)
  --from-ui start of the averaging window in UI (default 32: after the lane bench's 24-bit preamble
            and the first ckd period); the window ends at the deck's stop time.
`make energy LANE_RUN=RUN_DIR` runs it. About one lane deck's CPU time (30 CPU minutes at tt).

What it does
- Copies the deck and the levels that it includes (spice/rx_lane.sp, rx_dfe.sp, rx_clk.sp) into the
  output folder. In those three levels every subcircuit instance (X line) gets its own supply net:
  each port token `vdd` of the instance becomes vdd_<inst>, fed from the level's vdd through a 0 V
  source vam_<inst> (an ammeter of the bench, not part of the IP). rx_lane's instances of rx_dfe and
  rx_clk are not metered there (their own instances are, one level down). A DAC's dump port on vdd
  is metered with its cell. Nothing else of the deck changes (sources, codes, analysis, step).
- A .save line and the wrdata line take every ammeter's current and i(vvdd) (energy.txt); the
  deck's own wrdata line is left out.
- Each ammeter's charge over the window, times vdd, divided by the window in UI, is its energy per
  bit (pJ); the remainder (all that vvdd delivers less the metered sum) is iref's 100 uA and the code
  resistors' current into the code pins. Rows are grouped by block (GROUPS) and printed with their
  mean current (mA) and share of the total; `total_pj_per_bit` is the whole of vvdd over the same
  window (not the lane bench's compared window, so it differs slightly from lane.energy_pj_per_bit).
Figures printed as `name = value`; the script fails on any ngspice error, a missing column or a
metered sum that exceeds the total.
"""
import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from lanesim import ngspice
from lanesim.netlist import logical_lines
from lanesim.wrdata import read_wrdata

UI = 1 / 1.5e9
LEVELS = ("rx_lane.sp", "rx_dfe.sp", "rx_clk.sp")
NOT_METERED = {"rx_lane.sp": {"xdfe", "xclk"}}   # metered inside, one level down

# (group label, level file, instance-name pattern)
GROUPS = [
    ("bias (rx_bias)", "rx_lane.sp", r"xbias$"),
    ("termination (rx_term)", "rx_lane.sp", r"xterm$"),
    ("CTLE (rx_ctle)", "rx_lane.sp", r"xctle$"),
    ("clock buffers (rx_clkbuf c0..c270)", "rx_clk.sp", r"xb(0|90|180|270)$"),
    ("dividers (rx_clk rx_dff, ckd and ckw buffers)", "rx_clk.sp", r"x(ja|jb|jw|bd|bw)$"),
    ("summers and data latches (rx_tap1)", "rx_dfe.sp", r"xtap1$"),
    ("tap, offset and threshold DACs (rx_idac, dump on vdd)", "rx_dfe.sp", r"xd\w+$"),
    ("code drivers", "rx_dfe.sp", r"xcb\w*$"),
    ("FF1 slaves (rx_mux)", "rx_dfe.sp", r"xff1[eo]$"),
    ("FF2 (rx_mux master + slave)", "rx_dfe.sp", r"xf2[ms][eo]$"),
    ("edge and error samplers (rx_sa; rx_latch + rx_mux before)", "rx_dfe.sp", r"x(le90|se90|le270|se270|ler|ser)$"),
    ("CML-to-CMOS converters (rx_c2c)", "rx_lane.sp", r"xc2c_\w+$"),
    ("demultiplexers (rx_demux4)", "rx_lane.sp", r"xdm_\w+$"),
]


class SplitError(RuntimeError):
    pass


def split_level(text, skip=()):
    """The level with every X instance's vdd port tokens on a metered net of its own.
    Returns (text, [instance names metered]). Instances in skip keep vdd."""
    out, metered, in_sub = [], [], False
    for ln in logical_lines(text):
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            in_sub = True
        elif low.startswith(".ends"):
            in_sub = False
        if in_sub and low.startswith("x"):
            tok = s.split()
            if any("=" in t for t in tok):
                raise SplitError(f"instance {tok[0]} has parameters; not handled")
            name, ports, sub = tok[0], tok[1:-1], tok[-1]
            if name.lower() not in skip and "vdd" in ports:
                net = f"vdd_{name.lower()}"
                ports = [net if p == "vdd" else p for p in ports]
                out.append(f"vam_{name.lower()} vdd {net} 0")
                out.append(" ".join([name] + ports + [sub]))
                metered.append(name.lower())
                continue
        out.append(ln)
    return "\n".join(out) + "\n", metered


def group_of(level, inst):
    for label, lv, pat in GROUPS:
        if lv == level and re.match(pat, inst):
            return label
    return f"other ({level} {inst})"


def ammeter_vector(level, inst):
    prefix = {"rx_lane.sp": "xlane.", "rx_dfe.sp": "xlane.xdfe.", "rx_clk.sp": "xlane.xclk."}[level]
    return f"i(v.{prefix}vam_{inst})"


def window_energy(t, i_a, vdd, t_from, t_to):
    """pJ per bit of a supply current i_a (A, drawn from vdd) over [t_from, t_to] (trapezoid)."""
    if t_to <= t_from:
        raise SplitError("empty averaging window")
    m = (t >= t_from) & (t <= t_to)
    if m.sum() < 2:
        raise SplitError("fewer than two time points in the averaging window")
    q = np.trapezoid(i_a[m], t[m]) if hasattr(np, "trapezoid") else np.trapz(i_a[m], t[m])
    return vdd * q / ((t[m][-1] - t[m][0]) / UI) * 1e12


def table(rows, total_pj):
    """rows: [(group, pJ/bit)] -> grouped [(group, pJ, share %)] plus the remainder; fails when the
    metered sum exceeds the total by more than 0.1 %."""
    acc = {}
    for g, e in rows:
        acc[g] = acc.get(g, 0.0) + e
    metered = sum(acc.values())
    if metered > total_pj * 1.001:
        raise SplitError(f"metered sum {metered:.4f} pJ exceeds the total {total_pj:.4f} pJ")
    out = [(g, e, 100 * e / total_pj) for g, e in acc.items()]
    rest = total_pj - metered
    out.append(("iref and code pins (unmetered rest)", rest, 100 * rest / total_pj))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--out")
    ap.add_argument("--from-ui", type=float, default=32)
    a = ap.parse_args(argv)
    src = Path(a.run_dir).resolve()
    deck = (src / "deck.cir").read_text()
    out = Path(a.out).resolve() if a.out else src.parent / "energy_split"
    out.mkdir(parents=True, exist_ok=True)
    vectors, labels = [], []
    new = []
    found = set()
    for ln in deck.splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", ln)
        if m and Path(m.group(1)).name in LEVELS:
            lv = Path(m.group(1)).name
            text, metered = split_level(Path(m.group(1)).read_text(), NOT_METERED.get(lv, set()))
            (out / lv).write_text(text)
            new.append(f".include {out / lv}")
            for inst in metered:
                vectors.append(ammeter_vector(lv, inst))
                labels.append((lv, inst))
            found.add(lv)
            continue
        if ln.startswith("wrdata "):
            continue
        new.append(ln)
    if found != set(LEVELS):
        raise SplitError(f"deck includes no {sorted(set(LEVELS) - found)}")
    tran = [ln for ln in new if ln.startswith(".tran")]
    if len(tran) != 1:
        raise SplitError("the deck has no single .tran line")
    tstop = float(tran[0].split()[2])
    vdd = float(re.search(r"\.param\s+vdd\s*=\s*\{?([0-9.]+)", Path(re.search(
        r"^\.include\s+(\S*header\.spice)", deck, re.M).group(1)).read_text()).group(1))
    cols = ["i(vvdd)"] + vectors
    run = [i for i, ln in enumerate(new) if ln.strip() == "run"]
    if len(run) != 1:
        raise SplitError("the deck's .control block has no single 'run' line")
    new.insert(run[0] + 1, "wrdata energy.txt " + " ".join(cols))
    ctl = [i for i, ln in enumerate(new) if ln.strip().lower() == ".control"]
    if len(ctl) != 1:
        raise SplitError("the deck has no single .control block")
    new.insert(ctl[0], ".save " + " ".join(cols))     # beside the deck's own .save lines
    (out / "deck.cir").write_text("\n".join(new) + "\n")
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        cand = src.parents[3] / "spice" if len(src.parents) > 3 else None
        if cand is None or not (cand / ".spiceinit").exists():
            raise SplitError("no SPICE_USERINIT_DIR and no run spice/ folder with a .spiceinit")
        env["SPICE_USERINIT_DIR"] = str(cand)
    cpu = ngspice.run(out, env)
    data = read_wrdata(out / "energy.txt", cols)
    t = data["time"]
    t_from = a.from_ui * UI
    total = window_energy(t, -data["i(vvdd)"], vdd, t_from, tstop)
    rows = [(group_of(lv, inst), window_energy(t, data[v], vdd, t_from, tstop))
            for (lv, inst), v in zip(labels, vectors)]
    print(f"window_from_ui = {a.from_ui:g}")
    print(f"window_to_ui = {tstop / UI:.1f}")
    print(f"total_pj_per_bit = {total:.4f}")
    print(f"total_ma = {total / (vdd * UI * 1e12) * 1e3:.4f}")
    for g, e, share in table(rows, total):
        key = re.sub(r"[^a-z0-9]+", "_", g.split(" (")[0].lower()).strip("_")
        print(f"{key}_pj = {e:.4f}    # {g}: {e / (vdd * UI * 1e12) * 1e3:.3f} mA, {share:.1f} %")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SplitError, ngspice.NgspiceError, OSError, ValueError) as e:
        print(f"energy_split.py: FAIL: {e}", file=sys.stderr)
        sys.exit(1)
