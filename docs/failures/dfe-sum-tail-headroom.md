# dfe-sum-tail-headroom: rx_sum input tail out of saturation

- Symptom: with the input pair at 4u/0.13u ng=2 and a 4-unit tail (400 uA), the tail node `tail0` sat at
  0.25 V at tt and the pair carried 358 uA instead of about 370-400 uA (tt op, build/work/dfe/tb_sum.sp).
- Cause: at 0.95 V input CM the 4 um pair needs Vgs = 0.70 V at 180 uA per side, which leaves the
  4u/0.5u tail unit too little drain voltage.
- Fix: input pair 6u/0.13u ng=2 (Vgs lower, tail0 0.29 V, 370 uA) and the load lowered from 790 to
  695 ohm so that the gain stays about 1 (measured 1.028).
