# The offset bench on the data phases' clock buffer: two fast samples stopped

- Symptom: benches/offset.sp with its c0 and c180 buffers changed from rx_clkbuf to the lane's
  data-phase buffer rx_clkbuf_d (CI run of 3b66d89, 2026-12-20): at fast, samples 1 and 8 stopped with
  "doAnalyses: TRAN: Timestep too small; time = 9.16645e-09 (9.82951e-09), timestep = 5e-23: trouble
  with node iref", so row offset_residual had no value at fast and the sign-off failed; the other 28
  samples ran (residual at most 1.92 mV at slow in a development run of seeds 1-3).
- Cause: not established. The stop lies in the first search steps, at the node that the bench's 100 uA
  source drives into rx_bias; the deck runs KLU with trtol 14 and noopiter (its header), and
  rx_clkbuf_d's slower second stage changes the clock edges that the latches and muxes see.
- Fix: the bench keeps rx_clkbuf (all 30 samples ran with the lean data latch: residual at most 1.80 /
  3.29 / 2.60 mV at tt / slow / fast, `signoff sim signoff/lane.toml offset --corner C --samples 10`,
  2026-12-20); moving it to the lane's buffer needs the stop understood first (signoff/pending,
  find-offset-clock-buffers).
