# dfe-bench-weak-latch: taps removed only part of the ISI with a scratch latch

- Symptom: in the rx_dfe PRBS bench (build/work/dfe/bench.py) with tap codes set from the measured
  cursors, the summer's residual tap-1 cursor was still 14 mV of 19.6 mV and tap 2 removed only 60%.
- Cause: the scratch stand-in latch used before the project's rx_latch existed had a cross-coupled pair
  with loop gain below 1: while holding it kept only +-20-50 mV, decaying, so the tap pairs it drove
  were far from fully switched.
- Fix: the bench uses the project's rx_latch (full 0.6 Vppd hold); residual cursors then fell below
  0.4 mV with t1 = 8, t2 = 8, t3 = 4. Check the latch's held swing first when taps look weak.
