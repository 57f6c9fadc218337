# rx_latch: the tap-one correction released at the other phase's sampling edge (hold race)

- Symptom: the tap-one feedback returns to zero: the data latch that drives a summer's tap one
  starts tracking at its clock's falling edge, which is the rising (sampling) edge of the other
  phase's latch on that summer. With the former CML latch (tail source, clkb from one inverter) the
  correction at the sampling summer fell to 90 % of its held value about 50-80 ps after the sampling
  edge with ideal clocks, against a hold time of the sampling latch of the same order; a c0-c180 skew
  or duty-cycle error of the clock moves the falling edge of one phase toward or past the rising edge
  of the other by up to 60 ps (+-20 ps skew and 47 % duty together), so the margin went to a few ps
  or below zero at the worst setting. A development run of an earlier form of benches/blk_loop.sp
  (the same nine clock settings; held value taken 100 ps before the sampling edge, hold time for a
  +-30 mV reversal) on the former latch at tt: worst keep 23 ps after the sampling edge (duty 47 %,
  skew +20 ps), hold time +5 ps, margin 18.5 ps; the slow corner was not run on the former latch.
- Cause: hold and track were the two phases of one clock, so the release of the held decision was
  tied to the very edge at which the other latch samples; nothing in the latch delayed it.
- Fix (cells/rx_latch.sch): delayed release of tracking inside the latch. The hold starts at clk's
  rising edge as before (MSR1 on clk, MST1 on clkb); a chain of four small inverters makes clkdb and
  clkd, clk delayed by about three inverter delays; the track path needs clkdb high as well (MST2 in
  series with MST1) and MSR2 (clkd, in parallel with MSR1) keeps the hold until clkd falls. Tracking
  starts about 80 / 110 / 60 ps (tt / slow / fast) after clk falls, and clkd falls one inverter after
  clkdb rises, so that the hold and track paths overlap briefly rather than leave the outputs floating.
- Result (benches/blk_loop.sp: worst over skew -20/0/+20 ps x duty 47/50/53 % and both summers,
  rx_dfe with the extracted rx_tap1), tt / slow / fast: hold time of the sampling latch -10.4 / -0.3 /
  -17.3 ps, keep 232.8 / 58.2 / 190.6 ps, hold_margin_ps 243.3 / 58.5 / 207.9 ps; with the schematic
  rx_tap1 (--schematic) at slow: keep 108.0 ps, margin 108.2 ps. The release delay costs the edge and
  error latches the same share of their track phase (tracking lasts 1 UI minus the delay).
