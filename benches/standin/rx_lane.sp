* DEVELOPMENT STAND-IN, NOT PART OF THE IP: a behavioural rx_lane for developing benches/lane.py.
* Used only by `benches/lane.py --standin`, never by signoff. It is made of B-sources and XSPICE
* digital models, so that the bench's chain (deck, run, reading, alignment, error count, eye, energy)
* can run before the transistor blocks exist. Same ports and probed names as spice/rx_lane.sp:
* c0 c180 (buffered clocks), xdfe.sep/sen (even summer), xdfe.sop/son (odd summer).
*  - termination: 2 x 50 ohm to a decoupled centre tap;
*  - front end: a passive zero-pole (DC 0.2, zero 200 MHz, pole 1 GHz) between buffers, gain 10,
*    then a 1.5 GHz pole; fixed, the ctle codes are not used;
*  - summers: front-end output minus the three taps (sign of the earlier decisions) plus the offset;
*    tap and offset LSB 2 mV at the summer output, sign-magnitude codes read from the code pins;
*    a 50 ps RC at the output; output common mode 0.9 V;
*  - samplers: comparator + d_dff on the rising edge of c0 (even) and c180 (odd); taps two and
*    three from flip-flops one period later, as in the architecture;
*  - demultiplexer: shift registers on c0 and c180, word register on ckd = c0 / 4 (ckw = ckd / 2),
*    d0 earliest, even bits in d0 d2 d4 d6; e0..e7 and err0..err3 held at 0;
*  - supply: 120 ohm from vdd to vss (10 mA) and 5 mA x v(c0)/vdd (2.5 mA mean); iref into 5 kohm.
*  Every XSPICE delay is given explicitly (20 ps flip-flops, 1 ps bridges, 20 ps DAC edges).
.subckt rx_lane
+ padp padn ck0 ck90 ck180 ck270 iref ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4
+ t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 offe_0 offe_1 offe_2 offe_3 offe_4
+ offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 th_0 th_1 th_2
+ th_3 th_4 th_5 th_6 d0 d1 d2 d3 d4 d5 d6 d7
+ e0 e1 e2 e3 e4 e5 e6 e7 err0 err1 err2 err3
+ ckd ckw vdd vss
rtp padp tc 50
rtn padn tc 50
ctc tc vss 10p
riref iref vss 5k
rload vdd vss 120
bload vdd vss I = 5e-3*v(c0)/v(vdd)
* clock buffers
cck0 ck0 vss 20f
cck90 ck90 vss 20f
cck180 ck180 vss 20f
cck270 ck270 vss 20f
bc0 c0r vss V = v(vdd)*0.5*(1+tanh(20*(v(ck0)/v(vdd)-0.5)))
rc0 c0r c0 1k
cc0 c0 vss 10f
bc180 c180r vss V = v(vdd)*0.5*(1+tanh(20*(v(ck180)/v(vdd)-0.5)))
rc180 c180r c180 1k
cc180 c180 vss 10f
* front end
bin x vss V = v(padp,padn)
rz1 x y 4k
cz1 x y 0.2p
rz2 y vss 1k
bfe z vss V = 10*v(y)
rfe z cpf 1k
cfe cpf vss 106f
* codes as signed weights (volts at the summer output)
bw1 w1 vss V = 2e-3*(1*v(t1_0)+2*v(t1_1)+4*v(t1_2)+8*v(t1_3)+16*v(t1_4)+32*v(t1_5))/v(vdd)*(1-2*v(t1_6)/v(vdd))
bw2 w2 vss V = 2e-3*(1*v(t2_0)+2*v(t2_1)+4*v(t2_2)+8*v(t2_3)+16*v(t2_4))/v(vdd)*(1-2*v(t2_5)/v(vdd))
bw3 w3 vss V = 2e-3*(1*v(t3_0)+2*v(t3_1)+4*v(t3_2)+8*v(t3_3)+16*v(t3_4))/v(vdd)*(1-2*v(t3_5)/v(vdd))
bwe oe vss V = 2e-3*(1*v(offe_0)+2*v(offe_1)+4*v(offe_2)+8*v(offe_3)+16*v(offe_4)+32*v(offe_5))/v(vdd)*(1-2*v(offe_6)/v(vdd))
bwo oo vss V = 2e-3*(1*v(offo_0)+2*v(offo_1)+4*v(offo_2)+8*v(offo_3)+16*v(offo_4)+32*v(offo_5))/v(vdd)*(1-2*v(offo_6)/v(vdd))
xdfe cpf c0 c180 w1 w2 w3 oe oo d0 d1 d2 d3 d4 d5 d6 d7 ckd ckw vdd vss sb_dfe
re0 e0 vss 1k
re1 e1 vss 1k
re2 e2 vss 1k
re3 e3 vss 1k
re4 e4 vss 1k
re5 e5 vss 1k
re6 e6 vss 1k
re7 e7 vss 1k
rr0 err0 vss 1k
rr1 err1 vss 1k
rr2 err2 vss 1k
rr3 err3 vss 1k
.ends rx_lane

* stand-in DFE, samplers and demultiplexer (all digital nodes stay inside)
.subckt sb_dfe cpf c0 c180 w1 w2 w3 oe oo d0 d1 d2 d3 d4 d5 d6 d7 ckd ckw vdd vss
bse sxe vss V = v(cpf) - v(w1)*(2*v(aqo)-1) - v(w2)*(2*v(aqe)-1) - v(w3)*(2*v(ao1)-1) + v(oe)
bso sxo vss V = v(cpf) - v(w1)*(2*v(aqe)-1) - v(w2)*(2*v(aqo)-1) - v(w3)*(2*v(ae1)-1) + v(oo)
rse sxe sxef 1k
cse sxef vss 50f
rso sxo sxof 1k
cso sxof vss 50f
bsep sep vss V = 0.9 + v(sxef)/2
bsen sen vss V = 0.9 - v(sxef)/2
bsop sop vss V = 0.9 + v(sxof)/2
bson son vss V = 0.9 - v(sxof)/2
bcme cme vss V = 0.5 + 0.5*tanh(v(sep,sen)/1m)
bcmo cmo vss V = 0.5 + 0.5*tanh(v(sop,son)/1m)
aclk [c0 c180] [dc0 dc180] sb_ckbridge
acmp [cme cmo] [dme dmo] sb_bridge
* samplers
ale dme dc0 null null qe nqe sb_ff
alo dmo dc180 null null qo nqo sb_ff
* even shift register (c0) and odd shift register (c180)
ae1 qe dc0 null null e1 ne1 sb_ff
ae2 e1 dc0 null null e2 ne2 sb_ff
ae3 e2 dc0 null null e3 ne3 sb_ff
ae4 e3 dc0 null null e4 ne4 sb_ff
ao1 qo dc180 null null o1 no1 sb_ff
ao2 o1 dc180 null null o2 no2 sb_ff
ao3 o2 dc180 null null o3 no3 sb_ff
* dividers: ckd = c0 / 4, ckw = ckd / 2
adv1 nq1 dc0 null null q1 nq1 sb_ff
adv2 nq2 q1 null null q2 nq2 sb_ff
adv3 nq3 q2 null null q3 nq3 sb_ff
* word register on ckd: [d0..d7] = [e4 o3 e3 o2 e2 o1 e1 qo] = d(n-8) .. d(n-1) after c0 edge n
aw0 e4 q2 null null w0 nw0 sb_ff
aw1 o3 q2 null null w1d nw1 sb_ff
aw2 e3 q2 null null w2d nw2 sb_ff
aw3 o2 q2 null null w3d nw3 sb_ff
aw4 e2 q2 null null w4d nw4 sb_ff
aw5 o1 q2 null null w5d nw5 sb_ff
aw6 e1 q2 null null w6d nw6 sb_ff
aw7 qo q2 null null w7d nw7 sb_ff
* taps as analog 0/1, outputs at 0/vdd
atap [qe qo e1 o1] [aqe aqo ae1 ao1] sb_dac1
aout [w0 w1d w2d w3d w4d w5d w6d w7d q2 q3] [d0 d1 d2 d3 d4 d5 d6 d7 ckd ckw] sb_dacv
.model sb_ckbridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model sb_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model sb_ff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model sb_dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.model sb_dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=20e-12 t_fall=20e-12)
.ends sb_dfe
