* wacbiasguard testbench fixture: trim bits, output loads and current sense
* Needs .param code (0 to 31) and the supply node avdd; Vs1 to Vs8 read the outputs.
* The code is a node, so a DC sweep of Vcode can step through the codes.

* trim bits from avdd or avss through 10 kOhm
Vcode code 0 {code}
Bbit0 bit0 0 V = v(avdd) * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bbit1 bit1 0 V = v(avdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bbit2 bit2 0 V = v(avdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bbit3 bit3 0 V = v(avdd) * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bbit4 bit4 0 V = v(avdd) * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Rbit0 bit0 trim0 10k
Rbit1 bit1 trim1 10k
Rbit2 bit2 trim2 10k
Rbit3 bit3 trim3 10k
Rbit4 bit4 trim4 10k

* column bias loads, each a diode-connected NMOS near 1 V at 10 uA behind 1 pF of line
.subckt column_load line avss
Xdiode line line avss avss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends column_load
Vs1 out1 line1 0
Vs2 out2 line2 0
Vs3 out3 line3 0
Vs4 out4 line4 0
Vs5 out5 line5 0
Vs6 out6 line6 0
Vs7 out7 line7 0
Vs8 out8 line8 0
Xload1 line1 0 column_load
Xload2 line2 0 column_load
Xload3 line3 0 column_load
Xload4 line4 0 column_load
Xload5 line5 0 column_load
Xload6 line6 0 column_load
Xload7 line7 0 column_load
Xload8 line8 0 column_load
Cline1 out1 0 1p
Cline2 out2 0 1p
Cline3 out3 0 1p
Cline4 out4 0 1p
Cline5 out5 0 1p
Cline6 out6 0 1p
Cline7 out7 0 1p
Cline8 out8 0 1p
