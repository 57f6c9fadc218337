blk_latch: rx_latch sensitivity, clock-to-output, offset, decision memory, setup/hold and aperture, swing, current (transient)
* Supplies: vdd from {vdd}; 100 uA into rx_bias's iref (vbn2 biases the load's summer and DACs, vbn3 the
*   mux). The latch's own supply pin is fed through the 0 V source Vdut (its current).
* Stimulus: the latch inputs from two sources through 810 ohm each (the summer's load resistance) at
*   the summer's output common mode vdd - 0.225 V (0.975 V tt, 0.915 V slow, 1.035 V fast, as
*   benches/blk_sum_dc.sp prints sum_cm), differential input a PWL with 40 ps steps, changed 300 ps
*   after each decision edge: pairs (-200 mV, +v), (+200 mV, -v) for v = 1 2 5 10 20 50 mV (each small
*   input after 200 mV of the other sign), then a ramp from -4 to +4 mV in 0.25 mV steps (one a cycle).
*   Clock: a 750 MHz CMOS pulse (40 ps edges) through 50 ohm into rx_clkbuf (the lane's clock buffer),
*   whose output, with 50 fF of wire, is the latch clock.
* Device under test: rx_latch (decides at the rising clock edge).
* Load: its real next stage on each output: the tap-1 pairs of an rx_sum (the other summer, its
*   tap-1 tails fed by two rx_idac at code 32, bits and complements at the rails), the FF1 slave
*   rx_mux, and 20 fF of wire.
* Search copy: a second rx_latch with the same input network and load on its own rx_clkbuf from the
*   same clock source; after the main run, short runs of two clock periods search (bracketing, 9 or 10
*   halvings) the time or level of a change at its input (source side) and read its decision
*   0.95 UI after its second rising clock edge. Input change times are the differential input's zero
*   crossing at the latch pins, relative to the clock's 50 % crossing at the clk pin.
* Analysis: one .tran to 78.67 ns (10 ps maximum step), then 9 x 9 + 4 x 10 runs of 5.1 ns.
* Measures: latch_sens_mv (the smallest v of the sequence whose decisions, both signs, are right and
*   at least 0.25 V by 600 ps after the clock edge), latch_ckq_<v>mv_ps (clock 50 % to 50 % of the
*   held output swing, in the decided direction, worse sign, for v = 5, 20, 50 mV and the 200 mV
*   inputs), latch_offset_mv (input at the ramp's first decision 1 minus 0.125 mV: the nominal offset,
*   no mismatch), latch_swing_v (held |outp - outn|), latch_current_ma (mean supply current of the
*   latch, 20 to 60 ns);
*   latch_hold_ps: the hold time for an input of the lane's size: +105 mV reversed to -105 mV (and the
*   opposite), the latest change after the clock edge that still flips the decision, worse sign (the
*   definition benches/blk_loop.sp and the tap1 bench use for hold_margin_ps);
*   latch_setup_10mv_ps / latch_hold_10mv_ps / latch_aperture_ps: a 10 mV decision against 105 mV of
*   the other sign before it (setup: the latest change to +10 mV that still decides +) or after it
*   (hold: the latest change to -105 mV that still flips it), and the window between them;
*   latch_threshold_mv and latch_memory_mv: the DC input at which the decision changes after a cycle
*   at -200 mV, and the threshold after +200 mV minus that one (decision memory, hysteresis);
*   latch_threshold_cm_lo_mv / _hi_mv / _shift_mv: the threshold with the input common mode 75 mV
*   below / above vdd - 0.225 V and their difference (offset against input common mode; without
*   mismatch it is the circuit's own; run with samples for the mismatch part).
* supplies
Vsup vdd 0 {vdd}
Iref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
* stimulus
Vid vid 0 pwl(0 0 1633.3p 0 1673.3p -0.2 2966.7p -0.2 3006.7p 0.001 4300.0p 0.001 4340.0p 0.2 5633.3p 0.2 5673.3p -0.001 6966.7p -0.001 7006.7p -0.2 8300.0p -0.2 8340.0p 0.002 9633.3p 0.002 9673.3p 0.2 10966.7p 0.2 11006.7p -0.002 12300.0p -0.002 12340.0p -0.2 13633.3p -0.2 13673.3p 0.005 14966.7p 0.005 15006.7p 0.2 16300.0p 0.2 16340.0p -0.005 17633.3p -0.005 17673.3p -0.2 18966.7p -0.2 19006.7p 0.01 20300.0p 0.01 20340.0p 0.2 21633.3p 0.2 21673.3p -0.01 22966.7p -0.01 23006.7p -0.2 24300.0p -0.2 24340.0p 0.02 25633.3p 0.02 25673.3p 0.2 26966.7p 0.2 27006.7p -0.02 28300.0p -0.02 28340.0p -0.2 29633.3p -0.2 29673.3p 0.05 30966.7p 0.05 31006.7p 0.2 32300.0p 0.2 32340.0p -0.05 33633.4p -0.05 33673.4p -0.004 34966.7p -0.004 35006.7p -0.00375 36300.0p -0.00375 36340.0p -0.0035 37633.4p -0.0035 37673.4p -0.00325 38966.7p -0.00325 39006.7p -0.003 40300.0p -0.003 40340.0p -0.00275 41633.4p -0.00275 41673.4p -0.0025 42966.7p -0.0025 43006.7p -0.00225 44300.0p -0.00225 44340.0p -0.002 45633.4p -0.002 45673.4p -0.00175 46966.7p -0.00175 47006.7p -0.0015 48300.0p -0.0015 48340.0p -0.00125 49633.4p -0.00125 49673.4p -0.001 50966.7p -0.001 51006.7p -0.00075 52300.0p -0.00075 52340.0p -0.0005 53633.4p -0.0005 53673.4p -0.00025 54966.7p -0.00025 55006.7p 0 56300.0p 0 56340.0p 0.00025 57633.4p 0.00025 57673.4p 0.0005 58966.7p 0.0005 59006.7p 0.00075 60300.0p 0.00075 60340.0p 0.001 61633.4p 0.001 61673.4p 0.00125 62966.7p 0.00125 63006.7p 0.0015 64300.0p 0.0015 64340.0p 0.00175 65633.4p 0.00175 65673.4p 0.002 66966.7p 0.002 67006.7p 0.00225 68300.0p 0.00225 68340.0p 0.0025 69633.4p 0.0025 69673.4p 0.00275 70966.7p 0.00275 71006.7p 0.003 72300.0p 0.003 72340.0p 0.00325 73633.4p 0.00325 73673.4p 0.0035 74966.7p 0.0035 75006.7p 0.00375 76300.0p 0.00375 76340.0p 0.004)
Esp sp 0 vol='{vdd} - 0.225 + v(vid)/2'
Esn sn 0 vol='{vdd} - 0.225 - v(vid)/2'
Rsp sp inp 810
Rsn sn inn 810
Cwi1 inp 0 20f
Cwi2 inn 0 20f
Vck ck0 0 pulse(0 {vdd} 2646.7p 40p 40p 626.7p 1333.33p)
Rck ck0 ckin 50
xcb ckin clk vdd 0 rx_clkbuf
Cwck clk 0 50f
* device under test
Vdut vdd vddl 0
xdut inp inn clk outp outn vddl 0 rx_latch
* load
xls a a outp outn b b b b ls_op ls_on ls_hp ls_hn ls_tl ls_1a ls_1b ls_2a ls_2b ls_3a ls_3b vbn2 vdd 0 rx_sum
Va a 0 1.0
Vb b 0 {vdd}
xld0 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd ls_1a ls_1b vdd vbn2 0 rx_idac
xld1 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd ls_1a ls_1b vdd vbn2 0 rx_idac
xmx outp outn mp mn clk clkb mp mn vbn3 vdd 0 rx_mux
Vckb ck1 0 pulse({vdd} 0 2646.7p 40p 40p 626.7p 1333.33p)
Rckb ck1 clkb 50
Cwo1 outp 0 20f
Cwo2 outn 0 20f
* search copy: a second rx_latch with the same load, on its own clock buffer, for the bracket searches
Vscm scm 0 1.0
Vsb svb 0 0
Vsp svid svb pulse(0 0 10n 40p 40p 20n 40n)
Essp ssp 0 vol='v(scm) + v(svid)/2'
Essn ssn 0 vol='v(scm) - v(svid)/2'
Rssp ssp sinp 810
Rssn ssn sinn 810
Cswi1 sinp 0 20f
Cswi2 sinn 0 20f
Rcks ck0 ckins 50
xcbs ckins sclk vdd 0 rx_clkbuf
Cwcks sclk 0 50f
xsdut sinp sinn sclk soutp soutn vdd 0 rx_latch
xsls a a soutp soutn b b b b sls_op sls_on sls_hp sls_hn sls_tl sls_1a sls_1b sls_2a sls_2b sls_3a sls_3b vbn2 vdd 0 rx_sum
xsld0 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd sls_1a sls_1b vdd vbn2 0 rx_idac
xsld1 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd sls_1a sls_1b vdd vbn2 0 rx_idac
xsmx soutp soutn smp smn sclk sclkb smp smn vbn3 vdd 0 rx_mux
Rckbs ck1 sclkb 50
Cswo1 soutp 0 20f
Cswo2 soutn 0 20f
* analysis
.tran 2p 78667p 0 10p
* measures
.control
run
let half = {vdd}/2
let vo = v(outp) - v(outn)

let nd = 57
let dec = vector(nd)
let amp = vector(nd)
let tck = vector(nd)
let k = 0
let nok = 0
while k < nd
  let kk = k + 1
  let tc = -1
  meas tran tc when v(clk)=half rise=$&kk
  let tck[k] = tc
  let tq = tc + 600e-12
  let dq = -99
  meas tran dq find vo at=$&tq
  let dec[k] = dq
  let amp[k] = abs(dq)
  if tc > 0
    if dq > -98
      let nok = nok + 1
    end
  end
  let k = k + 1
end
let sens = -1
let ok = 1
if dec[21]*(1) < 0.25
  let ok = 0
end
if dec[23]*(-1) < 0.25
  let ok = 0
end
if ok = 1
  let sens = 50
end
if dec[17]*(1) < 0.25
  let ok = 0
end
if dec[19]*(-1) < 0.25
  let ok = 0
end
if ok = 1
  let sens = 20
end
if dec[13]*(1) < 0.25
  let ok = 0
end
if dec[15]*(-1) < 0.25
  let ok = 0
end
if ok = 1
  let sens = 10
end
if dec[9]*(1) < 0.25
  let ok = 0
end
if dec[11]*(-1) < 0.25
  let ok = 0
end
if ok = 1
  let sens = 5
end
if dec[5]*(1) < 0.25
  let ok = 0
end
if dec[7]*(-1) < 0.25
  let ok = 0
end
if ok = 1
  let sens = 2
end
if dec[1]*(1) < 0.25
  let ok = 0
end
if dec[3]*(-1) < 0.25
  let ok = 0
end
if ok = 1
  let sens = 1
end
if nok = nd
  if sens > 0
    echo "latch_sens_mv = $&sens"
  end
end
let cq5 = 0
let ta = tck[9]
let tb = tck[9] + 620e-12
let tz9 = 1
let lv = 1 * 0.5 * amp[23]
meas tran tz9 when vo=$&lv cross=1 from=$&ta to=$&tb
let d9 = (tz9 - tck[9])*1e12
if d9 > cq5
  let cq5 = d9
end
let ta = tck[11]
let tb = tck[11] + 620e-12
let tz11 = 1
let lv = -1 * 0.5 * amp[23]
meas tran tz11 when vo=$&lv cross=1 from=$&ta to=$&tb
let d11 = (tz11 - tck[11])*1e12
if d11 > cq5
  let cq5 = d11
end
if cq5 < 600
  if cq5 > 0
    echo "latch_ckq_5mv_ps = $&cq5"
  end
end
let cq20 = 0
let ta = tck[17]
let tb = tck[17] + 620e-12
let tz17 = 1
let lv = 1 * 0.5 * amp[23]
meas tran tz17 when vo=$&lv cross=1 from=$&ta to=$&tb
let d17 = (tz17 - tck[17])*1e12
if d17 > cq20
  let cq20 = d17
end
let ta = tck[19]
let tb = tck[19] + 620e-12
let tz19 = 1
let lv = -1 * 0.5 * amp[23]
meas tran tz19 when vo=$&lv cross=1 from=$&ta to=$&tb
let d19 = (tz19 - tck[19])*1e12
if d19 > cq20
  let cq20 = d19
end
if cq20 < 600
  if cq20 > 0
    echo "latch_ckq_20mv_ps = $&cq20"
  end
end
let cq50 = 0
let ta = tck[21]
let tb = tck[21] + 620e-12
let tz21 = 1
let lv = 1 * 0.5 * amp[23]
meas tran tz21 when vo=$&lv cross=1 from=$&ta to=$&tb
let d21 = (tz21 - tck[21])*1e12
if d21 > cq50
  let cq50 = d21
end
let ta = tck[23]
let tb = tck[23] + 620e-12
let tz23 = 1
let lv = -1 * 0.5 * amp[23]
meas tran tz23 when vo=$&lv cross=1 from=$&ta to=$&tb
let d23 = (tz23 - tck[23])*1e12
if d23 > cq50
  let cq50 = d23
end
if cq50 < 600
  if cq50 > 0
    echo "latch_ckq_50mv_ps = $&cq50"
  end
end
let off = 99
let k = 24
while k < nd
  if off > 98
    if dec[k] > 0
      let off = -4 + 0.25*(k - 24) - 0.125
    end
  end
  let k = k + 1
end
if nok = nd
 if off < 98
  echo "latch_offset_mv = $&off"
 end
end
let sw = amp[23]
echo "latch_swing_v = $&sw"
let cq200 = 0
let k = 4
while k < 23
  let ta = tck[k]
  let tb = tck[k] + 620e-12
  let tzz = 1
  let lv = 0.5 * dec[k]
  meas tran tzz when vo=$&lv cross=1 from=$&ta to=$&tb
  let dd = (tzz - tck[k])*1e12
  if dd > cq200
    let cq200 = dd
  end
  let k = k + 2
end
if cq200 < 600
  if cq200 > 0
    echo "latch_ckq_200mv_ps = $&cq200"
  end
end
meas tran iavg avg i(Vdut) from=20n to=60n
let ima = iavg*1e3
echo "latch_current_ma = $&ima"
* --- bracket searches on the search copy (short runs of two clock periods) ---
let vh = v(vdd)[0]/2
let cmn = v(vdd)[0] - 0.225
set halfv = "$&vh"
set cmnv = "$&cmn"
setplot const
destroy all
let half = $halfv
let cmnom = $cmnv
* hold time, +105 -> -105 mV
let lo = -150e-12
let hi = 200e-12
let tbest = -1000
let tworst = 1000
let it = 0
while it < 9
  let mid = (lo + hi)/2
  let cmv = cmnom
  alter vscm dc = $&cmv
  alter vsb dc = 0.105
  let tdl = 3.98e-9 + 0.2e-9 + mid - 20e-12
  alter @vsp[pulse] = [ 0 -0.21 $&tdl 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let vdi = v(sinp) - v(sinn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  let tx = -1
  meas tran tx when vdi=0 cross=1 from=3.5n
  let rel = (tx - tce)*1e12
  let ok = 0
  if dq*(-1) > 0.2
    let ok = 1
  end
  set relv = "$&rel"
  set okv = "$&ok"
  set dqv = "$&dq"
  setplot const
  destroy all
  let relc = $relv
  let okc = $okv
  let dqc = $dqv
  if okc = 1
    let lo = mid
    if relc > tbest
      let tbest = relc
    end
  else
    let hi = mid
    if relc < tworst
      let tworst = relc
    end
  end
  let it = it + 1
end
let hold1 = tbest
let bad1 = tbest
* hold time, -105 -> +105 mV
let lo = -150e-12
let hi = 200e-12
let tbest = -1000
let tworst = 1000
let it = 0
while it < 9
  let mid = (lo + hi)/2
  let cmv = cmnom
  alter vscm dc = $&cmv
  alter vsb dc = -0.105
  let tdl = 3.98e-9 + 0.2e-9 + mid - 20e-12
  alter @vsp[pulse] = [ 0 0.21 $&tdl 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let vdi = v(sinp) - v(sinn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  let tx = -1
  meas tran tx when vdi=0 cross=1 from=3.5n
  let rel = (tx - tce)*1e12
  let ok = 0
  if dq*(1) > 0.2
    let ok = 1
  end
  set relv = "$&rel"
  set okv = "$&ok"
  set dqv = "$&dq"
  setplot const
  destroy all
  let relc = $relv
  let okc = $okv
  let dqc = $dqv
  if okc = 1
    let lo = mid
    if relc > tbest
      let tbest = relc
    end
  else
    let hi = mid
    if relc < tworst
      let tworst = relc
    end
  end
  let it = it + 1
end
let hold2 = tbest
let hold = hold1
if hold2 > hold
  let hold = hold2
end
if hold > -999
  if hold < 999
    echo "latch_hold_ps = $&hold"
  end
end
* setup, -105 -> +10 mV
let lo = -300e-12
let hi = 150e-12
let tbest = -1000
let tworst = 1000
let it = 0
while it < 9
  let mid = (lo + hi)/2
  let cmv = cmnom
  alter vscm dc = $&cmv
  alter vsb dc = -0.105
  let tdl = 3.98e-9 + 0.2e-9 + mid - 20e-12
  alter @vsp[pulse] = [ 0 0.115 $&tdl 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let vdi = v(sinp) - v(sinn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  let tx = -1
  meas tran tx when vdi=0 cross=1 from=3.5n
  let rel = (tx - tce)*1e12
  let ok = 0
  if dq*(1) > 0.2
    let ok = 1
  end
  set relv = "$&rel"
  set okv = "$&ok"
  set dqv = "$&dq"
  setplot const
  destroy all
  let relc = $relv
  let okc = $okv
  let dqc = $dqv
  if okc = 1
    let lo = mid
    if relc > tbest
      let tbest = relc
    end
  else
    let hi = mid
    if relc < tworst
      let tworst = relc
    end
  end
  let it = it + 1
end
let tsu = tbest
* hold, +10 -> -105 mV
let lo = -150e-12
let hi = 300e-12
let tbest = -1000
let tworst = 1000
let it = 0
while it < 9
  let mid = (lo + hi)/2
  let cmv = cmnom
  alter vscm dc = $&cmv
  alter vsb dc = 0.01
  let tdl = 3.98e-9 + 0.2e-9 + mid - 20e-12
  alter @vsp[pulse] = [ 0 -0.115 $&tdl 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let vdi = v(sinp) - v(sinn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  let tx = -1
  meas tran tx when vdi=0 cross=1 from=3.5n
  let rel = (tx - tce)*1e12
  let ok = 0
  if dq*(-1) > 0.2
    let ok = 1
  end
  set relv = "$&rel"
  set okv = "$&ok"
  set dqv = "$&dq"
  setplot const
  destroy all
  let relc = $relv
  let okc = $okv
  let dqc = $dqv
  if okc = 1
    let lo = mid
    if relc > tbest
      let tbest = relc
    end
  else
    let hi = mid
    if relc < tworst
      let tworst = relc
    end
  end
  let it = it + 1
end
let th10 = tbest
if tsu > -999
  if tsu < 999
    if th10 > -999
      if th10 < 999
        let ap = th10 - tsu
        echo "latch_setup_10mv_ps = $&tsu"
        echo "latch_hold_10mv_ps = $&th10"
        echo "latch_aperture_ps = $&ap"
      end
    end
  end
end
* threshold after a 0 (-200 mV cycle)
let lo = -8e-3
let hi = 8e-3
let it = 0
let nbad = 0
while it < 10
  let mid = (lo + hi)/2
  let cmv = cmnom
  alter vscm dc = $&cmv
  alter vsb dc = $&mid
  alter @vsp[pulse] = [ -0.2 0 3.3n 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  set dqv = "$&dq"
  setplot const
  destroy all
  let dqc = $dqv
  if abs(dqc) < 0.2
    let nbad = nbad + 1
  end
  if dqc > 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let th0 = (lo + hi)/2
let nb0 = nbad
* threshold after a 1 (+200 mV cycle)
let lo = -8e-3
let hi = 8e-3
let it = 0
let nbad = 0
while it < 10
  let mid = (lo + hi)/2
  let cmv = cmnom
  alter vscm dc = $&cmv
  alter vsb dc = $&mid
  alter @vsp[pulse] = [ 0.2 0 3.3n 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  set dqv = "$&dq"
  setplot const
  destroy all
  let dqc = $dqv
  if abs(dqc) < 0.2
    let nbad = nbad + 1
  end
  if dqc > 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let th1 = (lo + hi)/2
let nb1 = nbad
let cml = cmnom - 0.075
* threshold at the common mode - 75 mV
let lo = -8e-3
let hi = 8e-3
let it = 0
let nbad = 0
while it < 10
  let mid = (lo + hi)/2
  let cmv = cml
  alter vscm dc = $&cmv
  alter vsb dc = $&mid
  alter @vsp[pulse] = [ -0.2 0 3.3n 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  set dqv = "$&dq"
  setplot const
  destroy all
  let dqc = $dqv
  if abs(dqc) < 0.2
    let nbad = nbad + 1
  end
  if dqc > 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let thl = (lo + hi)/2
let nbl = nbad
let cmh = cmnom + 0.075
* threshold at the common mode + 75 mV
let lo = -8e-3
let hi = 8e-3
let it = 0
let nbad = 0
while it < 10
  let mid = (lo + hi)/2
  let cmv = cmh
  alter vscm dc = $&cmv
  alter vsb dc = $&mid
  alter @vsp[pulse] = [ -0.2 0 3.3n 40p 40p 20n 40n ]
  tran 2p 5.1n 0 10p
  let vo = v(soutp) - v(soutn)
  let tce = -1
  meas tran tce when v(sclk)=$&half rise=2
  let tq = tce + 0.95*6.66667e-10
  let dq = 0
  meas tran dq find vo at=$&tq
  set dqv = "$&dq"
  setplot const
  destroy all
  let dqc = $dqv
  if abs(dqc) < 0.2
    let nbad = nbad + 1
  end
  if dqc > 0
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
end
let thh = (lo + hi)/2
let nbh = nbad
let nbt = nb0 + nb1 + nbl + nbh
if nbt < 3
  if abs(th0) < 7.9e-3
    if abs(th1) < 7.9e-3
      let mem = (th1 - th0)*1000
      let t0m = th0*1000
      echo "latch_threshold_mv = $&t0m"
      echo "latch_memory_mv = $&mem"
    end
  end
  if abs(thl) < 7.9e-3
    if abs(thh) < 7.9e-3
      let tlm = thl*1000
      let thm = thh*1000
      let shm = (thh - thl)*1000
      echo "latch_threshold_cm_lo_mv = $&tlm"
      echo "latch_threshold_cm_hi_mv = $&thm"
      echo "latch_threshold_cm_shift_mv = $&shm"
    end
  end
end
.endc
.end
