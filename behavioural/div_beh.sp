* ============================================================================
* div_beh.sp   behavioural CML and TSPC dividers
* ============================================================================
* Every XSPICE delay is set here because each defaults to 1 ns, and d_dff adds
* its rise or fall delay to clk_delay. A delay parameter runs from input
* crossing to output crossing at half swing, so each flop takes what is left
* after the 1 ps bridge, its own 1 ps rise or fall and half the output edge.
*
* A bridge that reads an analog node sees an edge only at the next time
* point. Each subcircuit therefore drives a spare dac_bridge from a copy of
* its output delayed to 0.1 ps past the output crossing, because a dac_bridge
* places a time point at every input event. A reader of outp/outn or fb then
* sees the crossing 0.1 ps late instead of up to one step late.

* ----------------------------------------------------------------------------
* Divide by 2, ports of div2_cml
* ----------------------------------------------------------------------------
.subckt div2_beh inp inn rst ibias outp outn vdd vss
+ params: delay=30p edge=30p swing=0.4

* input crossing and reset
Aclock [%vd(inp inn)] [clock] crossing
Areset [%vd(rst half)] [reset] crossing
.model crossing adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
Rhalf_high vdd  half 1e9
Rhalf_low  half vss  1e9

* toggle
Atoggle q_n clock NULL reset q q_n toggle
.model toggle d_dff clk_delay={delay - 2p - edge/2} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* CML output
Aout [q q_n] [level_p level_n] level
.model level dac_bridge out_low=0 out_high=1 t_rise={edge} t_fall={edge}
Boutp outp vss V = v(vdd, vss) - {swing} * (1 - v(level_p))
Boutn outn vss V = v(vdd, vss) - {swing} * (1 - v(level_n))

* crossing marker
Amark q mark marker
.model marker d_buffer rise_delay={edge/2 + 0.1p} fall_delay={edge/2 + 0.1p}
Amark_out [mark] [mark_level] level

* unused bias input
Ribias ibias vss 1e9

.ends div2_beh

* ----------------------------------------------------------------------------
* Divide by 16, ports of div16_tspc
* ----------------------------------------------------------------------------
.subckt div16_beh inp inn rst fb fbb state0 state1 state2 state3 state4 state5 state6 state7 vdd vss
+ params: fb_delay=60p state_delay=60p edge=30p

* input crossing and reset
Aclock [%vd(inp inn)] [clock] crossing
Areset [%vd(rst half)] [reset] crossing
.model crossing adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
Rhalf_high vdd  half 1e9
Rhalf_low  half vss  1e9

* Johnson counter, fb from a copy of stage 7
Astage0 q7_n clock NULL reset q0 q0_n stage
Astage1 q0 clock NULL reset q1 q1_n stage
Astage2 q1 clock NULL reset q2 q2_n stage
Astage3 q2 clock NULL reset q3 q3_n stage
Astage4 q3 clock NULL reset q4 q4_n stage
Astage5 q4 clock NULL reset q5 q5_n stage
Astage6 q5 clock NULL reset q6 q6_n stage
Astage7 q6 clock NULL reset q7 q7_n stage
Afeedback q6 clock NULL reset qfb qfb_n feedback
.model stage    d_dff clk_delay={state_delay - 2p - edge/2} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model feedback d_dff clk_delay={fb_delay - 2p - edge/2} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* CMOS outputs
Aout [q0 q1 q2 q3 q4 q5 q6 q7 qfb qfb_n] [level0 level1 level2 level3 level4 level5 level6 level7 level_fb level_fbb] level
.model level dac_bridge out_low=0 out_high=1 t_rise={edge} t_fall={edge}
Bstate0 state0 vss V = v(level0) * v(vdd, vss)
Bstate1 state1 vss V = v(level1) * v(vdd, vss)
Bstate2 state2 vss V = v(level2) * v(vdd, vss)
Bstate3 state3 vss V = v(level3) * v(vdd, vss)
Bstate4 state4 vss V = v(level4) * v(vdd, vss)
Bstate5 state5 vss V = v(level5) * v(vdd, vss)
Bstate6 state6 vss V = v(level6) * v(vdd, vss)
Bstate7 state7 vss V = v(level7) * v(vdd, vss)
Bfb  fb  vss V = v(level_fb) * v(vdd, vss)
Bfbb fbb vss V = v(level_fbb) * v(vdd, vss)

* crossing marker
Amark qfb mark marker
.model marker d_buffer rise_delay={edge/2 + 0.1p} fall_delay={edge/2 + 0.1p}
Amark_out [mark] [mark_level] level

.ends div16_beh

* ----------------------------------------------------------------------------
* Divide by 32, inputs of div2_cml and outputs of div16_tspc
* ----------------------------------------------------------------------------
* div32_count leaves the Johnson state digital, for a deck whose logic reads
* it directly; every analog state edge costs the transient several points.
.subckt div32_count inp inn rst fb fbb q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
+ params: div2_delay=30p fb_delay=60p state_delay=60p edge=30p

* input crossing and reset
Aclock [%vd(inp inn)] [clock] crossing
Areset [%vd(rst half)] [reset] crossing
.model crossing adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
Rhalf_high vdd  half 1e9
Rhalf_low  half vss  1e9

* divide by 2, kept digital
Atoggle half_n clock NULL reset half_clock half_n toggle
.model toggle d_dff clk_delay={div2_delay - 2p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* Johnson counter, fb from a copy of stage 7
Astage0 q7_n half_clock NULL reset q0 q0_n stage
Astage1 q0 half_clock NULL reset q1 q1_n stage
Astage2 q1 half_clock NULL reset q2 q2_n stage
Astage3 q2 half_clock NULL reset q3 q3_n stage
Astage4 q3 half_clock NULL reset q4 q4_n stage
Astage5 q4 half_clock NULL reset q5 q5_n stage
Astage6 q5 half_clock NULL reset q6 q6_n stage
Astage7 q6 half_clock NULL reset q7 q7_n stage
Afeedback q6 half_clock NULL reset qfb qfb_n feedback
.model stage    d_dff clk_delay={state_delay - 1p - edge/2} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model feedback d_dff clk_delay={fb_delay - 1p - edge/2} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* CMOS fb outputs
Aout [qfb qfb_n] [level_fb level_fbb] level
.model level dac_bridge out_low=0 out_high=1 t_rise={edge} t_fall={edge}
Bfb  fb  vss V = v(level_fb) * v(vdd, vss)
Bfbb fbb vss V = v(level_fbb) * v(vdd, vss)

* crossing marker
Amark qfb mark marker
.model marker d_buffer rise_delay={edge/2 + 0.1p} fall_delay={edge/2 + 0.1p}
Amark_out [mark] [mark_level] level

.ends div32_count

* div32_beh, the same with CMOS state outputs
.subckt div32_beh inp inn rst fb fbb state0 state1 state2 state3 state4 state5 state6 state7 vdd vss
+ params: div2_delay=30p fb_delay=60p state_delay=60p edge=30p

Xcount inp inn rst fb fbb q0 q1 q2 q3 q4 q5 q6 q7 vdd vss div32_count
+ div2_delay={div2_delay} fb_delay={fb_delay} state_delay={state_delay} edge={edge}

Aout [q0 q1 q2 q3 q4 q5 q6 q7] [level0 level1 level2 level3 level4 level5 level6 level7] level
.model level dac_bridge out_low=0 out_high=1 t_rise={edge} t_fall={edge}
Bstate0 state0 vss V = v(level0) * v(vdd, vss)
Bstate1 state1 vss V = v(level1) * v(vdd, vss)
Bstate2 state2 vss V = v(level2) * v(vdd, vss)
Bstate3 state3 vss V = v(level3) * v(vdd, vss)
Bstate4 state4 vss V = v(level4) * v(vdd, vss)
Bstate5 state5 vss V = v(level5) * v(vdd, vss)
Bstate6 state6 vss V = v(level6) * v(vdd, vss)
Bstate7 state7 vss V = v(level7) * v(vdd, vss)

.ends div32_beh
