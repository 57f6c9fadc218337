v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_mux: CML 2:1 selector; completes rx_latch into a flip-flop
Ports: ap an bp bn sel selb outp outn vbn vdd vss
sel/selb are full-swing CMOS clocks (0..vdd, complementary; the lane uses c0/c180 or c90/c270). outp/outn follow
 ap/an while sel is high (selb low) and bp/bn while sel is low. Inputs and outputs at rx_latch's CML levels
 (high vdd, low vdd - 0.3 V, CM 1.05 V).
Latch use: bp=outp, bn=outn makes the b pair cross-coupled: transparent while sel is high, holding while sel is
 low. Slave of a data latch on c0: a = latch output, sel=c0 selb=c180. FF2 master: sel=c180 selb=c0.
Topology: tail MT (3 units of the 4u/0.5u ng=2 vbn device) feeds NMOS steering switches MSA (gate sel) to the
 a pair MA1/MA2 and MSB (gate selb) to the b pair MB1/MB2; rppd loads RLP/RLN to vdd. ap pulls outn low.
 Neutralising dummies MNA1 (gate ap, drain and source on outp) and MNA2 (gate an, drain and source on outn)
 carry no current.
Sizes and reasons:
 MT 3 units: about 290 uA (mux_ua below). RL rppd w=1u l=3.9u, about 1.1 kohm: 0.30 V per side.
 MA1/MA2 8u/0.13u ng=4 and MSA/MSB 16u/0.13u ng=4: wide enough that the tail stays in saturation at slow
  while tracking (the a pair's on device has its gate at the CML high, vdd, so its source sits a Vgs below
  vdd and the switch drop comes off that); the first cut (4 units, 820 ohm, a pair 4u, switches 6u) had
  its tail 0.09 V below vdsat at slow (failure note: rx_mux tail out of saturation at the slow corner).
 MNA1/MNA2 4u/0.13u ng=2 (half the a pair, the same 2 um fingers): their gate overlap charge, ap to outp and
  an to outn, cancels the a pair's gate-drain charge (ap to outn, an to outp). Without them a slave whose a
  pair turns on at the edge where its master latch decides (FF1, sel = the latch's clock) kicks the latch
  toward the previous bit as its outputs leave the held levels: hysteresis of the data latch of about 9 / 10-11.5 /
  6-8 mV referred to the summer input (benches/offset.sp, tt / slow / fast), -1.2 to +0.4 mV with them
  (failure note: the data latch favours its previous decision). 4u was chosen from development runs of one
  rx_latch with its real slave: no dummy +7.5 mV, 2u +2.5, 3u +1.5, 4u -0.5 (tt), 8u -6.5 mV.
 MB1/MB2 16u/0.13u ng=8: the hold (cross-coupled) pair, gm*R well above 1 (an estimate; the held levels
  below come from the chain bench).
Measured (schematic), tt / slow / fast:
 tail headroom (benches/clk_tails.sp, all nine rx_mux of rx_dfe in operation): vds - vdsat of MT tracking
  125-130 / 33-34 / 193-204 mV in the FF1 and edge/error-sampler muxes (whose a pair follows a
  pseudo-CML latch's output) and 176-179 / 44-49 / 294-297 mV in the FF2 muxes, holding 219-223 /
  90-95 / 336-339 mV.
 selector (benches/clk_mux.sp: a and b static CML sources behind 1.1 kohm, sel/selb from rx_clkbuf at
  750 MHz; load an FF2-master rx_mux a pair, an rx_c2c and 20 fF per side): right in every half period;
  sel edge (vdd/2) to output zero crossing 87-94 ps / 91-96 / 87-91 ps; output high 1.193 / 1.129 /
  1.256 V, low 0.897 / 0.823 / 0.973 V; current 289 / 276 / 301 uA; pin capacitance (sel high, .ac):
  ap 10.5 / 10.5 / 10.7 fF (a pair on, with its dummy), bp 14.7 / 14.1 / 15.3 fF (b pair off); sel pin
  19.8 / 19.1 / 20.0 fF.
 flip-flop chain in rx_dfe (benches/clk_ffchain.sp: rx_latch on c0 -> rx_mux slave FF1 -> rx_mux master +
  slave FF2, every load of rx_dfe, FF1 also into rx_c2c; 28 bits of PRBS7, latch input at least 97 / 90 /
  95 mV): no wrong bit (55 FF1 and FF2 bits); c0 or c180 (vdd/2) to FF1 zero crossing 132-136 / 151-157 /
  123-126 ps; FF2 follows FF1 by 1299-1303 / 1284-1288 / 1306-1310 ps (one clock period); FF1 held
  levels high at least 1.195 / 1.133 / 1.256 V, low at most 0.887 / 0.807 / 0.966 V.} -880 -1480 0 0 0.3 0.3 {}
T {neutralising dummies} -560 -305 0 0 0.25 0.25 {hcenter=true}
T {a pair (on while sel is high)} 0 -305 0 0 0.25 0.25 {hcenter=true}
T {b pair (on while selb is high)} 600 -305 0 0 0.25 0.25 {hcenter=true}
T {MT: 289 uA at tt (mux_ua, benches/clk_mux.sp, schematic)} 320 40 0 0 0.2 0.2 {}
C {ipin.sym} -180 -240 0 0 {name=p1 lab=ap}
C {ipin.sym} 180 -240 0 1 {name=p2 lab=an}
C {ipin.sym} 420 -240 0 0 {name=p3 lab=bp}
C {ipin.sym} 780 -240 0 1 {name=p4 lab=bn}
C {ipin.sym} -40 -110 0 0 {name=p5 lab=sel}
C {ipin.sym} 640 -110 0 1 {name=p6 lab=selb}
C {opin.sym} 900 -380 0 0 {name=p7 lab=outp}
C {opin.sym} 900 -320 0 0 {name=p8 lab=outn}
C {ipin.sym} 260 20 0 0 {name=p9 lab=vbn}
C {iopin.sym} -880 -520 0 1 {name=p10 lab=vdd}
C {iopin.sym} -880 80 0 1 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 140 -460 0 0 {name=RLP w=1e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -140 -460 0 1 {name=RLN w=1e-6 l=3.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sym/nfet.sym} -160 -240 0 0 {name=MA1 w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sym/nfet.sym} 160 -240 0 1 {name=MA2 w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sym/nfet.sym} 440 -240 0 0 {name=MB1 w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sym/nfet.sym} 760 -240 0 1 {name=MB2 w=16u l=0.13u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sym/nfet.sym} -20 -110 0 0 {name=MSA w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {sym/nfet.sym} 620 -110 0 1 {name=MSB w=16u l=0.13u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {sym/nfet.sym} 280 20 0 0 {name=MT w=4u l=0.5u ng=2 m=3 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} -660 -240 0 1 {name=MNA1 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/nfet.sym} -460 -240 0 0 {name=MNA2 w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_wire.sym} -760 -240 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} -360 -240 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 20 -240 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} 620 -240 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 80 -110 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 520 -110 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -640 -240 0 1 {name=l7 sig_type=std_logic lab=ap}
C {lab_pin.sym} -480 -240 0 0 {name=l8 sig_type=std_logic lab=an}
N -880 -520 -140 -520 {lab=vdd}
N -140 -520 140 -520 {lab=vdd}
N -140 -490 -140 -520 {lab=vdd}
N 140 -490 140 -520 {lab=vdd}
N -880 80 300 80 {lab=vss}
N 300 50 300 80 {lab=vss}
N 300 20 300 50 {lab=vss}
N -820 -380 -680 -380 {lab=outp}
N -680 -380 140 -380 {lab=outp}
N 140 -380 740 -380 {lab=outp}
N 740 -380 900 -380 {lab=outp}
N -680 -270 -680 -380 {lab=outp}
N -680 -210 -680 -190 {lab=outp}
N -680 -190 -820 -190 {lab=outp}
N -820 -190 -820 -380 {lab=outp}
N 140 -430 140 -380 {lab=outp}
N 140 -380 140 -270 {lab=outp}
N 740 -270 740 -380 {lab=outp}
N -440 -320 -300 -320 {lab=outn}
N -300 -320 -140 -320 {lab=outn}
N -140 -320 460 -320 {lab=outn}
N 460 -320 900 -320 {lab=outn}
N -440 -270 -440 -320 {lab=outn}
N -440 -210 -440 -190 {lab=outn}
N -440 -190 -300 -190 {lab=outn}
N -300 -190 -300 -320 {lab=outn}
N -140 -430 -140 -320 {lab=outn}
N -140 -320 -140 -270 {lab=outn}
N 460 -270 460 -320 {lab=outn}
N -140 -210 -140 -170 {lab=}
N -140 -170 0 -170 {lab=}
N 0 -170 140 -170 {lab=}
N 140 -170 140 -210 {lab=}
N 0 -170 0 -140 {lab=}
N 460 -210 460 -170 {lab=}
N 460 -170 600 -170 {lab=}
N 600 -170 740 -170 {lab=}
N 740 -170 740 -210 {lab=}
N 600 -170 600 -140 {lab=}
N 0 -80 0 -40 {lab=}
N 0 -40 300 -40 {lab=}
N 300 -40 600 -40 {lab=}
N 600 -40 600 -80 {lab=}
N 300 -40 300 -10 {lab=}
N -680 -240 -760 -240 {lab=vss}
N -440 -240 -360 -240 {lab=vss}
N -140 -240 20 -240 {lab=vss}
N 20 -240 140 -240 {lab=vss}
N 460 -240 620 -240 {lab=vss}
N 620 -240 740 -240 {lab=vss}
N 0 -110 80 -110 {lab=vss}
N 600 -110 520 -110 {lab=vss}
