"""A reference bang-bang (Alexander) clock recovery on the link model, for estimates made without
the RTL: the training logic's bang-bang CDR algorithm (Alexander votes, one phase step of 1/64 UI at
most per 16-bit word, proportional and integral paths), in Python.

Per 16-bit word (two ckd periods, the logic's word clock): for each pair of consecutive data bits
d(k) != d(k+1) with the edge e(k) between them, a vote
    e(k) == d(k)    -> early -> +1 (sample later)
    e(k) == d(k+1)  -> late  -> -1
(the pair across a word boundary uses the previous word's last bit). With v the sum of a word's
votes, the integral path accumulates I += sign(v) and a fractional phase f += I ki, whose whole
part n = trunc(f) it hands on (f -= n); the phase moves by
    step = clip(sign(v) + n, -1, 1)   codes (1/64 UI), at most once per word. This is not the RTL; the specification's figures come from
the RTL on the model. The codes (taps, offsets, threshold) stay as given.
"""
import numpy as np

from model.link import LinkModel


def alexander_votes(prev_d, prev_e, d, e):
    """Sum of early (+1) / late (-1) votes of one ckd word (8 bits), the pair across the boundary
    with the previous word's last bit (prev_d, prev_e: bit 7 and edge 7 of that word, or None)."""
    bits = ([prev_d] if prev_d is not None else []) + list(d)
    edges = ([prev_e] if prev_e is not None else []) + list(e[:7])
    v = 0
    for k in range(len(bits) - 1):
        if bits[k] != bits[k + 1]:
            if edges[k] == bits[k]:
                v += 1
            elif edges[k] == bits[k + 1]:
                v -= 1
    return v


def run_reference_cdr(params, imp, codes, phase0, words, seed=1, ki=1.0 / 256, settle_words=2000):
    """Run the model with the reference loop; returns (phase errors of the data samples after
    settle_words, in UI, as LinkModel.sampling_phase_error_ui gives them; the final phase code)."""
    m = LinkModel(params, imp, seed=seed)
    phase = int(phase0) % 128
    integ = 0
    frac = 0.0
    prev_d = prev_e = None
    votes = 0
    errs = []
    for n in range(words):
        w = m.next_word(codes, phase, False)
        votes += alexander_votes(prev_d, prev_e, w.d, w.e)
        prev_d, prev_e = w.d[7], w.e[7]
        if n >= settle_words:
            errs.extend(m.sampling_phase_error_ui())
        if n % 2 == 1:                      # one decision per 16-bit word
            s = int(np.sign(votes))
            integ += s
            frac += integ * ki
            whole = int(frac)
            frac -= whole
            step = int(np.clip(s + whole, -1, 1))
            phase = (phase + step) % 128
            votes = 0
    return np.array(errs), phase
