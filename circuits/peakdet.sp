* ============================================================================
* peakdet.sp   tank amplitude detector and clocked comparator
* ============================================================================

.subckt peakdet inp inn target0 target1 target2 clk ibias amp_hi vdd vss

* ----------------------------------------------------------------------------
* Current mirror, 20 uA in
* ----------------------------------------------------------------------------
* The replica runs at 2.3 times the followers' current density. Its extra
* V_GS, n V_T ln 2.3 on the same devices, tracks the followers' rectification
* drop, which grows with temperature, and cancels it in pk - rep.
XMb0    ibias   ibias   vss     vss  sg13_lv_nmos w=4u      l=1u     ng=1  ad=1.16p  as=1.16p  pd=8.58u  ps=8.58u
XMb1    pk      ibias   vss     vss  sg13_lv_nmos w=0.8u    l=1u     ng=1  ad=0.232p as=0.232p pd=2.18u  ps=2.18u
XMb2    rep     ibias   vss     vss  sg13_lv_nmos w=1.84u   l=1u     ng=1  ad=0.534p as=0.534p pd=4.26u  ps=4.26u
XMb3    tail_a  ibias   vss     vss  sg13_lv_nmos w=0.8u    l=1u     ng=1  ad=0.232p as=0.232p pd=2.18u  ps=2.18u

* ----------------------------------------------------------------------------
* Reference current, V_BE/R1 plus delta-V_BE/R2
* ----------------------------------------------------------------------------
* A current-mode sum, because a 1.2 V bandgap does not fit in 1.14 V. The
* amplifier holds a and b equal, so Q1 and Q2 carry equal currents and R2
* sees delta-V_BE. R1/R2 is 8.0, a little below the ratio for a flat
* current: the level then falls about 0.025 %/K, the followers' own gain
* drift.
* Every resistor is rppd like the ladder, so the level is a ratio of rppd
* and its temperature coefficient cancels. About 5 uA in each pnp and 9 uA
* in each R1 at 25 C.
* Q1 is one 4x4 um unit and Q2 eight, so a sits near 0.83 V at -40 C and
* the sources keep 0.3 V at 1.14 V.
XQ1     vss     vss     a       pnpMPA a=16p p=16u
XQ2a    vss     vss     c       pnpMPA a=16p p=16u
XQ2b    vss     vss     c       pnpMPA a=16p p=16u
XQ2c    vss     vss     c       pnpMPA a=16p p=16u
XQ2d    vss     vss     c       pnpMPA a=16p p=16u
XQ2e    vss     vss     c       pnpMPA a=16p p=16u
XQ2f    vss     vss     c       pnpMPA a=16p p=16u
XQ2g    vss     vss     c       pnpMPA a=16p p=16u
XQ2h    vss     vss     c       pnpMPA a=16p p=16u
XR2     b       c       vss     rppd w=1u l=41u    b=0
XR1a    a       vss     vss     rppd w=1u l=329u   b=0
XR1b    b       vss     vss     rppd w=1u l=329u   b=0

* Wide long sources keep about 0.1 V of saturation voltage at 1.14 V and
* -40 C. The ladder gets four times P1 through two copies of P1 and two of
* the NMOS diode. Unit copies, because the kit's finger edge effects moved
* a 2:4 finger ratio to 1.73. The NMOS mirror is 8 um long so that the
* ladder's drain, which follows vdd, moves its current 1 % across the
* supply range.
XMp1    a       vg      vdd     vdd  sg13_lv_pmos w=20u     l=2u     ng=4  ad=2.9p   as=4.35p  pd=21.16u ps=31.74u
XMp2    b       vg      vdd     vdd  sg13_lv_pmos w=20u     l=2u     ng=4  ad=2.9p   as=4.35p  pd=21.16u ps=31.74u
XMp3a   nd      vg      vdd     vdd  sg13_lv_pmos w=20u     l=2u     ng=4  ad=2.9p   as=4.35p  pd=21.16u ps=31.74u
XMp3b   nd      vg      vdd     vdd  sg13_lv_pmos w=20u     l=2u     ng=4  ad=2.9p   as=4.35p  pd=21.16u ps=31.74u
XMnd    nd      nd      vss     vss  sg13_lv_nmos w=10u     l=8u     ng=2  ad=1.45p  as=2.9p   pd=10.58u ps=21.16u
XMnsa   bot     nd      vss     vss  sg13_lv_nmos w=10u     l=8u     ng=2  ad=1.45p  as=2.9p   pd=10.58u ps=21.16u
XMnsb   bot     nd      vss     vss  sg13_lv_nmos w=10u     l=8u     ng=2  ad=1.45p  as=2.9p   pd=10.58u ps=21.16u

* Amplifier, 4 uA tail. b drives the diode side, so a rise in b lifts vg
* and turns the sources down. The loads run at P1's current density, so
* the balanced output is near P1's own gate voltage, and the systematic
* offset stays within 1.4 mV (about 2 % of delta-V_BE) at every corner.
* 8x2 um inputs keep the random offset near 1 mV.
XMa_b   xd      b       tail_a  vss  sg13_lv_nmos w=8u      l=2u     ng=2  ad=1.16p  as=2.32p  pd=8.58u  ps=17.16u
XMa_a   vg      a       tail_a  vss  sg13_lv_nmos w=8u      l=2u     ng=2  ad=1.16p  as=2.32p  pd=8.58u  ps=17.16u
XMl_d   xd      xd      vdd     vdd  sg13_lv_pmos w=3u      l=2u     ng=1  ad=0.87p  as=0.87p  pd=6.58u  ps=6.58u
XMl_g   vg      xd      vdd     vdd  sg13_lv_pmos w=3u      l=2u     ng=1  ad=0.87p  as=0.87p  pd=6.58u  ps=6.58u

* Start-up. With no current the amplifier's inputs sit at 0 V and vg
* floats high. The long PMOS holds kick high until a reaches a threshold,
* and XMs3 pulls vg down until then.
XMs1    kick    vss     vdd     vdd  sg13_lv_pmos w=0.3u    l=20u    ng=1  ad=0.087p as=0.087p pd=1.18u  ps=1.18u
XMs2    kick    a       vss     vss  sg13_lv_nmos w=1u      l=0.5u   ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u
XMs3    vg      kick    vss     vss  sg13_lv_nmos w=1u      l=1u     ng=1  ad=0.29p  as=0.29p  pd=2.58u  ps=2.58u

* ----------------------------------------------------------------------------
* Reference ladder, 55 uA
* ----------------------------------------------------------------------------
* The replica gate (vr) sits 90 mV below vdd and the detector bias
* (tap0..tap7) steps down with the code, so the comparator sees one common
* mode at every code. vr - tap is the reference current times rppd, with
* the rectification drop taken off and divided by the coupling ratio, both
* fitted at typical. 4 um wide strips match the ratios.
XRl_top vdd  vr   vss rppd w=4u l=25u     b=0
XRl_ref vr   tap0 vss rppd w=4u l=47.58u   b=0
XRl_1   tap0 tap1 vss rppd w=4u l=11.23u   b=0
XRl_2   tap1 tap2 vss rppd w=4u l=11.43u   b=0
XRl_3   tap2 tap3 vss rppd w=4u l=11.62u   b=0
XRl_4   tap3 tap4 vss rppd w=4u l=11.72u   b=0
XRl_5   tap4 tap5 vss rppd w=4u l=11.82u   b=0
XRl_6   tap5 tap6 vss rppd w=4u l=12.02u   b=0
XRl_7   tap6 tap7 vss rppd w=4u l=12.12u   b=0
XRl_bot tap7 bot  vss rppd w=4u l=2u      b=0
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
cw_vg   vg   vss 5f
cw_a    a    vss 3f
cw_b    b    vss 3f
cw_outp outp vss 1f
cw_outn outn vss 1f

.ends peakdet
