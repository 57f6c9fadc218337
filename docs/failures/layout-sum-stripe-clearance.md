# tap1_sum: Metal2 stripes of stacked rows too close (compacted tails)

- Symptom: after the tails went from one row of four units to two rows of two (to bring the cell from
  38.8 x 38.6 um to 23.2 x 42.7 um), `signoff run CONFIG --only drc` reported M2.b (Metal2 space 0.21 um)
  and V2.b (Via2 space 0.22 um) at the tracks between the upper tail row and the input pair, and
  `--only lvs` reported "the ports t1n and outn are shorted".
- Cause: the upper tail row's drain stripes (pitch 0.88 um, l = 0.5 um) and the input pair's source stripes
  (pitch 0.51 um) both reach the tail0 and sn tracks between the rows; with the units at -+4.47 and -+3.3 a
  drain stripe at x = -3.59 (sn) ran 0.02 um from a source stripe at -3.81 (tail0). The short: the tap-1
  gate track t1n moved above the output tracks, so the Metal2 stub of XM1A2's gate (x = 4.25) crossed the
  drop from RSN's lower head (x = 4.27) to the outn track.
- Fix: input-pair units at -+1.2 and -+3.5 (their stripes now either clear the tail stripes by 0.22 um or
  more, or overlap a stripe of the same net), the tail0 and sn links on the axis at -+0.25, RS moved out to
  x = -+4.8. Zero errors in the kit's KLayout deck and an LVS match after it.
