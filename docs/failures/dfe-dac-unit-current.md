# dfe-dac-unit-current: DAC unit current far from its W/L ratio and moving with the corner

- Symptom: the rx_idac unit sink (nfet 0.3u/3u on the tail bias) carried 1.4 to 1.9 times the current
  that its W/L ratio to the 4u/0.5u tail unit predicts, and moved by about +-20 % over the corners, so
  every tap, offset and threshold step (and the threshold's full scale) changed with the corner.
- Cause: at W = 0.3 um the narrow-width effect sets the device's threshold voltage, which neither
  matches the wide tail unit nor tracks it over process and temperature; the mirror ratio is then not
  a geometric one.
- Fix: unit sink nfet 1u/10u on the wide tail unit's bias (rx_bias unit B, vbn2): the step moves
  -9 % (slow) and +7 % (fast) from tt (tap 1: 1.133 / 1.034 / 1.207 mV at code 1, benches/blk_dac.sp);
  the remaining spread is the unit's length against the 0.5 um tail unit. The codes procedure of the
  lane (benches/lanecodes.py) now uses a table of steps per corner from that bench.
