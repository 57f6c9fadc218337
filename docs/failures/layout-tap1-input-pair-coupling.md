# rx_tap1: the input pair coupled 19.5 fF across the block

- Symptom: in the extracted rx_tap1 (`signoff run signoff/tap1.toml --only pex`, layout of 896fc36) inp and
  inn, which cross the block on Metal5 from the even summer's pins to the odd summer's, coupled 19.46 fF
  to each other (inp 30.5 fF, inn 31.5 fF in all): a differential load of about 50 fF a side on the CTLE
  (the coupling counts twice for a differential signal).
- Cause: the two Metal5 lines ran at their pins' heights (14.7 and 15.3 um), 0.3 um apart, for 89 um.
- Fix (layout/rx_tap1.tcl): Metal4 jogs at both ends take inp 1.2 um down and inn 1.2 um up, so that the
  lines run 3.0 um apart (equal lengths), with a vss Metal5 line midway, tied to the gaps' vss columns and
  the centre gap's vss tracks. Extracted (same run, 2026-12-20): inp-inn 4.56 fF, of which about 4.4 fF
  inside the summers (their own inp and inn gate tracks, 0.3 um apart); inp 20.5 fF, inn 21.3 fF in all;
  25.0 fF a side of differential load. Without the vss line: 6.40 fF between them, 25.1 fF a side; the
  line was kept for the lower coupling at the same load.
