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
