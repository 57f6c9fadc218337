# rx_sa: a set-reset latch on the comparator's outputs made it remember its last decision

- Symptom: the first cut of rx_sa (StrongARM comparator, its two outputs straight into the inputs of a
  NAND set-reset latch) decided the same value at every edge: with +-5 mV alternating each clock period
  (810 ohm sources, tt, development deck outside the repository) the output stayed at 1, the
  comparator's on node winning every time.
- Cause: each NAND gate's input device (gate on the comparator output) has its drain on the latch's
  own output, whose level is the previous decision; its gate-drain (Miller) charge and the stacked
  node under it differ between the two sides, so the two comparator outputs carry different loads that
  depend on the latch's state. The regenerating pair sees that as an offset in favour of the last
  decision, larger than 5 mV.
- Fix: one inverter on each comparator output (both low in precharge, identical loads whatever the
  latch holds), then a NOR set-reset latch on the inverter outputs. The same deck then decided every
  +-1 mV trial right; benches/blk_sa.sp checks 1, 2, 5, 20, 50 and 200 mV, each after 200 mV of the
  other sign (sa_errors, sa_sens_mv).
