"""Instances of the leaf cells in the hand-written levels and decks take as many nodes as the cell's
xschem netlist has ports (a cell whose ports change, such as rx_idac taking its code complements, must
be changed at every instance: ngspice would read a short line's cell name as a node)."""
import re
from pathlib import Path

import pytest

from lanesim import netlist

ROOT = netlist.ROOT
# the levels and the decks that instantiate leaf cells (python benches write theirs at run time)
FILES = sorted(list((ROOT / "spice").glob("*.sp")) + list((ROOT / "benches").glob("*.sp"))
               + list((ROOT / "benches" / "model_blocks").glob("*.sp")))


def cell_ports(netdir=netlist.NETLIST_DIR, cells=netlist.CELLS):
    """{cell: number of ports} from the xschem netlists (a missing netlist is an error)."""
    ports = {}
    for c in cells:
        p = Path(netdir) / f"{c}.spice"
        text = p.read_text()            # raises if the netlist is missing
        m = re.search(rf"^\*\*\.subckt {c} (.*)$", text, re.M)
        if not m:
            raise ValueError(f"{p}: no subcircuit line of {c}")
        ports[c] = len(m.group(1).split())
    return ports


def instance_errors(text, ports, name="deck"):
    """Lines 'x... nodes CELL [params]' of a known cell whose node count is not the cell's port count."""
    errors = []
    for ln in netlist.logical_lines(text):
        w = [t for t in ln.split() if "=" not in t]
        if len(w) < 2 or not w[0].lower().startswith("x"):
            continue
        for k in range(len(w) - 1, 0, -1):        # the cell name: the last known cell name on the line
            if w[k] in ports:
                if k - 1 != ports[w[k]] or k != len(w) - 1:
                    errors.append(f"{name}: {w[0]} has {k - 1} nodes for {w[k]} ({ports[w[k]]} ports)")
                break
    return errors


def test_instance_check_known_answer():
    ports = {"rx_a": 3}
    assert instance_errors("xa n1 n2 n3 rx_a\nxb n1 n2\n+ n3 rx_a m=2\n", ports) == []
    errs = instance_errors("xa n1 n2 rx_a\nxb n1 n2 n3 n4 rx_a\n", ports)
    assert len(errs) == 2 and "2 nodes" in errs[0] and "4 nodes" in errs[1]
    # a cell name in a node position (a line missing its cell name after a port change) is caught
    assert len(instance_errors("xa n1 rx_a n3\n", ports)) == 1


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        cell_ports(tmp_path, ["rx_idac"])


def test_leaf_instances_match_ports():
    ports = cell_ports()
    assert ports["rx_idac"] == 19 and ports["rx_codebuf"] == 16
    assert FILES, "no levels or decks found"
    errors = []
    for f in FILES:
        errors += instance_errors(f.read_text(), ports, str(f.relative_to(ROOT)))
    assert errors == []


def test_tap1_bench_copies_match_ports():
    import tap1  # benches/tap1.py (pytest.ini pythonpath)
    ports = cell_ports()
    latch = Path(netlist.NETLIST_DIR / "rx_latch.spice").read_text()
    latch_ports = re.search(r"^\*\*\.subckt rx_latch (.*)$", latch, re.M).group(1).split()
    codes = tap1.CODES["tt"]
    text = tap1.copy_text("a", codes, latch_ports) + tap1.copy_text("b", codes, latch_ports, reference_of="a")
    assert text.count(" rx_codebuf") == 13 and text.count(" rx_idac") == 44
    assert instance_errors(text, ports, "tap1 copies") == []
