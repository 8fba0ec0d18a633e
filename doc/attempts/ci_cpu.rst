.. ===========================================================================
.. ci_cpu.rst   attempts at CI's CPU budget
.. ===========================================================================

CI's CPU time
=============

CI aims at 30 minutes on 8 cores and about 200 CPU-minutes in all, and must
finish within 120 minutes on 2 cores. Every figure below is the user and
system time of every process that a clean clone's ``.ci/run`` started, read by
``/usr/bin/time`` on the 8-core machine of this project, schematic benches.

1. Starting point
-----------------

The sign-off run of the first loop used 283 CPU-minutes in 102 minutes and
failed on time. The dco and swing benches passed their 30 minutes and the loop
bench its 50 at typical, and the loop bench alone at typical on a quiet
machine took 58 minutes, because its behavioural settling run passed
ngspice's 30-minute limit.

2. Attempt 1: the loop bench restructured
-----------------------------------------

The ten-cycle runs continue from their survey in one ngspice session, the band
gains come from DCO-only runs side by side, and every bench's pool is sized
from the machine's cores. Result: 363 CPU-minutes in 65.7 minutes, no bench
over its limit. The wall time fell, the CPU time grew, because the corners'
loop benches now ran side by side with more runs each.

3. Attempt 2: a faster DCO and shorter model windows
----------------------------------------------------

The limiter gate resistor and the bank dividers were resized so that the DCO
settles in nanoseconds after a code step (design failures, section 5), and the
model bench reads 2.5 ns windows after 8 ns settles, so a seed's run fell from
378 to 254.5 ns. Result: 320 CPU-minutes in 56.9 minutes. The project's CI
then failed on the next commit, which changed no figure, after 56 minutes
with the spec check failed. Its printed tail named no row (design failures,
section 8).

4. Attempt 3: fewer runs at once
--------------------------------

A rerun of attempt 2 with one ngspice thread in every bench showed where the
time goes. signoff ran a bench on each of the 8 cores, and the benches' own
pools made about 18 ngspice runs at once. Each run then took about twice its
CPU time alone, and the swing bench's calibration at fast took 27.5 minutes of
its 28, the model bench 26.4 minutes at typical and the loop bench 23.7
minutes at typical. Three changes were made:

- every ngspice run of the benches sets one thread (four of them did not);
- the loop decks put back ngspice's default truncation tolerance (xtrtol 7),
  which the co-simulated logic cuts to 1. The behavioural settling run takes
  about a fifth fewer points with it;
- signoff runs half as many benches side by side as the machine has cores,
  and each bench's pool is its share, two runs on any machine (the loop
  bench's three runs are one over).

A larger maximum step for the ten-cycle runs was tried and rejected. At 8 ps
the loop bench's runs took 842 CPU-seconds at typical, against about 1320 at
4 ps on a quiet machine, but
the slow corner's model agreement read 39.3 % against 8.6 % at 4 ps, because
the coarser step reads the tank about 20 MHz low and the bench picks a band
one higher. At 6 ps it read 15.0 %. The ten-cycle figures at slow still move
between 4 and 6 ps, so the runs stay at 4 ps.

Result: 328 CPU-minutes in 84.8 minutes. The CPU time did not fall, but no
bench came within 11 minutes of its limit. The longest was the swing bench at
fast, 18.9 minutes, against 27.5 in the rerun before the change. Its
calibration alone takes 1128 CPU-seconds on a core of its own. The loop
bench's ten-cycle runs took 433 to 516 CPU-seconds each, about half of what
they took with 18 runs on the machine. The wall time grew from 56.9 minutes,
because single-run benches such as the swing bench's mismatch samples leave
a core of their share idle, and the faults check reruns the model bench at
one or two corners at a time. A second clean-clone run of the same commit
took 331 CPU-minutes in 86.0 minutes, with the swing bench at fast in 16.2
minutes, and every figure the same.

5. Attempt 4: one pool of slots for the whole run
--------------------------------------------------

Every ngspice run of a command bench takes one of nproc slots shared by all
benches and faults, so a bench that runs alone, as in the fault stage, uses
every core. At -j 8 every bench started at once and the loop bench ran past
its limit at slow and fast (3100 s wall, about 370 CPU-minutes); at half the
cores side by side, with the loop bench's runs served first, a clean-clone
run took 394.6 CPU-minutes (23674 s) in 76.2 minutes, the spec check 3472 s
and the faults 1042 s against 2241 s before. The wall time fell by ten
minutes; the CPU time rose. The same run also carried new work (the peak
detector's two crossings, the divider benches at two more frequencies, the
finer limit-cycle scan and the prop units 1 to 3), whose share was not
measured apart.

6. Attempt 5: the loop bench's chain, the swing bench's step and the fault
----------------------------------------------------------------------------

On a slower machine the clean-clone run of the release before this one took
612.4 CPU-minutes in 123.5 minutes, and the loop bench at every corner and
the swing bench at fast ran out of their 30 minutes. Three changes were made:

- The loop bench's fit runs each carry code's windows in a run of its own,
  side by side, so its DCO steps take the time of the longest group (105.5
  of 254.5 ns), and its settled start takes an 8 ps step. The settled
  start reads levels, not frequency. At slow its levels at 8 ps were within
  1.3 mV of those at 4 ps (0.2 mV on the coarse plates and the limiter),
  in 307 CPU-seconds against 550.
- The swing bench's co-simulated decks take a fixed 10 ps step. At 12.5 ps
  and trtol 7 the truncation test rejected a fifth of the timepoints (5582
  of 24896 in the first 200 ns at fast). The knee selection at fast took
  1104 CPU-seconds and made the same decisions as at a 6.25 ps maximum
  (1687 s).
- The prop unit fault is judged on the dco bench's prop spread row, which
  guards the unit, instead of the model bench's cold start. Under the fault
  the row read 256.7 % at typical against its 10 %, and the fault reruns the
  dco bench (3 to 5 minutes a corner) instead of the model bench (14 to 17).

Result: 433.8 CPU-minutes in 82.4 minutes, SIGNOFF OPEN for hacpll with every
failed row pending. The spec check took 4209 s and the faults 538 s. The
loop bench took 18.0 to 19.5 minutes a corner, with its settled start at 312
to 317 CPU-seconds and its ten-cycle runs at 552 to 649 each, and the swing
bench 18.6 to 19.6 minutes, with its calibrations at 1089 to 1128 CPU-seconds.
The fit changed with the split groups, so the loop's figures moved:
settle_hold is now met at every corner (1.375, 0.287 and 0.629 ps at typical,
slow and fast), and the pair drift reads +0.511, -0.348 and +0.633 ps and is
still missed.

7. What remains
---------------

Most of the CPU time is the whole DCO on transistors: the swing bench's
calibrations and mismatch samples, the model bench's ten seeds of DCO steps at
each corner, and the loop bench's two ten-cycle runs at a 4 ps step, which the
model agreement at slow holds at that step (section 4). The logic's flow adds
15 minutes on one core. A 2-core machine would need about 220 minutes for the
433.8 CPU-minutes, over CI's 120, so the row stays open with that figure.
