clk_demux: rx_clk and five rx_demux4 as in the lane: words, transfer spacings, output delay, current
* Supplies: the five rx_demux4 alone on vddm (their current is a figure); everything else on vdd.
* Stimulus:
*   clocks: four 750 MHz EMFs behind 50 ohm into rx_clk, as benches/lane.py (vdd (1 + tanh(12 sin(2 pi f
*   (t - t0 - n UI/2)))) / 2, n = 0..3; t0 = 1.5 ns);
*   streams: five CMOS streams, each an EMF (0 / vdd, 30 ps linear edges) into a two-inverter CMOS
*   driver (1/2 um, then 3/6 um nfet/pfet, the rx_c2c output stage's size) and 10 fF of lane route.
*   Bit k of a stream changes 100, 500, 300, 200, 400 ps (cycling with k and the stream) after the
*   k-th rising edge of its own phase, as the lane's streams do: de and er after c0, ee after c90,
*   do after c180, eo after c270. The phase's buffer delay tb (EMF to c0, loaded) and the driver's
*   rising and falling delays tdr, tdf (a probe driver with the same load) are measured in a first
*   2.2 ns run, and each EMF edge is placed so that din changes at the intended delay after the
*   buffered edge; the delays reached are printed (stream_dly_*).
*   Bits (PRBS7 x^7 + x^6 + 1 of lanesim/prbs.py, 22 bits each, the seed given):
*     de 0x2B: 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0
*     do 0x55: 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
*     ee 0x1F: 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0
*     eo 0x66: 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
*     er 0x33: 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
* Device under test: rx_clk (spice/rx_clk.sp) and five rx_demux4 (spice/rx_demux4.sp), wired as in
*   spice/rx_lane.sp: de (ck c180, ckr c180), do (c0, c180), ee (c270, c270), eo (c90, c270),
*   er (c180, c180), all on ckd.
* Load: the real sampler clock pins of rx_dfe on c0..c270 (two rx_latch, three rx_sa, six rx_mux wired as in
*   spice/rx_dfe.sp, data static, biased from rx_bias: latches vbn2, muxes vbn3) and its 30 fF routes; the lane routes
*   (50 fF on each phase, 100 fF on ckd with the logic input, 70 fF on ckw); 10 fF on each q output.
* Analysis: 2.2 ns run for tb, then 32 ns.
* Figures (each printed only when its measures ran; tb_ps is the c0 buffer delay used; the search measures sa sb qd may find no edge
*   near the end of the run, which the checks skip):
*   demux_align        word alignment: q_i of the word loaded at the ckd edge after c0 edge K holds bit
*                      K + demux_align + i of every stream (lane design: -5)
*   demux_wrong_bits   wrong bits of the five words against the bits sent, out of demux_bits
*   stream_dly_min_ps / stream_dly_max_ps   din change after its own phase's rising edge
*   din_setup_min_ps   smallest din change to retiming ck edge (setup side), all five
*   din_hold_min_ps    smallest retiming ck edge to din change (hold side)
*   r_setup_min_ps / r_hold_min_ps     retiming output r against the shift clock ckr
*   sr_setup_min_ps / sr_hold_min_ps   shift-register outputs s0..s3 against ckd
*   q_dly_min_ps / q_dly_max_ps        ckd rising vdd/2 to q0..q3 vdd/2, every change
*   demux_ua           current of one rx_demux4 (mean of the five, three ckd periods)

* --- supplies
Vsup vdd 0 {vdd}
Vm vddm 0 {vdd}
Iref vdd iref 100u

* --- stimulus
.param ui=666.667p f0=750meg t0=1.5n tb=0.17n tdr=0.05n tdf=0.05n
bck0 ck0e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0))))}
bck90 ck90e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui/2))))}
bck180 ck180e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui))))}
bck270 ck270e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-3*ui/2))))}
Rck0 ck0e ck0 50
Rck90 ck90e ck90 50
Rck180 ck180e ck180 50
Rck270 ck270e ck270 50
Vde sdee 0 pwl(0 {vdd*0} {tb-tdr+3.3183n} {vdd*0} {tb-tdr+3.3483n} {vdd*1} 
+ {tb-tdf+4.4517n} {vdd*1} {tb-tdf+4.4817n} {vdd*0} 
+ {tb-tdr+5.6850n} {vdd*0} {tb-tdr+5.7150n} {vdd*1} 
+ {tb-tdf+7.2183n} {vdd*1} {tb-tdf+7.2483n} {vdd*0} 
+ {tb-tdr+8.2517n} {vdd*0} {tb-tdr+8.2817n} {vdd*1} 
+ {tb-tdf+17.7850n} {vdd*1} {tb-tdf+17.8150n} {vdd*0} 
+ {tb-tdr+25.6850n} {vdd*0} {tb-tdr+25.7150n} {vdd*1} 
+ {tb-tdf+27.2183n} {vdd*1} {tb-tdf+27.2483n} {vdd*0})
Vdo sdoe 0 pwl(0 {vdd*1} {tb-tdf+3.7850n} {vdd*1} {tb-tdf+3.8150n} {vdd*0} 
+ {tb-tdr+5.0183n} {vdd*0} {tb-tdr+5.0483n} {vdd*1} 
+ {tb-tdf+6.5517n} {vdd*1} {tb-tdf+6.5817n} {vdd*0} 
+ {tb-tdr+7.5850n} {vdd*0} {tb-tdr+7.6150n} {vdd*1} 
+ {tb-tdf+9.3183n} {vdd*1} {tb-tdf+9.3483n} {vdd*0} 
+ {tb-tdr+10.4517n} {vdd*0} {tb-tdr+10.4817n} {vdd*1} 
+ {tb-tdf+19.8850n} {vdd*1} {tb-tdf+19.9150n} {vdd*0} 
+ {tb-tdr+27.5850n} {vdd*0} {tb-tdr+27.6150n} {vdd*1} 
+ {tb-tdf+29.3183n} {vdd*1} {tb-tdf+29.3483n} {vdd*0})
Vee seee 0 pwl(0 {vdd*0} {tb-tdr+4.8850n} {vdd*0} {tb-tdr+4.9150n} {vdd*1} 
+ {tb-tdf+11.5517n} {vdd*1} {tb-tdf+11.5817n} {vdd*0} 
+ {tb-tdr+12.5850n} {vdd*0} {tb-tdr+12.6150n} {vdd*1} 
+ {tb-tdf+14.3183n} {vdd*1} {tb-tdf+14.3483n} {vdd*0} 
+ {tb-tdr+19.2517n} {vdd*0} {tb-tdr+19.2817n} {vdd*1} 
+ {tb-tdf+23.3517n} {vdd*1} {tb-tdf+23.3817n} {vdd*0} 
+ {tb-tdr+27.6517n} {vdd*0} {tb-tdr+27.6817n} {vdd*1} 
+ {tb-tdf+28.7850n} {vdd*1} {tb-tdf+28.8150n} {vdd*0})
Veo seoe 0 pwl(0 {vdd*1} {tb-tdf+5.2517n} {vdd*1} {tb-tdf+5.2817n} {vdd*0} 
+ {tb-tdr+8.1183n} {vdd*0} {tb-tdr+8.1483n} {vdd*1} 
+ {tb-tdf+10.8850n} {vdd*1} {tb-tdf+10.9150n} {vdd*0} 
+ {tb-tdr+13.6517n} {vdd*0} {tb-tdr+13.6817n} {vdd*1} 
+ {tb-tdf+14.7850n} {vdd*1} {tb-tdf+14.8150n} {vdd*0} 
+ {tb-tdr+16.0183n} {vdd*0} {tb-tdr+16.0483n} {vdd*1} 
+ {tb-tdf+17.5517n} {vdd*1} {tb-tdf+17.5817n} {vdd*0} 
+ {tb-tdr+18.5850n} {vdd*0} {tb-tdr+18.6150n} {vdd*1} 
+ {tb-tdf+20.3183n} {vdd*1} {tb-tdf+20.3483n} {vdd*0} 
+ {tb-tdr+21.4517n} {vdd*0} {tb-tdr+21.4817n} {vdd*1} 
+ {tb-tdf+30.8850n} {vdd*1} {tb-tdf+30.9150n} {vdd*0})
Ver sere 0 pwl(0 {vdd*0} {tb-tdr+2.9183n} {vdd*0} {tb-tdr+2.9483n} {vdd*1} 
+ {tb-tdf+5.7850n} {vdd*1} {tb-tdf+5.8150n} {vdd*0} 
+ {tb-tdr+8.5517n} {vdd*0} {tb-tdr+8.5817n} {vdd*1} 
+ {tb-tdf+12.4517n} {vdd*1} {tb-tdf+12.4817n} {vdd*0} 
+ {tb-tdr+13.6850n} {vdd*0} {tb-tdr+13.7150n} {vdd*1} 
+ {tb-tdf+15.2183n} {vdd*1} {tb-tdf+15.2483n} {vdd*0} 
+ {tb-tdr+16.2517n} {vdd*0} {tb-tdr+16.2817n} {vdd*1} 
+ {tb-tdf+17.9850n} {vdd*1} {tb-tdf+18.0150n} {vdd*0} 
+ {tb-tdr+20.3517n} {vdd*0} {tb-tdr+20.3817n} {vdd*1} 
+ {tb-tdf+27.0183n} {vdd*1} {tb-tdf+27.0483n} {vdd*0} 
+ {tb-tdr+28.5517n} {vdd*0} {tb-tdr+28.5817n} {vdd*1} 
+ {tb-tdf+29.5850n} {vdd*1} {tb-tdf+29.6150n} {vdd*0})
* probe driver (first run): its EMF rises at 0.6 ns and falls at 1.2 ns; its load is one rx_dff d pin
* and 10 fF, as a stream's
Vpr spre 0 pwl(0 0 0.585n 0 0.615n {vdd} 1.185n {vdd} 1.215n 0)
.subckt drv e o vdd vss
XN1 m e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 m e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 o m vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2 o m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends drv
xdrde sdee sde vdd 0 drv
xdrdo sdoe sdo vdd 0 drv
xdree seee see vdd 0 drv
xdreo seoe seo vdd 0 drv
xdrer sere ser vdd 0 drv
xdrpr spre spr vdd 0 drv
xprl spr c0 prq prqb vdd 0 rx_dff
Cw_spr spr 0 10f
Cw_sde sde 0 10f
Cw_sdo sdo 0 10f
Cw_see see 0 10f
Cw_seo seo 0 10f
Cw_ser ser 0 10f

* --- device under test
.include $ROOT/spice/rx_clk.sp
.include $ROOT/spice/rx_demux4.sp
xclk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd 0 rx_clk
xdm_de sde c180 c180 ckd d0 d2 d4 d6 vddm 0 rx_demux4
xdm_do sdo c0 c180 ckd d1 d3 d5 d7 vddm 0 rx_demux4
xdm_ee see c270 c270 ckd e0 e2 e4 e6 vddm 0 rx_demux4
xdm_eo seo c90 c270 ckd e1 e3 e5 e7 vddm 0 rx_demux4
xdm_er ser c180 c180 ckd r0 r1 r2 r3 vddm 0 rx_demux4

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

* --- analysis
.options method=gear gminsteps=0
.tran 2p 32n 0 20p

* --- measures
.control
* first run: the loaded buffer delay tb of c0 after its EMF crossing at 1.5 ns
tran 2p 2.2n 0 20p
let vh = v(vdd)[0]/2
let tc0 = -1
let tpr = -1
let tpf = -1
meas tran tc0 when v(c0)=$&vh rise=1 td=1.4e-9
meas tran tpr when v(spr)=$&vh rise=1 td=0.5e-9
meas tran tpf when v(spr)=$&vh fall=1 td=1.1e-9
if tc0 > 0
 if tpr > 0
  if tpf > 0
   let tbv = tc0 - 1.5e-9
   let a2 = tpr - 0.6e-9
   let a3 = tpf - 1.2e-9
   alterparam tb = $&tbv
   alterparam tdr = $&a2
   alterparam tdf = $&a3
   reset
  end
 end
end
run
let vh = v(vdd)[0]/2
let tper = 1.333333e-9
let tstop = 32e-9
let tc1 = -1
meas tran tc1 when v(c0)=$&vh rise=1 td=1.4e-9
let tb2 = tc1 - 1.5e-9
let tbp = 1e12*tb2
echo "tb_ps = $&tbp"

compose bde values 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0
compose bdo values 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
compose bee values 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0
compose beo values 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
compose ber values 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
* ckd edges whose word lies wholly in the bits sent, for every alignment tried (-7..-3)
let nkd = 0
let tkd1 = -1
let tkd2 = -1
let tkd3 = -1
let tkd4 = -1
let tkd5 = -1
let kk1 = -1
let kk2 = -1
let kk3 = -1
let kk4 = -1
let kk5 = -1
let r = 1
while r <= 5
 let tkd = -1
 meas tran tkd when v(ckd)=$&vh rise=$&r td=6e-9
 if tkd > 0
  if tkd + 2.7e-9 < tstop
   let kx = floor((tkd - 1.5e-9 - tb2)/tper + 0.5)
   if kx >= 7
    if kx <= 21
     let nkd = nkd + 1
     if nkd = 1
      let tkd1 = tkd
      let kk1 = kx
     end
     if nkd = 2
      let tkd2 = tkd
      let kk2 = kx
     end
     if nkd = 3
      let tkd3 = tkd
      let kk3 = kx
     end
     if nkd = 4
      let tkd4 = tkd
      let kk4 = kx
     end
     if nkd = 5
      let tkd5 = tkd
      let kk5 = kx
     end
    end
   end
  end
 end
 let r = r + 1
end
let tkdv = vector(5)
let kkv = vector(5)
let tkdv[0] = tkd1
let tkdv[1] = tkd2
let tkdv[2] = tkd3
let tkdv[3] = tkd4
let tkdv[4] = tkd5
let kkv[0] = kk1
let kkv[1] = kk2
let kkv[2] = kk3
let kkv[3] = kk4
let kkv[4] = kk5
* words: errors for each alignment o, all five streams together
let best = 1e6
let bo = 0
let nbits = 0
let o = -7
while o <= -3
 let nerr = 0
 let nc = 0
 let w = 0
 while w < nkd
  let ts = tkdv[w] + 2.6e-9
  let kx = kkv[w]
  let qv = -1
  meas tran qv find v(d0) at=$&ts
  let idx = kx + o + 0
  let nc = nc + 1
  if (qv > vh) ne (bde[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d2) at=$&ts
  let idx = kx + o + 1
  let nc = nc + 1
  if (qv > vh) ne (bde[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d4) at=$&ts
  let idx = kx + o + 2
  let nc = nc + 1
  if (qv > vh) ne (bde[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d6) at=$&ts
  let idx = kx + o + 3
  let nc = nc + 1
  if (qv > vh) ne (bde[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d1) at=$&ts
  let idx = kx + o + 0
  let nc = nc + 1
  if (qv > vh) ne (bdo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d3) at=$&ts
  let idx = kx + o + 1
  let nc = nc + 1
  if (qv > vh) ne (bdo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d5) at=$&ts
  let idx = kx + o + 2
  let nc = nc + 1
  if (qv > vh) ne (bdo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(d7) at=$&ts
  let idx = kx + o + 3
  let nc = nc + 1
  if (qv > vh) ne (bdo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e0) at=$&ts
  let idx = kx + o + 0
  let nc = nc + 1
  if (qv > vh) ne (bee[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e2) at=$&ts
  let idx = kx + o + 1
  let nc = nc + 1
  if (qv > vh) ne (bee[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e4) at=$&ts
  let idx = kx + o + 2
  let nc = nc + 1
  if (qv > vh) ne (bee[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e6) at=$&ts
  let idx = kx + o + 3
  let nc = nc + 1
  if (qv > vh) ne (bee[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e1) at=$&ts
  let idx = kx + o + 0
  let nc = nc + 1
  if (qv > vh) ne (beo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e3) at=$&ts
  let idx = kx + o + 1
  let nc = nc + 1
  if (qv > vh) ne (beo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e5) at=$&ts
  let idx = kx + o + 2
  let nc = nc + 1
  if (qv > vh) ne (beo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(e7) at=$&ts
  let idx = kx + o + 3
  let nc = nc + 1
  if (qv > vh) ne (beo[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(r0) at=$&ts
  let idx = kx + o + 0
  let nc = nc + 1
  if (qv > vh) ne (ber[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(r1) at=$&ts
  let idx = kx + o + 1
  let nc = nc + 1
  if (qv > vh) ne (ber[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(r2) at=$&ts
  let idx = kx + o + 2
  let nc = nc + 1
  if (qv > vh) ne (ber[idx] > 0.5)
   let nerr = nerr + 1
  end
  let qv = -1
  meas tran qv find v(r3) at=$&ts
  let idx = kx + o + 3
  let nc = nc + 1
  if (qv > vh) ne (ber[idx] > 0.5)
   let nerr = nerr + 1
  end
  let w = w + 1
 end
 if nerr < best
  let best = nerr
  let bo = o
  let nbits = nc
 end
 let o = o + 1
end
if nkd >= 3
 echo "demux_align = $&bo"
 echo "demux_wrong_bits = $&best"
 echo "demux_bits = $&nbits"
end
* transfer spacings
let dsmin = 1
let dhmin = 1
let rsmin = 1
let rhmin = 1
let ssmin = 1
let shmin = 1
let qmin = 1
let qmax = -1
let sdmin = 1
let sdmax = -1
let nds = 0
let ndh = 0
let nrs = 0
let nrh = 0
let nss = 0
let nsh = 0
let nq = 0
let nsd = 0
let nck = 0
* ---- de: din sde on ck c180, r on ckr c180, s0..s3 on ckd; its phase c0
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c180)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(sde)=$&vh cross=1 td=$&tlo
   meas tran sb when v(sde)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nds = nds + 1
     if tck - sa < dsmin
      let dsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let ndh = ndh + 1
     if sb - tck < dhmin
      let dhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c180)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(xdm_de.r)=$&vh cross=1 td=$&tlo
   meas tran sb when v(xdm_de.r)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nrs = nrs + 1
     if tck - sa < rsmin
      let rsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let nrh = nrh + 1
     if sb - tck < rhmin
      let rhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tph = -1
  meas tran tph when v(c0)=$&vh rise=$&k td=2e-9
  if tph > 0
   let sb = -1
   meas tran sb when v(sde)=$&vh cross=1 td=$&tph
   if sb > 0
    if sb < tph + tper
     let nsd = nsd + 1
     let dd = sb - tph
     if dd < sdmin
      let sdmin = dd
     end
     if dd > sdmax
      let sdmax = dd
     end
    end
   end
  end
  let k = k + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_de.s0)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_de.s0)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_de.s1)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_de.s1)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_de.s2)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_de.s2)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_de.s3)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_de.s3)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d0)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d2)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d4)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d6)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
* ---- do: din sdo on ck c0, r on ckr c180, s0..s3 on ckd; its phase c180
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c0)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(sdo)=$&vh cross=1 td=$&tlo
   meas tran sb when v(sdo)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nds = nds + 1
     if tck - sa < dsmin
      let dsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let ndh = ndh + 1
     if sb - tck < dhmin
      let dhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c180)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(xdm_do.r)=$&vh cross=1 td=$&tlo
   meas tran sb when v(xdm_do.r)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nrs = nrs + 1
     if tck - sa < rsmin
      let rsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let nrh = nrh + 1
     if sb - tck < rhmin
      let rhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tph = -1
  meas tran tph when v(c180)=$&vh rise=$&k td=2e-9
  if tph > 0
   let sb = -1
   meas tran sb when v(sdo)=$&vh cross=1 td=$&tph
   if sb > 0
    if sb < tph + tper
     let nsd = nsd + 1
     let dd = sb - tph
     if dd < sdmin
      let sdmin = dd
     end
     if dd > sdmax
      let sdmax = dd
     end
    end
   end
  end
  let k = k + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_do.s0)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_do.s0)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_do.s1)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_do.s1)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_do.s2)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_do.s2)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_do.s3)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_do.s3)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d1)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d3)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d5)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(d7)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
* ---- ee: din see on ck c270, r on ckr c270, s0..s3 on ckd; its phase c90
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c270)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(see)=$&vh cross=1 td=$&tlo
   meas tran sb when v(see)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nds = nds + 1
     if tck - sa < dsmin
      let dsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let ndh = ndh + 1
     if sb - tck < dhmin
      let dhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c270)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(xdm_ee.r)=$&vh cross=1 td=$&tlo
   meas tran sb when v(xdm_ee.r)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nrs = nrs + 1
     if tck - sa < rsmin
      let rsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let nrh = nrh + 1
     if sb - tck < rhmin
      let rhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tph = -1
  meas tran tph when v(c90)=$&vh rise=$&k td=2e-9
  if tph > 0
   let sb = -1
   meas tran sb when v(see)=$&vh cross=1 td=$&tph
   if sb > 0
    if sb < tph + tper
     let nsd = nsd + 1
     let dd = sb - tph
     if dd < sdmin
      let sdmin = dd
     end
     if dd > sdmax
      let sdmax = dd
     end
    end
   end
  end
  let k = k + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_ee.s0)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_ee.s0)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_ee.s1)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_ee.s1)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_ee.s2)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_ee.s2)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_ee.s3)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_ee.s3)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e0)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e2)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e4)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e6)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
* ---- eo: din seo on ck c90, r on ckr c270, s0..s3 on ckd; its phase c270
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c90)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(seo)=$&vh cross=1 td=$&tlo
   meas tran sb when v(seo)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nds = nds + 1
     if tck - sa < dsmin
      let dsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let ndh = ndh + 1
     if sb - tck < dhmin
      let dhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c270)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(xdm_eo.r)=$&vh cross=1 td=$&tlo
   meas tran sb when v(xdm_eo.r)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nrs = nrs + 1
     if tck - sa < rsmin
      let rsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let nrh = nrh + 1
     if sb - tck < rhmin
      let rhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tph = -1
  meas tran tph when v(c270)=$&vh rise=$&k td=2e-9
  if tph > 0
   let sb = -1
   meas tran sb when v(seo)=$&vh cross=1 td=$&tph
   if sb > 0
    if sb < tph + tper
     let nsd = nsd + 1
     let dd = sb - tph
     if dd < sdmin
      let sdmin = dd
     end
     if dd > sdmax
      let sdmax = dd
     end
    end
   end
  end
  let k = k + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_eo.s0)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_eo.s0)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_eo.s1)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_eo.s1)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_eo.s2)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_eo.s2)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_eo.s3)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_eo.s3)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e1)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e3)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e5)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(e7)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
* ---- er: din ser on ck c180, r on ckr c180, s0..s3 on ckd; its phase c0
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c180)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(ser)=$&vh cross=1 td=$&tlo
   meas tran sb when v(ser)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nds = nds + 1
     if tck - sa < dsmin
      let dsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let ndh = ndh + 1
     if sb - tck < dhmin
      let dhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tck = -1
  meas tran tck when v(c180)=$&vh rise=$&k td=2e-9
  if tck > 0
   let nck = nck + 1
   let sa = -1
   let sb = -1
   let tlo = tck - tper + 20e-12
   meas tran sa when v(xdm_er.r)=$&vh cross=1 td=$&tlo
   meas tran sb when v(xdm_er.r)=$&vh cross=1 td=$&tck
   if sa > 0
    if sa < tck
     let nrs = nrs + 1
     if tck - sa < rsmin
      let rsmin = tck - sa
     end
    end
   end
   if sb > 0
    if sb < tck + tper
     let nrh = nrh + 1
     if sb - tck < rhmin
      let rhmin = sb - tck
     end
    end
   end
  end
  let k = k + 1
 end
 let k = 1
 while k <= 21
  let tph = -1
  meas tran tph when v(c0)=$&vh rise=$&k td=2e-9
  if tph > 0
   let sb = -1
   meas tran sb when v(ser)=$&vh cross=1 td=$&tph
   if sb > 0
    if sb < tph + tper
     let nsd = nsd + 1
     let dd = sb - tph
     if dd < sdmin
      let sdmin = dd
     end
     if dd > sdmax
      let sdmax = dd
     end
    end
   end
  end
  let k = k + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_er.s0)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_er.s0)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_er.s1)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_er.s1)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_er.s2)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_er.s2)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let sa = -1
  let sb = -1
  let tlo = tck - tper + 20e-12
  meas tran sa when v(xdm_er.s3)=$&vh cross=1 td=$&tlo
  meas tran sb when v(xdm_er.s3)=$&vh cross=1 td=$&tck
  if sa > 0
   if sa < tck
    let nss = nss + 1
    if tck - sa < ssmin
     let ssmin = tck - sa
    end
   end
  end
  if sb > 0
   if sb < tck + tper
    let nsh = nsh + 1
    if sb - tck < shmin
     let shmin = sb - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(r0)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(r1)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(r2)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
 let w = 0
 while w < nkd
  let tck = tkdv[w]
  let qd = -1
  meas tran qd when v(r3)=$&vh cross=1 td=$&tck
  if qd > 0
   if qd < tck + 1e-9
    let nq = nq + 1
    if qd - tck < qmin
     let qmin = qd - tck
    end
    if qd - tck > qmax
     let qmax = qd - tck
    end
   end
  end
  let w = w + 1
 end
* ---- figures
if nck = 210
 if nsd > 10
  let a1 = 1e12*sdmin
  let a2 = 1e12*sdmax
  echo "stream_dly_min_ps = $&a1"
  echo "stream_dly_max_ps = $&a2"
 end
 if nds > 10
  let a1 = 1e12*dsmin
  echo "din_setup_min_ps = $&a1"
 end
 if ndh > 10
  let a1 = 1e12*dhmin
  echo "din_hold_min_ps = $&a1"
 end
 if nrs > 10
  let a1 = 1e12*rsmin
  echo "r_setup_min_ps = $&a1"
 end
 if nrh > 10
  let a1 = 1e12*rhmin
  echo "r_hold_min_ps = $&a1"
 end
end
if nss > 10
 let a1 = 1e12*ssmin
 echo "sr_setup_min_ps = $&a1"
end
if nsh > 10
 let a1 = 1e12*shmin
 echo "sr_hold_min_ps = $&a1"
end
if nq > 10
 let a1 = 1e12*qmin
 let a2 = 1e12*qmax
 echo "q_dly_min_ps = $&a1"
 echo "q_dly_max_ps = $&a2"
end
let im = 1
let tend = tkd1 + 12*tper
meas tran im avg i(vm) from=$&tkd1 to=$&tend
if im < 0.5
 let iua = -1e6*im/5
 echo "demux_ua = $&iua"
end
rusage totcputime
.endc
.end

