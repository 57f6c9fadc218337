v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_sa: clocked comparator with a CMOS output held for a clock period (edge and error samplers)
Ports: inp inn clk out vdd vss (no bias port)
Behaviour: precharges while clk is low, decides at the rising edge of clk; out changes once a period,
 after that edge, and holds to the next: out = 1 when inp > inn at the edge (in rx_dfe: ee = sop > son
 at c90, eo = sep > sen at c270, er = thp > thn at c0). out drives one rx_demux4 din pin directly,
 which retimes it on the opposite phase 1 UI after the edge (spice/rx_lane.sp).
Topology: a StrongARM comparator (clocked NMOS tail MT; NMOS input pair M1 (inp) / M2 (inn) on the tail
 node tl; regenerating inverters M3/M5 (node on, above M1's drain xn) and M4/M6 (node op, above xp);
 PMOS precharge MP1-MP4 on on, op, xn, xp); one inverter on each comparator output (MIA: a = not on,
 MIB: b = not op; both low in precharge) and a second on each (MJA: an = not a, MJB: bn = not b; both
 high in precharge); a set-reset latch whose two nodes each have their own drivers: q pulled up by MSP
 (gate an) and down by MSN (gate b), qb pulled up by MRP (gate bn) and down by MRN (gate a), held
 between decisions by the weak cross-coupled inverters MK1 (qb -> q) and MK2 (q -> qb); the output
 inverter MOP/MON (out = not qb). inp > inn: on falls, a rises, qb falls through MRN and out rises;
 inp < inn: op falls, b rises, bn falls, qb rises through MRP and out falls.
Why this latch: in the NOR set-reset latch it replaces, out fell one NOR stage and a series-PMOS rise
 after it rose (clk to out 409 against 307 ps at slow and 200 mV, benches/blk_sa.sp with the present
 load): the falling output waited for the other NOR to fall first. Here each direction passes three
 gates from a and b; the set path's extra inversion sits in the reset path's pull-down (MSN on b), and
 the widths below make the two output edges equal (skew 1 ps). The latch's PMOS drivers sit behind
 MJA/MJB, never on on/op: driven from on/op directly (the published form of this latch) the PMOS
 gate load of the node that had last fallen differed with the state it held, and the comparator
 toggled: +1 mV decided 0 after a 1 and -1 mV decided 1 after a 0 at fast (development run; failure
 note "rx_sa: a set-reset latch driven from the comparator's nodes made it toggle").
Isolation from the summer (the reason for the cell): a StrongARM draws no current while clk is low
 and its drains are precharged to vdd, so the summer sees the pair's gate capacitance only; at the
 edge the drains fall together and regenerate apart, and the comparator then holds still until the
 precharge. Neutralising dummies MD1 (gate inp, drain and source on xp) and MD2 (gate inn, on xn) put
 on each input the same coupling to the other side's drain that the pair's gate-drain capacitance
 puts from its own drain, so the drains' differential swing in regeneration reaches the inputs as
 common mode. No preamplifier: it would draw a static current comparable to the rx_latch it replaced.
 What stays: while the tail turns on, the pair's channel charge is drawn from the inputs, a
 common-mode dip and a differential dip in proportion to the input (sa_kick_*, below), which scales
 with the pair's gate area and therefore trades the kick against the offset (failure note "rx_sa: the
 first cut's input pair still cost the eye 3.2 / 4.0 % (tt / slow) through its channel charge").
Sizes and reasons:
 M1/M2 4u/0.18u ng=2: offset against kick (kept from the former cut: the pair sets the kick). The
  kit's sigma(Vt) of 3.9 mV um / sqrt(W L) gives sqrt(2) x 3.9 / sqrt(0.72) = 6.5 mV for the pair
  alone; the cell's offset over mismatch samples is below (it adds the regenerating pair's and the
  kit's drawn length shift). L = 0.18 um lowers the weight of that length shift (about 2 nm an
  instance) against 0.13 um. The first cut's 6u/0.25u missed row kick_loss at tt and slow.
 MD1/MD2 2u/0.18u ng=1 (half the pair's width, its length): drain and source tied, so their overlap
  on the far drain (2 x 2u) equals the pair's gate-drain overlap (4u) while the pair is saturated.
 MT 8u/0.13u ng=2: the tail pulls tl down within the clock's edge.
 M3/M4 6u/0.13u ng=2, M5/M6 3u/0.13u: the regenerating pair, NMOS twice the PMOS; twice the former
  3u / 1.5u for regeneration: its gm grows faster than the capacitance on on/op, whose other loads
  (precharge, MIA/MIB) stay: tau 66.6 -> 48.3 ps at slow (sa_tau_ps below; the former cell's figure
  from the same deck in a development run).
 MP1-MP4 1.5u/0.13u: all four nodes back at vdd within the clock's low half at slow; precharging xn
  and xp as well leaves no charge of the previous decision on the pair's drains.
 MIA/MIB pmos 1u / nmos 0.5u: the only load on on/op besides the comparator (about 1.6 fF of gate),
  the same whatever the latch holds (failure note "rx_sa: a set-reset latch on the comparator's
  outputs made it remember its last decision"); each drives one MJ inverter and one 1u NMOS driver.
 MJA/MJB pmos 1.5u / nmos 0.75u: each drives one 4u PMOS driver.
 MSP/MRP pmos 4u, MSN/MRN nmos 1u: the PMOS drivers, one inversion later, are made strong and the
  NMOS ones weak, so that both edges of out come equally late (skew -1.0 / -1.1 / +1.3 ps at 200 mV,
  slow / tt / fast); the NMOS still overcome the keeper at every corner.
 MK1/MK2 0.15u/0.3u (pmos and nmos): keepers only, weak against the 1u and 4u drivers.
 MOP pmos 2u / MON nmos 1.5u: out drives one rx_dff d pin (the rx_demux4's retiming flip-flop), the
  lane's 10 fF and rx_dfe's 20 fF of route; MON the wider, for the reset path's equal edge.
 Junction areas on every device (as ad ps pd); the cell's own nets are short: no wire load inside,
  rx_dfe carries the routes to and from it.
Characterised (benches/blk_sa.sp: inputs from two sources through 810 ohm each, the summer's output
 resistance, at its output common mode vdd - 0.225 V, 20 fF of wire a pin; clock a 750 MHz 40 ps-edge
 pulse through 50 ohm into rx_clkbuf with 50 fF; load one rx_dff d pin clocked 1 UI after the edge
 through its own rx_clkbuf (the rx_demux4 retiming edge) and 30 fF; schematic, no mismatch; `signoff
 sim signoff/lane.toml blk_sa --corner X`, 2026-12-20), slow / tt / fast:
 clk (50 %) to out (vdd/2), worse sign, each after 200 mV of the other sign: 200 mV 333 / 235 / 170 ps,
  50 mV 369 / 260 / 189 ps, 20 mV 405 / 284 / 205 ps, 5 mV 462 / 322 / 231 ps (sa_ckq_*); rising and
  falling edges within 1.3 ps of each other at 200 and at 5 mV (sa_skew_*; the former latch 102 ps
  at slow, 52 ps at fast).
 smallest input retimed right by the rx_demux4 flip-flop 1 UI after the edge (sa_min_retimed_mv, the
  ladder 5 2 1 0.5 0.2 0.1 0.05 0.02 0.01 mV, both signs, each after 200 mV of the other sign): 0.5 /
  0.01 / 0.02 mV (the former cell: 2 mV at slow with this load); decided right by the comparator
  itself within the period: 0.02 / 0.01 / 0.02 mV (sa_min_decided_mv). A noise-free run: below a few
  tens of uV the decision rests on the cell's deterministic residue of its previous decision.
 regeneration tau 48.3 / 32.5 / 22.4 ps (sa_tau_ps).
 sensitivity 1 / 1 / 1 mV (sa_sens_mv), 0 wrong decisions of 26 (sa_errors); offset ramp (2 mV steps,
  no trial at 0): flip between -1 and +1 mV, no hysteresis at that resolution, at every corner.
 supply current at 750 MHz, about one output change a period: 89 / 96 / 104 uA (sa_current_ua).
 kick at the input pins through 810 ohm: peak differential 13.5 / 16.5 / 21.2 mV at 200 mV in, 0.43 /
  0.54 / 0.74 mV at 5 mV in (sa_kick_peak_*); left 0.5 UI after the edge 0.010 / 0.007 / 0.006 mV
  (200 mV) and 0.26 / 0.07 / 0.008 mV (5 mV: regeneration still under way at slow) (sa_kick_half_ui_*);
  common-mode dip 77 / 106 / 141 mV peak (sa_kick_cm_peak_mv), gone by 0.5 UI.
Offset over mismatch samples: not yet run for this cell (the input pair alone: 6.5 mV from the kit's
 figure, above).
In rx_dfe: bench kick (benches/kick.sp) not yet rerun with this cell.} -520 -2000 0 0 0.3 0.3 {}
T {StrongARM comparator} -200 20 0 0 0.25 0.25 {}
T {neutralising dummies} -420 -120 0 0 0.2 0.2 {}
T {output inverters} 580 -20 0 0 0.25 0.25 {}
T {set-reset latch: drivers (top), weak keeper (bottom)} 840 40 0 0 0.25 0.25 {}
T {output} 1240 -300 0 0 0.25 0.25 {}
C {lab_wire.sym} -50 -170 0 0 {name=lw1 sig_type=std_logic lab=tl}
C {sym/pfet.sym} -260 -480 0 0 {name=MP1 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} -280 -480 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -240 -510 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -480 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} -120 -480 0 0 {name=M5 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} -140 -480 0 0 {name=l4 sig_type=std_logic lab=op}
C {lab_pin.sym} -100 -510 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -480 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 260 -480 0 1 {name=MP2 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 280 -480 0 1 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 240 -510 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -480 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 120 -480 0 1 {name=M6 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 140 -480 0 1 {name=l10 sig_type=std_logic lab=on}
C {lab_pin.sym} 100 -510 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -480 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} -120 -360 0 0 {name=M3 w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} -140 -360 0 0 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} -100 -360 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 120 -360 0 1 {name=M4 w=6u l=0.13u ng=2 m=1 as=2.04p ad=1.14p ps=13.36u pd=6.76u}
C {lab_pin.sym} 140 -360 0 1 {name=l15 sig_type=std_logic lab=on}
C {lab_pin.sym} 100 -360 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} -400 -340 0 0 {name=MP3 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} -380 -310 0 1 {name=l17 sig_type=std_logic lab=xn}
C {lab_pin.sym} -420 -340 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} -380 -370 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -380 -340 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 400 -340 0 1 {name=MP4 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 380 -310 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 -340 0 1 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 -370 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -340 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} -120 -240 0 0 {name=M1 w=4u l=0.18u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} -140 -240 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 -240 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 120 -240 0 1 {name=M2 w=4u l=0.18u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 140 -240 0 1 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 -240 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sym/nfet.sym} -320 -180 0 0 {name=MD1 w=2u l=0.18u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -300 -210 0 1 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} -340 -180 0 0 {name=l30 sig_type=std_logic lab=inp}
C {lab_pin.sym} -300 -150 0 1 {name=l31 sig_type=std_logic lab=xp}
C {lab_pin.sym} -300 -180 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 320 -180 0 1 {name=MD2 w=2u l=0.18u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 300 -210 0 0 {name=l33 sig_type=std_logic lab=xn}
C {lab_pin.sym} 340 -180 0 1 {name=l34 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 -150 0 0 {name=l35 sig_type=std_logic lab=xn}
C {lab_pin.sym} 300 -180 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sym/nfet.sym} -20 -120 0 0 {name=MT w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} -40 -120 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 -90 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -120 0 1 {name=l39 sig_type=std_logic lab=vss}
N -100 -450 -100 -390 {lab=on}
N -240 -450 -100 -450 {lab=on}
N 100 -450 100 -390 {lab=op}
N 240 -450 100 -450 {lab=op}
N -100 -330 -100 -270 {lab=xn}
N 100 -330 100 -270 {lab=xp}
N -100 -210 -100 -170 {lab=tl}
N -100 -170 100 -170 {lab=tl}
N 100 -210 100 -170 {lab=tl}
N 0 -150 0 -170 {lab=tl}
C {lab_pin.sym} -100 -300 0 1 {name=l40 sig_type=std_logic lab=xn}
C {lab_pin.sym} 100 -300 0 0 {name=l41 sig_type=std_logic lab=xp}
C {lab_pin.sym} -100 -420 0 1 {name=l42 sig_type=std_logic lab=on}
C {lab_pin.sym} 100 -420 0 0 {name=l43 sig_type=std_logic lab=op}
C {sym/pfet.sym} 640 -480 0 0 {name=MIA1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -480 0 0 {name=l44 sig_type=std_logic lab=on}
C {lab_pin.sym} 660 -510 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -480 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 -360 0 0 {name=MIA2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -360 0 0 {name=l47 sig_type=std_logic lab=on}
C {lab_pin.sym} 660 -330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -360 0 1 {name=l49 sig_type=std_logic lab=vss}
N 660 -450 660 -390 {lab=a}
C {sym/pfet.sym} 640 -200 0 0 {name=MIB1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -200 0 0 {name=l50 sig_type=std_logic lab=op}
C {lab_pin.sym} 660 -230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 -80 0 0 {name=MIB2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -80 0 0 {name=l53 sig_type=std_logic lab=op}
C {lab_pin.sym} 660 -50 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -80 0 1 {name=l55 sig_type=std_logic lab=vss}
N 660 -170 660 -110 {lab=b}
C {lab_pin.sym} 660 -420 0 1 {name=l56 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 -140 0 1 {name=l57 sig_type=std_logic lab=b}
C {sym/pfet.sym} 880 -540 0 0 {name=MSP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 860 -540 0 0 {name=lMSPg sig_type=std_logic lab=an}
C {lab_pin.sym} 900 -570 0 1 {name=lMSPs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -540 0 1 {name=lMSPb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -510 0 1 {name=lMSPd sig_type=std_logic lab=q}
C {sym/nfet.sym} 880 -420 0 0 {name=MSN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -420 0 0 {name=lMSNg sig_type=std_logic lab=b}
C {lab_pin.sym} 900 -450 0 1 {name=lMSNd sig_type=std_logic lab=q}
C {lab_pin.sym} 900 -420 0 1 {name=lMSNb sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -390 0 1 {name=lMSNs sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1080 -540 0 0 {name=MRP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1060 -540 0 0 {name=lMRPg sig_type=std_logic lab=bn}
C {lab_pin.sym} 1100 -570 0 1 {name=lMRPs sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -540 0 1 {name=lMRPb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -510 0 1 {name=lMRPd sig_type=std_logic lab=qb}
C {sym/nfet.sym} 1080 -420 0 0 {name=MRN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 -420 0 0 {name=lMRNg sig_type=std_logic lab=a}
C {lab_pin.sym} 1100 -450 0 1 {name=lMRNd sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 -420 0 1 {name=lMRNb sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -390 0 1 {name=lMRNs sig_type=std_logic lab=vss}
C {sym/pfet.sym} 880 -220 0 0 {name=MK1P w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 860 -220 0 0 {name=lMK1Pg sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 -250 0 1 {name=lMK1Ps sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -220 0 1 {name=lMK1Pb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -190 0 1 {name=lMK1Pd sig_type=std_logic lab=q}
C {sym/nfet.sym} 880 -100 0 0 {name=MK1N w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 860 -100 0 0 {name=lMK1Ng sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 -130 0 1 {name=lMK1Nd sig_type=std_logic lab=q}
C {lab_pin.sym} 900 -100 0 1 {name=lMK1Nb sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -70 0 1 {name=lMK1Ns sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1080 -220 0 0 {name=MK2P w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 -220 0 0 {name=lMK2Pg sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 -250 0 1 {name=lMK2Ps sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -220 0 1 {name=lMK2Pb sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 -190 0 1 {name=lMK2Pd sig_type=std_logic lab=qb}
C {sym/nfet.sym} 1080 -100 0 0 {name=MK2N w=0.15u l=0.3u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 -100 0 0 {name=lMK2Ng sig_type=std_logic lab=q}
C {lab_pin.sym} 1100 -130 0 1 {name=lMK2Nd sig_type=std_logic lab=qb}
C {lab_pin.sym} 1100 -100 0 1 {name=lMK2Nb sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -70 0 1 {name=lMK2Ns sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1260 -480 0 0 {name=MOP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1240 -480 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 -510 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -480 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1260 -360 0 0 {name=MON w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1240 -360 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 -330 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 -360 0 1 {name=l87 sig_type=std_logic lab=vss}
N 1280 -450 1280 -390 {lab=out}
N 1280 -420 1360 -420 {lab=out}
C {ipin.sym} -520 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -200 0 0 {name=p2 lab=inn}
C {ipin.sym} -520 -120 0 0 {name=p3 lab=clk}
C {opin.sym} 1360 -420 0 0 {name=p4 lab=out}
C {iopin.sym} -520 -600 0 1 {name=p5 lab=vdd}
C {iopin.sym} -520 0 0 1 {name=p6 lab=vss}
C {sym/pfet.sym} 760 -480 0 0 {name=MJA1 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 740 -480 0 0 {name=lMJA1g sig_type=std_logic lab=a}
C {lab_pin.sym} 780 -510 0 1 {name=lMJA1t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -480 0 1 {name=lMJA1b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -450 0 1 {name=lMJA1u sig_type=std_logic lab=an}
C {sym/nfet.sym} 760 -360 0 0 {name=MJA2 w=0.75u l=0.13u ng=1 m=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 740 -360 0 0 {name=lMJA2g sig_type=std_logic lab=a}
C {lab_pin.sym} 780 -390 0 1 {name=lMJA2t sig_type=std_logic lab=an}
C {lab_pin.sym} 780 -360 0 1 {name=lMJA2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -330 0 1 {name=lMJA2u sig_type=std_logic lab=vss}
C {sym/pfet.sym} 760 -200 0 0 {name=MJB1 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 740 -200 0 0 {name=lMJB1g sig_type=std_logic lab=b}
C {lab_pin.sym} 780 -230 0 1 {name=lMJB1t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 1 {name=lMJB1b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -170 0 1 {name=lMJB1u sig_type=std_logic lab=bn}
C {sym/nfet.sym} 760 -80 0 0 {name=MJB2 w=0.75u l=0.13u ng=1 m=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 740 -80 0 0 {name=lMJB2g sig_type=std_logic lab=b}
C {lab_pin.sym} 780 -110 0 1 {name=lMJB2t sig_type=std_logic lab=bn}
C {lab_pin.sym} 780 -80 0 1 {name=lMJB2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 -50 0 1 {name=lMJB2u sig_type=std_logic lab=vss}
