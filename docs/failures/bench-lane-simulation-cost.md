# Lane bench: a whole-lane run took over an hour and a half

**Symptom.** The first transistor lane run (416 bits, tt) advanced about 3 ns of simulated time a minute:
about 14 CPU seconds a simulated bit, so one corner would have taken some 95 minutes, beyond the bench's
time-out and CI's aim. `rusage all` on a 24-bit run showed 4966 time points for 16 ns (3.2 ps apart on
average, with a 5 ps maximum step) and 85 % of the time in the device loads.

**Cause.** Two things multiplied. (1) The four clock sources were PULSE sources: every corner of a PULSE is
a breakpoint, 16 a clock period over the four phases, and after each breakpoint ngspice restarts with a
step a tenth of the gap to the next one, so the step stayed near 3 ps whatever the maximum step was. A run
whose clock EMFs had smooth edges (no breakpoints) took 2350 -> 1615 points at a 5 ps maximum step and
1316 -> 517 at 20 ps. (2) About 1700 PSP transistors, two thirds of them in the 45 flip-flops of the five
demultiplexers (24 transistors each), evaluated at about 13 us each per Newton iteration on this machine.

**Fix.** The bench's clock EMFs are now vdd (1 + tanh(12 sin(2 pi (t - t50) / 2 UI))) / 2 behind 50 ohm:
the same 750 MHz CMOS phases with 39 ps 10-90 % edges and flat tops, but no breakpoints. The maximum step is
10 ps: against 5 ps the summer outputs moved by at most 1.5 mV (0.13 mV rms) and the CMOS edges by about
3 ps over a 12 ns stretch of the lane, while 20 ps moved the summers by up to 4.3 mV. The preamble went
from 64 to 24 received bits (the words are right from the second word on at tt) and the run from 416 to
296 simulated bits (264 compared): 6.3 CPU s a simulated bit at tt (31 minutes). Last, rx_dff went from
24 to 12 transistors (a dynamic master-slave cell, its own header gives the storage margin): 4.1 CPU s a
bit at tt, 4.0 at slow and 4.2 at fast, about 20 minutes a corner (`signoff run signoff/lane.toml`, three
corners on four cores, 21 minutes in all).
