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
- in five rx_demux4 (benches/clk_demux.sp): see spice/rx_demux4.sp.} -880 -1544 0 0 0.3 0.3 {}
T {clock inverter} -700 90 0 0 0.2 0.2 {hcenter=true}
T {master: open while clk is low} -340 90 0 0 0.2 0.2 {hcenter=true}
T {slave: open while clk is high} 360 90 0 0 0.2 0.2 {hcenter=true}
T {ckb} -630 -360 0 0 0.2 0.2 {}
C {ipin.sym} -560 -130 0 0 {name=p1 lab=d}
C {ipin.sym} -800 -100 0 0 {name=p2 lab=clk}
C {opin.sym} 800 -180 0 0 {name=p3 lab=q}
C {opin.sym} 1040 -100 0 0 {name=p4 lab=qb}
C {iopin.sym} -880 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} -880 140 0 1 {name=p6 lab=vss}
C {sym/nfet.sym} -720 40 0 0 {name=MNC w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} -720 -240 0 0 {name=MPC w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/nfet.sym} -480 -100 2 1 {name=MN1 w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {sym/pfet.sym} -200 -100 0 1 {name=MP1 w=0.8u l=0.13u ng=1 m=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {sym/nfet.sym} 20 40 0 0 {name=MNM w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 20 -240 0 0 {name=MPM w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {sym/nfet.sym} 220 -100 2 1 {name=MN2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 500 -100 0 1 {name=MP2 w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/nfet.sym} 700 40 0 0 {name=MNS w=0.5u l=0.25u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sym/pfet.sym} 700 -240 0 0 {name=MPS w=1u l=0.25u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sym/nfet.sym} 940 40 0 0 {name=MNO w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sym/pfet.sym} 940 -240 0 0 {name=MPO w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_wire.sym} -100 -70 0 0 {name=l1 sig_type=std_logic lab=m}
C {lab_wire.sym} 600 -70 0 0 {name=l2 sig_type=std_logic lab=s}
C {lab_wire.sym} -420 -100 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 280 -100 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 -100 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -100 0 1 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 200 -100 0 0 {name=l8 sig_type=std_logic lab=clk}
N -880 -400 -700 -400 {lab=vdd}
N -700 -400 40 -400 {lab=vdd}
N 40 -400 720 -400 {lab=vdd}
N 720 -400 960 -400 {lab=vdd}
N -880 140 -700 140 {lab=vss}
N -700 140 40 140 {lab=vss}
N 40 140 720 140 {lab=vss}
N 720 140 960 140 {lab=vss}
N -700 -400 -700 -270 {lab=vdd}
N -700 -270 -700 -240 {lab=vdd}
N -700 140 -700 70 {lab=vss}
N -700 70 -700 40 {lab=vss}
N 40 -400 40 -270 {lab=vdd}
N 40 -270 40 -240 {lab=vdd}
N 40 140 40 70 {lab=vss}
N 40 70 40 40 {lab=vss}
N 720 -400 720 -270 {lab=vdd}
N 720 -270 720 -240 {lab=vdd}
N 720 140 720 70 {lab=vss}
N 720 70 720 40 {lab=vss}
N 960 -400 960 -270 {lab=vdd}
N 960 -270 960 -240 {lab=vdd}
N 960 140 960 70 {lab=vss}
N 960 70 960 40 {lab=vss}
N -740 -240 -740 -100 {lab=clk}
N -740 -100 -740 40 {lab=clk}
N -700 -210 -700 -100 {lab=}
N -700 -100 -700 10 {lab=}
N 0 -240 0 -70 {lab=m}
N 0 -70 0 40 {lab=m}
N 40 -210 40 -130 {lab=}
N 40 -130 40 10 {lab=}
N 680 -240 680 -70 {lab=s}
N 680 -70 680 40 {lab=s}
N 720 -210 720 -130 {lab=q}
N 720 -130 720 10 {lab=q}
N 920 -240 920 -130 {lab=q}
N 920 -130 920 40 {lab=q}
N 960 -210 960 -100 {lab=qb}
N 960 -100 960 10 {lab=qb}
N -800 -100 -740 -100 {lab=clk}
N -700 -100 -640 -100 {lab=}
N -640 -330 -640 -100 {lab=}
N -640 -100 -640 0 {lab=}
N -640 0 -500 0 {lab=}
N -500 0 -500 -100 {lab=}
N -640 -330 520 -330 {lab=}
N 520 -330 520 -100 {lab=}
N -560 -130 -460 -130 {lab=d}
N -460 -130 -220 -130 {lab=d}
N -460 -70 -220 -70 {lab=m}
N -220 -70 -100 -70 {lab=m}
N -100 -70 0 -70 {lab=m}
N 40 -130 240 -130 {lab=}
N 240 -130 480 -130 {lab=}
N 240 -70 480 -70 {lab=s}
N 480 -70 600 -70 {lab=s}
N 600 -70 680 -70 {lab=s}
N 720 -130 800 -130 {lab=q}
N 800 -130 920 -130 {lab=q}
N 800 -130 800 -180 {lab=q}
N 960 -100 1040 -100 {lab=qb}
N -460 -100 -420 -100 {lab=vss}
N -220 -100 -300 -100 {lab=vdd}
N 240 -100 280 -100 {lab=vss}
N 480 -100 400 -100 {lab=vdd}
