* Input stage cells

* Regulated common-gate stage, amplifier biased from the bias pin
.subckt instage_fixed d pin sense bias vdd vss
* Bias mirror
xbias bias bias vdd vdd sg13_lv_pmos w=0.5u l=10u
xload vg bias vdd vdd sg13_lv_pmos w=0.5u l=10u
* Amplifier, four long units in series
xamp0 vg sense amp1 vss sg13_lv_nmos w=0.15u l=10u
xamp1 amp1 sense amp2 vss sg13_lv_nmos w=0.15u l=10u
xamp2 amp2 sense amp3 vss sg13_lv_nmos w=0.15u l=10u
xamp3 amp3 sense vss vss sg13_lv_nmos w=0.15u l=10u
* Common-gate device
xcg d vg pin vss sg13_lv_nmos w=0.15u l=10u
* Compensation capacitor
xcomp vg vss cap_cmim w=14u l=14u
.ends

* Earlier stage of the bank option study, for comparison
* Its amplifier load is a bank copy and a trickle current into vg, both outside the cell.
.subckt instage_earlier d pin vg sense vss
xamp vg sense vss vss sg13_lv_nmos w=0.15u l=10u
xcg d vg pin vss sg13_lv_nmos w=0.5u l=4u
xcomp vss vg vss vss sg13_lv_nmos w=5u l=5u
.ends
