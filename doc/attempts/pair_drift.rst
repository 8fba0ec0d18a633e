.. ===========================================================================
.. pair_drift.rst   attempts at the ten-cycle pair drift row
.. ===========================================================================

Pair drift of the ten-cycle runs
================================

The ten-cycle runs step fb by +30 and -30 ps from one start, so that half
their sum is the drift that both share whatever the step's sign. The row
bounds it within plus or minus 0.2 ps at every corner, because the model
agreement row reads the pair's odd part. Every figure below is from the loop
bench (schematic).

1. Starting point
-----------------

With the dividers released 8.5 ns after the kick the pair drift read +1.687 ps
at typical (ten-cycle runs of 368 and 372 CPU-seconds).

2. Attempt 1: the dividers held 53 ns after the kick
----------------------------------------------------

With start_wait 14 the drift read +1.529 ps at typical, for 27 % more CPU a
run. A run that saved the inner nodes showed the open coarse-bit plates
(cp4, cn4, cbias4) settling with a time constant near 60 ns and still moving
at 120 ns, and the pair's mean frequency falling about 0.28 MHz over the ten
cycles, so a longer hold alone does not help.

3. Attempt 2: the same hold with the detector's zero from pll_core's drive
--------------------------------------------------------------------------

With the detector's zero taken from the corrected copy of div16_tspc's
output stage the drift read +1.048 ps at typical.

4. Attempt 3: a settled start
-----------------------------

A 200 ns run of the tank on its preset codes, with every load and the
dividers held in reset, gives the levels of 22 AC-coupled nodes, and both
ten-cycle runs start from them. The drift read -0.091 ps at typical but
-0.888 ps at slow in the loop bench at each corner, and -0.103, -0.899 and
+0.239 ps at typical, slow and fast in the clean-clone sign-off run, where a
node that is not in the list, or a plate that has not settled in 200 ns, is
still moving. The row stays open in signoff/pending.

5. The drawn core
-----------------

On the extracted core the clean-clone sign-off run of this release reads
+0.374, -0.162 and +1.059 ps at typical, slow and fast. The loop bench also
runs the model on the same two steps from the same start, and the model's own
shared part is +0.392, +0.361 and +0.441 ps. The model has no bias network to
creep, so that part is the bang-bang loop's own unequal answer to a late and
an early step from its rest point, and at typical the transistor pair matches
it within 0.02 ps. A loop with no drift at all would therefore read about
+0.4 ps on this bench and miss the row. Before a further attempt at the
circuit, the bench's start needs a rest point whose model shared part is near
zero (a figure taken less the model's own would be another row, which the
locked limits do not hold); at slow and fast the transistor pair still
departs from the model by 0.52 and 0.62 ps, which is drift that the settled
start leaves.
