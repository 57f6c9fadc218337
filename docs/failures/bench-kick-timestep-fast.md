# The kick deck at 40 ps stopped at fast with the rx_sa samplers

- Symptom: benches/kick.sp at fast (`signoff sim signoff/lane.toml kick --corner fast`, 2026-12-20, rx_sa
  with its 4u/0.18u pair) stopped in the clocked run: "doAnalyses: TRAN: Timestep too small; time =
  5.25653e-08, timestep = 5e-23: trouble with node iref", about 0.14 ns after a c0 source edge (the
  buffered c0 rising: the even data latch, the error sampler and the c0 flip-flops switching). The
  same deck had run at tt and slow, and at all three corners with the first cut of rx_sa; a copy of
  rx_sa with a 3u/0.25u (ng=1) pair had stopped the same way at slow, 17 ns in (development run).
- Cause: not established. The named node (rx_bias's input, a diode-connected device) is not where the
  samplers switch; the step control failed at a sampling edge at the 40 ps maximum step.
- Fix: the deck's maximum step is 20 ps (both runs, every corner): the same fast deck at 20 ps ran
  through (development run of the signoff deck with only the step changed). The 20 ps step costs about
  1.3 times the CPU (bench header); the figures of spice/rx_dfe.sp and cells/rx_sa.sch are from 20 ps
  runs at every corner. A run at 40 ps with `.options method=gear` was started and stopped unfinished
  to free the core.
