Buffer and stage supply currents at 100 nA, typ, each part on its own supply
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../build/spice/mirror_p10_array.spice
.include ../build/spice/gate_buffer_p.spice
.include ../build/spice/input_stage.spice
.include ../build/spice/mirror_n10_array.spice
.include ../build/spice/gate_buffer_n.spice
.temp 27

* The parts are the schematic netlists of `make netlists`, included from the
* deck's own folder. The buffers and the input stage each take their own
* supply source, so their currents read apart from the banks' and the
* input's. This checks the supply-less-copies figure of make bank-step.

* Supplies and the switching point
vdd vdd 0 1.2
vbuf vbuf 0 1.2
vstage vstage 0 1.2
vsw sw 0 0.6
* PMOS bank with its buffer and input stage at 100 nA
xarray d g o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd mirror_p10_array
xbuffer d sw g trickle vbuf 0 gate_buffer_p
xstage in d vg bias trickle vstage 0 input_stage
xcap vg 0 cap_cmim w=16u l=16u
ibias bias 0 5n
iin in 0 100n
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
vo4 o4 0 0.6
vo5 o5 0 0.6
vo6 o6 0 0.6
vo7 o7 0 0.6
vo8 o8 0 0.6
vo9 o9 0 0.6
vo10 o10 0 0.6
* NMOS bank with its buffer at 100 nA
vnbuf vnbuf 0 1.2
xnarray nin ng n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 0 mirror_n10_array
xnbuffer nin sw ng nbias vnbuf 0 gate_buffer_n
inbias nbias 0 1n
inin vdd nin 100n
vn1 n1 0 0.6
vn2 n2 0 0.6
vn3 n3 0 0.6
vn4 n4 0 0.6
vn5 n5 0 0.6
vn6 n6 0 0.6
vn7 n7 0 0.6
vn8 n8 0 0.6
vn9 n9 0 0.6
vn10 n10 0 0.6
.control
* Currents of the buffer and the stage in nA
op
let pmos_bank_na = (-i(vbuf) - i(vstage)) * 1e9
let nmos_bank_na = (-i(vnbuf)) * 1e9
print pmos_bank_na nmos_bank_na
.endc
.end
