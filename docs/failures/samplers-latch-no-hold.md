# rx_latch: decision decays while clk is high

- Symptom: first cut (tail 3 units, cross-coupled pair 3u/0.13u, 1 kohm loads): with 5 mV at the input the
  held differential output shrank during the hold phase (0.09 V after a 200 mV input, 4 mV after 5 mV) instead
  of regenerating to full swing.
- Cause: the cross-coupled pair's loop gain gm*R was below 1. With a 0.3 V swing per side, gm*R = (gm/Id) x
  0.15 V at balance, and a narrow pair at 25-50 uA/um with its source near 0.5 V reaches gm/Id of only 8-10 in
  SG13G2; the track pair's gain was below 1 for the same reason.
- Fix: cross-coupled pair 20u/0.13u ng=8 (about 12 uA/um, gm/Id about 12, gm*R about 1.8), track pair 8u,
  tail 6 units with rppd loads sized for 0.3 V at the tail's real current. Checked with
  build/work/samplers/latch_tb.py and char_latch.py (tt, ss, ff).
