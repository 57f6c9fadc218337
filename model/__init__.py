"""island-latch bit-by-bit link model of the receiver lane (numpy, scipy).

One stage a file:
  params.py     LaneParams (units in the field names), load_params / save_params (JSON, strict)
  blocksim.py   the block simulations (ngspice decks in benches/model_blocks/) that make a corner's
                parameters: run_block_sims(...), python -m model.blocksim --corner C --out FILE
  pulse.py      pulse responses: x(t) = sum_k a_k p(t - k UI), cursors, the eye centre
  summer.py     the summer: Wiener model (dynamics, then the static transfer) and its DACs
  sampler.py    the latches: offsets drawn per seed
  jitter.py     clock timing (phase code, frequency offset) and jitter, Impairments
  link.py       LinkModel.next_word(codes, phase, quiet): one word of the lane's outputs
  cdr.py        a reference bang-bang loop (the logic's CDR algorithm, not the RTL) for estimates
  ber.py        the error-rate estimate from phase-error samples (log10 BER, with its assumptions)
  eye.py        the model's eye at the summer outputs, measured as the lane bench measures
  synthetic.py  parameter sets with known answers (tests)
Figures from the model are estimates of the model, never counts of the transistor lane.
The simulation plumbing (decks, ngspice runs, wrdata files, the lane's measures) is the package lanesim;
model imports nothing from the scripts under benches/.
"""
