# rx_sa: a set-reset latch driven from the comparator's nodes made it toggle

- Symptom: a development form of rx_sa whose set-reset latch had its PMOS drivers' gates straight on
  the comparator nodes on and op (the published form of a latch with separate drivers for each node;
  2u PMOS, 2u NMOS on the inverted nodes) decided +1 mV as 0 after a 1 and -1 mV as 1 after a 0 at
  fast (benches/blk_sa.sp's offset ramps in 2 mV steps changed decision three times each way, so the
  offset figure was void; development runs, 2026-12-20). At slow and tt the retiming ladder down to
  0.01 mV looked clean, flattered by the same effect: its trials alternate sign.
- Cause: the driver whose gate is on has its drain on q, which holds the previous decision; its gate
  capacitance (channel formed or not, its Miller charge) differs with that state, so on and op carry
  different loads, in favour of the opposite of the previous decision, by more than 1 mV at fast.
- Fix: the PMOS drivers behind a second inverter on each side (MJA, MJB), so that the comparator's
  nodes see only the first inverters MIA/MIB, whose outputs are reset in every precharge. The ramps
  then change decision once, between -1 and +1 mV, with no hysteresis at that resolution at slow, tt
  and fast (`signoff sim signoff/lane.toml blk_sa --corner X`).
