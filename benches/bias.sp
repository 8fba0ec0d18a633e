bias generator start-up and currents into its consumers

* ============================================================================
* bias.sp   bias generator start-up and currents
* ============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/dco_core.sp
.include ../circuits/coil.sp
.include ../circuits/div2_cml.sp
.include ../circuits/peakdet.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vbias  vdd_bias 0 {vdd}
Vdco   vdd_dco  0 {vdd}
Vblk   vdd_blk  0 {vdd}
Vlogic vdd_log  0 {vdd}

* ----------------------------------------------------------------------------
* Enable, off for 200 ns then on
* ----------------------------------------------------------------------------
Ven    en_src 0 PWL(0 0 200n 0 200.03n {vdd})
Xbuf   en en_src vdd_log 0 sg13g2_buf_1
cw_en  en 0 5f

Xdut   en dco_pin div_pin pd_pin vdd_bias 0 bias

* ----------------------------------------------------------------------------
* Consumers
* ----------------------------------------------------------------------------
* Each output drives its own block, so the load is that block's mirror
* input as its file draws it. The blocks are held static: DCO tail legs
* off on an idle tank, divider in reset on the tank's DC level, comparator
* clock low.
Vi_dco dco_pin dco_in 0
Vi_div div_pin div_in 0
Vi_pd  pd_pin  pd_in  0
cw_dco dco_pin 0 50f
cw_div div_pin 0 50f
cw_pd  pd_pin  0 50f

Xcoil  outp outn vdd_dco coil
Xdco   outp outn dco_in 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 vdd_dco 0 dco_core

Xrst   div_rst vdd_log vdd_log 0 sg13g2_buf_1
Xdiv   outp outn div_rst div_in d2p d2n vdd_blk 0 div2_cml
cd2p   d2p 0 10f
cd2n   d2n 0 10f

Xclk   pd_clk 0 vdd_log 0 sg13g2_buf_1
Xpd    outp outn 0 0 0 pd_clk pd_in amp_hi vdd_blk 0 peakdet
camp   amp_hi 0 5f

* ----------------------------------------------------------------------------
* Reference copy
* ----------------------------------------------------------------------------
* A second generator with every output held at vdd/2 gives the currents its
* mirrors deliver with ample headroom, from a supply of its own. The consumers' currents are judged
* against them, so an output device pushed into triode by its load shows.
Vhalf  vhalf 0 {vdd/2}
Vr_dco r_dco vhalf 0
Vr_div r_div vhalf 0
Vr_pd  r_pd  vhalf 0
Vref   vdd_ref 0 {vdd}
Xref   en r_dco r_div r_pd vdd_ref 0 bias

.save i(vi_dco) i(vi_div) i(vi_pd) v(dco_pin) v(div_pin) v(pd_pin) i(vr_dco) i(vr_div) i(vr_pd)
+ i(vbias) v(vdd_bias) v(en)

.tran 0.2n 1600n 0 1n

.control
set num_threads=1
run

meas tran i_off_dco avg i(vi_dco) from=150n to=195n
meas tran i_dco     avg i(vi_dco) from=1500n to=1600n
meas tran i_div     avg i(vi_div) from=1500n to=1600n
meas tran i_pd      avg i(vi_pd)  from=1500n to=1600n
meas tran v_dco     avg v(dco_pin) from=1500n to=1600n
meas tran v_div     avg v(div_pin) from=1500n to=1600n
meas tran v_pd      avg v(pd_pin)  from=1500n to=1600n
meas tran r_dco     avg i(vr_dco) from=1500n to=1600n
meas tran r_div     avg i(vr_div) from=1500n to=1600n
meas tran r_pd      avg i(vr_pd)  from=1500n to=1600n
meas tran i_vdd     avg i(vbias)  from=1500n to=1600n
meas tran v_supply  avg v(vdd_bias) from=1500n to=1600n
meas tran t_en      when v(en)=0.6 rise=1

* settled after each output's last sample outside its 1 % band
let out_dco  = abs(i(vi_dco) - i_dco) gt 0.01*abs(i_dco)
let out_div  = abs(i(vi_div) - i_div) gt 0.01*abs(i_div)
let out_pd   = abs(i(vi_pd) - i_pd) gt 0.01*abs(i_pd)
let t_dco    = vecmax(out_dco*time)
let t_div    = vecmax(out_div*time)
let t_pd     = vecmax(out_pd*time)
let t_settle = t_dco
if t_div gt t_settle
  let t_settle = t_div
end
if t_pd gt t_settle
  let t_settle = t_pd
end

* mirror error, worst of the three outputs
let e_dco = 100*abs(i_dco/r_dco - 1)
let e_div = 100*abs(i_div/r_div - 1)
let e_pd  = 100*abs(i_pd/r_pd - 1)
let mirror_error_pct = e_dco
if e_div gt mirror_error_pct
  let mirror_error_pct = e_div
end
if e_pd gt mirror_error_pct
  let mirror_error_pct = e_pd
end

let i_dco_ua      = i_dco*1e6
let i_div_ua      = i_div*1e6
let i_pd_ua       = i_pd*1e6
let i_off_ua      = i_off_dco*1e6
let dco_headroom_v = v_supply - v_dco
let div_headroom_v = v_supply - v_div
let pd_headroom_v  = v_supply - v_pd
let settle_ns     = (t_settle - t_en)*1e9
let settle_dco_ns = (t_dco - t_en)*1e9
let settle_div_ns = (t_div - t_en)*1e9
let settle_pd_ns  = (t_pd - t_en)*1e9
let power_mw      = -i_vdd*v_supply*1e3
echo "i_dco_ua = $&i_dco_ua"
echo "i_div_ua = $&i_div_ua"
echo "i_pd_ua = $&i_pd_ua"
echo "i_off_ua = $&i_off_ua"
echo "dco_headroom_v = $&dco_headroom_v"
echo "div_headroom_v = $&div_headroom_v"
echo "pd_headroom_v = $&pd_headroom_v"
echo "mirror_error_pct = $&mirror_error_pct"
echo "settle_ns = $&settle_ns"
echo "settle_dco_ns = $&settle_dco_ns"
echo "settle_div_ns = $&settle_div_ns"
echo "settle_pd_ns = $&settle_pd_ns"
echo "power_mw = $&power_mw"
.endc

.end
