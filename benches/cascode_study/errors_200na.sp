Cascoded banks, 200 nA, copies at 0.6 V
* Run from a folder that holds the kit's .spiceinit with set num_threads=1, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2.
* For another corner, change the .lib section, .temp and the supply parameter.

.lib cornerMOSlv.lib mos_tt
.temp 27
.param supply = 1.2
.option rshunt=1e13 reltol=1e-5 abstol=1e-16
.include cascode_banks.lib

vsupply vdd 0 {supply}

* PMOS bank
xp pin po1 po2 po3 po4 po5 po6 po7 po8 po9 po10 pbias vdd cascode_p10
ipin pin 0 200n
ipbias pbias 0 25n
vp1 po1 0 0.6
vp2 po2 0 0.6
vp3 po3 0 0.6
vp4 po4 0 0.6
vp5 po5 0 0.6
vp6 po6 0 0.6
vp7 po7 0 0.6
vp8 po8 0 0.6
vp9 po9 0 0.6
vp10 po10 0 0.6

* NMOS bank
xn nin no1 no2 no3 no4 no5 no6 no7 no8 no9 no10 nbias 0 cascode_n10
inin vdd nin 200n
inbias vdd nbias 25n
vn1 no1 0 0.6
vn2 no2 0 0.6
vn3 no3 0 0.6
vn4 no4 0 0.6
vn5 no5 0 0.6
vn6 no6 0 0.6
vn7 no7 0 0.6
vn8 no8 0 0.6
vn9 no9 0 0.6
vn10 no10 0 0.6

* Start near the expected point
.nodeset v(pin)={supply-0.6} v(pbias)={supply-0.45} v(nin)=0.8 v(nbias)=0.33
.nodeset v(xp.drain0)={supply-0.06} v(xp.drain1)={supply-0.06} v(xp.drain2)={supply-0.06} v(xp.drain3)={supply-0.06} v(xp.drain4)={supply-0.06} v(xp.drain5)={supply-0.06} v(xp.drain6)={supply-0.06} v(xp.drain7)={supply-0.06} v(xp.drain8)={supply-0.06} v(xp.drain9)={supply-0.06} v(xp.drain10)={supply-0.06}
.nodeset v(xn.drain0)=0.07 v(xn.drain1)=0.07 v(xn.drain2)=0.07 v(xn.drain3)=0.07 v(xn.drain4)=0.07 v(xn.drain5)=0.07 v(xn.drain6)=0.07 v(xn.drain7)=0.07 v(xn.drain8)=0.07 v(xn.drain9)=0.07 v(xn.drain10)=0.07

.control
* Stop rather than fall back on a transient operating point
* ngspice tries a transient operating point last, and its end need not be settled.
* An optran step of 0 turns that off, and strict_errorhandling then ends a failed
* operating point with exit code 1 before anything is printed.
set strict_errorhandling
optran 1 1 1 0 10u 0
op

* Measure copy errors and main drains
* Each group that is measured adds one to measured. ngspice goes on after a let
* that names a missing vector or device, so the count shows what was left undone.
let measured = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let p_copy{$k}_na = (i(vp{$k}) - @ipin[dc]) * 1e9
  let p_drain{$k}_mv = (v(xp.drain{$k}) - v(xp.drain0)) * 1e3
  let n_copy{$k}_na = (-i(vn{$k}) - @inin[dc]) * 1e9
  let n_drain{$k}_mv = (v(xn.drain{$k}) - v(xn.drain0)) * 1e3
  let measured = measured + 1 + 0 * (p_copy{$k}_na + p_drain{$k}_mv + n_copy{$k}_na + n_drain{$k}_mv)
end

* Read the operating point
let p_drain0_v = v(xp.drain0)
let p_in_v = v(pin)
let p_bias_v = v(pbias)
let n_drain0_v = v(xn.drain0)
let n_in_v = v(nin)
let n_bias_v = v(nbias)
let measured = measured + 1 + 0 * (p_drain0_v + p_in_v + p_bias_v + n_drain0_v + n_in_v + n_bias_v)

* Sum the main gate currents
* The reference stack carries the input current less this sum. PSP reports a PMOS
* device's currents in NMOS sense, so ige is positive in both banks. Each term adds
* one to units, and a unit that is not found leaves the count short.
let p_gate_na = 0
let n_gate_na = 0
let units = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  foreach s 1 2
    let p_gate_na = p_gate_na + @n.xp.xmain{$k}_{$s}.nsg13_lv_pmos[ige] * 1e9
    let units = units + 1 + 0 * @n.xp.xmain{$k}_{$s}.nsg13_lv_pmos[ige]
  end
  foreach s 1 2 3 4 5 6 7 8
    let n_gate_na = n_gate_na + @n.xn.xmain{$k}_{$s}.nsg13_lv_nmos[ige] * 1e9
    let units = units + 1 + 0 * @n.xn.xmain{$k}_{$s}.nsg13_lv_nmos[ige]
  end
end

* Stop unless every figure was measured
if measured <> 11 | units <> 110
  echo ERROR: a figure was not measured and the run is void
  quit 1
end

* Print the figures
print p_copy1_na p_copy2_na p_copy3_na p_copy4_na p_copy5_na p_copy6_na p_copy7_na p_copy8_na p_copy9_na p_copy10_na
print p_drain0_v p_drain1_mv p_drain2_mv p_drain3_mv p_drain4_mv p_drain5_mv p_drain6_mv p_drain7_mv p_drain8_mv p_drain9_mv p_drain10_mv
print p_in_v p_bias_v p_gate_na
print n_copy1_na n_copy2_na n_copy3_na n_copy4_na n_copy5_na n_copy6_na n_copy7_na n_copy8_na n_copy9_na n_copy10_na
print n_drain0_v n_drain1_mv n_drain2_mv n_drain3_mv n_drain4_mv n_drain5_mv n_drain6_mv n_drain7_mv n_drain8_mv n_drain9_mv n_drain10_mv
print n_in_v n_bias_v n_gate_na
.endc
.end
