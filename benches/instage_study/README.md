# Input stage study

These decks are a schematic-level study of the regulated common-gate input stage that holds the IN pin of a PMOS bank. The study asks whether the stage holds the pin at a fixed voltage from 10 to 200 nA at every corner, whether its loop keeps 60 degrees of phase margin with 0 to 0.5 pF on the pin, and how fast the stage passes a step in the input current to the bank. The plan gives the pin's settling its own 0.3 us line in the budget (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks), and the sizing study asks for at least 0.3 V on the pin at 200 nA, 1.08 V and ss -40 C (Sizing study, section Conditions).

The cells are not signed-off cells. The input and bias currents come from ideal sources that stand in for the outside world and the bias cell, and each deck runs one corner.

## Design

The common-gate device passes the pin current into the reference drain of the bank. The amplifier senses the pin and drives the common-gate device's gate (node vg), so the pin stays near the voltage at which the amplifier sinks its bias current. A PMOS mirror copies the 5 nA of the bias pin into vg as the amplifier's load, and a MIM capacitor on vg sets the loop's dominant pole.

instage_cells.lib holds two cells. Both use kit devices only.

| Cell | Purpose |
|---|---|
| instage_fixed | the stage of this study, with its amplifier biased from the bias pin |
| instage_earlier | the stage of the bank option study, for comparison, whose amplifier load is a bank copy of a tenth and a 1 nA trickle outside the cell |

| Device of instage_fixed | Kit device | Size |
|---|---|---|
| bias diode and load of the mirror | sg13_lv_pmos | W 0.5 um, L 10 um each |
| amplifier | sg13_lv_nmos | 4 units of W 0.15 um, L 10 um in series |
| common-gate device | sg13_lv_nmos | W 0.15 um, L 10 um |
| compensation capacitor | cap_cmim | 14 x 14 um |

| Port of instage_fixed | Description |
|---|---|
| d | drain of the common-gate device, tied to the bank's reference drain |
| pin | IN pin, source of the common-gate device |
| sense | amplifier gate, tied to pin in use and broken from it in the loop deck |
| bias | bias current into the mirror diode, 5 nA |
| vdd, vss | supply and ground |

## Testbench

Every deck puts the stage in front of the real PMOS bank of 11 devices. The reference is two units of W 2 um, L 10 um in series with its gate on its drain, and each of the ten copies is the same pair with its drain held at 0.6 V. A source in the reference drain senses the reference current, and another between the reference drain and the stage senses the stage's output current. The input current is an ideal sink on the pin, and a capacitor on the pin gives 0 or 0.5 pF.

The loop deck breaks the loop at the amplifier gate. A 1 GH inductor carries the operating point from pin to sense, and a 1 F capacitor drives sense with the AC source. A copy of the four amplifier units, with its drain following vg, loads the pin as the real amplifier would. The phase margin is 180 degrees plus the phase at the first falling unity crossing of the loop gain.

The step deck steps the input current at 2 us in 10 ns. The settling time is the time from 2 us until the current last leaves 5 % of its final value, read on the 5 ns time step.

## Running a deck

You run a deck from a folder that holds the kit's .spiceinit with `set num_threads=1` added, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2, for example `ngspice -b /work/main/benches/instage_study/pin_dc.sp`. Each deck includes instage_cells.lib from its own folder.

| Deck | Set to | Prints |
|---|---|---|
| pin_dc.sp | ff 125 C, 1.08 V | pin_v, cg_vgs_v (gate-source voltage of the common-gate device), supply_na (the stage's supply current, bias diode included) and gm_us (transconductance of the common-gate device, from the slope of the sweep), each at 10, 25 and 200 nA as in pin_v_25n |
| loop_ac.sp | fast | for 10, 25 and 200 nA with 0 and 0.5 pF, the input_current and pin_capacitance of the case, then dc_gain_db, crossover_hz, crossing_phase_deg and phase_margin_deg |
| step_tran.sp | slow | for 15 to 35 nA and 100 to 200 nA with 0 and 0.5 pF, step_from_na, step_to_na and pin_capacitance of the case, then stage_settle_us and reference_settle_us |
| earlier_pin_dc.sp | ff 125 C, 1.08 V | pin_v, cg_vgs_v and supply_na of instage_earlier, with its load copy and trickle in the supply current |
| measure_check.sp | no kit | one line per check of the settling and phase margin measurements, then "measurement check passed" |

For another corner you change the corner block at the top of the deck, that is the two .lib lines, .temp and the supply parameter.

| Corner | cornerMOSlv.lib | cornerCAP.lib | .temp | supply |
|---|---|---|---|---|
| typ | mos_tt | cap_typ | 27 | 1.2 |
| slow | mos_ss | cap_wcs | 125 | 1.2 |
| fast | mos_ff | cap_bcs | -40 | 1.2 |
| ss -40 C, 1.08 V | mos_ss | cap_typ | -40 | 1.08 |
| ff 125 C, 1.08 V | mos_ff | cap_typ | 125 | 1.08 |

For the spread of the bias current you change the bias_current parameter. This study ran 5 nA and also 2.7 and 11.3 nA, which are 0.54 and 2.26 times the nominal bias.

A deck that cannot give a figure prints a line that begins with ERROR and exits with status 1. This happens when a measurement falls outside its sweep, when the loop gain has no unity crossing, or when a current is not within 5 % of its final value at the end of the run. measure_check.sp runs the settling and phase margin measurements on waveforms and a loop with known answers, including a current that ends just inside and just outside 5 % on either side, a late overshoot and a late undershoot, a missing waveform and a loop below unity gain. It needs no kit and exits with status 1 if a check fails.

## Results

The study ran pin_dc.sp, loop_ac.sp, step_tran.sp and earlier_pin_dc.sp at the five corners with the nominal 5 nA bias, and the first three also with 2.7 and 11.3 nA. measure_check.sp passes all its checks.

### Pin voltage

With the nominal bias the pin at 200 nA lies within 3.2 mV of the pin at 10 nA at every corner. The stage's supply current is about twice its bias current whatever the input.

| Corner | Pin at 10 nA | Pin at 25 nA | Pin at 200 nA | Gate-source voltage of the common-gate device at 10 nA | Supply current | gm of the common-gate device at 25 nA |
|---|---|---|---|---|---|---|
| typ | 0.243 V | 0.243 V | 0.243 V | 0.234 V | 10.0 nA | 0.38 uS |
| slow | 0.249 V | 0.249 V | 0.248 V | 0.231 V | 10.0 nA | 0.29 uS |
| fast | 0.213 V | 0.213 V | 0.212 V | 0.205 V | 10.0 nA | 0.47 uS |
| ss -40 C, 1.08 V | 0.354 V | 0.354 V | 0.353 V | 0.364 V | 9.9 to 10.0 nA | 0.44 uS |
| ff 125 C, 1.08 V | 0.107 V | 0.106 V | 0.104 V | 0.069 V | 10.0 to 10.1 nA | 0.30 uS |

The bias current moves the pin, as the amplifier's gate voltage follows its current.

| Corner | Pin at 10 and 200 nA, 2.7 nA bias | Pin at 10 and 200 nA, 11.3 nA bias |
|---|---|---|
| typ | 0.210 and 0.209 V | 0.300 and 0.299 V |
| slow | 0.205 and 0.204 V | 0.323 and 0.321 V |
| fast | 0.185 and 0.185 V | 0.259 and 0.258 V |
| ss -40 C, 1.08 V | 0.326 and 0.325 V | 0.401 and 0.375 V |
| ff 125 C, 1.08 V | 0.066 and 0.061 V | 0.178 and 0.176 V |

The supply current is 5.4 to 5.5 nA with 2.7 nA bias and 22.6 to 22.7 nA with 11.3 nA bias. The exception is ss -40 C with 11.3 nA bias at 200 nA, where the supply current falls to 18.8 nA and the pin to 0.375 V. There vg stands at 1.047 V, the pin's 0.375 V plus 0.671 V of gate-source voltage, 33 mV below the 1.08 V supply, so the mirror's load device leaves saturation.

### Earlier stage

instage_earlier lets its pin rise by 95 to 146 mV from 10 to 200 nA. At ff 125 C its common-gate device's gate-source voltage falls to 9 mV at 10 nA, which leaves the pin at 21 mV and the amplifier's drain at 30 mV, so the amplifier works in triode.

| Corner | Pin at 10 nA | Pin at 25 nA | Pin at 200 nA | Gate-source voltage of the common-gate device at 10 nA | Supply current, 10 to 200 nA |
|---|---|---|---|---|---|
| typ | 0.142 V | 0.165 V | 0.257 V | 0.174 V | 2.2 to 26.1 nA |
| slow | 0.108 V | 0.135 V | 0.254 V | 0.119 V | 1.8 to 22.1 nA |
| fast | 0.142 V | 0.162 V | 0.238 V | 0.186 V | 3.3 to 33.6 nA |
| ss -40 C, 1.08 V | 0.264 V | 0.281 V | 0.359 V | 0.301 V | 1.8 to 23.6 nA |
| ff 125 C, 1.08 V | 0.021 V | 0.024 V | 0.132 V | 0.009 V | 2.7 to 28.4 nA |

### Loop phase margin

With the nominal bias every case keeps 60 degrees except fast at 10 nA with 0.5 pF, which keeps 58.2 degrees. The loop gain at low frequency is 40.7 to 49.2 dB except at ss -40 C and 200 nA (23.8 dB) and at ff 125 C and 10 nA (24.6 dB), and the crossover lies between 22 and 54 kHz.

| Corner | 10 nA, 0 pF | 25 nA, 0 pF | 200 nA, 0 pF | 10 nA, 0.5 pF | 25 nA, 0.5 pF | 200 nA, 0.5 pF |
|---|---|---|---|---|---|---|
| typ | 85.6 | 86.7 | 87.7 | 60.9 | 71.4 | 82.9 |
| slow | 86.4 | 87.3 | 88.2 | 63.5 | 73.4 | 83.9 |
| fast | 84.6 | 85.9 | 87.1 | 58.2 | 69.0 | 81.7 |
| ss -40 C, 1.08 V | 85.4 | 86.5 | 92.5 | 60.5 | 70.8 | 89.7 |
| ff 125 C, 1.08 V | 88.9 | 87.2 | 87.9 | 65.6 | 72.4 | 83.3 |

The margin falls as the bias current rises. With 2.7 nA bias every case keeps 66.6 degrees or more. With 11.3 nA bias the cases at 10 nA with 0.5 pF keep only 47.4 to 52.8 degrees, and at ss -40 C the loop has no unity crossing at 200 nA, where its gain at low frequency is -10.6 dB because the load device has left saturation. The deck stops with an error there.

| Corner | 10 nA, 0.5 pF, 2.7 nA bias | 10 nA, 0.5 pF, 11.3 nA bias | 25 nA, 0.5 pF, 11.3 nA bias | 200 nA, 11.3 nA bias |
|---|---|---|---|---|
| typ | 69.0 | 50.1 | 62.0 | 86.9 (0 pF), 78.9 (0.5 pF) |
| slow | 71.2 | 52.8 | 64.6 | 88.0 (0 pF), 81.4 (0.5 pF) |
| fast | 66.6 | 47.4 | 59.1 | 86.2 (0 pF), 77.3 (0.5 pF) |
| ss -40 C, 1.08 V | 68.4 | 49.9 | 61.6 | no unity crossing |
| ff 125 C, 1.08 V | 77.5 | 51.9 | 62.9 | 87.1 (0 pF), 79.3 (0.5 pF) |

### Step response

The table gives the time to 5 % of the stage's output current and of the reference current, in us, with the nominal bias.

| Corner | 15 to 35 nA, 0 pF | 15 to 35 nA, 0.5 pF | 100 to 200 nA, 0 pF | 100 to 200 nA, 0.5 pF |
|---|---|---|---|---|
| typ | 0.28 and 13.36 | 8.32 and 11.31 | 0.07 and 5.31 | 0.85 and 5.00 |
| slow | 0.34 and 15.25 | 10.92 and 12.88 | 0.09 and 6.05 | 1.12 and 5.82 |
| fast | 0.25 and 12.17 | 6.73 and 10.61 | 0.06 and 4.83 | 0.70 and 4.47 |
| ss -40 C, 1.08 V | 0.25 and 11.46 | 7.17 and 9.75 | 0.06 and 4.56 | 0.75 and 4.45 |
| ff 125 C, 1.08 V | 0.35 and 16.40 | 10.45 and 13.64 | 0.09 and 6.53 | 1.07 and 6.11 |

From 15 to 35 nA the stage's output current takes 0.22 to 0.31 us with 0 pF and 7.20 to 9.92 us with 0.5 pF at 2.7 nA bias, and 0.27 to 0.38 us and 5.40 to 9.22 us at 11.3 nA bias. From 100 to 200 nA with 0.5 pF it takes 0.73 to 1.16 us at 2.7 nA bias and 0.71 to 1.04 us at 11.3 nA bias, except at fast with 11.3 nA bias, where it overshoots just past 5 % and takes 2.16 us. With 0 pF the reference current takes 11.46 to 16.44 us from 15 to 35 nA at the three bias currents.

## Conclusion

instage_fixed mends the fault of the earlier stage. Its pin stays within 3.2 mV from 10 to 200 nA at every corner, at 0.212 to 0.354 V over typ, slow, fast and ss -40 C and at 0.104 to 0.107 V at ff 125 C, 1.08 V. It gives 0.353 V at 200 nA, ss -40 C and 1.08 V against the sizing study's 0.3 V. At ff 125 C the common-gate device still has 69 mV of gate-source voltage at 10 nA, where the earlier stage had 9 mV. The loop keeps 60 degrees except 58.2 degrees at fast with 10 nA and 0.5 pF. A bias current of 2.26 times the nominal costs the margin at 10 nA with 0.5 pF (47.4 to 52.8 degrees) and the regulation at ss -40 C and 200 nA.

The stage passes a step to its output in 0.25 to 0.35 us with no pin capacitance, but a pin with 0.5 pF takes 6.73 to 10.92 us from 15 to 35 nA against the plan's 0.3 us. A hand estimate shows why. Three time constants in 0.3 us with 0.5 pF need a conductance of about 5 uS at the pin, 0.5 pF over 0.1 us, while the common-gate device gives 0.29 to 0.47 uS at 25 nA. The 0.3 us line of the plan's settling budget therefore looks out of reach at these currents with 0.5 pF on the pin. The reference current takes 11.46 to 16.40 us from 15 to 35 nA even with 0 pF. That time belongs to the bank's own gate line, since the stage has passed the step long before. The input stage stays open under unbuilt:input_stage.
