#!/usr/bin/env python3
"""Runner of the reset test (bench `reset`): compiles rtl/*.sv with tb/reset_tb.sv in Icarus, runs
it and prints `unknown_outputs = N` (output bits of rx_ctrl that are x or z, summed over the checks
that reset_tb.sv makes). Exits non-zero when the compile or the run fails or the count is missing."""
import glob
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def parse(text):
    """The figures that reset_tb prints; raises unless the run finished and printed its count."""
    if "reset_tb_done" not in text:
        raise RuntimeError("the reset test did not finish")
    vals = dict(re.findall(r"^(\w+) = (\d+)\s*$", text, re.M))
    if "unknown_outputs" not in vals:
        raise RuntimeError("the reset test printed no unknown_outputs")
    return {k: int(v) for k, v in vals.items()}


def main(argv=None):
    """argv: optional ["--rtl", DIR] to test another copy of the RTL (the tests use this)."""
    argv = list(sys.argv[1:] if argv is None else argv)
    rtl = os.path.join(ROOT, "rtl")
    if argv[:1] == ["--rtl"] and len(argv) == 2:
        rtl = argv[1]
    elif argv:
        print("usage: run_reset.py [--rtl DIR]", file=sys.stderr)
        return 2
    srcs = sorted(glob.glob(os.path.join(rtl, "*.sv")))
    if not srcs:
        print("no RTL sources", file=sys.stderr)
        return 2
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_")
    vvp = os.path.join(work, "reset_tb.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", vvp,
                        os.path.join(HERE, "reset_tb.sv")] + srcs, capture_output=True, text=True)
    if c.returncode != 0:
        sys.stderr.write(c.stdout + c.stderr)
        return 2
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=300)
    if r.returncode != 0:
        sys.stderr.write(r.stdout + r.stderr)
        return 2
    try:
        vals = parse(r.stdout)
    except RuntimeError as exc:
        sys.stderr.write(r.stdout + r.stderr + f"\n{exc}\n")
        return 2
    for k in ("unknown_after_reset_edge", "unknown_in_reset", "unknown_after_release"):
        if k in vals:
            print(f"{k} = {vals[k]}")
    print(f"unknown_outputs = {vals['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
