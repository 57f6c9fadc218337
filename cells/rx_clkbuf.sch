v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf: CMOS buffer of one 750 MHz clock phase (in out vdd vss): 4 tapered inverters (even count,
so out is in phase with in), a stage ratio of about 3 so that every internal edge stays sharp.
Load at out: about 250 fF for a lane phase (an estimate; c0: 50 fF lane route, 30 fF rx_dfe route, two rx_latch clk
pins, seven rx_mux sel/selb pins of about 20 fF (benches/clk_mux.sp), the divider and one
demultiplexer clock); ckd in rx_clk: 20 rx_dff clk pins of 2.6-2.8 fF (benches/clk_dff.sp), the ckw
flip-flop and 100 fF. L = 0.13 um everywhere. Input: the first inverter (about 4 fF, an estimate from its gate area).
inverter 1 nfet 1 um (ng=1), pfet 2 um (ng=1); inverter 2 nfet 3 um (ng=1), pfet 6 um (ng=2); inverter 3
nfet 9 um (ng=3), pfet 18 um (ng=6); inverter 4 nfet 27 um (ng=9), pfet 54 um (ng=18). The widths are
1.33-1.5 times the first cut's (sized for 150 fF; failure note: rx_clkbuf sized for 150 fF drives about
250 fF per phase).
Measured (schematic; benches/clk_clocks.sp: rx_clk with the lane loads, 750 MHz EMFs with 39 ps edges
behind 50 ohm), tt / slow / fast:
- delay from the source EMF (vdd/2) to the buffered phase (vdd/2), rising / falling, worst cycle:
  c0 176/179, 240/243, 132/133 ps; c90 167/171, 228/231, 126/127 ps; c180 177/180, 242/244, 133/134 ps;
  c270 171/172, 232/233, 128/128 ps.
- 10-90 % rise / fall: c0 59/50, 82/69, 44/38 ps; c90 42/37, 58/52, 31/28 ps; c180 60/52, 82/72, 45/39 ps;
  c270 46/41, 62/56, 33/31 ps (c0 and c180 carry the most sampler pins).
- current of the whole rx_clk (six buffers, three rx_dff): 2.11 / 1.95 / 2.29 mA (clk_ma).} -600 -900 0 0 0.3 0.3 {}
C {ipin.sym} -500 -660 0 0 {name=p1 lab=in}
C {opin.sym} -500 -620 0 0 {name=p2 lab=out}
C {iopin.sym} -500 -580 0 0 {name=p3 lab=vdd}
C {iopin.sym} -500 -540 0 0 {name=p4 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=x1}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=MN2 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=x1}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=MP2 w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=x2}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=MN3 w=9u l=0.13u ng=3 m=1 as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=x3}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=MP3 w=18u l=0.13u ng=6 m=1 as=4.32p ad=3.42p ps=26.88u pd=20.28u}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=x3}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=x2}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 1200 0 0 0 {name=MN4 w=27u l=0.13u ng=9 m=1 as=5.58p ad=5.58p ps=33.72u pd=33.72u}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1220 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=x3}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 1400 0 0 0 {name=MP4 w=54u l=0.13u ng=18 m=1 as=11.16p ad=10.26p ps=67.44u pd=60.84u}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=x3}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
