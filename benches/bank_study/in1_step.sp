PMOS bank step 15 to 35 nA, IN1, slow, 0 pF
* Run from a folder that holds the kit's .spiceinit, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2.
* For another corner, change the .lib section, .temp and the vdd value.

.lib cornerMOSlv.lib mos_ss
.temp 125
.option rshunt=1e13 reltol=1e-4 abstol=1e-15

.subckt pbuf d sw out bi vdd vss
* Bias diode, tail and the quiescent current of the coupled diodes
xbias_0 bi bi vss vss sg13_lv_nmos w=0.3u l=10u
xbias_1 bi bi vss vss sg13_lv_nmos w=0.3u l=10u
xtail t bi vss vss sg13_lv_nmos w=0.3u l=10u
xqb b bi vss vss sg13_lv_nmos w=0.3u l=10u
xqr r bi vss vss sg13_lv_nmos w=0.3u l=10u
xqrd r r vdd vdd sg13_lv_pmos w=0.3u l=10u
xqe e r vdd vdd sg13_lv_pmos w=0.3u l=10u
* Input pair
xina f d t vss sg13_lv_nmos w=1u l=1u
xinb b sw t vss sg13_lv_nmos w=1u l=1u
* D side: diode f drives the gate line towards the D excursion
xmf f f vdd vdd sg13_lv_pmos w=0.15u l=1u
xmfo_0 out f vdd vdd sg13_lv_pmos w=0.15u l=1u
xmfo_1 out f vdd vdd sg13_lv_pmos w=0.15u l=1u
* VSW side: diode b, turned by diode c, drives the gate line the other way
xmb b b vdd vdd sg13_lv_pmos w=0.15u l=1u
xmbo c b vdd vdd sg13_lv_pmos w=0.15u l=1u
xmc c c vss vss sg13_lv_nmos w=0.15u l=1u
xmco_0 out c vss vss sg13_lv_nmos w=0.15u l=1u
xmco_1 out c vss vss sg13_lv_nmos w=0.15u l=1u
* Diode e adds to diode f
xme e e se vss sg13_lv_nmos w=0.15u l=1u
xmeo f e se vss sg13_lv_nmos w=0.15u l=1u
xmes_0 se se vss vss sg13_lv_nmos w=0.15u l=1u
xmes_1 se se vss vss sg13_lv_nmos w=0.15u l=1u
* Feedforward capacitors from D
xcxb b d b b sg13_lv_pmos w=13u l=13u
xcxe d e d d sg13_lv_pmos w=5u l=5u
.ends
.subckt nbuf d sw out bi vdd vss
* Bias diode, tail and the quiescent current of the coupled diodes
xbias_0 bi bi vdd vdd sg13_lv_pmos w=0.3u l=10u
xbias_1 bi bi vdd vdd sg13_lv_pmos w=0.3u l=10u
xtail_0 t bi vdd vdd sg13_lv_pmos w=0.3u l=10u
xtail_1 t bi vdd vdd sg13_lv_pmos w=0.3u l=10u
xqb b bi vdd vdd sg13_lv_pmos w=0.3u l=10u
xqr r bi vdd vdd sg13_lv_pmos w=0.3u l=10u
xqrd r r vss vss sg13_lv_nmos w=0.3u l=10u
xqe e r vss vss sg13_lv_nmos w=0.3u l=10u
* Input pair
xina f d t vdd sg13_lv_pmos w=1u l=1u
xinb b sw t vdd sg13_lv_pmos w=1u l=1u
* D side: diode f drives the gate line towards the D excursion
xmf f f vss vss sg13_lv_nmos w=0.15u l=1u
xmfo_0 out f vss vss sg13_lv_nmos w=0.15u l=1u
xmfo_1 out f vss vss sg13_lv_nmos w=0.15u l=1u
* VSW side: diode b, turned by diode c, drives the gate line the other way
xmb b b sb vss sg13_lv_nmos w=0.15u l=1u
xmbo c b sb vss sg13_lv_nmos w=0.15u l=1u
xmbs_0 sb sb vss vss sg13_lv_nmos w=0.15u l=1u
xmbs_1 sb sb vss vss sg13_lv_nmos w=0.15u l=1u
xmc c c vdd vdd sg13_lv_pmos w=0.15u l=1u
xmco_0 out c vdd vdd sg13_lv_pmos w=0.15u l=1u
xmco_1 out c vdd vdd sg13_lv_pmos w=0.15u l=1u
* Diode e adds to diode f
xme e e vdd vdd sg13_lv_pmos w=0.15u l=1u
xmeo f e vdd vdd sg13_lv_pmos w=0.15u l=1u
* Feedforward capacitors from D
xcxb d b d d sg13_lv_pmos w=5u l=5u
xcxe e d e e sg13_lv_pmos w=13u l=13u
.ends
.subckt replica sw bsw vdd vss
xb bsw bsw vss vss sg13_lv_nmos w=0.3u l=10u
xp1 m sw vdd vdd sg13_lv_pmos w=0.15u l=10u
xp2 sw sw m vdd sg13_lv_pmos w=0.15u l=10u
xn sw sw t vss sg13_lv_nmos w=0.3u l=0.5u
xt t bsw vss vss sg13_lv_nmos w=0.3u l=10u
.ends
.subckt instage d pin vg sense vss
xamp vg sense vss vss sg13_lv_nmos w=0.15u l=10u
xcg d vg pin vss sg13_lv_nmos w=0.5u l=4u
xcc vss vg vss vss sg13_lv_nmos w=5u l=5u
.ends

vdd vdd 0 1.2
vddb vddb vdd 0
vddn vddn vdd 0
* Replica of the first inverter, bias pin 25 nA
ibsw vdd bsw 25n
xrep vsw bsw vdd vss replica
vss vss 0 0
* PMOS bank
cdp dp 0 5.0f
xpbuf dp vsw gp bip vddb vss pbuf
itp vddb bip 1.0n
xpref_0 pref_1 gp vdd vdd sg13_lv_pmos w=2u l=10u
xpref_1 dp gp pref_1 vdd sg13_lv_pmos w=2u l=10u
xpbias_0 pbias_1 gp vddb vddb sg13_lv_pmos w=0.2u l=10u
xpbias_1 bip gp pbias_1 vddb sg13_lv_pmos w=0.2u l=10u
xpload_0 pload_1 gp vdd vdd sg13_lv_pmos w=0.2u l=10u
xpload_1 vgs gp pload_1 vdd sg13_lv_pmos w=0.2u l=10u
xppc0_0 ppc0_1 gp vdd vdd sg13_lv_pmos w=2u l=10u
xppc0_1 po0 gp ppc0_1 vdd sg13_lv_pmos w=2u l=10u
xppc1_0 ppc1_1 gp vdd vdd sg13_lv_pmos w=2u l=10u
xppc1_1 po1 gp ppc1_1 vdd sg13_lv_pmos w=2u l=10u
xppc2_0 ppc2_1 gp vdd vdd sg13_lv_pmos w=2u l=10u
xppc2_1 po2 gp ppc2_1 vdd sg13_lv_pmos w=2u l=10u
xppc3_0 ppc3_1 gp vdd vdd sg13_lv_pmos w=2u l=10u
xppc3_1 po3 gp ppc3_1 vdd sg13_lv_pmos w=2u l=10u
vp0 po0 0 0.6
vp1 po1 0 0.6
vp2 po2 0 0.6
vp3 po3 0 0.6
* Input stage; the load copy of the stage sits on the gate line above
xst dp in vgs in vss instage
itst vdd vgs 1.0n
iwave 0 wave pwl(0 15n 2.0u 15n 2.01u 35n)
rwave wave 0 1
bsink in 0 i = v(wave) * 0.5 * (1 + tanh((v(in) + 0.03) / 0.01))
.nodeset v(dp)=0.6 v(dn)=0.6 v(in)=0.2 v(vsw)=0.6
.control
tran 2n 18.0u
let ic = i(vp0) * 1e9
meas tran final find ic at=17.98u
meas tran tmid when ic=25.0 cross=1 td=2.0u
let hi = 35 * 1.05
let lo = 35 * 0.95
meas tran thi when ic=hi cross=last
meas tran tlo when ic=lo cross=last
meas tran peak max ic from=2.0u to=18.0u
.endc
.end
