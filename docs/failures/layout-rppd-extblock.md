# rx_tap1 layout: rppd resistors are no devices in the GDS that Magic writes (latch and summer cells)

- Symptom: `signoff extract` on the first latch cell: "the resistor ... has no EXTBlock (111/0), so it is no
  device"; rppd 0 in the layout, 2 in the schematic, and the output and vdd ports each lacked a resistor end.
  The first tap1_sum gave the same (rppd 0 in the layout, 5 in the schematic; outp, outn, thp and thn each
  lacking their resistor ends).
- Cause: the GDS written by Magic for the kit's rppd generator cell holds no EXTBlock layer (111/0), and
  Magic reads an rppd back only where EXTBlock covers it. signoff judges a .mag by the GDS that Magic
  writes, so adding the layer to a written GDS afterwards does not reach the check. Magic's cifoutput rule
  for EXTBLOCK has `mask-hints EXTBLOCK`: a cell property MASKHINTS_EXTBLOCK is written to that layer.
  Two attempts failed on the way: a property given as one quoted string was stored empty without a
  message, and values given while `units` was microns were read as microns.
- Fix: layout/rx_tap1_latch.tcl (tl::extblock) sets, in the cell that holds the resistors,
  `property MASKHINTS_EXTBLOCK x1 y1 x2 y2 ...` under `units internal` (5 nm), each box the resistor's
  poly grown by 0.18 um as the kit's PCell draws it; layout/rx_tap1_sum.tcl (tap1_sum::extblock) does the
  same over the summer's five resistors, heads included. The property lives in each cell, so every copy at
  the top level carries it. Both cells then matched their schematics with zero KLayout DRC errors. (A
  KLayout pass adding 111/0 to a written GDS also matched, but it does not reach a layout given to signoff
  as a .mag, which signoff turns into a GDS with Magic itself. Why the kit's own EXTBLOCK bloat rule writes
  nothing here was not established.)
