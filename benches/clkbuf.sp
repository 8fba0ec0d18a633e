clkbuf testbench: duty cycle, swing, edges, power and input capacitance
* ============================================================================
* clkbuf.sp   testbench of the output clock buffer
* ============================================================================

.param vdd    = 1.2
.param freq   = 5e9
.param vpeak  = 0.8
.param rtank  = 30
.csparam vdd  = {vdd}
.csparam freq = {freq}
.csparam vpeak = {vpeak}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/clkbuf.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vsup   vdd      0  {vdd}
Vdut   vdd_dut  0  {vdd}

* ----------------------------------------------------------------------------
* Tank stand-in: differential sine about vdd through the tank resistance
* ----------------------------------------------------------------------------

Vtp    tank_p  0  SIN({vdd} {vpeak/2} {freq} 0 0 0)
Vtn    tank_n  0  SIN({vdd} {vpeak/2} {freq} 0 0 180)
Rtp    tank_p  sense_p  {rtank}
Rtn    tank_n  sense_n  {rtank}
Vsp    sense_p inp  0
Vsn    sense_n inn  0

* ----------------------------------------------------------------------------
* Buffer and the lane clock driver's input
* ----------------------------------------------------------------------------

Xdut   inp  inn  out  vdd_dut  0  clkbuf
Cload  out  0  50f

.control
set num_threads=1
let supply = vdd
let vth    = vdd/2
let period = 1/freq
let tstart = 4e-9
let ncyc   = 40
let tend   = tstart + ncyc*period

* ----------------------------------------------------------------------------
* Nominal input
* ----------------------------------------------------------------------------

tran 0.5p 12.4n 0 0.5p

* duty from the crossings of ncyc whole cycles
meas tran t_first when v(out)=vth rise=1 from=$&tstart
let high = 0
let k = 1
while k le ncyc
  meas tran tr when v(out)=vth rise=$&k from=$&tstart
  meas tran tf when v(out)=vth fall=$&k from=$&t_first
  let high = high + (tf - tr)
  let k = k + 1
end
meas tran t_last when v(out)=vth rise=$&k from=$&tstart
let duty_pct = 100*high/(t_last - t_first)

meas tran vmax max v(out) from=$&tstart to=$&tend
meas tran vmin min v(out) from=$&tstart to=$&tend
let swing_pct = 100*(vmax - vmin)/supply

let v20 = 0.2*supply
let v80 = 0.8*supply
meas tran t20 when v(out)=v20 rise=10 from=$&tstart
meas tran t80 when v(out)=v80 rise=1 from=$&t20
meas tran t80f when v(out)=v80 fall=10 from=$&tstart
meas tran t20f when v(out)=v20 fall=1 from=$&t80f
let rise_ps = (t80 - t20)*1e12
let fall_ps = (t20f - t80f)*1e12

meas tran idd avg i(Vdut) from=$&tstart to=$&tend
let power_mw = -idd*supply*1e3

* input capacitance per side, from the current in quadrature with the tank voltage
let iqp = i(Vsp)*cos(2*pi*freq*time)
let iqn = -i(Vsn)*cos(2*pi*freq*time)
meas tran qp integ iqp from=$&tstart to=$&tend
meas tran qn integ iqn from=$&tstart to=$&tend
let amp = vpeak/2
let cin_p_ff = 2*qp/(2*pi*freq*amp*(tend - tstart))*1e15
let cin_n_ff = 2*qn/(2*pi*freq*amp*(tend - tstart))*1e15

set duty_pct  = "$&duty_pct"
set swing_pct = "$&swing_pct"
set rise_ps   = "$&rise_ps"
set fall_ps   = "$&fall_ps"
set power_mw  = "$&power_mw"
set cin_p_ff  = "$&cin_p_ff"
set cin_n_ff  = "$&cin_n_ff"

* ----------------------------------------------------------------------------
* Lowest differential peak that keeps the duty cycle within 45 to 55 %
* ----------------------------------------------------------------------------

set min_swing = 1000
set swing_ok = 1
foreach peak 1.2 1.0 0.8 0.6 0.5 0.4 0.3 0.2
  if $swing_ok
    alterparam vpeak = $peak
    reset
    tran 0.5p 8.4n 0 0.5p

    * Time above vdd/2 by integration, because crossing measures fail once the
    * output stops toggling and a failed measure voids the run.
    let above = v(out) gt vth
    let tstop = tstart + 20*period
    meas tran high integ above from=$&tstart to=$&tstop
    let duty = 100*high/(tstop - tstart)
    let ok = (duty gt 45) and (duty lt 55)
    echo differential peak $peak V: duty $&duty %
    if ok
      let mv = $peak*1000
      set min_swing = "$&mv"
    else
      set swing_ok = 0
    end
  end
end

echo duty_pct = $duty_pct
echo swing_pct = $swing_pct
echo rise_ps = $rise_ps
echo fall_ps = $fall_ps
echo power_mw = $power_mw
echo cin_p_ff = $cin_p_ff
echo cin_n_ff = $cin_n_ff
echo min_swing_mv = $min_swing
.endc

.end
