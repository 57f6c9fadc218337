"""Tests of the datasheet generator (docs/datasheet.py) on a small sign-off run written for the test
(tests/cases/datasheet/): figures in the right cells, a failing row shown as failing, open and stretch
rows, the training table, the clock limits, the pin tables against the sources, and failures on a
missing report, a missing figure, a garbled report and a values table from another run."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
import datasheet as ds  # docs/datasheet.py (pytest.ini pythonpath)

CASE = ROOT / "tests" / "cases" / "datasheet" / "run"


@pytest.fixture
def run(tmp_path):
    """A checkout after a sign-off run: the case, its sign-off folders under build/signoff, and the
    project's own sources that the datasheet reads (pins, registers)."""
    r = tmp_path / "run"
    shutil.copytree(CASE, r, ignore=shutil.ignore_patterns("signoff_runs"))
    shutil.copytree(CASE / "signoff_runs", r / "build" / "signoff")
    for f in ("spice/rx_lane.sp", "rtl/rx_ctrl.sv", "docs/registers.md"):
        (r / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / f, r / f)
    return r


def table(run, config="lane"):
    _, corners, rows = ds.read_limits(run / "signoff" / f"{config}.limits.toml")
    rep = ds.Report(run / "build" / "signoff" / config, config, corners)
    missing = []
    lines, notes = ds.spec_rows(run, rep, rows, corners, ds.read_pending(run / "signoff" / "pending"), missing)
    cells = {}
    for ln in lines:
        c = [x.strip() for x in ln.strip("|").split("|")]
        cells[c[0].strip("`")] = dict(zip(["about", "limit", "tt", "slow", "fast", "verdict", "bench", "source"], c[1:]))
    return cells, notes, missing


def test_figures_land_in_their_cells(run):
    cells, notes, missing = table(run)
    assert missing == []
    rl = cells["return_loss"]
    assert (rl["tt"], rl["slow"], rl["fast"]) == ("30.1", "25.3", "25.6")
    assert rl["limit"] == "at least 14 dB" and rl["verdict"] == "pass"
    assert rl["source"] == "extracted rx_tap1, other blocks schematic"
    eh = cells["eye_height"]
    # held at slow only; the other corners print the lane bench's own figure in parentheses
    assert (eh["tt"], eh["slow"], eh["fast"]) == ("(174.1)", "162.5", "(166.6)")
    tr = cells["training"]
    assert (tr["tt"], tr["slow"], tr["fast"]) == ("29,400", "33,496", "29,400")
    assert tr["source"].startswith("model")
    t1, _, m1 = table(run, "tap1")
    assert m1 == []
    assert (t1["tap1_loop"]["tt"], t1["tap1_loop"]["slow"], t1["tap1_loop"]["fast"]) == ("0.307", "0.53", "0.205")
    assert t1["tap1_loop"]["source"] == "extracted rx_tap1"


def test_failing_open_and_stretch_rows(run):
    cells, notes, _ = table(run)
    assert cells["energy"]["verdict"] == "FAIL"
    assert cells["energy"]["tt"] == "50.2"
    assert any(n.startswith("- `energy`: FAIL") for n in notes)
    assert cells["flow_setup"]["verdict"] == "open"
    assert cells["flow_setup"]["tt"] == "not measured"
    assert any("flow_setup" in n and "not been through the flow" in n for n in notes)
    assert cells["prbs_18db"]["verdict"] == "stretch, not measured"
    assert any("prbs_18db" in n and "lane18 bench is not built" in n for n in notes)
    sj = cells["ber_sj04"]
    assert sj["verdict"] == "stretch, printed" and (sj["tt"], sj["fast"]) == ("-113.2", "-84.2")
    assert cells["ber_sj04"]["limit"].startswith("at most 1e-12")


def test_a_missing_figure_is_caught(run):
    v = run / "build" / "signoff" / "lane" / "spec" / "values.csv"
    v.write_text("\n".join(ln for ln in v.read_text().splitlines() if not ln.startswith("return_loss,fast")) + "\n")
    _, _, missing = table(run)
    assert missing == ["lane: row return_loss (termination.return_loss_db) has no figure at fast"]
    with pytest.raises(ds.DatasheetError, match="return_loss"):
        ds.build(run, "test case", run / "out.md", run / "plots")
    assert not (run / "out.md").exists() and not (run / "plots").exists()


def test_values_from_another_run_are_caught(run):
    v = run / "build" / "signoff" / "lane" / "spec" / "values.csv"
    v.write_text(v.read_text().replace("return_loss,slow,25.3494", "return_loss,slow,26.1"))
    with pytest.raises(ds.DatasheetError, match="worst"):
        table(run)


def test_missing_and_garbled_reports_fail(run):
    rep = run / "build" / "signoff" / "tap1" / "report.json"
    rep.unlink()
    with pytest.raises(ds.DatasheetError, match="missing"):
        ds.build(run, "test case", run / "out.md", run / "plots")
    lane = run / "build" / "signoff" / "lane" / "report.json"
    lane.write_text(lane.read_text()[:200])
    with pytest.raises(ds.DatasheetError, match="not JSON"):
        ds.Report(lane.parent, "lane")
    d = json.loads((CASE / "signoff_runs" / "lane" / "report.json").read_text())
    del d["checks"]["spec"]["items"][0]["status"]
    lane.write_text(json.dumps(d))
    with pytest.raises(ds.DatasheetError, match="garbled"):
        ds.Report(lane.parent, "lane")
    (lane.parent / "spec" / "values.csv").write_text("row;where;value\n")
    d["checks"]["spec"]["items"][0]["status"] = "pass"
    lane.write_text(json.dumps(d))
    with pytest.raises(ds.DatasheetError, match="values table"):
        ds.Report(lane.parent, "lane")


def test_no_label_fails(run):
    with pytest.raises(ds.DatasheetError, match="label"):
        ds.build(run, "  ", run / "out.md", run / "plots")


def test_training_table_from_run_a(run):
    _, corners, _ = ds.read_limits(run / "signoff" / "lane.limits.toml")
    rep = ds.Report(run / "build" / "signoff" / "lane", "lane", corners)
    dirs = {c: run / "build" / "signoff" / "lane" / "spec" / "model" / c for c in ds.CORNERS}
    t = ds.training_table(dirs, rep).splitlines()
    tt = [x.strip() for x in t[2].strip("|").split("|")]
    fast = [x.strip() for x in t[4].strip("|").split("|")]
    # states at ckd 0 7 207 467 3547: 8 UI a period
    assert tt == ["tt", "56", "1,600", "2,080", "24,640", "from 28,376", "28,376", "29,400", "29,400", "29,400"]
    assert fast[3:6] == ["1,056", "24,640", "from 27,352"]
    # a re-acquisition after DATA is listed below the table
    a = dirs["tt"] / "train_A.json"
    r = json.loads(a.read_text())
    r["states"] += [[3700, "CDR"], [3710, "DATA"]]
    a.write_text(json.dumps(r))
    t = ds.training_table(dirs, rep)
    assert t.splitlines()[2].startswith("| tt | 56 | 1,600 | 2,080 | 24,640 | from 28,376 |")
    assert "tt: CDR at 29,600 UI; tt: DATA at 29,680 UI" in t
    r["states"] = [[0, "IDLE"], [7, "OFFSET"], [207, "FAIL"]]
    a.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match="training sequence"):
        ds.training_table(dirs, rep)
    r["states"] = json.loads((CASE / "signoff_runs/lane/spec/model/tt/train_A.json").read_text())["states"]
    a.write_text(json.dumps(r))
    # a run folder that is not the report's run
    a = dirs["slow"] / "train_A.json"
    r = json.loads(a.read_text())
    r["train_ui"] = 30000
    a.write_text(json.dumps(r))
    with pytest.raises(ds.DatasheetError, match="train_ui"):
        ds.training_table(dirs, rep)


def test_state_durations_reject_garbled_states():
    assert ds.state_durations([[0, "IDLE"], [3, "OFFSET"]]) == [("IDLE", 0, 24), ("OFFSET", 24, None)]
    for bad in ([], None, [[5, "IDLE"], [3, "OFFSET"]], [["x", "IDLE"]]):
        with pytest.raises(ds.DatasheetError):
            ds.state_durations(bad)


def test_clock_limits_from_the_tap1_bench(run):
    _, corners, _ = ds.read_limits(run / "signoff" / "tap1.limits.toml")
    rep = ds.Report(run / "build" / "signoff" / "tap1", "tap1", corners)
    missing = []
    text = ds.clock_limits(rep, missing)
    assert missing == []
    assert "| slow | 140 | 120 | 20.3 | 99.7 |" in text
    assert "**Limits** (the range that the bench swept" in text and "+-20 ps" in text and "47 to 53 %" in text
    # extrapolation: the smallest factor 1 + margin / (keep_nominal - keep) over the corners:
    # tt 1 + 224.7/14 = 17.05, slow 1 + 99.7/20 = 5.985, fast 1 + 193.8/10 = 20.38 -> slow, 6.0
    assert "Extrapolation, labelled as such" in text and "about 6.0 times" in text
    assert "skew -120 ps together with duty 32.0 %" in text
    # a bench that prints swept limits: those are used
    for c in ds.CORNERS:
        log = run / "build" / "signoff" / "tap1" / "spec" / "tap1" / c / "command.log"
        log.write_text(log.read_text() + f"skew_limit_ps = {30 if c == 'slow' else 45}\nduty_limit_pct = 4.5\n")
    text = ds.clock_limits(rep, [])
    assert "**Limits** (the range that the bench swept" in text
    assert "skew up to +-30 ps with the duty anywhere in 47 to 53 % (slow corner)" in text
    assert "duty up to 50 +- 4.5 %" in text and "about 6.0 times" not in text
    # a negative hold margin at one corner: no limit is given, and no extrapolation is given
    log = run / "build" / "signoff" / "tap1" / "spec" / "tap1" / "slow" / "command.log"
    log.write_text(log.read_text().replace("hold_margin_ps = 99.7", "hold_margin_ps = -4.0"))
    text = ds.clock_limits(rep, [])
    assert "**No limit is given**" in text and "**Limits**" not in text and "Extrapolation" not in text
    # a missing figure is reported
    log = run / "build" / "signoff" / "tap1" / "spec" / "tap1" / "fast" / "command.log"
    log.write_text("keep_ps = 1\n")
    missing = []
    ds.clock_limits(rep, missing)
    assert "tap1: the tap1 bench printed no hold_margin_ps at fast" in missing


def test_pin_tables_match_the_sources(run):
    ds.check_pins(ds.TEMPLATE.read_text(), run)
    sp = run / "spice" / "rx_lane.sp"
    sp.write_text(sp.read_text().replace(" ckd ckw vdd vss", " ckd ckw extra vdd vss", 1))
    with pytest.raises(ds.DatasheetError, match="extra"):
        ds.check_pins(ds.TEMPLATE.read_text(), run)


def test_expand_ports():
    assert ds.expand_ports("t1_0..2, d0..d2 ckd") == ["t1_0", "t1_1", "t1_2", "d0", "d1", "d2", "ckd"]
    assert ds.expand_ports("reg_addr[5:0], reg_we") == ["reg_addr", "reg_we"]


def test_register_map_is_included(run):
    regmap, states = ds.register_sections(run / "docs" / "registers.md")
    assert "| 0x05 | T1 |" in regmap and "### Control and status" in regmap
    assert states.startswith("| State |") and "| ADAPT |" in states
    (run / "docs" / "registers.md").write_text("# rx_ctrl registers\nno sections\n")
    with pytest.raises(ds.DatasheetError):
        ds.register_sections(run / "docs" / "registers.md")


def test_bathtub_crossing_width():
    d = [-0.2, -0.1, 0.0, 0.1, 0.2]
    b = [-2.0, -20.0, -40.0, -22.0, -4.0]
    lo, hi = ds.crossing_width(d, b)
    assert lo == pytest.approx(-0.2 + 10 / 18 * 0.1)
    assert hi == pytest.approx(0.1 + 10 / 18 * 0.1)
    assert ds.crossing_width(d, [-20.0] * 5) is None       # a wall beyond the sweep
    assert ds.crossing_width(d, [-3.0] * 5) is None        # never below 1e-12


def test_worst_of_follows_the_limit_in_both_orders():
    assert ds.worst_of({"max": 12}, [3.5, 6.3]) == 6.3 and ds.worst_of({"max": 12}, [6.3, 3.5]) == 6.3
    assert ds.worst_of({"min": 60}, [174.1, 162.5]) == 162.5 and ds.worst_of({"min": 60}, [162.5, 174.1]) == 162.5
    assert ds.worst_of({}, [30.1, 53.4]) == 53.4 and ds.worst_of({}, [53.4, 30.1]) == 53.4


def test_a_whole_run_gives_the_datasheet(run, monkeypatch):
    """The whole generator on the case, with the model bench's files of a synthetic model (the role
    of benches/link.py: params.json, train_B.json and the row ber's figure from model/ber.py) and a
    short synthetic lane run folder for the eyes. Four cursors are enumerated to keep it quick."""
    import numpy as np
    from model import ber as mber
    from model.params import save_params, UI_S
    from model.synthetic import make_params
    import lane as lanebench
    full = mber.log_error_probability
    monkeypatch.setattr(mber, "log_error_probability", lambda p, c, t, s, o, nsig=4: full(p, c, t, s, o, 4))
    monkeypatch.setattr(mber, "bathtub_offsets_ui", lambda: np.arange(-8, 9) / 32)
    sdir = run / "build" / "signoff" / "lane"
    codes = dict(t1=0, t2=0, t3=0, offe=0, offo=0, th=0, ctle_c=5, ctle_r=2)
    bers = {}
    for k, c in enumerate(ds.CORNERS):
        p = make_params({0: 0.1, 1: 0.02 + 0.01 * k}, noise_sigma_mv=8.0, corner=c)
        save_params(p, sdir / "spec" / "model" / c / "params.json")
        pe = [0.0] * 30 + [0.02] * 10
        (sdir / "spec" / "model" / c / "train_B.json").write_text(json.dumps(
            {"cal_done": 1, "locked": 1, "phase_errors_ui": pe, "codes": codes}))
        bers[c] = round(mber.ber_log10(p, codes, pe, rj_ui_rms=0.01), 4)
    with open(run / "signoff" / "lane.limits.toml", "a") as f:
        f.write('\n[[spec]]\nname = "ber"\nfigure = "model.ber_log10"\nmax = -12\nunit = "log10"\n'
                'about = "estimated error rate (model)"\n')
    with open(sdir / "spec" / "values.csv", "a") as f:
        f.writelines(f"ber,{c},{b},log10,schematic\n" for c, b in bers.items())
    rep = json.loads((sdir / "report.json").read_text())
    rep["checks"]["spec"]["items"].append({"name": "ber", "status": "pass", "text": "test case"})
    rep["checks"]["spec"]["figures"]["spec.ber"] = {"value": max(bers.values())}
    (sdir / "report.json").write_text(json.dumps(rep))
    # the lane run folder at slow: 40 UI of a summer difference that changes sign each UI
    lf = sdir / "spec" / "lane" / "slow" / "lane"
    lf.mkdir(parents=True)
    t = np.arange(0, 40.5 * UI_S, UI_S / 20)
    ph = np.sin(np.pi * t / UI_S)
    cols = {n: np.zeros_like(t) for n in lanebench.SAVE}
    cols["v(xlane.c0)"] = 1.2 * (np.sin(2 * np.pi * t / (2 * UI_S)) > 0)
    cols["v(xlane.c180)"] = 1.2 - cols["v(xlane.c0)"]
    cols["v(xlane.xdfe.sep)"] = 1.0 + 0.05 * ph
    cols["v(xlane.xdfe.sen)"] = 1.0 - 0.05 * ph
    cols["v(xlane.xdfe.sop)"] = 1.0 - 0.05 * ph
    cols["v(xlane.xdfe.son)"] = 1.0 + 0.05 * ph
    rows = ["time " + " ".join(lanebench.SAVE)]
    rows += [" ".join(f"{x:.6e}" for x in [ti] + [cols[n][i] for n in lanebench.SAVE]) for i, ti in enumerate(t)]
    (lf / lanebench.OUTFILE).write_text("\n".join(rows) + "\n")
    (lf / "measure.json").write_text(json.dumps({"sim_bits": 40, "window_s": [2 * UI_S, 38 * UI_S], "corner": "slow",
                                                 "bits": 36, "eye_even": [100.0, 0.9], "eye_odd": [100.0, 0.9]}))
    out, plots = run / "datasheet.md", run / "plots"
    assert ds.build(run, "test case run", out, plots) == []
    text = out.read_text()
    assert text.startswith("<!-- Generated file: written by docs/datasheet.py")
    assert "Run: test case run." in text and "{{" not in text
    assert "| `return_loss` |" in text and "| tt | 56 | 1,600 | 2,080 | 24,640 | from 28,376 |" in text
    assert "**Limits** (the range that the bench swept" in text and "| 0x0B | PHASE |" in text
    assert "slow 296 simulated, 264 compared" in text
    assert "Magic (4099.3 um2; `signoff run signoff/tap1.toml`" in text
    assert "| `tap1` | lvs | pass | rx_tap1: 82 devices and 39 ports match |" in text
    assert "| `tap1` | lef | n/a | no LEF asked for |" in text
    for c in ds.CORNERS:
        assert f"| {c} | {ds.fmt(bers[c])} |" in text          # the bathtub at offset 0 is the row ber
    for png in ("bathtub.png", "training_tt.png", "eyes_slow.png"):
        assert 1000 < (plots / png).stat().st_size < 200_000


def test_fmt_against_keeps_the_side_of_the_limit():
    # 10.6666 against "at most 10.667" must not read 10.7 (over) or 10.67 (a rounding that hides it)
    assert ds.fmt_against(10.6666, {"max": 10.667}) == "10.6666"
    assert ds.fmt_against(10.6666, {"max": 10.667}) != ds.fmt(10.6666)
    # a minimum: 0.04996 against at least 0.05 must not read 0.05
    assert float(ds.fmt_against(0.049996, {"min": 0.05})) < 0.05
    # far from the limit: the plain format, in both directions
    assert ds.fmt_against(25.349, {"min": 14}) == ds.fmt(25.349)
    assert ds.fmt_against(8.42, {"min": 14}) == ds.fmt(8.42)
    assert ds.fmt_against(None, {"max": 1}) == "missing"
