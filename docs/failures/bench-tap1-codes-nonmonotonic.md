# tap1 bench: the hold search was not monotonic at the present lane's codes (tt)

- Symptom: with its codes set to those that the lane trains with the pseudo-CML latches (t1 27, t2 12,
  t3 6, offe 1, offo -1, th 28 at tt; from the lane bench's run A in the whole sign-off run of
  2026-12-19), `signoff run signoff/tap1.toml` failed at tt: "tap1.py: FAIL: not monotonic: a reversal
  at 78.5 ps changed the decision, one at 59.8 ps did not". In the search log the even latch's input
  zero crossing does not move monotonically with the reversal's time (52.3 ps -> -9.0 ps, 59.8 ->
  -1.3, 67.3 -> -15.1, 74.8 -> -7.5). Slow and fast gave figures at those codes: loop_delay_ui
  0.530 / 0.195, hold_margin_ps 113.4 / 196.1.
- Cause: a fault of the bench's data pattern, not of the circuit: the first test of each hold run
  followed the warm-up, whose last bits put taps 2 and 3 of the even summer at the other sign, so its
  input crossed zero about 22 ps later than at the same reversal time elsewhere in the run, and it
  behaved as a later reversal (the first tests of the first two runs were those at 52.3 and 59.8 ps).
  The samplers' kickback, the test spacing and the bracket's resolution were ruled out
  (docs/failures/bench-tap1-hold-warmup.md, symptom, cause, runs).
- Fix: the warm-up of a hold run ends in the first test's start level; the hold time is the latest
  crossing of any reversal that changed the decision; the search's refusal of a non-change more than
  10 ps before the latest change stays. benches/tap1.py now runs at the present codes at every corner
  (t1 t2 t3 offe offo th = 27 12 6 1 -1 28 / 28 6 4 1 -1 30 / 26 17 9 1 -1 25 at tt / slow / fast).
  With them the whole `signoff run signoff/tap1.toml` (2026-12-19, extracted rx_tap1) gave SIGNOFF
  PASS, with loop_delay_ui 0.3055 / 0.5295 / 0.1945, hold_ps -3.6 / 12.75 / -12.66, hold_fuzz_ps 0 at
  every corner and hold_margin_ps 228.6 / 113.4 / 196.1 at tt / slow / fast. A standalone
  `--sweep 45,90,3` run of benches/tap1.py at tt on the same extracted netlist (64 tests, every latch
  and direction) changed each decision once and moved every crossing by 2.8 to 3.5 ps for each 3 ps of
  reversal time.
- Later: once the CDR's loop took the registered vote (rtl/rx_cdr.sv), the lane trained t1 t2 t3 = 29 6 3
  at slow and 26 15 8 at fast (tt unchanged). The bench's codes follow; the whole `signoff run
  signoff/tap1.toml` at them gave SIGNOFF PASS, loop_delay_ui 0.3055 / 0.5322 / 0.1952 and
  hold_margin_ps 228.6 / 119.4 / 196.7 at tt / slow / fast, hold_fuzz_ps 0 at every corner.
