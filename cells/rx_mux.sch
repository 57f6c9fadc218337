v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_mux: CML 2:1 selector; completes rx_latch into a flip-flop
Ports: ap an bp bn sel selb outp outn vbn vdd vss
sel/selb are full-swing CMOS clocks (0..vdd, complementary; the lane uses c0/c180 or c90/c270). outp/outn follow
 ap/an while sel is high (selb low) and bp/bn while sel is low. Inputs and outputs at rx_latch's CML levels
 (high vdd, low vdd - 0.3 V, CM 1.05 V).
Latch use: bp=outp, bn=outn makes the b pair cross-coupled: transparent while sel is high, holding while sel is
 low. Slave of a data latch on c0: a = latch output, sel=c0 selb=c180. FF2 master: sel=c180 selb=c0.
Topology: tail MT (4 units of the 4u/0.5u ng=2 vbn device) feeds NMOS steering switches MSA (gate sel) to the
 a pair MA1/MA2 and MSB (gate selb) to the b pair MB1/MB2; rppd loads RLP/RLN to vdd. ap pulls outn low.
Sizes and reasons:
 MT 4 units: about 365 uA. RL rppd w=1u l=2.9u, 820 ohm: 0.30 V per side.
 MA1/MA2 4u/0.13u ng=2: the a input is a full CML swing; small, so that it loads the data latch lightly (the
  latch is 20 ps faster than with 8u, flip-flop delay unchanged).
 MB1/MB2 16u/0.13u ng=8: gm*R about 1.8 as the hold (cross-coupled) pair.
 MSA/MSB 6u/0.13u ng=2: about 60 mV drop with the gate at vdd.
Characterised (build/work/samplers: mux_tb.py, ff_tb.py, cin2_tb.py), tt / ss / ff:
 selector (a, b from 1.2/0.9 V sources through 820 ohm; load two tap pairs 6u + one pair 8u + 20 fF):
  right at every sample; sel edge (50%) to output zero crossing 51-64 ps tt, 52-72 ss, 48-61 ff.
 flip-flop chain at 750 MHz, PRBS7 input (rx_latch on c0 -> rx_mux slave FF1 -> rx_mux master+slave FF2;
  latch and FF outputs each load two tap pairs 6u + 20 fF, FF1 also FF2 and rx_c2c): no errors at 20 mV and
  200 mV, tt ss ff. c0 (50%) to FF1 at 50% of swing: 20 mV in: 310-316 ps tt, 406-414 ss, 275-281 ff;
  200 mV in: 152-154 ps tt, 195-197 ss, 139-141 ff. FF2 follows FF1 by one clock period.
 output levels: tt 1.204 / 0.891 V; ss 1.142 / 0.819; ff 1.265 / 0.966.
 input capacitance, each side: ap 8 fF, bp 22 fF (b pair off); sel pin 5.6 fF.
 current from vdd: 365 uA tt, 330 uA ss, 385 uA ff.} -40 -665 0 0 0.3 0.3 {}
C {ipin.sym} -200 300 0 0 {name=p1 lab=ap}
C {ipin.sym} -200 340 0 0 {name=p2 lab=an}
C {ipin.sym} -200 380 0 0 {name=p3 lab=bp}
C {ipin.sym} -200 420 0 0 {name=p4 lab=bn}
C {ipin.sym} -200 460 0 0 {name=p5 lab=sel}
C {ipin.sym} -200 500 0 0 {name=p6 lab=selb}
C {opin.sym} -200 540 0 0 {name=p7 lab=outp}
C {opin.sym} -200 580 0 0 {name=p8 lab=outn}
C {ipin.sym} -200 620 0 0 {name=p9 lab=vbn}
C {iopin.sym} -200 660 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 700 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RLP w=1e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 240 300 0 0 {name=RLN w=1e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 270 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 330 0 0 {name=l4 sig_type=std_logic lab=outn}
C {sym/nfet.sym} 480 300 0 0 {name=MA1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 500 270 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 500 330 0 0 {name=l6 sig_type=std_logic lab=sa}
C {lab_pin.sym} 460 300 0 0 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 300 0 0 {name=MA2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 740 270 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 740 330 0 0 {name=l10 sig_type=std_logic lab=sa}
C {lab_pin.sym} 700 300 0 0 {name=l11 sig_type=std_logic lab=an}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 300 0 0 {name=MB1 w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 980 270 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 330 0 0 {name=l14 sig_type=std_logic lab=sb}
C {lab_pin.sym} 940 300 0 0 {name=l15 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=MB2 w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 1220 270 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 330 0 0 {name=l18 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1180 300 0 0 {name=l19 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1220 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 300 0 0 {name=MSA w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1460 270 0 0 {name=l21 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1460 330 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1420 300 0 0 {name=l23 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1460 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 300 0 0 {name=MSB w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 1700 270 0 0 {name=l25 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 330 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1660 300 0 0 {name=l27 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1700 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 300 0 0 {name=MT w=4u l=0.5u ng=2 m=4 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1940 270 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1940 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 300 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1940 300 0 0 {name=l32 sig_type=std_logic lab=vss}
