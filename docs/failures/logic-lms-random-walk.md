# logic: taps wandered to meaningless codes when the threshold could not reach the data level

- Symptom: training around the link model (tt and slow parameter sets, CTLE code c = 7 r = 3) ended in
  DATA with t3 = +17 and t1 = +10, while the parameter set's cursors at the sampling instant call for a
  small negative t3 (h3 about -2.8 mV at the summer input at tt) and the threshold sat at +63.
- Cause: at the threshold's full scale (code 63: 173.8 mV at tt, 150.3 mV at slow, from the parameter
  files) the error sampler still decided 1 for every even bit decided 1 (all of 12,000 such bits at tt,
  seed 1, phase 110, taps 0..8: the data level lies above the threshold's range). sign(e) was then +1
  for every vote, so each tap's vote sum was the sum of a(i-n) over the bits decided 1, which PRBS7
  makes zero on average: plain sign-sign LMS stepped each tap on the sign of a random sum, a random
  walk of about sqrt(updates) LSB.
- Fix: rx_lms steps a code only when its vote sum lies outside a dead zone (8 |sum| > dz x eligible
  votes, dz = 2 eighths at reset, a register), with one update every 16 words (rate 4): a code without
  information stays where it is (the taps then stay at 0 at tt and slow, t1 adapts at fast), and the
  codes stop dithering at convergence. STATUS bit 14 (th_sat) reports a threshold at the end of its
  range. The threshold range itself belongs to the DAC design (not changed here).
