* ============================================================================
* dco_core.sp   NMOS LC DCO core with tail DAC and tuning banks
* ============================================================================

.subckt dco_core outp outn ibias tail0 tail1 tail2 tail3 tail4 tail5 coarse0 coarse1 coarse2 coarse3
+ coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13
+ fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27
+ fine28 fine29 fine30 fine31 sub0 sub1 sub2 sub3 prop0 prop1 prop2 prop3 vdd vss

* ----------------------------------------------------------------------------
* Cross-coupled pair
* ----------------------------------------------------------------------------
xm_pair_p outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=30 ad=11.4p as=12p pd=71.4u ps=76u           $ low overdrive, starts near 1 mA
xm_pair_n outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=30 ad=11.4p as=12p pd=71.4u ps=76u

* ----------------------------------------------------------------------------
* Amplitude limiter
* ----------------------------------------------------------------------------
* Each side is pulled up from vdd while the other side's peak, coupled to the
* gate and biased 0.32 V below vdd, exceeds it by a threshold. This loads the
* tank from about 1 V of differential peak and sets the plateau knee. A tail
* cascode with its gate at vdd does not: the tail node sits near vdd less the
* pair's Vgs and hardly dips at 1 V, and the legs below keep their current.
* The gate resistor is kept low because the gates start unequal after a
* kick or a start, and at 20 kohm they took about 20 ns to even out, with
* the frequency sliding 2.4 MHz over the first 50 ns.
xr_lim_hi vdd vlim vss rppd w=0.5u l=15.4u b=0                                                          $ 8 kohm, vlim = 0.733 vdd
xr_lim_lo vlim vss vss rppd w=0.5u l=42.2u b=0                                                          $ 22 kohm
xc_lim    vlim vss cap_cmim w=10u l=10u
xc_limg_p outn limg_p cap_cmim w=22u l=22u                                                              $ 0.73 pF against about 0.3 pF of gate
xr_limg_p vlim limg_p vss rppd w=0.5u l=9.6u b=0                                                        $ 5 kohm, about 5 ns with the MIM
xm_lim_p vdd limg_p outp vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=30.4p as=31p pd=190.4u ps=195u        $ strength sets the plateau slope
xc_limg_n outp limg_n cap_cmim w=22u l=22u
xr_limg_n vlim limg_n vss rppd w=0.5u l=9.6u b=0
xm_lim_n vdd limg_n outn vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=30.4p as=31p pd=190.4u ps=195u

* ----------------------------------------------------------------------------
* Tail DAC
* ----------------------------------------------------------------------------
* The reference runs at about 0.15 V of overdrive, so the bias output keeps
* its headroom at the slow corner. The filter is on the mirror gate and the
* code switches are below the tank, so a code change moves the tail at once.
* The rppd from vdd gives about three quarters of the reference and hardly
* moves with temperature. The bias block's current doubles from -40 C to
* 125 C, so at a held code the tail rises about 1.23 times, close to the
* fall of the coil's parallel resistance, and the swing holds. An equal
* share lost 17 % of the swing from 125 C to -40 C at the slow corner. The
* smaller share also takes the bias block's noise in the tail down 5.5 dB.
* The filter is kept near 1 ns: at 14 ns it dragged the swing, and through it
* the frequency, for tens of ns after start and after every tail step.
xm_diode ibias ibias vss vss sg13_lv_nmos w=15u l=0.26u ng=6 ad=2.85p as=3.6p pd=17.85u ps=23.6u         $ 0.47 V at 188 uA, twice minimum length for flicker
xr_flat  vdd ibias vss rppd w=1u l=20.4u b=0                                                            $ 5.2 kohm, about 138 uA
xr_filt ibias tail_gate vss rppd w=0.5u l=0.6u b=0                                                      $ 312 ohm
xc_filt tail_gate vss cap_cmim w=26u l=26u                                                              $ 1 pF, about 1 ns with the leg gates
xm_leg0 leg0 tail_gate vss vss sg13_lv_nmos w=12u l=0.26u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u    $ 0.8 x the reference, 0.15 mA
xm_tsw0 tail tail0 leg0 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u          $ about 30 mV at the leg current
xm_leg1 leg1 tail_gate vss vss sg13_lv_nmos w=24u l=0.26u ng=12 ad=4.56p as=5.16p pd=28.56u ps=33.16u   $ 1.6 x the reference, 0.30 mA
xm_tsw1 tail tail1 leg1 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xm_leg2 leg2 tail_gate vss vss sg13_lv_nmos w=48u l=0.26u ng=24 ad=9.12p as=9.72p pd=57.12u ps=61.72u   $ 3.2 x the reference, 0.60 mA
xm_tsw2 tail tail2 leg2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xm_leg3 leg3 tail_gate vss vss sg13_lv_nmos w=96u l=0.26u ng=48 ad=18.24p as=18.84p pd=114.2u ps=118.8u  $ 6.4 x the reference, 1.20 mA
xm_tsw3 tail tail3 leg3 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
xm_leg4 leg4 tail_gate vss vss sg13_lv_nmos w=192u l=0.26u ng=96 ad=36.48p as=37.08p pd=228.5u ps=233.1u  $ 12.8 x the reference, 2.40 mA
xm_tsw4 tail tail4 leg4 vss sg13_lv_nmos w=48u l=0.13u ng=16 ad=9.12p as=10.02p pd=54.08u ps=60.68u
xm_leg5 leg5 tail_gate vss vss sg13_lv_nmos w=384u l=0.26u ng=192 ad=72.96p as=73.56p pd=457u ps=461.6u  $ 25.6 x the reference, 4.80 mA
xm_tsw5 tail tail5 leg5 vss sg13_lv_nmos w=96u l=0.13u ng=32 ad=18.24p as=19.14p pd=108.2u ps=114.8u

* ----------------------------------------------------------------------------
* Tank rails
* ----------------------------------------------------------------------------
xc_padp   outp vss cap_cmim w=16.0u l=16.0u                                                             $ sets the bands' ends for 4 % top and 3 % bottom margin
xc_padn   outn vss cap_cmim w=16.0u l=16.0u

* ----------------------------------------------------------------------------
* Bank bias
* ----------------------------------------------------------------------------
* vbank sits at 0.6 vdd so that a cell whose line is low is well into
* inversion at the slow corner. At vdd/2 the fine range fell to 54 MHz at
* slow, and the drift with codes held from 125 C to -40 C filled 96 % of
* the room below the middle code.
* A code step moves charge onto both bank nodes together, and the frequency
* follows their common level at about 0.15 MHz a mV. The divider is kept
* at 300 ohm so that this charge leaves in about 1.3 ns. At 1.2 kohm a step
* of 15 sub fingers left a 0.27 MHz tail with a 3.4 ns time constant.
xr_div_hi vdd vbank vss rppd w=2u l=3.84u b=0                                                           $ 500 ohm
xr_div_lo vbank vss vss rppd w=2u l=5.76u b=0                                                           $ 750 ohm, vbank = 0.6 vdd
xc_vbank  vbank vss cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Coarse bank
* ----------------------------------------------------------------------------
* A code bit at 1 opens its switch, so the inverters below drive the gates.
* An open switch has its plates held at vdd/2 by a divider from its own code
* line, and a closed one at 0 V, so no bias current flows through a closed bit.
xm_cinv_n0 cgate0 coarse0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ scaled with the switch, about 80 ps into its gate
xm_cinv_p0 cgate0 coarse0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_cinv_n1 cgate1 coarse1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xm_cinv_p1 cgate1 coarse1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xm_cinv_n2 cgate2 coarse2 vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u
xm_cinv_p2 cgate2 coarse2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
xm_cinv_n3 cgate3 coarse3 vss vss sg13_lv_nmos w=8u l=0.13u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u
xm_cinv_p3 cgate3 coarse3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
xm_cinv_n4 cgate4 coarse4 vss vss sg13_lv_nmos w=16u l=0.13u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u
xm_cinv_p4 cgate4 coarse4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u

xc_cp0    outp cp0 cap_cmim w=4.34u l=4.34u                                                           $ 27 fF LSB, about 30 MHz a band
xc_cn0    outn cn0 cap_cmim w=4.34u l=4.34u
xm_csw0 cp0 cgate0 cn0 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 ad=2.565p as=3.24p pd=15.78u ps=20.88u     $ Q near 50 when closed
xm_cpdp0 cp0 cgate0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u        $ holds the plates at 0 V when closed
xm_cpdn0 cn0 cgate0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xr_cdh0   coarse0 cbias0 vss rppd w=0.5u l=153.6u b=0                                                   $ 80 kohm
xr_cdl0   cbias0 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp0   cp0 cbias0 vss rppd w=0.5u l=76.8u b=0                                                        $ 40 kohm
xr_cbn0   cn0 cbias0 vss rppd w=0.5u l=76.8u b=0

xc_cp1    outp cp1 cap_cmim w=6.14u l=6.14u
xc_cn1    outn cn1 cap_cmim w=6.14u l=6.14u
xm_csw1 cp1 cgate1 cn1 vss sg13_lv_nmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xm_cpdp1 cp1 cgate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xm_cpdn1 cn1 cgate1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xr_cdh1   coarse1 cbias1 vss rppd w=0.5u l=153.6u b=0
xr_cdl1   cbias1 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp1   cp1 cbias1 vss rppd w=0.5u l=76.8u b=0
xr_cbn1   cn1 cbias1 vss rppd w=0.5u l=76.8u b=0

xc_cp2    outp cp2 cap_cmim w=8.685u l=8.685u
xc_cn2    outn cn2 cap_cmim w=8.685u l=8.685u
xm_csw2 cp2 cgate2 cn2 vss sg13_lv_nmos w=54u l=0.13u ng=24 ad=10.26p as=10.94p pd=63.12u ps=68.22u
xm_cpdp2 cp2 cgate2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xm_cpdn2 cn2 cgate2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u
xr_cdh2   coarse2 cbias2 vss rppd w=0.5u l=153.6u b=0
xr_cdl2   cbias2 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp2   cp2 cbias2 vss rppd w=0.5u l=76.8u b=0
xr_cbn2   cn2 cbias2 vss rppd w=0.5u l=76.8u b=0

xc_cp3    outp cp3 cap_cmim w=12.03u l=12.03u
xc_cn3    outn cn3 cap_cmim w=12.03u l=12.03u
xm_csw3 cp3 cgate3 cn3 vss sg13_lv_nmos w=108u l=0.13u ng=48 ad=20.52p as=21.2p pd=126.2u ps=131.3u
xm_cpdp3 cp3 cgate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u
xm_cpdn3 cn3 cgate3 vss vss sg13_lv_nmos w=12u l=0.13u ng=8 ad=2.28p as=2.73p pd=15.04u ps=18.64u
xr_cdh3   coarse3 cbias3 vss rppd w=0.5u l=153.6u b=0
xr_cdl3   cbias3 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp3   cp3 cbias3 vss rppd w=0.5u l=76.8u b=0
xr_cbn3   cn3 cbias3 vss rppd w=0.5u l=76.8u b=0

xc_cp4    outp cp4 cap_cmim w=17.02u l=17.02u
xc_cn4    outn cn4 cap_cmim w=17.02u l=17.02u
xm_csw4 cp4 cgate4 cn4 vss sg13_lv_nmos w=216u l=0.13u ng=96 ad=41.04p as=41.72p pd=252.5u ps=257.6u
xm_cpdp4 cp4 cgate4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
xm_cpdn4 cn4 cgate4 vss vss sg13_lv_nmos w=24u l=0.13u ng=16 ad=4.56p as=5.01p pd=30.08u ps=33.68u
xr_cdh4   coarse4 cbias4 vss rppd w=0.5u l=153.6u b=0
xr_cdl4   cbias4 vss vss rppd w=0.5u l=153.6u b=0
xr_cbp4   cp4 cbias4 vss rppd w=0.5u l=76.8u b=0
xr_cbn4   cn4 cbias4 vss rppd w=0.5u l=76.8u b=0

* ----------------------------------------------------------------------------
* Fine, sub and prop banks
* ----------------------------------------------------------------------------
* Every finger of one side sits on one inner node, coupled to the tank by one
* MIM and held at vbank by one rppd, so a fine cell stays exactly 16 sub
* fingers whatever the node's loading. A resistor per cell can't be used
* because an rppd of the needed value loads a femtofarad cell with more
* parasitic capacitance than the cell has.
* A code step moves charge onto both nodes with its lines. The low node rppd
* and bank bias let it leave in about 1.3 ns; at 2.5 kohm and 5 kohm a quarter
* of every step still crept in over 10 ns.
* The varactors use rfmode=0: at 0.13 um the channel is far faster than 5 GHz,
* and the NQS model of rfmode=1 triples the CPU time of every DCO transient.

* outp
xc_bank_p outp bank_p cap_cmim w=44.0u l=44.0u                                                          $ about 0.6 pF, half the tank swing on the node
xr_bank_p bank_p vbank vss rppd w=0.5u l=2.4u b=0                                                       $ 1.25 kohm, 5 % of the tank loss
xm_fine0_p fine0 bank_p fine0 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u  $ 16 fingers of 0.3 um, 16 sub LSB
xm_fine1_p fine1 bank_p fine1 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine2_p fine2 bank_p fine2 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine3_p fine3 bank_p fine3 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine4_p fine4 bank_p fine4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine5_p fine5 bank_p fine5 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine6_p fine6 bank_p fine6 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine7_p fine7 bank_p fine7 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine8_p fine8 bank_p fine8 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine9_p fine9 bank_p fine9 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine10_p fine10 bank_p fine10 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine11_p fine11 bank_p fine11 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine12_p fine12 bank_p fine12 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine13_p fine13 bank_p fine13 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine14_p fine14 bank_p fine14 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine15_p fine15 bank_p fine15 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine16_p fine16 bank_p fine16 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine17_p fine17 bank_p fine17 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine18_p fine18 bank_p fine18 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine19_p fine19 bank_p fine19 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine20_p fine20 bank_p fine20 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine21_p fine21 bank_p fine21 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine22_p fine22 bank_p fine22 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine23_p fine23 bank_p fine23 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine24_p fine24 bank_p fine24 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine25_p fine25 bank_p fine25 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine26_p fine26 bank_p fine26 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine27_p fine27 bank_p fine27 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine28_p fine28 bank_p fine28 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine29_p fine29 bank_p fine29 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine30_p fine30 bank_p fine30 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine31_p fine31 bank_p fine31 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_sub0_p sub0 bank_p sub0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ one 0.3 um finger, about 0.125 MHz
xm_sub1_p sub1 bank_p sub1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_sub2_p sub2 bank_p sub2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u
xm_sub3_p sub3 bank_p sub3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
xm_prop0_p prop0 bank_p prop0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u  $ 1.4 sub fingers, about 0.2 MHz
xm_prop1_p prop1 bank_p prop1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm_prop2_p prop2 bank_p prop2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm_prop3_p prop3 bank_p prop3 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* outn
xc_bank_n outn bank_n cap_cmim w=44.0u l=44.0u
xr_bank_n bank_n vbank vss rppd w=0.5u l=2.4u b=0
xm_fine0_n fine0 bank_n fine0 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine1_n fine1 bank_n fine1 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine2_n fine2 bank_n fine2 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine3_n fine3 bank_n fine3 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine4_n fine4 bank_n fine4 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine5_n fine5 bank_n fine5 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine6_n fine6 bank_n fine6 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine7_n fine7 bank_n fine7 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine8_n fine8 bank_n fine8 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine9_n fine9 bank_n fine9 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine10_n fine10 bank_n fine10 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine11_n fine11 bank_n fine11 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine12_n fine12 bank_n fine12 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine13_n fine13 bank_n fine13 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine14_n fine14 bank_n fine14 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine15_n fine15 bank_n fine15 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine16_n fine16 bank_n fine16 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine17_n fine17 bank_n fine17 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine18_n fine18 bank_n fine18 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine19_n fine19 bank_n fine19 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine20_n fine20 bank_n fine20 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine21_n fine21 bank_n fine21 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine22_n fine22 bank_n fine22 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine23_n fine23 bank_n fine23 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine24_n fine24 bank_n fine24 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine25_n fine25 bank_n fine25 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine26_n fine26 bank_n fine26 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine27_n fine27 bank_n fine27 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine28_n fine28 bank_n fine28 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine29_n fine29 bank_n fine29 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine30_n fine30 bank_n fine30 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_fine31_n fine31 bank_n fine31 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=0.912p as=1.002p pd=10.88u ps=12.08u
xm_sub0_n sub0 bank_n sub0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm_sub1_n sub1 bank_n sub1 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.114p as=0.204p pd=1.36u ps=2.56u
xm_sub2_n sub2 bank_n sub2 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.228p as=0.318p pd=2.72u ps=3.92u
xm_sub3_n sub3 bank_n sub3 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.456p as=0.546p pd=5.44u ps=6.64u
xm_prop0_n prop0 bank_n prop0 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm_prop1_n prop1 bank_n prop1 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm_prop2_n prop2 bank_n prop2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xm_prop3_n prop3 bank_n prop3 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u

* ----------------------------------------------------------------------------
* Code line decoupling
* ----------------------------------------------------------------------------
* The varactors of both sides draw their 2f0 current from a line together. A
* cap to vss of 6.25 fF a finger holds every line alike against it, so a fine
* cell stays 16 sub fingers. With the line driver alone, the carry at fine 31
* read 0.3 LSB short at the fast corner.
xc_dfine0  fine0 vss cap_cmim w=8.16u l=8.16u   $ 100 fF, 16 fingers
xc_dfine1  fine1 vss cap_cmim w=8.16u l=8.16u
xc_dfine2  fine2 vss cap_cmim w=8.16u l=8.16u
xc_dfine3  fine3 vss cap_cmim w=8.16u l=8.16u
xc_dfine4  fine4 vss cap_cmim w=8.16u l=8.16u
xc_dfine5  fine5 vss cap_cmim w=8.16u l=8.16u
xc_dfine6  fine6 vss cap_cmim w=8.16u l=8.16u
xc_dfine7  fine7 vss cap_cmim w=8.16u l=8.16u
xc_dfine8  fine8 vss cap_cmim w=8.16u l=8.16u
xc_dfine9  fine9 vss cap_cmim w=8.16u l=8.16u
xc_dfine10 fine10 vss cap_cmim w=8.16u l=8.16u
xc_dfine11 fine11 vss cap_cmim w=8.16u l=8.16u
xc_dfine12 fine12 vss cap_cmim w=8.16u l=8.16u
xc_dfine13 fine13 vss cap_cmim w=8.16u l=8.16u
xc_dfine14 fine14 vss cap_cmim w=8.16u l=8.16u
xc_dfine15 fine15 vss cap_cmim w=8.16u l=8.16u
xc_dfine16 fine16 vss cap_cmim w=8.16u l=8.16u
xc_dfine17 fine17 vss cap_cmim w=8.16u l=8.16u
xc_dfine18 fine18 vss cap_cmim w=8.16u l=8.16u
xc_dfine19 fine19 vss cap_cmim w=8.16u l=8.16u
xc_dfine20 fine20 vss cap_cmim w=8.16u l=8.16u
xc_dfine21 fine21 vss cap_cmim w=8.16u l=8.16u
xc_dfine22 fine22 vss cap_cmim w=8.16u l=8.16u
xc_dfine23 fine23 vss cap_cmim w=8.16u l=8.16u
xc_dfine24 fine24 vss cap_cmim w=8.16u l=8.16u
xc_dfine25 fine25 vss cap_cmim w=8.16u l=8.16u
xc_dfine26 fine26 vss cap_cmim w=8.16u l=8.16u
xc_dfine27 fine27 vss cap_cmim w=8.16u l=8.16u
xc_dfine28 fine28 vss cap_cmim w=8.16u l=8.16u
xc_dfine29 fine29 vss cap_cmim w=8.16u l=8.16u
xc_dfine30 fine30 vss cap_cmim w=8.16u l=8.16u
xc_dfine31 fine31 vss cap_cmim w=8.16u l=8.16u
xc_dsub0   sub0 vss cap_cmim w=2.04u l=2.04u   $ 6.25 fF
xc_dsub1   sub1 vss cap_cmim w=2.89u l=2.89u   $ 12.5 fF
xc_dsub2   sub2 vss cap_cmim w=4.08u l=4.08u   $ 25 fF
xc_dsub3   sub3 vss cap_cmim w=5.77u l=5.77u   $ 50 fF
xc_dprop0  prop0 vss cap_cmim w=2.415u l=2.415u   $ 8.75 fF, 1.4 fingers
xc_dprop1  prop1 vss cap_cmim w=2.415u l=2.415u
xc_dprop2  prop2 vss cap_cmim w=2.415u l=2.415u
xc_dprop3  prop3 vss cap_cmim w=2.415u l=2.415u

.ends dco_core
