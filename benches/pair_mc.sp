Pair current errors at 25 nA

* Defaults for a run outside signoff
.param vdd=1.2
.param vdrain=0.6

* Supply
vsupply vdd 0 {vdd}

* PMOS pair, both drains held at 0.6 V, gates swept together
xp pda pg pdb pg vdd vdd pair_p
vpg pg 0 0
vpa pda 0 {vdrain}
vpb pdb 0 {vdrain}

* NMOS pair, both drains held at 0.6 V, gates swept together
xn nda ng ndb ng 0 0 pair_n
vng ng 0 0
vna nda 0 {vdrain}
vnb ndb 0 {vdrain}

.control
* A servo loop on the gate can settle on a false point where gate leakage
* carries the drain current, so each pair is swept and read where DA takes
* 25 nA. Both currents are read at the same point of the 5 mV grid. Their
* ratio hardly changes across one step, so the interpolation error cancels in
* the difference. With 40 samples at each corner, signoff sim read every
* sample within 0.0003 nA of a 0.5 mV grid, which takes 4.7 times as long.
* The sweep reaches 1.32 V, the top of the supply range, and the 25 nA of
* the row is written out below.
* Each sweep opens a new plot, so its figures are printed before the next,
* and meas prints the gate voltage itself.

* PMOS pair
dc vpg 0 1.32 5m
let p_a = i(vpa)
let p_b = i(vpb)
meas dc p_gate when p_a=25n
meas dc p_b_at find p_b when p_a=25n
let p_error_na = (p_b_at - 25n) * 1e9
print p_error_na

* NMOS pair
dc vng 0 1.32 5m
let n_a = -i(vna)
let n_b = -i(vnb)
meas dc n_gate when n_a=25n
meas dc n_b_at find n_b when n_a=25n
let n_error_na = (n_b_at - 25n) * 1e9
print n_error_na
.endc

.end
