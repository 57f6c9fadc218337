# bench: the stop-time check rejected a complete wrdata file

Symptom: the first stand-in run of `benches/lane.py --standin` failed with "wrdata stops at
2.77333e-07 s, before the stop time 2.77333e-07 s", although ngspice had finished.

Cause: wrdata writes 8 significant digits (2.77333333e-07), while the stop time is 416 x (1/1.5 GHz)
= 2.7733333333e-07 s; the check `read_wrdata(..., t_stop)` allowed only a relative 1e-9.

Fix: the check allows a relative 1e-6 (0.3 fs here), far below one time step, so that a file that
stops even one 5 ps step short still fails (tests/test_lane_measure.py holds a file short of its stop).
