# tap1_latch: tail switch gate left open when the switches differ in width

- Symptom: LVS of the latch drawn with switches of unequal finger width (a candidate with MST w 2 per
  finger and MSR w 3): the clkb net split in two, one part holding MST's gate alone.
- Cause: both switches' gate stubs started at one height, computed from the wider switch; the narrower
  switch's gate bar lies lower, so its stub began above the bar and never touched it.
- Fix: each stub starts at its own device's gate bar (the `yg` that tl::mos returns).
