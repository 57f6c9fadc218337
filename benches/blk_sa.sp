blk_sa: rx_sa clock-to-output, sensitivity, supply current and kickback onto its inputs (transient)
* One deck, one .tran; models and leaf cells from the run's header (signoff sim), sections in the
*   order models, supplies, stimulus, device under test, load, analysis, measures.
* Supplies: vdd from {vdd}; the comparator's own supply pin is fed through the 0 V source Vdut (its
*   current); the clock buffer has its own supply.
* Stimulus: the inputs from two sources through 810 ohm each (the summer's output resistance, its
*   rppd load) at the summer's output common mode vdd - 0.225 V, with the lane's 20 fF of wire at each
*   pin; the differential input is a PWL with 40 ps steps, changed 700 ps after each clock source edge
*   (about 0.35 UI before the next buffered edge, so that it is still for 0.5 UI after each edge).
*   Decisions (one a clock period, in mV): -200 +200; then for v = 200 50 20 5: -200 +v +200 -v
*   (each small input after 200 mV of the other sign, both signs); then -2 +2 -2 +2 and -1 +1 -1 +1.
*   Clock: a 750 MHz CMOS pulse (40 ps edges) through 50 ohm into rx_clkbuf (the lane's clock buffer),
*   with 50 fF of wire at its output: the comparator's clk.
* Device under test: rx_sa (decides at the rising clock edge; out = 1 when inp > inn).
* Load: the din pin of an rx_demux4 (its retiming rx_dff's d pin, clocked by a held-low clock here)
*   and 10 fF of wire.
* Analysis: .tran to 35.73 ns, 2 ps print step, 5 ps maximum step.
* Measures (each printed only when every measure it needs ran):
*   sa_ckq_200mv_ps sa_ckq_50mv_ps sa_ckq_20mv_ps sa_ckq_5mv_ps: clk (50 %) to out (vdd/2), the worse
*     of the rising and falling output, each after 200 mV of the other sign;
*   sa_sens_mv: the smallest of 1, 2, 5 mV whose decisions (out read 0.95 clock periods
*     after the edge) are right in all four trials of that size (5 mV: its two trials above);
*   sa_errors: wrong decisions among the 26;
*   sa_current_ua: mean supply current of rx_sa over 24 clock periods (the decisions above, about
*     one output change a period);
*   sa_kick_peak_200mv_mv sa_kick_peak_5mv_mv: largest change of the differential input at the pins
*     within 300 ps after the edge, against its value 50 ps before the edge, at 200 and 5 mV inputs;
*   sa_kick_half_ui_200mv_mv sa_kick_half_ui_5mv_mv: the change left 0.5 UI (333 ps) after the edge,
*     where the other half-rate phase samples the same summer;
*   sa_kick_cm_peak_mv: largest change of the input common mode within 300 ps after the edge (200 mV).
* Results: in the header of cells/rx_sa.sch.

* supplies
Vsup vdd 0 {vdd}
Vdut vdd vdds 0
* stimulus: inputs through the summer's output resistance
Vid vid 0 PWL(
+ 0.00p -0.2 1366.67p -0.2 1406.67p 0.2 2700.00p 0.2
+ 2740.00p -0.2 4033.34p -0.2 4073.34p 0.2 5366.67p 0.2
+ 5406.67p 0.2 6700.00p 0.2 6740.00p -0.2 8033.33p -0.2
+ 8073.34p -0.2 9366.67p -0.2 9406.67p 0.05 10700.00p 0.05
+ 10740.00p 0.2 12033.33p 0.2 12073.33p -0.05 13366.67p -0.05
+ 13406.67p -0.2 14700.00p -0.2 14740.00p 0.02 16033.33p 0.02
+ 16073.33p 0.2 17366.67p 0.2 17406.67p -0.02 18700.00p -0.02
+ 18740.00p -0.2 20033.33p -0.2 20073.33p 0.005 21366.66p 0.005
+ 21406.66p 0.2 22700.00p 0.2 22740.00p -0.005 24033.33p -0.005
+ 24073.33p -0.002 25366.66p -0.002 25406.66p 0.002 26700.00p 0.002
+ 26740.00p -0.002 28033.33p -0.002 28073.33p 0.002 29366.66p 0.002
+ 29406.66p -0.001 30700.00p -0.001 30740.00p 0.001 32033.33p 0.001
+ 32073.33p -0.001 33366.66p -0.001 33406.66p 0.001
+ )
Esp sp 0 vol='{vdd} - 0.225 + v(vid)/2'
Esn sn 0 vol='{vdd} - 0.225 - v(vid)/2'
Rsp sp inp 810
Rsn sn inn 810
Cwp inp 0 20f
Cwn inn 0 20f
* clock through rx_clkbuf
Vck ck0 0 pulse(0 {vdd} 646.67p 40p 40p 626.67p 1333.33p)
Rck ck0 ckin 50
xcb ckin clk vdd 0 rx_clkbuf
Cwck clk 0 50f
* device under test
xdut inp inn clk out vdds 0 rx_sa
* load: one rx_demux4 din pin (rx_dff d) and 10 fF of wire
xld out ldck ldq ldqb vdd 0 rx_dff
Vldck ldck 0 0
Cwo out 0 10f
* analysis
.tran 2p 35733p 0 5p
* measures
.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let per = 1333.333e-12
let vd = v(inp) - v(inn)
let vc = (v(inp) + v(inn))/2
let nd = 26
compose sgn values (-1) (1) (-1) (1) (1) (-1) (-1) (1) (1) (-1) (-1) (1) (1) (-1) (-1) (1) (1) (-1) (-1) (1) (-1) (1) (-1) (1) (-1) (1)
let tck = 0*vector(26)
let dcs = 0*vector(26)
let k = 0
let nok = 0
let nerr = 0
while k < nd
  let kk = k + 1
  let tc = -1
  meas tran tc when v(clk)=half rise=$&kk
  let tck[k] = tc
  let tr = tc + 0.95*per
  let dq = -99
  meas tran dq find v(out) at=$&tr
  let dqn = (dq - half)/half
  let dcs[k] = dqn
  if tc > 0
    if dq > -98
      let nok = nok + 1
    end
  end
  if dcs[k]*sgn[k] < 0.5
    let nerr = nerr + 1
  end
  let k = k + 1
end
if nok = nd
  echo "sa_errors = $&nerr"
  let sens = -1
  let ok = 1
  if dcs[15]*sgn[15] < 0.5
    let ok = 0
  end
  if dcs[17]*sgn[17] < 0.5
    let ok = 0
  end
  if ok = 1
    let sens = 5
  end
  let j = 18
  while j < 22
    if dcs[j]*sgn[j] < 0.5
      let ok = 0
    end
    let j = j + 1
  end
  if ok = 1
    let sens = 2
  end
  let j = 22
  while j < 26
    if dcs[j]*sgn[j] < 0.5
      let ok = 0
    end
    let j = j + 1
  end
  if ok = 1
    let sens = 1
  end
  if sens > 0
    echo "sa_sens_mv = $&sens"
  end
  * clock to output: cycles 3/5 (200 mV), 7/9 (50), 11/13 (20), 15/17 (5)
    compose cyc values 3 5 7 9 11 13 15 17
  let cq = 0*vector(4)
  let ncq = 0
  let i = 0
  while i < 8
    let c = cyc[i]
    let ta = tck[c]
    let tb = tck[c] + per
    let tz = -1
    meas tran tz when v(out)=half cross=1 from=$&ta to=$&tb
    if tz > 0
      let d = (tz - tck[c])*1e12
      let g = floor(i/2)
      if d > cq[g]
        let cq[g] = d
      end
      let ncq = ncq + 1
    end
    let i = i + 1
  end
  if ncq = 8
    let c200 = cq[0]
    let c50 = cq[1]
    let c20 = cq[2]
    let c5 = cq[3]
    echo "sa_ckq_200mv_ps = $&c200"
    echo "sa_ckq_50mv_ps = $&c50"
    echo "sa_ckq_20mv_ps = $&c20"
    echo "sa_ckq_5mv_ps = $&c5"
  end
  * supply current over cycles 2..25
  let ta = tck[1]
  let tb = tck[1] + 24*per
  let icc = -1
  meas tran icc avg i(Vdut) from=$&ta to=$&tb
  if icc > 0
    let iua = icc*1e6
    echo "sa_current_ua = $&iua"
  end
  * kick: 200 mV (cycles 3 4 5), 5 mV (cycles 15 17)
  let kp200 = 0
  let kh200 = 0
  let kcm = 0
  let nk = 0
    compose cyk values 3 4 5 15 17
  let i = 0
  while i < 5
    let c = cyk[i]
    let t0 = tck[c] - 50e-12
    let t1 = tck[c] + 300e-12
    let th = tck[c] + 333.33e-12
    let v0 = -99
    let vmx = -99
    let vmn = 99
    let vh = -99
    let c0 = -99
    let cmx = -99
    let cmn = 99
    meas tran v0 find vd at=$&t0
    meas tran vmx max vd from=$&t0 to=$&t1
    meas tran vmn min vd from=$&t0 to=$&t1
    meas tran vh find vd at=$&th
    meas tran c0 find vc at=$&t0
    meas tran cmx max vc from=$&t0 to=$&t1
    meas tran cmn min vc from=$&t0 to=$&t1
    if v0 > -98
      if vh > -98
        if vmx > -98
          if vmn < 98
            if cmx > -98
              if cmn < 98
                let nk = nk + 1
              end
            end
          end
        end
      end
    end
    let pk = 1e3*abs(vmx - v0)
    if 1e3*abs(vmn - v0) > pk
      let pk = 1e3*abs(vmn - v0)
    end
    let hk = 1e3*abs(vh - v0)
    let ck = 1e3*abs(cmx - c0)
    if 1e3*abs(cmn - c0) > ck
      let ck = 1e3*abs(cmn - c0)
    end
    if i < 3
      if pk > kp200
        let kp200 = pk
      end
      if hk > kh200
        let kh200 = hk
      end
      if ck > kcm
        let kcm = ck
      end
    else
      if i = 3
        let kp5 = pk
        let kh5 = hk
      else
        if pk > kp5
          let kp5 = pk
        end
        if hk > kh5
          let kh5 = hk
        end
      end
    end
    let i = i + 1
  end
  if nk = 5
    echo "sa_kick_peak_200mv_mv = $&kp200"
    echo "sa_kick_half_ui_200mv_mv = $&kh200"
    echo "sa_kick_peak_5mv_mv = $&kp5"
    echo "sa_kick_half_ui_5mv_mv = $&kh5"
    echo "sa_kick_cm_peak_mv = $&kcm"
  end
end
.endc
.end
