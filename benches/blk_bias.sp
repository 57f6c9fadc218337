blk_bias: the bias lines' filter poles with their lane loads (.ac)
* What it measures: each bias output of rx_bias (vbn1: the CTLE; vbn2: the summers and every rx_idac
*   sink; vbn3: the rx_mux flip-flops) reaches its loads through its own RC filter (RFk 5.0 kohm rppd,
*   CFk 1 pF cap_cmim, cells/rx_bias.sch); the loads' gate capacitance adds to CFk. Figures:
*   f3_vbn1_hz f3_vbn2_hz f3_vbn3_hz: the -3 dB frequency of the filter's transfer from its input node
*   (the unit B diode's gate xbias.net2 for vbn1 and vbn2, the unit A diode's gate iref for vbn3) to
*   the bias line, with every lane load on it; g0_vbnK: that transfer at 1 kHz (1 when the line
*   carries no DC current). Each figure is printed only after its measure ran; a run with a missing
*   figure fails (signoff expects every printed name).
* Circuit: the circuit of benches/blk_headroom.sp (bench transmitter at rest into the pads, rx_term,
*   rx_ctle, rx_dfe with rx_tap1 (the level, or under signoff the extracted layout), the clocks held
*   as CMOS levels through 50 ohm, codes through 1 kohm, the same loads), without its bias probes.
*   100 uA DC into iref with an AC unit on it (the stimulus of the .ac).
* Analysis: .op, then .ac from 1 kHz to 10 GHz, 50 points a decade.
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref dc 100u ac 1
* stimulus
Vtp tp 0 0.9
Vtn tn 0 0.9
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
Vk0 k0 0 0
Vk90 k90 0 0
Vk180 k180 0 {vdd}
Vk270 k270 0 {vdd}
Rk0 k0 c0 50
Rk90 k90 c90 50
Rk180 k180 c180 50
Rk270 k270 c270 50
Rctle_c0 ctle_c0 vdd 1k
Rctle_c1 ctle_c1 0 1k
Rctle_c2 ctle_c2 vdd 1k
Rctle_r0 ctle_r0 0 1k
Rctle_r1 ctle_r1 vdd 1k
Rt1_0 t1_0 0 1k
Rt1_1 t1_1 0 1k
Rt1_2 t1_2 0 1k
Rt1_3 t1_3 0 1k
Rt1_4 t1_4 0 1k
Rt1_5 t1_5 vdd 1k
Rt1_6 t1_6 0 1k
Rt2_0 t2_0 0 1k
Rt2_1 t2_1 0 1k
Rt2_2 t2_2 0 1k
Rt2_3 t2_3 0 1k
Rt2_4 t2_4 vdd 1k
Rt2_5 t2_5 0 1k
Rt3_0 t3_0 0 1k
Rt3_1 t3_1 0 1k
Rt3_2 t3_2 0 1k
Rt3_3 t3_3 0 1k
Rt3_4 t3_4 vdd 1k
Rt3_5 t3_5 0 1k
Roffe_0 offe_0 poffe_0 1k
Voffe_0 poffe_0 0 dc 0
Roffe_1 offe_1 poffe_1 1k
Voffe_1 poffe_1 0 dc 0
Roffe_2 offe_2 poffe_2 1k
Voffe_2 poffe_2 0 dc 0
Roffe_3 offe_3 poffe_3 1k
Voffe_3 poffe_3 0 dc {vdd}
Roffe_4 offe_4 poffe_4 1k
Voffe_4 poffe_4 0 dc 0
Roffe_5 offe_5 poffe_5 1k
Voffe_5 poffe_5 0 dc 0
Roffe_6 offe_6 poffe_6 1k
Voffe_6 poffe_6 0 dc 0
Roffo_0 offo_0 poffo_0 1k
Voffo_0 poffo_0 0 dc 0
Roffo_1 offo_1 poffo_1 1k
Voffo_1 poffo_1 0 dc 0
Roffo_2 offo_2 poffo_2 1k
Voffo_2 poffo_2 0 dc 0
Roffo_3 offo_3 poffo_3 1k
Voffo_3 poffo_3 0 dc {vdd}
Roffo_4 offo_4 poffo_4 1k
Voffo_4 poffo_4 0 dc 0
Roffo_5 offo_5 poffo_5 1k
Voffo_5 poffo_5 0 dc 0
Roffo_6 offo_6 poffo_6 1k
Voffo_6 poffo_6 0 dc 0
Rth_0 th_0 0 1k
Rth_1 th_1 0 1k
Rth_2 th_2 0 1k
Rth_3 th_3 vdd 1k
Rth_4 th_4 0 1k
Rth_5 th_5 vdd 1k
Rth_6 th_6 0 1k
* device under test
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
xterm padp padn inp inn vdd 0 rx_term
xctle inp inn cp cn ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1 vbn1 vdd 0 rx_ctle
Cwcp cp 0 20f
Cwcn cn 0 20f
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
* load
xc2c_de dep den sde vdd 0 rx_c2c
xc2c_do dop don sdo vdd 0 rx_c2c
xr_ee ee c270 r_ee rb_ee vdd 0 rx_dff
xr_eo eo c90 r_eo rb_eo vdd 0 rx_dff
xr_er er c180 r_er rb_er vdd 0 rx_dff
Cw1 dep 0 10f
Cw2 den 0 10f
Cw3 dop 0 10f
Cw4 don 0 10f
Cw5 ee 0 10f
Cw6 eo 0 10f
Cw7 er 0 10f
* analysis and measures
.control
ac dec 50 1k 10g
let h1 = vm(vbn1) / vm(xbias.net2)
let h2 = vm(vbn2) / vm(xbias.net2)
let h3 = vm(vbn3) / vm(iref)
meas ac g0_vbn1 find h1 at=1e3
meas ac g0_vbn2 find h2 at=1e3
meas ac g0_vbn3 find h3 at=1e3
let l1 = g0_vbn1 / sqrt(2)
let l2 = g0_vbn2 / sqrt(2)
let l3 = g0_vbn3 / sqrt(2)
meas ac f3_vbn1_hz when h1=$&l1 fall=1
meas ac f3_vbn2_hz when h2=$&l2 fall=1
meas ac f3_vbn3_hz when h3=$&l3 fall=1
if ( (g0_vbn1 > 0) & (g0_vbn2 > 0) & (g0_vbn3 > 0) & (f3_vbn1_hz > 0) & (f3_vbn2_hz > 0) & (f3_vbn3_hz > 0) )
  echo "g0_vbn1 = $&g0_vbn1"
  echo "g0_vbn2 = $&g0_vbn2"
  echo "g0_vbn3 = $&g0_vbn3"
  echo "f3_vbn1_hz = $&f3_vbn1_hz"
  echo "f3_vbn2_hz = $&f3_vbn2_hz"
  echo "f3_vbn3_hz = $&f3_vbn3_hz"
end
.endc
.end
