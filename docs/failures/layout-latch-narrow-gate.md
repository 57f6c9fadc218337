# tap1_latch: the kit's generator draws a 0.5 um wide device with Metal2 errors

- Symptom: KLayout DRC of a latch candidate with two 0.5 um wide n-channel delay inverters: M2.b (space
  0.15 um) between each device's gate bar and its source/drain stripes, and notches at the drain via.
- Cause: below a width of 0.58 um the generator's source/drain Metal2 reaches to 0.03 um from the
  diffusion's ends, while its one-finger gate pad (Metal2, 0.51 um wide) lies 0.15 um above them; the
  lane that joined the gate to its input (drawn at the gate bar's height) and the drain patch added
  more of the same.
- Fix: narrow devices are generated without gate vias (viagate 0); tl::mos raises each gate on Metal1 to
  a via1 of its own 0.4 um higher, and the drain patch covers the whole stripe. The candidate latch then
  had zero DRC errors and matched its schematic.
