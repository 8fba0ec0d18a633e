pll_cosim d_cosim smoke test

* ----------------------------------------------------------------------------
* pll_cosim_smoke.cir
* Co-simulated control logic presets and integral direction
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 78.125 MHz control clock from a digital oscillator
aclock 0 clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[78.125meg 78.125meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* Reset releases at 100 ns. dec is held at 1 and dec_d at 0, so the decision
* pairs cancel and the integral holds its preset until dec_d also rises at
* 600 ns.
vrst   rst_n  0 pwl(0 0 100n 0 100.05n 1.2)
vdec   dec    0 1.2
vdecd  dec_d  0 pwl(0 0 600n 0 600.05n 1.2)
vamp   amp_hi 0 0
vstate state  0 0

ain [rst_n dec dec_d amp_hi state] [rst_n_d dec_dd dec_d_d amp_hi_d state_d] adc
.model adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
* Port lists run from the MSB of each vector down to bit 0.
adut [state_d state_d state_d state_d state_d state_d state_d state_d
+ amp_hi_d dec_d_d dec_dd rst_n_d clk_d]
+ [slip_d lol_d trim_done_d tracking_d locked_d div_rst_d
+ target2_d target1_d target0_d prop_en3_d prop_en2_d prop_en1_d prop_en0_d tail5_d tail4_d tail3_d
+ tail2_d tail1_d tail0_d sub3_d sub2_d sub1_d sub0_d fine31_d fine30_d fine29_d
+ fine28_d fine27_d fine26_d fine25_d fine24_d fine23_d fine22_d fine21_d fine20_d fine19_d
+ fine18_d fine17_d fine16_d fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d
+ fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d coarse4_d
+ coarse3_d coarse2_d coarse1_d coarse0_d]
+ pll
.model pll d_cosim simulation="ivlng" sim_args=["pll_cosim_smoke.vvp"] delay=10p

aout [coarse0_d coarse1_d coarse2_d coarse3_d coarse4_d
+ fine0_d fine1_d fine2_d fine3_d fine4_d fine5_d fine6_d fine7_d fine8_d fine9_d
+ fine10_d fine11_d fine12_d fine13_d fine14_d fine15_d fine16_d fine17_d fine18_d fine19_d
+ fine20_d fine21_d fine22_d fine23_d fine24_d fine25_d fine26_d fine27_d fine28_d fine29_d
+ fine30_d fine31_d sub0_d sub1_d sub2_d sub3_d tail0_d tail1_d tail2_d tail3_d
+ tail4_d tail5_d prop_en0_d prop_en1_d prop_en2_d prop_en3_d target0_d target1_d target2_d div_rst_d
+ locked_d tracking_d trim_done_d lol_d slip_d]
+ [coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19
+ fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29
+ fine30 fine31 sub0 sub1 sub2 sub3 tail0 tail1 tail2 tail3
+ tail4 tail5 prop_en0 prop_en1 prop_en2 prop_en3 target0 target1 target2 div_rst
+ locked tracking trim_done lol slip]
+ dac
.model dac dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p

.control
set num_threads=1
tran 0.1n 1.2u

let coarse_code = (v(coarse0) + 2*v(coarse1) + 4*v(coarse2) + 8*v(coarse3) + 16*v(coarse4))/1.2
let fine_count = (v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5))/1.2
let fine_count = fine_count + (v(fine6) + v(fine7) + v(fine8) + v(fine9) + v(fine10) + v(fine11))/1.2
let fine_count = fine_count + (v(fine12) + v(fine13) + v(fine14) + v(fine15) + v(fine16) + v(fine17))/1.2
let fine_count = fine_count + (v(fine18) + v(fine19) + v(fine20) + v(fine21) + v(fine22) + v(fine23))/1.2
let fine_count = fine_count + (v(fine24) + v(fine25) + v(fine26) + v(fine27) + v(fine28) + v(fine29))/1.2
let fine_count = fine_count + (v(fine30) + v(fine31))/1.2
let sub_code = (v(sub0) + 2*v(sub1) + 4*v(sub2) + 8*v(sub3))/1.2
let tail_code = (v(tail0) + 2*v(tail1) + 4*v(tail2) + 8*v(tail3) + 16*v(tail4) + 32*v(tail5))/1.2
let prop_code = (v(prop_en0) + 2*v(prop_en1) + 4*v(prop_en2) + 8*v(prop_en3))/1.2
let target_code = (v(target0) + 2*v(target1) + 4*v(target2))/1.2

meas tran div_rst_reset    find v(div_rst)  at=50n
meas tran coarse_preset    find coarse_code at=500n
meas tran fine_preset      find fine_count  at=500n
meas tran sub_preset       find sub_code    at=500n
meas tran tail_preset      find tail_code   at=500n
meas tran prop_en_preset   find prop_code   at=500n
meas tran target_preset    find target_code at=500n
meas tran div_rst_run      find v(div_rst)  at=500n
meas tran tracking_run     find v(tracking) at=500n
meas tran fine_end         find fine_count  at=1.15u
meas tran sub_end          find sub_code    at=1.15u

echo "div_rst_reset = $&div_rst_reset"
echo "coarse_preset = $&coarse_preset"
echo "fine_preset = $&fine_preset"
echo "sub_preset = $&sub_preset"
echo "tail_preset = $&tail_preset"
echo "prop_en_preset = $&prop_en_preset"
echo "target_preset = $&target_preset"
echo "div_rst_run = $&div_rst_run"
echo "tracking_run = $&tracking_run"
echo "fine_end = $&fine_end"
echo "sub_end = $&sub_end"
.endc

.end
