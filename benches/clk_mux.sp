clk_mux: rx_mux as a 2:1 selector (sel edge to output, levels, current, pin capacitances) and rx_c2c input capacitance
* Supplies: the two rx_mux under test on vddx (their current is a figure); everything else on vdd.
* Stimulus:
*   sel/selb: c0 and c180 of two rx_clkbuf, each from a 750 MHz EMF behind 50 ohm (vdd (1 + tanh(12
*   sin(2 pi f (t - t0)))) / 2, as benches/lane.py; the two EMFs half a period apart); each rx_clkbuf
*   output also carries 150 fF (route and the other clock pins of a lane phase);
*   a and b inputs: CML sources, each side an EMF at vdd (high) or vdd - 0.3 V (low) behind 1.1 kohm
*   (the rx_mux load resistance). xa: a = 1, b = 0 (static); xb: a = 0, b = 1 (static), so that each
*   sel edge switches both outputs, the two polarities in the two instances.
* Device under test: xa and xb (rx_mux, tail bias vbn3 of rx_bias with 100 uA into iref).
* Load of each output pair: the next stages of an rx_mux output in rx_dfe: one rx_mux a pair (an FF2
*   master, its own b pair closing it, clocked by the same sel/selb), one rx_c2c (driving one rx_dff d
*   pin and 10 fF), and 20 fF of route on each side.
* Analysis: run A transient 12 ns; run B (run2 = 1: clocks static, sel = vdd, selb = 0) .ac at
*   100 MHz at the operating point, first with xa's a inputs driven differentially (0.5 V ac a side,
*   opposite phases, through the 1.1 kohm), then its b inputs instead.
* Figures (printed only when their measures ran):
*   sel_out_min_ps / sel_out_max_ps  sel rising or falling vdd/2 to the output zero crossing, both
*                                    instances, both sel edges, cycles 3 to 8
*   sel_wrong                        half periods (6 a period, both instances) whose output has the
*                                    wrong sign 0.55 ns after the sel edge
*   mux_high_v / mux_low_v           lowest high level and highest low level of outp/outn then
*   mux_ua                           current of one rx_mux (mean of the two, 4 clock periods)
*   sel_pin_ff                       charge into xa's sel pin over a rising edge / vdd
*   cin_a_ff / cin_b_ff              xa's ap and bp pin capacitance (Im(i)/(2 pi f v)), sel high:
*                                    a pair on, b pair off
*   cin_c2c_ff                       inp pin capacitance of the rx_c2c behind xa (its input high)

* --- supplies
Vsup vdd 0 {vdd}
Vx vddx 0 {vdd}
Iref vdd iref 100u

* --- stimulus
.param ui=666.667p f0=750meg t0=1.5n run2=0
bck0 ck0e 0 v={run2*vdd + (1-run2)*vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0))))}
bck180 ck180e 0 v={(1-run2)*vdd*(0.5+0.5*tanh(12*sin(2*pi*f0*(time-t0-ui))))}
Rck0 ck0e ck0 50
Rck180 ck180e ck180 50
* CML sources: the high side at vdd, the low side at vdd - 0.3 V, each behind 1.1 kohm
Vah aph 0 dc {vdd} ac 0.5
Val anl 0 dc {vdd-0.3} ac 0.5 180
Vbl bpl 0 dc {vdd-0.3} ac 0
Vbh bnh 0 dc {vdd} ac 0
Rxap aph xap 1.1k
Rxan anl xan 1.1k
Rxbp bpl xbp 1.1k
Rxbn bnh xbn 1.1k
Ryap bpl yap 1.1k
Ryan bnh yan 1.1k
Rybp aph2 ybp 1.1k
Rybn anl2 ybn 1.1k
Vah2 aph2 0 {vdd}
Val2 anl2 0 {vdd-0.3}

* --- device under test
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
xb0 ck0 c0 vdd 0 rx_clkbuf
xb180 ck180 c180 vdd 0 rx_clkbuf
Vap xap xapm 0
Vbp xbp xbpm 0
Vsel c0 sela 0
xa xapm xan xbpm xbn sela c180 aop aon vbn3 vddx 0 rx_mux
xb yap yan ybp ybn c0 c180 bop bon vbn3 vddx 0 rx_mux

* --- load
Vci aop aopm 0
xla aon aopm la lan c180 c0 la lan vbn3 vdd 0 rx_mux
xca aopm aon ca vdd 0 rx_c2c
xda ca c0 dq dqb vdd 0 rx_dff
Cca ca 0 10f
xlb bop bon lb lbn c180 c0 lb lbn vbn3 vdd 0 rx_mux
xcb bop bon cb vdd 0 rx_c2c
xdb cb c0 eq2 eqb vdd 0 rx_dff
Ccb cb 0 10f
Cw1 aop 0 20f
Cw2 aon 0 20f
Cw3 bop 0 20f
Cw4 bon 0 20f
Cc0 c0 0 150f
Cc180 c180 0 150f
Cw_vbn3 vbn3 0 40f

* --- analysis
.options method=gear gminsteps=0
.tran 2p 12n 0 10p

* --- measures
.control
* run A: selector
tran 2p 12n 0 10p
let vh = v(vdd)[0]/2
let tper = 1.333333e-9
let da = v(aop) - v(aon)
let db = v(bop) - v(bon)
let dmin = 1
let dmax = -1
let nd = 0
let nw = 0
let hi = 10
let lo = -10
let m = 3
while m <= 8
 let tr = -1
 let tf = -1
 meas tran tr when v(c0)=$&vh rise=$&m
 meas tran tf when v(c0)=$&vh fall=$&m
 if tr > 0
  if tf > tr
   let xa1 = -1
   let xa2 = -1
   let xb1 = -1
   let xb2 = -1
   meas tran xa1 when da=0 cross=1 td=$&tr
   meas tran xa2 when da=0 cross=1 td=$&tf
   meas tran xb1 when db=0 cross=1 td=$&tr
   meas tran xb2 when db=0 cross=1 td=$&tf
   if xa1 > 0
    if xa2 > 0
     if xb1 > 0
      if xb2 > 0
       let nd = nd + 1
       let dd = xa1 - tr
       if dd < dmin
        let dmin = dd
       end
       if dd > dmax
        let dmax = dd
       end
       let dd = xa2 - tf
       if dd < dmin
        let dmin = dd
       end
       if dd > dmax
        let dmax = dd
       end
       let dd = xb1 - tr
       if dd < dmin
        let dmin = dd
       end
       if dd > dmax
        let dmax = dd
       end
       let dd = xb2 - tf
       if dd < dmin
        let dmin = dd
       end
       if dd > dmax
        let dmax = dd
       end
      end
     end
    end
   end
   let t1 = tr + 0.55e-9
   let t2 = tf + 0.55e-9
   let a1 = 0
   let a2 = 0
   let b1 = 0
   let b2 = 0
   meas tran a1 find da at=$&t1
   meas tran a2 find da at=$&t2
   meas tran b1 find db at=$&t1
   meas tran b2 find db at=$&t2
   if a1 < 0
    let nw = nw + 1
   end
   if a2 > 0
    let nw = nw + 1
   end
   if b1 > 0
    let nw = nw + 1
   end
   if b2 < 0
    let nw = nw + 1
   end
   let h1 = 0
   let l1 = 0
   meas tran h1 find v(aop) at=$&t1
   meas tran l1 find v(aon) at=$&t1
   if h1 < hi
    let hi = h1
   end
   if l1 > lo
    let lo = l1
   end
   meas tran h1 find v(bon) at=$&t1
   meas tran l1 find v(bop) at=$&t1
   if h1 < hi
    let hi = h1
   end
   if l1 > lo
    let lo = l1
   end
  end
 end
 let m = m + 1
end
if nd = 6
 let a1 = 1e12*dmin
 let a2 = 1e12*dmax
 echo "sel_out_min_ps = $&a1"
 echo "sel_out_max_ps = $&a2"
 echo "sel_wrong = $&nw"
 echo "mux_high_v = $&hi"
 echo "mux_low_v = $&lo"
end
let tr3 = -1
meas tran tr3 when v(c0)=$&vh rise=3
let ix = 1
let tr7 = tr3 + 4*tper
meas tran ix avg i(vx) from=$&tr3 to=$&tr7
if ix < 0.5
 let iua = -1e6*ix/2
 echo "mux_ua = $&iua"
end
let tq1 = tr3 - 0.25e-9
let tq2 = tr3 + 0.25e-9
let qs = 1
meas tran qs integ i(vsel) from=$&tq1 to=$&tq2
if qs < 0.5
 let cf = 1e15*qs/v(vdd)[0]
 echo "sel_pin_ff = $&cf"
end
* run B: pin capacitances at the operating point with sel high
alterparam run2 = 1
reset
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let ca = 1e15*imag(i(vap)/v(xapm))/w
let cc = 1e15*imag(i(vci)/v(aopm))/w
let car = real(ca)
let ccr = real(cc)
echo "cin_a_ff = $&car"
echo "cin_c2c_ff = $&ccr"
* the b inputs driven instead of the a inputs
alter @vah[acmag] = 0
alter @val[acmag] = 0
alter @vbl[acmag] = 0.5
alter @vbh[acmag] = 0.5
alter @vbh[acphase] = 180
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let cb = 1e15*imag(i(vbp)/v(xbpm))/w
let cbr = real(cb)
echo "cin_b_ff = $&cbr"
rusage totcputime
.endc
.end
