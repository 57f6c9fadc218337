* island-latch model block simulation: the summers' DC transfer and the DAC steps at the summer output
* rx_bias and rx_dfe (both summers with their tap, offset and threshold DACs and every sampler), the
* summer input cp/cn driven from a bench source around the CTLE output common mode (sum_dc.inc:
* .param cm) through 100 ohm a side; clocks held static (c0 and c90 low, c180 and c270 high).
* Each rx_dfe output carries 26 fF (an rx_c2c input, 16 fF, and 10 fF of wire).
* Tap codes stay 0 (the tap steps need held tap data: benches/model_blocks/taps.sp).
* Each code pin is driven from its own source vcode_PIN (0 or vdd) through 1 kohm; the lists of
* alter lines below set one code magnitude each (sign 0).
* Figures (model/blocksim.py reads them; mV are differential at the even summer output sep - sen):
*   sum_dc.txt   .dc of the input difference vd -0.6..0.6 V: sep - sen and sop - son (all codes 0)
*   zero_v zero_th_v   sep - sen and (sep - sen) - (thp - thn) at all codes 0
*   off_cN th_cN output difference at offset code magnitude N (sign 0);
*                the threshold figure is (sep - sen) - (thp - thn), the error latch's decision level
.include sum_dc.inc
vvdd vdd 0 {vdd}
iiref vdd iref 100u
vcm cm 0 dc {cm}
vd vd 0 dc 0
ep eps cm vd 0 0.5
en ens cm vd 0 -0.5
rsp eps cp 100
rsn ens cn 100
cw_cp cp 0 20f
cw_cn cn 0 20f
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
vck0 c0 0 dc 0
vck180 c180 0 dc {vdd}
vck90 c90 0 dc 0
vck270 c270 0 dc {vdd}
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

vcode_t1_0 s_t1_0 0 dc 0
rcode_t1_0 s_t1_0 t1_0 1k
vcode_t1_1 s_t1_1 0 dc 0
rcode_t1_1 s_t1_1 t1_1 1k
vcode_t1_2 s_t1_2 0 dc 0
rcode_t1_2 s_t1_2 t1_2 1k
vcode_t1_3 s_t1_3 0 dc 0
rcode_t1_3 s_t1_3 t1_3 1k
vcode_t1_4 s_t1_4 0 dc 0
rcode_t1_4 s_t1_4 t1_4 1k
vcode_t1_5 s_t1_5 0 dc 0
rcode_t1_5 s_t1_5 t1_5 1k
vcode_t1_6 s_t1_6 0 dc 0
rcode_t1_6 s_t1_6 t1_6 1k
vcode_t2_0 s_t2_0 0 dc 0
rcode_t2_0 s_t2_0 t2_0 1k
vcode_t2_1 s_t2_1 0 dc 0
rcode_t2_1 s_t2_1 t2_1 1k
vcode_t2_2 s_t2_2 0 dc 0
rcode_t2_2 s_t2_2 t2_2 1k
vcode_t2_3 s_t2_3 0 dc 0
rcode_t2_3 s_t2_3 t2_3 1k
vcode_t2_4 s_t2_4 0 dc 0
rcode_t2_4 s_t2_4 t2_4 1k
vcode_t2_5 s_t2_5 0 dc 0
rcode_t2_5 s_t2_5 t2_5 1k
vcode_t3_0 s_t3_0 0 dc 0
rcode_t3_0 s_t3_0 t3_0 1k
vcode_t3_1 s_t3_1 0 dc 0
rcode_t3_1 s_t3_1 t3_1 1k
vcode_t3_2 s_t3_2 0 dc 0
rcode_t3_2 s_t3_2 t3_2 1k
vcode_t3_3 s_t3_3 0 dc 0
rcode_t3_3 s_t3_3 t3_3 1k
vcode_t3_4 s_t3_4 0 dc 0
rcode_t3_4 s_t3_4 t3_4 1k
vcode_t3_5 s_t3_5 0 dc 0
rcode_t3_5 s_t3_5 t3_5 1k
vcode_offe_0 s_offe_0 0 dc 0
rcode_offe_0 s_offe_0 offe_0 1k
vcode_offe_1 s_offe_1 0 dc 0
rcode_offe_1 s_offe_1 offe_1 1k
vcode_offe_2 s_offe_2 0 dc 0
rcode_offe_2 s_offe_2 offe_2 1k
vcode_offe_3 s_offe_3 0 dc 0
rcode_offe_3 s_offe_3 offe_3 1k
vcode_offe_4 s_offe_4 0 dc 0
rcode_offe_4 s_offe_4 offe_4 1k
vcode_offe_5 s_offe_5 0 dc 0
rcode_offe_5 s_offe_5 offe_5 1k
vcode_offe_6 s_offe_6 0 dc 0
rcode_offe_6 s_offe_6 offe_6 1k
vcode_offo_0 s_offo_0 0 dc 0
rcode_offo_0 s_offo_0 offo_0 1k
vcode_offo_1 s_offo_1 0 dc 0
rcode_offo_1 s_offo_1 offo_1 1k
vcode_offo_2 s_offo_2 0 dc 0
rcode_offo_2 s_offo_2 offo_2 1k
vcode_offo_3 s_offo_3 0 dc 0
rcode_offo_3 s_offo_3 offo_3 1k
vcode_offo_4 s_offo_4 0 dc 0
rcode_offo_4 s_offo_4 offo_4 1k
vcode_offo_5 s_offo_5 0 dc 0
rcode_offo_5 s_offo_5 offo_5 1k
vcode_offo_6 s_offo_6 0 dc 0
rcode_offo_6 s_offo_6 offo_6 1k
vcode_th_0 s_th_0 0 dc 0
rcode_th_0 s_th_0 th_0 1k
vcode_th_1 s_th_1 0 dc 0
rcode_th_1 s_th_1 th_1 1k
vcode_th_2 s_th_2 0 dc 0
rcode_th_2 s_th_2 th_2 1k
vcode_th_3 s_th_3 0 dc 0
rcode_th_3 s_th_3 th_3 1k
vcode_th_4 s_th_4 0 dc 0
rcode_th_4 s_th_4 th_4 1k
vcode_th_5 s_th_5 0 dc 0
rcode_th_5 s_th_5 th_5 1k
vcode_th_6 s_th_6 0 dc 0
rcode_th_6 s_th_6 th_6 1k
.control
op
let vh = v(vdd)
set vhs = "$&vh"
let v0 = v(xdfe.sep)-v(xdfe.sen)
let w0 = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "zero_v = $&v0"
echo "zero_th_v = $&w0"
alter vcode_offe_0 dc = $vhs
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = 0
alter vcode_offe_5 dc = 0
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c1 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = $vhs
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = 0
alter vcode_offe_5 dc = 0
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c2 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = $vhs
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = 0
alter vcode_offe_5 dc = 0
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c4 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = $vhs
alter vcode_offe_4 dc = 0
alter vcode_offe_5 dc = 0
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c8 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = $vhs
alter vcode_offe_5 dc = 0
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c16 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = 0
alter vcode_offe_5 dc = $vhs
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c32 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = $vhs
alter vcode_offe_5 dc = $vhs
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c48 = $&v"
alter vcode_offe_0 dc = $vhs
alter vcode_offe_1 dc = $vhs
alter vcode_offe_2 dc = $vhs
alter vcode_offe_3 dc = $vhs
alter vcode_offe_4 dc = $vhs
alter vcode_offe_5 dc = $vhs
op
let v = v(xdfe.sep)-v(xdfe.sen)
echo "off_c63 = $&v"
alter vcode_offe_0 dc = 0
alter vcode_offe_1 dc = 0
alter vcode_offe_2 dc = 0
alter vcode_offe_3 dc = 0
alter vcode_offe_4 dc = 0
alter vcode_offe_5 dc = 0
alter vcode_th_0 dc = $vhs
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = 0
alter vcode_th_5 dc = 0
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c1 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = $vhs
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = 0
alter vcode_th_5 dc = 0
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c2 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = $vhs
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = 0
alter vcode_th_5 dc = 0
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c4 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = $vhs
alter vcode_th_4 dc = 0
alter vcode_th_5 dc = 0
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c8 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = $vhs
alter vcode_th_5 dc = 0
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c16 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = 0
alter vcode_th_5 dc = $vhs
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c32 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = $vhs
alter vcode_th_5 dc = $vhs
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c48 = $&v"
alter vcode_th_0 dc = $vhs
alter vcode_th_1 dc = $vhs
alter vcode_th_2 dc = $vhs
alter vcode_th_3 dc = $vhs
alter vcode_th_4 dc = $vhs
alter vcode_th_5 dc = $vhs
op
let v = (v(xdfe.sep)-v(xdfe.sen))-(v(xdfe.thp)-v(xdfe.thn))
echo "th_c63 = $&v"
alter vcode_th_0 dc = 0
alter vcode_th_1 dc = 0
alter vcode_th_2 dc = 0
alter vcode_th_3 dc = 0
alter vcode_th_4 dc = 0
alter vcode_th_5 dc = 0
set wr_singlescale
set wr_vecnames
dc vd -0.6 0.6 0.01
let xe = v(xdfe.sep)-v(xdfe.sen)
let xo = v(xdfe.sop)-v(xdfe.son)
wrdata sum_dc.txt xe xo
rusage all
quit
.endc
.end
