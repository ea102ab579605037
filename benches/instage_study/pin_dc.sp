Input stage pin voltage, ff 125 C, 1.08 V

* Corner
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_typ
.temp 125
.param supply = 1.08
.param bias_current = 5n

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include instage_cells.lib

* Supplies, the stage on its own source
vdd vdd 0 {supply}
vstage stage_vdd vdd 0

* PMOS bank, reference diode with its current sensed
xref0 ref1 d vdd vdd sg13_lv_pmos w=2u l=10u
xref1 ref_d d ref1 vdd sg13_lv_pmos w=2u l=10u
vref ref_d d 0
* Ten copies at 0.6 V
xcopy0a copy0 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy0b out d copy0 vdd sg13_lv_pmos w=2u l=10u
xcopy1a copy1 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy1b out d copy1 vdd sg13_lv_pmos w=2u l=10u
xcopy2a copy2 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy2b out d copy2 vdd sg13_lv_pmos w=2u l=10u
xcopy3a copy3 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy3b out d copy3 vdd sg13_lv_pmos w=2u l=10u
xcopy4a copy4 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy4b out d copy4 vdd sg13_lv_pmos w=2u l=10u
xcopy5a copy5 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy5b out d copy5 vdd sg13_lv_pmos w=2u l=10u
xcopy6a copy6 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy6b out d copy6 vdd sg13_lv_pmos w=2u l=10u
xcopy7a copy7 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy7b out d copy7 vdd sg13_lv_pmos w=2u l=10u
xcopy8a copy8 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy8b out d copy8 vdd sg13_lv_pmos w=2u l=10u
xcopy9a copy9 d vdd vdd sg13_lv_pmos w=2u l=10u
xcopy9b out d copy9 vdd sg13_lv_pmos w=2u l=10u
vout out 0 0.6

* Input stage, its output current sensed
vstage_out d stage_d 0
xstage stage_d pin pin bias stage_vdd 0 instage_fixed
ibias bias 0 {bias_current}

* Input current
iin pin 0 10n
.nodeset v(pin)=0.2

.control
set figures = ( pin_v_10n pin_v_25n pin_v_200n cg_vgs_v_10n cg_vgs_v_25n cg_vgs_v_200n supply_na_10n supply_na_25n supply_na_200n gm_us_10n gm_us_25n gm_us_200n )

* Mark every figure missing
foreach name $figures
  let $name = 1e99
end

* Sweep the input current
dc iin 5n 210n 5n
let cg_vgs = v(xstage.vg) - v(pin)
let supply_current = -i(vstage) * 1e9
let gm = deriv(i(vstage_out)) / deriv(cg_vgs) * 1e6

* Pin voltage
meas dc pin_v_10n find v(pin) at=10n
meas dc pin_v_25n find v(pin) at=25n
meas dc pin_v_200n find v(pin) at=200n

* Gate-source voltage of the common-gate device
meas dc cg_vgs_v_10n find cg_vgs at=10n
meas dc cg_vgs_v_25n find cg_vgs at=25n
meas dc cg_vgs_v_200n find cg_vgs at=200n

* Supply current of the stage, bias diode included
meas dc supply_na_10n find supply_current at=10n
meas dc supply_na_25n find supply_current at=25n
meas dc supply_na_200n find supply_current at=200n

* Transconductance of the common-gate device, from the slope of the sweep
meas dc gm_us_10n find gm at=10n
meas dc gm_us_25n find gm at=25n
meas dc gm_us_200n find gm at=200n

* Stop with an error if a figure is missing
set failed = 0
foreach name $figures
  let value = $name
  if value = 1e99
    echo ERROR: $name is missing
    set failed = 1
  end
end
if $failed
  quit 1
end
.endc
.end
