* ============================================================================
* peakdet.sp   tank amplitude detector and clocked comparator
* ============================================================================

.subckt peakdet inp inn target0 target1 target2 clk ibias amp_hi vdd vss

* ----------------------------------------------------------------------------
* Current mirror, 20 uA in, 4 uA to each hold node
* ----------------------------------------------------------------------------
XMb0    ibias   ibias   vss     vss  sg13_lv_nmos w=4u      l=1u     ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMb1    pk      ibias   vss     vss  sg13_lv_nmos w=0.8u    l=1u     ng=1  ad=0.232p as=0.232p pd=2.18u  ps=2.18u
XMb2    rep     ibias   vss     vss  sg13_lv_nmos w=0.8u    l=1u     ng=1  ad=0.232p as=0.232p pd=2.18u  ps=2.18u

* ----------------------------------------------------------------------------
* Reference ladder, 80 uA
* ----------------------------------------------------------------------------
* The replica gate (vr) is fixed and the detector bias (tap0..tap7) steps
* down with the code, so the comparator sees one common mode at every code.
* vr - tap is not half the level: it takes off the rectifier's drop (about
* 80 mV at the gate) and divides by the coupling ratio of 0.92, both fitted
* at typical. The drop grows with temperature while the ladder follows vdd,
* and at the slow and fast corners the two roughly cancel. At low supply and
* cold they add (about -11 % at ss, 1.14 V, -40 C).
* 4 um wide strips keep a tap's source resistance near 3 kohm, so the level
* and the coupling capacitors settle within two control clocks of a code
* change at slow. Equal widths keep the ratios of the 1 um fit.
XRl_top vdd  vr   vss rppd w=4u l=18.3u   b=0
XRl_ref vr   tap0 vss rppd w=4u l=24.57u  b=0
XRl_1   tap0 tap1 vss rppd w=4u l=7.45u   b=0
XRl_2   tap1 tap2 vss rppd w=4u l=7.66u   b=0
XRl_3   tap2 tap3 vss rppd w=4u l=7.78u   b=0
XRl_4   tap3 tap4 vss rppd w=4u l=7.87u   b=0
XRl_5   tap4 tap5 vss rppd w=4u l=7.95u   b=0
XRl_6   tap5 tap6 vss rppd w=4u l=8.03u   b=0
XRl_7   tap6 tap7 vss rppd w=4u l=8.07u   b=0
XRl_bot tap7 vss  vss rppd w=4u l=131.8u  b=0
XCvr    vr   vss  cap_cmim w=8u l=8u

* ----------------------------------------------------------------------------
* Code decode
* ----------------------------------------------------------------------------
XMi0n   tb0     target0 vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMi0p   tb0     target0 vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMi1n   tb1     target1 vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMi1p   tb1     target1 vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMi2n   tb2     target2 vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMi2p   tb2     target2 vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ----------------------------------------------------------------------------
* Tap select, binary tree of transmission gates
* ----------------------------------------------------------------------------
* The taps sit at 0.7 to 1 V, where the NMOS half barely conducts, so the
* PMOS half is the wide one.
XMs00n  tap0    tb0     s01     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs00p  tap0    target0 s01     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs01n  tap1    target0 s01     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs01p  tap1    tb0     s01     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs02n  tap2    tb0     s23     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs02p  tap2    target0 s23     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs03n  tap3    target0 s23     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs03p  tap3    tb0     s23     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs04n  tap4    tb0     s45     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs04p  tap4    target0 s45     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs05n  tap5    target0 s45     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs05p  tap5    tb0     s45     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs06n  tap6    tb0     s67     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs06p  tap6    target0 s67     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs07n  tap7    target0 s67     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs07p  tap7    tb0     s67     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u

XMs10n  s01     tb1     s03     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs10p  s01     target1 s03     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs11n  s23     target1 s03     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs11p  s23     tb1     s03     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs12n  s45     tb1     s47     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs12p  s45     target1 s47     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs13n  s67     target1 s47     vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs13p  s67     tb1     s47     vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u

XMs20n  s03     tb2     vb      vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs20p  s03     target2 vb      vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XMs21n  s47     target2 vb      vss  sg13_lv_nmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMs21p  s47     tb2     vb      vdd  sg13_lv_pmos w=4u      l=0.13u  ng=2  ad=0.6p   as=1.16p  pd=4.6u   ps=9.16u
XCvb    vb      vss     cap_cmim w=6u l=6u

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* The tank sits at vdd, too high for a replica gate that must reach a level
* above it. The tank is coupled on the bottom plate so that the plate's
* substrate capacitance hangs on the tank rather than on the gate. About
* 10 kohm of bias resistor sets a 1 ns time constant with the coupling
* capacitor and loads the tank with under 2 % of its own loss.
XCcp    gp      inp     cap_cmim w=8u l=8u
XCcn    gn      inn     cap_cmim w=8u l=8u
XRbp    vb      gp      vss     rppd w=0.5u l=20u b=0
XRbn    vb      gn      vss     rppd w=0.5u l=20u b=0

* ----------------------------------------------------------------------------
* Peak detector and replica
* ----------------------------------------------------------------------------
* Subthreshold followers. The hold caps give about 2 mV of ripple at 5 GHz
* and let pk fall 18 mV/ns after a swing step down.
XMdp    vdd     gp      pk      vss  sg13_lv_nmos w=2u      l=0.26u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMdn    vdd     gn      pk      vss  sg13_lv_nmos w=2u      l=0.26u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMrp    vdd     vr      rep     vss  sg13_lv_nmos w=2u      l=0.26u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMrn    vdd     vr      rep     vss  sg13_lv_nmos w=2u      l=0.26u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XCpk    pk      vss     cap_cmim w=12u l=12u
XCrep   rep     vss     cap_cmim w=12u l=12u

* ----------------------------------------------------------------------------
* StrongARM comparator
* ----------------------------------------------------------------------------
XMtail  tail    clk     vss     vss  sg13_lv_nmos w=2u      l=0.13u  ng=2  ad=0.29p  as=0.58p  pd=2.58u  ps=5.16u
XMinp   xp      pk      tail    vss  sg13_lv_nmos w=4u      l=0.26u  ng=2  ad=0.58p  as=1.16p  pd=4.58u  ps=9.16u
XMinn   xn      rep     tail    vss  sg13_lv_nmos w=4u      l=0.26u  ng=2  ad=0.58p  as=1.16p  pd=4.58u  ps=9.16u
XMlnp   outp    outn    xp      vss  sg13_lv_nmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMlnn   outn    outp    xn      vss  sg13_lv_nmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMlpp   outp    outn    vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMlpn   outn    outp    vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMrsp   outp    clk     vdd     vdd  sg13_lv_pmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMrsn   outn    clk     vdd     vdd  sg13_lv_pmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMrxp   xp      clk     vdd     vdd  sg13_lv_pmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMrxn   xn      clk     vdd     vdd  sg13_lv_pmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u

* ----------------------------------------------------------------------------
* Set-reset latch, holds through precharge
* ----------------------------------------------------------------------------
* Equal inverters isolate the comparator from the latch. Driven straight,
* the latch gates load outp and outn by its state and the comparator
* showed about 15 mV of hysteresis.
XMv1n   set     outp    vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMv1p   set     outp    vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMv2n   reset   outn    vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMv2p   reset   outn    vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

XMa1n   q       reset   vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMa2n   q       qb      vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMa1p   mid1    reset   vdd     vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMa2p   q       qb      mid1    vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMb1n   qb      set     vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMb2n   qb      q       vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMb1p   mid2    set     vdd     vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMb2p   qb      q       mid2    vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------
XMo1n   qn      q       vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMo1p   qn      q       vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMo2n   amp_hi  qn      vss     vss  sg13_lv_nmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMo2p   amp_hi  qn      vdd     vdd  sg13_lv_pmos w=2u      l=0.13u  ng=1  ad=0.58p  as=0.58p  pd=4.58u  ps=4.58u
XMd1n   qbn     qb      vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  ng=1  ad=0.145p as=0.145p pd=1.58u  ps=1.58u
XMd1p   qbn     qb      vdd     vdd  sg13_lv_pmos w=1u      l=0.13u  ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw_gp   gp   vss 2f
cw_gn   gn   vss 2f
cw_pk   pk   vss 3f
cw_rep  rep  vss 3f
cw_vb   vb   vss 5f
cw_outp outp vss 1f
cw_outn outn vss 1f

.ends peakdet
