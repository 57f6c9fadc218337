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
 at c90, eo = sep > sen at c270, er = thp > thn at c0, the polarity of the former rx_latch, rx_mux
 slave and rx_c2c chain). out drives one rx_demux4 din pin directly.
Topology: a StrongARM comparator (clocked NMOS tail MT; NMOS input pair M1 (inp) / M2 (inn) on the tail
 node tl; regenerating inverters M3/M5 (node on, above M1's drain xn) and M4/M6 (node op, above xp);
 PMOS precharge MP1-MP4 on on, op, xn, xp), one inverter on each output (MIA: a = not on, MIB: b = not
 op; both low in precharge), a NOR set-reset latch (MBP1/MBP2/MBN1/MBN2: qb = nor(a, q); MQP1/MQP2/
 MQN1/MQN2: q = nor(b, qb)) and the output inverter MOP/MON (out = not qb = q). inp > inn: xn falls
 first, on falls, a rises, qb falls, out rises.
Isolation from the summer (the reason for the cell): a StrongARM draws no current while clk is low
 and its drains are precharged to vdd, so the summer sees the pair's gate capacitance only; at the
 edge the drains fall together and regenerate apart within about 100 ps and the comparator then
 holds still until the precharge. Neutralising dummies MD1 (gate inp, drain and source on xp) and
 MD2 (gate inn, on xn) put on each input the same coupling to the other side's drain that the
 pair's gate-drain capacitance puts from its own drain, so the drains' differential swing in
 regeneration reaches the inputs as common mode (their share of the kick is not separated by a
 committed bench: the figures below are of the cell with them).
 No preamplifier: it would draw a static current comparable to the rx_latch it replaces.
 What stays: while the tail turns on, the pair's channel charge is drawn from the inputs, a
 common-mode dip and a differential dip in proportion to the input (sa_kick_*, below) that the
 summer recovers from with its own time constant before the other phase samples (0.5 UI later),
 though not fully: it scales with the pair's gate area, which therefore trades the kick against the
 offset (failure note "rx_sa: the first cut's input pair still cost the eye 3.2 / 4.0 % (tt / slow)
 through its channel charge").
Sizes and reasons:
 M1/M2 4u/0.18u ng=2: offset against kick. The kit's sigma(Vt) of 3.9 mV um / sqrt(W L) gives,
  for the pair (W L = 0.72 um2 each), sigma(dVt) = sqrt(2) x 3.9 / sqrt(0.72) = 6.5 mV (computed from
  the kit's mismatch figure; no mismatch run of this cell); L = 0.18 um lowers the weight of the
  kit's drawn length shift (about 2 nm an instance) against 0.13 um. The edge samplers' offset moves
  the CDR's crossing by offset / slope; the error sampler's is trimmed out by its adapted threshold.
  The first cut's 6u/0.25u (4.5 mV) missed row kick_loss at tt and slow (bench kick 3.17 / 4.04 %):
  the kick scales with the gate area.
 MD1/MD2 2u/0.18u ng=1 (half the pair's width, its length): drain and source tied, so their overlap
  on the far drain (2 x 2u) equals the pair's gate-drain overlap (4u) while the pair is saturated,
  and their channel (2u x 0.18u, inverted once the far drain falls below the input less Vt) equals
  the pair's triode gate-drain share (Cox W L / 2 of 4u x 0.18u).
 MT 8u/0.13u ng=2: the tail pulls tl down within the clock's edge, so the pair integrates at full
  current soon after it.
 M3/M4 3u/0.13u, M5/M6 1.5u/0.13u: the regenerating inverters, NMOS twice the PMOS (the outputs fall
  from the precharge level), small so that on/op carry little capacitance (regeneration time).
 MP1-MP4 1.5u/0.13u: all four nodes back at vdd within the clock's low half at slow; precharging xn
  and xp as well leaves no charge of the previous decision on the pair's drains.
 MIA/MIB pmos 2u / nmos 1u: equal loads on on and op whatever the latch holds (a latch straight on
  the comparator outputs made it remember its last decision: failure note "rx_sa: a set-reset latch
  on the comparator's outputs made it remember its last decision").
 NOR latch: pmos 2u in series, nmos 1u (input) and 0.5u (feedback, holds only); out inverter pmos 2u
  / nmos 1u: one rx_dff d pin, the lane's 10 fF and rx_dfe's 20 fF of route.
 Junction areas on every device (as ad ps pd); the cell's own nets are short: no wire load inside,
  rx_dfe carries the routes to and from it.
Characterised (benches/blk_sa.sp: inputs from two sources through 810 ohm each, the summer's output
 resistance, at its output common mode vdd - 0.225 V, 20 fF of wire a pin; clock a 750 MHz 40 ps-edge
 pulse through 50 ohm into rx_clkbuf with 50 fF; load one rx_dff d pin (an rx_demux4 din) and
 10 fF; schematic, no mismatch; `signoff sim signoff/lane.toml blk_sa --corner X`, 2026-12-20),
 tt / slow / fast:
 clk (50 %) to out (vdd/2), worse sign, each after 200 mV of the other sign: 5 mV 347 / 497 / 248 ps,
  20 mV 304 / 431 / 219 ps, 50 mV 278 / 391 / 201 ps, 200 mV 251 / 354 / 182 ps (sa_ckq_*); the
  stream is settled 1 UI (667 ps) after the edge, at its retiming edge, less these: 170 ps at slow
  and 5 mV (the retiming rx_dff needs 39 to 60 ps of setup, benches/clk_dff.sp).
 sensitivity 1 / 1 / 1 mV (sa_sens_mv: every +-1 mV trial right), 0 wrong decisions of 26 (sa_errors).
 supply current at 750 MHz, about one output change a period: 77 / 71 / 84 uA (sa_current_ua; the
  clock pin is driven by rx_clkbuf and not counted), against 1.1 + 0.29 + 0.33 mA for the former
  rx_latch, rx_mux slave and rx_c2c of one sampler.
 kick at the input pins through 810 ohm: peak differential 17.5 / 13.4 / 22.3 mV at 200 mV in, 0.51 /
  0.41 / 0.62 mV at 5 mV in (sa_kick_peak_*); left 0.5 UI after the edge 0.007 / 0.011 / 0.005 mV
  (200 mV) and 0.072 / 0.111 / 0.007 mV (5 mV) (sa_kick_half_ui_*); common-mode dip 113 / 83 / 147 mV
  peak (sa_kick_cm_peak_mv), gone by 0.5 UI. (First cut, 6u/0.25u pair: 31.4 / 26.4 / 38.0 mV peak
  at 200 mV, 164 / 122 / 211 mV common mode; same bench.)
In rx_dfe (benches/kick.sp, bench kick: PRBS7 at +-100 mV through 540 ohm, taps 0, th = 23, 20 ps
 maximum step, extracted rx_tap1, `signoff sim signoff/lane.toml kick --corner X`, 2026-12-20): the eye
 at the worse summer output loses 1.76 / 2.86 / 1.20 % with the samplers clocked against held (6.84 /
 16.27 / 4.31 % with the former samplers; 3.17 / 4.04 / 2.49 % with this cell's first cut, 6u/0.25u
 pair, at 40 ps); row kick_loss (at most 3 %) met at every corner, thin at slow.
 The model's latch deck (benches/model_blocks/latch.sp, `signoff sim signoff/lane.toml model --corner
 tt`, 2026-12-20) puts this cell's effective sampling instant 24.2 / 32.8 ps after its clock (c90 /
 c270 edge samplers), against -9.4 / -7.3 ps for the data latches (c0 / c180): the edge samples lie
 about 37 ps (0.055 UI) later than the data latches' at equal clocks, which the CDR's lock carries
 into the data instant (the model runs with it: ber_log10 -134.4, train_ui 33,496 at tt).} -520 -2000 0 0 0.3 0.3 {}
T {StrongARM comparator} -200 20 0 0 0.25 0.25 {}
T {neutralising dummies} -420 -120 0 0 0.2 0.2 {}
T {output inverters} 580 -20 0 0 0.25 0.25 {}
T {NOR set-reset latch} 840 40 0 0 0.25 0.25 {}
T {output} 1240 -300 0 0 0.25 0.25 {}
C {lab_wire.sym} -50 -170 0 0 {name=lw1 sig_type=std_logic lab=tl}
C {lab_wire.sym} 900 -500 0 0 {name=lw2 sig_type=std_logic lab=qb1}
C {lab_wire.sym} 900 -180 0 0 {name=lw3 sig_type=std_logic lab=q1}
C {sym/pfet.sym} -260 -480 0 0 {name=MP1 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} -280 -480 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} -240 -510 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -480 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} -120 -480 0 0 {name=M5 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} -140 -480 0 0 {name=l4 sig_type=std_logic lab=op}
C {lab_pin.sym} -100 -510 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -480 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 260 -480 0 1 {name=MP2 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 280 -480 0 1 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 240 -510 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 -480 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 120 -480 0 1 {name=M6 w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 140 -480 0 1 {name=l10 sig_type=std_logic lab=on}
C {lab_pin.sym} 100 -510 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -480 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} -120 -360 0 0 {name=M3 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} -140 -360 0 0 {name=l13 sig_type=std_logic lab=op}
C {lab_pin.sym} -100 -360 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 120 -360 0 1 {name=M4 w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u}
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
C {sym/pfet.sym} 640 -480 0 0 {name=MIA1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -480 0 0 {name=l44 sig_type=std_logic lab=on}
C {lab_pin.sym} 660 -510 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -480 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 -360 0 0 {name=MIA2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -360 0 0 {name=l47 sig_type=std_logic lab=on}
C {lab_pin.sym} 660 -330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -360 0 1 {name=l49 sig_type=std_logic lab=vss}
N 660 -450 660 -390 {lab=a}
C {sym/pfet.sym} 640 -200 0 0 {name=MIB1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 -200 0 0 {name=l50 sig_type=std_logic lab=op}
C {lab_pin.sym} 660 -230 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -200 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 640 -80 0 0 {name=MIB2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -80 0 0 {name=l53 sig_type=std_logic lab=op}
C {lab_pin.sym} 660 -50 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 -80 0 1 {name=l55 sig_type=std_logic lab=vss}
N 660 -170 660 -110 {lab=b}
C {lab_pin.sym} 660 -420 0 1 {name=l56 sig_type=std_logic lab=a}
C {lab_pin.sym} 660 -140 0 1 {name=l57 sig_type=std_logic lab=b}
C {sym/pfet.sym} 880 -540 0 0 {name=MBP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 -540 0 0 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 -570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -540 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 880 -460 0 0 {name=MBP2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 -460 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 900 -460 0 1 {name=l62 sig_type=std_logic lab=vdd}
N 900 -510 900 -490 {lab=qb1}
C {sym/nfet.sym} 880 -360 0 0 {name=MBN1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -360 0 0 {name=l63 sig_type=std_logic lab=a}
C {lab_pin.sym} 900 -330 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -360 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1020 -360 0 0 {name=MBN2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1000 -360 0 0 {name=l66 sig_type=std_logic lab=q}
C {lab_pin.sym} 1040 -330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -360 0 1 {name=l68 sig_type=std_logic lab=vss}
N 900 -430 900 -390 {lab=qb}
N 900 -390 1040 -390 {lab=qb}
C {sym/pfet.sym} 880 -220 0 0 {name=MQP1 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 -220 0 0 {name=l69 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 -250 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -220 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 880 -140 0 0 {name=MQP2 w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 -140 0 0 {name=l72 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 -140 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 900 -190 900 -170 {lab=q1}
C {sym/nfet.sym} 880 -40 0 0 {name=MQN1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -40 0 0 {name=l74 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 -10 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -40 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1020 -40 0 0 {name=MQN2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1000 -40 0 0 {name=l77 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1040 -10 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 -40 0 1 {name=l79 sig_type=std_logic lab=vss}
N 900 -110 900 -70 {lab=q}
N 900 -70 1040 -70 {lab=q}
C {lab_pin.sym} 900 -400 0 1 {name=l80 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 -80 0 1 {name=l81 sig_type=std_logic lab=q}
C {sym/pfet.sym} 1260 -480 0 0 {name=MOP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1240 -480 0 0 {name=l82 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 -510 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -480 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1260 -360 0 0 {name=MON w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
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
