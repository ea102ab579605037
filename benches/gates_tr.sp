Logic gates into switch enables

* Defaults for a run outside signoff
.param vdd=1.2

* Supplies, one a gate so that each static current reads apart
vsupply vdd 0 {vdd}
vinv vinv 0 {vdd}
vnand vnand 0 {vdd}
vand vand 0 {vdd}

* Inputs stepping through 00, 01, 10 and 11 every 250 ns with 20 ps edges, twice
va a 0 pulse(0 {vdd} 500n 20p 20p 500n 1000n)
vb b 0 pulse(0 {vdd} 250n 20p 20p 250n 500n)

* Gates, each driving the enables of two switches
xinv a yinv vinv 0 inv
xnand a b ynand vnand 0 nand2
xand a b yand vand 0 and2
xinv_load1 0 0 yinv vdd 0 switch_tg
xinv_load2 0 0 yinv vdd 0 switch_tg
xnand_load1 0 0 ynand vdd 0 switch_tg
xnand_load2 0 0 ynand vdd 0 switch_tg
xand_load1 0 0 yand vdd 0 switch_tg
xand_load2 0 0 yand vdd 0 switch_tg

.control
tran 0.5n 2u 0 0.2n
let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* Outputs at the end of each state of the second pass
meas tran inv00 find v(yinv) at=1.24u
meas tran inv01 find v(yinv) at=1.49u
meas tran inv10 find v(yinv) at=1.74u
meas tran inv11 find v(yinv) at=1.99u
meas tran nand00 find v(ynand) at=1.24u
meas tran nand01 find v(ynand) at=1.49u
meas tran nand10 find v(ynand) at=1.74u
meas tran nand11 find v(ynand) at=1.99u
meas tran and00 find v(yand) at=1.24u
meas tran and01 find v(yand) at=1.49u
meas tran and10 find v(yand) at=1.74u
meas tran and11 find v(yand) at=1.99u

* Truth tables; the words gt and lt stand for the signs, which ngspice reads as redirection here
let inv_ok = (inv00 gt high) * (inv01 gt high) * (inv10 lt low) * (inv11 lt low)
let nand_ok = (nand00 gt high) * (nand01 gt high) * (nand10 gt high) * (nand11 lt low)
let and_ok = (and00 lt low) * (and01 lt low) * (and10 lt low) * (and11 gt high)
let logic_ok = inv_ok * nand_ok * and_ok
print logic_ok inv_ok nand_ok and_ok

* Delays in ns from the input's edge to the output's, at half the supply
meas tran inv_fall trig v(a) val=$&half rise=2 targ v(yinv) val=$&half fall=2
meas tran inv_rise trig v(a) val=$&half fall=1 targ v(yinv) val=$&half rise=1
meas tran nand_fall trig v(b) val=$&half rise=4 targ v(ynand) val=$&half fall=2
meas tran nand_rise trig v(a) val=$&half fall=1 targ v(ynand) val=$&half rise=1
meas tran and_rise trig v(b) val=$&half rise=4 targ v(yand) val=$&half rise=2
meas tran and_fall trig v(a) val=$&half fall=1 targ v(yand) val=$&half fall=1
let inv_delay_ns = max(inv_fall, inv_rise) * 1e9
let nand2_delay_ns = max(nand_fall, nand_rise) * 1e9
let and2_delay_ns = max(and_fall, and_rise) * 1e9
print inv_delay_ns nand2_delay_ns and2_delay_ns

* Static supply current of each gate, the largest over the four states, in nA
meas tran inv_s00 avg i(vinv) from=1.20u to=1.24u
meas tran inv_s01 avg i(vinv) from=1.45u to=1.49u
meas tran inv_s10 avg i(vinv) from=1.70u to=1.74u
meas tran inv_s11 avg i(vinv) from=1.95u to=1.99u
meas tran nand_s00 avg i(vnand) from=1.20u to=1.24u
meas tran nand_s01 avg i(vnand) from=1.45u to=1.49u
meas tran nand_s10 avg i(vnand) from=1.70u to=1.74u
meas tran nand_s11 avg i(vnand) from=1.95u to=1.99u
meas tran and_s00 avg i(vand) from=1.20u to=1.24u
meas tran and_s01 avg i(vand) from=1.45u to=1.49u
meas tran and_s10 avg i(vand) from=1.70u to=1.74u
meas tran and_s11 avg i(vand) from=1.95u to=1.99u
let inv_static_na = max(max(abs(inv_s00), abs(inv_s01)), max(abs(inv_s10), abs(inv_s11))) * 1e9
let nand2_static_na = max(max(abs(nand_s00), abs(nand_s01)), max(abs(nand_s10), abs(nand_s11))) * 1e9
let and2_static_na = max(max(abs(and_s00), abs(and_s01)), max(abs(and_s10), abs(and_s11))) * 1e9
print inv_static_na nand2_static_na and2_static_na
.endc

.end
