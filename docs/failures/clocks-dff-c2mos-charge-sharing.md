# clocks: rx_dff with a C2MOS master and a transmission-gate slave loses its data at clk rise

- Symptom: a 12-transistor cut with a C2MOS master (m = not d while clk is low) feeding a
  transmission-gate slave: at the rising clk edge the master node (1.35 V) and the slave node
  (0.28 V) met at 0.64 V and q drifted towards the wrong value; in the setup/hold sweep every
  capture of d = 0 with a setup of 130 ps or less failed (a development bench of the flip-flop, not
  committed; tt and ss).
- Cause: while clk is high the clocked devices of the C2MOS stage are off, so m floats exactly when
  the slave gate opens; its own capacitance (drains only, about 1 fF) is smaller than the slave
  node's (slave inverter gates, about 2 fF), so the slave gate divides charge instead of copying a
  driven level.
- Fix: feed the slave from a driven node: transmission-gate master into an inverter (mb), slave
  transmission gate from mb, so both storage nodes are written by a gate output through a
  transmission gate.
