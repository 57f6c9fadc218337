# flow-ckw-latency-window: a min/max source latency on ckw charged its window to every ckw path

- Symptom: in the first try of the logic's flow (flow/config.mk, flow/rx_ctrl.sdc), the worst ckw-to-ckw
  path at slow started 0.53 ns after the ckw edge and was captured 0.26 ns after it ("clock network delay
  (ideal)" 0.53 at launch and 0.26 at capture, OpenSTA report_checks on 1_synth.odb), so every register
  to register path of the 93.75 MHz domain lost 0.264 ns that no circuit loses.
- Cause: the SDC gave ckw a source latency of -early 0.264 / -late 0.528 ns, the envelope of the
  divider's delay after ckd at slow and fast (benches/clk_clocks.sp, ckw_dly_min_ps / ckw_dly_max_ps,
  schematic). The timer takes the late latency at launch and the early one at capture, and clock
  reconvergence pessimism removal does not reach a source latency, so the window between the two corners
  was charged as on-chip variation between two ckw registers, whose edges come from one divider edge.
- Fix: one source latency at the window's middle (0.396 ns) and the half-width (0.132 ns) added to the
  jitter budget as uncertainty between ckd and ckw only (set_clock_uncertainty -from/-to, both ways).
  Paths within ckw see no window; the crossings ckd -> ckw and ckw -> ckd see all of it.
