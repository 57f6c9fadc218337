# model: the dfe deck's settle segment first broke the held-data check and read c90 in the wrong state

- Symptom: with the settle segment (tap one at the edge instants) appended to the dfe deck's
  transient, every model bench failed "dfe: the held t1 datum is -0.812 V, not a 1" (tt, fast;
  2026-12-20). Once fixed, the first pattern (the input changing only at c270) gave tap one settled
  0.80-1.03 at c90 but 0.57-0.72 at c270 before the input's crossing, with a knee where the input
  crossed.
- Cause: the held-data measures read at the transient's end, which now lay in the clocked segment
  where every latch flips each period. The first pattern let the input cross zero at the c270 edge
  instants only, so the odd summer was read at c90 with its input held at full size: the two edge
  samplers were read in different states, and neither as in the lane, where an edge sample that
  counts (a transition) sees the input crossing.
- Fix: the held-data measures read at the end of the tap windows; the segment runs two patterns,
  one crossing at c90 (read for the c90 sampler) and one at c270 (read for c270), each with tap-one
  code 0 and 32 (model/blocksim.py settle_plan, SETTLE_PERIODS, SETTLE_READS). Tap one settled at
  the edge instants: c90 1.09 / 0.99 / 1.14, c270 0.76 / 0.70 / 0.77 (tt / slow / fast; the model
  bench, 2026-12-20). The c90 part above 1 is an overshoot of the odd summer's tap-one change at that
  instant, kept as measured; why the two summers differ this much was not examined.
