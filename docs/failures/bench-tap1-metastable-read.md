# bench-tap1: a hold test left the latch undecided at the read

- Symptom: the hold search at slow (schematic) failed with "latch output -15 mV at 5.536 ns: not
  regenerated" in its third run.
- Cause: a reversal within a fraction of a ps of the boundary leaves the latch metastable; 0.95 UI
  after its edge its output had not reached the 100 mV that the bench requires of a decision.
- Fix: in the hold tests an undecided latch counts as changed (it did not keep its old decision),
  which places the boundary at the later reversal; the main run still fails on any undecided latch.
