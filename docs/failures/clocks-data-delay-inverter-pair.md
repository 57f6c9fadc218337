# clocks: an inverter pair after c0 as the data latches' clock delay is four times too slow

- Symptom: the data instants lay about 30 ps (0.045 UI) before the midpoint of their edge instants
  (the model's latch deck, parameter sets of tests/cases/model/: -31 / -26 / -25 ps at tt / slow /
  fast), so a delay of about 20-30 ps was wanted in the data latches' clock path. Development runs
  (scratch decks, tt, not committed) of the candidates inside rx_dfe, driven from a c0-like node
  into the samplers' clock pins (two rx_latch clk pins of about 21 fF and one rx_sa clk pin of about
  24 fF, charge over swing, plus 20 fF of route): an inverter pair of 1/2 + 4/8 um to 3/6 + 12/24 um
  took 93-150 ps with 70-180 ps edges; a whole rx_clkbuf as the delay took 157 ps (the model's
  latch vernier then found no transition within its -50..+100 ps span).
- Cause: one CMOS stage of this kit at these fanouts costs 40-50 ps at tt, so two stages are far
  more than the fraction of a stage needed; a CMOS delay also grows by about 1.35x at slow and
  shrinks to about 0.75x at fast, while the needed delay is nearly the same at every corner, which
  leaves a window of only about 18-29 ps at tt for 0.02 UI at all three corners.
- Fix: the delay is a slower second stage inside the data phases' buffers (rx_clkbuf_d on c0 and
  c180: stage 2 at 1/2 um in place of 3/6 um), with half-width buffers on the edge phases
  (rx_clkbuf_h, whose own extra delay is counted in): the data instants lie -0.0050 / +0.0099 /
  -0.0054 UI (tt / slow / fast, the model bench's latch deck with the current-limited-hold rx_latch
  and the new rx_sa, 2026-12-20) from the midpoint.
  All loads of c0 and c180 move with the latches.
