* ============================================================================
* bias.sp   constant-gm bias with enable and mirror outputs
* ============================================================================

.subckt bias en ibias_dco ibias_div ibias_pd vdd vss

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
XMen_n  enb     en      vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMen_p  enb     en      vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ----------------------------------------------------------------------------
* Beta multiplier core, 20 uA a branch
* ----------------------------------------------------------------------------
* XM2 is four times XM1. The pair sits in moderate inversion (nbias near
* 0.47 V), so the current follows 1/(beta R^2) rather than PTAT.
XM1     nbias   nbias   vss     vss  sg13_lv_nmos w=4u      l=2u     ng=2  ad=0.58p  as=1.16p  pd=4.58u  ps=9.16u
XM2     pbias   nbias   src     vss  sg13_lv_nmos w=16u     l=2u     ng=8  ad=2.32p  as=2.61p  pd=18.3u  ps=20.6u
XR1     src     vss     vss     rppd w=1u l=24.3u b=0

XM3     pbias   pbias   vdd     vdd  sg13_lv_pmos w=16u     l=1u     ng=4  ad=2.32p  as=2.9p   pd=17.2u  ps=21.5u
XM4     nbias   pbias   vdd     vdd  sg13_lv_pmos w=16u     l=1u     ng=4  ad=2.32p  as=2.9p   pd=17.2u  ps=21.5u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The long PMOS keeps a 0.3 uA pull-up on kick while enabled. Once nbias
* rises, XMs2 holds kick low and XMs3 lets go of pbias.
XMs1    kick    enb     vdd     vdd  sg13_lv_pmos w=0.3u    l=20u    ng=1  ad=0.087p as=0.087p pd=1.18u  ps=1.18u
XMs2    kick    nbias   vss     vss  sg13_lv_nmos w=2u      l=0.26u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs3    pbias   kick    vss     vss  sg13_lv_nmos w=1u      l=0.26u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XMoff1  pbias   en      vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMoff2  pmirror en      vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMoff3  nbias   enb     vss     vss  sg13_lv_nmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMoff4  kick    enb     vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u

* ----------------------------------------------------------------------------
* Mirror gate filter
* ----------------------------------------------------------------------------
* Corner near 6 MHz with the mirror gates. The DCO tail carries its own filter, and this one
* must settle well inside the 1 us start.
XRf     pbias   pmirror vss     rppd w=0.5u l=50u b=0
XCf     vdd     pmirror cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Outputs, 5 uA a finger
* ----------------------------------------------------------------------------
XMdco   ibias_dco pmirror vdd     vdd  sg13_lv_pmos w=40u     l=1u     ng=10 ad=5.8p   as=6.96p  pd=46.4u  ps=55.7u
XMdiv   ibias_div pmirror vdd     vdd  sg13_lv_pmos w=40u     l=1u     ng=10 ad=5.8p   as=6.96p  pd=46.4u  ps=55.7u
XMpd    ibias_pd  pmirror vdd     vdd  sg13_lv_pmos w=16u     l=1u     ng=4  ad=2.32p  as=3.48p  pd=17.2u  ps=25.8u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw_pbias   pbias   vss 5f
cw_pmirror pmirror vss 10f
cw_nbias   nbias   vss 3f

.ends bias
