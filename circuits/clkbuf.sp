* ============================================================================
* clkbuf.sp   CML input, CMOS lane clock driver with duty loop
* ============================================================================

.subckt clkbuf inp inn out vdd vss

* ----------------------------------------------------------------------------
* Local reference
* ----------------------------------------------------------------------------

* about 110 uA at typical, (vdd - vgs) over the rppd, so the tail currents
* and the rppd loads' swings follow each other across the resistor spread
XRref  vdd    ref    vss  rppd w=1u l=19u b=0
XMref  ref    ref    vss  vss  sg13_lv_nmos w=2u l=0.26u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------

* bottom plate on the tank side; 30 fF in series with the pair's gate keeps
* the tank's load near 15 fF a side
XCcp   gp     inp    cap_cmim w=4.5u l=4.5u
XCcn   gn     inn    cap_cmim w=4.5u l=4.5u

* 9.8 kohm against 30 fF, high-pass near 0.5 GHz
XRbp   gp     vb     vss  rppd w=0.5u l=19u b=0
XRbn   gn     vb     vss  rppd w=0.5u l=19u b=0

* gates at 0.86 vdd, which leaves the tail mirror 0.2 V at the slow corner
XRv1   vdd    vb     vss  rppd w=0.5u l=6u b=0
XRv2   vb     vss    vss  rppd w=0.5u l=38u b=0
XCv    vb     vss    cap_cmim w=8u l=8u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------

* 1.1 mA tail (12 times the reference) into 810 ohm loads; the pair runs at
* high current density because its gate area is paid for in tank load
XM1    an     gp     ta   vss  sg13_lv_nmos w=8u l=0.13u ng=4  ad=1.36p as=2.04p pd=9.36u ps=14.04u
XM2    ap     gn     ta   vss  sg13_lv_nmos w=8u l=0.13u ng=4  ad=1.36p as=2.04p pd=9.36u ps=14.04u
XRL1   vdd    an     vss  rppd w=2u l=6u b=0
XRL2   vdd    ap     vss  rppd w=2u l=6u b=0
XMtA   ta     ref    vss  vss  sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.08p as=4.76p pd=28.08u ps=32.76u

* ----------------------------------------------------------------------------
* Differential to single-ended
* ----------------------------------------------------------------------------

* PMOS mirror load, so m swings from near the tail to near vdd. A second
* resistor-loaded pair and self-biased inverters had no gain left at 5 GHz
* at the slow corner, where every node carries a near-sine. The pair is
* wide for a low vgs, because it sits on the input pair's output level.
XM3    md     an     tc   vss  sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.72p pd=14.04u ps=18.72u
XM4    m      ap     tc   vss  sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.04p as=2.72p pd=14.04u ps=18.72u
XM5    md     md     vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u
XM6    m      md     vdd  vdd  sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.7p as=2.55p pd=11.36u ps=17.04u
XMtC   tc     ref    vss  vss  sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.08p as=4.76p pd=28.08u ps=32.76u

* ----------------------------------------------------------------------------
* Coupling and duty loop
* ----------------------------------------------------------------------------

* 73 fF against about 8 fF at x passes 0.9 of m
XC2    x      m      cap_cmim w=7u l=7u

* The chain inverts, and its DC gain is far above its gain at 5 GHz, so x
* sets the duty long before it sets the swing. The output's average,
* low-passed, biases x, and the loop settles where the first inverter's
* trip point sits on that average, about vdd/2. Rf and Cf put the loop's
* pole near 19 MHz and Rz its zero near 370 MHz, which damps the loop at the
* slow corner, where the chain's duty gain is highest. A 2 ns pole without
* the zero rang for 10 ns there.
* With no input the loop and the chain relax-oscillate, so out is not quiet
* while the DCO is stopped.
XRbx   x      ctl    vss  rppd w=0.5u l=5u b=0
XRf    out    ctl    vss  rppd w=0.5u l=76u b=0
XRz    ctl    cz     vss  rppd w=0.5u l=4u b=0
XCf    cz     vss    cap_cmim w=12u l=12u

* ----------------------------------------------------------------------------
* Inverter chain
* ----------------------------------------------------------------------------

* At the slow corner an inverter's gain at 5 GHz is about 1.5 at fanout 1
* and 1.2 at fanout 1.6, so the first two stages are equal and the rest
* taper at 1.6. PMOS 1.6 times the NMOS, the fastest ratio here.
XI1N   y1     x      vss  vss  sg13_lv_nmos w=2u l=0.13u ng=2   ad=0.34p as=0.68p pd=2.68u ps=5.36u
XI1P   y1     x      vdd  vdd  sg13_lv_pmos w=3.2u l=0.13u ng=2 ad=0.544p as=1.088p pd=3.88u ps=7.76u
XI2N   y2     y1     vss  vss  sg13_lv_nmos w=2u l=0.13u ng=2   ad=0.34p as=0.68p pd=2.68u ps=5.36u
XI2P   y2     y1     vdd  vdd  sg13_lv_pmos w=3.2u l=0.13u ng=2 ad=0.544p as=1.088p pd=3.88u ps=7.76u
XI3N   y3     y2     vss  vss  sg13_lv_nmos w=3.2u l=0.13u ng=2 ad=0.544p as=1.088p pd=3.88u ps=7.76u
XI3P   y3     y2     vdd  vdd  sg13_lv_pmos w=5.2u l=0.13u ng=2 ad=0.884p as=1.768p pd=5.88u ps=11.76u
XI4N   y4     y3     vss  vss  sg13_lv_nmos w=5.2u l=0.13u ng=2 ad=0.884p as=1.768p pd=5.88u ps=11.76u
XI4P   y4     y3     vdd  vdd  sg13_lv_pmos w=8.4u l=0.13u ng=4 ad=1.428p as=2.142p pd=9.76u ps=14.64u

* output driver, 50 fF at 5 GHz rail to rail at the slow corner
XI5N   out    y4     vss  vss  sg13_lv_nmos w=8.4u l=0.13u ng=4 ad=1.428p as=2.142p pd=9.76u ps=14.64u
XI5P   out    y4     vdd  vdd  sg13_lv_pmos w=13.6u l=0.13u ng=4 ad=2.312p as=3.468p pd=14.96u ps=22.44u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

cw_inp   inp    vss  2f
cw_inn   inn    vss  2f
cw_ref   ref    vss  3f
cw_ap    ap     vss  2f
cw_an    an     vss  2f
cw_m     m      vss  4f
cw_x     x      vss  1f
cw_ctl   ctl    vss  2f
cw_y4    y4     vss  2f
cw_out   out    vss  3f

.ends clkbuf
