# tap1_latch: outn shorted to vdd after the clock inverters moved under the switches

- Symptom: LVS of the latch after the clock inverters were moved into rows of their own: "the ports outn
  and vdd are shorted", and Metal1/Metal2 spacing errors at the cell's right edge.
- Cause: the cell's width (and so the vdd riser at its right edge) was taken from the switch and inverter
  rows only; the cross-coupled pair above them is wider, and its right device lay over the vdd riser.
- Fix: the right edge clears every row (the switch columns, the inverter columns and the device columns
  above them).
