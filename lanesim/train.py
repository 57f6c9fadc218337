#!/usr/bin/env python3
"""A training run: rx_ctrl (RTL, Icarus under cocotb, lanesim.rtl and lanesim.harness) trained from reset
on the link model with a given parameter file and impairments (benches/link.py runs A, B and C).

run_training(params_json, impairments, seed, ckd_limit, out_dir, post_words=2000, ctle_code=None) -> dict
  builds the RTL once into out_dir, runs the closed loop from reset for at most ckd_limit ckd periods
  (8 UI each; 18,750 periods = 150,000 UI) and returns
    train_ui          UI from the release of reset to cal_done and locked both high (None if never)
    cal_done cal_fail locked   at the end of the run
    codes             final codes: t1 t2 t3 offe offo th (signed ints), ctle_c ctle_r
    phase             final phase code (0..127)
    trace             one row a word: [ckd period, t1, t2, t3, th, offe, offo, phase, locked]
    trace_columns     the names of those columns
    phase_errors_ui   the model's sampling phase errors of the data samples (UI, against the eye
                      centre) over the window below
    phase_error_window  the window: the post_words words (16 UI each) that follow cal_done and locked
    prbs_err          PRBS7 checker count over the post_words words (cleared on entering DATA)
    states            [ckd period, state] at each state change
    ctle_written      True when the parameter set's CTLE code differs from the RTL's reset value and
                      was written to the CTLE register (training restarted after the write)
    ctle_code_params  [ctle_c, ctle_r] of the parameter set (the code its block simulations used,
                      and the code written to the register when ctle_written)
  ctle_code (optional, (ctle_c, ctle_r)): the code the caller asked the block simulations for; the
  parameter set's own code must equal it, or ValueError is raised before anything runs.
  The run continues post_words words after cal_done and locked (if they are reached within
  ckd_limit). Raises RuntimeError when the simulation fails, FileNotFoundError on a missing file.
CLI: python -m lanesim.train PARAMS.json [--seed N] [--ckd-limit N] [--out DIR] [--ppm X] [--sj-uipp X]
     [--sj-hz X] [--rj-ui-rms X] [--input-offset-mv X] [--post-words N]; prints `name = value`.
"""
import argparse
import json
import os
import sys

from lanesim import rtl as sim
from lanesim.netlist import ROOT

TRACE_COLUMNS = ["ckd", "t1", "t2", "t3", "th", "offe", "offo", "phase", "locked"]
_built = {}


def params_ctle_code(params_json):
    """(ctle_c, ctle_r) of a parameter file: the CTLE code of its block simulations."""
    with open(params_json) as f:
        d = json.load(f)
    try:
        code = (d["ctle_c"], d["ctle_r"])
    except (KeyError, TypeError):
        raise ValueError(f"parameter file {params_json} has no ctle_c / ctle_r")
    if not all(isinstance(x, int) and not isinstance(x, bool) for x in code) or \
            not (0 <= code[0] <= 7 and 0 <= code[1] <= 3):
        raise ValueError(f"parameter file {params_json}: CTLE code {code} is not c 0..7, r 0..3")
    return code


def run_training(params_json, impairments=None, seed=1, ckd_limit=18750, out_dir="build/train",
                 post_words=2000, ctle_code=None):
    if not os.path.isfile(params_json):
        raise FileNotFoundError(f"parameter file {params_json} not found")
    p_code = params_ctle_code(params_json)
    if ctle_code is not None and tuple(int(x) for x in ctle_code) != p_code:
        raise ValueError(f"parameter file {params_json} was simulated at CTLE code c{p_code[0]} r{p_code[1]}, "
                         f"not at the code asked for, c{ctle_code[0]} r{ctle_code[1]}")
    out_dir = os.path.abspath(out_dir)
    if out_dir not in _built:
        _built[out_dir] = sim.build(out_dir)
    bdir = _built[out_dir]
    case = {"params": os.path.abspath(params_json), "imp": dict(impairments or {}), "seed": int(seed),
            "ckd_limit": int(ckd_limit) + 2 * int(post_words), "stop": "done", "post_words": int(post_words),
            "trace": True, "phase_err_after_lock_words": int(post_words), "train_limit_ckd": int(ckd_limit)}
    name = f"train_seed{seed}_{len(os.listdir(os.path.join(bdir, 'runs'))) if os.path.isdir(os.path.join(bdir, 'runs')) else 0}"
    res = sim.run(case, bdir, name)
    if res["train_ckd"] is not None and res["train_ckd"] > ckd_limit:
        res["train_ui"] = None          # trained only after the limit
    return {
        "train_ui": res["train_ui"],
        "cal_done": res["cal_done"], "cal_fail": res["cal_fail"], "locked": res["locked"],
        "codes": res["codes"], "phase": res["phase"],
        "trace": res["trace"], "trace_columns": TRACE_COLUMNS,
        "phase_errors_ui": res["phase_errors_ui"],
        "phase_error_window": f"the {post_words} words ({16 * post_words} UI) after cal_done and locked",
        "prbs_err": res["prbs_err"], "states": res["states"], "bits_sent": res.get("bits_sent"),
        "ctle_written": res.get("ctle_written", False),
        "ctle_code_params": list(p_code),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--ckd-limit", type=int, default=18750)
    ap.add_argument("--out", default=str(ROOT / "build" / "train"))
    ap.add_argument("--post-words", type=int, default=2000)
    ap.add_argument("--ppm", type=float, default=0.0)
    ap.add_argument("--sj-uipp", type=float, default=0.0)
    ap.add_argument("--sj-hz", type=float, default=1e6)
    ap.add_argument("--rj-ui-rms", type=float, default=0.0)
    ap.add_argument("--input-offset-mv", type=float, default=0.0)
    a = ap.parse_args(argv)
    imp = {"ppm": a.ppm, "sj_uipp": a.sj_uipp, "sj_hz": a.sj_hz, "rj_ui_rms": a.rj_ui_rms,
           "input_offset_mv": a.input_offset_mv}
    r = run_training(a.params, imp, a.seed, a.ckd_limit, a.out, a.post_words)
    print(f"train_ui = {r['train_ui'] if r['train_ui'] is not None else 'nan'}")
    for k in ("cal_done", "cal_fail", "locked", "phase", "prbs_err"):
        print(f"{k} = {r[k]}")
    for k, v in r["codes"].items():
        print(f"{k} = {v}")
    pe = r["phase_errors_ui"]
    if pe:
        import statistics
        print(f"phase_error_mean_ui = {statistics.fmean(pe):.4f}")
        print(f"phase_error_rms_ui = {statistics.pstdev(pe):.4f}")
        print(f"phase_error_samples = {len(pe)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
