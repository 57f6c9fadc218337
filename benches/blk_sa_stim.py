#!/usr/bin/env python3
"""Writes the differential input PWL of benches/blk_sa.sp (the lines between "Vid vid 0 PWL(" and ")").

The deck's PWL was written by this script (`python3 benches/blk_sa_stim.py`); rerun it and paste its
output into the deck after changing the sequence. Decision k (0-based, one a 1333.33 ps clock period)
holds its value from 33.33 ps + k periods (a 40 ps linear step), about 0.35 UI before the next buffered
clock edge (k >= 1; value 0 from t = 0). Values in V:
  0-1     -200 +200 mV (warm-up)
  2-17    for v in 200 50 20 5 mV: -200 +v +200 -v (clock-to-output, each after 200 mV of the other sign)
  18-25   -2 +2 -2 +2, -1 +1 -1 +1 mV (sensitivity)
  26-61   for v in LADDER: -200 +v +200 -v (the retiming ladder, each after 200 mV of the other sign)
  62-103  offset ramp up: -41, -39, ... +41 mV (no trial at 0)
  104-145 offset ramp down: +41, +39, ... -41 mV
"""
PER = 1333.333333e-12
T0 = 33.333333e-12
EDGE = 40e-12
LADDER_MV = [5, 2, 1, 0.5, 0.2, 0.1, 0.05, 0.02, 0.01]
RAMP_MV = [-41 + 2 * i for i in range(42)]


def decisions_mv():
    d = [-200, 200]
    for v in (200, 50, 20, 5):
        d += [-200, v, 200, -v]
    d += [-2, 2, -2, 2, -1, 1, -1, 1]
    for v in LADDER_MV:
        d += [-200, v, 200, -v]
    d += RAMP_MV
    d += RAMP_MV[::-1]
    return d


def pwl_points(dec_mv):
    pts = [(0.0, dec_mv[0] / 1e3)]
    for k in range(1, len(dec_mv)):
        t = T0 + k * PER
        pts.append((t, dec_mv[k - 1] / 1e3))
        pts.append((t + EDGE, dec_mv[k] / 1e3))
    return pts


def main():
    pts = pwl_points(decisions_mv())
    line = []
    for i, (t, v) in enumerate(pts):
        line.append(f"{t * 1e12:.2f}p {v:.6g}")
        if len(line) == 4:
            print("+ " + " ".join(line))
            line = []
    if line:
        print("+ " + " ".join(line))


if __name__ == "__main__":
    main()
