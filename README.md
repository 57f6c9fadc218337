# island-latch

island-latch is a receiver lane IP for IHP SG13G2 1.2 V CMOS: one 1.5 Gb/s NRZ lane from the pad to the
demultiplexed words, for the port of a small switch or retimer chip. A 100 ohm termination feeds one
source-degenerated CML CTLE stage; a half-rate, latch-based, direct-feedback three-tap DFE (two CML summers
with current-DAC taps and an offset DAC each, pseudo-CML latches whose outputs drive tap one of the other
phase's summer directly, CML mux flip-flops for taps two and three) decides the bits; edge samplers and an
error sampler with a threshold DAC sit on the summer outputs; CML-to-CMOS converters and five 1:4 CMOS
demultiplexers bring data, edges and errors to 187.5 MHz words. The clocks (four 750 MHz phases) and the
100 uA reference current come from outside the lane.

Status: the whole data path exists as first-cut transistors and carries PRBS7 through the project's channel
model at the typical corner. The training logic, the link model, the drawn tap-one loop, the datasheet and
the other open items are listed in `signoff/pending`.

## Block diagram

```
             channel15 (RLGC ladder, 15 dB at 750 MHz, 200 fF pad + ESD each end)
 bench TX  --------------------------------------------> padp/padn
 800 mVppd, 100 ohm, 30 ps edges, PRBS7                       |
                                                          rx_term (100 ohm rppd)
                                                              |
                      ctle_c[2:0] ctle_r[1:0] ---------->  rx_ctle (CML, switched rppd + cap_cmim)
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
```

Block interfaces (levels, clock phases, tap wiring, net names) are fixed in `docs/architecture.md`; each
cell's and level's header gives its topology and sizes.

## Results

Every figure names the run that made it and where it comes from. "Schematic" means a transistor simulation
of the xschem leaf netlists and the hand-written SPICE levels, with estimated wire loads; nothing here comes
from an extracted layout or from a model yet.

Run: `signoff run signoff/lane.toml` of 2026-12-19, run twice with the same figures (all figures schematic; the lane bench `benches/lane.py`
simulates 296 bits a corner, of which 264 are compared after a 24-bit preamble; codes and phase from the
table of the codes procedure, printed by each run).

| Figure | tt | slow (ss, 1.14 V, 105 C) | fast (ff, 1.26 V, -40 C) | Specification's row |
|---|---|---|---|---|
| PRBS7 errors / bits compared, pads and 15 dB channel | 0 / 264 | 0 / 264 | 0 / 264 | 0 errors, at least 254 bits |
| eye height at the worse summer output, DFE on | 360.7 mV | 361.7 mV | 328.5 mV | at least 60 mV (slow, extracted) |
| eye width at the worse summer output, DFE on | 0.940 UI | 0.931 UI | 0.955 UI | at least 0.35 UI (slow, extracted) |
| energy per bit from 1.2 V, clock buffers included | 9.32 pJ | 7.82 pJ | 10.74 pJ | at most 48 pJ (tt) |
| CTLE boost at 750 MHz over DC, largest code | | 8.88 dB | | at least 5 dB (slow) |
| differential return loss, DC to 750 MHz, pad included | 29.6 dB | 25.1 dB | 25.5 dB | at least 14 dB |
| CPU seconds per simulated bit (benchmark, no row; varies with the machine's load) | 4.1 to 4.5 | 4.0 to 4.3 | 4.2 to 4.6 | |

The eye rows are met on the schematic; the specification holds them on the extracted tap-one loop, which is
not drawn yet. The summers limit near +-0.26 V differential, so the summer eye is large next to the few tens
of millivolts left at the pads. The codes (CTLE r=3 c=7, taps, offsets, threshold) and the clock phase come
from a stated stand-in procedure (`benches/lanecodes.py`: a least-squares cursor fit of a lane run with the
taps at zero), not yet from the training logic.

A run of a few hundred bits shows that the lane carries the pattern; it proves no error rate.

## Sign-off

The project needs the machine's `signoff` command (the sign-off tool, installed with the machine; it is not
part of this repository). `signoff run signoff/lane.toml` runs the benches of `signoff/lane.toml` at the
corners of the locked `signoff/lane.limits.toml` and holds each figure to its row. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means rows or parts are still listed in `signoff/pending`, which
CI prints.

## Commands

```
make lane     # the lane at the typical corner (PRBS7 through channel and pads): prints errors, bits, eye, energy
              # (one ngspice run of about 20 CPU minutes; folder build/lane/tt)
make test     # the test suite (pytest)
```

Both set themselves up on a fresh machine (a Python venv under `build/` with numpy, scipy, matplotlib and
pytest; the xschem netlists of `cells/`). They need ngspice, xschem and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). `.ci/run` builds everything, runs `make test`, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## Repository

`cells/` xschem leaf cells · `spice/` SPICE levels · `channel/` channel model and its check · `benches/` decks
and the lane script · `signoff/` configuration and pending list · `tests/` pytest and test cases ·
`docs/` architecture, plots and design failure notes · `Makefile` · `.ci/run`.
