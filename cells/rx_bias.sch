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
 unit B, nfet W=16u L=0.5u ng=8 at 100 uA: vbn1 (rx_ctle tails), vbn2 (rx_sum tails and every rx_idac
  sink; the pseudo-CML rx_latch and the rx_sa samplers take no bias). Reason: unit A needs vds 0.31 V for saturation at slow (PSP vdss; 0.25 V tt), more than the
  CML stacks of the front end and samplers leave at 1.14 V; unit B, four times wider at the same current,
  needs 0.20 V at slow (0.165 V tt).
Topology: iref (pushed in from vdd by the bench) into MD, the diode-connected unit A; its gate drives
 vbn3/vbn4 through RF3/RF4. MC (unit A, gate on the diode) copies 100 uA into the PMOS diode MPD
 (pfet 8u/1u ng=2, L=1u for a small length-modulation error between MPD at about 0.6 V and MPM at about
 0.8 V); MPM mirrors it into MDW, the diode-connected unit B, whose gate drives vbn1/vbn2 through RF1/RF2.
 MC's drain (vdd minus MPD's Vsg) sits near MD's own drain (its Vgs), so the copy is close to 100 uA.
Each output vbnK goes through its own RC filter: RFk rppd w=1u l=19.07u (5.0 kohm) and CFk cap_cmim
25.8u x 25.8u (1.0 pF) to vss, which keeps one block's tail kickback and noise out of the others; the
outputs carry gate current only (no DC drop in RFk). With its loads' gate capacitance each filter's pole
(benches/blk_bias.sp, .ac from the diode's gate to the line with the lane's loads, `signoff sim
signoff/lane.toml blk_bias --corner X`, schematic with the extracted rx_tap1, 2026-12-21, tt / slow /
fast): vbn1 23.0 / 19.6 / 27.1 MHz, vbn3 23.3 / 19.4 / 27.7 MHz, vbn2 327 / 307 / 346 kHz: vbn2 carries
the gates of the current DACs' unit sinks (1u x 10u each, 1,258 of them: 18 DACs of 63 units for tap 1,
the offsets and the thresholds, in rx_idac_x2 / rx_idac_x3 cells, and 4 of 31 units, rx_idac5, for taps 2
and 3) besides the summer tails, about 100 pF, so its filter is set by that load and CF2 adds little.
Current drawn: 100 uA from iref and about 200 uA from vdd (MC and MPM branches).
Unit currents at 0.4 V drain (benches/blk_headroom.sp unit_b_ua, unit_a_ua): unit B 91 uA tt, 80 uA slow,
98 uA fast; unit A 95 / 94 / 96 uA.
Known shortfall: MPD (8u/1u) needs a large Vsg at slow, which leaves MC only about 0.22 V of drain
(0.32 V tt), so the copy, and with it unit B, falls to 80 uA at slow. A wider PMOS pair (32u/1u) gives
100 / 95 / 107 uA but, with the present loads, takes the tracking latches out of saturation at slow.
Measured vbn (benches/blk_headroom.sp, operating point): vbn1 = vbn2 0.407 V tt, 0.415 V slow, 0.388 V
fast; vbn3 0.564 V tt, 0.621 V slow, 0.514 V fast.} -600 -880 0 0 0.3 0.3 {}
T {unit A (diode)} 28 205 0 0 0.2 0.2 {}
T {unit A (copy)} 228 205 0 0 0.2 0.2 {}
T {unit B (diode)} 468 205 0 0 0.2 0.2 {}
N -600 -300 220 -300 {lab=vdd}
N 220 -300 460 -300 {lab=vdd}
N 220 -300 220 -230 {lab=vdd}
N 460 -300 460 -230 {lab=vdd}
N -600 300 -460 300 {lab=vss}
N -460 300 -260 300 {lab=vss}
N -260 300 20 300 {lab=vss}
N 20 300 220 300 {lab=vss}
N 220 300 460 300 {lab=vss}
N 460 300 680 300 {lab=vss}
N 680 300 880 300 {lab=vss}
N 20 190 20 300 {lab=vss}
N 220 190 220 300 {lab=vss}
N 460 190 460 300 {lab=vss}
N -460 260 -460 300 {lab=vss}
N -260 260 -260 300 {lab=vss}
N 680 260 680 300 {lab=vss}
N 880 260 880 300 {lab=vss}
N -20 160 20 160 {lab=vss}
N -20 140 -20 160 {lab=vss}
N 220 160 260 160 {lab=vss}
N 260 140 260 160 {lab=vss}
N 420 160 460 160 {lab=vss}
N 420 140 420 160 {lab=vss}
N 180 -200 220 -200 {lab=vdd}
N 180 -220 180 -200 {lab=vdd}
N 460 -200 500 -200 {lab=vdd}
N 500 -220 500 -200 {lab=vdd}
N -600 -40 -460 -40 {lab=iref}
N -460 -40 -260 -40 {lab=iref}
N -260 -40 20 -40 {lab=iref}
N 20 -40 100 -40 {lab=iref}
N 100 -40 100 160 {lab=iref}
N 20 -40 20 130 {lab=iref}
N 60 160 100 160 {lab=iref}
N 100 160 180 160 {lab=iref}
N -460 -40 -460 80 {lab=iref}
N -260 -40 -260 -20 {lab=iref}
N 220 -120 220 130 {lab=}
N 220 -170 220 -120 {lab=}
N 220 -120 300 -120 {lab=}
N 300 -200 300 -120 {lab=}
N 260 -200 300 -200 {lab=}
N 300 -200 420 -200 {lab=}
N 460 -170 460 -40 {lab=}
N 460 -40 460 130 {lab=}
N 460 -40 540 -40 {lab=}
N 540 -40 540 160 {lab=}
N 500 160 540 160 {lab=}
N 540 -40 680 -40 {lab=}
N 680 -40 880 -40 {lab=}
N 680 -40 680 -20 {lab=}
N 880 -40 880 80 {lab=}
N -460 140 -460 180 {lab=vbn3}
N -460 180 -460 200 {lab=vbn3}
N -460 180 -420 180 {lab=vbn3}
N -260 40 -260 180 {lab=vbn4}
N -260 180 -260 200 {lab=vbn4}
N -260 180 -220 180 {lab=vbn4}
N 680 40 680 180 {lab=vbn1}
N 680 180 680 200 {lab=vbn1}
N 680 180 720 180 {lab=vbn1}
N 880 140 880 180 {lab=vbn2}
N 880 180 880 200 {lab=vbn2}
N 880 180 920 180 {lab=vbn2}
C {ipin.sym} -600 -40 0 0 {name=p1 lab=iref}
C {opin.sym} 720 180 0 0 {name=p2 lab=vbn1}
C {opin.sym} 920 180 0 0 {name=p3 lab=vbn2}
C {opin.sym} -420 180 0 0 {name=p4 lab=vbn3}
C {opin.sym} -220 180 0 0 {name=p5 lab=vbn4}
C {iopin.sym} -600 -300 0 1 {name=p6 lab=vdd}
C {iopin.sym} -600 300 0 1 {name=p7 lab=vss}
C {sym/nfet.sym} 40 160 0 1 {name=MD w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/rppd.sym} -460 110 0 1 {name=RF3 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -460 230 0 0 {name=CF3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} -260 10 0 1 {name=RF4 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -260 230 0 1 {name=CF4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sym/nfet.sym} 200 160 0 0 {name=MC w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sym/pfet.sym} 240 -200 0 1 {name=MPD w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sym/pfet.sym} 440 -200 0 0 {name=MPM w=8u l=1u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sym/nfet.sym} 480 160 0 1 {name=MDW w=16u l=0.5u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sg13g2_pr/rppd.sym} 680 10 0 0 {name=RF1 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 680 230 0 0 {name=CF1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {sg13g2_pr/rppd.sym} 880 110 0 0 {name=RF2 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 880 230 0 1 {name=CF2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -20 140 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 140 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -220 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -220 0 1 {name=l5 sig_type=std_logic lab=vdd}
