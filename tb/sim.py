"""Build rx_ctrl for cocotb on Icarus and run one harness case (tb/harness.py) in it."""
import glob
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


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
    # the runner hands its own sys.path to the simulator's Python: the harness lives in tb/
    if HERE not in sys.path:
        sys.path.insert(0, HERE)
    r = get_runner("icarus")
    xml = os.path.join(run_dir, "results.xml")
    r.test(test_module="harness", hdl_toplevel="rx_ctrl", hdl_toplevel_lang="verilog", build_dir=build_dir, test_dir=run_dir,
           extra_env=env, results_xml=xml, log_file=os.path.join(run_dir, "sim.log"))
    if not os.path.isfile(rpath):
        raise RuntimeError(f"case {name}: the simulation wrote no result (see {run_dir}/sim.log)")
    with open(xml) as f:
        if "<failure" in f.read():
            raise RuntimeError(f"case {name}: the harness failed (see {run_dir}/sim.log)")
    with open(rpath) as f:
        return json.load(f)
