* island-latch model block simulation: tap DAC steps at the summer output, with the tap data held
* by the DFE's own latches and flip-flops
* rx_bias and rx_dfe (both summers, their DACs and every sampler); the summer input cp/cn from a
* bench source around the CTLE output common mode through 100 ohm a side (vd: +0.3 V while the
* latches load, then 0 V); clocks c0 c90 c180 c270 from bench PWL sources (0 / vdd, 40 ps edges)
* through 50 ohm. Each rx_dfe output carries 26 fF (an rx_c2c input, 16 fF, and 10 fF of wire).
* taps.inc (model/blocksim.py) holds the header, cells and levels, .param cm, the clock, input and
* code sources (each code pin from its own PWL source through 1 kohm), the .tran line and the .meas
* lines.
* Loading: the input at +0.3 V while c0 rises, falls, rises and falls, c180 its complement, c90 low,
* c270 high, puts a 1 into every data latch and flip-flop; the clocks then stop with c0 low and c180
* high, so that the even summer's tap data hold: tap 1 the odd data latch (holding, c180 high),
* tap 2 the even FF1 (holding, c0 low), tap 3 the odd FF2 (master holding, slave transparent).
* Then the code pins step through a list of code magnitudes (sign 0), one window each (4 ns; 14 ns
* for codes 1 and 2, whose units alone charge the DAC nodes; 20 ns for the code-0 reference after each
* DAC's list, which recovers slowly from the largest code); the .meas
* lines read sep - sen at the end of every window and the held data at the end (tapdata_*).
.include taps.inc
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
rck0 ck0s c0 50
rck90 ck90s c90 50
rck180 ck180s c180 50
rck270 ck270s c270 50
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don eep een eop eon erp ern vbn2 vbn3 vdd 0 rx_dfe
cl_dep dep 0 26f
cl_den den 0 26f
cl_dop dop 0 26f
cl_don don 0 26f
cl_eep eep 0 26f
cl_een een 0 26f
cl_eop eop 0 26f
cl_eon eon 0 26f
cl_erp erp 0 26f
cl_ern ern 0 26f
.control
run
rusage all
quit
.endc
.end
