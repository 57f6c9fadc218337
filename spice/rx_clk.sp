* rx_clk: clock buffers of the four 750 MHz phases, divide-by-4 of c0 (ckd, 187.5 MHz) and
* divide-by-2 of ckd (ckw, 93.75 MHz).
*
* Ports: ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd vss
*   ck0..ck270  CMOS clocks from the bench (750 MHz, quadrature)
*   c0..c270    buffered phases (one rx_clkbuf each, sized for 150 fF)
*   ckd         187.5 MHz word clock, rises about 0.39 ns after c0 rises (tt)
*   ckw         93.75 MHz, changes after ckd rises
* Divider: two rx_dff on c0 as a Johnson counter (xja: d = jbb, xjb: d = ja; ja = c0 / 4, 50 % duty).
* All four states of a 2-bit Johnson counter lie on its cycle, so it starts in any state and needs
* no reset; the word phase (which 4 bits form a word) is therefore arbitrary after power-up and is
* found by the logic. ckw: one rx_dff on ckd with d = its own qb. No reset port.
* ja and jw are buffered by rx_clkbuf (sized for 150 fF: ckd drives 5 x 4 parallel-load clock pins
* of about 3 fF, the ckw flip-flop, about 50 fF of route and about 50 fF of logic input).
* Measured (schematic, with the 12-transistor rx_dff; bench tb_dm.py of the flip-flop run folder,
* lane loads: 50 fF route on each phase plus 40 fF of sampler clock pins, the five rx_demux4, 100 fF
* on ckd, 70 fF on ckw): phase delay from the bench source 164 to 169 ps at tt (223 to 231 ps at ss,
* 124 to 128 ps at ff), ckd 187.5 MHz rising 393 ps (tt) / 542 ps (ss) / 290 ps (ff) after c0, duty
* 0.50; ckw 93.75 MHz changing 362 to 376 ps (tt) after ckd; supply current 1.32 mA at tt; divider
* correct at 1.125 GHz at tt, and alone (no demultiplexer load) at tt, ss and ff.
* Wire loads (0.2 fF/um), internal nets only: ja, jb, jbb, jw (divider to buffer, 20 um) 4 fF each;
* c0 spine to the divider 20 um = 4 fF; ckd spine to the ckw flip-flop 20 um = 4 fF. The routes of
* c0..c270, ckd and ckw to the other blocks (about 250 um = 50 fF each) belong to the lane level.
.subckt rx_clk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd vss
xb0   ck0   c0   vdd vss rx_clkbuf
xb90  ck90  c90  vdd vss rx_clkbuf
xb180 ck180 c180 vdd vss rx_clkbuf
xb270 ck270 c270 vdd vss rx_clkbuf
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
