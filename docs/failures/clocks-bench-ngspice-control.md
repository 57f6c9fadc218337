# clocks: ngspice control-language traps met in the block benches

- Symptom: `let isnew = (qv > 0.8*v(vdd)[0])` stopped with 'RHS "(qv" invalid'; a word-error counter
  named `ne` gave 'RHS "ne + 1" invalid'; `let vt = @n.xdfe.$i.xmt...[vds]` in a foreach loop found no
  vector; `echo "dly_rise_c$p_ps"` printed an empty name.
- Cause: in a control line `>` redirects the output (use `gt`, `lt`); `ne`, `eq`, `gt`, `lt`, `ge`,
  `le`, `and`, `or`, `not` are operators; `$i.` and `$p_ps` are read as other variable names.
- Fix: comparisons with gt/lt inside let (plain `>` only inside `if`), no vector named after an
  operator, `{$i}` around every substituted name, and an @-vector built as a string first
  (`set va1 = "@n.xdfe.{$i}.xmt.nsg13_lv_nmos[vds]"`, then `let vt = $va1`).
