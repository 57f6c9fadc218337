# clocks: rx_clkbuf sized for 150 fF drives about 250 fF per phase

- Symptom: with rx_clk's real phase loads (benches/clk_clocks.sp: lane and rx_dfe routes, the five
  rx_latch clk pins and nine rx_mux sel/selb pins of rx_dfe, the five rx_demux4) and the wider rx_mux
  switches of clocks-mux-tail-triode.md, c0 and c180 rose in 77-79 ps (10-90 %) at tt, against about
  46 ps into the 150 fF the buffer was designed for (the first cut's figure); c0 came 181 ps after
  its source.
- Cause: a phase carries far more than 150 fF: c0 holds two rx_latch clk pins, seven
  rx_mux sel/selb pins (about 20 fF each after the widening), the divider and one demultiplexer clock,
  30 fF of rx_dfe route and 50 fF of lane route.
- Fix: every inverter of rx_clkbuf 1.33-1.5x wider (1/2, 3/6, 9/18, 27/54 um): c0 59/50 ps rise/fall
  and 176 ps after its source at tt (benches/clk_clocks.sp).
