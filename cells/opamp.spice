* wacbiasguard op-amp: two-stage Miller amplifier with PMOS input
.subckt opamp inp inn out tail pbias avdd avss

* tail, biased from the reference
Xtail src tail avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 5 uA

* input pair
* The pair sits in its own n-well tied to src, which takes the body effect (about 0.5 V
* of VSG at tt) out of the tail's headroom.
Xin_p x inp src src sg13_hv_pmos w=100u l=3u as=34p ad=34p ps=200.68u pd=200.68u $ 300 um2, gm/ID near 17
Xin_n d inn src src sg13_hv_pmos w=100u l=3u as=34p ad=34p ps=200.68u pd=200.68u $ 300 um2, gm/ID near 17
* dummies at both ends of the drawn pair, every terminal on src
* They are drawn, so they stand here as real devices for LVS.
Xin_dummy_1 src src src src sg13_hv_pmos w=50u l=3u as=17p ad=17p ps=100.68u pd=100.68u $ left end
Xin_dummy_2 src src src src sg13_hv_pmos w=50u l=3u as=17p ad=17p ps=100.68u pd=100.68u $ right end

* mirror load
* Keep W/L near 2. When pgate is pulled low the tail carries tens of microamps, and a
* weak load (W/L = 0.2 was tried) lets the diode rise to 2.4 V. Xin_n then goes into
* triode and the loop holds a second stable state near 70 uA an output at 125 C.
Xload_d d d avss avss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 200 um2, low gm against the pair
Xload_x x d avss avss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 200 um2, low gm against the pair
* drawn dummies at both ends of the load row, tied to avss
Xload_dummy_1 avss avss avss avss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ left end
Xload_dummy_2 avss avss avss avss sg13_hv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ right end

* second stage
Xgain out x avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ gm near 140 uS at 10 uA
Xsrc_a out pbias avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit on pbias, 5 uA
Xsrc_b out pbias avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit on pbias, 5 uA

* compensation
Xnull x zero avss rppd w=1u l=72u $ 18.7 kOhm, zero near the pgate pole
Xmiller zero out cap_cmim w=41u l=41u $ 2.5 pF, loop crossover 0.8 to 2.2 MHz
.ends opamp
