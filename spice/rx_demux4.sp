* rx_demux4: 1:4 shift-register demultiplexer of one 750 Mb/s CMOS stream with parallel load
* (reference paper, section IV.C, Fig. 15: shift register with parallel load).
*
* Ports: din ck ckr ckd q0 q1 q2 q3 vdd vss
*   din  CMOS stream from one rx_c2c (data; 750 Mb/s; about 0.26 to 0.38 ns after its sampler phase
*        rises, fast to slow: c0 to FF1 plus rx_c2c in benches/clk_ffchain.sp) or straight from one
*        rx_sa (edge and error samplers; its clock-to-output in cells/rx_sa.sch)
*   ck   750 MHz phase that samples din, 1 UI after din changes (retiming flip-flop xr)
*   ckr  750 MHz phase that clocks the 4-stage shift register (xs0..xs3)
*   ckd  187.5 MHz word clock from rx_clk (derived from c0); q0..q3 change after ckd rises
*   q0 is the earliest bit of the four, q3 the latest.
* Chain: din -> xr (ck) -> r -> xs0 (ckr) -> s0 -> xs1 -> s1 -> xs2 -> s2 -> xs3 -> s3;
*        parallel load on ckd: s3 -> q0, s2 -> q1, s1 -> q2, s0 -> q3 (outputs hold 4 clock periods).
* Why the retiming stage: ckd rises 0.30 to 0.57 ns after c0 (benches/clk_clocks.sp, fast to slow). A
* shift register clocked by c0 or c90 changes close to that edge, and the c90 stream's newest bit
* arrives after it; the lane therefore moves every shift register onto c180 or c270 and the retiming
* flip-flop keeps the bits of all five streams in one word (failure note: rx_demux4 shift registers on
* their own phase break word alignment).
* Lane wiring (ck, ckr): de (c180, c180), er (c180, c180), ee (c270, c270), do (c0, c180), eo (c90, c270).
* Measured (schematic; benches/clk_demux.sp: rx_clk and the five rx_demux4 wired as in the lane, the
* real sampler clock pins of rx_dfe on the phases, CMOS streams from inverter drivers changing 100 to
* 500 ps after their phase, 22 bits each), tt / slow / fast:
*   words: all five streams in the same alignment (the word loaded after c0 edge K holds bits K-5..K-2),
*   0 wrong bits of 60 / 60 / 80;
*   each stream settles at least 159 / 151 / 161 ps before its retiming edge (and changes at least
*   766 ps after the previous one); with the data phases' rx_clkbuf_d and the edge phases' rx_clkbuf_h
*   in rx_clk the tightest stream settles 129 ps before its retiming edge at tt (the same bench,
*   2026-12-20; slow and fast not rerun);
*   retiming output r to the shift clock: at least 502 / 429 / 551 ps before a ckr edge, at least
*   135 / 188 / 100 ps after one (the same-clock transfers de, ee, er);
*   shift-register outputs s0..s3 against ckd: at least 584 / 670 / 523 ps before a ckd edge, at least
*   397 / 297 / 467 ps after one (rx_dff needs 39-60 ps of setup and a negative hold, benches/clk_dff.sp);
*   q0..q3 change 182-188 / 249-265 / 128-135 ps after ckd rises;
*   supply current of one rx_demux4 32 / 30 / 36 uA.
*   Not rerun: the first cut's check at 1.125 GHz (no committed bench) is withdrawn.
* Wire loads (0.2 fF/um): r and s0..s3 between adjacent flip-flops 10 um = 2 fF each; local clock
* spines ck, ckr, ckd inside the block 25 um = 5 fF each. The outputs q0..q3 and the input din are
* loaded at the level above (lane routes).
.subckt rx_demux4 din ck ckr ckd q0 q1 q2 q3 vdd vss
xr  din ck  r  rb  vdd vss rx_dff
xs0 r   ckr s0 s0b vdd vss rx_dff
xs1 s0  ckr s1 s1b vdd vss rx_dff
xs2 s1  ckr s2 s2b vdd vss rx_dff
xs3 s2  ckr s3 s3b vdd vss rx_dff
xl0 s3  ckd q0 q0b vdd vss rx_dff
xl1 s2  ckd q1 q1b vdd vss rx_dff
xl2 s1  ckd q2 q2b vdd vss rx_dff
xl3 s0  ckd q3 q3b vdd vss rx_dff
cw_r  r  vss 2f
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
cw_ck  ck  vss 5f
cw_ckr ckr vss 5f
cw_ckd ckd vss 5f
.ends rx_demux4
