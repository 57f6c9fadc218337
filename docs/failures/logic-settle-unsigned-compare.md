# logic: the LMS settle rule never fired (unsigned comparison)

- Symptom: in the cocotb run around the link model the ADAPT state never ended: the taps and the
  threshold had stopped moving (window means within 1 LSB of each other, computed from the run's code
  trace), yet `settled` stayed low until the ADAPT time-out.
- Cause: rx_lms compared a signed difference with `{l[15], l}` and `-{l[15], l}`. A concatenation is
  unsigned in SystemVerilog, so the whole comparison was made unsigned: every negative difference read
  as a huge number and every positive one failed the lower bound, so no code was ever "within" the
  tolerance.
- Fix: the bound is cast to a signed 17-bit value first (`ll = 17'(l)`, `l` signed) and the difference is
  formed from signed casts, so both comparisons are signed. Training then ended in DATA.
