v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_latch: pseudo-CML sampling latch (CML data input, full-swing CMOS clock, CML output)
Ports: inp inn clk outp outn vbn vdd vss   (vbn: rx_bias vbn2, unit B)
Behaviour: tracks while clk is low, decides at the rising edge of clk, holds (regenerates) while clk is high.
 outp follows inp (inp high pulls outn low).
Topology: one tail MT (6 units of the rx_bias unit B, nfet 16u/0.5u ng=8 on vbn) feeds two NMOS steering
 switches: MST (gate clkb) to the track pair M1/M2 (gates inp/inn), MSR (gate clk) to the cross-coupled pair
 M3/M4; rppd loads RLP/RLN to vdd. clkb comes from a local CMOS inverter MIP/MIN on clk. The CMOS clock
 switches the current instead of a CML clock pair; one shared tail keeps the supply current flat.
Sizes and reasons:
 MT 6 units of unit B (600 uA nominal): unit B's vdsat (0.20 V at slow) fits under the track pair and switch
  at the summer's 0.90 to 0.93 V output CM at slow (benches/blk_headroom.sp, codes t1 32 t2 16 t3 16 off 8 th 40: vds - vdsat of the tracking
  data and edge latches 124 / 52 / 205 mV tt / slow / fast, of the error latch 83 / 14 / 162 mV, of the
  holding latches 223 / 143 / 309 mV). 6 rather than 4 units for
  clock-to-output speed.
 RL rppd w=1u l=1.9u, 560 ohm: held swing about 0.30 V (high vdd, low vdd - 0.30 V).
 M1/M2 12u/0.13u ng=4: low Vgs at the summer's output CM, for the tail's headroom (8u in the first cut).
 M3/M4 20u/0.13u ng=8: gm x R of the cross-coupled pair, balanced and holding: 1.70 tt, 1.54 slow, 1.80 fast (benches/blk_headroom.sp).
 MST/MSR 16u/0.13u ng=4: small drops at 600 uA with the gate at vdd. MIP/MIN 4u/2u: clkb edge about 25 ps.
Characterised (benches/blk_latch.sp: inputs from two sources through 810 ohm at the summer's output CM
 vdd - 0.225 V; clock from a 750 MHz 40 ps-edge source through 50 ohm and rx_clkbuf; load on each output
 the tap-1 pairs of an rx_sum, the FF1 slave rx_mux and 20 fF; no mismatch), tt / slow / fast:
 sensitivity (decisions right and >= 0.25 V by clk + 600 ps, each after 200 mV of the other sign):
  1 mV tt, 1 mV slow, 1 mV fast (latch_sens_mv).
 clk (50 %) to 50 % of the held swing, worse sign: 5 mV 341 / 362 / 286 ps, 20 mV 211 / 246 / 172 ps,
  50 mV 120 / 152 / 101 ps (tt / slow / fast).
 nominal offset (input ramp -4 .. +4 mV, 0.25 mV a cycle, first decision 1): -0.1 / -0.1 / -0.1 mV.
 held swing |outp - outn|: 0.304 / 0.271 / 0.318 V.
 FF1 slave: the rx_mux that completes the latch into a flip-flop is clocked by the latch's own clock, so
 its a pair turns on at the edge where the latch decides; its neutralising dummies (rx_mux header) cancel
 the a pair's gate-drain kick toward the previous decision. Decision memory referred to the summer input
 (benches/offset.sp, 10 mismatch samples, up edge minus down edge): -1.1 to -0.4 / -1.2 to +0.4 / -1.0 to
 -0.4 mV (tt / slow / fast); it was about 9 / 10-11.5 / 6-8 mV without the dummies (failure notes "the
 data latch favours its previous decision" and "error sampler decides above its threshold code").} -40 -840 0 0 0.3 0.3 {}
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
C {sym/nfet.sym} 960 300 0 0 {name=M1 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 980 270 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 330 0 0 {name=l14 sig_type=std_logic lab=st}
C {lab_pin.sym} 940 300 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 300 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 300 0 0 {name=M2 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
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
C {sym/nfet.sym} 1920 300 0 0 {name=MST w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 1940 270 0 0 {name=l29 sig_type=std_logic lab=st}
C {lab_pin.sym} 1940 330 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1900 300 0 0 {name=l31 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1940 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2160 300 0 0 {name=MSR w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 2180 270 0 0 {name=l33 sig_type=std_logic lab=sr}
C {lab_pin.sym} 2180 330 0 0 {name=l34 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2140 300 0 0 {name=l35 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2180 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 2400 300 0 0 {name=MT w=16u l=0.5u ng=8 m=6 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 2420 270 0 0 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 300 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2420 300 0 0 {name=l40 sig_type=std_logic lab=vss}
