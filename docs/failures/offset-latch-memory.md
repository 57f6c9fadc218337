# offset-latch-memory: the data latch favours its previous decision (FF1 slave kickback)

- Symptom: in the offset bench (benches/offset.sp) the input at the summer inputs at which a data
  path's decision flips depends on the path's previous decision. Without mismatch at tt, trimmed code
  -1: up edge (previous decision 0) about +3.3 mV, down edge (previous decision 1) about -5.6 mV, a
  hysteresis of about 9 mV; the midpoint with code 0 is within 0.1 mV of zero. Over 10 mismatch
  samples the hysteresis is 8-9 mV at tt (one path 4.9 mV), 10-11.5 mV at slow (single codes down
  to 0.2 mV), 6-8 mV at fast. The offset search of the training logic (successive approximation,
  one decision a step) then stops several codes away from the code nearest zero: after a step in the
  wrong direction the path keeps repeating its decision, and the codes cluster at +-1, +-7, +-15,
  +-33. Trimmed midpoints reach 5.1 mV (tt), 7.1 mV (slow), 4.6 mV (fast) against at most about
  1.3 mV (one LSB) for a search without memory, and the worse edge after trim reaches 9.2, 12.1 and
  8.1 mV.
- Localised: an rx_latch alone (DC input through 695 ohm a side and 60 fF, c0 from rx_clkbuf, 1 mV
  steps), its outputs loaded by its rx_mux FF1 slave, flips between +5 and +6 mV on a rising input
  sweep and between -5 and -6 mV on a falling one; with 8 fF in place of the slave it flips within
  1 mV of zero both ways; with the earlier rx_mux (a pair 4u/0.13u ng=2, tail 4 units) in place of the
  present one (a pair 8u/0.13u ng=4, tail 3 units) it flips between +-2 and +-3 mV. With the latch as
  first drawn (tail on vbn3), the latch output just before the clock edge was the same within
  0.2 mV after a 0 and after a 1 (3 mV input); 40 ps after the edge it read 1.3 mV after a 0 and
  4.9 mV after a 1, and the two decisions came out opposite.
- Cause: the FF1 slave is clocked by the latch's own clock (sel = c0 for the even path), so its a
  pair (gates on the latch outputs) turns on at the edge where the latch decides, while the slave's
  outputs still hold the previous bit. The a pair's turn-on with unequal drain voltages (Miller
  charge through Cgd, channel charge) kicks the latch outputs during the decision aperture toward
  the previous decision: positive feedback from the previous bit, i.e. hysteresis. A wider a pair
  kicks harder.
- Fix: not made in the offset bench, which measures the circuit as it is and prints both edges, their
  midpoint and the hysteresis. Candidates in the samplers and flip-flops: a smaller a pair in the FF1
  slave, a slave clock that turns the a pair on after the latch's aperture, or a buffer between the
  latch and the slave; in the logic, a search that does not rely on one latch state (for example
  counting decisions after a preset of the opposite sign). In data mode the memory acts like a tap-2
  term (the previous bit of the same latch), which tap 2 may absorb; in the quiet offset search
  nothing removes it. Cause established by the isolated-latch runs above; no fix tried yet.
