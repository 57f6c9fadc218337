# bench-tap1: the first hold test of each run sat in other surroundings than the rest

- Symptom: at the lane's present codes (t1 27, t2 12, t3 6 at tt), benches/tap1.py's hold search on
  the extracted rx_tap1 failed at tt with "not monotonic: a reversal at 78.5 ps changed the decision,
  one at 59.8 ps did not". The even latch's input crossing did not follow the reversal time either
  (52.3 ps -> -9.0 ps, 59.8 -> -1.3, 67.3 -> -15.1, 74.8 -> -7.5), and in the search's first run the
  even latch's "up" test at 52.3 ps crossed zero 29.6 ps later than its "down" test at the same time
  (-9.0 against -38.6 ps), where the odd latch's two directions lay 2.2 ps apart.
- Cause: the data pattern. Every test finds its start level left by the test before it (up and down
  alternate), so the 3 edges before it, whose decisions its summer carries through taps 1 to 3, all saw
  that level; all but the first. The first test of each run (the even latch, up) followed the warm-up
  (bits 0 1 1 0), which put the decisions 2 and 3 edges before it at the other sign: taps 2 and 3 then
  pushed the summer output further from zero before the reversal, the input crossed zero later, and the
  test behaved as a later reversal. In the second run of the search that first test (59.8 ps) kept its
  decision where a reversal at the same time later in the run changes it. Not the samplers' kickback,
  not the test spacing and not the bracket: in two development runs of the bench's hold deck on the
  extracted rx_tap1 at tt (even latch, 16 reversal times 3 ps apart from 45 to 90 ps, each direction,
  10 ps maximum step), one with the former warm-up and one with the new, the first test crossed zero at
  -16.6 ps against -38.3 ps; the other 31 tests gave the same crossings and outcomes in both to 0.1 ps,
  the crossing moved 3.1 ps for each 3 ps of reversal time, and the outcomes changed once per direction
  (up: changed to 78 ps, kept from 81 ps; down: changed to 81 ps, kept from 84 ps), every latch output
  regenerated to +-0.81 V. The scatter of up to 3.75 ps (hold_fuzz_ps) that the search met at the
  former codes is likely the same first test lying near its boundary (not rerun at those codes).
- Fix: in benches/tap1.py the warm-up of a hold run ends in the first test's start level from the third
  edge before that test on, and the schedule refuses a test whose start level was not left by the test
  before (tests/test_tap1_measure.py checks the level at the 3 edges before every test). The hold time
  is now the latest input crossing of any reversal that changed the decision (no monotonic crossing
  assumed); the search still fails where a non-change lies more than 10 ps before the latest change.
  `python benches/tap1.py --sweep START,STOP,STEP --netlist FILE` runs a fixed grid of reversal times
  in the search's own schedule and prints every test: `--sweep 45,90,3` at tt on the extracted rx_tap1
  (64 tests, both latches, both directions) changed each decision once, and every crossing moved by 2.8
  to 3.5 ps for each 3 ps. The whole `signoff run signoff/tap1.toml` at the present codes then passed,
  with hold_fuzz_ps 0 at tt, slow and fast.
