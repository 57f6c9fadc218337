# rx_sa: the NOR set-reset latch's falling output came 100 ps after its rising one

- Symptom: with the lane's load on its output (one rx_dff d pin and 30 fF: rx_dfe's 20 fF route and
  the lane's 10 fF) and the rx_demux4 retiming flip-flop clocked 1 UI after the sampling edge, rx_sa
  at slow (`signoff sim signoff/lane.toml blk_sa --corner slow`, the former cell in a development run
  of the present benches/blk_sa.sp, 2026-12-20) rose 307 ps and fell 409 ps after its clock at
  200 mV (449 / 551 ps at 5 mV), and a -1 mV trial after +200 mV reached out only 633 ps after the edge:
  the retiming flip-flop kept the old bit (sa_min_retimed_mv 2 mV). The bench then had 10 fF of load
  and no retiming edge, so it showed neither.
- Cause: in the NOR latch the set path is a -> qb (one NOR pull-down) -> out, while the reset path is
  b -> q (the other NOR's pull-down) -> qb, which rises only through the first NOR's two series PMOS
  once q has fallen -> out: one stage more, and the slowest one.
- Fix: each latch node with its own drivers (q: PMOS on an, NMOS on b; qb: PMOS on bn, NMOS on a),
  held between decisions by weak cross-coupled inverters, the PMOS drivers strong and one inversion
  later, the NMOS weak, so that both edges of out come equally late: skew -1.0 / -1.1 / +1.3 ps at
  200 mV (slow / tt / fast), sa_min_retimed_mv 0.5 / 0.01 / 0.02 mV. The regenerating pair at twice
  its width as well (tau 66.6 -> 48.3 ps at slow). benches/blk_sa.sp now loads the cell with the
  retiming flip-flop on its own clock 1 UI later and 30 fF, and prints both edges apart.
