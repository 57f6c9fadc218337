"""Tests of benches/energy_split.py: the supply split of a level, the energy of a known current over a
window, the grouping and the checks that must fail."""
import numpy as np
import pytest

import energy_split as es  # benches/energy_split.py (pytest.ini pythonpath)

LEVEL = """* a level
.subckt top a b vdd vss
xone a b vdd vss cell_a
xtwo a
+ b vdd vdd vss cell_b
xskip a vdd vss cell_c
r1 a vdd 1k
.ends top
"""


def test_split_level_meters_each_instance_and_every_vdd_port():
    text, metered = es.split_level(LEVEL, skip={"xskip"})
    assert metered == ["xone", "xtwo"]
    lines = text.splitlines()
    assert "vam_xone vdd vdd_xone 0" in lines
    assert "xone a b vdd_xone vss cell_a" in lines
    # both vdd ports of a continued instance line (supply and a dump port) go to its own net
    assert "xtwo a b vdd_xtwo vdd_xtwo vss cell_b" in lines
    # skipped instance and non-instance lines unchanged
    assert "xskip a vdd vss cell_c" in lines
    assert "r1 a vdd 1k" in lines
    assert not any(ln.startswith("vam_xskip") for ln in lines)


def test_split_level_refuses_parameters():
    with pytest.raises(es.SplitError):
        es.split_level(".subckt t a vdd\nx1 a vdd cell w=1\n.ends\n")


def test_window_energy_known_answer():
    t = np.linspace(0, 100 * es.UI, 2001)
    i = np.where(t < 50 * es.UI, 2e-3, 1e-3)          # 2 mA then 1 mA
    # 1 mA at 1.2 V over the window [60, 100] UI: 1.2e-3 W x UI = 0.8 pJ a bit
    assert es.window_energy(t, i, 1.2, 60 * es.UI, 100 * es.UI) == pytest.approx(0.8, rel=1e-6)
    # the 2 mA half alone: 1.6 pJ (a factor of 2 is caught)
    assert es.window_energy(t, i, 1.2, 0, 49 * es.UI) == pytest.approx(1.6, rel=1e-6)
    with pytest.raises(es.SplitError):
        es.window_energy(t, i, 1.2, 60 * es.UI, 60 * es.UI)


def test_table_groups_and_rest_and_fails_when_metered_exceeds_total():
    rows = [("a", 1.0), ("b", 2.0), ("a", 0.5)]
    tab = es.table(rows, 4.0)
    assert tab[0] == ("a", 1.5, pytest.approx(37.5))
    assert tab[1] == ("b", 2.0, pytest.approx(50.0))
    assert tab[-1][0].startswith("iref") and tab[-1][1] == pytest.approx(0.5)
    with pytest.raises(es.SplitError):
        es.table([("a", 3.0), ("b", 1.1)], 4.0)


def test_group_of_names_the_lane_blocks():
    assert es.group_of("rx_dfe.sp", "xtap1").startswith("summers")
    assert es.group_of("rx_dfe.sp", "xd1e0").startswith("tap, offset")
    assert es.group_of("rx_clk.sp", "xb90").startswith("clock buffers")
    assert es.group_of("rx_lane.sp", "xdm_de").startswith("demultiplexers")
    assert es.group_of("rx_lane.sp", "xnew").startswith("other")
    assert es.ammeter_vector("rx_dfe.sp", "xtap1") == "i(v.xlane.xdfe.vam_xtap1)"
