# Offset bench: a shorter edge search moved the code-0 edges by up to 0.8 mV

- Symptom: a trial form of benches/offset.sp's edge search, meant to use fewer evaluations (a
  bisection after any interpolated probe that did not halve the bracket, a 0.5 mV first widening
  step from the code-0 guesses, twice the step after a first probe reading above 100 mV without a
  flip, the nominal LSB for the odd path's code-0 guesses when the even code is small), run by
  ngspice on the run deck of `signoff sim signoff/lane.toml offset --corner slow --samples 3`
  (seed 1, extracted rx_tap1, 2026-12-20), used 67 evaluations and 6 presets in the same 90.97 ns
  (the bench: 64 and 9), so it saved nothing, and moved the edges: even path, code 0, up edge
  -10.09 -> -10.91 mV; odd path, code 0, up -8.67 -> -9.03 mV, down -12.18 -> -12.65 mV
  (untrimmed_odd_mv -12.18 -> -12.65, untrimmed_mid_even_mv -12.39 -> -12.82); the trimmed edges
  within 0.23 mV, the codes the same (the search phase is unchanged).
- Cause: the data latch's decision memory depends on how strong its previous decision was, not
  only on its sign. In the trial the even path at code 0 decided 1 at -10.38 and -10.88 mV each
  time after a weak 0 (latch output -1.2 and -4.3 mV at the read), and 0 at up to -10.93 mV after
  stronger 0s (a preset, or reads of about -20 mV); in the bench's own run it decided 0 at -10.12 mV
  after a preset and 1 at -10.05 mV after a read of -6.8 mV. Probes near an edge leave weak
  decisions behind them, so changing the order of the probes changes which probes follow weak
  decisions, and an edge moves by up to about 0.8 mV. This is more than the 0.2-0.4 mV stated in
  the bench's header as its repeatability. Interpolation does not help either: near an edge the
  latch output at the read does not vary smoothly with the input. On the side where the decision
  changes it jumps to about 100 mV, and on the other side it stays at a few to 20 mV. The
  interpolated probes land on the wrong side, and the bisection fallback used as many probes as it
  saved.
- Fix: the trial was not kept. The bench keeps its search, and its cost is cut by the linear solver
  alone (KLU, header "Cost"). A search that takes fewer evaluations can be shown to give the same
  figures only once the edges are defined independently of the probe history, for example with
  every probe following a decision of a stated strength. That is not done.
