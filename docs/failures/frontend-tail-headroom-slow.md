# frontend-tail-headroom-slow: CML tails out of saturation at the slow corner

- Symptom: at ss, 1.14 V, 105 C the summer's tail ran at Vds 0.21 V against a saturation voltage of
  about 0.31 V (320 uA instead of 400 uA) and the latch tails at 57 to 65 % of their current.
- Cause: the lane's one tail unit, nfet 4u/0.5u ng=2 at 100 uA, has vdsat 0.25 V at tt and 0.31 V at
  slow (PSP vdss); stacked under an NMOS pair at a 0.87 V common mode there is not that much left.
- Fix: a second tail unit for the front end, summers, DACs and samplers: nfet 16u/0.5u ng=8 at 100 uA
  (vdsat 0.20 V at slow), biased by a wide diode in rx_bias fed through a PMOS mirror on vbn1 and vbn2;
  vbn3/vbn4 keep the old unit for the rx_mux flip-flops. Every rx_latch is biased from vbn (vbn2) in
  rx_tap1 and rx_dfe. The CTLE's output common mode rose (540 ohm loads), wider latch track pairs
  (12u) and steering switches (16u). benches/blk_headroom.sp prints vds - vdsat of every tail at the
  operating point (codes t1 32, t2 16, t3 16, offsets 8, th 40, beyond the lane's): at slow every tail
  is in saturation, lowest 14 mV (the error latch, tracking: its input common mode is the summer's
  less th/2), data and edge latches tracking 52 mV, holding 143 mV, summers 199 mV, CTLE 188 mV, DAC
  unit sinks 139 mV or more. Open: unit B carries 80 uA at slow (91 uA tt) because rx_bias's PMOS
  mirror diode leaves its copy device little drain voltage there; with a wider PMOS pair (100 uA at
  slow) the tracking latches fall out of saturation at slow, so that step needs the loads and levels
  rebalanced first.
