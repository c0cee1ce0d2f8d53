* wacbiasguard op-amp: two-stage Miller amplifier with PMOS input
.subckt opamp inp inn out tail pbias avdd avss

* tail, biased from the reference
Xtail src tail avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 5 uA

* input pair
* The pair sits in its own n-well tied to src. With the bulk at avdd the body effect adds
* about 0.5 V to VSG and the tail leaves saturation at ss, -40 C and 2.7 V.
Xin_p x inp src src sg13_hv_pmos w=100u l=3u as=34p ad=34p ps=200.68u pd=200.68u $ 300 um2, gm/ID near 17
Xin_n d inn src src sg13_hv_pmos w=100u l=3u as=34p ad=34p ps=200.68u pd=200.68u $ 300 um2, gm/ID near 17

* mirror load
* W/L = 2 keeps the diode below 1.3 V when pgate is pulled low and the tail carries
* tens of microamps. A weaker load pushes Xin_n into triode there, and the loop then
* holds a second stable state near 70 uA an output at 125 C.
Xload_d d d avss avss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 200 um2, low gm against the pair
Xload_x x d avss avss sg13_hv_nmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 200 um2, low gm against the pair

* second stage
Xgain out x avss avss sg13_hv_nmos w=40u l=2u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ gm near 140 uS at 10 uA
Xsrc_a out pbias avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit on pbias, 5 uA
Xsrc_b out pbias avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit on pbias, 5 uA

* compensation
Xnull x zero avss rppd w=1u l=72u $ 14 kOhm, zero near the pgate pole
Xmiller zero out cap_cmim w=41u l=41u $ 2.0 pF, loop crossover near 1.6 MHz

* wiring
Cwire_src src avss 5f $ wire estimate
Cwire_x x avss 5f $ wire estimate
Cwire_out out avss 10f $ wire estimate
.ends opamp
