* ============================================================================
* bbpd.sp   bang-bang phase detector, StrongARM with retiming
* ============================================================================

* ref and fb race into one StrongARM through identical buffers. Each input
* drives one side of the pair and one of two parallel tail devices, so the
* first edge both arms the sampler and leads the race, and the flip point
* sits at zero skew by symmetry at every corner. A sampler clocked by ref
* alone decided about 50 ps after its clock, and that aperture moved with
* corner, so a matched fb chain left -1.5 ps and +0.9 ps of offset at slow
* and fast.
*
* The first stages still see the pin edges, and an inverter's delay grows
* with a slow edge. Equal drives on ref and fb give equal delays. In pll_core
* the reference buffer drives a loaded net with a slow upper half against the
* divider's output stage, which puts the zero at fb 10 to 23 ps late
* (hacpll.detector measures it for the loop and model benches).

.subckt bbpd ref fb fbb dec decb vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

* Every device, load and tap on the ref side has its mirror on the fb side.
* first stage: about 2 fF on the pin, and a 1.375 ratio puts its threshold
* within 10 mV of vdd/2 at every corner
XR1N   r1     ref    vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XR1P   r1     ref    vdd    vdd  sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XF1N   f1     fb     vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XF1P   f1     fb     vdd    vdd  sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u

* fanout of about 3 a stage up to the sampler's gates (about 15 fF)
XR2N   r2     r1     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XR2P   r2     r1     vdd    vdd  sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
XR3N   r3     r2     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XR3P   r3     r2     vdd    vdd  sg13_lv_pmos w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u
XR4N   ri     r3     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XR4P   ri     r3     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XF2N   f2     f1     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XF2P   f2     f1     vdd    vdd  sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u
XF3N   f3     f2     vss    vss  sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XF3P   f3     f2     vdd    vdd  sg13_lv_pmos w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u
XF4N   fi     f3     vss    vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XF4P   fi     f3     vdd    vdd  sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* fbb gets the same first two stages as fb, so the divider sees equal loads
XB1N   b1     fbb    vss    vss  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XB1P   b1     fbb    vdd    vdd  sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u
XB2N   b2     b1     vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB2P   b2     b1     vdd    vdd  sg13_lv_pmos w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u

* Retiming clock, tapped after the third stage through two kit inverters.
* The fb side carries the same tap, unloaded behind its first inverter.
Xrt1   rt1    r3     vdd    vss  sg13g2_inv_1
Xrt2   refb   rt1    vdd    vss  sg13g2_inv_1
Xft1   ft1    f3     vdd    vss  sg13g2_inv_1
Xft2   ft2    ft1    vdd    vss  sg13g2_inv_1

* ----------------------------------------------------------------------------
* StrongARM sampler
* ----------------------------------------------------------------------------

* two tail devices in parallel, so the first edge turns the sampler on
XTR    tail   ri     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XTF    tail   fi     vss    vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* input pair: fb early pulls x1 and o1 down first
XM1    x1     fi     tail   vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM2    x2     ri     tail   vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* regenerative pair
XM3    o1     o2     x1     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4    o2     o1     x2     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5    o1     o2     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM6    o2     o1     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Precharge runs only while both inputs are low, through two series devices a
* node. The order in each stack is mirrored, so ri and fi see equal loads.
XP1A   p1     ri     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP1B   o1     fi     p1     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2A   p2     fi     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP2B   o2     ri     p2     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP3A   p3     ri     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP3B   x1     fi     p3     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP4A   p4     fi     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XP4B   x2     ri     p4     vdd  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* SR latch, holds the decision through precharge
* ----------------------------------------------------------------------------

* The inverters give o1 and o2 equal loads whatever the latch holds, so the
* last decision cannot bias the next one.
Xset1  s1     o1     vdd    vss  sg13g2_inv_1
Xset2  s2     o2     vdd    vss  sg13g2_inv_1
Xlate  late   s1     early  vdd  vss  sg13g2_nor2_1
Xearly early  s2     late   vdd  vss  sg13g2_nor2_1

* ----------------------------------------------------------------------------
* Retiming on the falling ref edge
* ----------------------------------------------------------------------------

Xdec   dec    dec_n  refb   late   vdd  vdd  vss  sg13g2_dfrbp_1
Xdecb  decb   decb_n refb   early  vdd  vdd  vss  sg13g2_dfrbp_1

* wire estimates
cw_ri    ri     vss  2f
cw_fi    fi     vss  2f
cw_b2    b2     vss  1f
cw_tail  tail   vss  1f
cw_o1    o1     vss  1f
cw_o2    o2     vss  1f
cw_refb  refb   vss  2f
cw_ft2   ft2    vss  2f

.ends bbpd
