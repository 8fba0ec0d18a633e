* ============================================================================
* bbpd.sp   bang-bang phase detector, StrongARM with retiming
* ============================================================================

.subckt bbpd ref fb fbb dec decb vdd vss

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

* clock path, two stages into the sampler clock (about 30 fF)
XR1N   refn   ref    vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XR1P   refn   ref    vdd    vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XR2N   clk    refn   vss    vss  sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
XR2P   clk    refn   vdd    vdd  sg13_lv_pmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u

* feedback paths
* Four stages delay fb and fbb by the clock path plus the sampler's aperture
* (about 50 ps after clk), so that the decision flips at zero skew between
* the pins. The third stage trims it: 0.39u/0.58u nulls the offset at
* typical, and 0.04u of width moves it by about 2.5 ps.
XF1N   fb1    fb     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XF1P   fb1    fb     vdd    vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XF2N   fb2    fb1    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XF2P   fb2    fb1    vdd    vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XF3N   fb3    fb2    vss    vss  sg13_lv_nmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XF3P   fb3    fb2    vdd    vdd  sg13_lv_pmos w=0.58u l=0.13u ng=1 ad=0.1972p as=0.1972p pd=1.84u ps=1.84u
XF4N   fbi    fb3    vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XF4P   fbi    fb3    vdd    vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
XB1N   fbb1   fbb    vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB1P   fbb1   fbb    vdd    vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XB2N   fbb2   fbb1   vss    vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XB2P   fbb2   fbb1   vdd    vdd  sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XB3N   fbb3   fbb2   vss    vss  sg13_lv_nmos w=0.39u l=0.13u ng=1 ad=0.1326p as=0.1326p pd=1.46u ps=1.46u
XB3P   fbb3   fbb2   vdd    vdd  sg13_lv_pmos w=0.58u l=0.13u ng=1 ad=0.1972p as=0.1972p pd=1.84u ps=1.84u
XB4N   fbbi   fbb3   vss    vss  sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XB4P   fbbi   fbb3   vdd    vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u

* ----------------------------------------------------------------------------
* StrongARM sampler
* ----------------------------------------------------------------------------

* tail and input pair, a wide tail to empty the tail node quickly
XMT    tail   clk    vss    vss  sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XM1    x1     fbi    tail   vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM2    x2     fbbi   tail   vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* regenerative pair
XM3    o1     o2     x1     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4    o2     o1     x2     vss  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM5    o1     o2     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM6    o2     o1     vdd    vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* precharge of all four nodes clears the last decision
XM7    o1     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8    o2     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9    x1     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10   x2     clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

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

Xrefb  refb   clk    vdd    vss  sg13g2_inv_1
Xdec   dec    dec_n  refb   late   vdd  vdd  vss  sg13g2_dfrbp_1
Xdecb  decb   decb_n refb   early  vdd  vdd  vss  sg13g2_dfrbp_1

* wire estimates
cw_clk   clk    vss  2f
cw_fbi   fbi    vss  1f
cw_fbbi  fbbi   vss  1f
cw_o1    o1     vss  1f
cw_o2    o2     vss  1f
cw_refb  refb   vss  2f

.ends bbpd
