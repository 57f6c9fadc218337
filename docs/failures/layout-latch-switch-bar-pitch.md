# tap1_latch: three switch-row bars on a 2 um switch

- Symptom: a latch candidate whose tail is a series pair of 2 um switches (st, the inner node sm and vss
  on the same devices): the script stopped with "no room for the switch-row bar of vss"; with 0.3 um
  bars at 0.51 um pitch, KLayout then reported M3.e (Metal3 lines wider than 0.195 um with more than
  1 um of parallel run need 0.24 um, not 0.21).
- Cause: the switch row's Metal3 bars were 0.4 um wide at 0.7 um pitch, which leaves room for two bars on
  a 2 um finger, and the first narrower pitch ignored M3.e.
- Fix: the widest net (vss, which also reaches the tie at the left edge) takes a 0.4 um bar at the foot of
  the stripes; the others take 0.3 um bars, 0.24 um apart (three bars fit a 2 um finger).
