# bench-link-standalone-corner: standalone link.py ran its block simulations with the tt clock prior

- Symptom: none seen in a run; found when reading the script. `benches/link.py model --corner slow`
  (standalone, no SIGNOFF_* variables) wrote the slow corner's header but called
  model.blocksim.run_block_sims without a corner, which then took $SIGNOFF_CORNER or "tt".
- Cause: run_block_sims uses the corner for the clock-delay prior of its latch deck's vernier (and for
  the parameter file's label), and the standalone path of link.py wrote its own copy of the header,
  .spiceinit and netlists instead of the model's standalone_env, which carries the corner.
- Fix: link.py passes the corner in both modes and uses model.blocksim.standalone_env standalone; under
  signoff nothing changed (the corner came from $SIGNOFF_CORNER there).
