* ctle: rx_ctle between rx_term and its next stage, largest boost code, differential .ac
* Lane-like surroundings: the transmitter (two 50 ohm sources, 0.90 V common mode, DC-coupled),
* 200 fF of pad and ESD capacitance on each pad, rx_term, rx_ctle on vbn1 of rx_bias (100 uA into iref),
* and as its load two summer input pairs (nfet W=8u L=0.13u each side, own 200 uA tail on vbn2,
* 1.2 kohm drain loads) plus 20 fF of wire on each CTLE output, until rx_sum exists.
* Figures: boost_db (gain at 750 MHz minus gain at 1 MHz, CTLE input inp/inn to output cp/cn),
* dc_gain_db (gain at 1 MHz), peak_hz (frequency of the largest gain), ctle_supply_ua (current from
* the CTLE's own vdd pin), ctle_out_cm (output common mode), ctle_in_cm (input common mode), vbn.
* The cells (rx_term, rx_ctle, rx_bias) and the models come from the run (schematic netlists).
.param vdd=1.2
Vsup vdd 0 {vdd}
Vsupc vddc 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* transmitter and pads
Vtp tp 0 dc 0.9 ac 0.5
Vtn tn 0 dc 0.9 ac 0.5 180
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn inp inn vdd 0 rx_term
* largest boost: every code bit 1
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vr0 r0 0 {vdd}
Vr1 r1 0 {vdd}
xctle inp inn cp cn c0 c1 c2 r0 r1 vbn1 vddc 0 rx_ctle
* next stage: two summer input pairs and the wire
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
op
let ictle = -i(vsupc)*1e6
let ocm = (v(cp)+v(cn))/2
let icm = (v(inp)+v(inn))/2
let vbn = v(vbn1)
echo "ctle_supply_ua = $&ictle"
echo "ctle_out_cm = $&ocm"
echo "ctle_in_cm = $&icm"
echo "vbn = $&vbn"
ac dec 100 1e5 1e10
let h = (v(cp)-v(cn))/(v(inp)-v(inn))
let hdb = db(h)
let g1 = -999
let g750 = -999
meas ac g1 find hdb at=1e6
meas ac g750 find hdb at=750e6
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
  end
end
echo "peak_hz = $&fpk"
echo "peak_gain_db = $&gpk"
.endc
.end
