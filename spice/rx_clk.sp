* rx_clk: clock buffers of the four 750 MHz phases, divide-by-4 of c0 (ckd, 187.5 MHz) and
* divide-by-2 of ckd (ckw, 93.75 MHz).
*
* Ports: ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd vss
*   ck0..ck270  CMOS clocks from the bench (750 MHz, quadrature)
*   c0..c270    buffered phases (one rx_clkbuf each; a lane phase carries about 250 fF)
*   ckd         187.5 MHz word clock, rises 411 ps (tt) after c0 rises (benches/clk_clocks.sp)
*   ckw         93.75 MHz, changes after ckd rises
* Divider: two rx_dff on c0 as a Johnson counter (xja: d = jbb, xjb: d = ja; ja = c0 / 4, 50 % duty).
* All four states of a 2-bit Johnson counter lie on its cycle, so it starts in any state and needs
* no reset; the word phase (which 4 bits form a word) is therefore arbitrary after power-up and is
* found by the logic. ckw: one rx_dff on ckd with d = its own qb. No reset port.
* ja and jw are buffered by rx_clkbuf (ckd drives 5 x 4 parallel-load clock pins of 2.6-2.8 fF, the
* ckw flip-flop, about 50 fF of route and about 50 fF of logic input).
* Measured (schematic; benches/clk_clocks.sp: 750 MHz clock EMFs with 39 ps edges behind 50 ohm; lane
* loads: 50 fF of lane route and 30 fF of rx_dfe route on each phase, the real rx_latch clk and rx_mux
* sel/selb pins of rx_dfe, the five rx_demux4, 100 fF on ckd, 70 fF on ckw), tt / slow / fast:
*   phase delay from the source EMF (vdd/2, rising) to c0..c270: 167-178 / 228-241 / 126-133 ps
*   (falling edges 170-180 / 229-243 / 126-133 ps; c0 and c180 carry the most sampler pins);
*   10-90 % rise / fall of c0: 58/49, 80/69, 42/38 ps (c90: 42/37, 56/51, 31/28 ps);
*   ckd rises 411 / 566 / 303 ps after c0, duty 0.50 / 0.50 / 0.50;
*   ckw changes 287-385 / 416-528 / 264-285 ps after ckd rises, once per ckd period;
*   divider: 0 wrong periods of 4 checked at each corner (each ckd period 4 c0 periods, ckw once);
*   supply current of rx_clk 2.07 / 1.91 / 2.24 mA.
*   Not rerun: the first cut's check at 1.125 GHz (no committed bench) is withdrawn.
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
