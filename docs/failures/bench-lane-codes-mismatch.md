# bench-lane-codes-mismatch: the lane's offset codes trimmed offsets that the transistor lane does not have

- Symptom: the first lane runs on the trained codes (benches/link.py lane, tt / slow / fast) applied offset
  codes offe 5 and offo 13 to 15 (about 6 and 15 to 17 mV at the summer) to a transistor lane that has no
  mismatch, whose data paths sit within 2 mV of zero (benches/blk_latch.sp, benches/offset.sp without
  mismatch). The lane still decided every bit right, and the eye height (a difference of levels) did not
  show it, but the offset codes were wrong for the circuit they were applied to.
- Cause: the link model draws the data paths' and samplers' mismatch offsets (18 mV sigma each, assumed)
  from its seed in every run, so the training run that gave the lane's codes trimmed offsets drawn at
  random rather than the nominal ones of the block simulations.
- Fix: model.jitter.Impairments gained `mismatch`; with it off every offset is the nominal one (the five
  draws are still made, so the rest of the random stream does not move; tests/test_model_link.py). The
  lane's run A trains without mismatch (offe 1, offo -1 at every corner since); runs B and C, which feed
  the error-rate estimate, keep the drawn mismatch.
