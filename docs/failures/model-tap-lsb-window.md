# model: tap DAC codes 1 and 2 read short of their steps (windows too short)

- Symptom: with 1.2 ns code windows the tap deck read 1.19 mV for tap-1 code 1 and 0.07 mV for tap-2
  code 1 against 2.50 and 1.20 mV once settled (tt, the rx_idac whose bits cut off their unit sinks
  when 0). With 4 ns windows and the rx_idac that steers a bit's unit current to its dump node when
  0, code 1 read 0.85 mV (tap 1) and 0.19 mV (tap 2) at tt, and 0.19 and -0.03 mV at slow, against
  1.11 and 0.55 mV at tt with 10 ns windows.
- Cause: after a code change the DAC's smallest units (under 1 uA each) charge their switch and
  common nodes alone, which takes several nanoseconds; the larger codes settle within 4 ns (code 4
  and up within 0.1 mV). The lane holds its codes for many words, so the settled value is the one
  the model needs.
- A second cause: the code-0 reference after a DAC's list recovers slowly from the largest code (31
  or 63): after 4 ns it still sat 0.18 mV (tap 1) below its final value, and the next DAC's steps
  read that much short.
- Fix: the tap deck (benches/model_blocks/taps.sp, model/blocksim.py) gives codes 1 and 2 windows of
  14 ns, the code-0 reference after each list 20 ns and the other codes 4 ns; the references before
  and after each DAC's list give its zero and their drift (recorded in each parameter set's
  sources.checks as `tN_ref_drift_mv`: 0.04 mV or less at tt). At tt tap-1 code 1 now reads 1.126 mV
  and tap-2 code 1 0.561 mV (68.7 and 17.2 mV at codes 63 and 31), within 0.01 mV (code 1) and 0.4 mV
  (full scale) of benches/blk_dac.sp.
