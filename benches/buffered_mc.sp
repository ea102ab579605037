Buffered bank copy errors at 25 nA

* Defaults for a run outside signoff
.param vdd=1.2
.param iref=25n
.param vcopy=0.6
.param pbias=5n
.param nbias=1n

* Supply, and the switching point that the replica gives in the tree
vsupply vdd 0 {vdd}
vswitch sw 0 {vcopy}

* Buffered PMOS bank, the input drawn from IN to ground through the input stage
xp inp p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 sw pbias vdd 0 mirror_p10_buffered
ipbias pbias 0 {pbias}
ipref inp 0 {iref}
vp1 p1 0 {vcopy}
vp2 p2 0 {vcopy}
vp3 p3 0 {vcopy}
vp4 p4 0 {vcopy}
vp5 p5 0 {vcopy}
vp6 p6 0 {vcopy}
vp7 p7 0 {vcopy}
vp8 p8 0 {vcopy}
vp9 p9 0 {vcopy}
vp10 p10 0 {vcopy}

* Buffered NMOS bank, the input fed from VDD into IN
xn inn n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 sw nbias vdd 0 mirror_n10_buffered
inbias nbias 0 {nbias}
inref vdd inn {iref}
vn1 n1 0 {vcopy}
vn2 n2 0 {vcopy}
vn3 n3 0 {vcopy}
vn4 n4 0 {vcopy}
vn5 n5 0 {vcopy}
vn6 n6 0 {vcopy}
vn7 n7 0 {vcopy}
vn8 n8 0 {vcopy}
vn9 n9 0 {vcopy}
vn10 n10 0 {vcopy}

.control
op

* Read the reference currents
let p_reference = @ipref[dc]
let n_reference = @inref[dc]

* Copy errors in nA
* A PMOS copy drives current into its source, an NMOS copy draws it out, so each sign is fixed and a reversed copy reads far negative.
let buffered_p_copy1_na = (i(vp1) - p_reference) * 1e9
let buffered_p_copy2_na = (i(vp2) - p_reference) * 1e9
let buffered_p_copy3_na = (i(vp3) - p_reference) * 1e9
let buffered_p_copy4_na = (i(vp4) - p_reference) * 1e9
let buffered_p_copy5_na = (i(vp5) - p_reference) * 1e9
let buffered_p_copy6_na = (i(vp6) - p_reference) * 1e9
let buffered_p_copy7_na = (i(vp7) - p_reference) * 1e9
let buffered_p_copy8_na = (i(vp8) - p_reference) * 1e9
let buffered_p_copy9_na = (i(vp9) - p_reference) * 1e9
let buffered_p_copy10_na = (i(vp10) - p_reference) * 1e9
let buffered_n_copy1_na = (-i(vn1) - n_reference) * 1e9
let buffered_n_copy2_na = (-i(vn2) - n_reference) * 1e9
let buffered_n_copy3_na = (-i(vn3) - n_reference) * 1e9
let buffered_n_copy4_na = (-i(vn4) - n_reference) * 1e9
let buffered_n_copy5_na = (-i(vn5) - n_reference) * 1e9
let buffered_n_copy6_na = (-i(vn6) - n_reference) * 1e9
let buffered_n_copy7_na = (-i(vn7) - n_reference) * 1e9
let buffered_n_copy8_na = (-i(vn8) - n_reference) * 1e9
let buffered_n_copy9_na = (-i(vn9) - n_reference) * 1e9
let buffered_n_copy10_na = (-i(vn10) - n_reference) * 1e9

* Print the figures
print buffered_p_copy1_na
print buffered_p_copy2_na
print buffered_p_copy3_na
print buffered_p_copy4_na
print buffered_p_copy5_na
print buffered_p_copy6_na
print buffered_p_copy7_na
print buffered_p_copy8_na
print buffered_p_copy9_na
print buffered_p_copy10_na
print buffered_n_copy1_na
print buffered_n_copy2_na
print buffered_n_copy3_na
print buffered_n_copy4_na
print buffered_n_copy5_na
print buffered_n_copy6_na
print buffered_n_copy7_na
print buffered_n_copy8_na
print buffered_n_copy9_na
print buffered_n_copy10_na
.endc

.end
