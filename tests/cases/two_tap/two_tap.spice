* two-tap test cell: guard ring and inner tie on their own pins
.subckt two_tap ring avss ng ns nd ra rb qc qb qe
XM1 nd ng ns avss sg13_hv_nmos w=1u l=0.45u
XR1 ra rb avss rppd w=1u l=5u
XQ1 qc qb qe ring npn13G2
.ends two_tap
