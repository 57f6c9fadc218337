# rx_tap1: Metal5 supply straps and single-cut risers above their current density

- Symptom: the block's Metal5 vdd and vss straps were 0.8 um wide with their ports at the left end only,
  so that the whole block's current (about 2.9 mA at tt from vss: two latches at 1.10 mA, two summers'
  tails at 2 x 182 uA) passed through one end: 3.6 mA/um against the 2 mA/um of the kit's technology LEF
  (LAYER Metal5, DCCURRENTDENSITY AVERAGE 2). The latch risers (three a strap, Metal4 0.4 um) and every
  Via3/Via4 stack had one cut each: 0.37 to 0.46 mA a cut against 0.4 mA (LAYER Via3 and Via4).
- Cause: the straps were drawn for connection, not for current; the current at fast (latches 1.37 mA each,
  tails 197 uA each) and the DAC currents that the summers' loads carry from vdd (up to about 0.47 mA a
  summer at fast) were not summed.
- Fix (layout/rx_tap1.tcl, supplies section): straps 3.0 um wide, sized for 6 mA through one end against
  about 4.5 mA from vdd at fast (3.5 mA on vss); ports at both ends; the latches' own Metal5 straps 1.0 um;
  risers 1.2 um with a 2 x 3 Via4 array at each end (about 0.08 mA a cut at fast); the summers' strap
  stacks 2 x 3 Via3 and 2 x 3 Via4 every 2.5 um, the latches' 1 x 3 Via3 and 2 x 3 Via4; the shields'
  drops onto the vss strap 2 x 2. Zero DRC errors and an LVS match (`signoff run signoff/tap1.toml --only
  drc,lvs,pex`, 2026-12-20).
