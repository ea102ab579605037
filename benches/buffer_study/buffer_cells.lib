* Gate buffer study cells

* PMOS bank gate buffer
* Ports: reference drain, switching point, gate line, bias current in, supply, ground
.subckt pbuf_cv d sw g bi vdd vss

* Bias diode, fed by a bank copy and a trickle
xbias bi bi vss vss sg13_lv_nmos w=0.6u l=8u ng=2
xfeed pbias bi vss vss sg13_lv_nmos w=0.3u l=8u
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u

* Level diodes on SW
* Each diode sits on SW, so the follower gates stand one gate-source voltage either side of SW.
xupper_bias upper pbias vdd vdd sg13_lv_pmos w=1u l=2u
xupper_level upper upper sw vss sg13_lv_nmos w=0.3u l=4u
xlower_level lower lower sw sw sg13_lv_pmos w=1u l=0.5u
xlower_bias lower bi vss vss sg13_lv_nmos w=0.3u l=8u

* Class AB followers at D
xtop top top vdd vdd sg13_lv_pmos w=1u l=0.5u
xfollow_n top upper d vss sg13_lv_nmos w=0.6u l=4u ng=2
xfollow_p bottom lower d d sg13_lv_pmos w=2u l=0.5u ng=2
xbottom bottom bottom vss vss sg13_lv_nmos w=0.3u l=8u

* Fold mirrors, cascoded at SW
xtop_copy top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_cascode pull_gate sw top_cascode vdd sg13_lv_pmos w=0.5u l=0.3u
xpull_diode pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=8u
xbottom_copy bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=8u
xbottom_cascode push_gate sw bottom_cascode vss sg13_lv_nmos w=0.3u l=0.3u
xpush_diode push_gate push_gate vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* Push-pull output, gain of 5
xpull pull_drain pull_gate vss vss sg13_lv_nmos w=1.5u l=8u ng=5
xpull_cascode g sw pull_drain vss sg13_lv_nmos w=1.5u l=0.3u ng=5
xpush push_drain push_gate vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=5
xpush_cascode g sw push_drain vdd sg13_lv_pmos w=2.5u l=0.3u ng=5
.ends

* NMOS bank gate buffer
* Ports: reference drain, switching point, gate line, bias current out, supply, ground
.subckt nbuf_cv d sw g bi vdd vss

* Bias diode, drained by a bank copy and a trickle
xbias bi bi vdd vdd sg13_lv_pmos w=2u l=2u ng=2
xfeed nbias bi vdd vdd sg13_lv_pmos w=1u l=2u
xnbias nbias nbias vss vss sg13_lv_nmos w=0.3u l=8u

* Level diodes on SW
* Each diode sits on SW, so the follower gates stand one gate-source voltage either side of SW.
xupper_bias upper bi vdd vdd sg13_lv_pmos w=1u l=2u
xupper_level upper upper sw vss sg13_lv_nmos w=0.3u l=4u
xlower_level lower lower sw sw sg13_lv_pmos w=1u l=0.5u
xlower_bias lower nbias vss vss sg13_lv_nmos w=0.3u l=8u

* Class AB followers at D
xtop top top vdd vdd sg13_lv_pmos w=1u l=0.5u
xfollow_n top upper d vss sg13_lv_nmos w=0.6u l=4u ng=2
xfollow_p bottom lower d d sg13_lv_pmos w=2u l=0.5u ng=2
xbottom bottom bottom vss vss sg13_lv_nmos w=0.3u l=8u

* Fold mirrors, cascoded at SW
xtop_copy top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_cascode pull_gate sw top_cascode vdd sg13_lv_pmos w=0.5u l=0.3u
xpull_diode pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=8u
xbottom_copy bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=8u
xbottom_cascode push_gate sw bottom_cascode vss sg13_lv_nmos w=0.3u l=0.3u
xpush_diode push_gate push_gate vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* Push-pull output, gain of 8
xpull pull_drain pull_gate vss vss sg13_lv_nmos w=2.4u l=8u ng=8
xpull_cascode g sw pull_drain vss sg13_lv_nmos w=2.4u l=0.3u ng=8
xpush push_drain push_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=8
xpush_cascode g sw push_drain vdd sg13_lv_pmos w=4u l=0.3u ng=8
.ends

* PMOS bank unit, two devices of W 2 um, L 10 um in series
.subckt punit d g s b
xupper d g mid b sg13_lv_pmos w=2u l=10u
xlower mid g s b sg13_lv_pmos w=2u l=10u
.ends

* PMOS bias copy, six devices of W 0.2 um, L 10 um in series, 1/30 of a unit
.subckt pbias_copy d g s b
x1 d g n1 b sg13_lv_pmos w=0.2u l=10u
x2 n1 g n2 b sg13_lv_pmos w=0.2u l=10u
x3 n2 g n3 b sg13_lv_pmos w=0.2u l=10u
x4 n3 g n4 b sg13_lv_pmos w=0.2u l=10u
x5 n4 g n5 b sg13_lv_pmos w=0.2u l=10u
x6 n5 g s b sg13_lv_pmos w=0.2u l=10u
.ends

* NMOS bank unit, eight devices of W 0.8 um, L 8.75 um in series
.subckt nunit d g s b
x1 d g n1 b sg13_lv_nmos w=0.8u l=8.75u
x2 n1 g n2 b sg13_lv_nmos w=0.8u l=8.75u
x3 n2 g n3 b sg13_lv_nmos w=0.8u l=8.75u
x4 n3 g n4 b sg13_lv_nmos w=0.8u l=8.75u
x5 n4 g n5 b sg13_lv_nmos w=0.8u l=8.75u
x6 n5 g n6 b sg13_lv_nmos w=0.8u l=8.75u
x7 n6 g n7 b sg13_lv_nmos w=0.8u l=8.75u
x8 n7 g s b sg13_lv_nmos w=0.8u l=8.75u
.ends

* NMOS bias section, eight devices of W 0.15 um, L 8.75 um in series
.subckt nbias_section d g s b
x1 d g n1 b sg13_lv_nmos w=0.15u l=8.75u
x2 n1 g n2 b sg13_lv_nmos w=0.15u l=8.75u
x3 n2 g n3 b sg13_lv_nmos w=0.15u l=8.75u
x4 n3 g n4 b sg13_lv_nmos w=0.15u l=8.75u
x5 n4 g n5 b sg13_lv_nmos w=0.15u l=8.75u
x6 n5 g n6 b sg13_lv_nmos w=0.15u l=8.75u
x7 n6 g n7 b sg13_lv_nmos w=0.15u l=8.75u
x8 n7 g s b sg13_lv_nmos w=0.15u l=8.75u
.ends

* PMOS bank, reference drain apart from the gate line
* Ports: reference drain, gate line, bias copy drain, ten copy drains, supply, bias copy source
.subckt pbank d g bi o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd bias_vdd
xreference d g vdd vdd punit
xcopy1 o1 g vdd vdd punit
xcopy2 o2 g vdd vdd punit
xcopy3 o3 g vdd vdd punit
xcopy4 o4 g vdd vdd punit
xcopy5 o5 g vdd vdd punit
xcopy6 o6 g vdd vdd punit
xcopy7 o7 g vdd vdd punit
xcopy8 o8 g vdd vdd punit
xcopy9 o9 g vdd vdd punit
xcopy10 o10 g vdd vdd punit
xbias bi g bias_vdd bias_vdd pbias_copy
.ends

* NMOS bank, reference drain apart from the gate line
* Ports: reference drain, gate line, bias copy drain, ten copy drains, ground, bias copy source
* The bias copy is six sections in series, 1/32 of a unit.
.subckt nbank d g bi o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vss bias_vss
xreference d g vss vss nunit
xcopy1 o1 g vss vss nunit
xcopy2 o2 g vss vss nunit
xcopy3 o3 g vss vss nunit
xcopy4 o4 g vss vss nunit
xcopy5 o5 g vss vss nunit
xcopy6 o6 g vss vss nunit
xcopy7 o7 g vss vss nunit
xcopy8 o8 g vss vss nunit
xcopy9 o9 g vss vss nunit
xcopy10 o10 g vss vss nunit
xbias1 bi g bias1 bias_vss nbias_section
xbias2 bias1 g bias2 bias_vss nbias_section
xbias3 bias2 g bias3 bias_vss nbias_section
xbias4 bias3 g bias4 bias_vss nbias_section
xbias5 bias4 g bias5 bias_vss nbias_section
xbias6 bias5 g bias_vss bias_vss nbias_section
.ends
