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
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RLP w=2u l=3.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=outn}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RLN w=2u l=3.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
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
C {sym/nfet.sym} 0 200 0 0 {name=MT1 w=16u l=0.5u ng=8 m=3 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 20 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sym/nfet.sym} 200 200 0 0 {name=MT2 w=16u l=0.5u ng=8 m=3 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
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
Measured (benches/ctle.sp: rx_term, rx_bias, the whole rx_tap1 as load with 20 fF wire per output, ac from
the line; largest code r=3 c=7 and the chosen code r=2 c=5):
  corner  boost 750M  DC gain   peak      supply  out CM   | r2c5: boost  DC gain   left for 18 dB
  tt      8.92 dB     -5.93 dB  1.20 GHz  539 uA  1.055 V  |       6.66   -4.71 dB  2.27 dB
  slow    9.04 dB     -6.20 dB  1.02 GHz  472 uA  0.999 V  |       7.04   -5.02 dB  2.00 dB
  fast    8.50 dB     -5.76 dB  1.38 GHz  587 uA  1.117 V  |       6.00   -4.51 dB  2.49 dB
  (boost: gain at 750 MHz over 1 MHz; supply: copy a's CTLE current, the tails' 6 units of unit B, which
  carry 91 / 80 / 98 uA each at tt / slow / fast: rx_bias header.)} -400 -1004 0 0 0.3 0.3 {}
