clk_tails: vds - vdsat of every CML tail of rx_mux (the six in rx_dfe) and the rx_c2c tail drop, slow corner
* Circuit as benches/clk_ffchain.sp: the whole rx_dfe (codes 0) with its lane loads, clocked by rx_clk
* from four 750 MHz clock EMFs behind 50 ohm (vdd (1 + tanh(12 sin(2 pi f (t - t0)))) / 2), biased
* by rx_bias (100 uA into iref; vbn2 summers, vbn3 flip-flops), each data output through 10 fF into
* one rx_c2c and on into its demultiplexer's retiming rx_dff, each CMOS sampler stream (ee eo er, rx_sa)
* through 10 fF into its retiming rx_dff; data PRBS7 (seed 0x2B) at the CTLE output.
* Operating points, from the transient (settled values, 5 clock cycles after the start):
*   tracking: the mux's sel clock high, 0.55 ns after its rising vdd/2 crossing (a pair on);
*   holding:  sel low, 1.20 ns after the rising crossing (b pair on, cross-coupled), just before
*             the next rising edge.
* Figures, in mV, the lowest over cycles 2 to 5 (each printed only when its measures ran):
*   trk_mv_<inst>, hold_mv_<inst>   vds - vdss (PSP's drain saturation voltage) of the tail MT of
*                                   rx_dfe's rx_mux <inst> (xff1e xff1o xf2me xf2se xf2mo xf2so;
*                                   the samplers, rx_sa, have no CML tail)
*   tail_min_mv                     the lowest of all of them
*   c2c_cs_mv                       rx_c2c has no MOS tail (its tail is the rppd RT, self-biased):
*                                   the lowest voltage across RT (node cs) over 2 to 8 ns, both (de do)
* The figures bind at the slow corner (ss, 1.14 V, 105 C); tt and fast are printed as well.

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
.tran 2p 8.2n 0 10p

* --- measures
.control
save all
foreach i xff1e xff1o xf2me xf2se xf2mo xf2so
 save @n.xdfe.{$i}.xmt.nsg13_lv_nmos[vds] @n.xdfe.{$i}.xmt.nsg13_lv_nmos[vdss]
end
run
let vh = v(vdd)[0]/2
let worst = 1e6
let nfig = 0
* mux tails, grouped by the clock on their sel pin
set clk = c0
foreach i xff1e xf2se xf2mo
 set va1 = "@n.xdfe.{$i}.xmt.nsg13_lv_nmos[vds]"
 set va2 = "@n.xdfe.{$i}.xmt.nsg13_lv_nmos[vdss]"
 let vt = 1e3*($va1 - $va2)
 let trk = 1e6
 let hol = 1e6
 let ok = 0
 let m = 2
 while m <= 5
  let tr = -1
  meas tran tr when v($clk)=$&vh rise=$&m
  if tr > 0
   let ta = tr + 0.55e-9
   let tb = tr + 1.2e-9
   let va = 1e6
   let vb = 1e6
   meas tran va find vt at=$&ta
   meas tran vb find vt at=$&tb
   if va < 1e5
    if vb < 1e5
     let ok = ok + 1
     if va < trk
      let trk = va
     end
     if vb < hol
      let hol = vb
     end
    end
   end
  end
  let m = m + 1
 end
 if ok = 4
  echo "trk_mv_$i = $&trk"
  echo "hold_mv_$i = $&hol"
  let nfig = nfig + 1
  if trk < worst
   let worst = trk
  end
  if hol < worst
   let worst = hol
  end
 end
end
set clk = c180
foreach i xff1o xf2me xf2so
 set va1 = "@n.xdfe.{$i}.xmt.nsg13_lv_nmos[vds]"
 set va2 = "@n.xdfe.{$i}.xmt.nsg13_lv_nmos[vdss]"
 let vt = 1e3*($va1 - $va2)
 let trk = 1e6
 let hol = 1e6
 let ok = 0
 let m = 2
 while m <= 5
  let tr = -1
  meas tran tr when v($clk)=$&vh rise=$&m
  if tr > 0
   let ta = tr + 0.55e-9
   let tb = tr + 1.2e-9
   let va = 1e6
   let vb = 1e6
   meas tran va find vt at=$&ta
   meas tran vb find vt at=$&tb
   if va < 1e5
    if vb < 1e5
     let ok = ok + 1
     if va < trk
      let trk = va
     end
     if vb < hol
      let hol = vb
     end
    end
   end
  end
  let m = m + 1
 end
 if ok = 4
  echo "trk_mv_$i = $&trk"
  echo "hold_mv_$i = $&hol"
  let nfig = nfig + 1
  if trk < worst
   let worst = trk
  end
  if hol < worst
   let worst = hol
  end
 end
end
if nfig = 6
 echo "tail_min_mv = $&worst"
end
* rx_c2c: its tail is the rppd RT (no MOS tail); the lowest voltage across RT over 2 to 8 ns
let csw = 1e6
let ncc = 0
foreach i xc2c_de xc2c_do
 let vcs = 1e3*v({$i}.cs)
 let csm = 1e6
 meas tran csm min vcs from=2e-9 to=8e-9
 if csm < 1e5
  let ncc = ncc + 1
  if csm < csw
   let csw = csm
  end
 end
end
if ncc = 2
 echo "c2c_cs_mv = $&csw"
end
rusage totcputime
.endc
.end
