* ============================================================================
* clkbuf.sp   AC-coupled CML-to-CMOS clock buffer
* ============================================================================

.subckt clkbuf inp inn out vdd vss

* ----------------------------------------------------------------------------
* Input coupling and self-biased first stage
* ----------------------------------------------------------------------------

* bottom plate on the tank side, so its substrate parasitic loads the tank
* and not the gate
XCcp   p0    inp   cap_cmim w=4.5u l=4.5u
XCcn   n0    inn   cap_cmim w=4.5u l=4.5u

* 20 kohm feedback, bias at the trip point
XRp    p1    p0    vss  rppd w=0.5u l=38u b=0
XRn    n1    n0    vss  rppd w=0.5u l=38u b=0

* first stage, 3u/9u for a gain near 2 at 5 GHz into an equal second stage
XApN   p1    p0    vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XApP   p1    p0    vdd  vdd  sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
XAnN   n1    n0    vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XAnP   n1    n0    vdd  vdd  sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u

* ----------------------------------------------------------------------------
* Gain stages
* ----------------------------------------------------------------------------

* Fanout stays near 1.5 per stage for gain at 5 GHz. PMOS are 3x the NMOS
* because the slow corner stretches the high time through the chain at 2x.
XBpN   p2    p1    vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XBpP   p2    p1    vdd  vdd  sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
XBnN   n2    n1    vss  vss  sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XBnP   n2    n1    vdd  vdd  sg13_lv_pmos w=9u l=0.13u ng=1 ad=3.06p as=3.06p pd=18.68u ps=18.68u
XCpN   p3    p2    vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XCpP   p3    p2    vdd  vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XCnN   n3    n2    vss  vss  sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XCnP   n3    n2    vdd  vdd  sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XDpN   p4    p3    vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XDpP   p4    p3    vdd  vdd  sg13_lv_pmos w=18u l=0.13u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u
XDnN   n4    n3    vss  vss  sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XDnP   n4    n3    vdd  vdd  sg13_lv_pmos w=18u l=0.13u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u

* The keepers pull p4 and n4 to cross together, which cancels the duty error
* that both sides share. Keep them near this size: at 1u/2u on a 4u/8u stage
* they latched and the output stopped below 0.6 V of input.
XKpN   p4    n4    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKpP   p4    n4    vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XKnN   n4    p4    vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XKnP   n4    p4    vdd  vdd  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ----------------------------------------------------------------------------
* Output driver
* ----------------------------------------------------------------------------

* Five inversions from inn put out in phase with inp. The p side drives a
* dummy copy so that p4 and n4 see equal loads.
XOpN   dummy p4    vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XOpP   dummy p4    vdd  vdd  sg13_lv_pmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u
XOnN   out   n4    vss  vss  sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XOnP   out   n4    vdd  vdd  sg13_lv_pmos w=30u l=0.13u ng=4 ad=5.7p as=7.95p pd=31.52u ps=47.12u

* wire estimates
cw_inp   inp    vss  2f
cw_inn   inn    vss  2f
cw_p0    p0     vss  1f
cw_n0    n0     vss  1f
cw_p4    p4     vss  2f
cw_n4    n4     vss  2f
cw_out   out    vss  3f

.ends clkbuf
