blk_errth: the error sampler's decision level against its threshold code, in the whole rx_dfe (.tran)
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref.
* Stimulus: the summer inputs cp cn from two sources through 540 ohm (the CTLE's output resistance)
*   around the CTLE's output common mode (an idle rx_term + rx_ctle replica sets it); the input
*   alternates, one value per clock period (2 UI, changed 0.5 UI after each c0 edge, 40 ps steps):
*   -120 mV (a data 0: far below the threshold for the error latch), then 66 mV + d with d = -2 .. +14.5 mV
*   in 1.5 mV steps (a data 1 near the threshold), as the error sampler sees in data mode (mostly large
*   negative inputs, and the data-1 samples near its threshold). Clocks: 750 MHz CMOS pulses (40 ps
*   edges) through 50 ohm into rx_clkbuf and 50 fF of wire, c90 c180 c270 at UI/2 steps.
*   Codes: th = 16 (sign 0), all others 0, through 1 kohm.
* Device under test: rx_dfe: the error latch (xler, on c0) reads the even summer through the threshold
*   resistors; beside it the even data latch, the c270 edge latch and every flip-flop run as in the lane.
* Load: each rx_dfe output through 10 fF into one rx_c2c.
* Analysis: one .tran to 34.9 ns (5 ps maximum step).
* Measures: at each c0 rising crossing (vdd/2) of a data-1 sample, x = v(sep) - v(sen) and h =
*   v(thp) - v(thn), and the error latch's decision v(xdfe.lerp) - v(xdfe.lern) 600 ps later;
*   err_flip_mv: x where the decisions change from 0 to 1 (midpoint of the last 0 and the first 1,
*   a decision being the sign of the latch output 600 ps after the edge);
*   err_latch_in_mv: h there (what the error latch itself needs at its input); err_static_mv: x - h
*   there (the threshold shift of the DAC path at the instant). Compare err_flip_mv with
*   dac_th_16_mv of benches/blk_dac.sp (the DAC's static threshold at th = 16).
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* stimulus
Vtp tp 0 0.9
Vtn tn 0 0.9
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn rinp rinn vdd 0 rx_term
xrep rinp rinn rcp rcn 0 0 0 0 0 vbn1 vdd 0 rx_ctle
Vid vid 0 pwl(0 -0.12 1836.7p -0.12 1876.7p -0.12000 3170.0p -0.12000 3210.0p 0.06400 4503.3p 0.06400 4543.3p -0.12000 5836.7p -0.12000 5876.7p 0.06550 7170.0p 0.06550 7210.0p -0.12000 8503.3p -0.12000 8543.3p 0.06700 9836.7p 0.06700 9876.7p -0.12000 11170.0p -0.12000 11210.0p 0.06850 12503.3p 0.06850 12543.3p -0.12000 13836.7p -0.12000 13876.7p 0.07000 15170.0p 0.07000 15210.0p -0.12000 16503.3p -0.12000 16543.3p 0.07150 17836.7p 0.07150 17876.7p -0.12000 19170.0p -0.12000 19210.0p 0.07300 20503.3p 0.07300 20543.3p -0.12000 21836.7p -0.12000 21876.7p 0.07450 23170.0p 0.07450 23210.0p -0.12000 24503.3p -0.12000 24543.3p 0.07600 25836.7p 0.07600 25876.7p -0.12000 27170.0p -0.12000 27210.0p 0.07750 28503.3p 0.07750 28543.3p -0.12000 29836.7p -0.12000 29876.7p 0.07900 31170.0p 0.07900 31210.0p -0.12000 32503.3p -0.12000 32543.3p 0.08050)
Esp sp 0 vol='(v(rcp)+v(rcn))/2 + v(vid)/2'
Esn sn 0 vol='(v(rcp)+v(rcn))/2 - v(vid)/2'
Rsp sp cp 540
Rsn sn cn 540
Cwcp cp 0 20f
Cwcn cn 0 20f
Vc0 c0s 0 pulse(0 {vdd} 2646.7p 40p 40p 626.7p 1333.33p)
Rc0 c0s c0i 50
xc0b c0i c0 vdd 0 rx_clkbuf
Cwc0 c0 0 50f
Vc90 c90s 0 pulse(0 {vdd} 2980.0p 40p 40p 626.7p 1333.33p)
Rc90 c90s c90i 50
xc90b c90i c90 vdd 0 rx_clkbuf
Cwc90 c90 0 50f
Vc180 c180s 0 pulse(0 {vdd} 3313.3p 40p 40p 626.7p 1333.33p)
Rc180 c180s c180i 50
xc180b c180i c180 vdd 0 rx_clkbuf
Cwc180 c180 0 50f
Vc270 c270s 0 pulse(0 {vdd} 3646.7p 40p 40p 626.7p 1333.33p)
Rc270 c270s c270i 50
xc270b c270i c270 vdd 0 rx_clkbuf
Cwc270 c270 0 50f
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
Rth_4 th_4 vdd 1k
Rth_5 th_5 0 1k
Rth_6 th_6 0 1k
* device under test
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don eep een eop eon erp ern vbn2 vbn3 vdd 0 rx_dfe
* load
xc2c_de dep den sde vdd 0 rx_c2c
xc2c_do dop don sdo vdd 0 rx_c2c
xc2c_ee eep een see vdd 0 rx_c2c
xc2c_eo eop eon seo vdd 0 rx_c2c
xc2c_er erp ern ser vdd 0 rx_c2c
Cw1 dep 0 10f
Cw2 den 0 10f
Cw3 dop 0 10f
Cw4 don 0 10f
Cw5 eep 0 10f
Cw6 een 0 10f
Cw7 eop 0 10f
Cw8 eon 0 10f
Cw9 erp 0 10f
Cw10 ern 0 10f
* analysis
.tran 2p 34867p 0 5p
* measures
.control
run
let half = {vdd}/2
let x = v(xdfe.sep) - v(xdfe.sen)
let h = v(xdfe.thp) - v(xdfe.thn)
let r = v(xdfe.lerp) - v(xdfe.lern)
let n = 12
let xs = vector(n)
let hs = vector(n)
let rs = vector(n)
let nok = 0
let k = 0
while k < n
  let kk = 2 * k + 2
  let tc = -1
  meas tran tc when v(c0)=half rise=$&kk
  let xv = -99
  let hv = -99
  let rv = -99
  if tc > 0
    meas tran xv find x at=$&tc
    meas tran hv find h at=$&tc
    let tq = tc + 600e-12
    meas tran rv find r at=$&tq
  end
  let xs[k] = xv
  let hs[k] = hv
  let rs[k] = rv
  if rv > -98
    let nok = nok + 1
  end
  let k = k + 1
end
let flip = -1
let k = 1
while k < n
  if flip < 0
    if rs[k-1] < 0
      if rs[k] > 0
        let flip = k
      end
    end
  end
  let k = k + 1
end
if nok = n
  if flip > 0
    let fx = (xs[flip] + xs[flip-1]) / 2 * 1000
    let fh = (hs[flip] + hs[flip-1]) / 2 * 1000
    let fs = fx - fh
    echo "err_flip_mv = $&fx"
    echo "err_latch_in_mv = $&fh"
    echo "err_static_mv = $&fs"
  end
end
.endc
.end
