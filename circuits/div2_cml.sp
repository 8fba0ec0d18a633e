* ============================================================================
* div2_cml.sp   CML divide-by-2 on the DCO tank
* ============================================================================

.subckt div2_cml inp inn rst ibias outp outn vdd vss

* ----------------------------------------------------------------------------
* Reset buffer
* ----------------------------------------------------------------------------
* Local buffer, so the logic sees one small gate instead of 60u of reset devices.
XMR1  rstb  rst   vdd   vdd sg13_lv_pmos w=1u  l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR2  rstb  rst   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR3  rsti  rstb  vdd   vdd sg13_lv_pmos w=8u  l=0.13u ng=4  ad=1.2p  as=1.8p  pd=9.2u  ps=13.8u
XMR4  rsti  rstb  vss   vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.6p  as=1.2p  pd=4.6u  ps=9.2u

* ----------------------------------------------------------------------------
* Clock bias
* ----------------------------------------------------------------------------
* The clock devices' sources sit on vss, with no tail. A mirror tail below
* them left 0.15 V across it at slow and the clock pair in triode, so the low
* end of the swing range steered too little current to divide. The diode is
* two fingers of a clock device, so each clock device idles at 5 x 50 uA and
* the clock swing then modulates it freely.
XMB   ibias ibias vss   vss sg13_lv_nmos w=4u  l=0.13u ng=2  ad=0.6p  as=1.2p  pd=4.6u  ps=9.2u

* 4.9 kohm and 150 fF keep the tank's second harmonic off the diode
XRBC  ibias ckbias vss  rppd w=0.5u l=9.3u b=0
XCBC  ckbias vss  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Clock coupling
* ----------------------------------------------------------------------------
* 300 fF against about 70 fF of clock gates passes 0.8 of the tank swing.
* 10 kohm to the bias puts the high-pass corner near 45 MHz.
XCCP  inp   ckp   cap_cmim w=14u l=14u
XCCN  inn   ckn   cap_cmim w=14u l=14u
XRGP  ckbias ckp  vss rppd w=0.5u l=19u b=0
XRGN  ckbias ckn  vss rppd w=0.5u l=19u b=0

* ----------------------------------------------------------------------------
* Master latch, transparent while ckn is high
* ----------------------------------------------------------------------------
XMCM1 trkm  ckn   vss   vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMCM2 hldm  ckp   vss   vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

* tracking pair, inverting feedback from the slave
XMDM1 mn    outn  trkm  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMDM2 mp    outp  trkm  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

* holding pair
XMLM1 mn    mp    hldm  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMLM2 mp    mn    hldm  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

* Reset pulls mp low against the tracking pair. Its gate is the full vdd,
* so the holding phase settles the master in the reset state.
XMRM1 mp    rsti  trkm  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMRM2 mp    rsti  hldm  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

* 681 ohm loads. About 0.4 V single-ended at the low end of the range, and
* up to 0.85 V at the high end, where the clock devices' peaks are larger.
XRMP  vdd   mp    vss rppd w=2u l=5u b=0
XRMN  vdd   mn    vss rppd w=2u l=5u b=0

* ----------------------------------------------------------------------------
* Slave latch, transparent while ckp is high
* ----------------------------------------------------------------------------
XMCS1 trks  ckp   vss   vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMCS2 hlds  ckn   vss   vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

XMDS1 outn  mp    trks  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMDS2 outp  mn    trks  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

XMLS1 outn  outp  hlds  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u
XMLS2 outp  outn  hlds  vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.0p  as=3.6p  pd=25u   ps=30u

* Reset agrees with the held master here, so these only make the state static.
XMRS1 outp  rsti  trks  vss sg13_lv_nmos w=10u l=0.13u ng=5  ad=1.8p  as=1.5p  pd=14.4u ps=12u
XMRS2 outp  rsti  hlds  vss sg13_lv_nmos w=10u l=0.13u ng=5  ad=1.8p  as=1.5p  pd=14.4u ps=12u

XRSP  vdd   outp  vss rppd w=2u l=5u b=0
XRSN  vdd   outn  vss rppd w=2u l=5u b=0

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cw_inp   inp   vss 4f
cw_inn   inn   vss 4f
cw_ckp   ckp   vss 3f
cw_ckn   ckn   vss 3f
cw_mp    mp    vss 3f
cw_mn    mn    vss 3f
cw_outp  outp  vss 6f
cw_outn  outn  vss 6f
cw_rsti  rsti  vss 6f

.ends div2_cml
