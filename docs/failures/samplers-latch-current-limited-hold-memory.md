# rx_latch with a current-limited hold: 16-20 mV of decision memory in the offset bench

- Tried: the data latch rx_latch with a tail MT (72u/0.3u, 18 fingers of 4 um, on vbn, rx_bias unit B's
  bias) in series with its hold switches MSR1 || MSR2, and rppd loads of 1u x 3.8u (about 1 kohm) in
  place of 1u x 1.9u, so that the hold current is set by the bias and the held swing falls to what the
  tap-one pairs and the FF1 slave need (the held low then about 0.2 V below the input common mode, the
  input pair off in hold); dummies at the ends of its matched rows, drawn in layout/rx_tap1_latch.tcl.
  Its own benches (2026-12-20, tt / slow / fast): held swing 0.453 / 0.441 / 0.436 V and 0.458 / 0.376 /
  0.539 mA a latch (benches/blk_latch.sp, schematic; 0.79 / 0.75 / 0.79 V and 1.10 / 0.82 / 1.37 mA as
  drawn now); kick_loss 1.63 / 2.92 / 1.03 % (benches/kick.sp, extracted); tap1_loop 0.238 / 0.406 /
  0.148 UI (benches/tap1.py, extracted); DRC 0, LVS match.
- Symptom 1: the lane bench stopped in the model's latch deck (model/blocksim.py): "latch: outcomes not
  separated by one shift (split 0 of 20, 0 out of order)": every data-latch outcome lay on one side of
  the vernier of summer-output crossings (-50 to +100 ps after the clocks). benches/blk_latch.sp puts
  the latch's window for 10 mV against 105 mV at -111.7 to +8.3 / -127.0 to +17.9 / -102.0 to +2.0 ps,
  centred about 50 ps before the clock (about 4-18 ps before with the present latch), 120 / 145 / 104
  ps wide against 55 / 67 / 47 ps: the 1 kohm loads double the track time constant. With the vernier
  moved to -125 to +75 ps (a development copy of model/blocksim.py; neighbouring crossings at least
  0.375 UI apart) the lane bench at tt passed the block simulations and the training (codes t1 t2 t3
  32 12 7, offe offo 1 -1, th 26, phase 105; model eye 181.5 mV) and ran its lane deck (10 ps step, default tolerances: the deck of that date): 0 errors in 264 bits, eye
  170.2 mV by 0.935 UI at the summer outputs (179.8 mV by 0.871 UI with the present latch in the CI run
  of c33e24f), 0 of 132 edge mismatches, model agreement 6.65 %, energy 6.693 pJ/bit (7.73 with the
  present latch; row energy_lean at most 7). Slow and fast were not run in the lane.
- Symptom 2: the offset bench (`signoff sim signoff/lane.toml offset --corner slow --samples 3`, seeds
  1-3, extracted rx_tap1 with this latch, 2026-12-20) gave residual_mv 14.88 / 9.50 / 19.27 mV (limit
  12; 3.67 / 5.43 / 6.01 mV with the present latch on the same seeds): the trimmed paths' hysteresis
  (up edge minus down edge) was 16.0 to 20.4 mV, the midpoints of the two edges 0.03 to 9.1 mV, and
  every search ended at a code of -1 to 3.
- Cause (likely, from a development run of the model's latch deck on the extracted block at tt): in
  track the outputs do not leave the held state: with the tail's drain node discharged to vss while
  the hold switches are off and the input pair's current limited by the series track switches, the
  previous decision stays on the outputs by about 60 mV through the track phase (lep - len -0.06 V for
  summer inputs of either sign), and the next decision follows it. The schematic rx_tap1 in the same
  deck followed its input. Not established: which of the tail's drain charge, the doubled load
  resistance and the extracted wiring carries most of it.
- Fix: none yet; the lane keeps the tail-less latch (energy_lean stays open in signoff/pending). A
  next attempt needs the held state erased within the track phase at every corner (the offset bench's
  hysteresis as its check) and a window that the model's latch deck brackets: for example the tail
  kept conducting through a steering pair in track (as in a CML latch), a precharge of its drain node,
  or smaller cross and input pairs that load the outputs less at the lower current.
- Followed up (development runs, 2026-12-20; schematic changes of that latch, not drawn: each variant's
  devices added unwired-in to the extracted rx_tap1 of the offset decks that signoff wrote, run by
  ngspice directly, so no signoff bench has judged them): the memory shows only with the extracted
  wiring (the same bench on the schematic rx_tap1 gave 1.0-2.3 mV of hysteresis at slow); neither the
  capacitance on the latch outputs nor that on its inner nodes alone carries it. The tail steered into
  the track path (8.8-21.5 mV) and a precharge of the cross pair's source node (7.2-15.3 mV) did not
  erase it; an equaliser across the outputs that conducts only in track (two mirrored series pairs of
  pmos 1.5u/0.13u, one device on clk and one on the delayed clock in each, the clocked device on outp in
  one pair and on outn in the other; a single pair gave a 5-10 mV systematic offset) gave hysteresis
  0.5-3.2 mV and residual 3.69 / 3.75 / 3.33 mV at slow (seeds 1-3), 1.02-1.71 mV at tt and 0.80-1.67
  mV at fast, kick 2.40 % at slow, held swing and current unchanged (blk_latch, schematic: 0.440 /
  0.453 V, 0.379 / 0.461 mA at slow / tt), its window narrowed to 71 / 51 ps inside the model deck's
  vernier, but a slower clock-to-output at small inputs (423 / 339 ps at 5 mV) and about 20 ps less
  hold time for the tap-one loop (latch_hold_ps -4.7 / -9.4 ps). Still to do before it can be used:
  the equaliser drawn, then DRC, LVS, the tap-one loop, kick at tt and fast, the offset and lane
  benches through signoff at every corner.
- How it ended (2026-12-20): the latch was rebuilt from this note and landed with two changes. rx_latch
  has no bias port, so a kit resistor sets the hold current in place of the tail on vbn: RT (rppd 1u x
  2.5u, about 0.7 kohm) between the cross pair's sources and the hold switches, with the 1 kohm loads
  (a 1.4 kohm RT held too little swing at slow: docs/failures/samplers-latch-tail-resistor-swing.md).
  The track-phase equaliser above was drawn, but at 1.5u it left 1.1-5.2 mV of hysteresis at slow in
  the offset bench through signoff on the extracted block; at 3u/0.13u it erases the memory
  (docs/failures/samplers-latch-equaliser-strength.md). With it, `signoff sim signoff/lane.toml offset
  --samples 3` (seeds 1-3, extracted rx_tap1): trimmed hysteresis +0.08 to +0.71 mV at slow, -0.38 to
  +0.14 mV at tt and -0.21 to -0.07 mV at fast; residual_mv at most 2.59 / 1.80 / 2.05 mV. The model's
  latch deck brackets the window with its vernier unchanged (-50 to +100 ps): data apertures c0 / c180
  -5.9 / -3.7 ps at tt. The lane at tt: 0 errors in 264 bits, energy 6.806 pJ/bit (row energy_lean
  met). `signoff run signoff/tap1.toml`: SIGNOFF PASS (tap1_loop 0.50 UI at slow), but the erase
  shortens the tap-one keep (hold margin 56.2 ps at tt, 26.9 ps at fast; signoff/pending,
  find-tap1-keep-equaliser). Further figures: the rx_latch header and layout/rx_tap1.tcl.
