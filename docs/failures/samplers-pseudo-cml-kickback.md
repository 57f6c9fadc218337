# Samplers: the pseudo-CML latches kick back onto the summer outputs

- Symptom: with the pseudo-CML rx_latch, the lane's eye at the summer outputs fell to 174 / 162 / 167 mV
  (tt / slow / fast) from 194 / 195 / 178 mV with the former CML latch, while the model's eye stayed
  at 187 / 189 / 174 mV: model agreement 7.3 / 16.3 / 4.4 % (limit 20 %; whole sign-off run of
  signoff/lane.toml, 2026-12-19). In development runs of benches/tap1.py an edge sampler deciding at a
  data crossing moved a summer output by up to 45 mV between two otherwise equal copies.
- Cause (likely, not established by a dedicated bench): with no tail source, the input pair's current
  and its gate charge change with the clock's switching and with the decision; a sampler that decides
  near a zero input regenerates slowly and disturbs the summer output through the input devices'
  gate-drain capacitance (12u pairs). The model has no kickback.
- Fix: none yet. Open find in signoff/pending (find-sampler-kickback); candidates are a smaller input
  pair for the edge samplers, a cascode or a preamplifier between summer and samplers.
