# bench: clk_clocks' operating point failed at fast with a clock buffer driving nothing

- Symptom: benches/clk_clocks.sp with its single-buffer lines (each buffer on its own supply, from its
  own copy of the ck0 EMF) failed at fast: "source stepping failed", "Transient op failed, timestep
  too small" (2026-12-20); tt and slow ran.
- Cause: the two buffers meant to show the current into no load had nothing on their outputs but
  their own junctions; without them the same deck found its operating point at fast (development
  run of the deck with those two lines removed), and with 5 fF on each output it found it too.
- Fix: the "no load" buffers drive 5 fF (their own output wire): buf_1 / buf_2 read 271 / 141 uA at tt
  (266 / 136 uA with nothing there, the failed version's tt run).
