div2 bench: div2_cml at both ends of the DCO swing range and of the band search, loaded by div16_tspc
* ============================================================================
* div2.sp   divide-by-2 ratio, output swing, reset and power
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
* Tank drive
* ----------------------------------------------------------------------------
* vin is the differential peak, so each side swings vin/2 about vdd, the
* centre tap. 30 ohm per side stands for the tank, which is 19 ohm of
* capacitance per side at 5 GHz and more at the harmonics.
vtp     tankp  0  sin({vdd} { vin/2} {fin})
vtn     tankn  0  sin({vdd} {-vin/2} {fin})
rtp     tankp  inp  {rtank}
rtn     tankn  inn  {rtank}

* bias block output, sourced from the divider's own supply
ibias   vdd2   ibias  50u

* reset from a logic buffer, 30 ps edge
vrst    rstsrc 0  pwl(0 {vdd} {trel} {vdd} {trel+30p} 0)
rrst    rstsrc rst  500

* ----------------------------------------------------------------------------
* Divider and its load
* ----------------------------------------------------------------------------
xdut    inp inn rst ibias outp outn vdd2 0 div2_cml
xload   outp outn rst fb fbb s0 s1 s2 s3 s4 s5 s6 s7 vdd16 0 div16_tspc

* synchroniser D pins (3 fF) and bbpd inputs (5 fF), plus wire estimates
cs0     s0   0  10f
cs1     s1   0  10f
cs2     s2   0  10f
cs3     s3   0  10f
cs4     s4   0  10f
cs5     s5   0  10f
cs6     s6   0  10f
cs7     s7   0  10f
cfb     fb   0  10f
cfbb    fbb  0  10f

.save v(inp) v(inn) v(outp) v(outn) v(rst) v(vdd2) i(vdiv2)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Lowest trimmed swing less 15 %, then highest plus 15 %, at 5.0 GHz and at
* the ends of the band search
* ----------------------------------------------------------------------------
* amp_target sets 0.45 V to 1.15 V of differential peak, held within 15 %.
* Band search drives the divider from 4.43 to 5.49 GHz, and figures there
* carry the frequency in their names. Runs end 25 input cycles after the
* ratio window opens.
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
  let tstop = 2.5e-9 + 25 / $freq
  tran 1p $&tstop

  let half = v(vdd2)[0] / 2
  let dout = v(outp) - v(outn)
  let din  = v(inp) - v(inn)
  let bad  = 0

  * ratio over 10 output periods, from 1 ns after release
  let trel = -1
  let to1  = -1
  let to2  = -1
  let ti1  = -1
  let ti2  = -1
  meas tran trel when v(rst)=$&half fall=1
  let tstart = trel + 1n
  meas tran to1 when dout=0 rise=1  td=$&tstart
  meas tran to2 when dout=0 rise=11 td=$&tstart
  meas tran ti1 when din=0  rise=1  td=$&tstart
  meas tran ti2 when din=0  rise=21 td=$&tstart
  if trel lt 0 or to1 lt 0 or to2 lt 0 or ti1 lt 0 or ti2 lt 0
    echo "div2 $drive: output or input edges missing"
    let bad = 1
  end

  * swing and power over the same window
  if bad eq 0
    let ratio = ((to2 - to1) / 10) / ((ti2 - ti1) / 20)
    meas tran vmax max dout from=$&to1 to=$&to2
    meas tran vmin min dout from=$&to1 to=$&to2
    meas tran iavg avg i(vdiv2) from=$&to1 to=$&to2
    let out_swing_mv = (vmax - vmin) * 1000
    let power_mw = -iavg * v(vdd2)[0] * 1000
    echo "ratio_$drive = $&ratio"
    echo "out_swing_{$drive}_mv = $&out_swing_mv"
    echo "power_{$drive}_mw = $&power_mw"
  end

  * Reset state and release. reset_diff is outp - outn held in reset and
  * must be negative. release runs from rst at vdd/2 to the first rising
  * output crossing.
  if bad eq 0
    meas tran vrst find dout at=$&trel
    meas tran tfirst when dout=0 rise=1 td=$&trel
    let reset_diff_mv = vrst * 1000
    let release_ps = (tfirst - trel) * 1e12
    echo "reset_diff_{$drive}_mv = $&reset_diff_mv"
    echo "release_{$drive}_ps = $&release_ps"
  end

  set swing = high
end
end
.endc

.end
