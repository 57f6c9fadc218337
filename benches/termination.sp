termination: differential return loss into padp/padn, rx_term with rx_ctle and its real load behind it
.include spice/rx_tap1.sp
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref.
* Stimulus: two 50 ohm sources (0.90 V common mode, +-0.5 V ac, i.e. 1 V differential from 100 ohm);
*   200 fF of pad and ESD capacitance from each pad to vss.
* Device under test: rx_term; rx_ctle behind it at the largest boost code (its gate load does not
*   depend on the code).
* Load: the whole rx_tap1 with its DACs and rx_dfe's wire loads on the CTLE outputs (as in
*   benches/ctle.sp) and 20 fF of rx_lane wire per output.
* Analysis: one .ac.
* Zdiff = v(padp,padn) / i, i = current into padp = v(tp,padp)/50; Sdd11 = (Zdiff-100)/(Zdiff+100).
* Measures: return_loss_db, the lowest -20 log10|Sdd11| from 1 MHz to 750 MHz; zdiff_dc_ohm (at 1 MHz).
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* load sources: tap-2/3 data levels and the held clock of the rx_tap1 load
Vhi dhi 0 {vdd}
Vlo dlo 0 {vdd-0.31}
Vck ck0 0 0
Rck ck0 ck 50
* stimulus
* copy a: transmitter and pads
Vtap atp 0 dc 0.9 ac 0.5
Vtan atn 0 dc 0.9 ac 0.5 180
Ratp atp apadp 50
Ratn atn apadn 50
Capp apadp 0 200f
Capn apadn 0 200f
* device under test
* copy a: ctle_c 7, ctle_r 3
xaterm apadp apadn ainp ainn vdd 0 rx_term
xactle ainp ainn acp acn vdd vdd vdd vdd vdd vbn1 vdd 0 rx_ctle
* load
xatap acp acn ck ck aa1 aa2 aa1 aa2 aa1 aa2 aa1 aa2
+ ae1a ae1b ae2a ae2b ae3a ae3b ao1a ao1b ao2a ao2b ao3a ao3b
+ asep asen asop ason athp athn athop athon alep alen alop alon vbn2 vdd 0 rx_tap1
* its tap and offset DACs as in rx_dfe (codes 0, complements at vdd)
xad1e0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ae1a ae1b vdd vbn2 0 rx_idac
xad1e1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ae1a ae1b vdd vbn2 0 rx_idac
xad1o0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ao1a ao1b vdd vbn2 0 rx_idac
xad1o1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ao1a ao1b vdd vbn2 0 rx_idac
xad2e 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ae2a ae2b vdd vbn2 0 rx_idac
xad3e 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ae3a ae3b vdd vbn2 0 rx_idac
xad2o 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ao2a ao2b vdd vbn2 0 rx_idac
xad3o 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ao3a ao3b vdd vbn2 0 rx_idac
xadoe0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd asep asen vdd vbn2 0 rx_idac
xadoe1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd asep asen vdd vbn2 0 rx_idac
xadoe2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd asep asen vdd vbn2 0 rx_idac
xadoo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd asop ason vdd vbn2 0 rx_idac
xadoo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd asop ason vdd vbn2 0 rx_idac
xadoo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd asop ason vdd vbn2 0 rx_idac
xadtho0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd athop athon asop vbn2 0 rx_idac
xadtho1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd athop athon asop vbn2 0 rx_idac
xadthoc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ason asop ason vbn2 0 rx_idac
xadthoc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd ason asop ason vbn2 0 rx_idac
* rx_dfe's wire loads around rx_tap1 (its header): summer inputs and outputs, latch outputs 20 fF,
* tap tail nets and the odd threshold nets 5 fF
cwd_acp acp 0 20f
cwd_acn acn 0 20f
cwd_asep asep 0 20f
cwd_asen asen 0 20f
cwd_asop asop 0 20f
cwd_ason ason 0 20f
cwd_alep alep 0 20f
cwd_alen alen 0 20f
cwd_alop alop 0 20f
cwd_alon alon 0 20f
cwd_ae1a ae1a 0 5f
cwd_ae1b ae1b 0 5f
cwd_ae2a ae2a 0 5f
cwd_ae2b ae2b 0 5f
cwd_ae3a ae3a 0 5f
cwd_ae3b ae3b 0 5f
cwd_ao1a ao1a 0 5f
cwd_ao1b ao1b 0 5f
cwd_ao2a ao2a 0 5f
cwd_ao2b ao2b 0 5f
cwd_ao3a ao3a 0 5f
cwd_ao3b ao3b 0 5f
cwd_athop athop 0 5f
cwd_athon athon 0 5f
Raa1 dhi aa1 530
Raa2 dlo aa2 530
Caw1 acp 0 20f
Caw2 acn 0 20f
* analysis and measures
.control
ac dec 100 1e6 1e9
let zd = (v(apadp)-v(apadn)) / ((v(atp)-v(apadp))/50)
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
