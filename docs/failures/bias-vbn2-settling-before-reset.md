# bias: the offset search could run before vbn2 had settled

- Symptom: the datasheet gave no wait between power-up and the release of `rst_n`. The offset search
  starts at the release (`auto_start`, its reset value) and is the only trim of the offsets until the
  next reset or `restart`; a short power-on reset would run it while the bias lines still move.
- Cause: vbn2 (the summers' tails and every current DAC's unit sinks) is filtered by RF2 into the
  gates of 1,258 unit sinks, about 100 pF: its pole is 327 / 307 / 346 kHz at tt / slow / fast
  (benches/blk_bias.sp, `signoff sim signoff/lane.toml blk_bias`, schematic with the extracted
  rx_tap1, 2026-12-21), so it takes about seven time constants, 3.6 us at slow, to come within 0.1 %.
  A search run while vbn2 is low trims against a lower summer gain and DAC step, and the path is
  over-corrected once the bias has settled. rx_bias's header still gave the pole from before taps 2 and
  3 moved to rx_idac5 (297 / 278 / 315 kHz, 1,386 unit gates).
- Fix: the datasheet's reset bullet (section 3) asks for `rst_n` (or `restart`) no earlier than about
  4 us after vdd and iref reach their values; rx_bias's header gives the present poles. The wait is a
  small-signal estimate: a power-up transient with the logic training was not simulated.
