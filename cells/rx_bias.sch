v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {rx_bias: the lane's NMOS tail biases, mirrored from the bench's 100 uA reference.
Ports: iref vbn1 vbn2 vbn3 vbn4 vdd vss.
Two tail units (docs/architecture.md names the first):
 unit A, nfet W=4u L=0.5u ng=2 at 100 uA: vbn3, vbn4 (rx_mux flip-flops; vbn4 spare).
 unit B, nfet W=16u L=0.5u ng=8 at 100 uA: vbn1 (rx_ctle tails), vbn2 (rx_sum tails, rx_idac sinks, every
  rx_latch). Reason: unit A needs vds 0.31 V for saturation at slow (PSP vdss; 0.25 V tt), more than the
  CML stacks of the front end and samplers leave at 1.14 V; unit B, four times wider at the same current,
  needs 0.20 V at slow (0.165 V tt).
Topology: iref (pushed in from vdd by the bench) into MD, the diode-connected unit A; its gate drives
 vbn3/vbn4 through RF3/RF4. MC (unit A, gate on the diode) copies 100 uA into the PMOS diode MPD
 (pfet 8u/1u ng=2, L=1u for a small length-modulation error between MPD at about 0.6 V and MPM at about
 0.8 V); MPM mirrors it into MDW, the diode-connected unit B, whose gate drives vbn1/vbn2 through RF1/RF2.
 MC's drain (vdd minus MPD's Vsg) sits near MD's own drain (its Vgs), so the copy is close to 100 uA.
Each output vbnK goes through its own RC filter: RFk rppd w=1u l=19.07u (5.0 kohm) and CFk cap_cmim
25.8u x 25.8u (1.0 pF) to vss, a 32 MHz pole (5 ns) that keeps one block's tail kickback and noise out of
the others; the outputs carry gate current only (no DC drop in RFk).
Current drawn: 100 uA from iref and about 200 uA from vdd (MC and MPM branches).
Unit currents at 0.4 V drain (benches/blk_headroom.sp unit_b_ua, unit_a_ua): unit B 91 uA tt, 80 uA slow,
98 uA fast; unit A 95 / 94 / 96 uA.
Known shortfall: MPD (8u/1u) needs a large Vsg at slow, which leaves MC only about 0.22 V of drain
(0.32 V tt), so the copy, and with it unit B, falls to 80 uA at slow. A wider PMOS pair (32u/1u) gives
100 / 95 / 107 uA but, with the present loads, takes the tracking latches out of saturation at slow.
Measured vbn (benches/blk_headroom.sp, operating point): vbn1 = vbn2 0.407 V tt, 0.415 V slow, 0.388 V
fast; vbn3 0.564 V tt, 0.621 V slow, 0.514 V fast.} -400 -2000 0 0 0.3 0.3 {}
C {ipin.sym} -600 300 0 0 {name=p1 lab=iref}
C {opin.sym} -600 340 0 0 {name=p2 lab=vbn1}
C {opin.sym} -600 380 0 0 {name=p3 lab=vbn2}
C {opin.sym} -600 420 0 0 {name=p4 lab=vbn3}
C {opin.sym} -600 460 0 0 {name=p5 lab=vbn4}
C {iopin.sym} -600 500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 540 0 0 {name=p7 lab=vss}
C {sym/nfet.sym} 0 2000 0 0 {name=MD w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 1970 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 2030 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 2000 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 240 2000 0 0 {name=RF3 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} 240 2030 0 0 {name=l6 sig_type=std_logic lab=vbn3}
C {sg13g2_pr/cap_cmim.sym} 480 2000 0 0 {name=CF3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 480 1970 0 0 {name=l7 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 480 2030 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 2000 0 0 {name=RF4 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 1970 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 2030 0 0 {name=l10 sig_type=std_logic lab=vbn4}
C {sg13g2_pr/cap_cmim.sym} 960 2000 0 0 {name=CF4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 960 1970 0 0 {name=l11 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} 960 2030 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sym/nfet.sym} 1200 2000 0 0 {name=MC w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1220 1970 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 2030 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 2000 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sym/pfet.sym} 1440 2000 0 0 {name=MPD w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1460 1970 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 2030 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 2000 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1460 2000 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sym/pfet.sym} 1680 2000 0 0 {name=MPM w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1700 1970 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2030 0 0 {name=l22 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1660 2000 0 0 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 2000 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sym/nfet.sym} 1920 2000 0 0 {name=MDW w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 1940 1970 0 0 {name=l25 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1940 2030 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2000 0 0 {name=l27 sig_type=std_logic lab=nw}
C {lab_pin.sym} 1940 2000 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2160 2000 0 0 {name=RF1 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2160 1970 0 0 {name=l29 sig_type=std_logic lab=nw}
C {lab_pin.sym} 2160 2030 0 0 {name=l30 sig_type=std_logic lab=vbn1}
C {sg13g2_pr/cap_cmim.sym} 2400 2000 0 0 {name=CF1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2400 1970 0 0 {name=l31 sig_type=std_logic lab=vbn1}
C {lab_pin.sym} 2400 2030 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=RF2 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l33 sig_type=std_logic lab=nw}
C {lab_pin.sym} 0 2230 0 0 {name=l34 sig_type=std_logic lab=vbn2}
C {sg13g2_pr/cap_cmim.sym} 240 2200 0 0 {name=CF2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l35 sig_type=std_logic lab=vbn2}
C {lab_pin.sym} 240 2230 0 0 {name=l36 sig_type=std_logic lab=vss}
