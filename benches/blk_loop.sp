blk_loop: the tap-one loop delay, data latch clock to 90 % of the tap-one step at the other summer (.tran)
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref.
* Stimulus: the summer inputs cp cn from two sources through 540 ohm (the CTLE's output resistance)
*   around the CTLE's output common mode (an idle rx_term + rx_ctle replica sets it); differential
*   input +-43 mV (+-40 mV at the summer outputs), toggling every 2 UI (40 ps steps) 0.5 UI after each
*   c0 edge, so that both data latches decide it and every c0 and c180 edge changes its latch's
*   decision; the latches track it (clock low) before they decide. Clocks: 750 MHz CMOS
*   pulses (40 ps edges) through 50 ohm into rx_clkbuf (the lane's buffer) and 50 fF of wire;
*   c90 c180 c270 follow c0 at UI/2 steps.
* Device under test: two copies of rx_dfe on the same inputs and clocks: copy a with t1 = 16 (sign 0),
*   copy b with t1 = 0; t2 t3 offsets th 0 in both. The difference a - b of each summer's output is
*   the tap-one contribution alone (both copies decide the same bits).
* Load: each rx_dfe output through 10 fF into one rx_c2c.
* Analysis: one .tran to 10.7 ns (5 ps maximum step).
* Measures: for each rising crossing of c0 (c180) at vdd/2 after the first two, the time until the
*   odd (even) summer's tap-one difference reaches 90 % of its step, from its value at the end of the
*   previous hold (1.05 UI before the edge) to its value at the end of this hold (0.95 UI after);
*   0 where it is there before the edge. loop_delay_ps and loop_delay_ui: the worst over both
*   phases and both step directions; tap1_step_mv (the smallest step, 2 x the tap weight).
.include spice/rx_tap1.sp
.include spice/rx_dfe.sp
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* stimulus
Vtp tp 0 0.9
Vtn tn 0 0.9
Rtp tp padp 50
Rtn tn padn 50
Cpp padp 0 200f
Cpn padn 0 200f
xterm padp padn rinp rinn vdd 0 rx_term
xrep rinp rinn rcp rcn 0 0 0 0 0 vbn1 vdd 0 rx_ctle
Vid vid 0 pwl(0 0.043 3170.0p 0.043 3210.0p -0.043 4503.3p -0.043 4543.3p 0.043 5836.7p 0.043 5876.7p -0.043 7170.0p -0.043 7210.0p 0.043 8503.3p 0.043 8543.3p -0.043 9836.7p -0.043 9876.7p 0.043 11170.0p 0.043 11210.0p -0.043 12503.3p -0.043 12543.3p 0.043)
Esp sp 0 vol='(v(rcp)+v(rcn))/2 + v(vid)/2'
Esn sn 0 vol='(v(rcp)+v(rcn))/2 - v(vid)/2'
Rsp sp cp 540
Rsn sn cn 540
Cwcp cp 0 20f
Cwcn cn 0 20f
Vc0 c0s 0 pulse(0 {vdd} 2646.7p 40p 40p 626.7p 1333.33p)
Rc0 c0s c0i 50
xc0b c0i c0 vdd 0 rx_clkbuf
Cwc0 c0 0 50f
Vc90 c90s 0 pulse(0 {vdd} 2980.0p 40p 40p 626.7p 1333.33p)
Rc90 c90s c90i 50
xc90b c90i c90 vdd 0 rx_clkbuf
Cwc90 c90 0 50f
Vc180 c180s 0 pulse(0 {vdd} 3313.3p 40p 40p 626.7p 1333.33p)
Rc180 c180s c180i 50
xc180b c180i c180 vdd 0 rx_clkbuf
Cwc180 c180 0 50f
Vc270 c270s 0 pulse(0 {vdd} 3646.7p 40p 40p 626.7p 1333.33p)
Rc270 c270s c270i 50
xc270b c270i c270 vdd 0 rx_clkbuf
Cwc270 c270 0 50f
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
+ adep aden adop adon aeep aeen aeop aeon aerp aern vbn2 vbn3 vdd 0 rx_dfe
xbdfe cp cn c0 c90 c180 c270 bt1_0 bt1_1 bt1_2 bt1_3 bt1_4 bt1_5 bt1_6
+ bt2_0 bt2_1 bt2_2 bt2_3 bt2_4 bt2_5 bt3_0 bt3_1 bt3_2 bt3_3 bt3_4 bt3_5
+ boffe_0 boffe_1 boffe_2 boffe_3 boffe_4 boffe_5 boffe_6 boffo_0 boffo_1 boffo_2 boffo_3 boffo_4 boffo_5 boffo_6
+ bth_0 bth_1 bth_2 bth_3 bth_4 bth_5 bth_6
+ bdep bden bdop bdon beep been beop beon berp bern vbn2 vbn3 vdd 0 rx_dfe
* load
Cadep adep 0 10f
Caden aden 0 10f
Cadop adop 0 10f
Cadon adon 0 10f
Caeep aeep 0 10f
Caeen aeen 0 10f
Caeop aeop 0 10f
Caeon aeon 0 10f
Caerp aerp 0 10f
Caern aern 0 10f
xac2c_de adep aden asde vdd 0 rx_c2c
xac2c_do adop adon asdo vdd 0 rx_c2c
xac2c_ee aeep aeen asee vdd 0 rx_c2c
xac2c_eo aeop aeon aseo vdd 0 rx_c2c
xac2c_er aerp aern aser vdd 0 rx_c2c
Cbdep bdep 0 10f
Cbden bden 0 10f
Cbdop bdop 0 10f
Cbdon bdon 0 10f
Cbeep beep 0 10f
Cbeen been 0 10f
Cbeop beop 0 10f
Cbeon beon 0 10f
Cberp berp 0 10f
Cbern bern 0 10f
xbc2c_de bdep bden bsde vdd 0 rx_c2c
xbc2c_do bdop bdon bsdo vdd 0 rx_c2c
xbc2c_ee beep been bsee vdd 0 rx_c2c
xbc2c_eo beop beon bseo vdd 0 rx_c2c
xbc2c_er berp bern bser vdd 0 rx_c2c
* analysis
.tran 2p 10667p 0 5p
* measures
.control
run
let half = {vdd}/2
let dodd = (v(xadfe.sop) - v(xadfe.son)) - (v(xbdfe.sop) - v(xbdfe.son))
let deven = (v(xadfe.sep) - v(xadfe.sen)) - (v(xbdfe.sep) - v(xbdfe.sen))
let worst = 0
let smin = 9
let nok = 0
let k = 3
while k <= 5
  let t0 = -1
  meas tran t0 when v(c0)=half rise=$&k
  let t1 = -1
  meas tran t1 when v(c180)=half rise=$&k
  if t0 > 0
    if t1 > 0
      let ta = t0 + 0.95*6.66667e-10
      let tb = t1 + 0.95*6.66667e-10
      let tc = t0 - 1.05*6.66667e-10
      let td = t1 - 1.05*6.66667e-10
      let tf0 = t0 - 6.66667e-10
      let tf1 = t1 - 6.66667e-10
      meas tran o0 find dodd at=$&tc
      meas tran o1 find dodd at=$&ta
      meas tran e0 find deven at=$&td
      meas tran e1 find deven at=$&tb
      let lo = o0 + 0.9*(o1 - o0)
      let le = e0 + 0.9*(e1 - e0)
      let xo = -1
      let xe = -1
      meas tran xo when dodd=$&lo cross=1 from=$&tf0 to=$&ta
      meas tran xe when deven=$&le cross=1 from=$&tf1 to=$&tb
      if xo > 0
        if xe > 0
          let nok = nok + 1
          if xo - t0 > worst
            let worst = xo - t0
          end
          if xe - t1 > worst
            let worst = xe - t1
          end
          if abs(o1 - o0) < smin
            let smin = abs(o1 - o0)
          end
          if abs(e1 - e0) < smin
            let smin = abs(e1 - e0)
          end
        end
      end
    end
  end
  let k = k + 1
end
if nok = 3
  let lps = worst * 1e12
  let lui = worst / 6.66667e-10
  let smv = smin * 1000
  echo "loop_delay_ps = $&lps"
  echo "loop_delay_ui = $&lui"
  echo "tap1_step_mv = $&smv"
end
.endc
.end
