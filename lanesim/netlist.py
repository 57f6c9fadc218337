"""The lane's netlists: its leaf cells (xschem, build/netlist) and the hand-written levels above them.

ROOT is the repository (the folder that holds lanesim/). levels() leaves out a drawn block's level
where the cells' netlist defines the block (its extraction, under signoff)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST_DIR = ROOT / "build" / "netlist"

CELLS = ["rx_term", "rx_ctle", "rx_bias", "rx_sum", "rx_codebuf", "rx_idac", "rx_idac_x2", "rx_idac_x3", "rx_idac5", "rx_latch", "rx_mux",
         "rx_c2c", "rx_dff", "rx_clkbuf", "rx_clkbuf_d", "rx_clkbuf_h", "rx_sa"]
LEVELS = ["spice/rx_tap1.sp", "spice/rx_dfe.sp", "spice/rx_demux4.sp", "spice/rx_clk.sp",
          "spice/rx_lane.sp"]
# The drawn block: under signoff, $SIGNOFF_NETLIST holds its extracted netlist (signoff/lane.toml lists
# rx_tap1 with its layout), which then stands in for the hand-written level spice/rx_tap1.sp.
DRAWN = {"rx_tap1": "spice/rx_tap1.sp"}
CHANNEL = ROOT / "channel" / "channel.sp"


def levels(netlist_path=None):
    """The hand-written levels to include after the cells' netlist: a drawn block's level is left out
    where that netlist defines the block's subcircuit (its extraction)."""
    defined = set()
    if netlist_path is not None:
        for ln in Path(netlist_path).read_text().splitlines():
            w = ln.split()
            if len(w) >= 2 and w[0].lower() == ".subckt":
                defined.add(w[1].lower())
    return [lv for lv in LEVELS if not any(lv == p and c in defined for c, p in DRAWN.items())]


def cells_text(cells, netdir=NETLIST_DIR):
    """The leaf cells' xschem netlists as live subcircuits (raises if one is missing)."""
    out = ["* leaf cells from build/netlist (standalone run)"]
    for c in cells:
        p = Path(netdir) / f"{c}.spice"
        if not p.exists():
            raise FileNotFoundError(f"netlist {p} missing (make netlists)")
        for ln in p.read_text().splitlines():
            s = ln.strip()
            if s.startswith("**.subckt") or s.startswith("**.ends"):
                ln = s[2:]
            elif s.lower() == ".end":
                continue
            out.append(ln)
    return "\n".join(out) + "\n"


def logical_lines(text):
    """The lines of a SPICE text with their '+' continuation lines joined (comment lines kept)."""
    out = []
    for ln in text.splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out
