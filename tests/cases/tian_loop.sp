* Tian probe on a two-pole loop of ideal controlled sources
Vi x y dc 0 ac 0
Ii 0 x dc 0 ac 0
Ry y 0 10k
G1 m 0 y 0 1m
R1 m 0 1meg
C1 m 0 159.155p
G2 0 x m 0 1m
R2 x 0 10k
C2 x 0 31.831p
.control
set wr_singlescale
set wr_vecnames
alter @vi[acmag] = 1
ac dec 40 10 100meg
let vx1 = v(x)
let ivi1 = i(vi)
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 10 100meg
let vx2 = v(x)
let ivi2 = i(vi)
wrdata tian.data ac1.vx1 ac1.ivi1 vx2 ivi2
.endc
.end
