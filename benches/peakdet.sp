peakdet trip levels through the comparator, power and input load

* ============================================================================
* peakdet.sp   amplitude detector trips, decisions and input load
* ============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include sg13g2_stdcell.spice
.include ../circuits/peakdet.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vpd    vdd_pd  0 {vdd}
Vlogic vdd_log 0 {vdd}
Iref   vdd_log ibias 20u

* junction temperature, read back by the control section
Btemp  temp_mark 0 V = temper

* ----------------------------------------------------------------------------
* Reference and control clock, as in pll_core
* ----------------------------------------------------------------------------
* The comparator is clocked by the control flop's Q_N, so it decides on the
* falling control edge, and a kit flop on the rising edge samples amp_hi as
* the logic's input flop does. en releases the flop before the first
* reference edge, so the control clock rises on the odd reference edges.
Vref     ref_src 0 PULSE(0 {vdd} 3.2n 30p 30p 3.17n 6.4n)
Rref     ref_src ref_in 50
Ven      en_src  0 PWL(0 0 1n 0 1.03n {vdd})
Xben     en en_src vdd_log 0 sg13g2_buf_1
Xgluebuf ref_glue ref_in vdd_log 0 sg13g2_buf_2
Xrefinv  refb ref_glue vdd_log 0 sg13g2_inv_1
Xctrlff  clk_ctrl clk_ctrl_n ref_glue clk_ctrl_n en vdd_log 0 sg13g2_dfrbp_1
cw_glue  ref_glue 0 10f
cw_refb  refb     0 2f
cw_ctrl  clk_ctrl 0 6f

* ----------------------------------------------------------------------------
* Tank stand-in
* ----------------------------------------------------------------------------
* v(swing) is the differential peak swing, level times factor, on the tank's
* common mode (the centre tap is at vdd), through 100 ohm a side. Every
* change lands 0.5 ns after a rising control edge, as the logic's codes do.
* Each code holds one clock at 0.90 (even codes) or 1.10 (odd codes) of its
* level while the tap settles, then steps through 0.95 to 1.05 of the level
* in 1 % steps a clock, upward on even codes and downward on odd ones, so
* the comparator meets each trip from both sides. The first step is judged
* 1.5 clocks after the code change, as at the shortest trim step. A trip
* outside the steps reads no trip or one beyond 5 %.
Vlevel level 0 PWL(
+ 0.00n 0.450 182.90n 0.450 182.93n 0.550 336.50n 0.550 336.53n 0.650 490.10n 0.650
+ 490.13n 0.750 643.70n 0.750 643.73n 0.850 797.30n 0.850 797.33n 0.950 950.90n 0.950
+ 950.93n 1.050 1104.50n 1.050 1104.53n 1.150
+ )
Vfactor factor 0 PWL(
+ 0.00n 0.900 42.10n 0.900 42.13n 0.950 54.90n 0.950 54.93n 0.960 67.70n 0.960
+ 67.73n 0.970 80.50n 0.970 80.53n 0.980 93.30n 0.980 93.33n 0.990 106.10n 0.990
+ 106.13n 1.000 118.90n 1.000 118.93n 1.010 131.70n 1.010 131.73n 1.020 144.50n 1.020
+ 144.53n 1.030 157.30n 1.030 157.33n 1.040 170.10n 1.040 170.13n 1.050 182.90n 1.050
+ 182.93n 1.100 195.70n 1.100 195.73n 1.050 208.50n 1.050 208.53n 1.040 221.30n 1.040
+ 221.33n 1.030 234.10n 1.030 234.13n 1.020 246.90n 1.020 246.93n 1.010 259.70n 1.010
+ 259.73n 1.000 272.50n 1.000 272.53n 0.990 285.30n 0.990 285.33n 0.980 298.10n 0.980
+ 298.13n 0.970 310.90n 0.970 310.93n 0.960 323.70n 0.960 323.73n 0.950 336.50n 0.950
+ 336.53n 0.900 349.30n 0.900 349.33n 0.950 362.10n 0.950 362.13n 0.960 374.90n 0.960
+ 374.93n 0.970 387.70n 0.970 387.73n 0.980 400.50n 0.980 400.53n 0.990 413.30n 0.990
+ 413.33n 1.000 426.10n 1.000 426.13n 1.010 438.90n 1.010 438.93n 1.020 451.70n 1.020
+ 451.73n 1.030 464.50n 1.030 464.53n 1.040 477.30n 1.040 477.33n 1.050 490.10n 1.050
+ 490.13n 1.100 502.90n 1.100 502.93n 1.050 515.70n 1.050 515.73n 1.040 528.50n 1.040
+ 528.53n 1.030 541.30n 1.030 541.33n 1.020 554.10n 1.020 554.13n 1.010 566.90n 1.010
+ 566.93n 1.000 579.70n 1.000 579.73n 0.990 592.50n 0.990 592.53n 0.980 605.30n 0.980
+ 605.33n 0.970 618.10n 0.970 618.13n 0.960 630.90n 0.960 630.93n 0.950 643.70n 0.950
+ 643.73n 0.900 656.50n 0.900 656.53n 0.950 669.30n 0.950 669.33n 0.960 682.10n 0.960
+ 682.13n 0.970 694.90n 0.970 694.93n 0.980 707.70n 0.980 707.73n 0.990 720.50n 0.990
+ 720.53n 1.000 733.30n 1.000 733.33n 1.010 746.10n 1.010 746.13n 1.020 758.90n 1.020
+ 758.93n 1.030 771.70n 1.030 771.73n 1.040 784.50n 1.040 784.53n 1.050 797.30n 1.050
+ 797.33n 1.100 810.10n 1.100 810.13n 1.050 822.90n 1.050 822.93n 1.040 835.70n 1.040
+ 835.73n 1.030 848.50n 1.030 848.53n 1.020 861.30n 1.020 861.33n 1.010 874.10n 1.010
+ 874.13n 1.000 886.90n 1.000 886.93n 0.990 899.70n 0.990 899.73n 0.980 912.50n 0.980
+ 912.53n 0.970 925.30n 0.970 925.33n 0.960 938.10n 0.960 938.13n 0.950 950.90n 0.950
+ 950.93n 0.900 963.70n 0.900 963.73n 0.950 976.50n 0.950 976.53n 0.960 989.30n 0.960
+ 989.33n 0.970 1002.10n 0.970 1002.13n 0.980 1014.90n 0.980 1014.93n 0.990 1027.70n 0.990
+ 1027.73n 1.000 1040.50n 1.000 1040.53n 1.010 1053.30n 1.010 1053.33n 1.020 1066.10n 1.020
+ 1066.13n 1.030 1078.90n 1.030 1078.93n 1.040 1091.70n 1.040 1091.73n 1.050 1104.50n 1.050
+ 1104.53n 1.100 1117.30n 1.100 1117.33n 1.050 1130.10n 1.050 1130.13n 1.040 1142.90n 1.040
+ 1142.93n 1.030 1155.70n 1.030 1155.73n 1.020 1168.50n 1.020 1168.53n 1.010 1181.30n 1.010
+ 1181.33n 1.000 1194.10n 1.000 1194.13n 0.990 1206.90n 0.990 1206.93n 0.980 1219.70n 0.980
+ 1219.73n 0.970 1232.50n 0.970 1232.53n 0.960 1245.30n 0.960 1245.33n 0.950
+ )
Bswing swing 0 V = v(level)*v(factor)

Bsrc_p tank_p 0 V = {vdd} + 0.5*v(swing)*sin(2*pi*5e9*time)
Bsrc_n tank_n 0 V = {vdd} - 0.5*v(swing)*sin(2*pi*5e9*time)
Rtank_p tank_p sense_p 100
Rtank_n tank_n sense_n 100
Vin_p  sense_p inp 0
Vin_n  sense_n inn 0

* quadrature and in-phase input current, for the input load
Bquad  quad  0 V = i(Vin_p)*cos(2*pi*5e9*time)
Bphase phase 0 V = i(Vin_p)*sin(2*pi*5e9*time)

* ----------------------------------------------------------------------------
* Code lines
* ----------------------------------------------------------------------------
Vt0 t0_src 0 PWL(
+ 0.00n 0 182.90n 0 182.93n {vdd} 336.50n {vdd} 336.53n 0 490.10n 0
+ 490.13n {vdd} 643.70n {vdd} 643.73n 0 797.30n 0 797.33n {vdd} 950.90n {vdd}
+ 950.93n 0 1104.50n 0 1104.53n {vdd}
+ )
Vt1 t1_src 0 PWL(
+ 0.00n 0 336.50n 0 336.53n {vdd} 643.70n {vdd} 643.73n 0 950.90n 0
+ 950.93n {vdd}
+ )
Vt2 t2_src 0 PWL(
+ 0.00n 0 643.70n 0 643.73n {vdd}
+ )
Xbt0   target0 t0_src vdd_log 0 sg13g2_buf_1
Xbt1   target1 t1_src vdd_log 0 sg13g2_buf_1
Xbt2   target2 t2_src vdd_log 0 sg13g2_buf_1
cw_t0  target0 0 5f
cw_t1  target1 0 5f
cw_t2  target2 0 5f

Xdut   inp inn target0 target1 target2 clk_ctrl_n ibias amp_hi vdd_pd 0 peakdet

* ----------------------------------------------------------------------------
* Load, the logic's input flop
* ----------------------------------------------------------------------------
Xff    amp_q amp_qn clk_ctrl amp_hi en vdd_log 0 sg13g2_dfrbp_1
cw_amp amp_hi 0 6f

* The detector settles in a few ns and averages the carrier, so 12.5 points
* a cycle read the same hold levels as 25 to within 0.05 mV.
.options method=trap
.tran 16p 1261.10n 0 16p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_ctrl) v(amp_q) v(swing) v(level) v(vdd_pd) v(temp_mark) i(Vpd) v(quad) v(phase)
run

* ----------------------------------------------------------------------------
* Decisions, for the trip measure
* ----------------------------------------------------------------------------
wrdata trip_corner.txt v(clk_ctrl) v(amp_q) v(swing) v(level) v(vdd_pd) v(temp_mark)

* ----------------------------------------------------------------------------
* Power and input load
* ----------------------------------------------------------------------------
* The load is read on code 5 at 1.10 of its level, the product's setting at
* typical, over the clock that holds it.
meas tran v_sup  avg v(vdd_pd)  from=10n    to=1255n
meas tran i_pd   avg i(Vpd)     from=10n    to=1255n
meas tran i_quad avg v(quad)    from=800n   to=810n
meas tran i_real avg v(phase)   from=800n   to=810n
meas tran s_load avg v(swing)   from=800n   to=810n
let power_mw = -i_pd*v_sup*1e3
let cin_ff   = 4*i_quad/(s_load*2*pi*5e9)*1e15
let rin_kohm = s_load/(4*i_real)/1e3
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

* ----------------------------------------------------------------------------
* Crossing of supply and temperature
* ----------------------------------------------------------------------------
* A corner at the hot end is rerun at -40 C, and one at the cold end with
* high supply at 125 C, both at 1.14 V on the corner's own process: the
* slow corner gives ss at 1.14 V and -40 C, the fast corner ff at 1.14 V and
* 125 C. The typical corner has no crossing.
* The choice is kept in a shell variable, because the rerun makes a new
* plot in which the first run's vectors are gone.
let temp_now = v(temp_mark)[0]
set cross = 0
if temp_now gt 100
  set cross = -40
end
if temp_now lt -20
  if v_sup gt 1.23
    set cross = 125
  end
end
if $cross ne 0
  alterparam vdd=1.14
  reset
  option temp=$cross
  run
  if $cross lt 0
    wrdata trip_cold.txt v(clk_ctrl) v(amp_q) v(swing) v(level) v(vdd_pd) v(temp_mark)
  else
    wrdata trip_hot_low.txt v(clk_ctrl) v(amp_q) v(swing) v(level) v(vdd_pd) v(temp_mark)
  end
end
.endc

.end
