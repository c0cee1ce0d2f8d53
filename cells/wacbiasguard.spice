* wacbiasguard: 10 uA reference with eight cascoded outputs
.include core.spice
.include startup.spice
.include mirror.spice
.include trim.spice

* The blocks with the loop and the start-up's two outputs left open, so that a
* testbench can break the loop or read the start-up current.
.subckt wacbiasguard_open avdd avss ring trim0 trim1 trim2 trim3 trim4
+ out1 out2 out3 out4 out5 out6 out7 out8 amp_out pgate na start_na start_pgate
Xcore na nb amp_out pgate pbias r1_top r1_bot r2a_bot r2b_bot avdd avss ring core
Xstart start_pgate start_na avdd avss startup
Xmirror pgate pcas pbias na nb out1 out2 out3 out4 out5 out6 out7 out8 avdd avss mirror
Xtrim r1_top r1_bot r2a_bot r2b_bot trim0 trim1 trim2 trim3 trim4 avss trim
.ends wacbiasguard_open

.subckt wacbiasguard avdd avss ring trim0 trim1 trim2 trim3 trim4
+ out1 out2 out3 out4 out5 out6 out7 out8
* amp_out meets pgate here and nowhere else, so a break at this join opens every path
Xblocks avdd avss ring trim0 trim1 trim2 trim3 trim4 out1 out2 out3 out4 out5 out6 out7 out8
+ pgate pgate na na pgate wacbiasguard_open
.ends wacbiasguard
