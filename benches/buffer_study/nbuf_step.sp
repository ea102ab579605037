Gate buffer step response, NMOS bank, slow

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

* NMOS bank, ten copies at 0.6 V
xbank d g o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 0 nbank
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
cwire g 0 150f

* Buffer and its trickle
xbuffer d sw g bias vdd 0 gate_buffer_n
itrickle bias 0 {trickle_current}

* Input current fed into D, stepped at 1 us
* The dc value serves the operating point of the final currents, and the transient starts from the wave's first value.
iin vdd d dc 35n pwl(0 15n 1u 15n 1.01u 35n)
.nodeset v(d)=0.6

.control
* Larger of two values, and the copy current in the direction it flows
define larger(a, b) (a ge b) * a + (a lt b) * b
define copy_current(x) -x

* Stop rather than fall back on a transient operating point
* An optran step of 0 turns the transient operating point off, and
* strict_errorhandling ends a failed operating point with exit status 1.
set strict_errorhandling
optran 1 1 1 0 10u 0

set starts = ( 15n 35n 100n 200n 25n )
set ends = ( 35n 15n 200n 100n 26n )
set names = ( up down high_up high_down )
set failed = 0
foreach index 1 2 3 4 5
  let step_from_na = $starts[$index] * 1e9
  let step_to_na = $ends[$index] * 1e9
  echo running the step from $&step_from_na nA to $&step_to_na nA
  echo step_from_na = $&step_from_na
  echo step_to_na = $&step_to_na
  alter iin dc = $ends[$index]
  alter @iin[pwl] = [ 0 $starts[$index] 1u $starts[$index] 1.01u $ends[$index] ]

  * Final copy currents
  * They come from an operating point at the final current, as in the mirror step testbench.
  op
  set final_plot = $curplot
  foreach copy 1 2 3 4 5 6 7 8 9 10
    let final$copy = copy_current(i(vo$copy))
  end

  * Run the step
  tran 10n 31u 0 20n
  let edge = 1u

  if $index = 5
    * Overshoot of copy 1 against the step size
    let overshoot_pct = 1e99
    let end_miss = 1e99
    let current = copy_current(i(vo1))
    let start = current[0]
    let final = {$final_plot}.final1
    meas tran peak max current from=1u
    let overshoot_pct = (peak - final) / (final - start) * 100
    let end_miss = abs(current[length(current) - 1] - final) / abs(final - start)
    if overshoot_pct = 1e99
      echo ERROR: overshoot of the small step is missing
      set failed = 1
    else
      if end_miss gt 0.05
        echo ERROR: small step not within 5 % of its size at the end
        set failed = 1
      else
        echo overshoot_pct = $&overshoot_pct
      end
    end
  else
    * Worst relative error of the ten copies
    let error = 0
    foreach copy 1 2 3 4 5 6 7 8 9 10
      * Check each copy, since a failed let leaves the old scalar
      let this_error = 1e99
      let this_error = abs(copy_current(i(vo$copy)) / {$final_plot}.final$copy - 1)
      if length(this_error) lt 2
        echo ERROR: copy $copy is missing
        set failed = 1
      end
      let error = larger(error, this_error)
    end

    * Last entry into the 5 % band, and the end inside it
    let settled = 1e99
    meas tran settled when error=0.05 cross=LAST
    if error[length(error) - 1] ge 0.05
      echo ERROR: slowest copy outside 5 % at the end
      set failed = 1
    else
      if settled = 1e99
        echo ERROR: no entry into the 5 % band
        set failed = 1
      else
        let settle_us = (settled - edge) * 1e6
        echo settle_us_$names[$index] = $&settle_us
      end
    end
  end
end

* Stop with an error if a figure is missing
if $failed
  quit 1
end
.endc
.end
