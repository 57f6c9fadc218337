* island-latch model block simulation: the samplers' effective sampling instant, offset and
* sensitivity, and the clock path's delay
* rx_bias, rx_clk (driven by the lane bench's four clock EMFs behind 50 ohm, phase code 0) and rx_dfe
* (both summers and every sampler, clocked by the buffered c0 c90 c180 c270). Lane loads on the
* buffered clocks: the lane's 50 fF of route per phase, and capacitors for the demultiplexers'
* flip-flop clock pins (2.7 fF a pin, cells/rx_dff.sch at tt) and their 5 fF clock spines, per phase as
* spice/rx_lane.sp wires them: c0 1 pin + 5 fF, c90 1 pin + 5 fF, c180 14 pins + 25 fF, c270 9 pins +
* 15 fF; ckd 20 pins + 25 fF + 50 fF; each CML output of rx_dfe (dep den dop don) 26 fF (an rx_c2c
* input, 16 fF, and 10 fF of wire), each CMOS sampler stream (ee eo er) 12 fF (an rx_demux4 din pin
* and 10 fF of wire).
* Stimulus (latch.inc, model/blocksim.py): the summer input cp/cn from a bench source around the
* CTLE output common mode through 100 ohm a side, a zigzag of +-150 mV whose zero crossings fall,
* at the summer outputs, a planned shift delta before or after each sampler's clock crossing
* (rising and falling crossings alternate, one per sampler instant, four per clock cycle: c0 even
* data, c90 edge on the odd summer, c180 odd data, c270 edge on the even summer); shifts spread over
* -50..+100 ps. Codes all 0 (1 kohm to ground).
* model/blocksim.py reads latch.txt: the buffered clocks' vdd/2 crossings (delay from the source
* EMF's 50 %), the summer outputs' zero crossings and each sampler's decision 1.5 UI after its clock
* crossing (the data latches: their FF1 flip-flop's differential output; the edge samplers: their
* CMOS stream ee or eo against vdd/2). A rising crossing gives a 1 when the effective sampling instant
* is after it, a falling one when it is before: the shift where the outcome changes is the latch
* aperture delay; the difference between rising and falling changes gives the latch offset; the
* samples whose read is under 0.25 V (differential, or from vdd/2) give the sensitivity.
.include latch.inc
vvdd vdd 0 {vdd}
iiref vdd iref 100u
vcm cm 0 dc {cm}
ep eps cm vd 0 0.5
en ens cm vd 0 -0.5
rsp eps cp 100
rsn ens cn 100
cw_cp cp 0 20f
cw_cn cn 0 20f
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
xclk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd 0 rx_clk
cw_c0 c0 0 {50f + 1*2.7f + 5f}
cw_c90 c90 0 {50f + 1*2.7f + 5f}
cw_c180 c180 0 {50f + 14*2.7f + 25f}
cw_c270 c270 0 {50f + 9*2.7f + 15f}
cw_ckd ckd 0 {50f + 20*2.7f + 25f}
cw_ckw ckw 0 70f
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
cl_dep dep 0 26f
cl_den den 0 26f
cl_dop dop 0 26f
cl_don don 0 26f
cl_ee ee 0 12f
cl_eo eo 0 12f
cl_er er 0 12f
* Operating point: the plain Newton iteration fails and so do both gmin stepping methods (3,178
* Newton iterations at tt, 2026-12-20); source stepping finds it. Options gminsteps=0 and noopiter
* go to source stepping at once (250 iterations), the same operating point (model/blocksim.py
* standalone at tt).
.option gminsteps=0 noopiter
.save v(c0) v(c90) v(c180) v(c270) v(ck0e) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
+ v(dep) v(den) v(dop) v(don) v(ee) v(eo)
.control
set wr_singlescale
set wr_vecnames
run
wrdata latch.txt v(c0) v(c90) v(c180) v(c270) v(ck0e) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son) v(dep) v(den) v(dop) v(don) v(ee) v(eo)
rusage all
quit
.endc
.end
