v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_ctle: one source-degenerated CML CTLE stage with switched rppd and cap_cmim degeneration.
Ports: inp inn outp outn ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1 vbn vdd vss.  vbn from rx_bias vbn1 (unit B).
outp-outn = +gain x (inp-inn): M1 (gate inp) drives outn, M2 (gate inn) drives outp.
Input pair M1 M2: nfet W=40u L=0.13u ng=8 at about 270 uA each (tt): Vgs 0.52 V, so the sources sit at 0.38 V
with the 0.90 V input common mode.
Split tails MT1 (sp) MT2 (sn): 3 units each of the rx_bias unit B (nfet 16u/0.5u ng=8 on vbn1, m=3), 300 uA
nominal; vdsat 0.20 V at slow against vds 0.38 V (benches/blk_headroom.sp: vds - vdsat 0.22 V tt, 0.19 V
slow, 0.25 V fast).
Loads RLP RLN: rppd w=2u l=3.9u, 540 ohm to vdd: 0.15 V drop, output CM 1.05 V at tt, which gives the
summers' input pairs and tails their headroom; the lower load (880 ohm in the first cut) also keeps the
signal at the summer (h0 about 110 mV) well inside the summer's 1 dB compression point (rx_sum header).
Degeneration between sp and sn, conductance G = G_base + G0 x (3 - r), r = 2 ctle_r1 + ctle_r0:
  RS0 rppd w=1u l=5.545u (1.5 kohm) always; RA0P-MR0-RA0N: 2 x rppd w=1u l=10.68u (5.6 kohm) through MR0
  (W=4u); RA1P-MR1-RA1N: 2 x rppd w=1u l=5.2u (2.8 kohm) through MR1 (W=8u ng=2). The switches sit in the
  middle (differential virtual ground) and are gated by the inverted bits rb0 rb1 (inverters MPI/MNI,
  pfet 1u, nfet 0.5u): a bit at 1 opens its parallel branch, so more degeneration, lower DC gain, more boost.
Degeneration capacitors, binary in c = 4 ctle_c2 + 2 ctle_c1 + ctle_c0: each bit is two cap_cmim in series
through an NMOS switch, sp-CCkP-xckp-MCk-xckn-CCkN-sn, caps 12.5u x 12.5u (234 fF) with m = 1, 2, 4, switch W
= 4u, 8u, 16u (Ron x C the same), so 117, 234, 468 fF between the sources. Two small pull-downs (W=0.5u)
per bit hold xckp/xckn at vss while the bit is 1, so the switch sees Vgs = vdd; when the bit is 0 the nodes
float behind the open switch and only junction capacitance remains (code 0 is flat).
Code for the 15 dB trace (register reset value): ctle_r = 2, ctle_c = 5. It leaves the cursors h2 and h3
positive at every corner (lane zero-tap runs of the codes table in benches/lane.py) and keeps boost in
reserve for the 18 dB trace (boost_left_db below). Zero-tap lane runs at tt (benches/lane.py --bits 160,
taps/offsets/th 0, phase 32, then benches/lanecodes.py): predicted eye with ideal taps 202 mV for r2 c5,
186 mV r2 c4, 183 mV r3 c4, 217 mV r2 c6 (h2 3.5 mV, h3 2.6 mV, less boost left): r2 c5 keeps the larger
reserve for a 7 % smaller predicted eye.
Measured (benches/ctle.sp: rx_term, rx_bias, the whole rx_tap1 as load, extracted from its layout as
signoff/lane.toml runs it, with 20 fF wire per output, ac from the line; largest code r=3 c=7 and the
chosen code r=2 c=5):
  corner  boost 750M  DC gain   peak      supply  out CM   | r2c5: boost  DC gain   left for 18 dB
  tt      8.62 dB     -5.93 dB  0.98 GHz  539 uA  1.055 V  |       6.35   -4.71 dB  2.27 dB
  slow    8.69 dB     -6.20 dB  0.83 GHz  472 uA  0.999 V  |       6.68   -5.02 dB  2.01 dB
  fast    8.24 dB     -5.76 dB  1.15 GHz  587 uA  1.117 V  |       5.74   -4.51 dB  2.50 dB
  (boost: gain at 750 MHz over 1 MHz; supply: copy a's CTLE current, the tails' 6 units of unit B, which
  carry 91 / 80 / 98 uA each at tt / slow / fast: rx_bias header.)} -260 -1020 0 0 0.3 0.3 {}
T {RS0: always in} 140 390 0 0 0.25 0.25 {}
T {bit r0: RA0P-MR0-RA0N, MR0 on not ctle_r0 (MPI0 MNI0)} 490 390 0 0 0.25 0.25 {}
T {bit r1: RA1P-MR1-RA1N, MR1 on not ctle_r1 (MPI1 MNI1)} 1050 390 0 0 0.25 0.25 {}
T {bit c0: CC0P-MC0-CC0N, pull-downs MC0P MC0N} 70 870 0 0 0.25 0.25 {}
T {bit c1: CC1P-MC1-CC1N, pull-downs MC1P MC1N} 630 870 0 0 0.25 0.25 {}
T {bit c2: CC2P-MC2-CC2N, pull-downs MC2P MC2N} 1190 870 0 0 0.25 0.25 {}
N -260 -300 0 -300 {lab=vdd}
N 0 -300 1800 -300 {lab=vdd}
N 1800 -300 1800 -240 {lab=vdd}
N 0 -300 0 -240 {lab=vdd}
N 0 -180 0 -140 {lab=outn}
N 0 -140 0 -120 {lab=outn}
N 1800 -180 1800 -140 {lab=outp}
N 1800 -140 1800 -120 {lab=outp}
N -120 -140 0 -140 {lab=outn}
N 1800 -140 1920 -140 {lab=outp}
N 0 -90 40 -90 {lab=vss}
N 1760 -90 1800 -90 {lab=vss}
N 0 -60 0 0 {lab=sp}
N 0 0 0 480 {lab=sp}
N 0 480 0 880 {lab=sp}
N 1800 -60 1800 360 {lab=sn}
N 1800 360 1800 840 {lab=sn}
N 1800 840 1800 880 {lab=sn}
N 0 940 0 980 {lab=vss}
N 1800 940 1800 980 {lab=vss}
N -260 980 0 980 {lab=vss}
N 0 980 1800 980 {lab=vss}
N 0 910 40 910 {lab=vss}
N 1760 910 1800 910 {lab=vss}
N 0 0 80 0 {lab=sp}
N 80 0 200 0 {lab=sp}
N 200 0 760 0 {lab=sp}
N 760 0 1320 0 {lab=sp}
N 1720 360 1800 360 {lab=sn}
N 1320 360 1720 360 {lab=sn}
N 760 360 1320 360 {lab=sn}
N 200 360 760 360 {lab=sn}
N 0 480 80 480 {lab=sp}
N 80 480 200 480 {lab=sp}
N 200 480 760 480 {lab=sp}
N 760 480 1320 480 {lab=sp}
N 1720 840 1800 840 {lab=sn}
N 1320 840 1720 840 {lab=sn}
N 760 840 1320 840 {lab=sn}
N 200 840 760 840 {lab=sn}
N 200 0 200 150 {lab=sp}
N 200 210 200 360 {lab=sn}
N 760 0 760 30 {lab=sp}
N 760 90 760 150 {lab=#net1}
N 760 210 760 270 {lab=#net3}
N 760 330 760 360 {lab=sn}
N 760 180 800 180 {lab=vss}
N 640 150 640 180 {lab=#net2}
N 640 180 640 210 {lab=#net2}
N 640 180 720 180 {lab=#net2}
N 640 70 640 90 {lab=vdd}
N 640 270 640 290 {lab=vss}
N 640 120 680 120 {lab=vdd}
N 640 240 680 240 {lab=vss}
N 580 120 600 120 {lab=ctle_r0}
N 580 120 580 180 {lab=ctle_r0}
N 580 180 580 240 {lab=ctle_r0}
N 580 240 600 240 {lab=ctle_r0}
N 1320 0 1320 30 {lab=sp}
N 1320 90 1320 150 {lab=#net4}
N 1320 210 1320 270 {lab=#net6}
N 1320 330 1320 360 {lab=sn}
N 1320 180 1360 180 {lab=vss}
N 1200 150 1200 180 {lab=#net5}
N 1200 180 1200 210 {lab=#net5}
N 1200 180 1280 180 {lab=#net5}
N 1200 70 1200 90 {lab=vdd}
N 1200 270 1200 290 {lab=vss}
N 1200 120 1240 120 {lab=vdd}
N 1200 240 1240 240 {lab=vss}
N 1140 120 1160 120 {lab=ctle_r1}
N 1140 120 1140 180 {lab=ctle_r1}
N 1140 180 1140 240 {lab=ctle_r1}
N 1140 240 1160 240 {lab=ctle_r1}
N 200 480 200 510 {lab=sp}
N 200 570 200 600 {lab=#net7}
N 200 600 200 630 {lab=#net7}
N 200 690 200 720 {lab=#net8}
N 200 720 200 750 {lab=#net8}
N 200 810 200 840 {lab=sn}
N 200 660 240 660 {lab=vss}
N 200 600 450 600 {lab=#net7}
N 200 720 450 720 {lab=#net8}
N 450 660 450 675 {lab=vss}
N 450 780 450 795 {lab=vss}
N 390 630 450 630 {lab=vss}
N 390 750 450 750 {lab=vss}
N 490 630 490 690 {lab=ctle_c0}
N 490 690 490 750 {lab=ctle_c0}
N 490 690 520 690 {lab=ctle_c0}
N 760 480 760 510 {lab=sp}
N 760 570 760 600 {lab=#net9}
N 760 600 760 630 {lab=#net9}
N 760 690 760 720 {lab=#net10}
N 760 720 760 750 {lab=#net10}
N 760 810 760 840 {lab=sn}
N 760 660 800 660 {lab=vss}
N 760 600 1010 600 {lab=#net9}
N 760 720 1010 720 {lab=#net10}
N 1010 660 1010 675 {lab=vss}
N 1010 780 1010 795 {lab=vss}
N 950 630 1010 630 {lab=vss}
N 950 750 1010 750 {lab=vss}
N 1050 630 1050 690 {lab=ctle_c1}
N 1050 690 1050 750 {lab=ctle_c1}
N 1050 690 1080 690 {lab=ctle_c1}
N 1320 480 1320 510 {lab=sp}
N 1320 570 1320 600 {lab=#net11}
N 1320 600 1320 630 {lab=#net11}
N 1320 690 1320 720 {lab=#net12}
N 1320 720 1320 750 {lab=#net12}
N 1320 810 1320 840 {lab=sn}
N 1320 660 1360 660 {lab=vss}
N 1320 600 1570 600 {lab=#net11}
N 1320 720 1570 720 {lab=#net12}
N 1570 660 1570 675 {lab=vss}
N 1570 780 1570 795 {lab=vss}
N 1510 630 1570 630 {lab=vss}
N 1510 750 1570 750 {lab=vss}
N 1610 630 1610 690 {lab=ctle_c2}
N 1610 690 1610 750 {lab=ctle_c2}
N 1610 690 1640 690 {lab=ctle_c2}
C {ipin.sym} -40 -90 0 0 {name=p1 lab=inp}
C {ipin.sym} 1840 -90 0 1 {name=p2 lab=inn}
C {opin.sym} 1920 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -120 -140 0 1 {name=p4 lab=outn}
C {ipin.sym} 160 660 0 0 {name=p5 lab=ctle_c0}
C {ipin.sym} 720 660 0 0 {name=p6 lab=ctle_c1}
C {ipin.sym} 1280 660 0 0 {name=p7 lab=ctle_c2}
C {ipin.sym} 580 180 0 0 {name=p8 lab=ctle_r0}
C {ipin.sym} 1140 180 0 0 {name=p9 lab=ctle_r1}
C {ipin.sym} -40 910 0 0 {name=p10 lab=vbn}
C {iopin.sym} -260 -300 0 1 {name=p11 lab=vdd}
C {iopin.sym} -260 980 0 1 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -210 0 0 {name=RLP w=2u l=3.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 40 -90 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 -90 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1800 -210 0 1 {name=RLN w=2u l=3.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1840 910 0 1 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 40 910 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sym/nfet.sym} -20 -90 0 0 {name=M1 w=40u l=0.13u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 1760 910 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=sp}
C {lab_wire.sym} 1720 360 0 0 {name=l7 sig_type=std_logic lab=sn}
C {lab_wire.sym} 80 480 0 0 {name=l8 sig_type=std_logic lab=sp}
C {sym/nfet.sym} 1820 -90 0 1 {name=M2 w=40u l=0.13u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_wire.sym} 1720 840 0 0 {name=l9 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 180 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 70 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 290 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} -20 910 0 0 {name=MT1 w=16u l=0.5u ng=8 m=3 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 680 120 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 240 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 70 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1820 910 0 1 {name=MT2 w=16u l=0.5u ng=8 m=3 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 1200 290 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 120 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 240 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 660 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 200 180 0 0 {name=RS0 w=1u l=5.545u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 450 675 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 795 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 760 60 0 0 {name=RA0P w=1u l=10.68u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 390 630 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 390 750 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 740 180 0 0 {name=MR0 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 690 0 1 {name=l25 sig_type=std_logic lab=ctle_c0}
C {lab_pin.sym} 800 660 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 675 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1010 795 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 760 300 2 1 {name=RA0N w=1u l=10.68u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 950 630 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 950 750 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1320 60 0 0 {name=RA1P w=1u l=5.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 690 0 1 {name=l31 sig_type=std_logic lab=ctle_c1}
C {lab_pin.sym} 1360 660 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1300 180 0 0 {name=MR1 w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1570 675 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1570 795 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 630 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1510 750 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1320 300 2 1 {name=RA1N w=1u l=5.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1640 690 0 1 {name=l37 sig_type=std_logic lab=ctle_c2}
C {sym/pfet.sym} 620 120 0 0 {name=MPI0 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 620 240 0 0 {name=MNI0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 1180 120 0 0 {name=MPI1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1180 240 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cmim.sym} 200 540 0 0 {name=CC0P w=12.5u l=12.5u m=1 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 180 660 0 0 {name=MC0 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/cap_cmim.sym} 200 780 2 1 {name=CC0N w=12.5u l=12.5u m=1 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 470 630 0 1 {name=MC0P w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 470 750 0 1 {name=MC0N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cmim.sym} 760 540 0 0 {name=CC1P w=12.5u l=12.5u m=2 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 740 660 0 0 {name=MC1 w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sg13g2_pr/cap_cmim.sym} 760 780 2 1 {name=CC1N w=12.5u l=12.5u m=2 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 1030 630 0 1 {name=MC1P w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 1030 750 0 1 {name=MC1N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cmim.sym} 1320 540 0 0 {name=CC2P w=12.5u l=12.5u m=4 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 1300 660 0 0 {name=MC2 w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {sg13g2_pr/cap_cmim.sym} 1320 780 2 1 {name=CC2N w=12.5u l=12.5u m=4 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 1590 630 0 1 {name=MC2P w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 1590 750 0 1 {name=MC2N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
