"""Measurement and glue code of the lane and model script (benches/link.py), the RTL's CTLE reset code
(lanesim.rtl), the levels of a drawn block (lanesim.netlist) and a training run's CTLE check (lanesim.train)."""
import math
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
import link  # benches/link.py (pytest.ini pythonpath)
from lanesim import netlist, rtl, train

RTL = """
module rx_ctrl;
    localparam logic [2:0] CTLE_C_RESET = 3'd5;
    localparam logic [1:0] CTLE_R_RESET = 2'd2;
endmodule
"""


def test_ctle_reset_code_known(tmp_path):
    p = tmp_path / "rx_ctrl.sv"
    p.write_text(RTL)
    assert rtl.ctle_reset_code(p) == (5, 2)
    p.write_text(RTL.replace("3'd5", "3'd2").replace("2'd2", "2'd1"))
    assert rtl.ctle_reset_code(p) == (2, 1)


def test_ctle_reset_code_of_the_rtl():
    c, r = rtl.ctle_reset_code()
    assert 0 <= c <= 7 and 0 <= r <= 3


def test_ctle_reset_code_garbled_fails(tmp_path):
    p = tmp_path / "rx_ctrl.sv"
    p.write_text(RTL.replace("CTLE_R_RESET", "CTLE_X"))
    with pytest.raises(rtl.RtlError):
        rtl.ctle_reset_code(p)
    p.write_text(RTL + RTL)                                  # two definitions
    with pytest.raises(rtl.RtlError):
        rtl.ctle_reset_code(p)
    p.write_text(RTL.replace("3'd5", "3'd9"))                # does not fit 3 bits
    with pytest.raises(rtl.RtlError):
        rtl.ctle_reset_code(p)
    with pytest.raises(FileNotFoundError):
        rtl.ctle_reset_code(tmp_path / "missing.sv")


def result(**codes):
    c = dict(ctle_c=4, ctle_r=2, t1=9, t2=-3, t3=1, offe=-5, offo=7, th=40)
    c.update(codes)
    return {"codes": c, "phase": 42}


def test_lane_codes_known():
    codes = link.lane_codes(result())
    assert codes == dict(ctle_c=4, ctle_r=2, t1=9, t2=-3, t3=1, offe=-5, offo=7, th=40, phase=42)


def test_lane_codes_out_of_range_or_missing_fails():
    with pytest.raises(ValueError):
        link.lane_codes(result(t2=32))                       # t2 magnitude is 0..31
    with pytest.raises(ValueError):
        link.lane_codes(result(ctle_c=-1))
    r = result()
    del r["codes"]["th"]
    with pytest.raises(link.LinkError):
        link.lane_codes(r)
    r = result()
    r["phase"] = 128
    with pytest.raises(link.LinkError):
        link.lane_codes(r)


def test_eye_error_pct_known_and_both_orders():
    assert link.eye_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert link.eye_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert link.eye_error_pct(100.0, 50.0) == pytest.approx(100.0)   # a factor of 2 shows
    assert link.eye_error_pct(50.0, 100.0) == pytest.approx(50.0)    # the reference is the transistors'


def test_eye_error_pct_bad_input_fails():
    with pytest.raises(link.LinkError):
        link.eye_error_pct(100.0, 0.0)
    with pytest.raises(link.LinkError):
        link.eye_error_pct(100.0, -20.0)
    with pytest.raises(link.LinkError):
        link.eye_error_pct(float("nan"), 100.0)


def test_worst_train_ui_both_orders_and_unfinished():
    assert link.worst_train_ui([{"train_ui": 5000}, {"train_ui": 90000}]) == 90000
    assert link.worst_train_ui([{"train_ui": 90000}, {"train_ui": 5000}]) == 90000
    assert math.isnan(link.worst_train_ui([{"train_ui": 5000}, {"train_ui": None}]))
    assert math.isnan(link.worst_train_ui([{"train_ui": None}, {"train_ui": 5000}]))
    with pytest.raises(link.LinkError):
        link.worst_train_ui([])


def test_drawn_level_gives_way_to_its_extraction(tmp_path):
    ext = tmp_path / "cells.spice"
    ext.write_text("* cells\n.subckt rx_sum a b\n.ends\n.SUBCKT rx_tap1 inp inn vdd vss\nX0 a b c d nmos\n.ends\n")
    sch = tmp_path / "sch.spice"
    sch.write_text("* cells\n.subckt rx_sum a b\n.ends\n* .subckt rx_tap1 in a comment\n")
    assert "spice/rx_tap1.sp" not in netlist.levels(ext)
    assert netlist.levels(ext) == [lv for lv in netlist.LEVELS if lv != "spice/rx_tap1.sp"]
    assert netlist.levels(sch) == netlist.LEVELS
    assert netlist.levels(None) == netlist.LEVELS
    with pytest.raises(FileNotFoundError):
        netlist.levels(tmp_path / "missing.spice")


# --- the CTLE code of each channel and its check against a training result ---

def test_ctle_code_of_each_channel(tmp_path):
    p = tmp_path / "rx_ctrl.sv"
    p.write_text(RTL.replace("3'd5", "3'd3").replace("2'd2", "2'd1"))
    assert link.ctle_code(15, p)[:2] == (3, 1)               # the reset value read from the RTL
    assert link.ctle_code(18, p)[:2] == (7, 3)               # the largest code, not the reset value
    assert link.CTLE_18DB == (7, 3)
    with pytest.raises(link.LinkError):
        link.ctle_code(16, p)
    with pytest.raises(FileNotFoundError):
        link.ctle_code(15, tmp_path / "missing.sv")


def trained(written, params_code, final_code):
    return {"ctle_written": written, "ctle_code_params": list(params_code),
            "codes": dict(ctle_c=final_code[0], ctle_r=final_code[1], t1=20, t2=5, t3=2, offe=0, offo=0, th=30)}


def test_check_training_ctle_known():
    reset, big = (5, 2), (7, 3)
    assert link.check_training_ctle(trained(False, reset, reset), reset, reset) is False    # 15 dB: no write
    assert link.check_training_ctle(trained(True, big, big), big, reset) is True            # 18 dB: written


def test_check_training_ctle_fails():
    reset, big = (5, 2), (7, 3)
    bad = [
        (trained(True, reset, reset), reset, reset),      # a write on the 15 dB trace
        (trained(False, big, big), big, reset),           # no write although the asked code is not the reset
        (trained(True, (7, 2), (7, 2)), big, reset),      # parameter set at another code than asked
        (trained(True, (7, 3), (7, 3)), (7, 2), reset),   # the same, the other way round
        (trained(True, big, reset), big, reset),          # the write did not land: RTL ends at the reset value
        (trained(True, big, (3, 7)), big, reset),         # c and r swapped
        (trained(1, big, big), big, reset),               # garbled flag
    ]
    for r, asked, rst in bad:
        with pytest.raises(link.LinkError):
            link.check_training_ctle(r, asked, rst, "t")
    for key in ("ctle_written", "ctle_code_params", "codes"):
        r = trained(True, big, big)
        del r[key]
        with pytest.raises(link.LinkError):
            link.check_training_ctle(r, big, reset, "t")


def test_params_ctle_code_and_mismatch(tmp_path):
    import json
    p = tmp_path / "params.json"
    p.write_text(json.dumps({"ctle_c": 7, "ctle_r": 3}))
    assert train.params_ctle_code(str(p)) == (7, 3)
    p.write_text(json.dumps({"ctle_c": 3, "ctle_r": 1}))
    assert train.params_ctle_code(str(p)) == (3, 1)
    # a parameter set at another code than asked fails before any build or run
    with pytest.raises(ValueError):
        train.run_training(str(p), {}, 1, 10, str(tmp_path / "out"), ctle_code=(7, 3))
    assert not (tmp_path / "out").exists()
    for bad in ({"ctle_c": 7}, {"ctle_c": 8, "ctle_r": 3}, {"ctle_c": 7, "ctle_r": "3"}, [7, 3]):
        p.write_text(json.dumps(bad))
        with pytest.raises(ValueError):
            train.params_ctle_code(str(p))
    p.write_text("{not json")
    with pytest.raises(ValueError):
        train.params_ctle_code(str(p))


def test_block_transients_step_as_the_lane_deck():
    """The block simulations' latch and lane-step transients take the lane deck's maximum step
    (model/blocksim.py MAXSTEP_S against benches/lane.py MAXSTEP)."""
    import lane
    from model import blocksim
    assert blocksim.MAXSTEP_S == lane.MAXSTEP
