* wacbiasguard distribution mirror: leg copies, eight cascoded outputs, cascode and load bias

* Every device on pgate is the 5 uA unit (w=8u l=4u) repeated as its own instance, so each
* copy gets its own mismatch draw and the layout can interleave them.
.subckt mirror pgate pcas pbias leg_a leg_b out1 out2 out3 out4 out5 out6 out7 out8 avdd avss

* leg copies
Xleg_a_main src_a pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xleg_a_cas leg_a pcas src_a avdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ output cascode density at 5 uA
Xleg_b_main src_b pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xleg_b_cas leg_b pcas src_b avdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ output cascode density at 5 uA

* outputs
Xout1_main_a src1 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout1_main_b src1 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout1_cas out1 pcas src1 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout2_main_a src2 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout2_main_b src2 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout2_cas out2 pcas src2 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout3_main_a src3 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout3_main_b src3 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout3_cas out3 pcas src3 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout4_main_a src4 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout4_main_b src4 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout4_cas out4 pcas src4 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout5_main_a src5 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout5_main_b src5 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout5_cas out5 pcas src5 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout6_main_a src6 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout6_main_b src6 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout6_cas out6 pcas src6 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout7_main_a src7 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout7_main_b src7 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout7_cas out7 pcas src7 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

Xout8_main_a src8 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy, 64 um2 an output for 0.3% sigma
Xout8_main_b src8 pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xout8_cas out8 pcas src8 avdd sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ VDSAT near 0.2 V, intrinsic gain near 800

* bias leg
* The copy has no cascode on purpose. With one on pcas, a high pcas at power-up would keep
* the whole bias leg off and the cascodes with it.
Xbias_copy nbias pgate avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit copy
Xbias_sink_in nbias nbias avss avss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ VDSAT below 0.3 V at slow and cold
Xbias_sink_out pcas nbias avss avss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matches the input side

* load bias and cascode level
* pcas sits one unit VSG and one level-shift VSG below avdd, so the main VSD is
* VSG(unit) + VSG(shift) - VSG(cascode). The cascodes carry about 0.3 V of body effect on
* avdd and the shift device none (bulk on its source), so the main PMOS keeps 0.4 V or more
* above VDSAT at every corner while the cascode keeps 0.5 V at 2.7 V and -40 C with the
* output at 1.1 V.
Xload_diode pbias pbias avdd avdd sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, the op-amp load is two of these
Xcas_shift pcas pcas pbias pbias sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sets the main VSD, own well

* wire loads
Cwire_pgate pgate avss 25f $ wire estimate
Cwire_pcas pcas avss 15f $ wire estimate
Cwire_pbias pbias avss 5f $ wire estimate
Cwire_nbias nbias avss 2f $ wire estimate
.ends mirror
