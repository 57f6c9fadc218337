"""The shared plumbing (lanesim): ngspice runs and their log checks, printed figures, wrdata tables, the
deck's sources and code pins, the corner header and a standalone run folder, the leaf netlists."""
import os
import shutil

import numpy as np
import pytest

from lanesim import corners, deck, netlist, ngspice, wrdata
from lanesim.measure import MeasureError

HAVE_NGSPICE = shutil.which("ngspice") is not None


def test_printed_figures_known_and_missing():
    text = "a = 1.5\n  bb =  -2e-3 \nnoise_total_v = \na = 2.5\n"
    assert ngspice.printed_figures(text, ["a", "bb"]) == {"a": 2.5, "bb": -2e-3}   # the last print counts
    with pytest.raises(ngspice.NgspiceError):
        ngspice.printed_figures(text, ["noise_total_v"])     # printed without a value: did not run
    with pytest.raises(ngspice.NgspiceError):
        ngspice.printed_figures(text, ["c"])


def test_log_check_strict_and_recovered():
    recovered = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node x.a\n"
                 "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 10\n")
    ngspice.check_log(recovered, "log", recovered_homotopy_ok=True)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log(recovered, "log")                   # the lane deck: every such line fails
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log("No. of Data Rows : 10\nWarning: singular matrix: check node y\n", "log",
                          recovered_homotopy_ok=True)         # after the analysis: not a recovery
    for bad in ("Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small", "simulation(s) aborted"):
        with pytest.raises(ngspice.NgspiceError):
            ngspice.check_log(f"ok\n{bad}\n", "log", recovered_homotopy_ok=True)
    ngspice.check_log("Note: all fine\nx = 1\n", "log")


@pytest.mark.skipif(not HAVE_NGSPICE, reason="ngspice is not installed")
def test_run_a_deck_counts_and_fails(tmp_path):
    (tmp_path / "deck.cir").write_text("* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\n"
                                       "let x = v(b)\necho \"vb = $&x\"\nquit\n.endc\n.end\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    cpu = ngspice.run(tmp_path, env)
    assert cpu >= 0
    text = (tmp_path / "ngspice.log").read_text()
    assert ngspice.printed_figures(text, ["vb"])["vb"] == pytest.approx(0.75)
    (tmp_path / "deck.cir").write_text("* bad\nv1 a 0 dc 1\nx1 a 0 nosub\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, env)                            # an unknown subcircuit: exit 1 and an error
    (tmp_path / "deck.cir").write_text("* bad\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\necho \"Error: planted\"\n"
                                       "quit\n.endc\n.end\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run(tmp_path, env)                            # exit 0, an error line in the log


def test_read_table_known_and_garbled(tmp_path):
    f = tmp_path / "x.txt"
    with pytest.raises(MeasureError):
        wrdata.read_table(f, ["frequency", "psd"])
    f.write_text(" frequency psd\n 1e6 2e-9\n 2e6 3e-9\n")
    assert wrdata.read_table(f, ["frequency", "psd"])["psd"] == pytest.approx([2e-9, 3e-9])
    for bad in (" frequency psd\n 1e6 2e-9\n 2e6 x\n", " frequency other\n 1e6 2e-9\n 2e6 3e-9\n",
                " frequency psd\n 1e6 2e-9\n", " frequency psd\n 1e6 nan\n 2e6 1\n"):
        f.write_text(bad)
        with pytest.raises(MeasureError):
            wrdata.read_table(f, ["frequency", "psd"])


def test_code_bits_and_resistors():
    assert deck.code_bits("t2", -3) == {"t2_0": 1, "t2_1": 1, "t2_2": 0, "t2_3": 0, "t2_4": 0, "t2_5": 1}
    lines = deck.code_resistors({"t1": 2, "ctle_c": 5})
    assert "rc_t1_1 t1_1 vdd 1000" in lines and "rc_t1_0 t1_0 0 1000" in lines
    assert "rc_ctle_c0 ctle_c0 vdd 1000" in lines and "rc_ctle_c1 ctle_c1 0 1000" in lines
    assert "rc_th_6 th_6 0 1000" in lines                     # codes not given are 0
    assert len(lines) == sum(n for _, n, _ in deck.CODE_FIELDS.values())
    with pytest.raises(ValueError):
        deck.code_resistors({"t3": 32})


def test_clock_sources_phase_and_order():
    ui = deck.UI
    assert deck.clock_t50_s(0) == pytest.approx(2 * ui)
    assert deck.clock_t50_s(64) == pytest.approx(3 * ui)      # 64 codes a UI
    lines = deck.clock_sources(32)
    t50 = [float(ln.split("time-")[1].split(")")[0]) for ln in lines if ln.startswith("b")]
    assert [ln.split()[0] for ln in lines[::2]] == ["bck0", "bck90", "bck180", "bck270"]
    assert np.diff(t50) == pytest.approx([ui / 2] * 3)
    assert t50[0] == pytest.approx(2.5 * ui)
    assert all(ln.endswith(" 50") for ln in lines[1::2])


def test_pwl_points_edges_centred_on_boundaries():
    pts = deck.pwl_points([0, 1, 1, 0], 0.4, 0.9)
    assert pts[0] == (0.0, pytest.approx(0.5))
    assert pts[1] == (pytest.approx(deck.UI - 15e-12), pytest.approx(0.5))
    assert pts[2] == (pytest.approx(deck.UI + 15e-12), pytest.approx(1.3))
    assert pts[3][0] == pytest.approx(3 * deck.UI - 15e-12) and len(pts) == 5
    assert deck.pwl_line("v1", "a", "0", pts).startswith("v1 a 0 PWL(\n+ 0.000000e+00 0.500000")


def test_header_and_standalone_folder(tmp_path, monkeypatch):
    h = corners.header_text("slow")
    assert "mos_ss" in h and ".temp 105" in h and ".param vdd=1.14" in h
    with pytest.raises(KeyError):
        corners.header_text("nokit")
    nd = tmp_path / "net"
    nd.mkdir()
    (nd / "rx_a.spice").write_text("**.subckt rx_a x y\nr1 x y 1k\n**.ends\n.end\n")
    monkeypatch.setattr(netlist, "NETLIST_DIR", nd)
    header, cells, env = corners.standalone(tmp_path / "run", "tt", ["rx_a"], env={"HOME": "/nohome"})
    assert header.read_text() == corners.header_text("tt")
    assert (tmp_path / "run" / ".spiceinit").read_text() == corners.SPICEINIT
    assert ".subckt rx_a x y" in cells.read_text() and ".end\n" not in cells.read_text()
    assert env["SPICE_USERINIT_DIR"] == str((tmp_path / "run").resolve()) and env["HOME"] == "/nohome"
    with pytest.raises(FileNotFoundError):
        corners.standalone(tmp_path / "run2", "tt", ["rx_missing"])
