div16 bench: div16_tspc driven by div2_cml at both ends of the DCO swing range and of the band search
* ============================================================================
* div16.sp   Johnson sequence, reset, delays and power
* ============================================================================

.param vdd   = 1.2
.param fin   = 5e9
.param vin   = 0.3825
.param rtank = 30
.param trel  = 1.5n

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/div2_cml.sp
.include ../circuits/div16_tspc.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdiv2   vdd2   0  {vdd}
vdiv16  vdd16  0  {vdd}

* ----------------------------------------------------------------------------
* 2.5 GHz source, div2_cml on the tank
* ----------------------------------------------------------------------------
* vin is the differential peak about vdd, behind the tank's impedance
vtp     tankp  0  sin({vdd} { vin/2} {fin})
vtn     tankn  0  sin({vdd} {-vin/2} {fin})
rtp     tankp  inp  {rtank}
rtn     tankn  inn  {rtank}
ibias   vdd2   ibias  50u
xsrc    inp inn rst ibias clkp clkn vdd2 0 div2_cml

* reset from a logic buffer, 30 ps edge
vrst    rstsrc 0  pwl(0 {vdd} {trel} {vdd} {trel+30p} 0)
rrst    rstsrc rst  500

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
xdut    clkp clkn rst fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd16 0 div16_tspc

* synchroniser D pins (3 fF) and bbpd inputs (5 fF), plus wire estimates
cs0 s0 0 10f
cs1 s1 0 10f
cs2 s2 0 10f
cs3 s3 0 10f
cs4 s4 0 10f
cs5 s5 0 10f
cs6 s6 0 10f
cs7 s7 0 10f
cfb  fb  0 10f
cfbb fbb 0 10f

.save v(clkp) v(clkn) v(rst) v(fb) v(fbb) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5)
+ v(s6) v(s7) v(vdd16) i(vdiv16)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Lowest trimmed swing less 15 %, then highest plus 15 %, at 5.0 GHz and at
* the ends of the band search
* ----------------------------------------------------------------------------
* Figures at 4.43 and 5.49 GHz carry the frequency in their names. Runs end
* 55 DCO cycles after release, two and a half input cycles past the 25th
* input edge that the ratio counts.
foreach freq 5e9 4.43e9 5.49e9
set band = ""
if $freq lt 4.9e9
  set band = _4g43
end
if $freq gt 5.1e9
  set band = _5g49
end
set swing = low
foreach peak 0.3825 1.3225
  set drive = $swing$band
  alterparam vin = $peak
  alterparam fin = $freq
  reset
  let tstop = 1.5e-9 + 55 / $freq
  tran 1p $&tstop

  let half = v(vdd16)[0] / 2
  let din  = v(clkp) - v(clkn)
  let bad  = 0

  * release and input period
  let trel = -1
  let te1  = -1
  let te24 = -1
  meas tran trel when v(rst)=$&half fall=1
  meas tran te1  when din=0 rise=1  td=$&trel
  meas tran te24 when din=0 rise=24 td=$&trel
  if trel lt 0 or te1 lt 0 or te24 lt 0
    echo "div16 $drive: release or input edges missing"
    let bad = 1
  end

  * Johnson sequence, sampled mid-cycle after each of 24 input edges. The
  * sample trails each edge by the edge-to-state0 delay plus half a cycle, so
  * it sits midway between state changes however long that delay. Each sample
  * must equal the one before shifted up with state0 = not state7, starting
  * from the all-zero reset state, and 24 edges pass all 16 states.
  if bad eq 0
    let tin = (te24 - te1) / 23
    let ts01 = -1
    meas tran ts01 when v(s0)=$&half rise=1 td=$&trel
    if ts01 lt 0
      echo "div16 $drive: state0 never rose"
      let bad = 1
    end
  end
  if bad eq 0
    let tdelay = ts01 - te1
    let prev = vector(8) * 0
    let cur  = vector(8) * 0
    let sequence_errors = 0
    let k = 1
    while k le 24
      meas tran tedge when din=0 rise=$&k td=$&trel
      let tsample = tedge + tdelay + tin / 2
      foreach j 0 1 2 3 4 5 6 7
        meas tran vbit find v(s$j) at=$&tsample
        let cur[$j] = vbit gt half
      end
      let expect = vector(8) * 0
      let expect[0] = 1 - prev[7]
      let expect[1] = prev[0]
      let expect[2] = prev[1]
      let expect[3] = prev[2]
      let expect[4] = prev[3]
      let expect[5] = prev[4]
      let expect[6] = prev[5]
      let expect[7] = prev[6]
      if mean(abs(cur - expect)) gt 0
        let sequence_errors = sequence_errors + 1
      end
      let prev = cur
      let k = k + 1
    end
    echo "sequence_errors_{$drive} = $&sequence_errors"
  end

  * Reset: every stage 0, fb low and fbb high while held. After release,
  * state0 must rise from the 1st input edge and fb from the 8th, with the
  * same delays as state0 from the 17th edge and fb from the 24th. A missed
  * or extra edge moves the first delay by a whole cycle.
  if bad eq 0
    let reset_errors = 0
    foreach tcheck 0.5n 1.0n 1.45n
      foreach j 0 1 2 3 4 5 6 7
        meas tran vbit find v(s$j) at=$tcheck
        if vbit gt half
          let reset_errors = reset_errors + 1
        end
      end
      meas tran vbit find v(fb) at=$tcheck
      if vbit gt half
        let reset_errors = reset_errors + 1
      end
      meas tran vbit find v(fbb) at=$tcheck
      if vbit lt half
        let reset_errors = reset_errors + 1
      end
    end
    let ts02 = -1
    let tfb1 = -1
    let tfb2 = -1
    let te8  = -1
    let te17 = -1
    meas tran ts02 when v(s0)=$&half rise=2 td=$&trel
    meas tran tfb1 when v(fb)=$&half rise=1
    meas tran tfb2 when v(fb)=$&half rise=2
    meas tran te8  when din=0 rise=8  td=$&trel
    meas tran te17 when din=0 rise=17 td=$&trel
    if ts02 lt 0 or tfb1 lt 0 or tfb2 lt 0 or te8 lt 0 or te17 lt 0
      echo "div16 $drive: state0 or fb stopped early"
      let bad = 1
    end
  end
  if bad eq 0
    if abs((ts01 - te1) - (ts02 - te17)) gt tin / 2
      let reset_errors = reset_errors + 1
    end
    if abs((tfb1 - te8) - (tfb2 - te24)) gt tin / 2
      let reset_errors = reset_errors + 1
    end
    if tfb1 lt trel
      let reset_errors = reset_errors + 1
    end
    echo "reset_errors_{$drive} = $&reset_errors"
  end

  * Ratio as the count of input edges in the first fb period. The first fb
  * edge after release trails its clock edge by up to 0.5 ps more than the
  * next, which a ratio of periods would read as 15.999. The window is moved
  * half an input cycle earlier, so that its ends fall between input edges:
  * at slow and 5.49 GHz clock to fb is one input cycle to within 0.5 ps, and
  * the plain window counted 15.
  * latency leaves out the 7 whole input cycles from the first edge after
  * release to the 8th, which makes fb, and latency_raw keeps them.
  if bad eq 0
    let ratio = 0
    let topen  = tfb1 - tin / 2
    let tclose = tfb2 - tin / 2
    let k = 1
    while k le 25
      let tedge = -1
      meas tran tedge when din=0 rise=$&k td=$&trel
      if tedge gt topen and tedge le tclose
        let ratio = ratio + 1
      end
      let k = k + 1
    end
    let latency_raw_ps = (tfb1 - trel) * 1e12
    let latency_ps = (tfb1 - trel - 7 * tin) * 1e12
    let clk_to_fb_ps = (tfb1 - te8) * 1e12
    meas tran tfbb1 when v(fbb)=$&half fall=1
    let fb_skew_ps = (tfbb1 - tfb1) * 1e12
    meas tran iavg avg i(vdiv16) from=$&te8 to=$&te24
    let power_mw = -iavg * v(vdd16)[0] * 1000
    echo "ratio_{$drive} = $&ratio"
    echo "latency_{$drive}_ps = $&latency_ps"
    echo "latency_raw_{$drive}_ps = $&latency_raw_ps"
    echo "clk_to_fb_{$drive}_ps = $&clk_to_fb_ps"
    echo "fb_skew_{$drive}_ps = $&fb_skew_ps"
    echo "power_{$drive}_mw = $&power_mw"
  end

  set swing = high
end
end
.endc

.end
