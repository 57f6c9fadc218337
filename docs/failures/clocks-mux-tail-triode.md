# clocks: rx_mux tail out of saturation at the slow corner

- Symptom: in the whole rx_dfe at the slow corner (ss, 1.14 V, 105 C; benches/clk_tails.sp), the tail
  MT of every rx_mux sat below its saturation voltage: vds - vdss about -0.09 V while tracking (a pair
  on) and -0.01 V while holding (b pair on); vdss of the 4-unit tail is 0.31 V there. A DC check of the
  cell alone gave -0.09 V / -0.02 V, and the tracking output swing was only 0.245 V a side.
- Cause: the 4-unit tail (about 365 uA) through the a pair (4 um, ng = 2, about 90 uA/um) and its 6 um
  switch: the on device's gate sits at the CML high level (vdd), so its source is vdd - Vgs (about
  0.4 V at slow), and the switch took another 0.17 V; the hold side lost 0.3 V in its 6 um switch.
- Fix: tail 3 units (about 275 uA at slow) with the loads raised from 820 ohm to about 1.1 kohm (rppd
  l = 3.9 um) so that the swing stays 0.30 V a side; a pair 8 um (ng = 4), switches 16 um (ng = 4).
  benches/clk_tails.sp at slow: at least +47 mV tracking and +92 mV holding, over all nine rx_mux of
  rx_dfe.
  Cost: the sel/selb pins grew to about 20 fF each (benches/clk_mux.sp), so rx_clkbuf was widened
  (clocks-clkbuf-phase-load.md).
