# rx_sa: the first cut's input pair still cost the eye 3.2 / 4.0 % (tt / slow) through its channel charge

- Symptom: with rx_sa (first cut: input pair 6u/0.25u, dummies 3u/0.25u) as edge and error samplers,
  bench kick read eye_loss_pct 3.17 / 4.04 / 2.49 % at tt / slow / fast (row kick_loss: at most 3 %;
  `signoff sim signoff/lane.toml kick --corner X`, extracted rx_tap1, 2026-12-20), against 6.84 /
  16.27 / 4.31 % with the pseudo-CML samplers.
- Cause: while the clock is low the comparator's tail is off and its pair has no channel; when the tail
  turns on, each input device forms a channel whose charge, Cox W L (Vin - Vtail - Vt), comes from its
  input: a differential dip in proportion to the summer's output (benches/blk_sa.sp: 31 mV at 200 mV
  in, tt, first cut), which the summer's load recovers from with its own time constant, not fully by
  the data instant 0.5 UI later. The dummies do not cancel it (their channel charge has the same
  sign). Runs of the kick deck at slow with the samplers' clocks held in copies of rx_dfe, and with the
  pair changed in a copy of the cell's netlist (development runs, 2026-12-20): all samplers clocked
  4.04 % (even summer) / 3.68 % (odd); error sampler held 3.84 / 3.37; edge samplers held 2.49 /
  1.76; all three held 2.16 / 1.87 (the data latches' and flip-flops' own share); no dummies 4.14 /
  3.43; dummies 1.5u 4.11 / 3.42; pair 4u/0.25u with 2u dummies 3.30 / 2.69; pair 2u/0.5u with 1u
  dummies 3.38 / 3.18; pair 4u/0.18u with 2u/0.18u dummies 2.92 / 2.11. (A pair of 3u/0.25u, ng=1,
  stopped on "timestep too small" at rx_bias's iref at 17 ns; not pursued.) The edge samplers carry
  the loss, in proportion to the pair's gate area; the dummies help a little at the cut's sizes.
- Fix: pair 4u/0.18u (ng=2) and dummies 2u/0.18u: gate area 0.72 um2 a device, pair offset sigma
  6.5 mV from the kit's figure (4.5 mV before). The figures of the cell as drawn are in its header and
  in spice/rx_dfe.sp. What is left at slow is mostly the data latches' own share (2.16 % with every
  rx_sa held).
