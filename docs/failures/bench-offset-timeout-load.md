# offset bench: a sample timed out on a loaded machine

- Symptom: in a `signoff run signoff/lane.toml --only spec -j 3` beside other simulations (2026-12-19),
  the offset bench's tenth mismatch sample at tt had not finished after its 5-minute time-out, so the
  row offset_residual could not run and offset_untrimmed was not measured.
- Cause: the bench's time-out (`minutes` in signoff/benches/offset.toml) left little room over its
  unloaded run time (about 1.5 CPU minutes a sample) when more simulations than cores shared the machine.
- Fix: `minutes = 12` for the offset bench; the bench itself is unchanged. In the whole CI run that
  followed (8 cores, the lane and lane18 benches and the flow beside it) every sample finished.
