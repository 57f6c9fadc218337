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
- Third symptom: in a CI run the block simulations still took about 8.5 CPU minutes a corner at tt
  (frontend 58, dfe 185, latch 264 s), and a sign-off run repeats them about 12 times. At tt
  (`signoff sim signoff/lane.toml model --corner tt`, 2026-12-20, `rusage all`): the dfe deck's
  transient had 4,409 time points over its 206.5 ns, about 95 % of them at its 50 ps maximum step,
  and 10,142 of the deck's 12,089 Newton iterations; the latch deck's transient 3,635 points over
  30.8 ns, 74 % at its 10 ps maximum step, 13,320 of its 13,570 iterations.
- Cause: the dfe transient reads settled levels (the end of each code window, the DAC nodes settling
  over nanoseconds), so its 50 ps cap only added points to flat stretches.
- Fix: the dfe transient's maximum step is 200 ps (model/blocksim.py TAPS_MAXSTEP_S). The same deck
  run alone at tt on the model bench's header and cells with only the maximum step changed: against
  20 ps (22,272 transient iterations) every tap table entry moved by at most 0.02 uV at 50 ps
  (10,142), 0.10 uV at 200 ps (3,917) and 5.0 uV at 500 ps (2,699; the reference windows' slow
  recovery from codes 31 and 63 is followed less closely); the DC tables are equal. The dfe deck's
  Newton iterations go from 12,089 to 5,864; its CPU time from 172 to 82 s in the model bench
  at tt (both on a machine under load; 167 and 67 s alone).
- Tried and not kept: the latch deck at a 20 ps maximum step (10,074 transient iterations against
  13,320, 135 s against 190 s alone at tt). Against a 5 ps reference (20,708 iterations) the clock
  delays moved by +1.4 to +1.9 ps (10 ps: +0.4 ps), the sensitivity from 2.12 to 1.59 mV
  (10 ps: 2.04 mV), the data-latch aperture from -7.9 to -9.5 ps (10 ps: -8.4 ps) and the edge
  aperture from 24.4 to 30.1 ps (10 ps: 28.3 ps, one c270 sample deciding the other way). The latch
  deck keeps the lane deck's 10 ps; its vernier steps each sampler's shift by about 7.6 ps, so its
  apertures move in such steps whenever one decision changes.
- Tried and not kept: the front end's `.noise` on 1,250 points instead of 2,500 (the same span):
  3.5 CPU s fewer (35.4 to 31.9 s), but the noise sigma moved by 7e-5 of its value, more than the
  9e-6 of the second symptom above (which, with its pulse changes, gave another training).
