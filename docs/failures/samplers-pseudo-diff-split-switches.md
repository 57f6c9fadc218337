# rx_latch: fully pseudo-differential halves (a clock switch under each half) too slow at slow

- Symptom: the first pseudo-CML cuts gave each half its own clock switches to vss, so that neither the
  input pair nor the cross-coupled pair shared a source node. In benches/blk_latch.sp (the version
  before the bracket searches, with the latch's current and held levels probed), tt / slow / fast:
  - split track switches, shared hold switch (input devices 2u, one 4u track switch a half, cross pair
    8u on one 4u hold switch, 560 ohm loads): latch_sens_mv 1 / 5 / 1, clock to 50 % of the held swing
    at 5 mV 286 / 526 / 201 ps, at 50 mV 160 / 294 / 116 ps; gain in track 0.59 / 0.45 / 0.69;
  - split track and hold switches (input devices 2u, cross pair 8u, 4u track and 8u hold switch a
    half, 690 ohm loads): latch_sens_mv 1 / 1 / 1 but 307 / 550 / 220 ps at 5 mV, and a nominal
    offset (no mismatch) of -3.1 / -0.4 / -3.9 mV from the ramp: decisions at 1-4 mV not complete
    within the hold phase;
  - the tail-source CML latch it replaces: 341 / 362 / 286 ps at 5 mV, 120 / 152 / 101 ps at 50 mV.
- Cause: with each input device's source on its own switch at vss, its gate-source voltage is the
  whole input common mode (0.9-1.0 V): about 0.5 V of overdrive, gm/Id about 4, so the track gain
  gm x R stays at 0.45-0.7 for a track-mode drop of 0.1-0.2 V. Split hold switches make two static
  resistor-loaded inverters; both outputs first fall together, which lowers the gm that regenerates.
- Fix (cells/rx_latch.sch): each pair's halves share their switch (input pair on st, cross pair on
  sr), no tail source. The shared node rises to the common mode minus Vgs, so the pair runs at a lower
  overdrive; the switches' drop, not a current source, sets the current (pseudo-CML). With the same
  bench: 1 / 1 / 1 mV, and the figures in the rx_latch header (benches/blk_latch.sp).
