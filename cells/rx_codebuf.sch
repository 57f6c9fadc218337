v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_codebuf: the complements of one 7-bit sign-magnitude code bus (b0..b5 magnitude, sign) for the
 rx_idac cells on that bus: seven static CMOS inverters, bbk = not bk, signb = not sign.
Ports: b0 b1 b2 b3 b4 b5 sign bb0 bb1 bb2 bb3 bb4 bb5 signb vdd vss
Use: one cell per code bus in spice/rx_dfe.sp (t1, t2, t3, offe, offo, th); it drives the dump switches
 (MDk, gate bbk) and the outp steering switch (MSP, gate signb) of every rx_idac on the bus, whose own
 inverters it replaces (the DACs take each bit and its complement as ports). The codes are static: the
 inverters only set CMOS levels, so the DACs' currents do not depend on where the complement is made.
Topology: seven inverters MIPk/MINk (k = 0..5) and MIP/MIN (sign), input on the left, output on the right.
Sizes and reasons: pfet 0.5u/0.13u, nfet 0.3u/0.13u, the sizes of the inverters formerly inside rx_idac
 (minimum length; the PMOS wider for a balanced static level, which is all a static code needs). Load: the
 gates of the dump switches (0.3u to 1u x 0.13u) and of MSP (2u ng=2) of up to four rx_idac cells and 50 um
 of wire (10 fF, in rx_dfe) per output; settling after a code change is set by the DAC's tail nodes
 (rx_idac), not by these inverters.
Figures: none of its own; the DAC steps and full scales of benches/blk_dac.sp are made through this cell.} -100 -560 0 0 0.3 0.3 {}
T {bit 0} -20 -200 0 0 0.25 0.25 {}
T {bit 1} 300 -200 0 0 0.25 0.25 {}
T {bit 2} 620 -200 0 0 0.25 0.25 {}
T {bit 3} 940 -200 0 0 0.25 0.25 {}
T {bit 4} 1260 -200 0 0 0.25 0.25 {}
T {bit 5} 1580 -200 0 0 0.25 0.25 {}
T {sign} 1900 -200 0 0 0.25 0.25 {}
N 0 -60 0 0 {lab=b0}
N 0 0 0 60 {lab=b0}
N -60 0 0 0 {lab=b0}
N 40 -30 40 0 {lab=bb0}
N 40 0 40 30 {lab=bb0}
N 40 0 120 0 {lab=bb0}
N 40 -90 40 -140 {lab=vdd}
N 40 90 40 140 {lab=vss}
N 40 -60 80 -60 {lab=vdd}
N 40 60 80 60 {lab=vss}
N 320 -60 320 0 {lab=b1}
N 320 0 320 60 {lab=b1}
N 260 0 320 0 {lab=b1}
N 360 -30 360 0 {lab=bb1}
N 360 0 360 30 {lab=bb1}
N 360 0 440 0 {lab=bb1}
N 360 -90 360 -140 {lab=vdd}
N 360 90 360 140 {lab=vss}
N 360 -60 400 -60 {lab=vdd}
N 360 60 400 60 {lab=vss}
N 640 -60 640 0 {lab=b2}
N 640 0 640 60 {lab=b2}
N 580 0 640 0 {lab=b2}
N 680 -30 680 0 {lab=bb2}
N 680 0 680 30 {lab=bb2}
N 680 0 760 0 {lab=bb2}
N 680 -90 680 -140 {lab=vdd}
N 680 90 680 140 {lab=vss}
N 680 -60 720 -60 {lab=vdd}
N 680 60 720 60 {lab=vss}
N 960 -60 960 0 {lab=b3}
N 960 0 960 60 {lab=b3}
N 900 0 960 0 {lab=b3}
N 1000 -30 1000 0 {lab=bb3}
N 1000 0 1000 30 {lab=bb3}
N 1000 0 1080 0 {lab=bb3}
N 1000 -90 1000 -140 {lab=vdd}
N 1000 90 1000 140 {lab=vss}
N 1000 -60 1040 -60 {lab=vdd}
N 1000 60 1040 60 {lab=vss}
N 1280 -60 1280 0 {lab=b4}
N 1280 0 1280 60 {lab=b4}
N 1220 0 1280 0 {lab=b4}
N 1320 -30 1320 0 {lab=bb4}
N 1320 0 1320 30 {lab=bb4}
N 1320 0 1400 0 {lab=bb4}
N 1320 -90 1320 -140 {lab=vdd}
N 1320 90 1320 140 {lab=vss}
N 1320 -60 1360 -60 {lab=vdd}
N 1320 60 1360 60 {lab=vss}
N 1600 -60 1600 0 {lab=b5}
N 1600 0 1600 60 {lab=b5}
N 1540 0 1600 0 {lab=b5}
N 1640 -30 1640 0 {lab=bb5}
N 1640 0 1640 30 {lab=bb5}
N 1640 0 1720 0 {lab=bb5}
N 1640 -90 1640 -140 {lab=vdd}
N 1640 90 1640 140 {lab=vss}
N 1640 -60 1680 -60 {lab=vdd}
N 1640 60 1680 60 {lab=vss}
N 1920 -60 1920 0 {lab=sign}
N 1920 0 1920 60 {lab=sign}
N 1860 0 1920 0 {lab=sign}
N 1960 -30 1960 0 {lab=signb}
N 1960 0 1960 30 {lab=signb}
N 1960 0 2040 0 {lab=signb}
N 1960 -90 1960 -140 {lab=vdd}
N 1960 90 1960 140 {lab=vss}
N 1960 -60 2000 -60 {lab=vdd}
N 1960 60 2000 60 {lab=vss}
N -200 -140 -160 -140 {lab=vdd}
N -200 140 -160 140 {lab=vss}
C {ipin.sym} -60 0 0 0 {name=p1 lab=b0}
C {ipin.sym} 260 0 0 0 {name=p2 lab=b1}
C {ipin.sym} 580 0 0 0 {name=p3 lab=b2}
C {ipin.sym} 900 0 0 0 {name=p4 lab=b3}
C {ipin.sym} 1220 0 0 0 {name=p5 lab=b4}
C {ipin.sym} 1540 0 0 0 {name=p6 lab=b5}
C {ipin.sym} 1860 0 0 0 {name=p7 lab=sign}
C {opin.sym} 120 0 0 0 {name=p8 lab=bb0}
C {opin.sym} 440 0 0 0 {name=p9 lab=bb1}
C {opin.sym} 760 0 0 0 {name=p10 lab=bb2}
C {opin.sym} 1080 0 0 0 {name=p11 lab=bb3}
C {opin.sym} 1400 0 0 0 {name=p12 lab=bb4}
C {opin.sym} 1720 0 0 0 {name=p13 lab=bb5}
C {opin.sym} 2040 0 0 0 {name=p14 lab=signb}
C {iopin.sym} -200 -140 0 1 {name=p15 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p16 lab=vss}
C {sym/pfet.sym} 20 -60 0 0 {name=MIP0 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 20 60 0 0 {name=MIN0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 40 -140 1 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 140 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 340 -60 0 0 {name=MIP1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 340 60 0 0 {name=MIN1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 360 -140 1 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 140 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -60 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 660 -60 0 0 {name=MIP2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 660 60 0 0 {name=MIN2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 680 -140 1 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 140 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -60 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 980 -60 0 0 {name=MIP3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 980 60 0 0 {name=MIN3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1000 -140 1 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 140 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -60 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1300 -60 0 0 {name=MIP4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 1300 60 0 0 {name=MIN4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 -140 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 140 3 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1360 -60 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 60 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1620 -60 0 0 {name=MIP5 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 1620 60 0 0 {name=MIN5 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1640 -140 1 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 140 3 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -60 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 60 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1940 -60 0 0 {name=MIP w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 1940 60 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1960 -140 1 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1960 140 3 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 -60 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 60 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 -140 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -160 140 0 1 {name=l30 sig_type=std_logic lab=vss}
