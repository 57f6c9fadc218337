# rx_tap1: the input pair coupled 19.5 fF across the block

- Symptom: in the extracted rx_tap1 (`signoff run signoff/tap1.toml --only pex`, layout of 896fc36) inp and
  inn, which cross the block on Metal5 from the even summer's pins to the odd summer's, coupled 19.46 fF
  to each other (inp 30.5 fF, inn 31.5 fF in all): a differential load of about 50 fF a side on the CTLE
  (the coupling counts twice for a differential signal).
- Cause: the two Metal5 lines ran at their pins' heights (14.7 and 15.3 um), 0.3 um apart, for 89 um;
  inside each summer the inp and inn gate tracks also ran 0.3 um apart from the cell's outer edge to the
  pair (2.19 fF a summer).
- Fix (layout/rx_tap1.tcl, layout/rx_tap1_sum.tcl): Metal4 jogs take inp 1.2 um down and inn 1.2 um up,
  so that the lines run 3.0 um apart (equal lengths), with a vss Metal5 line midway, tied to the gaps'
  vss columns and the centre gap's vss tracks; the summers' inp and inn pins moved inside the cell, to
  the left ends of shortened gate tracks (6.55 um from the outer edge; 1.27 fF a summer), where the jogs
  land; the block's inp and inn ports on Metal5 at the left edge. Extracted (same run, 2026-12-20):
  inp-inn 2.74 fF; inp 17.6 fF, inn 17.3 fF in all; 20.3 fF a side of differential load. Without the vss
  line: 4.43 fF between them and also 20.3 fF a side; the line was kept for the lower coupling at the
  same load. With the jogs and the line but the pins still at the summers' edges (an intermediate
  step): 4.56 fF, 25.0 fF a side; the tap1 bench at slow then gave the data's delay from its source to
  the even summer's output as 112.5 ps against 125.6 ps on the layout of 896fc36.
