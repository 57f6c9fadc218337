blk_sum_dc: DC transfer of the even summer (rx_sum in rx_dfe), gain and 1 dB compression
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref.
* Stimulus: the summer inputs cp cn from two sources through 540 ohm each (the CTLE's output
*   resistance), around the CTLE's output common mode, which an idle rx_term + rx_ctle replica (line at
*   its 0.90 V common mode through 50 ohm, 200 fF pads) sets; the differential input vid is swept
*   -0.6 .. +0.6 V. Clocks held through 50 ohm: c0 c90 low (even data, edge and error latches
*   tracking), c180 c270 high. All codes 0 (through 1 kohm to ground).
* Device under test: rx_dfe (both summers with their DACs, the five samplers, the flip-flops); the even
*   summer is read: vout = v(xdfe.sep) - v(xdfe.sen), vin = v(cp) - v(cn).
* Load: the summer's own samplers inside rx_dfe (data latch, c270 edge sampler, the error sampler
*   through the threshold resistors); rx_dfe's data outputs into rx_c2c through 10 fF, its CMOS
*   sampler streams through 10 fF into rx_dff d pins.
* Analysis: one .dc sweep of vid.
* Measures: sum_gain (dvout/dvin at vin = 0), sum_in_1db_mv and sum_out_1db_mv (the smaller |vin| at
*   which vout falls 1 dB below gain x vin, worse of both signs, and vout there), sum_out_max_mv
*   (|vout| at |vin| = 0.6 V, smaller side), sum_cm (output common mode at vin = 0), in_cm.
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
* stimulus
Vtp tp 0 0.9
Vtn tn 0 0.9
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn rinp rinn vdd 0 rx_term
xrep rinp rinn rcp rcn vss vss vss vss vss vbn1 vdd 0 rx_ctle
Vvss vss 0 0
Vid vid 0 0
Esp sp 0 vol='(v(rcp)+v(rcn))/2 + v(vid)/2'
Esn sn 0 vol='(v(rcp)+v(rcn))/2 - v(vid)/2'
Rsp sp cp 540
Rsn sn cn 540
Cwcp cp 0 20f
Cwcn cn 0 20f
Vk0 k0 0 0
Vk90 k90 0 0
Vk180 k180 0 {vdd}
Vk270 k270 0 {vdd}
Rk0 k0 c0 50
Rk90 k90 c90 50
Rk180 k180 c180 50
Rk270 k270 c270 50
Rctle_c0 ctle_c0 0 1k
Rctle_c1 ctle_c1 0 1k
Rctle_c2 ctle_c2 0 1k
Rctle_r0 ctle_r0 0 1k
Rctle_r1 ctle_r1 0 1k
Rt1_0 t1_0 0 1k
Rt1_1 t1_1 0 1k
Rt1_2 t1_2 0 1k
Rt1_3 t1_3 0 1k
Rt1_4 t1_4 0 1k
Rt1_5 t1_5 0 1k
Rt1_6 t1_6 0 1k
Rt2_0 t2_0 0 1k
Rt2_1 t2_1 0 1k
Rt2_2 t2_2 0 1k
Rt2_3 t2_3 0 1k
Rt2_4 t2_4 0 1k
Rt2_5 t2_5 0 1k
Rt3_0 t3_0 0 1k
Rt3_1 t3_1 0 1k
Rt3_2 t3_2 0 1k
Rt3_3 t3_3 0 1k
Rt3_4 t3_4 0 1k
Rt3_5 t3_5 0 1k
Roffe_0 offe_0 0 1k
Roffe_1 offe_1 0 1k
Roffe_2 offe_2 0 1k
Roffe_3 offe_3 0 1k
Roffe_4 offe_4 0 1k
Roffe_5 offe_5 0 1k
Roffe_6 offe_6 0 1k
Roffo_0 offo_0 0 1k
Roffo_1 offo_1 0 1k
Roffo_2 offo_2 0 1k
Roffo_3 offo_3 0 1k
Roffo_4 offo_4 0 1k
Roffo_5 offo_5 0 1k
Roffo_6 offo_6 0 1k
Rth_0 th_0 0 1k
Rth_1 th_1 0 1k
Rth_2 th_2 0 1k
Rth_3 th_3 0 1k
Rth_4 th_4 0 1k
Rth_5 th_5 0 1k
Rth_6 th_6 0 1k
* device under test
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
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
dc vid -0.6 0.6 0.005
let vin = v(cp) - v(cn)
let vout = v(xdfe.sep) - v(xdfe.sen)
let n = length(vin)
let i0 = (n - 1) / 2
let g = deriv(vout) / deriv(vin)
let g0 = g[i0]
let rp = vout / (g0 * vin + 1e-12)
* 1 dB points: scan outward from the centre on each side
let ip = -1
let k = i0 + 2
while k < n
  if ip < 0
    if rp[k] < 0.891
      let ip = k
    end
  end
  let k = k + 1
end
let im = -1
let k = i0 - 2
while k >= 0
  if im < 0
    if rp[k] < 0.891
      let im = k
    end
  end
  let k = k - 1
end
let cm = (v(xdfe.sep)[i0] + v(xdfe.sen)[i0]) / 2
let icm = (v(cp)[i0] + v(cn)[i0]) / 2
echo "sum_gain = $&g0"
echo "sum_cm = $&cm"
echo "in_cm = $&icm"
let omax = abs(vout[n-1])
if abs(vout[0]) < omax
  let omax = abs(vout[0])
end
let omax = omax * 1000
echo "sum_out_max_mv = $&omax"
if ip > 0
  if im >= 0
    let vi1 = abs(vin[ip]) * 1000
    let vo1 = abs(vout[ip]) * 1000
    if abs(vin[im]) * 1000 < vi1
      let vi1 = abs(vin[im]) * 1000
      let vo1 = abs(vout[im]) * 1000
    end
    echo "sum_in_1db_mv = $&vi1"
    echo "sum_out_1db_mv = $&vo1"
  end
end
.endc
.end
