# model: the tap deck's third tap loaded a 0 (both clocks low)

- Symptom: in the first transient of benches/model_blocks/taps.sp the held datum of tap 3 (odd FF2)
  was -0.31 V, a 0, and the flip-flop outputs sagged towards 0 V differential between clock pulses.
- Cause: the loading sequence pulsed c0 and c180 separately and left both low in between. The
  rx_mux flip-flops take sel and selb from the two clocks; with both low neither pair conducts, the
  outputs float to vdd and the datum is lost, and FF2 then copied a decayed value.
- Fix: c180 is the complement of c0 throughout the loading (c90 low, c270 high), as in the lane.
  All three held data now read +0.30 to +0.31 V.
