# model: tap DAC steps read 0 from operating points (metastable held data)

- Symptom: the first summer deck measured the tap DAC steps from `.op` runs with the tap data
  (odd data latch, even FF1, odd FF2) held by static clocks and started by `.nodeset`; every held
  datum came out 0 V differential, so every tap step read 0 mV.
- Cause: a cross-coupled pair has a symmetric DC solution as well as its two stable ones; gmin
  stepping releases the node sets and the solver settled on the symmetric (metastable) point.
- Fix: the tap steps come from a short transient (benches/model_blocks/taps.sp): the input at
  +0.3 V while c0 and its complement c180 toggle twice loads a 1 into every data latch and
  flip-flop, then the clocks stop (c0 low, c180 high) and the code pins step through their codes.
  The deck reads the held data at the end (`tapdata_t1_v`, `tapdata_t2_v`, `tapdata_t3_v`) and
  model/blocksim.py fails the run when one is under 0.2 V.
