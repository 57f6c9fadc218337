v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_latch: pseudo-CML sampling latch (CML data input, full-swing CMOS clock, no tail current source)
Ports: inp inn clk outp outn vdd vss
Behaviour: tracks while clk is low, decides at the rising edge of clk, holds while clk is high and for a
 release delay after its falling edge (tracking starts about three inverter delays after clk falls).
 outp follows inp (inp high pulls outn low).
Topology (after Pozzoni et al., A Multi-Standard 1.5 to 10 Gb/s Latch-Based 3-Tap DFE Receiver..., IEEE
 JSSC 2009, section III.B, Fig. 12: CML data inputs, CMOS clock, no tail source): rppd loads RLN/RLP to vdd;
 input pair M1/M2 with its sources on node st, cross-coupled pair M3/M4 on node sr; in place of a tail,
 clock-driven NMOS switches to vss: MST1 (clkb) in series with MST2 (clkdb) under st, MSR1 (clk) in
 parallel with MSR2 (clkd) under sr. Each pair's two halves share their switch (see below and the failure
 note "the pseudo-differential latch with split switches").
Clock logic: MIP/MIN make clkb; the release chain MDP1/MDN1 .. MDP4/MDN4 makes c1, c2, clkdb (= clk late,
 inverted) and clkd (= clk late). Rising edge: MSR1 turns the hold on with clk itself and MST1 cuts the
 track path after one inverter, as in a plain clocked latch. Falling edge: MSR1 turns off, but MSR2 holds
 until clkd falls, and the track path needs clkdb high as well: tracking starts when clkdb rises.
Sizes and reasons:
 RLN/RLP rppd w=1u l=1.9u (about 560 ohm): with the narrow track path the track-mode output common mode
  stays close to vdd; against the on device in hold they give the held low level (swing below).
 M1/M2 12u/0.13u ng=4: with the sources joined on st the pair runs at a lower overdrive than a
  grounded-source pair, so its gain in track is near 1 with a small drop (the grounded-source form
  was too slow at slow: failure note on the split switches).
 M3/M4 12u/0.13u ng=4: loop gain of the cross-coupled pair above 1 at every corner (lat_hold_gmr,
  benches/blk_headroom.sp); a wider pair (16u) lowered the held high level, the off device conducting.
 MST1/MST2 2u/0.13u each, in series: the track path's drop limits the track current, so the outputs in
  track stay near the held high level and the tap-one pairs' tail nodes in the other summer move
  little between track and hold.
 MSR1 3u (clk) and MSR2 6u ng=2 (clkd), in parallel: a low drop at the hold current, so the held state
  regenerates at slow (current-limiting hold switches lose it there: failure note on the
  current-limiting hold switches); MSR2 alone carries the extended hold.
 MIP/MIN 4u/2u: clkb within one inverter delay of clk, as in the former latch.
 MDP1-4/MDN1-4 1u/0.5u, 1u/0.5u, 2u/1u, 4u/2u (pmos/nmos): the release delay (clk falling to clkdb
  rising) of three inverter delays; the last inverter is the strongest, so that clkd falls soon after
  clkdb rises (the hold and track paths overlap briefly instead of leaving the outputs floating).
 Loads it drives: the FF1 slave rx_mux (its a pair) and, for the data latches, tap 1 of the other
  summer (4u pairs); the held low level turns the off device of each pair fully off.
Characterised (benches/blk_latch.sp: inputs from two sources through 810 ohm at the summer's output CM
 vdd - 0.225 V; clock from a 750 MHz 40 ps-edge source through 50 ohm and rx_clkbuf; load on each output
 the tap-1 pairs of an rx_sum, the FF1 slave rx_mux and 20 fF; no mismatch), tt / slow / fast:
 sensitivity (latch_sens_mv): 1 / 1 / 1 mV.
 clk (50 %) to 50 % of the held swing, worse sign: 5 mV 210 / 339 / 145 ps, 20 mV 170 / 275 / 117 ps,
  50 mV 149 / 241 / 91 ps, 200 mV 80 / 213 / 44 ps (latch_ckq_*; the held swing is 2.6 x the former
  latch's, so its 50 % point lies further out).
 held swing |outp - outn| 0.79 / 0.75 / 0.79 V (latch_swing_v); supply current 1.10 / 0.82 / 1.37 mA
  (latch_current_ma).
 hold time for the lane's size (+-105 mV reversed after the edge; latch_hold_ps): -9 / +2 / -15 ps.
 10 mV against 105 mV of the other sign: setup -41 / -37 / -41 ps, hold +13 / +29 / +5 ps, aperture
  55 / 67 / 47 ps (latch_setup_10mv_ps, latch_hold_10mv_ps, latch_aperture_ps).
 threshold after a 0 -0.20 / -0.10 / -0.24 mV, decision memory (after a 1 minus after a 0)
  +0.39 / +0.20 / +0.48 mV (latch_threshold_mv, latch_memory_mv; bracket resolution 0.016 mV).
 threshold shift for the input CM 75 mV below to 75 mV above vdd - 0.225 V, no mismatch:
  0.02 / 0.00 / 0.02 mV (latch_threshold_cm_shift_mv).
 gm x R of the cross-coupled pair while holding, balanced (lat_hold_gmr, benches/blk_headroom.sp
  --schematic): 2.67 / 2.22 / 3.02.
Tap-one loop (benches/blk_loop.sp: rx_dfe with the extracted rx_tap1, both copies on the same inputs;
 clock settings skew -20/0/+20 ps x duty 47/50/53 % at the buffer inputs), tt / slow / fast:
 hold time of the sampling latch (latch_hold_ps, +-105 mV reversals): -10.4 / -0.3 / -17.3 ps.
 keep of the tap-one correction after the sampling edge, worst setting (tap1_keep_ps):
  232.8 / 58.2 / 190.6 ps; hold_margin_ps 243.3 / 58.5 / 207.9 ps (schematic rx_tap1, --schematic, slow:
  keep 108.0 ps, hold_margin_ps 108.2 ps).
 loop delay (loop_delay_ui; clock 50 % to 90 % of the tap-one step at the other summer): 0.42 / 0.92 /
  0.35 UI with the extracted rx_tap1; 0.50 UI at slow with --schematic. The slow extracted figure comes
  from the odd summer at +-43 mV, whose a - b difference there is disturbed (-27 / +15 mV against
  +-20 mV); the tap-one loop's row is judged on the drawn block by its own bench (tap1.loop_delay_ui).
Offset (benches/offset.sp, 10 mismatch samples a corner, extracted rx_tap1, the CI run of d805d3d,
 2026-12-20): residual after trim at most 3.63 / 6.01 / 2.41 mV (limit 12), untrimmed up to 36.6 /
 53.6 / 30.6 mV (tt / slow / fast); the trim range, 63 offset codes, was +-74.3 / +-73.7 mV (even / odd)
 at slow (`make offset50`, 50 samples, same date) with two offset cells a path, and is +-111.5 / +-110.0
 mV with the present three (`make offset50` on ff19d2b, 2026-12-20; residual 3.02 to 7.39 mV).
Lane (benches/link.py lane, slow, signoff sim): 0 errors in 264 bits, eye 162 mV by 0.87 UI at the
 summer outputs, 0 edge mismatches.
The former CML latch with a tail source (tail on vbn, one steering switch a pair) is used nowhere now.} -440 -2400 0 0 0.3 0.3 {}
C {ipin.sym} -320 -340 0 0 {name=p1 lab=inp}
C {ipin.sym} 320 -340 0 1 {name=p2 lab=inn}
C {ipin.sym} 560 -270 0 0 {name=p3 lab=clk}
C {opin.sym} 440 -420 0 0 {name=p4 lab=outp}
C {opin.sym} -440 -420 0 1 {name=p5 lab=outn}
C {iopin.sym} -440 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -440 0 0 1 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -500 0 0 {name=RLN w=1u l=1.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RLP w=1u l=1.9u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sym/nfet.sym} -300 -340 0 0 {name=M1 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sym/nfet.sym} 300 -340 0 1 {name=M2 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sym/nfet.sym} -100 -340 0 1 {name=M3 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sym/nfet.sym} 100 -340 0 0 {name=M4 w=12u l=0.13u ng=4 m=1 as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sym/nfet.sym} -300 -140 0 0 {name=MST1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} -300 -40 0 0 {name=MST2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} -60 -140 0 0 {name=MSR1 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/nfet.sym} 60 -140 0 1 {name=MSR2 w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {sym/pfet.sym} 640 -380 0 0 {name=MIP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sym/nfet.sym} 640 -160 0 0 {name=MIN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 660 -380 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -160 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 800 -380 0 0 {name=MDP1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 800 -160 0 0 {name=MDN1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -380 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -160 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 920 -380 0 0 {name=MDP2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 920 -160 0 0 {name=MDN2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 940 -380 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -160 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1040 -380 0 0 {name=MDP3 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sym/nfet.sym} 1040 -160 0 0 {name=MDN3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 -380 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -160 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1160 -380 0 0 {name=MDP4 w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sym/nfet.sym} 1160 -160 0 0 {name=MDN4 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1180 -380 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -160 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -100 0 1 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 700 -270 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -270 0 0 {name=l13 sig_type=std_logic lab=clkd}
C {lab_pin.sym} 1060 -230 0 1 {name=l14 sig_type=std_logic lab=clkdb}
C {lab_wire.sym} -200 -200 0 0 {name=l15 sig_type=std_logic lab=st}
C {lab_wire.sym} 60 -280 0 0 {name=l16 sig_type=std_logic lab=sr}
C {lab_wire.sym} -280 -90 0 0 {name=l17 sig_type=std_logic lab=sm}
C {lab_wire.sym} 860 -270 0 0 {name=l18 sig_type=std_logic lab=c1}
C {lab_wire.sym} 980 -270 0 0 {name=l19 sig_type=std_logic lab=c2}
C {lab_pin.sym} -320 -140 0 0 {name=l20 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -320 -40 0 0 {name=l21 sig_type=std_logic lab=clkdb}
C {lab_pin.sym} -80 -140 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 -140 0 1 {name=l23 sig_type=std_logic lab=clkd}
C {lab_pin.sym} -280 -340 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -340 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -340 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -340 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -40 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -140 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 -140 0 0 {name=l31 sig_type=std_logic lab=vss}
N 660 -410 660 -560 {lab=vdd}
N 660 -130 660 0 {lab=vss}
N 660 -350 660 -270 {lab=clkb}
N 660 -270 660 -190 {lab=clkb}
N 620 -380 600 -380 {lab=}
N 600 -380 600 -270 {lab=}
N 600 -270 600 -160 {lab=}
N 600 -160 620 -160 {lab=}
N 820 -410 820 -560 {lab=vdd}
N 820 -130 820 0 {lab=vss}
N 820 -350 820 -270 {lab=c1}
N 820 -270 820 -190 {lab=c1}
N 780 -380 760 -380 {lab=}
N 760 -380 760 -270 {lab=}
N 760 -270 760 -160 {lab=}
N 760 -160 780 -160 {lab=}
N 940 -410 940 -560 {lab=vdd}
N 940 -130 940 0 {lab=vss}
N 940 -350 940 -270 {lab=c2}
N 940 -270 940 -190 {lab=c2}
N 900 -380 880 -380 {lab=}
N 880 -380 880 -270 {lab=}
N 880 -270 880 -160 {lab=}
N 880 -160 900 -160 {lab=}
N 1060 -410 1060 -560 {lab=vdd}
N 1060 -130 1060 0 {lab=vss}
N 1060 -350 1060 -270 {lab=clkdb}
N 1060 -270 1060 -190 {lab=clkdb}
N 1020 -380 1000 -380 {lab=}
N 1000 -380 1000 -270 {lab=}
N 1000 -270 1000 -160 {lab=}
N 1000 -160 1020 -160 {lab=}
N 1180 -410 1180 -560 {lab=vdd}
N 1180 -130 1180 0 {lab=vss}
N 1180 -350 1180 -270 {lab=clkd}
N 1180 -270 1180 -190 {lab=clkd}
N 1140 -380 1120 -380 {lab=}
N 1120 -380 1120 -270 {lab=}
N 1120 -270 1120 -160 {lab=}
N 1120 -160 1140 -160 {lab=}
N 820 -270 880 -270 {lab=c1}
N 940 -270 1000 -270 {lab=c2}
N 1060 -270 1120 -270 {lab=clkdb}
N 560 -270 600 -270 {lab=clk}
N 600 -270 600 -100 {lab=clk}
N 600 -100 740 -100 {lab=clk}
N 740 -100 740 -270 {lab=clk}
N 740 -270 760 -270 {lab=clk}
N 660 -270 700 -270 {lab=clkb}
N 1180 -270 1220 -270 {lab=clkd}
N -440 -560 -200 -560 {lab=vdd}
N -200 -560 200 -560 {lab=vdd}
N 200 -560 660 -560 {lab=vdd}
N 660 -560 820 -560 {lab=vdd}
N 820 -560 940 -560 {lab=vdd}
N 940 -560 1060 -560 {lab=vdd}
N 1060 -560 1180 -560 {lab=vdd}
N -200 -530 -200 -560 {lab=vdd}
N 200 -530 200 -560 {lab=vdd}
N -440 0 -280 0 {lab=vss}
N -280 0 -40 0 {lab=vss}
N -40 0 40 0 {lab=vss}
N 40 0 660 0 {lab=vss}
N 660 0 820 0 {lab=vss}
N 820 0 940 0 {lab=vss}
N 940 0 1060 0 {lab=vss}
N 1060 0 1180 0 {lab=vss}
N -200 -470 -200 -420 {lab=outn}
N -200 -420 -280 -420 {lab=outn}
N -280 -420 -280 -370 {lab=outn}
N -280 -420 -440 -420 {lab=outn}
N -200 -420 -120 -420 {lab=outn}
N -120 -420 -120 -390 {lab=outn}
N -120 -390 -120 -370 {lab=outn}
N 200 -470 200 -420 {lab=outp}
N 200 -420 280 -420 {lab=outp}
N 280 -420 280 -370 {lab=outp}
N 280 -420 440 -420 {lab=outp}
N 200 -420 120 -420 {lab=outp}
N 120 -420 120 -390 {lab=outp}
N 120 -390 120 -370 {lab=outp}
N -80 -340 120 -390 {lab=outp}
N 80 -340 -120 -390 {lab=outn}
N -280 -310 -280 -200 {lab=st}
N 280 -310 280 -200 {lab=st}
N -280 -200 280 -200 {lab=st}
N -280 -200 -280 -170 {lab=st}
N -280 -110 -280 -70 {lab=sm}
N -280 -10 -280 0 {lab=vss}
N -120 -310 -120 -280 {lab=sr}
N 120 -310 120 -280 {lab=sr}
N -120 -280 0 -280 {lab=sr}
N 0 -280 120 -280 {lab=sr}
N 0 -280 0 -190 {lab=sr}
N 0 -190 -40 -190 {lab=sr}
N -40 -190 -40 -170 {lab=sr}
N 0 -190 40 -190 {lab=sr}
N 40 -190 40 -170 {lab=sr}
N -40 -110 -40 0 {lab=vss}
N 40 -110 40 0 {lab=vss}
