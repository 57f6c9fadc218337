* offset: trim search and residual offset of both data paths (transistors, mismatch per sample)
*
* What it measures (the specification's residual-offset row and the printed untrimmed figure), per data
* path (even: even rx_sum + its offset DAC + even data latch on c0; odd: the same on c180):
*   1. the offset search of the training logic, replicated: successive approximation on the signed
*      offset code from 0 with steps 32 16 8 4 2 1, both paths at once, with the input quiet (both
*      summer inputs at the common mode), taps t1 t2 t3 and threshold at 0; after each step the code
*      moves up when the path decided 1 (a positive code lowers outp - outn); then one more decision
*      on the final code: cal_fail when the code is 63 and the path still decides 1, or -63 and 0;
*   2. the decision edges at the summer inputs: the differential input (added symmetrically around the
*      common mode) at which the path's decision flips, found to a bracket of 0.1 mV (its midpoint is
*      the edge), with the trimmed code and with the code at 0. The data latch's decision depends on
*      its own previous decision (see "Decision memory"), so each code has two edges: "up", the lowest
*      input that gives a 1 when the previous decision was 0, and "down", the highest input that gives
*      a 0 when the previous decision was 1.
*   3. the offset DAC's LSB referred to the summer input, averaged over the trimmed code:
*      (midpoint trimmed - midpoint untrimmed) / code (off for small codes where the hysteresis
*      differs between the two codes).
* Figures (mV unless said):
*   residual_even_mv, residual_odd_mv: of the two edges with the trimmed code, the one of larger
*     magnitude (signed); residual_mv: the larger magnitude of the two paths (the row's figure);
*   untrimmed_even_mv, untrimmed_odd_mv, untrimmed_mv: the same with the code at 0 (printed row);
*   residual_mid_*_mv, untrimmed_mid_*_mv: the midpoints of the two edges (the offset without the
*     decision memory); hysteresis_trimmed_*_mv, hysteresis_untrimmed_*_mv: up edge minus down edge;
*   code_even, code_odd; cal_fail (1 when either path fails), cal_fail_even, cal_fail_odd;
*   lsb_even_mv, lsb_odd_mv; evaluations (decisions used), presets, sim_ns (simulated time),
*   decision_min_mv (the smallest latch output read for a used decision).
*   Nothing is printed under a figure's name unless every read of the run succeeded (see "Checks").
*
* Decision memory: a data latch whose outputs load an rx_mux FF1 slave favoured its previous decision
*   by several mV at its input, since the slave's input pair switched on at the edge where the latch
*   decides (docs/failures/offset-latch-memory.md); rx_mux now neutralises that pair's gate charge.
*   The bench keeps both edges: the row's figure is the worse edge, the midpoints leave the memory out.
*   Results (this bench under `signoff sim signoff/lane.toml offset --corner X`, 10 mismatch samples a
*   corner, schematic, 2026-12-19): residual_mv worst 1.86 mV tt, 2.39 mV slow, 1.39 mV fast (limit
*   12 mV); untrimmed_mv up to 31.5 / 36.0 / 29.5 mV; hysteresis of the trimmed paths -1.2 to +0.05 mV;
*   codes within -29..31, no cal_fail.
*   With trtol 14 (`signoff sim signoff/lane.toml offset --corner X --samples 3`, seeds 1-3, extracted
*   rx_tap1, 2026-12-20): residual_mv 4.96 / 5.56 / 4.83 mV at slow (trtol 7: 4.91 / 2.70 / 4.69),
*   2.03 / 2.47 / 2.72 mV at tt (trtol 7: 2.16 / 2.59 / 2.66); untrimmed_mv 14.91 / 53.55 / 39.00 mV
*   at slow (14.91 / 53.42 / 39.26), 9.56 / 36.63 / 25.34 mV at tt (9.56 / 36.56 / 25.33); at fast
*   (not run at trtol 7) residual_mv 0.91 / 1.94 / 0.97 mV, untrimmed_mv 7.13 / 30.56 / 19.88 mV;
*   at slow and tt the codes of trtol 7 but for slow sample 2 (see "Time-step control"); no
*   cal_fail; 55-74 evaluations, 71-102 ns simulated; 124-138 CPU s a sample at fast beside other
*   simulations.
*   Trim range over 50 mismatch samples at slow, two offset cells a path (`make offset50`: this bench
*   with trtol 14 and benches/offset_range.py, extracted rx_tap1, 2026-12-20): untrimmed midpoints
*   sigma 16.9 mV even, 17.6 mV odd (means +2.0, -0.3 mV); LSB 1.18 / 1.17 mV, range +-74.3 / +-73.7
*   mV: 4.39 / 4.19 sigma. 5 sigma needs +-86.5 / +-88.2 mV (LSB 1.37 / 1.40 mV), or sigma at most
*   14.4 / 14.7 mV with that range. residual_mv 2.16 to 6.29 mV, no cal_fail, no voided run; 89-188
*   CPU s a sample (mean 123 s), two at a time beside other simulations.
*   With three offset cells a path (the present rx_dfe; `make offset50` on commit ff19d2b,
*   extracted rx_tap1, the same 50 seeds, 2026-12-20): untrimmed midpoints sigma 16.98 mV even, 17.63
*   mV odd (means +2.07, -0.30 mV; worse edge sigma 18.5 / 19.4 mV); LSB 1.769 / 1.747 mV, range
*   +-111.5 / +-110.0 mV: 6.56 / 6.24 sigma (5 sigma needs +-87.0 / +-88.4 mV). residual_mv 3.02 to
*   7.39 mV (worst: sample 9), no cal_fail, no voided run; 50 samples in 49 minutes of wall time, two at
*   a time. The same bench with 3 samples (`signoff sim signoff/lane.toml offset --corner slow
*   --samples 3`, seeds 1-3): residual_mv 3.67 / 5.43 / 6.01 mV (two cells: 4.96 / 5.56 / 4.83), codes
*   7 / -31 / -7 even and 7 / 1 / -19 odd, 59-78 evaluations.
*   With the KLU solver (the present deck has KLU and noopiter, see "Cost"; `signoff sim
*   signoff/lane.toml offset --corner C --samples 3`, seeds 1-3, extracted rx_tap1, 2026-12-20),
*   against the same deck with ngspice's default solver (at slow and tt the same command that day,
*   at fast signoff's run decks of the KLU run without the option line, run by ngspice). The codes
*   are the same at every corner. At slow
*   and tt every decision, evaluation count and simulated time is the same: every figure is equal
*   to all printed digits at tt, at slow seed 1 and at fast seeds 1 and 2, and every edge is within
*   0.0024 mV at slow seeds 2 and 3. At fast seed 3 one probe 0.03 mV from its edge decided the
*   other way, and the searches that followed took other probes: edges within 0.18 mV, untrimmed_mv
*   20.49 -> 20.31 mV, residual_mv the same. Figures with KLU: residual_mv 3.67 / 5.43 / 6.01 mV at
*   slow, 2.81 / 2.41 / 4.00 mV at tt, 1.53 / 2.59 / 1.97 mV at fast; untrimmed_mv 14.68 / 53.43 /
*   39.18, 9.06 / 36.69 / 25.72 and 7.13 / 30.44 / 20.31 mV; codes 7 / -31 / -7 even and 7 / 1 / -19
*   odd at slow, 5 / -19 / -3 and 3 / 1 / -15 at tt, 3 / -15 / -3 and 3 / 1 / -11 at fast. The
*   hysteresis of the trimmed paths is 3.90-4.58 mV at slow, 1.81-2.19 mV at tt and 0.94-1.31 mV
*   at fast (the results of 2026-12-19 above: -1.2 to +0.05 mV). No cal_fail; 59-78 evaluations and
*   1-9 presets, 76-103 ns simulated; decision_min_mv 0.13-0.40 mV at slow, about 700 mV at fast
*   (every read fully regenerated).

* Circuit (the level spice/rx_tap1.sp as it is, in its lane surroundings):
* - rx_tap1: both summers and both data latches with their cross connections (even latch -> tap 1
*   of the odd summer and back); beside it every DAC of the summers as in rx_dfe (tap codes 0, offset
*   codes from the search), each code bus through its rx_codebuf (the bits' complements; the odd
*   summer's dummy threshold DACs at code 0 with theirs at vdd), and rx_dfe's wire loads around rx_tap1.
*   Two differences from rx_dfe, kept on purpose: (1) its parallel cells (tap 1 two a summer, offset
*   three a path, the dummy threshold DACs two each) are one rx_idac instance each, where rx_dfe has one
*   rx_idac_x2 or rx_idac_x3 (rx_idac with every m times 2 or 3): the kit draws mismatch per device
*   instance (the threshold's sigma scaled by the device's own m, the length and width shifts not
*   scaled), so the merged cell would give one length and width draw for N cells, and the draws of
*   every later instance would move: this bench's figures and its statistics stay those of N cells;
*   (2) taps 2 and 3 are rx_idac with b5 tied low, where rx_dfe has rx_idac5 (rx_idac without its b5
*   unit): at code 0 the b5 unit only sinks its 32 units from vdd through its dump switch and loads
*   the bias line vbn2 with its gate (about 1.7 uV of vbn2 a cell, a finding of benches/blk_dac.sp),
*   and leaving it keeps every mismatch draw of the deck in its place.
* - Latch loads as in rx_dfe: each data latch drives its rx_mux FF1 slave; FF1 drives tap 2 of its
*   own summer and the FF2 master; FF2 (rx_mux master + slave) drives tap 3 of the other summer.
*   Wire loads of rx_dfe and rx_lane on the FF outputs (20 fF + 10 fF on FF1, 20 fF on the FF2 nets).
*   The rx_c2c converters behind FF1 are left out (they load FF1 only, not the latch).
* - Summer outputs: beside rx_dfe's wire loads, the samplers of rx_dfe that this bench leaves
*   out are represented by their input capacitance: the edge latch on each summer (rx_latch input
*   about 14.5 fF tracking, 8 fF holding: 11 fF) and, on the even summer's threshold outputs thp/thn,
*   the error latch (11 fF) and the 10 fF wire of rx_dfe.
* - Summer inputs: the CTLE's output, as its Thevenin equivalent: each side a source at the common
*   mode vdd - 0.15 V (the CTLE's load drop, about 280 uA x 540 ohm: 1.05 V at tt, the CTLE's output
*   common mode of benches/ctle.sp within 10 mV at tt, slow and fast) behind 540 ohm (the
*   CTLE's rppd load), plus the lane's 20 fF wire on cp/cn. The differential test input x is added
*   symmetrically: cp source cm + x/2, cn source cm - x/2. Quiet input: x = 0.
* - Clocks: ck0 and ck180 each an EMF vdd (1 + tanh(12 sin(2 pi (t - t50) / 2 UI))) / 2 (39 ps
*   10-90 %) behind 50 ohm, as in benches/lane.py, into rx_clkbuf to c0 and c180: the former lane's clock
*   buffer, not the lane's data-phase rx_clkbuf_d (slower second stage, spice/rx_clk.sp). With
*   rx_clkbuf_d this deck stopped at fast samples 1 and 8 (timestep too small at node iref, about 9.2 and
*   9.8 ns; CI run of 3b66d89, 2026-12-20) while tt and slow ran (residual at most 1.92 mV at slow, seeds
*   1-3); signoff/pending find-offset-clock-buffers. ck0 rises (50 %) at 0.5 UI + 2k UI, ck180 at 1.5 UI + 2k UI, UI = 666.67 ps. c0 and c180
*   carry the real clock pins of the latches and muxes in this bench (one rx_latch, six rx_mux
*   sel/selb pins each), plus the rest of their lane load as an estimate: c0 130 fF (error latch clk
*   18 fF, its rx_mux slave's sel pin 14 fF, rx_dfe and rx_lane wire 30 + 50 fF, the odd data
*   demultiplexer's retiming clock pin 3 fF + 5 fF spine, the divider's two rx_dff 6 fF + 4 fF);
*   c180 160 fF (the error slave's selb pin 14 fF, wire 80 fF, clock pins of 14 rx_dff in three
*   demultiplexers 42 fF, their spines 25 fF).
* - Bias: rx_bias from the bench's 100 uA into iref; vbn2 to the summers and DACs, vbn3 to the
*   muxes (the pseudo-CML latches take no bias), 40 fF of bias-line wire each (rx_lane).
* - Codes: every code pin through 1 kohm from its own source at 0 or vdd (as benches/lane.py); the
*   offset code bits are changed during the run by `alter` of their sources.
*
* Procedure (one ngspice run: one transient, paused and resumed by the .control loop; the sample's
* mismatch is drawn once when the deck is read and stays for the whole run):
* - Each path decides once a clock period. A decision is read from the data latch output
*   (v(lep) - v(len), even; v(lop) - v(lon), odd) at 0.95 UI after its clock source's rising edge,
*   late in the latch's hold phase (the buffered clock rises about 0.2-0.35 UI after its source and
*   falls 1 UI later). Decision 1: outp above outn.
* - A code or input change is applied right after the path's read, so that the summer output has the
*   rest of the hold phase and the whole next tracking phase (1.05 UI + buffer delay) to settle; the
*   next decision of the path is the evaluation of that setting. Each evaluation is one decision
*   (N = 1 of the training logic: without noise the decisions of one setting repeat).
* - The first clock period is warm-up (decisions not used). Search: 6 steps and the check, both paths
*   at once (7 periods). Then, one path at a time (the input is shared by both summers): the even
*   path's two edges with its trimmed code, its two edges with code 0, then the odd path's. The two
*   edge searches of one code run side by side: each evaluation serves the one whose condition
*   (previous decision 0 for "up", 1 for "down") the last decision meets; when only one is left and
*   the condition does not hold, one preset period at its probe -100 mV (up) or +100 mV (down) sets
*   the previous decision (and is checked). An edge search starts from a guess (trimmed, first path:
*   +-1 mV; odd path, trimmed: around 0 as far apart as the even path's edges; with code 0: from the
*   path's trimmed edges shifted by code x LSB, the nominal 1.75 mV (three rx_idac cells) for the even path and the even
*   path's measured LSB for the odd), widens by doubling steps from 1 mV until it
*   holds a 0 and a 1, then narrows: by bisection, or, while the latch output at both ends is still
*   regenerating (below 200 mV at the read), by probing 0.04 mV beside the interpolated root of that
*   output, until the bracket is at most 0.1 mV wide.
* - Accuracy: the simulator's defaults (reltol 1e-3) and a 40 ps maximum step give edges within
*   0.05 mV of reltol 1e-4 with a 20 ps step (which gives the same edges as 10 ps), at tt without
*   mismatch; with a 10 ps step at reltol 1e-3 the edges moved by up to 0.4 mV. The edges repeat
*   within about 0.2 mV when the history of the run changes (the other path's state, the search),
*   but a change in the order of an edge search's probes moved code-0 edges by up to 0.82 mV at slow
*   seed 1: the latch's memory depends on the strength of the previous decision, and probes near an
*   edge leave weak decisions (docs/failures/bench-offset-search-history.md).
* - Time-step control: trtol 14, twice the default 7. Most rejected time points were the truncation-
*   error test's: at slow, mismatch sample 1 (seed 1), this deck ran 92.3 ns in 17,798 Newton
*   iterations with 885 rejected time points at trtol 7 and in 13,528 with 169 at trtol 14 (about
*   a quarter less CPU; ngspice on signoff's run deck of `signoff sim signoff/lane.toml offset
*   --corner slow --samples 3`, extracted rx_tap1, 2026-12-20). On the same samples (seeds 1-3)
*   trtol 14 against 7 (`signoff sim signoff/lane.toml offset --corner C --samples 3`, 2026-12-20,
*   extracted rx_tap1): where the search ends on the same codes (slow samples 1 and 3, tt samples
*   1-3) residual_mv within 0.14 mV, untrimmed_mv within 0.26 mV and every edge within 0.52 mV (a
*   decision that changes at one probe changes the rest of that edge search, and the edges repeat
*   only to a few tenths of a mV with the run's history). A search decision whose read lies within the
*   simulator's own noise of its edge can go either way: slow sample 2, even path, step 1 (code -46)
*   read +17.1 mV at trtol 7, +0.6 mV at trtol 10, -9.8 mV at trtol 12 and -1.2 mV at trtol 14, so
*   the search ends on code -45 at trtol 7 and 10 and on -47 at 12 and 14 (residual_mv 2.70 against
*   5.56 mV, that sample's even path; the other figures of that sample move by up to 0.55 mV).
*   Not taken: trtol 28 (edges moved by up to 0.21 mV at slow sample 1), a 60 ps maximum step at
*   trtol 14 (up to 0.42 mV), an 80 ps maximum step at trtol 7
*   (search reads moved by up to 0.11 V, one decision changed).
*   Not taken either: searching both paths' edges at once with the shared input switched between
*   them each UI: each path's input then settles only 0.75-0.9 UI before its decision (1.25-1.4 UI
*   here), and in a trial at slow the trimmed edges moved toward the other path's probes by several
*   times the edges' repeatability.
* - Cost: a run is one transient. It is paused at every read and resumed after the `alter` of the
*   code and input sources, so nothing is simulated twice. Its cost is set by its length: one
*   evaluation per clock period of the active path (the summer inputs are shared by both paths; see
*   "Not taken either"): 59-78 evaluations (14 of them the search's, in its 7 periods) and 1-9
*   presets, 76-103 ns at each corner (seeds 1-3). At slow, seed 1, the first 11.6 ns (the search)
*   took 380 accepted and 43 rejected time points (an average step of 31 ps against the 40 ps
*   maximum) and 1,779 Newton iterations; the device loads were about 84 % of the transient time and
*   SPARSE 1.3's factor and solve about 13 %. KLU (`.option klu`) takes the factor and solve from
*   3.5 s to 1.0 s there, with the same time points, iterations and search reads to all printed
*   digits. The operating point's Newton iteration from the initial guess fails at every corner
*   with either solver, and KLU then prints a singular-matrix warning
*   (docs/failures/bench-offset-klu-singular-warning.md). `noopiter` takes the operating point
*   straight to the dynamic gmin stepping that converged in every run. With it, every read and
*   figure of `signoff sim signoff/lane.toml offset --corner C --samples 3` (seeds 1-3, 2026-12-20,
*   slow, tt and fast) was equal to all printed digits to those of the KLU runs without it, and no
*   warning was printed (3 fewer iterations at fast seed 1). Whole runs with `rusage all` (ngspice on
*   signoff's run decks of `signoff sim signoff/lane.toml offset --corner C --samples 3`, seed 1,
*   2026-12-20, extracted rx_tap1, the two solvers side by side): at slow 13,434 iterations and
*   2,966 time points with either solver, factor and solve 19.97 s with SPARSE and 6.81 s with KLU,
*   device loads 126.4 and 128.9 s, total 156.7 and 142.8 CPU s; at fast 15,265 iterations, factor
*   and solve 17.77 and 6.38 s, device loads 137.2 and 120.8 s, total 164.6 and 134.5 CPU s. So KLU
*   saves about 11-13 CPU s a sample, 7-8 %. The rest of the difference between the two fast runs is
*   the machine's load, which moves the device loads of a run by 10 % or more. Pairs without
*   rusage, user + system CPU s with SPARSE -> KLU: slow seeds 1-3 146.4 -> 118.0, 108.9 -> 82.3,
*   156.6 -> 146.6; tt seed 2 150.5 -> 128.4; fast seeds 1-3 151.2 -> 149.4, 158.1 -> 158.5,
*   153.2 -> 142.5. The sign-off commands (3 samples, -j 2, at different times; user + system CPU s
*   of the command and its children) took: slow 476 -> 363 s, tt 440 -> 355 s; fast with KLU 478 s.
*   About 1 CPU minute a sample is not reached. At the 1.1-1.7 CPU s a simulated ns of these runs it
*   would need 35-55 ns, i.e. 26-41 clock periods, against the present 57-77 (1 warm-up, 7 search,
*   45-64 edge evaluations, 1-9 presets, 1 at the change of path). That leaves 17-32 periods for the
*   8 edges, 2-4 evaluations an edge with its presets, against 6-9 now. The search cannot get there
*   while the edges depend on the probe history (see "Accuracy").
*   Not taken (the first 11.6 ns of slow seed 1, against the deck's settings; 1,779 iterations,
*   search reads as the reference): method=gear (2,541 iterations, reads moved by up to 16.8 mV),
*   reltol 2e-3 (1,587 iterations, reads moved by up to 9.4 mV), abstol 1e-10 and vntol 1e-5 (2 %
*   and 1 % fewer iterations, reads moved by up to 0.16 and 0.002 mV), a plain transient without
*   stops and source changes as a bound (1,544 iterations: the stops and `alter`s cost about 15 %);
*   a shorter edge search (docs/failures/bench-offset-search-history.md: no fewer evaluations, and
*   code-0 edges moved by up to 0.82 mV).
* - Checks: every read must come from the stop instant (the last time point within 40 ps after it,
*   1 ps before it at the earliest: the stop condition takes the stop time to 6 digits);
*   an edge search may use at most 24 evaluations and inputs within +-250 mV; a preset must give the
*   decision it sets; the run must end within 260 reads and inside the transient's 400 ns. Any failure
*   prints a line starting "offset.sp: VOID" and no figure. The deck uses no .meas.
*
* The models, temperature, mismatch seed and .param vdd come from signoff (never from this deck).
.include spice/rx_tap1.sp
.csparam vddv={vdd}

* supply and bias
vvdd vdd 0 {vdd}
iiref vdd iref 100u
xbias iref vbn1 vbn2 vbn3 vbn4 vdd 0 rx_bias
cw_vbn2 vbn2 0 40f
cw_vbn3 vbn3 0 40f

* summer inputs: the CTLE output's Thevenin equivalent, common mode vdd - 0.15 V, 540 ohm a side
vip ipe 0 dc {vdd-0.15}
vin ine 0 dc {vdd-0.15}
rip ipe cp 540
rin ine cn 540
cw_cp cp 0 20f
cw_cn cn 0 20f

* clocks: EMF behind 50 ohm into the lane's clock buffers
bck0 ck0e 0 v={vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-3.33333333333e-10))))
rck0 ck0e ck0 50
bck180 ck180e 0 v={vdd}*(0.5+0.5*tanh(12*sin(4.71238898038e9*(time-1.0e-9))))
rck180 ck180e ck180 50
xb0 ck0 c0 vdd 0 rx_clkbuf
xb180 ck180 c180 vdd 0 rx_clkbuf
cl_c0 c0 0 130f
cl_c180 c180 0 160f

* tap and offset codes: 1 kohm from a source at 0 or vdd (taps at 0 during the offset search)
vcz cz 0 dc 0
rc_t1_0 cz t1_0 1k
rc_t1_1 cz t1_1 1k
rc_t1_2 cz t1_2 1k
rc_t1_3 cz t1_3 1k
rc_t1_4 cz t1_4 1k
rc_t1_5 cz t1_5 1k
rc_t1_6 cz t1_6 1k
rc_t2_0 cz t2_0 1k
rc_t2_1 cz t2_1 1k
rc_t2_2 cz t2_2 1k
rc_t2_3 cz t2_3 1k
rc_t2_4 cz t2_4 1k
rc_t2_5 cz t2_5 1k
rc_t3_0 cz t3_0 1k
rc_t3_1 cz t3_1 1k
rc_t3_2 cz t3_2 1k
rc_t3_3 cz t3_3 1k
rc_t3_4 cz t3_4 1k
rc_t3_5 cz t3_5 1k
vb_offe_0 bo_offe_0 0 dc 0
vb_offe_1 bo_offe_1 0 dc 0
vb_offe_2 bo_offe_2 0 dc 0
vb_offe_3 bo_offe_3 0 dc 0
vb_offe_4 bo_offe_4 0 dc 0
vb_offe_5 bo_offe_5 0 dc 0
vb_offe_6 bo_offe_6 0 dc 0
vb_offo_0 bo_offo_0 0 dc 0
vb_offo_1 bo_offo_1 0 dc 0
vb_offo_2 bo_offo_2 0 dc 0
vb_offo_3 bo_offo_3 0 dc 0
vb_offo_4 bo_offo_4 0 dc 0
vb_offo_5 bo_offo_5 0 dc 0
vb_offo_6 bo_offo_6 0 dc 0
rc_offe_0 bo_offe_0 offe_0 1k
rc_offe_1 bo_offe_1 offe_1 1k
rc_offe_2 bo_offe_2 offe_2 1k
rc_offe_3 bo_offe_3 offe_3 1k
rc_offe_4 bo_offe_4 offe_4 1k
rc_offe_5 bo_offe_5 offe_5 1k
rc_offe_6 bo_offe_6 offe_6 1k
rc_offo_0 bo_offo_0 offo_0 1k
rc_offo_1 bo_offo_1 offo_1 1k
rc_offo_2 bo_offo_2 offo_2 1k
rc_offo_3 bo_offo_3 offo_3 1k
rc_offo_4 bo_offo_4 offo_4 1k
rc_offo_5 bo_offo_5 offo_5 1k
rc_offo_6 bo_offo_6 offo_6 1k

* the tap-one loop: summers and data latches (tap-2/3 data from FF1/FF2 as wired in rx_dfe)
xtap1 cp cn c0 c180 dep den f2op f2on dop don f2ep f2en
+ e1a e1b e2a e2b e3a e3b o1a o1b o2a o2b o3a o3b
+ sep sen sop son thp thn thop thon lep len lop lon vbn2 vdd 0 rx_tap1
* the summers' tap and offset DACs as in rx_dfe, with its code buffers (one rx_codebuf a code bus)
xcbt1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b vdd 0 rx_codebuf
xcbt2 t2_0 t2_1 t2_2 t2_3 t2_4 0 t2_5 t2_0_b t2_1_b t2_2_b t2_3_b t2_4_b t2_top_b t2_5_b vdd 0 rx_codebuf
xcbt3 t3_0 t3_1 t3_2 t3_3 t3_4 0 t3_5 t3_0_b t3_1_b t3_2_b t3_3_b t3_4_b t3_top_b t3_5_b vdd 0 rx_codebuf
xcboe offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offe_0_b offe_1_b offe_2_b offe_3_b offe_4_b offe_5_b
+ offe_6_b vdd 0 rx_codebuf
xcboo offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 offo_0_b offo_1_b offo_2_b offo_3_b offo_4_b offo_5_b
+ offo_6_b vdd 0 rx_codebuf
xd1e0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b e1a e1b vdd vbn2 0 rx_idac
xd1e1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b e1a e1b vdd vbn2 0 rx_idac
xd1o0 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b o1a o1b vdd vbn2 0 rx_idac
xd1o1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_0_b t1_1_b t1_2_b t1_3_b t1_4_b t1_5_b t1_6_b o1a o1b vdd vbn2 0 rx_idac
xd2e t2_0 t2_1 t2_2 t2_3 t2_4 0 t2_5 t2_0_b t2_1_b t2_2_b t2_3_b t2_4_b t2_top_b t2_5_b e2a e2b vdd vbn2 0 rx_idac
xd3e t3_0 t3_1 t3_2 t3_3 t3_4 0 t3_5 t3_0_b t3_1_b t3_2_b t3_3_b t3_4_b t3_top_b t3_5_b e3a e3b vdd vbn2 0 rx_idac
xd2o t2_0 t2_1 t2_2 t2_3 t2_4 0 t2_5 t2_0_b t2_1_b t2_2_b t2_3_b t2_4_b t2_top_b t2_5_b o2a o2b vdd vbn2 0 rx_idac
xd3o t3_0 t3_1 t3_2 t3_3 t3_4 0 t3_5 t3_0_b t3_1_b t3_2_b t3_3_b t3_4_b t3_top_b t3_5_b o3a o3b vdd vbn2 0 rx_idac
xdoe0 offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offe_0_b offe_1_b offe_2_b offe_3_b offe_4_b offe_5_b offe_6_b sep sen vdd vbn2 0 rx_idac
xdoe1 offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offe_0_b offe_1_b offe_2_b offe_3_b offe_4_b offe_5_b offe_6_b sep sen vdd vbn2 0 rx_idac
xdoe2 offe_0 offe_1 offe_2 offe_3 offe_4 offe_5 offe_6 offe_0_b offe_1_b offe_2_b offe_3_b offe_4_b offe_5_b offe_6_b sep sen vdd vbn2 0 rx_idac
xdoo0 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 offo_0_b offo_1_b offo_2_b offo_3_b offo_4_b offo_5_b offo_6_b sop son vdd vbn2 0 rx_idac
xdoo1 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 offo_0_b offo_1_b offo_2_b offo_3_b offo_4_b offo_5_b offo_6_b sop son vdd vbn2 0 rx_idac
xdoo2 offo_0 offo_1 offo_2 offo_3 offo_4 offo_5 offo_6 offo_0_b offo_1_b offo_2_b offo_3_b offo_4_b offo_5_b offo_6_b sop son vdd vbn2 0 rx_idac
xdtho0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thop thon sop vbn2 0 rx_idac
xdtho1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd thop thon sop vbn2 0 rx_idac
xdthoc0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd son sop son vbn2 0 rx_idac
xdthoc1 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd son sop son vbn2 0 rx_idac
* rx_dfe's wire loads around rx_tap1 (its header): summer inputs and outputs, latch outputs 20 fF,
* tap tail nets and the odd threshold nets 5 fF
cwd_cp cp 0 20f
cwd_cn cn 0 20f
cwd_sep sep 0 20f
cwd_sen sen 0 20f
cwd_sop sop 0 20f
cwd_son son 0 20f
cwd_lep lep 0 20f
cwd_len len 0 20f
cwd_lop lop 0 20f
cwd_lon lon 0 20f
cwd_e1a e1a 0 5f
cwd_e1b e1b 0 5f
cwd_e2a e2a 0 5f
cwd_e2b e2b 0 5f
cwd_e3a e3a 0 5f
cwd_e3b e3b 0 5f
cwd_o1a o1a 0 5f
cwd_o1b o1b 0 5f
cwd_o2a o2a 0 5f
cwd_o2b o2b 0 5f
cwd_o3a o3a 0 5f
cwd_o3b o3b 0 5f
cwd_thop thop 0 5f
cwd_thon thon 0 5f

* the latches' next stages as in rx_dfe: FF1 slaves, FF2 master and slave per phase
xff1e lep len dep den c0 c180 dep den vbn3 vdd 0 rx_mux
xff1o lop lon dop don c180 c0 dop don vbn3 vdd 0 rx_mux
xf2me dep den m2ep m2en c180 c0 m2ep m2en vbn3 vdd 0 rx_mux
xf2se m2ep m2en f2ep f2en c0 c180 f2ep f2en vbn3 vdd 0 rx_mux
xf2mo dop don m2op m2on c0 c180 m2op m2on vbn3 vdd 0 rx_mux
xf2so m2op m2on f2op f2on c180 c0 f2op f2on vbn3 vdd 0 rx_mux
cw_dep dep 0 30f
cw_den den 0 30f
cw_dop dop 0 30f
cw_don don 0 30f
cw_m2ep m2ep 0 20f
cw_m2en m2en 0 20f
cw_m2op m2op 0 20f
cw_m2on m2on 0 20f
cw_f2ep f2ep 0 20f
cw_f2en f2en 0 20f
cw_f2op f2op 0 20f
cw_f2on f2on 0 20f

* samplers of rx_dfe left out, as their input capacitance: edge latches on both summers, error
* latch (and the threshold-net wire) on the even summer's threshold outputs
cx_sep sep 0 11f
cx_sen sen 0 11f
cx_sop sop 0 11f
cx_son son 0 11f
cx_thp thp 0 21f
cx_thn thn 0 21f

.save v(lep) v(len) v(lop) v(lon)

* time-step control: a truncation-error tolerance twice the simulator's default (see "Accuracy")
.option trtol=14
* linear solver: KLU in place of ngspice's default SPARSE 1.3 (see "Cost"); the operating point
* straight to dynamic gmin stepping (its Newton iteration from the initial guess fails at every corner)
.option klu noopiter

.control
* ---------------------------------------------------------------- constants
let ui = 666.666666667e-12
let cmv = vddv - 0.15
let tol = 0.1e-3
let lsbnom = 1.75e-3
let dsat = 0.2
let xpre = 0.1
let xlim = 0.25
let maxnb = 24
let maxev = 260
* first read: even path, event 0
let tstop = 1.45*ui
stop when time > $&tstop
tran 5p 400n 0 40p
* ---------------------------------------------------------------- state (in the transient's plot)
* ph: 0 search (both paths), 1 even trimmed, 2 even untrimmed, 3 odd trimmed, 4 odd untrimmed, 5 done
let ph = 0
let ev = 0
let bad = 0
let nused = 0
let npre = 0
let dmin = 10
let code = unitvec(2)*0
let dchk = unitvec(2)*0
let cf = unitvec(2)*0
* edges: index 2*path + (0 trimmed, 1 untrimmed); up = from a 0 decision, dn = from a 1 decision
let eup = unitvec(4)*0
let edn = unitvec(4)*0
* two edge searches of one code: index 0 up (needs the previous decision 0), 1 down (needs 1)
let jlo = unitvec(2)*0
let jhi = unitvec(2)*0
let jhl = unitvec(2)*0
let jhh = unitvec(2)*0
let jbw = unitvec(2)*0
let jx = unitvec(2)*0
let jdn = unitvec(2)*0
let jn = unitvec(2)*0
let jdl = unitvec(2)*0
let jdh = unitvec(2)*0
let jinit = 0
let jwait = 0
let pend = -1
let pre = 0
while ph lt 5
  let n = length(time)
  let tl = time[n-1]
  * (1 ps of slack: `stop when time > $&tstop` takes tstop as printed, to 6 digits, so ngspice may
  * stop up to 0.5 ps before the exact instant)
  if (tl lt tstop - 1e-12) | (tl gt tstop + 40e-12)
    echo "offset.sp: VOID, read at event $&ev found the simulation at $&tl s (stop $&tstop s)"
    let bad = 1
    break
  end
  let p = ev - 2*floor(ev/2)
  if p eq 0
    let dv = v(lep)[n-1] - v(len)[n-1]
  else
    let dv = v(lop)[n-1] - v(lon)[n-1]
  end
  let d = dv gt 0
  let dvmv = dv*1e3
  let app = -1
  let setx = 0
  let newx = 0
  if ph eq 0
    if ev ge 2
      let j = floor((ev - 2 - p)/2)
      let nused = nused + 1
      if abs(dv) lt dmin
        let dmin = abs(dv)
      end
      if j lt 6
        let stp = 2^(5 - j)
        if d
          let code[p] = code[p] + stp
        else
          let code[p] = code[p] - stp
        end
        let app = p
        let cc = code[p]
        echo "offset.sp: search path $&p step $&stp decision $&d ($&dvmv mV) next code $&cc"
      else
        let dchk[p] = d
        if ((code[p] eq 63) & d) | ((code[p] eq -63) & (d eq 0))
          let cf[p] = 1
        end
        echo "offset.sp: search path $&p check decision $&d ($&dvmv mV)"
        if p eq 1
          let ph = 1
          let jwait = 1
        end
      end
    end
  else
    * edge-search phases: the active path is 0 in ph 1, 2 and 1 in ph 3, 4
    let a = floor((ph - 1)/2)
    if p eq a
      if jwait
        * first read of a newly active path: its decision here is no probe result
        let jwait = 0
        let jinit = 1
        let pend = -1
      end
      let fin = 0
      if pend ge 0
        if pre
          if d ne pend
            echo "offset.sp: VOID, the preset input did not set decision $&pend (phase $&ph)"
            let bad = 1
            break
          end
        else
          let nused = nused + 1
          if abs(dv) lt dmin
            let dmin = abs(dv)
          end
          let xmv = jx[pend]*1e3
          echo "offset.sp: phase $&ph path $&a edge $&pend input $&xmv mV decision $&d ($&dvmv mV)"
          let jn[pend] = jn[pend] + 1
          if d
            let jhi[pend] = jx[pend]
            let jhh[pend] = 1
            let jdh[pend] = dv
          else
            let jlo[pend] = jx[pend]
            let jhl[pend] = 1
            let jdl[pend] = dv
          end
          if jhl[pend] & jhh[pend]
            let w = jhi[pend] - jlo[pend]
            if w le tol
              let jdn[pend] = 1
            else
              let xn = (jlo[pend] + jhi[pend])/2
              if (abs(jdl[pend]) lt dsat) & (abs(jdh[pend]) lt dsat)
                * both ends still regenerating at the read: aim just beside the root of the latch
                * output interpolated between them, on the side that closes the bracket
                let r = jlo[pend] - jdl[pend]*w/(jdh[pend] - jdl[pend])
                if d
                  let xn = r - 0.4*tol
                else
                  let xn = r + 0.4*tol
                end
                if xn le jlo[pend]
                  let xn = jlo[pend] + 0.3*tol
                end
                if xn ge jhi[pend]
                  let xn = jhi[pend] - 0.3*tol
                end
              end
              let jx[pend] = xn
            end
          else
            if jhh[pend]
              let jx[pend] = jhi[pend] - jbw[pend]
            else
              let jx[pend] = jlo[pend] + jbw[pend]
            end
            let jbw[pend] = 2*jbw[pend]
          end
          if (jn[pend] ge maxnb) | (abs(jx[pend]) gt xlim)
            echo "offset.sp: VOID, the edge search of phase $&ph found no flip ($&jn evaluations)"
            let bad = 1
            break
          end
          if jdn[0] & jdn[1]
            let fin = 1
          end
        end
      end
      * both edges of this code found: record, then start the next phase
      if fin
        let k = ph - 1
        let eup[k] = (jlo[0] + jhi[0])/2
        let edn[k] = (jlo[1] + jhi[1])/2
        let u1 = eup[k]*1e3
        let u2 = edn[k]*1e3
        echo "offset.sp: phase $&ph path $&a edges up $&u1 mV down $&u2 mV"
        let ph = ph + 1
        if (ph eq 2) | (ph eq 4)
          let jinit = 1
          let app = a
        else
          * this path is done: its trimmed code back, input quiet; the next path starts at its next read
          let app = a
          let setx = 1
          let newx = 0
          let pend = -1
          let jwait = 1
        end
      end
      if jinit
        * start the two edge searches of the phase's code at this read
        let jinit = 0
        let jlo = unitvec(2)*0
        let jhi = unitvec(2)*0
        let jhl = unitvec(2)*0
        let jhh = unitvec(2)*0
        let jdn = unitvec(2)*0
        let jn = unitvec(2)*0
        let jbw = unitvec(2)*1e-3
        if ph eq 1
          let jx[0] = 1e-3
          let jx[1] = -1e-3
        end
        if ph eq 2
          let jx[0] = eup[0] - code[0]*lsbnom
          let jx[1] = edn[0] - code[0]*lsbnom
        end
        if ph eq 3
          * around 0 (the aim of the trim), as far apart as the even path's edges
          let jx[0] = (eup[0] - edn[0])/2
          let jx[1] = (edn[0] - eup[0])/2
        end
        if ph eq 4
          * the even DAC's measured LSB
          let lsbm = ((eup[0] + edn[0]) - (eup[1] + edn[1]))/(2*code[0])
          let jx[0] = eup[2] - code[1]*lsbm
          let jx[1] = edn[2] - code[1]*lsbm
        end
      end
      if (ph le 4) & (jwait eq 0)
        * next evaluation: the edge search whose previous-decision condition holds now, else a preset
        if jdn[d] eq 0
          let pend = d
          let pre = 0
          let newx = jx[pend]
        else
          let pend = 1 - d
          let pre = 1
          let npre = npre + 1
          if pend eq 1
            let newx = jx[1] + xpre
          else
            let newx = jx[0] - xpre
          end
        end
        let setx = 1
      end
    end
  end
  * apply the path's code (app) and the input (setx)
  if app ge 0
    let cc = code[app]
    if (ph eq 2) & (app eq 0)
      let cc = 0
    end
    if (ph eq 4) & (app eq 1)
      let cc = 0
    end
    let mg = abs(cc)
    let k0 = mg - 2*floor(mg/2)
    let mg = floor(mg/2)
    let k1 = mg - 2*floor(mg/2)
    let mg = floor(mg/2)
    let k2 = mg - 2*floor(mg/2)
    let mg = floor(mg/2)
    let k3 = mg - 2*floor(mg/2)
    let mg = floor(mg/2)
    let k4 = mg - 2*floor(mg/2)
    let mg = floor(mg/2)
    let k5 = mg - 2*floor(mg/2)
    let k6 = cc lt 0
    let v0 = k0*vddv
    let v1 = k1*vddv
    let v2 = k2*vddv
    let v3 = k3*vddv
    let v4 = k4*vddv
    let v5 = k5*vddv
    let v6 = k6*vddv
    if app eq 0
      alter vb_offe_0 dc = v0
      alter vb_offe_1 dc = v1
      alter vb_offe_2 dc = v2
      alter vb_offe_3 dc = v3
      alter vb_offe_4 dc = v4
      alter vb_offe_5 dc = v5
      alter vb_offe_6 dc = v6
    else
      alter vb_offo_0 dc = v0
      alter vb_offo_1 dc = v1
      alter vb_offo_2 dc = v2
      alter vb_offo_3 dc = v3
      alter vb_offo_4 dc = v4
      alter vb_offo_5 dc = v5
      alter vb_offo_6 dc = v6
    end
  end
  if setx
    let vpv = cmv + newx/2
    let vnv = cmv - newx/2
    alter vip dc = vpv
    alter vin dc = vnv
  end
  let ev = ev + 1
  if ev gt maxev
    echo "offset.sp: VOID, more than $&maxev reads"
    let bad = 1
    break
  end
  let tstop = (1.45 + ev)*ui
  delete all
  stop when time > $&tstop
  resume
end
* ---------------------------------------------------------------- figures
if bad eq 0
  * per path and code: the edge of larger magnitude (signed), the midpoint and the hysteresis
  let wv = unitvec(4)*0
  let mid = unitvec(4)*0
  let hy = unitvec(4)*0
  let k = 0
  while k lt 4
    let wv[k] = eup[k]
    if abs(edn[k]) gt abs(eup[k])
      let wv[k] = edn[k]
    end
    let mid[k] = (eup[k] + edn[k])/2
    let hy[k] = eup[k] - edn[k]
    let k = k + 1
  end
  let re = wv[0]*1e3
  let ue = wv[1]*1e3
  let ro = wv[2]*1e3
  let uo = wv[3]*1e3
  let rme = mid[0]*1e3
  let ume = mid[1]*1e3
  let rmo = mid[2]*1e3
  let umo = mid[3]*1e3
  let hre = hy[0]*1e3
  let hue = hy[1]*1e3
  let hro = hy[2]*1e3
  let huo = hy[3]*1e3
  let rw = abs(re)
  if abs(ro) gt rw
    let rw = abs(ro)
  end
  let uw = abs(ue)
  if abs(uo) gt uw
    let uw = abs(uo)
  end
  let ce = code[0]
  let co = code[1]
  let cfe = cf[0]
  let cfo = cf[1]
  let cfa = cfe | cfo
  let le = (rme - ume)/ce
  let lo2 = (rmo - umo)/co
  let simns = tl*1e9
  let dminmv = dmin*1e3
  echo "residual_even_mv = $&re"
  echo "residual_odd_mv = $&ro"
  echo "untrimmed_even_mv = $&ue"
  echo "untrimmed_odd_mv = $&uo"
  echo "residual_mid_even_mv = $&rme"
  echo "residual_mid_odd_mv = $&rmo"
  echo "untrimmed_mid_even_mv = $&ume"
  echo "untrimmed_mid_odd_mv = $&umo"
  echo "hysteresis_trimmed_even_mv = $&hre"
  echo "hysteresis_trimmed_odd_mv = $&hro"
  echo "hysteresis_untrimmed_even_mv = $&hue"
  echo "hysteresis_untrimmed_odd_mv = $&huo"
  echo "code_even = $&ce"
  echo "code_odd = $&co"
  echo "cal_fail_even = $&cfe"
  echo "cal_fail_odd = $&cfo"
  echo "cal_fail = $&cfa"
  echo "lsb_even_mv = $&le"
  echo "lsb_odd_mv = $&lo2"
  echo "evaluations = $&nused"
  echo "presets = $&npre"
  echo "sim_ns = $&simns"
  echo "decision_min_mv = $&dminmv"
  echo "residual_mv = $&rw"
  echo "untrimmed_mv = $&uw"
end
.endc
.end
