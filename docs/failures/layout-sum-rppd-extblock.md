# tap1_sum: no rppd found in the layout (EXTBlock missing from Magic's GDS)

- Symptom: `signoff run CONFIG --only lvs` on the first drawn tap1_sum: "the resistor at (9.98, 7.6) has no
  EXTBlock (111/0), so it is no device"; rppd: 0 in the layout, 5 in the schematic; outp, outn, thp and thn
  each lacking their resistor ends.
- Cause: the GDS that Magic writes for a kit rppd (generator sg13g2::rppd) holds GatPoly, pSD, SalBlock and
  the resistor marker (128/0) but no 111/0, and the kit's decks then see no resistor. The EXTBLOCK rule of
  the kit's cifoutput (a bloat of the resistor into its poly, grown 0.18 um) gives nothing here; why it is
  empty was not established. The same rule also writes the boxes of a cell's mask hints for EXTBLOCK.
- Fix: tap1_sum sets the cell property MASKHINTS_EXTBLOCK (internal units of 5 nm, four numbers a box) over
  each resistor: its poly, heads included, grown by 0.18 um (layout/rx_tap1_sum.tcl, tap1_sum::extblock).
  The property lives in tap1_sum, so every copy at the top level carries it. A KLayout pass adding 111/0 to a
  written GDS also matched, but it does not reach a layout given to signoff as a .mag, which signoff turns
  into a GDS with Magic itself.
