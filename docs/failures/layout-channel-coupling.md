# rx_tap1: cross connections coupled into the summer outputs in a shared channel

- Symptom: first whole block (summers in a bottom row, latches stacked above them, all eight loop nets
  on Metal4 tracks in one centre channel): Magic extracted 7.3 fF between lop and sen, 5.3 fF between len
  and son and 4.3 fF between lon and lep; each cross connection was 31-35 um long and each summer output
  23-27 um to its latch.
- Cause: the tap-one data of one phase and the other phase's summer output ran side by side at 0.7 um
  pitch for about 25 um, because the stacked floorplan put 25 um of height between the latch pins and
  the summer pins and one channel served all of them.
- Fix: first vss tracks between the pairs (couplings below 1.1 fF outside the summer cell, channel
  11.6 um wide, cross connections 35-39 um); then the floorplan changed to summers outside and latches
  beside them at the height of the tap-one pins: cross connections 29.2 um each, summer outputs
  10.3-12.8 um, couplings between the loop nets of different pairs at most 1.5 fF (inside tap1_sum
  mostly), and the p and n loads of each pair within 0.7 fF (lep 26.8, len 26.1, lop 26.5, lon 27.0 fF
  of wiring in Magic's extraction, with the latch drawn then).
