# bench-tap1: the hold-time search did not close, then gave non-monotonic outcomes

- Symptom: benches/tap1.py's first hold search (tt) stopped after 5 runs without a 3 ps bracket for three
  of its four latch/direction cases: reversals aimed at crossings between the last one that changed the
  decision (about +9 ps) and the first that did not (+12 to +17 ps) came out at +20 ps or later. After
  that was mended, the search at slow failed with "a reversal at 192.3 ps changed the decision, one at
  184.8 ps did not".
- Cause: (1) the search worked on the latch input's zero crossing, mapped from the reversal's source
  time by an offset fitted to earlier tests; at the boundary the crossing jumps by several ps (where the
  latch keeps its old decision, its regeneration kicks back on its input). (2) Tests of one latch 2 UI
  apart: each test's latch started from the previous test's outcome, sometimes a metastable one, and its
  summer carried that outcome through taps 2 and 3.
- Fix: the boundary is bracketed in the reversal's source time, to 2 ps, and the hold time is the
  crossing of the latest reversal that changed the decision; tests lie 4 UI apart (taps 1 to 3 carry the
  3 edges before a latch's own), so no test's surroundings hold an earlier test's outcome. A scatter of
  up to 3.75 ps of reversal time remains near the boundary (cause not established; the 10 ps time step is
  a suspect): the bench takes the later change and prints the overlap as hold_fuzz_ps.
