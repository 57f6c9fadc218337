"""Tests of the untrimmed-offset spread against the trim range (benches/offset_range.py): known answers
on synthetic run logs, the worse path in both orders, the signed mean, and bad input."""
import math
from pathlib import Path

import pytest

import offset_range as orng  # benches/offset_range.py (pytest.ini pythonpath)


def write_run(folder, corner, k, even_mid, odd_mid, lsb_even=1.2, lsb_odd=1.1, code_even=-9, code_odd=5,
              drop=None, garble=None, residual=2.0, cal_fail=0):
    d = folder / f"{corner}_sample_{k}"
    d.mkdir(parents=True)
    fig = {
        "untrimmed_mid_even_mv": even_mid, "untrimmed_mid_odd_mv": odd_mid,
        "untrimmed_even_mv": even_mid + 1.0, "untrimmed_odd_mv": odd_mid - 1.0,
        "lsb_even_mv": lsb_even, "lsb_odd_mv": lsb_odd, "code_even": code_even, "code_odd": code_odd,
        "residual_mv": residual, "cal_fail": cal_fail,
    }
    lines = ["offset.sp: search path 0 step 32 decision 1 (300 mV) next code 32"]
    for name, v in fig.items():
        if name == drop:
            continue
        if garble is not None and name == "untrimmed_mid_odd_mv":
            v = garble
        lines.append(f"{name} = {v}")
    (d / "run.log").write_text("\n".join(lines) + "\n")


def make(tmp_path, even, odd, **kw):
    folder = tmp_path / "spec" / "offset"
    for k, (e, o) in enumerate(zip(even, odd), start=1):
        write_run(folder, "slow", k, e, o, **kw)
    return folder


def test_known_sigma_range_and_coverage(tmp_path):
    folder = make(tmp_path, [10.0, -10.0, 20.0, -20.0], [5.0, -5.0, 5.0, -5.0])
    f = orng.figures(orng.collect(folder, "slow"))
    sig_e = math.sqrt((100 + 100 + 400 + 400) / 3)          # 18.257 mV (N - 1)
    sig_o = math.sqrt(4 * 25 / 3)                            # 5.774 mV
    assert f["samples"] == 4
    assert f["mean_even_mv"] == pytest.approx(0.0, abs=1e-12)
    assert f["sigma_even_mv"] == pytest.approx(sig_e, rel=1e-9)
    assert f["sigma_odd_mv"] == pytest.approx(sig_o, rel=1e-9)
    assert f["range_even_mv"] == pytest.approx(63 * 1.2, rel=1e-12)
    assert f["range_odd_mv"] == pytest.approx(63 * 1.1, rel=1e-12)
    assert f["coverage_even_sigma"] == pytest.approx(75.6 / sig_e, rel=1e-9)   # 4.14, not 8.3 or 2.1
    assert f["coverage_worst_sigma"] == pytest.approx(75.6 / sig_e, rel=1e-9)
    assert f["range_5sigma_even_mv"] == pytest.approx(5 * sig_e, rel=1e-9)
    assert f["lsb_5sigma_even_mv"] == pytest.approx(5 * sig_e / 63, rel=1e-9)
    assert f["sigma_5sigma_even_mv"] == pytest.approx(75.6 / 5, rel=1e-9)
    # the worse edge's spread is read from untrimmed_<p>_mv (shifted by a constant here)
    assert f["sigma_edge_even_mv"] == pytest.approx(sig_e, rel=1e-9)


def test_worse_path_in_both_orders(tmp_path):
    a = make(tmp_path / "a", [30.0, -30.0, 10.0], [3.0, -3.0, 1.0])
    b = make(tmp_path / "b", [3.0, -3.0, 1.0], [30.0, -30.0, 10.0])
    fa = orng.figures(orng.collect(a, "slow"))
    fb = orng.figures(orng.collect(b, "slow"))
    assert fa["coverage_worst_sigma"] == pytest.approx(fa["coverage_even_sigma"])
    assert fb["coverage_worst_sigma"] == pytest.approx(fb["coverage_odd_sigma"])
    assert fa["coverage_worst_sigma"] < fa["coverage_odd_sigma"]
    assert fb["coverage_worst_sigma"] < fb["coverage_even_sigma"]


def test_signed_mean_adds_to_the_range_needed(tmp_path):
    folder = make(tmp_path, [30.0, 10.0], [-30.0, -10.0])
    f = orng.figures(orng.collect(folder, "slow"))
    s = math.sqrt(200.0)
    assert f["mean_even_mv"] == pytest.approx(20.0)
    assert f["mean_odd_mv"] == pytest.approx(-20.0)
    assert f["range_5sigma_even_mv"] == pytest.approx(5 * s + 20.0)
    assert f["range_5sigma_odd_mv"] == pytest.approx(5 * s + 20.0)
    assert f["sigma_5sigma_odd_mv"] == pytest.approx((63 * 1.1 - 20.0) / 5)


def test_lsb_leaves_out_samples_trimmed_at_code_0(tmp_path):
    folder = tmp_path / "spec" / "offset"
    write_run(folder, "slow", 1, 10.0, 1.0, lsb_even=1.0, code_even=8)
    write_run(folder, "slow", 2, -10.0, -1.0, lsb_even=99.0, code_even=0)
    f = orng.figures(orng.collect(folder, "slow"))
    assert f["lsb_even_mv"] == pytest.approx(1.0)


def test_lsb_weights_each_sample_by_its_code_squared(tmp_path):
    folder = tmp_path / "spec" / "offset"
    write_run(folder, "slow", 1, 10.0, 1.0, lsb_even=1.0, code_even=-10)
    write_run(folder, "slow", 2, -10.0, -1.0, lsb_even=2.0, code_even=1)
    f = orng.figures(orng.collect(folder, "slow"))
    assert f["lsb_even_mv"] == pytest.approx((1.0 * 100 + 2.0 * 1) / 101, rel=1e-12)   # 1.0099, not 1.5


def test_a_sample_without_a_figure_fails(tmp_path):
    folder = make(tmp_path, [10.0, -10.0], [1.0, -1.0])
    write_run(folder, "slow", 3, 5.0, 0.5, drop="untrimmed_mid_odd_mv")
    with pytest.raises(orng.RangeError):
        orng.collect(folder, "slow")
    assert orng.main(["offset_range.py", str(folder), "slow"]) == 1


def test_a_garbled_value_fails(tmp_path):
    folder = make(tmp_path, [10.0, -10.0], [1.0, -1.0])
    write_run(folder, "slow", 3, 5.0, 0.5, garble="1.2.3")
    with pytest.raises(orng.RangeError):
        orng.collect(folder, "slow")


def test_no_folder_no_samples_or_one_sample_fails(tmp_path):
    assert orng.main(["offset_range.py", str(tmp_path / "nothing"), "slow"]) == 1
    folder = make(tmp_path, [10.0], [1.0])
    with pytest.raises(orng.RangeError):
        orng.collect(folder, "tt")
    with pytest.raises(orng.RangeError):
        orng.figures(orng.collect(folder, "slow"))


def test_residual_worst_and_failed_searches(tmp_path):
    folder = tmp_path / "spec" / "offset"
    for k, (res, fail) in enumerate([(2.0, 0), (7.5, 1), (3.0, 0)], start=1):
        write_run(folder, "slow", k, 10.0 * (-1) ** k, 1.0 * k, residual=res, cal_fail=fail)
    f = orng.figures(orng.collect(folder, "slow"))
    assert f["residual_worst_mv"] == pytest.approx(7.5)      # the largest, not the mean 4.17 or the least
    assert f["cal_fail_samples"] == 1


def test_a_sample_without_residual_or_cal_fail_fails(tmp_path):
    for name in ("residual_mv", "cal_fail"):
        folder = make(tmp_path / name, [10.0, -10.0], [1.0, -1.0])
        write_run(folder, "slow", 3, 5.0, 0.5, drop=name)
        with pytest.raises(orng.RangeError):
            orng.collect(folder, "slow")
