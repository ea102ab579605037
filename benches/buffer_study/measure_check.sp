Measurement check of the buffer study decks

* Copy currents after a step at 1 us to 35 nA
* Big overshoot first, small undershoot last, inside from 3.125 us
vlate late 0 pwl(0 15n 1u 15n 2u 45n 3u 33n 4u 35n)
* Straight ramp, inside from 1.9125 us
vearly early 0 pwl(0 15n 1u 15n 2u 35n)
* Ends 4.9 % and 5.1 % above, 4.9 % and 5.1 % below
vhigh_in high_in 0 pwl(0 15n 1u 15n 2u 36.715n)
vhigh_out high_out 0 pwl(0 15n 1u 15n 2u 36.785n)
vlow_in low_in 0 pwl(0 15n 1u 15n 2u 33.285n)
vlow_out low_out 0 pwl(0 15n 1u 15n 2u 33.215n)
* Small step from 25 to 26 nA with a peak of 26.2 nA, 20 % overshoot
vsmall small 0 pwl(0 25n 1u 25n 2u 26.2n 3u 26n)

* Loop of 60 dB with poles at 100 Hz and 100 kHz, 51.90 degrees at 78.6 kHz
vdrive g 0 dc 0 ac 1
gfirst 0 first g 0 1m
rfirst first 0 1meg
cfirst first 0 1.5915n
einvert second 0 first 0 -1
rsecond second output 1k
csecond output 0 1.5915n
* Same loop with the wrong sign
ewrong wrong 0 output 0 -1
* Same loop with its first pole in the right half plane, 51.75 degrees
* A negative conductance replaces rfirst, as the bias copy's own loop does at a cold corner.
grhp 0 rhp_first g 0 1m
gnegative rhp_first 0 rhp_first 0 -1u
crhp rhp_first 0 1.5915n
einvert_rhp rhp_second 0 rhp_first 0 -1
rsecond_rhp rhp_second rhp_output 1k
csecond_rhp rhp_output 0 1.5915n
ewrong_rhp wrong_rhp 0 rhp_output 0 -1

.control
* Same functions and measurement lines as the DC and step decks
define worst(a, b) (abs(a) ge abs(b)) * a + (abs(a) lt abs(b)) * b
define larger(a, b) (a ge b) * a + (a lt b) * b
set strict_errorhandling
set failed = 0

* Worst copy error keeps the sign of the larger size, in both orders
let got = worst(-0.3, 0.2)
if got = -0.3
  echo check worst of -0.3 and 0.2: pass
else
  echo ERROR: check worst of -0.3 and 0.2 gives $&got
  set failed = 1
end
let got = worst(0.2, -0.3)
if got = -0.3
  echo check worst of 0.2 and -0.3: pass
else
  echo ERROR: check worst of 0.2 and -0.3 gives $&got
  set failed = 1
end
let got = worst(0.31, -0.3)
if got = 0.31
  echo check worst of 0.31 and -0.3: pass
else
  echo ERROR: check worst of 0.31 and -0.3 gives $&got
  set failed = 1
end

* Missing copy leaves its error marked
let this_error = 1e99
let this_error = (i(vmissing) - 25n) * 1e9
if this_error = 1e99
  echo check missing copy stays marked: pass
else
  echo ERROR: check missing copy reads $&this_error
  set failed = 1
end

* Settling picks the slower copy in either order
tran 5n 6u
let edge = 1u
let late_error = abs(v(late) / 35n - 1)
let early_error = abs(v(early) / 35n - 1)
let error = larger(late_error, early_error)
let settled = 1e99
meas tran settled when error=0.05 cross=LAST
let got = settled - edge
if abs(got - 2.125u) lt 10n
  echo check slower copy first: pass
else
  echo ERROR: check slower copy first gives $&got, expected 2.125u
  set failed = 1
end
let error = larger(early_error, late_error)
let settled = 1e99
meas tran settled when error=0.05 cross=LAST
let got = settled - edge
if abs(got - 2.125u) lt 10n
  echo check slower copy last: pass
else
  echo ERROR: check slower copy last gives $&got, expected 2.125u
  set failed = 1
end

* Missing copy in the step leaves a scalar
let this_error = 1e99
let this_error = abs(i(vmissing) / 35n - 1)
if length(this_error) lt 2
  echo check missing copy in the step is caught: pass
else
  echo ERROR: check missing copy in the step reads a waveform
  set failed = 1
end

* End inside the band on either side
foreach case high_in low_in
  let error = abs(v($case) / 35n - 1)
  if error[length(error) - 1] ge 0.05
    echo ERROR: check $case reads outside at the end
    set failed = 1
  else
    echo check $case is inside at the end: pass
  end
end
foreach case high_out low_out
  let error = abs(v($case) / 35n - 1)
  if error[length(error) - 1] ge 0.05
    echo check $case is outside at the end: pass
  else
    echo ERROR: check $case reads inside at the end
    set failed = 1
  end
end

* Overshoot of the small step
let current = v(small)
let start = current[0]
let final = 26n
meas tran peak max current from=1u
let overshoot_pct = (peak - final) / (final - start) * 100
if abs(overshoot_pct - 20) lt 0.1
  echo check overshoot of 20 %: pass
else
  echo ERROR: check overshoot gives $&overshoot_pct, expected 20
  set failed = 1
end

* Phase margin and sign, as in the loop decks
ac dec 40 10 1e9
set loops = ( output wrong rhp_output wrong_rhp )
set expected = ( 51.90 0 51.75 0 )
foreach index 1 2 3 4
  let loop = -v($loops[$index]) / v(g)
  let magnitude = db(loop)
  let phase = 180 / pi * cph(loop)
  let crossing_phase_deg = 1e99
  meas ac crossing_phase_deg find phase when magnitude=0 fall=1
  let wrapped_deg = crossing_phase_deg - 360 * floor((crossing_phase_deg + 180) / 360)
  let phase_margin_deg = 180 + wrapped_deg
  let want = $expected[$index]
  if want = 0
    * Wrong sign must read at or above 0 degrees at the crossing
    if wrapped_deg ge 0
      echo check wrong sign of $loops[$index] is caught at $&wrapped_deg degrees: pass
    else
      echo ERROR: check wrong sign of $loops[$index] reads $&phase_margin_deg degrees of margin
      set failed = 1
    end
  else
    if (wrapped_deg lt 0) and (abs(phase_margin_deg - want) lt 0.2)
      echo check phase margin of $loops[$index] is $&phase_margin_deg: pass
    else
      echo ERROR: check phase margin of $loops[$index] gives $&phase_margin_deg, expected $&want
      set failed = 1
    end
  end
end

* Wrapping keeps a margin of 1 degree and catches a margin of -1 degree
set phases = ( -179 -181 -539 )
set wrapped = ( -179 179 -179 )
foreach index 1 2 3
  let crossing_phase_deg = $phases[$index]
  let wrapped_deg = crossing_phase_deg - 360 * floor((crossing_phase_deg + 180) / 360)
  let want = $wrapped[$index]
  if abs(wrapped_deg - want) lt 1e-6
    echo check wrapping of $phases[$index] degrees: pass
  else
    echo ERROR: check wrapping of $phases[$index] degrees gives $&wrapped_deg, expected $&want
    set failed = 1
  end
end

* Loop below unity gives no crossing
alter gfirst gain = 0.5u
ac dec 40 10 1e9
let loop = -v(output) / v(g)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let crossing_phase_deg = 1e99
meas ac crossing_phase_deg find phase when magnitude=0 fall=1
if crossing_phase_deg = 1e99
  echo check loop below unity gives no crossing: pass
else
  echo ERROR: check loop below unity gives a crossing
  set failed = 1
end

if $failed
  echo measurement check failed
  quit 1
end
echo measurement check passed
.endc
.end
