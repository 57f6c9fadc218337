# clocks: operating point of the clock and demultiplexer benches takes 20 s

- Symptom: every block bench with rx_dff in it spent about 20 s in its operating point, ngspice
  printing "Dynamic gmin stepping failed", "True gmin stepping failed", then "Source stepping
  completed"; with all four bench clocks at exactly vdd/2 at t = 0 (clock EMFs crossing there) the
  rx_dfe bench took 71 s for the operating point alone and left a mux tail at 0 V.
- Cause: the storage nodes of the dynamic rx_dff are tied only through off transmission gates and
  gates at the operating point, so gmin stepping does not converge; a clock at vdd/2 leaves the buffers
  and the latches in their high-gain region.
- Fix: the benches start the clock EMFs at t0 = 1.5 ns (every phase on a flat level at t = 0) and
  set `.options gminsteps=0`, so that ngspice goes straight to source stepping: 5 s.
