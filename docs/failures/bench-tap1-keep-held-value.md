# bench-tap1: the tap-one correction seemed to leave its held value long before the clock edge

- Symptom: the first cut of benches/tap1.py (tt, schematic) printed keep times of -250 to -200 ps at
  skew 0 and duty 50 %: the tap-one correction at a latch's own summer (copy a minus a reference copy)
  fell below 90 % of its held value long before the latch's clock edge, at edges where the other latch
  had not changed its decision. With the pseudo-CML rx_latch the same difference swung by up to 45 mV,
  through the wrong sign, in the half UI before an edge, and the run failed on a held value of -1 mV.
- Cause: the difference copy a - copy b is the tap-one contribution only where everything else is the
  same in both copies. The edge samplers (rx_latch on c90 and c270) sat on the data crossings, as in a
  lane; a sampler that meets a crossing decides at random, the two copies' summer outputs differ by the
  tap-one correction, so the copies' edge samplers decided differently and their regeneration kicked
  back differently on the summer outputs (tens of mV with the pseudo-CML latch's 0.75 V swing). The
  first cut also took the held value as the peak within +-0.5 UI of the edge, which caught that
  disturbance.
- Fix: the data cross zero at the summer outputs 100 ps after the edge samplers' clock edges, so that
  the samplers decide settled data alike in both copies; the held value is the correction at the instant
  the other latch's clock falls; the reference copy keeps the summers' tap-one current (the second tap-1
  DAC of each summer at the opposite sign, instead of t1 = 0) and takes its tap-2/3 inputs from copy a's
  flip-flops. The held correction is now 24.9 to 26.1 mV at tt with lane-size data (22 x 1.133 mV =
  25 mV from benches/blk_dac.sp).
