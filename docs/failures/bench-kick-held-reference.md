# Kick bench: the held reference was a lighter load and was read at the other run's instants

- Symptom: row kick_loss compared rx_dfe with its samplers clocked against the same deck with every
  clock held low, both eyes read at the clocked run's sampling instants. With its clock held, rx_sa
  rests in precharge: 6.92 fF an input at slow against 10.63 fF on average clocked (run 0 of the
  present benches/kick.sp, `signoff sim signoff/lane.toml kick --corner slow`, 2026-12-20). The held
  reference was thus the lighter load, so its eye was larger for a reason other than kick, and the
  eye was read where the other run sampled, not where each eye is widest.
- Cause: a held sampler is not the clocked sampler without its kick: its input capacitance depends on
  its phase (rx_sa: the input pair's gates see a floating tail and precharged drains in precharge,
  a conducting pair once it decides; the data latch tracking differs from the latch clocked,
  17.90 against 17.06 fF at slow for the former latch, 16.53 against 16.35 fF for the lean one).
- Fix: the reference is rx_dfe_kref (benches/kick_ref.sp, written from spice/rx_dfe.sp by
  benches/kick_ref.py): rx_dfe held, plus one kit MOS capacitor (sg13_lv_nmos gate, L = 1 um) on each
  sampler input net, sized in the deck's own first run from standalone clocked and held copies of
  rx_sa and rx_latch, so that every net carries the clocked samplers' average input capacitance; no
  ideal buffer. Both runs' eyes are read at the lane's instants and at each run's own centre, and the
  largest of the four losses is eye_loss_pct. At slow: 2.70 % with the former data latch, 2.38 % with
  the lean data latch (both with the present rx_sa; 2.39 % with the former rx_sa and the lean latch;
  the former deck gave 2.86 % with the former rx_sa and the former latch).
  The own-centre reading was the worse in every run so far; the centres lie 4 to 7 ps before the
  clock crossings in both runs.
