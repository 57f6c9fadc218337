kick: eye height at the summer outputs lost to the samplers' kickback, in the whole rx_dfe (.tran)
* One deck, two transients of the same circuit on the same input: first with the samplers clocked,
*   then (alter vckon dc = 0) with the same samplers present and their clocks held still. Figures
*   from the post script benches/kick.py.
* Circuit: rx_bias from 100 uA into iref (40 fF of lane wire on vbn2 and vbn3), the input sources
*   below, four rx_clkbuf clock buffers, every code pin through 1 kohm, rx_dfe (spice/rx_dfe.sp with
*   rx_tap1: the level spice/rx_tap1.sp, or under signoff the extracted layout listed in
*   signoff/lane.toml) and each rx_dfe output through 10 fF into one rx_c2c. Both summers take the
*   same input (rx_tap1), so both are measured.
* Stimulus: PRBS7 (lanesim/prbs.py, seed 0x7F: a(n) = a(n-6) xor a(n-7)), 138 bits of 1/1.5 GHz,
*   bit k on [k UI, (k+1) UI], 40 ps linear edges (0-100 %) centred on the bit boundaries, as the
*   pattern vpat (+-1, a bench source) scaled into the summer input: the CTLE's output as its
*   Thevenin equivalent (benches/offset.sp): each side a source at the CTLE's output common mode
*   vdd - 0.15 V plus or minus 50 mV (+-100 mV differential) behind 540 ohm (the CTLE's rppd load),
*   and the lane's 20 fF wire a side.
* Clocks: four 750 MHz EMFs vckon x vdd (1 + tanh(12 sin(2 pi (t - t50) / 2 UI))) / 2 (39 ps 10-90 %)
*   behind 50 ohm, as in benches/lane.py, into rx_clkbuf and 50 fF of lane wire each; c0's source
*   rises (50 %) at t50 = 0.65 UI + 2k UI, c90 c180 c270 0.5, 1 and 1.5 UI later, so that the
*   buffered c0 and c180 (0.2 to 0.36 UI after their sources, rx_clkbuf header) sample bits 2k and
*   2k+1 near the middle of their eye at the summer outputs (the summer output lags the input by
*   about 0.4 UI; a first run at 0.3 UI sampled 0.33 UI before the held eye's widest point: failure
*   note "a negative eye loss from sampling on the eye's rising edge"). vckon = 1: clocked;
*   vckon = 0: every EMF at 0 V, every clock held low, so that every latch tracks (its input pair
*   on: the larger of its two input loads) and never decides, and every rx_mux has both selects low.
* Codes: taps t1 t2 t3 0, offsets 0, threshold th = 23 (sign 0: about 92 / 85 / 96 mV at tt / slow /
*   fast from the 3.99 / 3.68 / 4.19 mV step of benches/blk_dac.sp), near the summers' data level,
*   as after training: the error latch then decides near a zero input, as in the lane.
* Analysis: two .tran to 138 UI, 20 ps maximum step (with the former samplers, at tt, a 40 ps run's
*   eye heights lay within 0.2 mV and its loss within 0.04 % of runs at 20 and 10 ps, which cost 1.3
*   and 1.8 times as much; with the rx_sa samplers the 40 ps run at fast stopped on "timestep too
*   small" 52.6 ns into the clocked run: failure note "the kick deck at 40 ps stopped at fast with the
*   rx_sa samplers"); wrdata kick_clocked.txt and kick_held.txt: the
*   buffered c0 and c180 and both summer outputs.
* Measure (benches/kick.py with lanesim.measure summer_eyes): the sampling instants are the
*   rising crossings of vdd/2 of the clocked run's buffered c0 (even summer) and c180 (odd summer)
*   from 8 UI (warm-up) to the end less 1 UI; both runs are measured at those same instants (the held
*   run's c0 and c180 must stay below vdd/10). Eye height of each summer = min over 1-bits - max over
*   0-bits at its instants (bits from aligning the samples' signs to PRBS7). Figures:
*   eye_clocked_even_mv eye_clocked_odd_mv eye_held_even_mv eye_held_odd_mv; loss_even_pct
*   loss_odd_pct = 100 (h_held - h_clocked) / h_held of each summer; eye_loss_pct: the worse (larger)
*   of the two; samples; cpu_s (ngspice's analysis time of both runs, rusage).
* Results (this deck, `signoff sim signoff/lane.toml kick --corner X`, rx_dfe with the extracted
*   rx_tap1, schematic leaf cells, no mismatch, 2026-12-20), tt / slow / fast, with the rx_sa edge and
*   error samplers (20 ps maximum step):
*   eye clocked even / odd 174.42 / 177.41, 161.27 / 164.01, 181.41 / 184.37 mV;
*   eye held    even / odd 177.54 / 179.89, 166.02 / 168.39, 183.60 / 186.11 mV;
*   loss even / odd 1.76 / 1.38, 2.86 / 2.60, 1.20 / 0.93 %; eye_loss_pct 1.76 / 2.86 / 1.20 %
*   against at most 3 % (row kick_loss: met at every corner, by 0.14 % at slow); 129 / 129 / 129
*   samples; CPU 532 / 482 / 516 s a corner (both runs; on a machine shared with other simulations).
*   The even summer, which also carries the error sampler, loses a little more.
*   With the former pseudo-CML edge and error samplers (rx_latch + rx_mux slave + rx_c2c; 40 ps step):
*   eye_loss_pct 6.84 / 16.27 / 4.31 % (eye clocked even / odd 160.33 / 166.31, 135.36 / 140.11,
*   168.90 / 177.14 mV; held 171.98 / 178.52, 161.66 / 166.88, 176.52 / 184.24 mV); CPU 488 / 429 /
*   491 s. With every rx_sa's clock held (only the data latches and flip-flops clocked; first cut of
*   rx_sa, slow, 40 ps, development run) the loss is 2.16 / 1.87 % (even / odd).
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
.param cmv={vdd-0.15}

* supply
vvdd vdd 0 {vdd}
* bias
iiref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
cw_vbn2 vbn2 0 40f
cw_vbn3 vbn3 0 40f
* pattern (+-1): PRBS7 from seed 0x7F, 138 bits, 40 ps edges
Vpat pat 0 PWL(
+ 0.00p 1 4646.67p 1 4686.67p -1 8646.67p -1 8686.67p 1
+ 9313.33p 1 9353.33p -1 12646.67p -1 12686.67p 1 13980.00p 1
+ 14020.00p -1 16646.67p -1 16686.67p 1 17313.33p 1 17353.33p -1
+ 17980.00p -1 18020.00p 1 18646.67p 1 18686.67p -1 20646.67p -1
+ 20686.67p 1 23313.33p 1 23353.33p -1 24646.67p -1 24686.67p 1
+ 25313.33p 1 25353.33p -1 27313.33p -1 27353.33p 1 27980.00p 1
+ 28020.00p -1 28646.67p -1 28686.67p 1 29980.00p 1 30020.00p -1
+ 31313.33p -1 31353.33p 1 33313.33p 1 33353.33p -1 33980.00p -1
+ 34020.00p 1 34646.67p 1 34686.67p -1 35313.33p -1 35353.33p 1
+ 35980.00p 1 36020.00p -1 37313.33p -1 37353.33p 1 40646.67p 1
+ 40686.67p -1 41313.33p -1 41353.33p 1 41980.00p 1 42020.00p -1
+ 44646.67p -1 44686.67p 1 46646.67p 1 46686.67p -1 48646.67p -1
+ 48686.67p 1 49313.33p 1 49353.33p -1 50646.67p -1 50686.67p 1
+ 51313.33p 1 51353.33p -1 52646.67p -1 52686.67p 1 53980.00p 1
+ 54020.00p -1 54646.67p -1 54686.67p 1 55980.00p 1 56020.00p -1
+ 56646.67p -1 56686.67p 1 57313.33p 1 57353.33p -1 57980.00p -1
+ 58020.00p 1 59313.33p 1 59353.33p -1 59980.00p -1 60020.00p 1
+ 62646.67p 1 62686.67p -1 63313.33p -1 63353.33p 1 64646.67p 1
+ 64686.67p -1 66646.67p -1 66686.67p 1 67980.00p 1 68020.00p -1
+ 68646.67p -1 68686.67p 1 69313.33p 1 69353.33p -1 70646.67p -1
+ 70686.67p 1 71313.33p 1 71353.33p -1 71980.00p -1 72020.00p 1
+ 73980.00p 1 74020.00p -1 74646.67p -1 74686.67p 1 76646.67p 1
+ 76686.67p -1 77980.00p -1 78020.00p 1 79313.33p 1 79353.33p -1
+ 80646.67p -1 80686.67p 1 81313.33p 1 81353.33p -1 81980.00p -1
+ 82020.00p 1 82646.67p 1 82686.67p -1 83313.33p -1 83353.33p 1
+ 83980.00p 1 84020.00p -1 84646.67p -1 84686.67p 1 89313.33p 1
+ 89353.33p -1
+ )
* summer input: the CTLE output's Thevenin equivalent
bip ipe 0 v={cmv}+0.05*v(pat)
bin ine 0 v={cmv}-0.05*v(pat)
rip ipe cp 540
rin ine cn 540
cw_cp cp 0 20f
cw_cn cn 0 20f
* clocks: vckon 1 (clocked) or 0 (held low), EMFs behind 50 ohm
vckon ckon 0 dc 1
bck0 ck0 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-4.33333333333e-10))))
bck90 ck90 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-7.66666666667e-10))))
bck180 ck180 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.1e-9))))
bck270 ck270 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.43333333333e-9))))
* clock buffers behind 50 ohm, 50 fF of lane wire each
rck0 ck0 c0i 50
xb0 c0i c0 vdd 0 rx_clkbuf
cw_c0 c0 0 50f
rck90 ck90 c90i 50
xb90 c90i c90 vdd 0 rx_clkbuf
cw_c90 c90 0 50f
rck180 ck180 c180i 50
xb180 c180i c180 vdd 0 rx_clkbuf
cw_c180 c180 0 50f
rck270 ck270 c270i 50
xb270 c270i c270 vdd 0 rx_clkbuf
cw_c270 c270 0 50f
* codes through 1 kohm: t1 t2 t3 offe offo 0; th = 23 (bits 0 1 2 4), sign 0
rc_t1_0 t1_0 0 1k
rc_t1_1 t1_1 0 1k
rc_t1_2 t1_2 0 1k
rc_t1_3 t1_3 0 1k
rc_t1_4 t1_4 0 1k
rc_t1_5 t1_5 0 1k
rc_t1_6 t1_6 0 1k
rc_t2_0 t2_0 0 1k
rc_t2_1 t2_1 0 1k
rc_t2_2 t2_2 0 1k
rc_t2_3 t2_3 0 1k
rc_t2_4 t2_4 0 1k
rc_t2_5 t2_5 0 1k
rc_t3_0 t3_0 0 1k
rc_t3_1 t3_1 0 1k
rc_t3_2 t3_2 0 1k
rc_t3_3 t3_3 0 1k
rc_t3_4 t3_4 0 1k
rc_t3_5 t3_5 0 1k
rc_offe_0 offe_0 0 1k
rc_offe_1 offe_1 0 1k
rc_offe_2 offe_2 0 1k
rc_offe_3 offe_3 0 1k
rc_offe_4 offe_4 0 1k
rc_offe_5 offe_5 0 1k
rc_offe_6 offe_6 0 1k
rc_offo_0 offo_0 0 1k
rc_offo_1 offo_1 0 1k
rc_offo_2 offo_2 0 1k
rc_offo_3 offo_3 0 1k
rc_offo_4 offo_4 0 1k
rc_offo_5 offo_5 0 1k
rc_offo_6 offo_6 0 1k
rc_th_3 th_3 0 1k
rc_th_5 th_5 0 1k
rc_th_6 th_6 0 1k
rc_th_0 th_0 vdd 1k
rc_th_1 th_1 vdd 1k
rc_th_2 th_2 vdd 1k
rc_th_4 th_4 vdd 1k
* the DFE
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
* load: each data output through 10 fF of wire into one rx_c2c; each sampler stream through 10 fF
* of wire into the din pin of its rx_demux4 (the retiming rx_dff, its clock the lane's phase)
xc2c_de dep den sde vdd 0 rx_c2c
xc2c_do dop don sdo vdd 0 rx_c2c
xr_ee ee c270 r_ee rb_ee vdd 0 rx_dff
xr_eo eo c90 r_eo rb_eo vdd 0 rx_dff
xr_er er c180 r_er rb_er vdd 0 rx_dff
cw_dep dep 0 10f
cw_den den 0 10f
cw_dop dop 0 10f
cw_don don 0 10f
cw_ee ee 0 10f
cw_eo eo 0 10f
cw_er er 0 10f

.save v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
.control
set wr_singlescale
set wr_vecnames
tran 40p 92n 0 20p
wrdata kick_clocked.txt v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
alter vckon dc = 0
tran 40p 92n 0 20p
wrdata kick_held.txt v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
rusage all
.endc
.end
