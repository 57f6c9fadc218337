# rx_tap1 layout: rppd loads are no devices in the GDS that Magic writes

- Symptom: `signoff extract` on the first latch cell: "the resistor ... has no EXTBlock (111/0), so it is no
  device"; rppd 0 in the layout, 2 in the schematic, and the output and vdd ports each lacked a resistor end.
- Cause: the GDS written by Magic for the kit's rppd generator cell holds no EXTBlock layer (111/0), and
  Magic reads an rppd back only where EXTBlock covers it. signoff judges a .mag by the GDS that Magic
  writes, so adding the layer to a written GDS afterwards does not reach the check. Magic's cifoutput rule
  for EXTBLOCK has `mask-hints EXTBLOCK`: a cell property MASKHINTS_EXTBLOCK is written to that layer.
  Two attempts failed on the way: a property given as one quoted string was stored empty without a
  message, and values given while `units` was microns were read as microns.
- Fix: layout/rx_tap1_latch.tcl (tl::extblock) sets, in the cell that holds the resistors,
  `property MASKHINTS_EXTBLOCK x1 y1 x2 y2 ...` under `units internal` (5 nm), each box the resistor's
  poly grown by 0.18 um as the kit's PCell draws it. The latch cell then matched its schematic with zero
  KLayout DRC errors.
