# tap1 bench: the hold search is not monotonic at the present lane's codes (tt)

- Symptom: with its codes set to those that the lane trains with the pseudo-CML latches (t1 27, t2 12,
  t3 6, offe 1, offo -1, th 28 at tt; from the lane bench's run A in the whole sign-off run of
  2026-12-19), `signoff run signoff/tap1.toml` failed at tt: "tap1.py: FAIL: not monotonic: a reversal
  at 78.5 ps changed the decision, one at 59.8 ps did not". In the search log the even latch's input
  zero crossing does not move monotonically with the reversal's time (52.3 ps -> -9.0 ps, 59.8 ->
  -1.3, 67.3 -> -15.1, 74.8 -> -7.5). Slow and fast gave figures at those codes: loop_delay_ui
  0.530 / 0.195, hold_margin_ps 113.4 / 196.1.
- Cause not established. The input crossing that moves backwards points at a disturbance of the summer
  output near the decision, of the kind the pseudo-CML samplers' kickback makes (find in
  signoff/pending); the bench refuses a search it cannot decide, as it should.
- State: the bench stays at the codes of the earlier training (t1 22 / 24 / 20), at which the whole
  sign-off passes at tt, slow and fast; the present codes are an open find in signoff/pending.
