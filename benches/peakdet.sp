peakdet trip levels, settling, power and input load

* ============================================================================
* peakdet.sp   amplitude detector trip levels and settling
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
* v(swing) is the differential peak swing in volts. 16 cycles a code: two
* at 0.92 of the level, a ramp to 1.08 of it over 13 cycles, one held. Then
* swing and code steps from code 3, each 0.3 ns after a clk edge.
Vswing swing 0 PWL(
+ 0n 0.4140
+ 25.6n 0.4140
+ 192n 0.4860
+ 204.77n 0.4860
+ 204.8n 0.5060
+ 230.4n 0.5060
+ 396.8n 0.5940
+ 409.57n 0.5940
+ 409.6n 0.5980
+ 435.2n 0.5980
+ 601.6n 0.7020
+ 614.37n 0.7020
+ 614.4n 0.6900
+ 640n 0.6900
+ 806.4n 0.8100
+ 819.17n 0.8100
+ 819.2n 0.7820
+ 844.8n 0.7820
+ 1011.2n 0.9180
+ 1023.97n 0.9180
+ 1024n 0.8740
+ 1049.6n 0.8740
+ 1216n 1.0260
+ 1228.77n 1.0260
+ 1228.8n 0.9660
+ 1254.4n 0.9660
+ 1420.8n 1.1340
+ 1433.57n 1.1340
+ 1433.6n 1.0580
+ 1459.2n 1.0580
+ 1625.6n 1.2420
+ 1638.37n 1.2420
+ 1638.4n 0.8625
+ 1670.7n 0.8625
+ 1670.73n 0.6375
+ 1709.1n 0.6375
+ 1709.13n 0.8625
+ 1747.5n 0.8625
+ 1747.53n 0.6500
+ 1845.2n 0.6500
+ )
Vt0 t0_src 0 PWL(0n 0 204.8n 0 204.83n {vdd} 409.6n {vdd} 409.63n 0 614.4n 0 614.43n {vdd} 819.2n {vdd} 819.23n 0 1024n 0 1024.03n {vdd} 1228.8n {vdd} 1228.83n 0 1433.6n 0 1433.63n {vdd})
Vt1 t1_src 0 PWL(0n 0 409.6n 0 409.63n {vdd} 819.2n {vdd} 819.23n 0 1228.8n 0 1228.83n {vdd} 1785.9n {vdd} 1785.93n 0)
Vt2 t2_src 0 PWL(0n 0 819.2n 0 819.23n {vdd} 1638.4n {vdd} 1638.43n 0 1811.5n 0 1811.53n {vdd})

Bsrc_p tank_p 0 V = {vdd} + 0.5*v(swing)*sin(2*pi*5e9*time)
Bsrc_n tank_n 0 V = {vdd} - 0.5*v(swing)*sin(2*pi*5e9*time)
Rtank_p tank_p sense_p 25
Rtank_n tank_n sense_n 25
Vin_p  sense_p inp 0
Vin_n  sense_n inn 0

* quadrature current, for the input capacitance
Bquad  quad 0 V = i(Vin_p)*cos(2*pi*5e9*time)

* ----------------------------------------------------------------------------
* Control clock and code lines
* ----------------------------------------------------------------------------
Vclk   clk_src 0 PULSE(0 {vdd} 6.4n 30p 30p 6.37n 12.8n)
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

.options method=trap
.tran 8p 1845n 0 8p

.control
run

* decision after edge n, read 6 ns on
let tclk  = 12.8e-9
let t0clk = 6.4e-9 + 0.05e-9
let nedge = 144
let dec   = vector(nedge)
let amp   = vector(nedge)
let n = 0
while n lt nedge
  let te = t0clk + n*tclk
  let tr = te + 6e-9
  meas tran d_hi find v(amp_hi) at=$&tr
  meas tran a_at find v(swing) at=$&te
  let dec[n] = d_hi gt 0.6
  let amp[n] = a_at
  let n = n + 1
end

* trip swing per code
let trip  = vector(8)
let worst = 0
let k = 0
while k lt 8
  let level   = 0.45 + 0.1*k
  let trip[k] = -1
  let n = 16*k + 2
  while n lt 16*k + 15
    if (dec[n] eq 1) and (dec[n-1] eq 0) and (trip[k] lt 0)
      let trip[k] = (amp[n] + amp[n-1])/2
    end
    let n = n + 1
  end
  let err = abs(trip[k] - level)/level*100
  if trip[k] lt 0
    let err = 999
  end
  if err gt worst
    let worst = err
  end
  let k = k + 1
end

* settling after each step, edges 128 on
let expect = vector(5)
let estart = vector(5)
let estop  = vector(5)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let estart[0] = 131
let estart[1] = 134
let estart[2] = 137
let estart[3] = 140
let estart[4] = 142
let estop[0] = 134
let estop[1] = 137
let estop[2] = 140
let estop[3] = 142
let estop[4] = 144
let settle_cycles = 0
let j = 0
while j lt 5
  let cycles = 99
  let n = estop[j] - 1
  while n ge estart[j]
    if dec[n] eq expect[j]
      let cycles = n - estart[j] + 1
    else
      let n = estart[j]
    end
    let n = n - 1
  end
  if cycles gt settle_cycles
    let settle_cycles = cycles
  end
  let j = j + 1
end

meas tran i_pd   avg i(Vpd)    from=0 to=1638.4n
meas tran v_sup  avg v(vdd_pd) from=0 to=1638.4n
meas tran i_quad avg v(quad)   from=1648.4n to=1668.4n

let trip_error_pct = worst
let trip_code0_v   = trip[0]
let trip_code1_v   = trip[1]
let trip_code2_v   = trip[2]
let trip_code3_v   = trip[3]
let trip_code4_v   = trip[4]
let trip_code5_v   = trip[5]
let trip_code6_v   = trip[6]
let trip_code7_v   = trip[7]
let settle_ns      = settle_cycles*tclk*1e9
let power_mw       = -i_pd*v_sup*1e3
let cin_ff         = 4*i_quad/(0.8625*2*pi*5e9)*1e15
echo "trip_error_pct = $&trip_error_pct"
echo "trip_code0_v = $&trip_code0_v"
echo "trip_code1_v = $&trip_code1_v"
echo "trip_code2_v = $&trip_code2_v"
echo "trip_code3_v = $&trip_code3_v"
echo "trip_code4_v = $&trip_code4_v"
echo "trip_code5_v = $&trip_code5_v"
echo "trip_code6_v = $&trip_code6_v"
echo "trip_code7_v = $&trip_code7_v"
echo "settle_ns = $&settle_ns"
echo "power_mw = $&power_mw"
echo "cin_ff = $&cin_ff"
.endc

.end
