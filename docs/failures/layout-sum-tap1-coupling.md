# tap1_sum: tap-1 step fast for one tap sign, twice as slow for the other (output to tap-1 coupling)

- Symptom: in a scratch transient of the extracted tap1_sum alone (ideal tap currents of 25 uA on the
  active pair, tap-1 inputs from 1 kohm with 20 ps edges, 15 fF on each output; not a project bench), the
  tap-1 step reached 90 % 60 ps after the t1 crossing with pair a active but 122 ps with pair b; the
  schematic gives 58 and 57 ps.
- Cause: the output tracks ran side by side with the tap-1 gate tracks to the right edge (t1n beside
  outp, t1p beside outn, about 3 fF each by Magic's extraction). t1 swings about 0.3 V, ten times the
  output step, so that charge dominates the step: it pushes each output the way pair a pulls it and
  against the way pair b pulls it.
- Fix: t1p and t1n enclose tap 1's drain track (each output couples to both alike there) and the output
  tracks run 1.8 um above t1n and 1.8 um apart (outp to outn coupling counts twice for a differential step):
  88 ps for pair a and 93 ps for pair b in the same transient. The rest of the difference from the
  schematic is the output nodes' wiring (about 17 fF each, of which about 2.5 fF is the drain-source
  coupling of the input pair's own contacts); the sources' Metal2 now covers only a fifth of their contacts,
  which lowered it.
