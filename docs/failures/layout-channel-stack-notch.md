# rx_tap1: Metal3 notch beside the via stacks at the odd latch's outputs

- Symptom: KLayout DRC of the first whole block: two M3.b errors (space or notch under 0.21 um) at the
  odd latch's output pins on the channel side.
- Cause: the latch's output pins are 0.4 um tall, the channel stub that joins them 0.3 um, and the via
  stack's Metal3 pad (0.4 um) sat 0.15 um from the pin: the 0.05 um step on both sides of the narrower stub
  between pad and pin formed a 0.15 um notch.
- Fix: the stacks on the channel's right edge moved 0.1 um further from the edge (0.45 and 1.15 um,
  alternating by height), so the gap between pad and pin is 0.25 um.
