# dfe-error-threshold-range: threshold code clipped at 63, and the summer's common mode moved with it

- Symptom: in the lane's codes table the error sampler's threshold code sat at 63 (tt, slow) and 60 (fast):
  the threshold DAC's full scale at the error latch was 174 / 150 / 191 mV (tt / slow / fast) against a
  data level h0 of about 190 / 198 / 175 mV at the even summer's output, so the sign-sign LMS could not
  settle th inside its range. Its compensating DAC (same code, on the opposite summer output) lowered
  the even summer's common mode by up to 80 mV at code 63.
- Cause: one rx_idac (1.9 uA steps of a 0.3u/3u unit) into a 1.48 kohm threshold resistor gave 2.9 mV a
  step, and the unit current fell 20 % at slow; every bit that was off simply cut its current, so the
  current drawn from the summer changed with the code.
- Fix: (1) rx_idac got a `dump` port: a bit at 0 steers its unit current to `dump` instead of cutting
  it. The two threshold DACs (xdth0/1, into thp/thn) dump onto sep, the two compensating DACs
  (xdthc0/1, into sen/sep) dump onto sen, so each summer output always carries the full scale of
  two cells whatever th is (constant total current, steered between the threshold resistors and the
  summer outputs). benches/blk_dac.sp: the even summer's common mode moves +1.0 / +0.9 / +1.1 mV
  from th 0 to th 63 (tt / slow / fast), its differential output -0.13 mV. The odd summer carries the
  same constant current from dummy threshold DACs at code 0 (rx_tap1), so both summers match.
  (2) Threshold resistors 2.7 kohm (rppd 0.5u x 4.94u) and two cells in parallel: 3.99 / 3.68 / 4.19 mV
  at code 1, full scale 244 / 225 / 256 mV (benches/blk_dac.sp), against h0 + 3 x 18 mV (error latch
  offset sigma) of 168 / 171 / 163 mV with the new front-end level (h0 from the zero-tap lane runs
  of the codes table, fitted cursors 110-114 / 114-117 / 105-109 mV). The new unit (nfet 1u/10u on
  the 16u/0.5u tail unit's bias) moves -9 / +7 % over the corners instead of +-20 %.
