#!/usr/bin/env python3
"""The logic bench (command bench `logic`): rx_ctrl in Icarus under cocotb, its loops closed around
the link model (lanesim.harness). Builds the RTL once, runs the cases below, checks each result and
prints every check, `failures = N` (failed checks; a case that cannot run fails all of its checks)
and the training figures. Exits non-zero when the bench itself cannot run (no RTL build, no model
package) or when a case could not run.

Cases (ckd periods of 8 UI; a word is 16 UI):
  train_tt / train_slow / train_fast  training from reset at each parameter set
      (tests/cases/model/params_{tt,slow,fast}.json): cal_done and locked within 150,000 UI (the
      specification's training row), no cal_fail, lock held for 1,000 words after, codes in range,
      phase steps of at most one code a word, PRBS7 count 0 over those words (the model sends
      PRBS7), and each path's trimmed offset code c with more than half ones at c-2 and fewer than
      half at c+2 (input quiet, taps 0: the decision point lies between)
  offset_beyond  an input offset twice the offset DAC's full scale referred to the summer input:
      cal_fail (cause off_range) within the OFFSET time-out, never locked
  prbs_count     the harness's own PRBS7 on d with 25 single bits inverted at known periods
      (training held in IDLE): the checker counts exactly 25; loopback of the generator counts 0
  cdr_ppm_pos / cdr_ppm_neg  +-200 ppm with 0.2 UIpp sinusoidal jitter at 1 MHz and 0.01 UI rms
      random jitter: trains, then holds lock (no lock loss, no re-acquisition) for 3,000 words, phase
      steps of at most one code a word
  to_idle        ckd stopped: IDLE time-out -> FAIL (cause no_words)
  to_offset      64k decisions a step: OFFSET time-out -> FAIL (cause off_timeout)
  to_cdr         no transitions after the offset search: never locked, CDR time-out -> FAIL
  no_lock_noise  input quiet throughout (noise only): never locked, CDR time-out -> FAIL
  to_adapt       error samples replaced by a coin toss in ADAPT, step 8: ADAPT time-out -> FAIL
  to_data        no transitions once in DATA: lock lost, DATA time-out -> CDR (one re-acquisition),
                 then the CDR time-out -> FAIL
"""
import json
import os
import resource
import sys
import time
import traceback

from lanesim import smcode
from lanesim.netlist import ROOT

ROOT = str(ROOT)

TRAIN_UI_MAX = 150000
CTRL, STATUS, LMS, OFSN, TOCDR = 0x01, 0x02, 0x0C, 0x15, 0x18
CTRL_HOLD = 0x0010            # auto_start 0, generator on: training waits in IDLE
CTRL_LOOP = 0x0018            # and the checker on the generator
TO_OFFSET, TO_CDR, TO_ADAPT, TO_DATA = 1024, 2048, 6144, 256     # reset values, in words
CAUSE = {"off_range": 1, "off_timeout": 2, "cdr_timeout": 4, "adapt_timeout": 8, "no_words": 16}


def params_path(corner):
    return os.path.join(ROOT, "tests", "cases", "model", f"params_{corner}.json")


def offset_full_scale_in_mv(path):
    """Offset DAC full scale referred to the summer input (mV), from a parameter file."""
    from model.params import load_params
    p = load_params(path)
    fs_out = max(abs(v) for v in p.offset_mv)
    if not p.summer_gain > 0:
        raise ValueError("summer_gain must be positive")
    return fs_out / p.summer_gain


def cause_of(res):
    return (res["status_reg"] >> 8) & 0x1F


def state_names(res):
    return [s[1] for s in res["states"]]


def codes_in_range(res):
    c = res["codes"]
    return all(abs(c[k]) <= smcode.LIMITS[k] for k in smcode.LIMITS) and 0 <= res["phase"] <= 127


def max_phase_step(trace):
    """Largest phase change between consecutive words of a trace (mod 128, the shorter way), or None."""
    ph = [row[7] for row in trace]
    if len(ph) < 2:
        return None
    return max(min((b - a) % 128, (a - b) % 128) for a, b in zip(ph, ph[1:]))


def check_phase_steps(res):
    m = max_phase_step(res.get("trace", []))
    return ("phase steps at most 1 code a word", m is not None and m <= 1, f"largest step = {m}")


def check_offset_probe(res):
    pr = res.get("offset_probe")
    ok = pr is not None and pr["-2"][0] > 0.5 and pr["-2"][1] > 0.5 and pr["2"][0] < 0.5 and pr["2"][1] < 0.5
    return ("offset trim: decision point within c-2..c+2 of both paths", ok, f"ones at c-2 / c+2 = {pr}")


def checks_train(res, case):
    ok_done = res["train_ui"] is not None
    out = [("cal_done and locked", ok_done, f"train_ui = {res['train_ui']}"),
           ("within 150,000 UI", ok_done and res["train_ui"] <= TRAIN_UI_MAX, f"train_ui = {res['train_ui']}"),
           ("no cal_fail", res["fail_ckd"] is None and not res["cal_fail"], f"fail_ckd = {res['fail_ckd']}"),
           ("lock held after training", ok_done and res["lock_drops_after_done"] == 0 and res["relocks"] == 0
            and res["cal_done"] == 1 and res["locked"] == 1,
            f"drops = {res['lock_drops_after_done']}, relocks = {res['relocks']}"),
           ("codes in range", codes_in_range(res), json.dumps(res["codes"]))]
    if case.get("trace"):
        out.append(check_phase_steps(res))
    if case.get("offset_probe"):
        out.append(check_offset_probe(res))
    if case.get("check_prbs", True):
        sync = (res["status_reg"] >> 7) & 1
        out.append(("PRBS7 error-free after training", ok_done and sync == 1 and res["prbs_err"] == 0,
                    f"prbs_sync = {sync}, prbs_err = {res['prbs_err']}"))
    return out


def checks_offset_beyond(res, case):
    return [("cal_fail", res["fail_ckd"] is not None and res["cal_fail"] == 1, f"fail_ckd = {res['fail_ckd']}"),
            ("cause off_range", cause_of(res) == CAUSE["off_range"], f"cause = {cause_of(res)}"),
            ("within the OFFSET time-out", ckd_in_last_state(res) is not None and
             ckd_in_last_state(res) <= 2 * TO_OFFSET, f"ckd in OFFSET = {ckd_in_last_state(res)}"),
            ("never locked", res["first_lock_ckd"] is None and res["locked"] == 0, f"first_lock = {res['first_lock_ckd']}"),
            ("never cal_done", res["done_ckd"] is None, "")]


def checks_prbs(res, case):
    n = len(case["flips"])
    sync = (res["status_reg"] >> 7) & 1
    return [("all flips applied", res["flips_applied"] == n, f"applied = {res['flips_applied']}"),
            ("checker in sync", sync == 1, ""),
            ("count equals the flipped bits", res["prbs_err"] == n, f"prbs_err = {res['prbs_err']}, flipped = {n}")]


def checks_loop(res, case):
    sync = (res["status_reg"] >> 7) & 1
    return [("generator loopback in sync", sync == 1, ""),
            ("generator loopback counts 0", res["prbs_err"] == 0, f"prbs_err = {res['prbs_err']}")]


def checks_ppm(res, case):
    ok_done = res["train_ui"] is not None
    return [("trains", ok_done, f"train_ui = {res['train_ui']}"),
            ("holds lock", ok_done and res["lock_drops_after_done"] == 0 and res["locked"] == 1,
             f"drops = {res['lock_drops_after_done']}"),
            ("no re-acquisition", res["relocks"] == 0 and res["cal_done"] == 1, f"relocks = {res['relocks']}"),
            ("ran the window", ok_done and res["ckd_run"] >= res["done_ckd"] + 2 * case["post_words"] - 2,
             f"ckd_run = {res['ckd_run']}"), check_phase_steps(res)]


def ckd_in_last_state(res):
    """ckd periods spent in the state before FAIL (from the harness's state log), or None."""
    st = res["states"]
    if len(st) < 2 or st[-1][1] != "FAIL":
        return None
    return st[-1][0] - st[-2][0]


def fail_checks(cause, last_state, to_words, tol=4):
    """FAIL with the given cause, entered from last_state after its time-out of to_words words
    (2 ckd periods a word; the harness logs states once a word, so +-4 periods)."""
    def f(res, case):
        names = state_names(res)
        dt = ckd_in_last_state(res)
        return [("cal_fail", res["cal_fail"] == 1, f"states = {names}"),
                (f"cause {cause}", cause_of(res) == CAUSE[cause], f"cause = {cause_of(res)}"),
                (f"from {last_state}", len(names) >= 2 and names[-1] == "FAIL" and names[-2] == last_state,
                 f"states = {names}"),
                ("after its time-out", dt is not None and abs(dt - 2 * to_words) <= tol,
                 f"ckd in state = {dt}, time-out = {2 * to_words}")]
    return f


def checks_nolock(cause, last_state, to_words):
    base = fail_checks(cause, last_state, to_words)

    def f(res, case):
        return base(res, case) + [("never locked", res["first_lock_ckd"] is None, f"first_lock = {res['first_lock_ckd']}")]
    return f


def checks_to_data(res, case):
    names = state_names(res)
    seq_ok = "DATA" in names and names[names.index("DATA") + 1:][:1] == ["CDR"]
    return [("reached DATA", "DATA" in names, f"states = {names}"),
            ("lock lost -> CDR after the DATA time-out", seq_ok, f"states = {names}"),
            ("one re-acquisition counted", res["relocks"] == 1, f"relocks = {res['relocks']}"),
            ("then the CDR time-out", res["cal_fail"] == 1 and cause_of(res) == CAUSE["cdr_timeout"],
             f"cause = {cause_of(res)}")]


def make_cases():
    tt = params_path("tt")
    cases = []
    for corner in ("tt", "slow", "fast"):
        cases.append((f"train_{corner}", {"params": params_path(corner), "seed": 1, "ckd_limit": 18750 + 200,
                                          "stop": "done", "post_words": 1000, "trace": True, "offset_probe": True},
                      checks_train))
    cases.append(("offset_beyond", {"params": tt, "seed": 2, "imp": {"input_offset_mv": "FS2"},
                                    "ckd_limit": 2 * TO_OFFSET + 400, "stop": "fail", "post_words": 100},
                  checks_offset_beyond))
    flips = list(range(200, 200 + 25 * 37, 37))
    cases.append(("prbs_count", {"source": "prbs", "regs": [[CTRL, CTRL_HOLD]], "ckd_limit": 200 + 25 * 37 + 100,
                                 "stop": "never", "flips": flips, "flip_bit": 5}, checks_prbs))
    cases.append(("prbs_loopback", {"source": "prbs", "regs": [[CTRL, CTRL_LOOP]], "ckd_limit": 600,
                                    "stop": "never"}, checks_loop))
    for name, ppm in (("cdr_ppm_pos", 200.0), ("cdr_ppm_neg", -200.0)):
        cases.append((name, {"params": tt, "seed": 3, "imp": {"ppm": ppm, "sj_uipp": 0.2, "sj_hz": 1e6,
                                                               "rj_ui_rms": 0.01},
                             "ckd_limit": 18750 + 6200, "stop": "done", "post_words": 3000, "trace": True},
                      checks_ppm))
    cases.append(("to_idle", {"params": tt, "no_ckd": True, "ckd_limit": 1200, "stop": "fail", "post_words": 4},
                  fail_checks("no_words", "IDLE", 255, tol=12)))
    cases.append(("to_offset", {"params": tt, "regs": [[OFSN, 0xFFFF]], "restart": True,
                                "ckd_limit": 2 * TO_OFFSET + 400, "stop": "fail", "post_words": 4},
                  fail_checks("off_timeout", "OFFSET", TO_OFFSET)))
    cases.append(("to_cdr", {"params": tt, "const_after_quiet": True, "ckd_limit": 2 * (TO_OFFSET + TO_CDR) + 400,
                             "stop": "fail", "post_words": 4},
                  checks_nolock("cdr_timeout", "CDR", TO_CDR)))
    cases.append(("no_lock_noise", {"params": tt, "quiet_forever": True, "ckd_limit": 2 * (TO_OFFSET + TO_CDR) + 400,
                                    "stop": "fail", "post_words": 4},
                  checks_nolock("cdr_timeout", "CDR", TO_CDR)))
    cases.append(("to_adapt", {"params": tt, "regs": [[LMS, 0x0028]], "restart": True, "err_random_in_adapt": True,
                               "ckd_limit": 2 * (TO_OFFSET + TO_CDR + TO_ADAPT) + 400, "stop": "fail",
                               "post_words": 4},
                  fail_checks("adapt_timeout", "ADAPT", TO_ADAPT)))
    cases.append(("to_data", {"params": tt, "const_after_done": True, "stop": "fail", "post_words": 4,
                              "ckd_limit": 18750 + 2 * (4 * 64 + TO_DATA + TO_CDR) + 400}, checks_to_data))
    return cases


def n_checks_of(fn, case):
    """Number of checks a case would make (to count them all as failed when it cannot run)."""
    dummy = {"train_ui": None, "train_ckd": None, "fail_ckd": None, "first_lock_ckd": None, "done_ckd": None,
             "lock_drops_after_done": 0, "states": [], "flips_applied": 0, "locked": 0, "cal_done": 0,
             "cal_fail": 0, "prbs_err": 0, "codes": {k: 0 for k in smcode.LIMITS}, "phase": 0, "ckd_run": 0,
             "status_reg": 0, "relocks": 0, "trace": [], "offset_probe": None}
    return len(fn(dummy, case))


def main(argv):
    only = set(argv[1:])
    t0 = time.process_time()
    try:
        import model.link  # noqa: F401
        import model.params  # noqa: F401
        from lanesim import rtl as sim
        out_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
        bdir = sim.build(out_dir)
    except Exception:
        traceback.print_exc()
        print("the logic bench cannot run (model package or RTL build)", file=sys.stderr)
        return 2
    failures = 0
    n_checks = 0
    could_not_run = []
    figures = {}
    for name, case, fn in make_cases():
        if only and name not in only:
            continue
        try:
            case = dict(case)
            imp = dict(case.get("imp", {}))
            if imp.get("input_offset_mv") == "FS2":
                fs = offset_full_scale_in_mv(case["params"])
                imp["input_offset_mv"] = 2.0 * fs
                figures["offset_beyond_input_mv"] = round(2.0 * fs, 2)
            case["imp"] = imp
            if case.get("params") and not os.path.isfile(case["params"]):
                raise FileNotFoundError(f"parameter file {case['params']} not found")
            res = sim.run(case, bdir, name)
            results = fn(res, case)
        except Exception as exc:
            k = n_checks_of(fn, case)
            print(f"{name}: cannot run ({exc.__class__.__name__}: {exc}); {k} checks fail")
            failures += k
            n_checks += k
            could_not_run.append(name)
            continue
        for cname, ok, detail in results:
            n_checks += 1
            if not ok:
                failures += 1
            print(f"{name}: {'PASS' if ok else 'FAIL'} {cname} ({detail})")
        if name.startswith("train_") and res["train_ui"] is not None:
            figures[f"train_ui_{name[6:]}"] = res["train_ui"]
        if name.startswith("cdr_ppm") and res["train_ui"] is not None:
            figures[f"train_ui_{name}"] = res["train_ui"]
    for k, v in figures.items():
        print(f"{k} = {v}")
    print(f"checks = {n_checks}")
    print(f"failures = {failures}")
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {time.process_time() - t0 + ch.ru_utime + ch.ru_stime:.1f}")
    return 1 if could_not_run else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
