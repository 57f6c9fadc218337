ctle: rx_ctle between rx_term and its real load, the largest-boost code and the chosen code (.ac)
.include spice/rx_tap1.sp
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref (vbn1 CTLE, vbn2 summers and DACs, vbn3 muxes).
* Stimulus: per copy the transmitter's two 50 ohm sources (0.90 V common mode, DC-coupled, ac +-0.5 V),
*   200 fF of pad and ESD capacitance on each pad.
* Device under test: two copies of rx_term + rx_ctle: copy a at the largest boost (ctle_c 7, ctle_r 3,
*   every bit 1), copy b at the code chosen for the 15 dB trace (ctle_c 5, ctle_r 2). Copy a's CTLE
*   has its own supply source (vddc) for its current.
* Load: on each CTLE output the whole rx_tap1 (both rx_sum summers and both data latches) with its
*   rx_idac DACs as in rx_dfe (codes 0, complements at vdd), clocks low through 50 ohm, tap 2/3 data
*   at CML levels
*   through 530 ohm, rx_dfe's wire loads around rx_tap1 (20 fF on each summer input) and 20 fF of
*   rx_lane wire per output.
* Analysis: one .op (printed first) and one .ac (the .op is the ac analysis's operating point).
* Measures: boost_db (gain at 750 MHz minus gain at 1 MHz, CTLE input inp/inn to output cp/cn,
*   copy a), dc_gain_db, gain750_db, peak_hz, peak_gain_db (copy a); boost_chosen_db and
*   dc_gain_chosen_db (copy b); boost_left_db = boost_db - boost_chosen_db (boost in reserve for the
*   18 dB trace); ctle_supply_ua (copy a's supply current), ctle_out_cm, ctle_in_cm, vbn.
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* load sources: tap-2/3 data levels and the held clock of the rx_tap1 load
Vhi dhi 0 {vdd}
Vlo dlo 0 {vdd-0.31}
Vck ck0 0 0
Rck ck0 ck 50
Vsupc vddc 0 {vdd}
* stimulus
* copy a: transmitter and pads
Vtap atp 0 dc 0.9 ac 0.5
Vtan atn 0 dc 0.9 ac 0.5 180
Ratp atp apadp 50
Ratn atn apadn 50
Capp apadp 0 200f
Capn apadn 0 200f
* copy b: transmitter and pads
Vtbp btp 0 dc 0.9 ac 0.5
Vtbn btn 0 dc 0.9 ac 0.5 180
Rbtp btp bpadp 50
Rbtn btn bpadn 50
Cbpp bpadp 0 200f
Cbpn bpadn 0 200f
* device under test
* copy a: ctle_c 7, ctle_r 3
xaterm apadp apadn ainp ainn vdd 0 rx_term
xactle ainp ainn acp acn vdd vdd vdd vdd vdd vbn1 vddc 0 rx_ctle
* copy b: ctle_c 5, ctle_r 2
xbterm bpadp bpadn binp binn vdd 0 rx_term
xbctle binp binn bcp bcn vdd 0 vdd 0 vdd vbn1 vdd 0 rx_ctle
* load
xatap acp acn ck ck aa1 aa2 aa1 aa2 aa1 aa2 aa1 aa2
+ ae1a ae1b ae2a ae2b ae3a ae3b ao1a ao1b ao2a ao2b ao3a ao3b
+ asep asen asop ason athp athn athop athon alep alen alop alon vbn2 vdd 0 rx_tap1
* its tap and offset DACs as in rx_dfe (codes 0)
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
xbtap bcp bcn ck ck ba1 ba2 ba1 ba2 ba1 ba2 ba1 ba2
+ be1a be1b be2a be2b be3a be3b bo1a bo1b bo2a bo2b bo3a bo3b
+ bsep bsen bsop bson bthp bthn bthop bthon blep blen blop blon vbn2 vdd 0 rx_tap1
* its tap and offset DACs as in rx_dfe (codes 0)
xbd1e0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd be1a be1b vdd vbn2 0 rx_idac
xbd1e1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd be1a be1b vdd vbn2 0 rx_idac
xbd1o0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bo1a bo1b vdd vbn2 0 rx_idac
xbd1o1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bo1a bo1b vdd vbn2 0 rx_idac
xbd2e 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd be2a be2b vdd vbn2 0 rx_idac
xbd3e 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd be3a be3b vdd vbn2 0 rx_idac
xbd2o 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bo2a bo2b vdd vbn2 0 rx_idac
xbd3o 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bo3a bo3b vdd vbn2 0 rx_idac
xbdoe0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bsep bsen vdd vbn2 0 rx_idac
xbdoe1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bsep bsen vdd vbn2 0 rx_idac
xbdoe2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bsep bsen vdd vbn2 0 rx_idac
xbdoo0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bsop bson vdd vbn2 0 rx_idac
xbdoo1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bsop bson vdd vbn2 0 rx_idac
xbdoo2 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bsop bson vdd vbn2 0 rx_idac
xbdtho0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bthop bthon bsop vbn2 0 rx_idac
xbdtho1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bthop bthon bsop vbn2 0 rx_idac
xbdthoc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bson bsop bson vbn2 0 rx_idac
xbdthoc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd bson bsop bson vbn2 0 rx_idac
* rx_dfe's wire loads around rx_tap1 (its header): summer inputs and outputs, latch outputs 20 fF,
* tap tail nets and the odd threshold nets 5 fF
cwd_bcp bcp 0 20f
cwd_bcn bcn 0 20f
cwd_bsep bsep 0 20f
cwd_bsen bsen 0 20f
cwd_bsop bsop 0 20f
cwd_bson bson 0 20f
cwd_blep blep 0 20f
cwd_blen blen 0 20f
cwd_blop blop 0 20f
cwd_blon blon 0 20f
cwd_be1a be1a 0 5f
cwd_be1b be1b 0 5f
cwd_be2a be2a 0 5f
cwd_be2b be2b 0 5f
cwd_be3a be3a 0 5f
cwd_be3b be3b 0 5f
cwd_bo1a bo1a 0 5f
cwd_bo1b bo1b 0 5f
cwd_bo2a bo2a 0 5f
cwd_bo2b bo2b 0 5f
cwd_bo3a bo3a 0 5f
cwd_bo3b bo3b 0 5f
cwd_bthop bthop 0 5f
cwd_bthon bthon 0 5f
Rba1 dhi ba1 530
Rba2 dlo ba2 530
Cbw1 bcp 0 20f
Cbw2 bcn 0 20f
* analysis and measures
.control
op
let ictle = -i(vsupc)*1e6
let ocm = (v(acp)+v(acn))/2
let icm = (v(ainp)+v(ainn))/2
let vbn = v(vbn1)
echo "ctle_supply_ua = $&ictle"
echo "ctle_out_cm = $&ocm"
echo "ctle_in_cm = $&icm"
echo "vbn = $&vbn"
ac dec 100 1e5 1e10
let h = (v(acp)-v(acn))/(v(ainp)-v(ainn))
let hdb = db(h)
let hb = (v(bcp)-v(bcn))/(v(binp)-v(binn))
let hbdb = db(hb)
let g1 = -999
let g750 = -999
let b1 = -999
let b750 = -999
meas ac g1 find hdb at=1e6
meas ac g750 find hdb at=750e6
meas ac b1 find hbdb at=1e6
meas ac b750 find hbdb at=750e6
let f = real(frequency)
let ib = 0
let k = 0
while k < length(hdb)
  if hdb[k] > hdb[ib]
    let ib = k
  end
  let k = k + 1
end
let fpk = f[ib]
let gpk = hdb[ib]
if g1 > -998
  if g750 > -998
    let bst = g750 - g1
    echo "boost_db = $&bst"
    echo "dc_gain_db = $&g1"
    echo "gain750_db = $&g750"
    if b1 > -998
      if b750 > -998
        let bstb = b750 - b1
        let left = bst - bstb
        echo "boost_chosen_db = $&bstb"
        echo "dc_gain_chosen_db = $&b1"
        echo "boost_left_db = $&left"
      end
    end
  end
end
echo "peak_hz = $&fpk"
echo "peak_gain_db = $&gpk"
.endc
.end
