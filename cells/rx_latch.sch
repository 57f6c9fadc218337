v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_latch: pseudo-CML sampling latch (CML data input, full-swing CMOS clock, CML output)
Ports: inp inn clk outp outn vbn vdd vss
Behaviour: tracks while clk is low, decides at the rising edge of clk, holds (regenerates) while clk is high.
 outp follows inp (inp high pulls outn low).
Topology: one tail MT (6 units of the 4u/0.5u ng=2 vbn device) feeds two NMOS steering switches: MST
 (gate clkb) to the track pair M1/M2 (gates inp/inn), MSR (gate clk) to the cross-coupled pair M3/M4; rppd
 loads RLP/RLN to vdd. clkb comes from a local CMOS inverter MIP/MIN on clk. The CMOS clock switches the
 current instead of a CML clock pair; one shared tail keeps the supply current flat over the clock cycle.
Sizes and reasons:
 MT 6 units (m=6): about 540 uA at its drain (0.22-0.26 V tracking, 0.35 V holding; the unit gives about 91%
  of 100 uA at 0.3 V). 6 rather than 4 units: clk-Q at 20 mV 219 ps against 262 ps.
 RL rppd w=1u l=1.9u, 560 ohm: held swing 0.31 V per side (high vdd, low vdd - 0.31 V, 0.62 Vppd).
 M1/M2 8u/0.13u ng=4: source near 0.3 V at 0.9 V input CM; wider gave no speed, only input capacitance.
 M3/M4 20u/0.13u ng=8: about 13 uA/um, gm/Id about 12, gm*R about 1.8 (regenerates with margin).
 MST/MSR 8u/0.13u ng=2: about 60 mV drop with the gate at vdd. MIP/MIN 4u/2u: clkb edge about 25 ps.
Characterised (build/work/samplers: char_latch.py, cin2_tb.py, ff_tb.py), tt / ss / ff:
 bench: inputs from a source through 400 ohm each side, 0.9 V CM; clk 20-80 edge 30-35 ps from a 750 MHz
 source with 40 ps edges through two inverters; load on each output = two tap pairs 6u/0.13u ng=2 + one mux
 input pair 4u/0.13u + 20 fF (FF bench: the real rx_mux instead of the mux pair).
 input CM range: 0.85-1.05 V checked (5 mV resolved, tt and ss).
 input capacitance, each side (differential drive): 14.5 fF tracking, 8 fF holding. clk pin: 17-19 fF.
 sensitivity (every decision right and above 0.25 V by clk + 600 ps, small inputs of alternating sign after
  200 mV of the other sign, no mismatch): 1 mV tt, 3 mV ss (2 mV: right sign, 0.21 V), 1 mV ff.
 clk (50%) to 50% of output swing, worst cycle: tt 5 mV 351 ps, 10 mV 285, 20 mV 219, 50 mV 131, 100 mV 71;
  ss 434 / 360 / 282 / 178 / 102 ps; ff 309 / 247 / 187 / 107 / 55 ps. Above about 150 mV the output has
  already crossed during tracking (transparent latch). With the real rx_mux as load and a centre-sampled
  PRBS7 at 20 mV (ff_tb.py): 242-248 ps tt, 318-326 ss, 207-213 ff.
 setup after 200 mV of the other sign (input ramp midpoint to clk 50%): 20 mV needs 124 ps (tt), 101 (ss);
  50 mV needs 44 ps (tt), 41 (ss). hold (20 mV, then 200 mV of the other sign): 56 ps tt, 99 ps ss, 48 ps ff.
 output levels held: tt high 1.198 low 0.886 CM 1.04 V; ss (1.14 V) 1.137 / 0.822 / 0.98; ff (1.26 V) 1.258 /
  0.961 / 1.11. Edge feedthrough spikes to about vdd + 40 mV.
 current from vdd: 540 uA tt, 485 uA ss, 574 uA ff (tail), plus the clkb inverter's switching current.} -40 -840 0 0 0.3 0.3 {}
C {ipin.sym} -200 300 0 0 {name=p1 lab=inp}
C {ipin.sym} -200 340 0 0 {name=p2 lab=inn}
C {ipin.sym} -200 380 0 0 {name=p3 lab=clk}
C {opin.sym} -200 420 0 0 {name=p4 lab=outp}
C {opin.sym} -200 460 0 0 {name=p5 lab=outn}
C {ipin.sym} -200 500 0 0 {name=p6 lab=vbn}
C {iopin.sym} -200 540 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 580 0 0 {name=p8 lab=vss}
C {sym/pfet.sym} 0 300 0 0 {name=MIP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 330 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 270 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 240 300 0 0 {name=MIN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 260 270 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 330 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 300 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 480 300 0 0 {name=RLP w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 270 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 330 0 0 {name=l10 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 720 300 0 0 {name=RLN w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 330 0 0 {name=l12 sig_type=std_logic lab=outn}
C {sym/nfet.sym} 960 300 0 0 {name=M1 w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 980 270 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 330 0 0 {name=l14 sig_type=std_logic lab=st}
C {lab_pin.sym} 940 300 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=M2 w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {lab_pin.sym} 1220 270 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 330 0 0 {name=l18 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 300 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1220 300 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1440 300 0 0 {name=M3 w=20u l=0.13u ng=8 m=1 as=4.55p ad=3.8p ps=28.64u pd=23.04u}
C {lab_pin.sym} 1460 270 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1460 330 0 0 {name=l22 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1420 300 0 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1460 300 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1680 300 0 0 {name=M4 w=20u l=0.13u ng=8 m=1 as=4.55p ad=3.8p ps=28.64u pd=23.04u}
C {lab_pin.sym} 1700 270 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1700 330 0 0 {name=l26 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1660 300 0 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1920 300 0 0 {name=MST w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1940 270 0 0 {name=l29 sig_type=std_logic lab=st}
C {lab_pin.sym} 1940 330 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 300 0 0 {name=l31 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1940 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2160 300 0 0 {name=MSR w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 2180 270 0 0 {name=l33 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2180 330 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2140 300 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2180 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 300 0 0 {name=MT w=4u l=0.5u ng=2 m=6 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2420 270 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 300 0 0 {name=l40 sig_type=std_logic lab=vss}
