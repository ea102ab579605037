# Input stage study

These decks are a schematic-level study of input_stage, the regulated common-gate stage that holds the IN pin of a PMOS bank. The cell is the one to be drawn as a layout cell. The study asks three questions. Does the stage hold the pin at a fixed voltage from 10 to 200 nA at every corner? Does its loop keep 60 degrees of phase margin with 0 to 0.5 pF on the pin? How fast does the stage pass a step in the input current to the bank? The plan gives the pin's settling its own 0.3 us line in the budget (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks), and the sizing study asks for at least 0.3 V on the pin at 200 nA, 1.08 V and ss -40 C (Sizing study, section Conditions).

The cell is not a signed-off cell. The input and bias currents come from ideal sources that stand in for the outside world and the bias cell, and each deck runs one corner.

## Design

The common-gate device passes the pin current into D, the reference drain of the bank, which the bank's gate buffer holds at about 0.6 V. The amplifier senses the pin and drives the common-gate device's gate on VG, so the pin stays at the voltage at which the amplifier sinks its load current. A PMOS mirror takes the 5 nA that the bias cell draws out of BIAS and gives two outputs. Two units feed 2.5 nA into VG as the amplifier's load, and one unit sources 1.25 nA out of TRICKLE into the gate buffer's bias node. A MIM capacitor from VG to VSS sets the loop's dominant pole. It stays outside the cell and is drawn beside it.

All mirror devices are units of the same size, so that the trickle tracks the bias current at every corner. The amplifier's load is half the bias current. A larger load raises the amplifier's transconductance and with it the loop's crossover, and at 2.26 times the bias current the margin at 10 nA with 0.5 pF would fall below 60 degrees.

The cell uses kit devices only. Every device has one gate, and every PMOS body is on VDD and every NMOS body on VSS.

| Device | Kit device | W | L | Drain | Gate | Source | Body |
|---|---|---|---|---|---|---|---|
| xbias0 to xbias3 | sg13_lv_pmos | 0.5 um | 10 um | BIAS | BIAS | VDD | VDD |
| xload0, xload1 | sg13_lv_pmos | 0.5 um | 10 um | VG | BIAS | VDD | VDD |
| xtrickle | sg13_lv_pmos | 0.5 um | 10 um | TRICKLE | BIAS | VDD | VDD |
| xamplifier0 | sg13_lv_nmos | 0.15 um | 10 um | VG | IN | amplifier_1 | VSS |
| xamplifier1 | sg13_lv_nmos | 0.15 um | 10 um | amplifier_1 | IN | amplifier_2 | VSS |
| xamplifier2 | sg13_lv_nmos | 0.15 um | 10 um | amplifier_2 | IN | amplifier_3 | VSS |
| xamplifier3 | sg13_lv_nmos | 0.15 um | 10 um | amplifier_3 | IN | VSS | VSS |
| xcommon_gate | sg13_lv_nmos | 0.15 um | 10 um | D | VG | IN | VSS |

The compensation capacitor is `xcomp VG VSS cap_cmim w=16u l=16u`, placed beside the cell.

| Port | Direction | Description |
|---|---|---|
| IN | input | the input pin, source of the common-gate device and gate of the amplifier. The input current flows out of IN. |
| D | output | drain of the common-gate device, tied to the bank's reference drain at about 0.6 V |
| VG | inout | gate of the common-gate device, tied to the compensation capacitor outside the cell |
| BIAS | input | mirror diode, 5 nA drawn out of it by the bias cell |
| TRICKLE | output | trickle current of about 1.25 nA into the gate buffer's bias node |
| VDD | supply | 1.08 to 1.2 V |
| VSS | supply | ground |

## Testbench

pin_dc.sp and loop_ac.sp hold D at 0.6 V with a source, as the gate buffer would. step_tran.sp keeps the real PMOS bank of 11 devices on D, so that it can report the reference current too. The reference is two units of W 2 um, L 10 um in series with its gate on its drain, and each of the ten copies is the same pair with its drain held at 0.6 V. A source in the reference drain senses the reference current, and another between the reference drain and D senses the stage's output current. In every deck TRICKLE feeds an NMOS diode of W 0.6 um, L 8 um on VSS, which stands in for the gate buffer's bias diode. The input current is an ideal sink on the pin, and a capacitor on the pin gives 0 or 0.5 pF.

The loop deck cannot break the loop inside the cell, so it uses two instances. The amplifier half is a full cell with the compensation capacitor on its VG, whose IN is driven by an ideal source from the break. Its common-gate device therefore loads VG as in the closed loop. The pin half is a second cell whose VG is copied from the amplifier half by an ideal source, and whose IN carries the input current, the pin capacitor and its own amplifier gate. A 1 GH inductor from the pin half's IN to the break closes the loop for the operating point, and a 1 F capacitor drives the break with the AC source. The phase margin is 180 degrees plus the phase at the first falling unity crossing of the loop gain. On the previous stage of this study this deck gave 57.9 degrees where a break at the amplifier gate gave 58.2 degrees.

The step deck steps the input current at 2 us in 10 ns. The settling time is the time from 2 us until the current last leaves 5 % of its final value, read on the 5 ns time step.

## Running a deck

You run a deck from a folder that holds the kit's .spiceinit with `set num_threads=1` added, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2, for example `ngspice -b /work/main/benches/instage_study/pin_dc.sp`. Each deck includes instage_cells.lib from its own folder.

| Deck | Set to | Prints |
|---|---|---|
| pin_dc.sp | ff 125 C, 1.08 V | pin_v, cg_vgs_v (gate-source voltage of the common-gate device), vg_v, supply_na (the stage's supply current, bias diode and trickle included), trickle_na and gm_us (transconductance of the common-gate device, from the slope of the sweep), each at 10, 25 and 200 nA as in pin_v_25n |
| loop_ac.sp | fast | for 10, 25 and 200 nA with 0 and 0.5 pF, the input_current and pin_capacitance of the case, then dc_gain_db, crossover_hz, crossing_phase_deg and phase_margin_deg |
| step_tran.sp | slow | for 15 to 35 nA and 100 to 200 nA with 0 and 0.5 pF, step_from_na, step_to_na and pin_capacitance of the case, then stage_settle_us and reference_settle_us |
| measure_check.sp | no kit | one line per check of the settling and phase margin measurements, then "measurement check passed" |

For another corner you change the corner block at the top of the deck, that is the two .lib lines, .temp and the supply parameter.

| Corner | cornerMOSlv.lib | cornerCAP.lib | .temp | supply |
|---|---|---|---|---|
| typ | mos_tt | cap_typ | 27 | 1.2 |
| slow | mos_ss | cap_wcs | 125 | 1.2 |
| fast | mos_ff | cap_bcs | -40 | 1.2 |
| ss -40 C, 1.08 V | mos_ss | cap_typ | -40 | 1.08 |
| ff 125 C, 1.08 V | mos_ff | cap_typ | 125 | 1.08 |

For the spread of the bias current you change the bias_current parameter. This study ran 5 nA and also 2.7 and 11.3 nA, which are 0.54 and 2.26 times the nominal bias. The cap_side parameter sets the side of the compensation capacitor.

A deck that cannot give a figure prints a line that begins with ERROR and exits with status 1. This happens when a measurement falls outside its sweep, when the loop gain has no unity crossing, or when a current is not within 5 % of its final value at the end of the run. measure_check.sp runs the settling and phase margin measurements on waveforms and a loop with known answers, including a current that ends just inside and just outside 5 % on either side, a late overshoot and a late undershoot, a missing waveform and a loop below unity gain. It needs no kit and exits with status 1 if a check fails.

## Results

The study ran pin_dc.sp, loop_ac.sp and step_tran.sp at the five corners with 2.7, 5 and 11.3 nA of bias, and every run ended with status 0. measure_check.sp passes all its checks.

### Pin voltage

With the nominal bias the pin at 200 nA lies within 1.8 mV of the pin at 10 nA at every corner except ff 125 C, 1.08 V, where it lies 5.8 mV lower. At ss -40 C, 1.08 V the pin stands at 0.322 V at 200 nA, 22 mV above the sizing study's 0.3 V. The stage's supply current is 8.7 to 8.9 nA and the trickle 1.26 to 1.32 nA whatever the input.

| Corner | Pin at 10 nA | Pin at 25 nA | Pin at 200 nA | Gate-source voltage of the common-gate device at 10 nA | VG at 200 nA | Trickle | gm of the common-gate device at 10, 25 and 200 nA |
|---|---|---|---|---|---|---|---|
| typ | 0.206 V | 0.206 V | 0.205 V | 0.231 V | 0.695 V | 1.26 nA | 0.19, 0.38 and 1.34 uS |
| slow | 0.201 V | 0.200 V | 0.199 V | 0.227 V | 0.766 V | 1.30 nA | 0.15, 0.29 and 1.00 uS |
| fast | 0.182 V | 0.182 V | 0.182 V | 0.203 V | 0.596 V | 1.26 nA | 0.24, 0.47 and 1.64 uS |
| ss -40 C, 1.08 V | 0.323 V | 0.323 V | 0.322 V | 0.361 V | 0.906 V | 1.26 nA | 0.23, 0.45 and 1.54 uS |
| ff 125 C, 1.08 V | 0.063 V | 0.060 V | 0.057 V | 0.063 V | 0.449 V | 1.32 nA | 0.15, 0.30 and 1.05 uS |

The bias current moves the pin, as the amplifier's gate voltage follows its current. The trickle scales with the bias, from 0.68 to 0.75 nA at 2.7 nA of bias and 2.84 to 2.90 nA at 11.3 nA. The supply current is 4.7 to 4.9 nA and 19.7 to 20.0 nA.

| Corner | Pin at 10, 25 and 200 nA, 2.7 nA bias | Pin at 10, 25 and 200 nA, 11.3 nA bias |
|---|---|---|
| typ | 0.178, 0.178 and 0.177 V | 0.251, 0.251 and 0.250 V |
| slow | 0.165, 0.165 and 0.163 V | 0.259, 0.259 and 0.257 V |
| fast | 0.160, 0.159 and 0.159 V | 0.219, 0.219 and 0.218 V |
| ss -40 C, 1.08 V | 0.300, 0.300 and 0.299 V | 0.360, 0.360 and 0.360 V |
| ff 125 C, 1.08 V | 0.032, 0.026 and 0.023 V | 0.117, 0.116 and 0.114 V |

At ss -40 C with 11.3 nA of bias VG reaches 0.949 V at 200 nA, which leaves the load devices 0.131 V below the 1.08 V supply, and the loop keeps 42.5 dB of gain there.

### Loop phase margin

With the nominal bias every case keeps 71.7 degrees or more. The loop gain at low frequency is 39.5 to 46.2 dB, except at ff 125 C, where it is 17.9 dB at 10 nA, 31.9 dB at 25 nA and 36.3 dB at 200 nA. The crossover lies between 12.2 and 25.0 kHz.

| Corner | 10 nA, 0 pF | 25 nA, 0 pF | 200 nA, 0 pF | 10 nA, 0.5 pF | 25 nA, 0.5 pF | 200 nA, 0.5 pF |
|---|---|---|---|---|---|---|
| typ | 87.1 | 87.3 | 87.3 | 73.8 | 79.9 | 85.2 |
| slow | 87.7 | 87.9 | 87.9 | 75.6 | 81.2 | 86.0 |
| fast | 86.3 | 86.6 | 86.7 | 71.7 | 78.3 | 84.4 |
| ss -40 C, 1.08 V | 86.8 | 87.0 | 87.2 | 73.2 | 79.4 | 85.0 |
| ff 125 C, 1.08 V | 94.2 | 88.6 | 88.0 | 81.9 | 81.5 | 85.9 |

The margin falls as the bias current rises, and every case keeps 60 degrees at both ends of the spread. With 2.7 nA of bias every case keeps 77.6 degrees or more, with a gain at low frequency of 12.1, 26.0 and 33.1 dB at ff 125 C and 10, 25 and 200 nA and 36.1 to 43.2 dB elsewhere. With 11.3 nA of bias the cases at 10 nA with 0.5 pF are the lowest, and every other case keeps 71.6 degrees or more.

| Corner | 10 nA, 0.5 pF, 2.7 nA bias | 10 nA, 0.5 pF, 11.3 nA bias | 25 nA, 0.5 pF, 11.3 nA bias | 200 nA, 11.3 nA bias |
|---|---|---|---|---|
| typ | 79.2 | 64.4 | 73.7 | 86.8 (0 pF), 83.0 (0.5 pF) |
| slow | 80.5 | 66.9 | 75.6 | 87.6 (0 pF), 84.4 (0.5 pF) |
| fast | 77.6 | 61.8 | 71.6 | 86.1 (0 pF), 81.9 (0.5 pF) |
| ss -40 C, 1.08 V | 78.6 | 64.0 | 73.3 | 86.9 (0 pF), 83.2 (0.5 pF) |
| ff 125 C, 1.08 V | 94.2 | 68.2 | 74.6 | 87.2 (0 pF), 83.6 (0.5 pF) |

### Step response

The table gives the time to 5 % of the stage's output current and of the reference current, in us, with the nominal bias. With no pin capacitance the stage passes the 15 to 35 nA step in 0.21 to 0.30 us.

| Corner | 15 to 35 nA, 0 pF | 15 to 35 nA, 0.5 pF | 100 to 200 nA, 0 pF | 100 to 200 nA, 0.5 pF |
|---|---|---|---|---|
| typ | 0.23 and 13.38 | 2.36 and 12.04 | 0.05 and 5.34 | 0.90 and 5.38 |
| slow | 0.29 and 15.32 | 3.09 and 14.12 | 0.06 and 6.08 | 1.17 and 6.24 |
| fast | 0.21 and 12.17 | 5.69 and 10.74 | 0.04 and 4.86 | 0.74 and 4.81 |
| ss -40 C, 1.08 V | 0.21 and 11.47 | 2.04 and 10.33 | 0.04 and 4.56 | 0.79 and 4.64 |
| ff 125 C, 1.08 V | 0.30 and 16.47 | 2.97 and 14.71 | 0.07 and 6.57 | 1.12 and 6.59 |

With 2.7 nA of bias the stage's output current takes 0.16 to 0.25 us from 15 to 35 nA with 0 pF and 2.06 to 3.28 us with 0.5 pF. With 11.3 nA of bias it takes 0.26 to 0.36 us and 6.97 to 10.95 us. From 100 to 200 nA with 0.5 pF it takes 0.71 to 1.19 us at both ends of the spread. The reference current takes 11.44 to 16.55 us from 15 to 35 nA with 0 pF at the three bias currents, which is the time of the bank's own diode-connected gate line.

## Limits of the study

The study covers the schematic only, without mismatch, layout parasitics or start-up from a supply ramp. The pin voltage follows the NMOS threshold. It is 0.057 to 0.063 V at ff 125 C, 1.08 V with the nominal bias and 0.023 to 0.032 V with 0.54 times the bias, where the loop keeps only 12.1 dB of gain at 10 nA, the pin falls by 9.9 mV from 10 to 200 nA, and whatever drives the pin has little headroom. With 0.54 times the bias the pin at ss -40 C, 1.08 V and 200 nA stands at 0.299 V. The 15 to 35 nA step with 0.5 pF takes 2.04 to 5.69 us against the plan's 0.3 us line, because the common-gate device gives only 0.29 to 0.47 uS at 25 nA where three time constants in 0.3 us with 0.5 pF need about 5 uS.

## Outcome

The input stage of this study was drawn as the library cell input_stage, which passed DRC, LVS and extraction in the buffered 10-copy banks at commit 34e283c. The third round of Design review of the tree plan set the class AB gate buffer and the regulated input stage aside, and the cells left the library. You rebuild them and their bank step bench from that commit with `make` and `make bank-step`. The drawn banks' figures stand in the Design review table, rows 23 to 25.
