v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_idac_x3: three rx_idac cells in parallel on the same nodes, as one cell: rx_idac (cells/rx_idac.sch)
 with every device's m multiplied by 3, and nothing else changed (tests/test_cell_variants.py checks this
 against rx_idac's netlist). For spice/rx_dfe.sp, where the offset DACs (three cells a path) sit on the same nodes.
Why: ngspice evaluates every OSDI (PSP) device at every Newton iteration, once whatever its m, so 3 cells
 cost 3 x 20 device evaluations and this cell 20; the circuit is the same. Not an instance m=3 on
 rx_idac: in ngspice 45 an X line's m= on rx_idac (whose devices are the kit's subcircuits with their own
 m parameter) changed the currents of every rx_idac instance in the deck (a cell at code 0 alone drew
 47.0 uA at tt; beside a second instance with m=2 the two drew 13.7 uA in all, against 141.1 uA from
 three cells; build/mtest, 2026-12-20).
Mismatch: the kit scales each device's threshold and mobility sigma by 1/sqrt(m l w) with the device's own
 m, so this cell draws the sigma of 3 cells' average for them, but one length and width shift (dl, dw,
 not scaled by area) for the 3 cells; benches/offset.sp, the bench with mismatch samples, keeps 3
 rx_idac instances.
Ports, topology, sizes and figures: rx_idac's header (its figures for three cells in parallel).
Ports: b0 b1 b2 b3 b4 b5 sign bb0 bb1 bb2 bb3 bb4 bb5 signb outp outn dump vbn vss} -100 -950 0 0 0.3 0.3 {}
T {bit 0: 1 unit} 60 250 0 0 0.25 0.25 {}
T {bit 1: 2 units} 740 250 0 0 0.25 0.25 {}
T {bit 2: 4 units} 1420 250 0 0 0.25 0.25 {}
T {bit 3: 8 units} 2100 250 0 0 0.25 0.25 {}
T {bit 4: 16 units} 2780 250 0 0 0.25 0.25 {}
T {bit 5: 32 units} 3460 250 0 0 0.25 0.25 {}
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
N 3340 0 3380 0 {lab=b5}
N 3420 0 3460 0 {lab=vss}
N 3460 -20 3460 0 {lab=vss}
N 3640 0 3680 0 {lab=vss}
N 3640 -20 3640 0 {lab=vss}
N 3550 130 3590 130 {lab=vss}
N 3590 110 3590 130 {lab=vss}
N 3420 -160 3420 -30 {lab=}
N 3680 -70 3680 -30 {lab=dump}
N 3420 30 3420 60 {lab=n5}
N 3420 60 3480 60 {lab=n5}
N 3480 60 3550 60 {lab=n5}
N 3550 60 3680 60 {lab=n5}
N 3680 30 3680 60 {lab=n5}
N 3550 60 3550 100 {lab=n5}
N 3470 130 3510 130 {lab=vbn}
N 3550 160 3550 220 {lab=vss}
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
N 3720 0 3780 0 {lab=bb5}
N 4200 -320 4260 -320 {lab=signb}
C {ipin.sym} -60 0 0 0 {name=p1 lab=b0}
C {ipin.sym} 620 0 0 0 {name=p2 lab=b1}
C {ipin.sym} 1300 0 0 0 {name=p3 lab=b2}
C {ipin.sym} 1980 0 0 0 {name=p4 lab=b3}
C {ipin.sym} 2660 0 0 0 {name=p5 lab=b4}
C {ipin.sym} 3340 0 0 0 {name=p6 lab=b5}
C {ipin.sym} 4620 -320 0 1 {name=p7 lab=sign}
C {ipin.sym} 380 0 0 1 {name=p8 lab=bb0}
C {ipin.sym} 1060 0 0 1 {name=p9 lab=bb1}
C {ipin.sym} 1740 0 0 1 {name=p10 lab=bb2}
C {ipin.sym} 2420 0 0 1 {name=p11 lab=bb3}
C {ipin.sym} 3100 0 0 1 {name=p12 lab=bb4}
C {ipin.sym} 3780 0 0 1 {name=p13 lab=bb5}
C {ipin.sym} 4200 -320 0 0 {name=p14 lab=signb}
C {iopin.sym} 4300 -410 3 0 {name=p15 lab=outp}
C {iopin.sym} 4540 -410 3 0 {name=p16 lab=outn}
C {iopin.sym} 280 -70 0 0 {name=p17 lab=dump}
C {ipin.sym} 70 130 0 0 {name=p18 lab=vbn}
C {iopin.sym} -60 220 0 1 {name=p19 lab=vss}
C {sym/nfet.sym} 130 130 0 0 {name=MC0 w=1u l=10u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 0 0 0 0 {name=MB0 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 300 0 0 1 {name=MD0 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 810 130 0 0 {name=MC1 w=1u l=10u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 680 0 0 0 {name=MB1 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 980 0 0 1 {name=MD1 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 1490 130 0 0 {name=MC2 w=1u l=10u ng=1 m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 1360 0 0 0 {name=MB2 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 1660 0 0 1 {name=MD2 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 2170 130 0 0 {name=MC3 w=1u l=10u ng=1 m=24 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2040 0 0 0 {name=MB3 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 2340 0 0 1 {name=MD3 w=0.3u l=0.13u ng=1 m=3 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 2850 130 0 0 {name=MC4 w=1u l=10u ng=1 m=48 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 2720 0 0 0 {name=MB4 w=0.5u l=0.13u ng=1 m=3 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 3020 0 0 1 {name=MD4 w=0.5u l=0.13u ng=1 m=3 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} 3530 130 0 0 {name=MC5 w=1u l=10u ng=1 m=96 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 3400 0 0 0 {name=MB5 w=1u l=0.13u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 3700 0 0 1 {name=MD5 w=1u l=0.13u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 4280 -320 0 0 {name=MSP w=2u l=0.13u ng=2 m=3 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {sym/nfet.sym} 4560 -320 0 1 {name=MSN w=2u l=0.13u ng=2 m=3 as=0.68p ad=0.38p ps=5.36u pd=2.76u}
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
C {lab_pin.sym} 3460 -20 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 -20 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3590 110 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3680 -70 0 1 {name=l54 sig_type=std_logic lab=dump}
C {lab_wire.sym} 3480 60 0 0 {name=l55 sig_type=std_logic lab=n5}
C {lab_pin.sym} 3470 130 0 0 {name=l56 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4340 -340 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4500 -340 0 0 {name=l60 sig_type=std_logic lab=vss}
