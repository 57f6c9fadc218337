* island-latch model block simulation: step response of channel, pads, rx_term and rx_ctle in the
* whole lane (rx_lane, every block as transistors, codes 0 except the CTLE code), taps, offsets and
* threshold at 0, so that the CTLE output cp-cn carries its real load (both summers, wires) and the
* buffered clocks c0..c270 theirs (samplers, flip-flops, demultiplexers, wires).
* The run's lane_step.inc (written by model/blocksim.py) holds the corner header, the cells, the
* levels and the channel, the transmitter sources (a step from TX bit STEP_BIT on: bit k on
* [k UI, (k+1) UI], 800 mVppd from 100 ohm, 30 ps 0-100 % edges, 0.90 V common mode), the bench's
* clock sources (ck0 rising 50 % at t50 = 2 UI + phase UI/64 + 2 m UI, behind 50 ohm), the code
* resistors (1 kohm to vdd or ground), the channel instance and the .tran line.
* Read by model/blocksim.py: the pulse response p(t) = (y(t) - y(t - UI)) / 2 of cp-cn and of the
* summer outputs (linear superposition of the step), and the clock delay from ck0's source EMF to
* the rising vdd/2 crossings of the buffered c0, c90, c180, c270.
.include lane_step.inc
vvdd vdd 0 {vdd}
iiref vdd iref 100u
rtxp txep txp 50
rtxn txen txn 50
xlane padp padn ck0 ck90 ck180 ck270 iref
+ ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 err0 err1 err2 err3 ckd ckw vdd 0 rx_lane
.save v(xlane.cp) v(xlane.cn) v(xlane.xdfe.sep) v(xlane.xdfe.sen) v(xlane.xdfe.sop) v(xlane.xdfe.son)
+ v(xlane.c0) v(xlane.c90) v(xlane.c180) v(xlane.c270) v(ck0e) v(padp) v(padn)
.control
set wr_singlescale
set wr_vecnames
run
wrdata lane_step.txt v(xlane.cp) v(xlane.cn) v(xlane.xdfe.sep) v(xlane.xdfe.sen) v(xlane.xdfe.sop) v(xlane.xdfe.son) v(xlane.c0) v(xlane.c90) v(xlane.c180) v(xlane.c270) v(ck0e) v(padp) v(padn)
rusage all
quit
.endc
.end
