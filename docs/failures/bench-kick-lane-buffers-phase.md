# The kick bench on the lane's clock buffers: its figure moves with the bench's clock-to-data phase

- Symptom: with the data phases' clock delay in rx_clk (rx_clkbuf_d on c0 c180, rx_clkbuf_h on c90 c270)
  the kick bench, its four rx_clkbuf swapped for the lane's buffers in a development copy
  (benches/kick.sp, `signoff sim signoff/lane.toml kick --corner C`, extracted rx_tap1 with the lean
  data latch, 2026-12-20), read 3.50 % at slow (row kick_loss at most 3 %; 2.38 % with rx_clkbuf): the
  buffered c0 crossing came about 63 ps later, and both eyes' largest heights lay 70 ps before the
  instants; at the instants the loss was 2.39 %. With c0's EMF moved 60 ps earlier (t50 = 0.56 UI in
  place of 0.65) the instants lay within 10 ps of the eyes' largest heights at slow and the bench read
  2.40 / 2.31 / 3.29 % at slow / tt / fast (at the instants 2.28 / 1.32 / 1.17 %); at fast the
  reference eye's top is flat and its largest height lies 120 ps after the instants, where the clocked
  eye is lower.
- Cause: the bench's clock-to-data phase is a fixed choice (c0's EMF at 0.65 UI, chosen so that no
  reading falls on the eye's rising edge: "a negative eye loss from sampling on the eye's rising
  edge"), not where the lane's CDR puts the sampling instants (the edge instants on the data
  crossings), and the own-centre reading takes each eye's largest height anywhere within +-0.5 UI,
  which on these flat-topped eyes (taps at 0, +-100 mV in) moves by up to 120 ps with the phase: the
  loss then compares the clocked eye with the reference eye at instants far from where the lane
  samples.
- Fix: none yet. The committed bench keeps rx_clkbuf and its phase (its figures are the cells' with
  those clocks, not established for the lane's buffers: signoff/pending, find-kick-clock-buffers).
  Next: set the bench's phase from the lane's own lock (the clocked run's edge instants on the summer
  crossings, as the CDR does) and bound the own-centre search to the lane's sampling window, then run
  it on the lane's buffers at every corner.
