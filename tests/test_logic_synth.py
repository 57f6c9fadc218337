"""rx_ctrl synthesises in yosys (read_slang, generic synth) without errors and without latches."""
import glob
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_rx_ctrl_synthesises_without_latches(tmp_path):
    srcs = " ".join(sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))))
    r = subprocess.run(["yosys", "-q", "-p", f"read_slang {srcs}; synth -top rx_ctrl; check -assert; stat",
                        "-l", str(tmp_path / "y.log")], capture_output=True, text=True, timeout=300)
    log = (tmp_path / "y.log").read_text()
    assert r.returncode == 0, r.stderr[-2000:]
    assert not re.search(r"\$_DLATCH|\$dlatch|\$_SR_", log)
    cells = re.findall(r"^\s+(\d+) cells$", log, re.M)
    assert cells and int(cells[-1]) > 1000          # the design is there, not optimised away
    assert re.search(r"\$_DFF", log)
