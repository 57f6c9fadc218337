# dfe-error-threshold-offset: error sampler decides above its threshold code

- Symptom: in the first rx_dfe PRBS bench at tt the error sampler's decisions were best explained by a
  threshold about 8 mV above the DAC's static threshold (54.9 mV for th = 16 against 46.7 mV). With the
  present cells, benches/blk_errth.sp (the whole rx_dfe; alternately -120 mV, a data 0, and a data 1
  stepped through the threshold, as the error sampler sees in data mode; th = 16) puts the flip at a
  summer output of 68.8 / 63.7 / 71.8 mV (tt / slow / fast) against the static 62.4 / 57.5 / 65.5 mV of
  benches/blk_dac.sp (dac_th_16_mv): +6.4 / +6.1 / +6.4 mV. Of that, the error latch itself needs
  +3.7 / +4.3 / +3.4 mV at its own input thp - thn at the clock edge (err_latch_in_mv), and the DAC
  path's shift at the instant exceeds its static value by +2.7 / +1.9 / +3.0 mV (err_static_mv).
- Tried (development runs at tt of a smaller deck: the even summer with its DACs, the data, c270 edge
  and error latches and their rx_mux slaves, the same input pattern):
  (1) the data latch's kickback at the error latch's sampling edge, the first suspect: with the data
  latch's clock held low (tracking, no edge) the flip point moves by 0.7 mV, towards more excess: not
  the cause. (2) Memory of the previous large negative input: with the previous input also at the
  threshold the error latch still needs about +2 mV: not the input's history. (3) Unequal capacitance
  on thp (the sinking DAC's switch node) and thn: dummy DAC cells mirroring it on the other side change
  nothing. (4) The error latch's FF1 slave (rx_mux xser, sel = c0, the latch's own clock): with the
  slave's select held (its a pair never switching) the error latch flips at thp - thn = -0.9 mV
  instead of +4.5 mV, i.e. 5.4 mV of the excess goes; 40 fF more on the latch outputs removes 1 mV.
- Cause: the FF1 slave's a pair, whose gates are the latch outputs, turns on at the same edge at which
  the latch decides, while the slave's outputs still hold the previous bit; its turn-on kicks the latch
  outputs toward the previous decision during the decision (the hysteresis that the offset bench found
  in the data paths: failure note "the data latch favours its previous decision"). In data mode the
  error sampler's previous decision is mostly 0 (every data 0 and most data 1 lie below the
  threshold), so it needs more input for a 1. A smaller remainder (about +1.5 to +2.5 mV at tt)
  is the DAC path's: the decision-dependent kick charge of the error latch flows through the 2.7 kohm
  threshold resistors (err_static_mv above dac_th_16_mv).
- Fix (cells/rx_mux.sch, the fix of failure note "the data latch favours its previous decision"): a
  cross-coupled dummy pair carrying no current in every rx_mux (MNA1 gate ap, drain and source on outp;
  MNA2 gate an, drain and source on outn; nfet 4u/0.13u ng=2, half the a pair) puts the a pair's
  gate-drain charge back with the opposite sign, so the slave's turn-on no longer kicks the latch toward
  its previous decision. benches/blk_errth.sp (th = 16), tt / slow / fast: err_flip_mv 64.7 / 58.4 /
  67.6 mV (was 68.8 / 63.7 / 71.8), against the static 62.4 / 57.5 / 65.5 mV of benches/blk_dac.sp:
  +2.3 / +0.9 / +2.1 mV (was +6.4 / +6.1 / +6.4); err_latch_in_mv -0.5 / -1.0 / -0.9 mV (was +3.7 /
  +4.3 / +3.4). What is left is the DAC path's share (err_static_mv 65.2 / 59.5 / 68.4 mV, 2 to 3 mV
  above the static threshold): the error latch's decision-dependent kick charge through the 2.7 kohm
  threshold resistors, not addressed; the LMS loop adapts th around it (about half a th step).

## With the pseudo-CML latches (2026-12-20)

- Symptom: benches/blk_errth.sp printed no figure at tt or slow: its fixed sweep (summer input 64 to
  80.5 mV after -120 mV, th = 16) reached a summer output of 50.5 to 65.9 mV at tt, and the error
  latch decided 0 at every step (`signoff sim signoff/lane.toml blk_errth --corner tt`); the
  decision level had moved above the window since the pseudo-CML latches came in (failure note
  "the pseudo-CML latches kick back onto the summer outputs"). Bench side: failure note "the error
  threshold bench's fixed window".
- Measured with the search bench (benches/blk_errth.sp, bisection over -400..+400 mV, th = 16; whole
  rx_dfe with the extracted rx_tap1, `signoff sim signoff/lane.toml blk_errth --corner X`,
  2026-12-20), tt / slow / fast: static threshold (err_th_dc_mv, .op) 62.61 / 57.58 / 65.91 mV;
  decision level (err_flip_mv) 75.62 / 63.79 / 78.71 mV; excess (err_excess_mv) +13.0 / +6.2 /
  +12.8 mV. Of that, the error latch needs +0.07 / -1.92 / +1.17 mV at its own input thp - thn
  at the buffered c0 edge (err_latch_in_mv), and the threshold path's shift at that instant is 75.55
  / 65.71 / 77.54 mV (err_static_mv), 12.9 / 8.1 / 11.6 mV above its static value: the excess
  is the threshold path's, not the latch's offset, not the slave's hysteresis (which showed in
  err_latch_in_mv before the slave neutralisation).
- Development runs at tt (the blk_errth deck with a fixed input: three pairs of a data 0 at -120 mV
  and a data 1 of 75.6 mV at the input, waveforms read at each buffered c0 edge; the extracted
  rx_tap1 of the sign-off run's netlist, 2026-12-20; development copies under build/, not
  committed):
  (1) as in the bench: x - h at the edge is 75.2 mV after the 0 -> 1 transition (+12.6 over the
  static 62.6 mV), 56.4 mV after the 1 -> 0 transition (-6.2), 62.6 mV after a 0 with no transition;
  (2) the error latch's clock held low (it tracks, never decides or kicks): 72.2 mV (+9.6) after
  0 -> 1, 53.8 mV (-8.8) after 1 -> 0, 60.5 mV (-2.1) with no transition.
- Cause: (a) about +9.5 mV: the threshold path lags the summer output. thp and thn follow sep and sen
  through the 2.7 kohm threshold resistors into the capacitance on thp and thn (the error latch's
  12u input pair, the 10 fF wire, the threshold DACs' output switches), so 1 UI after a data 0 -> 1
  step at the summer output (about 175 mV) thp - thn is still short of sep - sen - I x 2.7 kohm; the
  sign turns with the direction of the transition (run 2). Which capacitance dominates is not
  separated. (b) about +3 mV: the error latch's own decision-dependent kick (its release after a 0
  decision) through the same resistors, not yet decayed at the next edge (run 1 against run 2). In
  data mode the error sampler's data-1 samples mostly follow a lower level, so both act as a higher
  threshold. The LMS loop trains th around it; the excess is a shift of the threshold's scale, not an
  error of the data path.
- Not changed: the error sampler is redesigned with the samplers. What would bring it to 2 mV: to
  first order the lag scales with the threshold path's time constant (2.7 kohm times the capacitance
  on thp and thn) and the kick's residue with the same resistance, so a threshold path about six
  times faster at the same threshold step (less capacitance on thp/thn: a smaller error-latch input
  pair, the DAC's output switches kept off thp/thn by a cascode, or a buffer between the resistors
  and the latch), or the threshold applied inside the error latch (an offset current in the latch,
  with no resistor in front of it), would take both parts to about 2 mV or less. Not tried.
