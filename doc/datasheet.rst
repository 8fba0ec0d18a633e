================
hacpll datasheet
================

hacpll is a 5.0 GHz bang-bang digital PLL that generates the forwarded clock
of a die-to-die link on IHP SG13G2 at 1.2 V. It multiplies a 156.25 MHz
reference by 32 with an NMOS-only LC DCO, a CML divide-by-2 and a synchronous
TSPC divide-by-16. A StrongARM bang-bang detector drives the proportional
varactor units of the DCO directly, and synthesised logic at 78.125 MHz holds
the integral path, the gears, the lock detector, the start-up sequencer and
the register block.

The DCO tail is biased at the amplitude plateau. At every start the logic
trims the tail DAC against a peak detector on the tank, then steps the swing
setting up until the trimmed code shows the knee of swing against tail code,
so the tail sits at the knee at every corner and the swing holds as the
temperature moves.

Every figure in this datasheet says whether it comes from the loop model, a
schematic or the extracted layout, and names the run that made it. Unless a
figure says otherwise, it is from the last clean-clone sign-off run, the run
of the README's results table.


1. Description
==============

1.1 Features
------------

- 5.0 GHz CMOS clock into a 50 fF lane clock driver, from a 156.25 MHz
  reference (divide ratio 32).
- NMOS-only LC DCO on sg13_lv devices with a centre-tapped coil (pi model,
  1.2 nH, Q 10 to 12), a 5-bit MIM coarse bank, 32 unary fine varactor cells,
  a 4-bit sub bank and 4 proportional units, all on the kit's devices.
- Amplitude-plateau biasing: a 6-bit tail DAC trimmed at every start against
  a clocked peak detector, with the swing setting chosen at the knee.
- Bang-bang loop with an acquisition gear (4 proportional units) and a
  tracking gear (1 unit, about 8 MHz linearised bandwidth), shifted by a lock
  detector.
- Band search by counting the divider's Johnson state, with a no-band report.
- APB3 register block for the start mode, presets, trim, search, gains and
  lock-detector windows, with status and code read-back.
- DCO core drawn in KLayout from the kit's PCells, DRC and LVS clean, and
  simulated extracted in every bench that holds it.

1.2 Key figures
---------------

The table gives the main figures of the README's run. A value is the worst
of the typical, slow and fast corners, with that corner in parentheses, and
a range spans the three corners. Random jitter is judged at typical alone.

=========================  ========================================  =========  =====================
figure                     value                                     netlist    bench
=========================  ========================================  =========  =====================
band cover                 4.66 GHz or lower to 5.34 GHz or higher   extracted  dco
band overlap               36.1 % of the fine range (slow)           extracted  dco
swing after trim           within 6.54 % (typical)                   extracted  swing
phase noise at 1 MHz       -106.7 dBc/Hz (fast)                      extracted  pn, estimate
random jitter              1.017 ps rms, 10 kHz to 40 MHz (typical)  model      model
limit-cycle jitter         3.60 ps pp (fast), not met                model      model
reference and limit spurs  -33.8 dBc (fast), not met                 model      model
cold start to lock         22.3 to 24.0 us                           model      model
power                      19.3 mW (typical)                         extracted  loop, ten-cycle runs
clk_out duty cycle         50.3 to 50.5 %                            extracted  swing
DCO core area              192.2 um x 259.1 um (49,805 um²)          layout     LVS of the drawn core
=========================  ========================================  =========  =====================

The limits are those of the specification. Section 6 gives every row with
its limit.


2. Block diagram
================

Each block is one hand-written SPICE subcircuit, and pll_core is the level
above, with the kit's standard cells for the glue. pll_ctrl is the logic.

::

   ref_in ─► refbuf ─┬─────────────► bbpd ─► dec ─┬─► prop gates x4 ──────────────┐
   156.25 MHz        │                 ▲ fb       ├─► dec_d flop (falling ref)    │ prop[3:0]
                     ├─► /2 flop ─► clk_ctrl      │                               ▼
                     └─► restart flop (falling)   └──► pll_ctrl (SystemVerilog) ─► coarse fine sub tail
                                │ div_rst              integral path, gears,       │ code line buffers
                                ▼                      lock detector, trim SAR     ▼
     coil ══ dco_core outp/outn ──► div2_cml ──► div16_tspc ──► fb, fbb, state[7:0]
                │ ▲ ibias           ▲ ibias
                │ └── bias ─────────┘──► peakdet ─► amp_hi
                └──► clkbuf ─► clk_out, 5.0 GHz into 50 fF


3. Pins
=======

The table lists the ports of pll_core. Buses are separate scalar ports in
the netlist (coarse_in0 to coarse_in4, and so on). The domain says which
edge launches an input or an output.

===========================  =========  =================================  ==============================================================
port                         direction  domain                             meaning
===========================  =========  =================================  ==============================================================
ref_in                       in         reference, 156.25 MHz              reference clock
en                           in         static                             bias enable; also resets the control clock divider
coarse_in[4:0]               in         control clock                      coarse bank code, buffered to dco_core
fine_in[31:0]                in         control clock                      fine bank thermometer code
sub_in[3:0]                  in         control clock                      sub bank code
tail_in[5:0]                 in         control clock                      tail DAC code
prop_en[3:0]                 in         control clock                      proportional unit enables; prop[i] = dec and prop_en[i]
amp_target[2:0]              in         control clock                      peak detector level, 0.45 V + 0.10 V x code differential peak
div_rst_req                  in         control clock                      divider restart request, released on the falling reference edge
clk_ctrl                     out        clock, 78.125 MHz                  control clock, the reference divided by 2
dec, dec_d                   out        falling reference edge             decision (1 = fb late) and the previous decision
amp_hi                       out        falling control clock edge         swing above the amp_target level
state[7:0]                   out        2.5 GHz divider                    Johnson state of div16_tspc, synchronised in pll_ctrl
ref, fb                      out        reference                          the detector's buffered reference and the feedback clock
outp, outn                   out        analog, 5.0 GHz                    tank nodes
clk_out                      out        5.0 GHz                            CMOS clock into the lane clock driver
vdd, vss                     supply                                        1.2 V plus or minus 5 %, and ground
===========================  =========  =================================  ==============================================================

pll_ctrl registers dec and dec_d on the control clock before its adder, and
takes state[7:0] through two-flop synchronisers.


4. Registers
============

pll_ctrl holds its registers in an APB3 slave with 32-bit words, clocked by
the control clock (pclk) with no wait states. A write to a read-only or
unmapped word, or a read of an unmapped word, answers with pslverr. The table
gives every field with its reset value, which the co-simulation wrapper
pll_cosim takes as parameters too.

+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| address | word   | bits           | field                      | reset        | meaning                                                    |
+=========+========+================+============================+==============+============================================================+
| 0x00    | CTRL   | 0              | manual                     | 0            | 1 starts from the presets in the chosen gear, with no band |
|         |        |                |                            |              | search                                                     |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 1              | start_gear                 | 0            | manual start gear, 0 acquisition, 1 tracking               |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 2              | trim_enable                | 1            | run the amplitude trim before the band search              |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 3              | knee_enable                | 1            | select amp_target at the plateau knee                      |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 4              | lol_search                 | 1            | after loss of lock, search the band again                  |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 8              | restart                    | 0            | write 1 to restart the sequencer (reads 0)                 |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x04    | PRESET | 4:0, 13:8,     | preset_coarse,             | 16, 16, 0,   | codes in reset and in a manual start                       |
|         |        | 19:16, 29:24   | preset_fine, preset_sub,   | 32           |                                                            |
|         |        |                | preset_tail                |              |                                                            |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x08    | TRIM   | 7:0            | start_wait                 | 80           | control clocks for bias and DCO start (1.02 us)            |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 15:8           | trim_step                  | 3            | control clocks a trim SAR trial (38.4 ns)                  |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 18:16          | amp_target                 | 7            | swing level, 0.45 V + 0.10 V x code differential peak      |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x0C    | SEARCH | 7:0            | count_len                  | 64           | control clocks a band-search count; the coarse trials      |
|         |        |                |                            |              | count a quarter of it                                      |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 15:8           | count_gap                  | 2            | control clocks from a code change to its count             |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 21:16          | fine_offset                | 0            | signed fine start offset from mid-scale after the search   |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x10    | GAIN   | 7:0, 15:8      | ki_acq, ki_trk             | 4, 1         | integral step a decision, 1/16 sub LSB                     |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 23:16          | shift_preload              | 38           | integral preload at the shift, 1/16 sub LSB                |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x14    | WINDOW | 8:0            | win_len                    | 128          | control clocks a lock window                               |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 21:16          | run_limit                  | 40           | longest run of equal decisions in a window                 |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 31:24          | acq_limit                  | 12           | windows in the acquisition gear without a shift, after     |
|         |        |                |                            |              | which acq_timeout is set and calibration restarts from     |
|         |        |                |                            |              | LOAD                                                       |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x18    | LIMIT  | 9:0            | sum_limit                  | 16           | window decision sum for lock                               |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 25:16          | lol_limit                  | 64           | window decision sum that is loss of lock                   |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x1C    | SPAN   | 7:0, 15:8      | span_acq, span_trk         | 3, 2         | integral span a window, sub LSB, per gear                  |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x20    | STATUS | 0 to 6         | locked, tracking, lol,     | 0            | status; write 1 to bit 2 clears lol                        |
|         |        |                | no_band, trim_done,        |              |                                                            |
|         |        |                | knee_found, search_busy    |              |                                                            |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 7              | stopped                    | 0            | with no_band, every search trial read zero, so the DCO or  |
|         |        |                |                            |              | the divider has stopped                                    |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 11             | acq_timeout                | 0            | the acquisition limit restarted calibration; write 1 to    |
|         |        |                |                            |              | clear                                                      |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
|         |        | 10:8, 14:12,   | target, phase, div_rst     |              | selected amp_target, sequencer phase, divider restart      |
|         |        | 15             |                            |              |                                                            |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x24    | CODES  | 4:0, 13:8,     | coarse, fine, sub,         |              | codes on the lines to dco_core (read only)                 |
|         |        | 19:16, 23:20,  | prop_en, tail              |              |                                                            |
|         |        | 29:24          |                            |              |                                                            |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+
| 0x28    | BAND   | 4:0, 15:8      | band, residual             |              | band found and its last count residual (read only)         |
+---------+--------+----------------+----------------------------+--------------+------------------------------------------------------------+

The sequencer's phases, as STATUS.phase reads them, are LOAD (0), WAIT (1),
TRIM (2), SEARCH (3), RESTART (4), RUN (5) and HALT (6).


5. Operating modes
==================

5.1 Automatic start
-------------------

After reset, or a write of 1 to CTRL.restart, the sequencer runs the phases
below in order. The times are the budget of the hacpll architecture,
section 5, at the reset values of section 4.

==================  ==========  =======================================================  ====================
step                phase       action                                                   budget
==================  ==========  =======================================================  ====================
bias and DCO start  LOAD, WAIT  codes take their presets, the DCO starts on preset_tail  1 us
amplitude trim      TRIM        6-step SAR on the tail code against amp_hi               1.5 us
knee selection      TRIM        amp_target stepped up, each setting by a short search    about 2 us
band search         SEARCH      coarse SAR, neighbour check, counted fine steps          10 us
divider restart     RESTART     dividers held, then released on a reference edge         about 8.2 us to lock
acquisition gear    RUN         4 proportional units at ki_acq                           within the 8.2 us
shift to tracking   RUN         1 unit at ki_trk, the integral preloaded                 within the 8.2 us
lock                RUN         two passing windows in the tracking gear                 within the 8.2 us
==================  ==========  =======================================================  ====================

The band search's budget is 4.1 us for the coarse SAR, 1.6 us for the
neighbour check and 4 us for the fine steps. From the divider restart, a
per-cycle model of the logic at the reset values shifted at reference cycle
772 and locked at 1284. The budget adds to about 23 us.

The model's cold start, worst over start phase, hand-over residual and
mismatch seed, with and without noise, is 22.3 to 24.0 us over the three
corners, worst at slow (model.lock_us, model bench, the README's run),
against the specification's 30 us.

The knee selection steps the setting up from 0 and keeps the highest setting
whose code step is still in the current-limited region, capped at the
amp_target field (7 at reset). With CTRL.knee_enable clear, the trim runs at
amp_target alone.

A lock window passes when its decision sum is within sum_limit, no run of equal decisions is longer than
run_limit, the integral code spans at most span_acq or span_trk sub LSB, and
the divider advances exactly 16 states a reference cycle. At the shift the
three units that stop toggling are parked.

5.2 Manual start
----------------

With CTRL.manual set, the sequencer loads preset_coarse, preset_fine,
preset_sub and preset_tail and starts in the gear of CTRL.start_gear, with no
band search. With CTRL.trim_enable also set, the amplitude trim runs first
and replaces preset_tail. The loop benches use a manual start in the
acquisition gear with the trim off and the tail code fitted at the corner.

5.3 Loss of lock and restart
----------------------------

In the tracking gear, a divider slip or a window sum beyond lol_limit is loss
of lock, whether lock has been declared or not. STATUS.lol is set and
locked falls. With CTRL.lol_search set the sequencer searches the band again
from SEARCH, otherwise it returns to the acquisition gear with the preload
taken back out. A write of 1 to STATUS bit 2 clears lol. A write of 1 to
CTRL.restart starts the whole sequence again from LOAD.

A loop that stays acq_limit windows in the acquisition gear without a shift
sets STATUS.acq_timeout and starts again from LOAD, so a loop that cannot
lock is never left in acquisition unreported. A write of 1 to STATUS bit 11
clears acq_timeout. A bench that shortens the windows scales the limit by 128
over its window length.

A band search that finds no band enters HALT. This happens when its count
error stays at two or more, when its last fine step would run past fine code
0 or 32, and when every trial from the third coarse trial on reads zero
error, which only a stopped DCO or divider gives (STATUS.stopped is then set
as well). STATUS.no_band is set, the codes sit at mid-scale and the
proportional units are parked.


6. Results
==========

6.1 Results table
-----------------

The table gives every row of the specification and the project's own rows,
made by doc/results_table.py from the same sign-off report as the README's
results table. The netlist column says what the row's run simulates:
extracted is the drawn DCO core's extraction with the coil's pi model and the
other blocks' schematics around it, schematic a block's schematic, RTL the
logic in Icarus, routed the logic after the OpenROAD flow, and model the z-domain model fed by that run's own block
measurements at the corner (or, in the loop bench's settling run, the
Verilog-A DCO and XSPICE dividers fitted at the corner). The corners are
typical (tt, 1.2 V, 25 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V,
-40 C).

.. results table, made by doc/results_table.py from the sign-off report

========================  ===============================  =========  ====================================  ===============================================================================================  ======
row                       figure                           netlist    run                                   worst value, limit and corner; range over the corners                                            status
========================  ===============================  =========  ====================================  ===============================================================================================  ======
band_low                  dco.f_min_ghz                    extracted  dco bench                             4.66282 GHz (at most 4.88) at fast; 3 values from 4.393 to 4.6628                                met
band_high                 dco.f_max_ghz                    extracted  dco bench                             5.33773 GHz (at least 5.12) at slow; 3 values from 5.3377 to 5.5387                              met
band_overlap              dco.overlap_min_pct              extracted  dco bench                             36.1396 % (at least 25) at slow; 3 values from 36.14 to 61.962                                   met
swing_after_trim          swing.error_pct                  extracted  swing bench                           6.54 % (at most 15) at typical; 3 values from 2.27 to 6.54                                       met
swing_mismatch            swing.error_pct                  extracted  swing bench                           6.7 % (at most 15) at typical sample 3; 8 values from 0.76 to 6.7                                met
phase_noise               pn.pn_1mhz_dbc                   extracted  pn bench, estimate                    -106.708 dBc/Hz (at most -100) at fast; 3 values from -109.91 to -106.71                         met
random_jitter             model.rj_ps                      model      model bench                           1.0172 ps rms (at most 1.5) at typical                                                           met
limit_cycle_jitter        model.dj_pp_ps                   model      model bench                           3.6046 ps pp (at most 1.2) at fast; 3 values from 3.2115 to 3.6046, 3 outside                    open
spurs                     model.spur_dbc                   model      model bench                           -33.7929 dBc (at most -40) at fast; 3 values from -35.098 to -33.793, 3 outside                  open
cold_start                model.lock_us                    model      model bench                           23.9872 us (at most 30) at typical; 3 values from 22.349 to 23.987                               met
power                     loop.power_mw                    extracted  loop bench, ten-cycle runs            19.3258 mW (at most 36) at typical                                                               met
divider_count             loop.count_errors                extracted  loop bench, ten-cycle runs            0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
correction_sign           loop.correction_ps               extracted  loop bench, ten-cycle runs            5.2389 ps (at least 2) at slow; 3 values from 5.2389 to 6.9233                                   met
model_agreement           loop.model_error_pct             extracted  loop bench, ten-cycle runs and model  8.16543 % (at most 20) at slow; 3 values from 1.0942 to 8.1654                                   met
settle_start_error        loop.settle_start_error_ps       model      loop bench, settling run              23.5601 ps (at least 20) at slow; 3 values from 23.56 to 25.942                                  met
settle_code_travel        loop.settle_code_travel          model      loop bench, settling run              7.375 sub-bank steps (at least 4) at fast; 3 values from 7.375 to 8.0002                         met
settle_hold               loop.settle_hold_pp_ps           model      loop bench, settling run              1.37492 ps pp (at most 2) at typical; 3 values from 0.28708 to 1.3749                            met
lock_start_error          lock.start_error_ps              none       make lock                             not run in CI (make lock, section 6.2)                                                           open
lock_code_travel          lock.code_travel                 none       make lock                             not run in CI (make lock, section 6.2)                                                           open
lock_hold                 lock.hold_pp_ps                  none       make lock                             not run in CI (make lock, section 6.2)                                                           open
logic_bench               logic.failures                   RTL        logic bench                           0 cases (at most 0) at typical                                                                   met
logic_reset               logic.reset_unknown_outputs      RTL        logic bench                           0 outputs (at most 0) at typical                                                                 met
logic_setup_slack         flow.setup_slack_ns              routed     OpenROAD flow                         0.0406 ns (at least 0) at typical                                                                met
logic_hold_slack          flow.hold_slack_ns               routed     OpenROAD flow                         0.0402 ns (at least 0) at typical                                                                met
logic_routing             flow.route_violations            routed     OpenROAD flow                         0 violations (at most 0) at typical                                                              met
div2_ratio_low            div2.ratio_low                   schematic  div2 bench                            1.99995 (at least 1.999, at most 2.001) at slow; 3 values from 1.9999 to 2                       met
div2_ratio_high           div2.ratio_high                  schematic  div2 bench                            1.99979 (at least 1.999, at most 2.001) at fast; 3 values from 1.9998 to 1.9999                  met
div2_ratio_low_4g43       div2.ratio_low_4g43              schematic  div2 bench                            1.99995 (at least 1.999, at most 2.001) at typical; 3 values from 1.9999 to 2                    met
div2_ratio_high_4g43      div2.ratio_high_4g43             schematic  div2 bench                            1.99977 (at least 1.999, at most 2.001) at fast; 3 values from 1.9998 to 1.9999                  met
div2_ratio_low_5g49       div2.ratio_low_5g49              schematic  div2 bench                            1.99995 (at least 1.999, at most 2.001) at slow; 3 values from 1.9999 to 2                       met
div2_ratio_high_5g49      div2.ratio_high_5g49             schematic  div2 bench                            1.99981 (at least 1.999, at most 2.001) at fast; 3 values from 1.9998 to 1.9999                  met
div2_swing_low            div2.out_swing_low_mv            schematic  div2 bench                            729.223 mV pp (at least 400) at slow; 3 values from 729.22 to 838.72                             met
div2_swing_high           div2.out_swing_high_mv           schematic  div2 bench                            1509.9 mV pp (at least 400) at slow; 3 values from 1509.9 to 1772.7                              met
div16_ratio_low           div16.ratio_low                  schematic  div16 bench                           16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16                          met
div16_ratio_high          div16.ratio_high                 schematic  div16 bench                           16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16                          met
div16_sequence_low        div16.sequence_errors_low        schematic  div16 bench                           0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
div16_sequence_high       div16.sequence_errors_high       schematic  div16 bench                           0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
div16_ratio_low_4g43      div16.ratio_low_4g43             schematic  div16 bench                           16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16                          met
div16_ratio_high_4g43     div16.ratio_high_4g43            schematic  div16 bench                           16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16                          met
div16_ratio_low_5g49      div16.ratio_low_5g49             schematic  div16 bench                           16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16                          met
div16_ratio_high_5g49     div16.ratio_high_5g49            schematic  div16 bench                           16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16                          met
div16_sequence_low_4g43   div16.sequence_errors_low_4g43   schematic  div16 bench                           0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
div16_sequence_high_4g43  div16.sequence_errors_high_4g43  schematic  div16 bench                           0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
div16_sequence_low_5g49   div16.sequence_errors_low_5g49   schematic  div16 bench                           0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
div16_sequence_high_5g49  div16.sequence_errors_high_5g49  schematic  div16 bench                           0 cycles (at most 0) at typical; 3 values from 0 to 0                                            met
div16_reset_low           div16.reset_errors_low           schematic  div16 bench                           0 faults (at most 0) at typical; 3 values from 0 to 0                                            met
div16_reset_high          div16.reset_errors_high          schematic  div16 bench                           0 faults (at most 0) at typical; 3 values from 0 to 0                                            met
clkbuf_duty_low           clkbuf.duty_low_pct              schematic  clkbuf bench                          50.4984 % (at least 45, at most 55) at slow; 3 values from 49.872 to 50.498                      met
clkbuf_duty_high          clkbuf.duty_high_pct             schematic  clkbuf bench                          50.425 % (at least 45, at most 55) at fast; 3 values from 50.191 to 50.425                       met
clkbuf_swing_low          clkbuf.swing_low_pct             schematic  clkbuf bench                          104.307 % (at least 90) at slow; 3 values from 104.31 to 109.45                                  met
clkbuf_swing_high         clkbuf.swing_high_pct            schematic  clkbuf bench                          104.389 % (at least 90) at slow; 3 values from 104.39 to 109.48                                  met
clkbuf_cin                clkbuf.cin_p_low_ff              schematic  clkbuf bench                          14.3988 fF (at most 15) at fast; 3 values from 13.269 to 14.399                                  met
clkbuf_power              clkbuf.power_high_mw             schematic  clkbuf bench                          3.82319 mW (at most 4.8) at typical                                                              met
bbpd_sign                 bbpd.sign_errors                 schematic  bbpd bench                            0 cases (at most 0) at typical; 3 values from 0 to 0                                             met
bbpd_offset               bbpd.offset_ps                   schematic  bbpd bench                            -0.3805 ps (at least -0.5, at most 0.5) at fast; 3 values from -0.3805 to 0.1835                 met
loop_zero                 loop.zero_ps                     extracted  loop bench, fit runs                  0.447 ps (at least -0.5, at most 0.5) at slow; 3 values from -0.3848 to 0.447                    met
loop_pair_drift           loop.pair_drift_ps               extracted  loop bench, ten-cycle runs            0.633062 ps (at least -0.2, at most 0.2) at fast; 3 values from -0.34777 to 0.63306, 3 outside   open
bias_settle               bias.settle_ns                   schematic  bias bench                            247.16 ns (at most 1000) at slow; 3 values from 196.23 to 247.16                                 met
peakdet_error             peakdet.trip_error_pct           schematic  peakdet bench                         4.5 % (at most 5) at fast; 3 values from 0.5 to 4.5                                              met
peakdet_error_cold        peakdet.cold_trip_error_pct      schematic  peakdet bench                         2.5 % (at most 5) at slow                                                                        met
peakdet_error_hot_low     peakdet.hot_low_trip_error_pct   schematic  peakdet bench                         2.5 % (at most 5) at fast                                                                        met
dco_top_margin            dco.top_margin_pct               extracted  dco bench                             4.2525 % (at least 4) at slow; 3 values from 4.2525 to 6.2066                                    met
dco_bottom_margin         dco.bottom_margin_pct            extracted  dco bench                             3.70908 % (at least 3) at slow; 3 values from 3.7091 to 7.2441                                   met
dco_carry_0               dco.carry_0_mhz                  extracted  dco bench                             0.0150664 MHz (at least -0.05, at most 0.05) at fast; 3 values from -0.0041839 to 0.015066       met
dco_carry_16              dco.carry_16_mhz                 extracted  dco bench                             -0.0059431 MHz (at least -0.05, at most 0.05) at fast; 3 values from -0.0059431 to -0.0009736    met
dco_carry_31              dco.carry_31_mhz                 extracted  dco bench                             0.00642361 MHz (at least -0.05, at most 0.05) at typical; 3 values from -0.0036302 to 0.0064236  met
dco_prop_spread           dco.prop_spread_pct              extracted  dco bench                             8.60282 % (at most 10) at fast; 3 values from 1.6668 to 8.6028                                   met
dco_device_voltage        dco.vmax_v                       extracted  dco bench                             1.54368 V (at most 1.65) at fast; 3 values from 1.3694 to 1.5437                                 met
dco_drift                 dco.drift_share_pct              extracted  dco bench                             75.5554 % (at most 80) at slow; 3 values from 35.285 to 75.555                                   met
dco_held_swing            dco.held_swing_error_pct         extracted  dco bench                             10.3109 % (at most 15) at fast; 3 values from 3.0514 to 10.311                                   met
dco_held_voltage          dco.held_vmax_v                  extracted  dco bench                             1.27249 V (at most 1.65) at fast; 3 values from 1.1562 to 1.2725                                 met
swing_knee_code           swing.knee_code_error            extracted  swing bench                           1.52 codes (at least -4, at most 4) at slow; 3 values from 0.13 to 1.52                          met
swing_trim_step           swing.trim_step_margin           extracted  swing bench                           0 clocks (at least 0) at typical; 3 values from 0 to 0                                           met
swing_clk_out_swing       swing.clk_out_swing_pct          extracted  swing bench                           104.3 % (at least 90) at slow; 3 values from 104.3 to 107                                        met
swing_clk_out_duty        swing.clk_out_duty_pct           extracted  swing bench                           50.52 % (at least 45, at most 55) at fast; 3 values from 50.26 to 50.52                          met
model_false_lock          model.false_locks                model      model bench                           0 starts (at most 0) at typical; 3 values from 0 to 0                                            met
rtl_unit_tests            rtl.failures                     RTL        logic unit tests                      0 checks (at most 0) at typical                                                                  met
========================  ===============================  =========  ====================================  ===============================================================================================  ======

.. end of results table

6.2 Whole transistor lock
-------------------------

The whole loop on transistors, from a preset start to lock, takes longer
than a sign-off bench may run, so it runs as make lock outside CI and its
three rows are open. Its last run (typical, schematic, before the DCO core
was drawn, as recorded in the README) started 25.48 ps late of the
detector's zero, shifted to tracking at reference cycle 166 and locked at
cycle 232 with no loss of lock. The code travelled 4.905 sub steps toward
the predicted code, and the phase error over the last 16 cycles spans
0.229 ps peak to peak at 18.09 mW.

6.3 Random jitter
-----------------

Random jitter (10 kHz to 40 MHz, tracking gear, typical) is a model estimate,
because ngspice has no periodic noise analysis and its devices are silent in
transient. The model's noisy tracking run takes the sources in the table
below, each from ngspice .noise with the block's nets held at their values at
the edge's crossing and the slopes of a transient at the product's drive. The
figures are from the model bench at typical in the README's run.

=======================================  ====================  ==================================
source                                   figure                where it enters the loop
=======================================  ====================  ==================================
DCO phase noise at 1 MHz                 -107.4 dBc/Hz         DCO phase, every half cycle
detector timing noise                    0.131 ps rms          decision, every reference edge
dividers (div2_cml, div16_tspc)          0.165 ps rms          fb edge, every reference edge
clock buffer                             0.092 ps rms a edge   clk_out edge, after the loop
=======================================  ====================  ==================================

The clock buffer's edge noise is white and spread up to half the 5 GHz edge
rate, so only 0.012 ps of it falls in the 10 kHz to 40 MHz band. The total is
the worse of a run resting at the middle code (0.314 ps) and one resting on
the worst carry (1.017 ps), so model.rj_ps is 1.017 ps, which meets the
specification's 1.5 ps and misses its stretch goal of 1.0 ps. With a reference
of -150 dBc/Hz floor it is 1.190 ps, of which the reference's own share is
0.612 ps. Left out are the supply and bias noise, the control-clock and dec_d
flops, the reference buffer, flicker noise in the dividers and the buffer, and
any correlation between nets.

6.4 Logic and power
-------------------

pll_ctrl goes through the kit's stock OpenROAD flow (flow/run.py) at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate,
under flow/pll_ctrl.sdc, which times every input from its launch in
pll_core. Its slack and routing rows are in the results table. The routed
logic has 5204 standard cells without fill, and report_power gives it
4.38 mW at typical with the activity of the locked loop. The flow's LVS target
does not work as installed, so the routed logic has no LVS. The table gives
the power at typical against the architecture's budget.

=================  ===========  ===========  ======================================
part               budget (mW)  figure (mW)  run
=================  ===========  ===========  ======================================
analog, pll_core   17.4         19.3         loop bench, ten-cycle runs, extracted
logic, pll_ctrl    2            4.4          flow, report_power after routing
total              19.4         23.7         against the power row's 36 mW
=================  ===========  ===========  ======================================


7. Plots
========

The plots are made by ``make plots`` (doc/plots.py) from the data files that
the benches write at the typical corner of a sign-off run. The layout is
made by ``make layout-plot`` and the whole transistor lock by ``make lock``.
The band, swing, phase noise, jitter and settling plots shown here come from
the typical corner of the README's run.

.. figure:: dco_bands.png

   Every coarse band at fine code 0 and 32 (dco bench, extracted core), with
   the 4.88 to 5.12 GHz band that every corner must cover.

.. figure:: swing_knee.png

   Differential peak swing against the DCO's supply current and against the
   tail code, for the tank's parallel resistance at 0.8, 1 and 1.25 times the
   coil's own (swing bench, extracted core). The curve at 1 has the real next
   stages on the tank, the other two the dco bench's RC models of them. The
   circles are the knees of each curve and the star is the code that the
   start-up calibration selects.

.. figure:: phase_noise.png

   DCO phase noise by source (pn bench, extracted core). It is an estimate
   from the impulse sensitivity function and each device's .noise with the
   tank held at points of the cycle, because ngspice has no periodic noise
   analysis.

.. figure:: jitter_spectrum.png

   Phase error spectrum of the model's noisy tracking run, as phase noise at
   5 GHz, with the 10 kHz to 40 MHz integration band shaded (model bench).
   The legend gives the integrated jitter of the figure's run and of the same
   run with a -150 dBc/Hz reference floor.

.. figure:: settle_transient.png

   Settling from a preset code 8 sub steps off and about 25 ps of phase error,
   through the shift to tracking (shaded), in the loop bench's settling run
   with the Verilog-A DCO and XSPICE dividers fitted at the corner.

.. figure:: lock_transient.png

   The whole transistor lock of section 6.2 (make lock, schematic, before the
   DCO core was drawn).

.. figure:: dco_layout.png

   The DCO core's layout, 192.2 um by 259.1 um, mirrored about its vertical
   axis.


8. Not yet met
==============

Every row or part that is not met stands in the pending list
(signoff/pending) with its reason. The results table gives the figures.

- limit_cycle_jitter and spurs: the worst mismatch seed's carry error at
  carry code 16 (about 0.22 MHz on the extracted core) leaves the model's
  limit cycle and its spur above the limits.
- loop_pair_drift: the shared drift of the ten-cycle pair at slow and fast.
- lock_start_error, lock_code_travel and lock_hold: the whole transistor
  lock runs outside CI (section 6.2).
- crossings: the corner crossings have not been run again on this release.
- ci-cpu: CI's CPU time is over its aim.
- drift-landing: the band search's fine landing code is not yet checked
  against the model in the drift row.

