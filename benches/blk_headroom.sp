blk_headroom: operating point of every CML tail of the front end, summers, DACs and samplers
* Run with `signoff sim signoff/lane.toml blk_headroom --schematic`: it probes devices inside rx_tap1's
*   leaves by their schematic names, which the extracted rx_tap1 does not keep.
* Supplies: vdd from {vdd}; 100 uA pushed into rx_bias's iref (the bench's reference).
* Stimulus: the bench transmitter at rest (two 50 ohm sources at the 0.90 V line common mode) into
*   the pads (200 fF each), rx_term, rx_ctle; the clocks c0 c90 c180 c270 held as CMOS levels through
*   50 ohm: c0 and c90 low, c180 and c270 high, so the even data latch tracks and the odd one holds
*   (the rx_sa edge and error samplers have no tail source: c0 and c90 hold the error and c90 edge
*   samplers in precharge, c270 the other edge sampler decided); codes through 1 kohm to vdd or ground:
*   ctle r=2 c=5, t1 32, t2 16, t3 16, offe 8, offo 8, th 40 (summer currents and an error latch
*   input common mode beyond those of the lane's codes table); the offset code pins from their own
*   sources (0 or vdd) through 1 kohm.
* Device under test: rx_bias, rx_term, rx_ctle, rx_dfe (both summers with their DACs, the five
*   samplers: two rx_latch and three rx_sa, the rx_mux flip-flops) as in spice/rx_lane.sp.
* Load: each CML data output of rx_dfe into one rx_c2c through 10 fF of route, each CMOS sampler
*   stream (ee eo er) through 10 fF into one rx_dff d pin (its demultiplexer's din); bias probes: one tail unit B
*   (16u/0.5u ng=8) on vbn2 and one unit A (4u/0.5u ng=2) on vbn3, drains held at 0.4 V.
* Analysis: one .op.
* Measures: hr_<tail> = vds - vdsat (V) of each tail device (vdsat: the PSP model's vdss), and
*   vds_<tail>; unit_b_ua unit_a_ua (the probes' currents); vbn1 vbn2 vbn3; sum_cm_even sum_cm_odd (summer output common modes),
*   ctle_out_cm, err_in_cm (error sampler input common mode); hr_worst (the lowest hr_);
*   (rx_latch has no tail source, pseudo-CML: no latch tail rows.)
*   lat_hold_gmr: gm x R of the odd data latch's cross-coupled device M3 while holding (gm/Id x its load
*   drop), at the balanced operating point (lat_hold_vout, its differential output, near 0).
* Second operating point: both offset codes at full scale (offe = offo = 63, sign 0: all three offset
*   cells' current on sep and on sop), the other codes as above; figures with the suffix _offfs:
*   sum_cm_even_offfs sum_cm_odd_offfs, sep_offfs (the lower even output), err_in_cm_offfs,
*   hr_dac_offe_mc5_offfs hr_dac_offo_mc5_offfs (the offset DACs' 32-unit sinks, now carrying current
*   into the summer outputs), hr_worst_offfs (the lowest of those and of the summer and DAC tails
*   above; the CTLE's tails, which the offset code does not reach, left out). Printed only when that
*   operating point's offset code pins read high.
* Results at full offset code (`signoff sim signoff/lane.toml blk_headroom --schematic --corner X`,
*   three offset cells a path, 2026-12-20; tt / slow / fast): sum_cm_even_offfs 0.892 / 0.855 / 0.940 V
*   (at the bench's codes 0.941 / 0.899 / 0.991 V), sep_offfs 0.842 / 0.809 / 0.886 V, err_in_cm_offfs
*   0.814 / 0.783 / 0.858 V, hr_worst_offfs 0.218 / 0.122 / 0.315 V (the offset DAC's own 32-unit sink,
*   at every corner; at slow with two offset cells, a development run: summer common mode 0.872 V, worst
*   tail 0.137 V, the offset sink not probed then).
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
.csparam vddv={vdd}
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
* bias probes: one unit B on vbn2 and one unit A on vbn3, drains held at 0.4 V
Vpb pb 0 0.4
XPB pb vbn2 0 0 sg13_lv_nmos w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u
Vpa pa 0 0.4
XPA pa vbn3 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* analysis and measures
.control
op
let hrw = 9
let nok = 0
let vds_ctle_mt1 = v(xctle.sp)
let vdsat_ctle_mt1 = @n.xctle.xmt1.nsg13_lv_nmos[vdss]
let hr_ctle_mt1 = vds_ctle_mt1 - vdsat_ctle_mt1
if hr_ctle_mt1 < hrw
  let hrw = hr_ctle_mt1
end
echo "vds_ctle_mt1 = $&vds_ctle_mt1"
echo "hr_ctle_mt1 = $&hr_ctle_mt1"
let nok = nok + 1
let vds_ctle_mt2 = v(xctle.sn)
let vdsat_ctle_mt2 = @n.xctle.xmt2.nsg13_lv_nmos[vdss]
let hr_ctle_mt2 = vds_ctle_mt2 - vdsat_ctle_mt2
if hr_ctle_mt2 < hrw
  let hrw = hr_ctle_mt2
end
echo "vds_ctle_mt2 = $&vds_ctle_mt2"
echo "hr_ctle_mt2 = $&hr_ctle_mt2"
let nok = nok + 1
let vds_sume_mtp = v(xdfe.xtap1.tl0e)
let vdsat_sume_mtp = @n.xdfe.xtap1.xsume.xmtp.nsg13_lv_nmos[vdss]
let hr_sume_mtp = vds_sume_mtp - vdsat_sume_mtp
if hr_sume_mtp < hrw
  let hrw = hr_sume_mtp
end
echo "vds_sume_mtp = $&vds_sume_mtp"
echo "hr_sume_mtp = $&hr_sume_mtp"
let nok = nok + 1
let vds_sume_mtn = v(xdfe.xtap1.xsume.sn)
let vdsat_sume_mtn = @n.xdfe.xtap1.xsume.xmtn.nsg13_lv_nmos[vdss]
let hr_sume_mtn = vds_sume_mtn - vdsat_sume_mtn
if hr_sume_mtn < hrw
  let hrw = hr_sume_mtn
end
echo "vds_sume_mtn = $&vds_sume_mtn"
echo "hr_sume_mtn = $&hr_sume_mtn"
let nok = nok + 1
let vds_sumo_mtp = v(xdfe.xtap1.tl0o)
let vdsat_sumo_mtp = @n.xdfe.xtap1.xsumo.xmtp.nsg13_lv_nmos[vdss]
let hr_sumo_mtp = vds_sumo_mtp - vdsat_sumo_mtp
if hr_sumo_mtp < hrw
  let hrw = hr_sumo_mtp
end
echo "vds_sumo_mtp = $&vds_sumo_mtp"
echo "hr_sumo_mtp = $&hr_sumo_mtp"
let nok = nok + 1
let vds_sumo_mtn = v(xdfe.xtap1.xsumo.sn)
let vdsat_sumo_mtn = @n.xdfe.xtap1.xsumo.xmtn.nsg13_lv_nmos[vdss]
let hr_sumo_mtn = vds_sumo_mtn - vdsat_sumo_mtn
if hr_sumo_mtn < hrw
  let hrw = hr_sumo_mtn
end
echo "vds_sumo_mtn = $&vds_sumo_mtn"
echo "hr_sumo_mtn = $&hr_sumo_mtn"
let nok = nok + 1
let vds_dac_t1e_mc4 = v(xdfe.xd1e0.n4)
let vdsat_dac_t1e_mc4 = @n.xdfe.xd1e0.xmc4.nsg13_lv_nmos[vdss]
let hr_dac_t1e_mc4 = vds_dac_t1e_mc4 - vdsat_dac_t1e_mc4
if hr_dac_t1e_mc4 < hrw
  let hrw = hr_dac_t1e_mc4
end
echo "vds_dac_t1e_mc4 = $&vds_dac_t1e_mc4"
echo "hr_dac_t1e_mc4 = $&hr_dac_t1e_mc4"
let nok = nok + 1
let vds_dac_t2e_mc2 = v(xdfe.xd2e.n2)
let vdsat_dac_t2e_mc2 = @n.xdfe.xd2e.xmc2.nsg13_lv_nmos[vdss]
let hr_dac_t2e_mc2 = vds_dac_t2e_mc2 - vdsat_dac_t2e_mc2
if hr_dac_t2e_mc2 < hrw
  let hrw = hr_dac_t2e_mc2
end
echo "vds_dac_t2e_mc2 = $&vds_dac_t2e_mc2"
echo "hr_dac_t2e_mc2 = $&hr_dac_t2e_mc2"
let nok = nok + 1
let vds_dac_th_mc5 = v(xdfe.xdth0.n5)
let vdsat_dac_th_mc5 = @n.xdfe.xdth0.xmc5.nsg13_lv_nmos[vdss]
let hr_dac_th_mc5 = vds_dac_th_mc5 - vdsat_dac_th_mc5
if hr_dac_th_mc5 < hrw
  let hrw = hr_dac_th_mc5
end
echo "vds_dac_th_mc5 = $&vds_dac_th_mc5"
echo "hr_dac_th_mc5 = $&hr_dac_th_mc5"
let nok = nok + 1
let vds_dac_thc_mc3 = v(xdfe.xdthc0.n3)
let vdsat_dac_thc_mc3 = @n.xdfe.xdthc0.xmc3.nsg13_lv_nmos[vdss]
let hr_dac_thc_mc3 = vds_dac_thc_mc3 - vdsat_dac_thc_mc3
if hr_dac_thc_mc3 < hrw
  let hrw = hr_dac_thc_mc3
end
echo "vds_dac_thc_mc3 = $&vds_dac_thc_mc3"
echo "hr_dac_thc_mc3 = $&hr_dac_thc_mc3"
let nok = nok + 1
let gm3 = @n.xdfe.xtap1.xlato.xm3.nsg13_lv_nmos[gm]
let id3 = @n.xdfe.xtap1.xlato.xm3.nsg13_lv_nmos[ids]
let drop3 = v(vdd) - v(xdfe.lon)
let lgmr = gm3 * drop3 / id3
let lbal = v(xdfe.lop) - v(xdfe.lon)
echo "lat_hold_gmr = $&lgmr"
echo "lat_hold_vout = $&lbal"
let iub = -i(vpb)*1e6
let iua = -i(vpa)*1e6
echo "unit_b_ua = $&iub"
echo "unit_a_ua = $&iua"
let vb1 = v(vbn1)
let vb2 = v(vbn2)
let vb3 = v(vbn3)
let scme = (v(xdfe.sep)+v(xdfe.sen))/2
let scmo = (v(xdfe.sop)+v(xdfe.son))/2
let ccm = (v(cp)+v(cn))/2
let ecm = (v(xdfe.thp)+v(xdfe.thn))/2
echo "vbn1 = $&vb1"
echo "vbn2 = $&vb2"
echo "vbn3 = $&vb3"
echo "sum_cm_even = $&scme"
echo "sum_cm_odd = $&scmo"
echo "ctle_out_cm = $&ccm"
echo "err_in_cm = $&ecm"
if nok = 10
  echo "hr_worst = $&hrw"
end
* second operating point: both offset codes at full scale (63, sign 0: every offset cell's current on
* sep and on sop), the other codes as before
alter voffe_0 dc = $&vddv
alter voffe_1 dc = $&vddv
alter voffe_2 dc = $&vddv
alter voffe_3 dc = $&vddv
alter voffe_4 dc = $&vddv
alter voffe_5 dc = $&vddv
alter voffo_0 dc = $&vddv
alter voffo_1 dc = $&vddv
alter voffo_2 dc = $&vddv
alter voffo_3 dc = $&vddv
alter voffo_4 dc = $&vddv
alter voffo_5 dc = $&vddv
op
* the figures only from this operating point: its offset code pins must be high
if v(offe_0) > vddv / 2
if v(offo_5) > vddv / 2
let hrf = 9
let hr = v(xdfe.xtap1.tl0e) - @n.xdfe.xtap1.xsume.xmtp.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xtap1.xsume.sn) - @n.xdfe.xtap1.xsume.xmtn.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xtap1.tl0o) - @n.xdfe.xtap1.xsumo.xmtp.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xtap1.xsumo.sn) - @n.xdfe.xtap1.xsumo.xmtn.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xd1e0.n4) - @n.xdfe.xd1e0.xmc4.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xd2e.n2) - @n.xdfe.xd2e.xmc2.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xdth0.n5) - @n.xdfe.xdth0.xmc5.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hr = v(xdfe.xdthc0.n3) - @n.xdfe.xdthc0.xmc3.nsg13_lv_nmos[vdss]
if hr < hrf
  let hrf = hr
end
let hroe = v(xdfe.xdoe0.n5) - @n.xdfe.xdoe0.xmc5.nsg13_lv_nmos[vdss]
if hroe < hrf
  let hrf = hroe
end
let hroo = v(xdfe.xdoo0.n5) - @n.xdfe.xdoo0.xmc5.nsg13_lv_nmos[vdss]
if hroo < hrf
  let hrf = hroo
end
let scmef = (v(xdfe.sep)+v(xdfe.sen))/2
let scmof = (v(xdfe.sop)+v(xdfe.son))/2
let sepf = v(xdfe.sep)
let ecmf = (v(xdfe.thp)+v(xdfe.thn))/2
echo "hr_dac_offe_mc5_offfs = $&hroe"
echo "hr_dac_offo_mc5_offfs = $&hroo"
echo "sum_cm_even_offfs = $&scmef"
echo "sum_cm_odd_offfs = $&scmof"
echo "sep_offfs = $&sepf"
echo "err_in_cm_offfs = $&ecmf"
echo "hr_worst_offfs = $&hrf"
end
end
.endc
.end
