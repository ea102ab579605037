NMOS copy error, IN8, 25 nA, slow, copies at 0.5, 0.6, 0.7 V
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
xpfeed_0 pfeed_1 gp vdd vdd sg13_lv_pmos w=2u l=10u
xpfeed_1 dn gp pfeed_1 vdd sg13_lv_pmos w=2u l=10u
vp0 po0 0 0.5
* Input stage; the load copy of the stage sits on the gate line above
xst dp in vgs in vss instage
itst vdd vgs 1.0n
iwave 0 wave dc 25n
rwave wave 0 1
bsink in 0 i = v(wave) * 0.5 * (1 + tanh((v(in) + 0.03) / 0.01))
* NMOS bank
cdn dn 0 5.0f
xnbuf dn vsw gn bin vddn vss nbuf
itn bin 0 1.0n
xnref_0 nref_1 gn 0 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_1 nref_2 gn nref_1 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_2 nref_3 gn nref_2 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_3 nref_4 gn nref_3 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_4 nref_5 gn nref_4 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_5 nref_6 gn nref_5 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_6 nref_7 gn nref_6 0 sg13_lv_nmos w=0.8u l=8.75u
xnref_7 dn gn nref_7 0 sg13_lv_nmos w=0.8u l=8.75u
xnbias_0 nbias_1 gn 0 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_1 nbias_2 gn nbias_1 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_2 nbias_3 gn nbias_2 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_3 nbias_4 gn nbias_3 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_4 nbias_5 gn nbias_4 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_5 nbias_6 gn nbias_5 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_6 nbias_7 gn nbias_6 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_7 nbias_8 gn nbias_7 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_8 nbias_9 gn nbias_8 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_9 nbias_10 gn nbias_9 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_10 nbias_11 gn nbias_10 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_11 nbias_12 gn nbias_11 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_12 nbias_13 gn nbias_12 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_13 nbias_14 gn nbias_13 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_14 nbias_15 gn nbias_14 0 sg13_lv_nmos w=0.15u l=8.75u
xnbias_15 bin gn nbias_15 0 sg13_lv_nmos w=0.15u l=8.75u
xnnc0_0 nnc0_1 gn 0 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_1 nnc0_2 gn nnc0_1 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_2 nnc0_3 gn nnc0_2 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_3 nnc0_4 gn nnc0_3 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_4 nnc0_5 gn nnc0_4 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_5 nnc0_6 gn nnc0_5 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_6 nnc0_7 gn nnc0_6 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc0_7 no0 gn nnc0_7 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_0 nnc1_1 gn 0 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_1 nnc1_2 gn nnc1_1 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_2 nnc1_3 gn nnc1_2 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_3 nnc1_4 gn nnc1_3 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_4 nnc1_5 gn nnc1_4 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_5 nnc1_6 gn nnc1_5 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_6 nnc1_7 gn nnc1_6 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc1_7 no1 gn nnc1_7 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_0 nnc2_1 gn 0 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_1 nnc2_2 gn nnc2_1 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_2 nnc2_3 gn nnc2_2 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_3 nnc2_4 gn nnc2_3 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_4 nnc2_5 gn nnc2_4 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_5 nnc2_6 gn nnc2_5 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_6 nnc2_7 gn nnc2_6 0 sg13_lv_nmos w=0.8u l=8.75u
xnnc2_7 no2 gn nnc2_7 0 sg13_lv_nmos w=0.8u l=8.75u
vn0 no0 0 0.5
vn1 no1 0 0.6
vn2 no2 0 0.7
.nodeset v(dp)=0.6 v(dn)=0.6 v(in)=0.2 v(vsw)=0.6
.control
op
let e0 = (-i(vn0) - 25e-9) * 1e9
let e1 = (-i(vn1) - 25e-9) * 1e9
let e2 = (-i(vn2) - 25e-9) * 1e9
echo copy_error_nA_0v5 = $&e0
echo copy_error_nA_0v6 = $&e1
echo copy_error_nA_0v7 = $&e2
echo vsw_v = $&v(vsw)
echo dn_v = $&v(dn)
.endc
.end
