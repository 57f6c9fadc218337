* rx_lane: island-latch receiver lane, pad to demultiplexer outputs (hand-written SPICE level).
*
* Holds: rx_bias (iref to the tail biases), rx_term (100 ohm rppd termination), rx_ctle (one
* source-degenerated CML equaliser stage), rx_clk (four clock buffers, divide-by-4 and -by-2),
* rx_dfe (the half-rate, latch-based, direct-feedback three-tap DFE with its edge and error
* samplers), two rx_c2c (CML to CMOS, one per data stream) and five rx_demux4 (1:4 each). The edge
* and error samplers (rx_sa in rx_dfe) have CMOS outputs and feed their demultiplexers directly.
* Bias branches of rx_bias: vbn1 the CTLE, vbn2 the DFE's summers and DACs (both on tail unit B,
* nfet 16u/0.5u ng=8 per 100 uA), vbn3 the DFE's rx_mux flip-flops (unit A, 4u/0.5u ng=2); the
* pseudo-CML data rx_latch and the clocked rx_sa samplers have no tail source.
*
* Ports (blocks.md): padp padn (after the channel's pad capacitance), ck0 ck90 ck180 ck270 (750 MHz
* CMOS clocks from the bench), iref (the bench pushes 100 uA from vdd into it), CTLE codes ctle_c0..2
* ctle_r0..1, tap codes t1_0..6 t2_0..5 t3_0..5, offset codes offe_0..6 offo_0..6, threshold th_0..6
* (sign-magnitude, top bit = sign, CMOS levels on vdd), outputs d0..d7 e0..e7 err0..err3 (CMOS,
* change after ckd rises; d0 earliest, even bits in d0 d2 d4 d6; e(k) between d(k) and d(k+1);
* err(j) belongs to d(2j)), ckd (187.5 MHz), ckw (93.75 MHz), vdd vss.
*
* Stream to demultiplexer wiring: each CMOS stream changes after its sampling phase rises (data: the
* latch, its rx_mux slave and rx_c2c, about 0.3 to 0.5 ns; edge and error: rx_sa's clock to output,
* in its header) and holds 2 UI. Its rx_demux4 retimes it on
* `ck`, the phase 1 UI after that edge, and shifts it on `ckr`, c180 or c270, so that every shift
* register meets ckd (divided from c0) with margin and all five words hold the same bits:
*   de (even data, after c0)      ck c180  ckr c180 -> d0 d2 d4 d6
*   do (odd data, after c180)     ck c0    ckr c180 -> d1 d3 d5 d7
*   ee (edge e(2k), after c90)    ck c270  ckr c270 -> e0 e2 e4 e6
*   eo (edge e(2k+1), after c270) ck c90   ckr c270 -> e1 e3 e5 e7
*   er (error, after c0)          ck c180  ckr c180 -> err0..err3
*
* Estimated wire loads (plain capacitors to vss, 0.2 fF per um of route, as extraction would give):
*   pad to CTLE input, CTLE to summers: 100 um each -> 20 fF a net
*   buffered clocks c0..c270 across the DFE and demultiplexers: 250 um -> 50 fF a net
*   CML data outputs to the converters: 50 um -> 10 fF; CMOS streams (sde sdo from the converters,
*   ee eo er from rx_dfe's samplers) to the demultiplexers: 50 um -> 10 fF
*   ckd to the five demultiplexers: 250 um -> 50 fF; bias lines: 200 um -> 40 fF
*   code and output nets are static or leave the lane: their load is the bench's.
.subckt rx_lane padp padn ck0 ck90 ck180 ck270 iref
+ ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 err0 err1 err2 err3 ckd ckw vdd vss

xbias iref vbn1 vbn2 vbn3 vbn4 vdd vss rx_bias
xterm padp padn inp inn vdd vss rx_term
xctle inp inn cp cn ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1 vbn1 vdd vss rx_ctle
xclk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd vss rx_clk
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd vss rx_dfe

xc2c_de dep den sde vdd vss rx_c2c
xc2c_do dop don sdo vdd vss rx_c2c

xdm_de sde c180 c180 ckd d0 d2 d4 d6 vdd vss rx_demux4
xdm_do sdo c0 c180 ckd d1 d3 d5 d7 vdd vss rx_demux4
xdm_ee ee c270 c270 ckd e0 e2 e4 e6 vdd vss rx_demux4
xdm_eo eo c90 c270 ckd e1 e3 e5 e7 vdd vss rx_demux4
xdm_er er c180 c180 ckd err0 err1 err2 err3 vdd vss rx_demux4

* estimated wire loads
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_cp cp vss 20f
cw_cn cn vss 20f
cw_c0 c0 vss 50f
cw_c90 c90 vss 50f
cw_c180 c180 vss 50f
cw_c270 c270 vss 50f
cw_ckd ckd vss 50f
cw_dep dep vss 10f
cw_den den vss 10f
cw_dop dop vss 10f
cw_don don vss 10f
cw_sde sde vss 10f
cw_sdo sdo vss 10f
cw_ee ee vss 10f
cw_eo eo vss 10f
cw_er er vss 10f
cw_vbn1 vbn1 vss 40f
cw_vbn2 vbn2 vss 40f
cw_vbn3 vbn3 vss 40f
.ends rx_lane
