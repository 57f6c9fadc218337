v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbn1}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbn2}
C {opin.sym} -400 120 0 0 {name=p4 lab=vbn3}
C {opin.sym} -400 160 0 0 {name=p5 lab=vbn4}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sym/nfet.sym} 0 0 0 0 {name=MD w=4u l=0.5u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RF1 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vbn1}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CF1 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l7 lab=vbn1}
C {lab_pin.sym} 200 230 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF2 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=vbn2}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CF2 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l11 lab=vbn2}
C {lab_pin.sym} 300 230 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF3 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=vbn3}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CF3 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l15 lab=vbn3}
C {lab_pin.sym} 400 230 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RF4 w=1u l=19.07u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 500 30 0 0 {name=l18 lab=vbn4}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=CF4 w=25.8u l=25.8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 170 0 0 {name=l19 lab=vbn4}
C {lab_pin.sym} 500 230 0 0 {name=l20 lab=vss}
T {rx_bias: the lane's NMOS tail bias, mirrored from the bench's 100 uA reference.
Ports: iref vbn1 vbn2 vbn3 vbn4 vdd vss (vdd is not used by the first cut).
Topology: iref (100 uA pushed in from vdd by the bench) into MD, the diode-connected unit nfet
W=4u L=0.5u ng=2 of docs/architecture.md. Each output vbnK is the diode's gate voltage through its own RC
filter: RFk rppd w=1u l=19.07u (5.0 kohm) and CFk cap_cmim 25.8u x 25.8u (1.0 pF) to vss, a 32 MHz pole
(5 ns) that keeps one block's tail kickback and noise out of the others. The outputs carry gate current only,
so there is no DC drop in RFk.
Branches: vbn1 rx_ctle tails; vbn2 DFE summers (rx_sum) and their current DACs (rx_idac); vbn3 samplers
(rx_latch, rx_mux, rx_c2c if CML); vbn4 spare or clock.
Measured vbn (benches/ctle.sp operating point): tt 0.564 V, slow 0.621 V, fast 0.514 V. A unit tail at
Vds 0.37 V carries 94 uA at tt (92 slow, 96 fast): its Vds is lower than the diode's, L=0.5u channel-length
modulation. Current drawn: 100 uA from iref.
} -400 -344 0 0 0.3 0.3 {}
