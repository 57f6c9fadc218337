# blk_loop: the copy a - copy b tap-one difference disturbed by the samplers' large swing

- Symptom: with the pseudo-CML latch, benches/blk_loop.sp (data toggling 0.5 UI after each c0 edge,
  +-43 mV, as before) printed a loop delay of 0.92-0.94 UI with a tap-one step of 5-7 mV at tt and
  slow instead of about 40 mV, and keep times of the hold-margin measure that jumped by 100 ps
  between neighbouring clock settings, some negative at nominal clocks.
- Cause: the difference of the two rx_dfe copies is the tap-one contribution only while every
  sampler decides the same bit at the same time in both. (1) The edge latches sampled at the data
  crossing (where the tap shifts the crossing, so copy a's and copy b's edge latches decided opposite
  bits) and at slow the c0 data latch sampled during the transition, because the data source did not
  follow the clock buffers' delay (243 ps at slow against about 150 ps at tt); their kickback, now
  from a 0.79 V swing instead of 0.3 V, stayed in a - b. (2) With +-43 mV and a 20 mV tap, the
  latches of copy a and copy b decide at different times, and the kickback differences (a few mV) cross
  the 90 % level of a 20 mV correction. (3) At +-43 mV the even summer's a - b keeps a data-dependent
  residue of up to 10 mV even with settled decisions (cause not established; a coupling of the odd
  latch's swing through copy b's idle tap-one pairs is likely).
- Fix (benches/blk_loop.sp): the data is made like a clock (through its own rx_clkbuf), so its crossing
  at the summers keeps its place against the clocks at every corner: about 0.65 UI after c0 at +-43 mV
  (loop delay at nominal clocks), 0.25 UI after c0 at +-160 mV in the periods with skew and duty
  (keep and hold margin, loop delay of both summers); the even summer's loop delay is taken only in
  the +-160 mV periods.
