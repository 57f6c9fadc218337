v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_latch: pseudo-CML sampling latch with a current-limited hold and a track-phase equaliser (CML data
 input, full-swing CMOS clock, no bias input)
Ports: inp inn clk outp outn vdd vss
Behaviour: tracks while clk is low, decides at the rising edge of clk, holds while clk is high and for a
 release delay after its falling edge (tracking starts about three inverter delays after clk falls).
 outp follows inp (inp high pulls outn low).
Topology (after Pozzoni et al., A Multi-Standard 1.5 to 10 Gb/s Latch-Based 3-Tap DFE Receiver..., IEEE
 JSSC 2009, section III.B, Fig. 12: CML data inputs, CMOS clock, no tail source): rppd loads RLN/RLP to vdd;
 input pair M1/M2 with its sources on node st, cross-coupled pair M3/M4 on node sr; clock-driven NMOS
 switches to vss in place of a tail: MST1 (clkb) in series with MST2 (clkdb) under st, and under sr the
 tail resistor RT in series with the hold switches MSR1 (clk) || MSR2 (clkd) (node sh). In hold the on
 side is a divider vdd - RL - M3 or M4 (triode) - RT - switches - vss, so the hold current and the held
 swing follow vdd and the rppd ratio RL / (RL + RT) rather than the switches' drive (the current-limiting
 switches of the failure note "current-limiting hold switches lose the decision at slow" set it by
 their on-resistance, which fell to 65 % at slow). The rx_latch ports have no bias input, so a
 resistor sets the current where a tail on vbn was tried before (failure note "rx_latch with a
 current-limited hold: 16-20 mV of decision memory").
 Track-phase equaliser: two mirrored series pairs of PMOS across the outputs, MEA1 (clk) + MEA2 (clkd)
 from outp to outn and MEB2 (clk) + MEB1 (clkd) from outn to outp: each conducts only while clk and clkd
 are both low (from the start of tracking to the next rising edge of clk) and erases the held decision
 that the 1 kohm loads and the extracted wiring otherwise carry through the track phase; the clocked
 device sits on outp in one pair and on outn in the other, so their charge injection at the rising
 edge is alike on both outputs (one pair alone gave a 5-10 mV systematic offset in development runs).
Clock logic: MIP/MIN make clkb; the release chain MDP1/MDN1 .. MDP4/MDN4 makes c1, c2, clkdb (= clk late,
 inverted) and clkd (= clk late). Rising edge: MSR1 turns the hold on with clk itself, MST1 cuts the
 track path after one inverter and MEA1/MEB2 cut the equaliser with clk itself. Falling edge: MSR1 turns
 off, but MSR2 holds until clkd falls; the track path needs clkdb high and the equaliser clkd low as well:
 both start when clkd falls.
Sizes and reasons:
 RLN/RLP rppd w=1u l=3.8u (about 1 kohm, twice the former 1.9u): the held swing the next stages need
  (the tap-one pairs of the other summer and the FF1 slave, about 0.45 V) at half the hold current.
 RT rppd w=1u l=2.5u (about 0.7 kohm): sets the hold current, 0.40 / 0.51 / 0.64 mA of supply current a
  latch at slow / tt / fast with held swings of 0.50 / 0.57 / 0.64 V (below); RT = 1.4 kohm (l=5.5u)
  held only 0.27 V at slow and missed the bench's 0.25 V read for inputs up to 20 mV.
 M1/M2 12u/0.13u ng=4: with the sources joined on st the pair runs at a lower overdrive than a
  grounded-source pair, so its gain in track is near 1 with a small drop.
 M3/M4 12u/0.13u ng=4: unchanged; the held state regenerates at the lower current at every corner
  (sensitivity 1 mV and the hold times below); their gm x R at the balanced point is not re-measured
  (benches/blk_headroom.sp reaches a decided operating point: find-headroom-latch-balance).
 MST1/MST2 2u/0.13u each, in series: the track path's drop limits the track current, so the outputs in
  track stay near the held high level and the tap-one pairs' tail nodes in the other summer move
  little between track and hold.
 MSR1 3u (clk) and MSR2 6u ng=2 (clkd), in parallel: a small drop against RT, so RT and not the
  switches sets the hold current; MSR2 alone carries the extended hold.
 MEA1/MEA2/MEB1/MEB2 pmos 3u/0.13u: the held decision must decay within the track phase at slow, where
  the pmos are weakest and the extracted block tracks for about 450 ps: with 1.5u the offset bench on
  the extracted block kept 2.9 / 5.2 mV of hysteresis at slow (seed 1, even / odd), with 3u 0.65 /
  0.23 mV (4.5u 0.31 / 0.07, 6u 0.04 / -0.46; development runs of that deck, 2026-12-20). The same
  erase shortens the tap-one correction's keep after the other latch's edge, most at tt and fast
  where the pmos are strong (benches/tap1.py, extracted: keep 63.7 ps and hold margin 56.2 ps at tt,
  against about 225 ps with the former latch; layout/rx_tap1.tcl header). 3u is the smallest width
  within the 2 mV aim with margin. A later start of the equaliser (clke, one more inverter after
  clkdb) with a wider equaliser was tried and not kept: with a 0.26u inverter and 8u the hysteresis at
  slow reached 2.1 mV, with a 0.13u inverter and 4.5u the keep at tt fell to -21.7 ps (failure note
  "the equaliser's strength").
 MIP/MIN 4u/2u: clkb within one inverter delay of clk.
 MDP1-4/MDN1-4 1u/0.5u, 1u/0.5u, 2u/1u, 4u/2u (pmos/nmos): the release delay (clk falling to clkdb
  rising) of three inverter delays; the last inverter is the strongest, so that clkd falls soon after
  clkdb rises (the hold and track paths overlap briefly instead of leaving the outputs floating).
 Loads it drives: the FF1 slave rx_mux (its a pair) and, for the data latches, tap 1 of the other
  summer (4u pairs); the held low level turns the off device of each pair off.
Characterised (benches/blk_latch.sp: inputs from two sources through 810 ohm at the summer's output CM
 vdd - 0.225 V; clock from a 750 MHz 40 ps-edge source through 50 ohm and rx_clkbuf; load on each output
 the tap-1 pairs of an rx_sum, the FF1 slave rx_mux and 20 fF; no mismatch; schematic, `signoff sim
 signoff/lane.toml blk_latch --corner C --schematic`, 2026-12-20), tt / slow / fast:
 sensitivity (latch_sens_mv): 1 / 1 / 1 mV.
 clk (50 %) to 50 % of the held swing, worse sign: 5 mV 367 / 467 / 284 ps, 20 mV 257 / 342 / 201 ps,
  50 mV 191 / 257 / 149 ps, 200 mV 85 / 111 / 74 ps (latch_ckq_*; 210 / 339 / 145 ps at 5 mV with the
  former latch).
 held swing |outp - outn| 0.575 / 0.497 / 0.636 V (latch_swing_v); supply current 0.511 / 0.396 /
  0.643 mA (latch_current_ma; 1.10 / 0.82 / 1.37 mA with the former 560 ohm loads and no RT).
 hold time for the lane's size (+-105 mV reversed after the edge; latch_hold_ps): -1.8 / +2.1 / -3.3 ps.
 10 mV against 105 mV of the other sign: setup -16.9 / -24.7 / -11.9 ps, hold +18.5 / +28.9 / +11.5 ps,
  aperture 35.4 / 53.6 / 23.3 ps (latch_setup_10mv_ps, latch_hold_10mv_ps, latch_aperture_ps).
 nominal offset (latch_offset_mv, ramp step 0.25 mV): -0.125 / -0.125 / -0.375 mV.
 threshold and decision memory (latch_threshold_mv, latch_memory_mv, latch_threshold_cm_*): not
  printed at any corner: the bench's bisection reads its search copy 0.95 UI after the edge and voids
  the figures when three or more reads are below 0.2 V, which the slower regeneration of inputs within
  about 0.1 mV of the threshold gives (with the equaliser at 1.5u the fast run printed -0.27 mV and
  +0.55 mV).
 The decision memory that matters is the offset bench's hysteresis on the extracted block (below).
Offset (benches/offset.sp, extracted rx_tap1, `signoff sim signoff/lane.toml offset --corner C --samples
 3`, seeds 1-3, 2026-12-20), tt / slow / fast: hysteresis of the trimmed paths (up edge minus down
 edge) -0.38..+0.14 / +0.08..+0.71 / -0.21..-0.07 mV (1.1-5.2 mV at slow with the equaliser at 1.5u;
 3.9-4.6 mV with the former latch); residual_mv 0.98 / 1.24 / 1.80, 1.62 / 2.59 / 0.97, 1.65 / 2.05 /
 0.19 mV (limit 12); untrimmed_mv 12.42 / 8.19 / 15.20, 13.85 / 9.13 / 18.96, 11.23 / 7.72 / 13.76 mV.
Tap-one loop (benches/tap1.py on the extracted block, `signoff run signoff/tap1.toml`, 2026-12-20):
 layout/rx_tap1.tcl header.
Lane (benches/link.py lane, extracted rx_tap1, `signoff sim signoff/lane.toml lane --corner tt`,
 2026-12-20): 0 errors in 264 bits, eye 175.9 mV by 0.925 UI at the summer outputs, 0 of 132 edge
 mismatches, energy 6.806 pJ/bit (7.73 with the former latch), model agreement 6.83 %; at slow
 (`--corner slow`, same date) 0 errors in 264 bits, eye 176.9 mV by 0.893 UI, 0 edge mismatches,
 5.669 pJ/bit, model agreement 6.45 %; at fast 0 errors in 264 bits, eye 162.4 mV by 0.934 UI, 0 edge
 mismatches, 8.106 pJ/bit, model agreement 6.40 % (1.7 / 3.4 / 1.5 % at tt / slow / fast with the
 former latch, CI run of 5f33039: find-model-agreement-latch). The model's
 latch deck there (model/blocksim.py, its vernier unchanged at -50 to +100 ps): data apertures c0 /
 c180 -5.9 / -3.7 ps, edge apertures +25.4 / +25.0 ps, latch_resolution_ps 24.4 (slow: +2.8 / +5.2,
 +42.2 / +42.3, 37.3 ps; fast: -8.3 / -5.8, +22.2 / +20.9, 15.9 ps; lane benches at slow and fast).
Kick (benches/kick.sp, extracted rx_tap1, `signoff sim signoff/lane.toml kick --corner slow`,
 2026-12-20): eye_loss_pct 2.73 % at slow (even 2.73, odd 2.47; row kick_loss at most 3 %; 2.86 %
 with the former latch), 1.82 % at tt (1.76 %), 1.43 % at fast (1.20 %).} -440 -2400 0 0 0.3 0.3 {}
C {ipin.sym} -320 -340 0 0 {name=p1 lab=inp}
C {ipin.sym} 320 -340 0 1 {name=p2 lab=inn}
C {ipin.sym} 560 -270 0 0 {name=p3 lab=clk}
C {opin.sym} 440 -420 0 0 {name=p4 lab=outp}
C {opin.sym} -440 -420 0 1 {name=p5 lab=outn}
C {iopin.sym} -440 -560 0 1 {name=p6 lab=vdd}
C {iopin.sym} -440 0 0 1 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -500 0 0 {name=RLN w=1u l=3.8u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RLP w=1u l=3.8u b=0 m=1 model=rppd body=vss spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=RT w=1u l=2.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_wire.sym} 0 -190 0 0 {name=l32 sig_type=std_logic lab=sh}
C {sym/pfet.sym} -880 -480 0 0 {name=MEA1 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/pfet.sym} -880 -400 0 0 {name=MEA2 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/pfet.sym} -640 -480 0 1 {name=MEB1 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sym/pfet.sym} -640 -400 0 1 {name=MEB2 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} -900 -480 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} -900 -400 0 0 {name=l34 sig_type=std_logic lab=clkd}
C {lab_pin.sym} -620 -480 0 1 {name=l35 sig_type=std_logic lab=clkd}
C {lab_pin.sym} -620 -400 0 1 {name=l36 sig_type=std_logic lab=clk}
C {lab_pin.sym} -860 -480 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -860 -400 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 -480 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 -400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -660 -540 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} -660 -340 0 1 {name=l42 sig_type=std_logic lab=outn}
C {lab_wire.sym} -860 -440 0 0 {name=l43 sig_type=std_logic lab=eqa}
C {lab_wire.sym} -660 -440 0 1 {name=l44 sig_type=std_logic lab=eqb}
T {track-phase equaliser: conducts only while clk and clkd are both low} -980 -600 0 0 0.25 0.25 {}
T {tail resistor (current-limited hold)} 30 -250 0 0 0.2 0.2 {}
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
N 0 -220 0 -190 {lab=sh}
N 0 -190 -40 -190 {lab=sh}
N -40 -190 -40 -170 {lab=sh}
N 0 -190 40 -190 {lab=sh}
N 40 -190 40 -170 {lab=sh}
N -40 -110 -40 0 {lab=vss}
N 40 -110 40 0 {lab=vss}
N -860 -510 -860 -540 {lab=outp}
N -660 -510 -660 -540 {lab=outp}
N -860 -540 -660 -540 {lab=outp}
N -860 -450 -860 -430 {lab=eqa}
N -660 -450 -660 -430 {lab=eqb}
N -860 -370 -860 -340 {lab=outn}
N -660 -370 -660 -340 {lab=outn}
N -860 -340 -660 -340 {lab=outn}
