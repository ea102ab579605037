* Bank option cells for IHP SG13G2, schematic level
* pbuf: gate buffer of a PMOS bank (NMOS input pair); nbuf: gate buffer of an NMOS bank (PMOS input pair)
* replica: bottom-starved replica inverter that sets VSW; instage: regulated common-gate input stage
* Ports: D reference drain, SW switching point, OUT gate line, BI bias current (bank copy plus trickle)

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

