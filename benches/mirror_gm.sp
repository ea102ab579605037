Mirror unit gm over Id at 25 nA

* Run from a folder that holds the kit's .spiceinit, with PDK_ROOT set and PDK=ihp-sg13g2.
* For the fast figure, change mos_tt to mos_ff and the temperature to -40.
.lib cornerMOSlv.lib mos_tt
.temp 27

* Supply
vdd vdd 0 1.2

* PMOS diode of four 4 / 4 um units
xp1 gp gp vdd vdd sg13_lv_pmos w=4u l=4u
xp2 gp gp vdd vdd sg13_lv_pmos w=4u l=4u
xp3 gp gp vdd vdd sg13_lv_pmos w=4u l=4u
xp4 gp gp vdd vdd sg13_lv_pmos w=4u l=4u
ip gp 0 25n

* NMOS diode of four 3.2 / 10 um units
xn1 gn gn 0 0 sg13_lv_nmos w=3.2u l=10u
xn2 gn gn 0 0 sg13_lv_nmos w=3.2u l=10u
xn3 gn gn 0 0 sg13_lv_nmos w=3.2u l=10u
xn4 gn gn 0 0 sg13_lv_nmos w=3.2u l=10u
in vdd gn 25n

.control
* Step each current by 1 % about 25 nA
dc ip 24.875n 25.125n 0.25n
let vsg = v(vdd) - v(gp)
let p_gm_over_id = 0.01 / (vsg[1] - vsg[0])
print p_gm_over_id
dc in 24.875n 25.125n 0.25n
let vgs = v(gn)
let n_gm_over_id = 0.01 / (vgs[1] - vgs[0])
print n_gm_over_id
.endc
.end
