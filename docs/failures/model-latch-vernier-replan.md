# model: the latch deck's vernier missed the pseudo-CML data latch's transition

- Symptom: the lane bench at slow on the extracted rx_tap1 with the pseudo-CML rx_latch stopped in the
  block simulations: "latch: outcomes not separated by one shift (split 0 of 20, 0 out of order)". The
  c0 data latch decided 0 at every shift: the summer-output crossings came 16 to 141 ps after the
  clock, not -50 to +100 ps as planned, and the latch's transition (16 ps) lay at the lower end.
- Cause: the vernier is planned from prior delays. The summer's input-to-output delay on the extracted
  block is 76 ps (prior 40 ps), and the new latch moves the clock delays by up to 7 ps.
- Fix: model/blocksim.py plans on a summer delay of 75 ps, and when a vernier brackets no transition
  it runs the deck once more, planned on the clock and summer delays that the first run measured
  (the replanned delays are kept in the result). Rerun at slow: aperture c0 16.0 ps, c180 3.1 ps,
  edge 5.8 / 10.4 ps, clock delays 235 / 224 / 238 / 228 ps.
