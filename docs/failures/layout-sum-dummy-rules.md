# tap1_sum: Metal2 spacing and area after the row dummies and the vss shield

- Symptom: with dummies at the ends of the matched rows, RDG moved from x = -7.3 to -8.3 to clear the input
  row's dummy, and a vss shield track at y 31.6, `signoff run signoff/tap1.toml --only drc` reported M2.b
  (Metal2 space 0.21 um) at (4.345, 8.5) and its mirror image, and M2.d (Metal2 area 0.144 um2) at the
  shield's via stack; after dummy resistors beyond RSP and RSN, M2.d at their heads (8 shapes).
- Cause: RDG's tail0 drop, kept 0.9 um right of RDG (x = -7.4), ran 0.09 um from the upper tail row's
  drain stripe at -7.11; the shield's Via1/Via2 stack and the dummy heads had only their via landings or
  the generator's 0.36 x 0.37 um head pad on Metal2 (the real resistors have their drops there).
- Fix: the drop at x = -6.67, between the drain stripes at -7.11 and -5.35 (which end at 8.95 um, below
  RDG); a 0.2 x 0.8 um Metal2 pad at the shield's stack and a 0.36 x 0.5 um pad at each dummy head. Zero
  errors after it (same command, 2026-12-20). LVS drops the dummies as shorted devices.
