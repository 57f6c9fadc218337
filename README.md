# island-latch

island-latch is a receiver lane IP for IHP SG13G2 1.2 V CMOS: one 1.5 Gb/s NRZ lane from the pad to a
16-bit word, for the port of a small switch or retimer chip. A 100 ohm termination feeds one
source-degenerated CML CTLE stage; a half-rate, latch-based, direct-feedback three-tap DFE (two linear,
degenerated CML summers with current-DAC taps and an offset DAC each, pseudo-CML latches (CML inputs, CMOS
clock, no tail source) whose outputs drive tap one of the other phase's summer directly, CML mux flip-flops
for taps two and three) decides the bits;
edge samplers and an error sampler with a threshold DAC (StrongARM comparators with a set-reset latch and a
CMOS output) sit on the summer outputs; CML-to-CMOS converters on the two data streams and five 1:4 CMOS
demultiplexers bring data, edges and errors to 187.5 MHz words. The training logic `rx_ctrl`
(SystemVerilog, 93.75 MHz) forms the 16-bit words, trims each data path's offset with the input quiet, adapts
the taps and the error threshold by sign-sign LMS, recovers the clock phase with a bang-bang CDR and checks
PRBS7. A bit-by-bit Python link model, whose parameters come from block simulations at each corner, closes the
logic's loops in cocotb; the lane's transistor runs use the codes and phase that the logic found on it. The
clocks (four 750 MHz phases, at the phase that the CDR settles on) and the 100 uA reference current come from
outside the lane.

Status: the whole data path exists as transistors and carries PRBS7 through the project's channel model at
tt, slow and fast with codes trained by the logic on the model, over the 15 dB trace and over its 18 dB
variant. The tap-one loop (`rx_tap1`: both summers and both data latches with their cross connections) is
drawn in Magic, signed off as a drawn block (`signoff/tap1.toml`: DRC, LVS, its loop-delay row and a
planted layout fault), and its extracted netlist runs in every lane and model bench. The logic goes through
the kit's stock OpenROAD flow (`flow/`). Four planted faults (two in circuits, one in the logic, one in the
layout) are caught by sign-off. The datasheet is `docs/datasheet.md`, generated from the sign-off run that
it names. What stays open is in `signoff/pending` (printed by CI).

Second release, under way: the margin rows (the samplers' kickback, the model's agreement within 10 %,
energy per bit, in the locked `signoff/margins.limits.toml`), the phase interpolator and the clock
recovery through it (`signoff/pi.limits.toml`) and the eye scan and the 0.75 Gb/s half-speed mode
(`signoff/modes.limits.toml`) are included by `signoff/lane.toml`. Of these, the kickback row is met
since the edge and error samplers are rx_sa (bench `kick`: 1.80 / 2.91 / 1.21 % of the summer eye at
tt / slow / fast against 3 %, CI run of 5f33039; the pseudo-CML samplers lost 4 to 16 %), and so is the
model's agreement within 10 % (1.7 / 3.4 / 1.5 %, was 7.3 / 19.2 / 6.6 %); energy per bit fell from 11.69
to 7.73 pJ at tt, against 7 (not met: the data latches are the largest part left, table below; a data
latch with a current-limited hold reached 6.69 pJ in a lane run at tt but left 16-20 mV of decision
memory in the offset bench at slow and is not used, `docs/failures/samplers-latch-current-limited-hold-memory.md`). The
interpolator, the eye scan and the half-speed mode are not built, and every row not met or not built
stands in `signoff/pending`. The cost of a sign-off run was cut (lane benches with one training, merged
block simulations, the flow's routing, the offset bench's step control); the table under Commands gives
each bench's time from the CI run.

## Block diagram

```
             channel15 (RLGC ladder, 15 dB at 750 MHz, 200 fF pad + ESD each end)
 bench TX  --------------------------------------------> padp/padn
 800 mVppd, 100 ohm, 30 ps edges, PRBS7                       |
                                                          rx_term (100 ohm rppd)
                                                              |
                      ctle_c[2:0] ctle_r[1:0] ---------->  rx_ctle (CML, switched rppd + cap_cmim; r2 c5 at reset)
                                                              |  cp/cn
             +------------------------------------------------+------------------------------+
             |                        rx_dfe (rx_tap1 = both summers + both data latches)    |
             |   rx_sum even <--- t1 (odd latch), t2 (even FF1), t3 (odd FF2), offe  (rx_idac)|
             |   rx_sum odd  <--- t1 (even latch), t2 (odd FF1), t3 (even FF2), offo (rx_idac)|
             |   rx_latch on c0 / c180 (data); rx_sa on c90 / c270 (edges), c0 + th DAC (error)|
             |   rx_mux slaves and FF2 master-slave pairs (CML flip-flops)                   |
             +--------------------------------------------------------------------------------+
                  de        do        ee        eo        er      (750 Mb/s streams: de do CML,
                rx_c2c    rx_c2c      |         |         |        ee eo er CMOS)
                rx_demux4 x 5 (1:4, CMOS)  -> d0..d7  e0..e7  err0..err3 at ckd = 187.5 MHz
 ck0 ck90 ck180 ck270 (bench, 750 MHz) -> rx_clk: rx_clkbuf x 4 -> c0 c90 c180 c270; c0/4 -> ckd, /8 -> ckw
 iref (bench, 100 uA) -> rx_bias -> tail biases
 d e err (ckd) -> rx_ctrl (RTL, ckw = 93.75 MHz): 2:1 -> word[15:0]; offset search, LMS, CDR -> codes, phase
```

Block interfaces (levels, clock phases, tap wiring, net names) are fixed in `docs/architecture.md`; each
cell's and level's header gives its topology and sizes.

## Results

Every figure names the run that made it and where it comes from: "extracted" is a transistor simulation
in which the drawn tap-one loop `rx_tap1` is its netlist extracted from the layout (Magic, capacitance
only) and every other block is the xschem leaf netlists and hand-written SPICE levels with estimated wire
loads; "model" is the link model on parameters from that corner's
block simulations (run on the same netlists, the extracted `rx_tap1` included), with the training logic
(RTL, Icarus) closed around it; "RTL" is the logic alone.

Runs: every row comes from the CI run of 5f33039 (`.ci/run` on a clean clone, 2026-12-20; under
Commands): the rx_sa edge and error samplers, the DACs' code buffers, three offset cells a path, the
drawn block with its repaired straps, inputs and gap columns, the lane deck at a 20 ps maximum step with
trtol 14 (`benches/lane.py` header), extracted rx_tap1. The lane
bench (`benches/link.py lane`) trains the RTL on the model at the corner and then simulates the whole
transistor lane for 296 bits at the codes and phase that the RTL found, of which 264 are compared after a
24-bit preamble. The datasheet, `docs/datasheet.md`, holds the table of every row of the specification
from the whole sign-off run of 6c62a2c (2026-12-19, the former samplers), the pins, registers and training
sequence, and its plots (generated by `docs/datasheet.py`); it is not regenerated from the runs of this
table.

| Figure | tt | slow (ss, 1.14 V, 105 C) | fast (ff, 1.26 V, -40 C) | Specification's row | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, pads and 15 dB channel | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors, at least 254 bits | extracted |
| eye height at the worse summer output, DFE on | 179.3 mV | 176.9 mV | 169.1 mV | at least 60 mV (slow, extracted) | extracted |
| eye width at the worse summer output, DFE on | 0.866 UI | 0.866 UI | 0.866 UI | at least 0.35 UI (slow, extracted) | extracted |
| model's eye height at the same codes and phase | 182.4 mV | 182.8 mV | 171.6 mV | | model |
| model against transistors on eye height | 1.7 % | 3.4 % | 1.5 % | at most 20 %; at most 10 % (margins) | model and extracted |
| edge samples between equal data bits that differ from them | 0 of 132 | 0 of 132 | 0 of 132 | (printed) | extracted |
| energy per bit from 1.2 V, clock buffers included | 7.73 pJ | 6.30 pJ | 9.32 pJ | at most 48 pJ (tt); at most 7 pJ (tt, margins: not met) | extracted |
| eye lost to the samplers' kickback, worse summer (bench `kick`, rx_dfe on PRBS7 at +-100 mV) | 1.80 % | 2.91 % | 1.21 % | at most 3 % (margins) | extracted |
| residual offset after trim, worse path, 10 mismatch samples | 3.34 mV | 6.09 mV | 4.03 mV | at most 12 mV | extracted, mismatch |
| untrimmed offset, worse path, 10 mismatch samples | 28.0 mV | 40.2 mV | 23.0 mV | (printed) | extracted, mismatch |
| CTLE boost at 750 MHz over DC, largest code (r3 c7) | | 8.69 dB | | at least 5 dB (slow) | extracted (load) |
| differential return loss, DC to 750 MHz, pad included | 30.1 dB | 25.3 dB | 25.6 dB | at least 14 dB | extracted (load) |
| UI from reset to offsets, taps and threshold settled and CDR locked, worst of three runs | 29,400 | 33,496 | 33,496 | at most 150,000 | model |
| estimated error rate, log10, 0.2 UIpp SJ at 1 MHz, 200 ppm | -141 | -161 | -118 | at most -12 | model (estimate) |
| the same at 0.4 UIpp SJ (stretch) | -74 | -84 | -56 | (printed) | model (estimate) |
| codes the RTL found (t1 t2 t3, offe offo, th, phase) | 30 11 7, 1 -1, 28, 103 | 32 7 3, 1 -1, 30, 99 | 28 16 8, 1 -1, 24, 107 | | RTL on the model |
| logic bench: failed checks | 0 of 70 | | | 0 | RTL on the model (parameters `tests/cases/model/`, from block simulations of the schematic, `make params`) |
| reset test: outputs unknown after reset | 0 | | | 0 | RTL (Icarus) |
| CPU seconds per simulated bit of the lane deck (benchmark, no row; the lane runs above, a machine shared with other runs; 20 ps step, trtol 14) | 3.78 | 3.50 | 4.15 | | |

The error-rate estimates (a rate from the model, with 0.01 UI rms of random jitter, the simulated front-end noise and the sinusoidal jitter of the row; no latch noise) are lower than with the former samplers (-189 / -227 / -144): the rx_sa edge
samplers decide about 30 ps after their clocks and the data latches about 8 ps before theirs, so the CDR
sets the data instants about 0.055 UI off the middle between the edge samples (`signoff/pending`,
find-sa-edge-aperture); compensating it is not built.

Energy by block at tt (`make energy LANE_RUN=...`: `benches/energy_split.py`, the deck of the tt lane run
`signoff sim signoff/lane.toml lane --corner tt` on the circuits of b16aa6a, 2026-12-20, 10 ps step, 7.73 pJ
a bit as in the CI run above, rerun with every block of rx_lane, rx_dfe and rx_clk on a metered supply net, averaged over 32 to 296 UI;
9.66 mA, 7.73 pJ a bit in all):

| Block | mA | pJ/bit | share |
|---|---|---|---|
| summers and data latches (rx_tap1: two rx_sum, two pseudo-CML rx_latch) | 3.51 | 2.81 | 36 % |
| clock buffers (four rx_clkbuf) | 1.82 | 1.45 | 19 % |
| FF2 (four rx_mux: master and slave of each phase) | 1.16 | 0.92 | 12 % |
| CML-to-CMOS converters of the two data streams (rx_c2c) | 0.71 | 0.57 | 7 % |
| FF1 slaves (two rx_mux) | 0.57 | 0.46 | 6 % |
| CTLE | 0.54 | 0.43 | 6 % |
| tap, offset and threshold DACs (their current dumped to vdd) | 0.54 | 0.43 | 6 % |
| edge and error samplers (three rx_sa) | 0.21 | 0.16 | 2 % |
| bias, termination, dividers, demultiplexers, iref and code pins | 0.61 | 0.49 | 6 % |

With the former samplers (the same script on a copy of the tt lane deck of commit c8a9487 cut to 45 UI,
averaged over 32 to 45 UI, a development run): 14.64 mA, of which the edge and error latches with their CML slaves 4.21 mA and five
rx_c2c 1.66 mA.

Offset trim coverage, 50 mismatch samples at slow (`make offset50`: the offset bench `benches/offset.sp`
with trtol 14, then `benches/offset_range.py`; extracted rx_tap1; run on ff19d2b, 2026-12-20): the signed
untrimmed offset (midpoint of the two decision edges) has a sigma of 16.98 mV on the even path and 17.63
mV on the odd (means +2.07 and -0.30 mV); the offset DAC, three rx_idac cells a path, gives a trim range
of 63 codes of the measured LSB (1.769 / 1.747 mV) = +-111.5 / +-110.0 mV, so it covers 6.56 / 6.24
sigma (at least 5 needed); residual offset after trim 3.02 to 7.39 mV (limit 12), no search failed. With
the former two cells a path the same samples gave +-74.3 / +-73.7 mV, 4.39 / 4.19 sigma.

The 18 dB trace (bench `lane18`, `benches/link.py lane --channel 18`, in the CI run of 5f33039 above): the CTLE register is
written to its largest code (c 7, r 3) before training, the block simulations and the model run over
channel18 at that code, and the transistor lane carries PRBS7 at the codes and phase that the RTL found
there (the stretch row `prbs_18db`; printed, gates nothing):

| Figure | tt | slow | fast | Specification's row | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, pads and 18 dB channel | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors (stretch) | extracted |
| eye height / width at the worse summer output | 165.0 mV / 0.877 UI | 159.5 mV / 0.855 UI | 152.2 mV / 0.883 UI | (printed) | extracted |
| model's eye height; model against transistors | 169.4 mV; 2.7 % | 168.4 mV; 5.6 % | 156.5 mV; 2.9 % | (printed) | model and extracted |
| energy per bit | 7.74 pJ | 6.30 pJ | 9.31 pJ | (printed) | extracted |
| codes the RTL found (t1 t2 t3, offe offo, th, phase) | 32 2 0, -1 -1, 25, 121 | 37 1 -5, -1 -1, 27, 116 | 27 6 3, -1 -1, 23, 124 | | RTL on the model |
| UI to trained and locked, training run A (the codes of its transistor lane) | 24,344 | 28,440 | 24,344 | (printed) | model |

The lane18 bench runs training run A alone, so no worst of three runs and no error-rate estimate over the 18 dB trace is made.

The logic through the kit's stock OpenROAD flow (bench `flow`, `flow/flow.py` with `flow/config.mk` and
`flow/rx_ctrl.sdc`; both corners timed and repaired in one run, each timed on its own on the routed
layout with the flow's own extraction in the final step). The figures below are from the bench run on
its own (`build/venv/bin/python flow/flow.py`, as `make flow`, with the settings of commit 040631a,
2026-12-20): 1,508 s wall time on 2 cores of a machine shared with other jobs. Before the cell padding
and the Metal2 layer adjustment (`docs/failures/flow-route-time.md`) the bench took 1,578 s alone on an
idle machine and 1,980 to 3,460 s beside the other benches of a CI run:

| Figure | slow (1.08 V, 125 C Liberty) | fast (1.32 V, -40 C Liberty) | Specification's row | Source |
|---|---|---|---|---|
| violations after routing (detailed-route DRC and antenna nets) | 0 | | 0 | routed layout |
| worst setup slack, 5 % derate early and late | +0.367 ns | +1.794 ns | at least 0 | routed layout |
| worst hold slack, 5 % derate | +0.347 ns | +0.1075 ns | at least 0 | routed layout |
| ckw period timed (ckd 5.3333 ns) | 10.6666 ns | | at most 10.667 ns | constraints |
| cells; core area at 45 % utilisation | 13,820; 386,235 um2 | | (printed) | routed layout |

The constraints take the lane's figures from its schematic benches (`clk_clocks`: ckw 264 to 528 ps after
ckd over slow and fast; `clk_demux`: d, e and err 128 to 265 ps after ckd) and state their own budgets
for the host and core ports; the CDR's loop acts on the vote registered a word earlier, without which
the vote count and the loop update missed setup at slow by 2.24 ns (`docs/failures/flow-cdr-setup-slow.md`).

Planted faults (`[[fault]]` in `signoff/lane.toml` and `signoff/tap1.toml`, each a patch in `tests/faults/`
applied by sign-off to a copy): both termination legs of rx_term drawn at the length of the whole
differential value (caught by `return_loss`); the tap-1 DACs' last two code pins in the wrong order in
rx_dfe, which the model bench's tap-DAC simulation carries into the model (caught by `ber`); the phase
detector's early and late votes swapped (caught by `logic_bench`); a via left out of each tap-one cross
connection of the layout (caught by LVS).

The drawn tap-one loop, `signoff run signoff/tap1.toml` (rx_tap1 alone in its lane surroundings,
`benches/tap1.py`, at the codes that the lane's training found in the sign-off run of 6c62a2c; the block's
extracted netlist, capacitance only) in the CI run of 5f33039 (2026-12-20, SIGNOFF PASS; the repaired
layout, rx_sa in the bench's slice, 20 ps step and reltol 2e-3):

| Figure | tt | slow | fast | Specification's row | Source |
|---|---|---|---|---|---|
| tap-one loop delay: data latch's clock (50 %) to 90 % of the tap-one step at the other summer, worst | 0.270 UI (180 ps) | 0.537 UI (358 ps) | 0.190 UI (127 ps) | at most 0.825 UI | extracted |
| tap-one step at the summer output (2 x the tap weight at the bench's codes) | 58.3 mV | 62.0 mV | 58.1 mV | (printed) | extracted |
| hold margin: tap-one correction kept at 90 % after the sampling edge, less the latch's hold time, worst over c0-c180 skew -20 / 0 / +20 ps and duty 47 / 50 / 53 % | 233.4 ps | 168.4 ps | 197.0 ps | (printed; positive) | extracted |
| c0-c180 skew and duty at which that margin reaches zero (an extrapolation of the swept settings, not simulated there; it bounds the hold margin only) | 234 ps; 50 +- 18.9 % | 159 ps; 50 +- 13.5 % | 206 ps; 50 +- 16.8 % | (printed) | extracted |
| DRC (kit's KLayout deck), LVS (Magic extraction, netgen) | | | | zero errors, a match | layout |
| area; wiring capacitance that the extraction adds | 4,099 um2 (89.7 x 45.7 um); 461.7 fF | | | (printed) | layout |
| planted layout fault (a via left out of each cross connection) | caught by LVS | | | caught | layout |

The tap1 bench integrates with a 20 ps maximum step and reltol 2e-3 since 2026-12-20 (the table's figures
are the whole run's above, at the former 10 ps and default reltol): it took 690 / 723 / 895 CPU s at tt /
slow / fast (`signoff sim signoff/tap1.toml tap1 --corner C`, extracted rx_tap1, on a loaded machine)
against 1,086 / 1,174 s at tt / slow at the former settings (fast not rerun); the bench's module header lists how far each figure
moved (the loop delay at slow by -10.2 ps, 0.5169 UI, where the tap-one difference lies within 0.6 mV
of the 90 % band around 0.5 UI after the edge; every other loop case at tt, slow and fast within 3 ps).
The CI run of d805d3d (2026-12-20, SIGNOFF PASS) gave at these settings loop delay 0.3088 / 0.5169 /
0.1943 UI, tap-one step 57.57 / 61.46 / 56.82 mV, hold margin 228.7 / 116.3 / 199.1 ps, skew limit
235.3 / 130.2 / 209.1 ps and duty limit 18.88 / 11.25 / 16.84 % (tt / slow / fast, extracted), in
727 / 708 / 807 CPU s.

Training runs (`benches/link.py`, each from reset, 0.01 UI rms random jitter and the front end's simulated
noise): run A without frequency offset, sinusoidal jitter or mismatch gives the lane's codes (28,376 / 28,376 / 24,280 UI at
tt / slow / fast in the CI run of 5f33039); run B adds 200 ppm, 0.2 UIpp sinusoidal jitter at 1 MHz and sampler and
data-path mismatch offsets drawn from the seed (18 mV sigma, assumed); run C is run B at 0.4 UIpp (runs B and C in the model bench only; the lane and lane18 benches run A alone). The
error-rate estimate (`model/ber.py`) takes the data samples' phase errors of run B (C) over the 2,000 words
after lock, convolves them with the 0.01 UI rms random jitter, and holds each instant's ISI (the 12 largest
cursors enumerated, taps subtracted, summer limiting) against the front end's simulated noise (0.52 / 0.56 /
0.47 mV rms at the summer output, `.noise` from 10 MHz to 25 GHz) and a residual offset of one offset-DAC
LSB. It leaves out the latches' own noise, and the timing noise is Gaussian to all depths: such numbers say
that the random jitter's tail, not the amplitude noise, bounds the estimate, not that errors below 1e-100
are real. A run of a few hundred transistor bits shows that the lane carries the pattern; it proves no error
rate.

The eye rows are met with the extracted tap-one loop: in every lane, model and block-bench run of
`signoff/lane.toml`, signoff extracts `rx_tap1` from `build/layout/rx_tap1.mag` and that netlist (the
run's `cells.spice`) replaces the level `spice/rx_tap1.sp`; the other blocks are the schematic netlists
with their estimated wire loads (signoff's table words such rows "met on the schematic", since the other
leaves have no layout). The summers are degenerated pairs whose 1 dB compression (290 to 305 mV in)
lies well above the data level (h0 about 105 to 117 mV, `benches/blk_sum_dc.sp`), so the summer eye is a
linear eye. The CTLE code r = 2, c = 5 (the logic's reset value) equalises the 15 dB trace and leaves about
2 dB of boost below the largest code for a lossier trace (`benches/ctle.sp`).

The data samplers are pseudo-CML latches (after the reference design's sampling latch: CML inputs, a
CMOS clock and no tail source; each pair's two halves share their clock switch, `cells/rx_latch.sch` gives
the reason). A short inverter chain inside each latch delays the start of tracking by about three inverter
delays after its clock falls, so that a data latch holds its tap-one correction past the other phase's
sampling edge: the hold margin in the table above is that delay's effect. The edge and error samplers
are `rx_sa` (`cells/rx_sa.sch`): a StrongARM comparator with neutralising dummies on its input pair and
a NOR set-reset latch, whose CMOS output goes straight to its demultiplexer (no CML slave, no
converter), 71 to 84 uA each. The pseudo-CML edge and error latches kicked back onto the summer outputs
(the kick bench, `benches/kick.sp`: the whole rx_dfe on PRBS7 at +-100 mV through the CTLE's output
resistance, its samplers clocked against the same deck with their clocks held low, lost 6.84 / 16.27 /
4.31 % of the worse summer's eye at tt / slow / fast); with rx_sa the loss is 1.76 / 2.86 / 1.20 %
(extracted rx_tap1, `signoff sim signoff/lane.toml kick`, 2026-12-20), most of what is left the data
latches' own. The error sampler decided 13.0 / 6.2 / 12.8 mV above its static threshold with the former
latch (`benches/blk_errth.sp`); with rx_sa +0.23 / +0.21 / +0.18 mV
(same bench, 2026-12-20). The lane figures of the table above are with rx_sa; with the former
samplers the lane's eye was 174.1 / 160.0 / 165.2 mV, the model's agreement 7.3 / 19.2 / 6.6 % and the
energy 11.69 / 9.24 / 14.42 pJ a bit (CI run of d805d3d).

Plots: `docs/plots/training_tt.png`, the training trace at tt (model, run A), and
`docs/plots/eyes_slow.png`, the eyes at both summers at the slow corner (extracted rx_tap1), both generated
by `benches/plots.py` from the sign-off run of 6c62a2c (the former samplers); `docs/plots/channel_loss.png`, the channel's loss
(`channel/s21.py`); `docs/plots/rx_tap1_layout.png`, the drawn tap-one loop (generated by `layout/plot.py`
from `build/layout/rx_tap1.gds`).

![rx_tap1 layout](docs/plots/rx_tap1_layout.png)

The layout (`layout/rx_tap1.tcl`, Magic in batch on the kit's technology with the kit's device
generators; `make layout` writes it under `build/layout/`): the even summer, the even latch, the odd latch
and the odd summer side by side, the odd half the mirror image of the even; each summer's input pair
interdigitated (ABBA) and its tail pair in common centroid; the four tap-one cross connections drawn
25.85 um each on Metal4 and Metal5; c0 and c180 from the bottom edge between grounded tracks; Metal5
straps for vdd and vss 3.0 um wide with ports at both ends (sized for 6 mA through one end against the
kit's 2 mA/um on Metal5) and via arrays on every riser and stack (at most about 0.08 mA a cut at fast
against 0.4 mA); the block's inp and inn 3.0 um apart with a vss line between them (2.74 fF from one to
the other in the extraction, 19.46 fF before); the summers' gap columns t1p | t1n | vss | outp | outn,
a vss shield between tap one's tracks and the outputs and tap one drawn A1 B2 | A2 B1, so that each
summer output sees both tap-one nets alike (0.90 / 0.94 fF from outp to t1p / t1n, 0.95 / 1.47 fF
before); dummies at the ends of the summers' matched rows. Its header gives the floorplan, the reasons
and these extracted figures. Not drawn yet: dummies at the ends of the latches' rows and n-well ties at
both ends of each latch (the data latch's redesign, which the drawn block is to follow, is not landed:
`docs/failures/samplers-latch-current-limited-hold-memory.md`).

Block benches (`benches/blk_*.sp`, `benches/clk_*.sp`, run with `signoff sim signoff/lane.toml BENCH
--corner X`; no row uses them, so `signoff run` does not) give the figures in the cells' and levels'
headers: summer transfer and compression, DAC steps, threshold, latch sensitivity, clock-to-output, hold
time and decision memory, the tap-one loop in the whole rx_dfe (`blk_loop`), tail headroom at the slow
corner (`blk_headroom`, with `--schematic`), clocks and dividers, demultiplexer timing, flip-flop and mux
timing. `blk_loop` prints a loop delay of 0.92 UI at slow on the extracted rx_tap1 from a step that its two
copies do not isolate (listed in `signoff/pending`); the row is held by the drawn block's own bench above.

## Sign-off

The project needs the machine's `signoff` command (the sign-off tool, installed with the machine; it is not
part of this repository). `signoff run signoff/lane.toml` runs the benches of `signoff/lane.toml` at the
corners of the locked `signoff/lane.limits.toml`, holds each figure to its row and plants the lane's
faults (`[[fault]]`, patches in `tests/faults/`) in copies, each of which must fail its row; `signoff run
signoff/tap1.toml` signs off the drawn tap-one loop against the locked `signoff/tap1.limits.toml` (DRC in
the kit's KLayout deck, LVS, extraction, its bench and the planted layout fault). Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means rows or parts are still listed in `signoff/pending`, which
CI prints. At the sign-off run of 6c62a2c both configurations ended SIGNOFF PASS with no row or part of the
specification in `signoff/pending`; the second release's rows (margins, interpolator, modes) are included
since, and those not met or not built stand there, so `signoff run signoff/lane.toml` ends SIGNOFF OPEN
until they are. The list also holds open finds in circuits and benches (no row rests on them; each is
written up where it names).

## Commands

```
make lane     # the lane at the typical corner: block simulations, model, RTL training on it, then PRBS7
              # through channel and pads at the trained codes (about 30 CPU minutes; build/link/lane-tt)
make test     # the test suite (pytest)
```

Also: `make layout` (the drawn tap-one loop from `layout/rx_tap1.tcl`, with Magic), `make model` (the same
as `make lane` without the transistor lane), `make lane18` (the lane over the 18 dB trace at tt), `make flow`
(the logic through the OpenROAD flow, about 25 minutes on 2 cores; build/flow), `make logic` (the logic
bench), `make reset` (the reset test), `make params` (regenerates the logic bench's parameter sets
`tests/cases/model/`, which are generated files), `make offset50` (the offset bench with 50 mismatch
samples at slow and each path's untrimmed-offset sigma against the trim range; about 2 to 3 CPU minutes a
sample; build/offset50), `make energy LANE_RUN=DIR` (energy by block: a lane run's deck rerun with every
block on a metered supply net; about 30 CPU minutes), `make datasheet RUN=checkout LABEL='run name'`
(regenerates `docs/datasheet.md` and its plots from the sign-off runs in that checkout). They set themselves up on a fresh machine (a Python venv under `build/` with numpy,
scipy, matplotlib, pytest and cocotb; the xschem netlists of `cells/`). They need ngspice, xschem, Icarus
Verilog, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (set on this machine to `/opt/orfs/flow`) and
the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` builds everything,
runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` (all at
once, each log printed whole when its run ends), then prints its own wall time and CPU time.

### Cost of a sign-off run

Run: `.ci/run` on a clean clone of 5f33039 (shared/ beside it, empty HOME, 8 cores, both sign-off runs at
once; one other lane simulation ran beside it, niced, for its first 40 minutes), 2026-12-20: 4,405 s (73
minutes) of wall time and 385 CPU minutes (bash's `times` of its children), exit 0, 308 tests passed;
lane SIGNOFF OPEN (spec 22 of 38 items passed, every failing item on the pending list; faults 3 of 3
caught; spec 3,362 s, faults 926 s), tap1 SIGNOFF PASS (spec 1,185 s, tap1_loop worst 0.5369 UI). The
run before it (c33e24f, the lane deck at a 10 ps step and default tolerances, the offset bench on
SPARSE, the dfe block deck at a 50 ps step) took 5,041 s and 454 CPU minutes. Each bench run's wall time
from its run folder (`make costs RUN=checkout`, `docs/costs.py`; with more jobs than cores in the first
part a run's wall time exceeds its CPU time there):

| Bench | tt | slow | fast | What it simulates |
|---|---|---|---|---|
| lane (block simulations, training run A, the 296-bit transistor lane) | 30.3 min | 29.2 min | 31.7 min | 3.78 / 3.50 / 4.15 CPU s a simulated bit (20 ps step, trtol 14) |
| lane18 (the same over the 18 dB trace) | 24.9 min | 23.2 min | 27.1 min | 3.84 / 3.45 / 4.30 CPU s a bit |
| model (block simulations, training runs A, B, C, estimates) | 6.7 min | 6.6 min | 6.5 min | |
| offset (10 mismatch samples a corner, KLU) | 2.9 to 3.9 min a sample | 2.4 to 3.1 | 2.6 to 3.2 | five samples at a time beside the lane runs |
| kick (rx_dfe clocked and held, 138 bits each) | 9.0 min | 7.9 min | 9.7 min | |
| ctle, termination | | 0.5 + 0.1 min | 0.1 min | 0.1 min at tt |
| logic bench, reset test | 1.9 min, 0.0 min | | | |
| flow (2 threads) | 30.0 min | | | 1,800 s in the bench's own figure |
| faults: tap-1 DAC pins (model bench at three corners), termination legs, CDR direction | 15.4, 0.2, 3.8 min | | | |
| tap1 (drawn block, tap1.toml) | 17.7 min | 17.2 min | 19.7 min | 20 ps step, reltol 2e-3 |

The bench runs add up to 416.7 minutes. The whole run took 73 minutes against the aim of 30: the benches
start in the order of the locked rows, so the lane runs and 30 offset samples fill the cores first, lane18
starts 20 to 26 minutes in and ends the spec check at 56 minutes, and the faults (the model bench at three
corners for the tap-1 DAC fault) follow it. Since c33e24f: the lane deck at a 20 ps maximum step with
trtol 14 (`benches/lane.py` header: within the stated amounts against the 5 ps reference at tt and fast),
the offset bench on the KLU solver (7-8 % a sample), the model's dfe deck at a 200 ps maximum step
(about 100 CPU s less in each of the 12 block-simulation runs). The aims of 2 CPU s a bit, 1 CPU minute
an offset sample and 10 minutes of flow are not reached (`signoff/pending`, find-sim-cost).

## Repository

`cells/` xschem leaf cells · `spice/` SPICE levels · `layout/` the drawn block's Magic script and its plot · `flow/` the logic's OpenROAD flow · `channel/` channel model and its check · `benches/` decks and the
scripts that signoff runs: the lane and model script (`link.py`, with the lane deck `lane.py`), `tap1.py`,
the block benches, the block simulations' decks (`model_blocks/`), `plots.py` and the development tool
`lanecodes.py` · `lanesim/` the Python package that benches, model and logic bench share (corner header
and run folders, leaf netlists, deck sources and code pins, ngspice runs and their log checks, wrdata
files, the lane's measures, PRBS7, the RTL's build and runs under cocotb with the harness, a training run,
the datasheet's plots) · `model/` Python link model · `rtl/` training logic · `tb/` the logic bench and
the reset test (`run_logic.py`, `run_reset.py`, `reset_tb.sv`) · `signoff/` configuration, bench fragments
and pending list · `tests/` pytest, test cases and planted faults · `docs/` architecture, registers, plots and
design failure notes · `Makefile` · `.ci/run`. `make venv` installs `lanesim` and `model` into the venv
(a `.pth` file naming the checkout), so every script and test imports them by name; `pytest.ini` lets the
tests import the scripts whose own functions they test.
