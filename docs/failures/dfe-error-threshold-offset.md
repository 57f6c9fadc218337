# dfe-error-threshold-offset: error sampler decides about 8 mV above its threshold code

- Symptom: in the rx_dfe PRBS bench at tt (build/work/dfe/bench.py, errcheck.py), the error sampler's
  decisions are best explained by a threshold of 54.9 mV for th = 16 and 37.6 mV for th = 10, where the
  DAC gives 2.92 mV/LSB at the error latch (46.7 and 29.2 mV): a constant excess of about 8 mV.
  With the scratch latch-output stages used before, the excess was 2 mV.
- Cause: not established. Not checked yet: the error latch's memory of its previous decision (it sees
  mostly large negative inputs), and the 1.48 kohm threshold resistor with the latch input capacitance
  (error path -3 dB at 1.58 GHz against 2.09 GHz at the summer output).
- Fix: none yet. The LMS loop adapts th around it; the eye height read from the th code is then about
  3 LSB low at tt.
