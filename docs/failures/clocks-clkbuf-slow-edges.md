# clocks: rx_clkbuf edges too slow with two inverters

- Symptom: a first rx_clkbuf of two inverters (nfet 1/4 um, pfet 2/8 um) gave 10-90 rise and fall
  times of 105 and 95 ps into 100 fF at tt, against 30 to 50 ps wanted; widening only the second
  inverter (up to 10/20 um) still left 70 ps.
- Cause: the first inverter drove the wide second stage at a fanout of about 7, so the internal
  node x1 itself had 70 to 100 ps edges, and the output cannot switch much faster than its input.
- Fix: four inverters tapered by about 3 (0.75/1.5, 2.25/4.5, 6/12, 18/36 um): 46 ps rise, 43 ps
  fall into 150 fF at tt, 63/59 ps at ss (a development bench that was not committed). The buffer
  was later widened for the real phase load (clocks-clkbuf-phase-load.md; benches/clk_clocks.sp).
