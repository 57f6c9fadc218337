# Kick bench: a negative eye loss from sampling on the eye's rising edge

- Symptom: the first complete run of benches/kick.sp at tt (`signoff sim signoff/lane.toml kick
  --corner tt`, c0's clock source rising at 0.3 UI + 2k UI, 10 ps step) gave a clocked eye larger than the held
  one: 146.7 / 160.2 mV against 138.9 / 151.4 mV (even / odd), eye_loss_pct -5.58 %, which signoff
  flagged as a figure that meets its maximum by its sign alone.
- Cause: the buffered c0 and c180 crossed vdd/2 0.56 UI into each bit, while the summer output lags
  the input by about 0.4 UI: the instants lay on the rising side of the eye, where the held eye (all
  latches tracking, the larger input load) was still opening; its widest point (172.9 mV) lay 0.33 UI
  later. Heights compared on the eye's edge measure its slope, not the kickback.
- Fix: the clock sources rise at 0.65 UI + 2k UI, so that the instants fall near the middle of the
  eye at the summer outputs (tt: clocked 160.3 / 166.5 mV, held 172.0 / 178.4 mV, loss 6.78 %).
  Cost: a first form with two copies of rx_dfe in one deck was stopped unfinished after 8.6 CPU
  minutes; one copy run twice (clocked, then with vckon = 0) took 735 CPU seconds at a 10 ps step
  and 558 s at 20 ps; the deck now runs at a 40 ps maximum step (435 s in the same comparison),
  whose eye heights lie within 0.2 mV and its loss within 0.04 % of the 10 ps run's at tt.
