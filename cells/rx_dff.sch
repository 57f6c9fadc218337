v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_dff: positive-edge dynamic master-slave CMOS flip-flop (d clk q qb vdd vss), 12 transistors, no reset.
Topology: one local clock inverter MNC/MPC makes ckb = not clk. Master: transmission gate MN1 (gate ckb) /
MP1 (gate clk), on while clk is low, d -> m; inverter MNM/MPM m -> mb. Slave: transmission gate MN2 (gate
clk) / MP2 (gate ckb), on while clk is high, mb -> s; inverter MNS/MPS s -> q; output inverter MNO/MPO
q -> qb. So q = d sampled at the rising clk edge and qb = not q, both static inverter outputs. m holds
while clk is high and s while clk is low as charge on inverter gates (no keeper, no clocked feedback:
dynamic storage, leakage checked below); the storage nodes see only gates and gate diffusions, never the
output load. The clk pin drives MNC, MPC, MP1 and MN2 only. Why: 12 instead of 24 transistors for the
cost of the lane simulation (45 instances in the five rx_demux4, 3 in rx_clk). Single transistors
switched by clk alone cannot write a full level at 1.2 V, and a C2MOS master floats when the slave
opens (failure notes: rx_dff with single-transistor switches on clk alone writes no 0 into its master;
rx_dff with a C2MOS master and a transmission-gate slave loses its data at clk rise).
Sizes (L = 0.13 um unless stated; as = ad = w x 0.34 um, ps = pd = 2 (w + 0.34 um)):
- MNC 0.3 / MPC 0.5 um: drives only the MN1 and MP2 gates (about 1 fF), so ckb follows clk closely,
  which bounds the windows in which both gates of a latch conduct; small for a small clk pin.
- MP1 0.8 / MN1 0.4 um: MP1 (gate clk) closes first and carries the rising write of m, so it is the wider
  one (the rising-d setup is the longer one; see below).
- MNM 0.3 / MPM 0.6 um: small gate load on m (a quick write); drives only the slave gate and s.
- MN2 / MP2 0.3 um: s is only the MNS/MPS gates; settles well within the clk-high half; small for clk.
- MNS 0.5 / MPS 1 um at L = 0.25 um: the longer channel slows q a little so that the demultiplexer
  outputs change well after ckd (q0..q3 182-188 ps after ckd at tt, benches/clk_demux.sp); its gates
  (about 2 fF) are the slave's storage; the width drives q's load: the next d pin, 2 to 10 fF of wire or
  logic input, the output inverter.
- MNO 0.3 / MPO 0.6 um: qb drives at most one d pin plus 4 fF of wire (rx_clk); unused in rx_demux4.
Wire loads: every internal net lies inside the cell (a few um, well under 1 fF) and carries no wire
capacitor; the outputs' wires belong to the level above.
Measured (schematic, transistor simulation), tt / slow (ss 1.14 V 105 C) / fast (ff 1.26 V -40 C):
- benches/clk_dff.sp (clk from rx_clkbuf carrying about 150 fF, 750 MHz; d from an inverter of q's
  strength; q into an rx_dff d pin and 2 fF, qb into 4 fF; d changes swept in 3 ps steps from 40 ps
  after to 119 ps before the clk edge, each polarity):
  clk pin 2.68 / 2.58 / 2.80 fF (charge over a rising edge / vdd);
  clk to q at 119 ps setup, q rising / falling: 135/147, 199/212, 98/102 ps;
  setup (captured right from there on): d rising 39 / 60 / 26 ps, d falling 11 / 14 / 9 ps;
  setup for clk to q within +10 %: d rising 66 / 88 / 47 ps, d falling 51 / 68 / 37 ps;
  hold: every d change from 35 / 54 / 23 ps (d rising) and 8 / 11 / 6 ps (d falling) BEFORE the clk
  edge on keeps the old value (a negative hold time: the cell decides slightly before clk reaches vdd/2).
- storage (benches/clk_dff.sp run B: the slave holds s = 1 with mb = 0 opposite to it for 2 us (clk
  low), then the master holds m = 1 with d = 0 opposite to it for 2 us (clk high)): q right over both
  windows at all three corners, a margin of at least 750 times the 2.667 ns that a lane flip-flop holds
  (half a ckd period); over the first 2.667 ns the master node moves 1.1 / 1.3 / 1.1 mV, the slave node
  under 0.2 mV; after 2 us the stored highs are still m 1.19 / 1.09 / 1.26 V, s 1.18 / 1.12 / 1.20 V.
  Hot end: slow is at 105 C (above). The leakiest point of the -40 to 105 C range, fast at 105 C
  (signoff sim signoff/lane.toml clk_dff --corner fast --at temp=105; not a sign-off corner): the
  slave holds the 2 us, the master loses its 1 after 1427 ns, 535 times the 2.667 ns.
- in rx_clk (benches/clk_clocks.sp): divider right over 4 ckd periods at each corner (ckd rises 411 /
  568 / 304 ps after c0, duty 0.50; ckw changes once per ckd period, 287-385 / 416-528 / 264-285 ps
  after ckd).
- in five rx_demux4 (benches/clk_demux.sp): see spice/rx_demux4.sp.} -600 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -500 -660 0 0 {name=p1 lab=d}
C {ipin.sym} -500 -620 0 0 {name=p2 lab=clk}
C {opin.sym} -500 -580 0 0 {name=p3 lab=q}
C {opin.sym} -500 -540 0 0 {name=p4 lab=qb}
C {iopin.sym} -500 -500 0 0 {name=p5 lab=vdd}
C {iopin.sym} -500 -460 0 0 {name=p6 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=MNC w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sym/pfet.sym} 200 0 0 0 {name=MPC w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=ckb}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sym/nfet.sym} 400 0 0 0 {name=MN1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=d}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sym/pfet.sym} 600 0 0 0 {name=MP1 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=m}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=d}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
C {sym/nfet.sym} 800 0 0 0 {name=MNM w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=mb}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=m}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sym/pfet.sym} 1000 0 0 0 {name=MPM w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=m}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sym/nfet.sym} 0 200 0 0 {name=MN2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=s}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=mb}
C {lab_pin.sym} -20 200 0 0 {name=l27 lab=clk}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
C {sym/pfet.sym} 200 200 0 0 {name=MP2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 220 230 0 0 {name=l29 lab=s}
C {lab_pin.sym} 220 170 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=ckb}
C {lab_pin.sym} 220 200 0 0 {name=l32 lab=vdd}
C {sym/nfet.sym} 400 200 0 0 {name=MNS w=0.5u l=0.25u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 170 0 0 {name=l33 lab=q}
C {lab_pin.sym} 420 230 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l35 lab=s}
C {lab_pin.sym} 420 200 0 0 {name=l36 lab=vss}
C {sym/pfet.sym} 600 200 0 0 {name=MPS w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=q}
C {lab_pin.sym} 620 170 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l39 lab=s}
C {lab_pin.sym} 620 200 0 0 {name=l40 lab=vdd}
C {sym/nfet.sym} 800 200 0 0 {name=MNO w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 820 230 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=q}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
C {sym/pfet.sym} 1000 200 0 0 {name=MPO w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1020 170 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l47 lab=q}
C {lab_pin.sym} 1020 200 0 0 {name=l48 lab=vdd}
