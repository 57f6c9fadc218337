# bench: ngspice exits 0 after an error in the control block

Symptom: a first deck whose `wrdata` named a vector that did not exist (`Error: no such vector`)
ended with exit status 0 and no output file; only the log showed the error.

Cause: in batch mode with a `.control` block ngspice reports such errors on its output and goes on to
`quit`, exiting 0.

Fix: benches/lane.py fails (exit 1) when ngspice exits non-zero and also when its log holds "error",
"timestep too small", "simulation(s) aborted", "no such vector", "fatal", "cannot recover" or
"singular matrix"; the reader then fails (exit 2) on a missing, empty, truncated, garbled or short
output file.
