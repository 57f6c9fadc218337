# model: the block simulations repeated operating points and failed Newton attempts

- Symptom: the block simulations of one corner (model/blocksim.py, four decks) took 389 CPU s at tt
  (`build/venv/bin/python -m model.blocksim --corner tt --out FILE`, 2026-12-20: frontend 24.6,
  sum_dc 50.9, taps 108.5, latch 205.5 s), and every lane and model bench runs them. The parameter set
  kept no record of a deck run twice: when the latch vernier replanned, the second run's CPU time
  replaced the first's.
- Cause: work done twice or for nothing. The front-end deck found its operating point four times
  (`.op`, a 1 Hz `.ac` for the DC gains, the `.ac` grid, `.noise`), each after a plain Newton
  attempt of 100 iterations that always fails before gmin stepping finds it; the summer deck found
  17 operating points the same way (1,100 and 5,393 Newton iterations). The latch deck's operating
  point failed the plain attempt and both gmin stepping methods before source stepping found it
  (3,178 of its 16,570 iterations). The summer deck and the tap deck were two netlists that differ
  only in DC-free clock resistors and code sources, each loaded and parsed (about 3 s) on its own.
  A code-index `.dc` sweep in place of the 17 operating points was tried and was slower: every point
  failed the Newton iteration from the one before (the held latches' operating points) and fell
  back to gmin stepping.
- Fix: the front end runs one `.ac` from 0 Hz (its first point gives the DC gains; option
  keepopinfo keeps its operating point for the common modes) and `.noise`: two operating points.
  The summer and tap decks are one, benches/model_blocks/dfe.sp (operating points, `.dc`, then the
  tap transient). Option noopiter in the dfe deck goes to gmin stepping at once, gminsteps=0 with
  noopiter in the latch deck goes to source stepping at once (250 iterations). Env
  keeps the time of a deck run again as NAME_run2. At tt the parameter set is the same (largest
  differences: Wiener pulse 1e-7 V of 0.127 V, summer transfer 2e-9 V, latch sensitivity 4e-7 mV,
  apertures 1e-19 s, noise 4e-10 mV; tap, offset and threshold tables and clock delays equal to
  their printed digits) for 299 CPU s (frontend 21.2, dfe 138.9, latch 139.2 s; 350, 14,069 and
  13,642 Newton iterations), on a machine under load that also moves CPU times by up to 20 %.
- Second symptom: with noopiter in the front-end deck as well, the model bench on the extracted
  rx_tap1 (`signoff sim signoff/lane.toml model --corner tt`, 2026-12-20) gave another training:
  train_ui 29,400 (runs A / B / C 28,376 / 29,400 / 29,400) against 33,496 (24,280 / 33,496 / 29,400),
  phase 109 against 110, ber_log10 -190.23 against -189.30, the same tap, offset and threshold codes.
- Cause: there noopiter moved the front end's operating point within the solver's tolerance, and
  with it the pulse responses by up to 5.5 uV (4e-5 of the 132 mV peak) and the noise by 9e-6 of its
  value; the closed training loop (sign-sign LMS, bang-bang CDR) takes another path on so small a
  change. The train_ui figure therefore moves by some 4,000 UI with changes far below any accuracy of
  the model: it is one draw of the loop, not a margin.
- Fix: the front-end deck finds its operating points as before (no noopiter; it saved 1 to 2 CPU s).
