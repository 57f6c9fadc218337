blk_errth: the error sampler's decision level against its threshold code, in the whole rx_dfe (.op, .tran)
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref.
* Stimulus: the summer inputs cp cn from two sources through 540 ohm (the CTLE's output resistance)
*   around the CTLE's output common mode (an idle rx_term + rx_ctle replica sets it), plus the
*   lane's 20 fF wire a side; the differential input vid (a dc source, changed by `alter` during the
*   run) is added symmetrically. One value per clock period (2 UI): the periods alternate between a
*   data 0 (vid = -120 mV, far below the error latch's threshold) and a trial value of the search,
*   as the error sampler sees in data mode (mostly large negative inputs, the data-1 samples near its
*   threshold); every trial thus follows a 0 decision of the error latch.
* Clocks: four 750 MHz EMFs vdd (1 + tanh(12 sin(2 pi (t - t50) / 2 UI))) / 2 (39 ps 10-90 %) behind
*   50 ohm, as in benches/lane.py, into rx_clkbuf and 50 fF of lane wire each; c0's source rises
*   (50 %) at t50 = 0.5 UI + 2k UI in period k, c90 c180 c270 0.5, 1 and 1.5 UI later.
* Codes: th = 16 (sign 0), all others 0, each pin through 1 kohm.
* Device under test: rx_dfe: the error sampler (xler, rx_sa on c0) reads the even summer through the threshold
*   resistors; beside it the even data latch, the c270 edge latch and every flip-flop run as in the lane.
* Load: each data output of rx_dfe through 10 fF into one rx_c2c; each sampler stream (ee eo er,
*   CMOS) through 10 fF into the din pin of its rx_demux4 (the retiming rx_dff on the lane's phase).
* Analysis: .op (the DAC path's static threshold), then one .tran (5 ps maximum step), paused at
*   every read and resumed by the .control loop.
* Search: bisection on vid over -400 .. +400 mV (the summer's output limit is about +-300 to +-320 mV,
*   benches/blk_sum_dc.sp, so the window holds every decision level the threshold DAC can set: 225 to
*   256 mV at code 63, benches/blk_dac.sp), 13 trials (bracket 0.1 mV at the input). A decision is the
*   sign of v(xdfe.xler.op) - v(xdfe.xler.on), the error sampler's (rx_sa) regenerating nodes, read
*   1.1 UI after c0's source edge (its clock still high: the comparator holds its decision there; the
*   CMOS output er follows through the set-reset latch); at the trial's c0 edge (buffered c0 rising through vdd/2, a .meas checked to lie inside
*   the period) x = v(sep) - v(sen) and h = v(thp) - v(thn) are read. The first period is warm-up;
*   every data-0 period must decide 0.
* Figures (mV):
*   err_th_dc_mv: x - h at the operating point (the DAC path's static threshold, I x 2.7 kohm; equal to
*     dac_th_16_mv of benches/blk_dac.sp);
*   err_flip_mv: x at the flip (midpoint of the x read at the highest trial deciding 0 and at the
*     lowest deciding 1); err_excess_mv = err_flip_mv - err_th_dc_mv (the decision level's excess);
*   err_latch_in_mv: h there (what the error latch itself needs at its input at the edge);
*   err_static_mv: x - h there (the DAC path's threshold at the instant); err_bracket_mv: the two x
*   reads' difference; err_read_min_mv: the smallest |latch output| read for a decision.
* Checks: every read at its stop instant, every .meas of an edge inside its period, every data-0
*   period deciding 0, a 0 and a 1 among the trials (the flip inside the window) with the 1 above
*   the 0. Any failure prints "blk_errth.sp: VOID ...", no figure, and ends in a deliberately failed
*   measure (err_void) that the next line uses, so that the run is void.
* Results (this deck, `signoff sim signoff/lane.toml blk_errth --corner X`, rx_dfe with the extracted
*   rx_tap1 and the rx_sa error sampler, 2026-12-20), tt / slow / fast:
*   err_th_dc_mv 62.61 / 57.58 / 65.91 (blk_dac.sp's dac_th_16_mv: 62.4 / 57.5 / 65.5);
*   err_flip_mv 62.84 / 57.79 / 66.09; err_excess_mv +0.23 / +0.21 / +0.18;
*   err_latch_in_mv -2.69 / -3.47 / -2.17; err_static_mv 65.53 / 61.26 / 68.26 (2.92 / 3.68 / 2.35 mV
*   above err_th_dc_mv); err_bracket_mv 0.090 / 0.084 / 0.093; err_read_min_mv 1104 / 16 / 1260.
*   The threshold path still lags at the edge (thp thn behind sep sen through 2.7 kohm after the data
*   0 -> 1 step: err_static_mv about 3 mV above the static threshold), and thp - thn at the c0
*   crossing is 2.2 to 3.5 mV below zero at the flip: the two nearly cancel. Likely (not established
*   by a dedicated run): rx_sa decides about 30 ps after its clock crossing (its effective sampling
*   instant in the model's latch deck, benches/model_blocks/latch.sp: +24 / +33 ps at tt for the edge
*   samplers, the same cell), while thp - thn is still rising, so what it needs at the crossing is
*   below zero by about that rise; its kick, which decays within 0.5 UI (benches/blk_sa.sp), no
*   longer carries over to the next edge.
*   With the former pseudo-CML error latch (rx_latch + rx_mux slave): err_flip_mv 75.62 / 63.79 /
*   78.71, err_excess_mv +13.01 / +6.21 / +12.80, err_latch_in_mv +0.07 / -1.92 / +1.17,
*   err_static_mv 75.55 / 65.71 / 77.54 (failure note "error sampler decides above its threshold
*   code").
*   With the present rx_sa (its set-reset latch with its own drivers on each node, the regenerating
*   pair twice as wide) and the extracted rx_tap1 of the lean data latch, slow only (`signoff sim
*   signoff/lane.toml blk_errth --corner slow`, 2026-12-20): err_th_dc_mv 57.58, err_flip_mv 57.71,
*   err_excess_mv +0.13, err_latch_in_mv -3.15, err_static_mv 60.86, err_bracket_mv 0.082,
*   err_read_min_mv 207; tt and fast not rerun.
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
.csparam vddv={vdd}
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
Vid vid 0 dc -0.12
Esp sp 0 vol='(v(rcp)+v(rcn))/2 + v(vid)/2'
Esn sn 0 vol='(v(rcp)+v(rcn))/2 - v(vid)/2'
Rsp sp cp 540
Rsn sn cn 540
Cwcp cp 0 20f
Cwcn cn 0 20f
Bc0 c0s 0 v={vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-3.33333333333e-10))))
Rc0 c0s c0i 50
xc0b c0i c0 vdd 0 rx_clkbuf
Cwc0 c0 0 50f
Bc90 c90s 0 v={vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-6.66666666667e-10))))
Rc90 c90s c90i 50
xc90b c90i c90 vdd 0 rx_clkbuf
Cwc90 c90 0 50f
Bc180 c180s 0 v={vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.0e-9))))
Rc180 c180s c180i 50
xc180b c180i c180 vdd 0 rx_clkbuf
Cwc180 c180 0 50f
Bc270 c270s 0 v={vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.33333333333e-9))))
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
let ui = 666.666666667e-12
let half = vddv/2
let vpre = -0.12
let ntr = 13
let kmax = 2*ntr + 1
* first read: period 0, 1.1 UI after c0's source edge
let tstop = 1.6*ui
* the DAC path's static threshold at the operating point
op
let thdc = ((v(xdfe.sep) - v(xdfe.sen)) - (v(xdfe.thp) - v(xdfe.thn)))*1e3
set thdcs = "$&thdc"
stop when time > $&tstop
tran 2p 40n 0 5p
* ---------------------------------------------------------------- state (in the transient's plot)
let k = 0
let lo = -0.4
let hi = 0.4
let vt = 0
let seen0 = 0
let seen1 = 0
let xlo = 0
let xhi = 0
let hlo = 0
let hhi = 0
let bad = 0
let rmin = 10
let ntri = 0
while k le kmax
  let n = length(time)
  let tl = time[n-1]
  if (tl lt tstop - 1e-12) | (tl gt tstop + 40e-12)
    echo "blk_errth.sp: VOID, the read of period $&k found the simulation at $&tl s (stop $&tstop s)"
    let bad = 1
    break
  end
  let r = v(xdfe.xler.op)[n-1] - v(xdfe.xler.on)[n-1]
  let d = r gt 0
  let ts = (0.5 + 2*k)*ui
  let tfrom = ts - 0.2*ui
  let tcx = -1
  meas tran tcx when v(c0)=$&half rise=1 from=$&tfrom to=$&tl
  if (tcx lt tfrom) | (tcx gt tl)
    echo "blk_errth.sp: VOID, no c0 edge found in period $&k"
    let bad = 1
    break
  end
  let trial = (k ge 3) & ((k - 2*floor(k/2)) eq 1)
  if k ge 1
    if abs(r) lt rmin
      let rmin = abs(r)
    end
  end
  if trial
    let xw = v(xdfe.sep) - v(xdfe.sen)
    let hw = v(xdfe.thp) - v(xdfe.thn)
    meas tran xv find xw at=$&tcx
    meas tran hv find hw at=$&tcx
    let ntri = ntri + 1
    let vtmv = vt*1e3
    let xvmv = xv*1e3
    let rmv = r*1e3
    echo "blk_errth.sp: trial $&ntri input $&vtmv mV, summer $&xvmv mV at the edge, decision $&d ($&rmv mV)"
    if d
      let hi = vt
      let xhi = xv
      let hhi = hv
      let seen1 = 1
    else
      let lo = vt
      let xlo = xv
      let hlo = hv
      let seen0 = 1
    end
  else
    if (k ge 1) & d
      echo "blk_errth.sp: VOID, the data-0 period $&k decided 1"
      let bad = 1
      break
    end
  end
  if k eq kmax
    break
  end
  * input of period k + 1
  let kn = k + 1
  if (kn ge 3) & ((kn - 2*floor(kn/2)) eq 1)
    let vt = (lo + hi)/2
    let vn = vt
  else
    let vn = vpre
  end
  alter vid dc = vn
  let k = kn
  let tstop = (1.6 + 2*k)*ui
  delete all
  stop when time > $&tstop
  resume
end
if bad eq 0
  if (seen0 eq 0) | (seen1 eq 0)
    echo "blk_errth.sp: VOID, no flip inside the window (a 0 seen: $&seen0, a 1 seen: $&seen1)"
    let bad = 1
  end
end
if bad eq 0
  if xhi le xlo
    echo "blk_errth.sp: VOID, the trial deciding 1 lies below the trial deciding 0"
    let bad = 1
  end
end
if bad eq 0
  let fx = (xlo + xhi)/2*1e3
  let fh = (hlo + hhi)/2*1e3
  let fs = fx - fh
  let fe = fx - $thdcs
  let fb = (xhi - xlo)*1e3
  let rmn = rmin*1e3
  echo "err_th_dc_mv = $thdcs"
  echo "err_flip_mv = $&fx"
  echo "err_excess_mv = $&fe"
  echo "err_latch_in_mv = $&fh"
  echo "err_static_mv = $&fs"
  echo "err_bracket_mv = $&fb"
  echo "err_read_min_mv = $&rmn"
else
  * void the run: a measure that cannot succeed, used by the next line
  meas tran err_void when v(c0)=-1
  let errv = err_void
end
.endc
.end
