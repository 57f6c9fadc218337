blk_loop: tap-one loop delay and tap-one hold margin in rx_dfe under clock skew and duty error (.tran)
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref.
* Stimulus: the summer inputs cp cn from two sources through 540 ohm (the CTLE's output resistance)
*   around the CTLE's output common mode (an idle rx_term + rx_ctle replica sets it). The data is a
*   square wave toggling once a clock period (every 2 UI), made like a clock (a 40 ps-edge source
*   through 50 ohm and rx_clkbuf, so that its timing follows the clock buffers at every corner) and
*   scaled to a differential amplitude (Vamp): +-43 mV in periods 0 to 4, toggling 330 ps after each
*   c0 source edge (at the summer output about 0.65 UI after c0, between c90 and c180: every sampler
*   sees settled data of one sign in both copies; the even summer's a - b still moves by up to 10 mV
*   with the data at +-43 mV, so its loop delay is taken at +-160 mV); +-160 mV from period 5 on, toggling 70 ps after
*   each c0 source edge (about 0.25 UI after c0 at the summer output, far from c180's and c0's
*   sampling edges and their tap-one releases). Every c0 and c180 edge changes its latch's decision.
* Clocks: 750 MHz CMOS waveforms (40 ps edges) through 50 ohm into rx_clkbuf (the lane's buffer) and
*   50 fF of wire; c90 c180 c270 follow c0 at UI/2 steps. One clock setting a period: periods 0 to 4
*   and 14 nominal; periods 5 to 13: duty 47 / 50 / 53 % (high time of every phase at the buffer
*   input) x skew -20 / 0 / +20 ps (c180 and c270 later than c0 and c90 by the skew), in that order
*   (duty outer). Rising edges of c0 stay on the 1333.33 ps grid; each period's falls follow its duty.
* Device under test: two copies of rx_dfe on the same inputs and clocks: copy a with t1 = 16 (sign 0),
*   copy b with t1 = 0; t2 t3 offsets th 0 in both. The difference a - b of each summer's output is
*   the tap-one contribution alone (both copies decide the same bits).
* Hold-time copies: two rx_latch, each behind 810 ohm at the summer's output CM (vdd - 0.225 V) with
*   20 fF, loaded as in benches/blk_latch.sp (tap-1 pairs of an rx_sum with two rx_idac at code 32,
*   the FF1 slave rx_mux, 20 fF), on a nominal clock pair through rx_clkbuf. Each input reverses
*   between +105 mV and -105 mV (the lane's data level at the summer output) once a period, at a time
*   set by a trigger waveform through its own rx_clkbuf (so that it follows the clock buffer's delay):
*   cycle j of copy c at -60 + 4 (2 (j - 1) + c - 1) ps from the clock source's edge, 22 settings in
*   4 ps steps for the two copies.
* Load: each CML data output of rx_dfe through 10 fF into one rx_c2c; each CMOS sampler stream into
*   12 fF (a demultiplexer's din pin and 10 fF of route).
* Analysis: one .tran to 22.3 ns (5 ps maximum step).
* Measures:
*   loop_delay_ps, loop_delay_ui: from a data latch's rising clock (50 %) to 90 % of the tap-one step
*     at the other summer (from the value 1.05 UI before the edge to the value 0.95 UI after it):
*     odd summer at the c0 edges of periods 2 to 13, even summer at the c180 edges of periods 6 to
*     13 (its a - b at +-43 mV carries a data-dependent residue, see the header of the stimulus);
*     the worst. tap1_step_mv: the smallest of those steps (2 x the tap weight).
*   latch_hold_ps: the hold-time copies' latest input zero crossing after their clock edge (50 %)
*     whose reversal still changed the decision (read 0.95 UI after the edge), both directions; the
*     bench fails (prints no figure) unless all reversals before it flipped and none after it did.
*   tap1_keep_ps: for every sampling edge of periods 5 to 13 (odd summer at c180's rise, even summer at
*     c0's rise) the time from that edge at which the tap-one correction at that summer (a - b) has
*     fallen to 90 % of its value at the 50 % fall of the driving latch's clock (c0 for the odd
*     summer, c180 for the even summer); the worst (negative when before the edge). tap1_held_mv: the
*     smallest held value.
*   hold_margin_ps = tap1_keep_ps - latch_hold_ps (worst over skew, duty, both summers).
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* stimulus: summer inputs
Vtp tp 0 0.9
Vtn tn 0 0.9
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn rinp rinn vdd 0 rx_term
xrep rinp rinn rcp rcn 0 0 0 0 0 vbn1 vdd 0 rx_ctle
Vdat dats 0 pwl(0 {vdd} 2976.7p {vdd} 3016.7p 0 4310.0p 0 4350.0p {vdd} 5643.3p {vdd} 5683.3p 0 6976.7p 0 7016.7p {vdd} 8310.0p {vdd} 8350.0p 0 9383.3p 0 9423.3p {vdd} 10716.7p {vdd} 10756.7p 0 12050.0p 0 12090.0p {vdd} 13383.3p {vdd} 13423.3p 0 14716.7p 0 14756.7p {vdd} 16050.0p {vdd} 16090.0p 0 17383.3p 0 17423.3p {vdd} 18716.7p {vdd} 18756.7p 0 20050.0p 0 20090.0p {vdd} 21383.3p {vdd} 21423.3p 0)
Rdat dats dati 50
xdatb dati dat vdd 0 rx_clkbuf
Cwdat dat 0 50f
Vamp amp 0 pwl(0 0.043 9083.3p 0.043 9183.3p 0.16)
Esp sp 0 vol='(v(rcp)+v(rcn))/2 + v(amp)*(v(dat)/{vdd} - 0.5)'
Esn sn 0 vol='(v(rcp)+v(rcn))/2 - v(amp)*(v(dat)/{vdd} - 0.5)'
Rsp sp cp 540
Rsn sn cn 540
Cwcp cp 0 20f
Cwcn cn 0 20f
* stimulus: clocks (one duty and skew combination a period, see the header)
Vc0 c0s 0 pwl(0 0 2646.7p 0 2686.7p {vdd} 3313.3p {vdd} 3353.3p 0 3980.0p 0 4020.0p {vdd} 4646.7p {vdd} 4686.7p 0 5313.3p 0 5353.3p {vdd} 5980.0p {vdd} 6020.0p 0 6646.7p 0 6686.7p {vdd} 7313.3p {vdd} 7353.3p 0 7980.0p 0 8020.0p {vdd} 8646.7p {vdd} 8686.7p 0 9313.3p 0 9353.3p {vdd} 9940.0p {vdd} 9980.0p 0 10646.7p 0 10686.7p {vdd} 11273.3p {vdd} 11313.3p 0 11980.0p 0 12020.0p {vdd} 12606.7p {vdd} 12646.7p 0 13313.3p 0 13353.3p {vdd} 13980.0p {vdd} 14020.0p 0 14646.7p 0 14686.7p {vdd} 15313.3p {vdd} 15353.3p 0 15980.0p 0 16020.0p {vdd} 16646.7p {vdd} 16686.7p 0 17313.3p 0 17353.3p {vdd} 18020.0p {vdd} 18060.0p 0 18646.7p 0 18686.7p {vdd} 19353.3p {vdd} 19393.3p 0 19980.0p 0 20020.0p {vdd} 20686.7p {vdd} 20726.7p 0 21313.3p 0 21353.3p {vdd} 21980.0p {vdd} 22020.0p 0)
Rc0 c0s c0i 50
xc0b c0i c0 vdd 0 rx_clkbuf
Cwc0 c0 0 50f
Vc90 c90s 0 pwl(0 0 2980.0p 0 3020.0p {vdd} 3646.7p {vdd} 3686.7p 0 4313.3p 0 4353.3p {vdd} 4980.0p {vdd} 5020.0p 0 5646.7p 0 5686.7p {vdd} 6313.3p {vdd} 6353.3p 0 6980.0p 0 7020.0p {vdd} 7646.7p {vdd} 7686.7p 0 8313.3p 0 8353.3p {vdd} 8980.0p {vdd} 9020.0p 0 9646.7p 0 9686.7p {vdd} 10273.3p {vdd} 10313.3p 0 10980.0p 0 11020.0p {vdd} 11606.7p {vdd} 11646.7p 0 12313.3p 0 12353.3p {vdd} 12940.0p {vdd} 12980.0p 0 13646.7p 0 13686.7p {vdd} 14313.3p {vdd} 14353.3p 0 14980.0p 0 15020.0p {vdd} 15646.7p {vdd} 15686.7p 0 16313.3p 0 16353.3p {vdd} 16980.0p {vdd} 17020.0p 0 17646.7p 0 17686.7p {vdd} 18353.3p {vdd} 18393.3p 0 18980.0p 0 19020.0p {vdd} 19686.7p {vdd} 19726.7p 0 20313.3p 0 20353.3p {vdd} 21020.0p {vdd} 21060.0p 0 21646.7p 0 21686.7p {vdd} 22313.3p {vdd} 22353.3p 0)
Rc90 c90s c90i 50
xc90b c90i c90 vdd 0 rx_clkbuf
Cwc90 c90 0 50f
Vc180 c180s 0 pwl(0 0 3313.3p 0 3353.3p {vdd} 3980.0p {vdd} 4020.0p 0 4646.7p 0 4686.7p {vdd} 5313.3p {vdd} 5353.3p 0 5980.0p 0 6020.0p {vdd} 6646.7p {vdd} 6686.7p 0 7313.3p 0 7353.3p {vdd} 7980.0p {vdd} 8020.0p 0 8646.7p 0 8686.7p {vdd} 9313.3p {vdd} 9353.3p 0 9960.0p 0 10000.0p {vdd} 10586.7p {vdd} 10626.7p 0 11313.3p 0 11353.3p {vdd} 11940.0p {vdd} 11980.0p 0 12666.7p 0 12706.7p {vdd} 13293.3p {vdd} 13333.3p 0 13960.0p 0 14000.0p {vdd} 14626.7p {vdd} 14666.7p 0 15313.3p 0 15353.3p {vdd} 15980.0p {vdd} 16020.0p 0 16666.7p 0 16706.7p {vdd} 17333.3p {vdd} 17373.3p 0 17960.0p 0 18000.0p {vdd} 18666.7p {vdd} 18706.7p 0 19313.3p 0 19353.3p {vdd} 20020.0p {vdd} 20060.0p 0 20666.7p 0 20706.7p {vdd} 21373.3p {vdd} 21413.3p 0 21980.0p 0 22020.0p {vdd} 22646.7p {vdd} 22686.7p 0)
Rc180 c180s c180i 50
xc180b c180i c180 vdd 0 rx_clkbuf
Cwc180 c180 0 50f
Vc270 c270s 0 pwl(0 0 3646.7p 0 3686.7p {vdd} 4313.3p {vdd} 4353.3p 0 4980.0p 0 5020.0p {vdd} 5646.7p {vdd} 5686.7p 0 6313.3p 0 6353.3p {vdd} 6980.0p {vdd} 7020.0p 0 7646.7p 0 7686.7p {vdd} 8313.3p {vdd} 8353.3p 0 8980.0p 0 9020.0p {vdd} 9646.7p {vdd} 9686.7p 0 10293.3p 0 10333.3p {vdd} 10920.0p {vdd} 10960.0p 0 11646.7p 0 11686.7p {vdd} 12273.3p {vdd} 12313.3p 0 13000.0p 0 13040.0p {vdd} 13626.7p {vdd} 13666.7p 0 14293.3p 0 14333.3p {vdd} 14960.0p {vdd} 15000.0p 0 15646.7p 0 15686.7p {vdd} 16313.3p {vdd} 16353.3p 0 17000.0p 0 17040.0p {vdd} 17666.7p {vdd} 17706.7p 0 18293.3p 0 18333.3p {vdd} 19000.0p {vdd} 19040.0p 0 19646.7p 0 19686.7p {vdd} 20353.3p {vdd} 20393.3p 0 21000.0p 0 21040.0p {vdd} 21706.7p {vdd} 21746.7p 0 22313.3p 0 22353.3p {vdd} 22980.0p {vdd} 23020.0p 0)
Rc270 c270s c270i 50
xc270b c270i c270 vdd 0 rx_clkbuf
Cwc270 c270 0 50f
* DAC codes (through 1 kohm to vdd for a 1, to ground for a 0): copy a t1 = 16, all else 0
Rat1_0 at1_0 0 1k
Rat1_1 at1_1 0 1k
Rat1_2 at1_2 0 1k
Rat1_3 at1_3 0 1k
Rat1_4 at1_4 vdd 1k
Rat1_5 at1_5 0 1k
Rat1_6 at1_6 0 1k
Rat2_0 at2_0 0 1k
Rat2_1 at2_1 0 1k
Rat2_2 at2_2 0 1k
Rat2_3 at2_3 0 1k
Rat2_4 at2_4 0 1k
Rat2_5 at2_5 0 1k
Rat3_0 at3_0 0 1k
Rat3_1 at3_1 0 1k
Rat3_2 at3_2 0 1k
Rat3_3 at3_3 0 1k
Rat3_4 at3_4 0 1k
Rat3_5 at3_5 0 1k
Raoffe_0 aoffe_0 0 1k
Raoffe_1 aoffe_1 0 1k
Raoffe_2 aoffe_2 0 1k
Raoffe_3 aoffe_3 0 1k
Raoffe_4 aoffe_4 0 1k
Raoffe_5 aoffe_5 0 1k
Raoffe_6 aoffe_6 0 1k
Raoffo_0 aoffo_0 0 1k
Raoffo_1 aoffo_1 0 1k
Raoffo_2 aoffo_2 0 1k
Raoffo_3 aoffo_3 0 1k
Raoffo_4 aoffo_4 0 1k
Raoffo_5 aoffo_5 0 1k
Raoffo_6 aoffo_6 0 1k
Rath_0 ath_0 0 1k
Rath_1 ath_1 0 1k
Rath_2 ath_2 0 1k
Rath_3 ath_3 0 1k
Rath_4 ath_4 0 1k
Rath_5 ath_5 0 1k
Rath_6 ath_6 0 1k
Rbt1_0 bt1_0 0 1k
Rbt1_1 bt1_1 0 1k
Rbt1_2 bt1_2 0 1k
Rbt1_3 bt1_3 0 1k
Rbt1_4 bt1_4 0 1k
Rbt1_5 bt1_5 0 1k
Rbt1_6 bt1_6 0 1k
Rbt2_0 bt2_0 0 1k
Rbt2_1 bt2_1 0 1k
Rbt2_2 bt2_2 0 1k
Rbt2_3 bt2_3 0 1k
Rbt2_4 bt2_4 0 1k
Rbt2_5 bt2_5 0 1k
Rbt3_0 bt3_0 0 1k
Rbt3_1 bt3_1 0 1k
Rbt3_2 bt3_2 0 1k
Rbt3_3 bt3_3 0 1k
Rbt3_4 bt3_4 0 1k
Rbt3_5 bt3_5 0 1k
Rboffe_0 boffe_0 0 1k
Rboffe_1 boffe_1 0 1k
Rboffe_2 boffe_2 0 1k
Rboffe_3 boffe_3 0 1k
Rboffe_4 boffe_4 0 1k
Rboffe_5 boffe_5 0 1k
Rboffe_6 boffe_6 0 1k
Rboffo_0 boffo_0 0 1k
Rboffo_1 boffo_1 0 1k
Rboffo_2 boffo_2 0 1k
Rboffo_3 boffo_3 0 1k
Rboffo_4 boffo_4 0 1k
Rboffo_5 boffo_5 0 1k
Rboffo_6 boffo_6 0 1k
Rbth_0 bth_0 0 1k
Rbth_1 bth_1 0 1k
Rbth_2 bth_2 0 1k
Rbth_3 bth_3 0 1k
Rbth_4 bth_4 0 1k
Rbth_5 bth_5 0 1k
Rbth_6 bth_6 0 1k
* device under test
xadfe cp cn c0 c90 c180 c270 at1_0 at1_1 at1_2 at1_3 at1_4 at1_5 at1_6
+ at2_0 at2_1 at2_2 at2_3 at2_4 at2_5 at3_0 at3_1 at3_2 at3_3 at3_4 at3_5
+ aoffe_0 aoffe_1 aoffe_2 aoffe_3 aoffe_4 aoffe_5 aoffe_6 aoffo_0 aoffo_1 aoffo_2 aoffo_3 aoffo_4 aoffo_5 aoffo_6
+ ath_0 ath_1 ath_2 ath_3 ath_4 ath_5 ath_6
+ adep aden adop adon aee aeo aer vbn2 vbn3 vdd 0 rx_dfe
xbdfe cp cn c0 c90 c180 c270 bt1_0 bt1_1 bt1_2 bt1_3 bt1_4 bt1_5 bt1_6
+ bt2_0 bt2_1 bt2_2 bt2_3 bt2_4 bt2_5 bt3_0 bt3_1 bt3_2 bt3_3 bt3_4 bt3_5
+ boffe_0 boffe_1 boffe_2 boffe_3 boffe_4 boffe_5 boffe_6 boffo_0 boffo_1 boffo_2 boffo_3 boffo_4 boffo_5 boffo_6
+ bth_0 bth_1 bth_2 bth_3 bth_4 bth_5 bth_6
+ bdep bden bdop bdon bee beo ber vbn2 vbn3 vdd 0 rx_dfe
* load
Cadep adep 0 10f
Caden aden 0 10f
Cadop adop 0 10f
Cadon adon 0 10f
Caee aee 0 12f
Caeo aeo 0 12f
Caer aer 0 12f
xac2c_de adep aden asde vdd 0 rx_c2c
xac2c_do adop adon asdo vdd 0 rx_c2c
Cbdep bdep 0 10f
Cbden bden 0 10f
Cbdop bdop 0 10f
Cbdon bdon 0 10f
Cbee bee 0 12f
Cbeo beo 0 12f
Cber ber 0 12f
xbc2c_de bdep bden bsde vdd 0 rx_c2c
xbc2c_do bdop bdon bsdo vdd 0 rx_c2c
* hold-time copies: two rx_latch, each on its own input with its real load, on a nominal clock pair
Vch chs 0 pulse(0 {vdd} 2646.7p 40p 40p 626.7p 1333.3p)
Rch chs chi 50
xchb chi ckh vdd 0 rx_clkbuf
Cwch ckh 0 50f
Vchb chbs 0 pulse(0 {vdd} 3313.3p 40p 40p 626.7p 1333.3p)
Rchb chbs chbi 50
xchbb chbi ckhb vdd 0 rx_clkbuf
Cwchb ckhb 0 50f
Va1 ha 0 1.0
Vb1 hb 0 {vdd}
Vtg1 tg1s 0 pwl(0 0 3920.0p 0 3960.0p {vdd} 5261.3p {vdd} 5301.3p 0 6602.7p 0 6642.7p {vdd} 7944.0p {vdd} 7984.0p 0 9285.3p 0 9325.3p {vdd} 10626.7p {vdd} 10666.7p 0 11968.0p 0 12008.0p {vdd} 13309.3p {vdd} 13349.3p 0 14650.7p 0 14690.7p {vdd} 15992.0p {vdd} 16032.0p 0 17333.3p 0 17373.3p {vdd} 18674.7p {vdd} 18714.7p 0 20016.0p 0 20056.0p {vdd} 21357.3p {vdd} 21397.3p 0 22698.7p 0 22738.7p {vdd})
Rtg1 tg1s tg1i 50
xtg1b tg1i tg1 vdd 0 rx_clkbuf
Ctg1 tg1 0 50f
Ehp1 hsp1 0 vol='{vdd} - 0.225 + 0.5*(0.21*v(tg1)/{vdd} - 0.105)'
Ehn1 hsn1 0 vol='{vdd} - 0.225 - 0.5*(0.21*v(tg1)/{vdd} - 0.105)'
Rhp1 hsp1 hip1 810
Rhn1 hsn1 hin1 810
Chp1 hip1 0 20f
Chn1 hin1 0 20f
xhl1 hip1 hin1 ckh hop1 hon1 vdd 0 rx_latch
xhs1 ha ha hop1 hon1 hb hb hb hb hs1op hs1on hs1hp hs1hn hs1tl hs11a hs11b hs12a hs12b hs13a hs13b vbn2 vdd 0 rx_sum
xhd1a 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd hs11a hs11b vdd vbn2 0 rx_idac
xhd1b 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd hs11a hs11b vdd vbn2 0 rx_idac
xhm1 hop1 hon1 hm1p hm1n ckh ckhb hm1p hm1n vbn3 vdd 0 rx_mux
Cho1p hop1 0 20f
Cho1n hon1 0 20f
Vtg2 tg2s 0 pwl(0 0 3924.0p 0 3964.0p {vdd} 5265.3p {vdd} 5305.3p 0 6606.7p 0 6646.7p {vdd} 7948.0p {vdd} 7988.0p 0 9289.3p 0 9329.3p {vdd} 10630.7p {vdd} 10670.7p 0 11972.0p 0 12012.0p {vdd} 13313.3p {vdd} 13353.3p 0 14654.7p 0 14694.7p {vdd} 15996.0p {vdd} 16036.0p 0 17337.3p 0 17377.3p {vdd} 18678.7p {vdd} 18718.7p 0 20020.0p 0 20060.0p {vdd} 21361.3p {vdd} 21401.3p 0 22702.7p 0 22742.7p {vdd})
Rtg2 tg2s tg2i 50
xtg2b tg2i tg2 vdd 0 rx_clkbuf
Ctg2 tg2 0 50f
Ehp2 hsp2 0 vol='{vdd} - 0.225 + 0.5*(0.21*v(tg2)/{vdd} - 0.105)'
Ehn2 hsn2 0 vol='{vdd} - 0.225 - 0.5*(0.21*v(tg2)/{vdd} - 0.105)'
Rhp2 hsp2 hip2 810
Rhn2 hsn2 hin2 810
Chp2 hip2 0 20f
Chn2 hin2 0 20f
xhl2 hip2 hin2 ckh hop2 hon2 vdd 0 rx_latch
xhs2 ha ha hop2 hon2 hb hb hb hb hs2op hs2on hs2hp hs2hn hs2tl hs21a hs21b hs22a hs22b hs23a hs23b vbn2 vdd 0 rx_sum
xhd2a 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd hs21a hs21b vdd vbn2 0 rx_idac
xhd2b 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd hs21a hs21b vdd vbn2 0 rx_idac
xhm2 hop2 hon2 hm2p hm2n ckh ckhb hm2p hm2n vbn3 vdd 0 rx_mux
Cho2p hop2 0 20f
Cho2n hon2 0 20f
* analysis
.tran 2p 22300p 0 5p
.control
run
let half = {vdd}/2
let dodd = (v(xadfe.sop) - v(xadfe.son)) - (v(xbdfe.sop) - v(xbdfe.son))
let deven = (v(xadfe.sep) - v(xadfe.sen)) - (v(xbdfe.sep) - v(xbdfe.sen))
* --- tap-one loop delay: odd summer at c0 rises 3 to 5 (periods 2 to 4, +-43 mV, nominal clocks);
* both summers at the rises 6 (odd) or 7 (even) to 14 (periods 5 or 6 to 13, +-160 mV, every clock setting) ---
let worst = 0
let smin = 9
let nok = 0
let k = 3
while k <= 14
  let t0 = -1
  meas tran t0 when v(c0)=half rise=$&k
  let t1 = -1
  meas tran t1 when v(c180)=half rise=$&k
  let ta = t0 + 0.95*6.66667e-10
  let tb = t1 + 0.95*6.66667e-10
  let tc = t0 - 1.05*6.66667e-10
  let td = t1 - 1.05*6.66667e-10
  let tf0 = t0 - 6.66667e-10
  let tf1 = t1 - 6.66667e-10
  meas tran o0 find dodd at=$&tc
  meas tran o1 find dodd at=$&ta
  let lo = o0 + 0.9*(o1 - o0)
  let xo = -1
  meas tran xo when dodd=$&lo cross=1 from=$&tf0 to=$&ta
  if t0 > 0
    if xo > 0
      let nok = nok + 1
      if xo - t0 > worst
        let worst = xo - t0
      end
      if abs(o1 - o0) < smin
        let smin = abs(o1 - o0)
      end
    end
  end
  if k >= 7
    meas tran e0 find deven at=$&td
    meas tran e1 find deven at=$&tb
    let le = e0 + 0.9*(e1 - e0)
    let xe = -1
    meas tran xe when deven=$&le cross=1 from=$&tf1 to=$&tb
    if t1 > 0
      if xe > 0
        let nok = nok + 1
        if xe - t1 > worst
          let worst = xe - t1
        end
        if abs(e1 - e0) < smin
          let smin = abs(e1 - e0)
        end
      end
    end
  end
  if k = 5
    let k = 6
  else
    let k = k + 1
  end
end
if nok = 20
  if smin > 0.025
    let lps = worst * 1e12
    let lui = worst / 6.66667e-10
    let smv = smin * 1000
    echo "loop_delay_ps = $&lps"
    echo "loop_delay_ui = $&lui"
    echo "tap1_step_mv = $&smv"
  end
end
* --- hold time of the sampling latch: the two hold-time copies, cycles 1 to 14 ---
let vh1 = v(hop1) - v(hon1)
let vh2 = v(hop2) - v(hon2)
let vi1 = v(hip1) - v(hin1)
let vi2 = v(hip2) - v(hin2)
let thold = -1000
let tnf = 1000
let nh = 0
let j = 1
while j <= 14
  let jr = j + 1
  let tcj = -1
  meas tran tcj when v(ckh)=half rise=$&jr
  let sgn = 1
  if j % 2 = 0
    let sgn = -1
  end
  let ta = tcj - 200p
  let tb = tcj + 300p
  let tq = tcj + 0.95*6.66667e-10
  let x1 = -1
  let x2 = -1
  meas tran x1 when vi1=0 cross=1 from=$&ta to=$&tb
  meas tran x2 when vi2=0 cross=1 from=$&ta to=$&tb
  meas tran q1 find vh1 at=$&tq
  meas tran q2 find vh2 at=$&tq
  if tcj > 0
    if x1 > 0
      if x2 > 0
        let nh = nh + 1
        let r1 = (x1 - tcj)*1e12
        let r2 = (x2 - tcj)*1e12
        if q1*sgn > 0.25
          if r1 > thold
            let thold = r1
          end
        else
          if r1 < tnf
            let tnf = r1
          end
        end
        if q2*sgn > 0.25
          if r2 > thold
            let thold = r2
          end
        else
          if r2 < tnf
            let tnf = r2
          end
        end
      end
    end
  end
  let j = j + 1
end
let hok = 0
if nh = 14
  if thold > -999
    if tnf < 999
      if thold < tnf
        let hok = 1
      end
    end
  end
end
if hok = 1
  echo "latch_hold_ps = $&thold"
else
  echo "hold time not found: flips and non-flips not separated inside the swept range (nh = $&nh, latest flip $&thold ps, earliest non-flip $&tnf ps)"
end
* --- hold margin: tap-one keep after each sampling edge, periods 5 to 13 ---
* odd summer: sampling edge c180 rise (period k), driving latch clock c0 falls in period k;
* even summer: sampling edge c0 rise (period k+1), driving latch clock c180 falls in period k.
let rmin = 1000
let nr = 0
let hmin = 9
let k = 5
while k <= 13
  let k1 = k + 1
  let k2 = k + 2
  let r1 = -1
  let r0 = -1
  let f0 = -1
  let f1 = -1
  meas tran r1 when v(c180)=half rise=$&k1
  meas tran r0 when v(c0)=half rise=$&k2
  meas tran f0 when v(c0)=half fall=$&k1
  meas tran f1 when v(c180)=half fall=$&k1
  meas tran ho find dodd at=$&f0
  meas tran he find deven at=$&f1
  let lvo = 0.9*ho
  let lve = 0.9*he
  let f0b = f0 + 500p
  let f1b = f1 + 500p
  let yo = -1
  let ye = -1
  meas tran yo when dodd=$&lvo cross=1 from=$&f0 to=$&f0b
  meas tran ye when deven=$&lve cross=1 from=$&f1 to=$&f1b
  if r1 > 0
    if r0 > 0
      if yo > 0
        if ye > 0
          let nr = nr + 1
          let qo = (yo - r1)*1e12
          let qe = (ye - r0)*1e12
          echo "period $&k: keep odd $&qo ps (held $&ho V), even $&qe ps (held $&he V)"
          if qo < rmin
            let rmin = qo
          end
          if qe < rmin
            let rmin = qe
          end
          if abs(ho) < hmin
            let hmin = abs(ho)
          end
          if abs(he) < hmin
            let hmin = abs(he)
          end
        end
      end
    end
  end
  let k = k + 1
end
if nr = 9
  if hmin > 0.005
    echo "tap1_keep_ps = $&rmin"
    let hmv = hmin*1000
    echo "tap1_held_mv = $&hmv"
    if hok = 1
      let hm = rmin - thold
      echo "hold_margin_ps = $&hm"
    end
  end
end
.endc
.end
