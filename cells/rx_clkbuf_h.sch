v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_clkbuf_h: half-width CMOS buffer of an edge phase (c90, c270) (in out vdd vss): 4 tapered inverters
(even count, out in phase with in), rx_clkbuf at half width.
Why: c90 and c270 now drive one rx_sa clock pin each (about 24 fF, charge over swing at tt), the lane's
demultiplexer clocks (c90 1 rx_dff pin, c270 9) and 80 fF of route: about 110-145 fF, half of a data
phase's load. The full-width rx_clkbuf draws 271 uA at 750 MHz into 5 fF and 378 uA into 120 fF
(rise 37 ps); this one 141 uA and 249 uA, rising in 52 ps into 120 fF (benches/clk_clocks.sp, buf_N
lines, tt; slow 129 / 232 uA, 71 ps; fast 155 / 268 uA, 37 ps; see spice/rx_clk.sp).
In the lane's load (clk_clocks): c90 rises / falls in 52 / 46 ps at tt, c270 59 / 52 ps.
Sizes (L = 0.13 um): inverter 1 nfet 0.5 um, pfet 1 um (ng=1; input about 2 fF); inverter 2 nfet 1.5 um,
pfet 3 um (ng=1); inverter 3 nfet 4.5 um (ng=3), pfet 9 um (ng=3); inverter 4 nfet 13.5 um (ng=5), pfet
27 um (ng=9): a stage ratio of 3 as rx_clkbuf.
Its extra delay (about 19 ps at tt against rx_clkbuf into the same load, development run) moves the edge instants later;
the data phases' buffer rx_clkbuf_d is sized with it (spice/rx_clk.sp).
Measured: see spice/rx_clk.sp (benches/clk_clocks.sp).} -200 -560 0 0 0.3 0.3 {}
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
C {sym/nfet.sym} -20 80 0 0 {name=MN1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 40 -80 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 80 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sym/pfet.sym} -20 -80 0 0 {name=MP1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 -80 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 80 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 80 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 240 80 0 0 {name=MN2 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {sym/pfet.sym} 240 -80 0 0 {name=MP2 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/nfet.sym} 500 80 0 0 {name=MN3 w=4.5u l=0.13u ng=3 m=1 as=1.08p ad=1.08p ps=7.44u pd=7.44u}
C {sym/pfet.sym} 500 -80 0 0 {name=MP3 w=9u l=0.13u ng=3 m=1 as=2.16p ad=2.16p ps=13.44u pd=13.44u}
C {sym/nfet.sym} 760 80 0 0 {name=MN4 w=13.5u l=0.13u ng=5 m=1 as=2.97p ad=2.97p ps=18.4u pd=18.4u}
C {sym/pfet.sym} 760 -80 0 0 {name=MP4 w=27u l=0.13u ng=9 m=1 as=5.58p ad=5.58p ps=33.72u pd=33.72u}
