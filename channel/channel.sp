* channel/channel.sp : the project's own channel model, a board trace with a connector.
* Written by channel/make_channel.py (do not edit by hand; rerun it). Measured by channel/s21.py.
*
* Subcircuits:  channel15 txp txn rxp rxn gnd   (|Sdd21| = 15.00 dB at 750 MHz)
*               channel18 txp txn rxp rxn gnd   (|Sdd21| = 18.00 dB at 750 MHz)
* Each is two uncoupled single-ended 50 ohm lines (100 ohm differential): txp->rxp and txn->rxn.
* Plain R, L, C elements only (no LTRA, TXL or CPL).
*
* One line:  200 fF pad+ESD | N/2 sections | connector | N/2 sections | 200 fF pad+ESD
*   pad+ESD capacitance: 200 fF to gnd at txp, txn, rxp and rxn.
*   connector: lumped T, 0.4 nH + 0.4 nH series with 0.5 pF shunt between them (a 40 ohm, 20 ps
*     discontinuity for the connector and its vias), in the middle of each line.
*   section (pi): series Z = L_ext + R_dc + skin chain; shunt Y = C_inf + Debye branches, half of Y
*     at each end of the section.
*   skin chain: parallel R||L branches in series, corners 8 MHz..10.4 GHz (ratio 6), fitted to a
*     resistance and internal reactance both growing as sqrt(f) (within 4% from 30 MHz to 3 GHz).
*   dielectric: series R-C branches in parallel, corners 40 MHz..2.6 GHz (ratio 4), fitted to a
*     conductance growing as f (a constant loss tangent, within 5% from 50 MHz to 3 GHz; above
*     about 4 GHz it grows more slowly); their causal counterpart, a capacitance falling with
*     frequency, comes with them.
*   L_ext and C_inf are set so that at 750 MHz the line's total inductance and capacitance give
*     50 ohm and 30 ps a section.
*
* Section values (channel15; channel18 uses the same section scaled by sc=1.059: a longer section):
*   L_ext=802.32pH  R_dc=273.59mohm  C_inf=288.51fF
*   skin R||L: 544.31mohm||10.829nH 549.12mohm||1.8207nH 1.9198ohm||1.0609nH 3.2669ohm||300.9pH 19.612ohm||301.05pH
*   Debye R+C: 15430ohm+257.86fF 7000.9ohm+142.08fF 1981.2ohm+125.52fF 227.49ohm+273.29fF
* Per unit length (section = 4.500 mm at c/2, i.e. effective permittivity 4):
*   at 750 MHz: R = 812.8 ohm/m, L = 333.3 nH/m,
*   C = 133.3 pF/m, G = 0.1868 S/m (loss tangent 0.297, an effective value of this short equivalent);
*   R_dc = 60.8 ohm/m.
*   line impedance |sqrt(Z/Y)|: 110.5 ohm at 10 MHz, 65.7 ohm at 100 MHz, 51.9 ohm at 750 MHz, 52.6 ohm at 3 GHz
*     (R_dc and the skin chain's internal inductance raise it at low frequency, more than
*     on a long trace of the same loss)
* channel15: 30 sections a line, length 13.5 cm, section delay 30.0 ps.
* channel18: 34 sections a line, length 16.2 cm, section delay 31.8 ps.
*
* This is an electrically short equivalent of a long, lossy trace: it holds the loss (the sqrt(f)
* conductor part, 62% of the line's loss at 750 MHz, and the dielectric part growing as f)
* and the 50 ohm impedance, but its loss per metre is roughly ten times a typical FR4 trace's and
* its bulk delay that much shorter, so that 30-34 sections keep the ladder's cut-off
* (about 10 GHz) well above 3 GHz. Check (make_channel.py, exact two-ports): a
* continuous line with the same networks, the same pads and connector, 6.67 ns of delay (1 m at c/2)
* and the same 15 dB gives single-bit cursors within 3.2 mV of this ladder's (800 mVppd, mV):
*   this ladder (channel15): h-1=11.0 h0=151.5 h1=69.1 h2=32.5 h3=17.6
*   continuous 6.67 ns line: h-1=9.6 h0=148.2 h1=66.4 h2=32.6 h3=18.9
*
* Loss |Sdd21| between 100 ohm differential terminations, pads included (exact two-port of these
* values; channel/s21.py measures the same with ngspice .ac):
*   f          DC      375 MHz  750 MHz  1.5 GHz  3 GHz
*   channel15  0.69    9.49     15.00    24.74    41.06  dB
*   channel18  0.82    11.40     18.00    29.71    49.38  dB
* Delay (same two-port): group delay at 750 MHz 738 ps (channel15), 880 ps (channel18);
*   single-bit pulse peak 971 ps / 1169 ps after the input pulse's centre.

* series impedance of one section, scaled by sc
.subckt ch_z a b params: sc=1
L0 a z1 {sc*8.0232e-10}
R0 z1 z2 {sc*0.27359}
R1 z2 z3 {sc*0.54431}
L1 z2 z3 {sc*1.0829e-08}
R2 z3 z4 {sc*0.54912}
L2 z3 z4 {sc*1.8207e-09}
R3 z4 z5 {sc*1.9198}
L3 z4 z5 {sc*1.0609e-09}
R4 z5 z6 {sc*3.2669}
L4 z5 z6 {sc*3.009e-10}
R5 z6 b {sc*19.612}
L5 z6 b {sc*3.0105e-10}
.ends ch_z

* shunt admittance of one section, scaled by k (k = sc/2 at the ends of a half line)
.subckt ch_y a g params: k=1
C0 a g {k*2.8851e-13}
R1 a y1 {15430/k}
C1 y1 g {k*2.5786e-13}
R2 a y2 {7000.9/k}
C2 y2 g {k*1.4208e-13}
R3 a y3 {1981.2/k}
C3 y3 g {k*1.2552e-13}
R4 a y4 {227.49/k}
C4 y4 g {k*2.7329e-13}
.ends ch_y

* connector: 0.4 nH, 0.5 pF shunt, 0.4 nH
.subckt ch_conn a b g
L1 a m 4e-10
C1 m g 5e-13
L2 m b 4e-10
.ends ch_conn

* half line: 15 pi sections
.subckt ch_half15 a b g
XY0 a g ch_y k=0.5
XY1 n1 g ch_y k=1
XY2 n2 g ch_y k=1
XY3 n3 g ch_y k=1
XY4 n4 g ch_y k=1
XY5 n5 g ch_y k=1
XY6 n6 g ch_y k=1
XY7 n7 g ch_y k=1
XY8 n8 g ch_y k=1
XY9 n9 g ch_y k=1
XY10 n10 g ch_y k=1
XY11 n11 g ch_y k=1
XY12 n12 g ch_y k=1
XY13 n13 g ch_y k=1
XY14 n14 g ch_y k=1
XY15 b g ch_y k=0.5
XZ1 a n1 ch_z sc=1
XZ2 n1 n2 ch_z sc=1
XZ3 n2 n3 ch_z sc=1
XZ4 n3 n4 ch_z sc=1
XZ5 n4 n5 ch_z sc=1
XZ6 n5 n6 ch_z sc=1
XZ7 n6 n7 ch_z sc=1
XZ8 n7 n8 ch_z sc=1
XZ9 n8 n9 ch_z sc=1
XZ10 n9 n10 ch_z sc=1
XZ11 n10 n11 ch_z sc=1
XZ12 n11 n12 ch_z sc=1
XZ13 n12 n13 ch_z sc=1
XZ14 n13 n14 ch_z sc=1
XZ15 n14 b ch_z sc=1
.ends ch_half15

* half line: 17 pi sections
.subckt ch_half18 a b g
XY0 a g ch_y k=0.5295
XY1 n1 g ch_y k=1.059
XY2 n2 g ch_y k=1.059
XY3 n3 g ch_y k=1.059
XY4 n4 g ch_y k=1.059
XY5 n5 g ch_y k=1.059
XY6 n6 g ch_y k=1.059
XY7 n7 g ch_y k=1.059
XY8 n8 g ch_y k=1.059
XY9 n9 g ch_y k=1.059
XY10 n10 g ch_y k=1.059
XY11 n11 g ch_y k=1.059
XY12 n12 g ch_y k=1.059
XY13 n13 g ch_y k=1.059
XY14 n14 g ch_y k=1.059
XY15 n15 g ch_y k=1.059
XY16 n16 g ch_y k=1.059
XY17 b g ch_y k=0.5295
XZ1 a n1 ch_z sc=1.059
XZ2 n1 n2 ch_z sc=1.059
XZ3 n2 n3 ch_z sc=1.059
XZ4 n3 n4 ch_z sc=1.059
XZ5 n4 n5 ch_z sc=1.059
XZ6 n5 n6 ch_z sc=1.059
XZ7 n6 n7 ch_z sc=1.059
XZ8 n7 n8 ch_z sc=1.059
XZ9 n8 n9 ch_z sc=1.059
XZ10 n9 n10 ch_z sc=1.059
XZ11 n10 n11 ch_z sc=1.059
XZ12 n11 n12 ch_z sc=1.059
XZ13 n12 n13 ch_z sc=1.059
XZ14 n13 n14 ch_z sc=1.059
XZ15 n14 n15 ch_z sc=1.059
XZ16 n15 n16 ch_z sc=1.059
XZ17 n16 b ch_z sc=1.059
.ends ch_half18

.subckt channel15 txp txn rxp rxn gnd
CPTP txp gnd 2e-13
CPTN txn gnd 2e-13
CPRP rxp gnd 2e-13
CPRN rxn gnd 2e-13
XAp txp m1p gnd ch_half15
XCp m1p m2p gnd ch_conn
XBp m2p rxp gnd ch_half15
XAn txn m1n gnd ch_half15
XCn m1n m2n gnd ch_conn
XBn m2n rxn gnd ch_half15
.ends channel15

.subckt channel18 txp txn rxp rxn gnd
CPTP txp gnd 2e-13
CPTN txn gnd 2e-13
CPRP rxp gnd 2e-13
CPRN rxn gnd 2e-13
XAp txp m1p gnd ch_half18
XCp m1p m2p gnd ch_conn
XBp m2p rxp gnd ch_half18
XAn txn m1n gnd ch_half18
XCn m1n m2n gnd ch_conn
XBn m2n rxn gnd ch_half18
.ends channel18
