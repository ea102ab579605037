Mirror step response, 15 to 35 nA

* Defaults for a run outside signoff
.param vdd=1.2
.param ilow=15n
.param ihigh=35n
.param vcopy=0.6

* Supply
vsupply vdd 0 {vdd}

* PMOS bank, the reference drawn from IN to ground
* The dc value serves the operating point of the final currents, and the transient starts from the pulse's 15 nA.
xp inp p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 vdd mirror_p10
ipref inp 0 dc {ihigh} pulse({ilow} {ihigh} 1u 10n 10n 1 2)
vp1 p1 0 {vcopy}
vp2 p2 0 {vcopy}
vp3 p3 0 {vcopy}
vp4 p4 0 {vcopy}
vp5 p5 0 {vcopy}
vp6 p6 0 {vcopy}
vp7 p7 0 {vcopy}
vp8 p8 0 {vcopy}
vp9 p9 0 {vcopy}
vp10 p10 0 {vcopy}

* NMOS bank, the reference fed from VDD into IN
xn inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 0 mirror_n10
inref vdd inn dc {ihigh} pulse({ilow} {ihigh} 1u 10n 10n 1 2)
vn1 n1 0 {vcopy}
vn2 n2 0 {vcopy}
vn3 n3 0 {vcopy}
vn4 n4 0 {vcopy}
vn5 n5 0 {vcopy}
vn6 n6 0 {vcopy}
vn7 n7 0 {vcopy}
vn8 n8 0 {vcopy}
vn9 n9 0 {vcopy}
vn10 n10 0 {vcopy}

.control
* Final copy currents
* They come from an operating point at 35 nA, so a run too short to settle leaves its measure without a crossing instead of reading early.
op
let p_final1 = i(vp1)
let p_final2 = i(vp2)
let p_final3 = i(vp3)
let p_final4 = i(vp4)
let p_final5 = i(vp5)
let p_final6 = i(vp6)
let p_final7 = i(vp7)
let p_final8 = i(vp8)
let p_final9 = i(vp9)
let p_final10 = i(vp10)
let n_final1 = -i(vn1)
let n_final2 = -i(vn2)
let n_final3 = -i(vn3)
let n_final4 = -i(vn4)
let n_final5 = -i(vn5)
let n_final6 = -i(vn6)
let n_final7 = -i(vn7)
let n_final8 = -i(vn8)
let n_final9 = -i(vn9)
let n_final10 = -i(vn10)

* Step the references at 1 us
* A plain diode bank settles in tens of microseconds, the NMOS one slowest, so the run is long.
tran 10n 300u 0 50n
let edge = 1u

* Worst relative error of each bank
let p_error = abs(i(vp1) / op1.p_final1 - 1)
let p_error = (p_error ge abs(i(vp2) / op1.p_final2 - 1)) * p_error + (p_error lt abs(i(vp2) / op1.p_final2 - 1)) * abs(i(vp2) / op1.p_final2 - 1)
let p_error = (p_error ge abs(i(vp3) / op1.p_final3 - 1)) * p_error + (p_error lt abs(i(vp3) / op1.p_final3 - 1)) * abs(i(vp3) / op1.p_final3 - 1)
let p_error = (p_error ge abs(i(vp4) / op1.p_final4 - 1)) * p_error + (p_error lt abs(i(vp4) / op1.p_final4 - 1)) * abs(i(vp4) / op1.p_final4 - 1)
let p_error = (p_error ge abs(i(vp5) / op1.p_final5 - 1)) * p_error + (p_error lt abs(i(vp5) / op1.p_final5 - 1)) * abs(i(vp5) / op1.p_final5 - 1)
let p_error = (p_error ge abs(i(vp6) / op1.p_final6 - 1)) * p_error + (p_error lt abs(i(vp6) / op1.p_final6 - 1)) * abs(i(vp6) / op1.p_final6 - 1)
let p_error = (p_error ge abs(i(vp7) / op1.p_final7 - 1)) * p_error + (p_error lt abs(i(vp7) / op1.p_final7 - 1)) * abs(i(vp7) / op1.p_final7 - 1)
let p_error = (p_error ge abs(i(vp8) / op1.p_final8 - 1)) * p_error + (p_error lt abs(i(vp8) / op1.p_final8 - 1)) * abs(i(vp8) / op1.p_final8 - 1)
let p_error = (p_error ge abs(i(vp9) / op1.p_final9 - 1)) * p_error + (p_error lt abs(i(vp9) / op1.p_final9 - 1)) * abs(i(vp9) / op1.p_final9 - 1)
let p_error = (p_error ge abs(i(vp10) / op1.p_final10 - 1)) * p_error + (p_error lt abs(i(vp10) / op1.p_final10 - 1)) * abs(i(vp10) / op1.p_final10 - 1)
let n_error = abs(-i(vn1) / op1.n_final1 - 1)
let n_error = (n_error ge abs(-i(vn2) / op1.n_final2 - 1)) * n_error + (n_error lt abs(-i(vn2) / op1.n_final2 - 1)) * abs(-i(vn2) / op1.n_final2 - 1)
let n_error = (n_error ge abs(-i(vn3) / op1.n_final3 - 1)) * n_error + (n_error lt abs(-i(vn3) / op1.n_final3 - 1)) * abs(-i(vn3) / op1.n_final3 - 1)
let n_error = (n_error ge abs(-i(vn4) / op1.n_final4 - 1)) * n_error + (n_error lt abs(-i(vn4) / op1.n_final4 - 1)) * abs(-i(vn4) / op1.n_final4 - 1)
let n_error = (n_error ge abs(-i(vn5) / op1.n_final5 - 1)) * n_error + (n_error lt abs(-i(vn5) / op1.n_final5 - 1)) * abs(-i(vn5) / op1.n_final5 - 1)
let n_error = (n_error ge abs(-i(vn6) / op1.n_final6 - 1)) * n_error + (n_error lt abs(-i(vn6) / op1.n_final6 - 1)) * abs(-i(vn6) / op1.n_final6 - 1)
let n_error = (n_error ge abs(-i(vn7) / op1.n_final7 - 1)) * n_error + (n_error lt abs(-i(vn7) / op1.n_final7 - 1)) * abs(-i(vn7) / op1.n_final7 - 1)
let n_error = (n_error ge abs(-i(vn8) / op1.n_final8 - 1)) * n_error + (n_error lt abs(-i(vn8) / op1.n_final8 - 1)) * abs(-i(vn8) / op1.n_final8 - 1)
let n_error = (n_error ge abs(-i(vn9) / op1.n_final9 - 1)) * n_error + (n_error lt abs(-i(vn9) / op1.n_final9 - 1)) * abs(-i(vn9) / op1.n_final9 - 1)
let n_error = (n_error ge abs(-i(vn10) / op1.n_final10 - 1)) * n_error + (n_error lt abs(-i(vn10) / op1.n_final10 - 1)) * abs(-i(vn10) / op1.n_final10 - 1)

* Last entry into the 5 % band
meas tran p_settled when p_error=0.05 cross=LAST
meas tran n_settled when n_error=0.05 cross=LAST

* Print the figures
let p_settle_us = (p_settled - edge) * 1e6
let n_settle_us = (n_settled - edge) * 1e6
print p_settle_us
print n_settle_us
.endc

.end
