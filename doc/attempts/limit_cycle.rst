.. ===========================================================================
.. limit_cycle.rst   attempts at the limit-cycle and spur rows
.. ===========================================================================

Limit cycle and spurs
=====================

The limit-cycle row bounds the tracking gear's noiseless jitter at 1.2 ps peak
to peak, and the spur row the largest spur at -40 dBc, at every corner. The
model bench judges both at the worst of its 10 mismatch seeds and three carry
codes, over lock points every 1/16 sub LSB and 17 start phases over plus or
minus 1 ps. Every figure below is from the model with the steps and carries
that the model bench measured at the corner (schematic DCO).

1. Starting point
-----------------

On a grid of quarter sub LSB and four start phases, before the decision flops,
the worst limit cycle was 1.184 ps at fast. The finer grid with the decision
flops reads 1.668, 1.574 and 1.783 ps at typical, slow and fast, and the
spurs -39.47, -40.10 and -38.88 dBc. Every worst case sits at seed 10 and
carry code 31, whose real carry is off by +0.1185, +0.1135 and +0.1229 MHz.
A grid of 1/32 sub LSB and 33 phases raises seed 10 at typical by 4 % more
(1.737 ps), so the bench's grid is slightly optimistic.

2. Attempt 1: the logic
-----------------------

The tracking integral step ki_trk 2 gave 1.599 ps and -39.55 dBc at typical
seed 10, and ki_trk 3 made the tracking loop unstable (15 ps). Without the
decision flops, which the timing of pll_ctrl needs, the same case read
1.391 ps. No setting of the logic brings the case below 1.2 ps.

3. Attempt 2: the prop step
---------------------------

A larger prop unit keeps a carry error inside the prop step's reach. At
typical seed 10, prop steps of 0.25, 0.28 and 0.32 MHz gave 1.636, 1.603
and 1.430 ps, against 1.668 ps at the present 0.20 MHz, and a larger step
widens the limit cycle of a healthy carry in the same proportion.

4. Attempt 3: the sub step and the carry error
----------------------------------------------

A sub LSB of 0.10 MHz against 0.125 MHz gave 1.320 ps. With the sub LSB
unchanged, a carry error of 0.04, 0.06, 0.08 and 0.10 MHz gave 1.153, 1.286,
1.419 and 1.521 ps. The row therefore needs the worst carry error over the
seeds near 0.045 MHz. The measured carry spread is about 0.058 MHz one sigma,
against 0.035 MHz in the plan, so it is the matching of the fine cells
against the sub fingers in dco_core that has to improve (larger fingers per
cell, or a common-centroid arrangement of the cell against the sub bank when
the core is drawn). Both rows stay open in signoff/pending with the figures
above.

5. The drawn core
-----------------

On the extracted core the carry errors of the mismatch seeds roughly double:
seed 10's carry at fine code 16 is off by +0.219, +0.210 and +0.232 MHz at
typical, slow and fast, against a prop step of about 0.2 MHz, and the worst
limit cycle reads 3.201, 3.138 and 3.499 ps with spurs of -35.40, -35.15 and
-33.82 dBc, all at seed 10 or 9 (model bench, clean-clone sign-off run of
this release). The attempts above were made on the schematic core and do not
reach 1.2 ps there either. No logic setting reaches a carry error this large,
so the next attempt belongs to the DCO core: fine cells matched to the sub
fingers (larger devices or a common-centroid placement of each cell against
the sub bank), or a sub bank with a range of more than one fine cell, so that
the tracking gear never toggles a fine cell.
