# island-latch

island-latch is a receiver lane IP for IHP SG13G2 1.2 V CMOS: one 1.5 Gb/s NRZ lane from the pad to a
16-bit word, for the port of a small switch or retimer chip. A 100 ohm termination feeds one
source-degenerated CML CTLE stage; a half-rate, latch-based, direct-feedback three-tap DFE (two linear,
degenerated CML summers with current-DAC taps and an offset DAC each, pseudo-CML latches whose outputs drive
tap one of the other phase's summer directly, CML mux flip-flops for taps two and three) decides the bits;
edge samplers and an error sampler with a threshold DAC sit on the summer outputs; CML-to-CMOS converters and
five 1:4 CMOS demultiplexers bring data, edges and errors to 187.5 MHz words. The training logic `rx_ctrl`
(SystemVerilog, 93.75 MHz) forms the 16-bit words, trims each data path's offset with the input quiet, adapts
the taps and the error threshold by sign-sign LMS, recovers the clock phase with a bang-bang CDR and checks
PRBS7. A bit-by-bit Python link model, whose parameters come from block simulations at each corner, closes the
logic's loops in cocotb; the lane's transistor runs use the codes and phase that the logic found on it. The
clocks (four 750 MHz phases, at the phase that the CDR settles on) and the 100 uA reference current come from
outside the lane.

Status: the whole data path exists as transistors and carries PRBS7 through the project's channel model at
tt, slow and fast with codes trained by the logic on the model; every row that needs neither the drawn tap-one
loop nor the OpenROAD flow is met (schematic and model figures below). Still open, and listed in
`signoff/pending`: the tap-one loop drawn in Magic and extracted (the eye rows are met on the schematic only),
the logic through the OpenROAD flow, the datasheet, the circuit and layout faults, and the 18 dB run.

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
             |   rx_latch on c0 / c180 (data), c90 / c270 (edges), c0 + th DAC (error)      |
             |   rx_mux slaves and FF2 master-slave pairs (CML flip-flops)                   |
             +--------------------------------------------------------------------------------+
                  de        do        ee        eo        er      (750 Mb/s CML streams)
                rx_c2c    rx_c2c    rx_c2c    rx_c2c    rx_c2c
                rx_demux4 x 5 (1:4, CMOS)  -> d0..d7  e0..e7  err0..err3 at ckd = 187.5 MHz
 ck0 ck90 ck180 ck270 (bench, 750 MHz) -> rx_clk: rx_clkbuf x 4 -> c0 c90 c180 c270; c0/4 -> ckd, /8 -> ckw
 iref (bench, 100 uA) -> rx_bias -> tail biases
 d e err (ckd) -> rx_ctrl (RTL, ckw = 93.75 MHz): 2:1 -> word[15:0]; offset search, LMS, CDR -> codes, phase
```

Block interfaces (levels, clock phases, tap wiring, net names) are fixed in `docs/architecture.md`; each
cell's and level's header gives its topology and sizes.

## Results

Every figure names the run that made it and where it comes from: "schematic" is a transistor simulation of
the xschem leaf netlists and the hand-written SPICE levels with estimated wire loads; "model" is the link
model on parameters from that corner's block simulations, with the training logic (RTL, Icarus) closed
around it; "RTL" is the logic alone. Nothing here comes from an extracted layout yet.

Run: `signoff run signoff/lane.toml` of 2026-12-19 (the whole of `.ci/run` on a clean clone, 33 minutes on
8 cores; SIGNOFF OPEN, with only the OpenROAD flow's rows open). The lane bench (`benches/link.py lane`)
trains the RTL on the model at the corner and then simulates the whole transistor lane for 296 bits at the
codes and phase that the RTL found, of which 264 are compared after a 24-bit preamble.

| Figure | tt | slow (ss, 1.14 V, 105 C) | fast (ff, 1.26 V, -40 C) | Specification's row | Source |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, pads and 15 dB channel | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors, at least 254 bits | schematic |
| eye height at the worse summer output, DFE on | 194.2 mV | 195.1 mV | 178.1 mV | at least 60 mV (slow, extracted) | schematic |
| eye width at the worse summer output, DFE on | 0.915 UI | 0.910 UI | 0.879 UI | at least 0.35 UI (slow, extracted) | schematic |
| model's eye height at the same codes and phase | 188.1 mV | 188.6 mV | 178.6 mV | | model |
| model against transistors on eye height | 3.1 % | 3.3 % | 0.3 % | at most 20 % | model and schematic |
| edge samples between equal data bits that differ from them | 0 of 132 | 0 of 132 | 0 of 132 | (printed) | schematic |
| energy per bit from 1.2 V, clock buffers included | 9.47 pJ | 7.85 pJ | 11.25 pJ | at most 48 pJ (tt) | schematic |
| residual offset after trim, worse path, 10 mismatch samples | 1.86 mV | 2.39 mV | 1.39 mV | at most 12 mV | schematic, mismatch |
| untrimmed offset, worse path, 10 mismatch samples | 31.5 mV | 36.0 mV | 29.5 mV | (printed) | schematic, mismatch |
| CTLE boost at 750 MHz over DC, largest code (r3 c7) | | 9.04 dB | | at least 5 dB (slow) | schematic |
| differential return loss, DC to 750 MHz, pad included | 30.1 dB | 25.3 dB | 25.6 dB | at least 14 dB | schematic |
| UI from reset to offsets, taps and threshold settled and CDR locked, worst of three runs | 28,376 | 32,472 | 29,400 | at most 150,000 | model |
| estimated error rate, log10, 0.2 UIpp SJ at 1 MHz, 200 ppm | -205 | -245 | -165 | at most -12 | model (estimate) |
| the same at 0.4 UIpp SJ (stretch) | -120 | -156 | -101 | (printed) | model (estimate) |
| codes the RTL found (t1 t2 t3, offe offo, th, phase) | 24 11 6, 1 -1, 29, 104 | 26 6 4, 1 -1, 31, 99 | 24 16 8, 1 -1, 26, 108 | | RTL on the model |
| logic bench: failed checks | 0 of 70 | | | 0 | RTL on the model |
| reset test: outputs unknown after reset | 0 | | | 0 | RTL (Icarus) |
| CPU seconds per simulated bit of the lane deck (benchmark, no row; varies with the load) | 3.5 | 3.5 | 4.8 | | |

Training runs (`benches/link.py`, each from reset, 0.01 UI rms random jitter and the front end's simulated
noise): run A without frequency offset, sinusoidal jitter or mismatch gives the lane's codes (24,280 UI at
tt and fast, 28,376 at slow); run B adds 200 ppm, 0.2 UIpp sinusoidal jitter at 1 MHz and sampler and
data-path mismatch offsets drawn from the seed (18 mV sigma, assumed); run C is run B at 0.4 UIpp. The
error-rate estimate (`model/ber.py`) takes the data samples' phase errors of run B (C) over the 2,000 words
after lock, convolves them with the 0.01 UI rms random jitter, and holds each instant's ISI (the 12 largest
cursors enumerated, taps subtracted, summer limiting) against the front end's simulated noise (0.59 / 0.64 /
0.53 mV rms at the summer output, `.noise` from 10 MHz to 25 GHz) and a residual offset of one offset-DAC
LSB. It leaves out the latches' own noise, and the timing noise is Gaussian to all depths: such numbers say
that the random jitter's tail, not the amplitude noise, bounds the estimate, not that errors below 1e-100
are real. A run of a few hundred transistor bits shows that the lane carries the pattern; it proves no error
rate.

The eye rows are met on the schematic; the specification holds them on the extracted tap-one loop, which is
not drawn yet. The summers are degenerated pairs whose 1 dB compression (290 to 305 mV in) lies well above
the data level (h0 about 105 to 117 mV, `benches/blk_sum_dc.sp`), so the summer eye is a linear eye. The
CTLE code r = 2, c = 5 (the logic's reset value) equalises the 15 dB trace and leaves 2.0 to 2.5 dB of boost
below the largest code for a lossier trace (`benches/ctle.sp`).

Plots (generated by `benches/plots.py` from the run above): `docs/plots/training_tt.png`, the training trace
at tt (model, run A); `docs/plots/eyes_slow.png`, the eyes at both summers at the slow corner (schematic);
`docs/plots/channel_loss.png`, the channel's loss (`channel/s21.py`).

Block benches (`benches/blk_*.sp`, `benches/clk_*.sp`, run with `signoff sim signoff/lane.toml BENCH
--corner X`; no row uses them, so `signoff run` does not) give the figures in the cells' and levels'
headers: summer transfer and compression, DAC steps, threshold, latch offset, sensitivity and
clock-to-output, tap-one loop delay (0.41 / 0.52 / 0.32 UI), tail headroom at the slow corner, clocks and
dividers, demultiplexer timing, flip-flop and mux timing.

## Sign-off

The project needs the machine's `signoff` command (the sign-off tool, installed with the machine; it is not
part of this repository). `signoff run signoff/lane.toml` runs the benches of `signoff/lane.toml` at the
corners of the locked `signoff/lane.limits.toml` and holds each figure to its row. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means rows or parts are still listed in `signoff/pending`, which
CI prints.

## Commands

```
make lane     # the lane at the typical corner: block simulations, model, RTL training on it, then PRBS7
              # through channel and pads at the trained codes (about 30 CPU minutes; build/link/lane-tt)
make test     # the test suite (pytest)
```

Also: `make model` (the same without the transistor lane), `make logic` (the logic bench), `make reset`
(the reset test), `make params` (regenerates the logic bench's parameter sets `tests/cases/model/`, which
are generated files). They set themselves up on a fresh machine (a Python venv under `build/` with numpy,
scipy, matplotlib, pytest and cocotb; the xschem netlists of `cells/`). They need ngspice, xschem, Icarus
Verilog, Yosys and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` builds everything,
runs `make test`, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`.

## Repository

`cells/` xschem leaf cells · `spice/` SPICE levels · `channel/` channel model and its check · `benches/` decks,
the lane and model script (`link.py`, `lane.py`) and the block benches · `rtl/` training logic · `tb/` cocotb and
Icarus benches · `model/` Python link model · `signoff/` configuration, bench fragments and pending list ·
`tests/` pytest, test cases and planted faults · `docs/` architecture, registers, plots and design failure
notes · `Makefile` · `.ci/run`.
