# clocks: rx_dff with single-transistor switches on clk alone writes no 0 into its master

- Symptom: a 12-transistor static flip-flop without a clock inverter (pfet switch on clk into the
  master, nfet switch on clk into the slave, each latch kept by a weak inverter 0.15/0.4-0.5 um, or
  in a second cut by a feedback switch of the other type) captured no 0. With d low and clk low the
  master node stayed at 0.66-0.70 V at tt (0.55-0.60 V after 1.3 ns in the second cut, then pushed
  to 0.77 V by the clk edge), above the threshold of its inverter, and the cell latched a 1
  (a development bench of the flip-flop, not committed; tt, ss, ff).
- Cause: a pfet passes a low only down to about its threshold with body effect, and its current
  collapses on the way: with 1 uA still flowing (the keeper, or the node still discharging) the passed
  level is 0.54 V at tt, 0.55 V at ss 105 C and 0.63 V at ss -40 C (0.37-0.51 V only at 10 nA, long
  after the edge); an nfet passing a high gives 0.68 / 0.62 / 0.54 V. The switching point of even a
  strongly skewed inverter (nfet 0.15 um / pfet 1 um) is 0.60-0.70 V over the corners, so the write
  has no margin at 1.2 V, and a keeper strong enough to hold the node pushes the level up further.
- Fix: full transmission gates, so the cell makes the complement clock with one local inverter
  (clk -> ckb); master and slave are dynamic (no keepers), which keeps the cell at 12 transistors.
  The storage is checked for leakage in benches/clk_dff.sp (d held opposite to the stored value,
  2 us for the slave, then 2 us for the master): q stays right at tt, slow (105 C) and fast; at
  fast and 105 C (the leakiest point, not a sign-off corner) the master loses its 1 after 1427 ns,
  535 times the 2.667 ns half period of ckd.
