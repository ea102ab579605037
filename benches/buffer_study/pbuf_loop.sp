Gate buffer loop gain, PMOS bank, slow

* Corner
.lib cornerMOSlv.lib mos_ss
.temp 125
.param supply = 1.2
.param trickle_current = 1n

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include buffer_cells.lib

* Supply
vdd vdd 0 {supply}
vsw sw 0 0.6

* PMOS bank, ten copies at 0.6 V
xbank d g o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd pbank
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
vo4 o4 0 0.6
vo5 o5 0 0.6
vo6 o6 0 0.6
vo7 o7 0 0.6
vo8 o8 0 0.6
vo9 o9 0 0.6
vo10 o10 0 0.6
cdrain d 0 20f
cwire g 0 100f

* Buffer, its output on the broken line
xbuffer d sw output bias vdd 0 gate_buffer_p
itrickle vdd bias {trickle_current}

* Break the loop at the gate line
* A 1 TH inductor carries the operating point from the output to the bank gate,
* and a 1 F capacitor drives the bank gate with the AC source.
lbreak output g 1e12
cbreak g drive 1
vdrive drive 0 dc 0 ac 1

* Dummy bank loads the output, its reference drain following the real one
* The buffer's bias copy sits on the output inside the cell, so its own loop stays closed.
edummy_d dummy_d 0 d 0 1
xdummy dummy_d output o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd pbank
cdummy_wire output 0 100f

* Input stage common-gate device, the input current drawn from its source
xinput d input_gate input_source 0 sg13_lv_nmos w=0.15u l=10u
vinput_gate input_gate 0 0.5
iin input_source 0 25n
.nodeset v(d)=0.6

.control
* Stop rather than fall back on a transient operating point
* An optran step of 0 turns the transient operating point off, and
* strict_errorhandling ends a failed operating point with exit status 1.
set strict_errorhandling
optran 1 1 1 0 10u 0

set failed = 0
foreach current 10n 25n 200n
  echo running the loop at $current
  echo input_current = $current
  alter iin dc = $current
  ac dec 40 10 1e9

  * Loop gain and phase
  let loop = -v(output) / v(g)
  let magnitude = db(loop)
  let phase = 180 / pi * cph(loop)
  let gain_10hz_db = magnitude[0]
  echo gain_10hz_db = $&gain_10hz_db

  * Phase margin at the first unity crossing
  * The phase at the crossing, wrapped into -180 to 180 degrees, lies below 0 for a stable
  * loop of the right sign. A loop of the wrong sign, or one with no margin, lies above 0.
  * The phase at 10 Hz cannot tell the sign, since the bias copy's own loop can start the
  * loop near -180 degrees at a cold corner.
  let crossover_hz = 1e99
  let crossing_phase_deg = 1e99
  meas ac crossover_hz when magnitude=0 fall=1
  meas ac crossing_phase_deg find phase when magnitude=0 fall=1
  if crossing_phase_deg = 1e99
    echo ERROR: no unity crossing at $current
    set failed = 1
  else
    let wrapped_deg = crossing_phase_deg - 360 * floor((crossing_phase_deg + 180) / 360)
    if wrapped_deg ge 0
      echo ERROR: loop phase at the crossing is $&wrapped_deg degrees at $current
      set failed = 1
    else
      let phase_margin_deg = 180 + wrapped_deg
      echo crossover_hz = $&crossover_hz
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
