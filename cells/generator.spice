* generator: bipolar pair and fixed resistors of the Banba core
.subckt generator na nb r1_top r1_bot r2a_bot r2b_bot avss ring

* The npn13G2 substrate terminals go on ring, not avss. Magic takes that terminal
* from the global substrate, which is the ring's region outside the 16/0 marker, so
* the schematic follows the extraction here. The substrate bench moves them onto
* the npn array's own node in any case.

* Q1, one emitter
Xq1 na na avss ring npn13G2 selft=0 $ unit device of the 1:8 pair

* Q2, eight separate emitters
* They are eight instances so that each draws its own mismatch and can be placed
* around Q1 in the common-centroid array.
Xq2_1 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio, VT ln(8) = 53.8 mV at 27 C
Xq2_2 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio
Xq2_3 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio
Xq2_4 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio
Xq2_5 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio
Xq2_6 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio
Xq2_7 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio
Xq2_8 r1_bot r1_bot avss ring npn13G2 selft=0 $ 1:8 ratio

* dummies round the array, every terminal on avss
Xqdummy_1 avss avss avss ring npn13G2 selft=0
Xqdummy_2 avss avss avss ring npn13G2 selft=0
Xqdummy_3 avss avss avss ring npn13G2 selft=0
Xqdummy_4 avss avss avss ring npn13G2 selft=0
Xqdummy_5 avss avss avss ring npn13G2 selft=0
Xqdummy_6 avss avss avss ring npn13G2 selft=0
Xqdummy_7 avss avss avss ring npn13G2 selft=0
Xqdummy_8 avss avss avss ring npn13G2 selft=0
Xqdummy_9 avss avss avss ring npn13G2 selft=0
Xqdummy_10 avss avss avss ring npn13G2 selft=0
Xqdummy_11 avss avss avss ring npn13G2 selft=0
Xqdummy_12 avss avss avss ring npn13G2 selft=0
Xqdummy_13 avss avss avss ring npn13G2 selft=0
Xqdummy_14 avss avss avss ring npn13G2 selft=0
Xqdummy_15 avss avss avss ring npn13G2 selft=0
Xqdummy_16 avss avss avss ring npn13G2 selft=0

* Every fixed resistor is a string of one unit, rppd 1 um x 19.33 um (5.04 kOhm at tt).
* R1 takes 5 units and R2a and R2b take 38 each, so R2/R1 = 7.6 is a ratio of unit
* counts and the three can be interdigitated in one array. At 1 um, twice the minimum
* width, R2a against R2b mismatches by about 0.08% (sigma) and the contact heads are
* 1.4% of a unit. A temperature sweep put the flattest leg current at R2/R1 = 7.6,
* below the first-order 8.6. In the loop the Q1 current rises with temperature, which
* flattens its VBE slope to -1.26 mV/K, and delta-VBE rises 7% faster than VT ln(8).

* R1 fixed part, 25.2 kOhm
XR1_1 nb r1_1 avss rppd w=1u l=19.33u $ unit
XR1_2 r1_1 r1_2 avss rppd w=1u l=19.33u
XR1_3 r1_2 r1_3 avss rppd w=1u l=19.33u
XR1_4 r1_3 r1_4 avss rppd w=1u l=19.33u
XR1_5 r1_4 r1_top avss rppd w=1u l=19.33u

* R2a fixed part, 191.4 kOhm
XR2a_1 na r2a_1 avss rppd w=1u l=19.33u $ unit
XR2a_2 r2a_1 r2a_2 avss rppd w=1u l=19.33u
XR2a_3 r2a_2 r2a_3 avss rppd w=1u l=19.33u
XR2a_4 r2a_3 r2a_4 avss rppd w=1u l=19.33u
XR2a_5 r2a_4 r2a_5 avss rppd w=1u l=19.33u
XR2a_6 r2a_5 r2a_6 avss rppd w=1u l=19.33u
XR2a_7 r2a_6 r2a_7 avss rppd w=1u l=19.33u
XR2a_8 r2a_7 r2a_8 avss rppd w=1u l=19.33u
XR2a_9 r2a_8 r2a_9 avss rppd w=1u l=19.33u
XR2a_10 r2a_9 r2a_10 avss rppd w=1u l=19.33u
XR2a_11 r2a_10 r2a_11 avss rppd w=1u l=19.33u
XR2a_12 r2a_11 r2a_12 avss rppd w=1u l=19.33u
XR2a_13 r2a_12 r2a_13 avss rppd w=1u l=19.33u
XR2a_14 r2a_13 r2a_14 avss rppd w=1u l=19.33u
XR2a_15 r2a_14 r2a_15 avss rppd w=1u l=19.33u
XR2a_16 r2a_15 r2a_16 avss rppd w=1u l=19.33u
XR2a_17 r2a_16 r2a_17 avss rppd w=1u l=19.33u
XR2a_18 r2a_17 r2a_18 avss rppd w=1u l=19.33u
XR2a_19 r2a_18 r2a_19 avss rppd w=1u l=19.33u
XR2a_20 r2a_19 r2a_20 avss rppd w=1u l=19.33u
XR2a_21 r2a_20 r2a_21 avss rppd w=1u l=19.33u
XR2a_22 r2a_21 r2a_22 avss rppd w=1u l=19.33u
XR2a_23 r2a_22 r2a_23 avss rppd w=1u l=19.33u
XR2a_24 r2a_23 r2a_24 avss rppd w=1u l=19.33u
XR2a_25 r2a_24 r2a_25 avss rppd w=1u l=19.33u
XR2a_26 r2a_25 r2a_26 avss rppd w=1u l=19.33u
XR2a_27 r2a_26 r2a_27 avss rppd w=1u l=19.33u
XR2a_28 r2a_27 r2a_28 avss rppd w=1u l=19.33u
XR2a_29 r2a_28 r2a_29 avss rppd w=1u l=19.33u
XR2a_30 r2a_29 r2a_30 avss rppd w=1u l=19.33u
XR2a_31 r2a_30 r2a_31 avss rppd w=1u l=19.33u
XR2a_32 r2a_31 r2a_32 avss rppd w=1u l=19.33u
XR2a_33 r2a_32 r2a_33 avss rppd w=1u l=19.33u
XR2a_34 r2a_33 r2a_34 avss rppd w=1u l=19.33u
XR2a_35 r2a_34 r2a_35 avss rppd w=1u l=19.33u
XR2a_36 r2a_35 r2a_36 avss rppd w=1u l=19.33u
XR2a_37 r2a_36 r2a_37 avss rppd w=1u l=19.33u
XR2a_38 r2a_37 r2a_bot avss rppd w=1u l=19.33u

* R2b fixed part, 191.4 kOhm
XR2b_1 nb r2b_1 avss rppd w=1u l=19.33u $ unit
XR2b_2 r2b_1 r2b_2 avss rppd w=1u l=19.33u
XR2b_3 r2b_2 r2b_3 avss rppd w=1u l=19.33u
XR2b_4 r2b_3 r2b_4 avss rppd w=1u l=19.33u
XR2b_5 r2b_4 r2b_5 avss rppd w=1u l=19.33u
XR2b_6 r2b_5 r2b_6 avss rppd w=1u l=19.33u
XR2b_7 r2b_6 r2b_7 avss rppd w=1u l=19.33u
XR2b_8 r2b_7 r2b_8 avss rppd w=1u l=19.33u
XR2b_9 r2b_8 r2b_9 avss rppd w=1u l=19.33u
XR2b_10 r2b_9 r2b_10 avss rppd w=1u l=19.33u
XR2b_11 r2b_10 r2b_11 avss rppd w=1u l=19.33u
XR2b_12 r2b_11 r2b_12 avss rppd w=1u l=19.33u
XR2b_13 r2b_12 r2b_13 avss rppd w=1u l=19.33u
XR2b_14 r2b_13 r2b_14 avss rppd w=1u l=19.33u
XR2b_15 r2b_14 r2b_15 avss rppd w=1u l=19.33u
XR2b_16 r2b_15 r2b_16 avss rppd w=1u l=19.33u
XR2b_17 r2b_16 r2b_17 avss rppd w=1u l=19.33u
XR2b_18 r2b_17 r2b_18 avss rppd w=1u l=19.33u
XR2b_19 r2b_18 r2b_19 avss rppd w=1u l=19.33u
XR2b_20 r2b_19 r2b_20 avss rppd w=1u l=19.33u
XR2b_21 r2b_20 r2b_21 avss rppd w=1u l=19.33u
XR2b_22 r2b_21 r2b_22 avss rppd w=1u l=19.33u
XR2b_23 r2b_22 r2b_23 avss rppd w=1u l=19.33u
XR2b_24 r2b_23 r2b_24 avss rppd w=1u l=19.33u
XR2b_25 r2b_24 r2b_25 avss rppd w=1u l=19.33u
XR2b_26 r2b_25 r2b_26 avss rppd w=1u l=19.33u
XR2b_27 r2b_26 r2b_27 avss rppd w=1u l=19.33u
XR2b_28 r2b_27 r2b_28 avss rppd w=1u l=19.33u
XR2b_29 r2b_28 r2b_29 avss rppd w=1u l=19.33u
XR2b_30 r2b_29 r2b_30 avss rppd w=1u l=19.33u
XR2b_31 r2b_30 r2b_31 avss rppd w=1u l=19.33u
XR2b_32 r2b_31 r2b_32 avss rppd w=1u l=19.33u
XR2b_33 r2b_32 r2b_33 avss rppd w=1u l=19.33u
XR2b_34 r2b_33 r2b_34 avss rppd w=1u l=19.33u
XR2b_35 r2b_34 r2b_35 avss rppd w=1u l=19.33u
XR2b_36 r2b_35 r2b_36 avss rppd w=1u l=19.33u
XR2b_37 r2b_36 r2b_37 avss rppd w=1u l=19.33u
XR2b_38 r2b_37 r2b_bot avss rppd w=1u l=19.33u

* dummies at both ends of the rppd array, shorted to avss
* They are drawn, so they stand here as real devices for LVS.
XRdummy_1 avss avss avss rppd w=1u l=19.33u
XRdummy_2 avss avss avss rppd w=1u l=19.33u
XRdummy_3 avss avss avss rppd w=1u l=19.33u
XRdummy_4 avss avss avss rppd w=1u l=19.33u
.ends generator
