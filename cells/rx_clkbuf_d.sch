v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf_d: CMOS buffer of a data phase (c0, c180) with the data latches' clock delay (in out vdd vss):
rx_clkbuf's 4 tapered inverters (even count, out in phase with in) with a slower second stage.
Why: the data latches (rx_latch in rx_tap1, c0 c180) decide at about 0 ps after their clocks and the rx_sa
edge samplers (c90 c270) 33-47 ps (tt) after theirs, so with equal clock buffers the data instant lay
about 30 ps before the midpoint of its edge instants, where the bang-bang CDR puts the crossings. The
delay sits in the data phases' buffers, so every c0 / c180 load moves with the data latches (error sampler
xler, FF1 and FF2 rx_mux, dividers, demultiplexer clocks): their timing against each other is unchanged.
An inverter pair after c0 into the samplers' clock pins (2 rx_latch + 1 rx_sa, about 86 fF) took 93-150 ps
(tt), and a whole rx_clkbuf 157 ps, against 20-30 ps needed (failure note "clocks: an inverter pair as the
data latches' clock delay"): one slower stage inside the buffer gives the fraction of a stage.
Sizes (L = 0.13 um): inverter 1 nfet 1 um, pfet 2 um (ng=1; the input, about 4 fF, as rx_clkbuf);
inverter 2 nfet 1 um, pfet 2 um (ng=1): the slower stage, a third of rx_clkbuf's 3/6 um, it drives
inverter 3 at a fanout of 9 (re-sizing the delay = this stage's width: 1.5/3 um gave about 20 ps less
at tt in a development run); inverter 3 nfet 9 um (ng=3), pfet 18 um (ng=6); inverter 4 nfet 27 um (ng=9),
pfet 54 um (ng=18): as rx_clkbuf, so c0 and c180 keep their edges into about 250 fF.
Load at out: c0 / c180 of the lane: 50 fF lane route, 30 fF rx_dfe route, the data latch clk, rx_mux
sel/selb pins, xler (c0), the divider (c0) and demultiplexer clocks (rx_clk header).
Measured (benches/clk_clocks.sp, tt / slow / fast; see spice/rx_clk.sp): c0 222 / 301 / 163 ps after its
source EMF, rise / fall 62 / 51, 85 / 70, 46 / 39 ps in the lane's load (rx_clkbuf: 175 / 238 / 131 ps,
58 / 49, 80 / 69, 42 / 38 ps with the former loads); alone into 250 fF 484 / 451 / 521 uA, rise
59 / 81 / 43 ps. The data instants against the midpoint of
their edge instants (the model bench's latch deck) are in spice/rx_clk.sp.} -200 -560 0 0 0.3 0.3 {}
T {inverter 1} -70 180 0 0 0.25 0.25 {}
T {inverter 2} 190 180 0 0 0.25 0.25 {}
T {inverter 3} 450 180 0 0 0.25 0.25 {}
T {inverter 4} 710 180 0 0 0.25 0.25 {}
N -200 -160 0 -160 {lab=vdd}
N 0 -160 260 -160 {lab=vdd}
N 260 -160 520 -160 {lab=vdd}
N 520 -160 780 -160 {lab=vdd}
N -200 160 0 160 {lab=vss}
N 0 160 260 160 {lab=vss}
N 260 160 520 160 {lab=vss}
N 520 160 780 160 {lab=vss}
N 0 -160 0 -110 {lab=vdd}
N 0 110 0 160 {lab=vss}
N 0 -50 0 0 {lab=#net1}
N 0 0 0 50 {lab=#net1}
N -60 -80 -40 -80 {lab=in}
N -60 -80 -60 0 {lab=in}
N -60 0 -60 80 {lab=in}
N -60 80 -40 80 {lab=in}
N 0 -80 40 -80 {lab=vdd}
N 0 80 40 80 {lab=vss}
N -120 0 -60 0 {lab=in}
N 260 -160 260 -110 {lab=vdd}
N 260 110 260 160 {lab=vss}
N 260 -50 260 0 {lab=#net2}
N 260 0 260 50 {lab=#net2}
N 200 -80 220 -80 {lab=#net1}
N 200 -80 200 0 {lab=#net1}
N 200 0 200 80 {lab=#net1}
N 200 80 220 80 {lab=#net1}
N 260 -80 300 -80 {lab=vdd}
N 260 80 300 80 {lab=vss}
N 0 0 200 0 {lab=#net1}
N 520 -160 520 -110 {lab=vdd}
N 520 110 520 160 {lab=vss}
N 520 -50 520 0 {lab=#net3}
N 520 0 520 50 {lab=#net3}
N 460 -80 480 -80 {lab=#net2}
N 460 -80 460 0 {lab=#net2}
N 460 0 460 80 {lab=#net2}
N 460 80 480 80 {lab=#net2}
N 520 -80 560 -80 {lab=vdd}
N 520 80 560 80 {lab=vss}
N 260 0 460 0 {lab=#net2}
N 780 -160 780 -110 {lab=vdd}
N 780 110 780 160 {lab=vss}
N 780 -50 780 0 {lab=out}
N 780 0 780 50 {lab=out}
N 720 -80 740 -80 {lab=#net3}
N 720 -80 720 0 {lab=#net3}
N 720 0 720 80 {lab=#net3}
N 720 80 740 80 {lab=#net3}
N 780 -80 820 -80 {lab=vdd}
N 780 80 820 80 {lab=vss}
N 520 0 720 0 {lab=#net3}
N 780 0 880 0 {lab=out}
C {ipin.sym} -120 0 0 0 {name=p1 lab=in}
C {opin.sym} 880 0 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -160 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 160 0 1 {name=p4 lab=vss}
C {sym/nfet.sym} -20 80 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 40 -80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 80 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sym/pfet.sym} -20 -80 0 0 {name=MP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 560 -80 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 80 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/pfet.sym} 240 -80 0 0 {name=MP2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 500 80 0 0 {name=MN3 w=9u l=0.13u ng=3 m=1 as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {sym/pfet.sym} 500 -80 0 0 {name=MP3 w=18u l=0.13u ng=6 m=1 as=4.32p ad=3.42p ps=26.88u pd=20.28u}
C {sym/nfet.sym} 760 80 0 0 {name=MN4 w=27u l=0.13u ng=9 m=1 as=5.58p ad=5.58p ps=33.72u pd=33.72u}
C {sym/pfet.sym} 760 -80 0 0 {name=MP4 w=54u l=0.13u ng=18 m=1 as=11.16p ad=10.26p ps=67.44u pd=60.84u}
