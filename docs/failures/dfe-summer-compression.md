# dfe-summer-compression: the summer limited at the data level

- Symptom: the first summer (rx_sum: 6u/0.13u input pair on one 400 uA tail, 695 ohm loads) limited at
  about +-0.26 V differential, and its incremental gain at the data level (h0 about 190 mV at its
  output) was about 0.65: the taps cancelled compressed, pattern-dependent cursors, and the eye at the
  summer output was a limiter's eye (360 mV, wider than the linear signal allows).
- Cause: an undegenerated pair steers its whole tail current within a few times its overdrive, and the
  largest CTLE code (r=3 c=7, 8.7 dB boost at tt) with an 880 ohm CTLE load drove the summer close to
  that; the same code over-equalised the 15 dB trace (h2, h3 negative).
- Fix: summer input pair 12u/0.13u ng=4 with split tails (2 units of the new 16u/0.5u tail unit on each
  side, 200 uA) and a 557 ohm rppd degeneration between the sources, loads 810 ohm: gain 0.934, 1 dB
  compression at 300 mV in and 249 mV out at tt (benches/blk_sum_dc.sp; slow and fast in the rx_sum
  header). CTLE load lowered from 880 to 540 ohm (output level about 3.7 dB lower, output common mode
  higher) and CTLE code r=2 c=5 for the 15 dB trace: h0 at the summer output 105-117 mV and the peak
  summer input about 170 mV at the three corners (zero-tap lane runs of the codes table), both well
  inside the 1 dB point; h2 and h3 positive at every corner; 2.3 dB of boost left above the code
  (benches/ctle.sp, tt) for the 18 dB trace.
