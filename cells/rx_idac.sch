v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_idac: sign-magnitude current DAC, 6 magnitude bits (binary) + sign; each bit's current steered either
 to the output pair (bit 1) or to the dump port (bit 0), so the cell's total current never depends on its code.
Ports: b0 b1 b2 b3 b4 b5 sign outp outn dump vbn vdd vss
 b0 = LSB; sign 0 sinks the on-current from outp, sign 1 from outn; codes are CMOS levels (1 = vdd).
 dump: where the off bits' current goes. Taps and offsets tie it to vdd (their summer current then follows
 the code, as before); the threshold DACs tie it to a summer output so that the summer's load carries the
 cell's full scale at every code (spice/rx_dfe.sp). One cell serves all uses: 5-bit magnitudes (taps 2 and
 3) tie b5 to vss (its 32 units then go to dump).
Topology: MC0..MC5 = 1, 2, 4, 8, 16, 32 parallel unit sinks (nfet 1u/10u, gate vbn), each drain nk through
 MBk (gate bk) into the common node com or through MDk (gate bbk, the bit inverted by MIPk/MINk) into dump;
 MSP (gate signb) and MSN (gate sign) steer com to outp or outn; signb from MIP/MIN.
Sizes and reasons:
 MC unit 1u/10u on vbn2 (rx_bias unit B): about 0.70 uA at tt (the tap-1 step of benches/blk_dac.sp,
  1.133 mV for two cells into the summer's 810 ohm), 0.57 mV a step per cell at the summer output; long L for matching and output resistance, and W = 1u
  (not 0.3u) so that the narrow-width effect no longer sets the step: the unit moves -9 / +7 % over the
  corners (the 0.3u/3u unit of the first cut moved +-20 %). m=2^k keeps the weights binary by construction.
 MB/MD 0.3u (b0..b3), 0.5u (b4), 1u (b5), L=0.13u; MSP/MSN 2u/0.13u ng=2; inverters pfet 0.5u, nfet 0.3u.
 Full scale 63 units, about 44 uA at tt.
Uses and figures (benches/blk_dac.sp, change of the summer output for one code, others 0; tt / slow / fast):
 tap 1 (two cells in parallel): 1.133 / 1.034 / 1.207 mV at code 1, 35.2 / 32.1 / 37.4 at 32, 68.3 / 62.2 /
  72.8 mV at 63.
 taps 2 and 3 (one cell, b5 low): 0.566 / 0.517 / 0.603 mV at code 1, 17.1 / 15.5 / 18.2 mV at 31.
 offset (two cells in parallel onto the summer outputs): 1.134 / 1.035 / 1.208 mV at 1, 69.4 / 63.4 / 73.8
  mV at 63.
 threshold (two cells into thp/thn through 2.7 kohm, dump onto outp, and two compensating cells, same code,
  on the summer outputs, dump onto outn): 3.99 / 3.68 / 4.19 mV at code 1, 62.4 / 57.5 / 65.5 at 16, 244 /
  225 / 256 mV at 63 at the error latch; the summer's own differential output moves -0.13 / -0.11 / -0.14 mV
  and its common mode +1.0 / +0.9 / +1.1 mV from code 0 to 63.
 common mode of the summer output, code 0 to 63: tap 1 -36.7 / -33.6 / -38.7 mV, offset -37.0 / -33.9 /
  -39.1 mV (those DACs dump to vdd).} -400 -2000 0 0 0.3 0.3 {}
C {ipin.sym} -600 300 0 0 {name=p1 lab=b0}
C {ipin.sym} -600 340 0 0 {name=p2 lab=b1}
C {ipin.sym} -600 380 0 0 {name=p3 lab=b2}
C {ipin.sym} -600 420 0 0 {name=p4 lab=b3}
C {ipin.sym} -600 460 0 0 {name=p5 lab=b4}
C {ipin.sym} -600 500 0 0 {name=p6 lab=b5}
C {ipin.sym} -600 540 0 0 {name=p7 lab=sign}
C {iopin.sym} -600 580 0 0 {name=p8 lab=outp}
C {iopin.sym} -600 620 0 0 {name=p9 lab=outn}
C {iopin.sym} -600 660 0 0 {name=p10 lab=dump}
C {ipin.sym} -600 700 0 0 {name=p11 lab=vbn}
C {iopin.sym} -600 740 0 0 {name=p12 lab=vdd}
C {iopin.sym} -600 780 0 0 {name=p13 lab=vss}
C {sym/pfet.sym} 0 2000 0 0 {name=MIP w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1970 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l2 sig_type=std_logic lab=signb}
C {lab_pin.sym} -20 2000 0 0 {name=l3 sig_type=std_logic lab=sign}
C {lab_pin.sym} 20 2000 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 240 2000 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 260 1970 0 0 {name=l5 sig_type=std_logic lab=signb}
C {lab_pin.sym} 260 2030 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l7 sig_type=std_logic lab=sign}
C {lab_pin.sym} 260 2000 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2000 0 0 {name=MC0 w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 500 1970 0 0 {name=l9 sig_type=std_logic lab=n0}
C {lab_pin.sym} 500 2030 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 2000 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 2000 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 2000 0 0 {name=MB0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 740 1970 0 0 {name=l13 sig_type=std_logic lab=com}
C {lab_pin.sym} 740 2030 0 0 {name=l14 sig_type=std_logic lab=n0}
C {lab_pin.sym} 700 2000 0 0 {name=l15 sig_type=std_logic lab=b0}
C {lab_pin.sym} 740 2000 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 2000 0 0 {name=MD0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 980 1970 0 0 {name=l17 sig_type=std_logic lab=dump}
C {lab_pin.sym} 980 2030 0 0 {name=l18 sig_type=std_logic lab=n0}
C {lab_pin.sym} 940 2000 0 0 {name=l19 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 980 2000 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1200 2000 0 0 {name=MIP0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1970 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2030 0 0 {name=l22 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1180 2000 0 0 {name=l23 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1220 2000 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1440 2000 0 0 {name=MIN0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1460 1970 0 0 {name=l25 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1460 2030 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2000 0 0 {name=l27 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1460 2000 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 2000 0 0 {name=MC1 w=1u l=10u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 1970 0 0 {name=l29 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1700 2030 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2000 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 2000 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 2000 0 0 {name=MB1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1940 1970 0 0 {name=l33 sig_type=std_logic lab=com}
C {lab_pin.sym} 1940 2030 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1900 2000 0 0 {name=l35 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1940 2000 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2160 2000 0 0 {name=MD1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2180 1970 0 0 {name=l37 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2180 2030 0 0 {name=l38 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2140 2000 0 0 {name=l39 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 2180 2000 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 2400 2000 0 0 {name=MIP1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1970 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 2030 0 0 {name=l42 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 2380 2000 0 0 {name=l43 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2420 2000 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 0 2200 0 0 {name=MIN1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2170 0 0 {name=l45 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 20 2230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l47 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 2200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 2200 0 0 {name=MC2 w=1u l=10u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 2170 0 0 {name=l49 sig_type=std_logic lab=n2}
C {lab_pin.sym} 260 2230 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2200 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 260 2200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2200 0 0 {name=MB2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 500 2170 0 0 {name=l53 sig_type=std_logic lab=com}
C {lab_pin.sym} 500 2230 0 0 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 460 2200 0 0 {name=l55 sig_type=std_logic lab=b2}
C {lab_pin.sym} 500 2200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 2200 0 0 {name=MD2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 740 2170 0 0 {name=l57 sig_type=std_logic lab=dump}
C {lab_pin.sym} 740 2230 0 0 {name=l58 sig_type=std_logic lab=n2}
C {lab_pin.sym} 700 2200 0 0 {name=l59 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 740 2200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 960 2200 0 0 {name=MIP2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 980 2170 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2230 0 0 {name=l62 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 940 2200 0 0 {name=l63 sig_type=std_logic lab=b2}
C {lab_pin.sym} 980 2200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1200 2200 0 0 {name=MIN2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 2170 0 0 {name=l65 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 1220 2230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=l67 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1220 2200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 2200 0 0 {name=MC3 w=1u l=10u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 2170 0 0 {name=l69 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1460 2230 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2200 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 2200 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 2200 0 0 {name=MB3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 2170 0 0 {name=l73 sig_type=std_logic lab=com}
C {lab_pin.sym} 1700 2230 0 0 {name=l74 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1660 2200 0 0 {name=l75 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1700 2200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 2200 0 0 {name=MD3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1940 2170 0 0 {name=l77 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1940 2230 0 0 {name=l78 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1900 2200 0 0 {name=l79 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 1940 2200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 2160 2200 0 0 {name=MIP3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2180 2170 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 2230 0 0 {name=l82 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 2140 2200 0 0 {name=l83 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2180 2200 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2400 2200 0 0 {name=MIN3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 2170 0 0 {name=l85 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 2420 2230 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 2200 0 0 {name=l87 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 2200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2400 0 0 {name=MC4 w=1u l=10u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2370 0 0 {name=l89 sig_type=std_logic lab=n4}
C {lab_pin.sym} 20 2430 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l91 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 2400 0 0 {name=MB4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 260 2370 0 0 {name=l93 sig_type=std_logic lab=com}
C {lab_pin.sym} 260 2430 0 0 {name=l94 sig_type=std_logic lab=n4}
C {lab_pin.sym} 220 2400 0 0 {name=l95 sig_type=std_logic lab=b4}
C {lab_pin.sym} 260 2400 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 2400 0 0 {name=MD4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 500 2370 0 0 {name=l97 sig_type=std_logic lab=dump}
C {lab_pin.sym} 500 2430 0 0 {name=l98 sig_type=std_logic lab=n4}
C {lab_pin.sym} 460 2400 0 0 {name=l99 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 500 2400 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 720 2400 0 0 {name=MIP4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 740 2370 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 2430 0 0 {name=l102 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 700 2400 0 0 {name=l103 sig_type=std_logic lab=b4}
C {lab_pin.sym} 740 2400 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 960 2400 0 0 {name=MIN4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 980 2370 0 0 {name=l105 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 980 2430 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2400 0 0 {name=l107 sig_type=std_logic lab=b4}
C {lab_pin.sym} 980 2400 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2400 0 0 {name=MC5 w=1u l=10u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 2370 0 0 {name=l109 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1220 2430 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2400 0 0 {name=l111 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1220 2400 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 2400 0 0 {name=MB5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 2370 0 0 {name=l113 sig_type=std_logic lab=com}
C {lab_pin.sym} 1460 2430 0 0 {name=l114 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1420 2400 0 0 {name=l115 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1460 2400 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 2400 0 0 {name=MD5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1700 2370 0 0 {name=l117 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1700 2430 0 0 {name=l118 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1660 2400 0 0 {name=l119 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1700 2400 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1920 2400 0 0 {name=MIP5 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1940 2370 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 2430 0 0 {name=l122 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 1900 2400 0 0 {name=l123 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1940 2400 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 2160 2400 0 0 {name=MIN5 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2180 2370 0 0 {name=l125 sig_type=std_logic lab=bb5}
C {lab_pin.sym} 2180 2430 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 2400 0 0 {name=l127 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2180 2400 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 2400 0 0 {name=MSP w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 2420 2370 0 0 {name=l129 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2420 2430 0 0 {name=l130 sig_type=std_logic lab=com}
C {lab_pin.sym} 2380 2400 0 0 {name=l131 sig_type=std_logic lab=signb}
C {lab_pin.sym} 2420 2400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 2600 0 0 {name=MSN w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 2570 0 0 {name=l133 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 2630 0 0 {name=l134 sig_type=std_logic lab=com}
C {lab_pin.sym} -20 2600 0 0 {name=l135 sig_type=std_logic lab=sign}
C {lab_pin.sym} 20 2600 0 0 {name=l136 sig_type=std_logic lab=vss}
