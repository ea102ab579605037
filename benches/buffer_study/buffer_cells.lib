* Gate buffer cells

* PMOS bank gate buffer
* Ports: reference drain, switching point, gate line, trickle in, supply, ground
.subckt gate_buffer_p d sw g bias vdd vss

* Bias copy on the gate line, 1/30 of a bank unit
xcopy1 bias g copy1 vdd sg13_lv_pmos w=0.2u l=10u
xcopy2 copy1 g copy2 vdd sg13_lv_pmos w=0.2u l=10u
xcopy3 copy2 g copy3 vdd sg13_lv_pmos w=0.2u l=10u
xcopy4 copy3 g copy4 vdd sg13_lv_pmos w=0.2u l=10u
xcopy5 copy4 g copy5 vdd sg13_lv_pmos w=0.2u l=10u
xcopy6 copy5 g vdd vdd sg13_lv_pmos w=0.2u l=10u

* Bias diode, fed by the bias copy and the trickle
xbias1 bias bias vss vss sg13_lv_nmos w=0.3u l=2u
xbias2 bias bias vss vss sg13_lv_nmos w=0.3u l=2u
xfeed pbias bias vss vss sg13_lv_nmos w=0.3u l=2u
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u

* Level diodes on SW
* Each diode sits on SW, so the follower gates stand one gate-source voltage either side of SW.
xupper_bias upper pbias vdd vdd sg13_lv_pmos w=1u l=2u
xupper_level upper upper sw vss sg13_lv_nmos w=0.3u l=4u
xlower_level lower lower sw vdd sg13_lv_pmos w=0.5u l=0.5u
xlower_bias lower bias vss vss sg13_lv_nmos w=0.3u l=2u

* Class AB followers at D
xtop top top vdd vdd sg13_lv_pmos w=1u l=0.5u
xfollow_n1 top upper d vss sg13_lv_nmos w=0.3u l=4u
xfollow_n2 top upper d vss sg13_lv_nmos w=0.3u l=4u
xfollow_p1 bottom lower d vdd sg13_lv_pmos w=0.5u l=0.5u
xfollow_p2 bottom lower d vdd sg13_lv_pmos w=0.5u l=0.5u
xbottom bottom bottom vss vss sg13_lv_nmos w=0.3u l=4u

* Fold mirrors, cascoded at SW
* Each fold mirror copies its follower's current with a gain, so the output
* mirrors carry more current and can use larger devices for the same pole.
* The pull diode is three units of the bottom diode's size, so the two NMOS
* fold diodes run at one current density and stay balanced at ff 125 C.
xtop_copy1 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_copy2 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_copy3 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_cascode pull_gate sw top_cascode vdd sg13_lv_pmos w=1.5u l=0.3u
xpull_diode1 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull_diode2 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull_diode3 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_copy1 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_copy2 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_copy3 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_cascode push_gate sw bottom_cascode vss sg13_lv_nmos w=0.9u l=0.3u
xpush_diode1 push_gate push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush_diode2 push_gate push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush_diode3 push_gate push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u

* Push-pull output, gain of 2 after the fold gain of 3
xpull1 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull2 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull3 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull4 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull5 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull6 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=4u
xpull_cascode g sw pull_drain vss sg13_lv_nmos w=1.8u l=0.3u
xpush1 push_drain push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush2 push_drain push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush3 push_drain push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush4 push_drain push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush5 push_drain push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush6 push_drain push_gate vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xpush_cascode g sw push_drain vdd sg13_lv_pmos w=3u l=0.3u
.ends

* NMOS bank gate buffer
* Ports: reference drain, switching point, gate line, trickle out, supply, ground
.subckt gate_buffer_n d sw g bias vdd vss

* Bias copy on the gate line, about 1/4 of a bank unit
* The copy is as narrow as the kit allows, so its share of the bank current
* spreads from 1/7 to 1/2.7 over the corners.
xcopy1 bias g copy1 vss sg13_lv_nmos w=0.15u l=10u
xcopy2 copy1 g copy2 vss sg13_lv_nmos w=0.15u l=10u
xcopy3 copy2 g copy3 vss sg13_lv_nmos w=0.15u l=10u
xcopy4 copy3 g copy4 vss sg13_lv_nmos w=0.15u l=10u
xcopy5 copy4 g copy5 vss sg13_lv_nmos w=0.15u l=10u
xcopy6 copy5 g copy6 vss sg13_lv_nmos w=0.15u l=10u
xcopy7 copy6 g copy7 vss sg13_lv_nmos w=0.15u l=10u
xcopy8 copy7 g vss vss sg13_lv_nmos w=0.15u l=10u

* Bias diode, drained by the bias copy and the trickle
xbias bias bias vdd vdd sg13_lv_pmos w=3.5u l=2u
xfeed nbias bias vdd vdd sg13_lv_pmos w=0.3u l=2u

* Narrow-width compensation
* A diode as narrow as the bias copy feeds mirrors twice as wide, so the spread
* of the copy's share cancels in the level currents.
xnbias nbias nbias vss vss sg13_lv_nmos w=0.15u l=8u
xfeed_p pbias nbias vss vss sg13_lv_nmos w=0.3u l=8u
xpbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=2u

* Level diodes on SW
* Each diode sits on SW, so the follower gates stand one gate-source voltage either side of SW.
xupper_bias upper pbias vdd vdd sg13_lv_pmos w=1u l=2u
xupper_level upper upper sw vss sg13_lv_nmos w=0.3u l=4u
xlower_level lower lower sw vdd sg13_lv_pmos w=0.5u l=0.5u
xlower_bias lower nbias vss vss sg13_lv_nmos w=0.3u l=8u

* Class AB followers at D
xtop top top vdd vdd sg13_lv_pmos w=1u l=0.5u
xfollow_n1 top upper d vss sg13_lv_nmos w=0.3u l=4u
xfollow_n2 top upper d vss sg13_lv_nmos w=0.3u l=4u
xfollow_p1 bottom lower d vdd sg13_lv_pmos w=0.5u l=0.5u
xfollow_p2 bottom lower d vdd sg13_lv_pmos w=0.5u l=0.5u
xbottom bottom bottom vss vss sg13_lv_nmos w=0.3u l=4u

* Fold mirrors, cascoded at SW
* Each fold mirror copies its follower's current with a gain, so the output
* mirrors carry more current and can use larger devices for the same pole.
* The pull units are 3 um long against 4 um for the bottom mirror. This balances
* the two fold paths at ff 125 C, where the NMOS diodes leave saturation.
xtop_copy1 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_copy2 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_copy3 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_copy4 top_cascode top vdd vdd sg13_lv_pmos w=1u l=0.5u
xtop_cascode pull_gate sw top_cascode vdd sg13_lv_pmos w=2u l=0.3u
xpull_diode1 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull_diode2 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull_diode3 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull_diode4 pull_gate pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xbottom_copy1 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_copy2 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_copy3 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_copy4 bottom_cascode bottom vss vss sg13_lv_nmos w=0.3u l=4u
xbottom_cascode push_gate sw bottom_cascode vss sg13_lv_nmos w=1.2u l=0.3u
xpush_diode push_gate push_gate vdd vdd sg13_lv_pmos w=1u l=1u

* Push-pull output, gain of 2 after the fold gain of 4
xpull1 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull2 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull3 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull4 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull5 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull6 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull7 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull8 pull_drain pull_gate vss vss sg13_lv_nmos w=0.3u l=3u
xpull_cascode g sw pull_drain vss sg13_lv_nmos w=2.4u l=0.3u
xpush1 push_drain push_gate vdd vdd sg13_lv_pmos w=1u l=1u
xpush2 push_drain push_gate vdd vdd sg13_lv_pmos w=1u l=1u
xpush_cascode g sw push_drain vdd sg13_lv_pmos w=4u l=0.3u
.ends

* PMOS bank unit, two devices of W 2 um, L 10 um in series
.subckt punit d g s b
xupper d g mid b sg13_lv_pmos w=2u l=10u
xlower mid g s b sg13_lv_pmos w=2u l=10u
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

* PMOS bank, reference drain apart from the gate line
* Ports: reference drain, gate line, ten copy drains, supply
.subckt pbank d g o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd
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
.ends

* NMOS bank, reference drain apart from the gate line
* Ports: reference drain, gate line, ten copy drains, ground
.subckt nbank d g o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vss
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
.ends
