# tap1_latch: Metal2 notch where an inverter's input lane joins the previous inverter's riser

- Symptom: KLayout DRC of the block with a latch candidate whose delay inverters share each riser with
  the next inverter's input: two M2.b errors (0.11 um) at the p-channel row's lower edge, one in each latch.
- Cause: the n-channel gate's Metal2 bar to its lane lay 0.11 um below the via pad that the same riser
  carries for the p-channel drain above it; both belong to one net, so the gap was a notch.
- Fix: the p-channel row sits 0.15 um higher (0.26 um between the bar and the pad).
