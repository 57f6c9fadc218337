#!/usr/bin/env python3
"""tap1: the drawn tap-one loop rx_tap1 alone in its lane surroundings (command bench of
signoff/tap1.toml; transistors, ngspice; one ngspice run at a time, one thread).

Figures (printed as `name = number`; times after a data latch's rising clock edge, its 50 % crossing
at the latch's clk pin):
  loop_delay_ui, loop_delay_ps  tap-one loop delay (the row tap1_loop): from the edge to 90 % of the
                 tap-one step at the other phase's summer output; the worse of both phases and both
                 step directions at skew 0 and duty 50 %, over two input sizes (the next two figures).
                 The tap-one step is the change, from 1.05 UI before the edge (end of the previous
                 hold) to 0.95 UI after it (end of this hold), of the difference of that summer's
                 differential output between copy a and its reference copy b; the delay runs to the
                 last entry into the band beyond 90 % of the step before 0.5 UI after the edge if the
                 difference is in the band there, else to its first entry after 0.5 UI (0 where it is
                 in the band from the edge on). From 0.5 UI on, the edge sampler on that summer and
                 any next data crossing disturb the difference, which is no part of the loop (the
                 nominal cases have no data crossing within 1 UI after their edge). Edges used: the
                 latch's decision changes and the two bits before it are equal, so that the latch
                 tracked its new bit for the last half UI only
                 (0.5 UI - EDGE_CLEAR here: the hard case of a lane, whose input changes halfway
                 between sampling edges).
  loop_delay_small_ui, loop_delay_lane_ui  the same with smaller data (EMF +-60 mV, about +-53 mV at
                 the summer outputs: a bit sampled against the tap-one correction, which this input
                 without ISI does not cancel, leaves the latch about 20 mV; benches/blk_loop.sp uses
                 +-40 mV with t1 = 16) and with data of the lane's size (EMF +-120 mV, about +-105 mV,
                 as the lane's eye of about 190 mV at the summer outputs).
  loop_delay_all_ui  the hard cases over every clock skew and duty of the run (printed, no row).
  tap1_step_mv   the smallest tap-one step of the nominal cases (2 x the tap weight).
  keep_ps        how long after the edge the tap-one correction at the latch's own summer output
                 stays at 90 % of its held value: the correction's value when the other latch's clock
                 falls (50 %), as that latch turns transparent and starts to leave its held decision;
                 edges with lane-size data where that held decision differs from the bit now sampled.
                 Worst (shortest)
                 over both latches, both directions and every clock setting: c0-c180 skew -20/0/+20 ps
                 x duty 47/50/53 %, applied at the clock EMFs (skew moves ck180 and ck270 against ck0
                 and ck90; every phase high for duty x 2 UI). keep_even_ps, keep_odd_ps per latch;
                 keep_nominal_ps at skew 0, duty 50 %. Negative when before the edge.
  hold_ps        the data latches' hold time: the zero crossing (after the edge) of the latch's
                 differential input (its summer's output) of the latest reversal of the lane's size
                 (data EMF from +-120 mV to -+120 mV) that still changes its decision (read at the end
                 of the hold, 0.95 UI after the edge); the larger of both directions, hold_even_ps and
                 hold_odd_ps per latch, at skew 0 and duty 50 %, in copy a's surroundings (the hold
                 time belongs to the latch's own clock edge; skew and duty move the other latch's
                 clock against it, which the keep time carries). Found by a bracket search on the
                 reversal time at the source (3 tests a kind and run, to a bracket of 2 ps:
                 hold_res_ps). The crossing itself jumps at the boundary (the
                 regenerating latch kicks back on its input), so the boundary is bracketed in
                 reversal time and the latest crossing of the reversals that changed the decision is
                 reported (no monotonic crossing assumed). Tests 4 UI apart (a summer carries the
                 decisions of the 3 edges before its latch's own through taps 1 to 3), and each
                 test's 3 edges before it see its start level, the first test's too (the warm-up ends
                 in it), so that every test has the same surroundings and none holds an earlier
                 test's outcome; hold_fuzz_ps: how far a reversal that did not change the decision lay
                 before the latest one that did (0 on a clean boundary; the later one is taken; more
                 than 10 ps fails the search as not monotonic).
  hold_margin_ps min over both latches of (its keep) - (its hold time). Printed when negative too.
  skew_limit_ps, duty_limit_pct  how far the clock inputs' c0-c180 skew and duty cycle may go before a
                 data latch's hold margin reaches zero. The keep time is the other latch's opening (its
                 clock's fall after the edge, which skew and duty move) plus the time the correction
                 then stays (flip). Per latch, the opening of every keep case is fitted by least squares
                 as a plane in skew and duty (the clocks' own timing: about +-1 ps/ps and 13.3 ps/%),
                 and the shortest flip over every case and setting is added to it for every setting:
                 this model margin, opening + shortest flip - hold time, lies at or below every
                 measured margin (a keep time itself is not linear in the settings: at slow, extracted
                 rx_tap1, the flips of this bench's run fall in two groups, 182 to 217 ps and 316 to
                 346 ps, which group depending on the setting; not examined further), and is
                 extrapolated to zero.
                 skew_limit_ps: the largest |skew| with the duty anywhere in 47..53 %; duty_limit_pct:
                 the largest |duty - 50 %| with the skew anywhere in -20..+20 ps; the worse latch of
                 each; each side taken at the slope's magnitude, so that a side that lengthens the keep
                 time is held to the limit of the other. These are the hold margin's bounds alone,
                 extrapolations beyond the swept span, not simulated at the limit: the flip is assumed
                 no shorter there than its shortest here, and the hold time and the edge samplers'
                 clearance of the data crossings (EDGE_CLEAR) are held at skew 0 and duty 50 %; the
                 eye's timing, the CDR's phase and the latches' regeneration time bound skew and duty
                 elsewhere, not here.
  skew_slope_even, skew_slope_odd  the fitted opening's slope against skew (ps/ps; the even latch's
                 other clock is c180, which the skew moves: about +1 for the even latch, -1 for the odd).
  duty_slope_even_ps_pct, duty_slope_odd_ps_pct  the same against duty (ps/%; the other latch's clock
                 falls 2 UI / 100 = 13.3 ps later a %). clock_fit_rms_ps: the opening fit's rms
                 residual, the larger latch's. flip_even_ps, flip_odd_ps: the shortest flip per latch.
  data_mv, data_small_mv  the smallest data input of copy b's latches at their edges, per input size.
  data_offset_ps where the data transitions fell at the even summer output (copy b's zero crossings)
                 against the midpoint of the two sampling edges around them (meant: EDGE_CLEAR,
                 100 ps): the mean over the nominal segment with lane-size data (single crossings
                 move by up to +-20 ps with the pattern, taps 2 and 3 and the smaller data).
  cpu_s          CPU seconds of the bench's ngspice runs.

Circuit: copy a and its reference copy b, each a complete lane slice on the same source EMFs:
- rx_tap1 (the cell under test, $SIGNOFF_NETLIST: schematic or extracted);
- its current DACs as in rx_dfe (spice/rx_dfe.sp), each code bus through its rx_codebuf (the bits'
  complements, 10 fF of wire each): tap 1 two rx_idac in parallel per summer, taps 2
  and 3 one each (b5 tied low), the offset DACs three in parallel into the summer outputs, the even
  summer's threshold DACs (xdth, xdthc) and the odd summer's dummy threshold DACs at code 0; codes
  through 1 kohm from vdd or vss at the lane's trained codes (CODES below);
- tap 2/3 data from the real rx_mux flip-flops as wired in rx_dfe (FF1 slaves behind the data
  latches, FF2 master + slave), each flip-flop output into one rx_c2c as in rx_lane;
- samplers on the summer outputs: the edge samplers (rx_sa on c90 from the odd summer, on c270 from
  the even summer) and the error sampler (rx_sa on c0 from thp thn), CMOS outputs as in rx_dfe; the
  two data converters' outputs and the three sampler streams into 12 fF each (a demultiplexer's d pin
  and 10 fF of route);
- wire loads of rx_dfe and rx_lane around rx_tap1 (their headers): summer inputs 20 + 20 fF, summer
  outputs and data latch outputs 20 fF, DAC tail nets and thop thon 5 fF, thp thn 10 fF, flip-flop and
  sampler outputs 20 fF (+ 10 fF in rx_lane on the five outputs), code nets 10 fF, bias lines 40 fF;
- clocks: each phase's EMF (edges of vdd (1 + tanh(12 sin(2 pi t / 2 UI))) / 2, 39 ps 10-90 %, as
  benches/lane.py) behind 50 ohm into the lane's buffer of that phase (rx_clkbuf_d on c0 c180,
  rx_clkbuf_h on c90 c270, as spice/rx_clk.sp; CLOCK_BUFFER); each phase carries the real
  clock pins of this bench, the wire of rx_dfe (30 fF) and rx_lane (50 fF), and the clock pins of the
  lane's rx_dff (demultiplexers and divider, 2.8 fF each, spice/rx_clk.sp) with their spines:
  c0 3 rx_dff + 9 fF, c90 1 + 5 fF, c180 14 + 25 fF, c270 9 + 15 fF;
- rx_bias from its own 100 uA (vbn2: summers, DACs, every rx_latch; vbn3: the rx_mux flip-flops);
- summer inputs: the CTLE's output as in benches/blk_loop.sp: an idle rx_term + rx_ctle replica (the
  lane's CTLE code c 5, r 2) sets the common mode, and each side of each copy is driven from common
  mode +- x/2 through 540 ohm (the CTLE's rppd load). Data transitions (40 ps ramps) are placed so
  that they cross zero at the summer outputs EDGE_CLEAR (100 ps) after the edge samplers' clock edges
  at the pins, which lie halfway between the data edges (the clock buffer's delay BUF_EST and the
  summer's SUM_EST taken out; see EDGE_CLEAR for why not at them, as in a lane).
Reference copy b: the same, except that the second tap-1 DAC of each summer has the opposite sign
(so its summers carry the same tap-one current, split evenly between the two tap-one pairs: no
differential tap-one contribution, the same common mode), and the tap-2/3 inputs of its rx_tap1
come from copy a's flip-flops (so taps 2 and 3 cancel exactly in a - b; copy a's flip-flop outputs
carry copy b's tap-2/3 gates as well, about 5 fF a net more than in the lane). a - b is the tap-one
contribution of copy a. A reference with t1 = 0 instead gave loop delays 5 ps shorter at tt (with
the former rx_latch, a CML latch with a tail source).
Codes: the lane's trained codes with the pseudo-CML latches (benches/link.py lane, training run A in
the whole sign-off run of signoff/lane.toml, 2026-12-19, RTL on the model, the CDR loop acting on the
registered vote): t1 t2 t3 offe offo th = 27 12 6 1 -1 28 / 29 6 3 1 -1 30 / 26 15 8 1 -1 25 at tt /
slow / fast (the trained CDR phase, 110 / 105 / 113, does not enter: the bench places the data halfway
between the sampling edges itself).
The loop delay to 90 % of the step scales out the step size and depends little on the code: with the
former rx_latch (CML with a tail source) t1 = 12 at tt gave 181.5 ps (data of +-40 mV) and 111.9 ps
(lane-size data) against 180.0 and 110.6 ps at 22 (the two runs' data placement differed by 8 ps);
the keep time does depend on it (12.7 against 22.0 ps worst), so the hold margin holds for the
trained code only. Not rerun with the present rx_latch.
Accuracy and cost: 20 ps maximum step and reltol 2e-3 (ngspice's default 1e-3), which about halve
the time points and take 0.62 to 0.64 times the CPU of the former 10 ps and default reltol. Time points: in
the first 8 ns of the main deck at tt (extracted rx_tap1), 766 of 850 steps were at the 10 ps maximum
(3.7 Newton iterations a point, 85 % of the time in the device load); at 20 ps 488 points took 0.71
times the transient time, 40 ps (128 of 526 points rejected) 0.56 times, and 20 ps with reltol 2e-3
461 points and 0.48 times; KLU took 2.2 times the iterations and longer. Whole bench, extracted
rx_tap1, `signoff sim signoff/tap1.toml tap1 --corner C`, 2026-12-20, former settings -> present
(the same commit otherwise; figures as printed):
  tt:   loop_delay_ui 0.3055 -> 0.3088 (+2.2 ps), tap1_step_mv 57.65 -> 57.57, keep_ps 224.8 -> 225.2,
        hold_ps -3.638 -> -3.471, hold_margin_ps 228.6 -> 228.7, skew_limit_ps 234.8 -> 235.3,
        duty_limit_pct 18.91 -> 18.88; time points main 5,478 -> 2,958, each hold run about 3,555 ->
        1,875; cpu_s 1,086 -> 690.
  slow: loop_delay_ui 0.5322 -> 0.5169 (-10.2 ps), tap1_step_mv 61.69 -> 61.46, keep_ps 131.4 ->
        128.7, hold_ps 12.08 -> 12.37, hold_margin_ps 119.4 -> 116.3, skew_limit_ps 133.6 -> 130.2,
        duty_limit_pct 11.44 -> 11.25; cpu_s 1,174 -> 723. The loop delays of the two cases that end after 0.5 UI (small
        data, even up and odd down) moved by -12.8 and -10.2 ps, every other case by at most 1.2 ps:
        there the difference a - b lies within 0.6 mV (1 % of the step) below the 90 % band from
        about 0.47 to 0.52 UI after the edge (the edge sampler on that summer clocks at 0.5 UI), so
        that 0.3 mV moves the entry by 10 ps; the row's figure at slow is that ill-conditioned under
        either setting.
  fast: loop_delay_ui 0.1952 -> 0.1943, tap1_step_mv 56.9 -> 56.82, hold_margin_ps 196.7 -> 199.1,
        skew_limit_ps 204 -> 209.1, duty_limit_pct 16.6 -> 16.84; cpu_s 895 (former figures from
        the whole sign-off run of signoff/tap1.toml, 2026-12-19, on the same netlist and codes; the
        former settings' main deck at fast, 2026-12-20, gave the same worst loop case, 130.1 ps, and
        every loop case moved by at most 1.5 ps; its hold runs and CPU were not waited for).
Stated amounts of that change: loop delays within 3 ps (0.005 UI), except those that end after 0.5 UI
at slow (within 13 ps, lower); keep and hold times within 3 ps; hold margin within 3.5 ps; skew
limit within 5.5 ps; duty limit within 0.25 %; tap-one step within 0.3 mV. Earlier, at 10 ps
against 5 ps at tt (former rx_latch) the loop delays moved by 0.15 ps and the keep times by at most
1.5 ps. The hold search's outcomes used to scatter by a few ps of
reversal time near the boundary (hold_fuzz_ps up to 3.75 ps), and at the present codes at tt by 18.7
ps: the first test of each run followed the warm-up, whose last bits put taps 2 and 3 of its summer
at the other sign, so that its input crossed zero about 22 ps later than at the same reversal time in
the search's own surroundings (docs/failures/bench-tap1-hold-warmup.md). The warm-up now ends in the
first test's start level; a standalone --sweep run (a fixed grid of reversal times) gives the crossing
and outcome of every test. The later change is taken.
With the rx_sa edge and error samplers in the slice (CMOS streams, no rx_mux slave or rx_c2c behind
them; extracted rx_tap1, `signoff sim signoff/tap1.toml tap1 --corner C`, 2026-12-20), against the
pseudo-CML samplers' figures above (present settings):
  tt:   loop_delay_ui 0.3088 -> 0.2709, tap1_step_mv 57.57 -> 58.5, keep_ps 225.2 -> 227.4, hold_ps
        -3.471 -> -6.577, hold_margin_ps 228.7 -> 234, skew_limit_ps 235.3 -> 234.5, duty_limit_pct
        18.88 -> 18.93; cpu_s 647.
  slow: loop_delay_ui 0.5169 -> 0.5331, tap1_step_mv 61.46 -> 62.1, keep_ps 128.7 -> 196.5, hold_ps
        12.37 -> 9.72, hold_margin_ps 116.3 -> 186.9, skew_limit_ps 130.2 -> 173.5, duty_limit_pct
        11.25 -> 14.52; cpu_s 655.
  fast: loop_delay_ui 0.1943 -> 0.1923, tap1_step_mv 56.82 -> 58.35, hold_margin_ps 199.1 -> 199.2,
        skew_limit_ps 209.1 -> 206.6, duty_limit_pct 16.84 -> 16.81; cpu_s 861.
  Row tap1_loop (at most 0.825 UI) met at every corner.
Any ngspice error, a decision that differs from the bit sent, or a measure that cannot be made
fails the run (no figure is printed then).

The models, temperature, seed and .param vdd come from signoff ($SIGNOFF_HEADER); never from here.
Standalone (development): python benches/tap1.py --corner tt [--out DIR] [--netlist FILE] writes its
own header and uses build/netlist/rx_tap1.spice (or FILE, e.g. the extracted netlist of a signoff run);
--sweep START,STOP,STEP (ps) runs one hold deck with every kind's reversal at those times instead.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
UI = 2.0e-9 / 3.0            # s (1.5 Gb/s; clocks 750 MHz)
T = 2 * UI
EDGE_A = 12 * 2 * math.pi / T  # 1/s: tanh slope of the lane's clock EMF (39 ps 10-90 %)
MAXSTEP = 20e-12
RELTOL = 2e-3              # ngspice reltol (default 1e-3); see Accuracy in the module header
R_CODE = 1e3

# Trained codes of the lane with the pseudo-CML latches (the lane bench's training run A in the whole
# sign-off run of signoff/lane.toml, 2026-12-19, with the CDR loop acting on the registered vote; the
# module header). The codes of the earlier training
# with the former CML latches, t1 22 / 24 / 20, are no longer used (docs/failures/
# bench-tap1-codes-nonmonotonic.md). Copy b (the reference) has the same codes, its second tap-1 DACs at
# the other sign.
CODES = {
    "tt": dict(t1=27, t2=12, t3=6, offe=1, offo=-1, th=28),
    "slow": dict(t1=29, t2=6, t3=3, offe=1, offo=-1, th=30),
    "fast": dict(t1=26, t2=15, t3=8, offe=1, offo=-1, th=25),
}
CTLE = dict(c=5, r=2)      # the CTLE code of the lane for the 15 dB trace (replica only)

from lanesim.corners import CORNERS, PDK_ROOT, SPICEINIT, header_text  # noqa: E402,F401  (standalone runs)
LEAVES = ["rx_bias", "rx_codebuf", "rx_idac", "rx_mux", "rx_latch", "rx_clkbuf_d", "rx_clkbuf_h", "rx_c2c", "rx_term",
          "rx_ctle", "rx_sa"]
# the clock buffer of each phase, as spice/rx_clk.sp places them: the data phases' buffer with its slower
# second stage (the data latches' clock delay) on c0 c180, the half-width buffer on c90 c270
CLOCK_BUFFER = {"0": "rx_clkbuf_d", "90": "rx_clkbuf_h", "180": "rx_clkbuf_d", "270": "rx_clkbuf_h"}
LOG_ERRORS = [re.compile(p, re.I) for p in (r"^\s*error", r"\berror:", r"\bfatal\b", r"cannot recover",
                                            r"singular matrix", r"timestep too small")]


class MeasureError(ValueError):
    """A figure could not be measured from the run's output."""


def fail(msg, code=1):
    print(f"tap1.py: FAIL: {msg}", file=sys.stderr)
    sys.exit(code)


# ---------------------------------------------------------------- codes and cells

def code_pins(value, nbits, signed=True):
    """Pin levels (0/1, index = bit) of a code; sign-magnitude, top bit the sign (1 = negative)."""
    mag_bits = nbits - 1 if signed else nbits
    mag = abs(int(value))
    if mag >= (1 << mag_bits) or (value < 0 and not signed):
        raise ValueError(f"code {value} out of range for {nbits} bits")
    pins = [(mag >> i) & 1 for i in range(mag_bits)]
    if signed:
        pins.append(1 if value < 0 else 0)
    return pins


def subckt_ports(text):
    """{name: [ports]} of the .subckt lines of a netlist text (continuation lines joined)."""
    out = {}
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    for ln in lines:
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt":
            out[w[1].lower()] = [p.lower() for p in w[2:] if "=" not in p]
    return out


def leaf_text(cell, netdir):
    """A leaf cell's xschem netlist from build/netlist with its commented subcircuit lines made real."""
    p = Path(netdir) / f"{cell}.spice"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing (make netlists)")
    out = []
    for ln in p.read_text().splitlines():
        if ln.startswith("**.subckt "):
            ln = ln[2:]
        elif ln.startswith("**.ends"):
            ln = ln[2:]
        elif ln.strip().lower() == ".end":
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def latch_line(name, ports, conn):
    """An rx_latch instance by port name (the port list is read from the netlist in use)."""
    try:
        return f"{name} " + " ".join(conn[p] for p in ports) + " rx_latch"
    except KeyError as e:
        raise ValueError(f"rx_latch port {e} is not known to benches/tap1.py (ports {' '.join(ports)})")


# ---------------------------------------------------------------- stimulus

def clock_expr(rises, falls, vdd):
    """B-source expression of a CMOS clock EMF: sum of tanh edges (lane's edge shape)."""
    if len(rises) != len(falls):
        raise ValueError("rises and falls differ in number")
    terms = []
    for r, f in zip(rises, falls):
        if not r < f:
            raise ValueError("a fall before its rise")
        terms.append(f"tanh({EDGE_A:.6e}*(time-{r:.6e}))-tanh({EDGE_A:.6e}*(time-{f:.6e}))")
    body = "\n+ +".join(terms)
    return f"{vdd / 2:.6g}*(\n+ {body})"


def clock_edges(periods, t0):
    """EMF rise and fall times of the four phases. periods: [(skew_s, duty)] one per period k;
    ck0 rises at t0 + k T; ck90 T/4, ck180 T/2 + skew, ck270 3T/4 + skew later; each high duty x T."""
    out = {p: ([], []) for p in ("ck0", "ck90", "ck180", "ck270")}
    for k, (skew, duty) in enumerate(periods):
        base = t0 + k * T
        for p, off in (("ck0", 0.0), ("ck90", T / 4), ("ck180", T / 2 + skew), ("ck270", 3 * T / 4 + skew)):
            r = base + off
            out[p][0].append(r)
            out[p][1].append(r + duty * T)
    return out


def data_pwl(levels, times, ramp=40e-12):
    """PWL points of a differential source: levels[j] holds after the transition at times[j-1]
    (levels[0] from time 0); linear ramps of `ramp` centred on each transition time."""
    if len(levels) != len(times) + 1:
        raise ValueError("one more level than transitions needed")
    pts = [(0.0, levels[0])]
    for j, tt in enumerate(times):
        a, b = tt - ramp / 2, tt + ramp / 2
        if a <= pts[-1][0]:
            raise ValueError("data transitions too close")
        pts.append((a, levels[j]))
        pts.append((b, levels[j + 1]))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)


# ---------------------------------------------------------------- deck

def copy_text(x, codes, latch_ports, reference_of=None):
    """One complete lane slice around rx_tap1; every net of copy x is prefixed `x_`.
    reference_of: this copy is the reference of that copy (see the module header): the second tap-1
    DAC of each summer has the opposite sign, and the tap-2/3 inputs of its rx_tap1 come from the
    flip-flops of copy reference_of."""
    n = lambda s: f"{x}_{s}"
    L = [f"* ---- copy {x}: t1 = {codes['t1']}"
         + (f", reference of copy {reference_of}" if reference_of else "")]
    # bias
    L += [f"I{x}ref vdd {n('iref')} 100u",
          f"x{x}bias {n('iref')} {n('vbn1')} {n('vbn2')} {n('vbn3')} {n('vbn4')} vdd 0 rx_bias",
          f"C{x}vbn2 {n('vbn2')} 0 40f", f"C{x}vbn3 {n('vbn3')} 0 40f"]
    # summer inputs: the CTLE's Thevenin equivalent, 540 ohm a side, and the route
    L += [f"R{x}sp sp {n('cp')} 540", f"R{x}sn sn {n('cn')} 540",
          f"C{x}cp {n('cp')} 0 40f", f"C{x}cn {n('cn')} 0 40f"]
    # clocks: EMF behind 50 ohm into the lane's buffer of each phase (CLOCK_BUFFER); the lane's wire and
    # the rx_dff clock pins
    pins = {"c0": (3, 9), "c90": (1, 5), "c180": (14, 25), "c270": (9, 15)}
    for ph in ("0", "90", "180", "270"):
        ndff, spine = pins["c" + ph]
        cload = 30 + 50 + spine + 2.8 * ndff
        L += [f"R{x}ck{ph} ck{ph}e {n('ck' + ph)} 50",
              f"x{x}b{ph} {n('ck' + ph)} {n('c' + ph)} vdd 0 {CLOCK_BUFFER[ph]}",
              f"C{x}c{ph} {n('c' + ph)} 0 {cload:.1f}f"]
    # code pins through 1 kohm from vdd or vss
    def code(name, value, nbits):
        out = []
        for i, b in enumerate(code_pins(value, nbits)):
            out.append(f"R{x}{name}_{i} {n(f'{name}_{i}')} {'vdd' if b else '0'} {R_CODE:g}")
            out.append(f"C{x}{name}_{i} {n(f'{name}_{i}')} 0 10f")
        return out
    for name, nb in (("t1", 7), ("t2", 6), ("t3", 6), ("offe", 7), ("offo", 7), ("th", 7)):
        L += code(name, codes[name], nb)
    bits = lambda name, k: " ".join(n(f"{name}_{i}") for i in range(k))
    vb = n("vbn2")
    # the block under test
    r = (lambda s: f"{reference_of}_{s}") if reference_of else n
    L += [f"x{x}tap1 {n('cp')} {n('cn')} {n('c0')} {n('c180')} {r('dep')} {r('den')} {r('f2op')} {r('f2on')} "
          f"{r('dop')} {r('don')} {r('f2ep')} {r('f2en')}",
          "+ " + " ".join(n(s) for s in "e1a e1b e2a e2b e3a e3b o1a o1b o2a o2b o3a o3b".split()),
          "+ " + " ".join(n(s) for s in "sep sen sop son thp thn thop thon lep len lop lon".split())
          + f" {vb} vdd 0 rx_tap1"]
    # code buffers and DACs as in rx_dfe: one rx_codebuf a code bus makes the complements (NAME_b)
    comp = lambda nets: " ".join("vdd" if t == "0" else t + "_b" for t in nets.split())
    def codebuf(nm, nets, outs=None):
        outs = outs or comp(nets)
        return [f"x{x}{nm} {nets} {outs} vdd 0 rx_codebuf"] + [f"C{x}{o} {o} 0 10f" for o in outs.split()]
    t1 = bits('t1', 7)
    t1r, t1rc = t1, comp(t1)
    if reference_of:
        # the reference's second tap-1 pair at the other sign: a bus (and code buffer) of its own
        sb = code_pins(codes["t1"], 7)[6]
        L += [f"R{x}t1r_6 {n('t1r_6')} {'0' if sb else 'vdd'} {R_CODE:g}", f"C{x}t1r_6 {n('t1r_6')} 0 10f"]
        t1r = " ".join(n(f"t1_{i}") for i in range(6)) + f" {n('t1r_6')}"
        t1rc = " ".join(n(f"t1r_{i}") + "_b" for i in range(7))
        L += codebuf("cbt1r", t1r, t1rc)
    L += codebuf("cbt1", t1)
    # taps 2 and 3: b5 tied low, its complement (vdd) from the bus's buffer as in rx_dfe
    tap_bits = lambda tap: " ".join(n(f"t{tap}_{i}") for i in range(5)) + f" 0 {n(f't{tap}_5')}"
    tap_comp = lambda tap: comp(tap_bits(tap)).replace(" vdd ", f" {n(f't{tap}_top')}_b ")
    for tap in ("2", "3"):
        L += codebuf(f"cbt{tap}", tap_bits(tap), tap_comp(tap))
    L += codebuf("cboe", bits('offe', 7)) + codebuf("cboo", bits('offo', 7)) + codebuf("cbth", bits('th', 7))
    zero = "0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd"
    L += [f"x{x}d1e0 {t1} {comp(t1)} {n('e1a')} {n('e1b')} vdd {vb} 0 rx_idac",
          f"x{x}d1e1 {t1r} {t1rc} {n('e1a')} {n('e1b')} vdd {vb} 0 rx_idac",
          f"x{x}d1o0 {t1} {comp(t1)} {n('o1a')} {n('o1b')} vdd {vb} 0 rx_idac",
          f"x{x}d1o1 {t1r} {t1rc} {n('o1a')} {n('o1b')} vdd {vb} 0 rx_idac"]
    for tap in ("2", "3"):
        pb, pc = tap_bits(tap), tap_comp(tap)
        L += [f"x{x}d{tap}e {pb} {pc} {n(f'e{tap}a')} {n(f'e{tap}b')} vdd {vb} 0 rx_idac",
              f"x{x}d{tap}o {pb} {pc} {n(f'o{tap}a')} {n(f'o{tap}b')} vdd {vb} 0 rx_idac"]
    L += [f"x{x}doe0 {bits('offe', 7)} {comp(bits('offe', 7))} {n('sep')} {n('sen')} vdd {vb} 0 rx_idac",
          f"x{x}doe1 {bits('offe', 7)} {comp(bits('offe', 7))} {n('sep')} {n('sen')} vdd {vb} 0 rx_idac",
          f"x{x}doe2 {bits('offe', 7)} {comp(bits('offe', 7))} {n('sep')} {n('sen')} vdd {vb} 0 rx_idac",
          f"x{x}doo0 {bits('offo', 7)} {comp(bits('offo', 7))} {n('sop')} {n('son')} vdd {vb} 0 rx_idac",
          f"x{x}doo1 {bits('offo', 7)} {comp(bits('offo', 7))} {n('sop')} {n('son')} vdd {vb} 0 rx_idac",
          f"x{x}doo2 {bits('offo', 7)} {comp(bits('offo', 7))} {n('sop')} {n('son')} vdd {vb} 0 rx_idac",
          f"x{x}dtho0 {zero} {n('thop')} {n('thon')} {n('sop')} {vb} 0 rx_idac",
          f"x{x}dtho1 {zero} {n('thop')} {n('thon')} {n('sop')} {vb} 0 rx_idac",
          f"x{x}dthoc0 {zero} {n('son')} {n('sop')} {n('son')} {vb} 0 rx_idac",
          f"x{x}dthoc1 {zero} {n('son')} {n('sop')} {n('son')} {vb} 0 rx_idac",
          f"x{x}dth0 {bits('th', 7)} {comp(bits('th', 7))} {n('thp')} {n('thn')} {n('sep')} {vb} 0 rx_idac",
          f"x{x}dth1 {bits('th', 7)} {comp(bits('th', 7))} {n('thp')} {n('thn')} {n('sep')} {vb} 0 rx_idac",
          f"x{x}dthc0 {bits('th', 7)} {comp(bits('th', 7))} {n('sen')} {n('sep')} {n('sen')} {vb} 0 rx_idac",
          f"x{x}dthc1 {bits('th', 7)} {comp(bits('th', 7))} {n('sen')} {n('sep')} {n('sen')} {vb} 0 rx_idac"]
    # flip-flops (rx_mux) as in rx_dfe
    vs = n("vbn3")
    mux = lambda nm, a, b, sel, selb, o: (f"x{x}{nm} {n(a + 'p')} {n(a + 'n')} {n(o + 'p')} {n(o + 'n')} "
                                          f"{n(sel)} {n(selb)} {n(o + 'p')} {n(o + 'n')} {vs} vdd 0 rx_mux")
    L += [mux("ff1e", "le", None, "c0", "c180", "de"), mux("ff1o", "lo", None, "c180", "c0", "do"),
          mux("f2me", "de", None, "c180", "c0", "m2e"), mux("f2se", "m2e", None, "c0", "c180", "f2e"),
          mux("f2mo", "do", None, "c0", "c180", "m2o"), mux("f2so", "m2o", None, "c180", "c0", "f2o")]
    # samplers: the edge samplers and the error sampler (rx_sa, CMOS output) as in rx_dfe
    sa = lambda nm, ip, inn, clk, o: f"x{x}{nm} {n(ip)} {n(inn)} {n(clk)} {n(o)} vdd 0 rx_sa"
    L += [sa("le90", "sop", "son", "c90", "ee"), sa("le270", "sep", "sen", "c270", "eo"),
          sa("ler", "thp", "thn", "c0", "er")]
    # converters on the two data outputs, each into one rx_dff d pin and 10 fF of route; the sampler
    # streams into the same load
    for s in ("de", "do"):
        L += [f"x{x}c2c_{s} {n(s + 'p')} {n(s + 'n')} {n('s' + s)} vdd 0 rx_c2c",
              f"C{x}s{s} {n('s' + s)} 0 12f"]
    for s in ("ee", "eo", "er"):
        L += [f"C{x}s{s} {n(s)} 0 12f"]
    # wire loads of rx_dfe (and rx_lane on the five outputs)
    w = {}
    for s in ("dep", "den", "dop", "don"):
        w[s] = 30
    for s in ("m2ep", "m2en", "m2op", "m2on", "f2ep", "f2en", "f2op", "f2on", "ee", "eo", "er",
              "sep", "sen", "sop", "son", "lep", "len", "lop", "lon"):
        w[s] = 20
    for s in ("thp", "thn"):
        w[s] = 10
    for s in ("e1a", "e1b", "e2a", "e2b", "e3a", "e3b", "o1a", "o1b", "o2a", "o2b", "o3a", "o3b",
              "thop", "thon"):
        w[s] = 5
    L += [f"Cw{x}_{s} {n(s)} 0 {c}f" for s, c in w.items()]
    return "\n".join(L) + "\n"


SAVE_COPY = ["c0", "c180", "sep", "sen", "sop", "son", "lep", "len", "lop", "lon"]


def deck_text(incs, vdd, copies, clocks, data_levels, data_times, tstop, outfile, replica_codes=CTLE):
    """The whole deck: includes, supplies, the CM replica, sources, copies, analysis and output."""
    L = ["tap1: rx_tap1 in its lane surroundings (benches/tap1.py)"]
    L += [f".include {p}" for p in incs]
    L += ["* supply", f"Vsup vdd 0 {{vdd}}"]
    # common mode of the CTLE output: an idle rx_term + rx_ctle replica (as benches/blk_loop.sp)
    cb = code_pins(replica_codes["c"], 3, signed=False)
    rb = code_pins(replica_codes["r"], 2, signed=False)
    rc = " ".join("vdd" if b else "0" for b in cb + rb)
    L += ["* CTLE output common mode (replica)",
          "Irref vdd rref 100u", "xrbias rref rvbn1 rvbn2 rvbn3 rvbn4 vdd 0 rx_bias",
          "Vtp tp 0 0.9", "Vtn tn 0 0.9", "Rtp tp padp 50", "Rtn tn padn 50",
          "Cpp padp 0 200f", "Cpn padn 0 200f", "xterm padp padn rinp rinn vdd 0 rx_term",
          f"xrep rinp rinn rcp rcn {rc} rvbn1 vdd 0 rx_ctle"]
    L += ["* differential data (EMF), added symmetrically around the common mode",
          f"Vid vid 0 pwl({data_pwl(data_levels, data_times)})",
          "Esp sp 0 vol='(v(rcp)+v(rcn))/2 + v(vid)/2'",
          "Esn sn 0 vol='(v(rcp)+v(rcn))/2 - v(vid)/2'"]
    L += ["* clock EMFs"]
    for ph in ("0", "90", "180", "270"):
        r, f = clocks["ck" + ph]
        L += [f"Bck{ph} ck{ph}e 0 v={clock_expr(r, f, vdd)}"]
    for x, text in copies:
        L.append(text)
    save = " ".join(f"v({x}_{s})" for x, _ in copies for s in SAVE_COPY)
    L += [f".options reltol={RELTOL:g}", f".tran 1p {tstop:.6e} 0 {MAXSTEP:.3e}",
          ".control", "set wr_singlescale", "set wr_vecnames", f"save {save}", "run",
          f"wrdata {outfile} {save}", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- running



class Context:
    """Where and how the bench runs: under signoff ($SIGNOFF_*) or standalone (--corner, --out)."""

    def __init__(self, corner=None, out=None, netlist=None):
        self.signoff = bool(os.environ.get("SIGNOFF_DIR"))
        self.env = dict(os.environ)
        if self.signoff:
            for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                if not os.environ.get(k) or not Path(os.environ[k]).exists():
                    fail(f"{k} not set or missing under signoff")
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            try:
                self.vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                fail("SIGNOFF_VDD not set")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = corner or "tt"
            self.dir = (Path(out) if out else ROOT / "build" / "tap1" / self.corner).resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.vdd = CORNERS[self.corner]["vdd"]
            self.header = self.dir / "header.spice"
            self.header.write_text(header_text(self.corner))
            (self.dir / ".spiceinit").write_text(SPICEINIT)
            self.env["SPICE_USERINIT_DIR"] = str(self.dir.resolve())
            self.netlist = Path(netlist).resolve() if netlist else ROOT / "build" / "netlist" / "rx_tap1.spice"
            if not self.netlist.exists():
                fail(f"{self.netlist} missing (make netlists)")
        if self.corner not in CODES:
            fail(f"corner {self.corner!r} has no trained codes in benches/tap1.py")
        self.dir = self.dir.resolve()
        text = self.netlist.read_text()
        defined = subckt_ports(text)
        if "rx_tap1" not in defined:
            fail(f"{self.netlist} defines no rx_tap1")
        # leaves that the cell's netlist does not define come from build/netlist
        extra = []
        for c in LEAVES:
            if c not in defined:
                try:
                    extra.append(leaf_text(c, ROOT / "build" / "netlist"))
                except FileNotFoundError as e:
                    fail(str(e))
        self.leaves = self.dir / "leaves.spice"
        self.leaves.write_text("* leaf cells around rx_tap1, from build/netlist\n" + "".join(extra))
        allports = dict(defined)
        allports.update(subckt_ports("".join(extra)))
        self.latch_ports = allports["rx_latch"]
        self.cpu = 0.0

    def includes(self):
        return [str(self.header), str(self.netlist), str(self.leaves)]

    def run(self, name, deck):
        """Write deck NAME.cir, run ngspice in the run folder, check its log; returns the log text."""
        (self.dir / f"{name}.cir").write_text(deck)
        out = self.dir / f"{name}.txt"
        if out.exists():
            out.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.dir / f"{name}.log", "w") as log, open(self.dir / f"{name}.err", "w") as err:
            rc = subprocess.call(["ngspice", "-b", f"{name}.cir"], cwd=self.dir, stdout=log, stderr=err,
                                 env=self.env)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        if rc != 0:
            fail(f"ngspice exited with {rc} on {name} (see {self.dir / (name + '.log')} and .err)")
        text = ""
        for ext in ("log", "err"):          # stdout and stderr apart: a flush never splits a line
            part = (self.dir / f"{name}.{ext}").read_text(errors="replace")
            for ln in part.splitlines():
                for p in LOG_ERRORS:
                    if p.search(ln):
                        fail(f"ngspice reported on {name}: {ln.strip()} (see {self.dir / (name + '.' + ext)})")
            text += part
        return text


# ---------------------------------------------------------------- measurement (pure functions)

def read_wrdata(path, names):
    """An ngspice wrdata file (wr_singlescale, wr_vecnames): {"time": t, name: v} for the names
    given (without v( )). Raises MeasureError on a missing, empty, garbled or truncated file."""
    p = Path(path)
    if not p.exists():
        raise MeasureError(f"{p} missing")
    text = p.read_text(errors="replace")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{p}: no data")
    if not text.endswith("\n"):
        raise MeasureError(f"{p}: truncated (no final newline)")
    head = [h[2:-1] if h.lower().startswith("v(") and h.endswith(")") else h for h in lines[0].split()]
    head = [h.lower() for h in head]
    want = ["time"] + [s.lower() for s in names]
    if head != want:
        raise MeasureError(f"{p}: header {head} is not {want}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != len(want):
            raise MeasureError(f"{p}: line {k} has {len(parts)} fields, not {len(want)}")
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            raise MeasureError(f"{p}: line {k} is not numeric")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{p}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{p}: time does not increase")
    return {n: data[:, k] for k, n in enumerate(want)}


def crossings(t, v, level, rising):
    """Times (linear interpolation) at which v crosses level upwards (rising) or downwards."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def edge_times(t, vclk, level, emf_times, window=0.6e-9):
    """For each EMF rise, the clock pin's first rising crossing of level within window after it."""
    xs = crossings(t, vclk, level, True)
    out = []
    for r in emf_times:
        sel = xs[(xs >= r) & (xs <= r + window)]
        if len(sel) == 0:
            raise MeasureError(f"no rising clock edge within {window * 1e12:.0f} ps after {r * 1e9:.3f} ns")
        out.append(sel[0])
    return np.array(out)


def at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when * 1e9:.3f} ns outside the run")
    return float(np.interp(when, t, v))


def loop_delay(t, d, te, ui=UI, settle=0.5):
    """Tap-one loop delay after a latch edge te from the tap-one difference d at the other summer:
    (delay, step). Step from d(te - 1.05 UI) to d(te + 0.95 UI). The delay runs from te to the last
    entry of d into the band beyond 90 % of the step before te + settle UI (halfway to the next edge,
    where the next data transition reaches the summers and moves the tap-one weight with it) when d is
    in the band there, else to its first entry after that; 0 where d is in the band from te to
    te + settle UI; never negative."""
    v0, v1 = at(t, d, te - 1.05 * ui), at(t, d, te + 0.95 * ui)
    step = v1 - v0
    if step == 0:
        raise MeasureError("no tap-one step")
    lvl = v0 + 0.9 * step
    sg = np.sign(step)
    lo, mid, hi = te - 1.0 * ui, te + settle * ui, te + 0.95 * ui
    def cross(k, tw, dw):
        return tw[k] + (tw[k + 1] - tw[k]) * (-dw[k]) / (dw[k + 1] - dw[k])
    m = (t >= lo) & (t <= mid)
    tw = np.concatenate([t[m], [mid]])
    dw = np.concatenate([sg * (d[m] - lvl), [sg * (at(t, d, mid) - lvl)]])
    if dw[-1] >= 0:
        below = np.nonzero(dw < 0)[0]
        if len(below) == 0:
            return 0.0, step
        return max(0.0, cross(below[-1], tw, dw) - te), step
    m = (t >= mid) & (t <= hi)
    tw = np.concatenate([[mid], t[m]])
    dw = np.concatenate([[sg * (at(t, d, mid) - lvl)], sg * (d[m] - lvl)])
    above = np.nonzero(dw >= 0)[0]
    if len(above) == 0:
        raise MeasureError("the tap-one difference does not reach 90 % of its step within the hold")
    return cross(above[0] - 1, tw, dw) - te, step


def keep_time(t, c, te, sign, t_open, ui=UI, min_held=5e-3):
    """How long after te the tap-one correction c at the latch's own summer stays at 90 % of its
    held value. sign: the held correction's sign (+1/-1); t_open: the other latch's falling clock
    (50 %), when it turns transparent and its held decision starts to go. Held value: c at t_open.
    Returns ((first time after t_open at which sign*c is below 0.9 x held) - te, held value (signed));
    negative when before te. Raises if the held value is not of that sign and at least min_held, or
    the correction does not leave within 1 UI after te."""
    held = sign * at(t, c, t_open)
    if held < min_held:
        raise MeasureError(f"held tap-one correction {sign * held * 1e3:.1f} mV: not of sign {sign:+d} "
                           f"and {min_held * 1e3:.0f} mV")
    lvl = 0.9 * held
    m = (t > t_open) & (t <= te + 1.0 * ui)
    t2, c2 = np.concatenate([[t_open], t[m]]), np.concatenate([[held], sign * c[m]]) - lvl
    below = np.nonzero(c2 < 0)[0]
    if len(below) == 0:
        raise MeasureError("the tap-one correction does not leave 90 % of its held value within 1 UI")
    j = below[0]
    tx = t2[j - 1] + (t2[j] - t2[j - 1]) * c2[j - 1] / (c2[j - 1] - c2[j])
    return tx - te, sign * held


def open_time(t, vclk, level, te, ui=UI):
    """The falling crossing of the other latch's clock nearest to te (within 0.3 UI)."""
    xs = crossings(t, vclk, level, False)
    xs = xs[np.abs(xs - te) <= 0.3 * ui]
    if len(xs) == 0:
        raise MeasureError(f"no falling clock of the other latch within 0.3 UI of {te * 1e9:.3f} ns")
    return float(xs[np.argmin(np.abs(xs - te))])


HOLD_FUZZ = 10e-12    # largest overlap of changed and unchanged reversal times taken as history fuzz


def hold_from_tests(tests):
    """Hold time of one latch and direction from reversal tests [(tau, z, changed)]: tau the
    reversal's time at the source, z the latch input's zero crossing after the edge, changed whether
    the decision followed the reversal. Returns (the latest z of the reversals that changed the
    decision (that of the latest one where the crossing moves with the reversal, as it should),
    tau gap from it to the next later reversal that did not, overlap: how far the earliest reversal
    that did not change lies before it, 0 on a clean boundary). Raises without a reversal of each
    outcome after the latest change, or on an overlap above HOLD_FUZZ."""
    ch = [(tau, z) for tau, z, c in tests if c]
    un = [tau for tau, z, c in tests if not c]
    if not ch:
        raise MeasureError("no bracket: no reversal changed the decision")
    tc = max(tau for tau, z in ch)
    zc = max(z for tau, z in ch)      # the latest crossing of any change: no monotonic crossing assumed
    above = [u for u in un if u > tc]
    if not above:
        raise MeasureError("no bracket: every reversal changed the decision")
    overlap = max(0.0, tc - min(un))
    if overlap > HOLD_FUZZ:
        raise MeasureError(f"not monotonic: a reversal at {tc * 1e12:.1f} ps changed the decision, "
                           f"one at {min(un) * 1e12:.1f} ps did not")
    return zc, min(above) - tc, overlap


def worst(items):
    """(value, key) of the largest value of {key: value}; raises on an empty dict."""
    if not items:
        raise MeasureError("nothing measured")
    k = max(items, key=lambda q: items[q])
    return items[k], k


def reversal_crossing(t, v, te, rising, ui=UI):
    """First crossing of the latch input v through 0 (upwards if rising) within te - 0.5 UI .. te + 0.9 UI."""
    m = (t >= te - 0.5 * ui) & (t <= te + 0.9 * ui)
    xs = crossings(t[m], v[m], 0.0, rising)
    if len(xs) == 0:
        raise MeasureError(f"the latch input does not cross zero near {te * 1e9:.3f} ns")
    return float(xs[0])


def decision(t, out, te, ui=UI, min_swing=0.1):
    """The latch's decision (1/0) at the end of its hold, te + 0.95 UI; raises if not regenerated."""
    v = at(t, out, te + 0.95 * ui)
    if abs(v) < min_swing:
        raise MeasureError(f"latch output {v * 1e3:.0f} mV at {(te + 0.95 * ui) * 1e9:.3f} ns: "
                           "not regenerated")
    return 1 if v > 0 else 0


# ---------------------------------------------------------------- schedules

T0 = UI                     # first ck0 EMF rise
# BUF_EST: EMF to the edge samplers' clock pins (c90 c270, rx_clkbuf_h; rising, vdd/2): 182 / 250 / 137 ps
# from a development run of rx_clkbuf_h into one rx_sa and 90 fF (tt / slow / fast; benches/clk_clocks.sp
# gives c90 184 / 253 ps in rx_clk at tt / slow). SUM_EST: source transition to the summer outputs' zero
# crossing (copy b), as this bench measures it (the tap1.py line "summer"). Data transitions are placed
# by them at EDGE_CLEAR after the edge samplers' clock edges at the pins, as the lane's CDR places them;
# the data latches' clocks (c0 c180, rx_clkbuf_d) reach their pins 34-38 ps (tt) later than a quarter
# period before the edge clocks: the data latches' clock delay (spice/rx_clk.sp).
BUF_EST = {"tt": 0.182e-9, "slow": 0.250e-9, "fast": 0.137e-9}
SUM_EST = {"tt": 0.092e-9, "slow": 0.097e-9, "fast": 0.087e-9}
# The data cross zero at the summer outputs EDGE_CLEAR after the edge samplers' clock edges (c90,
# c270, halfway between the data edges), not at them: an edge sampler that meets a crossing decides
# at random, and its regeneration kicks back tens of mV on the summer output; copy b's would then
# differ from copy a's and spoil a - b. So each data latch tracks its new bit for 0.5 UI - EDGE_CLEAR.
EDGE_CLEAR = 0.1e-9
AMP = 0.12                  # V, differential data EMF amplitude (about +-105 mV at the summer outputs)
# V, the smaller data: about +-53 mV at the summer outputs, so that a bit sampled against the tap-one
# correction (the bench's input has no ISI for the tap to cancel) still leaves the latch 20 mV or more
AMP_SMALL = 0.06
SKEWS = (-20e-12, 0.0, 20e-12)
DUTIES = (0.47, 0.50, 0.53)
WARM = [0, 1, 1, 0]                                   # 2 periods of warm-up
NOMINAL = [0, 0, 1, 1, 1, 0, 0, 1, 1, 1, 0, 0]        # 6 periods: every hard loop case, both latches
COMBO = [0, 1, 0, 0, 1, 0]                            # 3 periods: every keep case, both latches


def edge_emf(i, periods):
    """EMF rise time of sampling edge i (even: ck0 of period i/2; odd: ck180 of period (i-1)/2)."""
    k = i // 2
    return T0 + k * T + (0.0 if i % 2 == 0 else T / 2 + periods[k][0])


def main_schedule():
    """(periods, bits, amplitude of each bit, segment of each edge, clock setting of each segment,
    usable edges). Segments: 0 the nominal pattern at AMP_SMALL, 1 the same at AMP, 2.. one for each
    other clock setting (COMBO at AMP); -1 the warm-up."""
    periods, bits, amps, seg, combos = [], [], [], [], []
    def add(pattern, skew, duty, amp):
        s = len(combos) - 1
        for _ in range(len(pattern) // 2):
            periods.append((skew, duty))
        bits.extend(pattern)
        amps.extend([amp] * len(pattern))
        seg.extend([s] * len(pattern))
    combos.append(None)
    add(WARM, 0.0, 0.5, AMP)
    combos[:] = [(0.0, 0.5)]
    add(NOMINAL, 0.0, 0.5, AMP_SMALL)
    combos.append((0.0, 0.5))
    add(NOMINAL, 0.0, 0.5, AMP)
    for skew in SKEWS:
        for duty in DUTIES:
            if (skew, duty) == (0.0, 0.5):
                continue
            combos.append((skew, duty))
            add(COMBO, skew, duty, AMP)
    seg[:len(WARM)] = [-1] * len(WARM)
    usable = []
    for i in range(len(bits)):
        first = i == 0 or seg[i - 1] != seg[i]
        usable.append(seg[i] >= 0 and not first)
    return periods, bits, amps, seg, combos, usable


def data_transitions(bits, lag, amps=None):
    """Levels and transition times of the data EMF for bits (amplitudes amps, default AMP) at the
    nominal sampling grid: a transition halfway between two sampling edges wherever the level changes."""
    amps = amps or [AMP] * len(bits)
    lv = [a * (2 * b - 1) for a, b in zip(amps, bits)]
    levels, times = [lv[0]], []
    for i in range(1, len(bits)):
        if lv[i] != lv[i - 1]:
            times.append(T0 + (i - 1) * UI + lag)
            levels.append(lv[i])
    return levels, times


# ---------------------------------------------------------------- the runs

def diffs(d, x):
    return (d[f"{x}_sep"] - d[f"{x}_sen"], d[f"{x}_sop"] - d[f"{x}_son"],
            d[f"{x}_lep"] - d[f"{x}_len"], d[f"{x}_lop"] - d[f"{x}_lon"])


def measure_main(d, vdd, periods, bits, amps, seg, combos, usable, data_times):
    """Figures of the main run (two copies) from its waveforms d."""
    t = d["time"]
    n = len(bits)
    emf = [edge_emf(i, periods) for i in range(n)]
    pins = {}
    for x in ("a", "b"):
        pe = edge_times(t, d[f"{x}_c0"], vdd / 2, [emf[i] for i in range(0, n, 2)])
        po = edge_times(t, d[f"{x}_c180"], vdd / 2, [emf[i] for i in range(1, n, 2)])
        pins[x] = np.array([pe[i // 2] if i % 2 == 0 else po[i // 2] for i in range(n)])
    if np.max(np.abs(pins["a"] - pins["b"])) > 1e-12:
        raise MeasureError("the clocks of copies a and b differ by more than 1 ps")
    te = pins["a"]
    sa_e, sa_o, la_e, la_o = diffs(d, "a")
    sb_e, sb_o, lb_e, lb_o = diffs(d, "b")
    for i in range(len(WARM), n):
        for x, le, lo in (("a", la_e, la_o), ("b", lb_e, lb_o)):
            got = decision(t, le if i % 2 == 0 else lo, te[i])
            if got != bits[i]:
                raise MeasureError(f"copy {x}: the {'even' if i % 2 == 0 else 'odd'} latch decided {got} "
                                   f"for bit {bits[i]} at {te[i] * 1e9:.3f} ns")
    tap_e, tap_o = sa_e - sb_e, sa_o - sb_o
    loops = {0: {}, 1: {}}
    loops_all, steps, keeps, opens, data, helds = {}, [], {}, {}, {AMP: [], AMP_SMALL: []}, []
    for i in range(n):
        if not usable[i]:
            continue
        even = i % 2 == 0
        own, other = (tap_e, tap_o) if even else (tap_o, tap_e)
        vin_b = sb_e if even else sb_o
        data[amps[i]].append(abs(at(t, vin_b, te[i])))
        key = ("even" if even else "odd", "up" if bits[i] else "down", combos[seg[i]], i)
        if bits[i] != bits[i - 2] and bits[i - 1] == bits[i - 2]:
            dl, st = loop_delay(t, other, te[i])
            loops_all[key] = dl
            if seg[i] in loops:
                loops[seg[i]][key] = dl
                steps.append(abs(st))
        if bits[i] != bits[i - 1] and amps[i] == AMP:
            t_open = open_time(t, d["a_c180"] if even else d["a_c0"], vdd / 2, te[i])
            kp, held = keep_time(t, own, te[i], -(2 * bits[i - 1] - 1), t_open)
            keeps[key] = kp
            opens[key] = t_open - te[i]
            helds.append((bits[i], amps[i], held))
    for s in loops:
        if len({k[:2] for k in loops[s]}) != 4:
            raise MeasureError(f"nominal segment {s} gave loop cases {sorted({k[:2] for k in loops[s]})}, "
                               "not all four")
    if len({k[:3] for k in keeps}) != 4 * len(set(combos)):
        raise MeasureError("a keep case is missing for some latch, direction or clock setting")
    # clock buffer and summer delays (for the hold search)
    buf = float(np.mean(te[len(WARM):] - np.array(emf[len(WARM):])))
    xs = np.concatenate([crossings(t, sb_e, 0.0, True), crossings(t, sb_e, 0.0, False)])
    dsum, offs = [], []
    for tt in data_times[2:]:
        later = xs[(xs > tt - 0.1e-9) & (xs < tt + 0.4e-9)]
        if len(later):
            x = later.min()
            dsum.append(x - tt)
            j = int(np.searchsorted(te, x))
            if 0 < j < n and seg[j] == 1 and seg[j - 1] == 1:
                offs.append(x - 0.5 * (te[j - 1] + te[j]))
    if not dsum or not offs:
        raise MeasureError("no data crossing at the even summer output")
    return dict(loops_small=loops[0], loops=loops[1], loops_all=loops_all, steps=steps, keeps=keeps,
                opens=opens, helds=helds, settings=sorted(set(combos)),
                data=min(data[AMP]), data_small=min(data[AMP_SMALL]), buf=buf, dsum=float(np.median(dsum)),
                offset=float(np.mean(offs)))


def run_main(ctx, codes):
    periods, bits, amps, seg, combos, usable = main_schedule()
    lag = BUF_EST[ctx.corner] + 0.5 * UI - SUM_EST[ctx.corner] + EDGE_CLEAR
    clocks = clock_edges(periods, T0)
    levels, times = data_transitions(bits, lag, amps)
    tstop = T0 + len(periods) * T + 0.4e-9
    copies = [("a", copy_text("a", codes, ctx.latch_ports)),
              ("b", copy_text("b", codes, ctx.latch_ports, reference_of="a"))]
    deck = deck_text(ctx.includes(), ctx.vdd, copies, clocks, levels, times, tstop, "main.txt")
    ctx.run("main", deck)
    names = [f"{x}_{s}" for x in ("a", "b") for s in SAVE_COPY]
    d = read_wrdata(ctx.dir / "main.txt", names)
    return measure_main(d, ctx.vdd, periods, bits, amps, seg, combos, usable, times)


KINDS = [("even", "up"), ("even", "down"), ("odd", "up"), ("odd", "down")]
HOLD_Z0 = (0.0, 30e-12, 60e-12)          # first reversal crossings aimed at (after the edge; the
                                         # crossings come out about 25 ps earlier near the boundary)
HOLD_RES = 2e-12                         # bracket width (reversal time) at which the search stops
HOLD_STEP = 30e-12                       # widening step while there is no bracket
HOLD_RUNS = 5


def hold_schedule(taus, lag):
    """Reversal tests of the data latches at skew 0 and duty 50 %. taus: {kind: [tau, ...]} (equal
    lengths), tau = reversal time of the data EMF after the EMF edge of the tested latch's clock.
    A latch's summer carries the decisions of the 3 edges before its own (tap 1: the other latch 1
    UI before, tap 2: its own 2 UI before, tap 3: the other's 3 UI before): tests lie 4 UI apart, first
    every even-latch test (up, down, up, ...), then 5 UI later the odd latch's, so that no test's
    surroundings hold an earlier test's outcome. Returns (periods, levels, times, tests [(edge index,
    kind, tau)])."""
    n = len(taus[KINDS[0]])
    if any(len(taus[k]) != n for k in KINDS) or n == 0:
        raise ValueError("every kind needs the same number of tests")
    tests = []
    i = len(WARM)
    for lat in ("even", "odd"):
        for j in range(n):
            for dirn in ("up", "down"):
                tests.append((i, (lat, dirn), taus[(lat, dirn)][j]))
                i += 4
        i += 1
    periods = [(0.0, 0.5)] * ((i + 1) // 2 + 1)
    # the warm-up ends in the first test's start level from the edge 3 before it on, as every later test
    # finds its start level left by the test before (up and down alternate; the odd latch's first test,
    # up, follows the even latch's last, down)
    first = 0 if tests[0][1][1] == "up" else 1
    levels, times = data_transitions([1 - first] + [first] * (len(WARM) - 1), lag)
    for (i, kind, tau) in tests:
        pre = -AMP if kind[1] == "up" else AMP
        if levels[-1] != pre:
            raise ValueError(f"test at edge {i}: the edges before it do not all see its start level")
        times.append(edge_emf(i, periods) + tau)
        levels.append(-pre)
    return periods, levels, times, tests


def measure_hold(d, vdd, periods, tests):
    """[(kind, z, changed)] of the reversal tests: z = the latch input's zero crossing - its edge."""
    t = d["time"]
    out = []
    s_e, s_o, l_e, l_o = diffs(d, "a")
    for (i, kind, tau) in tests:
        even = kind[0] == "even"
        ck = d["a_c0"] if even else d["a_c180"]
        te = edge_times(t, ck, vdd / 2, [edge_emf(i, periods)])[0]
        up = kind[1] == "up"
        z = reversal_crossing(t, s_e if even else s_o, te, up) - te
        # a latch still undecided at the read (metastable: the reversal met its decision) did not
        # keep its old decision: counted as changed, which makes the hold time the later one
        v = at(t, l_e if even else l_o, te + 0.95 * UI)
        changed = abs(v) < 0.1 or (v > 0) == up
        out.append((kind, z, changed, tau))
    return out


def next_points(res, k=3):
    """Next reversal times (tau) to try for one kind from its results [(tau, changed)]: inside the
    bracket from the latest change to the next later non-change, or beyond the tests when there is
    no bracket yet; [] when the bracket is at most HOLD_RES wide."""
    ch = [tau for tau, c in res if c]
    un = [tau for tau, c in res if not c]
    if not ch:
        return [min(un) - HOLD_STEP * (j + 1) for j in range(k)]
    lo = max(ch)
    above = [u for u in un if u > lo]
    if not above:
        return [lo + HOLD_STEP * (j + 1) for j in range(k)]
    hi = min(above)
    if hi - lo <= HOLD_RES:
        return []
    return [lo + (hi - lo) * (j + 1) / (k + 1) for j in range(k)]


def run_hold(ctx, codes, buf, dsum):
    """Search of each latch's hold time (both directions); returns {kind: (z, tau gap)}."""
    lag = BUF_EST[ctx.corner] + 0.5 * UI - SUM_EST[ctx.corner] + EDGE_CLEAR
    results = {k: [] for k in KINDS}
    nxt = {k: [z + buf - dsum for z in HOLD_Z0] for k in KINDS}     # tau ~ z + buffer - summer delay
    for r in range(HOLD_RUNS):
        todo = [k for k in KINDS if nxt[k]]
        if not todo:
            break
        width = max(len(nxt[k]) for k in todo)
        taus = {}
        for k in KINDS:
            pts = nxt[k] if nxt[k] else [max(tau for tau, z, c in results[k] if c)]   # repeat (a check)
            taus[k] = (pts * width)[:width]
        periods, levels, times, tests = hold_schedule(taus, lag)
        tstop = edge_emf(tests[-1][0], periods) + 0.5e-9 + UI
        deck = deck_text(ctx.includes(), ctx.vdd, [("a", copy_text("a", codes, ctx.latch_ports))],
                         clock_edges(periods, T0), levels, times, tstop, f"hold{r}.txt")
        ctx.run(f"hold{r}", deck)
        d = read_wrdata(ctx.dir / f"hold{r}.txt", [f"a_{s}" for s in SAVE_COPY])
        for kind, z, changed, tau in measure_hold(d, ctx.vdd, periods, tests):
            results[kind].append((tau, z, changed))
        for k in KINDS:
            nxt[k] = next_points([(tau, c) for tau, z, c in results[k]])
        print(f"tap1.py: hold search run {r} (tau/z ps, c changed, u not): " + "; ".join(
            f"{k[0]} {k[1]}: " + " ".join(f"{tau * 1e12:.1f}/{z * 1e12:.1f}{'c' if c else 'u'}"
                                          for tau, z, c in sorted(results[k])) for k in KINDS),
              file=sys.stderr)
    if any(nxt[k] for k in KINDS):
        raise MeasureError(f"the hold search did not close within {HOLD_RUNS} runs")
    return {k: hold_from_tests(results[k]) for k in KINDS}


CLOCK_MIN_SKEW_SLOPE = 0.5       # ps of opening time per ps of skew: a smaller fitted slope is a failed measure
CLOCK_MIN_DUTY_SLOPE = 6.0       # ps of opening time per % of duty (T / 100 = 13.3 ps meant): the same


def clock_limits(keeps, opens, hold, settings):
    """How far the c0-c180 skew and the duty cycle can go before a data latch's hold margin (its keep
    time less its hold time) reaches zero. keeps, opens: {(latch, direction, (skew_s, duty), edge): s},
    the keep time and the other latch's opening (its falling clock, 50 %) after the edge of each keep
    case; hold: {latch: hold_s}; settings: [(skew_s, duty)] swept, each of which must be there, and no
    other. Per latch: the opening is fitted by least squares as a plane o0 + ks x skew + kd x (duty - 0.5)
    over every case (the clocks' own timing: about +-1 ps/ps and 13.3 ps/%); the keep time, less the
    opening, is the time the correction stays after the other latch opens, and its shortest value over
    every case and setting (flip) is taken for every setting, so that the margin model
    o(skew, duty) + flip - hold lies at or below every measured margin (keep times that wait longer
    than that for the other latch's input, as at slow, do not lengthen it). skew_limit: the largest
    |skew| at which both latches' model margins stay >= 0 with the duty anywhere within the swept span
    around 50 %; duty_limit: the largest |duty - 50 %| with the skew anywhere within the swept span (both
    sides of each taken at the slope's magnitude). Returns ps, %: skew_limit_ps, duty_limit_pct, per
    latch the model margin at skew 0 and duty 50 % (margin0_<latch>_ps), the opening's slopes
    (skew_slope_<latch>: ps/ps, duty_slope_<latch>_ps_pct: ps/%), the flip (flip_<latch>_ps) and the
    opening fit's rms residual (clock_fit_rms_ps, the larger latch's). Raises on a missing case, setting
    or latch, or an opening slope below CLOCK_MIN_SKEW_SLOPE / CLOCK_MIN_DUTY_SLOPE (the other latch's
    clock fall moves with both: a flat fit is a failed measure, and it would give no bound)."""
    settings = sorted(set(settings))
    skews = sorted({sk for sk, du in settings})
    duties = sorted({du for sk, du in settings})
    if len(skews) < 2 or len(duties) < 2:
        raise MeasureError("clock limits need at least two skews and two duties")
    s_span = max(abs(x) for x in skews)
    d_span = max(abs(x - 0.5) for x in duties)
    if set(keeps) != set(opens):
        raise MeasureError("keep times and openings of different cases")
    out, fits = {}, {}
    for lat in ("even", "odd"):
        if lat not in hold:
            raise MeasureError(f"no hold time of the {lat} latch")
        cases = [k for k in keeps if k[0] == lat]
        have = {k[2] for k in cases}
        missing = [c for c in settings if c not in have]
        if missing:
            raise MeasureError(f"no keep time of the {lat} latch at skew {missing[0][0] * 1e12:+.0f} ps, "
                               f"duty {missing[0][1] * 100:.0f} %")
        extra = [c for c in have if c not in settings]
        if extra:
            raise MeasureError(f"a keep time of the {lat} latch at an unswept setting {extra[0]}")
        # in ps, ps and % (columns of like size)
        A = np.array([[1.0, k[2][0] * 1e12, (k[2][1] - 0.5) * 100] for k in cases])
        y = np.array([opens[k] * 1e12 for k in cases])
        coef = np.linalg.lstsq(A, y, rcond=None)[0]
        o0, ks, kd = float(coef[0]) * 1e-12, float(coef[1]), float(coef[2]) * 1e-12 / 0.01
        rms = float(np.sqrt(np.mean((A @ coef - y) ** 2))) * 1e-12
        if abs(ks) < CLOCK_MIN_SKEW_SLOPE:
            raise MeasureError(f"the other latch's opening does not follow the skew at the {lat} latch "
                               f"({ks:.3f} ps/ps fitted)")
        if abs(kd) * 0.01 * 1e12 < CLOCK_MIN_DUTY_SLOPE:
            raise MeasureError(f"the other latch's opening does not follow the duty at the {lat} latch "
                               f"({kd * 0.01 * 1e12:.2f} ps/% fitted)")
        flip = min(keeps[k] - opens[k] for k in cases)
        m0 = o0 + flip - hold[lat]
        fits[lat] = (m0, ks, kd)
        out[f"margin0_{lat}_ps"] = m0 * 1e12
        out[f"flip_{lat}_ps"] = flip * 1e12
        out[f"skew_slope_{lat}"] = ks
        out[f"duty_slope_{lat}_ps_pct"] = kd * 0.01 * 1e12
        out["clock_fit_rms_ps"] = max(out.get("clock_fit_rms_ps", 0.0), rms * 1e12)
    out["skew_limit_ps"] = min((m0 - abs(kd) * d_span) / abs(ks) for m0, ks, kd in fits.values()) * 1e12
    out["duty_limit_pct"] = min((m0 - abs(ks) * s_span) / abs(kd) for m0, ks, kd in fits.values()) * 100
    return out


def run_sweep(ctx, codes, grid):
    """Development: one hold run with every kind's reversal at each time of grid (s, after the EMF
    edge), in the hold search's own schedule; prints each test's crossing and outcome."""
    lag = BUF_EST[ctx.corner] + 0.5 * UI - SUM_EST[ctx.corner] + EDGE_CLEAR
    periods, levels, times, tests = hold_schedule({k: list(grid) for k in KINDS}, lag)
    tstop = edge_emf(tests[-1][0], periods) + 0.5e-9 + UI
    deck = deck_text(ctx.includes(), ctx.vdd, [("a", copy_text("a", codes, ctx.latch_ports))],
                     clock_edges(periods, T0), levels, times, tstop, "sweep.txt")
    ctx.run("sweep", deck)
    d = read_wrdata(ctx.dir / "sweep.txt", [f"a_{s}" for s in SAVE_COPY])
    for (i, kind, tau), (k, z, changed, _) in zip(tests, measure_hold(d, ctx.vdd, periods, tests)):
        print(f"sweep {k[0]} {k[1]}: edge {i} tau {tau * 1e12:.1f} ps z {z * 1e12:.1f} ps "
              f"{'changed' if changed else 'kept'}")


def figures(m, holds):
    """The printed figures from the main run's results m and the hold search's holds."""
    f = {}
    both = dict(m["loops_small"])
    both.update(m["loops"])
    lw, lk = worst(both)
    f["loop_delay_ps"] = lw * 1e12
    f["loop_delay_ui"] = lw / UI
    f["loop_delay_small_ui"] = worst(m["loops_small"])[0] / UI
    f["loop_delay_lane_ui"] = worst(m["loops"])[0] / UI
    f["loop_delay_all_ui"] = worst(m["loops_all"])[0] / UI
    f["tap1_step_mv"] = min(m["steps"]) * 1e3
    for lat in ("even", "odd"):
        ks = {k: -v for k, v in m["keeps"].items() if k[0] == lat}
        f[f"keep_{lat}_ps"] = -worst(ks)[0] * 1e12
        f[f"hold_{lat}_ps"] = max(holds[k][0] for k in KINDS if k[0] == lat) * 1e12
    f["keep_ps"] = min(f["keep_even_ps"], f["keep_odd_ps"])
    f["keep_nominal_ps"] = min(v for k, v in m["keeps"].items() if k[2] == (0.0, 0.5)) * 1e12
    f["hold_ps"] = max(f["hold_even_ps"], f["hold_odd_ps"])
    f["hold_res_ps"] = max(holds[k][1] for k in KINDS) * 1e12
    f["hold_fuzz_ps"] = max(holds[k][2] for k in KINDS) * 1e12
    f["hold_margin_ps"] = min(f["keep_even_ps"] - f["hold_even_ps"], f["keep_odd_ps"] - f["hold_odd_ps"])
    f.update(clock_limits(m["keeps"], m["opens"], {lat: f[f"hold_{lat}_ps"] * 1e-12 for lat in ("even", "odd")},
                          m["settings"]))
    f["data_offset_ps"] = m["offset"] * 1e12
    f["data_mv"] = m["data"] * 1e3
    f["data_small_mv"] = m["data_small"] * 1e3
    return f, lk


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=sorted(CORNERS), help="standalone: corner (default tt)")
    ap.add_argument("--out", help="standalone: run folder (default build/tap1/<corner>)")
    ap.add_argument("--maxstep", type=float, help="standalone: maximum time step in ps (development)")
    ap.add_argument("--netlist", help="standalone: rx_tap1 netlist (default build/netlist/rx_tap1.spice)")
    ap.add_argument("--sweep", help="standalone: START,STOP,STEP in ps: one hold run with every kind's "
                    "reversal at each of these times, printed per test, and no figures (development)")
    a = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_DIR") and (a.netlist or a.sweep):
        fail("--netlist and --sweep are for standalone development runs only")
    ctx = Context(a.corner, a.out, a.netlist)
    if a.maxstep:
        if ctx.signoff:
            fail("--maxstep is for standalone development runs only")
        global MAXSTEP
        MAXSTEP = a.maxstep * 1e-12
    codes = CODES[ctx.corner]
    print(f"tap1.py: corner {ctx.corner}, codes {codes}, rx_tap1 from {ctx.netlist}", file=sys.stderr)
    if a.sweep:
        try:
            t0, t1, st = (float(x) * 1e-12 for x in a.sweep.split(","))
            grid = list(np.arange(t0, t1 + st / 2, st))
        except ValueError:
            fail(f"--sweep {a.sweep!r}: START,STOP,STEP in ps expected")
        if not grid or st <= 0:
            fail(f"--sweep {a.sweep!r}: an empty grid")
        try:
            run_sweep(ctx, codes, grid)
        except MeasureError as e:
            fail(str(e), 2)
        return 0
    try:
        m = run_main(ctx, codes)
        print(f"tap1.py: clock buffer {m['buf'] * 1e12:.1f} ps, summer {m['dsum'] * 1e12:.1f} ps",
              file=sys.stderr)
        hv = [abs(h) * 1e3 for b, a, h in m["helds"] if a == AMP]
        print(f"tap1.py: held tap-one correction (lane-size data, at the other latch's opening) "
              f"{min(hv):.1f} to {max(hv):.1f} mV", file=sys.stderr)
        holds = run_hold(ctx, codes, m["buf"], m["dsum"])
        f, lk = figures(m, holds)
    except MeasureError as e:
        fail(str(e), 2)
    for k in sorted(m["keeps"], key=lambda q: m["keeps"][q])[:4]:
        print(f"tap1.py: keep {m['keeps'][k] * 1e12:.1f} ps: {k[0]} latch, {k[1]}, skew "
              f"{k[2][0] * 1e12:+.0f} ps duty {k[2][1] * 100:.0f} %", file=sys.stderr)
    print(f"tap1.py: worst loop case {lk[0]} latch, {lk[1]}", file=sys.stderr)
    f["cpu_s"] = ctx.cpu
    for k in ("loop_delay_ui", "loop_delay_ps", "loop_delay_small_ui", "loop_delay_lane_ui",
              "loop_delay_all_ui", "tap1_step_mv", "keep_ps", "keep_even_ps", "keep_odd_ps",
              "keep_nominal_ps", "hold_ps", "hold_even_ps", "hold_odd_ps", "hold_res_ps", "hold_fuzz_ps",
              "hold_margin_ps", "skew_limit_ps", "duty_limit_pct", "skew_slope_even", "skew_slope_odd",
              "duty_slope_even_ps_pct", "duty_slope_odd_ps_pct", "clock_fit_rms_ps", "flip_even_ps",
              "flip_odd_ps",
              "data_mv", "data_small_mv", "data_offset_ps", "cpu_s"):
        print(f"{k} = {f[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
