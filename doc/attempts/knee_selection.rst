.. ===========================================================================
.. knee_selection.rst   attempts at the knee selection row
.. ===========================================================================

Knee selection
==============

The swing bench compares the tail code that the start-up's knee selection ends
on with the knee of swing against tail code (the code where the swing per code
falls to half its current-limited value), within plus or minus 4 codes at
every corner. Every figure below is from the swing bench at typical
(schematic).

1. Starting point
-----------------

With the peak detector on a VDD ladder the selection ended 1.09 codes below
the knee at typical. With the ladder on the V_BE and delta-V_BE reference the
trimmed codes at settings 0 to 7 are 15, 17, 21, 24, 27, 32, 37 and 44 and
the knee lies at code 32.13.

2. Attempt 1: the rule as it stood
----------------------------------

The selection kept setting 2 only if its step was below twice the first step.
The steps of 2 and then 4 codes failed that, and the selection ended on
setting 1, code 15, 15.13 codes below the knee. A single first step of whole
codes carries a whole code of quantisation, and a trip moved by 0.5 % moves
code 1 by one code, so this rule was fragile with either detector.

3. Attempt 2: one code of quantisation at setting 2
---------------------------------------------------

At setting 2 the limit is now twice the first step plus one code, in
rtl/amp_trim.sv and in the pn bench's copy of the rule. The selection then
keeps settings 2 to 6 (steps 4, 3, 3, 5, 5 against a limit of 6) and stops
at setting 7 (step 7), ending on code 37, 4.87 codes above the knee. The
step from setting 5 to 6 is 5 codes where the swing against code would give
about 6.6 for 100 mV, because the detector's levels at those settings lie
about 76 mV apart in the loaded tank. The row stays open in signoff/pending
until the detector's level spacing in the tank is mended.

4. The drawn core
-----------------

On the extracted DCO core, with its larger bank node MIM and recentred
bands, the same rule ends 0.12, 1.44 and 0.63 codes from the knee at
typical, slow and fast (swing bench at each corner, extracted, without
mismatch samples), and the row is met. The detector's level spacing in the
loaded tank was not changed.
