# {vdd} inside a .control block is the node vector, not the parameter (benches/blk_sa.sp)

- Symptom: the first run of benches/blk_sa.sp counted all 26 decisions wrong although the output
  waveform held the right values; `print` showed the decision vector still at its initial contents.
- Cause: inside `.control`, `{vdd}` is not replaced by the deck's parameter: `let half = {vdd}/2` took the
  node voltage vector v(vdd) of the transient, one value a time point. A `meas` against `half` uses
  its first element and works, but `let x[k] = (dq - half)/half` then has a vector on the right and
  the indexed assignment does nothing, silently. (A second trap met on the way: `compose v values 1 -1`
  parses `1 -1` as one expression, 0; the values need parentheses.)
- Fix: the deck reads the supply as a scalar, `let vsup = v(vdd)[0]`, and derives every threshold from
  it; the sign list is composed with each value in parentheses. Each figure is printed only when every
  measure it needs ran.
