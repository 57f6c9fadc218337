# Offset bench: a read voided by a stop instant rounded below itself

- Symptom: `signoff sim signoff/lane.toml offset --corner slow` (10 mismatch samples, extracted
  rx_tap1 with the pseudo-CML latches) gave no figure for sample 6: "offset.sp: VOID, read at event
  109 found the simulation at 7.36333E-08 s (stop 7.36333E-08 s)".
- Cause: the deck sets its breakpoint with `stop when time > $&tstop`, and `$&` writes the stop time
  to six digits (7.36333e-08 for 73.63333 ns), so ngspice stopped a few fs before the exact instant
  that the deck's own check then compared the last time point with; the check voided a good read.
  Six digits of a stop time up to the transient's 400 ns leave at most 0.5 ps.
- Fix: the check allows 1 ps before the stop instant (the maximum step is 40 ps); the 40 ps limit
  after it stays. A first fix with 1 fs of slack voided the same read again.
