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
Xdet_q1 det rep avss avss npn13G2 selft=0
Xdet_q2 det rep avss avss npn13G2 selft=0
Xdet_q3 det rep avss avss npn13G2 selft=0
Xdet_q4 det rep avss avss npn13G2 selft=0
Xdet_q5 det rep avss avss npn13G2 selft=0
Xdet_q6 det rep avss avss npn13G2 selft=0
Xdet_q7 det rep avss avss npn13G2 selft=0
Xdet_q8 det rep avss avss npn13G2 selft=0
Xtrickle det avss avdd avdd sg13_hv_pmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 0.5 uA at tt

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
Cwire_na na avss 10f $ wire estimate
Cwire_pgate pgate avss 10f $ wire estimate
.ends startup
