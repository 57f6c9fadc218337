# flow-cdr-setup-slow: the CDR's loop update misses setup at the slow corner

- Symptom: the logic's flow (flow/flow.py, flow/config.mk, flow/rx_ctrl.sdc) does not reach zero setup
  slack at the slow corner (sg13g2_stdcell slow, 1.08 V, 125 C, 5 % derate). Every failing endpoint is
  a register of rx_cdr (pacc, iacc, step_up, step_dn): -1.66 ns on the synthesised netlist (wire-load
  estimate), -1.75 ns after the repair that follows the clock tree, -3.15 ns after the repair at global
  route (ORFS logs 4_1_cts.log and 5_1_grt.log), and -2.2375 ns on the routed layout with extracted
  parasitics, 40 endpoints (bench `flow`, `signoff sim signoff/lane.toml flow`, build/flowwork/sim;
  routed layout, not a sign-off extraction). The fast corner (+1.86 ns) and hold at both corners
  (+0.32 ns slow, +0.095 ns fast) meet; the route has no violation. The flow's repair (sizing, buffering, pin swaps) leaves the slack where it
  is: the path is logic depth, not load.
- Cause: one ckw cycle (10.667 ns) holds, in series, the phase detector's vote count over 16 bit pairs
  of the new word (u_deser.wd, wx), net = early - late, kp * net and ki * net, the three-term sum
  pacc + kp*net + (iacc >>> ks), the comparisons with +-C, the subtraction of C and the clamp
  (rtl/rx_cdr.sv): about 57 cell levels, 12.4 ns at slow before routing.
- Fix: in the RTL (rtl/rx_cdr.sv): the loop takes the registered vote `net` (with its strobe
  `pd_valid`, one ckw cycle after the word) in place of the combinational count, so the vote count and
  the loop update sit in two cycles. Both loop paths gain one word (16 UI) of delay. The logic bench
  (`build/venv/bin/python tb/run_logic.py`: training at the tt, slow and fast parameter sets, the
  offset beyond the trim range, PRBS7 counting, lock under 200 ppm and sinusoidal jitter, every
  time-out) then gave failures = 0 of 70 checks. The whole flow (`build/venv/bin/python flow/flow.py`,
  same settings and SDC) then gave setup slack +0.389 ns at slow and +1.885 ns at fast, hold +0.338 /
  +0.110 ns, no route violation, 13,700 cells, 1,578 s wall time on 2 cores (routed layout with the
  flow's own extraction).
