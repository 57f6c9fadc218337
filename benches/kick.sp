kick: eye height at the summer outputs lost to the samplers' kickback, in the whole rx_dfe (.tran)
* Kickback of the samplers onto the summer outputs: the eye of rx_dfe with its samplers clocked against a
*   measurement reference that presents the same samplers' average input capacitance without their
*   kick. One deck, three transients chosen by the parameter kmode (alterparam and reset between them);
*   figures from the post script benches/kick.py.
* Run 0 (kmode 0, 16 ns, 5 ps maximum step): the samplers' input capacitance, measured on standalone
*   copies of rx_sa and rx_latch (schematic cells, the data latch's transistors as in the drawn
*   rx_tap1), their inputs straight from sources at the summer output's common mode vdd - 0.225 V
*   through 0 V sources (their currents), clocked from c0's EMF through their own rx_clkbuf (50 fF),
*   30 fF on each output:
*   - clocked pairs at a differential input of +60 / +70 mV and -60 / -50 mV (the second copy 5 mV
*     further on each pin, the same decisions): the charge difference of a pin, integrated from the
*     operating point (clock low), over 5 mV is C(t) - C(held), the pin's capacitance at time t less
*     its held one (differential drive: what the summer's differential output charges); its mean over
*     the 9 clock periods from the copies' clock's 2nd to 11th rising vdd/2 crossing, averaged over
*     both pins and both signs, is the clocked cell's average input capacitance less its held one;
*   - held copies (clk on vss: rx_sa in precharge, rx_latch tracking) on a differential ramp of
*     7.5 mV/ns from -60 mV: held capacitance = mean pin current / the pin's ramp rate (1 to 15 ns);
*   - one sg13_lv_nmos gate of 4 um x 1 um (drain, source and bulk on vss) on the same ramp: the
*     reference capacitor's capacitance per um2 at this corner.
*   Printed: c_sa_held_ff c_sa_clocked_ff c_latch_held_ff c_latch_clocked_ff (per input, fF),
*   c_mos_ff_um2, and the reference capacitors' widths at L = 1 um, w_ref_sa_um and w_ref_latch_um
*   = 4 um x (clocked - held) / C(4 um x 1 um) (negative where the clocked cell presents less than the
*   held one). Limits: constant inputs (the lane's data changes sign every few bits), the copies' own
*   output loads, and the drawn block's wiring, which stays the same in runs 1 and 2.
*   If a held capacitance, the MOS capacitance, the rx_sa difference or the sum on sep..son is not
*   positive, or the copies' clock has no edges, the deck prints "kick.sp: VOID" and runs neither of
*   the next two runs (the post script then fails on the missing files).
* Run 1 (kmode 1): rx_dfe (spice/rx_dfe.sp with rx_tap1: the level spice/rx_tap1.sp, or under
*   signoff the extracted layout listed in signoff/lane.toml) with its samplers clocked.
* Run 2 (kmode 2): the measurement reference rx_dfe_kref (benches/kick_ref.sp, written from
*   spice/rx_dfe.sp by benches/kick_ref.py; never in a lane deck): the same rx_dfe with every clock
*   held low (every EMF at 0 V: the data latches track, every rx_sa rests in precharge, every rx_mux has
*   both selects low; nothing kicks) and one kit MOS capacitor (sg13_lv_nmos gate, L = 1 um) on each
*   sampler input net, sized in run 0: on sep sen sop son (one data latch and one edge sampler each)
*   w_ref_sa_um + w_ref_latch_um, on thp thn (the error sampler) w_ref_sa_um. Each net then carries
*   the clocked samplers' average input capacitance. No ideal buffer or switch.
*   (Before, the reference was rx_dfe itself with its clocks held: rx_sa in precharge presents 6.9 fF
*   an input at slow against 10.6 fF on average clocked, a lighter load; failure note "kick bench: the
*   held reference was a lighter load and was read at the other run's instants".)
* Circuit of runs 1 and 2: rx_bias from 100 uA into iref (40 fF of lane wire on vbn2 and vbn3), the
*   input sources below, four rx_clkbuf clock buffers, every code pin through 1 kohm, the DFE and each
*   DFE output through 10 fF into one rx_c2c (data) or the retiming rx_dff of its rx_demux4 (sampler
*   streams, on the lane's phase). Both summers take the same input (rx_tap1), so both are measured.
* Stimulus: PRBS7 (lanesim/prbs.py, seed 0x7F: a(n) = a(n-6) xor a(n-7)), 138 bits of 1/1.5 GHz,
*   bit k on [k UI, (k+1) UI], 40 ps linear edges (0-100 %) centred on the bit boundaries, as the
*   pattern vpat (+-1, a bench source) scaled into the summer input: the CTLE's output as its
*   Thevenin equivalent (benches/offset.sp): each side a source at the CTLE's output common mode
*   vdd - 0.15 V plus or minus 50 mV (+-100 mV differential) behind 540 ohm (the CTLE's rppd load),
*   and the lane's 20 fF wire a side.
* Clocks: four 750 MHz EMFs ckon x vdd (1 + tanh(12 sin(2 pi (t - t50) / 2 UI))) / 2 (39 ps 10-90 %)
*   behind 50 ohm, as in benches/lane.py, into rx_clkbuf and 50 fF of lane wire each; c0's source
*   rises (50 %) at t50 = 0.65 UI + 2k UI, c90 c180 c270 0.5, 1 and 1.5 UI later (failure note "a
*   negative eye loss from sampling on the eye's rising edge"). ckon = 1 in runs 0 and 1, 0 in run 2.
* Codes: taps t1 t2 t3 0, offsets 0, threshold th = 23 (sign 0: about 92 / 85 / 96 mV at tt / slow /
*   fast from the 3.99 / 3.68 / 4.19 mV step of benches/blk_dac.sp), near the summers' data level,
*   as after training: the error latch then decides near a zero input, as in the lane.
* Analysis: runs 1 and 2 to 138 UI at a 20 ps maximum step (failure note "the kick deck at 40 ps
*   stopped at fast with the rx_sa samplers"); wrdata kick_clocked.txt and kick_ref.txt: the buffered
*   c0 and c180 and both summer outputs.
* Measure (benches/kick.py with lanesim.measure summer_eyes): the lane's instants are the rising
*   crossings of vdd/2 of the clocked run's buffered c0 (even summer) and c180 (odd summer) from 8 UI
*   (warm-up) to the end less 1 UI (the reference run's c0 and c180 must stay below vdd/10). Eye
*   height of each summer = min over 1-bits - max over 0-bits (bits from aligning the samples' signs to
*   PRBS7), read at the lane's instants (both runs) and at each run's own centre (the shift of all its
*   instants within +-0.5 UI, 1 ps grid, with the largest height). Figures: eye_clocked_even_mv
*   eye_clocked_odd_mv eye_ref_even_mv eye_ref_odd_mv (at the instants), the same with _centre and the
*   centres' shifts centre_*_ps; loss_even_pct loss_odd_pct loss_even_centre_pct loss_odd_centre_pct =
*   100 (h_ref - h_clocked) / h_ref; eye_loss_pct: the largest of the four; samples; ngspice_s
*   (ngspice's elapsed time for the whole deck).
* Results (this deck, `signoff sim signoff/lane.toml kick --corner X`, rx_dfe with the extracted
*   rx_tap1 of the lean data latch (current-limited hold, track equaliser), rx_sa with its own-driver
*   set-reset latch, schematic leaf cells, no mismatch, 2026-12-20), slow / tt / fast:
*   run 0, per input: rx_sa 6.92 / 7.15 / 7.38 fF held, 10.65 / 11.19 / 11.72 fF clocked; rx_latch
*   16.53 / 18.48 / 20.26 fF tracking, 16.35 / 17.28 / 18.45 fF clocked; MOS 12.07 / 12.80 / 13.60
*   fF/um2; w_ref_sa_um 0.308 / 0.316 / 0.319, w_ref_latch_um -0.015 / -0.094 / -0.133;
*   eye clocked even / odd at the instants 161.35 / 164.14, 175.26 / 178.10, 182.43 / 185.25 mV,
*   at their centres 162.97 / 165.37, 175.33 / 178.64, 182.55 / 185.57 mV;
*   eye reference at the instants 164.74 / 168.07, 177.15 / 180.51, 183.70 / 187.22 mV, at their
*   centres 166.42 / 169.40, 179.03 / 181.70, 187.08 / 189.26 mV;
*   centres (ps from the instants; clocked even / odd, reference even / odd): -7 -6 -7 -5 at slow,
*   -6 +52 +49 +50 at tt, -16 -15 +89 +90 at fast (the reference eye's top is flat and its largest
*   height lies late in it at tt and fast);
*   loss even / odd at the instants 2.06 / 2.34, 1.07 / 1.34, 0.69 / 1.05 %, at the centres 2.08 /
*   2.38, 2.07 / 1.68, 2.42 / 1.95 %: eye_loss_pct 2.38 / 2.07 / 2.42 % (row kick_loss, at most 3 %:
*   met at every corner; the centres' reading is the worse at every corner); 128 / 129 / 129 samples;
*   ngspice 494 / 456 / 517 s for the three runs (on a machine shared with other simulations).
*   With the former data latch (the rx_tap1 of 4ff58de) and the present rx_sa, slow: 2.70 % (even /
*   odd 2.23 / 2.59 % at the instants, 2.50 / 2.70 % at the centres); rx_latch 17.90 fF tracking,
*   17.06 fF clocked. With the former rx_sa (its NOR set-reset latch, cells/rx_sa.sch of 4ff58de) and
*   the lean data latch, slow (this deck on a copy of the tree): 2.39 % (2.07 / 2.35 % at the
*   instants, 2.09 / 2.39 % at the centres; rx_sa 6.92 fF held, 10.64 fF clocked): the present
*   rx_sa's wider regenerating pair and latch leave the kick where it was.
*   The former deck (clocks held in rx_dfe itself, both eyes at the clocked instants) with the former
*   rx_sa gave 1.76 / 2.86 / 1.20 %; with the former pseudo-CML edge and error samplers (rx_latch +
*   rx_mux slave + rx_c2c; 40 ps step) 6.84 / 16.27 / 4.31 %.
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
.include benches/kick_ref.sp
.param cmv={vdd-0.225}
.param kmode=0
.param wkls=1u
.param wks=1u
.param ckv={1-floor(kmode/2)}

* supply
vvdd vdd 0 {vdd}
* clock EMFs (ckv = 1 in runs 0 and 1, 0 in run 2)
vckon ckon 0 dc {ckv}
bck0 ck0 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-4.33333333333e-10))))
bck90 ck90 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-7.66666666667e-10))))
bck180 ck180 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.1e-9))))
bck270 ck270 0 v=v(ckon)*{vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.43333333333e-9))))

.if (kmode == 0)
* run 0: the samplers' input capacitance. Their own clock buffer on c0's EMF; inputs straight from
* sources at the summer output's common mode (cmv) through 0 V sources (their currents).
rckm ck0 c0mi 50
xbm c0mi c0m vdd 0 rx_clkbuf
cw_c0m c0m 0 50f
* clocked pairs: differential input +60 / +70 mV and -60 / -50 mV
bsapa_p sapa_sp 0 v={cmv+0.030}
bsapa_n sapa_sn 0 v={cmv-0.030}
bsapb_p sapb_sp 0 v={cmv+0.035}
bsapb_n sapb_sn 0 v={cmv-0.035}
bsana_p sana_sp 0 v={cmv-0.030}
bsana_n sana_sn 0 v={cmv+0.030}
bsanb_p sanb_sp 0 v={cmv-0.025}
bsanb_n sanb_sn 0 v={cmv+0.025}
vmsapa_p sapa_sp sapa_p 0
vmsapa_n sapa_sn sapa_n 0
vmsapb_p sapb_sp sapb_p 0
vmsapb_n sapb_sn sapb_n 0
vmsana_p sana_sp sana_p 0
vmsana_n sana_sn sana_n 0
vmsanb_p sanb_sp sanb_p 0
vmsanb_n sanb_sn sanb_n 0
xsapa sapa_p sapa_n c0m sapa_o vdd 0 rx_sa
xsapb sapb_p sapb_n c0m sapb_o vdd 0 rx_sa
xsana sana_p sana_n c0m sana_o vdd 0 rx_sa
xsanb sanb_p sanb_n c0m sanb_o vdd 0 rx_sa
cw_sapa sapa_o 0 30f
cw_sapb sapb_o 0 30f
cw_sana sana_o 0 30f
cw_sanb sanb_o 0 30f
blapa_p lapa_sp 0 v={cmv+0.030}
blapa_n lapa_sn 0 v={cmv-0.030}
blapb_p lapb_sp 0 v={cmv+0.035}
blapb_n lapb_sn 0 v={cmv-0.035}
blana_p lana_sp 0 v={cmv-0.030}
blana_n lana_sn 0 v={cmv+0.030}
blanb_p lanb_sp 0 v={cmv-0.025}
blanb_n lanb_sn 0 v={cmv+0.025}
vmlapa_p lapa_sp lapa_p 0
vmlapa_n lapa_sn lapa_n 0
vmlapb_p lapb_sp lapb_p 0
vmlapb_n lapb_sn lapb_n 0
vmlana_p lana_sp lana_p 0
vmlana_n lana_sn lana_n 0
vmlanb_p lanb_sp lanb_p 0
vmlanb_n lanb_sn lanb_n 0
xlapa lapa_p lapa_n c0m lapa_op lapa_on vdd 0 rx_latch
xlapb lapb_p lapb_n c0m lapb_op lapb_on vdd 0 rx_latch
xlana lana_p lana_n c0m lana_op lana_on vdd 0 rx_latch
xlanb lanb_p lanb_n c0m lanb_op lanb_on vdd 0 rx_latch
cw_lapa_p lapa_op 0 30f
cw_lapa_n lapa_on 0 30f
cw_lapb_p lapb_op 0 30f
cw_lapb_n lapb_on 0 30f
cw_lana_p lana_op 0 30f
cw_lana_n lana_on 0 30f
cw_lanb_p lanb_op 0 30f
cw_lanb_n lanb_on 0 30f
* held copies (clk on vss: rx_sa in precharge, rx_latch tracking), differential ramp -60 -> +60 mV in 16 ns
bsah_p sah_sp 0 v={cmv}+0.5*(-0.06+7.5e6*time)
bsah_n sah_sn 0 v={cmv}-0.5*(-0.06+7.5e6*time)
vmsah_p sah_sp sah_p 0
vmsah_n sah_sn sah_n 0
xsah sah_p sah_n 0 sah_o vdd 0 rx_sa
cw_sah sah_o 0 30f
blah_p lah_sp 0 v={cmv}+0.5*(-0.06+7.5e6*time)
blah_n lah_sn 0 v={cmv}-0.5*(-0.06+7.5e6*time)
vmlah_p lah_sp lah_p 0
vmlah_n lah_sn lah_n 0
xlah lah_p lah_n 0 lah_op lah_on vdd 0 rx_latch
cw_lah_p lah_op 0 30f
cw_lah_n lah_on 0 30f
* the kit MOS capacitor of the reference, 4 um x 1 um, on the same ramp (one side)
bmc_s mc_s 0 v={cmv}+0.5*(-0.06+7.5e6*time)
vmmc mc_s mc 0
xmc 0 mc 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
.endif

.if (kmode > 0)
* runs 1 and 2: the lane bench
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
bip ipe 0 v={vdd-0.15}+0.05*v(pat)
bin ine 0 v={vdd-0.15}-0.05*v(pat)
rip ipe cp 540
rin ine cn 540
cw_cp cp 0 20f
cw_cn cn 0 20f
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
.endif

.if (kmode == 1)
* run 1: the DFE, its samplers clocked
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
.endif

.if (kmode == 2)
* run 2: the measurement reference, every clock held low, with the MOS capacitors sized in run 0
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe_kref
.endif

.control
set wr_singlescale
set wr_vecnames
* run 0: input capacitance of the samplers
save all
tran 5p 16n 0 5p
let vsup = v(vdd)[0]
let half = vsup/2
let tm1 = -1
let tm2 = -1
meas tran tm1 when v(c0m)=half rise=2
meas tran tm2 when v(c0m)=half rise=11
let slope = 3.75e6
let ok = 1
if tm1 < 0
  let ok = 0
end
if tm2 < tm1
  let ok = 0
end
* clocked pairs: C(t) - C(held) = charge difference / 5 mV a pin (the B copy 5 mV further on each pin)
let qa1 = integ(i(vmsapb_p) - i(vmsapa_p))/0.005
let qa2 = integ(i(vmsapb_n) - i(vmsapa_n))/(-0.005)
let qa3 = integ(i(vmsanb_p) - i(vmsana_p))/0.005
let qa4 = integ(i(vmsanb_n) - i(vmsana_n))/(-0.005)
let ql1 = integ(i(vmlapb_p) - i(vmlapa_p))/0.005
let ql2 = integ(i(vmlapb_n) - i(vmlapa_n))/(-0.005)
let ql3 = integ(i(vmlanb_p) - i(vmlana_p))/0.005
let ql4 = integ(i(vmlanb_n) - i(vmlana_n))/(-0.005)
let ia1 = i(vmsah_p)/slope
let ia2 = i(vmsah_n)/(-slope)
let il1 = i(vmlah_p)/slope
let il2 = i(vmlah_n)/(-slope)
let im = i(vmmc)/slope
let ma1 = -1e3
let ma2 = -1e3
let ma3 = -1e3
let ma4 = -1e3
let ml1 = -1e3
let ml2 = -1e3
let ml3 = -1e3
let ml4 = -1e3
let ha1 = -1e3
let ha2 = -1e3
let hl1 = -1e3
let hl2 = -1e3
let hm = -1e3
meas tran ma1 avg qa1 from=$&tm1 to=$&tm2
meas tran ma2 avg qa2 from=$&tm1 to=$&tm2
meas tran ma3 avg qa3 from=$&tm1 to=$&tm2
meas tran ma4 avg qa4 from=$&tm1 to=$&tm2
meas tran ml1 avg ql1 from=$&tm1 to=$&tm2
meas tran ml2 avg ql2 from=$&tm1 to=$&tm2
meas tran ml3 avg ql3 from=$&tm1 to=$&tm2
meas tran ml4 avg ql4 from=$&tm1 to=$&tm2
meas tran ha1 avg ia1 from=1n to=15n
meas tran ha2 avg ia2 from=1n to=15n
meas tran hl1 avg il1 from=1n to=15n
meas tran hl2 avg il2 from=1n to=15n
meas tran hm avg im from=1n to=15n
let topsa = (ma1 + ma2 + ma3 + ma4)/4
let topla = (ml1 + ml2 + ml3 + ml4)/4
let hsa = (ha1 + ha2)/2
let hla = (hl1 + hl2)/2
if hm < 1e-16
  let ok = 0
end
if hsa < 1e-16
  let ok = 0
end
if hla < 1e-16
  let ok = 0
end
if topsa < 0
  let ok = 0
end
if topsa + topla < 0
  let ok = 0
end
if ok = 1
  let csah = 1e15*hsa
  let csac = 1e15*(hsa + topsa)
  let clah = 1e15*hla
  let clac = 1e15*(hla + topla)
  let cmos = 1e15*hm/4
  let wsa = 4e-6*topsa/hm
  let wla = 4e-6*topla/hm
  let wls = wsa + wla
  let wsau = 1e6*wsa
  let wlau = 1e6*wla
  echo "c_sa_held_ff = $&csah"
  echo "c_sa_clocked_ff = $&csac"
  echo "c_latch_held_ff = $&clah"
  echo "c_latch_clocked_ff = $&clac"
  echo "c_mos_ff_um2 = $&cmos"
  echo "w_ref_sa_um = $&wsau"
  echo "w_ref_latch_um = $&wlau"
  alterparam wks = $&wsa
  alterparam wkls = $&wls
  * run 1: samplers clocked
  alterparam kmode = 1
  reset
  save v(vdd) v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
  tran 40p 92n 0 20p
  wrdata kick_clocked.txt v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
  * run 2: the measurement reference
  alterparam kmode = 2
  reset
  save v(vdd) v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
  tran 40p 92n 0 20p
  wrdata kick_ref.txt v(c0) v(c180) v(xdfe.sep) v(xdfe.sen) v(xdfe.sop) v(xdfe.son)
else
  echo "kick.sp: VOID: the capacitance run did not give positive capacitances"
end
rusage all
.endc
.end
