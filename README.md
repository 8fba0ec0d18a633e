# hacpll

hacpll is a 5.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link on IHP SG13G2 at 1.2 V. It multiplies a 156.25 MHz reference by 32 with an NMOS-only LC DCO, a CML divide-by-2 and a synchronous TSPC Johnson divide-by-16. A StrongARM detector drives the proportional varactor units directly, and synthesised logic at 78.125 MHz holds the integral path, the gears, the lock detector and the amplitude trim. The DCO tail sits at the amplitude plateau: at every start a SAR in the logic trims the tail DAC against a peak detector and clocked comparator on the tank, then steps the swing setting up by short searches until the trimmed code shows the knee, so the tail ends at the knee at every corner.

Every analog block is a transistor circuit on the kit's sg13_lv devices, MIM capacitors and rppd resistors. The DCO core is drawn in KLayout from the kit's PCells, passes the kit's DRC and LVS, and every bench simulates its extracted netlist (section 2.2). The other blocks are schematics with junction areas and estimated wire loads, and the coil is a pi model. The logic is SystemVerilog, co-simulated in Icarus through ngspice's d_cosim, and the loop's behaviour over many cycles comes from a z-domain model fed by the block benches at each corner.

## 1. Block diagram

```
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
```

Each block is one hand-written subcircuit in `circuits/`; `circuits/pll_core.sp` is the level above, with the kit's standard cells for the glue.

| block | file | function |
|---|---|---|
| coil | `circuits/coil.sp` | centre-tapped coil, pi model, L_diff 1.2 nH, Q 12, 11, 10 at -40, 25, 125 C |
| dco_core | `circuits/dco_core.sp`, `layout/dco_core.py` | cross-coupled NMOS pair, amplitude limiter that sets the plateau knee near 0.95 V of differential peak, 6-bit tail DAC switched below the tank outside its filtered low-overdrive mirror gate, 5-bit MIM coarse bank, 32 fine cells, 4-bit sub bank and 4 prop units on the fine node of their side |
| div2_cml | `circuits/div2_cml.sp` | two CML latches, AC-coupled clock pair, reset |
| div16_tspc | `circuits/div16_tspc.sp` | CML-to-CMOS input stage, 8-stage TSPC Johnson counter, reset, fb/fbb and buffered state |
| bbpd | `circuits/bbpd.sp` | ref and fb racing into one StrongARM through identical buffers, NOR latch, retiming flops; in pll_core its ref pin has a buffer of its own, loaded like fb |
| bias | `circuits/bias.sp` | constant-gm reference with start-up and enable, 50, 50 and 20 uA outputs |
| peakdet | `circuits/peakdet.sp` | AC-coupled peak detector with replica, 8-level rppd ladder on a V_BE plus delta-V_BE reference of the kit's pnp, comparator clocked on the falling control edge |
| clkbuf | `circuits/clkbuf.sp` | AC-coupled gain pair, differential-to-single-ended stage and CMOS driver with duty loop, into 50 fF |
| pll_ctrl | `rtl/*.sv` | start-up sequencer, amplitude trim with knee selection, band search, integral path, gears, lock detector, APB3 registers |

## 2. Results

The table below gives every row of the specification and the project's own block rows at the three sign-off corners (typical: tt, 1.2 V, 25 C; slow: ss, 1.14 V, 125 C; fast: ff, 1.26 V, -40 C). Every figure is from the last clean-clone sign-off run (`.ci/run` on a clean clone of this release, 8 cores). The netlist column says what the row's bench simulates: extracted is the drawn DCO core's extraction with the coil's pi model and the other blocks' schematics around it, schematic a block's schematic, RTL the logic in Icarus, routed the logic after the OpenROAD flow (section 2.3), and model the z-domain model fed by that run's own block measurements at the corner, the DCO's from its extracted core. A dash marks a corner that the specification does not bound. Every row that is not met is listed with its reason in `signoff/pending`.

<!-- results table, made by doc/results_table.py from the sign-off report -->
| row | figure | netlist | worst value, limit and corner; range over the corners | status |
|---|---|---|---|---|
| band_low | dco.f_min_ghz | extracted | 4.66282 GHz (at most 4.88) at fast; 3 values from 4.393 to 4.6628 | met |
| band_high | dco.f_max_ghz | extracted | 5.33773 GHz (at least 5.12) at slow; 3 values from 5.3377 to 5.5387 | met |
| band_overlap | dco.overlap_min_pct | extracted | 36.1396 % (at least 25) at slow; 3 values from 36.14 to 61.962 | met |
| swing_after_trim | swing.error_pct | extracted | 6.54 % (at most 15) at typical; 3 values from 2.27 to 6.54 | met |
| swing_mismatch | swing.error_pct | extracted | 6.7 % (at most 15) at typical sample 3; 8 values from 0.76 to 6.7 | met |
| phase_noise | pn.pn_1mhz_dbc | extracted | -106.708 dBc/Hz (at most -100) at fast; 3 values from -109.91 to -106.71 | met |
| random_jitter | model.rj_ps | model | 1.0172 ps rms (at most 1.5) at typical | met |
| limit_cycle_jitter | model.dj_pp_ps | model | 3.6046 ps pp (at most 1.2) at fast; 3 values from 3.2115 to 3.6046, 3 outside | open |
| spurs | model.spur_dbc | model | -33.7929 dBc (at most -40) at fast; 3 values from -35.098 to -33.793, 3 outside | open |
| cold_start | model.lock_us | model | 23.9872 us (at most 30) at typical; 3 values from 22.349 to 23.987 | met |
| power | loop.power_mw | extracted | 19.3258 mW (at most 36) at typical | met |
| divider_count | loop.count_errors | extracted | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| correction_sign | loop.correction_ps | extracted | 5.2389 ps (at least 2) at slow; 3 values from 5.2389 to 6.9233 | met |
| model_agreement | loop.model_error_pct | extracted | 8.16543 % (at most 20) at slow; 3 values from 1.0942 to 8.1654 | met |
| settle_start_error | loop.settle_start_error_ps | extracted | 23.5601 ps (at least 20) at slow; 3 values from 23.56 to 25.942 | met |
| settle_code_travel | loop.settle_code_travel | extracted | 7.375 sub-bank steps (at least 4) at fast; 3 values from 7.375 to 8.0002 | met |
| settle_hold | loop.settle_hold_pp_ps | extracted | 1.37492 ps pp (at most 2) at typical; 3 values from 0.28708 to 1.3749 | met |
| lock_start_error | lock.start_error_ps |  | not run in CI (make lock, section 2) | open |
| lock_code_travel | lock.code_travel |  | not run in CI (make lock, section 2) | open |
| lock_hold | lock.hold_pp_ps |  | not run in CI (make lock, section 2) | open |
| logic_bench | logic.failures | RTL | 0 cases (at most 0) at typical | met |
| logic_reset | logic.reset_unknown_outputs | RTL | 0 outputs (at most 0) at typical | met |
| logic_setup_slack | flow.setup_slack_ns | routed | 0.0406 ns (at least 0) at typical | met |
| logic_hold_slack | flow.hold_slack_ns | routed | 0.0402 ns (at least 0) at typical | met |
| logic_routing | flow.route_violations | routed | 0 violations (at most 0) at typical | met |
| div2_ratio_low | div2.ratio_low | schematic | 1.99995 (at least 1.999, at most 2.001) at slow; 3 values from 1.9999 to 2 | met |
| div2_ratio_high | div2.ratio_high | schematic | 1.99979 (at least 1.999, at most 2.001) at fast; 3 values from 1.9998 to 1.9999 | met |
| div2_ratio_low_4g43 | div2.ratio_low_4g43 | schematic | 1.99995 (at least 1.999, at most 2.001) at typical; 3 values from 1.9999 to 2 | met |
| div2_ratio_high_4g43 | div2.ratio_high_4g43 | schematic | 1.99977 (at least 1.999, at most 2.001) at fast; 3 values from 1.9998 to 1.9999 | met |
| div2_ratio_low_5g49 | div2.ratio_low_5g49 | schematic | 1.99995 (at least 1.999, at most 2.001) at slow; 3 values from 1.9999 to 2 | met |
| div2_ratio_high_5g49 | div2.ratio_high_5g49 | schematic | 1.99981 (at least 1.999, at most 2.001) at fast; 3 values from 1.9998 to 1.9999 | met |
| div2_swing_low | div2.out_swing_low_mv | schematic | 729.223 mV pp (at least 400) at slow; 3 values from 729.22 to 838.72 | met |
| div2_swing_high | div2.out_swing_high_mv | schematic | 1509.9 mV pp (at least 400) at slow; 3 values from 1509.9 to 1772.7 | met |
| div16_ratio_low | div16.ratio_low | schematic | 16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16 | met |
| div16_ratio_high | div16.ratio_high | schematic | 16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16 | met |
| div16_sequence_low | div16.sequence_errors_low | schematic | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_sequence_high | div16.sequence_errors_high | schematic | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_ratio_low_4g43 | div16.ratio_low_4g43 | schematic | 16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16 | met |
| div16_ratio_high_4g43 | div16.ratio_high_4g43 | schematic | 16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16 | met |
| div16_ratio_low_5g49 | div16.ratio_low_5g49 | schematic | 16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16 | met |
| div16_ratio_high_5g49 | div16.ratio_high_5g49 | schematic | 16 (at least 15.999, at most 16.001) at typical; 3 values from 16 to 16 | met |
| div16_sequence_low_4g43 | div16.sequence_errors_low_4g43 | schematic | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_sequence_high_4g43 | div16.sequence_errors_high_4g43 | schematic | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_sequence_low_5g49 | div16.sequence_errors_low_5g49 | schematic | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_sequence_high_5g49 | div16.sequence_errors_high_5g49 | schematic | 0 cycles (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_reset_low | div16.reset_errors_low | schematic | 0 faults (at most 0) at typical; 3 values from 0 to 0 | met |
| div16_reset_high | div16.reset_errors_high | schematic | 0 faults (at most 0) at typical; 3 values from 0 to 0 | met |
| clkbuf_duty_low | clkbuf.duty_low_pct | schematic | 50.4984 % (at least 45, at most 55) at slow; 3 values from 49.872 to 50.498 | met |
| clkbuf_duty_high | clkbuf.duty_high_pct | schematic | 50.425 % (at least 45, at most 55) at fast; 3 values from 50.191 to 50.425 | met |
| clkbuf_swing_low | clkbuf.swing_low_pct | schematic | 104.307 % (at least 90) at slow; 3 values from 104.31 to 109.45 | met |
| clkbuf_swing_high | clkbuf.swing_high_pct | schematic | 104.389 % (at least 90) at slow; 3 values from 104.39 to 109.48 | met |
| clkbuf_cin | clkbuf.cin_p_low_ff | schematic | 14.3988 fF (at most 15) at fast; 3 values from 13.269 to 14.399 | met |
| clkbuf_power | clkbuf.power_high_mw | schematic | 3.82319 mW (at most 4.8) at typical | met |
| bbpd_sign | bbpd.sign_errors | schematic | 0 cases (at most 0) at typical; 3 values from 0 to 0 | met |
| bbpd_offset | bbpd.offset_ps | schematic | -0.3805 ps (at least -0.5, at most 0.5) at fast; 3 values from -0.3805 to 0.1835 | met |
| loop_zero | loop.zero_ps | extracted | 0.447 ps (at least -0.5, at most 0.5) at slow; 3 values from -0.3848 to 0.447 | met |
| loop_pair_drift | loop.pair_drift_ps | extracted | 0.633062 ps (at least -0.2, at most 0.2) at fast; 3 values from -0.34777 to 0.63306, 3 outside | open |
| bias_settle | bias.settle_ns | schematic | 247.16 ns (at most 1000) at slow; 3 values from 196.23 to 247.16 | met |
| peakdet_error | peakdet.trip_error_pct | schematic | 4.5 % (at most 5) at fast; 3 values from 0.5 to 4.5 | met |
| peakdet_error_cold | peakdet.cold_trip_error_pct | schematic | 2.5 % (at most 5) at slow | met |
| peakdet_error_hot_low | peakdet.hot_low_trip_error_pct | schematic | 2.5 % (at most 5) at fast | met |
| dco_top_margin | dco.top_margin_pct | extracted | 4.2525 % (at least 4) at slow; 3 values from 4.2525 to 6.2066 | met |
| dco_bottom_margin | dco.bottom_margin_pct | extracted | 3.70908 % (at least 3) at slow; 3 values from 3.7091 to 7.2441 | met |
| dco_carry_0 | dco.carry_0_mhz | extracted | 0.0150664 MHz (at least -0.05, at most 0.05) at fast; 3 values from -0.0041839 to 0.015066 | met |
| dco_carry_16 | dco.carry_16_mhz | extracted | -0.0059431 MHz (at least -0.05, at most 0.05) at fast; 3 values from -0.0059431 to -0.0009736 | met |
| dco_carry_31 | dco.carry_31_mhz | extracted | 0.00642361 MHz (at least -0.05, at most 0.05) at typical; 3 values from -0.0036302 to 0.0064236 | met |
| dco_prop_spread | dco.prop_spread_pct | extracted | 8.60282 % (at most 10) at fast; 3 values from 1.6668 to 8.6028 | met |
| dco_device_voltage | dco.vmax_v | extracted | 1.54368 V (at most 1.65) at fast; 3 values from 1.3694 to 1.5437 | met |
| dco_drift | dco.drift_share_pct | extracted | 75.5554 % (at most 80) at slow; 3 values from 35.285 to 75.555 | met |
| dco_held_swing | dco.held_swing_error_pct | extracted | 10.3109 % (at most 15) at fast; 3 values from 3.0514 to 10.311 | met |
| dco_held_voltage | dco.held_vmax_v | extracted | 1.27249 V (at most 1.65) at fast; 3 values from 1.1562 to 1.2725 | met |
| swing_knee_code | swing.knee_code_error | extracted | 1.52 codes (at least -4, at most 4) at slow; 3 values from 0.13 to 1.52 | met |
| swing_trim_step | swing.trim_step_margin | extracted | 0 clocks (at least 0) at typical; 3 values from 0 to 0 | met |
| swing_clk_out_swing | swing.clk_out_swing_pct | extracted | 104.3 % (at least 90) at slow; 3 values from 104.3 to 107 | met |
| swing_clk_out_duty | swing.clk_out_duty_pct | extracted | 50.52 % (at least 45, at most 55) at fast; 3 values from 50.26 to 50.52 | met |
| model_false_lock | model.false_locks | model | 0 starts (at most 0) at typical; 3 values from 0 to 0 | met |
| rtl_unit_tests | rtl.failures | RTL | 0 checks (at most 0) at typical | met |
<!-- end of results table -->

The loop benches run their own lock-detector registers, stated here because they differ from the reset values: win_len 16, sum_limit 4, lol_limit 20, run_limit 10, span_acq 3, span_trk 1, ki_acq 4, ki_trk 1, shift_preload 38, with a manual start from preset codes in the acquisition gear and the trim replaced by the fitted tail code. They are sized with the model at these same registers. The windows are short enough for a transistor run and long enough that every lock-detector test can fail. The transistor loop's acquisition limit cycle moves the code one sub LSB on every control clock in a 10-clock pattern, so a 16-clock window sums up to 4 with a span of 2 sub LSB; a sum limit of 4 passes it (tb_lock_detect has the pattern) and still fails a window that moves 3. The loss threshold of 20 sits above the model's worst first tracking window after the shift (14 over 384 starts). The model, the logic bench, the swing bench and the dco bench run the reset values of section 4.2.

The loop bench has two runs at each corner. The settling run has the Verilog-A DCO and XSPICE dividers fitted to the DCO's own steps at that corner, with the BBPD, glue and logic as in the loop, from a preset code 8 sub steps off and about 25 ps of phase error through the shift to the hold. The ten-cycle run is the whole loop on transistors, started in lock in the acquisition gear at the detector's zero as measured in pll_core's own drive, once with fb stepped 30 ps late and once 30 ps early. The smaller correction of the two is the correction figure. The model agreement figure compares the pair's odd part, half the difference of the two runs, with the model's on the same steps. The even part, half their sum, is what both runs share whatever the step's sign, and the bench prints it as loop.pair_drift_ps beside the model's own (loop.model_pair_drift_ps), with each sign's gap (loop.model_error_plus_pct and loop.model_error_minus_pct). The bench prints it as a row, loop_pair_drift. Both runs start their AC-coupled nodes (coarse plates and their bias, the limiter, div2's clock bias, the clkbuf and peakdet inputs) from a 200 ns run of the tank on its preset codes with the dividers held, which they share, because those nodes settle with a time constant near 60 ns after the kick. That run reads levels, not frequency, so it takes an 8 ps step where the loop runs take 4 ps. The bench also prints the detector's zero in pll_core's own drive as loop.zero_ps, the fb lateness at which the loop rests. The plot is the settling run at typical from the last clean-clone sign-off run (Verilog-A DCO and XSPICE dividers, with the BBPD, glue and logic as in the loop).

![settling run at typical](doc/settle_transient.png)

The whole transistor lock (`make lock`) runs longer than the 30-minute limit of a sign-off bench, so it runs outside CI and the three lock rows stay open in `signoff/pending` with the figures below. Its last run (typical, schematic, before the DCO core was drawn, recentred and given its larger bank node MIM, and before div16_tspc's first fbb inverter and the peak detector's reference changed, with the loop benches' registers above) took 6400 CPU-seconds in ngspice and 114 minutes of wall time for the whole bench. It started from code 246, 6 sub steps below the predicted 251.95, with fb 25.48 ps late of the detector's zero as the bench's detector copy then read it (2.56 ps). The acquisition gear shifted to tracking at reference cycle 166 and lock was declared at cycle 232, with no loss of lock, and the run ended 24 cycles later at cycle 256. The code travelled 4.905 sub steps toward the predicted code (lock_code_travel, at least 4) and ended at 253, and the phase error over the last 16 cycles spans 0.229 ps peak to peak (lock_hold, at most 2 ps) at 18.09 mW. This is the first run of the tracking gear on transistors. Its hold is well inside the model's limit cycle at typical (1.668 ps at the worst mismatch seed and carry on the schematic core of that run, 3.397 ps on the extracted core of this release, 0.3 to 0.6 ps for an exact carry), because the run rests at code 253, away from a carry, on the nominal devices. The loop rests about 2 ps later than the zero that the detector copy read then, which is the part of the fb and fbb crossing that the copy left out (failure notes, section 4).

![whole transistor lock run at typical](doc/lock_transient.png)

Phase noise is an estimate: the impulse sensitivity function from small charge kicks in one transient, and each device's noise from .noise with the tank held at points of the cycle. The plot below splits it by source at typical (pn bench in the last clean-clone sign-off run, extracted DCO core).

![phase noise by source at typical](doc/phase_noise.png)

Random jitter (10 kHz to 40 MHz, tracking gear, typical) is a model estimate as well. The model's noisy tracking run counts the DCO's phase noise from the pn estimate above, the detector's timing noise (model.detector_noise_ps), the dividers' timing noise on fb (model.divider_noise_ps, div2_cml and div16_tspc, which has the fb drivers) and the clock buffer's edge noise on clk_out (model.clkbuf_noise_ps, of which only the in-band share at the 5 GHz edge rate counts, model.rj_clkbuf_in_band_ps). The detector, divider and buffer figures come from `.noise` with every net held at its value at the edge's crossing and the slopes of a transient at the product's drive (`hacpll/detector.py`, `hacpll/edge_noise.py`). The figure is the worse of a run resting at the middle code and one resting on the worst carry. With a reference of -150 dBc/Hz floor it is printed as model.rj_with_reference_ps, and the reference's own share, in quadrature, as model.rj_reference_share_ps. Left out are the supply and bias noise, the control-clock and dec_d flops, the reference buffer, flicker noise in the dividers and the buffer, and any correlation between nets. In the last clean-clone sign-off run at typical the detector gave 0.131 ps, the dividers 0.165 ps and the buffer 0.092 ps a edge (0.012 ps in band); the jitter was 1.017 ps resting on the carry and 0.314 ps at the middle code, and 1.190 ps with the reference, whose share is 0.612 ps. The spectrum of the carry run in that run is below; the datasheet (`doc/datasheet.rst`) holds every plot, made by `make plots` from a sign-off run's data files.

![phase error spectrum of the model's tracking run at typical](doc/jitter_spectrum.png)

### 2.1 Corner crossings

`make crossings` runs each block's shortest bench once at four pairings beside the sign-off corners: slow and cold (ss, 1.14 V, -40 C, slow passives), fast and hot at low supply (ff, 1.14 V, 125 C, fast passives), and slow transistors with fast passives and the reverse, at 1.2 V and 25 C. The table gives the figures of the project rows there (schematic).

| block | figure | row | slow and cold | fast and hot, low supply | slow transistors, fast passives | fast transistors, slow passives |
|---|---|---|---|---|---|---|
| bbpd | sign errors / offset (ps) | 0 / within 0.5 | 0 / -0.033 | 0 / -0.031 | 0 / -0.031 | 0 / -0.031 |
| div2_cml | ratio at the lowest and highest swing | 2 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 | 2.000 / 2.000 |
| div16_tspc | ratio / sequence errors, both swings | 16 / 0 | 16 / 0 | 16 / 0 | 16 / 0 | 16 / 0 |
| clkbuf | duty (%) / swing (% of vdd), lowest swing | 45 to 55 / 90 | 50.16 / 109.8 | 50.73 / 107.2 | 50.25 / 108.8 | 49.89 / 108.8 |
| clkbuf | duty (%) / swing (% of vdd), highest swing | 45 to 55 / 90 | 49.96 / 109.8 | 50.75 / 107.3 | 50.25 / 108.8 | 50.22 / 108.9 |
| bias | settling (ns) / mirror error (%) | 1000 / - | 246.9 / 1.15 | 204.2 / 0.88 | 201.9 / 0.85 | 236.7 / 1.50 |
| peakdet | trip error (%) / decision errors | 5 / - | 2.5 / 0 | 2.5 / 0 | not run | not run |
| dco_core | lowest / highest frequency (GHz) | 4.88 / 5.12 | 4.437 / 5.282 | 4.699 / 5.493 | 4.761 / 5.562 | 4.395 / 5.246 |
| dco_core | band overlap (%) / worst carry (MHz) | 25 / 0.05 | 49.6 / 0.011 | 60.0 / 0.010 | 57.4 / 0.007 | 59.6 / 0.002 |
| dco_core | knee (V) / worst device voltage (V) | 0.8 to 1.15 / 1.65 | 1.031 / 1.358 | 0.851 / 1.393 | 1.024 / 1.499 | 0.911 / 1.390 |
| dco_core | drift share (%) / held swing error (%) | 80 / 15 | 71.7 / 2.13 | 48.0 / 2.53 | 61.1 / 1.36 | 45.3 / 4.08 |

The peak detector's two crossings are now rows of the project's configuration (peakdet_error_cold and peakdet_error_hot_low): the peakdet bench reruns the slow corner's process at 1.14 V and -40 C and the fast corner's at 1.14 V and 125 C, and the figures above are from those runs of its V_BE and delta-V_BE reference, before a last correction of junction areas in its reference (the sign-off run's figures are in the results table). On the VDD ladder it replaced, the trip read 10.77 % low with 8 wrong decisions at slow and cold. The passive crossings were not run on the new detector. The bbpd and div16_tspc rows were run before the bbpd bench moved to pll_core's own ref and fb drives and div16_tspc's first fbb inverter was resized, and the div2_cml and div16_tspc rows before their benches gained 4.43 and 5.49 GHz, so they do not judge this release's detector drive or divider. The dco rows are from the dco bench on dco_core's schematic before it was drawn and recentred (section 2.2), and before the bench's loads gained their loss and prop units 1 to 3 were measured; every one was met at the four pairings. The dco bench now runs the band ends at the passive crossings itself, on the extracted core. The pn bench has no crossing run. The bias rows were run on the dco_core before its limiter and bank divider changed; the other blocks do not include it.

### 2.2 DCO core layout

The DCO core is drawn by `layout/dco_core.py`, which places the kit's PCells and draws the wiring in a few loops; `make build` writes the GDS to `build/gds/` (it is not committed). Everything on the tank is mirrored about a vertical axis: the pair, the limiters, both sides of every bank, the bank nodes with their MIMs and rppd, and the coarse switches, which straddle the axis. The tail DAC legs are split into mirrored halves around the diode, the pair has a substrate ring, a substrate strip on the vss strap runs under each limiter, and the tank rails run on TopMetal1. The cell is 192.2 um by 259.1 um (49,805 um², signoff's LVS figure).

![DCO core layout](doc/dco_layout.png)

`signoff run signoff/hacpll-dco.toml` judges the layout: the kit's DRC deck, LVS against `circuits/dco_core.sp`, and the row dco.cover_margin_mhz of the extracted core at every corner, with the coil's pi model and the bias block's schematic around it. Magic extracts capacitance only. It netlists every gate finger as a device of its own, and the kit's MOSFET model divides its fringe capacitance by ng, so that netlist carries ng times the drawn transistors' fringe (the tank read about 6 % lower) and runs slower (a 5 ns reference run took 33 s against 3.9 s); `layout/merge_fingers.py` joins the fingers of each device again, with their widths and junction areas summed and every wiring capacitor kept, and both configurations simulate that netlist (`doc/failures.rst`, section 5). The layout fault (`tests/faults/dco_bank_finger_open.patch`) leaves one fine cell's varactors off their code line, and LVS catches it.

The core was first recentred on its schematic with wire estimates for a drawn core (150 to 250 um tank rails, their coupling, coarse plates and gates), and its coarse bank widened by 12.7 % in capacitance for 4 % of top and 3 % of bottom margin at the corners and passive crossings. The extracted bank nodes then carried 104 fF of wiring against the 36 fF estimate, which cut the fine range at slow from 65 to 46 MHz, so the bank node MIM grew from 20 to 44 um a side and the pads and coarse bank were set again on the extracted core. The table compares the dco bench on the schematic before drawing (with the estimates, 20 um node MIM) with the extracted core of this release. Margins include the passive crossing at slow and fast (slow transistors with fast passives and the reverse, 1.2 V, 25 C).

| dco bench figure | typical, schematic | typical, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| lowest band (GHz), corner / crossing | 4.548 | 4.526 | 4.421 / 4.721 | 4.393 / 4.699 | 4.689 / 4.390 | 4.663 / 4.369 |
| highest band (GHz), corner / crossing | 5.480 | 5.438 | 5.396 / 5.640 | 5.338 / 5.590 | 5.574 / 5.413 | 5.539 / 5.352 |
| top margin over 5.12 GHz (%) | 7.02 | 6.21 | 5.39 | 4.25 | 5.72 | 4.53 |
| bottom margin under 4.88 GHz (%) | 6.80 | 7.24 | 3.25 | 3.71 | 3.91 | 4.45 |
| band step at code 16 (MHz) | 33.6 | 35.7 | 37.1 | 38.6 | 30.9 | 33.5 |
| fine range at code 16 (MHz) | 75.7 | 75.4 | 65.4 | 62.0 | 87.8 | 93.0 |
| worst band overlap (%) | 52.1 | 51.1 | 40.2 | 36.1 | 62.8 | 62.0 |
| fine / sub / prop step (MHz) | 2.29 / 0.144 / 0.204 | 2.36 / 0.147 / 0.201 | 1.97 / 0.124 / 0.178 | 1.94 / 0.122 / 0.163 | 2.57 / 0.161 / 0.237 | 2.89 / 0.181 / 0.244 |
| knee code / trim setting | 33.1 / 5 | 27.9 / 5 | 42.8 / 4 | 36.3 / 4 | 24.5 / 4 | 21.0 / 5 |

The rows that follow the DCO through the loop moved as the table below shows, from the clean-clone sign-off run of the release before the drawing (schematic core with estimates) to this release's (extracted core). The model's limit cycle and spur got worse because the mismatch seeds' carry errors roughly doubled on the extracted core (doc/attempts/limit_cycle.rst, section 5), and the random jitter followed, because its worse rest point is the worst carry. The model's random jitter also counts the dividers' and the clock buffer's noise in this release.

| row (worst over the corners) | schematic, previous release | extracted, this release |
|---|---|---|
| phase_noise (dBc/Hz) | -106.01 (typical) | -106.71 (fast) |
| random_jitter (ps rms, typical) | 0.404 | 1.017 |
| limit_cycle_jitter (ps pp) | 1.783 (fast) | 3.605 (fast) |
| spurs (dBc) | -38.88 (fast) | -33.79 (fast) |
| cold_start (us) | 23.99 (slow) | 23.99 (typical) |
| power (mW, typical) | 18.13 | 19.33 |
| correction_sign (ps) | 4.89 (slow) | 5.24 (slow) |
| model_agreement (%) | 5.19 (slow) | 8.17 (slow) |
| settle_hold (ps pp) | 0.592 (slow) | 1.375 (typical) |
| loop_pair_drift (ps) | -0.899 (slow) | +0.633 (fast) |

### 2.3 Logic flow

`flow/run.py` takes pll_ctrl from `rtl/` (read by Yosys through read_slang) through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2 to the routed and filled layout, on one core. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, and the script then times the final layout with the flow's extracted parasitics once for each corner with that corner's Liberty alone, under `flow/pll_ctrl.sdc` with its 5 % derate (early 0.95, late 1.05) on cells and nets. It prints the worse slack of the two corners and the detailed router's violation count, which are the rows logic_setup_slack, logic_hold_slack and logic_routing in the table above. `make flow` runs it alone, and signoff runs it as the bench flow.

The constraints time every input from its launch in pll_core. dec and dec_d leave their flops on the falling reference edge, amp_hi leaves the peak detector's comparator on the falling control edge, and div_rst is a half-cycle path into the restart flop on the falling reference edge. The Johnson state has no clock relation to clk and enters through two-flop synchronisers, so only its skew is bounded, by a window of 0.02 to 0.35 ns from the pins to the first flops, well below one 400 ps state. The codes must settle at the kit buffers within 6 ns, and the APB port keeps 30 % of the period on the bus side. The glue delays behind these budgets come from OpenSTA runs of the pll_core cells on the kit's slow and fast Liberty.

The flow's `make lvs` does not work as installed here (the platform names no LVS deck), so the routed logic has no LVS in this bench. Its only layout check is the detailed router's count.

In the last clean-clone sign-off run (the flow bench took 18.3 minutes on one core), both slacks were 0.04 ns, set by the window on the Johnson state; apart from it the worst setup path at slow has 0.74 ns (div_rst) and the worst hold path at fast 0.05 ns. The routed logic has 5204 standard cells without fill, against the architecture's estimate of about 2,000, and report_power gives it 4.38 mW at typical with the activity of the locked loop (dec and dec_d change about once a control clock, each state bit twice a reference period, the APB port and the trim idle, the rest propagated by OpenSTA); the clock tree and the flops' internal power are 3.4 mW of it.

The table gives the power at typical. The analog figure is the whole pll_core on transistors in the loop bench's ten-cycle runs (loop.power_mw in the results table) and the logic figure is the flow's estimate above; the budget is the architecture's.

| part | budget (mW) | figure (mW) | source |
|---|---|---|---|
| analog, pll_core | 17.4 | 19.3 | loop bench, ten-cycle runs, extracted DCO core, clean-clone sign-off run |
| logic, pll_ctrl | 2 | 4.4 | flow, report_power after routing |
| total | 19.4 | 23.7 | against the power row's 36 mW |

## 3. Running it

Two commands on a fresh machine, from a clone:

```
.ci/run        # installs the Python packages, then make test, which ends in the sign-off run
make lock      # the whole transistor loop at typical, outside CI, 2 to 3 hours on one core
```

`make test` builds the behavioural DCO (OpenVAF), the co-simulated logic (Icarus) and the DCO core's layout and extraction (KLayout, then `signoff extract` and `layout/merge_fingers.py`), runs the measurement, model, behavioural, RTL and co-simulation tests, and then `signoff run` on each configuration in `signoff/`. While designing, `make bench-NAME CORNER=typical` runs one bench (NAME is div2, div16, bbpd, bias, peakdet, clkbuf, dco, swing, pn, model, loop, logic or rtl). `make crossings` runs each block's shortest bench at the corner crossings, `make test-logic` and `make synth-logic` run the logic bench and a Yosys synthesis of pll_ctrl on their own, `make flow` the logic's OpenROAD flow, and `make plots` remakes the datasheet's plots from a sign-off run's data files (`RUN=build/signoff/hacpll` by default).

The project needs these tools of the machine: `signoff` (the project's sign-off; only its last line SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is on the pending list), ngspice 45 with d_cosim and OpenVAF's OSDI, Icarus Verilog 13, OpenVAF, KLayout 0.30 for the DCO core's layout, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy 2.4.6, matplotlib 3.10.0, pytest 8.3.4 and cocotb 2.1.0 (installed by `.ci/run`).

### 3.1 Run times

A clean-clone `.ci/run` of this release's benches took 82.4 minutes of wall time on an 8-core machine and 433.8 CPU-minutes in all (user and system time of every process it started, 26027 s, read by `/usr/bin/time`), and ended SIGNOFF PASS for hacpll-dco and SIGNOFF OPEN for hacpll, with every failed row on the pending list. A second clean-clone run, of the commit that carries these documents, gave the same figures in 90.7 minutes and 480.7 CPU-minutes, with the loop bench at 21.3 to 23.3 minutes a corner, as the machine carried its benches in another order. Every ngspice run of a command bench takes one of a pool of slots, one a core, shared by every bench and fault of the run (`hacpll/spice.py`), and signoff keeps half as many benches going as the machine has cores (`-j 4` here); the loop bench's runs are served first because they follow one another. The spec check took 4209 s and the four faults 538 s. The CPU time is still over the 200 CPU-minutes that CI aims at, and a 2-core machine would need about 220 minutes for it, over CI's 120. The attempts at the budget are in `doc/attempts/ci_cpu.rst`, and the row is open in `signoff/pending` (ci-cpu).

The table gives each bench's wall time per corner in the first run, from the first to the last file written in its run folder, and the CPU seconds that the bench printed for its own ngspice runs. The longest bench took 19.6 minutes of its 30.

| bench | typical (min) | slow (min) | fast (min) | CPU printed by the bench, typical / slow / fast |
|---|---|---|---|---|
| dco | 3.7 | 3.8 | 4.2 | not printed |
| swing | 19.6 | 18.6 | 19.2 | calibration 1116 / 1089 / 1128 s, swing curve 206 / 192 / 227 s, tank resistance sweep 82 s at typical |
| swing, 8 mismatch samples | 4.4 to 5.9 each | | | not printed |
| pn | 3.4 | 3.6 | 4.3 | not printed |
| model | 14.3 | 10.8 | 15.9 | DCO runs 1191 / 1242 / 1374 s, detector runs 114 / 124 / 110 s, model 101 / 89 / 82 s |
| loop | 19.0 | 18.0 | 19.5 | settled start 317 / 317 / 312 s, settling run 389 / 346 / 372 s, ten-cycle runs 602 and 601 / 565 and 552 / 642 and 649 s |
| peakdet | 3.1 | 6.5 | 6.6 | not printed; slow and fast include the crossing |
| div16, div2 | 2.8, 1.9 | 2.8, 1.5 | 2.8, 1.6 | not printed |
| bbpd, clkbuf, bias | 1.4, 0.2, 0.1 | 1.4, 0.2, 0.1 | 1.3, 0.3, 0.1 | not printed |
| flow | 14.9 | | | one core |
| logic, rtl | 0.5, under 0.1 | | | not printed |
| hacpll-dco: dco cover | spec check 2.1 minutes for the three corners | | | not printed |
| fault prop_unit_size (dco, with its rebuild) | 7.4 for the three corners | | | not printed |
| fault div16_stage_skip (div16) | 9.0 for the three corners | | | not printed |
| faults band_search_neighbour, logic_double_gain (logic) | 0.5, 0.5 | | | not printed |

## 4. Interfaces

### 4.1 pll_core ports

The level above takes the reference and the logic's lines and gives the clock and the logic's inputs.

| port | direction | meaning |
|---|---|---|
| ref_in | in | 156.25 MHz reference |
| en | in | bias enable |
| coarse_in[4:0], fine_in[31:0], sub_in[3:0], tail_in[5:0] | in | codes from the logic, buffered to dco_core |
| prop_en[3:0] | in | prop unit enables; prop[i] = dec and prop_en[i] |
| amp_target[2:0] | in | peak detector level, 0.45 V + 0.10 V x code differential peak |
| div_rst_req | in | divider restart request, released on the falling reference edge |
| clk_ctrl | out | 78.125 MHz control clock |
| dec, dec_d | out | decision (1 = fb late) and the previous decision, both changing on the falling reference edge; pll_ctrl registers them on the control clock before its adder |
| amp_hi | out | swing above the target level |
| state[7:0] | out | Johnson state of the divide-by-16 |
| ref, fb, outp, outn | out | the detector's buffered reference, feedback clock, tank nodes |
| clk_out | out | 5.0 GHz CMOS clock |

### 4.2 Registers

pll_ctrl holds its registers in an APB3 slave (`rtl/apb_regs.sv`, 32-bit words, pclk is the control clock, no wait states). A write to a read-only or unmapped word, or a read of an unmapped word, answers with pslverr. The reset values below are the product's; the co-simulation wrapper `rtl/pll_cosim.sv` takes the same values as parameters.

| address | word | bits | field | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | manual | 0 | 1 starts from the presets in the chosen gear, with no band search |
| | | 1 | start_gear | 0 | manual start gear, 0 acquisition, 1 tracking |
| | | 2 | trim_enable | 1 | run the amplitude trim before the band search |
| | | 3 | knee_enable | 1 | select amp_target at the plateau knee |
| | | 4 | lol_search | 1 | after loss of lock, search the band again |
| | | 8 | restart | 0 | write 1 to restart the sequencer (reads 0) |
| 0x04 | PRESET | 4:0, 13:8, 19:16, 29:24 | preset_coarse, preset_fine, preset_sub, preset_tail | 16, 16, 0, 32 | codes in reset and in a manual start |
| 0x08 | TRIM | 7:0 | start_wait | 80 | control clocks for bias and DCO start (1.02 us) |
| | | 15:8 | trim_step | 3 | control clocks a trim SAR trial (38.4 ns) |
| | | 18:16 | amp_target | 7 | swing level, 0.45 V + 0.10 V x code differential peak |
| 0x0C | SEARCH | 7:0 | count_len | 64 | control clocks a band-search count; the coarse trials count a quarter of it |
| | | 15:8 | count_gap | 2 | control clocks from a code change to its count |
| | | 21:16 | fine_offset | 0 | signed fine start offset from mid-scale after the search |
| 0x10 | GAIN | 7:0, 15:8 | ki_acq, ki_trk | 4, 1 | integral step a decision, 1/16 sub LSB |
| | | 23:16 | shift_preload | 38 | integral preload at the shift, 1/16 sub LSB |
| 0x14 | WINDOW | 8:0 | win_len | 128 | control clocks a lock window |
| | | 21:16 | run_limit | 40 | longest run of equal decisions in a window |
| | | 31:24 | acq_limit | 12 | windows in the acquisition gear without a shift, after which acq_timeout is set and calibration restarts from LOAD |
| 0x18 | LIMIT | 9:0 | sum_limit | 16 | window decision sum for lock |
| | | 25:16 | lol_limit | 64 | window decision sum that is loss of lock |
| 0x1C | SPAN | 7:0, 15:8 | span_acq, span_trk | 3, 2 | integral span a window, sub LSB, per gear |
| 0x20 | STATUS | 0 to 6 | locked, tracking, lol, no_band, trim_done, knee_found, search_busy | 0 | status; write 1 to bit 2 clears lol |
| | | 7 | stopped | 0 | with no_band, every search trial read zero, so the DCO or the divider has stopped |
| | | 11 | acq_timeout | 0 | the acquisition limit restarted calibration; write 1 to clear |
| | | 10:8, 14:12, 15 | target, phase, div_rst | | selected amp_target, sequencer phase, divider restart |
| 0x24 | CODES | 4:0, 13:8, 19:16, 23:20, 29:24 | coarse, fine, sub, prop_en, tail | | codes on the lines to dco_core (read only) |
| 0x28 | BAND | 4:0, 15:8 | band, residual | | band found and its last count residual (read only) |

The sequencer's phases are LOAD (0), WAIT (1), TRIM (2), SEARCH (3), RESTART (4), RUN (5) and HALT (6). HALT is entered when the band search finds no band; no_band is then set, the codes sit at mid-scale and the prop units are parked. The search finds no band when its count error stays at two or more, when its last fine step would run past code 0 or 32 (a target beyond the bank's end), and when every trial from the third coarse trial on reads zero error, which only a stopped DCO or divider can give because those trials lie one and two bands apart (at least 21.6 MHz) against a count of 9.8 MHz on a coarse trial and 2.4 MHz on a neighbour trial; stopped is then set as well. A loop that stays acq_limit windows in the acquisition gear without a shift sets acq_timeout and starts again from LOAD, so a loop that cannot lock is never left in acquisition unreported. The reset of 12 windows is above the model's worst healthy start, which shifts after window 8 with noise; a bench that shortens the windows scales the limit by 128 over its window length (96 at win_len 16).

## 5. Documents

`doc/design_review.rst` holds the review findings of the plan and what covers each; `doc/failures.rst` holds the design failures met on the way, with cause and fix.
