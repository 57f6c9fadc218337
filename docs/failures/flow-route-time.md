# flow-route-time: the logic's flow spends most of its time in pin access and detailed routing

- Symptom: bench `flow` (`build/venv/bin/python flow/flow.py`, flow/config.mk) took 3,460 s of wall time
  on 2 cores in a whole CI run (1,578 s alone), of which 2,645 s in detailed routing, on a core that
  global routing used to 16.9 % of its capacity. A run of the same settings on 2026-12-20 (this
  machine, shared with other runs; stopped in the router's second pass) read from its logs
  (build/flow/logs): the router's pin access took 206 s before global routing (5_1_grt.log) and 195 s
  again at the start of detailed routing (5_2_route.log); the router's first pass took 760 s and left
  5,232 violations, 1,951 of them Metal2 shorts and 1,614 Metal2 spacing errors; global routing had
  put 35 % of Metal2's capacity to use against 4 % of Metal4's and 0.5 % of Metal5's (201 mm of wire on
  Metal2, 27 mm on Metal4 after the first pass).
- Cause: two of the flow's settings, not the design's size.
  - Pin access: cells abutted in their rows, and pin access fits the access vias of each row of abutting
    cells together, checking each neighbour pair's candidate vias against each other (6,672 such rows).
    That search, not the 89 distinct cells, took the time, and it ran twice (global and detailed route).
  - Layer use: with the same adjustment (0.3) on every layer, global routing put the vertical wire on
    Metal2, the layer that also carries every via onto the cells' Metal1 pins, and left Metal4 nearly
    empty. The router's first pass then met the Metal2 shorts and spacing errors and needed four more
    passes, two of them nearly as long as the first.
- Fix (flow/config.mk, flow/fastroute.tcl; ORFS's own variables, nothing of ORFS changed):
  - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1 and CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1 (one site on each
    side of every cell, so that no two cells abut): pin access 21 s and 19 s; the first pass 410 s with
    3,559 violations (run of 2026-12-20, stopped in the second pass).
  - Metal2 adjustment 0.8 in flow/fastroute.tcl (the other layers 0.3): Metal2 121 mm and Metal4 128 mm
    of wire after the first pass, which took 217 to 270 s and left 2,349 to 2,534 violations (151 to 178
    Metal2 shorts); detailed routing 888 s in all, down to 0 violations and no antenna violation.
  - The whole bench with both (commit 040631a, 2026-12-20, same machine, 2 cores): flow_wall_s = 1508,
    route_violations 0, setup slack +0.367 ns at slow and +1.794 ns at fast, hold slack +0.347 ns and
    +0.1075 ns, 5 % derate, ckw 10.6666 ns, 13,820 cells (routed layout with the flow's own extraction).
  - Open: detailed routing is still 60 % of the run (888 of 1,508 s); its first pass leaves about 700
    Metal2 spacing errors whatever the layer adjustment (cause not established). When an antenna
    violation is found after detailed routing the route step inserts a diode and runs the whole
    detailed router again (2 to 3 minutes; seen once, one diode, in a route-only run with the same
    settings). A second antenna repair with a 20 % margin after global routing (tried in the bench run
    above) found no net to repair, so it changes nothing and is not in the flow.
  - Tried and not kept: a Metal3 adjustment of 0.6 on top (horizontal wire towards Metal5; bench run of
    2026-12-20): first pass 2,329 violations instead of 2,349, but one antenna diode after detailed
    routing and a second router run; flow_wall_s = 1512, hold slack at fast +0.0891 ns, so no gain.
