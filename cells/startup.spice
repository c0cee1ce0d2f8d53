* wacbiasguard start-up: node A injector and pgate pull-down, released by a node A replica
.subckt startup pgate na avdd avss

* node A replica
Xrep_copy rep pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, leg current
Xrep_npn rep rep avss avss npn13G2 selft=0 $ as Q1
Xrep_res rep avss avss rppd w=1u l=18.2u b=43 $ 220 kOhm in 44 folds, R2a at the nominal code

* share detector
* Eight copies of the replica npn sink against one unit copy, so det falls once the
* npn carries more than an eighth of the leg current (about 40% in regulation, 30% at
* -40 C, near zero in the false state). The trickle holds det high at zero current.
Xdet_copy det pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xdet_q1 detc rep avss avss npn13G2 selft=0
Xdet_q2 detc rep avss avss npn13G2 selft=0
Xdet_q3 detc rep avss avss npn13G2 selft=0
Xdet_q4 detc rep avss avss npn13G2 selft=0
Xdet_q5 detc rep avss avss npn13G2 selft=0
Xdet_q6 detc rep avss avss npn13G2 selft=0
Xdet_q7 detc rep avss avss npn13G2 selft=0
Xdet_q8 detc rep avss avss npn13G2 selft=0
Xtrickle det avss avdd avdd sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.5 uA at tt

* detector cascode
* det rises with avdd while the core is off, so the collectors hang below a cascode
* whose gate sits one PMOS threshold above rep. With rep at zero the gate is near 0.7 V
* and detc stays below it; in regulation the saturated detectors hold detc near 20 mV.
Xdet_cas det cg detc avss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 20 mV in triode at the leg current
Xcas_follow avss rep cg cg sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ own n-well, no body effect on the shift
Xcas_bias cg avss avdd avdd sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.5 uA at tt, as the trickle

* enable buffer
Xinv1_p run_n det avdd avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv1_n run_n det avss avss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv2_p run run_n avdd avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv2_n run run_n avss avss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* injector and pgate pull-down
* Both are long devices driven rail to rail, so they limit their own current while on
* and sit at zero gate drive once released.
Xinject na run_n avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 2 uA into node A
Xpull pgate run avss avss sg13_hv_nmos w=0.5u l=60u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 3 uA from pgate

* wiring
Cwire_rep rep avss 5f $ wire estimate
Cwire_det det avss 3f $ wire estimate
Cwire_detc detc avss 3f $ wire estimate
Cwire_cg cg avss 2f $ wire estimate
Cwire_na na avss 10f $ wire estimate
Cwire_pgate pgate avss 10f $ wire estimate
.ends startup
