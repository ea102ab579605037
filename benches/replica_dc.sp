Replica against the comparator's trip point

* Defaults for a run outside signoff
.param vdd=1.2
.param ibias=25n

* Supply
vsupply vdd 0 {vdd}

* Replica on its own supply source, so that its current reads apart
xreplica sw rbias vrep 0 replica
irbias 0 rbias {ibias}
vrep vrep 0 {vdd}

* Comparator with its node held by a swept source, MAX high
xcomparator node out vdd cbias vdd vdd 0 comparator
icbias 0 cbias {ibias}
vnode node 0 0.6

.control
* Read the supply from an operating point, then sweep the node over it and find where OUT trips
op
let top = v(vdd)
dc vnode 0 $&top 0.5m
let half = v(vdd)[0] / 2
meas dc trip_v when v(out)=$&half
meas dc sw_v find v(sw) at=0.6
let tracking_mv = (sw_v - trip_v) * 1000
let replica_na = -i(vrep)[0] * 1e9
print tracking_mv replica_na
.endc

.end
