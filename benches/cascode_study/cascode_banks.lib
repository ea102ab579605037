* Cascoded 10-copy banks

* BIAS takes the cascode bias current into a diode of 24 series units.
* Every copy and the reference have one cascode device on that bias.

.subckt cascode_p10 IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 BIAS VDD
* Reference
xmain0_1 main0_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain0_2 drain0 IN main0_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode0 IN BIAS drain0 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 1
xmain1_1 main1_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain1_2 drain1 IN main1_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode1 OUT1 BIAS drain1 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 2
xmain2_1 main2_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain2_2 drain2 IN main2_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode2 OUT2 BIAS drain2 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 3
xmain3_1 main3_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain3_2 drain3 IN main3_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode3 OUT3 BIAS drain3 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 4
xmain4_1 main4_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain4_2 drain4 IN main4_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode4 OUT4 BIAS drain4 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 5
xmain5_1 main5_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain5_2 drain5 IN main5_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode5 OUT5 BIAS drain5 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 6
xmain6_1 main6_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain6_2 drain6 IN main6_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode6 OUT6 BIAS drain6 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 7
xmain7_1 main7_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain7_2 drain7 IN main7_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode7 OUT7 BIAS drain7 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 8
xmain8_1 main8_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain8_2 drain8 IN main8_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode8 OUT8 BIAS drain8 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 9
xmain9_1 main9_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain9_2 drain9 IN main9_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode9 OUT9 BIAS drain9 VDD sg13_lv_pmos w=2u l=2u ng=1
* Copy 10
xmain10_1 main10_1 IN VDD VDD sg13_lv_pmos w=2u l=10u ng=1
xmain10_2 drain10 IN main10_1 VDD sg13_lv_pmos w=2u l=10u ng=1
xcascode10 OUT10 BIAS drain10 VDD sg13_lv_pmos w=2u l=2u ng=1
* Cascode bias diode
xbias_1 bias_1 BIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_2 bias_2 BIAS bias_1 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_3 bias_3 BIAS bias_2 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_4 bias_4 BIAS bias_3 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_5 bias_5 BIAS bias_4 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_6 bias_6 BIAS bias_5 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_7 bias_7 BIAS bias_6 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_8 bias_8 BIAS bias_7 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_9 bias_9 BIAS bias_8 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_10 bias_10 BIAS bias_9 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_11 bias_11 BIAS bias_10 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_12 bias_12 BIAS bias_11 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_13 bias_13 BIAS bias_12 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_14 bias_14 BIAS bias_13 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_15 bias_15 BIAS bias_14 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_16 bias_16 BIAS bias_15 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_17 bias_17 BIAS bias_16 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_18 bias_18 BIAS bias_17 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_19 bias_19 BIAS bias_18 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_20 bias_20 BIAS bias_19 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_21 bias_21 BIAS bias_20 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_22 bias_22 BIAS bias_21 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_23 bias_23 BIAS bias_22 VDD sg13_lv_pmos w=2u l=2u ng=1
xbias_24 BIAS BIAS bias_23 VDD sg13_lv_pmos w=2u l=2u ng=1
.ends

.subckt cascode_n10 IN OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 OUT9 OUT10 BIAS VSS
* Reference
xmain0_1 main0_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_2 main0_2 IN main0_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_3 main0_3 IN main0_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_4 main0_4 IN main0_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_5 main0_5 IN main0_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_6 main0_6 IN main0_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_7 main0_7 IN main0_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain0_8 drain0 IN main0_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode0 IN BIAS drain0 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 1
xmain1_1 main1_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_2 main1_2 IN main1_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_3 main1_3 IN main1_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_4 main1_4 IN main1_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_5 main1_5 IN main1_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_6 main1_6 IN main1_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_7 main1_7 IN main1_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain1_8 drain1 IN main1_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode1 OUT1 BIAS drain1 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 2
xmain2_1 main2_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_2 main2_2 IN main2_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_3 main2_3 IN main2_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_4 main2_4 IN main2_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_5 main2_5 IN main2_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_6 main2_6 IN main2_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_7 main2_7 IN main2_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain2_8 drain2 IN main2_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode2 OUT2 BIAS drain2 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 3
xmain3_1 main3_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_2 main3_2 IN main3_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_3 main3_3 IN main3_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_4 main3_4 IN main3_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_5 main3_5 IN main3_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_6 main3_6 IN main3_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_7 main3_7 IN main3_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain3_8 drain3 IN main3_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode3 OUT3 BIAS drain3 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 4
xmain4_1 main4_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_2 main4_2 IN main4_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_3 main4_3 IN main4_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_4 main4_4 IN main4_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_5 main4_5 IN main4_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_6 main4_6 IN main4_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_7 main4_7 IN main4_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain4_8 drain4 IN main4_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode4 OUT4 BIAS drain4 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 5
xmain5_1 main5_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_2 main5_2 IN main5_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_3 main5_3 IN main5_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_4 main5_4 IN main5_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_5 main5_5 IN main5_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_6 main5_6 IN main5_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_7 main5_7 IN main5_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain5_8 drain5 IN main5_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode5 OUT5 BIAS drain5 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 6
xmain6_1 main6_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_2 main6_2 IN main6_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_3 main6_3 IN main6_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_4 main6_4 IN main6_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_5 main6_5 IN main6_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_6 main6_6 IN main6_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_7 main6_7 IN main6_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain6_8 drain6 IN main6_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode6 OUT6 BIAS drain6 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 7
xmain7_1 main7_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_2 main7_2 IN main7_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_3 main7_3 IN main7_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_4 main7_4 IN main7_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_5 main7_5 IN main7_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_6 main7_6 IN main7_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_7 main7_7 IN main7_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain7_8 drain7 IN main7_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode7 OUT7 BIAS drain7 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 8
xmain8_1 main8_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_2 main8_2 IN main8_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_3 main8_3 IN main8_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_4 main8_4 IN main8_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_5 main8_5 IN main8_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_6 main8_6 IN main8_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_7 main8_7 IN main8_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain8_8 drain8 IN main8_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode8 OUT8 BIAS drain8 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 9
xmain9_1 main9_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_2 main9_2 IN main9_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_3 main9_3 IN main9_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_4 main9_4 IN main9_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_5 main9_5 IN main9_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_6 main9_6 IN main9_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_7 main9_7 IN main9_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain9_8 drain9 IN main9_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode9 OUT9 BIAS drain9 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Copy 10
xmain10_1 main10_1 IN VSS VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_2 main10_2 IN main10_1 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_3 main10_3 IN main10_2 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_4 main10_4 IN main10_3 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_5 main10_5 IN main10_4 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_6 main10_6 IN main10_5 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_7 main10_7 IN main10_6 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xmain10_8 drain10 IN main10_7 VSS sg13_lv_nmos w=0.8u l=8.75u ng=1
xcascode10 OUT10 BIAS drain10 VSS sg13_lv_nmos w=0.8u l=2u ng=1
* Cascode bias diode
xbias_1 bias_1 BIAS VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_2 bias_2 BIAS bias_1 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_3 bias_3 BIAS bias_2 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_4 bias_4 BIAS bias_3 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_5 bias_5 BIAS bias_4 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_6 bias_6 BIAS bias_5 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_7 bias_7 BIAS bias_6 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_8 bias_8 BIAS bias_7 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_9 bias_9 BIAS bias_8 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_10 bias_10 BIAS bias_9 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_11 bias_11 BIAS bias_10 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_12 bias_12 BIAS bias_11 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_13 bias_13 BIAS bias_12 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_14 bias_14 BIAS bias_13 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_15 bias_15 BIAS bias_14 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_16 bias_16 BIAS bias_15 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_17 bias_17 BIAS bias_16 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_18 bias_18 BIAS bias_17 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_19 bias_19 BIAS bias_18 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_20 bias_20 BIAS bias_19 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_21 bias_21 BIAS bias_20 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_22 bias_22 BIAS bias_21 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_23 bias_23 BIAS bias_22 VSS sg13_lv_nmos w=0.8u l=2u ng=1
xbias_24 BIAS BIAS bias_23 VSS sg13_lv_nmos w=0.8u l=2u ng=1
.ends
