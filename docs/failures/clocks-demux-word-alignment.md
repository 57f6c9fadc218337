# clocks: rx_demux4 shift registers on their own phase break word alignment

- Symptom: with each rx_demux4 shift register clocked by its own sampling phase and ckd rising
  about 0.36 ns after c0 (tt), the c90-clocked edge stream (eo) delivers the edge e(2k+1) that
  belongs to word position e7 only after ckd has loaded the word: eo lands one word late relative
  to the other four streams. The c0-clocked shift register (do) changes only 0.18 ns before the
  ckd edge that the same c0 edge launches (0.25 ns at ss), and a c90-clocked shift register
  changes only 120 ps (tt) and 38 ps (ss) after ckd, inside the 40 ps hold time of rx_dff at ss.
- Cause: ckd is derived from c0; the four phases put shift-register transitions 1/4 period apart,
  so at least one phase sits close to ckd, and the c90 stream's newest bit is sampled after it.
- Fix: rx_demux4 samples din with a retiming flip-flop on ck and clocks its 4-stage shift register
  on a second clock ckr (new port). The lane uses ckr = c180 or c270 only (de, er: c180/c180;
  ee: c270/c270; do: c0/c180; eo: c90/c270): all shift registers then change well away
  from ckd, and one ckd edge loads d0..d7, e0..e7, err0..err3 of the same word. benches/clk_demux.sp
  (rx_clk and the five rx_demux4 as in the lane, streams 100 to 500 ps after their phase): all five
  words in one alignment and no wrong bit at tt, slow and fast; smallest spacing of a shift-register
  change to ckd 397 ps at tt, 297 ps at slow, 467 ps at fast.
