#!/usr/bin/env python3
"""Lane and model script: block simulations, the link model, the training logic on it, and (bench
`lane`) the whole transistor lane at the codes and phase that the logic found.

One script serves the command benches of signoff/lane.toml (`lane18` is `link.py lane --channel 18`):
- `link.py model`: at the run's corner,
  1. block simulations (model/blocksim.py, transistors, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST)
     over the channel (channel15 by default) at its CTLE code (below: over channel15 the code that the
     logic's register resets to, rtl/rx_ctrl.sv CTLE_C_RESET and CTLE_R_RESET), giving the corner's
     model parameters (params.json in the run folder);
  2. training run A: rx_ctrl (RTL, Icarus under cocotb, lanesim.train) from reset on the model with
     the front end's simulated noise and 0.01 UI rms random jitter, no frequency offset, no
     sinusoidal jitter and no mismatch (the transistor lane bench has none of these): its final
     codes and phase are the lane's;
  3. training run B: the same with a 200 ppm frequency offset, 0.2 UIpp sinusoidal jitter at 1 MHz
     and the samplers' and data paths' mismatch offsets drawn from the seed (model/sampler.py); its
     data samples' phase errors over the words after lock feed the error-rate estimate
     (model/ber.py), printed with its assumptions;
  4. training run C: as B with 0.4 UIpp (the stretch estimate);
  5. the model's eye at the summer outputs for run A's codes and phase (model/eye.py, the lane
     bench's measure).
  Figures: train_ui (the longest of runs A, B and C, each from the release of reset to cal_done and
  locked both high; a run that does not end trained and locked stops the bench with an error
  before any figure is printed, so that every row of the bench fails as not measured), ber_log10,
  ber_sj04_log10, the codes and phase of run A (code_*, phase), model_eye_height_mv,
  model_eye_width_ui, and the runs' states.
- `link.py lane`: steps 1, 2 and 5 of the above (block simulations, training run A alone, the model's
  eye at its codes and phase; runs B and C give no figure of this bench and are not run), then the
  corner's whole transistor deck (benches/lane.py) with run A's codes and phase, its figures (errors,
  bits, eye, edges, energy), model_eye_height_mv (the model's eye at those codes) and
  model_eye_error_pct = 100 |model eye height - transistor eye height| / transistor eye height;
  train_ui_run_a (run A's UI from reset to trained and locked) is printed as an extra figure.

CTLE code (ctle_code): the 15 dB trace (channel15, benches `model` and `lane`) uses the CTLE register's
reset value (rtl/rx_ctrl.sv, CTLE_C_RESET and CTLE_R_RESET); no engine of the logic adapts the CTLE, and
for a lossier trace the system writes the register (CTLE, 0x04). The 18 dB trace (`--channel 18`, bench
`lane18`) uses CTLE_18DB = c 7, r 3, by one rule: the largest code (every bit 1, the code of the largest
boost in benches/ctle.sp). Reason: the 18 dB trace loses 3 dB more at 750 MHz than the 15 dB trace
(channel/channel.sp header: |Sdd21| 15.00 / 18.00 dB), and the largest code gives only 2.27 dB more
boost than the reset code (benches/ctle.sp, transistors with the extracted rx_tap1 as load, `signoff
sim signoff/lane.toml ctle --corner tt`: boost_db 8.62 dB at c 7 r 3, boost_chosen_db 6.35 dB at
c 5 r 2), so even the largest code equalises the 18 dB trace less than the reset code does the 15 dB
trace. Over channel18 the block simulations run at that code, and every training run starts with the
register written to it: the harness (lanesim.harness) writes the parameter set's code after reset and
restarts the training, train_ui counting from the release of reset. A written CTLE code is accepted
only when it is the code asked for here, the parameter set (the block simulations) has that code, and
the RTL's final code equals it (check_training_ctle); on the 15 dB trace no write is accepted at all.
The choice is printed to stderr at each run. No other CTLE code has been run over channel18 by a
committed bench.

Standalone (no SIGNOFF_DIR): `link.py model --corner tt` writes the corner's header and netlists into
build/link/<bench>-<corner>/blocks/ (model/blocksim.py standalone_env) and the lane's into .../lane/.
Seeds: the model's random draws (noise, jitter, sampler offsets) use $SIGNOFF_SEED (default 1).
Every failure of a step (an ngspice error, a measure that did not run, a training that did not
finish, a code out of range) exits non-zero.
"""
import argparse
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import lane  # the lane bench, benches/lane.py (this script's folder)
from lanesim import train
from lanesim.corners import CORNERS
from lanesim.deck import CODE_FIELDS, code_bits
from lanesim.netlist import ROOT
from lanesim.rtl import RtlError, ctle_reset_code
from model import ber as mber
from model.blocksim import run_block_sims, standalone_env
from model.eye import model_eye
from model.params import save_params

TRAIN_CKD_LIMIT = 18750          # ckd periods of 8 UI: the specification's 150,000 UI
POST_WORDS = 2000                # words after lock over which runs B and C collect phase errors
RJ_UI_RMS = 0.01
SJ_HZ = 1e6
PPM = 200.0
RUNS = {
    "A": dict(ppm=0.0, sj_uipp=0.0, sj_hz=SJ_HZ, rj_ui_rms=RJ_UI_RMS, input_offset_mv=0.0, mismatch=False),
    "B": dict(ppm=PPM, sj_uipp=0.2, sj_hz=SJ_HZ, rj_ui_rms=RJ_UI_RMS, input_offset_mv=0.0, mismatch=True),
    "C": dict(ppm=PPM, sj_uipp=0.4, sj_hz=SJ_HZ, rj_ui_rms=RJ_UI_RMS, input_offset_mv=0.0, mismatch=True),
}
RUNS_OF_BENCH = {"model": ("A", "B", "C"), "lane": ("A",)}   # the training runs that each bench needs
CODE_KEYS = ["ctle_c", "ctle_r", "t1", "t2", "t3", "offe", "offo", "th"]
CTLE_18DB = (7, 3)               # (ctle_c, ctle_r) for channel18: the largest code (module header)
CTLE_18DB_REASON = ("the largest code (most boost): the 18 dB trace loses 3 dB more at 750 MHz than the "
                    "15 dB trace, the largest code gives about 2.3 dB more boost than the reset code "
                    "(benches/ctle.sp, tt)")


class LinkError(RuntimeError):
    """A step of the script could not give its figure."""


def ctle_code(channel, rtl_path=ROOT / "rtl" / "rx_ctrl.sv"):
    """(ctle_c, ctle_r, reason) for a channel: 15 -> the RTL's reset value, 18 -> CTLE_18DB."""
    if channel == 15:
        c, r = ctle_reset_code(rtl_path)
        return c, r, "the CTLE register's reset value (rtl/rx_ctrl.sv), which equalises the 15 dB trace"
    if channel == 18:
        return CTLE_18DB[0], CTLE_18DB[1], CTLE_18DB_REASON
    raise LinkError(f"no CTLE code for channel {channel!r}")


def check_training_ctle(result, asked, reset, name="?"):
    """A training run's CTLE code against the one the block simulations were asked for.

    asked: (ctle_c, ctle_r) that this script gave the block simulations; reset: the RTL's reset value.
    Passes only when the parameter set had the asked code (result["ctle_code_params"]), a write to the
    CTLE register happened exactly when the asked code is not the reset value, and the RTL's final code
    (result["codes"]) is the asked one. Raises LinkError otherwise (also on a missing entry)."""
    asked, reset = tuple(int(x) for x in asked), tuple(int(x) for x in reset)
    if "ctle_written" not in result or "ctle_code_params" not in result:
        raise LinkError(f"run {name}: the training result does not say which CTLE code it used")
    pc = result["ctle_code_params"]
    if pc is None or len(pc) != 2 or tuple(int(x) for x in pc) != asked:
        raise LinkError(f"run {name}: the parameter set's CTLE code {pc} is not the code asked for, {list(asked)}")
    written = result["ctle_written"]
    if not isinstance(written, bool):
        raise LinkError(f"run {name}: ctle_written is {written!r}, not a bool")
    if written != (asked != reset):
        raise LinkError(f"run {name}: the CTLE register was {'written' if written else 'not written'} "
                        f"with the asked code {list(asked)} against the reset value {list(reset)}")
    c = result.get("codes") or {}
    if "ctle_c" not in c or "ctle_r" not in c:
        raise LinkError(f"run {name}: the training result lacks the final CTLE code")
    if (int(c["ctle_c"]), int(c["ctle_r"])) != asked:
        raise LinkError(f"run {name}: the RTL ended at CTLE code {[c['ctle_c'], c['ctle_r']]}, "
                        f"not at the code of the block simulations, {list(asked)}")
    return written


def lane_codes(train_result):
    """The lane bench's codes dict (signed codes and phase) from a training result; checks ranges."""
    c = train_result.get("codes") or {}
    missing = [k for k in CODE_KEYS if k not in c]
    if missing:
        raise LinkError(f"the training result lacks the codes {missing}")
    codes = {k: int(c[k]) for k in CODE_KEYS}
    codes["phase"] = int(train_result["phase"])
    for k in CODE_FIELDS:
        code_bits(k, codes[k])               # raises ValueError when out of range
    if not 0 <= codes["phase"] <= 127:
        raise LinkError(f"phase {codes['phase']} out of 0..127")
    return codes


def child_cpu_s():
    """User and system CPU seconds of this process's finished children (ngspice, Icarus)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def eye_error_pct(model_mv, lane_mv):
    """Magnitude of the model's eye-height error against the transistors', in % of the latter."""
    if not (math.isfinite(model_mv) and math.isfinite(lane_mv)):
        raise LinkError("eye error: a height is not finite")
    if lane_mv <= 0:
        raise LinkError(f"eye error: the transistor eye height {lane_mv:.2f} mV is not positive")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def worst_train_ui(results):
    """The longest train_ui of the runs; nan when any run did not train within the limit."""
    vals = [r.get("train_ui") for r in results]
    if not vals:
        raise LinkError("no training runs")
    if any(v is None or not math.isfinite(float(v)) for v in vals):
        return float("nan")
    return float(max(vals))


def parse(argv):
    ap = argparse.ArgumentParser(description="lane and model script (see the module header)")
    ap.add_argument("bench", choices=["model", "lane"])
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="standalone corner")
    ap.add_argument("--channel", type=int, choices=[15, 18], default=15)
    ap.add_argument("--bits", type=int, default=lane.DEFAULT_BITS, help="lane: simulated bits")
    ap.add_argument("--out", help="standalone run folder (default build/link/<bench>-<corner>)")
    return ap.parse_args(argv)


def main(argv=None):
    a = parse(argv)
    out = a.out or (None if os.environ.get("SIGNOFF_DIR") else
                    str(ROOT / "build" / "link" / f"{a.bench}-{a.corner}{'-ch18' if a.channel == 18 else ''}"))
    signoff, run_dir, corner, vdd, env = lane.run_context(a.corner, out, a.channel)
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    t_start = time.time()

    reset = ctle_reset_code()
    ctle_c, ctle_r, why = ctle_code(a.channel)
    print(f"# CTLE code for channel{a.channel}: c {ctle_c}, r {ctle_r} ({why}); the RTL's reset value c {reset[0]}, "
          f"r {reset[1]}{'' if (ctle_c, ctle_r) == reset else ', so the register is written before training'}",
          file=sys.stderr)
    bdir = run_dir / "blocks"
    bdir.mkdir(parents=True, exist_ok=True)
    if signoff:
        params = run_block_sims(bdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                channel=a.channel, ctle_c=ctle_c, ctle_r=ctle_r, corner=corner)
    else:
        benv = standalone_env(corner, bdir)       # the corner's header, .spiceinit and cells in bdir
        params = run_block_sims(bdir, benv.header, benv.netlist, channel=a.channel, ctle_c=ctle_c,
                                ctle_r=ctle_r, corner=corner, env=benv)
    pfile = run_dir / "params.json"
    save_params(params, pfile)
    t_blocks = time.time()

    results = {}
    for name in RUNS_OF_BENCH[a.bench]:
        imp = RUNS[name]
        w0, c0 = time.time(), child_cpu_s()
        r = train.run_training(str(pfile), dict(imp, noise=True), seed=seed, ckd_limit=TRAIN_CKD_LIMIT,
                               out_dir=str(run_dir / "train"), post_words=POST_WORDS, ctle_code=(ctle_c, ctle_r))
        results[name] = r
        (run_dir / f"train_{name}.json").write_text(json.dumps(r, default=float) + "\n")
        check_training_ctle(r, (ctle_c, ctle_r), reset, name)
        print(f"# run {name} ({imp}): train_ui {r['train_ui']}, cal_done {r['cal_done']}, "
              f"cal_fail {r['cal_fail']}, locked {r['locked']}, prbs_err {r['prbs_err']}; "
              f"wall {time.time() - w0:.1f} s, CPU {child_cpu_s() - c0:.1f} s (Icarus with the model inside)",
              file=sys.stderr)
    t_train = time.time()

    a_run = results["A"]
    if not (a_run["cal_done"] and a_run["locked"] and not a_run["cal_fail"]):
        raise LinkError("run A did not end trained and locked: no codes for the lane")
    codes = lane_codes(a_run)          # its CTLE code was checked against the asked one (check_training_ctle)
    if params.ctle_c != ctle_c or params.ctle_r != ctle_r or params.channel != a.channel:
        raise LinkError("the block simulations' parameter set is not at the asked channel and CTLE code")

    figs = {}
    if a.bench == "model":
        figs["train_ui"] = worst_train_ui(list(results.values()))
    for name in RUNS_OF_BENCH[a.bench]:
        figs[f"train_ui_run_{name.lower()}"] = results[name]["train_ui"]
    if a.bench == "model":
        for name, fig, label in (("B", "ber_log10", "0.2 UIpp SJ at 1 MHz, 200 ppm"),
                                 ("C", "ber_sj04_log10", "0.4 UIpp SJ at 1 MHz, 200 ppm")):
            r = results[name]
            pe = r.get("phase_errors_ui") or []
            if not (r["cal_done"] and r["locked"]) or len(pe) == 0:
                raise LinkError(f"run {name} did not lock, or gave no phase errors: no estimate")
            rcodes = lane_codes(r)
            figs[fig] = mber.ber_log10(params, rcodes, pe, rj_ui_rms=RJ_UI_RMS)
            print("# " + mber.assumptions_text(params, RJ_UI_RMS, None, len(pe), label))
    eye = model_eye(params, codes, codes["phase"])
    figs["model_eye_height_mv"] = eye["height_mv"]
    if a.bench == "model":
        figs["model_eye_width_ui"] = eye["width_ui"]
    t_model = time.time()

    print(f"# {a.bench} at {corner}: block simulations {t_blocks - t_start:.0f} s, training {t_train - t_blocks:.0f} s, "
          f"estimates and eye {t_model - t_train:.0f} s (wall)", file=sys.stderr)
    for k, v in figs.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {'nan' if v is None else v}")
    if a.bench == "model":
        for k in CODE_FIELDS:
            print(f"code_{k} = {codes[k]}")
        print(f"phase = {codes['phase']}")
        return 0

    lane_dir = run_dir / "lane"
    lane_dir.mkdir(exist_ok=True)
    print(f"lane.py: codes and phase from the RTL trained on the model (run A): {codes}", file=sys.stderr)
    res = lane.simulate_and_measure(lane_dir, corner, vdd, codes, env, signoff, a.channel, a.bits)
    lane.print_figures(res, codes)
    print(f"model_eye_error_pct = {eye_error_pct(eye['height_mv'], res['eye_height_mv']):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LinkError, RtlError, ValueError, RuntimeError, FileNotFoundError) as e:
        print(f"link.py: FAIL: {e}", file=sys.stderr)
        sys.exit(1)
