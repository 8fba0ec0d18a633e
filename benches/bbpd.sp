bbpd testbench: decision sign, offset, retiming delay and power
* ============================================================================
* bbpd.sp   testbench of the bang-bang phase detector
* ============================================================================

.param vdd    = 1.2
.param period = 6.4n
.param half   = 3.2n
.param tedge  = 40p
.param t0     = 0.4n
.param skew   = 0

* A 10 ps maximum step moved the flip point by 0.02 ps against 5 ps at
* typical and halves the CPU time; the steps on the edges are set by the
* truncation error either way.
.param tmax   = 10p
.csparam vdd  = {vdd}
.csparam tmax = {tmax}

* fb delay of each reference cycle, at the pins (cycle 0 preconditions)
.param d0=0 d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0 d13=0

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
* Sources in the drive of pll_core
* ----------------------------------------------------------------------------

* Every edge is timed as the loop benches time it: ref at vdd/2 and fb where
* it crosses fbb, so offset_ps is the zero at which the loop rests.
* fb_cross_ps is how far that crossing lies after fb's own vdd/2 crossing.

* ref comes through pll_core's own detector buffer and its 4 fF wire. The
* second buffer, with its 10 fF wire, clocks the control-clock flop and the
* inverter of the dec_d and restart flops, as in pll_core.
Vref    ref_src  0  PULSE(0 {vdd} {t0-tedge/2} {tedge} {tedge} {half-tedge} {period})
Xrefbuf ref_drv  ref_src  vdd  0  sg13g2_buf_2
Vsref   ref_drv  ref      0
cw_ref  ref_drv  0        4f
Xgluebuf ref_glue ref_src vdd  0  sg13g2_buf_2
Xrefinv refb     ref_glue vdd  0  sg13g2_inv_1
Xctrlff clk_ctrl clk_ctrl_n ref_glue clk_ctrl_n vdd vdd 0 sg13g2_dfrbp_1
Xrstff  div_rst  div_rst_n refb 0 vdd vdd 0 sg13g2_dfrbp_1
cw_glue ref_glue 0        10f
cw_ctl  clk_ctrl 0        6f

.param te = {tedge/2}
.param r0={t0+0*period+d0-skew}   r1={t0+1*period+d1-skew}   r2={t0+2*period+d2-skew}
.param r3={t0+3*period+d3-skew}   r4={t0+4*period+d4-skew}   r5={t0+5*period+d5-skew}
.param r6={t0+6*period+d6-skew}   r7={t0+7*period+d7-skew}   r8={t0+8*period+d8-skew}
.param r9={t0+9*period+d9-skew}   r10={t0+10*period+d10-skew} r11={t0+11*period+d11-skew}
.param r12={t0+12*period+d12-skew} r13={t0+13*period+d13-skew}

* fb_src stands for the divider's clock at the last Johnson stage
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
+ {r12-te} 0 {r12+te} {vdd} {r12+half-te} {vdd} {r12+half+te} 0
+ {r13-te} 0 {r13+te} {vdd} {r13+half-te} {vdd} {r13+half+te} 0)

* fb and fbb from a copy of div16_tspc's last stage and fb drivers. b7 is
* high through an fb rise, so XM711 is held on and XM709 takes the source
* for the fall. qb7 carries its loads in stage 0 and the state7 buffer.
XM709   qb7    fb_src  vdd    vdd sg13_lv_pmos w=4u    l=0.13u ng=2  ad=0.6p   as=1.2p   pd=4.6u   ps=9.2u
XM710   qb7    fb_src  g7     0   sg13_lv_nmos w=2.4u  l=0.13u ng=2  ad=0.36p  as=0.72p  pd=3u     ps=6u
XM711   g7     vdd     0      0   sg13_lv_nmos w=2.4u  l=0.13u ng=2  ad=0.36p  as=0.72p  pd=3u     ps=6u
XM001   p0     qb7     vdd    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XM003   a0     qb7     0      0   sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
XM714   state7 qb7     vdd    vdd sg13_lv_pmos w=1u    l=0.13u ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XM715   state7 qb7     0      0   sg13_lv_nmos w=0.5u  l=0.13u ng=1  ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u
Xpin7   state7_pin state7 vdd 0 sg13g2_buf_1
cw_st7  state7   0  6f
XMB1    fbbi   qb7     vdd    vdd sg13_lv_pmos w=2.02u l=0.13u ng=1  ad=0.687p as=0.687p pd=4.72u  ps=4.72u
XMB2    fbbi   qb7     0      0   sg13_lv_nmos w=1.01u l=0.13u ng=1  ad=0.343p as=0.343p pd=2.7u   ps=2.7u
XMB3    qb7    vdd     fbi    0   sg13_lv_nmos w=0.75u l=0.13u ng=1  ad=0.255p as=0.255p pd=2.18u  ps=2.18u
XMB4    qb7    0       fbi    vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMB5    fbi    fbbi    vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMB6    fbi    fbbi    0      0   sg13_lv_nmos w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMB7    fbbi   fbi     vdd    vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
XMB8    fbbi   fbi     0      0   sg13_lv_nmos w=0.15u l=0.13u ng=1  ad=0.051p as=0.051p pd=0.98u  ps=0.98u
XMB9    fb_drv fbi     vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XMB10   fb_drv fbi     0      0   sg13_lv_nmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
XMB11   fbb_drv fbbi   vdd    vdd sg13_lv_pmos w=3u    l=0.13u ng=2  ad=0.45p  as=0.9p   pd=3.6u   ps=7.2u
XMB12   fbb_drv fbbi   0      0   sg13_lv_nmos w=1.5u  l=0.13u ng=1  ad=0.51p  as=0.51p  pd=3.68u  ps=3.68u
cw_fbi  fbi      0  1f
cw_fbbi fbbi     0  1f
Vsfb    fb_drv   fb       0
Vsfbb   fbb_drv  fbb      0
cw_fb   fb_drv   0        4f
cw_fbb  fbb_drv  0        4f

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
Xdecd   dec_d  dec_dn  refb  dec  vdd  vdd  0  sg13g2_dfrbp_1
cw_dec  dec    0  6f
cw_decb decb   0  2f

.control
set num_threads=1
let supply = vdd
let vth    = vdd/2
* Both 1 ps cases follow both an early and a late decision, so that they
* bracket the offset searches below.
compose cases values (-200e-12) (1e-12) (200e-12) (1e-12) (-200e-12) (-1e-12) (200e-12) (-1e-12)
+ (2e-12) (-2e-12) (5e-12) (-5e-12) (20e-12) (-20e-12)
let ncase = length(cases)

* ----------------------------------------------------------------------------
* Source skew, so that the pins see the intended delay
* ----------------------------------------------------------------------------

tran 1p 0.7n 0 $&tmax
meas tran cal_ref when v(ref)=vth rise=1
meas tran cal_fb  when v(fb)=v(fbb) rise=1
let skew = cal_fb - cal_ref
alterparam skew = $&skew
set tmax_s = "$&tmax"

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
tran 1p 88n 0 $tmax_s

let errors   = 0
let bracket  = 1
let worst_cq = 0
let last     = 0
let cross_sum = 0
let k = 0
while k lt ncase
  let n = k + 1
  meas tran tr when v(ref)=vth rise=$&n
  meas tran tf when v(ref)=vth fall=$&n
  meas tran tx when v(fb)=v(fbb) rise=$&n
  meas tran txm when v(fb)=vth rise=$&n
  let cross_sum = cross_sum + tx - txm
  let delay = tx - tr
  let tread = tf + 1.0e-9
  meas tran dv find v(dec) at=$&tread
  let bit = dv gt vth
  if k gt 0
    let want = delay gt 0
    if bit ne want
      let errors = errors + 1
      if k lt 8
        let bracket = 0
      end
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

meas tran idd avg i(Vdut) from=6.8e-9 to=83.6e-9
let power_mw      = -idd*supply*1e3
let sign_errors   = errors
let clk_to_dec_ps = worst_cq*1e12
let fb_cross_ps  = cross_sum/ncase*1e12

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
set bracket       = "$&bracket"
set clk_to_dec_ps = "$&clk_to_dec_ps"
set fb_cross_ps   = "$&fb_cross_ps"
set power_mw      = "$&power_mw"
set cin_ref_ff    = "$&cin_ref_ff"
set cin_fb_ff     = "$&cin_fb_ff"
set cin_fbb_ff    = "$&cin_fbb_ff"

* The first eight cases read +1 ps as late and -1 ps as early after both an
* early and a late decision, so each search starts from that bracket. If one
* of them failed, the search starts from +-25 ps and checks both ends. Each
* trial is two reference cycles: cycle 0 sets the latch history and cycle 1
* holds the trial delay.
set offsets = ( )
if $bracket
  set first  = -1
  set last   = 1
  set trials = 5
  set start  = 2
else
  set first  = -25
  set last   = 25
  set trials = 10
  set start  = 0
end
foreach pre -200 200
  set lo = $first
  set hi = $last
  set lo_pin = $first
  set hi_pin = $last
  if $start eq 0
    set lo_pin = 1000
    set hi_pin = 1000
  end
  set step = $start
  repeat $trials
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
    tran 1p 10.9n 0 $tmax_s
    meas tran tr when v(ref)=vth rise=2
    meas tran tf when v(ref)=vth fall=2
    meas tran tx when v(fb)=v(fbb) rise=2
    let tread = tf + 0.8e-9
    meas tran dv find v(dec) at=$&tread
    let pin_ps = (tx - tr)*1e12
    if dv gt vth
      set hi = $trial
      set hi_pin = "$&pin_ps"
    else
      set lo = $trial
      set lo_pin = "$&pin_ps"
    end
    let next = $step + 1
    set step = "$&next"
  end
  let flip = ($lo_pin + $hi_pin)/2
  echo after fb delay $pre ps the decision flips between $lo_pin and $hi_pin ps
  set offsets = ( $offsets "$&flip" )
end

let offset_ps     = ($offsets[1] + $offsets[2])/2
let hysteresis_ps = $offsets[2] - $offsets[1]

echo sign_errors = $sign_errors
echo offset_ps = $&offset_ps
echo hysteresis_ps = $&hysteresis_ps
echo clk_to_dec_ps = $clk_to_dec_ps
echo fb_cross_ps = $fb_cross_ps
echo power_mw = $power_mw
echo cin_ref_ff = $cin_ref_ff
echo cin_fb_ff = $cin_fb_ff
echo cin_fbb_ff = $cin_fbb_ff
.endc

.end
