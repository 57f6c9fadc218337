clk_ffchain: rx_latch -> rx_mux FF1 -> rx_mux FF2 flip-flop chain in rx_dfe, and rx_c2c into its rx_demux4 input
* Supplies: the two rx_c2c (de do) on vddc (their current is a figure), everything else on vdd.
* The whole of rx_dfe (both summers, taps and DACs at code 0, the two data latches and their six rx_mux
* flip-flop latches, the three rx_sa edge and error samplers, its wire loads) is the device under test, clocked by rx_clk from four 750 MHz
* clock EMFs behind 50 ohm (vdd (1 + tanh(12 sin(2 pi f (t - t0 - n UI/2)))) / 2, 39 ps 10-90 %,
* t0 = 1.5 ns), biased by rx_bias (100 uA into iref; vbn2 and vbn3 to rx_dfe as in spice/rx_lane.sp).
* Each data output of rx_dfe goes through the lane's 10 fF route into one rx_c2c and on (10 fF) into
* the din pin of its rx_demux4 (the retiming rx_dff, on the lane's clock): the real loads of FF1 (even
* summer tap 2, FF2 master, rx_c2c) and of rx_c2c; each CMOS sampler stream (ee eo er) goes through
* 10 fF straight into the din pin of its rx_demux4.
* Stimulus: the CTLE output is a differential EMF around 0.95 V behind 900 ohm a side (the CTLE's
* load resistance), bits 0..39 of PRBS7 (x^7 + x^6 + 1, lanesim/prbs.py, seed 0x2B:
* 0101011111110000001000001100001010001111; the first 28 are checked), +-vd (60 mV) a side, 30 ps
* linear edges 0-100 %; bit j is centred 85 ps after the rising EMF crossing of ck0 (even j) or ck180
* (odd j) at t0 + j UI, i.e. about 90 ps (tt) before the buffered edge that samples it.
* Analysis: 22 ns transient.
* Figures (each printed only when its measures ran):
*   sum_min_mv       smallest |sep - sen| at the even latch's c0 edges (latch input amplitude)
*   ff_errors        wrong bits of FF1 (de, do) and FF2 (even, odd) against the bits sent, out of ff_bits
*   ff1_ckq_min_ps / ff1_ckq_max_ps   c0 (c180) rising vdd/2 to FF1 (dep - den, dop - don) zero crossing, each change
*   ff2_lag_min_ps / ff2_lag_max_ps   FF1 zero crossing to FF2 zero crossing of the same bit (one period)
*   mux_high_v / mux_low_v   FF1 held levels (dep, dop while holding: lowest high, highest low)
*   c2c_tpd_min_ps / c2c_tpd_max_ps  FF1 zero crossing to sde (sdo) at vdd/2, each edge
*   c2c_ddc_ps       mean falling delay - mean rising delay (> 0: high pulses longer)
*   c2c_rise_ps      sde 20-80 % rise time (first rising edge in the window)
*   c2c_ua           supply current of one rx_c2c (mean of the two, de and do, from their own supply)

* --- supplies
Vsup vdd 0 {vdd}
Vcc vddc 0 {vdd}
Iref vdd iref 100u

* --- stimulus
.param ui=666.667p f0=750meg t0=1.5n vd=0.06
bck0 ck0e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0))))}
bck90 ck90e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui/2))))}
bck180 ck180e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui))))}
bck270 ck270e 0 v={vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-3*ui/2))))}
Rck0 ck0e ck0 50
Rck90 ck90e ck90 50
Rck180 ck180e ck180 50
Rck270 ck270e ck270 50
Vdat dd 0 pwl(0 {-vd} 1.9034n {-vd} 1.9334n {vd} 2.5700n {vd} 2.6000n {-vd} 
+ 3.2367n {-vd} 3.2667n {vd} 3.9034n {vd} 3.9334n {-vd} 4.5700n {-vd} 4.6000n {vd} 
+ 9.2367n {vd} 9.2667n {-vd} 13.2367n {-vd} 13.2667n {vd} 13.9034n {vd} 13.9334n {-vd} 
+ 17.2367n {-vd} 17.2667n {vd} 18.5700n {vd} 18.6000n {-vd} 21.2367n {-vd} 21.2667n {vd} 
+ 21.9034n {vd} 21.9334n {-vd} 22.5700n {-vd} 22.6000n {vd} 23.2367n {vd} 23.2667n {-vd} 
+ 25.2367n {-vd} 25.2667n {vd})
bdp dpe 0 v={0.95+v(dd)}
bdn dne 0 v={0.95-v(dd)}
Rdp dpe cp 900
Rdn dne cn 900
Cwcp cp 0 20f
Cwcn cn 0 20f

* --- device under test (levels above the leaf cells)
.include $ROOT/spice/rx_clk.sp
.include $ROOT/spice/rx_tap1.sp
.include $ROOT/spice/rx_dfe.sp
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
xclk ck0 ck90 ck180 ck270 c0 c90 c180 c270 ckd ckw vdd 0 rx_clk
xdfe cp cn c0 c90 c180 c270
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
xc2c_de dep den sde vddc 0 rx_c2c
xc2c_do dop don sdo vddc 0 rx_c2c

* --- load: each rx_c2c drives the din pin of its rx_demux4, which is the d pin of the retiming
* rx_dff (xr) alone; that flip-flop is instantiated on its lane clock (ck), and the rest of the five
* rx_demux4 (shift registers on ckr, parallel-load flip-flops on ckd, 2.9 fF a clk pin, and the
* 5 fF clock spines, from spice/rx_demux4.sp and the rx_dff header) is its clock load as capacitors.
xr_de sde c180 r_de rb_de vdd 0 rx_dff
xr_do sdo c0 r_do rb_do vdd 0 rx_dff
xr_ee ee c270 r_ee rb_ee vdd 0 rx_dff
xr_eo eo c90 r_eo rb_eo vdd 0 rx_dff
xr_er er c180 r_er rb_er vdd 0 rx_dff
Cr_de r_de 0 3.5f
Cr_do r_do 0 3.5f
Cr_ee r_ee 0 3.5f
Cr_eo r_eo 0 3.5f
Cr_er r_er 0 3.5f
* clock pins and spines of the demultiplexers left out: c0 do ck spine 5 fF; c90 eo ck spine 5 fF;
* c180 de, er (ck = ckr: 4 more pins, one 5 fF spine) and do ckr (4 pins, 5 fF): 12 x 2.9 + 15 = 50 fF;
* c270 ee (4 pins, 5 fF) and eo ckr (4 pins, 5 fF): 8 x 2.9 + 10 = 33 fF; ckd 20 pins + 25 fF = 83 fF.
Cdm_c0 c0 0 5f
Cdm_c90 c90 0 5f
Cdm_c180 c180 0 50f
Cdm_c270 c270 0 33f
Cdm_ckd ckd 0 83f
Cw_c0 c0 0 50f
Cw_c90 c90 0 50f
Cw_c180 c180 0 50f
Cw_c270 c270 0 50f
Cw_ckd ckd 0 100f
Cw_ckw ckw 0 70f
Cw_dep dep 0 10f
Cw_den den 0 10f
Cw_dop dop 0 10f
Cw_don don 0 10f
Cw_sde sde 0 10f
Cw_sdo sdo 0 10f
Cw_ee ee 0 10f
Cw_eo eo 0 10f
Cw_er er 0 10f
Cw_vbn2 vbn2 0 40f
Cw_vbn3 vbn3 0 40f

* --- analysis
.options method=gear gminsteps=0
.tran 2p 22n 0 20p

* --- measures
.control
run
let vh = v(vdd)[0]/2
let ui = 666.667e-12
let tstop = 22e-9
compose bits values 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1
let nclk = 0
let nb = 0
let nerr = 0
let ncq = 0
let cqmin = 1
let cqmax = -1
let nlag = 0
let lgmin = 1
let lgmax = -1
let nc2 = 0
let tpmin = 1
let tpmax = -1
let sr = 0
let nr = 0
let sf = 0
let nf = 0
let hi = 10
let lo = -10
let smin = 10
* ---- even path: bit j = 2k + 0 decided at the k+1-th rising c0 after 1.3 ns
let dq = v(dep) - v(den)
let d2 = v(xdfe.f2ep) - v(xdfe.f2en)
let k = 0
let tprev = -1
while k < 14
 let kk = k + 1
 let tk = -1
 meas tran tk when v(c0)=$&vh rise=$&kk td=1.3e-9
 if tk > 0
  let nclk = nclk + 1
  let j = 2*k + 0
  let b = bits[j]
  let ts = tk + 1.1e-9
  if ts < tstop
   let q1 = 0
   meas tran q1 find dq at=$&ts
   let nb = nb + 1
   if (q1 > 0) ne (b > 0.5)
    let nerr = nerr + 1
   end
   let hq = v(dep)
   let lv = 0
   meas tran lv find hq at=$&ts
   if b > 0.5
    if lv < hi
     let hi = lv
    end
   else
    if lv > lo
     let lo = lv
    end
   end
  end
  let ts2 = tk + 1.1e-9 + 2*ui
  if ts2 < tstop
   let q2 = 0
   meas tran q2 find d2 at=$&ts2
   let nb = nb + 1
   if (q2 > 0) ne (b > 0.5)
    let nerr = nerr + 1
   end
  end
  if k > 0
   let bp = bits[j-2]
   if (b > 0.5) ne (bp > 0.5)
    let tq = -1
    meas tran tq when dq=0 cross=1 td=$&tk
    if tq > 0
     let ck = tq - tk
     let ncq = ncq + 1
     if ck < cqmin
      let cqmin = ck
     end
     if ck > cqmax
      let cqmax = ck
     end
     let tq2 = -1
     let tq2s = tk + 2*ui
     meas tran tq2 when d2=0 cross=1 td=$&tq2s
     if tq2 > 0
      let lag = tq2 - tq
      let nlag = nlag + 1
      if lag < lgmin
       let lgmin = lag
      end
      if lag > lgmax
       let lgmax = lag
      end
     end
     let tc = -1
     meas tran tc when v(sde)=$&vh cross=1 td=$&tq
     if tc > 0
      let nc2 = nc2 + 1
      let tp = tc - tq
      if tp < tpmin
       let tpmin = tp
      end
      if tp > tpmax
       let tpmax = tp
      end
      if b > 0.5
       let sr = sr + tp
       let nr = nr + 1
      else
       let sf = sf + tp
       let nf = nf + 1
      end
     end
    end
   end
  end
  if 1 > 0
   let sv = 0
   let sdiff = v(xdfe.sep) - v(xdfe.sen)
   meas tran sv find sdiff at=$&tk
   if abs(sv) < smin
    let smin = abs(sv)
   end
  end
 end
 let k = k + 1
end
* ---- odd path: bit j = 2k + 1 decided at the k+1-th rising c180 after 1.3 ns
let dq = v(dop) - v(don)
let d2 = v(xdfe.f2op) - v(xdfe.f2on)
let k = 0
let tprev = -1
while k < 14
 let kk = k + 1
 let tk = -1
 meas tran tk when v(c180)=$&vh rise=$&kk td=1.3e-9
 if tk > 0
  let nclk = nclk + 1
  let j = 2*k + 1
  let b = bits[j]
  let ts = tk + 1.1e-9
  if ts < tstop
   let q1 = 0
   meas tran q1 find dq at=$&ts
   let nb = nb + 1
   if (q1 > 0) ne (b > 0.5)
    let nerr = nerr + 1
   end
   let hq = v(dop)
   let lv = 0
   meas tran lv find hq at=$&ts
   if b > 0.5
    if lv < hi
     let hi = lv
    end
   else
    if lv > lo
     let lo = lv
    end
   end
  end
  let ts2 = tk + 1.1e-9 + 2*ui
  if ts2 < tstop
   let q2 = 0
   meas tran q2 find d2 at=$&ts2
   let nb = nb + 1
   if (q2 > 0) ne (b > 0.5)
    let nerr = nerr + 1
   end
  end
  if k > 0
   let bp = bits[j-2]
   if (b > 0.5) ne (bp > 0.5)
    let tq = -1
    meas tran tq when dq=0 cross=1 td=$&tk
    if tq > 0
     let ck = tq - tk
     let ncq = ncq + 1
     if ck < cqmin
      let cqmin = ck
     end
     if ck > cqmax
      let cqmax = ck
     end
     let tq2 = -1
     let tq2s = tk + 2*ui
     meas tran tq2 when d2=0 cross=1 td=$&tq2s
     if tq2 > 0
      let lag = tq2 - tq
      let nlag = nlag + 1
      if lag < lgmin
       let lgmin = lag
      end
      if lag > lgmax
       let lgmax = lag
      end
     end
     let tc = -1
     meas tran tc when v(sdo)=$&vh cross=1 td=$&tq
     if tc > 0
      let nc2 = nc2 + 1
      let tp = tc - tq
      if tp < tpmin
       let tpmin = tp
      end
      if tp > tpmax
       let tpmax = tp
      end
      if b > 0.5
       let sr = sr + tp
       let nr = nr + 1
      else
       let sf = sf + tp
       let nf = nf + 1
      end
     end
    end
   end
  end
  if 0 > 0
   let sv = 0
   let sdiff = v(xdfe.sep) - v(xdfe.sen)
   meas tran sv find sdiff at=$&tk
   if abs(sv) < smin
    let smin = abs(sv)
   end
  end
 end
 let k = k + 1
end
* ---- figures
if nclk = 28
 let smv = 1e3*smin
 echo "sum_min_mv = $&smv"
 echo "ff_errors = $&nerr"
 echo "ff_bits = $&nb"
end
if ncq > 5
 let a1 = 1e12*cqmin
 let a2 = 1e12*cqmax
 echo "ff1_ckq_min_ps = $&a1"
 echo "ff1_ckq_max_ps = $&a2"
 echo "ff1_changes = $&ncq"
end
if nlag = ncq
 let a1 = 1e12*lgmin
 let a2 = 1e12*lgmax
 echo "ff2_lag_min_ps = $&a1"
 echo "ff2_lag_max_ps = $&a2"
end
if hi < 9
 if lo > -9
  echo "mux_high_v = $&hi"
  echo "mux_low_v = $&lo"
 end
end
if nc2 = ncq
 if nr > 0
  if nf > 0
   let a1 = 1e12*tpmin
   let a2 = 1e12*tpmax
   let ddc = 1e12*(sf/nf - sr/nr)
   echo "c2c_tpd_min_ps = $&a1"
   echo "c2c_tpd_max_ps = $&a2"
   echo "c2c_ddc_ps = $&ddc"
  end
 end
end
let tr2 = -1
let tr8 = -1
let v2 = 0.2*v(vdd)[0]
let v8 = 0.8*v(vdd)[0]
meas tran tr2 when v(sde)=$&v2 rise=1 td=2e-9
meas tran tr8 when v(sde)=$&v8 rise=1 td=2e-9
if tr2 > 0
 if tr8 > tr2
  let rt = 1e12*(tr8 - tr2)
  echo "c2c_rise_ps = $&rt"
 end
end
let ia = 1
meas tran ia avg i(vcc) from=2.6e-9 to=21.267e-9
if ia < 0.5
 let icc = -1e6*ia/2
 echo "c2c_ua = $&icc"
end
rusage totcputime
.endc
.end
