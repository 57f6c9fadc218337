"""The kit's corners for standalone runs (under signoff, $SIGNOFF_HEADER and the environment give them).

CORNERS           corner -> library sections, temperature (C) and supply (V)
header_text(c)    the corner header: .lib lines of every device family, the bondpad model, .temp, .param vdd
SPICEINIT         the .spiceinit of a run folder (one thread, the kit's OSDI models)
standalone(run_dir, corner, cells=...)
                  writes header.spice, .spiceinit and (with cells) cells.spice into run_dir and
                  returns (header path, cells path or None, environment with SPICE_USERINIT_DIR)
"""
import os
from pathlib import Path

from lanesim import netlist

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", temp=27, vdd=1.2),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", temp=105, vdd=1.14),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", temp=-40, vdd=1.26),
}


def header_text(corner):
    c = CORNERS[corner]
    return "\n".join([
        f"* {corner} (written by lanesim for a standalone run)",
        f".lib {MODELS}/cornerMOSlv.lib {c['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {c['mos']}",
        f".lib {MODELS}/cornerRES.lib {c['res']}",
        f".lib {MODELS}/cornerCAP.lib {c['cap']}",
        f".lib {MODELS}/cornerHBT.lib {c['hbt']}",
        f".lib {MODELS}/cornerDIO.lib {c['dio']}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        ""])


SPICEINIT = "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [
    f"osdi {OSDI}/{n}.osdi" for n in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]) + "\n"


def standalone(run_dir, corner, cells=None, env=None):
    """A standalone run folder: the corner header and the .spiceinit, and with cells (a list of leaf
    cell names) their netlists from build/netlist as cells.spice. Returns (header, cells or None, env),
    env the given environment (default os.environ) with SPICE_USERINIT_DIR, PDK_ROOT and PDK set.
    Raises FileNotFoundError on a missing netlist."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    header = run_dir / "header.spice"
    header.write_text(header_text(corner))
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    cpath = None
    if cells is not None:
        cpath = run_dir / "cells.spice"
        cpath.write_text(netlist.cells_text(cells, netlist.NETLIST_DIR))
    env = dict(os.environ if env is None else env)
    env["SPICE_USERINIT_DIR"] = str(run_dir)
    env.setdefault("PDK_ROOT", PDK_ROOT)
    env["PDK"] = "ihp-sg13g2"
    return header, cpath, env
