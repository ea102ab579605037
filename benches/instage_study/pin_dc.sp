Input stage pin voltage, ff 125 C, 1.08 V

* Corner
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_typ
.temp 125
.param supply = 1.08
.param bias_current = 5n
.param cap_side = 16u

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include instage_cells.lib

* Supplies, the stage on its own source
vdd vdd 0 {supply}
vstage stage_vdd vdd 0

* Input stage, D held at 0.6 V as the gate buffer holds it
vd stage_d 0 0.6
xstage pin stage_d vg bias trickle stage_vdd 0 input_stage
xcomp vg 0 cap_cmim w={cap_side} l={cap_side}
ibias bias 0 {bias_current}

* Trickle into the gate buffer's bias diode, sensed
vtrickle trickle buffer_bias 0
xbuffer_bias buffer_bias buffer_bias 0 0 sg13_lv_nmos w=0.6u l=8u

* Input current
iin pin 0 10n
.nodeset v(pin)=0.2

.control
set figures = ( pin_v_10n pin_v_25n pin_v_200n cg_vgs_v_10n cg_vgs_v_25n cg_vgs_v_200n vg_v_10n vg_v_25n vg_v_200n supply_na_10n supply_na_25n supply_na_200n trickle_na_10n trickle_na_25n trickle_na_200n gm_us_10n gm_us_25n gm_us_200n )

* Mark every figure missing
foreach name $figures
  let $name = 1e99
end

* Sweep the input current
dc iin 5n 210n 5n
let cg_vgs = v(vg) - v(pin)
let supply_current = -i(vstage) * 1e9
let trickle_current = i(vtrickle) * 1e9
let gm = deriv(-i(vd)) / deriv(cg_vgs) * 1e6

* Pin voltage
meas dc pin_v_10n find v(pin) at=10n
meas dc pin_v_25n find v(pin) at=25n
meas dc pin_v_200n find v(pin) at=200n

* Gate-source voltage of the common-gate device
meas dc cg_vgs_v_10n find cg_vgs at=10n
meas dc cg_vgs_v_25n find cg_vgs at=25n
meas dc cg_vgs_v_200n find cg_vgs at=200n

* Gate of the common-gate device
meas dc vg_v_10n find v(vg) at=10n
meas dc vg_v_25n find v(vg) at=25n
meas dc vg_v_200n find v(vg) at=200n

* Supply current of the stage, bias diode and trickle included
meas dc supply_na_10n find supply_current at=10n
meas dc supply_na_25n find supply_current at=25n
meas dc supply_na_200n find supply_current at=200n

* Trickle current
meas dc trickle_na_10n find trickle_current at=10n
meas dc trickle_na_25n find trickle_current at=25n
meas dc trickle_na_200n find trickle_current at=200n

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
