clkbuf testbench: duty cycle, swing, power and input capacitance at both ends of the swing range
* ============================================================================
* clkbuf.sp   testbench of the output clock buffer
* ============================================================================

.param vdd    = 1.2
.param freq   = 5e9
.param vpeak  = 0.3825
.param rtank  = 30
.csparam vdd  = {vdd}
.csparam freq = {freq}

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/clkbuf.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vsup   vdd      0  {vdd}
Vdut   vdd_dut  0  {vdd}

* ----------------------------------------------------------------------------
* Tank stand-in: differential sine about vdd through the tank resistance
* ----------------------------------------------------------------------------

* vpeak is the differential peak. 30 ohm per side stands for the tank,
* which is 19 ohm of capacitance per side at 5 GHz.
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

.save v(out) i(Vdut) i(Vsp) i(Vsn)

.control
set num_threads=1
let supply = vdd
let vth    = vdd/2
let period = 1/freq
let tstart = 10e-9
let ncyc   = 20
let tend   = tstart + ncyc*period

* ----------------------------------------------------------------------------
* Lowest trimmed swing less 15 %, then highest plus 15 %
* ----------------------------------------------------------------------------
* Every figure here comes from integrals and extremes, which cannot fail
* when the output stops toggling, so a dead output reads as a duty of 0 or
* 100 % and a swing near 0 instead of voiding the run. The 20 cycles start
* at 10 ns, because the buffer's duty loop starts from the operating point
* and takes about 8 ns at the slow corner to come within 0.5 % of its final
* duty.
set drive = low
foreach peak 0.3825 1.3225
  alterparam vpeak = $peak
  reset
  tran 0.5p 14n 0 0.5p

  * duty from the time above vdd/2 over ncyc whole cycles
  let above = v(out) gt vth
  meas tran high integ above from=$&tstart to=$&tend
  let duty_pct = 100*high/(tend - tstart)

  * swing of the weakest cycle
  let swing_pct = 1000
  let k = 0
  while k lt ncyc
    let ta = tstart + k*period
    let tb = ta + period
    meas tran vmax max v(out) from=$&ta to=$&tb
    meas tran vmin min v(out) from=$&ta to=$&tb
    let cycle_pct = 100*(vmax - vmin)/supply
    if cycle_pct lt swing_pct
      let swing_pct = cycle_pct
    end
    let k = k + 1
  end

  meas tran idd avg i(Vdut) from=$&tstart to=$&tend
  let power_mw = -idd*supply*1e3

  * input capacitance per side, from the current in quadrature with the
  * tank voltage
  let iqp = i(Vsp)*cos(2*pi*freq*time)
  let iqn = -i(Vsn)*cos(2*pi*freq*time)
  meas tran qp integ iqp from=$&tstart to=$&tend
  meas tran qn integ iqn from=$&tstart to=$&tend
  let amp = $peak/2
  let cin_p_ff = 2*qp/(2*pi*freq*amp*(tend - tstart))*1e15
  let cin_n_ff = 2*qn/(2*pi*freq*amp*(tend - tstart))*1e15

  echo "duty_{$drive}_pct = $&duty_pct"
  echo "swing_{$drive}_pct = $&swing_pct"
  echo "power_{$drive}_mw = $&power_mw"
  echo "cin_p_{$drive}_ff = $&cin_p_ff"
  echo "cin_n_{$drive}_ff = $&cin_n_ff"

  set drive = high
end
.endc

.end
