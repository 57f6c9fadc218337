# rx_latch: a 1.5 um track-phase equaliser left 2-5 mV of decision memory at slow

- Symptom: the lean data latch with its equaliser drawn at the size of the development runs (two
  mirrored series pairs of pmos 1.5u/0.13u), in the extracted rx_tap1: the offset bench at slow
  (`signoff sim signoff/lane.toml offset --corner slow --samples 3`, seeds 1-3, 2026-12-20) gave a
  trimmed hysteresis (up edge minus down edge) of 2.92 / 2.82 / 1.13 mV on the even path and 5.16 /
  3.71 / 2.16 mV on the odd path (aim at most 2 mV); residual_mv 6.33 / 3.33 / 4.60 mV (row met).
- Cause: at slow the pmos are weakest (ss, 1.14 V, 105 C, gates at 0 V against outputs near 1 V), so
  the 1.5u pairs' resistance across the outputs, in parallel with the 1 kohm loads, does not erase the
  held decision within the 450 ps that the extracted block tracks at slow. The trend with the
  equaliser's width alone confirms it (the offset deck of seed 1 at slow, run by ngspice with only
  those devices' widths changed, development runs, 2026-12-20): trimmed hysteresis even / odd 2.92 /
  5.16 mV at 1.5u, 0.65 / 0.23 mV at 3u, 0.31 / 0.07 mV at 4.5u, 0.04 / -0.46 mV at 6u.
- Fix (cells/rx_latch.sch, layout/rx_tap1_latch.tcl): the equaliser's pmos at 3u/0.13u, the smallest of
  these widths within the aim with margin (each wider step lowers the track gain and adds load and
  charge injection). Figures with it: the rx_latch header and layout/rx_tap1.tcl.
