* rx_demux4: 1:4 shift-register demultiplexer of one 750 Mb/s CMOS stream with parallel load
* (reference paper, section IV.C, Fig. 15: shift register with parallel load).
*
* Ports: din ck ckr ckd q0 q1 q2 q3 vdd vss
*   din  CMOS stream from one rx_c2c (750 Mb/s, changes 100 to 300 ps after its sampler phase rises)
*   ck   750 MHz phase that samples din, 1 UI after din changes (retiming flip-flop xr)
*   ckr  750 MHz phase that clocks the 4-stage shift register (xs0..xs3)
*   ckd  187.5 MHz word clock from rx_clk (derived from c0); q0..q3 change after ckd rises
*   q0 is the earliest bit of the four, q3 the latest.
* Chain: din -> xr (ck) -> r -> xs0 (ckr) -> s0 -> xs1 -> s1 -> xs2 -> s2 -> xs3 -> s3;
*        parallel load on ckd: s3 -> q0, s2 -> q1, s1 -> q2, s0 -> q3 (outputs hold 4 clock periods).
* Why the retiming stage: ckd rises about 0.39 ns (tt) after c0. A shift register clocked by c0 or c90
* changes within 0.25 ns of that edge, and the c90 stream's newest bit arrives after it; the lane
* therefore moves every shift register onto c180 or c270, whose outputs change at least 0.31 ns from
* ckd at tt, ss and ff, and the retiming flip-flop keeps the bits of all five streams in one word.
* Lane wiring (ck, ckr): de (c180, c180), er (c180, c180), ee (c270, c270), do (c0, c180), eo (c90, c270).
* Measured (schematic; rx_clk + five rx_demux4 with the 12-transistor rx_dff, bench tb_dm.py of the
* flip-flop run folder, 12 words = 240 bits per corner, streams changing 100 to 500 ps after their
* phase): words correct at tt, ss and ff (and at 1.125 GHz at tt, streams 100 to 300 ps after their
* phase); each stream settles at least 160 ps before its retiming edge; smallest spacing of a
* shift-register change to ckd 413 ps at tt, 318 ps at ss, 480 ps at ff (rx_dff needs 44/64 ps setup
* at tt/ss, under 6 ps hold); retiming r -> ckr (do, eo) at least 449 ps, same-clock r -> ckr (de, ee,
* er) at least 99 ps; q0..q3 change 184 to 192 ps (tt) after ckd; supply current of one rx_demux4
* 38 uA at tt.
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
