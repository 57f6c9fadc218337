# tap1_latch: Metal2 gate stubs too close to the source/drain stripes

- Symptom: KLayout DRC of the first latch cell: 13 M2.b errors (Metal2 space 0.205 < 0.21 um) at each gate
  connection, between the gate's Metal2 stub and the tops of the stripes below the gate bar.
- Cause: the stubs that leave the generator's gate bar (Metal2, 0.2 um tall, 0.255 um above the stripes)
  were drawn with the 0.15 um end extension used for via landings, so they reached 0.05 um below the bar.
- Fix: a stub proc (tl::stub) that starts inside the gate bar's edge and extends only at its via end.
