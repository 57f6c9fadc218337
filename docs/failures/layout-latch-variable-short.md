# tap1_latch: split-tail variant shorted clk to vdd

- Symptom: the latch drawn with split tails (one switch for each input device): LVS "the ports clk and vdd
  are shorted", and KLayout DRC errors around the p-channel clock inverter.
- Cause: one Tcl variable name (xsp) held both the x of the sp vertical in the centre gap and, later,
  MIP's source stripe; the input pair's source bar and vertical were then drawn onto MIP's source at vdd.
- Fix: MIP's source stripe has its own name (xps); the three tail variants (shared, split, the
  original sizes) are drawn and checked (LVS match, zero DRC errors) in scratch configurations.
