# channel: dielectric branches left no room for the line's capacitance

**Symptom.** `channel/make_channel.py` stopped with a negative `C_inf` (the plain shunt capacitor of
a section) while tuning the loss towards 15 dB at 750 MHz.

**Cause.** The model is an electrically short equivalent of a long trace (a few tens of sections of
25 to 30 ps), so its effective loss tangent is large (about 0.3). The series R-C (Debye) branches
that give a conductance growing as f also add capacitance below their corners; with corners spread from 30 MHz to 19 GHz
their capacitance at 750 MHz was already larger than the section's whole capacitance
(delay / 50 ohm, 0.5 pF for the 25 ps sections of that first cut), leaving a negative remainder
for `C_inf`.

**Fix.** The dielectric fit now covers only the band that matters to the lane: four branches with
corners 40 MHz to 2.6 GHz (ratio 4), fitted to G proportional to f from 30 MHz to 4 GHz (within 5%
from 50 MHz to 3 GHz). With the final 30 ps sections their capacitance at 750 MHz is 0.31 pF of
the section's 0.6 pF, and `C_inf` is 0.29 pF. Above about 4 GHz the dielectric loss grows more slowly than f; the channel's
loss there is already 49 dB (channel15) and 59 dB (channel18). `make_channel.py` keeps an
assertion on `L_ext > 0` and `C_inf > 0`.
