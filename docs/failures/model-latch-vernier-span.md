# model: latch aperture and clock delays depended on the vernier's span

- Symptom: the first latch deck (16 cycles, summer-output crossings planned -100 to +150 ps from the
  clocks) gave a data-latch aperture of +20.9 ps and an edge-latch aperture of -3.9 ps at tt, and
  clock delays 1.8 to 6.4 ps longer than the whole lane's (benches/model_blocks/lane_step.sp, tt:
  c0 172.4, c90 166.3, c180 175.3, c270 169.6 ps); one edge sample was out of order.
- Cause not established. With the wide span neighbouring crossings came as close as 0.29 UI, so the
  slope at a crossing varied by a factor of 2 and the latches tracked large inputs just before some
  decisions; the data latches (rising crossings) and the edge latches (falling ones) are read with
  one polarity each, so their apertures cannot be told from a latch offset in this deck.
- Fix: 20 cycles over -50 to +100 ps (an odd stride coprime with the sample count, neighbours at
  least 0.4 UI apart). At tt both apertures are then -2.8 and -2.9 ps with every sample in order, and
  the clock delays (c0 172.4, c90 165.0, c180 174.9, c270 167.7 ps) lie within 1.9 ps of the lane's.
