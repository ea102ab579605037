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
xbank d g bi o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd vdd pbank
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
cdrain d 0 5f
cwire g 0 100f

* Buffer, its output on the broken line
xbuffer d sw output bi vdd 0 pbuf_cv
itrickle vdd bi {trickle_current}

* Break the loop at the gate line
* A 1 GH inductor carries the operating point from the output to the bank gate,
* and a 1 F capacitor drives the bank gate with the AC source.
lbreak output g 1e9
cbreak g drive 1
vdrive drive 0 dc 0 ac 1

* Dummy bank loads the output, its drains following the real ones
edummy_d dummy_d 0 d 0 1
edummy_bi dummy_bi 0 bi 0 1
xdummy dummy_d output dummy_bi o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd vdd pbank
cdummy_wire output 0 100f

* Input current drawn from D
iin d 0 25n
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
  let dc_gain_db = magnitude[0]
  let dc_phase_deg = phase[0]
  echo dc_gain_db = $&dc_gain_db

  * Phase margin at the first unity crossing
  * A loop that starts far from 0 degrees has the wrong sign and gives no margin.
  let crossover_hz = 1e99
  let crossing_phase_deg = 1e99
  meas ac crossover_hz when magnitude=0 fall=1
  meas ac crossing_phase_deg find phase when magnitude=0 fall=1
  if abs(dc_phase_deg) gt 45
    echo ERROR: loop phase at 10 Hz is $&dc_phase_deg degrees at $current
    set failed = 1
  else
    if crossing_phase_deg = 1e99
      echo ERROR: no unity crossing at $current
      set failed = 1
    else
      let phase_margin_deg = 180 + crossing_phase_deg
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
