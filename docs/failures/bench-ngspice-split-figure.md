# A printed figure split by an ngspice note (block simulations, lane bench)

Symptom: the lane bench at slow, on the extracted rx_tap1, stopped in the block simulations with
"measure ctle_offset_v did not run (not printed)"; the front-end log held
`ctle_offset_v = -6.11068ENote: Starting dynamic gmin stepping`.

Cause: ngspice's stdout (block-buffered into a file) and its stderr (unbuffered notes and warnings) went
into one file; a buffer flush fell inside the printed number and the next analysis's note on stderr
landed in the middle of it. The extracted netlist moved the buffer boundary; the same could happen to any
figure.

Fix: model/blocksim.py and benches/lane.py write ngspice's stdout to ngspice.log and its stderr to
ngspice.err; figures are read from stdout only, and both files are scanned for errors.
