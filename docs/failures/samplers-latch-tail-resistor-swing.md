# rx_latch: a 1.4 kohm tail resistor held too little swing at slow

- Symptom: the lean data latch (1 kohm rppd loads, the tail resistor RT under the hold switches, the
  track-phase equaliser) with RT = rppd 1u x 5.5u (about 1.4 kohm), benches/blk_latch.sp on the
  schematic (`signoff sim signoff/lane.toml blk_latch --corner C --schematic`, 2026-12-20), tt / slow /
  fast: held swing 0.34 / 0.27 / 0.39 V, supply current 0.30 mA at slow, latch_sens_mv 10 / 50 / 2 mV
  (at slow no input below 50 mV decided to the bench's 0.25 V within 600 ps), clock to 50 % at 5 mV
  517 ps at tt.
- Cause: in hold the on side is a divider from vdd through the load, the on cross device (triode) and
  RT, so the held swing is about vdd x RL / (RL + RT + the devices' resistance); the devices and the
  switches add about 1 kohm at slow, so RT = 1.4 kohm left the swing below the level at which the
  cross pair regenerates quickly and the next stages' pairs switch fully.
- Fix (cells/rx_latch.sch): RT = rppd 1u x 2.5u (about 0.7 kohm): held swing 0.57 / 0.50 / 0.64 V,
  latch_sens_mv 1 mV at every corner, 0.51 / 0.40 / 0.64 mA (the same bench, equaliser 3u; rx_latch
  header). A resistor, not a tail on vbn, sets the current because rx_latch has no bias port.
