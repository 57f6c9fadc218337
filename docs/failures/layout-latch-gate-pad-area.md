# tap1_latch: one-finger input device's gate pad below the Metal2 minimum area

- Symptom: KLayout DRC of the latch with one-finger input devices: M2.d (minimum Metal2 area 0.144 um2)
  at the gate connection of the left input device.
- Cause: for one finger the generator draws no gate bar, only a 0.51 x 0.2 um Metal2 pad (0.10 um2), and
  that gate was reached by a via2 alone, with no Metal2 wire added.
- Fix: tl::mos lengthens a one-finger gate's Metal2 pad to 0.81 um (0.16 um2).
