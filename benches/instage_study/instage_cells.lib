* Input stage cells

* Regulated common-gate input stage
* The compensation capacitor on VG sits outside the cell, beside it.
.subckt input_stage IN D VG BIAS TRICKLE VDD VSS

* Bias mirror, four diode units
xbias0 BIAS BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u
xbias1 BIAS BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u
xbias2 BIAS BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u
xbias3 BIAS BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u

* Amplifier load, two units into VG
xload0 VG BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u
xload1 VG BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u

* Trickle, one unit into the gate buffer's bias
xtrickle TRICKLE BIAS VDD VDD sg13_lv_pmos w=0.5u l=10u

* Amplifier, four long units in series
xamplifier0 VG IN amplifier_1 VSS sg13_lv_nmos w=0.15u l=10u
xamplifier1 amplifier_1 IN amplifier_2 VSS sg13_lv_nmos w=0.15u l=10u
xamplifier2 amplifier_2 IN amplifier_3 VSS sg13_lv_nmos w=0.15u l=10u
xamplifier3 amplifier_3 IN VSS VSS sg13_lv_nmos w=0.15u l=10u

* Common-gate device
xcommon_gate D VG IN VSS sg13_lv_nmos w=0.15u l=10u
.ends
