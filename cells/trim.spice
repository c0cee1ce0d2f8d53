* trim: three five-bit resistor sections on shared bits
.subckt trim r1_top r1_bot r2a_bot r2b_bot trim0 trim1 trim2 trim3 trim4 avss

* A bit at avdd shorts its segment. Each section holds 31 units at code 0 and its
* unit is 1/87 of the fixed part in series, so a step is about 1% of the leg current
* and code 18 leaves 13 units in every section. Segment lengths include the two
* contact heads (35 Ohm at 1 um, 17.5 Ohm at 2 um wide), so the weights are binary.

* R1 section, unit 289.5 Ohm
* The segments are 2 um wide so that the unit is two squares long and its heads stay
* near a tenth of it. The section sits at the Q2 end of R1, away from node B, because
* its switches load the node with about 1 pF.
XR1_s4 r1_top r1_n3 avss rppd w=2u l=35.58u $ 16 units
XR1_s3 r1_n3 r1_n2 avss rppd w=2u l=17.65u $ 8 units
XR1_s2 r1_n2 r1_n1 avss rppd w=2u l=8.69u $ 4 units
XR1_s1 r1_n1 r1_n0 avss rppd w=2u l=4.21u $ 2 units
XR1_s0 r1_n0 r1_bot avss rppd w=2u l=1.97u $ 1 unit

* The sources sit at the Q2 VBE (0.73 V at ss and -40 C), so at 2.7 V the gate drive is
* under 2 V with body effect on top. At 120 um the switch gives 16 Ohm at -40 C and
* 25 Ohm at 125 C (ss, 2.7 V), below a tenth of the 315 Ohm unit there. Hot is the
* worse end, because mobility falls faster than VBE.
XM1_4 r1_top trim4 r1_n3 avss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XM1_3 r1_n3 trim3 r1_n2 avss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XM1_2 r1_n2 trim2 r1_n1 avss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XM1_1 r1_n1 trim1 r1_n0 avss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u
XM1_0 r1_n0 trim0 r1_bot avss sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145.16u pd=124.56u

* R2a section, unit 2.2 kOhm
XR2a_s4 r2a_bot r2a_n3 avss rppd w=1u l=136.73u $ 16 units
XR2a_s3 r2a_n3 r2a_n2 avss rppd w=1u l=68.23u $ 8 units
XR2a_s2 r2a_n2 r2a_n1 avss rppd w=1u l=33.98u $ 4 units
XR2a_s1 r2a_n1 r2a_n0 avss rppd w=1u l=16.85u $ 2 units
XR2a_s0 r2a_n0 avss avss rppd w=1u l=8.29u $ 1 unit

XM2a_4 r2a_bot trim4 r2a_n3 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 122 Ohm at ss 125 C, 0.05 unit
XM2a_3 r2a_n3 trim3 r2a_n2 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2a_2 r2a_n2 trim2 r2a_n1 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2a_1 r2a_n1 trim1 r2a_n0 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2a_0 r2a_n0 trim0 avss avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* R2b section, copy of R2a
XR2b_s4 r2b_bot r2b_n3 avss rppd w=1u l=136.73u $ 16 units
XR2b_s3 r2b_n3 r2b_n2 avss rppd w=1u l=68.23u $ 8 units
XR2b_s2 r2b_n2 r2b_n1 avss rppd w=1u l=33.98u $ 4 units
XR2b_s1 r2b_n1 r2b_n0 avss rppd w=1u l=16.85u $ 2 units
XR2b_s0 r2b_n0 avss avss rppd w=1u l=8.29u $ 1 unit

XM2b_4 r2b_bot trim4 r2b_n3 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2b_3 r2b_n3 trim3 r2b_n2 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2b_2 r2b_n2 trim2 r2b_n1 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2b_1 r2b_n1 trim1 r2b_n0 avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2b_0 r2b_n0 trim0 avss avss sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* wiring
Cwire_r1_top r1_top avss 10f $ wire estimate
Cwire_trim0 trim0 avss 20f $ wire estimate
Cwire_trim1 trim1 avss 20f $ wire estimate
Cwire_trim2 trim2 avss 20f $ wire estimate
Cwire_trim3 trim3 avss 20f $ wire estimate
Cwire_trim4 trim4 avss 20f $ wire estimate
.ends trim
