# island-latch: architecture and block interfaces

This page fixes what the blocks share: supplies, bias, signal levels, clock phases, timing and
instance and net names. Each block's own header gives its topology and sizes; where a header and this
page disagree, the block is wrong or this page must change with it in the same commit.

## Supplies, bias and codes
- One supply `vdd` (1.2 V, 1.14 to 1.26 V over corners) and ground `vss`. Every resistor body
  (rppd, rsil) ties to `vss`; every NMOS bulk to `vss`, every PMOS bulk to `vdd`.
- Reference current: the bench pushes **100 uA** from `vdd` into `iref`. `rx_bias` makes two kinds
  of NMOS tail bias, each the gate voltage of a diode-connected unit device carrying 100 uA; a tail of
  N units of its kind carries N x 100 uA at its drain voltage (cells/rx_bias.sch gives the measured
  currents: unit B carries 91 / 80 / 98 uA at tt / slow / fast, benches/blk_headroom.sp):
  - unit A, **nfet W = 4 um, L = 0.5 um, ng = 2**, on `vbn3` and `vbn4`: the rx_mux flip-flops;
  - unit B, **nfet W = 16 um, L = 0.5 um, ng = 8**, on `vbn1` (rx_ctle) and `vbn2` (rx_sum and
    rx_idac): a quarter of unit A's current density, so its saturation voltage is about 0.20 V at the
    slow corner against unit A's 0.31 V, which keeps the summer and CTLE tails in saturation at
    1.14 V and 105 C (benches/blk_headroom.sp). The pseudo-CML data latches (rx_latch) have no tail source and no bias: a kit resistor under their hold switches sets their hold current.
  Each `vbn` branch has its own RC filter, so that a block's tail noise and kickback stay out of the others.
- Code bits are CMOS levels on `vdd`: 1 = vdd, 0 = vss. Sign-magnitude: the top bit is the sign
  (1 = negative), bit 0 the LSB of the magnitude.

## Signal path and levels
```
 padp/padn -> rx_term -> inp/inn (CM 0.90 V from the transmitter; rx_term's centre tap is decoupled)
   -> rx_ctle (CML, output CM 1.00 to 1.12 V over corners, linear; CTLE code r = 2, c = 5 for the 15 dB trace)
   -> rx_sum even / rx_sum odd (degenerated CML pair, linear: 1 dB compression at 290 to 305 mV in,
      data level h0 105 to 117 mV at the output; output CM 0.93 to 1.03 V; benches/blk_sum_dc.sp)
   -> data samplers rx_latch (pseudo-CML: CML input, CMOS clock; resistor-limited hold, track-phase
      equaliser; CML output, held swing 0.50 to 0.64 Vppd over corners, benches/blk_latch.sp)
   -> rx_mux flip-flops (CML) -> taps 2 and 3, and rx_c2c (CML to CMOS) -> rx_demux4 (CMOS)
   -> edge and error samplers rx_sa (StrongARM comparator + set-reset latch: CML-level input, CMOS
      clock, CMOS output held for a clock period) -> rx_demux4 (CMOS)
```
- CML logic nets between DFE cells (latch and mux outputs, tap inputs): high near vdd, low about
  vdd - 0.3 V on each side (0.6 Vppd differential), common mode about 1.05 V.
- Summer outputs are linear, with the DFE taps summed as currents into one resistive load.

## Clocks and timing (UI = 666.7 ps, clock period 2 UI = 1333.3 ps)
- The bench drives `ck0 ck90 ck180 ck270` (750 MHz, CMOS, 0 to vdd, real source impedance and edges).
  `rx_clk` buffers each phase into `c0 c90 c180 c270`, which drive the samplers and the
  demultiplexers, and divides buffered `c0` by 4 into `ckd` (187.5 MHz) and `ckd` by 2 into `ckw`.
  The data phases `c0 c180` have `rx_clkbuf_d` (rx_clkbuf's taper with a slower second stage: the data
  latches' clock delay), the edge phases `c90 c270` the half-width `rx_clkbuf_h` (one rx_sa clock pin
  each and the demultiplexers' clocks); `ckd` and `ckw` keep `rx_clkbuf`.
- Sampling instants: the data latches decide within about 8 ps of their clock's edge, the rx_sa edge
  samplers 21-54 ps after theirs (the model's latch deck, fast to slow, 2026-12-20). The bang-bang CDR sets the edge instants on the data crossings, so the
  data instants must lie midway between the edge instants around them: the data phases come later
  from their buffers than the edge phases by about the edge samplers' extra decision delay. The model
  bench prints the data instant against that midpoint (`data_instant_offset_ui`, the model's latch
  deck; at most 0.02 UI at tt, slow and fast; -0.0050 / +0.0099 / -0.0054 UI at tt / slow / fast from
  the schematic leaves and the extracted rx_tap1, model bench runs of 2026-12-20 with the two new
  buffer cells in the cell lists). Every load of c0 and c180 (data latches, error sampler,
  FF1, FF2, dividers, demultiplexer clocks) sits behind the same delay, so their timing against each
  other and the tap-one loop from the data latch's clock are unchanged.
- Tap one at the edge samples: the edge sample at c90 reads the odd summer while its tap one (the even
  latch, decided at c0) still settles; the model takes the part settled at each edge instant from the
  dfe block simulation (`edge_tap1_settled`).
- Every sampler decides on the **rising edge** of its clock and holds its decision while that clock is
  high (1 UI); it tracks while its clock is low.
  - even data latch: `c0`; odd data latch: `c180`. Bit n even is decided at the rising edge of c0,
    bit n+1 (odd) 1 UI later at the rising edge of c180.
  - edge samplers (rx_sa): edge e(2k), between even bit 2k and odd bit 2k+1, is taken at the rising edge of
    `c90` from the **odd** summer, whose tap one already holds d(2k) from the even latch, so that the
    transition it sees is DFE-corrected; edge e(2k+1) is taken at `c270` from the **even** summer.
  - error sampler (rx_sa): `c0` on the even summer, threshold from the `th` DAC.
  - The data latches track while their clock is low; the rx_sa samplers precharge while it is low and
    keep their last decision in their set-reset latch, so their outputs change once a period, after
    the rising edge.
- Tap one: the even data latch output (holding d(n) while c0 is high) drives tap 1 of the odd summer;
  the odd latch drives tap 1 of the even summer. The tap-one loop delay (clock to latch output, tap
  pair and summer settling) must stay below 1 UI.
- Taps two and three: per phase, the data latch (master: tracks while its clock is low) is completed
  into a flip-flop FF1 by an `rx_mux` wired as the slave latch (transparent while the clock is high),
  so FF1 changes just after its phase's rising edge and holds 2 UI. A second flip-flop FF2 on the same
  clock (an rx_mux master transparent while the clock is low, an rx_mux slave transparent while it is
  high) delays FF1 by 2 UI. At its sampling instant the even summer then sees d(n-1) = odd latch,
  d(n-2) = even FF1 and d(n-3) = odd FF2; the odd summer d(n-1) = even latch, d(n-2) = odd FF1 and
  d(n-3) = even FF2. The DFE subtracts: with taps of the channel's sign, the sign bit of a tap code
  is 0 for the usual positive post-cursor ISI.
- The five sampler streams leave rx_dfe at 750 Mb/s each: `de` (even data, changes after c0 rises)
  and `do` (odd data, after c180) as CML flip-flop outputs, each through one `rx_c2c`; `ee` (edge
  e(2k), after c90), `eo` (edge e(2k+1), after c270) and `er` (error, even bits, after c0) as CMOS
  streams from the rx_sa samplers (1 when sop > son, sep > sen, thp > thn at the edge). Each goes into
  one `rx_demux4` (`din ck ckr ckd q0..q3`, q0 earliest). The demultiplexer retimes its stream on
  `ck`, the phase 1 UI after the stream's own, and shifts it on `ckr`: de ck c180 ckr c180; do ck c0
  ckr c180; ee ck c270 ckr c270; eo ck c90 ckr c270; er ck c180 ckr c180. With shift registers on
  c180 and c270 only, every transfer to ckd (divided from c0) has margin and the five words hold the
  same bits.

## Lane outputs
- `d0..d7`, `e0..e7`, `err0..err3`, `ckd`, `ckw` as in blocks.md: d0 earliest; even bits in d0 d2 d4
  d6; e(k) between d(k) and d(k+1); err(j) belongs to d(2j). They change after ckd rises.

## Names the benches probe
- rx_lane instances: `xterm` (rx_term), `xctle` (rx_ctle), `xdfe` (rx_dfe), `xclk` (rx_clk),
  `xbias` (rx_bias), `xc2c_de xc2c_do`, `xdm_de xdm_do xdm_ee xdm_eo xdm_er`; rx_dfe's samplers
  `xle90 xle270 xler` (rx_sa) with outputs `ee eo er`.
- rx_lane nets: `inp inn` (CTLE input), `cp cn` (CTLE output), `c0 c90 c180 c270` (buffered clocks).
- rx_dfe holds `xtap1` (rx_tap1: both summers and both data latches, the block drawn in Magic) and the
  current DACs around it; the summer outputs are the rx_dfe nets `sep sen` (even) and `sop son` (odd),
  so that a bench reads v(xlane.xdfe.sep). Nets inside rx_tap1 keep their names only in the schematic:
  the extracted rx_tap1 renumbers its devices and names inner nets by the schematic (x1/n -> x1_n).

## Wire loads
Each level's header states its estimate once. Nets that cross a block carry a plain capacitor to vss
of the estimated wire capacitance (0.2 fF per um of route; the level's header gives each length
class), since extraction would give the same kind of element. The drawn rx_tap1 has none inside: its
extraction gives its wiring (461.7 fF in all, `signoff run signoff/tap1.toml` in the CI run of 5f33039). Designed capacitors are the
kit's cap_cmim.
