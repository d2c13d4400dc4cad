# Study: comparator offset against the count

Second review of the plan, case 1. Arithmetic with the sensor paper's
recursion (2) and approximation (6) (Section II), numpy, in offset.py.
Values of architecture 3.1 at 27 C: C_X : C_PTAT : C_vBE = 20 : 0.4 :
0.1 pF, vBE = 0.619 V, |dv| = 60.3 mV, N_TOT = 1000, v_X(0) = 0, N_PTAT the
number of cycles whose decision c1 = [v_X(i-1) > threshold] is 1.

Three runs of the recursion: no offset (threshold 0); the offset itself
(threshold at vos); the review's form (threshold 0 with |dv| + vos and
vBE - vos). Approximation (6) with and without the substitution.

| vos (mV) | recursion, no offset | threshold at vos | substituted | (6) no offset | (6) substituted | dN recursion (threshold) | dN recursion (substituted) | dN (6) |
|---|---|---|---|---|---|---|---|---|
| +5 | 717 | 699 | 700 | 719.6 | 701.6 | -18 | -17 | -18.05 |
| -5 | 717 | 737 | 736 | 719.6 | 738.3 | +20 | +19 | +18.69 |
| +0.1 | 717 | 717 | 717 | 719.6 | 719.2 | 0 | 0 | -0.37 |

From (6), per 0.1 mV of offset: -0.367 counts, of which -0.335 from the
|dv| term alone and the rest from the vBE term.

Verdict: the review is right: the offset acts as |dv| + vos and vBE - vos
(the recursion with the threshold moved and the substituted recursion agree
within one count), and 5 mV costs 18 counts against the 3-count row. The
plan's 0.4 counts for 0.1 mV (architecture 3.4) stands; its note "shifts
dv" leaves out the vBE term, 9 % of the effect.

## Commands

Run in blocks/sensor/benches/studies, Python 3.11 with numpy:

    python3 offset.py
    python3 offset.py --vos-mv -5
    python3 offset.py --vos-mv 0.1
