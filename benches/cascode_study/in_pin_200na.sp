Cascoded banks, IN pins at 200 nA
* Run from a folder that holds the kit's .spiceinit with set num_threads=1, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2.
* For another corner, change the .lib section, .temp and the supply parameter.
* It is set to ss -40 C and 1.08 V, where the sizing study asks for at least 0.3 V on the IN pin.

.lib cornerMOSlv.lib mos_ss
.temp -40
.param supply = 1.08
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
.nodeset v(pin)={supply-0.75} v(pbias)={supply-0.5} v(nin)=0.83 v(nbias)=0.4
.nodeset v(xp.drain0)={supply-0.05} v(xp.drain1)={supply-0.05} v(xp.drain2)={supply-0.05} v(xp.drain3)={supply-0.05} v(xp.drain4)={supply-0.05} v(xp.drain5)={supply-0.05} v(xp.drain6)={supply-0.05} v(xp.drain7)={supply-0.05} v(xp.drain8)={supply-0.05} v(xp.drain9)={supply-0.05} v(xp.drain10)={supply-0.05}
.nodeset v(xn.drain0)=0.06 v(xn.drain1)=0.06 v(xn.drain2)=0.06 v(xn.drain3)=0.06 v(xn.drain4)=0.06 v(xn.drain5)=0.06 v(xn.drain6)=0.06 v(xn.drain7)=0.06 v(xn.drain8)=0.06 v(xn.drain9)=0.06 v(xn.drain10)=0.06

.control
* Stop rather than fall back on a transient operating point
* ngspice tries a transient operating point last, and its end need not be settled.
* An optran step of 0 turns that off, and strict_errorhandling then ends a failed
* operating point with exit code 1 before anything is printed.
set strict_errorhandling
optran 1 1 1 0 10u 0
op

* Read the stack voltages
let p_in_v = v(pin)
let p_drain0_v = v(xp.drain0)
let p_main_v = v(vdd) - v(xp.drain0)
let p_cascode_v = v(xp.drain0) - v(pin)
let p_bias_v = v(pbias)
let n_in_v = v(nin)
let n_drain0_v = v(xn.drain0)
let n_cascode_v = v(nin) - v(xn.drain0)
let n_bias_v = v(nbias)
let measured = 0
let measured = 1 + 0 * (p_in_v + p_drain0_v + p_main_v + p_cascode_v + p_bias_v + n_in_v + n_drain0_v + n_cascode_v + n_bias_v)

* Stop unless every figure was measured
if measured <> 1
  echo ERROR: a figure was not measured and the run is void
  quit 1
end

* Print the figures
print p_in_v p_drain0_v p_main_v p_cascode_v p_bias_v
print n_in_v n_drain0_v n_cascode_v n_bias_v
.endc
.end
