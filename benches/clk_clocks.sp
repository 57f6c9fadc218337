clk_clocks: rx_clk (four clock buffers, divide-by-4 ckd, divide-by-2 ckw) with its lane loads
* Supplies: rx_clk alone on vddk (its current is a figure); the loads on vdd.
* Stimulus: four 750 MHz clock EMFs behind 50 ohm, as benches/lane.py drives the lane:
*   vdd (1 + tanh(12 sin(2 pi f (t - t0 - n UI/2)))) / 2, n = 0..3 for ck0 ck90 ck180 ck270
*   (39 ps 10-90 %); t0 = 1.5 ns, so that every phase sits on a flat level at t = 0.
* Device under test: rx_clk (spice/rx_clk.sp).
* Load, as in spice/rx_lane.sp and spice/rx_dfe.sp:
*   each phase: the lane route (50 fF) and the rx_dfe route (30 fF); the real sampler clock pins, i.e.
*   the two data rx_latch clk pins, the three rx_sa clk pins (edge and error samplers, their CMOS
*   outputs 12 fF each) and the six rx_mux sel/selb pins of rx_dfe, wired to c0..c270 as in
*   spice/rx_dfe.sp (sampler inputs static, 20 mV, muxes chained as FF1/FF2 there; biased from rx_bias,
*   latches on vbn2 and muxes on vbn3 as there); the five rx_demux4 wired as in spice/rx_lane.sp (ck
*   and ckr pins; din held low by a CMOS inverter; q outputs 10 fF each);
*   ckd: the five rx_demux4 ckd pins, 50 fF of lane route and 50 fF of logic input (100 fF);
*   ckw: 70 fF (route and logic input).
* Analysis: 30 ns transient; figures from 2.6 ns on (four ckd periods, two ckw periods).
* Figures (printed only when their measures ran):
*   dly_rise_cN_ps / dly_fall_cN_ps  source EMF vdd/2 crossing to buffered cN vdd/2 crossing
*                                    (largest over the cycles in the window), N = 0 90 180 270
*   tr_cN_ps / tf_cN_ps              10-90 % rise and fall time of cN (its 7th cycle)
*   ckd_dly_min_ps / ckd_dly_max_ps  c0 rising vdd/2 to ckd rising vdd/2, every ckd edge
*   ckd_duty                         ckd high time / ckd period (mean over the ckd periods)
*   ckw_dly_min_ps / ckw_dly_max_ps  ckd rising vdd/2 to the next ckw vdd/2 crossing, every ckd edge
*   div_periods                      ckd periods checked (and as many ckw half periods)
*   div_wrong                        ckd periods not 4 c0 periods long (+-1/8 period), plus ckd
*                                    periods in which ckw does not change exactly once
*   clk_ma                           mean current of rx_clk from vddk over two ckw periods (four ckd periods)
*   buf_N_ua                         mean supply current of a single buffer over four periods (N = 1:
*                                    rx_clkbuf into 5 fF, 2: rx_clkbuf_h into 5 fF, 3: rx_clkbuf into
*                                    120 fF, 4: rx_clkbuf_h into 120 fF, 5: rx_clkbuf_d into 250 fF)
*   tr_of1_ps tr_oh1_ps tr_od1_ps    10-90 % rise of rx_clkbuf / rx_clkbuf_h into 120 fF, rx_clkbuf_d into 250 fF

* --- supplies
Vsup vdd 0 {vdd}
Vk vddk 0 {vdd}
Iref vdd iref 100u

* --- stimulus
.param ui=666.667p f0=750meg t0=1.5n
bck0 ck0e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0))))}
bck90 ck90e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui/2))))}
bck180 ck180e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui))))}
bck270 ck270e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-3*ui/2))))}
Rck0 ck0e ck0 50
Rck90 ck90e ck90 50
Rck180 ck180e ck180 50
Rck270 ck270e ck270 50

* --- device under test
.include $ROOT/spice/rx_clk.sp
.include $ROOT/spice/rx_demux4.sp
xclk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vddk 0 rx_clk

* --- load
* sampler clock pins of rx_dfe (clock wiring of spice/rx_dfe.sp, data static)
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
Vsp sp 0 {0.95+0.01}
Vsn sn 0 {0.95-0.01}
Rsp sp sep 1k
Rsn sn sen 1k
xlate sep sen c0 lep len vdd 0 rx_latch
xlato sen sep c180 lop lon vdd 0 rx_latch
xle90 sen sep c90 ee vdd 0 rx_sa
xle270 sep sen c270 eo vdd 0 rx_sa
xler sep sen c0 er vdd 0 rx_sa
Cse ee 0 12f
Cso eo 0 12f
Csr er 0 12f
xff1e lep len dep den c0 c180 dep den vbn3 vdd 0 rx_mux
xff1o lop lon dop don c180 c0 dop don vbn3 vdd 0 rx_mux
xf2me dep den m2ep m2en c180 c0 m2ep m2en vbn3 vdd 0 rx_mux
xf2se m2ep m2en f2ep f2en c0 c180 f2ep f2en vbn3 vdd 0 rx_mux
xf2mo dop don m2op m2on c0 c180 m2op m2on vbn3 vdd 0 rx_mux
xf2so m2op m2on f2op f2on c180 c0 f2op f2on vbn3 vdd 0 rx_mux
Cd_c0 c0 0 30f
Cd_c90 c90 0 30f
Cd_c180 c180 0 30f
Cd_c270 c270 0 30f
* the five demultiplexers (din held low through a CMOS inverter)
XMdn din0 vdd 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdp din0 vdd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdm_de din0 c180 c180 ckd d0 d2 d4 d6 vdd 0 rx_demux4
xdm_do din0 c0 c180 ckd d1 d3 d5 d7 vdd 0 rx_demux4
xdm_ee din0 c270 c270 ckd e0 e2 e4 e6 vdd 0 rx_demux4
xdm_eo din0 c90 c270 ckd e1 e3 e5 e7 vdd 0 rx_demux4
xdm_er din0 c180 c180 ckd r0 r1 r2 r3 vdd 0 rx_demux4
Cq0 d0 0 10f
Cq1 d1 0 10f
Cq2 d2 0 10f
Cq3 d3 0 10f
Cq4 d4 0 10f
Cq5 d5 0 10f
Cq6 d6 0 10f
Cq7 d7 0 10f
Cq8 e0 0 10f
Cq9 e1 0 10f
Cq10 e2 0 10f
Cq11 e3 0 10f
Cq12 e4 0 10f
Cq13 e5 0 10f
Cq14 e6 0 10f
Cq15 e7 0 10f
Cq16 r0 0 10f
Cq17 r1 0 10f
Cq18 r2 0 10f
Cq19 r3 0 10f
* lane routes
Cw_c0 c0 0 50f
Cw_c90 c90 0 50f
Cw_c180 c180 0 50f
Cw_c270 c270 0 50f
Cw_ckd ckd 0 100f
Cw_ckw ckw 0 70f
Cw_vbn3 vbn3 0 40f
Cw_vbn2 vbn2 0 40f

* --- single buffers (each on its own supply, from its own copy of the ck0 EMF behind 50 ohm, so that
* they load no phase of rx_clk): rx_clkbuf, rx_clkbuf_h (edge phases) and rx_clkbuf_d (data phases)
* into 5 fF (their own output wire; with no capacitor the bench's operating point failed at fast, source
* stepping included) and into 120 fF / 250 fF
bck0s ck0se 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0))))}
Rck0s ck0se ck0s 50
Vs1 vs1 0 {vdd}
Vs2 vs2 0 {vdd}
Vs3 vs3 0 {vdd}
Vs4 vs4 0 {vdd}
Vs5 vs5 0 {vdd}
xsf0 ck0s of0 vs1 0 rx_clkbuf
xsh0 ck0s oh0 vs2 0 rx_clkbuf_h
xsf1 ck0s of1 vs3 0 rx_clkbuf
xsh1 ck0s oh1 vs4 0 rx_clkbuf_h
xsd1 ck0s od1 vs5 0 rx_clkbuf_d
Csf0 of0 0 5f
Csh0 oh0 0 5f
Csf1 of1 0 120f
Csh1 oh1 0 120f
Csd1 od1 0 250f

* --- analysis
.options method=gear gminsteps=0
.tran 2p 30n 0 20p

* --- measures
.control
run
let vd = v(vdd)[0]
let vh = vd/2
let v1 = 0.1*vd
let v9 = 0.9*vd
let tper = 2*666.667e-12
* phase delays: EMF crossing at t0 + n UI/2 + m T (rising), + T/2 (falling), m = 1..13
let nph = 0
let nn = 0
foreach p 0 90 180 270
 let off = 1.5e-9 + nn*666.667e-12/2
 let dr = -1
 let df = -1
 let ok = 0
 let m = 1
 while m <= 13
  let te = off + m*tper
  let tfe = te + tper/2
  let xr = -1
  let xf = -1
  meas tran xr when v(c{$p})=$&vh rise=1 td=$&te
  meas tran xf when v(c{$p})=$&vh fall=1 td=$&tfe
  if xr > 0
   if xf > 0
    let ok = ok + 1
    if xr - te > dr
     let dr = xr - te
    end
    if xf - tfe > df
     let df = xf - tfe
    end
   end
  end
  let m = m + 1
 end
 let tra = -1
 let trb = -1
 let tfa = -1
 let tfb = -1
 let tdr = off + 6*tper - 0.3e-9
 let tdf = tdr + tper/2
 meas tran tra when v(c{$p})=$&v1 rise=1 td=$&tdr
 meas tran trb when v(c{$p})=$&v9 rise=1 td=$&tdr
 meas tran tfa when v(c{$p})=$&v9 fall=1 td=$&tdf
 meas tran tfb when v(c{$p})=$&v1 fall=1 td=$&tdf
 if ok = 13
  let a1 = 1e12*dr
  let a2 = 1e12*df
  echo "dly_rise_c{$p}_ps = $&a1"
  echo "dly_fall_c{$p}_ps = $&a2"
  let nph = nph + 1
 end
 if tra > 0
  if trb > tra
   if tfa > 0
    if tfb > tfa
     let a1 = 1e12*(trb - tra)
     let a2 = 1e12*(tfb - tfa)
     echo "tr_c{$p}_ps = $&a1"
     echo "tf_c{$p}_ps = $&a2"
    end
   end
  end
 end
 let nn = nn + 1
end
* divider: ckd rising edges after 2.6 ns
let nd = 0
let nwrong = 0
let dmin = 1
let dmax = -1
let wmin = 1
let wmax = -1
let hsum = 0
let psum = 0
let r = 1
let ta = -1
meas tran ta when v(ckd)=$&vh rise=1 td=2.6e-9
let tnow = ta
while r <= 4
 let tn = -1
 let tfl = -1
 let tc0 = -1
 let tw = -1
 let tw2 = -1
 let tdn = tnow + 10e-12
 let tcs = tnow - 1.3e-9
 meas tran tn when v(ckd)=$&vh rise=1 td=$&tdn
 meas tran tfl when v(ckd)=$&vh fall=1 td=$&tdn
 meas tran tc0 when v(c0)=$&vh rise=1 td=$&tcs
 meas tran tw when v(ckw)=$&vh cross=1 td=$&tnow
 if tw > 0
  let tw2s = tw + 10e-12
  meas tran tw2 when v(ckw)=$&vh cross=1 td=$&tw2s
 end
 if tnow > 0
  if tn > 0
   if tfl > 0
    if tc0 > 0
     if tw2 > 0
      let nd = nd + 1
      let per = tn - tnow
      if abs(per - 4*tper) > tper/8
       let nwrong = nwrong + 1
      end
      if tw > tn
       let nwrong = nwrong + 1
      end
      if tw2 < tn
       let nwrong = nwrong + 1
      end
      let hsum = hsum + (tfl - tnow)
      let psum = psum + per
      let dl = tnow - tc0
      if dl < dmin
       let dmin = dl
      end
      if dl > dmax
       let dmax = dl
      end
      let wl = tw - tnow
      if wl < wmin
       let wmin = wl
      end
      if wl > wmax
       let wmax = wl
      end
     end
    end
   end
  end
 end
 let tnow = tn
 let r = r + 1
end
if nd = 4
 let a1 = 1e12*dmin
 let a2 = 1e12*dmax
 echo "ckd_dly_min_ps = $&a1"
 echo "ckd_dly_max_ps = $&a2"
 let duty = hsum/psum
 echo "ckd_duty = $&duty"
 let a1 = 1e12*wmin
 let a2 = 1e12*wmax
 echo "ckw_dly_min_ps = $&a1"
 echo "ckw_dly_max_ps = $&a2"
 echo "div_periods = $&nd"
 echo "div_wrong = $&nwrong"
 let ik = 1
 let tb = ta + 16*tper
 meas tran ik avg i(vk) from=$&ta to=$&tb
 if ik < 0.5
  let ima = -1e3*ik
  echo "clk_ma = $&ima"
 end
end
* single buffers: mean supply current over four periods from 2.6 ns; 10-90 % rise into their loads
let tb0 = 2.6e-9
let tb1 = tb0 + 4*tper
let nsb = 0
foreach b 1 2 3 4 5
 let ib = 1
 meas tran ib avg i(vs{$b}) from=$&tb0 to=$&tb1
 if ib < 0.5
  let iua = -1e6*ib
  echo "buf_{$b}_ua = $&iua"
  let nsb = nsb + 1
 end
end
foreach o of1 oh1 od1
 let tra = -1
 let trb = -1
 meas tran tra when v({$o})=$&v1 rise=1 td=$&tb0
 meas tran trb when v({$o})=$&v9 rise=1 td=$&tb0
 if tra > 0
  if trb > tra
   let a1 = 1e12*(trb - tra)
   echo "tr_{$o}_ps = $&a1"
  end
 end
end
rusage totcputime
.endc
.end
