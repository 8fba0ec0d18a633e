* ============================================================================
* dco_core.sp   NMOS LC DCO core with tail DAC and tuning banks
* ============================================================================
* Amplitude-plateau biasing: the tail DAC code is raised until swing stops
* growing, where the tail legs leave saturation (Kim, High Performance RF CMOS
* VCOs for Wireless Communication, Chapter 3.2.1). The tail mirror gate is RC
* filtered (Chapter 4.6.2) and the DAC switches its legs in series below the
* tank, never the filtered gate, so a code change moves the tail at once.

.subckt dco_core outp outn ibias tail0 tail1 tail2 tail3 tail4 tail5 coarse0 coarse1 coarse2 coarse3
+ coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27
+ fine28 fine29 fine30 fine31 sub0 sub1 sub2 sub3 prop0 prop1 prop2 prop3 vdd vss

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
xm_pair_p  outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u   $ minimum length, start-up gm about 3x the tank loss
xm_pair_n  outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u   $ drains on the inner fingers

* ----------------------------------------------------------------------------
* Tail DAC
* ----------------------------------------------------------------------------
* Filtered mirror gate. 5 kohm with 1 pF and the leg gates gives about 10 ns,
* so the kick of the legs' gate-drain charge at start is gone within a step.
xm_diode   ibias ibias vss vss sg13_lv_nmos w=0.6u l=1.04u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ 0.5 V overdrive, so the legs leave saturation near the knee; long for flicker
xr_filt    ibias tail_gate vss rppd w=0.5u l=9.6u b=0   $ 5 kohm
xc_filt    tail_gate vss cap_cmim w=26u l=26u   $ 1 pF

xm_leg0    leg0 tail_gate vss vss sg13_lv_nmos w=1.8u l=1.04u ng=3 ad=0.432p as=0.432p pd=3.84u ps=3.84u   $ 3 x the diode, 0.15 mA
xm_tsw0    tail tail0 leg0 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u   $ about 30 mV at the leg current
xm_leg1    leg1 tail_gate vss vss sg13_lv_nmos w=3.6u l=1.04u ng=6 ad=0.684p as=0.864p pd=5.88u ps=7.68u   $ 6 x the diode, 0.3 mA
xm_tsw1    tail tail1 leg1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u   $ about 30 mV at the leg current
xm_leg2    leg2 tail_gate vss vss sg13_lv_nmos w=7.2u l=1.04u ng=12 ad=1.368p as=1.548p pd=11.76u ps=13.56u   $ 12 x the diode, 0.6 mA
xm_tsw2    tail tail2 leg2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u   $ about 30 mV at the leg current
xm_leg3    leg3 tail_gate vss vss sg13_lv_nmos w=14.4u l=1.04u ng=24 ad=2.736p as=2.916p pd=23.52u ps=25.32u   $ 24 x the diode, 1.2 mA
xm_tsw3    tail tail3 leg3 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u   $ about 30 mV at the leg current
xm_leg4    leg4 tail_gate vss vss sg13_lv_nmos w=28.8u l=1.04u ng=48 ad=5.472p as=5.652p pd=47.04u ps=48.84u   $ 48 x the diode, 2.4 mA
xm_tsw4    tail tail4 leg4 vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u   $ about 30 mV at the leg current
xm_leg5    leg5 tail_gate vss vss sg13_lv_nmos w=57.6u l=1.04u ng=96 ad=10.94p as=11.12p pd=94.08u ps=95.88u   $ 96 x the diode, 4.8 mA
xm_tsw5    tail tail5 leg5 vss sg13_lv_nmos w=96u l=0.13u ng=32 ad=18.24p as=19.14p pd=108.2u ps=114.8u   $ about 30 mV at the leg current

cw_tail    tail      vss  10f   $ wire estimate
cw_gate    tail_gate vss  20f   $ wire estimate

* ----------------------------------------------------------------------------
* Tank rails
* ----------------------------------------------------------------------------
cw_outp    outp vss 25f   $ wire estimate, rails to pair and banks
cw_outn    outn vss 25f   $ wire estimate, rails to pair and banks
xc_padp    outp vss cap_cmim w=24.66u l=24.66u   $ puts 5.0 GHz at coarse 16
xc_padn    outn vss cap_cmim w=24.66u l=24.66u

* ----------------------------------------------------------------------------
* Bank bias
* ----------------------------------------------------------------------------
* vbank sits at vdd/2, so every varactor stays below 1.65 V while the tank
* peaks at vdd plus half the swing.
xr_div_hi  vdd vbank vss rppd w=0.5u l=9.6u b=0   $ 5 kohm each, 120 uA: the fine nodes' code-step charge returns through it
xr_div_lo  vbank vss vss rppd w=0.5u l=9.6u b=0
xc_vbank   vbank vss cap_cmim w=10u l=10u
cw_vbank   vbank vss 10f   $ wire estimate

* ----------------------------------------------------------------------------
* Coarse bank
* ----------------------------------------------------------------------------
* A code bit at 1 opens its switch, so the inverters below drive the gates.
* An open switch has its plates held at vdd/2 by a divider from its own code
* line, and a closed one at 0 V, so no bias current flows through a closed bit.
xm_cinv_n0 cgate0 coarse0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_cinv_p0 cgate0 coarse0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_cinv_n1 cgate1 coarse1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_cinv_p1 cgate1 coarse1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_cinv_n2 cgate2 coarse2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_cinv_p2 cgate2 coarse2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_cinv_n3 cgate3 coarse3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_cinv_p3 cgate3 coarse3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_cinv_n4 cgate4 coarse4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_cinv_p4 cgate4 coarse4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xc_cp0     outp cp0 cap_cmim w=4.01u l=4.01u   $ 24 fF LSB, about 30 MHz a band
xc_cn0     outn cn0 cap_cmim w=4.01u l=4.01u
xm_csw0    cp0 cgate0 cn0 vss sg13_lv_nmos w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u   $ Q near 50 when closed
xm_cpdp0   cp0 cgate0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ holds the plates at 0 V when closed
xm_cpdn0   cn0 cgate0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xr_cdh0    coarse0 cbias0 vss rppd w=0.5u l=153.6u b=0   $ 80 kohm
xr_cdl0    cbias0 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp0    cp0 cbias0 vss rppd w=0.5u l=76.8u b=0   $ 40 kohm
xr_cbn0    cn0 cbias0 vss rppd w=0.5u l=76.8u b=0

xc_cp1     outp cp1 cap_cmim w=5.671u l=5.671u
xc_cn1     outn cn1 cap_cmim w=5.671u l=5.671u
xm_csw1    cp1 cgate1 cn1 vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u
xm_cpdp1   cp1 cgate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xm_cpdn1   cn1 cgate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xr_cdh1    coarse1 cbias1 vss rppd w=0.5u l=153.6u b=0
xr_cdl1    cbias1 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp1    cp1 cbias1 vss rppd w=0.5u l=76.8u b=0
xr_cbn1    cn1 cbias1 vss rppd w=0.5u l=76.8u b=0

xc_cp2     outp cp2 cap_cmim w=8.02u l=8.02u
xc_cn2     outn cn2 cap_cmim w=8.02u l=8.02u
xm_csw2    cp2 cgate2 cn2 vss sg13_lv_nmos w=48u l=0.13u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u
xm_cpdp2   cp2 cgate2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xm_cpdn2   cn2 cgate2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xr_cdh2    coarse2 cbias2 vss rppd w=0.5u l=153.6u b=0
xr_cdl2    cbias2 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp2    cp2 cbias2 vss rppd w=0.5u l=76.8u b=0
xr_cbn2    cn2 cbias2 vss rppd w=0.5u l=76.8u b=0

xc_cp3     outp cp3 cap_cmim w=11.34u l=11.34u
xc_cn3     outn cn3 cap_cmim w=11.34u l=11.34u
xm_csw3    cp3 cgate3 cn3 vss sg13_lv_nmos w=96u l=0.13u ng=48 ad=18.24p as=18.84p pd=114.2u ps=118.8u
xm_cpdp3   cp3 cgate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u
xm_cpdn3   cn3 cgate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u
xr_cdh3    coarse3 cbias3 vss rppd w=0.5u l=153.6u b=0
xr_cdl3    cbias3 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp3    cp3 cbias3 vss rppd w=0.5u l=76.8u b=0
xr_cbn3    cn3 cbias3 vss rppd w=0.5u l=76.8u b=0

xc_cp4     outp cp4 cap_cmim w=16.04u l=16.04u
xc_cn4     outn cn4 cap_cmim w=16.04u l=16.04u
xm_csw4    cp4 cgate4 cn4 vss sg13_lv_nmos w=192u l=0.13u ng=96 ad=36.48p as=37.08p pd=228.5u ps=233.1u
xm_cpdp4   cp4 cgate4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
xm_cpdn4   cn4 cgate4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
xr_cdh4    coarse4 cbias4 vss rppd w=0.5u l=153.6u b=0
xr_cdl4    cbias4 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp4    cp4 cbias4 vss rppd w=0.5u l=76.8u b=0
xr_cbn4    cn4 cbias4 vss rppd w=0.5u l=76.8u b=0


* ----------------------------------------------------------------------------
* Fine, sub and prop banks
* ----------------------------------------------------------------------------
* Each bank and side shares one inner node, coupled to the tank by one MIM
* and held at vbank by one rppd. A resistor per cell can't be used because an
* rppd of the needed value loads a femtofarad cell with more parasitic
* capacitance than the cell has. The fine and sub nodes carry the same
* varactor-to-MIM ratio, so MIM and oxide spread move both steps together.
* The varactors use rfmode=0: at 0.13 um the channel is far faster than 5 GHz,
* and the NQS model of rfmode=1 triples the CPU time of every DCO transient.

* outp
xc_fine_p   outp fine_p cap_cmim w=20u l=20u   $ same MIM-to-node ratio as sub
xc_sub_p    outp sub_p cap_cmim w=3.83u l=3.83u   $ 9 % over scale for its rppd and wire, which do not scale
xc_prop_p   outp prop_p cap_cmim w=2.5u l=2.5u
xr_fine_p   fine_p vbank vss rppd w=0.5u l=4.8u b=0   $ 2.5 kohm: 3 ns for a code step's charge, 2.4 % of the tank loss
xr_sub_p    sub_p vbank vss rppd w=0.5u l=38.4u b=0
xr_prop_p   prop_p vbank vss rppd w=0.5u l=38.4u b=0
cw_fine_p   fine_p vss 34f   $ wire estimate, scales with the sub node
cw_sub_p    sub_p vss 1f    $ wire estimate
cw_prop_p   prop_p vss 1f    $ wire estimate
xm_fine0_p fine0 fine_p fine0 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u   $ 16 sub LSB fingers
xm_fine1_p fine1 fine_p fine1 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine2_p fine2 fine_p fine2 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine3_p fine3 fine_p fine3 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine4_p fine4 fine_p fine4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine5_p fine5 fine_p fine5 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine6_p fine6 fine_p fine6 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine7_p fine7 fine_p fine7 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine8_p fine8 fine_p fine8 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine9_p fine9 fine_p fine9 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine10_p fine10 fine_p fine10 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine11_p fine11 fine_p fine11 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine12_p fine12 fine_p fine12 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine13_p fine13 fine_p fine13 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine14_p fine14 fine_p fine14 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine15_p fine15 fine_p fine15 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine16_p fine16 fine_p fine16 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine17_p fine17 fine_p fine17 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine18_p fine18 fine_p fine18 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine19_p fine19 fine_p fine19 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine20_p fine20 fine_p fine20 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine21_p fine21 fine_p fine21 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine22_p fine22 fine_p fine22 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine23_p fine23 fine_p fine23 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine24_p fine24 fine_p fine24 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine25_p fine25 fine_p fine25 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine26_p fine26 fine_p fine26 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine27_p fine27 fine_p fine27 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine28_p fine28 fine_p fine28 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine29_p fine29 fine_p fine29 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine30_p fine30 fine_p fine30 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine31_p fine31 fine_p fine31 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_sub0_p  sub0 sub_p sub0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ one 0.3 um finger, 0.125 MHz
xm_sub1_p  sub1 sub_p sub1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_sub2_p  sub2 sub_p sub2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u
xm_sub3_p  sub3 sub_p sub3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
xm_prop0_p prop0 prop_p prop0 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u   $ two fingers, about 0.2 MHz
xm_prop1_p prop1 prop_p prop1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_prop2_p prop2 prop_p prop2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_prop3_p prop3 prop_p prop3 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u

* outn
xc_fine_n   outn fine_n cap_cmim w=20u l=20u
xc_sub_n    outn sub_n cap_cmim w=3.83u l=3.83u
xc_prop_n   outn prop_n cap_cmim w=2.5u l=2.5u
xr_fine_n   fine_n vbank vss rppd w=0.5u l=4.8u b=0
xr_sub_n    sub_n vbank vss rppd w=0.5u l=38.4u b=0
xr_prop_n   prop_n vbank vss rppd w=0.5u l=38.4u b=0
cw_fine_n   fine_n vss 34f   $ wire estimate, scales with the sub node
cw_sub_n    sub_n vss 1f    $ wire estimate
cw_prop_n   prop_n vss 1f    $ wire estimate
xm_fine0_n fine0 fine_n fine0 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine1_n fine1 fine_n fine1 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine2_n fine2 fine_n fine2 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine3_n fine3 fine_n fine3 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine4_n fine4 fine_n fine4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine5_n fine5 fine_n fine5 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine6_n fine6 fine_n fine6 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine7_n fine7 fine_n fine7 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine8_n fine8 fine_n fine8 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine9_n fine9 fine_n fine9 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine10_n fine10 fine_n fine10 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine11_n fine11 fine_n fine11 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine12_n fine12 fine_n fine12 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine13_n fine13 fine_n fine13 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine14_n fine14 fine_n fine14 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine15_n fine15 fine_n fine15 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine16_n fine16 fine_n fine16 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine17_n fine17 fine_n fine17 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine18_n fine18 fine_n fine18 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine19_n fine19 fine_n fine19 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine20_n fine20 fine_n fine20 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine21_n fine21 fine_n fine21 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine22_n fine22 fine_n fine22 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine23_n fine23 fine_n fine23 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine24_n fine24 fine_n fine24 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine25_n fine25 fine_n fine25 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine26_n fine26 fine_n fine26 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine27_n fine27 fine_n fine27 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine28_n fine28 fine_n fine28 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine29_n fine29 fine_n fine29 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine30_n fine30 fine_n fine30 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine31_n fine31 fine_n fine31 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_sub0_n  sub0 sub_n sub0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_sub1_n  sub1 sub_n sub1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_sub2_n  sub2 sub_n sub2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u
xm_sub3_n  sub3 sub_n sub3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
xm_prop0_n prop0 prop_n prop0 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_prop1_n prop1 prop_n prop1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_prop2_n prop2 prop_n prop2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_prop3_n prop3 prop_n prop3 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u

.ends dco_core
