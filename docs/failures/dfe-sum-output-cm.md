# dfe-sum-output-cm: rx_sum output common mode too high

- Symptom: summer output CM 1.03-1.07 V at zero and typical tap codes, above the 0.85-0.95 V that the
  samplers are designed for (tt op, build/work/dfe/tb_sum.sp).
- Cause: with a linear gain gm*R of 1 the input pair's own drop is Id*R = 1/(gm/Id), about 0.13 V; only
  the tap and offset currents add to it, and they depend on the codes.
- Fix: one unit (100 uA, vbn) of constant bleed current into each output (MBP/MBN): CM 1.00 V with all
  codes 0, 0.96 V at the tt codes, 0.92 V at tap-1 code 63.
- Still open: the CM moves with the codes (about -0.35 mV per uA of DAC current summed over one side);
  the error sampler's threshold DAC and its compensation cell lower the even summer's CM by I*695 ohm.
- Later: the threshold part is closed (failure note "threshold code clipped at 63, and the summer's
  common mode moved with it": constant-total threshold current, common mode +1 mV from th 0 to 63).
  The bleeds are gone in the degenerated summer (failure note "the summer limited at the data level");
  tap 1 and the offset still lower the output CM by 37 mV each at full scale (benches/blk_dac.sp, tt).
