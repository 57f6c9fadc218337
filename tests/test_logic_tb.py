"""Tests of the logic benches' Python functions (lanesim/smcode.py, tb/run_reset.py, tb/run_logic.py,
lanesim/train.py): sign-magnitude codes both ways, the Alexander vote table, PRBS7, the UI count, the reset
runner's parser, the logic bench's checks and a missing parameter file."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
from lanesim import smcode, train
import run_reset  # tb/run_reset.py (pytest.ini pythonpath)
import run_logic  # tb/run_logic.py


# ---------------------------------------------------------------- sign-magnitude
def test_sm_decode_known():
    assert smcode.sm_decode(0b0000011, 7) == 3
    assert smcode.sm_decode(0b1000011, 7) == -3
    assert smcode.sm_decode(0b0111111, 7) == 63
    assert smcode.sm_decode(0b1111111, 7) == -63
    assert smcode.sm_decode(0b100001, 6) == -1        # 6-bit: sign is bit 5
    assert smcode.sm_decode(0b011111, 6) == 31
    assert smcode.sm_decode(0b1000000, 7) == 0        # negative zero reads as 0


def test_sm_roundtrip_and_order():
    for w, lim in ((7, 63), (6, 31)):
        for v in range(-lim, lim + 1):
            assert smcode.sm_decode(smcode.sm_encode(v, w), w) == v
    # the sign is the top bit, not bit 0: 2 and -2 differ only in the top bit
    assert smcode.sm_encode(2, 7) == 0b0000010
    assert smcode.sm_encode(-2, 7) == 0b1000010
    assert smcode.sm_encode(-2, 6) == 0b100010


def test_sm_rejects_out_of_range():
    with pytest.raises(ValueError):
        smcode.sm_encode(64, 7)
    with pytest.raises(ValueError):
        smcode.sm_encode(-32, 6)
    with pytest.raises(ValueError):
        smcode.sm_decode(128, 7)
    with pytest.raises(ValueError):
        smcode.sm_decode(-1, 7)


def test_decode_codes():
    raw = {"t1": 0b1000101, "t2": 0b000111, "t3": 0b100010, "offe": 0b0000001, "offo": 0b1111111,
           "th": 0b0100000, "ctle_c": 7, "ctle_r": 3}
    c = smcode.decode_codes(raw)
    assert c == {"t1": -5, "t2": 7, "t3": -2, "offe": 1, "offo": -63, "th": 32, "ctle_c": 7, "ctle_r": 3}
    raw["ctle_r"] = 4
    with pytest.raises(ValueError):
        smcode.decode_codes(raw)
    del raw["t1"]
    with pytest.raises(KeyError):
        smcode.decode_codes(raw)


# ---------------------------------------------------------------- Alexander
def test_alexander_table():
    # d0 e d1
    assert smcode.alexander(0, 0, 1) == +1     # edge equals the earlier bit: clock early
    assert smcode.alexander(0, 1, 1) == -1     # edge equals the later bit: clock late
    assert smcode.alexander(1, 1, 0) == +1
    assert smcode.alexander(1, 0, 0) == -1
    for d in (0, 1):
        for e in (0, 1):
            assert smcode.alexander(d, e, d) == 0
    with pytest.raises(ValueError):
        smcode.alexander(0, 2, 1)


def test_alexander_word():
    d = [0, 1] * 8
    early = [0, 1] * 8          # e(k) == d(k): all early
    late = [1, 0] * 8           # e(k) == d(k+1): all late
    # previous bit 1 then d[0] = 0 is a transition too: 16 pairs in all
    assert smcode.alexander_word(1, 1, d, early) == 16
    assert smcode.alexander_word(1, 0, d, late) == -16
    assert smcode.alexander_word(0, 0, d, early) == 15       # no transition into the word
    with pytest.raises(ValueError):
        smcode.alexander_word(0, 0, d[:8], early)


# ---------------------------------------------------------------- PRBS7
def test_prbs7_period_and_recurrence():
    bits, _ = smcode.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:127] != bits[1:128]
    for k in range(7, 254):
        assert bits[k] == bits[k - 6] ^ bits[k - 7]
    # from seven ones the sequence starts with six zeros and a one
    assert bits[:7] == [0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        smcode.prbs7(8, 0)


def test_prbs7_rtl_generator_matches(tmp_path):
    """rx_prbs_gen's words, earliest bit in q[0], equal smcode.prbs7 from the same state."""
    tb = tmp_path / "t.sv"
    tb.write_text("""`timescale 1ns/1ps
module t; logic clk = 0, rst_n; logic [15:0] q;
rx_prbs_gen g (.clk(clk), .rst_n(rst_n), .en(1'b1), .q(q));
initial begin #0.5 rst_n = 0; #0.5 rst_n = 1; repeat (4) begin #1 clk = 1; #1 clk = 0; $display("%04x", q); end $finish; end
endmodule
""")
    vvp = tmp_path / "t.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb), os.path.join(ROOT, "rtl", "rx_prbs_gen.sv")],
                   check=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout.split()
    bits, _ = smcode.prbs7(64)
    words = [sum(b << i for i, b in enumerate(bits[16 * n:16 * n + 16])) for n in range(4)]
    assert [int(x, 16) for x in out[:4]] == words


def test_ckd_to_ui():
    assert smcode.ckd_to_ui(18750) == 150000
    assert smcode.ckd_to_ui(1) == 8
    with pytest.raises(ValueError):
        smcode.ckd_to_ui(-1)


# ---------------------------------------------------------------- reset runner
def test_reset_parse():
    good = "unknown_after_reset_edge = 2\nunknown_in_reset = 0\nunknown_after_release = 1\nunknown_outputs = 3\nreset_tb_done\n"
    assert run_reset.parse(good)["unknown_outputs"] == 3
    with pytest.raises(RuntimeError):
        run_reset.parse("unknown_outputs = 0\n")                 # run did not finish
    with pytest.raises(RuntimeError):
        run_reset.parse("reset_tb_done\n")                       # no count
    with pytest.raises(RuntimeError):
        run_reset.parse("unknown_outputs = x\nreset_tb_done\n")  # garbled count


# ---------------------------------------------------------------- logic bench checks
def _res(**kw):
    r = {"train_ui": None, "train_ckd": None, "fail_ckd": None, "first_lock_ckd": None, "done_ckd": None,
         "lock_drops_after_done": 0, "states": [], "flips_applied": 0, "locked": 0, "cal_done": 0,
         "cal_fail": 0, "prbs_err": 0, "codes": {k: 0 for k in smcode.LIMITS}, "phase": 0, "ckd_run": 0,
         "status_reg": 0, "relocks": 0}
    r.update(kw)
    return r


def test_prbs_count_check_exact():
    case = {"flips": list(range(10))}
    ok = run_logic.checks_prbs(_res(flips_applied=10, prbs_err=10, status_reg=0x80), case)
    assert all(c[1] for c in ok)
    for n in (9, 11, 30):          # one short, one over, three per flip
        bad = run_logic.checks_prbs(_res(flips_applied=10, prbs_err=n, status_reg=0x80), case)
        assert not bad[2][1]


def test_time_out_check():
    f = run_logic.fail_checks("cdr_timeout", "CDR", 2048)
    st = [[0, "IDLE"], [10, "OFFSET"], [200, "CDR"], [200 + 4096, "FAIL"]]
    r = _res(states=st, cal_fail=1, status_reg=(4 << 8) | 5)
    assert all(c[1] for c in f(r, {}))
    r2 = _res(states=[[0, "IDLE"], [10, "OFFSET"], [200, "CDR"], [200 + 2048, "FAIL"]], cal_fail=1,
              status_reg=(4 << 8) | 5)                              # half the time-out: not the time-out
    assert not all(c[1] for c in f(r2, {}))
    r3 = _res(states=st, cal_fail=1, status_reg=(8 << 8) | 5)       # another cause
    assert not all(c[1] for c in f(r3, {}))


def test_train_check_limit():
    case = {"check_prbs": False}
    good = _res(train_ui=149992, cal_done=1, locked=1)
    assert all(c[1] for c in run_logic.checks_train(good, case))
    late = _res(train_ui=150008, cal_done=1, locked=1)
    assert not run_logic.checks_train(late, case)[1][1]
    never = _res()
    assert not run_logic.checks_train(never, case)[0][1]


def test_missing_parameter_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        train.run_training(str(tmp_path / "nope.json"), {}, 1, 100, str(tmp_path))
    with pytest.raises(FileNotFoundError):
        run_logic.offset_full_scale_in_mv(str(tmp_path / "nope.json"))


def test_reset_bench_counts_an_unreset_output(tmp_path, capsys):
    """The reset test counts 0 on the RTL, and the three bits of ctle_c at each of its three checks when
    the CTLE register is left out of reset in a copy."""
    import shutil
    rtl = tmp_path / "rtl"
    shutil.copytree(os.path.join(ROOT, "rtl"), rtl)
    assert run_reset.main(["--rtl", str(rtl)]) == 0
    assert "unknown_outputs = 0" in capsys.readouterr().out
    p = rtl / "rx_regs.sv"
    src = p.read_text()
    assert "ctle_cr <= CTLE_C_RST;" in src
    p.write_text(src.replace("ctle_cr <= CTLE_C_RST;", ""))
    assert run_reset.main(["--rtl", str(rtl)]) == 0
    out = capsys.readouterr().out
    assert "unknown_outputs = 9" in out
    (rtl / "rx_regs.sv").write_text("module broken(")
    assert run_reset.main(["--rtl", str(rtl)]) != 0


def test_max_phase_step():
    row = lambda ph: [0, 0, 0, 0, 0, 0, 0, ph, 1]
    assert run_logic.max_phase_step([row(p) for p in (5, 6, 6, 5, 4)]) == 1
    assert run_logic.max_phase_step([row(p) for p in (126, 127, 0, 1)]) == 1     # wraps mod 128
    assert run_logic.max_phase_step([row(p) for p in (1, 0, 127, 125)]) == 2
    assert run_logic.max_phase_step([row(p) for p in (10, 13)]) == 3
    assert run_logic.max_phase_step([row(1)]) is None
    assert not run_logic.check_phase_steps({"trace": []})[1]


def test_offset_probe_check():
    good = {"offset_probe": {"-2": [0.9, 0.7], "2": [0.1, 0.2]}}
    assert run_logic.check_offset_probe(good)[1]
    swapped = {"offset_probe": {"-2": [0.1, 0.2], "2": [0.9, 0.7]}}        # sign of the trim reversed
    assert not run_logic.check_offset_probe(swapped)[1]
    one_bad = {"offset_probe": {"-2": [0.9, 0.4], "2": [0.1, 0.2]}}
    assert not run_logic.check_offset_probe(one_bad)[1]
    assert not run_logic.check_offset_probe({"offset_probe": None})[1]
