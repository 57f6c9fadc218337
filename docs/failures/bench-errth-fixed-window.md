# The error threshold bench's fixed window: no flip, no figure, no failure

- Symptom: `signoff sim signoff/lane.toml blk_errth --corner tt` (and slow) printed none of the
  bench's figures: the error latch decided 0 at every step of its sweep (summer input 64 to 80.5 mV,
  a summer output of 50.5 to 65.9 mV at tt), and the run still ended without an error, so that
  nothing but the missing lines showed it (no row uses the bench).
- Cause: the sweep was a fixed window of 1.5 mV steps placed around the decision level that the
  former latches had (about 65 mV at tt, failure note "error sampler decides above its threshold
  code"); with the pseudo-CML latches the level moved to about 76 mV at tt, outside it. The deck
  printed its figures only when a flip was found and otherwise said nothing.
- Fix: benches/blk_errth.sp searches by bisection over -400..+400 mV at the summer input (beyond the
  summer's output limit, so that every level the threshold DAC can set lies inside), 13 trials to a
  0.1 mV bracket, each trial after a data 0 as before; every read and edge is checked, and a missing
  flip (no 0 or no 1 among the trials) or a failed check prints "blk_errth.sp: VOID ...", no figure,
  and ends in a deliberately failed measure used by the next line, an ngspice error that voids the
  run. The static threshold comes from the same deck's .op, so the excess is printed (err_excess_mv).
  The void path was run once in a development copy with the window moved below the flip (an ngspice
  "Error: measure err_void ... out of interval" followed).
