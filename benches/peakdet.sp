peakdet trip levels, decisions, power and input load

* ============================================================================
* peakdet.sp   amplitude detector trip levels and decisions
* ============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/peakdet.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vpd    vdd_pd  0 {vdd}
Vlogic vdd_log 0 {vdd}

* ----------------------------------------------------------------------------
* Tank stand-in
* ----------------------------------------------------------------------------
* v(swing) is the differential peak swing in volts, on the tank's common
* mode (the centre tap is at vdd), through 100 ohm a side. Each code k holds
* for three control clocks from 0.3 ns after a rising edge: two at 0.96 of
* its level, one at 1.04.
.param lv0=0.45 lv1=0.55 lv2=0.65 lv3=0.75 lv4=0.85 lv5=0.95 lv6=1.05 lv7=1.15

Vswing swing 0 PWL(
+ 0.00n {lv0*0.96} 32.27n {lv0*0.96}
+ 32.30n {lv0*1.04} 45.07n {lv0*1.04}
+ 45.10n {lv1*0.96} 70.67n {lv1*0.96}
+ 70.70n {lv1*1.04} 83.47n {lv1*1.04}
+ 83.50n {lv2*0.96} 109.07n {lv2*0.96}
+ 109.10n {lv2*1.04} 121.87n {lv2*1.04}
+ 121.90n {lv3*0.96} 147.47n {lv3*0.96}
+ 147.50n {lv3*1.04} 160.27n {lv3*1.04}
+ 160.30n {lv4*0.96} 185.87n {lv4*0.96}
+ 185.90n {lv4*1.04} 198.67n {lv4*1.04}
+ 198.70n {lv5*0.96} 224.27n {lv5*0.96}
+ 224.30n {lv5*1.04} 237.07n {lv5*1.04}
+ 237.10n {lv6*0.96} 262.67n {lv6*0.96}
+ 262.70n {lv6*1.04} 275.47n {lv6*1.04}
+ 275.50n {lv7*0.96} 301.07n {lv7*0.96}
+ 301.10n {lv7*1.04} 320.10n {lv7*1.04}
+ )

Bsrc_p tank_p 0 V = {vdd} + 0.5*v(swing)*sin(2*pi*5e9*time)
Bsrc_n tank_n 0 V = {vdd} - 0.5*v(swing)*sin(2*pi*5e9*time)
Rtank_p tank_p sense_p 100
Rtank_n tank_n sense_n 100
Vin_p  sense_p inp 0
Vin_n  sense_n inn 0

* quadrature current, for the input capacitance
Bquad  quad 0 V = i(Vin_p)*cos(2*pi*5e9*time)

* ----------------------------------------------------------------------------
* Control clock and code lines
* ----------------------------------------------------------------------------
Vclk   clk_src 0 PULSE(0 {vdd} 6.4n 30p 30p 6.37n 12.8n)
Vt0    t0_src  0 PULSE(0 {vdd} 45.1n 30p 30p 38.37n 76.8n)
Vt1    t1_src  0 PULSE(0 {vdd} 83.5n 30p 30p 76.77n 153.6n)
Vt2    t2_src  0 PULSE(0 {vdd} 160.3n 30p 30p 153.57n 307.2n)
Xbclk  clk clk_src vdd_log 0 sg13g2_buf_2
Xbt0   target0 t0_src vdd_log 0 sg13g2_buf_1
Xbt1   target1 t1_src vdd_log 0 sg13g2_buf_1
Xbt2   target2 t2_src vdd_log 0 sg13g2_buf_1
cw_clk clk     0 5f
cw_t0  target0 0 5f
cw_t1  target1 0 5f
cw_t2  target2 0 5f

Iref   vdd_log ibias 20u

Xdut   inp inn target0 target1 target2 clk ibias amp_hi vdd_pd 0 peakdet

* ----------------------------------------------------------------------------
* Load, the control logic's flop
* ----------------------------------------------------------------------------
Xff    amp_q amp_qn clk amp_hi vdd_log vdd_log 0 sg13g2_dfrbp_1
cw_amp amp_hi 0 5f

* The detector settles in a few ns and averages the carrier, so 12.5 points
* a cycle read the same hold levels as 25 to within 0.05 mV.
.options method=trap
.tran 16p 320.1n 0 16p

.control
set num_threads=1
run

let tclk = 12.8e-9
let t0   = 6.4e-9
let diff = v(xdut.pk) - v(xdut.rep)
meas tran v_sup avg v(vdd_pd) from=19.2n to=313.6n

* ----------------------------------------------------------------------------
* Trip swing per code
* ----------------------------------------------------------------------------
* Hold levels are read over the last ns before the rising edge that ends
* each, and the trip is where pk - rep crosses zero between the two.
let trip  = vector(8)
let worst = 0
let k = 0
while k lt 8
  let level = 0.45 + 0.1*k
  let ta_to = t0 + (3*k + 2)*tclk - 0.05e-9
  let ta_fr = ta_to - 1e-9
  let tb_to = t0 + (3*k + 3)*tclk - 0.05e-9
  let tb_fr = tb_to - 1e-9
  meas tran ya avg diff     from=$&ta_fr to=$&ta_to
  meas tran yb avg diff     from=$&tb_fr to=$&tb_to
  meas tran xa avg v(swing) from=$&ta_fr to=$&ta_to
  meas tran xb avg v(swing) from=$&tb_fr to=$&tb_to
  if yb gt ya
    let trip[k] = xa - ya*(xb - xa)/(yb - ya)
    let err = abs(trip[k] - level)/level*100
  else
    let trip[k] = -1
    let err = 999
  end
  if err gt worst
    let worst = err
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Low on the 0.96 clocks and high on the 1.04 one. Edges one clock after a
* swing step are judged, and so are later ones. The edge one clock after
* a code change is counted apart, because the level tap and the coupling
* capacitors move together and take longer than one clock at slow.
let decision_errors   = 0
let first_edge_errors = 0
let n = 1
while n le 24
  let tr = t0 + n*tclk + 6e-9
  meas tran d_hi find v(amp_hi) at=$&tr
  let phase = n - 3*floor(n/3)
  let want  = 0
  if phase eq 0
    let want = 1
  end
  let got = d_hi gt 0.5*v_sup
  if got ne want
    if phase eq 1
      let first_edge_errors = first_edge_errors + 1
    else
      let decision_errors = decision_errors + 1
    end
  end
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Power and input load
* ----------------------------------------------------------------------------
let tq_fr = t0 + 9*tclk + 1e-9
let tq_to = t0 + 11*tclk - 1e-9
meas tran i_pd   avg i(Vpd)    from=19.2n to=313.6n
meas tran i_quad avg v(quad)   from=$&tq_fr to=$&tq_to

let trip_error_pct = worst
let trip_code0_v   = trip[0]
let trip_code1_v   = trip[1]
let trip_code2_v   = trip[2]
let trip_code3_v   = trip[3]
let trip_code4_v   = trip[4]
let trip_code5_v   = trip[5]
let trip_code6_v   = trip[6]
let trip_code7_v   = trip[7]
let power_mw       = -i_pd*v_sup*1e3
let cin_ff         = 4*i_quad/(0.96*0.75*2*pi*5e9)*1e15
echo "trip_error_pct = $&trip_error_pct"
echo "trip_code0_v = $&trip_code0_v"
echo "trip_code1_v = $&trip_code1_v"
echo "trip_code2_v = $&trip_code2_v"
echo "trip_code3_v = $&trip_code3_v"
echo "trip_code4_v = $&trip_code4_v"
echo "trip_code5_v = $&trip_code5_v"
echo "trip_code6_v = $&trip_code6_v"
echo "trip_code7_v = $&trip_code7_v"
echo "decision_errors = $&decision_errors"
echo "first_edge_errors = $&first_edge_errors"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
.endc

.end
