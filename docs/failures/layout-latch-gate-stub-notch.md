# tap1_latch: gate stub between two of the generator's gate via pads

- Symptom: KLayout DRC of the latch with a two-finger clock inverter: two M2.b errors (Metal2 notch) above
  the p-channel device's gate bar.
- Cause: the generator puts a via pad over each gate finger that stands 0.045 um proud of the gate bar;
  the Metal2 stub to the clock line was centred between two fingers, 0.005 um from both pads, leaving two
  narrow notches.
- Fix: tl::mos returns the x of the first and last gate finger (gf0, gf1), and every gate stub and gate via
  sits on one of them, covering that pad.
