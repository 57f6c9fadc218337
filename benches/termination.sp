* termination: differential return loss into padp/padn, rx_term with rx_ctle behind it
* Two 50 ohm sources (0.90 V common mode, +-0.5 V ac, i.e. 1 V differential from 100 ohm) drive the pads;
* 200 fF of pad and ESD capacitance from each pad to vss; rx_term; rx_ctle (largest boost code, which
* does not change its gate load) on vbn1 of rx_bias (100 uA into iref), loaded by two summer input pairs
* and 20 fF of wire per output as in benches/ctle.sp.
* Zdiff = v(padp,padn) / i, i = current into padp = v(tp,padp)/50; Sdd11 = (Zdiff-100)/(Zdiff+100).
* Figure: return_loss_db, the lowest -20 log10|Sdd11| from 1 MHz to 750 MHz; also zdiff_dc_ohm (at 1 MHz).
* The cells and the models come from the run.
.param vdd=1.2
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
Vtp tp 0 dc 0.9 ac 0.5
Vtn tn 0 dc 0.9 ac 0.5 180
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn inp inn vdd 0 rx_term
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vr0 r0 0 {vdd}
Vr1 r1 0 {vdd}
xctle inp inn cp cn c0 c1 c2 r0 r1 vbn1 vdd 0 rx_ctle
xse cp cn vbn2 vdd 0 sumpair
xso cp cn vbn2 vdd 0 sumpair
Cwp cp 0 20f
Cwn cn 0 20f
.subckt sumpair ip in vb vdd vss
XMA da ip t vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=1.36p ad=1.52p ps=10.04u pd=8.76u
XMB db in t vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=1.36p ad=1.52p ps=10.04u pd=8.76u
XMT t vb vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
RA vdd da 1.2k
RB vdd db 1.2k
.ends
.control
ac dec 100 1e6 1e9
let zd = (v(padp)-v(padn)) / ((v(tp)-v(padp))/50)
let sdd = (zd - 100) / (zd + 100)
let rl = -20*log10(abs(sdd))
let zmag = abs(zd)
let rlmin = -999
let z1 = -999
let rl750 = -999
meas ac rlmin min rl from=1e6 to=750e6
meas ac rl750 find rl at=750e6
if rl750 < rlmin
  let rlmin = rl750
end
if rl750 < -998
  let rlmin = -999
end
meas ac z1 find zmag at=1e6
if rlmin > -998
  echo "return_loss_db = $&rlmin"
end
if z1 > -998
  echo "zdiff_dc_ohm = $&z1"
end
.endc
.end
