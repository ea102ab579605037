Gate buffer DC figures, PMOS bank, ff 125 C, 1.08 V

* Corner
.lib cornerMOSlv.lib mos_ff
.temp 125
.param supply = 1.08
.param trickle_current = 1n

.option rshunt=1e13 reltol=1e-4 abstol=1e-15
.include buffer_cells.lib

* Supplies, the buffer with its trickle on its own source
vdd vdd 0 {supply}
vbuffer buffer_vdd vdd 0
vsw sw 0 0.6

* PMOS bank, ten copies at 0.6 V
* Ammeters on the reference drain and the buffer's D and G ports give the error break-down.
xbank bank_d g o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 vdd pbank
vreference d bank_d 0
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
xbuffer buffer_d sw buffer_g bias buffer_vdd 0 gate_buffer_p
vbuffer_d d buffer_d 0
vbuffer_g buffer_g g 0
itrickle buffer_vdd bias {trickle_current}

* Input stage common-gate device, the input current drawn from its source
* An ammeter on its drain gives its junction leakage at D.
vinput d input_drain 0
xinput input_drain input_gate input_source 0 sg13_lv_nmos w=0.15u l=10u
vinput_gate input_gate 0 0.5
iin input_source 0 25n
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
  let reference_error_na = 1e99
  let buffer_d_na = 1e99
  let output_na = 1e99
  let mirror_na = 1e99
  let leakage_na = 1e99
  let input_leak_na = 1e99

  * D against SW
  let d_sw_mv = (v(d) - v(sw)) * 1e3

  * Worst copy error of the ten
  let level = $current
  let copy_error_na = 0
  foreach copy 1 2 3 4 5 6 7 8 9 10
    * Check each copy, since a failed let leaves the old value
    let this_error = 1e99
    let this_error = (i(vo$copy) - level) * 1e9
    if this_error = 1e99
      echo ERROR: copy $copy is missing at $current
      set failed = 1
    end
    let copy_error_na = worst(copy_error_na, this_error)
  end

  * Buffer current with bias copy and trickle, and the gate line
  let buffer_na = -i(vbuffer) * 1e9
  let gate_v = v(g)

  * Error break-down at D
  * Each figure is a current into the node it names, the reference against the input.
  let reference_error_na = (-i(vreference) - level) * 1e9
  let buffer_d_na = -i(vbuffer_d) * 1e9
  let output_na = i(vbuffer_g) * 1e9

  * Follower channel currents into D, apart from their junction leakage
  * An output current output_na needs the bottom follower to carry output_na / 6 more
  * than the top one. What the followers deliver beyond that is the fold mirror
  * imbalance, and the rest of buffer_d_na is the buffer's junction leakage at D.
  let channel_na = 1e99
  let channel_na = (@n.xbuffer.xfollow_n1.nsg13_lv_nmos[ids] + @n.xbuffer.xfollow_n2.nsg13_lv_nmos[ids] - @n.xbuffer.xfollow_p1.nsg13_lv_pmos[ids] - @n.xbuffer.xfollow_p2.nsg13_lv_pmos[ids]) * 1e9
  if channel_na lt 1e98
    let mirror_na = channel_na + output_na / 6
    let leakage_na = buffer_d_na - channel_na
  end

  * Leakage of the input device, drawn from D beyond the input current
  let input_leak_na = (i(vinput) - level) * 1e9

  * Print the figures or stop with an error
  foreach name d_sw_mv copy_error_na buffer_na gate_v reference_error_na buffer_d_na output_na mirror_na leakage_na input_leak_na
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
