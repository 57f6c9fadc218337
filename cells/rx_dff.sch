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
- MNC 0.3 / MPC 0.5 um: drives only the MN1 and MP2 gates (about 1 fF), so ckb follows clk within 30 ps
  (tt), which bounds the windows in which both gates of a latch conduct; small for a small clk pin.
- MP1 0.8 / MN1 0.4 um: MP1 (gate clk) closes first and carries the rising write of m, so it is the wider
  one: rising setup for at most +10 % clk to q 64 ps at tt against 74 ps with 0.5/0.5 um.
- MNM 0.3 / MPM 0.6 um: small gate load on m (a quick write); drives only the slave gate and s.
- MN2 / MP2 0.3 um: s is only the MNS/MPS gates; settles well within the clk-high half; small for clk.
- MNS 0.5 / MPS 1 um at L = 0.25 um: the longer channel sets clk to q near the previous cell's (0.15 to
  0.17 ns) instead of 0.09/0.12 ns at L = 0.13 um, so the demultiplexer outputs keep their timing after
  ckd; its gates (about 2 fF) are the slave's storage; the width drives q's load: the next d pin (about
  1.5 fF), 2 to 10 fF of wire or logic input, the output inverter.
- MNO 0.3 / MPO 0.6 um: qb drives at most one d pin plus 4 fF of wire (rx_clk); unused in rx_demux4.
Wire loads: every internal net lies inside the cell (a few um, well under 1 fF) and carries no wire
capacitor; the outputs' wires belong to the level above.
Measured (schematic, transistor simulation; benches in the flip-flop run folder; tt / ss 105 C 1.14 V /
ff -40 C 1.26 V):
- clk pin (tb_cin.py, charge per clk edge / vdd): 2.9 / 2.8 / 3.0 fF (the 24-transistor cell: 3.0 fF).
- tb_ff.py (clk from rx_clkbuf into 150 fF, d from an inverter of q's strength, q and qb each into an
  rx_dff d pin plus 2 / 4 fF): clk to q (q rising / falling) 134/148, 188/213, 99/103 ps; setup (d 50 %
  to clk 50 %, captured right) d rising 44 / 64 / 28 ps, d falling 15 / 23 / 9 ps, or for at most +10 %
  clk to q 64 / 84 / 48 and 36 / 43 / 30 ps; hold: every d change from 4 / 6 / 1 ps after clk on keeps
  the old value; over each clk-low half (master open, MP2 closing last) s moves at most 0.18 V from its
  rail and q at most 0.2 V (kickback of the load's d pin), q never flips.
- storage (tb_hold.py: 10 MHz clock, d held opposite to the stored value for the whole half period):
  ss 105 C: m and s move under 1 mV in the 2.67 ns ckd half period and 8 mV in 50 ns; q is still right
  after 5 us (m then at 0.61 V), a leakage margin over 1800 times the 2.67 ns. Leakiest point of the
  -40 to 105 C range (ff, 105 C, 1.26 V; not a sign-off corner): first wrong q after 388 ns, 145 times
  the 2.67 ns; tt 105 C: q right after 1 us.
- in rx_clk and rx_demux4 (tb_dm.py: 750 MHz smooth-edge clocks through 50 ohm, lane loads, CMOS streams
  changing 100 to 500 ps after their phase, 12 words per corner): divider right (ckd rises 384 / 531 /
  284 ps after c0, duty 0.50; ckw changes once per ckd period, 356-369 ps after ckd at tt); rx_clk plus
  five rx_demux4: all 60 words right at each corner; smallest spacings: stream to its retiming edge
  160 ps, shift-register change to ckd 413 / 318 / 480 ps; q0..q3 change 184-192 / 254-269 / 130-137 ps
  after ckd; one rx_demux4 draws 38 uA at tt (104 uA with the 24-transistor cell); also all right at
  1.125 GHz at tt (streams 100 to 300 ps after their phase).
- simulation cost (tb_dm.py, rx_clk plus one rx_demux4, 12 words, tt): 140 CPU s (the 24-transistor
  cell: 245 s); rx_clk plus five rx_demux4: 519 to 557 CPU s (1022 s).} -600 -1500 0 0 0.3 0.3 {}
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
