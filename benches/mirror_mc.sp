Mirror copy errors at 25 nA
* Written by .venv/bin/python benches/mirror_deck.py from the mirror records, not to be edited.
* Change the records or the generator and run the command again.

* Defaults for a run outside signoff
.param vdd=1.2
.param iref=25n
.param vcopy=0.6

* Supply
vsupply vdd 0 {vdd}

* mirror_p1, reference drawn from IN to ground
xmirror_p1 in_p1 out_p1_1 vdd mirror_p1
iref_p1 in_p1 0 {iref}
vout_p1_1 out_p1_1 0 {vcopy}

* mirror_p2, reference drawn from IN to ground
xmirror_p2 in_p2 out_p2_1 out_p2_2 vdd mirror_p2
iref_p2 in_p2 0 {iref}
vout_p2_1 out_p2_1 0 {vcopy}
vout_p2_2 out_p2_2 0 {vcopy}

* mirror_p3, reference drawn from IN to ground
xmirror_p3 in_p3 out_p3_1 out_p3_2 out_p3_3 vdd mirror_p3
iref_p3 in_p3 0 {iref}
vout_p3_1 out_p3_1 0 {vcopy}
vout_p3_2 out_p3_2 0 {vcopy}
vout_p3_3 out_p3_3 0 {vcopy}

* mirror_p4, reference drawn from IN to ground
xmirror_p4 in_p4 out_p4_1 out_p4_2 out_p4_3 out_p4_4 vdd mirror_p4
iref_p4 in_p4 0 {iref}
vout_p4_1 out_p4_1 0 {vcopy}
vout_p4_2 out_p4_2 0 {vcopy}
vout_p4_3 out_p4_3 0 {vcopy}
vout_p4_4 out_p4_4 0 {vcopy}

* mirror_p5, reference drawn from IN to ground
xmirror_p5 in_p5 out_p5_1 out_p5_2 out_p5_3 out_p5_4 out_p5_5 vdd mirror_p5
iref_p5 in_p5 0 {iref}
vout_p5_1 out_p5_1 0 {vcopy}
vout_p5_2 out_p5_2 0 {vcopy}
vout_p5_3 out_p5_3 0 {vcopy}
vout_p5_4 out_p5_4 0 {vcopy}
vout_p5_5 out_p5_5 0 {vcopy}

* mirror_p6, reference drawn from IN to ground
xmirror_p6 in_p6 out_p6_1 out_p6_2 out_p6_3 out_p6_4 out_p6_5 out_p6_6 vdd mirror_p6
iref_p6 in_p6 0 {iref}
vout_p6_1 out_p6_1 0 {vcopy}
vout_p6_2 out_p6_2 0 {vcopy}
vout_p6_3 out_p6_3 0 {vcopy}
vout_p6_4 out_p6_4 0 {vcopy}
vout_p6_5 out_p6_5 0 {vcopy}
vout_p6_6 out_p6_6 0 {vcopy}

* mirror_p7, reference drawn from IN to ground
xmirror_p7 in_p7 out_p7_1 out_p7_2 out_p7_3 out_p7_4 out_p7_5 out_p7_6 out_p7_7 vdd mirror_p7
iref_p7 in_p7 0 {iref}
vout_p7_1 out_p7_1 0 {vcopy}
vout_p7_2 out_p7_2 0 {vcopy}
vout_p7_3 out_p7_3 0 {vcopy}
vout_p7_4 out_p7_4 0 {vcopy}
vout_p7_5 out_p7_5 0 {vcopy}
vout_p7_6 out_p7_6 0 {vcopy}
vout_p7_7 out_p7_7 0 {vcopy}

* mirror_p8, reference drawn from IN to ground
xmirror_p8 in_p8 out_p8_1 out_p8_2 out_p8_3 out_p8_4 out_p8_5 out_p8_6 out_p8_7 out_p8_8 vdd mirror_p8
iref_p8 in_p8 0 {iref}
vout_p8_1 out_p8_1 0 {vcopy}
vout_p8_2 out_p8_2 0 {vcopy}
vout_p8_3 out_p8_3 0 {vcopy}
vout_p8_4 out_p8_4 0 {vcopy}
vout_p8_5 out_p8_5 0 {vcopy}
vout_p8_6 out_p8_6 0 {vcopy}
vout_p8_7 out_p8_7 0 {vcopy}
vout_p8_8 out_p8_8 0 {vcopy}

* mirror_p9, reference drawn from IN to ground
xmirror_p9 in_p9 out_p9_1 out_p9_2 out_p9_3 out_p9_4 out_p9_5 out_p9_6 out_p9_7 out_p9_8 out_p9_9 vdd mirror_p9
iref_p9 in_p9 0 {iref}
vout_p9_1 out_p9_1 0 {vcopy}
vout_p9_2 out_p9_2 0 {vcopy}
vout_p9_3 out_p9_3 0 {vcopy}
vout_p9_4 out_p9_4 0 {vcopy}
vout_p9_5 out_p9_5 0 {vcopy}
vout_p9_6 out_p9_6 0 {vcopy}
vout_p9_7 out_p9_7 0 {vcopy}
vout_p9_8 out_p9_8 0 {vcopy}
vout_p9_9 out_p9_9 0 {vcopy}

* mirror_p10, reference drawn from IN to ground
xmirror_p10 in_p10 out_p10_1 out_p10_2 out_p10_3 out_p10_4 out_p10_5 out_p10_6 out_p10_7 out_p10_8 out_p10_9 out_p10_10 vdd mirror_p10
iref_p10 in_p10 0 {iref}
vout_p10_1 out_p10_1 0 {vcopy}
vout_p10_2 out_p10_2 0 {vcopy}
vout_p10_3 out_p10_3 0 {vcopy}
vout_p10_4 out_p10_4 0 {vcopy}
vout_p10_5 out_p10_5 0 {vcopy}
vout_p10_6 out_p10_6 0 {vcopy}
vout_p10_7 out_p10_7 0 {vcopy}
vout_p10_8 out_p10_8 0 {vcopy}
vout_p10_9 out_p10_9 0 {vcopy}
vout_p10_10 out_p10_10 0 {vcopy}

* mirror_n1, reference fed from VDD into IN
xmirror_n1 in_n1 out_n1_1 0 mirror_n1
iref_n1 vdd in_n1 {iref}
vout_n1_1 out_n1_1 0 {vcopy}

* mirror_n2, reference fed from VDD into IN
xmirror_n2 in_n2 out_n2_1 out_n2_2 0 mirror_n2
iref_n2 vdd in_n2 {iref}
vout_n2_1 out_n2_1 0 {vcopy}
vout_n2_2 out_n2_2 0 {vcopy}

* mirror_n3, reference fed from VDD into IN
xmirror_n3 in_n3 out_n3_1 out_n3_2 out_n3_3 0 mirror_n3
iref_n3 vdd in_n3 {iref}
vout_n3_1 out_n3_1 0 {vcopy}
vout_n3_2 out_n3_2 0 {vcopy}
vout_n3_3 out_n3_3 0 {vcopy}

* mirror_n4, reference fed from VDD into IN
xmirror_n4 in_n4 out_n4_1 out_n4_2 out_n4_3 out_n4_4 0 mirror_n4
iref_n4 vdd in_n4 {iref}
vout_n4_1 out_n4_1 0 {vcopy}
vout_n4_2 out_n4_2 0 {vcopy}
vout_n4_3 out_n4_3 0 {vcopy}
vout_n4_4 out_n4_4 0 {vcopy}

* mirror_n5, reference fed from VDD into IN
xmirror_n5 in_n5 out_n5_1 out_n5_2 out_n5_3 out_n5_4 out_n5_5 0 mirror_n5
iref_n5 vdd in_n5 {iref}
vout_n5_1 out_n5_1 0 {vcopy}
vout_n5_2 out_n5_2 0 {vcopy}
vout_n5_3 out_n5_3 0 {vcopy}
vout_n5_4 out_n5_4 0 {vcopy}
vout_n5_5 out_n5_5 0 {vcopy}

* mirror_n6, reference fed from VDD into IN
xmirror_n6 in_n6 out_n6_1 out_n6_2 out_n6_3 out_n6_4 out_n6_5 out_n6_6 0 mirror_n6
iref_n6 vdd in_n6 {iref}
vout_n6_1 out_n6_1 0 {vcopy}
vout_n6_2 out_n6_2 0 {vcopy}
vout_n6_3 out_n6_3 0 {vcopy}
vout_n6_4 out_n6_4 0 {vcopy}
vout_n6_5 out_n6_5 0 {vcopy}
vout_n6_6 out_n6_6 0 {vcopy}

* mirror_n7, reference fed from VDD into IN
xmirror_n7 in_n7 out_n7_1 out_n7_2 out_n7_3 out_n7_4 out_n7_5 out_n7_6 out_n7_7 0 mirror_n7
iref_n7 vdd in_n7 {iref}
vout_n7_1 out_n7_1 0 {vcopy}
vout_n7_2 out_n7_2 0 {vcopy}
vout_n7_3 out_n7_3 0 {vcopy}
vout_n7_4 out_n7_4 0 {vcopy}
vout_n7_5 out_n7_5 0 {vcopy}
vout_n7_6 out_n7_6 0 {vcopy}
vout_n7_7 out_n7_7 0 {vcopy}

* mirror_n8, reference fed from VDD into IN
xmirror_n8 in_n8 out_n8_1 out_n8_2 out_n8_3 out_n8_4 out_n8_5 out_n8_6 out_n8_7 out_n8_8 0 mirror_n8
iref_n8 vdd in_n8 {iref}
vout_n8_1 out_n8_1 0 {vcopy}
vout_n8_2 out_n8_2 0 {vcopy}
vout_n8_3 out_n8_3 0 {vcopy}
vout_n8_4 out_n8_4 0 {vcopy}
vout_n8_5 out_n8_5 0 {vcopy}
vout_n8_6 out_n8_6 0 {vcopy}
vout_n8_7 out_n8_7 0 {vcopy}
vout_n8_8 out_n8_8 0 {vcopy}

* mirror_n9, reference fed from VDD into IN
xmirror_n9 in_n9 out_n9_1 out_n9_2 out_n9_3 out_n9_4 out_n9_5 out_n9_6 out_n9_7 out_n9_8 out_n9_9 0 mirror_n9
iref_n9 vdd in_n9 {iref}
vout_n9_1 out_n9_1 0 {vcopy}
vout_n9_2 out_n9_2 0 {vcopy}
vout_n9_3 out_n9_3 0 {vcopy}
vout_n9_4 out_n9_4 0 {vcopy}
vout_n9_5 out_n9_5 0 {vcopy}
vout_n9_6 out_n9_6 0 {vcopy}
vout_n9_7 out_n9_7 0 {vcopy}
vout_n9_8 out_n9_8 0 {vcopy}
vout_n9_9 out_n9_9 0 {vcopy}

* mirror_n10, reference fed from VDD into IN
xmirror_n10 in_n10 out_n10_1 out_n10_2 out_n10_3 out_n10_4 out_n10_5 out_n10_6 out_n10_7 out_n10_8 out_n10_9 out_n10_10 0 mirror_n10
iref_n10 vdd in_n10 {iref}
vout_n10_1 out_n10_1 0 {vcopy}
vout_n10_2 out_n10_2 0 {vcopy}
vout_n10_3 out_n10_3 0 {vcopy}
vout_n10_4 out_n10_4 0 {vcopy}
vout_n10_5 out_n10_5 0 {vcopy}
vout_n10_6 out_n10_6 0 {vcopy}
vout_n10_7 out_n10_7 0 {vcopy}
vout_n10_8 out_n10_8 0 {vcopy}
vout_n10_9 out_n10_9 0 {vcopy}
vout_n10_10 out_n10_10 0 {vcopy}

.control
op

* Copy errors in nA
* A PMOS copy drives current into its 0.6 V source and an NMOS copy draws it out, so each sign is fixed and a reversed copy reads far negative.
let p1_copy1_na = (i(vout_p1_1) - @iref_p1[dc]) * 1e9
let p2_copy1_na = (i(vout_p2_1) - @iref_p2[dc]) * 1e9
let p2_copy2_na = (i(vout_p2_2) - @iref_p2[dc]) * 1e9
let p3_copy1_na = (i(vout_p3_1) - @iref_p3[dc]) * 1e9
let p3_copy2_na = (i(vout_p3_2) - @iref_p3[dc]) * 1e9
let p3_copy3_na = (i(vout_p3_3) - @iref_p3[dc]) * 1e9
let p4_copy1_na = (i(vout_p4_1) - @iref_p4[dc]) * 1e9
let p4_copy2_na = (i(vout_p4_2) - @iref_p4[dc]) * 1e9
let p4_copy3_na = (i(vout_p4_3) - @iref_p4[dc]) * 1e9
let p4_copy4_na = (i(vout_p4_4) - @iref_p4[dc]) * 1e9
let p5_copy1_na = (i(vout_p5_1) - @iref_p5[dc]) * 1e9
let p5_copy2_na = (i(vout_p5_2) - @iref_p5[dc]) * 1e9
let p5_copy3_na = (i(vout_p5_3) - @iref_p5[dc]) * 1e9
let p5_copy4_na = (i(vout_p5_4) - @iref_p5[dc]) * 1e9
let p5_copy5_na = (i(vout_p5_5) - @iref_p5[dc]) * 1e9
let p6_copy1_na = (i(vout_p6_1) - @iref_p6[dc]) * 1e9
let p6_copy2_na = (i(vout_p6_2) - @iref_p6[dc]) * 1e9
let p6_copy3_na = (i(vout_p6_3) - @iref_p6[dc]) * 1e9
let p6_copy4_na = (i(vout_p6_4) - @iref_p6[dc]) * 1e9
let p6_copy5_na = (i(vout_p6_5) - @iref_p6[dc]) * 1e9
let p6_copy6_na = (i(vout_p6_6) - @iref_p6[dc]) * 1e9
let p7_copy1_na = (i(vout_p7_1) - @iref_p7[dc]) * 1e9
let p7_copy2_na = (i(vout_p7_2) - @iref_p7[dc]) * 1e9
let p7_copy3_na = (i(vout_p7_3) - @iref_p7[dc]) * 1e9
let p7_copy4_na = (i(vout_p7_4) - @iref_p7[dc]) * 1e9
let p7_copy5_na = (i(vout_p7_5) - @iref_p7[dc]) * 1e9
let p7_copy6_na = (i(vout_p7_6) - @iref_p7[dc]) * 1e9
let p7_copy7_na = (i(vout_p7_7) - @iref_p7[dc]) * 1e9
let p8_copy1_na = (i(vout_p8_1) - @iref_p8[dc]) * 1e9
let p8_copy2_na = (i(vout_p8_2) - @iref_p8[dc]) * 1e9
let p8_copy3_na = (i(vout_p8_3) - @iref_p8[dc]) * 1e9
let p8_copy4_na = (i(vout_p8_4) - @iref_p8[dc]) * 1e9
let p8_copy5_na = (i(vout_p8_5) - @iref_p8[dc]) * 1e9
let p8_copy6_na = (i(vout_p8_6) - @iref_p8[dc]) * 1e9
let p8_copy7_na = (i(vout_p8_7) - @iref_p8[dc]) * 1e9
let p8_copy8_na = (i(vout_p8_8) - @iref_p8[dc]) * 1e9
let p9_copy1_na = (i(vout_p9_1) - @iref_p9[dc]) * 1e9
let p9_copy2_na = (i(vout_p9_2) - @iref_p9[dc]) * 1e9
let p9_copy3_na = (i(vout_p9_3) - @iref_p9[dc]) * 1e9
let p9_copy4_na = (i(vout_p9_4) - @iref_p9[dc]) * 1e9
let p9_copy5_na = (i(vout_p9_5) - @iref_p9[dc]) * 1e9
let p9_copy6_na = (i(vout_p9_6) - @iref_p9[dc]) * 1e9
let p9_copy7_na = (i(vout_p9_7) - @iref_p9[dc]) * 1e9
let p9_copy8_na = (i(vout_p9_8) - @iref_p9[dc]) * 1e9
let p9_copy9_na = (i(vout_p9_9) - @iref_p9[dc]) * 1e9
let p_copy1_na = (i(vout_p10_1) - @iref_p10[dc]) * 1e9
let p_copy2_na = (i(vout_p10_2) - @iref_p10[dc]) * 1e9
let p_copy3_na = (i(vout_p10_3) - @iref_p10[dc]) * 1e9
let p_copy4_na = (i(vout_p10_4) - @iref_p10[dc]) * 1e9
let p_copy5_na = (i(vout_p10_5) - @iref_p10[dc]) * 1e9
let p_copy6_na = (i(vout_p10_6) - @iref_p10[dc]) * 1e9
let p_copy7_na = (i(vout_p10_7) - @iref_p10[dc]) * 1e9
let p_copy8_na = (i(vout_p10_8) - @iref_p10[dc]) * 1e9
let p_copy9_na = (i(vout_p10_9) - @iref_p10[dc]) * 1e9
let p_copy10_na = (i(vout_p10_10) - @iref_p10[dc]) * 1e9
let n1_copy1_na = (-i(vout_n1_1) - @iref_n1[dc]) * 1e9
let n2_copy1_na = (-i(vout_n2_1) - @iref_n2[dc]) * 1e9
let n2_copy2_na = (-i(vout_n2_2) - @iref_n2[dc]) * 1e9
let n3_copy1_na = (-i(vout_n3_1) - @iref_n3[dc]) * 1e9
let n3_copy2_na = (-i(vout_n3_2) - @iref_n3[dc]) * 1e9
let n3_copy3_na = (-i(vout_n3_3) - @iref_n3[dc]) * 1e9
let n4_copy1_na = (-i(vout_n4_1) - @iref_n4[dc]) * 1e9
let n4_copy2_na = (-i(vout_n4_2) - @iref_n4[dc]) * 1e9
let n4_copy3_na = (-i(vout_n4_3) - @iref_n4[dc]) * 1e9
let n4_copy4_na = (-i(vout_n4_4) - @iref_n4[dc]) * 1e9
let n5_copy1_na = (-i(vout_n5_1) - @iref_n5[dc]) * 1e9
let n5_copy2_na = (-i(vout_n5_2) - @iref_n5[dc]) * 1e9
let n5_copy3_na = (-i(vout_n5_3) - @iref_n5[dc]) * 1e9
let n5_copy4_na = (-i(vout_n5_4) - @iref_n5[dc]) * 1e9
let n5_copy5_na = (-i(vout_n5_5) - @iref_n5[dc]) * 1e9
let n6_copy1_na = (-i(vout_n6_1) - @iref_n6[dc]) * 1e9
let n6_copy2_na = (-i(vout_n6_2) - @iref_n6[dc]) * 1e9
let n6_copy3_na = (-i(vout_n6_3) - @iref_n6[dc]) * 1e9
let n6_copy4_na = (-i(vout_n6_4) - @iref_n6[dc]) * 1e9
let n6_copy5_na = (-i(vout_n6_5) - @iref_n6[dc]) * 1e9
let n6_copy6_na = (-i(vout_n6_6) - @iref_n6[dc]) * 1e9
let n7_copy1_na = (-i(vout_n7_1) - @iref_n7[dc]) * 1e9
let n7_copy2_na = (-i(vout_n7_2) - @iref_n7[dc]) * 1e9
let n7_copy3_na = (-i(vout_n7_3) - @iref_n7[dc]) * 1e9
let n7_copy4_na = (-i(vout_n7_4) - @iref_n7[dc]) * 1e9
let n7_copy5_na = (-i(vout_n7_5) - @iref_n7[dc]) * 1e9
let n7_copy6_na = (-i(vout_n7_6) - @iref_n7[dc]) * 1e9
let n7_copy7_na = (-i(vout_n7_7) - @iref_n7[dc]) * 1e9
let n8_copy1_na = (-i(vout_n8_1) - @iref_n8[dc]) * 1e9
let n8_copy2_na = (-i(vout_n8_2) - @iref_n8[dc]) * 1e9
let n8_copy3_na = (-i(vout_n8_3) - @iref_n8[dc]) * 1e9
let n8_copy4_na = (-i(vout_n8_4) - @iref_n8[dc]) * 1e9
let n8_copy5_na = (-i(vout_n8_5) - @iref_n8[dc]) * 1e9
let n8_copy6_na = (-i(vout_n8_6) - @iref_n8[dc]) * 1e9
let n8_copy7_na = (-i(vout_n8_7) - @iref_n8[dc]) * 1e9
let n8_copy8_na = (-i(vout_n8_8) - @iref_n8[dc]) * 1e9
let n9_copy1_na = (-i(vout_n9_1) - @iref_n9[dc]) * 1e9
let n9_copy2_na = (-i(vout_n9_2) - @iref_n9[dc]) * 1e9
let n9_copy3_na = (-i(vout_n9_3) - @iref_n9[dc]) * 1e9
let n9_copy4_na = (-i(vout_n9_4) - @iref_n9[dc]) * 1e9
let n9_copy5_na = (-i(vout_n9_5) - @iref_n9[dc]) * 1e9
let n9_copy6_na = (-i(vout_n9_6) - @iref_n9[dc]) * 1e9
let n9_copy7_na = (-i(vout_n9_7) - @iref_n9[dc]) * 1e9
let n9_copy8_na = (-i(vout_n9_8) - @iref_n9[dc]) * 1e9
let n9_copy9_na = (-i(vout_n9_9) - @iref_n9[dc]) * 1e9
let n_copy1_na = (-i(vout_n10_1) - @iref_n10[dc]) * 1e9
let n_copy2_na = (-i(vout_n10_2) - @iref_n10[dc]) * 1e9
let n_copy3_na = (-i(vout_n10_3) - @iref_n10[dc]) * 1e9
let n_copy4_na = (-i(vout_n10_4) - @iref_n10[dc]) * 1e9
let n_copy5_na = (-i(vout_n10_5) - @iref_n10[dc]) * 1e9
let n_copy6_na = (-i(vout_n10_6) - @iref_n10[dc]) * 1e9
let n_copy7_na = (-i(vout_n10_7) - @iref_n10[dc]) * 1e9
let n_copy8_na = (-i(vout_n10_8) - @iref_n10[dc]) * 1e9
let n_copy9_na = (-i(vout_n10_9) - @iref_n10[dc]) * 1e9
let n_copy10_na = (-i(vout_n10_10) - @iref_n10[dc]) * 1e9

* Print the figures
print p1_copy1_na
print p2_copy1_na
print p2_copy2_na
print p3_copy1_na
print p3_copy2_na
print p3_copy3_na
print p4_copy1_na
print p4_copy2_na
print p4_copy3_na
print p4_copy4_na
print p5_copy1_na
print p5_copy2_na
print p5_copy3_na
print p5_copy4_na
print p5_copy5_na
print p6_copy1_na
print p6_copy2_na
print p6_copy3_na
print p6_copy4_na
print p6_copy5_na
print p6_copy6_na
print p7_copy1_na
print p7_copy2_na
print p7_copy3_na
print p7_copy4_na
print p7_copy5_na
print p7_copy6_na
print p7_copy7_na
print p8_copy1_na
print p8_copy2_na
print p8_copy3_na
print p8_copy4_na
print p8_copy5_na
print p8_copy6_na
print p8_copy7_na
print p8_copy8_na
print p9_copy1_na
print p9_copy2_na
print p9_copy3_na
print p9_copy4_na
print p9_copy5_na
print p9_copy6_na
print p9_copy7_na
print p9_copy8_na
print p9_copy9_na
print p_copy1_na
print p_copy2_na
print p_copy3_na
print p_copy4_na
print p_copy5_na
print p_copy6_na
print p_copy7_na
print p_copy8_na
print p_copy9_na
print p_copy10_na
print n1_copy1_na
print n2_copy1_na
print n2_copy2_na
print n3_copy1_na
print n3_copy2_na
print n3_copy3_na
print n4_copy1_na
print n4_copy2_na
print n4_copy3_na
print n4_copy4_na
print n5_copy1_na
print n5_copy2_na
print n5_copy3_na
print n5_copy4_na
print n5_copy5_na
print n6_copy1_na
print n6_copy2_na
print n6_copy3_na
print n6_copy4_na
print n6_copy5_na
print n6_copy6_na
print n7_copy1_na
print n7_copy2_na
print n7_copy3_na
print n7_copy4_na
print n7_copy5_na
print n7_copy6_na
print n7_copy7_na
print n8_copy1_na
print n8_copy2_na
print n8_copy3_na
print n8_copy4_na
print n8_copy5_na
print n8_copy6_na
print n8_copy7_na
print n8_copy8_na
print n9_copy1_na
print n9_copy2_na
print n9_copy3_na
print n9_copy4_na
print n9_copy5_na
print n9_copy6_na
print n9_copy7_na
print n9_copy8_na
print n9_copy9_na
print n_copy1_na
print n_copy2_na
print n_copy3_na
print n_copy4_na
print n_copy5_na
print n_copy6_na
print n_copy7_na
print n_copy8_na
print n_copy9_na
print n_copy10_na
.endc

.end
