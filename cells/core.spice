* wacbiasguard core: generator, op-amp and guard ring (the drawn block)
.include generator.spice
.include opamp.spice

.subckt core na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring
* the loop closes through node B, so nb is the non-inverting input
Xgen na nb r1_top r1_bot r2a_bot r2b_bot avss ring generator
Xamp nb na amp_out pgate pbias avdd avss opamp

* The ring is a P+ tap of its own and carries no device current. Apart from the
* npn13G2 substrate terminals it is only a pin here, and it enters the simulation
* through the substrate network.
.ends core
