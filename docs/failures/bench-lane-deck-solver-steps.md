# Lane bench: the whole-lane deck cost 5 to 7 CPU seconds a simulated bit

**Symptom.** The lane deck (296 bits, rx_tap1 extracted) took 1720 CPU s at tt (5.8 s a simulated bit;
2,040 to 2,290 s a corner in CI runs). `rusage all`: 20,607 time points, 95 % of them exactly at the
10 ps maximum step, the rest after the transmitter's PWL breakpoints; 80,479 transient iterations
(3.9 a time point), no rejected point; device loads 83 % of the transient time (about 18 ms an
iteration); ngspice's default solver (SPARSE 1.3) 13 % in factor and solve; 4,167 iterations (about
87 s) in the operating point, where direct Newton, dynamic gmin stepping and true gmin stepping all
failed before source stepping converged.

**Cause.** The step was set by the 10 ps cap, not by the truncation-error control; the operating
point went through two gmin-stepping methods that cannot converge on the dynamic flip-flops' storage
nodes (as in the clock benches' note on their operating point); and the default sparse solver is
slower than KLU on this matrix (7,311 equations). The device count (1703 PSP, 60 r3_cmc) is the
design's, and ngspice evaluates every OSDI instance at every iteration (no bypass).

**Fix.** benches/lane.py writes `.option noopiter gminsteps=0` before the .tran line (step, solver
and tolerances unchanged): the operating point goes straight to source stepping, 4167 -> 621 iterations
at tt and 3945 -> 1412 at fast, the same operating point within 0.15 mV. Its module header holds the
runs against the reference form (5 ps, ngspice's defaults; `--reference`) and the amounts a step or
tolerance change must keep. Not fixed: the deck still costs more than 2 CPU s a simulated bit, the
step being the 10 ps cap.

Tried and not kept: KLU (`.option klu`; factor and solve from 13 % to about 1 % of the time)
printed "singular matrix" at PSP noise nodes (#NOI) in source stepping at fast, a failure for the
bench's log check; trtol=20 reltol=2e-3 with a 50 ps maximum step (5,116 time points at tt, 1.85,
2.29 and 1.79 CPU s a bit at tt, fast and slow) moved the fast corner's eye widths by -0.031 and
-0.044 UI and its energy by +0.5 % against the reference; the transmitter as B sources
`v=pwl(time, ...)` (the same waveform without breakpoints) stopped with "Timestep too small" at a ramp
corner at 88.65 ns, after about 15 Newton iterations a time point (cause not established);
method=gear took more time points and rejections than trap; abstol=1e-9 changed the iterations by 2 %.
A 20 ps maximum step with default tolerances (the same decks at tt and fast, only the maximum step
changed): 13,631 time points at tt and 4.6 CPU s a bit (4.2 iterations a point), 5.3 s at fast on a
machine shared with other runs; at fast within the stated amounts of the reference (heights -0.2 and
-0.4 mV, widths -0.003 UI, energy +0.12 %), at tt the even summer's height +3.65 mV against the
reference (beyond 2 mV): not kept. Past 10 ps the truncation-error control, not the cap, sets most
steps, so a larger cap alone buys little.

Tried (2026-12-20, the circuits of that date): a 20 ps maximum step with trtol 14 and default reltol
(`.option noopiter gminsteps=0 trtol=14`), against a reference run of the same decks (5 ps, ngspice's
defaults) at tt: 11,231 time points (384 rejected), 3.63 CPU s a bit against the reference's 10.13 on a
shared machine; errors 0 and edge mismatches 0/132 as the reference, heights -0.59 and -0.69 mV,
widths -0.0023 and -0.0018 UI, energy +0.09 %: within the stated amounts at tt. At fast 12,031 time
points (829 rejected), 4.04 CPU s a bit, 0 errors, 0/130 edges, 168.49 mV 0.8668 UI | 170.39 mV 0.8653 UI,
9.314 pJ.
The fast reference: 0 errors, 0/132 edges, 169.51 mV 0.8621 UI | 170.94 mV 0.8655 UI, 9.296 pJ,
10.32 CPU s a bit; against it heights -1.02 and -0.55 mV, widths +0.0047 and -0.0002 UI, energy
+0.19 %, but the candidate framed its words 2 UI later (alignment 18 against 16, 130 edge positions
against 132): the divider started in another phase. Not kept (not the same comparison, and the
energy at its limit). trtol alone with the 10 ps cap was not tried: the cap sets
95 % of the steps, the transmitter's breakpoints most of the rest.

**Fix, taken up again (2026-12-20).** The 20 ps cap with trtol 14 is now the deck's
(benches/lane.py DECK_MAXSTEP, DECK_OPTIONS): at tt and at fast every stated amount holds against the
reference, and the divider's phase after power-up is arbitrary in the lane (no reset), so the fast
candidate's later framing compares another stretch of the same PRBS7 period. Written down against it:
the fast comparison is not of the same bits, its energy lies 0.01 % inside the 0.2 % amount, and no
slow reference was run. The deck costs about 3.6 to 4.0 CPU s a simulated bit (2 is the aim): still
short of it.
