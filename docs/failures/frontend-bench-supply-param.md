# frontend-bench-supply-param: CTLE and termination decks carried their own `.param vdd=1.2`

- Symptom: benches/ctle.sp and benches/termination.sp each held `.param vdd=1.2` after the header that
  the sign-off run writes (models, `.temp`, `.param vdd` of the corner). In a plain ngspice deck the
  last definition of a parameter wins (a two-line deck `.param vdd=1.14` / `.param vdd=1.2` prints
  1.2 V), so the decks looked as if they ran at 1.2 V at every corner.
- What the runs did: the sign-off run also appends the corner's `.param vdd` once more after the
  deck's own lines (build/signoff/lane.sim.ctle/spec/ctle/slow/run.sp, line 82: `.param vdd=1.14`), so
  under `signoff sim` both benches did run at the corner's supply: v(vdd) = 1.14 V in the slow run, and
  the slow figures are the same with the line removed (ctle_out_cm 0.8687 V, boost_db 8.878 dB,
  return_loss_db 25.13 dB with the line and without it). Run standalone (the deck with a header
  written by hand in front of it), the deck's own line would have set 1.2 V.
- Cause: a supply definition inside a bench deck, which the rules of the project forbid because of
  exactly this trap.
- Fix: both lines removed; both benches rerun at tt, slow and fast (`signoff sim signoff/lane.toml
  ctle|termination --corner X`). The decks now also load the CTLE with the real rx_tap1 (both rx_sum
  summers with their rx_idac DACs and both data latches) instead of the stand-in input pairs.
