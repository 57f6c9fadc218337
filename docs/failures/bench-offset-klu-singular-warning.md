# Offset bench: "singular matrix" in the operating point with KLU

- Symptom: with `.option klu`, each sample of `signoff sim signoff/lane.toml offset --corner C
  --samples 3` (seeds 1-3, extracted rx_tap1, 2026-12-20) printed a warning before "Starting
  dynamic gmin stepping". At tt and fast it read "Warning: singular matrix: check node
  xtap1.xlato_clkb", and at slow "... check node vbn4". The same decks with ngspice's default
  solver printed no such line.
- Cause: the operating point's first attempt, Newton iteration from the initial guess, fails at
  every corner with either solver. KLU reports the failure as a singular matrix at a node, while
  SPARSE 1.3 gives up on the same attempt without a message. After that, both solvers go on to
  dynamic gmin stepping, which converges. The bench reads no node inside rx_tap1, and the figures
  did not depend on the warning. A log check that counts "singular matrix" as a failure, as
  benches/lane.py's does for its own deck, would still fail these runs.
- Fix: `.option noopiter` beside `klu`, so that the operating point goes straight to dynamic gmin
  stepping. The runs of the same command with it printed no warning, and every read and figure
  was equal to all printed digits to those of the KLU runs without it (benches/offset.sp, "Cost").
