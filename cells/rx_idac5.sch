v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_idac5: sign-magnitude current DAC, 5 magnitude bits (binary) + sign: rx_idac without its top
 magnitude bit b5 (MC5, MB5, MD5 and the ports b5, bb5 left out), for taps 2 and 3 of spice/rx_dfe.sp,
 whose codes have 5 magnitude bits. Every other device, size and net is rx_idac's (cells/rx_idac.sch
 gives the reasons for each size); each bit's current is steered either to the output pair (bit 1) or to
 the dump port (bit 0), so the cell's total current never depends on its code.
Why a variant: rx_idac with b5 tied to vss (the former taps 2 and 3) sank its 32 b5 units (about 22 uA at
 tt) into dump (vdd) at every code; the four tap-2/3 cells of rx_dfe thus spent about 0.09 mA on nothing.
 Without them the summer sees the same units at every 5-bit code: the b5 unit was off (its MB5 gate at
 vss), so only its off switch's drain capacitance on com and its leakage leave (figures below).
Ports: b0 b1 b2 b3 b4 sign bb0 bb1 bb2 bb3 bb4 signb outp outn dump vbn vss
 b0 = LSB; sign 0 sinks the on-current from outp, sign 1 from outn; codes are CMOS levels (1 = vdd).
 bbk and signb: the complements of bk and sign from the bus's rx_codebuf (spice/rx_dfe.sp).
 dump: where the off bits' current goes (vdd for taps 2 and 3).
Topology: MC0..MC4 = 1, 2, 4, 8, 16 parallel unit sinks (nfet 1u/10u, gate vbn), each drain nk through
 MBk (gate bk) into the common node com or through MDk (gate bbk) into dump; MSP (gate signb) and MSN
 (gate sign) steer com to outp or outn.
Sizes: as rx_idac: MC unit 1u/10u on vbn2 (about 0.70 uA at tt); MB/MD 0.3u (b0..b3), 0.5u (b4),
 L=0.13u; MSP/MSN 2u/0.13u ng=2. Full scale 31 units, about 22 uA at tt.
Figures (benches/blk_dac.sp, its tap-2 and tap-3 copies on this cell, `signoff sim signoff/lane.toml blk_dac
 --corner tt`, 2026-12-20, against the same bench on rx_idac with b5 low): 0.56643 mV at code 1 (0.56622),
 17.057 mV at 31 (17.05). Every figure of that bench rose by about 0.04 % (tap 1 at 1: 1.1326 -> 1.133 mV,
 offset at 63: 103.87 -> 103.91 mV), those of the cells not changed too: its 22 tap-2/3 cells left their b5
 gates (32 x 1u/10u each) off the shared bias line vbn2, whose gate leakage load fell, and vbn2 rose by
 37 uV (406.778 -> 406.815 mV at tt, rx_bias with 22 cells of either kind, ngspice op, 2026-12-20). The
 lane has four such cells (about 7 uV). Current: 31 units, about 22 uA at tt, at every code.} -100 -950 0 0 0.3 0.3 {}
T {bit 0: 1 unit} 60 250 0 0 0.25 0.25 {}
T {bit 1: 2 units} 740 250 0 0 0.25 0.25 {}
T {bit 2: 4 units} 1420 250 0 0 0.25 0.25 {}
T {bit 3: 8 units} 2100 250 0 0 0.25 0.25 {}
T {bit 4: 16 units} 2780 250 0 0 0.25 0.25 {}
T {sign 0: com to outp; sign 1: com to outn} 4440 -235 0 0 0.25 0.25 {}
N -60 0 -20 0 {lab=b0}
N 20 0 60 0 {lab=vss}
N 60 -20 60 0 {lab=vss}
N 240 0 280 0 {lab=vss}
N 240 -20 240 0 {lab=vss}
N 150 130 190 130 {lab=vss}
N 190 110 190 130 {lab=vss}
N 20 -160 20 -30 {lab=}
N 280 -70 280 -30 {lab=dump}
N 20 30 20 60 {lab=n0}
N 20 60 80 60 {lab=n0}
N 80 60 150 60 {lab=n0}
N 150 60 280 60 {lab=n0}
N 280 30 280 60 {lab=n0}
N 150 60 150 100 {lab=n0}
N 70 130 110 130 {lab=vbn}
N 150 160 150 220 {lab=vss}
N 620 0 660 0 {lab=b1}
N 700 0 740 0 {lab=vss}
N 740 -20 740 0 {lab=vss}
N 920 0 960 0 {lab=vss}
N 920 -20 920 0 {lab=vss}
N 830 130 870 130 {lab=vss}
N 870 110 870 130 {lab=vss}
N 700 -160 700 -30 {lab=}
N 960 -70 960 -30 {lab=dump}
N 700 30 700 60 {lab=n1}
N 700 60 760 60 {lab=n1}
N 760 60 830 60 {lab=n1}
N 830 60 960 60 {lab=n1}
N 960 30 960 60 {lab=n1}
N 830 60 830 100 {lab=n1}
N 750 130 790 130 {lab=vbn}
N 830 160 830 220 {lab=vss}
N 1300 0 1340 0 {lab=b2}
N 1380 0 1420 0 {lab=vss}
N 1420 -20 1420 0 {lab=vss}
N 1600 0 1640 0 {lab=vss}
N 1600 -20 1600 0 {lab=vss}
N 1510 130 1550 130 {lab=vss}
N 1550 110 1550 130 {lab=vss}
N 1380 -160 1380 -30 {lab=}
N 1640 -70 1640 -30 {lab=dump}
N 1380 30 1380 60 {lab=n2}
N 1380 60 1440 60 {lab=n2}
N 1440 60 1510 60 {lab=n2}
N 1510 60 1640 60 {lab=n2}
N 1640 30 1640 60 {lab=n2}
N 1510 60 1510 100 {lab=n2}
N 1430 130 1470 130 {lab=vbn}
N 1510 160 1510 220 {lab=vss}
N 1980 0 2020 0 {lab=b3}
N 2060 0 2100 0 {lab=vss}
N 2100 -20 2100 0 {lab=vss}
N 2280 0 2320 0 {lab=vss}
N 2280 -20 2280 0 {lab=vss}
N 2190 130 2230 130 {lab=vss}
N 2230 110 2230 130 {lab=vss}
N 2060 -160 2060 -30 {lab=}
N 2320 -70 2320 -30 {lab=dump}
N 2060 30 2060 60 {lab=n3}
N 2060 60 2120 60 {lab=n3}
N 2120 60 2190 60 {lab=n3}
N 2190 60 2320 60 {lab=n3}
N 2320 30 2320 60 {lab=n3}
N 2190 60 2190 100 {lab=n3}
N 2110 130 2150 130 {lab=vbn}
N 2190 160 2190 220 {lab=vss}
N 2660 0 2700 0 {lab=b4}
N 2740 0 2780 0 {lab=vss}
N 2780 -20 2780 0 {lab=vss}
N 2960 0 3000 0 {lab=vss}
N 2960 -20 2960 0 {lab=vss}
N 2870 130 2910 130 {lab=vss}
N 2910 110 2910 130 {lab=vss}
N 2740 -160 2740 -30 {lab=}
N 3000 -70 3000 -30 {lab=dump}
N 2740 30 2740 60 {lab=n4}
N 2740 60 2800 60 {lab=n4}
N 2800 60 2870 60 {lab=n4}
N 2870 60 3000 60 {lab=n4}
N 3000 30 3000 60 {lab=n4}
N 2870 60 2870 100 {lab=n4}
N 2790 130 2830 130 {lab=vbn}
N 2870 160 2870 220 {lab=vss}
N -60 220 150 220 {lab=vss}
N 150 220 440 220 {lab=vss}
N 440 220 830 220 {lab=vss}
N 830 220 1120 220 {lab=vss}
N 1120 220 1510 220 {lab=vss}
N 1510 220 1800 220 {lab=vss}
N 1800 220 2190 220 {lab=vss}
N 2190 220 2480 220 {lab=vss}
N 2480 220 2870 220 {lab=vss}
N 2870 220 3160 220 {lab=vss}
N 3160 220 3550 220 {lab=vss}
N 3550 220 3840 220 {lab=vss}
N 4300 -290 4300 -260 {lab=}
N 4300 -260 4420 -260 {lab=}
N 4420 -260 4540 -260 {lab=}
N 4540 -290 4540 -260 {lab=}
N 4420 -260 4420 -160 {lab=}
N 20 -160 700 -160 {lab=}
N 700 -160 1380 -160 {lab=}
N 1380 -160 2060 -160 {lab=}
N 2060 -160 2740 -160 {lab=}
N 2740 -160 3420 -160 {lab=}
N 3420 -160 4420 -160 {lab=}
N 4300 -410 4300 -350 {lab=outp}
N 4540 -410 4540 -350 {lab=outn}
N 4300 -320 4340 -320 {lab=vss}
N 4340 -340 4340 -320 {lab=vss}
N 4500 -320 4540 -320 {lab=vss}
N 4500 -340 4500 -320 {lab=vss}
N 4580 -320 4620 -320 {lab=sign}
N 320 0 380 0 {lab=bb0}
N 1000 0 1060 0 {lab=bb1}
N 1680 0 1740 0 {lab=bb2}
N 2360 0 2420 0 {lab=bb3}
N 3040 0 3100 0 {lab=bb4}
N 4200 -320 4260 -320 {lab=signb}
C {ipin.sym} -60 0 0 0 {name=p1 lab=b0}
C {ipin.sym} 620 0 0 0 {name=p2 lab=b1}
C {ipin.sym} 1300 0 0 0 {name=p3 lab=b2}
C {ipin.sym} 1980 0 0 0 {name=p4 lab=b3}
C {ipin.sym} 2660 0 0 0 {name=p5 lab=b4}
C {ipin.sym} 4620 -320 0 1 {name=p7 lab=sign}
C {ipin.sym} 380 0 0 1 {name=p8 lab=bb0}
C {ipin.sym} 1060 0 0 1 {name=p9 lab=bb1}
C {ipin.sym} 1740 0 0 1 {name=p10 lab=bb2}
C {ipin.sym} 2420 0 0 1 {name=p11 lab=bb3}
C {ipin.sym} 3100 0 0 1 {name=p12 lab=bb4}
C {ipin.sym} 4200 -320 0 0 {name=p14 lab=signb}
C {iopin.sym} 4300 -410 3 0 {name=p15 lab=outp}
C {iopin.sym} 4540 -410 3 0 {name=p16 lab=outn}
C {iopin.sym} 280 -70 0 0 {name=p17 lab=dump}
C {ipin.sym} 70 130 0 0 {name=p18 lab=vbn}
C {iopin.sym} -60 220 0 1 {name=p19 lab=vss}
C {sym/nfet.sym} 130 130 0 0 {name=MC0 w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 0 0 0 0 {name=MB0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 300 0 0 1 {name=MD0 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 810 130 0 0 {name=MC1 w=1u l=10u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 680 0 0 0 {name=MB1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 980 0 0 1 {name=MD1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 1490 130 0 0 {name=MC2 w=1u l=10u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1360 0 0 0 {name=MB2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 1660 0 0 1 {name=MD2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 2170 130 0 0 {name=MC3 w=1u l=10u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2040 0 0 0 {name=MB3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 2340 0 0 1 {name=MD3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 2850 130 0 0 {name=MC4 w=1u l=10u ng=1 m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2720 0 0 0 {name=MB4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 3020 0 0 1 {name=MD4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 4280 -320 0 0 {name=MSP w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 4560 -320 0 1 {name=MSN w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 60 -20 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 -20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 190 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 60 0 0 {name=l6 sig_type=std_logic lab=n0}
C {lab_pin.sym} 740 -20 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -20 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 110 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -70 0 1 {name=l14 sig_type=std_logic lab=dump}
C {lab_wire.sym} 760 60 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 750 130 0 0 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 -20 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -20 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1550 110 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 -70 0 1 {name=l24 sig_type=std_logic lab=dump}
C {lab_wire.sym} 1440 60 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1430 130 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2100 -20 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -20 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2230 110 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -70 0 1 {name=l34 sig_type=std_logic lab=dump}
C {lab_wire.sym} 2120 60 0 0 {name=l35 sig_type=std_logic lab=n3}
C {lab_pin.sym} 2110 130 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2780 -20 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2960 -20 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2910 110 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3000 -70 0 1 {name=l44 sig_type=std_logic lab=dump}
C {lab_wire.sym} 2800 60 0 0 {name=l45 sig_type=std_logic lab=n4}
C {lab_pin.sym} 2790 130 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4340 -340 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -340 0 0 {name=l60 sig_type=std_logic lab=vss}
