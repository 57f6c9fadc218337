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
  charge injection). The offset bench through signoff with it (seeds 1-3, extracted rx_tap1,
  2026-12-20): trimmed hysteresis +0.08 to +0.71 mV at slow, -0.38 to +0.14 mV at tt, -0.21 to -0.07
  mV at fast; residual_mv at most 2.59 mV.
- Cost, not repaired: the erase also removes the tap-one correction that the latch's held output
  gives the other summer soon after the latch starts to track, most at tt and fast, where the pmos are
  strong. benches/tap1.py on the extracted block (`signoff run signoff/tap1.toml`, 2026-12-20): keep
  63.7 ps and hold margin 56.2 ps at tt, the bench's extrapolated bounds skew_limit_ps -2.9 and
  duty_limit_pct 1.3 (the hold margin model reaches zero inside the swept skew and duty); 219 ps and
  201 ps at slow; the former latch kept about 225 ps at tt. Tried and not kept (same benches, same
  date): the equaliser started later on clke, one more inverter after clkdb, and made wider to erase
  in the shorter time. With a 1u/0.26u and 0.5u/0.26u inverter and 8u (two fingers of 4u) the
  hysteresis at slow reached 2.10 mV (seed 3, odd); with a 0.13u inverter and 4.5u it stayed within
  1.44 mV, but the keep at tt fell to -21.7 ps (hold margin -35.8 ps): the wider equaliser flips the
  output faster than the inverter delays its start. A start that is later by about the former keep
  (some 150 ps at tt) with an equaliser strong enough for the shorter erase at slow is the next step;
  until then the hold margin at tt is the figure to watch (signoff/pending, find-tap1-keep-equaliser).
