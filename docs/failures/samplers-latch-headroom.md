# rx_latch: tail current below its nominal value at the summer's common mode

- Symptom: with inputs at 0.9 V CM the tail node sat at 0.18-0.24 V during tracking, the latch drew about 80%
  of N x 100 uA, and the output low level came out 60-80 mV above vdd - 0.3 V.
- Cause: the track pair's source sits at the input CM minus a Vgs of 0.6-0.65 V (body effect at a source of
  0.3 V), and the steering switch takes a further 50-60 mV; the unit tail device needs about 0.3 V for 91% of
  its current (dc sweep in build/work/samplers/op_tt.sp).
- Fix: a wider track pair (lower Vgs), steering switches with the gate at full vdd, and the load resistors
  sized for the measured current (about 540 uA from 6 units), so that the held swing is 0.30-0.31 V per side.
  The hold-phase tail is at 0.35 V. The input CM range 0.85-0.95 V was checked at tt and ss.
