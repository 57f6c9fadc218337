clk_dff: rx_dff setup, hold, clock-to-q, clk pin capacitance and dynamic storage time
* Supplies: one vdd, from the corner.
* Stimulus and load, run A (setup, hold, clock-to-q; run2 = 0):
*   clk: a 750 MHz EMF behind 50 ohm (vdd (1 + tanh(12 sin(2 pi f (t - t0)))) / 2, as benches/lane.py)
*   into rx_clkbuf, whose output carries the six test flip-flops, their six load flip-flops (12 clk
*   pins) and 115 fF, about 150 fF in all (a phase of the lane carries more; rx_clkbuf's edge then);
*   d of each test flip-flop: an EMF (30 ps linear edges) into an inverter of the size of rx_dff's
*   own q stage (nfet 0.5 um / pfet 1 um, L = 0.25 um), i.e. the previous rx_dff's q;
*   q: the d pin of a load rx_dff on the same clock and 2 fF; qb: 4 fF (as in rx_clk).
*   d toggles once per clock period; test n of flip-flop c (cycle m = 0..17; d rises in even m, falls
*   in odd m) places its d change x = -40 + 3 (9 c + m/2) ps (integer division; -40 to +119 ps) before
*   the clk edge, i.e. 54 offsets for each polarity. x is measured on the waveforms: d at vdd/2 to clk
*   (at the test flip-flop's pin) at vdd/2; the clock delay tb (EMF to clk pin) and the inverter
*   delays tdr/tdf (probe inverter of the same load) come from a first 2.2 ns run.
*   A test captures "new" when q at clk + 0.6 ns is the new d, "old" when it is the old d.
* Run B (storage; run2 = 1, the clocks of run A stopped): one more rx_dff (xs, with its q load) on
*   its own rx_clkbuf from a PWL EMF. d = 0, clk high from 10 to 20 ns (s = 1, q = 0); clk low, d
*   rises at 25 ns: the slave stores s = 1 with mb = 0 opposite to it until clk rises at 2.03 us
*   (q must stay 0); then q = 1, m stores 1, d falls at 2.04 us and stays 0, opposite to the master,
*   until 4.04 us (q must stay 1).
* Figures (printed only when their measures ran):
*   setup_drise_ps / setup_dfall_ps     smallest x from which on every larger x captures new
*   setup10_drise_ps / setup10_dfall_ps the same, with clk to q within 110 % of its value at x = 119 ps
*   hold_drise_ps / hold_dfall_ps       smallest h (= -x) from which on every later d change keeps old
*   ckq_qrise_ps / ckq_qfall_ps         clk vdd/2 to q vdd/2 at x = 119 ps (q rising / falling)
*   clk_pin_ff                          charge into one clk pin over a rising edge / vdd
*   store_m_droop_mv / store_s_droop_mv master / slave storage node change over 2.667 ns (half a
*                                       ckd period, the longest a lane flip-flop holds) with d opposite
*   store_m_end_v / store_s_end_v       the stored node at the end of its 2 us
*   store_s_ok_ns / store_m_ok_ns       time q stays right in each test (2005 / 2000 ns: no failure)
*   store_ok_ns, storage_margin         the shorter of the two, and it / 2.667 ns
* The storage figures bind at the hot end of the corners (slow, 105 C); tt and fast print them too.

* --- supplies
Vsup vdd 0 {vdd}

* --- stimulus
.param ui=666.667p f0=750meg t0=1.5n tb=0.17n tdr=0.03n tdf=0.03n run2=0
bck cke 0 v={(1-run2)*vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0))))}
Rck cke ck 50
Vd0 de0 0 pwl(0 {vdd*(1-run2)} {tb-tdr+2.8583n} {vdd*(1-run2)} {tb-tdr+2.8883n} 0 
+ {tb-tdf+4.1917n} 0 {tb-tdf+4.2217n} {vdd*(1-run2)} 
+ {tb-tdr+5.5220n} {vdd*(1-run2)} {tb-tdr+5.5520n} 0 
+ {tb-tdf+6.8553n} 0 {tb-tdf+6.8853n} {vdd*(1-run2)} 
+ {tb-tdr+8.1857n} {vdd*(1-run2)} {tb-tdr+8.2157n} 0 
+ {tb-tdf+9.5190n} 0 {tb-tdf+9.5490n} {vdd*(1-run2)} 
+ {tb-tdr+10.8493n} {vdd*(1-run2)} {tb-tdr+10.8793n} 0 
+ {tb-tdf+12.1827n} 0 {tb-tdf+12.2127n} {vdd*(1-run2)} 
+ {tb-tdr+13.5130n} {vdd*(1-run2)} {tb-tdr+13.5430n} 0 
+ {tb-tdf+14.8463n} 0 {tb-tdf+14.8763n} {vdd*(1-run2)} 
+ {tb-tdr+16.1767n} {vdd*(1-run2)} {tb-tdr+16.2067n} 0 
+ {tb-tdf+17.5100n} 0 {tb-tdf+17.5400n} {vdd*(1-run2)} 
+ {tb-tdr+18.8403n} {vdd*(1-run2)} {tb-tdr+18.8703n} 0 
+ {tb-tdf+20.1737n} 0 {tb-tdf+20.2037n} {vdd*(1-run2)} 
+ {tb-tdr+21.5040n} {vdd*(1-run2)} {tb-tdr+21.5340n} 0 
+ {tb-tdf+22.8373n} 0 {tb-tdf+22.8673n} {vdd*(1-run2)} 
+ {tb-tdr+24.1677n} {vdd*(1-run2)} {tb-tdr+24.1977n} 0 
+ {tb-tdf+25.5010n} 0 {tb-tdf+25.5310n} {vdd*(1-run2)})
Vd1 de1 0 pwl(0 {vdd*(1-run2)} {tb-tdr+2.8313n} {vdd*(1-run2)} {tb-tdr+2.8613n} 0 
+ {tb-tdf+4.1647n} 0 {tb-tdf+4.1947n} {vdd*(1-run2)} 
+ {tb-tdr+5.4950n} {vdd*(1-run2)} {tb-tdr+5.5250n} 0 
+ {tb-tdf+6.8283n} 0 {tb-tdf+6.8583n} {vdd*(1-run2)} 
+ {tb-tdr+8.1587n} {vdd*(1-run2)} {tb-tdr+8.1887n} 0 
+ {tb-tdf+9.4920n} 0 {tb-tdf+9.5220n} {vdd*(1-run2)} 
+ {tb-tdr+10.8223n} {vdd*(1-run2)} {tb-tdr+10.8523n} 0 
+ {tb-tdf+12.1557n} 0 {tb-tdf+12.1857n} {vdd*(1-run2)} 
+ {tb-tdr+13.4860n} {vdd*(1-run2)} {tb-tdr+13.5160n} 0 
+ {tb-tdf+14.8193n} 0 {tb-tdf+14.8493n} {vdd*(1-run2)} 
+ {tb-tdr+16.1497n} {vdd*(1-run2)} {tb-tdr+16.1797n} 0 
+ {tb-tdf+17.4830n} 0 {tb-tdf+17.5130n} {vdd*(1-run2)} 
+ {tb-tdr+18.8133n} {vdd*(1-run2)} {tb-tdr+18.8433n} 0 
+ {tb-tdf+20.1467n} 0 {tb-tdf+20.1767n} {vdd*(1-run2)} 
+ {tb-tdr+21.4770n} {vdd*(1-run2)} {tb-tdr+21.5070n} 0 
+ {tb-tdf+22.8103n} 0 {tb-tdf+22.8403n} {vdd*(1-run2)} 
+ {tb-tdr+24.1407n} {vdd*(1-run2)} {tb-tdr+24.1707n} 0 
+ {tb-tdf+25.4740n} 0 {tb-tdf+25.5040n} {vdd*(1-run2)})
Vd2 de2 0 pwl(0 {vdd*(1-run2)} {tb-tdr+2.8043n} {vdd*(1-run2)} {tb-tdr+2.8343n} 0 
+ {tb-tdf+4.1377n} 0 {tb-tdf+4.1677n} {vdd*(1-run2)} 
+ {tb-tdr+5.4680n} {vdd*(1-run2)} {tb-tdr+5.4980n} 0 
+ {tb-tdf+6.8013n} 0 {tb-tdf+6.8313n} {vdd*(1-run2)} 
+ {tb-tdr+8.1317n} {vdd*(1-run2)} {tb-tdr+8.1617n} 0 
+ {tb-tdf+9.4650n} 0 {tb-tdf+9.4950n} {vdd*(1-run2)} 
+ {tb-tdr+10.7953n} {vdd*(1-run2)} {tb-tdr+10.8253n} 0 
+ {tb-tdf+12.1287n} 0 {tb-tdf+12.1587n} {vdd*(1-run2)} 
+ {tb-tdr+13.4590n} {vdd*(1-run2)} {tb-tdr+13.4890n} 0 
+ {tb-tdf+14.7923n} 0 {tb-tdf+14.8223n} {vdd*(1-run2)} 
+ {tb-tdr+16.1227n} {vdd*(1-run2)} {tb-tdr+16.1527n} 0 
+ {tb-tdf+17.4560n} 0 {tb-tdf+17.4860n} {vdd*(1-run2)} 
+ {tb-tdr+18.7863n} {vdd*(1-run2)} {tb-tdr+18.8163n} 0 
+ {tb-tdf+20.1197n} 0 {tb-tdf+20.1497n} {vdd*(1-run2)} 
+ {tb-tdr+21.4500n} {vdd*(1-run2)} {tb-tdr+21.4800n} 0 
+ {tb-tdf+22.7833n} 0 {tb-tdf+22.8133n} {vdd*(1-run2)} 
+ {tb-tdr+24.1137n} {vdd*(1-run2)} {tb-tdr+24.1437n} 0 
+ {tb-tdf+25.4470n} 0 {tb-tdf+25.4770n} {vdd*(1-run2)})
Vd3 de3 0 pwl(0 {vdd*(1-run2)} {tb-tdr+2.7773n} {vdd*(1-run2)} {tb-tdr+2.8073n} 0 
+ {tb-tdf+4.1107n} 0 {tb-tdf+4.1407n} {vdd*(1-run2)} 
+ {tb-tdr+5.4410n} {vdd*(1-run2)} {tb-tdr+5.4710n} 0 
+ {tb-tdf+6.7743n} 0 {tb-tdf+6.8043n} {vdd*(1-run2)} 
+ {tb-tdr+8.1047n} {vdd*(1-run2)} {tb-tdr+8.1347n} 0 
+ {tb-tdf+9.4380n} 0 {tb-tdf+9.4680n} {vdd*(1-run2)} 
+ {tb-tdr+10.7683n} {vdd*(1-run2)} {tb-tdr+10.7983n} 0 
+ {tb-tdf+12.1017n} 0 {tb-tdf+12.1317n} {vdd*(1-run2)} 
+ {tb-tdr+13.4320n} {vdd*(1-run2)} {tb-tdr+13.4620n} 0 
+ {tb-tdf+14.7653n} 0 {tb-tdf+14.7953n} {vdd*(1-run2)} 
+ {tb-tdr+16.0957n} {vdd*(1-run2)} {tb-tdr+16.1257n} 0 
+ {tb-tdf+17.4290n} 0 {tb-tdf+17.4590n} {vdd*(1-run2)} 
+ {tb-tdr+18.7593n} {vdd*(1-run2)} {tb-tdr+18.7893n} 0 
+ {tb-tdf+20.0927n} 0 {tb-tdf+20.1227n} {vdd*(1-run2)} 
+ {tb-tdr+21.4230n} {vdd*(1-run2)} {tb-tdr+21.4530n} 0 
+ {tb-tdf+22.7563n} 0 {tb-tdf+22.7863n} {vdd*(1-run2)} 
+ {tb-tdr+24.0867n} {vdd*(1-run2)} {tb-tdr+24.1167n} 0 
+ {tb-tdf+25.4200n} 0 {tb-tdf+25.4500n} {vdd*(1-run2)})
Vd4 de4 0 pwl(0 {vdd*(1-run2)} {tb-tdr+2.7503n} {vdd*(1-run2)} {tb-tdr+2.7803n} 0 
+ {tb-tdf+4.0837n} 0 {tb-tdf+4.1137n} {vdd*(1-run2)} 
+ {tb-tdr+5.4140n} {vdd*(1-run2)} {tb-tdr+5.4440n} 0 
+ {tb-tdf+6.7473n} 0 {tb-tdf+6.7773n} {vdd*(1-run2)} 
+ {tb-tdr+8.0777n} {vdd*(1-run2)} {tb-tdr+8.1077n} 0 
+ {tb-tdf+9.4110n} 0 {tb-tdf+9.4410n} {vdd*(1-run2)} 
+ {tb-tdr+10.7413n} {vdd*(1-run2)} {tb-tdr+10.7713n} 0 
+ {tb-tdf+12.0747n} 0 {tb-tdf+12.1047n} {vdd*(1-run2)} 
+ {tb-tdr+13.4050n} {vdd*(1-run2)} {tb-tdr+13.4350n} 0 
+ {tb-tdf+14.7383n} 0 {tb-tdf+14.7683n} {vdd*(1-run2)} 
+ {tb-tdr+16.0687n} {vdd*(1-run2)} {tb-tdr+16.0987n} 0 
+ {tb-tdf+17.4020n} 0 {tb-tdf+17.4320n} {vdd*(1-run2)} 
+ {tb-tdr+18.7323n} {vdd*(1-run2)} {tb-tdr+18.7623n} 0 
+ {tb-tdf+20.0657n} 0 {tb-tdf+20.0957n} {vdd*(1-run2)} 
+ {tb-tdr+21.3960n} {vdd*(1-run2)} {tb-tdr+21.4260n} 0 
+ {tb-tdf+22.7293n} 0 {tb-tdf+22.7593n} {vdd*(1-run2)} 
+ {tb-tdr+24.0597n} {vdd*(1-run2)} {tb-tdr+24.0897n} 0 
+ {tb-tdf+25.3930n} 0 {tb-tdf+25.4230n} {vdd*(1-run2)})
Vd5 de5 0 pwl(0 {vdd*(1-run2)} {tb-tdr+2.7233n} {vdd*(1-run2)} {tb-tdr+2.7533n} 0 
+ {tb-tdf+4.0567n} 0 {tb-tdf+4.0867n} {vdd*(1-run2)} 
+ {tb-tdr+5.3870n} {vdd*(1-run2)} {tb-tdr+5.4170n} 0 
+ {tb-tdf+6.7203n} 0 {tb-tdf+6.7503n} {vdd*(1-run2)} 
+ {tb-tdr+8.0507n} {vdd*(1-run2)} {tb-tdr+8.0807n} 0 
+ {tb-tdf+9.3840n} 0 {tb-tdf+9.4140n} {vdd*(1-run2)} 
+ {tb-tdr+10.7143n} {vdd*(1-run2)} {tb-tdr+10.7443n} 0 
+ {tb-tdf+12.0477n} 0 {tb-tdf+12.0777n} {vdd*(1-run2)} 
+ {tb-tdr+13.3780n} {vdd*(1-run2)} {tb-tdr+13.4080n} 0 
+ {tb-tdf+14.7113n} 0 {tb-tdf+14.7413n} {vdd*(1-run2)} 
+ {tb-tdr+16.0417n} {vdd*(1-run2)} {tb-tdr+16.0717n} 0 
+ {tb-tdf+17.3750n} 0 {tb-tdf+17.4050n} {vdd*(1-run2)} 
+ {tb-tdr+18.7053n} {vdd*(1-run2)} {tb-tdr+18.7353n} 0 
+ {tb-tdf+20.0387n} 0 {tb-tdf+20.0687n} {vdd*(1-run2)} 
+ {tb-tdr+21.3690n} {vdd*(1-run2)} {tb-tdr+21.3990n} 0 
+ {tb-tdf+22.7023n} 0 {tb-tdf+22.7323n} {vdd*(1-run2)} 
+ {tb-tdr+24.0327n} {vdd*(1-run2)} {tb-tdr+24.0627n} 0 
+ {tb-tdf+25.3660n} 0 {tb-tdf+25.3960n} {vdd*(1-run2)})
* probe inverter (run A's first run): its EMF falls at 0.6 ns and rises at 1.2 ns
Vpr dpe 0 pwl(0 {vdd*(1-run2)} 0.585n {vdd*(1-run2)} 0.615n 0 1.185n 0 1.215n {vdd*(1-run2)})
* run B: clk EMF and d EMF of the storage flip-flop
Vsc sce 0 pwl(0 0 9.975n 0 10.025n {vdd*run2} 19.975n {vdd*run2} 20.025n 0 2029.975n 0 2030.025n {vdd*run2})
Vsd sde 0 pwl(0 {vdd*run2} 24.985n {vdd*run2} 25.015n 0 2039.985n 0 2040.015n {vdd*run2})
.subckt inv a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP y a vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends inv
xi0 de0 d0 vdd 0 inv
xi1 de1 d1 vdd 0 inv
xi2 de2 d2 vdd 0 inv
xi3 de3 d3 vdd 0 inv
xi4 de4 d4 vdd 0 inv
xi5 de5 d5 vdd 0 inv
xip dpe dp vdd 0 inv
xis sde sd vdd 0 inv

* --- device under test
xbuf ck clk vdd 0 rx_clkbuf
x0 d0 clk q0 qb0 vdd 0 rx_dff
x1 d1 clk q1 qb1 vdd 0 rx_dff
x2 d2 clk q2 qb2 vdd 0 rx_dff
x3 d3 clk q3 qb3 vdd 0 rx_dff
x4 d4 clk q4 qb4 vdd 0 rx_dff
x5 d5 clk q5 qb5 vdd 0 rx_dff
Vcm clk clkm 0
xcm dp clkm qm qbm vdd 0 rx_dff
xsbuf sce sclk vdd 0 rx_clkbuf
xs sd sclk qs qbs vdd 0 rx_dff

* --- load
xl0 q0 clk ql0 qbl0 vdd 0 rx_dff
Cq0 q0 0 2f
Cqb0 qb0 0 4f
xl1 q1 clk ql1 qbl1 vdd 0 rx_dff
Cq1 q1 0 2f
Cqb1 qb1 0 4f
xl2 q2 clk ql2 qbl2 vdd 0 rx_dff
Cq2 q2 0 2f
Cqb2 qb2 0 4f
xl3 q3 clk ql3 qbl3 vdd 0 rx_dff
Cq3 q3 0 2f
Cqb3 qb3 0 4f
xl4 q4 clk ql4 qbl4 vdd 0 rx_dff
Cq4 q4 0 2f
Cqb4 qb4 0 4f
xl5 q5 clk ql5 qbl5 vdd 0 rx_dff
Cq5 q5 0 2f
Cqb5 qb5 0 4f
Cqm qm 0 2f
Cqbm qbm 0 4f
xls qs sclk qls qbls vdd 0 rx_dff
Cqs qs 0 2f
Cqbs qbs 0 4f
Cclk clk 0 115f
Csclk sclk 0 20f

* --- analysis
.options method=gear gminsteps=0
.tran 2p 27n 0 20p

* --- measures
.control
* run A, first part: clock delay to the pin and the probe inverter's delays
tran 2p 2.2n 0 20p
let vh = v(vdd)[0]/2
let tk = -1
let tpr = -1
let tpf = -1
meas tran tk when v(clk)=$&vh rise=1 td=1.4e-9
meas tran tpr when v(dp)=$&vh rise=1 td=0.5e-9
meas tran tpf when v(dp)=$&vh fall=1 td=1.1e-9
if tk > 0
 if tpr > 0
  if tpf > 0
   let a1 = tk - 1.5e-9
   let a2 = tpr - 0.6e-9
   let a3 = tpf - 1.2e-9
   alterparam tb = $&a1
   alterparam tdr = $&a2
   alterparam tdf = $&a3
   reset
  end
 end
end
tran 2p 27n 0 20p
let vh = v(vdd)[0]/2
let vd8 = 0.8*v(vdd)[0]
let vd2 = 0.2*v(vdd)[0]
let tper = 1.333333e-9
let nt = 0
* clk pin charge over the rising edge of cycle 8 (through Vcm into the monitor flip-flop)
let te8 = 1.5e-9 + 9*tper
let tq1 = te8 - 0.3e-9
let tq2 = te8 + 0.5e-9
let qin = 1
meas tran qin integ i(vcm) from=$&tq1 to=$&tq2
if qin < 0.5
 let cf = 1e15*qin/v(vdd)[0]
 echo "clk_pin_ff = $&cf"
end
* ---- d rising: setup (from the largest x down), clock-to-q at the largest x
let alln = 1
let alln10 = 1
let su = 1
let su10 = 1
let cq0 = -1
let ntp = 0
let j = 8
while j >= 0
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d5)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q5) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q5) at=$&tb0
 let tq = -1
 meas tran tq when v(q5)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv gt vd8
   let chg = qb0 lt vd2
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d4)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q4) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q4) at=$&tb0
 let tq = -1
 meas tran tq when v(q4)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv gt vd8
   let chg = qb0 lt vd2
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d3)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q3) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q3) at=$&tb0
 let tq = -1
 meas tran tq when v(q3)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv gt vd8
   let chg = qb0 lt vd2
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d2)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q2) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q2) at=$&tb0
 let tq = -1
 meas tran tq when v(q2)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv gt vd8
   let chg = qb0 lt vd2
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d1)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q1) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q1) at=$&tb0
 let tq = -1
 meas tran tq when v(q1)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv gt vd8
   let chg = qb0 lt vd2
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d0)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q0) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q0) at=$&tb0
 let tq = -1
 meas tran tq when v(q0)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv gt vd8
   let chg = qb0 lt vd2
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
* hold: from the smallest x up
let allo = 1
let ho = -1
let j = 0
while j <= 8
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d0)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q0) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv lt vd2
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d1)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q1) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv lt vd2
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d2)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q2) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv lt vd2
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d3)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q3) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv lt vd2
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d4)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q4) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv lt vd2
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 0
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d5)=$&vh rise=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q5) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv lt vd2
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
if ntp = 54
 if cq0 > 0
 let a1 = 1e12*su
 let a2 = 1e12*su10
 let a3 = -1e12*ho
 let a4 = 1e12*cq0
 echo "setup_drise_ps = $&a1"
 echo "setup10_drise_ps = $&a2"
 echo "hold_drise_ps = $&a3"
 echo "ckq_qrise_ps = $&a4"
 end
end
* ---- d falling: setup (from the largest x down), clock-to-q at the largest x
let alln = 1
let alln10 = 1
let su = 1
let su10 = 1
let cq0 = -1
let ntp = 0
let j = 8
while j >= 0
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d5)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q5) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q5) at=$&tb0
 let tq = -1
 meas tran tq when v(q5)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv lt vd2
   let chg = qb0 gt vd8
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d4)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q4) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q4) at=$&tb0
 let tq = -1
 meas tran tq when v(q4)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv lt vd2
   let chg = qb0 gt vd8
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d3)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q3) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q3) at=$&tb0
 let tq = -1
 meas tran tq when v(q3)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv lt vd2
   let chg = qb0 gt vd8
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d2)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q2) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q2) at=$&tb0
 let tq = -1
 meas tran tq when v(q2)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv lt vd2
   let chg = qb0 gt vd8
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d1)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q1) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q1) at=$&tb0
 let tq = -1
 meas tran tq when v(q1)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv lt vd2
   let chg = qb0 gt vd8
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
let j = 8
while j >= 0
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d0)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q0) at=$&ts
 let tb0 = tc - 0.05e-9
 let qb0 = -1
 meas tran qb0 find v(q0) at=$&tb0
 let tq = -1
 meas tran tq when v(q0)=$&vh cross=1 td=$&tc
 if tc > 0
  if td > 0
   let nt = nt + 1
   let ntp = ntp + 1
   let x = tc - td
   let isnew = qv lt vd2
   let chg = qb0 gt vd8
   let cq = 1
   if tq > tc
    if chg > 0.5
     let cq = tq - tc
    end
   end
   if cq0 < 0
    if isnew > 0.5
     if cq < 1
      let cq0 = cq
     end
    end
   end
   if alln > 0.5
    if isnew > 0.5
     let su = x
    else
     let alln = 0
    end
   end
   if alln10 > 0.5
    if isnew > 0.5
     if cq <= 1.1*cq0
      let su10 = x
     else
      let alln10 = 0
     end
    else
     let alln10 = 0
    end
   end
  end
 end
 let j = j - 1
end
* hold: from the smallest x up
let allo = 1
let ho = -1
let j = 0
while j <= 8
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d0)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q0) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv gt vd8
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d1)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q1) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv gt vd8
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d2)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q2) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv gt vd8
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d3)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q3) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv gt vd8
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d4)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q4) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv gt vd8
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
let j = 0
while j <= 8
 let m = 2*j + 1
 let te = 1.5e-9 + (m+1)*tper
 let tw = te - 0.3e-9
 let tc = -1
 let td = -1
 meas tran tc when v(clk)=$&vh rise=1 td=$&tw
 let tw2 = tc - 0.4e-9
 meas tran td when v(d5)=$&vh fall=1 td=$&tw2
 let ts = tc + 0.6e-9
 let qv = -1
 meas tran qv find v(q5) at=$&ts
 if tc > 0
  if td > 0
   let nt = nt + 1
   let isold = qv gt vd8
   if allo > 0.5
    if isold > 0.5
     let ho = tc - td
    else
     let allo = 0
    end
   end
  end
 end
 let j = j + 1
end
if ntp = 54
 if cq0 > 0
 let a1 = 1e12*su
 let a2 = 1e12*su10
 let a3 = -1e12*ho
 let a4 = 1e12*cq0
 echo "setup_dfall_ps = $&a1"
 echo "setup10_dfall_ps = $&a2"
 echo "hold_dfall_ps = $&a3"
 echo "ckq_qfall_ps = $&a4"
 end
end
echo "dff_tests = $&nt"
* run B: dynamic storage
alterparam run2 = 1
reset
tran 1n 4.05u 0 2n
let vh = v(vdd)[0]/2
let m1 = -1
let m2 = -1
let s1 = -1
let s2 = -1
let qmx1 = -1
let qmn2 = -1
meas tran s1 find v(xs.s) at=25.3e-9
meas tran s2 find v(xs.s) at=27.967e-9
meas tran m1 find v(xs.m) at=2039.9e-9
meas tran m2 find v(xs.m) at=2042.567e-9
meas tran qmx1 max v(qs) from=25e-9 to=2030e-9
meas tran qmn2 min v(qs) from=2040e-9 to=4040e-9
let mend = -1
let send = -1
meas tran send find v(xs.s) at=2029.9e-9
meas tran mend find v(xs.m) at=4040e-9
if m1 > 0
 if s1 > 0
  let a1 = 1e3*(m1 - m2)
  let a2 = 1e3*(s1 - s2)
  echo "store_m_droop_mv = $&a1"
  echo "store_s_droop_mv = $&a2"
  echo "store_m_end_v = $&mend"
  echo "store_s_end_v = $&send"
 end
end
if qmx1 > -0.5
 if qmn2 > -0.5
  let ok1 = 2005
  let ok2 = 2000
  if qmx1 > vh
   let tf1 = -1
   meas tran tf1 when v(qs)=$&vh rise=1 td=25e-9
   let ok1 = 1e9*(tf1 - 25e-9)
  end
  if qmn2 < vh
   let tf2 = -1
   meas tran tf2 when v(qs)=$&vh fall=1 td=2040e-9
   let ok2 = 1e9*(tf2 - 2040e-9)
  end
  echo "store_s_ok_ns = $&ok1"
  echo "store_m_ok_ns = $&ok2"
  let okm = ok1
  if ok2 < okm
   let okm = ok2
  end
  let mg = okm/2.667
  echo "store_ok_ns = $&okm"
  echo "storage_margin = $&mg"
 end
end
rusage totcputime
.endc
.end
