# island-latch

island-latch is a receiver lane IP for IHP SG13G2 1.2 V CMOS: one 1.5 Gb/s NRZ lane from the pad to a
16-bit word, for the port of a small switch or retimer chip. A 100 ohm termination feeds one
source-degenerated CML CTLE stage; a half-rate, latch-based, direct-feedback three-tap DFE (two linear,
degenerated CML summers with current-DAC taps and an offset DAC each, pseudo-CML latches (CML inputs, CMOS
clock, no tail source; a resistor-limited hold and a track-phase equaliser across the outputs) whose outputs
drive tap one of the other phase's summer directly, CML mux flip-flops for taps two and three) decides the
bits;
edge samplers and an error sampler with a threshold DAC (StrongARM comparators with a set-reset latch and a
CMOS output) sit on the summer outputs; CML-to-CMOS converters on the two data streams and five 1:4 CMOS
demultiplexers bring data, edges and errors to 187.5 MHz words. The training logic `rx_ctrl`
(SystemVerilog, 93.75 MHz) forms the 16-bit words, trims each data path's offset with the input quiet, adapts
the taps and the error threshold by sign-sign LMS, recovers the clock phase with a bang-bang CDR and checks
PRBS7. A bit-by-bit Python link model, whose parameters come from block simulations at each corner, closes the
logic's loops in cocotb; the lane's transistor runs use the codes and phase that the logic found on it. The
clocks (four 750 MHz phases, at the phase that the CDR settles on) and the 100 uA reference current come from
outside the lane; inside it, the data phases' buffers (c0 c180) are slower than the edge phases' (c90 c270)
by about the edge samplers' later decision, so that the data instants lie mid-way between the edge
instants on which the CDR locks.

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
(`signoff/modes.limits.toml`) are included by `signoff/lane.toml`. The margin rows are met at every
corner in the CI run named under Results: the samplers' kickback (bench `kick`, its reference now
presenting the clocked samplers' input capacitance and both eyes read at the instants and at their own
centres: 2.07 / 2.38 / 2.42 % of the summer eye at tt / slow / fast against 3 %; the bench clocks rx_dfe
through rx_clkbuf, not the lane's data- and edge-phase buffers, with which the figure is not established:
`signoff/pending`, find-kick-clock-buffers), the model's agreement within 10 %
(7.2 / 6.4 / 5.0 %) and energy per bit, 6.53 pJ at tt against 7 (7.73 before the data latch with a
resistor-limited hold and a track-phase equaliser, `docs/failures/samplers-latch-current-limited-hold-memory.md`).
The data instants lie -0.005 / +0.010 / -0.005 UI from the middle of their edge instants at tt / slow / fast (model, from
the block simulations; -0.047 / -0.039 / -0.038 UI before the data phases' clock delay). The
stretch energy row (5 pJ) is not met. The interpolator, the eye scan and the half-speed mode are not
built, and every row not met or not built stands in `signoff/pending`. The sign-off run's cost fell to
40 minutes of wall time and 252 CPU minutes on 8 cores (73 and 385 before; the table under
Commands gives each bench's time).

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
             |   rx_sum even <--- t1 (odd latch), t2 (even FF1), t3 (odd FF2), offe  (rx_idac*)|
             |   rx_sum odd  <--- t1 (even latch), t2 (odd FF1), t3 (even FF2), offo (rx_idac*)|
             |   rx_latch on c0 / c180 (data); rx_sa on c90 / c270 (edges), c0 + th DAC (error)|
             |   rx_mux slaves and FF2 master-slave pairs (CML flip-flops)                   |
             +--------------------------------------------------------------------------------+
                  de        do        ee        eo        er      (750 Mb/s streams: de do CML,
                rx_c2c    rx_c2c      |         |         |        ee eo er CMOS)
                rx_demux4 x 5 (1:4, CMOS)  -> d0..d7  e0..e7  err0..err3 at ckd = 187.5 MHz
 ck0 ck90 ck180 ck270 (bench, 750 MHz) -> rx_clk: rx_clkbuf_d -> c0 c180 (the data phases' delay),
   rx_clkbuf_h -> c90 c270 (half width); c0/4 -> ckd, /8 -> ckw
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

Runs: every row comes from the CI run of 6440c86 (`.ci/run` on a clean clone, 2026-12-20; under
Commands): the data latch with a resistor-limited hold and a track-phase equaliser, drawn into rx_tap1
with dummies and ties; rx_sa with a set-reset latch of its own drivers; the data phases' clock delay
(rx_clkbuf_d on c0 c180, rx_clkbuf_h on c90 c270); the parallel DAC cells as one cell each and the
unused b5 units of taps 2 and 3 removed; the lane deck at a 20 ps maximum step with trtol 14
(`benches/lane.py` header), extracted rx_tap1. The lane bench (`benches/link.py lane`) trains the RTL on
the model at the corner and then simulates the whole transistor lane for 296 bits at the codes and phase
that the RTL found, of which 264 are compared after a 24-bit preamble. The datasheet, `docs/datasheet.md`,
holds the table of every row of the specification from the same run, the pins, registers and training
sequence, and its plots (generated by `docs/datasheet.py`).

| Figure | tt | slow (ss, 1.14 V, 105 C) | fast (ff, 1.26 V, -40 C) | Specification's row | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, pads and 15 dB channel | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors, at least 254 bits | extracted |
| eye height at the worse summer output, DFE on | 180.7 mV | 184.5 mV | 169.1 mV | at least 60 mV (slow, extracted) | extracted |
| eye width at the worse summer output, DFE on | 0.948 UI | 0.903 UI | 0.936 UI | at least 0.35 UI (slow, extracted) | extracted |
| model's eye height at the same codes and phase | 193.7 mV | 196.2 mV | 177.4 mV | | model |
| model against transistors on eye height | 7.2 % | 6.4 % | 5.0 % | at most 20 %; at most 10 % (margins) | model and extracted |
| edge samples between equal data bits that differ from them | 0 of 132 | 0 of 132 | 0 of 132 | (printed) | extracted |
| energy per bit from 1.2 V, clock buffers included | 6.53 pJ | 5.44 pJ | 7.77 pJ | at most 48 pJ (tt); at most 7 pJ (tt, margins); aim 5 pJ (stretch, not met) | extracted |
| eye lost to the samplers' kickback, worse summer and reading (bench `kick`, rx_dfe on PRBS7 at +-100 mV; its clocks through rx_clkbuf, `signoff/pending` find-kick-clock-buffers) | 2.07 % | 2.38 % | 2.42 % | at most 3 % (margins) | extracted |
| data instant from the middle of its edge instants, worse phase | -0.0050 UI | +0.0099 UI | -0.0054 UI | (printed; aim within 0.02 UI) | model (block simulations) |
| residual offset after trim, worse path, 10 mismatch samples | 1.80 mV | 3.29 mV | 2.60 mV | at most 12 mV | extracted, mismatch |
| untrimmed offset, worse path, 10 mismatch samples | 31.1 mV | 38.0 mV | 28.8 mV | (printed) | extracted, mismatch |
| CTLE boost at 750 MHz over DC, largest code (r3 c7) | | 8.89 dB | | at least 5 dB (slow) | extracted (load) |
| differential return loss, DC to 750 MHz, pad included | 30.1 dB | 25.3 dB | 25.6 dB | at least 14 dB | extracted (load) |
| UI from reset to offsets, taps and threshold settled and CDR locked, worst of three runs | 32,472 | 36,568 | 29,400 | at most 150,000 | model |
| estimated error rate, log10, 0.2 UIpp SJ at 1 MHz, 200 ppm | -177 | -225 | -140 | at most -12 | model (estimate) |
| the same at 0.4 UIpp SJ (stretch) | -118 | -145 | -87 | (printed) | model (estimate) |
| codes the RTL found (t1 t2 t3, offe offo, th, phase) | 26 11 7, 1 -1, 29, 104 | 27 6 3, 1 -1, 31, 99 | 25 15 8, 1 -1, 26, 106 | | RTL on the model |
| logic bench: failed checks | 0 of 70 | | | 0 | RTL on the model (parameters `tests/cases/model/`, from block simulations of the schematic, `make params`) |
| reset test: outputs unknown after reset | 0 | | | 0 | RTL (Icarus) |
| CPU seconds per simulated bit of the lane deck (benchmark, no row; 20 ps step, trtol 14, the DACs' parallel cells merged) | 2.21 | 2.08 | 2.43 | | |

The error-rate estimates (a rate from the model, with 0.01 UI rms of random jitter, the simulated
front-end noise and the sinusoidal jitter of the row; no latch noise) rose from -141 / -161 / -118 with
the data instants centred: the rx_sa edge samplers decide 21 to 54 ps after their clocks and the data
latches -7 to +8 ps after theirs, and the data phases' buffers (rx_clkbuf_d) delay c0 and c180 by about
that difference, so that with the CDR's edge instants on the crossings the data instants lie within
0.01 UI of the middle (`spice/rx_clk.sp`; the edge apertures are known to about +-5 to +-16 ps,
`signoff/pending` find-latch-vernier-gap). The model's edge samples see tap one settled by the part that
the block simulations measure at their instants (1.11 / 1.00 / 1.16 at c90 and 0.77 / 0.71 / 0.78 at
c270, tt / slow / fast; `model/blocksim.py` settle segment).

Energy by block at tt (`make energy LANE_RUN=...`: `benches/energy_split.py`, the deck of the tt lane run
of the CI run of 3b66d89 (the circuits and lane figures of the CI run of 6440c86 above, which changed
only the offset bench's clock buffers), rerun with every block of rx_lane, rx_dfe and
rx_clk on a metered supply net, averaged over 32 to 296 UI; 8.16 mA, 6.53 pJ a bit in all, as that lane
run; 661 CPU s, 2026-12-20):

| Block | mA | pJ/bit | share |
|---|---|---|---|
| summers and data latches (rx_tap1: two rx_sum, two rx_latch with the resistor-limited hold) | 2.32 | 1.86 | 28 % |
| clock buffers (rx_clkbuf_d on c0 c180, rx_clkbuf_h on c90 c270) | 1.54 | 1.23 | 19 % |
| FF2 (four rx_mux: master and slave of each phase) | 1.15 | 0.92 | 14 % |
| CML-to-CMOS converters of the two data streams (rx_c2c) | 0.72 | 0.57 | 9 % |
| FF1 slaves (two rx_mux) | 0.57 | 0.46 | 7 % |
| CTLE | 0.54 | 0.43 | 7 % |
| tap, offset and threshold DACs (their current dumped to vdd) | 0.45 | 0.36 | 6 % |
| edge and error samplers (three rx_sa) | 0.25 | 0.20 | 3 % |
| bias, termination, dividers, demultiplexers, iref and code pins | 0.62 | 0.49 | 8 % |

With the former latch, four full-width rx_clkbuf and the b5 units of taps 2 and 3 (the same script on
the tt lane run of the circuits of b16aa6a, 2026-12-20): 9.66 mA, 7.73 pJ a bit, of which rx_tap1 3.51 mA,
the clock buffers 1.82 mA and the DACs 0.54 mA. With the former samplers (a copy of the tt lane deck of
commit c8a9487 cut to 45 UI, a development run): 14.64 mA, of which the edge and error latches with their
CML slaves 4.21 mA and five rx_c2c 1.66 mA. The next steps toward the stretch row's 5 pJ (FF2 as CMOS
flip-flops after rx_c2c, DAC units switched at their sources in place of dumping, the threshold inside
rx_sa) are not built.

Offset trim coverage, 50 mismatch samples at slow (`make offset50`: the offset bench `benches/offset.sp`
with trtol 14, then `benches/offset_range.py`; extracted rx_tap1; run on ff19d2b, 2026-12-20): the signed
untrimmed offset (midpoint of the two decision edges) has a sigma of 16.98 mV on the even path and 17.63
mV on the odd (means +2.07 and -0.30 mV); the offset DAC, three rx_idac cells a path, gives a trim range
of 63 codes of the measured LSB (1.769 / 1.747 mV) = +-111.5 / +-110.0 mV, so it covers 6.56 / 6.24
sigma (at least 5 needed); residual offset after trim 3.02 to 7.39 mV (limit 12), no search failed. With
the former two cells a path the same samples gave +-74.3 / +-73.7 mV, 4.39 / 4.19 sigma. These 50 samples
are of the former data latch (the pseudo-CML latch without a hold resistor or equaliser); `make offset50`
has not been run with the present latch (its ten samples a corner in the CI run above give the rows).

The 18 dB trace (bench `lane18`, `benches/link.py lane --channel 18`, in the CI run of 6440c86 above): the CTLE register is
written to its largest code (c 7, r 3) before training, the block simulations and the model run over
channel18 at that code, and the transistor lane carries PRBS7 at the codes and phase that the RTL found
there (the stretch row `prbs_18db`; printed, gates nothing):

| Figure | tt | slow | fast | Specification's row | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, pads and 18 dB channel | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors (stretch) | extracted |
| eye height / width at the worse summer output | 164.3 mV / 0.959 UI | 163.0 mV / 0.884 UI | 153.2 mV / 0.964 UI | (printed) | extracted |
| model's eye height; model against transistors | 175.0 mV; 6.5 % | 174.0 mV; 6.7 % | 160.3 mV; 4.6 % | (printed) | model and extracted |
| energy per bit | 6.53 pJ | 5.44 pJ | 7.77 pJ | (printed) | extracted |
| codes the RTL found (t1 t2 t3, offe offo, th, phase) | 27 1 0, -1 -1, 26, 120 | 30 0 -2, -1 -1, 28, 116 | 23 5 3, -1 -1, 24, 123 | | RTL on the model |
| UI to trained and locked, training run A (the codes of its transistor lane) | 24,344 | 28,440 | 24,344 | (printed) | model |

The lane18 bench runs training run A alone, so no worst of three runs and no error-rate estimate over the 18 dB trace is made.

The logic through the kit's stock OpenROAD flow (bench `flow`, `flow/flow.py` with `flow/config.mk` and
`flow/rx_ctrl.sdc`; both corners timed and repaired in one run, each timed on its own on the routed
layout with the flow's own extraction in the final step). The figures below are from the CI run of
6440c86 (the flow at a fixed four threads with the router's fixed seed: two runs of it alone gave
byte-identical `6_final.def`, `6_final.v` and `5_route.odb` and every figure equal to the former
two-thread runs'): 1,177 s of wall time in the bench's own figure, beside the other benches of the run
(925 and 1,131 s alone; 1,508 s at two threads before, `docs/failures/flow-route-time.md`):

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
connection of the layout (caught by LVS). In the CI run of 6440c86: return loss 9.4 / 8.4 / 10.7 dB,
ber_log10 -4.4 / -8.6 / -2.2 (tt / slow / fast), 29 failed checks of the logic bench; the model's settle
segment steps tap one at code 28, below the bit that the DAC fault moves (`docs/failures/model-settle-code-bit5.md`).

The drawn tap-one loop, `signoff run signoff/tap1.toml` (rx_tap1 alone in its lane surroundings,
`benches/tap1.py`, at the codes that the lane's training found in the sign-off run of 6c62a2c, clocked
through the lane's data- and edge-phase buffers; the block's extracted netlist, capacitance only) in the
CI run of 6440c86 (2026-12-20, SIGNOFF PASS; the lean data latch drawn, 20 ps step and reltol 2e-3):

| Figure | tt | slow | fast | Specification's row | Source |
|---|---|---|---|---|---|
| tap-one loop delay: data latch's clock (50 %) to 90 % of the tap-one step at the other summer, worst | 0.310 UI (207 ps) | 0.489 UI (326 ps) | 0.211 UI (141 ps) | at most 0.825 UI | extracted |
| tap-one step at the summer output (2 x the tap weight at the bench's codes) | 67.1 mV | 64.9 mV | 68.4 mV | (printed) | extracted |
| hold margin: tap-one correction kept at 90 % after the sampling edge, less the latch's hold time, worst over c0-c180 skew -20 / 0 / +20 ps and duty 47 / 50 / 53 % | 63.4 ps | 202.8 ps | 31.7 ps | (printed; positive) | extracted |
| c0-c180 skew and duty at which that margin reaches zero (an extrapolation of the swept settings, not simulated there; it bounds the hold margin only) | -3.8 ps; 50 +- 1.2 % | 216 ps; 50 +- 17.6 % | -7.8 ps; 50 +- 0.9 % | (printed) | extracted |
| DRC (kit's KLayout deck), LVS (Magic extraction, netgen) | | | | zero errors, a match | layout |
| area; wiring capacitance that the extraction adds | 5,137 um2 (112.4 x 45.7 um); 519.4 fF | | | (printed) | layout |
| planted layout fault (a via left out of each cross connection) | caught by LVS | | | caught | layout |

The track-phase equaliser of the lean data latch erases its held output, and with it the tap-one
correction at the other summer, soon after the latch starts to track: the correction is kept 70 / 219 /
34 ps after the other latch's edge at tt / slow / fast (about 225 ps at tt with the former latch), so the
hold margin is thin at tt and fast, and the extrapolated skew and duty bounds (which take the margin's
slope over the swept settings) fall inside the swept range there while the simulated margin stays
positive at every swept setting (`signoff/pending`, find-tap1-keep-equaliser: a later start of the
equaliser was tried and not kept, `docs/failures/samplers-latch-equaliser-strength.md`). The bench
took 552 / 548 / 579 CPU s at tt / slow / fast in that run (niced beside the lane's runs).

Training runs (`benches/link.py`, each from reset, 0.01 UI rms random jitter and the front end's simulated
noise): run A without frequency offset, sinusoidal jitter or mismatch gives the lane's codes (28,376 / 28,376 / 24,280 UI at
tt / slow / fast in the CI run of 6440c86); run B adds 200 ppm, 0.2 UIpp sinusoidal jitter at 1 MHz and sampler and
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

The data latches are pseudo-CML latches (after the reference design's sampling latch: CML inputs, a
CMOS clock and no tail source; each pair's two halves share their clock switch) with a current-limited
hold: 1 kohm rppd loads and a 0.7 kohm rppd under the hold switches set the held swing and current
(0.50 / 0.57 / 0.64 V and 0.40 / 0.51 / 0.64 mA a latch at slow / tt / fast, `benches/blk_latch.sp`,
schematic; 0.75-0.79 V and 0.82-1.37 mA before), and a track-phase equaliser (two mirrored series PMOS
pairs across the outputs, conducting only from the start of tracking to the next rising clock edge)
erases the previous decision, which the 1 kohm loads and the drawn wiring otherwise carried through the
track phase (16-20 mV of decision memory in the offset bench at slow without it; 0.08 to 0.71 mV with
it, seeds 1-3, `cells/rx_latch.sch` and `docs/failures/samplers-latch-current-limited-hold-memory.md`).
A short inverter chain inside each latch delays the start of tracking, and the equaliser's, by about
three inverter delays after its clock falls. The edge and error samplers are `rx_sa` (`cells/rx_sa.sch`):
a StrongARM comparator with neutralising dummies on its input pair and a set-reset latch whose two nodes
have their own drivers (rising and falling outputs within 1.3 ps at every corner, where the former NOR
latch's came 102 ps apart at slow), its regenerating pair twice as wide as before (tau 48 ps at slow
against 67), whose CMOS output goes straight to its demultiplexer, 89 to 104 uA each (`benches/blk_sa.sp`;
offset sigma 7.7 mV over 30 mismatch samples at tt). The kick bench (`benches/kick.sp`: the whole rx_dfe
on PRBS7 at +-100 mV through the CTLE's output resistance, its samplers clocked against a reference with
its clocks held and kit MOS capacitors making up the clocked samplers' average input capacitance, both
eyes read at the instants and at their own centres) gives the row's figures above; its former form (the
reference with its clocks held alone, one reading) gave 1.76 / 2.86 / 1.20 % with the former data latch,
and the pseudo-CML edge and error latches of the first release lost 6.84 / 16.27 / 4.31 %. The error
sampler decides 0.13 mV above its static threshold at slow (`benches/blk_errth.sp`; +6.2 mV with the
pseudo-CML error latch). With the former data latch and samplers the lane's eye was 179.3 / 176.9 / 169.1
mV, the model's agreement 1.7 / 3.4 / 1.5 % and the energy 7.73 / 6.30 / 9.32 pJ a bit (CI run of
5f33039): the lean latch's agreement is lower (`signoff/pending`, find-model-agreement-latch).

Plots: `docs/plots/training_tt.png`, the training trace at tt (model, run A), `docs/plots/eyes_slow.png`,
the eyes at both summers at the slow corner (extracted rx_tap1), and `docs/plots/bathtub.png`, all generated
by `docs/datasheet.py` (`benches/plots.py`) from the CI run of 6440c86; `docs/plots/channel_loss.png`, the channel's loss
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
summer output sees both tap-one nets alike (0.91 / 0.94 fF from outp to t1p / t1n); dummies at the ends
of the summers' matched rows; the lean data latches with their hold resistors and track-phase equalisers
(the equaliser in an n-well of its own with a tie at each end), dummies at both ends of the latches'
input, cross and load rows, substrate tie columns at both ends of each latch and a second tie on the
clock inverters' n-well: the block is 112.4 x 45.7 um (89.7 x 45.7 before), 519.4 fF of wiring. The
clock couples to the latch outputs unevenly through the equaliser's gate bars (c0-lep 0.21, c0-len 0.56
fF), which the offset trim takes up. Its header gives the floorplan, the reasons and these extracted
figures.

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
              # through channel and pads at the trained codes (about 20 CPU minutes; build/link/lane-tt)
make test     # the test suite (pytest)
```

Also: `make layout` (the drawn tap-one loop from `layout/rx_tap1.tcl`, with Magic), `make model` (the same
as `make lane` without the transistor lane), `make lane18` (the lane over the 18 dB trace at tt), `make flow`
(the logic through the OpenROAD flow at four threads, about 15 to 20 minutes; build/flow), `make logic` (the logic
bench), `make reset` (the reset test), `make params` (regenerates the logic bench's parameter sets
`tests/cases/model/`, which are generated files), `make offset50` (the offset bench with 50 mismatch
samples at slow and each path's untrimmed-offset sigma against the trim range; about 2 to 3 CPU minutes a
sample; build/offset50), `make energy LANE_RUN=DIR` (energy by block: a lane run's deck rerun with every
block on a metered supply net; about 20 CPU minutes), `make datasheet RUN=checkout LABEL='run name'`
(regenerates `docs/datasheet.md` and its plots from the sign-off runs in that checkout). They set themselves up on a fresh machine (a Python venv under `build/` with numpy,
scipy, matplotlib, pytest and cocotb; the xschem netlists of `cells/`). They need ngspice, xschem, Icarus
Verilog, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (set on this machine to `/opt/orfs/flow`) and
the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` builds everything,
runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/` (all at
once, each log printed whole when its run ends), then prints its own wall time and CPU time.

### Cost of a sign-off run

Run: `.ci/run` on a clean clone of 6440c86 (shared/ beside it, empty HOME, 8 cores, both sign-off runs at
once; the energy split of the table above ran beside it, niced, for its first 10 minutes), 2026-12-20:
2,385 s (40 minutes) of wall time and 252 CPU minutes (bash's `times` of its children), exit 0, 329 tests
passed; lane SIGNOFF OPEN (spec 22 of 38 items passed, every failing item on the pending list; faults 3 of
3 caught, 304 s), tap1 SIGNOFF PASS (spec 1,831 s at nice 19, tap1_loop worst 0.4891 UI). The run
before it on 3b66d89 (the same circuits, the offset bench on rx_clkbuf_d) took 2,324 s and 251 CPU
minutes and failed (two offset samples at fast stopped: `docs/failures/bench-offset-data-buffer-timestep.md`);
the CI run of 5f33039 took 4,405 s and 385 CPU minutes. Each bench run's wall time from its run folder
(`make costs RUN=checkout`, `docs/costs.py`, which also prints when each run started and ended; with
more jobs than cores a run's wall time exceeds its CPU time):

| Bench | tt | slow | fast | What it simulates |
|---|---|---|---|---|
| lane (block simulations, training run A, the 296-bit transistor lane) | 20.4 min | 20.2 min | 21.3 min | 2.21 / 2.08 / 2.43 CPU s a simulated bit (20 ps step, trtol 14; 1,357 PSP devices, the DACs' parallel cells merged) |
| lane18 (the same over the 18 dB trace) | 16.1 min | 15.7 min | 17.0 min | 2.20 / 2.12 / 2.46 CPU s a bit |
| model (block simulations, training runs A, B, C, estimates) | 6.5 min | 6.6 min | 6.3 min | |
| offset (10 mismatch samples a corner, KLU) | 1.5 to 2.3 min a sample | 1.6 to 2.1 | 2.0 to 2.8 | after the lane decks, beside lane18 |
| kick (capacitance run, rx_dfe clocked and its reference held, 138 bits each) | 6.1 min | 5.5 min | 6.2 min | ngspice 367 / 327 / 374 s |
| ctle, termination | | 0.5 + 0.1 min | 0.1 min | 0.1 min at tt |
| logic bench, reset test | 1.6 min, 0.0 min | | | |
| flow (4 threads) | 19.4 min | | | 1,161 s in the bench's own figure |
| faults: tap-1 DAC pins (model bench at three corners), termination legs, CDR direction | 5.0, 0.2, 2.4 min | | | |
| tap1 (drawn block, tap1.toml, nice 19) | 30.2 min | 29.9 min | 30.5 min | 20 ps step, reltol 2e-3; 552 / 548 / 579 CPU s |

The bench runs add up to 328.9 minutes of wall time. The queue (the include order of `signoff/lane.toml`:
pi, modes, lane, margins) starts the three model runs, the flow and the three lane decks first; the 30
offset samples follow, then the front end, lane18 (15.7 to 33.4 minutes in), the logic and kick; the
spec check ends with lane18 at 33.4 minutes and the faults (the lane's run at -j 9, so that the three
faults' runs go in one round) end at 38.5 minutes; tap1 at nice 19 ends at 30.5. Against the aim of 30
minutes: lane18 starts only after the offset samples, because its one row (`prbs_18db`) comes after the
offset rows in the locked table, and then takes about 16 minutes, and the faults follow the whole spec
check. Since 5f33039: the flow at four threads; the queue order; the DACs' parallel cells as one cell
each (440 -> 240 PSP instances) and the unused b5 units of taps 2 and 3 removed; the lean data latch and
the smaller clock buffers. Not reached: the lane deck's 2 CPU s a bit is nearly reached (2.08 to 2.46); an offset sample still takes 1.5 to
2.8 minutes (aim 1; a shorter edge search is not built, `signoff/pending` find-sim-cost); the model's
settle segment added about 30 CPU s to each of the 12 block-simulation runs (find-settle-cost).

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
