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
- Fix (cells/rx_mux.sch): neutralisation of the a pair's gate-drain charge. Each rx_mux carries a
  cross-coupled dummy pair carrying no current: MNA1 (gate ap) with drain and source on outp, MNA2
  (gate an) with drain and source on outn, nfet 4u/0.13u ng=2 each, half the a pair's width (the same
  2 um fingers). When the slave's a pair turns on at the decision edge and its outputs move from the
  held bit toward the middle, the a pair's Cgd (ap to outn, an to outp) kicks the latch outputs toward
  the held bit; the dummies put the same overlap charge from ap to outp and from an to outn (gate
  overlap on both of their ends, off device), so the two kicks cancel. Development runs (one rx_latch
  at the summer's output CM behind 810 ohm, c0 and c180 from rx_clkbuf with 150 fF each, the tap-1
  pairs of an rx_sum and the FF1 slave as load, the slave loaded by a tap-2 pair, an FF2 master and an
  rx_c2c; input ramp -8 to +8 mV and back in 0.5 mV steps, one decision a clock period) give the
  hysteresis against the dummy width: none 7.5 mV (tt), 2u 2.5 mV, 3u 1.5 mV (tt, slow and fast), 4u
  -0.5 / -1.5 / -0.5 mV (tt / slow / fast), 8u -6.5 mV (tt); the earlier 4u a pair without dummies
  4.5 mV. The 4u dummy was kept (closest to zero in these runs at tt and fast, the a pair's finger).
  The alternatives (a slave select delayed behind the master's edge: the latch regenerates with a time
  constant of about 100 ps, so a delay of tens of ps removes little and costs a hold race at the
  falling edge; a smaller a pair: the tail headroom at slow) were not taken.
- Result, benches/offset.sp (10 mismatch samples each, tt / slow / fast): hysteresis -1.1..-0.4 /
  -1.2..+0.4 / -1.0..-0.4 mV (was about 9 / 10-11.5 / 6-8 mV); residual after trim (worse edge,
  the row) at most 2.08 / 2.40 / 1.57 mV (was 9.23 / 12.12 / 8.11 mV); trimmed midpoints within
  1.85 / 2.17 / 1.38 mV (was 5.1 / 7.1 / 4.6 mV); untrimmed worse edge at most 32.6 / 36.9 / 29.8 mV
  (was 37 / 43 / 34 mV); no cal_fail. The cost: each rx_mux output and a input carry about 3 fF more
  (benches/clk_mux.sp: ap pin 10.5 fF against 7.2 fF at tt; sel edge to output 87-94 ps against
  78-87 ps at tt; c0 to FF1 132-136 ps against 127-131 ps at tt, benches/clk_ffchain.sp). The latch
  decides faster without the kick against a new bit: tap-one loop delay 272 / 347 / 212 ps (was 314 /
  439 / 245 ps, benches/blk_loop.sp); latch_sens_mv 1 / 1 / 1 mV (was 2 / 2 / 5, benches/blk_latch.sp).
