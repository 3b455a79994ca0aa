Second review of the plan: cases that held
==========================================

Cases of the issue "Cases from a second review of the plan", found by reading the plan
and the specification. Each entry says, in the project's words, what the case is, the run
that shows it and where it stands. The first review (findings R1 to R9) is mapped in
``doc/review.md``.

Case 1: drift is only measured on matched devices
-------------------------------------------------

**The case.** The specification's ``offset_drift`` row is judged at the five corners, and
the corner runs use matched devices: a symmetric circuit shows almost no offset there, and
so almost no drift, however poorly its mirrors match. Real drift comes from mismatch: an
offset that the 27 C trim cancels comes from threshold mismatch times gm/I_D, and gm/I_D
in weak inversion falls as 1/T (about 21 % from 27 to 105 C), while the osdac's
correction stays nearly constant. A die trimmed from 15 mV could drift some 3 mV at
105 C, and no row would see it.

**Held for the plan.** Yes: in the plan, the mismatch samples run only at tt, 27 C and
1.2 V, and ``trim.drift_mv`` at tt is zero by construction (the corner is the trim
condition).

**What the project runs.** The trim bench (``benches/trim_bench.py``) re-measures every
tt mismatch sample, in the same ngspice process (same draw) and with its own 27 C codes,
at 1.08 V and 105 C and at 1.32 V and 0 C. It prints each drift and
``trim.drift_mismatch_mv``, the larger in magnitude, which the project's own row
``offset_drift_mismatch`` in ``signoff/lufsd.toml`` holds to +-3 mV at every one of the
30 samples. A first full run measured all four pairs of 0/105 C and 1.08/1.32 V: the
drifts lay from -1.45 to +1.17 mV over the 30 samples, the supply moved a sample's drift
by 0.27 mV at most, and the two pairs kept give every sample's worst drift to within
0.2 mV, so the other two were dropped for CI time. The case held for the plan; the
design as built meets it with half the limit to spare.
