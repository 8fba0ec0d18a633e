bbpd testbench: decision sign, offset, retiming delay and power
* ============================================================================
* bbpd.sp   testbench of the bang-bang phase detector
* ============================================================================

.param vdd    = 1.2
.param period = 6.4n
.param half   = 3.2n
.param tedge  = 40p
.param t0     = 1n
.param skew   = 0
.csparam vdd = {vdd}

* fb delay of each reference cycle, at the pins (cycle 0 preconditions)
* The ref edge is its vdd/2 crossing and the fb edge is where fb crosses fbb.
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bbpd.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vsup   vdd      0  {vdd}
Vdut   vdd_dut  0  {vdd}

* ----------------------------------------------------------------------------
* Reference through the reference buffer
* ----------------------------------------------------------------------------

Vref    ref_src  0  PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {half-tedge} {period})
Xrefbuf ref_buf  ref_src  vdd  0  sg13g2_buf_2
Vsref   ref_buf  ref      0
cw_ref  ref_buf  0        10f

* other loads of the reference buffer: control clock divider and dec_d clock
Xdiv2   clk_ctrl  clk_ctrl_n  ref_buf  clk_ctrl_n  vdd  vdd  0  sg13g2_dfrbp_1
Xrefn   ref_n     ref_buf     vdd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Feedback through inverters standing for the divider's output buffers
* ----------------------------------------------------------------------------

.param te = {tedge/2}
.param r0={t0+0*period+d0-skew}   r1={t0+1*period+d1-skew}   r2={t0+2*period+d2-skew}
.param r3={t0+3*period+d3-skew}   r4={t0+4*period+d4-skew}   r5={t0+5*period+d5-skew}
.param r6={t0+6*period+d6-skew}   r7={t0+7*period+d7-skew}   r8={t0+8*period+d8-skew}
.param r9={t0+9*period+d9-skew}   r10={t0+10*period+d10-skew} r11={t0+11*period+d11-skew}
.param r12={t0+12*period+d12-skew}

Vfb     fb_src  0  PWL(0 0
+ {r0-te}  0 {r0+te}  {vdd} {r0+half-te}  {vdd} {r0+half+te}  0
+ {r1-te}  0 {r1+te}  {vdd} {r1+half-te}  {vdd} {r1+half+te}  0
+ {r2-te}  0 {r2+te}  {vdd} {r2+half-te}  {vdd} {r2+half+te}  0
+ {r3-te}  0 {r3+te}  {vdd} {r3+half-te}  {vdd} {r3+half+te}  0
+ {r4-te}  0 {r4+te}  {vdd} {r4+half-te}  {vdd} {r4+half+te}  0
+ {r5-te}  0 {r5+te}  {vdd} {r5+half-te}  {vdd} {r5+half+te}  0
+ {r6-te}  0 {r6+te}  {vdd} {r6+half-te}  {vdd} {r6+half+te}  0
+ {r7-te}  0 {r7+te}  {vdd} {r7+half-te}  {vdd} {r7+half+te}  0
+ {r8-te}  0 {r8+te}  {vdd} {r8+half-te}  {vdd} {r8+half+te}  0
+ {r9-te}  0 {r9+te}  {vdd} {r9+half-te}  {vdd} {r9+half+te}  0
+ {r10-te} 0 {r10+te} {vdd} {r10+half-te} {vdd} {r10+half+te} 0
+ {r11-te} 0 {r11+te} {vdd} {r11+half-te} {vdd} {r11+half+te} 0
+ {r12-te} 0 {r12+te} {vdd} {r12+half-te} {vdd} {r12+half+te} 0)
Bfbb    fbb_src  0  V={vdd}-v(fb_src)

* each pin is driven by the inverter of the opposite phase
Xfbdrv  fb_drv   fbb_src  vdd  0  sg13g2_inv_1
Xfbbdrv fbb_drv  fb_src   vdd  0  sg13g2_inv_1
Vsfb    fb_drv   fb       0
Vsfbb   fbb_drv  fbb      0
cw_fb   fb_drv   0        5f
cw_fbb  fbb_drv  0        5f

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------

Xdut  ref  fb  fbb  dec  decb  vdd_dut  0  bbpd

* ----------------------------------------------------------------------------
* Decision loads: four prop gates, the dec_d flop and wire
* ----------------------------------------------------------------------------

* The logic's input bridge adds no capacitance, so only the kit cells and wire load dec.
Xprop0  prop0  dec  vdd  vdd  0  sg13g2_and2_1
Xprop1  prop1  dec  vdd  vdd  0  sg13g2_and2_1
Xprop2  prop2  dec  vdd  vdd  0  sg13g2_and2_1
Xprop3  prop3  dec  vdd  vdd  0  sg13g2_and2_1
Xdecd   dec_d  dec_dn  ref_n  dec  vdd  vdd  0  sg13g2_dfrbp_1
cw_dec  dec    0  5f
cw_decb decb   0  5f

.control
set num_threads=1
let supply = vdd
let vth    = vdd/2
compose cases values (-200e-12) (1e-12) (-1e-12) (2e-12) (-2e-12) (5e-12) (-5e-12) (20e-12) (-20e-12) (200e-12) (-1e-12) (-200e-12) (1e-12)
let ncase = length(cases)

* ----------------------------------------------------------------------------
* Source skew, so that the pins see the intended delay
* ----------------------------------------------------------------------------

tran 5p 9n 0 5p
meas tran cal_ref when v(ref)=vth rise=2
meas tran cal_fb  when v(fb)=v(fbb) rise=2
let skew = cal_fb - cal_ref
alterparam skew = $&skew

* ----------------------------------------------------------------------------
* Cases, one per reference cycle
* ----------------------------------------------------------------------------

let k = 0
while k lt ncase
  let val = cases[k]
  alterparam d$&k = $&val
  let k = k + 1
end
reset
tran 5p 85n 0 5p

let errors   = 0
let worst_cq = 0
let last     = 0
let k = 0
while k lt ncase
  let n = k + 1
  meas tran tr when v(ref)=vth rise=$&n
  meas tran tf when v(ref)=vth fall=$&n
  meas tran tx when v(fb)=v(fbb) rise=$&n
  let delay = tx - tr
  let tread = tf + 1.5e-9
  meas tran dv find v(dec) at=$&tread
  let bit = dv gt vth
  if k gt 0
    let want = delay gt 0
    if bit ne want
      let errors = errors + 1
    end
    if bit ne last
      meas tran tq when v(dec)=vth cross=1 from=$&tf to=$&tread
      let cq = tq - tf
      if cq gt worst_cq
        let worst_cq = cq
      end
    end
  end
  let delay_ps = delay*1e12
  echo case $&k fb delay $&delay_ps ps, dec $&bit
  let last = bit
  let k = k + 1
end

meas tran idd avg i(Vdut) from=7.4e-9 to=84.2e-9
let power_mw      = -idd*supply*1e3
let sign_errors   = errors
let clk_to_dec_ps = worst_cq*1e12

* input charge over a rising and a falling edge, as a capacitance
meas tran ta when v(ref)=vth rise=2
meas tran tb when v(ref)=vth fall=2
let qa = ta - 200e-12
let qb = tb - 200e-12
let qc = tb + 400e-12
meas tran qref  integ i(Vsref) from=$&qa to=$&qb
meas tran qrefs integ i(Vsref) from=$&qb to=$&qc
meas tran qfb  integ i(Vsfb)  from=$&qa to=$&qb
meas tran qfbb integ i(Vsfbb) from=$&qa to=$&qb
meas tran qfbs  integ i(Vsfb)  from=$&qb to=$&qc
meas tran qfbbs integ i(Vsfbb) from=$&qb to=$&qc
let cin_ref_ff = (qref - qrefs)/(2*supply)*1e15
let cin_fb_ff  = (qfb - qfbs)/(2*supply)*1e15
let cin_fbb_ff = (qfbbs - qfbb)/(2*supply)*1e15

* ----------------------------------------------------------------------------
* Offset by bisection, after an early and after a late decision
* ----------------------------------------------------------------------------

* Vectors do not outlive the plot of the run that made them, so the search
* keeps its state in shell variables, in ps.
set sign_errors   = "$&sign_errors"
set clk_to_dec_ps = "$&clk_to_dec_ps"
set power_mw      = "$&power_mw"
set cin_ref_ff    = "$&cin_ref_ff"
set cin_fb_ff     = "$&cin_fb_ff"
set cin_fbb_ff    = "$&cin_fbb_ff"

* Each trial is two reference cycles: cycle 0 sets the latch history and
* cycle 1 holds the trial delay. The first two trials check the ends.
set offsets = ( )
foreach pre -200 200
  set lo = -25
  set hi = 25
  set lo_pin = 0
  set hi_pin = 0
  set lo_ok = 0
  set hi_ok = 0
  set step = 0
  repeat 12
    if $step eq 0
      set trial = $lo
    else
      if $step eq 1
        set trial = $hi
      else
        let mid = ($lo + $hi)/2
        set trial = "$&mid"
      end
    end
    let pre_s = $pre*1e-12
    let trial_s = $trial*1e-12
    alterparam d0 = $&pre_s
    alterparam d1 = $&trial_s
    reset
    tran 5p 12.8n 0 5p
    meas tran tr when v(ref)=vth rise=2
    meas tran tf when v(ref)=vth fall=2
    meas tran tx when v(fb)=v(fbb) rise=2
    let tread = tf + 1.5e-9
    meas tran dv find v(dec) at=$&tread
    let pin_ps = (tx - tr)*1e12
    if dv gt vth
      set hi = $trial
      set hi_pin = "$&pin_ps"
      set hi_ok = 1
    else
      set lo = $trial
      set lo_pin = "$&pin_ps"
      set lo_ok = 1
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $lo_ok * $hi_ok
    let flip = ($lo_pin + $hi_pin)/2
  else
    let flip = 1000
  end
  echo after fb delay $pre ps the decision flips between $lo_pin and $hi_pin ps
  set offsets = ( $offsets "$&flip" )
end

let offset_ps     = ($offsets[1] + $offsets[2])/2
let hysteresis_ps = $offsets[2] - $offsets[1]

echo sign_errors = $sign_errors
echo offset_ps = $&offset_ps
echo hysteresis_ps = $&hysteresis_ps
echo clk_to_dec_ps = $clk_to_dec_ps
echo power_mw = $power_mw
echo cin_ref_ff = $cin_ref_ff
echo cin_fb_ff = $cin_fb_ff
echo cin_fbb_ff = $cin_fbb_ff
.endc

.end
