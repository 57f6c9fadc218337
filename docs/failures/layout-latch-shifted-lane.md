# tap1_latch: a shifted inverter column left its lane beside the riser it was meant to share

- Symptom: KLayout DRC of the block with a delay-chain latch: six M2.b errors (0.2 um) along pairs of
  parallel Metal2 verticals in the p-channel row, three in each latch.
- Cause: an inverter fed by its left neighbour takes that neighbour's riser as its input lane; when the
  column then had to move right to clear a switch's gate stub, it moved in 0.1 um steps and its lane
  stood 0.1-0.5 um from the riser, a second vertical of the same net too close to the first.
- Fix: a column that must move gives up the shared riser and starts clear of it (0.65 um to the right),
  then moves on in 0.1 um steps. With the clock lines ranked (nets that no switch uses lowest, then the
  switches' nets with the most inverter wiring), a stub only blocks inverter wiring that reaches its
  line or above, and the delay-chain latch narrowed from 20.3 to 14.7 um (cross connections 31.0 to
  25.5 um).
