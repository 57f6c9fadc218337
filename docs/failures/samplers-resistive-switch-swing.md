# rx_latch: current-limiting hold switches lose the decision at slow

- Symptom: to keep the held swing near the former 0.3 V, the tail-less latch was tried with narrow
  switches that limit its current (input and cross pairs 12u and 20u, 560 ohm loads, a 1.5-2 um hold
  switch, 1.5-2 um track switch). benches/blk_latch.sp (the version before the bracket searches),
  tt / slow / fast: held swing 0.29 / 0.07 / 0.38 V (1.5 um hold switch) and 0.39 / 0.25 / 0.51 V
  (2 um); at slow latch_sens_mv was not found (no input of the sequence decided to 0.25 V), and the
  clock to 50 % at 20 mV rose to 412-453 ps.
- Cause: without a tail source the hold current is set by the switch's on-resistance in series with
  the on device: at ss, 1.14 V, 105 C it falls to about 65 % of tt, and at a 0.1-0.25 V swing the
  cross-coupled pair's gm x R drops below 1, so the held state decays instead of regenerating.
- Fix (cells/rx_latch.sch): hold switches that carry the current with a small drop (MSR1 3u, MSR2 6u),
  so the held levels come from the load against the on device (high about vdd, low 0.3-0.45 V, swing
  0.7-0.8 V at every corner; benches/blk_latch.sp latch_swing_v), and narrow track switches (MST1 + MST2,
  2u each in series) that keep the track-mode output common mode close to vdd, so that the
  tap-one pairs' tail nodes in the other summer move little between track and hold.
