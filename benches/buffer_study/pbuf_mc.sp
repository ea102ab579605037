Gate buffer Monte Carlo, PMOS bank, fast

* Corner with mismatch
.lib cornerMOSlv.lib mos_ff_mismatch
.temp -40
.param supply = 1.2
.param trickle_current = 1n

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include buffer_cells.lib

* Supplies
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

* Buffer and its trickle
xbuffer d sw g bias vdd 0 gate_buffer_p
itrickle vdd bias {trickle_current}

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

* Run the samples one after another
* Each sample draws the kit's mismatch afresh from its own seed, so sample N
* is the same in every run. mc_source reads the circuit again with new values.
let samples = 40
let sample = 1
set values = ( )
set failed = 0
dowhile sample le samples
  setseed $&sample
  mc_source
  optran 1 1 1 0 10u 0
  op

  * Copy error of copy 1
  let copy_error_na = 1e99
  let copy_error_na = (i(vo1) - 25n) * 1e9
  if copy_error_na = 1e99
    echo ERROR: copy 1 is missing in sample $&sample
    set failed = 1
  else
    echo copy_error_na_$&sample = $&copy_error_na
    set values = ( $values $&copy_error_na )
  end
  let sample = sample + 1
end

* Mean and sigma of the samples
let count = 0
let total = 0
foreach value $values
  let count = count + 1
  let total = total + ($value)
end
if count ne samples
  echo ERROR: only $&count of $&samples samples have a copy error
  quit 1
end
let mean_na = total / count
let squares = 0
foreach value $values
  let squares = squares + (($value) - mean_na)^2
end
let sigma_na = sqrt(squares / (count - 1))
let low_na = mean_na - 3 * sigma_na
let high_na = mean_na + 3 * sigma_na
echo mean_na = $&mean_na
echo sigma_na = $&sigma_na
echo low_na = $&low_na
echo high_na = $&high_na

if $failed
  quit 1
end
.endc
.end
