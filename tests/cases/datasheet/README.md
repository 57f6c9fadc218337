# Test case of docs/datasheet.py (tests/test_datasheet.py)

`run/` is a small checkout after a sign-off run, written for the test in the formats that `signoff run`
leaves (build/signoff/NAME/report.json, spec/values.csv, spec/BENCH/CORNER/ with the bench's cells.spice
and its output, command.log for a command bench and run.log for a deck) and that benches/link.py writes
(train_A.json). Its sign-off folders are kept as `run/signoff_runs/NAME/` (the project ignores every
`build/` folder); the test copies the case and puts them at build/signoff/NAME/. Its limits files hold a few rows of the specification's in the same form; its figures
are made up, chosen so that each cell of the datasheet's table has a known value: `energy` fails at tt
(50.2 pJ/bit against at most 48), `flow_setup` is open (listed in run/signoff/pending), `prbs_18db` is a
stretch row whose bench is an open part, `ber_sj04` a stretch row with figures. The mismatch rows
(`samples`) are left out: their lines in values.csv were not seen in a run.
