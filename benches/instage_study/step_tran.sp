Input stage step response, slow

* Corner
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.param supply = 1.2
.param bias_current = 5n
.param cap_side = 16u

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include instage_cells.lib

* Supply
vdd vdd 0 {supply}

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
xstage pin stage_d vg bias trickle vdd 0 input_stage
xcomp vg 0 cap_cmim w={cap_side} l={cap_side}
ibias bias 0 {bias_current}

* Trickle into the gate buffer's bias diode
xbuffer_bias trickle trickle 0 0 sg13_lv_nmos w=0.6u l=8u

* Input current step at 2 us and pin capacitance
iin pin 0 pwl(0 15n 2u 15n 2.01u 35n)
cpin pin 0 0
.nodeset v(pin)=0.2

.control
* Last time outside 5 % of the final value, and whether the end is inside
define settle_time(t, x, final, start) vecmax(t * (abs(x - final) gt 0.05 * final)) - start
define in_band(x, final) abs(x[length(x) - 1] - final) le 0.05 * final

set lows = ( 15n 100n )
set highs = ( 35n 200n )
set stops = ( 60u 25u )
set failed = 0
foreach index 1 2
  foreach cap 0 0.5p
    let step_from_na = $lows[$index] * 1e9
    let step_to_na = $highs[$index] * 1e9
    echo step_from_na = $&step_from_na
    echo step_to_na = $&step_to_na
    echo pin_capacitance = $cap

    * Run the step
    alter @iin[pwl] = [ 0 $lows[$index] 2u $lows[$index] 2.01u $highs[$index] ]
    alter cpin c = $cap
    destroy all
    tran 5n $stops[$index]
    let stage = i(vstage_out)
    let reference = i(vref)

    * Time from the step to within 5 %
    if in_band(stage, $highs[$index])
      let stage_settle_us = settle_time(time, stage, $highs[$index], 2u) * 1e6
      echo stage_settle_us = $&stage_settle_us
    else
      echo ERROR: stage current outside 5 % at the end
      set failed = 1
    end
    if in_band(reference, $highs[$index])
      let reference_settle_us = settle_time(time, reference, $highs[$index], 2u) * 1e6
      echo reference_settle_us = $&reference_settle_us
    else
      echo ERROR: reference current outside 5 % at the end
      set failed = 1
    end
  end
end

* Stop with an error if a figure is missing
if $failed
  quit 1
end
.endc
.end
