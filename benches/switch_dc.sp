Transmission gate off leakage and on-resistance

* Defaults for a run outside signoff
.param vdd=1.2
.param ion=100n

* Supply
vsupply vdd 0 {vdd}

* Off, A at VDD and B at 0 V
xab ab_a ab_b ab_en vdd 0 switch_tg
vab_en ab_en 0 0
vab_a ab_a 0 {vdd}
vab_b ab_b 0 0

* Off, A at 0 V and B at VDD
xba ba_a ba_b ba_en vdd 0 switch_tg
vba_en ba_en 0 0
vba_a ba_a 0 0
vba_b ba_b 0 {vdd}

* On, B held at 0.2, 0.6 and 1.0 V while 100 nA enters at A
xb1 b1_a b1_b vdd vdd 0 switch_tg
ib1 0 b1_a {ion}
vb1 b1_b 0 0.2
xb2 b2_a b2_b vdd vdd 0 switch_tg
ib2 0 b2_a {ion}
vb2 b2_b 0 0.6
xb3 b3_a b3_b vdd vdd 0 switch_tg
ib3 0 b3_a {ion}
vb3 b3_b 0 1.0

* On, A held at 0.2, 0.6 and 1.0 V while 100 nA enters at B
xa1 a1_a a1_b vdd vdd 0 switch_tg
ia1 0 a1_b {ion}
va1 a1_a 0 0.2
xa2 a2_a a2_b vdd vdd 0 switch_tg
ia2 0 a2_b {ion}
va2 a2_a 0 0.6
xa3 a3_a a3_b vdd vdd 0 switch_tg
ia3 0 a3_b {ion}
va3 a3_a 0 1.0

.control
op

* Off leakage of each order in nA
* A source delivers -i() into its node. The current entering at the high
* terminal and the one leaving at the low terminal differ by the junction
* leakage of each side, and the tree's node may sit on either side, so each
* order takes the larger of the two.
let ab_in = -i(vab_a) * 1e9
let ab_out = i(vab_b) * 1e9
let ba_in = -i(vba_b) * 1e9
let ba_out = i(vba_a) * 1e9
let off_leakage_ab_na = max(abs(ab_in), abs(ab_out))
let off_leakage_ba_na = max(abs(ba_in), abs(ba_out))
let off_leakage_na = max(off_leakage_ab_na, off_leakage_ba_na)

* On-resistance in kohm, the voltage across over the forced current
let ron_b0p2_kohm = (v(b1_a) - v(b1_b)) / @ib1[dc] / 1e3
let ron_b0p6_kohm = (v(b2_a) - v(b2_b)) / @ib2[dc] / 1e3
let ron_b1p0_kohm = (v(b3_a) - v(b3_b)) / @ib3[dc] / 1e3
let ron_a0p2_kohm = (v(a1_b) - v(a1_a)) / @ia1[dc] / 1e3
let ron_a0p6_kohm = (v(a2_b) - v(a2_a)) / @ia2[dc] / 1e3
let ron_a1p0_kohm = (v(a3_b) - v(a3_a)) / @ia3[dc] / 1e3

* Print the figures
print off_leakage_na
print off_leakage_ab_na
print off_leakage_ba_na
print ron_b0p2_kohm
print ron_b0p6_kohm
print ron_b1p0_kohm
print ron_a0p2_kohm
print ron_a0p6_kohm
print ron_a1p0_kohm
.endc

.end
