"""Bench `flow`: rx_ctrl through the kit's stock OpenROAD-flow-scripts, then the flow's own figures.

Run from the project's root by build/venv/bin/python flow/flow.py (signoff/benches/flow.toml, `make flow`).
1. Empties build/flow (this bench's WORK_HOME: nothing of an earlier run is reused) and runs
   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
   (all steps, synthesis to the final report) with TMPDIR=/tmp (Yosys's abc hangs under a long TMPDIR).
   The flow's log goes to build/flow/flow.log.
2. Reads the reports of that run (flow/flow_report.py) and prints, one `name = value` a line:
   route_violations (detailed route DRC errors plus antenna-violating nets, route step's metrics),
   setup_slack_ns and hold_slack_ns (worst of the slow and fast corners, each corner timed on its own in
   the final step on the extracted routed layout), derate_pct and period_ns (ckw) from the SDC that
   the flow timed (results/.../6_final.sdc), and as extra figures the slack of each corner, the cell
   count, the core area and the flow's wall time.
A failed flow, a report missing or unread, or a corner missing exits 1 with a message and prints no figure.
"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
import flow_report  # flow/flow_report.py, this script's folder

WORK_HOME = Path("build/flow")      # relative to the project's root, where make runs
CORNERS = ("slow", "fast")


def fail(msg):
    print(f"flow: FAILED: {msg}", file=sys.stderr)
    print(f"flow_error = {msg}")
    sys.exit(1)


def main():
    os.chdir(ROOT)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts (no $FLOW_HOME/Makefile)")
    if WORK_HOME.exists():
        shutil.rmtree(WORK_HOME)
    WORK_HOME.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    cmd = ["make", "-f", str(Path(flow_home, "Makefile")), "DESIGN_CONFIG=flow/config.mk",
           f"WORK_HOME={WORK_HOME}"]
    log_path = WORK_HOME / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        rc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    wall = time.monotonic() - start
    if rc != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow exited {rc} after {wall:.0f} s (log {log_path})")
    try:
        fig = flow_report.collect(WORK_HOME, CORNERS)
    except flow_report.FlowReportError as exc:
        fail(str(exc))
    print(f"route_violations = {fig['route_violations']}")
    print(f"setup_slack_ns = {fig['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {fig['hold_slack_ns']:.4f}")
    print(f"derate_pct = {fig['derate_pct']:g}")
    print(f"period_ns = {fig['period_ns']:g}")
    print(f"route_drc_errors = {fig['route_drc_errors']}")
    print(f"antenna_violating_nets = {fig['antenna_violating_nets']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {fig['per_corner'][corner]['max']:.4f}")
        print(f"hold_slack_{corner}_ns = {fig['per_corner'][corner]['min']:.4f}")
    print(f"cells = {fig['cells']}")
    print(f"core_area_um2 = {fig['core_area_um2']:.0f}")
    print(f"flow_wall_s = {wall:.0f}")


if __name__ == "__main__":
    main()
