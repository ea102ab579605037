Gate buffer DC figures, NMOS bank, ff 125 C, 1.08 V

* Corner
.lib cornerMOSlv.lib mos_ff
.temp 125
.param supply = 1.08
.param trickle_current = 1n

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include buffer_cells.lib

* Supplies, the buffer on its own source
* The bias copy and trickle draw their current from the buffer's bias diode.
vdd vdd 0 {supply}
vbuffer buffer_vdd vdd 0
vsw sw 0 0.6

* NMOS bank, ten copies at 0.6 V
xbank d g bi o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 0 0 nbank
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
cwire g 0 150f

* Buffer and its trickle
xbuffer d sw g bi buffer_vdd 0 nbuf_cv
itrickle bi 0 {trickle_current}

* Input current fed into D
iin vdd d 25n
.nodeset v(d)=0.6

.control
* Signed error of larger size, the first on a tie
define worst(a, b) (abs(a) ge abs(b)) * a + (abs(a) lt abs(b)) * b

* Stop rather than fall back on a transient operating point
* ngspice tries a transient operating point last, and its end need not be settled.
* An optran step of 0 turns that off, and strict_errorhandling then ends a failed
* operating point with exit status 1 before anything is printed.
set strict_errorhandling
optran 1 1 1 0 10u 0

set failed = 0
foreach current 10n 25n 100n 200n
  echo running the operating point at $current
  alter iin dc = $current
  op

  * Mark every figure missing
  let d_sw_mv = 1e99
  let copy_error_na = 1e99
  let buffer_na = 1e99
  let gate_v = 1e99

  * D against SW
  let d_sw_mv = (v(d) - v(sw)) * 1e3

  * Worst copy error of the ten
  let level = $current
  let copy_error_na = 0
  foreach copy 1 2 3 4 5 6 7 8 9 10
    * Check each copy, since a failed let leaves the old value
    let this_error = 1e99
    let this_error = (-i(vo$copy) - level) * 1e9
    if this_error = 1e99
      echo ERROR: copy $copy is missing at $current
      set failed = 1
    end
    let copy_error_na = worst(copy_error_na, this_error)
  end

  * Buffer current with bias copy and trickle, and the gate line
  let buffer_na = -i(vbuffer) * 1e9
  let gate_v = v(g)

  * Print the figures or stop with an error
  foreach name d_sw_mv copy_error_na buffer_na gate_v
    let value = $name
    if value = 1e99
      echo ERROR: {$name}_$current is missing
      set failed = 1
    else
      echo {$name}_$current = $&value
    end
  end
end

if $failed
  quit 1
end
.endc
.end
