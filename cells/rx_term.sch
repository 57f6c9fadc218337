v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=padn}
C {opin.sym} -400 80 0 0 {name=p3 lab=inp}
C {opin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RTP w=10u l=1.655u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=padp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=ct}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RTN w=10u l=1.655u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=padn}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=ct}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RSP w=4u l=0.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=padp}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=inp}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RSN w=4u l=0.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=padn}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=inn}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RDT w=0.5u l=58.1u b=0 m=3 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=ct}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RDB w=0.5u l=58.1u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=ct}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CCT w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=ct}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
T {rx_term: 100 ohm differential rppd termination with a decoupled centre tap.
Ports: padp padn inp inn vdd vss.
Topology: RTP padp-ct and RTN padn-ct, 50 ohm each (rppd w=10u l=1.655u: 260 ohm/sq x 0.165 sq + 7 ohm heads;
10 um wide for the transmitter's +-4 mA and for ESD current). Centre tap ct decoupled to vss by CCT
(cap_cmim 36.5u x 36.5u, about 2.0 pF: about 100 ohm at 800 MHz and less above, so a common-mode step on the
line sees a low impedance) and held at 0.75 vdd (0.90 V at 1.2 V) by RDT (vdd-ct, unit rppd w=0.5u l=58.1u,
m=3: 9.9 kohm) over RDB (ct-vss, the same unit, m=1: 29.6 kohm); the divider draws 30 uA and only sets ct
while the line is idle: the DC-coupled transmitter (0.90 V common mode) overrides its 7.4 kohm.
Secondary isolation: RSP padp-inp and RSN padn-inn, 50 ohm each (rppd w=4u l=0.5u), in series with the
CTLE gates (about 60 fF each): pole far above 10 GHz, and it limits the CDM current into the gates.
rppd moves +-9 to 10 % over the res corners (wcs 286, bcs 234 ohm/sq, and its temperature coefficient):
the termination is centred at 100 ohm at tt, so the corners sit at 109 and 91.5 ohm.
Measured (benches/termination.sp, 200 fF pad capacitance on each pad, rx_ctle and its real load, the whole
rx_tap1, behind):
  corner  Zdiff at 1 MHz  return loss worst to 750 MHz
  tt      100.0 ohm       30.1 dB
  slow    109.0 ohm       25.3 dB   (ss, 1.14 V, 105 C, res/cap wcs)
  fast     91.5 ohm       25.6 dB   (ff, 1.26 V, -40 C, res/cap bcs)
The worst point is at 750 MHz (pad capacitance); at least 14 dB is required.
} -400 -476 0 0 0.3 0.3 {}
