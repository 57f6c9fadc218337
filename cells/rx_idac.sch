v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_idac: sign-magnitude current DAC, 6 magnitude bits (binary) + sign, NMOS current sink steered to outp or outn
Ports: b0 b1 b2 b3 b4 b5 sign outp outn vbn vdd vss   (vdd added: it supplies the local sign inverter)
 b0 = LSB; sign 0 sinks the current from outp, sign 1 from outn; codes are CMOS levels (1 = vdd).
 One cell serves all uses: 5-bit magnitudes (taps 2 and 3) tie b5 to vss.
Topology: MC0..MC5 = 1, 2, 4, 8, 16, 32 parallel unit sinks (0.3u/3u, gate vbn), each in series with its bit
 switch MB0..MB5 (gate bK) into a common node com; MSP (gate signb) and MSN (gate sign) steer com to outp or outn;
 signb from the local inverter MIP/MIN.
Sizes and reasons:
 MC unit 0.3u/3u: about 1.9 uA at vbn (the 4u/0.5u unit scaled down; long L for matching and output resistance),
  so the LSB at the 695 ohm summer load is about 1.3 mV; m=2^k keeps the weights binary by construction.
 MB 0.3u (b0..b3), 0.5u (b4), 1u (b5), L=0.13u; MSP/MSN 2u/0.13u ng=2: small drops at up to 120 uA.
 Full scale 63 LSB = about 120 uA at tt.
Uses and figures at tt (deck build/work/dfe/dac_cal.py, diff. output change for a code, all other codes 0):
 tap 1 (two cells in parallel): 2.57 mV/LSB at code 1, 76.7 mV at 32, 136.6 mV at 63 (tap pair compresses).
 taps 2 and 3 (one cell, b5 low): 1.29 mV/LSB at code 1, 19.6 mV at 16, 37.3 mV at 31.
 offset (one cell onto the summer outputs): 1.29 mV/LSB at 1, 39.6 mV at 32, 76.8 mV at 63 (about 1.87 uA LSB).
 threshold (one cell into thp/thn through 1.48 kohm plus one cell, same code, on the opposite summer output):
  2.92 mV/LSB at 1, 89.7 mV at 32, 173.6 mV at 63 at the error latch; the summer's own diff. output moves 0.28 mV.} -40 -510 0 0 0.3 0.3 {}
C {ipin.sym} -200 300 0 0 {name=p1 lab=b0}
C {ipin.sym} -200 340 0 0 {name=p2 lab=b1}
C {ipin.sym} -200 380 0 0 {name=p3 lab=b2}
C {ipin.sym} -200 420 0 0 {name=p4 lab=b3}
C {ipin.sym} -200 460 0 0 {name=p5 lab=b4}
C {ipin.sym} -200 500 0 0 {name=p6 lab=b5}
C {ipin.sym} -200 540 0 0 {name=p7 lab=sign}
C {iopin.sym} -200 580 0 0 {name=p8 lab=outp}
C {iopin.sym} -200 620 0 0 {name=p9 lab=outn}
C {ipin.sym} -200 660 0 0 {name=p10 lab=vbn}
C {iopin.sym} -200 700 0 0 {name=p11 lab=vdd}
C {iopin.sym} -200 740 0 0 {name=p12 lab=vss}
C {sym/pfet.sym} 0 300 0 0 {name=MIP w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 330 0 0 {name=l1 sig_type=std_logic lab=signb}
C {lab_pin.sym} 20 270 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=sign}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 240 300 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 260 270 0 0 {name=l5 sig_type=std_logic lab=signb}
C {lab_pin.sym} 260 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l7 sig_type=std_logic lab=sign}
C {lab_pin.sym} 260 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 300 0 0 {name=MC0 w=0.3u l=3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 500 270 0 0 {name=l9 sig_type=std_logic lab=n0}
C {lab_pin.sym} 500 330 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 300 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 300 0 0 {name=MB0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 740 270 0 0 {name=l13 sig_type=std_logic lab=com}
C {lab_pin.sym} 740 330 0 0 {name=l14 sig_type=std_logic lab=n0}
C {lab_pin.sym} 700 300 0 0 {name=l15 sig_type=std_logic lab=b0}
C {lab_pin.sym} 740 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 300 0 0 {name=MC1 w=0.3u l=3u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 980 270 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 330 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 300 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=MB1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 270 0 0 {name=l21 sig_type=std_logic lab=com}
C {lab_pin.sym} 1220 330 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1180 300 0 0 {name=l23 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 300 0 0 {name=MC2 w=0.3u l=3u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1460 270 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1460 330 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1460 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 300 0 0 {name=MB2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1700 270 0 0 {name=l29 sig_type=std_logic lab=com}
C {lab_pin.sym} 1700 330 0 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1660 300 0 0 {name=l31 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 0 500 0 0 {name=MC3 w=0.3u l=3u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 470 0 0 {name=l33 sig_type=std_logic lab=n3}
C {lab_pin.sym} 20 530 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 500 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 500 0 0 {name=MB3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 260 470 0 0 {name=l37 sig_type=std_logic lab=com}
C {lab_pin.sym} 260 530 0 0 {name=l38 sig_type=std_logic lab=n3}
C {lab_pin.sym} 220 500 0 0 {name=l39 sig_type=std_logic lab=b3}
C {lab_pin.sym} 260 500 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 480 500 0 0 {name=MC4 w=0.3u l=3u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 500 470 0 0 {name=l41 sig_type=std_logic lab=n4}
C {lab_pin.sym} 500 530 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 500 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 500 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 720 500 0 0 {name=MB4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 740 470 0 0 {name=l45 sig_type=std_logic lab=com}
C {lab_pin.sym} 740 530 0 0 {name=l46 sig_type=std_logic lab=n4}
C {lab_pin.sym} 700 500 0 0 {name=l47 sig_type=std_logic lab=b4}
C {lab_pin.sym} 740 500 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 960 500 0 0 {name=MC5 w=0.3u l=3u ng=1 m=32 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 980 470 0 0 {name=l49 sig_type=std_logic lab=n5}
C {lab_pin.sym} 980 530 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 500 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 500 0 0 {name=MB5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 470 0 0 {name=l53 sig_type=std_logic lab=com}
C {lab_pin.sym} 1220 530 0 0 {name=l54 sig_type=std_logic lab=n5}
C {lab_pin.sym} 1180 500 0 0 {name=l55 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1220 500 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 500 0 0 {name=MSP w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1460 470 0 0 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 530 0 0 {name=l58 sig_type=std_logic lab=com}
C {lab_pin.sym} 1420 500 0 0 {name=l59 sig_type=std_logic lab=signb}
C {lab_pin.sym} 1460 500 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 500 0 0 {name=MSN w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 1700 470 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 530 0 0 {name=l62 sig_type=std_logic lab=com}
C {lab_pin.sym} 1660 500 0 0 {name=l63 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1700 500 0 0 {name=l64 sig_type=std_logic lab=vss}
