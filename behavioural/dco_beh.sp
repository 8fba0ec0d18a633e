* ============================================================================
* dco_beh.sp   behavioural DCO with the ports of dco_core
* ============================================================================
* The phase model is the OSDI device dco_beh_core (behavioural/dco_beh.va),
* which the deck loads with pre_osdi or an osdi line in .spiceinit.

.subckt dco_beh outp outn ibias tail0 tail1 tail2 tail3 tail4 tail5
+ coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ sub0 sub1 sub2 sub3 prop0 prop1 prop2 prop3 vdd vss
+ params: f_base=4.55e9 coarse_step=29e6 coarse_curve=0 fine_step=2e6
+         sub_step=0.125e6 prop_step=0.2e6 amp=0.8 vcm_offset=0
+         sharpness=3 phase0=0 vsmooth=0.02 landing=0.1e-12

N1 outp outn coarse0 coarse1 coarse2 coarse3 coarse4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ sub0 sub1 sub2 sub3 prop0 prop1 prop2 prop3 vdd vss phase_model

.model phase_model dco_beh_core
+ f_base={f_base} coarse_step={coarse_step} coarse_curve={coarse_curve}
+ fine_step={fine_step} sub_step={sub_step} prop_step={prop_step}
+ amp={amp} vcm_offset={vcm_offset} sharpness={sharpness} phase0={phase0}
+ vsmooth={vsmooth} landing={landing}

* unused bias and tail inputs
Ribias ibias vss 1e9
Rtail0 tail0 vss 1e9
Rtail1 tail1 vss 1e9
Rtail2 tail2 vss 1e9
Rtail3 tail3 vss 1e9
Rtail4 tail4 vss 1e9
Rtail5 tail5 vss 1e9

.ends dco_beh
