# tap1_sum: Metal2 below its minimum area at the vbn via stack

- Symptom: `signoff run CONFIG --only drc`: M2.d (Metal2 area 0.144 um2), one shape, at the vbn pin's via
  stack (Metal1 rail, Via1, Metal2, Via2, Metal3 track).
- Cause: in a stack the Metal2 is only the Via1/Via2 landing, 0.2 x 0.29 um (0.058 um2); a 0.2 x 0.5 um pad
  (0.1 um2) was still too small.
- Fix: a 0.2 x 0.8 um Metal2 pad (0.16 um2) at the stack.
