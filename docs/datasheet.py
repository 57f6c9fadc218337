#!/usr/bin/env python3
"""Generator of docs/datasheet.md (a generated file) and of the datasheet's generated plots, from one
named sign-off run. Run with the project's venv python:

    build/venv/bin/python docs/datasheet.py --run CHECKOUT --label "LABEL" [--out FILE] [--plots DIR]
    make datasheet RUN=CHECKOUT LABEL="..."

CHECKOUT is the root of a project checkout in which `signoff run signoff/lane.toml` and `signoff run
signoff/tap1.toml` have run. The generator reads, in CHECKOUT:
  build/signoff/NAME/report.json (NAME lane and tap1)   the sign-off's verdict, each row's item (status,
        text, pending reason) and each row's worst figure;
  build/signoff/NAME/spec/values.csv   each row's figure at each corner (the sign-off's table for
        datasheets); its worst must be the report's, or the two are not one run;
  build/signoff/NAME/spec/BENCH/CORNER/   each bench's run folder: cells.spice (the cells it simulated,
        which tells the extracted rx_tap1 from the schematic) and its output, command.log for a command
        bench (stdout and stderr) or run.log for a deck, whose `name = value` lines give the figures
        that are no row (e.g. the lane bench's sim_bits, the tap1 bench's hold_margin_ps and keep_ps);
  build/signoff/lane/spec/model/CORNER/   also params.json (the corner's model parameters), train_A.json
        and train_B.json (training runs of benches/link.py: states, trace, train_ui, codes, phase errors);
  build/signoff/lane/spec/lane/slow/lane/   the lane bench's transistor run at the slow corner
        (lane.txt, measure.json of benches/lane.py), for the eyes;
  signoff/lane.limits.toml, signoff/tap1.limits.toml   the specification's rows (locked copies);
  signoff/pending   rows and parts still open; docs/registers.md   the register map (included);
  spice/rx_lane.sp, rtl/rx_ctrl.sv   the ports, held against the pin tables of the template.
It writes docs/datasheet.md from the template docs/datasheet.md.in, and docs/plots/training_tt.png,
eyes_slow.png and bathtub.png (benches/plots.py). docs/plots/channel_loss.png (channel/s21.py) and
rx_tap1_layout.png (layout/plot.py) come from their own generators and are only referred to.

A missing or garbled report, a missing figure of a row that is not open, a run folder that does not
agree with its report, or a template name left unfilled makes the generator exit non-zero, writing
nothing. With --draft (development only) missing figures print as "missing" in a file marked as a
draft, and the generator still exits 3.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
PROJECT = HERE.parent
TEMPLATE = HERE / "datasheet.md.in"
CORNERS = ("tt", "slow", "fast")
HEADER = ("<!-- Generated file: written by docs/datasheet.py from docs/datasheet.md.in and the sign-off run "
          "named below; do not edit (edit the template or the generator, then `make datasheet RUN=... "
          "LABEL=...`). -->\n")

# Where each bench's figures come from (the bench names of signoff/lane.toml and signoff/tap1.toml).
# Transistor benches are resolved from their run folders' cells.spice (extracted rx_tap1 or schematic).
SOURCE_OF_BENCH = {
    "logic": "RTL on the model (parameter sets tests/cases/model/, block simulations of the schematic)",
    "reset": "RTL (Icarus)",
    "flow": "layout of the logic (OpenROAD)",
}


class DatasheetError(RuntimeError):
    """An input is missing, garbled or disagrees with another: no datasheet."""


# ------------------------------------------------------------------ inputs

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what}: {path} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise DatasheetError(f"{what}: {path} is not JSON ({e})") from None


def read_limits(path):
    """The specification's rows and corners of a locked limits file: (corners, [row dict])."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"limits: {path} is missing")
    try:
        d = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"limits: {path} is not TOML ({e})") from None
    corners = [c["name"] for c in d.get("corner", [])]
    rows = d.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"limits: {path} has no corners or no rows")
    for r in rows:
        if "name" not in r or "figure" not in r or "." not in r["figure"]:
            raise DatasheetError(f"limits: {path}: a row without a name or a BENCH.FIGURE: {r}")
    return d, corners, rows


def read_pending(path):
    """{key: reason} of the pending list (comments and blank lines skipped)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"pending: {path} is missing")
    out = {}
    for line in path.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        parts = s.split(None, 1)
        out[parts[0]] = parts[1].strip() if len(parts) > 1 else ""
    return out


def pending_reason(pending, config, row):
    """The pending list's reason for a row (NAME:spec:ROW, * allowed in NAME and ITEM), else None."""
    for key, why in pending.items():
        k = key.split(":")
        if len(k) >= 3 and k[1] == "spec" and re.fullmatch(re.escape(k[0]).replace(r"\*", ".*"), config) \
                and re.fullmatch(re.escape(k[2]).replace(r"\*", ".*"), row):
            return why
    return None


FIG_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text):
    """{name: float} of a bench's printed `name = number` lines (the last of each name)."""
    out = {}
    for line in text.splitlines():
        m = FIG_LINE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


class Report:
    """One sign-off run of a configuration: report.json (verdict, each row's item with its status,
    text and pending reason, each row's worst figure), spec/values.csv (each row's figure at each
    corner) and the benches' run folders under spec/BENCH/CORNER (their output, command.log or run.log)."""

    def __init__(self, folder, config, corners=CORNERS):
        self.folder = Path(folder)
        self.config = config
        self.corners = list(corners)
        path = self.folder / "report.json"
        d = read_json(path, f"report of {config}")
        for key in ("verdict", "checks"):
            if key not in d:
                raise DatasheetError(f"report {path}: no '{key}'")
        if not isinstance(d["checks"], dict):
            raise DatasheetError(f"report {path}: checks is not a table")
        self.d = d
        self.verdict = d["verdict"]
        if not isinstance(self.verdict, str) or not self.verdict:
            raise DatasheetError(f"report {path}: no verdict")
        spec = d["checks"].get("spec")
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
            raise DatasheetError(f"report {path}: no spec check with items (was the spec group run?)")
        self.items = {}
        for it in spec["items"]:
            if not isinstance(it, dict) or not isinstance(it.get("name"), str) or "status" not in it:
                raise DatasheetError(f"report {path}: a garbled spec item {it!r}")
            self.items[it["name"]] = it
        self.notes = [n for n in spec.get("notes", []) if isinstance(n, str)]
        self.worst = {}
        for k, v in (spec.get("figures") or {}).items():
            val = v.get("value") if isinstance(v, dict) else v
            if not k.startswith("spec.") or not isinstance(val, (int, float)):
                raise DatasheetError(f"report {path}: a garbled figure {k!r}: {v!r}")
            self.worst[k[5:]] = float(val)
        self.values = self._values(self.folder / "spec" / "values.csv")

    def _values(self, path):
        """{row: {corner: [float, ...]}} from spec/values.csv (row,where,value,unit,netlist)."""
        if not path.is_file():
            raise DatasheetError(f"report of {self.config}: {path} is missing")
        rows = list(csv.reader(path.read_text().splitlines()))
        if not rows or [h.strip() for h in rows[0][:3]] != ["row", "where", "value"]:
            raise DatasheetError(f"{path}: not the sign-off's values table (header {rows[:1]})")
        out = {}
        for r in rows[1:]:
            if not r:
                continue
            if len(r) < 3:
                raise DatasheetError(f"{path}: a garbled line {r}")
            found = [c for c in self.corners if re.search(rf"(?<![a-z]){c}(?![a-z])", r[1])]
            if len(found) != 1:
                raise DatasheetError(f"{path}: no single corner in {r[1]!r}")
            try:
                v = float(r[2])
            except ValueError:
                raise DatasheetError(f"{path}: row {r[0]} at {r[1]}: not a number {r[2]!r}") from None
            out.setdefault(r[0], {}).setdefault(found[0], []).append(v)
        return out

    def item(self, row):
        return self.items.get(row)

    def row_values(self, row):
        return self.values.get(row, {})

    def note_of(self, row):
        """The spec check's note on a stretch row ('stretch row NAME, ...'), else None."""
        for n in self.notes:
            if n.startswith(f"stretch row {row},"):
                return n
        return None

    def bench_dir(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def bench_figures(self, bench, corner):
        """{name: value} that the bench printed at a corner (its command.log or run.log); None when the
        bench has no run folder at that corner."""
        d = self.bench_dir(bench, corner)
        if not d.is_dir():
            return None
        for name in ("command.log", "run.log"):
            if (d / name).is_file():
                return parse_figures((d / name).read_text(errors="replace"))
        raise DatasheetError(f"{d}: no command.log or run.log")


# ------------------------------------------------------------------ formatting

def fmt(x, unit=None):
    """A figure as the table prints it: four significant digits below 1, three from 1 (one decimal from 10
    on), integers as integers."""
    if x is None:
        return "missing"
    if isinstance(x, float) and math.isnan(x):
        return "nan"
    if float(x).is_integer() and abs(x) < 1e7:
        s = f"{int(x):,}"
    elif abs(x) >= 100:
        s = f"{x:.1f}"
    elif abs(x) >= 1:
        s = f"{x:.3g}" if abs(x) < 10 else f"{x:.1f}"
    else:
        s = f"{x:.4g}"
    return s


def fmt_against(x, row):
    """fmt(x), with more significant digits (up to 8) where the rounded figure would read as on the other
    side of, or equal to, the row's limit than the figure itself (10.6666 against at most 10.667 would
    read 10.7)."""
    s = fmt(x)
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return s
    x = float(x)
    for key in ("max", "min"):
        if key not in row:
            continue
        lim = float(row[key])

        def ok(v):
            return v <= lim if key == "max" else v >= lim

        def reads_right(text):
            shown = float(text.replace(",", ""))
            return ok(shown) == ok(x) and (shown != lim or x == lim)

        n = 4
        while not reads_right(s) and n <= 8:
            s = f"{x:.{n}g}"
            n += 1
    return s


def fmt_limit(x):
    """A limit as the limits file writes it (no rounding)."""
    return f"{int(x):,}" if float(x).is_integer() else repr(float(x))


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt_limit(row['min'])}")
    if "max" in row:
        parts.append(f"at most {fmt_limit(row['max'])}")
    if not parts:
        return "(printed)"
    s = " and ".join(parts) + (f" {unit}" if unit and unit != "log10" else "")
    if unit == "log10":
        s = s.replace("at most ", "at most 1e").replace("at least ", "at least 1e") + " (log10 shown)"
    return s


# ------------------------------------------------------------------ sources of the figures

def bench_source(run_root, config, bench):
    """Where a bench's figures come from, read off its run folders where it is a transistor bench."""
    spec = Path(run_root) / "build" / "signoff" / config / "spec" / bench
    if not spec.is_dir() or not any(p.is_dir() for p in spec.iterdir()):
        return None
    if bench in SOURCE_OF_BENCH:
        return SOURCE_OF_BENCH[bench]
    cells = sorted(spec.glob("*/cells.spice"))
    if not cells:
        raise DatasheetError(f"bench {bench}: its run folders hold no cells.spice")
    extracted = ["rx_tap1, extracted by Magic" in c.read_text(errors="replace")[:4000] for c in cells]
    if bench == "model":
        if all(extracted):
            return "model (block simulations: extracted rx_tap1, other blocks schematic)"
        if not any(extracted):
            return "model (block simulations: schematic)"
    elif all(extracted):
        return "extracted rx_tap1" if bench == "tap1" else "extracted rx_tap1, other blocks schematic"
    elif not any(extracted):
        return "schematic"
    raise DatasheetError(f"bench {bench}: some run folders simulated the extracted rx_tap1 and some not")


# ------------------------------------------------------------------ specification table

def worst_of(row, values):
    """The worse of values by the row's limit (max: the largest, min: the smallest, neither: the largest)."""
    return min(values) if ("min" in row and "max" not in row) else max(values)


def spec_rows(run_root, report, limits_rows, corners, pending, missing):
    """Markdown rows of the specification table for one configuration, and notes on its open rows."""
    config = report.config
    lines, notes = [], []
    for row in limits_rows:
        name, figure = row["name"], row["figure"]
        bench, fig_name = figure.split(".", 1)
        held = row.get("corners", corners)
        stretch = bool(row.get("stretch"))
        item = report.item(name)
        vals = report.row_values(name)
        if not stretch and item is None:
            raise DatasheetError(f"report of {config}: no spec item for the row {name}")
        why_open = (item or {}).get("pending") or pending_reason(pending, config, name)
        part_open = pending.get(bench)
        is_open = bool(why_open or part_open)
        cells, got = [], []
        for c in CORNERS:
            if c not in corners:
                cells.append("")
            elif c in held:
                v = vals.get(c)
                if v:
                    got += v
                    w = worst_of(row, v)
                    cells.append(fmt_against(w, row) if len(v) == 1 else f"{fmt_against(w, row)} (worst of {len(v)})")
                else:
                    cells.append("not measured")
                    if not is_open and not stretch:
                        missing.append(f"{config}: row {name} ({figure}) has no figure at {c}")
            else:
                bf = report.bench_figures(bench, c)
                v = None if bf is None else bf.get(fig_name)
                cells.append(f"({fmt(v)})" if v is not None else "")
        # the report's worst figure of the row must be the worst of its corners' figures
        if name in report.worst:
            if not got:
                raise DatasheetError(f"report of {config}: row {name} has a worst figure but no values")
            if ("max" in row or "min" in row) and not math.isclose(report.worst[name], worst_of(row, got),
                                                                   rel_tol=1e-6, abs_tol=1e-9):
                raise DatasheetError(f"report of {config}: row {name}: worst figure {report.worst[name]} is not "
                                     f"the worst of values.csv ({worst_of(row, got)}): not one run")
        elif got and not stretch:
            raise DatasheetError(f"report of {config}: row {name} has values but no worst figure")
        if stretch:
            note = report.note_of(name) or ""
            verdict = "stretch, printed" if got else "stretch, not measured"
            if not got:
                why = part_open or note.split(", not measured:", 1)[-1].strip() or "no figure"
                notes.append(f"- `{name}` (stretch): not measured, {why}"
                             + (f" (pending part `{bench}`)." if part_open else "."))
                if not part_open:
                    missing.append(f"{config}: stretch row {name} has no figure ({why})")
        else:
            st = item["status"]
            verdict = {"pass": "pass", "fail": "FAIL", "error": "FAIL (could not run)"}.get(st, st)
            if is_open:
                verdict = "open" + (f" ({verdict})" if got else "")
                key = f"{config}:spec:{name}" if why_open else bench
                notes.append(f"- `{name}`: open, {why_open or part_open} (pending {'row' if why_open else 'part'} "
                             f"`{key}`)" + ("." if got else f"; the run: {item.get('text', '')}."))
            elif st != "pass":
                notes.append(f"- `{name}`: {verdict}: {item.get('text', '')}.")
            if row.get("out_of_reach"):
                verdict += ", out of reach"
                notes.append(f"- `{name}`: out of reach, printed unmet with its best figure "
                             f"({len(row['out_of_reach'])} recorded attempts).")
        src = bench_source(run_root, config, bench)
        if src is None:
            src = "not run"
            if not is_open and (got or not stretch):
                missing.append(f"{config}: bench {bench} has no run folder (row {name})")
        where = "" if list(held) == list(corners) else f" Held at {', '.join(held)}."
        if row.get("samples"):
            where += f" {row['samples']} mismatch samples a corner."
        lines.append(f"| `{name}` | {row.get('about', '')}.{where} | {limit_text(row)} | "
                     + " | ".join(cells) + f" | {verdict} | `{bench}` | {src} |")
    return lines, notes


SPEC_HEAD = ("| Row | Figure and conditions | Limit | tt | slow | fast | Verdict | Bench | Source |\n"
             "|---|---|---|---|---|---|---|---|---|")


# ------------------------------------------------------------------ training

def state_durations(states):
    """[(state, entered_ui, ui_spent or None for the last)] from a run's states [[ckd, name], ...]
    (ckd periods of 8 UI since the release of reset)."""
    if not isinstance(states, list) or not states:
        raise DatasheetError("training run: no states")
    out = []
    for i, s in enumerate(states):
        if not (isinstance(s, list) and len(s) == 2 and isinstance(s[0], int) and isinstance(s[1], str)):
            raise DatasheetError(f"training run: a garbled state entry {s!r}")
        nxt = states[i + 1][0] if i + 1 < len(states) else None
        if nxt is not None and nxt < s[0]:
            raise DatasheetError("training run: states out of order")
        out.append((s[1], 8 * s[0], None if nxt is None else 8 * (nxt - s[0])))
    return out


def training_table(model_dirs, report):
    """Per corner: UI spent in each state of run A and the runs' train_ui, checked against the model
    bench's printed figures and the row's figure in the report."""
    order = ["IDLE", "OFFSET", "CDR", "ADAPT", "DATA"]
    rows, later = [], []
    row_vals = report.row_values("training")
    for c in CORNERS:
        a = read_json(model_dirs[c] / "train_A.json", f"model bench at {c}, training run A")
        durs = state_durations(a.get("states"))
        names = [n for n, _, _ in durs]
        if names[:len(order)] != order:
            raise DatasheetError(f"model bench at {c}: run A's states {names} are not the training sequence to DATA")
        later += [f"{c}: {n} at {fmt(e)} UI" for n, e, _ in durs[len(order):]]
        bf = report.bench_figures("model", c) or {}
        figs = {k: bf.get(k) for k in ("train_ui_run_a", "train_ui_run_b", "train_ui_run_c", "train_ui")}
        if None in figs.values():
            raise DatasheetError(f"model bench at {c}: its output lacks a train_ui figure ({figs})")
        if a.get("train_ui") is None or abs(float(a["train_ui"]) - figs["train_ui_run_a"]) > 0.5:
            raise DatasheetError(f"model bench at {c}: train_A.json train_ui {a.get('train_ui')} is not the bench's "
                                 f"printed train_ui_run_a {figs['train_ui_run_a']}: the folder is not that run")
        if row_vals.get(c) != [figs["train_ui"]]:
            raise DatasheetError(f"model bench at {c}: printed train_ui {figs['train_ui']} is not the row training's "
                                 f"figure {row_vals.get(c)} in the report")
        cells = [fmt(durs[i][2]) for i in range(4)]
        cells.append(f"from {fmt(durs[4][1])}")
        rows.append(f"| {c} | " + " | ".join(cells) + f" | {fmt(figs['train_ui_run_a'])} | {fmt(figs['train_ui_run_b'])} "
                    f"| {fmt(figs['train_ui_run_c'])} | {fmt(figs['train_ui'])} |")
    head = ("| Corner | IDLE | OFFSET | CDR | ADAPT | DATA | run A: reset to settled and locked | run B | run C "
            "| row `training` (the longest) |\n|---|---|---|---|---|---|---|---|---|---|")
    tail = ("\n\nState changes of run A after DATA (in the words that the run goes on after lock): "
            + "; ".join(later) + ".") if later else ""
    return head + "\n" + "\n".join(rows) + tail


# ------------------------------------------------------------------ registers and pins

def register_sections(registers_md):
    """(map, states): the register map of docs/registers.md (its sections up to 'Training sequence',
    headings moved one level down) and the table and text of its 'Training sequence' section."""
    path = Path(registers_md)
    if not path.is_file():
        raise DatasheetError(f"registers: {path} is missing")
    t = path.read_text()
    i = t.find("\n## ")
    j = t.find("\n## Training sequence")
    if i < 0 or j < 0 or j < i:
        raise DatasheetError(f"registers: {path} lacks its sections or its 'Training sequence' section")
    intro = t[:i].split("\n", 1)[1].strip()
    body = t[i + 1:j].replace("\n## ", "\n### ")
    body = ("### " + body[3:]) if body.startswith("## ") else body
    states = t[j + len("\n## Training sequence"):].strip()
    if "| State |" not in states:
        raise DatasheetError(f"registers: {path}: no state table under 'Training sequence'")
    return intro + "\n\n" + body.strip(), states


def expand_ports(spec):
    """Port names of a pin-table cell: 'a b', 'x0..3', 'x0..x3', 'x_0..6', 'a[3:0]' -> names."""
    out = []
    for tok in re.split(r"[,\s]+", spec.strip()):
        if not tok:
            continue
        m = re.fullmatch(r"(\w*?)(\d+)\.\.(?:\1)?(\d+)", tok)
        if m:
            out += [f"{m.group(1)}{k}" for k in range(int(m.group(2)), int(m.group(3)) + 1)]
        else:
            out.append(re.sub(r"\[.*\]$", "", tok))
    return out


def table_ports(template, heading):
    """Port names of the first column of the table under a template heading."""
    k = template.find(heading)
    if k < 0:
        raise DatasheetError(f"template: no section {heading!r}")
    names = []
    for line in template[k:].splitlines()[1:]:
        if line.startswith("#"):
            break
        if line.startswith("|") and not line.startswith("|---") and not line.startswith("| Port"):
            names += expand_ports(line.split("|")[1].replace("`", ""))
    return names


def check_pins(template, run_root):
    sp = Path(run_root) / "spice" / "rx_lane.sp"
    sv = Path(run_root) / "rtl" / "rx_ctrl.sv"
    for p in (sp, sv):
        if not p.is_file():
            raise DatasheetError(f"pins: {p} is missing")
    text = sp.read_text()
    m = re.search(r"^\.subckt rx_lane ((?:.*\n\+.*)*.*)$", text, re.M)
    if not m:
        raise DatasheetError(f"pins: no .subckt rx_lane in {sp}")
    lane_ports = m.group(1).replace("\n+", " ").split()
    mv = re.search(r"module rx_ctrl\s*\((.*?)\);", sv.read_text(), re.S)
    if not mv:
        raise DatasheetError(f"pins: no module rx_ctrl in {sv}")
    ctrl_ports = re.findall(r"(\w+)\s*(?:,|$)", re.sub(r"//.*", "", mv.group(1)), re.M)
    for what, want, heading in (("rx_lane", lane_ports, "### 2.1"), ("rx_ctrl", ctrl_ports, "### 2.2")):
        have = table_ports(template, heading)
        if sorted(have) != sorted(want):
            raise DatasheetError(f"pins: the {what} table of the template does not list the ports of the source: "
                                 f"missing {sorted(set(want) - set(have))}, extra {sorted(set(have) - set(want))}")


# ------------------------------------------------------------------ clock limits from the tap-one bench

KEEP_LINE = re.compile(r"keep (-?[\d.]+) ps: .*skew ([+-]?\d+) ps duty (\d+) %")


def worst_keep_setting(report, corner):
    """(skew_ps, duty_pct) of the shortest keep time that the tap1 bench prints at a corner
    ('tap1.py: keep X ps: ..., skew S ps duty D %', shortest first); None when it prints none."""
    d = report.bench_dir("tap1", corner)
    log = d / "command.log"
    if not log.is_file():
        return None
    best = None
    for line in log.read_text(errors="replace").splitlines():
        m = KEEP_LINE.search(line)
        if m and (best is None or float(m.group(1)) < best[0]):
            best = (float(m.group(1)), int(m.group(2)), int(m.group(3)))
    return None if best is None else best[1:]


def clock_limits(tap1, missing):
    """Section 7 from the tap1 bench's figures: keep time, hold time and hold margin over the swept
    clock settings; the bench's swept limits where it prints them (skew_limit_ps, duty_limit_pct)."""
    keys = ("keep_nominal_ps", "keep_ps", "hold_ps", "hold_margin_ps")
    rows, f = [], {}
    for c in CORNERS:
        bf = tap1.bench_figures("tap1", c)
        if bf is None:
            missing.append(f"tap1: the tap1 bench has no run folder at {c}")
            bf = {}
        f[c] = bf
        for k in keys:
            if k not in bf:
                missing.append(f"tap1: the tap1 bench printed no {k} at {c}")
        rows.append(f"| {c} | " + " | ".join(fmt(bf.get(k)) for k in keys) + " |")
    out = ["Each data latch drives tap one of the other phase's summer and must keep that correction until the "
           "other latch's hold time has passed after its own sampling edge. The tap1 bench (`benches/tap1.py`, "
           "the extracted rx_tap1 in its lane surroundings, `signoff run signoff/tap1.toml`) measures how long "
           "the correction is kept after the edge (keep) and the latches' hold time, over c0-c180 skew -20, 0 "
           "and +20 ps and duty 47, 50 and 53 % in every combination (skew moves ck180 and ck270 against ck0 "
           "and ck90; duty holds every phase high for duty x 2 UI); the hold margin is keep less hold time, "
           "the worst over both latches and every setting (extracted rx_tap1):\n",
           "| Corner | keep, skew 0 and duty 50 % (ps) | keep, worst setting (ps) | hold time (ps) | hold margin, "
           "worst setting (ps) |\n|---|---|---|---|---|\n" + "\n".join(rows) + "\n"]
    lim = {k: [f[c].get(k) for c in CORNERS] for k in ("skew_limit_ps", "duty_limit_pct")}
    margins = [f[c].get("hold_margin_ps") for c in CORNERS]
    if None in margins:
        return "\n".join(out)
    if min(margins) > 0:
        out.append("**Limits** (the range that the bench swept, with a positive hold margin at every corner, "
                   "extracted rx_tap1, no mismatch): skew of the clock inputs ck180 and ck270 against ck0 and ck90 within +-20 ps, and duty "
                   "cycle of every clock input within 47 to 53 %. Outside it the margin was not simulated.\n")
    else:
        out.append("**No limit is given**: the hold margin is negative at a corner within the swept range "
                   "(table above).\n")
        return "\n".join(out)
    if all(v is not None for v in lim["skew_limit_ps"] + lim["duty_limit_pct"]):
        worst_s = min(CORNERS, key=lambda c: f[c]["skew_limit_ps"])
        worst_d = min(CORNERS, key=lambda c: f[c]["duty_limit_pct"])
        fit = [f[c].get("clock_fit_rms_ps") for c in CORNERS]
        out.append("Extrapolation, labelled as such (not simulated at the limit, and not a limit of this datasheet): "
                   "the bench fits each latch's keep time against skew and duty over the swept settings and "
                   "extrapolates the hold margin to zero (its figures `skew_limit_ps`, `duty_limit_pct`): "
                   f"skew up to +-{fmt(f[worst_s]['skew_limit_ps'])} ps with the duty anywhere in 47 to 53 % "
                   f"({worst_s} corner), and duty up to 50 +- {fmt(f[worst_d]['duty_limit_pct'])} % with the skew "
                   f"anywhere in +-20 ps ({worst_d} corner)"
                   + (f"; the fit's rms residual is at most {fmt(max(fit))} ps" if None not in fit else "")
                   + ". These bound the tap-one loop's hold margin alone; the eye's timing, the CDR's phase and "
                   "the latches' regeneration bound skew and duty elsewhere, and the bench does not judge them.")
        return "\n".join(out)
    ext = []
    for c in CORNERS:
        drop = f[c]["keep_nominal_ps"] - f[c]["keep_ps"]
        setting = worst_keep_setting(tap1, c)
        if drop > 0 and setting is not None:
            ext.append((1.0 + f[c]["hold_margin_ps"] / drop, c, setting))
    if ext:
        k, c, (s, d) = min(ext)
        out.append(f"Extrapolation, labelled as such (not simulated, no limit of this datasheet): keep_ps falls by "
                   f"{fmt(f[c]['keep_nominal_ps'] - f[c]['keep_ps'])} ps from skew 0 and duty 50 % to the worst swept "
                   f"setting at the {c} corner (skew {s:+d} ps, duty {d} %). Continuing that fall linearly along the "
                   f"same direction, the hold margin of {fmt(f[c]['hold_margin_ps'])} ps would reach zero at about "
                   f"{k:.1f} times that setting's distance from nominal (skew {s * k:+.0f} ps together with duty "
                   f"{50 + (d - 50) * k:.1f} %).")
    return "\n".join(out)


# ------------------------------------------------------------------ the model's estimate and bathtub

def estimate_lines(model_dirs):
    """The model bench's printed assumptions of its estimates (run.log lines '# estimate (model, ...')."""
    out = {}
    for c in CORNERS:
        log = model_dirs[c] / "command.log"
        if not log.is_file():
            raise DatasheetError(f"model bench at {c}: {log} is missing")
        lines = [ln[2:].strip() for ln in log.read_text(errors="replace").splitlines()
                 if ln.startswith("# estimate (model")]
        if len(lines) != 2:
            raise DatasheetError(f"model bench at {c}: expected two estimate lines in {log}, found {len(lines)}")
        out[c] = lines
    return out


def crossing_width(d, b, level=-12.0):
    """Width (UI) of the bathtub below `level` around its lowest point, by linear interpolation; None
    when it is not below the level, or when a wall does not reach it within the swept offsets."""
    import numpy as np
    d, b = np.asarray(d, float), np.asarray(b, float)
    i = int(np.argmin(b))
    if b[i] >= level:
        return None
    lo = hi = None
    for j in range(i, 0, -1):
        if b[j - 1] >= level:
            lo = d[j - 1] + (level - b[j - 1]) * (d[j] - d[j - 1]) / (b[j] - b[j - 1])
            break
    for j in range(i, len(b) - 1):
        if b[j + 1] >= level:
            hi = d[j] + (level - b[j]) * (d[j + 1] - d[j]) / (b[j + 1] - b[j])
            break
    if lo is None or hi is None:
        return None
    return lo, hi


# ------------------------------------------------------------------ main

def check_figure(report, name):
    """A figure of any check of a report (e.g. rx_tap1.area_um2 of lvs), else None."""
    if report is None:
        return None
    for chk in report.d["checks"].values():
        for k, v in (chk.get("figures") or {}).items() if isinstance(chk, dict) else []:
            val = v.get("value") if isinstance(v, dict) else v
            if k == name and isinstance(val, (int, float)):
                return float(val)
    return None


def other_checks(reports):
    """Table of every check but spec of the reports: status and what its items say."""
    rows = []
    for rep in reports:
        if rep is None:
            continue
        for name, chk in rep.d["checks"].items():
            if name == "spec":
                continue
            if not isinstance(chk, dict) or "status" not in chk:
                raise DatasheetError(f"report of {rep.config}: a garbled check {name}")
            items = [f"{it.get('name', '')}: {it.get('text', '')}" for it in chk.get("items", [])
                     if isinstance(it, dict)]
            said = "; ".join(items) or "; ".join(n for n in chk.get("notes", []) if isinstance(n, str))
            said = said if len(said) <= 300 else said[:297] + "..."
            rows.append(f"| `{rep.config}` | {name} | {chk['status']} | {said.replace('|', '/')} |")
    if not rows:
        return ""
    return ("The run's other checks (each configuration's report; `lock`: the project's copies of the locked "
            "files; `drc`, `lvs`, `pex`: the drawn rx_tap1; `faults`: the planted faults):\n\n"
            "| Configuration | Check | Status | Items |\n|---|---|---|---|\n" + "\n".join(rows))


def build(run_root, label, out, plots_dir, draft=False):
    """Read the run, fill the template, then write the plots and the datasheet; returns the list of
    what was missing (empty unless draft; without draft anything missing raises first)."""
    run_root = Path(run_root).resolve()
    if not label or not label.strip():
        raise DatasheetError("the run needs a label (LABEL=...)")
    label = label.strip()
    missing = []
    sdir = run_root / "build" / "signoff"
    _, lane_corners, lane_rows = read_limits(run_root / "signoff" / "lane.limits.toml")
    _, tap1_corners, tap1_rows = read_limits(run_root / "signoff" / "tap1.limits.toml")
    pending = read_pending(run_root / "signoff" / "pending")
    template = TEMPLATE.read_text()
    check_pins(template, run_root)
    lane = Report(sdir / "lane", "lane", lane_corners)
    try:
        tap1 = Report(sdir / "tap1", "tap1", tap1_corners)
    except DatasheetError as e:
        if not draft:
            raise
        tap1 = None
        missing.append(str(e))

    model_dirs = {c: sdir / "lane" / "spec" / "model" / c for c in CORNERS}
    for c, p in model_dirs.items():
        if not p.is_dir():
            raise DatasheetError(f"model bench: no run folder {p}")

    vals = {}
    vals["RUN_LINE"] = (f"Run: {label}. `signoff run signoff/lane.toml`: SIGNOFF {lane.verdict}; `signoff run "
                        f"signoff/tap1.toml`: {('SIGNOFF ' + tap1.verdict) if tap1 else 'missing'} (each the verdict of its "
                        f"report). Generated by `docs/datasheet.py` from that run's reports and run folders.")
    area = check_figure(tap1, "rx_tap1.area_um2")
    wiring = check_figure(tap1, "rx_tap1.wiring_fF")
    vals["TAP1_AREA"] = ((f"{fmt(area)} um2" if area is not None else "its area is not in the run's report")
                         + (f", {fmt(wiring)} fF of wiring capacitance in its extraction" if wiring is not None else "")
                         + "; `signoff run signoff/tap1.toml`")
    vals["OTHER_CHECKS"] = other_checks([lane, tap1])

    l1, n1 = spec_rows(run_root, lane, lane_rows, lane_corners, pending, missing)
    l2, n2 = (spec_rows(run_root, tap1, tap1_rows, tap1_corners, pending, missing) if tap1
              else ([f"| `{r['name']}` | {r.get('about', '')} | {limit_text(r)} | missing | missing | missing | "
                     f"missing | `tap1` | missing |" for r in tap1_rows], []))
    vals["SPEC_TABLE"] = SPEC_HEAD + "\n" + "\n".join(l1 + l2)
    vals["SPEC_NOTES"] = "\n".join(n1 + n2) or "No row is open."

    regmap, states = register_sections(run_root / "docs" / "registers.md")
    vals["REGISTER_MAP"] = ("The map of the logic's registers, as `docs/registers.md` gives it (that page is the "
                            "map's source; this section is its copy at the run).\n\n" + regmap)
    vals["STATES_TABLE"] = states
    vals["TRAINING_TABLE"] = ("UI spent in each state by the training logic (RTL in Icarus) on the model, in run A of "
                              "the model bench at each corner (from reset; 0.01 UI rms random jitter and the front "
                              "end's simulated noise; no frequency offset, sinusoidal jitter or mismatch), and the UI "
                              "from the release of reset until settled and locked of runs A, B (200 ppm, 0.2 UIpp "
                              "sinusoidal jitter at 1 MHz, sampler and data-path offsets drawn from the seed) and C "
                              "(as B at 0.4 UIpp) (`model` bench, model):\n\n" + training_table(model_dirs, lane))

    bits = []
    for c in CORNERS:
        lf = lane.bench_figures("lane", c) or {}
        if "bits" in lf and "sim_bits" in lf:
            bits.append(f"{c} {fmt(lf['sim_bits'])} simulated, {fmt(lf['bits'])} compared")
        else:
            bits.append(f"{c} missing")
            missing.append(f"lane: the lane bench printed no bits or sim_bits at {c}")
    lane_slow = sdir / "lane" / "spec" / "lane" / "slow" / "lane"
    eyes = (lane_slow / "measure.json").is_file()
    if not eyes:
        missing.append(f"lane: no lane run folder {lane_slow} for the eyes")
    vals["CLOCK_LIMITS"] = clock_limits(tap1, missing) if tap1 else "**Missing**: the run has no tap1 report."
    if missing and not draft:
        raise DatasheetError("missing from the run: " + "; ".join(missing))

    from lanesim import plots
    curves, widths = {}, []
    ber = lane.row_values("ber")
    for c in CORNERS:
        try:
            d, b = plots.bathtub_of_run(model_dirs[c])
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise DatasheetError(f"bathtub at {c}: {e}") from None
        i0 = int(abs(d).argmin())
        if d[i0] != 0.0 or len(ber.get(c, [])) != 1 or abs(b[i0] - ber[c][0]) > 0.01:
            raise DatasheetError(f"bathtub at {c}: the estimate at offset 0 ({b[i0]:.4f}) is not the row ber's "
                                 f"figure {ber.get(c)}: the run folder is not the report's run")
        curves[c] = (d, b)
        w = crossing_width(d, b)
        widths.append(f"| {c} | {fmt(ber[c][0])} | {fmt(float(b.min()))} at {d[int(b.argmin())]:+.3f} UI | "
                      + (f"{w[0]:+.3f} to {w[1]:+.3f} UI ({w[1] - w[0]:.3f} UI)" if w else "not below 1e-12")
                      + " |")
    est = estimate_lines(model_dirs)
    vals["BER_NOTE"] = (
        "The error-rate rows are estimates of the model, not counts. Each takes the data samples' phase errors "
        "of training run B (run C for the 0.4 UIpp row) over the 2,000 words after lock, convolves them with "
        "0.01 UI rms random jitter, and holds each instant's ISI against the front end's simulated noise and a "
        "residual offset; the model bench prints its assumptions with each estimate:\n\n"
        + "\n".join(f"- {ln}" for c in CORNERS for ln in est[c])
        + "\n\nThe estimate leaves out the latches' own noise, and takes the timing noise as Gaussian to all "
          "depths: figures far below 1e-12 say that the random jitter's tail, not the amplitude noise, bounds the "
          "estimate, not that such rates are real. The lane bench's transistor runs (PRBS7 through channel and "
          "pads, extracted rx_tap1, other blocks schematic) are short: bits "
        + "; ".join(bits) + ". They show that the lane carries the pattern; they prove no error rate.")

    vals["PLOTS"] = "\n".join([
        "Channel loss of the project's 15 dB board-trace model (`channel/s21.py`, ngspice .ac of "
        "`channel/channel.sp`; not from the run above):\n\n![channel loss](plots/channel_loss.png)\n",
        "Eyes at both summer outputs at the slow corner, DFE on, at the codes and phase that the logic trained on "
        "the model (`lane` bench of the run above, `benches/plots.py eyes`; extracted rx_tap1, other blocks "
        "schematic)" + ("" if eyes else " (**missing**: the run has no lane run folder at slow)")
        + ":\n\n![eyes at the slow corner](plots/eyes_slow.png)\n",
        "Bathtub of the error-rate estimate (model): log10 of the estimated BER against a sampling-phase offset "
        "added to every data sample's phase error of training run B at each corner (`model/ber.py` "
        "bathtub_log10 on the model bench's run folders, `benches/plots.py`); at offset 0 it is the row `ber`'s "
        "figure. The offsets over which it stays below 1e-12 (model estimate, with the assumptions of "
        "section 5):\n\n| Corner | row `ber` (log10) | lowest (log10) | offsets below 1e-12 |\n|---|---|---|---|\n"
        + "\n".join(widths) + "\n\n![bathtub](plots/bathtub.png)\n",
        "Training trace at tt, run A of the model bench of the run above (RTL on the model; "
        "`benches/plots.py training`):\n\n![training at tt](plots/training_tt.png)\n",
        "The drawn tap-one loop rx_tap1 (`layout/plot.py` from the layout that `make layout` writes; Magic "
        "with the kit's device generators; not from the run above):\n\n![rx_tap1 layout](plots/rx_tap1_layout.png)",
    ])
    parts = [f"- `{k}`: {v}" for k, v in pending.items() if ":" not in k]
    vals["OPEN_ITEMS"] = (("Parts not built yet and open finds, as the project's pending list gives them at the "
                           "run:\n\n" + "\n".join(parts)) if parts else "The pending list names no open part.")

    text = re.sub(r"\A<!--.*?-->\n", "", template, flags=re.S)     # the template's own comment
    for k, v in vals.items():
        text = text.replace("{{" + k + "}}", v)
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    if left:
        raise DatasheetError(f"template: names left unfilled: {left}")
    if draft:
        text = (f"**DRAFT, not a datasheet: the run lacks {len(missing)} figures or folders:**\n\n"
                + "\n".join(f"- {m}" for m in missing) + "\n\n" + text)

    # the plots into a scratch folder first, so that a plot that fails leaves the old ones and no datasheet
    plots_dir = Path(plots_dir)
    scratch = plots_dir / ".datasheet-new"
    scratch.mkdir(parents=True, exist_ok=True)
    made = {"bathtub.png": lambda o: plots.plot_bathtub(curves, o, label),
            "training_tt.png": lambda o: plots.plot_training(model_dirs["tt"], o, label)}
    if eyes:
        made["eyes_slow.png"] = lambda o: plots.plot_eyes(lane_slow, o, label)
    try:
        for name, f in made.items():
            f(scratch / name)
    except (KeyError, IndexError, TypeError, ValueError, OSError, SystemExit, RuntimeError) as e:
        for p in scratch.iterdir():
            p.unlink()
        scratch.rmdir()
        raise DatasheetError(f"plot {name}: {e!r}") from None
    for name in made:
        os.replace(scratch / name, plots_dir / name)
    scratch.rmdir()
    Path(out).write_text(HEADER + text)
    return missing


def main(argv=None):
    ap = argparse.ArgumentParser(description="write docs/datasheet.md from a named sign-off run")
    ap.add_argument("--run", required=True, help="root of the checkout in which the sign-off runs ran")
    ap.add_argument("--label", required=True, help="the run's name, e.g. '.ci/run on a clean clone, DATE, HEAD x'")
    ap.add_argument("--out", default=str(HERE / "datasheet.md"))
    ap.add_argument("--plots", default=str(HERE / "plots"))
    ap.add_argument("--draft", action="store_true", help="development: print missing figures as such, exit 3")
    a = ap.parse_args(argv)
    try:
        missing = build(a.run, a.label, a.out, a.plots, a.draft)
    except DatasheetError as e:
        print(f"datasheet.py: FAIL: {e}", file=sys.stderr)
        return 1
    if missing:
        print(f"datasheet.py: DRAFT written to {a.out}, {len(missing)} missing: " + "; ".join(missing), file=sys.stderr)
        return 3
    print(f"datasheet.py: wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
