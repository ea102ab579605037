Measurement check of the study decks

* Settling waveforms, step at 2 us to 35n
* Big overshoot first, small undershoot last, inside from 4.125 us
vlast_under late_under 0 pwl(0 15n 2u 15n 3u 45n 4u 33n 5u 35n)
* Small undershoot first, big overshoot last, inside from 4.825 us
vlast_over late_over 0 pwl(0 15n 2u 15n 3u 33n 4u 45n 5u 35n)
* Ends 4.9 % and 5.1 % above, 4.9 % and 5.1 % below
vhigh_in high_in 0 pwl(0 15n 2u 15n 3u 36.715n)
vhigh_out high_out 0 pwl(0 15n 2u 15n 3u 36.785n)
vlow_in low_in 0 pwl(0 15n 2u 15n 3u 33.285n)
vlow_out low_out 0 pwl(0 15n 2u 15n 3u 33.215n)

* Loop of 60 dB with poles at 100 Hz and 100 kHz, 51.90 degrees at 78.6 kHz
vdrive sense 0 dc 0 ac 1
gfirst 0 first sense 0 1m
rfirst first 0 1meg
cfirst first 0 1.5915n
einvert second 0 first 0 -1
rsecond second pin 1k
csecond pin 0 1.5915n

.control
* Same measurement lines as the step and loop decks
define settle_time(t, x, final, start) vecmax(t * (abs(x - final) gt 0.05 * final)) - start
define in_band(x, final) abs(x[length(x) - 1] - final) le 0.05 * final
set failed = 0

* Settling time picks the last excursion in either order
tran 5n 10u
let got = settle_time(time, v(late_under), 35n, 2u)
if abs(got - 2.125u) lt 10n
  echo check last undershoot: pass
else
  echo ERROR: check last undershoot gives $&got, expected 2.125u
  set failed = 1
end
let got = settle_time(time, v(late_over), 35n, 2u)
if abs(got - 2.825u) lt 10n
  echo check last overshoot: pass
else
  echo ERROR: check last overshoot gives $&got, expected 2.825u
  set failed = 1
end

* Band edge on both sides
if in_band(v(high_in), 35n)
  echo check 4.9 % above is inside: pass
else
  echo ERROR: check 4.9 % above reads outside
  set failed = 1
end
if in_band(v(high_out), 35n)
  echo ERROR: check 5.1 % above reads inside
  set failed = 1
else
  echo check 5.1 % above is outside: pass
end
if in_band(v(low_in), 35n)
  echo check 4.9 % below is inside: pass
else
  echo ERROR: check 4.9 % below reads outside
  set failed = 1
end
if in_band(v(low_out), 35n)
  echo ERROR: check 5.1 % below reads inside
  set failed = 1
else
  echo check 5.1 % below is outside: pass
end

* Missing waveform must read outside and give no time
if in_band(missing_wave, 35n)
  echo ERROR: check missing waveform reads inside
  set failed = 1
else
  echo check missing waveform is outside: pass
end
let got = 1e99
let got = settle_time(time, missing_wave, 35n, 2u)
if got = 1e99
  echo check missing waveform gives no time: pass
else
  echo ERROR: check missing waveform gives $&got
  set failed = 1
end

* Phase margin of the known loop
destroy all
ac dec 40 100 1e9
let loop = -v(pin) / v(sense)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let crossover_hz = 1e99
let crossing_phase_deg = 1e99
meas ac crossover_hz when magnitude=0 fall=1
meas ac crossing_phase_deg find phase when magnitude=0 fall=1
let phase_margin_deg = 180 + crossing_phase_deg
if abs(phase_margin_deg - 51.90) lt 0.2
  echo check phase margin of the known loop: pass
else
  echo ERROR: check phase margin gives $&phase_margin_deg, expected 51.90
  set failed = 1
end

* Loop below unity must give no crossing
alter gfirst gain = 0.5u
destroy all
ac dec 40 100 1e9
let loop = -v(pin) / v(sense)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
let crossover_hz = 1e99
let crossing_phase_deg = 1e99
meas ac crossover_hz when magnitude=0 fall=1
meas ac crossing_phase_deg find phase when magnitude=0 fall=1
if crossing_phase_deg = 1e99
  echo check loop below unity gives no crossing: pass
else
  echo ERROR: check loop below unity gives a crossing
  set failed = 1
end

* Figure outside a sweep must stay missing
let outside_figure = 1e99
meas ac outside_figure find magnitude at=10g
if outside_figure = 1e99
  echo check figure outside the sweep is missing: pass
else
  echo ERROR: check figure outside the sweep reads $&outside_figure
  set failed = 1
end

if $failed
  echo measurement check failed
  quit 1
end
echo measurement check passed
.endc
.end
