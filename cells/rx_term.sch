v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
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
} -520 -780 0 0 0.3 0.3 {}
T {centre tap, 0.75 vdd} 12 -62 0 0 0.2 0.2 {}
N -520 -340 0 -340 {lab=vdd}
N 0 -340 0 -330 {lab=vdd}
N -520 -240 -360 -240 {lab=padp}
N -360 -240 -200 -240 {lab=padp}
N -200 -240 -200 -100 {lab=padp}
N -360 -240 -360 -190 {lab=padp}
N 360 -240 520 -240 {lab=padn}
N 200 -240 360 -240 {lab=padn}
N 200 -240 200 -100 {lab=padn}
N 360 -240 360 -190 {lab=padn}
N -360 -130 -360 -80 {lab=inp}
N -520 -80 -360 -80 {lab=inp}
N 360 -130 360 -80 {lab=inn}
N 360 -80 520 -80 {lab=inn}
N -200 -40 -80 -40 {lab=}
N -80 -40 0 -40 {lab=}
N 0 -40 80 -40 {lab=}
N 80 -40 200 -40 {lab=}
N 0 -270 0 -40 {lab=}
N -80 -40 -80 10 {lab=}
N 80 -40 80 10 {lab=}
N -520 160 -80 160 {lab=vss}
N -80 160 80 160 {lab=vss}
N 80 70 80 160 {lab=vss}
N -80 70 -80 160 {lab=vss}
C {iopin.sym} -520 -240 0 1 {name=p1 lab=padp}
C {iopin.sym} 520 -240 0 0 {name=p2 lab=padn}
C {opin.sym} -520 -80 0 1 {name=p3 lab=inp}
C {opin.sym} 520 -80 0 0 {name=p4 lab=inn}
C {iopin.sym} -520 -340 0 1 {name=p5 lab=vdd}
C {iopin.sym} -520 160 0 1 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -70 0 1 {name=RTP w=10u l=1.655u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -70 0 0 {name=RTN w=10u l=1.655u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} -360 -160 0 1 {name=RSP w=4u l=0.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 360 -160 0 0 {name=RSN w=4u l=0.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RDT w=0.5u l=58.1u b=0 m=3 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/rppd.sym} -80 40 0 1 {name=RDB w=0.5u l=58.1u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 40 0 1 {name=CCT w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
