# Offset bench: "singular matrix" in the operating point with KLU at fast

- Symptom: with `.option klu`, each sample of `signoff sim signoff/lane.toml offset --corner fast
  --samples 3` (seeds 1-3, extracted rx_tap1, 2026-12-20) printed "Warning: singular matrix: check
  node xtap1.xlato_clkb" before "Starting dynamic gmin stepping". Runs at slow and tt printed no such
  line.
- Cause: the operating point's first attempt, Newton iteration from the initial guess, fails at
  fast (-40 C) with either solver. KLU reports the failure as a singular matrix at a node inside
  rx_tap1, while SPARSE 1.3 gives up on the same attempt without a message. After it both solvers
  go on to dynamic gmin stepping, which converges (the logs of the same decks with and without the
  option line).
- Fix: none needed in the deck. The bench reads no node inside rx_tap1, and its checks and figures
  do not depend on the warning. The figures at fast with KLU are compared against the same decks
  without the option line in the header of benches/offset.sp ("Cost"). A log check that counted
  "singular matrix" as a failure, as benches/lane.py's does for its own deck, would fail these
  runs. signoff sim did not: it printed both rows.
