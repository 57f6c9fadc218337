# rx_c2c: input stage type, slow mirror turn-off and duty-cycle distortion

- Input stage: a PMOS-input pair cannot take a 1.05 V input CM at a 1.2 V supply (its gate must sit below
  about vdd - |Vgs| = 0.75 V), so the converter uses an NMOS pair with PMOS diode loads and mirrors.
- Symptom 1: with only the pull-up mirror scaled 2:1 (both PMOS mirrors 8u, NMOS mirror 2:1), the output's
  high pulses were 160 ps shorter than the bit (1333 ps) at 750 Mb/s.
  Cause: the pull-down path (PMOS mirror then NMOS mirror) carried 4x and the pull-up 2x the branch current.
  Fix: equal ratios on both paths (M5 2:1 from M3; M6 1:1 into M7, M8 2:1): distortion 1-17 ps.
- Symptom 2: 185-189 ps (tt) from input crossing to output with two inverters. Cause: node o slews slowly
  because each edge waits for one diode-connected load to turn off by its own decaying current. Extra tail
  current (40% more) gained only 15 ps, and a cross-coupled PMOS pair across the diodes made it 35-60 ps
  slower. Fix used: one output inverter instead of two (the input pair's gates swapped to keep the polarity):
  163-165 ps tt, 205-212 ps ss (build/work/samplers/c2c_tb.py).
