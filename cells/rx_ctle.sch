v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ctle_c0}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ctle_c1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ctle_c2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ctle_r0}
C {ipin.sym} -400 320 0 0 {name=p9 lab=ctle_r1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=vbn}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RLP w=2u l=6.58u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RLN w=2u l=6.58u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=outp}
C {sym/nfet.sym} 0 0 0 0 {name=M1 w=40u l=0.13u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l6 lab=sp}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sym/nfet.sym} 200 0 0 0 {name=M2 w=40u l=0.13u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=sn}
C {lab_pin.sym} 180 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sym/nfet.sym} 0 200 0 0 {name=MT1 w=4u l=0.5u ng=2 m=3 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 200 200 0 0 {name=MT2 w=4u l=0.5u ng=2 m=3 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=sn}
C {lab_pin.sym} 220 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RS0 w=1u l=5.545u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=sp}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=sn}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RA0P w=1u l=10.68u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=xr0p}
C {sym/nfet.sym} 560 100 0 0 {name=MR0 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 580 70 0 0 {name=l25 lab=xr0p}
C {lab_pin.sym} 580 130 0 0 {name=l26 lab=xr0n}
C {lab_pin.sym} 540 100 0 0 {name=l27 lab=rb0}
C {lab_pin.sym} 580 100 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RA0N w=1u l=10.68u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=sn}
C {lab_pin.sym} 700 30 0 0 {name=l30 lab=xr0n}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RA1P w=1u l=5.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=xr1p}
C {sym/nfet.sym} 860 100 0 0 {name=MR1 w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 880 70 0 0 {name=l33 lab=xr1p}
C {lab_pin.sym} 880 130 0 0 {name=l34 lab=xr1n}
C {lab_pin.sym} 840 100 0 0 {name=l35 lab=rb1}
C {lab_pin.sym} 880 100 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RA1N w=1u l=5.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 1000 30 0 0 {name=l38 lab=xr1n}
C {sym/pfet.sym} 500 300 0 0 {name=MPI0 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 330 0 0 {name=l39 lab=rb0}
C {lab_pin.sym} 520 270 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 480 300 0 0 {name=l41 lab=ctle_r0}
C {lab_pin.sym} 520 300 0 0 {name=l42 lab=vdd}
C {sym/nfet.sym} 500 400 0 0 {name=MNI0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 370 0 0 {name=l43 lab=rb0}
C {lab_pin.sym} 520 430 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 480 400 0 0 {name=l45 lab=ctle_r0}
C {lab_pin.sym} 520 400 0 0 {name=l46 lab=vss}
C {sym/pfet.sym} 700 300 0 0 {name=MPI1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 330 0 0 {name=l47 lab=rb1}
C {lab_pin.sym} 720 270 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l49 lab=ctle_r1}
C {lab_pin.sym} 720 300 0 0 {name=l50 lab=vdd}
C {sym/nfet.sym} 700 400 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 370 0 0 {name=l51 lab=rb1}
C {lab_pin.sym} 720 430 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l53 lab=ctle_r1}
C {lab_pin.sym} 720 400 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CC0P w=12.5u l=12.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 1200 30 0 0 {name=l56 lab=xc0p}
C {sym/nfet.sym} 1260 100 0 0 {name=MC0 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1280 70 0 0 {name=l57 lab=xc0p}
C {lab_pin.sym} 1280 130 0 0 {name=l58 lab=xc0n}
C {lab_pin.sym} 1240 100 0 0 {name=l59 lab=ctle_c0}
C {lab_pin.sym} 1280 100 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CC0N w=12.5u l=12.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l61 lab=sn}
C {lab_pin.sym} 1400 30 0 0 {name=l62 lab=xc0n}
C {sym/nfet.sym} 1200 200 0 0 {name=MC0P w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 170 0 0 {name=l63 lab=xc0p}
C {lab_pin.sym} 1220 230 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l65 lab=ctle_c0}
C {lab_pin.sym} 1220 200 0 0 {name=l66 lab=vss}
C {sym/nfet.sym} 1400 200 0 0 {name=MC0N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1420 170 0 0 {name=l67 lab=xc0n}
C {lab_pin.sym} 1420 230 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l69 lab=ctle_c0}
C {lab_pin.sym} 1420 200 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CC1P w=12.5u l=12.5u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 1500 30 0 0 {name=l72 lab=xc1p}
C {sym/nfet.sym} 1560 100 0 0 {name=MC1 w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1580 70 0 0 {name=l73 lab=xc1p}
C {lab_pin.sym} 1580 130 0 0 {name=l74 lab=xc1n}
C {lab_pin.sym} 1540 100 0 0 {name=l75 lab=ctle_c1}
C {lab_pin.sym} 1580 100 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CC1N w=12.5u l=12.5u m=2 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 1700 30 0 0 {name=l78 lab=xc1n}
C {sym/nfet.sym} 1500 200 0 0 {name=MC1P w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 170 0 0 {name=l79 lab=xc1p}
C {lab_pin.sym} 1520 230 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l81 lab=ctle_c1}
C {lab_pin.sym} 1520 200 0 0 {name=l82 lab=vss}
C {sym/nfet.sym} 1700 200 0 0 {name=MC1N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 170 0 0 {name=l83 lab=xc1n}
C {lab_pin.sym} 1720 230 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l85 lab=ctle_c1}
C {lab_pin.sym} 1720 200 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CC2P w=12.5u l=12.5u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l87 lab=sp}
C {lab_pin.sym} 1800 30 0 0 {name=l88 lab=xc2p}
C {sym/nfet.sym} 1860 100 0 0 {name=MC2 w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1880 70 0 0 {name=l89 lab=xc2p}
C {lab_pin.sym} 1880 130 0 0 {name=l90 lab=xc2n}
C {lab_pin.sym} 1840 100 0 0 {name=l91 lab=ctle_c2}
C {lab_pin.sym} 1880 100 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CC2N w=12.5u l=12.5u m=4 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 2000 30 0 0 {name=l94 lab=xc2n}
C {sym/nfet.sym} 1800 200 0 0 {name=MC2P w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 170 0 0 {name=l95 lab=xc2p}
C {lab_pin.sym} 1820 230 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l97 lab=ctle_c2}
C {lab_pin.sym} 1820 200 0 0 {name=l98 lab=vss}
C {sym/nfet.sym} 2000 200 0 0 {name=MC2N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 170 0 0 {name=l99 lab=xc2n}
C {lab_pin.sym} 2020 230 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l101 lab=ctle_c2}
C {lab_pin.sym} 2020 200 0 0 {name=l102 lab=vss}
T {rx_ctle: one source-degenerated CML CTLE stage with switched rppd and cap_cmim degeneration.
Ports: inp inn outp outn ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1 vbn vdd vss.  vbn from rx_bias vbn1.
outp-outn = +gain x (inp-inn): M1 (gate inp) drives outn, M2 (gate inn) drives outp.
Input pair M1 M2: nfet W=40u L=0.13u ng=8 at 282 uA each (tt): gm 3.95 mS, gm/Id 14, Vgs 0.53 V, so the
sources sit at 0.37 V with the 0.90 V input common mode and the tails keep Vds 0.36 V over Vdsat 0.31 V at slow.
Split tails MT1 (sp) MT2 (sn): 3 units each (unit nfet W=4u L=0.5u ng=2 on vbn, m=3), 300 uA nominal,
282 uA measured at Vds 0.37 V.
Loads RLP RLN: rppd w=2u l=6.58u, 880 ohm to vdd: 0.25 V drop, output CM 0.95 V at tt; gm RL = 3.5 is the
high-frequency gain; output pole with two summer pairs and 20 fF wire estimated near 2.5 GHz.
Degeneration between sp and sn, conductance G = G_base + G0 x (3 - r), r = 2 ctle_r1 + ctle_r0:
  RS0 rppd w=1u l=5.545u (1.5 kohm) always; RA0P-MR0-RA0N: 2 x rppd w=1u l=10.68u (5.6 kohm) through MR0
  (W=4u); RA1P-MR1-RA1N: 2 x rppd w=1u l=5.2u (2.8 kohm) through MR1 (W=8u ng=2). The switches sit in the
  middle (differential virtual ground, 0.37 V) and are gated by the inverted bits rb0 rb1 (inverters MPI/MNI,
  pfet 1u, nfet 0.5u): a bit at 1 opens its parallel branch, so more degeneration, lower DC gain, more boost.
  r=3 leaves 1.5 kohm: DC gain about 2 RL/(Rs + 2/gm) = -2 dB, boost limit 1 + gm Rs/2 = 4 (12 dB).
Degeneration capacitors, binary in c = 4 ctle_c2 + 2 ctle_c1 + ctle_c0: each bit is two cap_cmim in series
through an NMOS switch, sp-CCkP-xckp-MCk-xckn-CCkN-sn, caps 12.5u x 12.5u (234 fF) with m = 1, 2, 4, switch W
= 4u, 8u, 16u (Ron x C the same), so 117, 234, 468 fF between the sources. Two small pull-downs (W=0.5u)
per bit hold xckp/xckn at vss while the bit is 1, so the switch sees Vgs = vdd; when the bit is 0 the nodes
float behind the open switch and only junction capacitance remains (code 0 is flat).
At r=3 c=7: zero near 130 MHz (1.5 kohm, 819 fF), pole near 520 MHz, measured peak 1.1 GHz.
Linearity (DC sweep of the pad voltage): at 400 mVppd differential the output is within 1.5 % of linear
at tt, slow and fast (flat and largest boost codes; 0.44 Vppd out at flat), at 600 mVppd within 4 %.
Measured (benches/ctle.sp: rx_term, rx_bias, two summer input pairs and 20 fF wire per output), r=3 c=7:
  corner  boost 750M  DC gain  peak      supply  out CM
  tt      8.7 dB      -2.0 dB  1.10 GHz  563 uA  0.951 V
  slow    8.9 dB      -2.0 dB  0.98 GHz  552 uA  0.869 V
  fast    8.3 dB      -2.0 dB  1.23 GHz  574 uA  1.032 V
Flat code (all bits 0): -3 dB bandwidth 2.56 GHz tt, 2.42 GHz slow, 2.71 GHz fast (-0.4 dB at 750 MHz).
Boost at 750 MHz over 1 MHz (dB) for each code; DC gain per r (c does not change it):
  tt    r0 DC +1.0: -0.4 0.4 1.7 2.9 3.9 4.6 5.1 5.5   (c = 0..7)
        r1 DC +0.2: -0.4 0.7 2.3 3.6 4.7 5.4 6.0 6.4
        r2 DC -0.8: -0.4 1.1 3.1 4.6 5.7 6.4 7.0 7.4
        r3 DC -2.0: -0.3 1.8 4.2 5.8 7.0 7.8 8.3 8.7
  slow  r0 DC +0.9: -0.4 0.7 2.2 3.5 4.4 5.0 5.5 5.8
        r1 DC +0.2: -0.4 1.0 2.9 4.2 5.2 5.8 6.3 6.6
        r2 DC -0.8: -0.4 1.5 3.7 5.2 6.2 6.8 7.3 7.6
        r3 DC -2.0: -0.4 2.3 4.8 6.4 7.4 8.1 8.5 8.9
  fast  r0 DC +1.1: -0.3 0.2 1.2 2.3 3.2 4.0 4.6 5.0
        r1 DC +0.3: -0.3 0.4 1.7 2.9 4.0 4.8 5.4 5.9
        r2 DC -0.7: -0.3 0.7 2.4 3.8 5.0 5.8 6.5 6.9
        r3 DC -2.0: -0.3 1.2 3.4 5.0 6.3 7.2 7.8 8.3
} -400 -1004 0 0 0.3 0.3 {}
