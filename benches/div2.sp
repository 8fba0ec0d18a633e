div2 bench: div2_cml on a 5.0 GHz tank swing, loaded by div16_tspc
* ============================================================================
* div2.sp   divide-by-2 ratio, output swing and power
* ============================================================================

.param vdd  = 1.2
.param fin  = 5e9
.param vin  = 0.8
.param trel = 3n
.param tend = 23n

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
* Each side swings vin/2 about vdd. 30 ohm stands for the tank's source
* impedance at 5 GHz.
vtp     tankp  0  sin({vdd} { vin/2} {fin})
vtn     tankn  0  sin({vdd} {-vin/2} {fin})
rtp     tankp  inp  30
rtn     tankn  inn  30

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

.save v(inp) v(inn) v(outp) v(outn) v(rst) v(vdd2) i(vdiv2)
.tran 1p {tend}

.control
set num_threads=1
run

let half = v(vdd2)[0] / 2
let dout = v(outp) - v(outn)
let din  = v(inp) - v(inn)
let bad  = 0

* ----------------------------------------------------------------------------
* Ratio over 40 output periods, from 2 ns after release
* ----------------------------------------------------------------------------
let trel = -1
let to1  = -1
let to2  = -1
let ti1  = -1
let ti2  = -1
meas tran trel when v(rst)=$&half fall=1
let tstart = trel + 2n
meas tran to1 when dout=0 rise=1  td=$&tstart
meas tran to2 when dout=0 rise=41 td=$&tstart
meas tran ti1 when din=0  rise=1  td=$&tstart
meas tran ti2 when din=0  rise=81 td=$&tstart
if trel < 0 or to1 < 0 or to2 < 0 or ti1 < 0 or ti2 < 0
  echo "div2: output or input edges missing"
  let bad = 1
end

* ----------------------------------------------------------------------------
* Ratio, swing and power over the same window
* ----------------------------------------------------------------------------
if bad = 0
  let ratio = ((to2 - to1) / 40) / ((ti2 - ti1) / 80)
  meas tran vmax max dout from=$&to1 to=$&to2
  meas tran vmin min dout from=$&to1 to=$&to2
  meas tran iavg avg i(vdiv2) from=$&to1 to=$&to2
  let out_swing_mv = (vmax - vmin) * 1000
  let power_mw = -iavg * v(vdd2)[0] * 1000
  echo "ratio = $&ratio"
  echo "out_swing_mv = $&out_swing_mv"
  echo "power_mw = $&power_mw"
end

* ----------------------------------------------------------------------------
* Reset state and release
* ----------------------------------------------------------------------------
* reset_diff_mv is outp - outn held in reset and must be negative.
* release_ps runs from rst at vdd/2 to the first rising output crossing.
if bad = 0
  meas tran vrst find dout at=$&trel
  meas tran tfirst when dout=0 rise=1 td=$&trel
  let reset_diff_mv = vrst * 1000
  let release_ps = (tfirst - trel) * 1e12
  echo "reset_diff_mv = $&reset_diff_mv"
  echo "release_ps = $&release_ps"
end
.endc

.end
