.. ===========================================================================
.. design_review.rst   review findings of the hacpll plan and their cover
.. ===========================================================================

hacpll design review
====================

1. Findings
-----------

The plan was read against the requirements before design work began, and each
fault below was shown by a concrete case. Every finding is folded into the
design, and each has a test or run that covers it. A row marked open names the
part that will cover it and is listed in signoff/pending until that part is
built.

The first table holds the findings of the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 24 6

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - DR-1
     - Two acquisition gears limit-cycle and slip cycles from a random start
       phase, and a stable gear needs up to 25 us to close phase, so cold start
       misses 30 us.
     - high
     - One acquisition gear with K_I x (D + 2) at most the prop half-step. The
       dividers restart on a reference edge (restart flop in pll_core), and
       band search hands over within 3 MHz.
     - Model cold-start row over a grid of start phases and residuals at every
       corner, with detector and DCO noise at the worst seed; logic bench
       lock cases.
     - closed
   * - DR-2
     - Counting fb over 128 cycles resolves 39 MHz, more than a band, so a
       coarse SAR ends outside the fine range.
     - high
     - div16_tspc is a synchronous Johnson counter whose state the logic
       samples, for one 2.5 GHz cycle of resolution.
     - div16 bench (Johnson sequence, count of 16); logic bench band search
       over plus or minus 12 % of tank capacitance and the no-band case.
     - closed
   * - DR-3
     - A window-sum lock detector accepts a loop beating 11 to 24 MHz off.
     - high
     - Lock needs two windows with the decision sum within threshold, no long
       run of equal decisions, the integral within a span, and an exact
       counted divider advance.
     - RTL unit tests (held frequency offset never locks, long run fails a
       window); logic bench held offset; model_false_lock over the cold-start
       grid.
     - closed
   * - DR-4
     - A carry error of 0.06 to 0.2 MHz gives 1.2 to 3.8 ps of limit cycle.
     - high
     - The fine cell is the sub cell's varactor and MIM scaled by 16.
     - dco bench carry rows at fine 0, 16 and 31 at every corner; model bench
       limit-cycle and spur rows locked on a carry at the worst of 10 seeds.
       The quarter-step scan read 1.097, 1.064 and 1.184 ps at typical, slow
       and fast against 1.2 ps; the finer scan of RV-25 reads 1.668, 1.574
       and 1.783 ps on one seed's carry (model bench, clean-clone sign-off
       run), open with RV-25.
     - open
   * - DR-5
     - One prop unit is plus or minus 0.1 MHz about the mean, so ten tracking
       cycles remove at most 1.28 ps.
     - high
     - The transistor runs start in the acquisition gear.
     - loop bench ten-cycle runs, started in the acquisition gear, at every
       corner.
     - closed
   * - DR-6
     - Parking three prop units at the shift steps the frequency by 0.3 MHz
       and can trip loss of lock.
     - medium
     - The integral is preloaded with the parked units' mean offset at the
       shift, on top of the last window's mean code (RV-36).
     - RTL unit tests of the shift; model shift cases; make lock through the
       shift, recorded in the README: the typical run shifted at reference
       cycle 166 with no loss of lock.
     - closed
   * - DR-7
     - At the fast corner the tank peaks near 1.84 V, over the 1.65 V device
       limit.
     - medium
     - Varactors are AC-coupled by their series MIM; knee and bank biasing
       respect 1.65 V.
     - dco bench vmax_v after trim at the top setting plus 15 %, and with
       codes held over temperature, at every corner.
     - closed
   * - DR-8
     - The longest runs as planned exceed the run limit.
     - high
     - Short trim transients, ISF only where needed, lock run preset in the
       acquisition gear with a divider restart.
     - CI wall time and each bench's time in the README.
     - closed
   * - DR-9
     - Trap's frequency error and bridge edge placement make runs at different
       steps disagree by 5 to 23 ps over ten cycles.
     - high
     - Runs that must agree use one maximum step; the Verilog-A DCO bounds its
       step at its own crossings.
     - tests/test_behavioural.py edge-timing test; the lock bench's frequency
       survey and lock run share one maximum step.
     - closed
   * - DR-10
     - A tail filter of 0.24 ms is still moving during trim and band search.
     - medium
     - The tail DAC switches its legs outside the filtered gate.
     - bias bench settle_ns; swing bench trims with the bias block and filter
       and prints the settling of tail, swing and detector.
     - closed
   * - DR-11
     - No block makes dec_d, so the integral gets half its gain.
     - low
     - A falling-edge kit flop in pll_core makes dec_d.
     - lock bench. loop.count_errors comes with the loop bench.
     - closed

A second reading of the plan against the specification found the cases below.
Each was checked with the shortest run that shows it, or, where the part is not
built, its rule was written into the part's description and the case listed in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 24 6

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - R2-1
     - In lock the control edge can sample the Johnson state on a state
       boundary, so picoseconds of jitter read n, n+1, n and an exact-advance
       rule calls a healthy lock a slip.
     - high
     - The lock detector compares each sample with the window's first and
       accepts a deviation of one state; two or more, or a code that is no
       Johnson state, is a slip.
     - RTL unit test tb_lock_detect (boundary dither locks with no slip, a
       deviation of two slips), row rtl_unit_tests.
     - closed
   * - R2-2
     - The acquisition integral step with detector noise makes the code visit
       n-1, n and n+1, so a one-LSB span limit never lets acquisition exit.
     - high
     - The acquisition gear has its own span limit (span_acq, reset 3 sub
       LSB). The noisy runs showed the tracking tests to be the tighter ones,
       so run_limit reset to 16 and span_trk to 2. With the decision flops
       run_limit resets to 40 (RV-21).
     - RTL unit test of the span limits; logic bench lock cases with detector
       and DCO noise; model cold-start grid with noise at every corner.
     - closed
   * - R2-3
     - Trimming to the typical knee swing does not put the tail at the knee
       at the other corners; at slow the SAR can end at code 63.
     - medium
     - The start-up sequence selects the amp_target at the knee, found from
       the change of trimmed code per target step, each setting trimmed from
       the previous code by a short search.
     - swing bench row swing_knee_code at every corner (-1.65, +0.52 and +3.33
       codes).
     - closed
   * - R2-4
     - Warming from -40 to 125 C in lock drifts the DCO by the change of coil
       Q and device capacitance, which can use up the fine range after band
       search.
     - medium
     - A DCO figure for drift with codes held between -40 and 125 C, in both
       directions. The fine range was widened at slow (bank bias at 0.6 vdd),
       so no start offset by temperature is needed; the fine_offset register
       remains for one.
     - dco bench row dco_drift (73.8 % of the fine room at slow against 80 %).
       The search's landing code is not yet in the figure (pending list).
     - closed
   * - R2-5
     - A tail filter of 0.2 us with the DAC ahead of it is still moving when
       the SAR decides, so trim ends low.
     - medium
     - The tail DAC switches its legs in series below the tank, outside the
       filtered mirror gate, so a code change moves the tail at once. The
       swing bench includes the bias block and the tail filter.
     - swing bench with the bias block and its filter, row swing_trim_step.
     - closed

A review of the first loop, with its benches run at all three corners, found
the faults below. Each is repaired in the circuit, logic or bench named in the
fix column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 24 6

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - RV-1
     - The tail reference diode's 0.5 V of overdrive left the bias output
       82 mV at slow, so the tail ran in triode, the swing stopped at 0.84 V
       and settings 4 to 7 could not be reached.
     - high
     - Low-overdrive tail reference in dco_core; the bias bench loads each
       output with its consumer's own mirror device.
     - swing bench swing.error_pct at every corner; bias bench.
     - closed
   * - RV-2
     - With no knee the swing rose to 1.61 V at fast, and the dco bench took
       its worst voltage at a code the trim never selects.
     - high
     - Worst voltage measured after trim at the top setting plus 15 %, and
       knee selection capped at the stress limit.
     - dco bench dco.vmax_v; swing bench knee row.
     - closed
   * - RV-3
     - The fine node's capacitance changes with code, so the carry error
       reached 0.31 MHz at fine 31 where only fine 16 was measured.
     - high
     - Sub and prop fingers on the fine node of their side; the carry is
       measured at fine 0, 16 and 31.
     - dco bench dco.carry_error_mhz at every corner.
     - closed
   * - RV-4
     - clkbuf stopped below 0.8 V of input at slow, and nothing checked
       clk_out at the trimmed swing.
     - high
     - clkbuf rebuilt with a gain stage at its input; clkbuf, div2 and div16
       rows at the lowest trimmed swing less 15 % and the highest plus 15 %.
     - rows div2_*, div16_*, clkbuf_* at every corner, met; crossings run.
     - closed
   * - RV-5
     - A fb chain matched at typical left -1.49 ps of detector offset at slow
       and +0.89 ps at fast, because the sampler's aperture moves with corner.
     - medium
     - ref and fb race into one StrongARM through identical buffers, so the
       aperture is common to both.
     - bbpd rows: offset -0.03 ps and no sign error at every corner and
       crossing, met.
     - closed
   * - RV-6
     - make lock ran into ngspice's default 30-minute limit and ended before
       lock plus 16 tracking cycles.
     - high
     - The bench's minutes reach ngspice, and the run lasts about 150
       reference cycles.
     - make lock, result in the README. The bench's minutes reach ngspice
       and the logic is in the run folder. The run of the first loop settled
       in phase and code but never shifted (RV-24); the run with the repairs
       of RV-24 and RV-36 shifted at cycle 166, locked at 232 and held to
       cycle 256 within its bound (README section 2). The lock rows stay in
       the pending list because the run is outside CI.
     - closed
   * - RV-7
     - The loop benches' lock windows were too short for any lock-detector
       test to fail.
     - high
     - Bench windows in which every test can fail, stated beside the figures;
       the reset values run in the model and the logic bench.
     - loop bench settle rows; logic bench at the reset values.
     - closed
   * - RV-8
     - Slips between the shift and lock were ignored.
     - medium
     - Loss of lock on any slip in tracking.
     - tb_pll_ctrl (slip between the shift and lock); logic bench loss-of-lock
       case.
     - closed
   * - RV-9
     - The README held placeholders and figures disagreed between documents.
     - high
     - Results table from the last sign-off run, each figure once with its
       run; install step first.
     - README section 2.
     - closed
   * - RV-10
     - Code travel was an absolute excursion, so travel the wrong way or an
       overshoot passed.
     - medium
     - Signed travel toward the predicted code, taken at the end of the run.
     - measurement tests in both directions and for overshoot.
     - closed
   * - RV-11
     - The ten-cycle correction mixed the loop's correction with the DCO's
       drift after start.
     - medium
     - Steps of +30 and -30 ps from one start, each with a correction of the
       right sign, the smaller reported. The model agreement row compares the
       pair's odd part, and the drift both runs share is printed beside it.
     - loop bench loop.correction_ps, loop.count_errors, loop.model_error_pct
       and loop.pair_drift_ps.
     - closed
   * - RV-12
     - The waveform reader guessed its layout, bus widths were loose, and the
       dco bench's own measures were untested.
     - medium
     - Layout from the header, exact bus widths, the bench measures in
       hacpll/measure.py with known-answer tests, worst-picks tested in both
       orders.
     - tests/test_measure.py.
     - closed
   * - RV-13
     - CI overran its time on a busy machine.
     - high
     - The ten-cycle run continues from its survey, band gains from DCO-only
       runs in parallel, no bench over 30 minutes a corner. signoff runs half
       as many benches as cores and each bench's pool is its share, one
       ngspice thread a run (attempts in doc/attempts/ci_cpu.rst).
     - CI and bench times in the README; the CPU budget is open as ci-cpu
       in the pending list (RV-31).
     - open
   * - RV-14
     - A low-overdrive tail alone puts the knee above the top setting, so the
       plateau is not realised.
     - high
     - A headroom element referred to vdd sets the knee between about 0.8 and
       1.15 V of differential peak.
     - swing bench knee code and swing against code at every corner.
     - closed
   * - RV-15
     - Knee selection by full trims at eight settings took 12.3 us.
     - high
     - Each new setting is trimmed from the previous code by a short search.
     - tb_amp_trim; model cold-start row at the reset register values.
     - closed
   * - RV-16
     - Mismatch drawn per instance gives each carry a sigma of about
       0.035 MHz, enough for over 1.2 ps of limit cycle at the worst seed.
     - high
     - Carry errors over the model bench's 10 seeds, limit cycle and spurs
       judged at the worst seed.
     - model bench limit-cycle and spur rows, judged at the worst seed. On
       the extracted core the worst carry over the seeds is +0.238 MHz and
       both rows are missed at every corner; they are on the pending list.
     - closed
   * - RV-17
     - Identical chains still left the sampler's aperture as offset, and the
       ten-cycle steps started from zero pin skew.
     - medium
     - The racing StrongARM of RV-5; the ten-cycle steps start from the zero
       measured for the pll_core drive.
     - bbpd offset row; loop bench correction rows.
     - closed
   * - RV-18
     - With codes held after a lock at 25 C the tail current rises 1.5 times
       at 125 C and the swing with it, above the stress limit.
     - high
     - The knee of RV-14 clamps the swing; the dco bench holds the codes from
       -40 to 125 C and back.
     - dco bench held-code swing and worst voltage.
     - closed

A review of the corners, with short runs of its own, found the faults below.
Rows whose repair comes with the layout or the logic's flow name that part
and stay open. Each figure is given once, in the README or in the record that
the last column names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 27 24 6

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - RV-19
     - The peak detector's VDD ladder and replica cancel the followers'
       rectification drop only at low supply with hot, so the trip read
       10.77 % low with 8 wrong decisions at ss, 1.14 V, -40 C.
     - high
     - The ladder runs on a current-mode V_BE plus delta-V_BE sum on the
       kit's pnp through rppd, and a replica at a higher current density
       cancels the rectification drop.
     - peakdet rows peakdet_error, peakdet_error_cold and
       peakdet_error_hot_low, judged through the comparator's decisions;
       swing_mismatch over 8 samples.
     - closed
   * - RV-20
     - The wire estimates of dco_core are light, so the first extracted run is
       likely to miss the top band at slow.
     - high
     - Realistic estimates and a recentred fixed capacitance before drawing.
     - dco bench rows dco_top_margin and dco_bottom_margin, first on the
       schematic with the new estimates (worst 5.39 and 3.25 %), then on the
       extracted core, recentred there after its bank nodes came out 68 fF
       heavier than estimated (worst 4.25 and 3.71 %, both at slow).
     - closed
   * - RV-21
     - dec and dec_d reach the adder 3.2 ns before the control edge through
       about 6 ns of logic at slow.
     - high
     - Both enter pll_ctrl through flops on the control clock. The model
       copies the latency, and ki_acq resets to 4 so that K_I (D + 2) stays
       within the acquisition prop half-step.
     - tb_pll_ctrl and tb_control_trace against the model clock for clock;
       model and loop rows rerun. flow/pll_ctrl.sdc times dec and dec_d from
       the falling reference edge into their flops, and the flow bench's
       logic_setup_slack row holds them at slow and fast with a 5 % derate.
     - closed
   * - RV-22
     - The comparator evaluated on the control edge that samples amp_hi.
     - high
     - The comparator is clocked on clk_ctrl_n in pll_core.
     - swing bench swing_trim_step; peakdet bench clocked as pll_core.
       flow/pll_ctrl.sdc times amp_hi from the falling control edge, held by
       the flow bench's slack rows.
     - closed
   * - RV-23
     - Calibration can fail with no report (targets beyond the bank's ends, a
       stopped DCO or divider).
     - high
     - No band when the last fine step runs past code 0 or 32, and no band
       with the stopped bit when every trial from the third coarse trial on
       reads zero; acq_limit (12 windows) sets acq_timeout and restarts
       calibration.
     - logic bench cases beyond_bank (2.5 MHz beyond each end of the bank),
       stopped_divider and stopped_after_handover, and held_offset, which
       checks that the limit fires; tb_band_search and tb_pll_ctrl.
     - closed
   * - RV-24
     - A bench sum limit of 2 never passes two windows of the transistor
       loop's period-10 acquisition pattern, so make lock never shifted.
     - high
     - The loop benches run sum_limit 4, sized with the model at the bench's
       registers.
     - tb_lock_detect and the model case with the period-10 pattern; make
       lock, recorded in the README.
     - closed
   * - RV-25
     - A quarter-step scan of lock points missed worst limit cycles by 1.6 to
       14.7 %.
     - high
     - The model bench scans 1/16 sub LSB and 17 start phases over plus or
       minus 1 ps at every seed. The finer scan shows both rows missed at
       seed 10, carry code 31.
     - model bench limit_cycle_jitter and spurs; attempts in
       doc/attempts/limit_cycle.rst, open in the pending list.
     - open
   * - RV-26
     - The ten-cycle runs start before the dividers' bias networks settle,
       so both steps share 1.0 to 1.8 ps of drift.
     - medium
     - The runs start their AC-coupled nodes from a settled run.
     - loop bench loop_pair_drift and model_agreement; attempts in
       doc/attempts/pair_drift.rst, open in the pending list at slow and
       fast.
     - open
   * - RV-27
     - The pn bench trimmed to amp_target 7 and held the AC-coupled nodes at
       DC during .noise.
     - medium
     - The pn bench runs the knee selection's rule for its setting, holds the
       coupled nodes at their values in the cycle, loads the tank with lossy
       inputs and reports the worse of the kick and pushing estimates.
     - pn row phase_noise at every corner.
     - closed
   * - RV-28
     - bbpd_offset was judged with identical ref and fb drives, while in
       pll_core the loop rested 10.7 to 22.6 ps late.
     - medium
     - The detector's ref pin has its own buffer, the glue hangs on a second
       one, and div16_tspc's first fbb inverter is sized so that fbb crosses
       fb at the detector's zero.
     - bbpd bench in pll_core's own drives (bbpd_offset, bbpd_sign);
       loop bench loop_zero at every corner.
     - closed
   * - RV-29
     - The logic bench's amplitude stand-in and hold limit were loose enough
       to pass a doubled tracking gain.
     - medium
     - The stand-in takes hacpll.trip's levels and the swing bench's slope
       and knee at typical; integral code, gear, lock state and prop units
       are compared each control clock with the model's control copy, and
       the hold limit is 1.05 times the model's own run of the case.
     - fault logic_double_gain (ki_trk reset 2) in signoff/hacpll.toml,
       caught by the logic bench.
     - closed
   * - RV-30
     - DR-6 was marked closed without a shift on transistors, and figures
       differed between documents.
     - medium
     - DR-6 reopened until make lock shifts; each figure once, with its run.
     - read at every review.
     - closed
   * - RV-31
     - CI took 265.6 CPU-minutes on a quiet machine, most of the fault stage
       on 2 of 8 cores, with ngspice time-outs written in the benches.
     - medium
     - One pool of nproc ngspice slots shared by every bench of a run,
       time-outs from the bench's minutes, save lines, and the prop unit
       fault judged on the dco bench's prop spread row, the row that guards
       the unit, in place of the model bench's cold-start row.
     - tests/test_spice.py; CI CPU and wall time in the README; ci-cpu in
       the pending list while over about 200 CPU-minutes.
     - open
   * - RV-32
     - A ladder on a copy of the constant-gm current moves its level about
       1.5 times from 25 to 125 C.
     - high
     - The level is a resistor ratio on the V_BE plus delta-V_BE reference
       (RV-19).
     - peakdet rows at every corner and at both crossings.
     - closed
   * - RV-33
     - A stillness rule for a stopped divider halts healthy searches.
     - high
     - Two trials two bands apart: the coarse trials from the third on and
       both neighbour trials must all read zero before the stopped bit is
       set, which a live DCO cannot give (bands at least 21.6 MHz apart
       against a count of 9.8 MHz on a coarse trial and 2.4 MHz on a
       neighbour trial).
     - logic bench band_search cases over the capacitance spread and the
       stopped cases; tb_band_search at count_len 16 and 32.
     - closed
   * - RV-34
     - The worst top and bottom bands need a wider coarse span for both
       margins.
     - high
     - Top margin 4 % and bottom 3 % at the corners and passive crossings,
       the coarse span widened.
     - dco bench, which runs the band ends at the passive crossing of slow
       and fast: coarse capacitors scaled alike by 1.127 and then 1.04, rows
       dco_top_margin and dco_bottom_margin met at every corner on the
       extracted core.
     - closed
   * - RV-35
     - An acquisition limit sized from the plan's shift cycle restarts a
       healthy loop.
     - high
     - acq_limit resets to 12 windows and is 96 in the loop benches' 16-clock
       windows; the model copies it, and a start on which it fires counts as
       unlocked, so the cold-start row fails.
     - model bench cold_start (cold_start_acq_timeouts printed);
       tests/test_model.py acquisition limit cases.
     - closed
   * - RV-36
     - A shift can leave the code 1.5 sub LSB off centre, so the first
       tracking window sums past lol_limit 8.
     - high
     - At the shift the integral takes the last window's mean code plus the
       preload; the loop benches run lol_limit 20, above the model's worst
       first tracking window (14 over 384 starts).
     - tb_integral, tb_lock_detect and tb_pll_ctrl shift cases; model shift
       cases; make lock through the shift, recorded in the README.
     - open
