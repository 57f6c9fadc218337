# tap1_latch: input gate line too close to the input pair's source bar

- Symptom: KLayout DRC of the first latch cell: one M3.b error (Metal3 space 0.16 um) at the left end of
  the input pair.
- Cause: the input pair has its gate contacts at the bottom; the Metal3 line to its gate bar and the
  Metal3 bar that joins the pair's sources (placed at the lowest via position on the stripes) overlapped
  in x and were 0.16 um apart.
- Fix: the source bar sits 0.15 um higher on the stripes (0.31 um clear of the gate line).
