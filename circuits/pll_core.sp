* ============================================================================
* pll_core.sp   hacpll analog core with its standard-cell glue
* ============================================================================

.subckt pll_core ref_in clk_out en
+ coarse_in0 coarse_in1 coarse_in2 coarse_in3 coarse_in4
+ fine_in0 fine_in1 fine_in2 fine_in3 fine_in4 fine_in5 fine_in6 fine_in7 fine_in8 fine_in9 fine_in10 fine_in11 fine_in12 fine_in13 fine_in14 fine_in15
+ fine_in16 fine_in17 fine_in18 fine_in19 fine_in20 fine_in21 fine_in22 fine_in23 fine_in24 fine_in25 fine_in26 fine_in27 fine_in28 fine_in29 fine_in30 fine_in31
+ sub_in0 sub_in1 sub_in2 sub_in3 tail_in0 tail_in1 tail_in2 tail_in3 tail_in4 tail_in5
+ prop_en0 prop_en1 prop_en2 prop_en3 amp_target0 amp_target1 amp_target2 div_rst_req
+ clk_ctrl dec dec_d amp_hi state0 state1 state2 state3 state4 state5 state6 state7
+ ref fb outp outn vdd vss

* ----------------------------------------------------------------------------
* Reference buffers and control clock
* ----------------------------------------------------------------------------
* The detector's ref pin has a buffer of its own, loaded like fb, because a
* shared buffer that also clocked the glue put the loop's zero 10.7 to
* 22.6 ps late. The glue hangs on the second buffer.
xrefbuf  ref ref_in vdd vss sg13g2_buf_2
xgluebuf ref_glue ref_in vdd vss sg13g2_buf_2
xrefinv  refb ref_glue vdd vss sg13g2_inv_1
* ref divided by 2; reset by en so the control clock starts from a known phase
xctrlff  clk_ctrl clk_ctrl_n ref_glue clk_ctrl_n en vdd vss sg13g2_dfrbp_1

* ----------------------------------------------------------------------------
* Bias, tank and DCO
* ----------------------------------------------------------------------------
xbias    en ibias_dco ibias_div ibias_pd vdd vss bias
xcoil    outp outn vdd coil
xdco     outp outn ibias_dco
+ tail0 tail1 tail2 tail3 tail4 tail5
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ sub0 sub1 sub2 sub3 prop0 prop1 prop2 prop3 vdd vss dco_core

* ----------------------------------------------------------------------------
* Code line buffers
* ----------------------------------------------------------------------------
xbuf_coarse0   coarse0 coarse_in0 vdd vss sg13g2_buf_1
xbuf_coarse1   coarse1 coarse_in1 vdd vss sg13g2_buf_1
xbuf_coarse2   coarse2 coarse_in2 vdd vss sg13g2_buf_1
xbuf_coarse3   coarse3 coarse_in3 vdd vss sg13g2_buf_1
xbuf_coarse4   coarse4 coarse_in4 vdd vss sg13g2_buf_1

xbuf_tail0   tail0 tail_in0 vdd vss sg13g2_buf_1
xbuf_tail1   tail1 tail_in1 vdd vss sg13g2_buf_1
xbuf_tail2   tail2 tail_in2 vdd vss sg13g2_buf_1
xbuf_tail3   tail3 tail_in3 vdd vss sg13g2_buf_1
xbuf_tail4   tail4 tail_in4 vdd vss sg13g2_buf_1
xbuf_tail5   tail5 tail_in5 vdd vss sg13g2_buf_1

xbuf_sub0   sub0 sub_in0 vdd vss sg13g2_buf_1
xbuf_sub1   sub1 sub_in1 vdd vss sg13g2_buf_1
xbuf_sub2   sub2 sub_in2 vdd vss sg13g2_buf_1
xbuf_sub3   sub3 sub_in3 vdd vss sg13g2_buf_1

xbuf_fine0   fine0 fine_in0 vdd vss sg13g2_buf_1
xbuf_fine1   fine1 fine_in1 vdd vss sg13g2_buf_1
xbuf_fine2   fine2 fine_in2 vdd vss sg13g2_buf_1
xbuf_fine3   fine3 fine_in3 vdd vss sg13g2_buf_1
xbuf_fine4   fine4 fine_in4 vdd vss sg13g2_buf_1
xbuf_fine5   fine5 fine_in5 vdd vss sg13g2_buf_1
xbuf_fine6   fine6 fine_in6 vdd vss sg13g2_buf_1
xbuf_fine7   fine7 fine_in7 vdd vss sg13g2_buf_1
xbuf_fine8   fine8 fine_in8 vdd vss sg13g2_buf_1
xbuf_fine9   fine9 fine_in9 vdd vss sg13g2_buf_1
xbuf_fine10  fine10 fine_in10 vdd vss sg13g2_buf_1
xbuf_fine11  fine11 fine_in11 vdd vss sg13g2_buf_1
xbuf_fine12  fine12 fine_in12 vdd vss sg13g2_buf_1
xbuf_fine13  fine13 fine_in13 vdd vss sg13g2_buf_1
xbuf_fine14  fine14 fine_in14 vdd vss sg13g2_buf_1
xbuf_fine15  fine15 fine_in15 vdd vss sg13g2_buf_1
xbuf_fine16  fine16 fine_in16 vdd vss sg13g2_buf_1
xbuf_fine17  fine17 fine_in17 vdd vss sg13g2_buf_1
xbuf_fine18  fine18 fine_in18 vdd vss sg13g2_buf_1
xbuf_fine19  fine19 fine_in19 vdd vss sg13g2_buf_1
xbuf_fine20  fine20 fine_in20 vdd vss sg13g2_buf_1
xbuf_fine21  fine21 fine_in21 vdd vss sg13g2_buf_1
xbuf_fine22  fine22 fine_in22 vdd vss sg13g2_buf_1
xbuf_fine23  fine23 fine_in23 vdd vss sg13g2_buf_1
xbuf_fine24  fine24 fine_in24 vdd vss sg13g2_buf_1
xbuf_fine25  fine25 fine_in25 vdd vss sg13g2_buf_1
xbuf_fine26  fine26 fine_in26 vdd vss sg13g2_buf_1
xbuf_fine27  fine27 fine_in27 vdd vss sg13g2_buf_1
xbuf_fine28  fine28 fine_in28 vdd vss sg13g2_buf_1
xbuf_fine29  fine29 fine_in29 vdd vss sg13g2_buf_1
xbuf_fine30  fine30 fine_in30 vdd vss sg13g2_buf_1
xbuf_fine31  fine31 fine_in31 vdd vss sg13g2_buf_1

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------
* dec drives the units directly; a disabled unit is parked in its slow state
xprop0   prop0 dec prop_en0 vdd vss sg13g2_and2_1
xprop1   prop1 dec prop_en1 vdd vss sg13g2_and2_1
xprop2   prop2 dec prop_en2 vdd vss sg13g2_and2_1
xprop3   prop3 dec prop_en3 vdd vss sg13g2_and2_1
* dec_d is the previous decision, so the logic gets two per control clock
xdecdff  dec_d dec_d_n refb dec en vdd vss sg13g2_dfrbp_1
xbbpd    ref fb fbb dec decb vdd vss bbpd

* ----------------------------------------------------------------------------
* Dividers
* ----------------------------------------------------------------------------
* Restart on the falling reference edge: fb's first rise follows 8 edges of
* the 2.5 GHz clock, half a reference period, so it lands just after the next
* rising edge.
xrstff   div_rst div_rst_n refb div_rst_req en vdd vss sg13g2_dfrbp_1
xdiv2    outp outn div_rst ibias_div d2p d2n vdd vss div2_cml
xdiv16   d2p d2n div_rst fb fbb state0 state1 state2 state3 state4 state5 state6 state7 vdd vss div16_tspc

* ----------------------------------------------------------------------------
* Amplitude detector and output buffer
* ----------------------------------------------------------------------------
xbuf_target0 target0 amp_target0 vdd vss sg13g2_buf_1
xbuf_target1 target1 amp_target1 vdd vss sg13g2_buf_1
xbuf_target2 target2 amp_target2 vdd vss sg13g2_buf_1
* The comparator decides on the falling control edge, so amp_hi has settled
* half a control period before the logic samples it on the rising edge.
xpeak    outp outn target0 target1 target2 clk_ctrl_n ibias_pd amp_hi vdd vss peakdet
xclkbuf  outp outn clk_out vdd vss clkbuf

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* logic inputs: synchroniser pin and route to the synthesised block
cw_clk_ctrl  clk_ctrl  vss 6f
cw_dec       dec       vss 6f
cw_dec_d     dec_d     vss 6f
cw_amp_hi    amp_hi    vss 6f
cw_state0    state0    vss 6f
cw_state1    state1    vss 6f
cw_state2    state2    vss 6f
cw_state3    state3    vss 6f
cw_state4    state4    vss 6f
cw_state5    state5    vss 6f
cw_state6    state6    vss 6f
cw_state7    state7    vss 6f
cw_ref       ref       vss 4f
cw_ref_glue  ref_glue  vss 10f
cw_fb        fb        vss 4f
cw_fbb       fbb       vss 4f
.ends pll_core
