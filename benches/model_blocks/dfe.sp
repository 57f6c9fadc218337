* island-latch model block simulation: the summers' DC transfer and every DAC's steps at the summer
* output, the tap data held by the DFE's own latches and flip-flops
* rx_bias and rx_dfe (both summers, their tap, offset and threshold DACs and every sampler); the summer
* input cp/cn from a bench source around the CTLE output common mode (dfe.inc: .param cm) through
* 100 ohm a side; clocks c0 c90 c180 c270 from bench sources (0 / vdd, 40 ps edges) through 50 ohm,
* which carry no DC current. Each CML output of rx_dfe carries 26 fF (an rx_c2c input, 16 fF, and 10 fF of
* wire), each CMOS sampler stream (ee eo er) 12 fF (an rx_demux4 din pin and 10 fF of wire). Each code pin is driven from its own source through 1 kohm.
* dfe.inc (model/blocksim.py) holds the header, cells and levels, .param cm, the clock, input and code
* sources, the .tran line and the .meas lines. One netlist for every analysis (model/blocksim.py
* reads them; mV are differential at the even summer output sep - sen):
*   op        operating points at every code 0 and at each offset and threshold code magnitude
*             (sign 0), set by alter lines on the pins' sources (the input at 0 V, tap codes 0,
*             the clocks at their values at t = 0: c0 and c90 low, c180 and c270 high):
*             zero_v zero_th_v   sep - sen and (sep - sen) - (thp - thn) at every code 0
*             off_cN th_cN       sep - sen at offset code magnitude N; (sep - sen) - (thp - thn),
*                                the error latch's decision level, at threshold code magnitude N
*   dc vd     the input difference vd -0.6..0.6 V at every code 0: sep - sen and sop - son (dfe_dc.txt)
*   tran      tap DAC steps (the tap steps need held tap data). Loading: the input at +0.3 V while
*             c0 rises, falls, rises and falls, c180 its complement, c90 low, c270 high, puts a 1
*             into every data latch and flip-flop; the clocks then stop with c0 low and c180 high,
*             so that the even summer's tap data hold: tap 1 the odd data latch (holding, c180
*             high), tap 2 the even FF1 (holding, c0 low), tap 3 the odd FF2 (master holding,
*             slave transparent). Then the tap code pins step through a list of code magnitudes
*             (sign 0), one window each (4 ns; 14 ns for codes 1 and 2, whose units alone charge
*             the DAC nodes; 20 ns for the code-0 reference after each DAC's list, which recovers
*             slowly from the largest code); the .meas lines read sep - sen at the end of every
*             window and the held data at the end (tapdata_*).
*             Then the settle segment (model/blocksim.py settle_plan, analyse_settle): the clocks
*             run at 750 MHz (c0 c180 complementary, c90 a quarter period later, c270 its
*             complement) for 18 periods with a +-0.15 V square-wave input that flips both data
*             latches every period and crosses zero at c90 (periods 0-3 and 8-13) or at c270 (4-7,
*             14-17), tap-one code 0 for periods 0-7 and 28 (sign 0) from a quarter period before
*             period 8; the difference of each summer output between the same-pattern periods with
*             the code on and off is the tap-one change against time after the deciding latch's
*             clock (odd summer after c0, even summer after c180), written to dfe_settle.txt. A
*             dummy PWL source (vtick) forces time points every 20 ps over the half periods read.
*             The transient's maximum step is 200 ps (dfe.inc's .tran line, model/blocksim.py
*             TAPS_MAXSTEP_S): the measures read settled levels, not edges. Against a 20 ps maximum
*             step (the same deck, tt, 2026-12-20) the tap tables moved by at most 0.1 uV, for 3,917
*             transient Newton iterations against 10,142 at the former 50 ps (22,272 at 20 ps).
* The input source vd has a DC value of 0 (the op and dc analyses) and its PWL for the transient;
* the transient's operating point takes the DC value as well (ngspice notes "vd: dc value used for
* op instead of transient time=0 value" 19 times: the 17 op lines, the .dc and the transient), and
* the PWL's +0.3 V applies from t = 0 on. Every operating point of this deck fails the plain Newton
* iteration from its start and is found by gmin stepping (model/blocksim.py
* standalone at tt, 2026-12-20); option noopiter goes to gmin stepping at once (about 100 Newton
* iterations fewer an operating point, the same solutions).
.option noopiter
.include dfe.inc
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
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
cl_dep dep 0 26f
cl_den den 0 26f
cl_dop dop 0 26f
cl_don don 0 26f
cl_ee ee 0 12f
cl_eo eo 0 12f
cl_er er 0 12f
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
* the summers' DC transfer at every code 0
set wr_singlescale
set wr_vecnames
dc vd -0.6 0.6 0.01
let xe = v(xdfe.sep)-v(xdfe.sen)
let xo = v(xdfe.sop)-v(xdfe.son)
wrdata dfe_dc.txt xe xo
* tap DAC steps and the settle segment (the transient of the netlist; its .meas lines print the tap
* figures, dfe_settle.txt holds the settle segment's waveforms, read by model/blocksim.py)
run
wrdata dfe_settle.txt v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
rusage all
quit
.endc
.end
