blk_sa: rx_sa clock-to-output, regeneration, sensitivity, retiming, offset, supply current and kickback (transient)
* One deck, one .tran; models and leaf cells from the run's header (signoff sim), sections in the
*   order models, supplies, stimulus, device under test, load, analysis, measures.
* Supplies: vdd from {vdd}; the comparator's own supply pin is fed through the 0 V source Vdut (its
*   current); the clock buffers have their own supply.
* Stimulus: the inputs from two sources through 810 ohm each (the summer's output resistance, its
*   rppd load) at the summer's output common mode vdd - 0.225 V, with the lane's 20 fF of wire at each
*   pin; the differential input is a PWL with 40 ps steps, changed 700 ps after each clock source edge
*   (about 0.35 UI before the next buffered edge, so that it is still for 0.5 UI after each edge),
*   written by benches/blk_sa_stim.py (its header lists the sequence). Decisions (one a clock period,
*   in mV): -200 +200; then for v = 200 50 20 5: -200 +v +200 -v (each small input after 200 mV of
*   the other sign, both signs); then -2 +2 -2 +2 and -1 +1 -1 +1; then the retiming ladder, for v =
*   5 2 1 0.5 0.2 0.1 0.05 0.02 0.01: -200 +v +200 -v; then an offset ramp from -41 to +41 mV and back
*   in 2 mV steps (42 decisions each way, none at 0).
*   Clock: a 750 MHz CMOS pulse (40 ps edges) through 50 ohm into rx_clkbuf (the lane's clock buffer),
*   with 50 fF of wire at its output: the comparator's clk.
*   Retiming clock: the same pulse 1 UI (666.67 ps) later through its own rx_clkbuf and 50 fF, as the
*   lane retimes each sampler stream on the opposite phase (spice/rx_lane.sp: ee from c90 on c270, eo
*   from c270 on c90, er from c0 on c180; spice/rx_demux4.sp, its flip-flop xr).
* Device under test: rx_sa (decides at the rising clock edge; out = 1 when inp > inn).
* Load: the din pin of an rx_demux4 (its retiming rx_dff's d pin, clocked by the retiming clock) and
*   30 fF of wire (rx_dfe's 20 fF route of the stream and the lane's 10 fF).
* Analysis: .tran to 196 ns, 2 ps print step, 5 ps maximum step.
* Measures (each printed only when every measure it needs ran; the decision value of each period is
*   read from the PWL source at the buffered clock's rising vdd/2 crossing):
*   sa_ckq_200mv_ps sa_ckq_50mv_ps sa_ckq_20mv_ps sa_ckq_5mv_ps: clk (50 %) to out (vdd/2), the worse
*     of the rising and falling output, each after 200 mV of the other sign (measured only where out
*     changed; printed only when all eight did: a mismatch sample with a larger offset prints none);
*   sa_ckq_rise_200mv_ps sa_ckq_fall_200mv_ps sa_ckq_rise_5mv_ps sa_ckq_fall_5mv_ps: each edge apart;
*     sa_skew_200mv_ps sa_skew_5mv_ps: falling less rising (the set-reset latch's two paths);
*   sa_sens_mv: the smallest of 1, 2, 5 mV whose decisions (out read 0.95 clock periods
*     after the edge) are right in all four trials of that size (5 mV: its two trials above);
*   sa_errors: wrong decisions among the first 26;
*   sa_min_retimed_mv: the smallest ladder input whose two trials, and those of every larger ladder
*     input, the retiming rx_dff captures right (its q read 0.45 periods after the retiming clock's
*     rising vdd/2 crossing that follows the decision's edge); sa_min_decided_mv: the same for out
*     itself read 0.95 periods after the edge;
*   sa_tau_ps: regeneration time constant of the comparator, the time its nodes' difference |v(on) -
*     v(op)| takes from 20 to 200 mV over ln 10, in the ladder's two 1 mV trials, the worse sign;
*   sa_offset_mv: input at the flip, the mean of the up ramp's (midpoint of the last input deciding 0
*     and the first deciding 1) and the down ramp's; sa_hyst_mv: up less down; each ramp must change
*     its decision exactly once inside +-41 mV (2 mV steps: about 0.6 mV rms of quantisation);
*   sa_current_ua: mean supply current of rx_sa over 24 clock periods (periods 2..25, about one output
*     change a period);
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
+ 2740.00p -0.2 4033.33p -0.2 4073.33p 0.2 5366.67p 0.2
+ 5406.67p 0.2 6700.00p 0.2 6740.00p -0.2 8033.33p -0.2
+ 8073.33p -0.2 9366.67p -0.2 9406.67p 0.05 10700.00p 0.05
+ 10740.00p 0.2 12033.33p 0.2 12073.33p -0.05 13366.67p -0.05
+ 13406.67p -0.2 14700.00p -0.2 14740.00p 0.02 16033.33p 0.02
+ 16073.33p 0.2 17366.67p 0.2 17406.67p -0.02 18700.00p -0.02
+ 18740.00p -0.2 20033.33p -0.2 20073.33p 0.005 21366.67p 0.005
+ 21406.67p 0.2 22700.00p 0.2 22740.00p -0.005 24033.33p -0.005
+ 24073.33p -0.002 25366.67p -0.002 25406.67p 0.002 26700.00p 0.002
+ 26740.00p -0.002 28033.33p -0.002 28073.33p 0.002 29366.67p 0.002
+ 29406.67p -0.001 30700.00p -0.001 30740.00p 0.001 32033.33p 0.001
+ 32073.33p -0.001 33366.67p -0.001 33406.67p 0.001 34700.00p 0.001
+ 34740.00p -0.2 36033.33p -0.2 36073.33p 0.005 37366.67p 0.005
+ 37406.67p 0.2 38700.00p 0.2 38740.00p -0.005 40033.33p -0.005
+ 40073.33p -0.2 41366.67p -0.2 41406.67p 0.002 42700.00p 0.002
+ 42740.00p 0.2 44033.33p 0.2 44073.33p -0.002 45366.67p -0.002
+ 45406.67p -0.2 46700.00p -0.2 46740.00p 0.001 48033.33p 0.001
+ 48073.33p 0.2 49366.67p 0.2 49406.67p -0.001 50700.00p -0.001
+ 50740.00p -0.2 52033.33p -0.2 52073.33p 0.0005 53366.67p 0.0005
+ 53406.67p 0.2 54700.00p 0.2 54740.00p -0.0005 56033.33p -0.0005
+ 56073.33p -0.2 57366.67p -0.2 57406.67p 0.0002 58700.00p 0.0002
+ 58740.00p 0.2 60033.33p 0.2 60073.33p -0.0002 61366.67p -0.0002
+ 61406.67p -0.2 62700.00p -0.2 62740.00p 0.0001 64033.33p 0.0001
+ 64073.33p 0.2 65366.67p 0.2 65406.67p -0.0001 66700.00p -0.0001
+ 66740.00p -0.2 68033.33p -0.2 68073.33p 5e-05 69366.67p 5e-05
+ 69406.67p 0.2 70700.00p 0.2 70740.00p -5e-05 72033.33p -5e-05
+ 72073.33p -0.2 73366.67p -0.2 73406.67p 2e-05 74700.00p 2e-05
+ 74740.00p 0.2 76033.33p 0.2 76073.33p -2e-05 77366.67p -2e-05
+ 77406.67p -0.2 78700.00p -0.2 78740.00p 1e-05 80033.33p 1e-05
+ 80073.33p 0.2 81366.67p 0.2 81406.67p -1e-05 82700.00p -1e-05
+ 82740.00p -0.041 84033.33p -0.041 84073.33p -0.039 85366.67p -0.039
+ 85406.67p -0.037 86700.00p -0.037 86740.00p -0.035 88033.33p -0.035
+ 88073.33p -0.033 89366.67p -0.033 89406.67p -0.031 90700.00p -0.031
+ 90740.00p -0.029 92033.33p -0.029 92073.33p -0.027 93366.67p -0.027
+ 93406.67p -0.025 94700.00p -0.025 94740.00p -0.023 96033.33p -0.023
+ 96073.33p -0.021 97366.67p -0.021 97406.67p -0.019 98700.00p -0.019
+ 98740.00p -0.017 100033.33p -0.017 100073.33p -0.015 101366.67p -0.015
+ 101406.67p -0.013 102700.00p -0.013 102740.00p -0.011 104033.33p -0.011
+ 104073.33p -0.009 105366.67p -0.009 105406.67p -0.007 106700.00p -0.007
+ 106740.00p -0.005 108033.33p -0.005 108073.33p -0.003 109366.67p -0.003
+ 109406.67p -0.001 110700.00p -0.001 110740.00p 0.001 112033.33p 0.001
+ 112073.33p 0.003 113366.67p 0.003 113406.67p 0.005 114700.00p 0.005
+ 114740.00p 0.007 116033.33p 0.007 116073.33p 0.009 117366.67p 0.009
+ 117406.67p 0.011 118700.00p 0.011 118740.00p 0.013 120033.33p 0.013
+ 120073.33p 0.015 121366.67p 0.015 121406.67p 0.017 122700.00p 0.017
+ 122740.00p 0.019 124033.33p 0.019 124073.33p 0.021 125366.67p 0.021
+ 125406.67p 0.023 126700.00p 0.023 126740.00p 0.025 128033.33p 0.025
+ 128073.33p 0.027 129366.67p 0.027 129406.67p 0.029 130700.00p 0.029
+ 130740.00p 0.031 132033.33p 0.031 132073.33p 0.033 133366.67p 0.033
+ 133406.67p 0.035 134700.00p 0.035 134740.00p 0.037 136033.33p 0.037
+ 136073.33p 0.039 137366.67p 0.039 137406.67p 0.041 138700.00p 0.041
+ 138740.00p 0.041 140033.33p 0.041 140073.33p 0.039 141366.67p 0.039
+ 141406.67p 0.037 142700.00p 0.037 142740.00p 0.035 144033.33p 0.035
+ 144073.33p 0.033 145366.67p 0.033 145406.67p 0.031 146700.00p 0.031
+ 146740.00p 0.029 148033.33p 0.029 148073.33p 0.027 149366.67p 0.027
+ 149406.67p 0.025 150700.00p 0.025 150740.00p 0.023 152033.33p 0.023
+ 152073.33p 0.021 153366.67p 0.021 153406.67p 0.019 154700.00p 0.019
+ 154740.00p 0.017 156033.33p 0.017 156073.33p 0.015 157366.67p 0.015
+ 157406.67p 0.013 158700.00p 0.013 158740.00p 0.011 160033.33p 0.011
+ 160073.33p 0.009 161366.67p 0.009 161406.67p 0.007 162700.00p 0.007
+ 162740.00p 0.005 164033.33p 0.005 164073.33p 0.003 165366.67p 0.003
+ 165406.67p 0.001 166700.00p 0.001 166740.00p -0.001 168033.33p -0.001
+ 168073.33p -0.003 169366.67p -0.003 169406.67p -0.005 170700.00p -0.005
+ 170740.00p -0.007 172033.33p -0.007 172073.33p -0.009 173366.67p -0.009
+ 173406.67p -0.011 174700.00p -0.011 174740.00p -0.013 176033.33p -0.013
+ 176073.33p -0.015 177366.67p -0.015 177406.67p -0.017 178700.00p -0.017
+ 178740.00p -0.019 180033.33p -0.019 180073.33p -0.021 181366.67p -0.021
+ 181406.67p -0.023 182700.00p -0.023 182740.00p -0.025 184033.33p -0.025
+ 184073.33p -0.027 185366.67p -0.027 185406.67p -0.029 186700.00p -0.029
+ 186740.00p -0.031 188033.33p -0.031 188073.33p -0.033 189366.67p -0.033
+ 189406.67p -0.035 190700.00p -0.035 190740.00p -0.037 192033.33p -0.037
+ 192073.33p -0.039 193366.67p -0.039 193406.67p -0.041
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
* retiming clock, 1 UI later, through its own rx_clkbuf
Vrck rck0 0 pulse(0 {vdd} 1313.33p 40p 40p 626.67p 1333.33p)
Rrck rck0 rckin 50
xrcb rckin rck vdd 0 rx_clkbuf
Cwrck rck 0 50f
* device under test
xdut inp inn clk out vdds 0 rx_sa
* load: one rx_demux4 din pin (its retiming rx_dff) and 30 fF of wire
xld out rck ldq ldqb vdd 0 rx_dff
Cwo out 0 30f
* analysis
.tran 2p 196000p 0 5p
* measures
.control
run
let vsup = v(vdd)[0]
let half = vsup/2
let per = 1333.333e-12
let vd = v(inp) - v(inn)
let vc = (v(inp) + v(inn))/2
let nd = 146
let tck = 0*vector(146)
let vin = 0*vector(146)
let dcs = 0*vector(146)
let rcs = 0*vector(146)
let k = 0
let nok = 0
while k < nd
  let kk = k + 1
  let tc = -1
  meas tran tc when v(clk)=half rise=$&kk
  let tck[k] = tc
  let tr = tc + 0.95*per
  let dq = -99
  meas tran dq find v(out) at=$&tr
  let dcs[k] = (dq - half)/half
  let vi = -99
  meas tran vi find v(vid) at=$&tc
  let vin[k] = vi
  let tb = tc + per
  let trt = -1
  meas tran trt when v(rck)=half rise=1 from=$&tc to=$&tb
  let trr = trt + 0.45*per
  let rq = -99
  meas tran rq find v(ldq) at=$&trr
  let rcs[k] = (rq - half)/half
  if tc > 0
    if dq > -98
      if vi > -98
        if trt > 0
          if rq > -98
            let nok = nok + 1
          end
        end
      end
    end
  end
  let k = k + 1
end
let sgn = vin/abs(vin)
if nok = nd
  let nerr = 0
  let k = 0
  while k < 26
    if dcs[k]*sgn[k] < 0.5
      let nerr = nerr + 1
    end
    let k = k + 1
  end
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
  * clock to output: cycles 3/5 (200 mV), 7/9 (50), 11/13 (20), 15/17 (5); odd entries rise, even fall
  compose cyc values 3 5 7 9 11 13 15 17
  let cq = 0*vector(4)
  let cr = 0*vector(8)
  let ncq = 0
  let i = 0
  while i < 8
    let c = cyc[i]
    let ta = tck[c]
    let tb = tck[c] + per
    let tz = -1
    if dcs[c]*dcs[c-1] < 0
      meas tran tz when v(out)=half cross=1 from=$&ta to=$&tb
    end
    if tz > 0
      let d = (tz - tck[c])*1e12
      let cr[i] = d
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
    let r200 = cr[0]
    let f200 = cr[1]
    let r5 = cr[6]
    let f5 = cr[7]
    let s200 = f200 - r200
    let s5 = f5 - r5
    echo "sa_ckq_rise_200mv_ps = $&r200"
    echo "sa_ckq_fall_200mv_ps = $&f200"
    echo "sa_ckq_rise_5mv_ps = $&r5"
    echo "sa_ckq_fall_5mv_ps = $&f5"
    echo "sa_skew_200mv_ps = $&s200"
    echo "sa_skew_5mv_ps = $&s5"
  end
  * retiming ladder: trials 27 + 4 j (+v after -200 mV) and 29 + 4 j (-v after +200 mV)
  compose lad values 5 2 1 0.5 0.2 0.1 0.05 0.02 0.01
  let minr = -1
  let mind = -1
  let okr = 1
  let okd = 1
  let j = 0
  while j < 9
    let ia = 27 + 4*j
    let ib = 29 + 4*j
    if rcs[ia]*sgn[ia] < 0.5
      let okr = 0
    end
    if rcs[ib]*sgn[ib] < 0.5
      let okr = 0
    end
    if dcs[ia]*sgn[ia] < 0.5
      let okd = 0
    end
    if dcs[ib]*sgn[ib] < 0.5
      let okd = 0
    end
    if okr = 1
      let minr = lad[j]
    end
    if okd = 1
      let mind = lad[j]
    end
    let j = j + 1
  end
  if minr > 0
    echo "sa_min_retimed_mv = $&minr"
  end
  if mind > 0
    echo "sa_min_decided_mv = $&mind"
  end
  * regeneration: the comparator's nodes on - op in the ladder's 1 mV trials (35: +1 mV, 37: -1 mV)
  let vreg = abs(v(xdut.on) - v(xdut.op))
  let tau = -1
  let ntau = 0
  compose cyt values 35 37
  let i = 0
  while i < 2
    let c = cyt[i]
    let ta = tck[c]
    let tb = tck[c] + 0.5*per
    let l1 = 0.02
    let l2 = 0.2
    let t1 = -1
    let t2 = -1
    meas tran t1 when vreg=$&l1 cross=1 from=$&ta to=$&tb
    meas tran t2 when vreg=$&l2 cross=1 from=$&ta to=$&tb
    if t1 > 0
      if t2 > t1
        let tt = (t2 - t1)/log(10)*1e12
        if tt > tau
          let tau = tt
        end
        let ntau = ntau + 1
      end
    end
    let i = i + 1
  end
  if ntau = 2
    echo "sa_tau_ps = $&tau"
  end
  * offset ramps: up 62..103, down 104..145
  let nfu = 0
  let nfd = 0
  let fu = 0
  let fd = 0
  let k = 63
  while k < 104
    if dcs[k]*dcs[k-1] < 0
      let nfu = nfu + 1
      let fu = (vin[k] + vin[k-1])/2
    end
    let k = k + 1
  end
  let k = 105
  while k < 146
    if dcs[k]*dcs[k-1] < 0
      let nfd = nfd + 1
      let fd = (vin[k] + vin[k-1])/2
    end
    let k = k + 1
  end
  let okoff = 1
  if nfu <> 1
    let okoff = 0
  end
  if nfd <> 1
    let okoff = 0
  end
  if dcs[62] > -0.5
    let okoff = 0
  end
  if dcs[103] < 0.5
    let okoff = 0
  end
  if dcs[104] < 0.5
    let okoff = 0
  end
  if dcs[145] > -0.5
    let okoff = 0
  end
  if okoff = 1
    let off = 500*(fu + fd)
    let hys = 1000*(fu - fd)
    echo "sa_offset_mv = $&off"
    echo "sa_hyst_mv = $&hys"
  else
    echo "blk_sa.sp: no offset figure: the ramps changed decision $&nfu and $&nfd times"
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
else
  echo "blk_sa.sp: VOID: $&nok of 146 periods read"
end
.endc
.end
