# tap1_latch: clock inverter wiring met the switches' gate stubs

- Symptom: with a delay chain of five inverters under the switch row, the latch script stopped with
  "the Metal2 connections of clkb and clk meet" (and then c1 and clk): an inverter's riser or gate lane
  and a switch's gate stub to another clock line shared an x within 0.6 um and overlapped in height.
- Cause: the inverter columns were packed from the left edge without regard to where the switches'
  gate stubs come down to the clock lines.
- Fix: the switch stubs' x are computed first, and each inverter column moves right (0.1 um steps) until
  its lane, p-channel gate and riser clear every stub of another net by 0.6 um; stubs and risers of one
  net closer than 0.7 um share a pad. The script checks the rule and stops on a clash.
