bias generator start-up, currents and power

* ============================================================================
* bias.sp   bias generator start-up and currents
* ============================================================================

.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vbias  vdd_bias 0 {vdd}
Vlogic vdd_log  0 {vdd}

* ----------------------------------------------------------------------------
* Enable, off for 200 ns then on
* ----------------------------------------------------------------------------
Ven    en_src 0 PWL(0 0 200n 0 200.03n {vdd})
Xbuf   en en_src vdd_log 0 sg13g2_buf_1
cw_en  en 0 5f

Xdut   en dco_pin div_pin pd_pin vdd_bias 0 bias

* ----------------------------------------------------------------------------
* Consumer diodes
* ----------------------------------------------------------------------------
* Loads stand for the consumers' mirror diodes: W/L = 10u/1u at 50 uA
* (DCO tail, CML divider) and 4u/1u at 20 uA (comparator).
Vi_dco dco_pin dco_d 0
Vi_div div_pin div_d 0
Vi_pd  pd_pin  pd_d  0
XLdco  dco_d dco_d 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u
XLdiv  div_d div_d 0 0 sg13_lv_nmos w=10u l=1u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u
XLpd   pd_d  pd_d  0 0 sg13_lv_nmos w=4u  l=1u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
cw_dco dco_pin 0 50f
cw_div div_pin 0 50f
cw_pd  pd_pin  0 50f

.tran 0.2n 1600n 0 1n

.control
run

meas tran i_off_dco avg i(vi_dco) from=150n to=195n
meas tran i_dco     avg i(vi_dco) from=1500n to=1600n
meas tran i_div     avg i(vi_div) from=1500n to=1600n
meas tran i_pd      avg i(vi_pd)  from=1500n to=1600n
meas tran i_vdd     avg i(vbias)  from=1500n to=1600n
meas tran v_supply  avg v(vdd_bias) from=1500n to=1600n
meas tran t_en      when v(en)=0.6 rise=1

* settled after the last sample outside the 1 % band
let outside  = abs(i(vi_dco) - i_dco) gt 0.01*abs(i_dco)
let t_settle = vecmax(outside*time)

let i_dco_ua   = i_dco*1e6
let i_div_ua   = i_div*1e6
let i_pd_ua    = i_pd*1e6
let i_off_ua   = i_off_dco*1e6
let settle_ns  = (t_settle - t_en)*1e9
let power_mw   = -i_vdd*v_supply*1e3
echo "i_dco_ua = $&i_dco_ua"
echo "i_div_ua = $&i_div_ua"
echo "i_pd_ua = $&i_pd_ua"
echo "i_off_ua = $&i_off_ua"
echo "settle_ns = $&settle_ns"
echo "power_mw = $&power_mw"
.endc

.end
