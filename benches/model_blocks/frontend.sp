* island-latch model block simulation: small-signal response and noise of the front end
* Transmitter (two 50 ohm sources around 0.90 V, ac 0.5 / -0.5: 1 V differential EMF), channel and
* pads (inside the channel subcircuit), rx_term, rx_ctle (code from frontend.inc), rx_bias and, as the
* CTLE's load, rx_dfe (both summers with their DACs and every sampler on the summer outputs) with the
* lane's 20 fF of wire on each CTLE output; clocks held static at the levels they have at the even
* and odd data instants (c0 c180 low: data and error latches tracking; c90 c270 high: edge latches
* holding); each CML output of rx_dfe loaded by 26 fF (an rx_c2c input, 16 fF, and 10 fF of wire), each CMOS
* sampler stream (ee eo er) by 12 fF (an rx_demux4 din pin and 10 fF of wire).
* Analyses (model/blocksim.py reads them):
*   ac      TX differential EMF -> CTLE output cp - cn and -> even summer output sep - sen on a
*           linear grid from 0 Hz (the DC gains h_ctle_dc, h_sum_dc: its first point); written to
*           frontend_ac.txt. Its operating point is kept (option keepopinfo) and gives the common
*           modes of the CTLE output and summer outputs: one operating point for both.
*   noise   output noise of v(sep, sen) over the same band (Sparse solver: no KLU); model/blocksim.py
*           integrates the written spectrum (ngspice's own total is printed as a check)
* Both operating points fail the plain Newton iteration from their start and are found by gmin
* stepping. Option noopiter (straight to gmin stepping, about 100 Newton iterations fewer each, 1 to
* 2 CPU s) is not set: on the extracted rx_tap1 (`signoff sim signoff/lane.toml model --corner tt`,
* 2026-12-20) it moved the operating point within the solver's tolerance and the pulse response by
* up to 5.5 uV, enough to change the training's path.
* The inc holds the header, cells, levels, channel, the channel instance and the code resistors;
* the deck fixes the grids: ac 20 MHz steps from 0 Hz to 25 GHz (a 50 ns time window), noise 10 MHz
* steps.
.include frontend.inc
vvdd vdd 0 {vdd}
iiref vdd iref 100u
vtp tpe 0 dc 0.9 ac 0.5
vtn tne 0 dc 0.9 ac 0.5 180
rtxp tpe txp 50
rtxn tne txn 50
xterm padp padn inp inn vdd 0 rx_term
xctle inp inn cp cn ctle_c0 ctle_c1 ctle_c2 ctle_r0 ctle_r1 vbn1 vdd 0 rx_ctle
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
cw_cp cp 0 20f
cw_cn cn 0 20f
cw_inp inp 0 20f
cw_inn inn 0 20f
vck0 c0 0 dc 0
vck180 c180 0 dc 0
vck90 c90 0 dc {vdd}
vck270 c270 0 dc {vdd}
xdfe cp cn c0 c90 c180 c270
+ t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6
+ th_0 th_1 th_2 th_3 th_4 th_5 th_6
+ dep den dop don ee eo er vbn2 vbn3 vdd 0 rx_dfe
cl_dep dep 0 26f
cl_den den 0 26f
cl_dop dop 0 26f
cl_don don 0 26f
cl_ee ee 0 12f
cl_eo eo 0 12f
cl_er er 0 12f
.option sparse keepopinfo
.control
set wr_singlescale
set wr_vecnames
ac lin 1251 0 25e9
let f_hz = real(frequency)
let hc_re = real(v(cp)-v(cn))
let hc_im = imag(v(cp)-v(cn))
let hs_re = real(v(xdfe.sep)-v(xdfe.sen))
let hs_im = imag(v(xdfe.sep)-v(xdfe.sen))
wrdata frontend_ac.txt f_hz hc_re hc_im hs_re hs_im
let h_ctle_dc = hc_re[0]
let h_sum_dc = hs_re[0]
echo "h_ctle_dc = $&h_ctle_dc"
echo "h_sum_dc = $&h_sum_dc"
* the ac analysis's operating point (keepopinfo)
setplot op1
let ctle_cm = (v(cp)+v(cn))/2
let sum_cm = (v(xdfe.sep)+v(xdfe.sen))/2
let ctle_dc_off = v(cp)-v(cn)
let sum_dc_off = v(xdfe.sep)-v(xdfe.sen)
echo "ctle_cm_v = $&ctle_cm"
echo "sum_cm_v = $&sum_cm"
echo "ctle_offset_v = $&ctle_dc_off"
echo "sum_offset_v = $&sum_dc_off"
noise v(xdfe.sep,xdfe.sen) vtp lin 2500 1e7 25e9
* the current plot is the integrated noise (rms volts); the one before it the spectrum (V/sqrt(Hz))
let sig = onoise_total
echo "noise_total_v = $&sig"
setplot previous
let psd = onoise_spectrum
wrdata frontend_noise.txt psd
rusage all
quit
.endc
.end
