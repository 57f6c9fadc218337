# The settle segment's tap-one step on bit 5 alone: a DAC slip on that bit stopped the block simulations

- Symptom: with the planted fault circuit_tap1_dac_sign_pin (the tap-1 DACs take the code's sign bit on
  their top magnitude bit and bit 5 on their sign input), the model bench stopped in its block
  simulations at tt, slow and fast (`signoff run signoff/lane.toml --only faults`, 2026-12-20):
  "settle: tap-one change -0.24 mV at the end of the hold: not read", so the fault's row (ber) got no
  value at any corner, and a run that gives no value is no catch.
- Cause: the dfe deck's settle segment (model/blocksim.py settle_plan) stepped tap one from code 0 to
  code 32, bit 5 alone. With bit 5 on the sign input and the sign (0) on the top magnitude bit, that
  code is a magnitude of 0: no step, and the segment rightly refuses to read a settled part from it.
  The tap tables of the same deck step through the whole code range and carry the slip into the model,
  which is how the fault is meant to reach the ber row.
- Fix: SETTLE_CODE = 28 (bits 2, 3 and 4), within the trained tap-one codes (27 to 32 at the three
  corners) and on the lower five magnitude bits. The settled part is a ratio of the change at the edge
  instant to the full change, so the code's size enters it only through the summer's small-signal
  range. Parameter sets regenerated (make params).
