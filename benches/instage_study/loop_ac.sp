Input stage loop gain, fast

* Corner
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.temp -40
.param supply = 1.2
.param bias_current = 5n
.param cap_side = 16u

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include instage_cells.lib

* Supply
vdd vdd 0 {supply}

* Amplifier half, its pin driven from the break
* The pin of xamplifier follows the break, so its common-gate device loads vg as in the closed loop.
vd_amplifier amplifier_d 0 0.6
xamplifier amplifier_in amplifier_d vg amplifier_bias amplifier_trickle vdd 0 input_stage
xcomp vg 0 cap_cmim w={cap_side} l={cap_side}
ibias_amplifier amplifier_bias 0 {bias_current}
xamplifier_buffer amplifier_trickle amplifier_trickle 0 0 sg13_lv_nmos w=0.6u l=8u
edrive amplifier_in 0 sense 0 1

* Pin half, its vg copied from the amplifier half
* The ideal source on the vg of xpin takes the current of that copy's own amplifier.
vd_pin pin_d 0 0.6
xpin pin pin_d pin_vg pin_bias pin_trickle vdd 0 input_stage
ibias_pin pin_bias 0 {bias_current}
xpin_buffer pin_trickle pin_trickle 0 0 sg13_lv_nmos w=0.6u l=8u
ecopy pin_vg 0 vg 0 1

* Break, closed for the operating point and open for AC
lbreak pin sense 1e9
cbreak sense drive 1
vdrive drive 0 dc 0 ac 1

* Input current and pin capacitance
iin pin 0 10n
cpin pin 0 0
.nodeset v(pin)=0.2

.control
set failed = 0
foreach cap 0 0.5p
  foreach current 10n 25n 200n
    echo input_current = $current
    echo pin_capacitance = $cap
    alter iin dc = $current
    alter cpin c = $cap
    ac dec 40 100 1e9

    * Loop gain and phase
    let loop = -v(pin) / v(sense)
    let magnitude = db(loop)
    let phase = 180 / pi * cph(loop)
    let dc_gain_db = magnitude[0]
    echo dc_gain_db = $&dc_gain_db

    * Phase margin at the first unity crossing
    let crossover_hz = 1e99
    let crossing_phase_deg = 1e99
    meas ac crossover_hz when magnitude=0 fall=1
    meas ac crossing_phase_deg find phase when magnitude=0 fall=1
    if crossing_phase_deg = 1e99
      echo ERROR: no unity crossing at $current with $cap
      set failed = 1
    else
      let phase_margin_deg = 180 + crossing_phase_deg
      echo phase_margin_deg = $&phase_margin_deg
    end
  end
end

* Stop with an error if a figure is missing
if $failed
  quit 1
end
.endc
.end
