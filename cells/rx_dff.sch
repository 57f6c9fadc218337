v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_dff: positive-edge static master-slave CMOS flip-flop (d clk q qb vdd vss), no reset.
Local clock: clk -> inverter -> ckb -> inverter -> cki, so the clk pin loads one small inverter only
(an estimated 2 fF) and both TG phases come from the cell's own sharp edges.
Master: d -> TG (on while clk low) -> m; inverter m -> mb; feedback inverter mb -> mf -> TG (on while clk high) -> m.
Slave: mb -> TG (on while clk high) -> s; inverter s -> sb; feedback sb -> sf -> TG (on while clk low) -> s.
Outputs through their own inverters: q = not s = d sampled at the rising edge, qb = not sb, so the
storage nodes do not see the output load (about 10 to 20 fF: next flip-flop, wire, logic input).
Sizes (L = 0.13 um everywhere, minimum-ish for low power): forward and output inverters nfet 0.5 um,
pfet 1 um (pfet about twice as wide for balanced edges); TGs 0.5/0.5 um; feedback inverters and their
TGs sized small (0.3/0.3 um inverters): the feedback is clocked, so no ratio is needed for writing.
Speed (clocks benches): clk to q about 0.16 ns at tt and 0.24 ns at ss into the next flip-flop;
d must settle 10 ps before and hold 30 ps (tt) / 40 ps (ss) after the clk 50 % point (10 ps steps);
samples correctly on a 1.5 GHz clock at tt and ss (twice 750 MHz); divider and demultiplexer
also pass at 1.125 GHz at tt (1.5x).} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -500 -660 0 0 {name=p1 lab=d}
C {ipin.sym} -500 -620 0 0 {name=p2 lab=clk}
C {opin.sym} -500 -580 0 0 {name=p3 lab=q}
C {opin.sym} -500 -540 0 0 {name=p4 lab=qb}
C {iopin.sym} -500 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -460 0 0 {name=p6 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=MNC1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=MPC1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=MNC2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=cki}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=MPC2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=cki}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=ckb}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=MNT1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=m}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=d}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=MPT1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=m}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=d}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=cki}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 1200 0 0 0 {name=MNI1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=m}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 1400 0 0 0 {name=MPI1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=mb}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=m}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
C {sym/nfet.sym} 0 200 0 0 {name=MNF1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=mf}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 200 200 0 0 {name=MPF1 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=mf}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 400 200 0 0 {name=MNT2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=m}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=mf}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=cki}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 600 200 0 0 {name=MPT2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 230 0 0 {name=l45 lab=m}
C {lab_pin.sym} 620 170 0 0 {name=l46 lab=mf}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=ckb}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=vdd}
C {sym/nfet.sym} 800 200 0 0 {name=MNT3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=s}
C {lab_pin.sym} 820 230 0 0 {name=l50 lab=mb}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=cki}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=MPT3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1020 230 0 0 {name=l53 lab=s}
C {lab_pin.sym} 1020 170 0 0 {name=l54 lab=mb}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=ckb}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=vdd}
C {sym/nfet.sym} 1200 200 0 0 {name=MNI3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 1220 230 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=s}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
C {sym/pfet.sym} 1400 200 0 0 {name=MPI3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=sb}
C {lab_pin.sym} 1420 170 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=s}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=vdd}
C {sym/nfet.sym} 0 400 0 0 {name=MNF3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 370 0 0 {name=l65 lab=sf}
C {lab_pin.sym} 20 430 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=sb}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=vss}
C {sym/pfet.sym} 200 400 0 0 {name=MPF3 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=sf}
C {lab_pin.sym} 220 370 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=sb}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=vdd}
C {sym/nfet.sym} 400 400 0 0 {name=MNT4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 370 0 0 {name=l73 lab=s}
C {lab_pin.sym} 420 430 0 0 {name=l74 lab=sf}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=ckb}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=vss}
C {sym/pfet.sym} 600 400 0 0 {name=MPT4 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=s}
C {lab_pin.sym} 620 370 0 0 {name=l78 lab=sf}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=cki}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=vdd}
C {sym/nfet.sym} 800 400 0 0 {name=MNO1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 370 0 0 {name=l81 lab=q}
C {lab_pin.sym} 820 430 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=s}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=vss}
C {sym/pfet.sym} 1000 400 0 0 {name=MPO1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 430 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1020 370 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=s}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=vdd}
C {sym/nfet.sym} 1200 400 0 0 {name=MNO2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1220 430 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=sb}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=vss}
C {sym/pfet.sym} 1400 400 0 0 {name=MPO2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 430 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 1420 370 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=sb}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=vdd}
