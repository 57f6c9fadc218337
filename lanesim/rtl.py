"""The training logic's RTL (rtl/*.sv): its CTLE register's reset code, and rx_ctrl built for cocotb on
Icarus with one harness case (lanesim.harness) run in it.

ctle_reset_code(path)    (ctle_c, ctle_r): the localparams CTLE_C_RESET and CTLE_R_RESET of rx_ctrl
build(out_dir)           compiles the RTL once into out_dir/sim_build; returns that folder
run(case, build_dir, name)  one case dict in a built simulation; returns the harness's result dict
"""
import glob
import json
import os
import re
from pathlib import Path

from lanesim import netlist

ROOT = str(netlist.ROOT)


class RtlError(RuntimeError):
    """The RTL does not give what is asked of it (a localparam missing or out of range)."""


def ctle_reset_code(path=os.path.join(ROOT, "rtl", "rx_ctrl.sv")):
    """(ctle_c, ctle_r): the CTLE register's reset value, read from the localparams of rx_ctrl."""
    text = Path(path).read_text()
    vals = {}
    for name, width in (("CTLE_C_RESET", 3), ("CTLE_R_RESET", 2)):
        m = re.findall(rf"localparam\s+logic\s*\[\s*{width - 1}\s*:\s*0\s*\]\s*{name}\s*=\s*{width}'d(\d+)\s*;", text)
        if len(m) != 1:
            raise RtlError(f"{path}: expected one localparam {name} = {width}'dN, found {len(m)}")
        v = int(m[0])
        if v >= 1 << width:
            raise RtlError(f"{path}: {name} = {v} does not fit {width} bits")
        vals[name] = v
    return vals["CTLE_C_RESET"], vals["CTLE_R_RESET"]


def rtl_sources():
    srcs = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not srcs:
        raise FileNotFoundError("no RTL sources under rtl/")
    return srcs


def build(out_dir):
    """Compile the RTL once into out_dir/sim_build; returns the build folder."""
    from cocotb_tools.runner import get_runner
    bdir = os.path.join(os.path.abspath(out_dir), "sim_build")
    os.makedirs(bdir, exist_ok=True)
    r = get_runner("icarus")
    r.build(sources=rtl_sources(), hdl_toplevel="rx_ctrl", build_args=["-g2012"], build_dir=bdir,
            always=True, log_file=os.path.join(bdir, "build.log"))
    return bdir


def run(case, build_dir, name):
    """Run one case dict in a built simulation; returns the harness's result dict. Raises when the
    simulation fails or writes no result."""
    from cocotb_tools.runner import get_runner
    run_dir = os.path.join(build_dir, "runs", name)
    os.makedirs(run_dir, exist_ok=True)
    cpath = os.path.join(run_dir, "case.json")
    rpath = os.path.join(run_dir, "result.json")
    if os.path.exists(rpath):
        os.remove(rpath)
    case = dict(case)
    if "params" in case:
        case["params"] = os.path.abspath(case["params"])
    with open(cpath, "w") as f:
        json.dump(case, f)
    env = {"RX_CASE": cpath, "RX_RESULT": rpath}
    r = get_runner("icarus")
    xml = os.path.join(run_dir, "results.xml")
    r.test(test_module="lanesim.harness", hdl_toplevel="rx_ctrl", hdl_toplevel_lang="verilog", build_dir=build_dir, test_dir=run_dir,
           extra_env=env, results_xml=xml, log_file=os.path.join(run_dir, "sim.log"))
    if not os.path.isfile(rpath):
        raise RuntimeError(f"case {name}: the simulation wrote no result (see {run_dir}/sim.log)")
    with open(xml) as f:
        if "<failure" in f.read():
            raise RuntimeError(f"case {name}: the harness failed (see {run_dir}/sim.log)")
    with open(rpath) as f:
        return json.load(f)
