* rx_clk: clock buffers of the four 750 MHz phases, divide-by-4 of c0 (ckd, 187.5 MHz) and
* divide-by-2 of ckd (ckw, 93.75 MHz).
*
* Ports: ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd vss
*   ck0..ck270  CMOS clocks from the bench (750 MHz, quadrature)
*   c0..c270    buffered phases: c0 c180 by rx_clkbuf_d, c90 c270 by rx_clkbuf_h (below)
*   ckd         187.5 MHz word clock, rises 412 ps (tt) after c0 rises (benches/clk_clocks.sp)
*   ckw         93.75 MHz, changes after ckd rises
* Phase buffers and the data latches' clock delay:
*   c0 c180 (data phases: the data latches in rx_tap1, the error sampler xler, the FF1 and FF2 rx_mux,
*   the divider on c0, demultiplexer clocks; about 250 fF): rx_clkbuf_d, rx_clkbuf's taper with a slower
*   second stage (1/2 um in place of 3/6 um), the data latches' clock delay. c90 c270 (edge phases:
*   one rx_sa each and the demultiplexer clocks, about 110-145 fF): rx_clkbuf_h, rx_clkbuf at half width.
*   Why: the rx_sa edge samplers decide 21-54 ps after their clocks, the data latches (rx_latch with the
*   current-limited hold) -7 to +8 ps after theirs (the model's latch deck, fast to slow); the bang-bang CDR
*   puts the edge instants on the data crossings, so the data phases must come later from their buffers
*   than the edge phases, by about that difference: then each data instant lies midway between its edge
*   instants. Equal buffers left it about 30 ps early (0.045 UI; the former latch); an inverter pair in
*   rx_dfe as the delay took 93-150 ps (failure note "clocks: an inverter pair after c0 as the data
*   latches' clock delay is four times too slow"). Every load of c0 and c180 sits behind the same delay,
*   so the data latches, FF1, FF2, the error sampler and the dividers keep their timing against each
*   other; the tap-one loop measured from the latch's clock is unchanged.
*   Data instant against the midpoint of its edge instants (the model bench's latch deck,
*   `data_instant_offset_ui`, the worse of even and odd; extracted rx_tap1 with the current-limited-hold
*   rx_latch and the rx_sa of its set-reset drivers; `signoff sim signoff/lane.toml model --corner C`
*   with rx_clkbuf_d and rx_clkbuf_h in its cell lists, 2026-12-20): even / odd -0.0050 / -0.0017 UI at
*   tt, +0.0052 / +0.0099 UI at slow, -0.0054 / -0.0032 UI at fast (-3.3 / -1.1, +3.4 / +6.6, -3.6 /
*   -2.1 ps); with them ber_log10 -184.2 / -226.1 / -150.7 (tt / slow / fast). The vernier's sample
*   spacing at the edge samplers' transitions is 9-32 ps at tt and 24-25 ps at slow (at the data
*   latches' 7-8 ps), so each edge aperture is known to about half of that (a find of the latch deck).
*   Re-sizing the delay: rx_clkbuf_d's stage 2 width (1.5/3 um gave about 20 ps less at tt, development
*   run); a CMOS delay grows about 1.35x at slow and shrinks to about 0.75x at fast.
* Divider: two rx_dff on c0 as a Johnson counter (xja: d = jbb, xjb: d = ja; ja = c0 / 4, 50 % duty).
* All four states of a 2-bit Johnson counter lie on its cycle, so it starts in any state and needs
* no reset; the word phase (which 4 bits form a word) is therefore arbitrary after power-up and is
* found by the logic. ckw: one rx_dff on ckd with d = its own qb. No reset port.
* ja and jw are buffered by rx_clkbuf (ckd drives 5 x 4 parallel-load clock pins of 2.6-2.8 fF, the
* ckw flip-flop, about 50 fF of route and about 50 fF of logic input).
* Measured (schematic; benches/clk_clocks.sp: 750 MHz clock EMFs with 39 ps edges behind 50 ohm; lane
* loads: 50 fF of lane route and 30 fF of rx_dfe route on each phase, the real rx_latch clk, rx_sa clk
* and rx_mux sel/selb pins of rx_dfe, the five rx_demux4, 100 fF on ckd, 70 fF on ckw;
* `signoff sim signoff/lane.toml clk_clocks --corner C` with the new cells listed, 2026-12-20), tt / slow / fast:
*   delay from the source EMF (vdd/2, rising / falling, worst cycle): c0 222 / 220, 301 / 301, 163 / 163 ps;
*   c180 224 / 220, 302 / 305, 163 / 165 ps; c90 184 / 184, 253 / 247, 139 / 137 ps; c270 189 / 187,
*   258 / 253, 142 / 140 ps, so the data phases come 35-37 / 44-48 / 22-24 ps after the edge phases'
*   quarter-period points;
*   10-90 % rise / fall: c0 62 / 51, 85 / 70, 46 / 39 ps; c180 62 / 56, 85 / 77, 46 / 43 ps; c90 52 / 46,
*   73 / 63, 39 / 35 ps; c270 59 / 52, 82 / 72, 44 / 38 ps;
*   ckd rises 412 / 567 / 304 ps after c0, duty 0.50 / 0.50 / 0.50; ckw changes 286-385 / 415-528 /
*   264-285 ps after ckd rises; divider: 0 wrong periods of 4 at each corner;
*   supply current of rx_clk 1.68 / 1.56 / 1.83 mA (2.07 / 1.91 / 2.24 mA with four full-width rx_clkbuf
*   and the former samplers' loads);
*   single buffers (the bench's buf_N lines): rx_clkbuf 271 / 247 / 299 uA into 5 fF, 378 / 349 / 409 uA
*   into 120 fF (rise 37 / 49 / 27 ps); rx_clkbuf_h 141 / 129 / 155 uA into 5 fF, 249 / 232 / 268 uA into
*   120 fF (rise 52 / 71 / 37 ps); rx_clkbuf_d 484 / 451 / 521 uA into 250 fF (rise 59 / 81 / 43 ps).
* The tap-one loop with these buffers (benches/tap1.py, `signoff sim signoff/tap1.toml tap1 --corner slow`,
* extracted rx_tap1 with the current-limited-hold rx_latch, 2026-12-20): loop_delay_ui 0.489 (row
* tap1_loop: at most 0.825), hold_margin_ps 202.8, hold_ps 18.3, keep_ps 219.1; the loop is measured from
* the latch's clock pin, so the delay before the pin does not lengthen it.
* The FF1 / FF2 flip-flops and the dividers stay on c0 c180 (behind the delay with the latches):
* benches/clk_ffchain.sp at tt: 0 wrong bits of 55, FF1 141-150 ps after c0, FF2 2 UI later
* (1287-1296 ps); benches/clk_demux.sp at tt: 0 wrong bits of 60, each stream settles at least 129 ps
* before its retiming edge (159 ps with four rx_clkbuf), r 502 ps before / 140 ps after ckr, s0..s3 606 /
* 396 ps against ckd, q0..q3 182-186 ps after ckd (slow and fast of these two benches not run).
* Wire loads (0.2 fF/um), internal nets only: ja, jb, jbb, jw (divider to buffer, 20 um) 4 fF each;
* c0 spine to the divider 20 um = 4 fF; ckd spine to the ckw flip-flop 20 um = 4 fF. The routes of
* c0..c270, ckd and ckw to the other blocks (about 250 um = 50 fF each) belong to the lane level.
.subckt rx_clk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd vss
xb0   ck0   c0   vdd vss rx_clkbuf_d
xb90  ck90  c90  vdd vss rx_clkbuf_h
xb180 ck180 c180 vdd vss rx_clkbuf_d
xb270 ck270 c270 vdd vss rx_clkbuf_h
xja jbb c0 ja  jab vdd vss rx_dff
xjb ja  c0 jb  jbb vdd vss rx_dff
xbd ja ckd vdd vss rx_clkbuf
xjw jwb ckd jw jwb vdd vss rx_dff
xbw jw ckw vdd vss rx_clkbuf
cw_ja  ja  vss 4f
cw_jb  jb  vss 4f
cw_jbb jbb vss 4f
cw_jw  jw  vss 4f
cw_c0  c0  vss 4f
cw_ckd ckd vss 4f
.ends rx_clk
