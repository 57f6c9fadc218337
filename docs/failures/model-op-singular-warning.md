# model: a recovered operating point failed the latch deck at slow

- Symptom: benches/model_blocks/latch.sp at slow stopped with "ngspice reported: Warning: singular
  matrix: check node xdfe.lop", though its transient ran to the end and wrote every vector.
- Cause: the warning comes from the operating point's dynamic gmin stepping, which then fails over
  to true gmin stepping and to source stepping; source stepping completed and the operating point
  was found. The deck's log check treated every "singular matrix" line as fatal.
- Fix: model/blocksim.py (homotopy_warning_recovered) lets such a warning pass only when a later
  note of the log says that the stepping completed before any analysis output; every other
  "singular matrix" line still fails the run (tests/test_model_blocksim.py).
