# frontend: CTLE capacitor switches left floating

Symptom: the first rx_ctle netlist gave no boost at all (boost_db = -0.3 dB at the largest code, tt)
although every ctle_c bit was at vdd.

Cause: each capacitor bit is two cap_cmim in series through an NMOS switch between their inner plates
(sp - C - xckp - switch - xckn - C - sn). The inner nodes had no DC path except the switch's own junctions
and gate, and the operating point put them at 1.10 V, 0.1 V below the gate: the switch was off and the
degeneration capacitance stayed disconnected.

Fix: two small pull-down nfets (W=0.5u L=0.13u) per bit, gated by the same bit, tie xckp and xckn to vss
while the bit is 1, so the switch sees Vgs = vdd (Ron about 50 ohm for W=4u). When the bit is 0 the nodes
float behind the open switch, which is what code 0 wants. A resistor to vss in their place would not do:
below 1/(2 pi R C) it leaves each capacitor to ground, the same as a differential degeneration capacitor,
so the branch would boost even when off. After the fix: boost 8.7 dB at tt, 8.9 dB at slow (benches/ctle.sp).
