#!/usr/bin/env python3
"""Lane bench: PRBS7 through the channel and pads into rx_lane, in ngspice (transistors).

Run with the project's venv python; imports numpy and the project's package lanesim (the corner
header, leaf netlists, the sources and code pins of the deck, ngspice runs, wrdata files and the
measures); this script keeps the lane deck itself (deck_text and its settings MAXSTEP, PREAMBLE,
DEFAULT_BITS) and the lane's figures (measure).

Modes
- Under signoff (command bench): $SIGNOFF_HEADER (corner .lib lines, .temp, .param vdd) and
  $SIGNOFF_NETLIST (the leaf cells' subcircuits) are included as they are, the run folder is
  $SIGNOFF_DIR, the corner is $SIGNOFF_CORNER and SPICE_USERINIT_DIR comes from the environment.
- Standalone (`make lane`, no SIGNOFF_* set): the script writes the header of --corner tt|slow|fast
  and a .spiceinit with the kit's osdi lines into build/lane/<corner>/ (suffix -ch18 for the 18 dB
  channel, -standin for the stand-in lane) and concatenates build/netlist/CELL.spice of the leaf
  cells (xschem's commented **.subckt/**.ends lines made live).
- --standin: the behavioural development stand-in benches/standin/rx_lane.sp replaces every block
  (and benches/standin/channel_rc.sp replaces the channel while channel/channel.sp is missing or with
  --standin-channel). Never used by signoff.

Deck (deck.cir in the run folder)
- Transmitter: PRBS7 (lanesim.prbs: a(n) = a(n-6) xor a(n-7), generator x^7 + x^6 + 1, seed
  0x7F, i.e. the first seven bits are ones) as two PWL sources, one per side, around a 0.90 V common
  mode. Each side's source EMF swings +-400 mV, behind 50 ohm (100 ohm differential source): into a
  matched 100 ohm load that is +-200 mV a side, 800 mVppd differential. Edges are linear ramps of
  30 ps from 0 to 100 % (24 ps 10-90 %), centred on the bit boundaries: TX bit k occupies
  [k UI, (k+1) UI], UI = 1/1.5 GHz, its edges cross the common mode at k UI. Bit 0 is also the DC
  level before t = 0. The sources feed the channel's txp/txn; its rxp/rxn are padp/padn.
- Clocks: four 750 MHz CMOS phases 0 V / vdd, each an EMF behind 50 ohm into ck0 ck90 ck180 ck270,
  of the form vdd (1 + tanh(K sin(2 pi (t - t50) / 2 UI))) / 2 with K = CK_K = 12: 50 % duty, edges of
  39 ps from 10 to 90 %, flat tops (an EMF with smooth edges rather than a PULSE, whose corners put
  four breakpoints a period into every source and cost the simulation about three times its steps).
  Phase code p (0..127, 1/64 UI a step over the 2 UI period) puts the 50 % crossing of ck0's rising
  source EMF at
      t50 = 2 UI + p UI/64 + 2 m UI    (m = ..., -1, 0, 1, ...)
  i.e. p UI/64 after a TX bit boundary of even index (bit boundary 0 at t = 0 at the transmitter);
  ck90, ck180, ck270 follow at +UI/2, +UI, +3 UI/2. The clocks run from t = 0.
  The lane's samplers decide at the rising edges of the buffered c0 and c180, a buffer delay later.
- Reference current: an ideal 100 uA current source from the vdd net into iref.
- Codes: every code pin through 1 kohm to the vdd net (bit 1) or to ground (bit 0).
- Supply: one source {vdd} on the vdd net. Counted power: all that this source delivers, i.e. the
  lane's vdd port (clock buffers and dividers are inside the lane), the 100 uA of iref and the code
  resistors' current. Not counted: the clock sources and the transmitter, which are the bench's.
- Analysis: DECK_OPTIONS (`.option noopiter gminsteps=0 trtol=14`), then .tran with a 10 ps step and a
  DECK_MAXSTEP = 20 ps maximum step up to sim_bits UI; output by wrdata (text, every time point, one
  time column). The 20 ps cap and trtol 14 are used since 2026-12-20 (the comparison below, "20 ps,
  trtol 14"); before, the deck had a 10 ps cap and ngspice's default trtol 7, which the next
  sentences of this item describe. noopiter gminsteps=0 take the operating point straight to source stepping, where
  direct Newton, dynamic and true gmin stepping all failed first: 4167 -> 621 iterations at tt,
  3945 -> 1412 at fast, the same operating point within 0.01 mV (tt) and 0.15 mV (fast) at every
  printed node (operating-point runs of this deck, 2026-12-20). No tolerance or step changes, and the
  transient is ngspice's as before; the whole deck was not rerun with this line. The 10 ps cap sets
  95 % of the steps (20,607 time points at tt, 3.9 Newton iterations each, no rejected point); the
  device loads (15 to 18 ms an iteration for 1703 PSP and 60 r3_cmc instances in that deck, 1,517 PSP
  and 56 since the DACs' code buffers and the rx_sa samplers, 1,557 in the deck of 4ff58de (extracted
  rx_tap1, counted from its netlists), 1,345 since rx_dfe's parallel DAC cells are one cell each and
  taps 2 and 3 lost their unused b5 unit
  (spice/rx_dfe.sp; the bench at tt 2.674 -> 2.557 CPU s a simulated bit, `signoff sim
  signoff/lane.toml lane --corner tt`, 2026-12-20, a shared machine); ngspice has no bypass for OSDI
  models) are 83 % of the time, SPARSE 1.3's factor and solve 13 %. KLU (`.option klu`) cut
  those to about 1 % but printed "singular matrix" at PSP noise nodes (#NOI) in source stepping at
  fast, which this script's log check counts as a failure: not used.
- Reference (--reference): the same deck with a 5 ps step and ngspice's default options (no option
  line). A step or tolerance of this deck changes only where it keeps, against the reference: errors
  and edge mismatches equal, each summer's eye height within 2 mV and width within 0.01 UI, energy per
  bit within 0.2 %. Runs of 2026-12-20, ngspice 45, extracted rx_tap1: the deck that `signoff sim
  signoff/lane.toml lane --corner tt` wrote (codes t1 t2 t3 27 12 6, offe offo 1 -1, th 28, phase 110,
  ctle c5 r2), and the same deck with the fast corner's header and that corner's codes from the last
  CI run (26 15 8, 1 -1, 25, 113; slow alike with 29 6 3, 1 -1, 30, 105, no reference run), each
  equal (but for its comment lines) to what this script writes, run by ngspice and measured with --reuse (CPU s a simulated bit on a shared machine; even | odd
  summer; "10 ps, defaults" is the former deck, no option line):
      tt   reference        0 errors, 0/132 edges, 172.38 mV 0.8234 UI | 177.78 mV 0.8277 UI, 11.684 pJ, 10.01 s
      tt   10 ps, defaults  0 errors, 0/132 edges, 174.13 mV 0.8232 UI | 177.62 mV 0.8278 UI, 11.685 pJ,  5.81 s
      tt   trtol, reltol    0 errors, 0/132 edges, 173.75 mV 0.8192 UI | 172.38 mV 0.8208 UI, 11.679 pJ,  1.85 s
      fast reference        0 errors, 0/132 edges, 165.32 mV 0.8384 UI | 171.04 mV 0.8463 UI, 14.413 pJ, 10.59 s
      fast trtol, reltol    0 errors, 0/132 edges, 161.40 mV 0.8076 UI | 165.95 mV 0.8028 UI, 14.483 pJ,  2.29 s
      slow trtol, reltol    0 errors, 0/132 edges, 156.54 mV 0.8500 UI (worse summer), 9.236 pJ,  1.79 s
  "trtol, reltol" is `.option klu noopiter gminsteps=0 trtol=20 reltol=2e-3` and a 50 ps maximum
  step (the deck's other lines the same): 5,116 time points at tt (6.2 iterations each). It is not used: at fast it moves the eye widths by -0.031 and -0.044 UI,
  the heights by -3.9 and -5.1 mV and the energy by +0.5 %, at tt the odd summer's height by -5.4 mV.
  A 20 ps maximum step with the deck's other lines unchanged (`.option noopiter gminsteps=0`, default
  tolerances; the decks of `signoff sim signoff/lane.toml lane --corner tt|fast` of 2026-12-20 with only
  the .tran line's maximum step changed, run by ngspice and measured with --reuse):
      tt   20 ps            0 errors, 0/132 edges, 176.03 mV 0.8239 UI | 177.3 mV 0.828 UI, 11.689 pJ,  4.62 s
      fast 20 ps            0 errors, 0/132 edges, 165.12 mV 0.8353 UI | 170.6 mV 0.843 UI, 14.430 pJ,  5.30 s
  (13,631 time points at tt, 4.2 iterations each; 15,624 at fast): not used. At tt it moves the even
  summer's height by +3.65 mV against the reference (the 10 ps deck +1.75 mV), beyond the 2 mV above,
  and it saves only 9 to 20 % of the time: past 10 ps the truncation-error control sets most steps.
  A 20 ps maximum step with trtol 14 (`.option noopiter gminsteps=0 trtol=14`, default reltol; the
  decks this script writes under signoff's variables with the model bench's tt header and cells,
  2026-12-20, i.e. the circuits of that date, and run A's codes: tt t1 t2 t3 30 12 7, offe offo 1 -1,
  th 27, phase 105 from `signoff sim signoff/lane.toml model --corner tt`; fast 28 16 8, 1 -1, 24,
  phase 108 from that bench at fast on the same cells, with the fast header; reference and candidate run on a machine
  shared with other runs):
      tt   reference        0 errors, 0/132 edges, 179.85 mV 0.8727 UI | 180.08 mV 0.8721 UI, 7.729 pJ, 10.13 s
      tt   20 ps, trtol 14  0 errors, 0/132 edges, 179.27 mV 0.8704 UI | 179.40 mV 0.8702 UI, 7.736 pJ,  3.63 s
      fast reference        0 errors, 0/132 edges, 169.51 mV 0.8621 UI | 170.94 mV 0.8655 UI, 9.296 pJ, 10.32 s
      fast 20 ps, trtol 14  0 errors, 0/130 edges, 168.49 mV 0.8668 UI | 170.39 mV 0.8653 UI, 9.314 pJ,  4.04 s
  (11,231 time points at tt, 4.3 iterations each, 384 rejected; 12,031 at fast, 829 rejected; the
  reference 40,313 at tt). At tt within the stated amounts (heights -0.59 and -0.69 mV, widths
  -0.0023 and -0.0018 UI, energy +0.09 %).
  At fast heights -1.02 and -0.55 mV, widths +0.0047 and -0.0002 UI, energy +0.19 %, but the
  candidate's word framing differs (alignment 18 against 16, 130 edge positions judged against
  132, its compared window 2 UI later): the divider started in another phase, so it is not the
  same comparison, and the energy sits at the limit. Kept all the same (2026-12-20): every stated
  amount holds at both corners (errors and edge mismatches 0 and 0, heights within 1.02 mV, widths
  within 0.0047 UI, energy within 0.19 %), and the divider's start phase is arbitrary after power-up
  (spice/rx_clk.sp), so the compared 264 bits are another stretch of the same PRBS7 period. What
  stands against it, written down: at fast the comparison is not of the same bits, its energy lies
  0.01 % inside the 0.2 % amount, and the slow corner was not compared against a reference (a slow
  lane run with these settings first ran in the sign-off run that followed). It cuts the deck from
  10.1 to 3.6 CPU s a bit at tt and from 10.3 to 4.0 at fast against the reference (the former
  10 ps deck: 5.4 / 6.0 CPU s a bit in the CI run of c33e24f). trtol alone
  with the 10 ps cap was not run: the cap, not the truncation-error control, sets 95 % of the steps
  and the transmitter's breakpoints most of the rest, so it could save little. The 20 ps deck with
  default tolerances above was not rerun on these circuits, so whether trtol 14 or the circuits
  make its tt heights agree here is not known.
  The model's block simulations (model/blocksim.py) keep MAXSTEP = 10 ps and ngspice's defaults.

Measurement (lanesim.measure; the deck's sources and code pins are lanesim.deck's, its runs lanesim.ngspice's)
- Words: d0..d7 are read at the middle of each ckd period (between consecutive rising crossings
  of vdd/2; the lane changes them after ckd rises), d0 earliest, and strung into one stream.
- Preamble: the first PREAMBLE = 24 received bits (3 words from the first full ckd period, which
  starts about 5 UI after t = 0) are skipped. The first word holds bits sent before the pattern
  began; the bias, CTLE and DFE start from the operating point, and at tt the second word is
  already right, so the third word is margin. The rest are compared ("bits"). The compared
  window is [edge of the first compared word, edge after the last one]; its length is bits x UI.
- Alignment: the compared stream is searched against the sent PRBS7 over 128 offsets (one period
  and one more): received bit i is sent bit (i + alignment) mod 127 of the period starting at the
  seed. No offset with at most 10 % mismatches means no lock: alignment = -1 and every compared bit
  counts as an error.
- Eye: at each rising crossing of vdd/2 of v(xlane.c0) in the compared window the even summer
  v(xlane.xdfe.sep, xlane.xdfe.sen) is read, at v(xlane.c180) the odd summer (sop, son). The
  instants of both, in time order, form one stream of samples; the sent bit of sample j is found by
  aligning the signs of the samples to the sent PRBS7 in the same way (sample j is sent bit
  (j + q) mod 127, q the best offset). Height = min over 1-bits - max over 0-bits at the instant;
  width = span of time shifts (1/64 UI grid, interpolated) around the instant over which the height
  stays positive. The figure is the worse summer: the lower height and the lower width.
- Edges: e0..e7 are read like the data words (the same ckd periods); e(k) lies between d(k) and
  d(k + 1), e7 between d7 and the next word's d0. Over the compared bits, an edge sample between two
  equal received data bits must equal them: edge_mismatches counts those that do not, edge_samples
  the positions judged (lanesim.measure.edge_mismatches). Edges at transitions are not judged.
- Energy: integral of vdd x (-i(vvdd)) over the compared window, divided by its length in UI.
- CPU: user + system time of the ngspice child (getrusage), divided by sim_bits.

Codes: under signoff this script is called by benches/link.py (bench `lane`), which passes the codes
and phase that the training logic found on the link model. Standalone, --codes FILE reads them from
a JSON file (a link run's train_A.json, or a plain dict with every code and phase), and options
override single entries; codes not given are 0. Every run prints the codes it used (code_*, phase).
"""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from lanesim import measure as lm
from lanesim import ngspice
from lanesim import corners
from lanesim.corners import CORNERS
from lanesim.deck import (CK_K, CK_RS, CODE_FIELDS, CODE_ORDER, IREF, OUTFILE, R_CODE, SAVE,  # noqa: F401
                          TX_CM, TX_EDGE, TX_EMF, TX_RS, UI, ZERO_CODES, clock_sources, code_bits,
                          code_resistors, pwl_line, pwl_points)
from lanesim.netlist import CELLS, ROOT, levels
from lanesim.prbs import PRBS7_PERIOD, PRBS7_SEED, prbs7
from lanesim.wrdata import read_wrdata

HERE = Path(__file__).resolve().parent

# The transmitter, clock and code sources and their constants are lanesim.deck's (shared with the block
# simulations); the lane deck's own settings follow.
MAXSTEP = 10e-12      # s, the block simulations' transient step (model/blocksim.py), not the deck's
DECK_TSTEP = 10e-12   # s, the lane deck's .tran step (its first step; output is every time point)
DECK_MAXSTEP = 20e-12  # s, the lane deck's maximum step (see the module header)
DECK_OPTIONS = ".option noopiter gminsteps=0 trtol=14"   # operating point by source stepping; trtol (module header)
REF_MAXSTEP = 5e-12   # s, the reference run's step (--reference: ngspice's default options)
PREAMBLE = 24         # received bits skipped
DEFAULT_BITS = 296    # simulated bits (sim_bits): 288 received, 264 compared

# The behavioural stand-in's own codes (benches/standin/rx_lane.sp: tap LSB 2 mV at the summer).
STANDIN_CODES = dict(ctle_c=0, ctle_r=0, t1=20, t2=6, t3=3, offe=0, offo=0, th=0, phase=60)


def codes_from_file(path):
    """Codes and phase from a JSON file: a training result of lanesim.train or benches/link.py
    (train_A.json: {"codes": {...}, "phase": p}) or a plain {code: value, ..., "phase": p}."""
    d = json.loads(Path(path).read_text())
    if not isinstance(d, dict):
        raise ValueError(f"{path}: not a JSON object")
    src = dict(d.get("codes", d))
    if "phase" in d:
        src["phase"] = d["phase"]
    missing = [k for k in CODE_ORDER if k not in src]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {k: int(src[k]) for k in CODE_ORDER}


# ---------------------------------------------------------------- deck

def lane_ports():
    p = ["padp", "padn", "ck0", "ck90", "ck180", "ck270", "iref",
         "ctle_c0", "ctle_c1", "ctle_c2", "ctle_r0", "ctle_r1"]
    p += [f"t1_{i}" for i in range(7)] + [f"t2_{i}" for i in range(6)] + [f"t3_{i}" for i in range(6)]
    p += [f"offe_{i}" for i in range(7)] + [f"offo_{i}" for i in range(7)] + [f"th_{i}" for i in range(7)]
    p += [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)] + [f"err{i}" for i in range(4)]
    p += ["ckd", "ckw", "vdd", "0"]
    return p


def deck_text(includes, channel, sim_bits, codes, maxstep=None, reference=False):
    """The lane deck; reference=True writes the reference run's analysis (REF_MAXSTEP and ngspice's
    default options, no option line)."""
    maxstep = maxstep or (REF_MAXSTEP if reference else DECK_MAXSTEP)
    tstep = min(DECK_TSTEP, maxstep)
    tstop = sim_bits * UI
    bits = prbs7(sim_bits, PRBS7_SEED)
    L = [f"* island-latch lane bench deck, written by benches/lane.py: PRBS7 seed 0x{PRBS7_SEED:02X}, "
         f"{sim_bits} bits, channel{channel}, phase {codes['phase']}"]
    L += ["* TX: PRBS7 a(n) = a(n-6) xor a(n-7) from the seed; bit k on [k UI, (k+1) UI]; each side +-400 mV EMF",
          "*   around 0.90 V behind 50 ohm (+-200 mV a side, 800 mVppd into a matched 100 ohm load);",
          "*   30 ps linear edges (0-100 %) centred on the bit boundaries.",
          "* Clocks: 750 MHz 0/vdd EMF vdd(1+tanh(12 sin(2 pi (t-t50)/2UI)))/2 (39 ps 10-90 %), 50 ohm;",
          "*   ck0 rises (50 %) at t50 = 2 UI + phase UI/64",
          "*   + 2 m UI, ck90 ck180 ck270 at +UI/2 +UI +3UI/2.",
          f"* iref: {IREF * 1e6:g} uA source from the vdd net. Codes: 1 kohm to vdd or ground.",
          "* Counted supply: vvdd (the lane's vdd, iref, code resistors); clock and TX sources are not counted.",
          f"* stop time {tstop:.6e} s ({sim_bits} UI), maximum step {maxstep:g} s"
          + (" (reference form)." if reference else ".")]
    L += [f".include {p}" for p in includes]
    L += ["", "* supply (counted: all that vvdd delivers, iref and code resistors included)",
          "vvdd vdd 0 {vdd}",
          f"iiref vdd iref {IREF:g}",
          "", "* transmitter: +-400 mV EMF a side around 0.90 V behind 50 ohm, 30 ps 0-100 % edges",
          pwl_line("vtxp", "txep", "0", pwl_points(bits, TX_EMF, TX_CM)),
          pwl_line("vtxn", "txen", "0", pwl_points(1 - bits, TX_EMF, TX_CM)),
          f"rtxp txep txp {TX_RS:g}", f"rtxn txen txn {TX_RS:g}",
          f"xch txp txn padp padn 0 channel{channel}",
          "", "* clocks: 50 % crossing of ck0's rising edge at 2 UI + phase UI/64 (+ 2 m UI)"]
    L += clock_sources(codes["phase"])
    L += ["", "* codes: 1 kohm to vdd (1) or ground (0)"]
    L += code_resistors(codes)
    ports = lane_ports()
    L += ["", "xlane"]
    for i in range(0, len(ports), 12):
        L.append("+ " + " ".join(ports[i:i + 12]))
    L.append("+ rx_lane")
    L += ["", ".save " + " ".join(SAVE),
          *([] if reference else [DECK_OPTIONS]),
          f".tran {tstep:g} {tstop:.6e} 0 {maxstep:g}",
          ".control", "set wr_singlescale", "set wr_vecnames", "run",
          f"wrdata {OUTFILE} " + " ".join(SAVE), "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- run

def fail(msg, code=1):
    print(f"lane.py: FAIL: {msg}", file=sys.stderr)
    sys.exit(code)


def run_ngspice(run_dir, env):
    """ngspice on run_dir/deck.cir (lanesim.ngspice.run, strict: any "singular matrix" line fails the
    run); writes cpu.txt; fails the run on any error."""
    try:
        cpu = ngspice.run(run_dir, env)
    except ngspice.NgspiceError as e:
        fail(str(e))
    (run_dir / "cpu.txt").write_text(f"{cpu:.3f}\n")
    return cpu


# ---------------------------------------------------------------- measurement

def measure(data, vdd, sim_bits, preamble=PREAMBLE):
    t = data["time"]
    half = vdd / 2
    words, edges, marginal = lm.sample_words(t, [data[f"v(d{i})"] for i in range(8)], data["v(ckd)"], half)
    nwords = len(edges) - 1
    if preamble % 8:
        raise lm.MeasureError("the preamble must be whole words")
    w0 = preamble // 8
    if nwords <= w0:
        raise lm.MeasureError(f"only {nwords} words received, none after the {preamble}-bit preamble")
    rx = words[preamble:]
    ta, tb = edges[w0], edges[nwords]
    ref = prbs7(len(rx) + PRBS7_PERIOD, PRBS7_SEED)
    al = lm.align(rx, ref)
    res = dict(bits=len(rx), words=nwords, window_s=[ta, tb], marginal_reads=marginal,
               best_offset=al.offset, best_errors=al.errors, locked=bool(al.locked))
    res["errors"] = al.errors if al.locked else len(rx)
    res["alignment"] = al.offset if al.locked else -1
    inv = lm.align(1 - rx, ref)
    res["inverted_locks"] = bool(inv.locked)

    # edges: e(k) of a word lies between its d(k) and d(k + 1) (e7 before the next word's d0)
    ebits, eedges, emarg = lm.sample_words(t, [data[f"v(e{i})"] for i in range(8)], data["v(ckd)"], half)
    if len(eedges) != len(edges) or not np.allclose(eedges, edges):
        raise lm.MeasureError("edge words and data words are read on different ckd edges")
    mism, nsame = lm.edge_mismatches(rx, ebits[preamble:])
    res.update(edge_mismatches=mism, edge_samples=nsame, edge_marginal_reads=emarg)

    # eye: sampling instants in the compared window, with room for +-0.5 UI shifts
    lo, hi = max(ta, t[0] + UI), min(tb, t[-1] - UI)
    tc0 = lm.crossings(t, data["v(xlane.c0)"], half)
    tc1 = lm.crossings(t, data["v(xlane.c180)"], half)
    tc0 = tc0[(tc0 >= lo) & (tc0 < hi)]
    tc1 = tc1[(tc1 >= lo) & (tc1 < hi)]
    ve = data["v(xlane.xdfe.sep)"] - data["v(xlane.xdfe.sen)"]
    vo = data["v(xlane.xdfe.sop)"] - data["v(xlane.xdfe.son)"]
    ey = lm.summer_eyes(t, ve, vo, tc0, tc1, UI)
    res.update(eye_height_mv=ey["height_mv"], eye_width_ui=ey["width_ui"], eye_even=list(ey["even"]),
               eye_odd=list(ey["odd"]), eye_offset=ey["offset"], eye_sign_errors=ey["sign_errors"],
               eye_samples=ey["samples"], eye_locked=ey["locked"])
    p = -vdd * data["i(vvdd)"]
    res["energy_pj_per_bit"] = lm.energy(t, p, ta, tb, (tb - ta) / UI)
    res["mean_power_mw"] = res["energy_pj_per_bit"] * 1e-12 / UI * 1e3
    return res


# ---------------------------------------------------------------- main

def parse(argv):
    ap = argparse.ArgumentParser(description="PRBS7 lane bench (see the module header)")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt", help="standalone corner (default tt)")
    ap.add_argument("--channel", type=int, choices=[15, 18], default=15)
    ap.add_argument("--bits", type=int, default=DEFAULT_BITS, help="simulated bits, preamble included")
    ap.add_argument("--codes", help="JSON file of codes and phase (e.g. a link run's train_A.json)")
    ap.add_argument("--phase", type=int, help="clock phase code 0..127 (1/64 UI)")
    for name in CODE_FIELDS:
        ap.add_argument("--" + name.replace("_", "-"), dest=name, type=int, help=f"{name} code override")
    ap.add_argument("--maxstep", type=float, help="maximum time step in ps (development; default DECK_MAXSTEP)")
    ap.add_argument("--reference", action="store_true",
                    help="the reference analysis: REF_MAXSTEP, ngspice's default options (see the module header)")
    ap.add_argument("--standin", action="store_true", help="behavioural development stand-in lane")
    ap.add_argument("--standin-channel", action="store_true", help="RC stand-in channel (development)")
    ap.add_argument("--out", help="run folder (standalone; default build/lane/<corner>[-ch18][-standin])")
    ap.add_argument("--reuse", action="store_true", help="measure the run folder's existing output")
    return ap.parse_args(argv)


def run_context(corner_arg=None, out=None, channel=15, standin=False, standin_channel=False):
    """(signoff, run_dir, corner, vdd, env) of a run: under signoff from its variables, else standalone."""
    signoff = bool(os.environ.get("SIGNOFF_DIR"))
    env = dict(os.environ)
    if signoff:
        for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(k) or not Path(os.environ[k]).exists():
                fail(f"{k} not set or missing under signoff")
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            fail("SIGNOFF_VDD not set")
        if standin or standin_channel:
            fail("the stand-in is for development only, never under signoff")
    else:
        corner = corner_arg or "tt"
        vdd = CORNERS[corner]["vdd"]
        suffix = ("-ch18" if channel == 18 else "") + ("-standin" if standin else "")
        run_dir = Path(out) if out else ROOT / "build" / "lane" / (corner + suffix)
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    return signoff, run_dir, corner, vdd, env


def check_codes(codes):
    """Range check of a codes dict (every code field and the phase); fails the run when out of range."""
    if not 0 <= int(codes["phase"]) <= 127:
        fail("phase out of 0..127")
    for k in CODE_FIELDS:
        try:
            code_bits(k, codes[k])
        except (KeyError, ValueError) as e:
            fail(f"code {k}: {e}")


def simulate_and_measure(run_dir, corner, vdd, codes, env, signoff, channel=15, sim_bits=DEFAULT_BITS,
                         standin=False, standin_channel=False, maxstep=None, reuse=False, reference=False):
    """Write the deck into run_dir, run ngspice on it and measure its output; returns the figures.

    Under signoff the deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST; standalone it writes the
    corner's header, a .spiceinit and the leaf cells' netlists into run_dir. Fails the run (exit) on
    any simulation or measurement error.
    """
    check_codes(codes)
    tstop = sim_bits * UI
    if not reuse:
        incs = []
        if signoff:
            incs += [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        else:
            try:
                header, cpath, senv = corners.standalone(run_dir, corner, None if standin else CELLS, env)
            except FileNotFoundError as e:
                fail(str(e))
            env.update(senv)
            incs.append(str(header))
            if cpath is not None:
                incs.append(str(cpath))
        if standin:
            incs.append(str(HERE / "standin" / "rx_lane.sp"))
        else:
            for lv in levels(os.environ["SIGNOFF_NETLIST"] if signoff else None):
                p = ROOT / lv
                if not p.exists():
                    fail(f"{lv} missing")
                incs.append(str(p))
        ch = ROOT / "channel" / "channel.sp"
        if standin_channel or (standin and not ch.exists()):
            print("lane.py: using the RC stand-in channel benches/standin/channel_rc.sp", file=sys.stderr)
            ch = HERE / "standin" / "channel_rc.sp"
        elif not ch.exists():
            fail("channel/channel.sp missing")
        incs.append(str(ch))
        (run_dir / "deck.cir").write_text(deck_text(incs, channel, sim_bits, codes, maxstep, reference))
        out = run_dir / OUTFILE
        if out.exists():
            out.unlink()
        cpu = run_ngspice(run_dir, env)
    else:
        try:
            cpu = float((run_dir / "cpu.txt").read_text())
        except (OSError, ValueError):
            fail("--reuse: no cpu.txt in the run folder")

    try:
        data = read_wrdata(run_dir / OUTFILE, SAVE, t_stop=tstop)
        res = measure(data, vdd, sim_bits)
    except lm.MeasureError as e:
        fail(str(e), 2)
    res.update(cpu_s=cpu, sim_bits=sim_bits, corner=corner, channel=channel, codes=dict(codes),
               standin=standin)
    (run_dir / "measure.json").write_text(json.dumps(res, indent=1, default=float) + "\n")
    if not res["locked"]:
        print(f"lane.py: no lock: best offset {res['best_offset']} leaves {res['best_errors']} of "
              f"{res['bits']} bits wrong" + ("; the inverted stream locks (polarity)" if res["inverted_locks"] else ""),
              file=sys.stderr)
    print(f"lane.py: run folder {run_dir}; even eye {res['eye_even'][0]:.1f} mV {res['eye_even'][1]:.3f} UI, "
          f"odd eye {res['eye_odd'][0]:.1f} mV {res['eye_odd'][1]:.3f} UI; mean power "
          f"{res['mean_power_mw']:.2f} mW", file=sys.stderr)
    return res


def print_figures(res, codes):
    """The lane's figures as `name = value` lines for signoff (and the codes and phase used)."""
    print(f"bits = {res['bits']}")
    print(f"errors = {res['errors']}")
    print(f"alignment = {res['alignment']}")
    print(f"eye_height_mv = {res['eye_height_mv']:.2f}")
    print(f"eye_width_ui = {res['eye_width_ui']:.4f}")
    print(f"edge_mismatches = {res['edge_mismatches']}")
    print(f"edge_samples = {res['edge_samples']}")
    print(f"energy_pj_per_bit = {res['energy_pj_per_bit']:.3f}")
    print(f"cpu_s_per_bit = {res['cpu_s'] / res['sim_bits']:.4f}")
    print(f"sim_bits = {res['sim_bits']}")
    for k in CODE_FIELDS:
        print(f"code_{k} = {codes[k]}")
    print(f"phase = {codes['phase']}")


def main(argv=None):
    a = parse(argv)
    signoff, run_dir, corner, vdd, env = run_context(a.corner, a.out, a.channel, a.standin, a.standin_channel)
    if a.standin:
        codes, source = dict(STANDIN_CODES), "stand-in table STANDIN_CODES"
    elif a.codes:
        try:
            codes, source = codes_from_file(a.codes), f"file {a.codes}"
        except (OSError, ValueError) as e:
            fail(f"--codes: {e}")
    else:
        codes, source = dict(ZERO_CODES), "zero codes (no --codes file)"
    over = [k for k in CODE_ORDER if getattr(a, k) is not None]
    for k in over:
        codes[k] = getattr(a, k)
    print(f"lane.py: codes from the {source}" + (f", overridden: {' '.join(over)}" if over else ""),
          file=sys.stderr)
    res = simulate_and_measure(run_dir, corner, vdd, codes, env, signoff, a.channel, a.bits, a.standin,
                               a.standin_channel, a.maxstep * 1e-12 if a.maxstep else None, a.reuse,
                               a.reference)
    print_figures(res, codes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
