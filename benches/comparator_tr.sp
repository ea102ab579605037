Comparator decisions at 30 fF

* Defaults for a run outside signoff
.param vdd=1.2
.param ibias=25n
.param cnode=30f
.param cout=10f

* Supply and select levels
vsupply vdd 0 {vdd}
vhigh max_high 0 {vdd}
vlow max_low 0 0

* Each case is its own comparator with its node loaded to 30 fF. A source
* step takes the sourced current from 15 to 35 nA against 25 nA sunk, a sink
* step the sunk current, both with a 10 ns edge at 1 us.

* Case 1, MAX high, source step, OUT rises
x1 n1 o1 max_high bias1 vdd vdd 0 comparator
ib1 0 bias1 {ibias}
c1 n1 0 {cnode}
co1 o1 0 {cout}
is1 0 n1 dc 15n pulse(15n 35n 1u 10n 10n 1 2)
ik1 n1 0 25n

* Case 2, MAX high, sink step, OUT falls
x2 n2 o2 max_high bias2 vdd vdd 0 comparator
ib2 0 bias2 {ibias}
c2 n2 0 {cnode}
co2 o2 0 {cout}
is2 0 n2 25n
ik2 n2 0 dc 15n pulse(15n 35n 1u 10n 10n 1 2)

* Case 3, MAX low, source step, OUT falls
x3 n3 o3 max_low bias3 vdd vdd 0 comparator
ib3 0 bias3 {ibias}
c3 n3 0 {cnode}
co3 o3 0 {cout}
is3 0 n3 dc 15n pulse(15n 35n 1u 10n 10n 1 2)
ik3 n3 0 25n

* Case 4, MAX low, sink step, OUT rises
x4 n4 o4 max_low bias4 vdd vdd 0 comparator
ib4 0 bias4 {ibias}
c4 n4 0 {cnode}
co4 o4 0 {cout}
is4 0 n4 25n
ik4 n4 0 dc 15n pulse(15n 35n 1u 10n 10n 1 2)

* Small differences, MAX high: 1 nA and 3 nA each way, from the opposite state
x5 n5 o5 max_high bias5 vdd vdd 0 comparator
ib5 0 bias5 {ibias}
c5 n5 0 {cnode}
co5 o5 0 {cout}
is5 0 n5 dc 24n pulse(24n 25n 1u 10n 10n 1 2)
ik5 n5 0 dc 25n pulse(25n 24n 1u 10n 10n 1 2)

x6 n6 o6 max_high bias6 vdd vdd 0 comparator
ib6 0 bias6 {ibias}
c6 n6 0 {cnode}
co6 o6 0 {cout}
is6 0 n6 dc 25n pulse(25n 24n 1u 10n 10n 1 2)
ik6 n6 0 dc 24n pulse(24n 25n 1u 10n 10n 1 2)

x7 n7 o7 max_high bias7 vdd vdd 0 comparator
ib7 0 bias7 {ibias}
c7 n7 0 {cnode}
co7 o7 0 {cout}
is7 0 n7 dc 22n pulse(22n 25n 1u 10n 10n 1 2)
ik7 n7 0 dc 25n pulse(25n 22n 1u 10n 10n 1 2)

x8 n8 o8 max_high bias8 vdd vdd 0 comparator
ib8 0 bias8 {ibias}
c8 n8 0 {cnode}
co8 o8 0 {cout}
is8 0 n8 dc 25n pulse(25n 22n 1u 10n 10n 1 2)
ik8 n8 0 dc 22n pulse(22n 25n 1u 10n 10n 1 2)

* Static current, the node held by a source and the first inverter on its own supply
x9 n9 o9 max_high bias9 va9 vdd 0 comparator
ib9 0 bias9 {ibias}
va9 va9 0 {vdd}
vn9 n9 0 0.6

.control
* Decisions
tran 2n 7u 0 5n
let half = v(vdd)[0] / 2
meas tran t1 trig at=1u targ v(o1) val=$&half rise=1
meas tran t2 trig at=1u targ v(o2) val=$&half fall=1
meas tran t3 trig at=1u targ v(o3) val=$&half fall=1
meas tran t4 trig at=1u targ v(o4) val=$&half rise=1
meas tran t5 trig at=1u targ v(o5) val=$&half rise=1
meas tran t6 trig at=1u targ v(o6) val=$&half fall=1
meas tran t7 trig at=1u targ v(o7) val=$&half rise=1
meas tran t8 trig at=1u targ v(o8) val=$&half fall=1

* Decision times in us, one line a case
let decision_us = t1 * 1e6
print decision_us
let decision_us = t2 * 1e6
print decision_us
let decision_us = t3 * 1e6
print decision_us
let decision_us = t4 * 1e6
print decision_us
let decision_1na_up_us = t5 * 1e6
let decision_1na_down_us = t6 * 1e6
let decision_3na_up_us = t7 * 1e6
let decision_3na_down_us = t8 * 1e6
print decision_1na_up_us decision_1na_down_us decision_3na_up_us decision_3na_down_us

* Select check: OUT on the expected rail before the step and at the end
* The words lt and gt stand for the signs, which ngspice reads as redirection here.
meas tran before1 find v(o1) at=0.99u
meas tran before2 find v(o2) at=0.99u
meas tran before3 find v(o3) at=0.99u
meas tran before4 find v(o4) at=0.99u
meas tran after1 find v(o1) at=7u
meas tran after2 find v(o2) at=7u
meas tran after3 find v(o3) at=7u
meas tran after4 find v(o4) at=7u
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let select_ok = (before1 lt low) * (after1 gt high) * (before2 gt high) * (after2 lt low) * (before3 gt high) * (after3 lt low) * (before4 lt low) * (after4 gt high)
print select_ok

* Node swing, the widest span of any case's node over the whole run
meas tran top1 max v(n1)
meas tran top2 max v(n2)
meas tran top3 max v(n3)
meas tran top4 max v(n4)
meas tran bottom1 min v(n1)
meas tran bottom2 min v(n2)
meas tran bottom3 min v(n3)
meas tran bottom4 min v(n4)
let node_span_v = max(max(top1 - bottom1, top2 - bottom2), max(top3 - bottom3, top4 - bottom4))
print node_span_v

* Static current of the first inverter against the node voltage
let top = v(vdd)[0]
dc vn9 0 $&top 1m
let half = v(vdd)[0] / 2
let ifirst = -i(va9)
meas dc trip when v(o9)=$&half
meas dc ifirst_trip find ifirst when v(o9)=$&half
meas dc ifirst_peak max ifirst
let static_trip_na = ifirst_trip * 1e9
let static_peak_na = ifirst_peak * 1e9
print static_trip_na static_peak_na
.endc

.end
