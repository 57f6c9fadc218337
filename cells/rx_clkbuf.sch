v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf: CMOS buffer of one 750 MHz clock phase (in out vdd vss): 4 tapered inverters (even count,
so out is in phase with in), a stage ratio of about 2.5 to 3 so that every internal edge stays sharp.
Load assumed at out: 150 fF (4 to 6 latch/mux CMOS clock pins of about 10 fF = 60 fF, up to 14 rx_dff
clock pins of about 2.5 fF, 50 fF of clock wire). Measured into 150 fF from a 50 ohm source with 50 ps
edges (bench tb_dff.py): 10-90 rise/fall 46/43 ps and delay 169 ps at tt, 63/59 ps and 231 ps at ss;
353 uA at 750 MHz at tt with one test flip-flop and its driver. Input: the first inverter, an estimated 3 fF on the 50 ohm source. L = 0.13 um everywhere.
inverter 1 nfet 0.75 um (ng=1), pfet 1.5 um (ng=1); inverter 2 nfet 2.25 um (ng=1), pfet 4.5 um (ng=2); inverter 3 nfet 6 um (ng=3), pfet 12 um (ng=6); inverter 4 nfet 18 um (ng=9), pfet 36 um (ng=18).} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -500 -660 0 0 {name=p1 lab=in}
C {opin.sym} -500 -620 0 0 {name=p2 lab=out}
C {iopin.sym} -500 -580 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -540 0 0 {name=p4 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=MN1 w=0.75u l=0.13u ng=1 m=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=MP1 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=MN2 w=2.25u l=0.13u ng=1 m=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=MP2 w=4.5u l=0.13u ng=2 m=1 as=1.53p ad=0.855p ps=10.36u pd=5.26u}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=MN3 w=6u l=0.13u ng=3 m=1 as=1.44p ad=1.44p ps=9.44u pd=9.44u}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=x3}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=MP3 w=12u l=0.13u ng=6 m=1 as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 1200 0 0 0 {name=MN4 w=18u l=0.13u ng=9 m=1 as=3.72p ad=3.72p ps=23.72u pd=23.72u}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=x3}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 1400 0 0 0 {name=MP4 w=36u l=0.13u ng=18 m=1 as=7.44p ad=6.84p ps=47.44u pd=42.84u}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
