# rx_tap1: summer outputs coupled to t1n more than to t1p (gap columns and the cell's tracks)

- Symptom: in the extracted rx_tap1 (`signoff run signoff/tap1.toml --only pex`, layout of 896fc36) the
  even summer's outp (sep) coupled 0.953 fF to t1p (lop) and 1.474 fF to t1n (lon), outn (sen) 1.018 and
  1.141 fF; the tap-1 data's share in the differential step, C(outp,t1p) - C(outp,t1n) - C(outn,t1p) +
  C(outn,t1n), was -0.40 fF on each summer: a tap-1 step faster for one sign of the tap than the other.
- Cause: three places. (1) In gap 1 and 2 the columns ran t1p | t1n | outp | outn at a 0.9 um pitch, so
  outp's column stood beside t1n's. (2) In tap1_sum the output tracks lie above tap 1's tracks, outp 1.8 um
  from t1n and 3.0 um from t1p (0.41 fF more to t1n in the cell alone). (3) In the tap-1 row A1 B2 | B1 A2
  outn's trunk ran beside A2's t1n gate stub while A2's and B2's t1n stubs crossed the drain tracks: outn
  met t1n on both (0.13 fF more than t1p in the cell alone).
- Fix: (1) columns t1p | t1n | vss | outp | outn (0.5 1.2 1.9 2.7 3.6 um from the summer), the vss column
  from the vss strap to above the tap-1 vias; (2) a vss Metal3 shield at y 31.6 between t1n and the
  output tracks, onto the tie ring; (3) tap 1 drawn A1 B2 | A2 B1, t1p's unit outside and t1n's inside in
  both halves. Extracted (same run, 2026-12-20): sep 0.904 / 0.942 fF, sen 1.055 / 1.034 fF to lop / lon
  (odd summer alike); the differential share -0.06 fF. The shields add about 1.4 fF to each summer output
  (23.3 fF of wiring) and balance the latch outputs' loads (lep 22.9, len 22.7, lop 22.7, lon 23.3 fF).
