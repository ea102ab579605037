# Gate buffer study

These decks are a schematic-level study of a class AB gate buffer for the 10-copy mirror banks. The study asks whether a current conveyor can hold the bank's reference drain at the switching point, copy 10 to 200 nA to ten copies without error, keep 60 degrees of phase margin and pass a 15 to 35 nA step within the settling budget, which gives each bank 0.5 us at ss 125 C (Design review table, row 23).

The cells are not signed-off cells. The input current comes from an ideal source, the switching point and the copies' drains from ideal 0.6 V sources, and the 1 nA trickle from an ideal source that stands in for the bias cell. Each deck runs one corner.

## Design

The buffer is a current conveyor. Two complementary source followers join at the reference drain D and hold it at the switching point SW. Two level diodes stacked on SW set the followers' gates one gate-source voltage either side of SW, so both followers carry a small quiescent current when D sits at SW. When the bank's reference current and the input current differ, D moves and one follower takes the difference. Fold mirrors, cascoded at SW, carry each follower's current to a push-pull output, which copies it onto the gate line G with a gain of 5 in pbuf_cv and 8 in nbuf_cv. The gate line moves until the reference current matches the input again.

The buffer draws its bias from the bank itself. A bias copy on the bank's gate line, about 1/30 of a bank unit, and a 1 nA trickle feed the buffer's bias diode, so the quiescent current follows the bank current.

buffer_cells.lib holds the two buffers and the two banks. All cells use kit devices only.

| Cell | Purpose |
|---|---|
| pbuf_cv | gate buffer of a PMOS bank, output gain 5 |
| nbuf_cv | gate buffer of an NMOS bank, output gain 8 |
| pbank | PMOS bank of a reference and ten copies, each two devices of W 2 um, L 10 um in series, and a bias copy of six devices of W 0.2 um, L 10 um in series (1/30 of a unit) |
| nbank | NMOS bank of a reference and ten copies, each eight devices of W 0.8 um, L 8.75 um in series, and a bias copy of 48 devices of W 0.15 um, L 8.75 um in series (1/32 of a unit) |
| punit, nunit, pbias_copy, nbias_section | the series stacks from which the banks are built |

| Port of pbuf_cv and nbuf_cv | Description |
|---|---|
| d | reference drain of the bank, held at SW |
| sw | switching point, which also biases the cascodes |
| g | gate line of the bank |
| bi | bias input, tied to the bank's bias copy and the trickle |
| vdd, vss | supply and ground |

| Port of pbank and nbank | Description |
|---|---|
| d | reference drain, apart from the gate line |
| g | gate line |
| bi | drain of the bias copy |
| o1 to o10 | drains of the ten copies |
| vdd (pbank), vss (nbank) | source rail of the reference and copies |
| bias_vdd (pbank), bias_vss (nbank) | source rail of the bias copy, so that you can sense its current apart |

The sizes are given as total width. A device with several fingers uses the kit's ng parameter.

| Device | pbuf_cv | nbuf_cv |
|---|---|---|
| bias diode on bi | NMOS, W 0.6 um in 2 fingers, L 8 um | PMOS, W 2 um in 2 fingers, L 2 um |
| feed mirror | NMOS, W 0.3 um, L 8 um | PMOS, W 1 um, L 2 um |
| second bias diode | PMOS, W 1 um, L 2 um | NMOS, W 0.3 um, L 8 um |
| upper level source | PMOS, W 1 um, L 2 um | same |
| upper level diode | NMOS, W 0.3 um, L 4 um | same |
| lower level diode | PMOS, W 1 um, L 0.5 um | same |
| lower level sink | NMOS, W 0.3 um, L 8 um | same |
| NMOS follower | W 0.6 um in 2 fingers, L 4 um | same |
| PMOS follower | W 2 um in 2 fingers, L 0.5 um | same |
| top diode and its copy | PMOS, W 1 um, L 0.5 um | same |
| bottom diode and its copy | NMOS, W 0.3 um, L 8 um | same |
| fold cascodes | PMOS W 0.5 um, L 0.3 um and NMOS W 0.3 um, L 0.3 um | same |
| pull diode | NMOS, W 0.3 um, L 8 um | same |
| push diode | PMOS, W 0.5 um, L 0.5 um | same |
| pull device and its cascode | NMOS, W 1.5 um in 5 fingers, L 8 um and L 0.3 um | NMOS, W 2.4 um in 8 fingers, L 8 um and L 0.3 um |
| push device and its cascode | PMOS, W 2.5 um in 5 fingers, L 0.5 um and L 0.3 um | PMOS, W 4 um in 8 fingers, L 0.5 um and L 0.3 um |

## Testbench

Every deck puts the buffer in front of its bank. SW and the ten copies' drains sit at 0.6 V, the input current is an ideal source on D, and the trickle is 1 nA. D carries 5 fF, and the gate line carries 100 fF (PMOS) or 150 fF (NMOS) of wiring besides the bank's gates.

The DC decks run the buffer, the bias copy and the trickle from a source of their own, and the buffer current is the current of that source. The copy error is the copy current minus the input current, and the decks report the copy of largest error among the ten, with its sign.

The loop decks break the loop at the gate line. A 1 GH inductor carries the operating point from the buffer's output to the bank's gate line, and a 1 F capacitor drives the bank's gate line with the AC source. A second bank, with its reference drain and bias copy drain following the real ones, loads the buffer's output as the real bank would. The phase margin is 180 degrees plus the phase at the first falling unity crossing of the loop gain. A loop whose phase at 10 Hz lies more than 45 degrees from zero has the wrong sign, and the deck stops with an error.

The step decks measure as the mirror step testbench does. An operating point at the final input current gives each copy's final current. The input then steps at 1 us in 10 ns, and the settling time is the time from 1 us until the slowest of the ten copies last enters 5 % of its final current. The run lasts 31 us, and the deck stops with an error if any copy is still outside 5 % at the end. As a cross-check of the phase margin, the same deck steps the input from 25 to 26 nA and reports the overshoot of copy 1 against the size of the step.

## Running a deck

You run a deck from a folder that holds the kit's .spiceinit with `set num_threads=1` added, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2, for example `ngspice -b /work/main/benches/buffer_study/pbuf_dc.sp`. Each deck includes buffer_cells.lib from its own folder. A run takes a few seconds.

| Deck | Set to | Prints |
|---|---|---|
| pbuf_dc.sp, nbuf_dc.sp | ff 125 C, 1.08 V | d_sw_mv (D against SW), copy_error_na (worst copy error), buffer_na (buffer current with bias copy and trickle) and gate_v (gate line voltage), each at 10, 25, 100 and 200 nA as in d_sw_mv_10n |
| pbuf_loop.sp, nbuf_loop.sp | slow | for 10, 25 and 200 nA, input_current, then dc_gain_db, crossover_hz and phase_margin_deg |
| pbuf_step.sp, nbuf_step.sp | slow | step_from_na and step_to_na of each step, then settle_us_up, settle_us_down and overshoot_pct |
| measure_check.sp | no kit | one line per check of the measurements, then "measurement check passed" |

ngspice also prints its own measure results, such as crossover_hz, in a wider format. The deck's own line is the one with the figure's name at the start.

For another corner you change the corner block at the top of the deck, that is the .lib line, .temp and the supply parameter. The cells hold no MIM capacitor, so the decks need no cornerCAP.lib section.

| Corner | cornerMOSlv.lib | .temp | supply |
|---|---|---|---|
| typ | mos_tt | 27 | 1.2 |
| slow | mos_ss | 125 | 1.2 |
| fast | mos_ff | -40 | 1.2 |
| ss -40 C, 1.08 V | mos_ss | -40 | 1.08 |
| ff 125 C, 1.08 V | mos_ff | 125 | 1.08 |

For another trickle you change the trickle_current parameter.

A deck that cannot give a figure prints a line that begins with ERROR and exits with status 1. This happens when a copy's current is missing, when the loop gain has no unity crossing or the wrong sign, or when a copy is not within 5 % of its final current at the end of the run. The decks also turn off ngspice's last fallback for the operating point, a transient run whose end need not be settled, so a failed operating point ends the run with status 1. Dynamic gmin stepping stays on, and ngspice notes it at most points. measure_check.sp runs the measurement lines on waveforms and loops with known answers. It checks the worst copy error with unequal values in both orders, a missing copy, the slowest copy in both orders, copies that end just inside and just outside 5 % on either side, the overshoot, the phase margin of a known loop, a loop of the wrong sign and a loop below unity gain. It exits with status 1 if a check fails.

## Results

The study ran the six decks at the five corners with the 1 nA trickle, and measure_check.sp passes all its checks. The figures below come from these runs.

### DC figures

D stays within 23.0 mV of SW everywhere, against the target of 50 mV that the Bank option study lists in its section Results. The worst points are the NMOS bank at ff 125 C and 1.08 V, where D sits 23.0 mV below SW at 10 nA, and at slow, 8.2 mV below. The PMOS bank keeps D at most 6.3 mV from SW.

| Corner | D against SW at 10, 25, 100 and 200 nA | Worst copy error at 10, 25, 100 and 200 nA | Buffer current at 10, 25, 100 and 200 nA | Gate line at 10 nA |
|---|---|---|---|---|
| PMOS, typ | 4.2, 4.0, 3.5, 3.1 mV | -0.006, -0.019, -0.073, -0.145 nA | 19.8, 27.8, 67.0, 117.0 nA | 0.856 V |
| PMOS, slow | 6.3, 6.1, 5.4, 4.9 mV | 0.088, 0.068, 0.019, -0.038 nA | 28.9, 34.9, 67.5, 111.8 nA | 0.884 V |
| PMOS, fast | 3.1, 3.0, 2.7, 2.5 mV | -0.012, -0.029, -0.094, -0.174 nA | 24.1, 36.2, 86.8, 146.7 nA | 0.867 V |
| PMOS, ss -40 C, 1.08 V | 0.6, 0.5, 0.1, -0.1 mV | -0.006, -0.012, -0.034, -0.045 nA | 13.7, 18.7, 46.0, 82.8 nA | 0.650 V |
| PMOS, ff 125 C, 1.08 V | 4.6, 4.4, 3.9, 3.6 mV | 0.502, 0.364, 0.105, -0.144 nA | 144.5, 152.8, 190.2, 237.8 nA | 0.862 V |
| NMOS, typ | -0.9, -0.4, 0.1, 0.2 mV | 0.091, 0.046, -0.117, -0.300 nA | 24.3, 33.3, 71.7, 117.9 nA | 0.251 V |
| NMOS, slow | -8.2, -5.8, -1.8, -0.6 mV | 0.155, 0.087, -0.093, -0.256 nA | 32.8, 40.1, 75.3, 120.1 nA | 0.226 V |
| NMOS, fast | -0.6, -0.3, 0.1, 0.2 mV | 0.087, 0.033, -0.205, -0.453 nA | 29.2, 40.9, 85.4, 135.8 nA | 0.250 V |
| NMOS, ss -40 C, 1.08 V | -1.7, -1.7, -1.7, -1.8 mV | 0.001, -0.004, -0.029, -0.076 nA | 15.9, 20.4, 43.2, 73.2 nA | 0.328 V |
| NMOS, ff 125 C, 1.08 V | -23.0, -20.0, -12.4, -7.2 mV | 0.959, 0.572, -0.586, -2.153 nA | 134.0, 144.8, 187.8, 237.1 nA | 0.152 V |

At 25 nA the copy error stays within 0.087 nA except at ff 125 C and 1.08 V, where it is 0.364 nA (PMOS) and 0.572 nA (NMOS). At 100 nA the buffer draws at most 86.8 nA except at ff 125 C and 1.08 V, where it draws 190.2 nA (PMOS) and 187.8 nA (NMOS). At that corner the buffer draws 134 to 145 nA even at 10 nA. The NMOS gate line falls to 0.152 V at 10 nA at ff 125 C and 1.08 V, which is the lowest voltage the push-pull output must reach.

### Loop phase margin

The table gives the phase margin in degrees.

| Corner | PMOS, 10 nA | PMOS, 25 nA | PMOS, 200 nA | NMOS, 10 nA | NMOS, 25 nA | NMOS, 200 nA |
|---|---|---|---|---|---|---|
| typ | 66.1 | 62.1 | 61.9 | 63.9 | 59.7 | 57.9 |
| slow | 70.5 | 64.1 | 59.0 | 68.1 | 62.7 | 58.0 |
| fast | 69.9 | 67.0 | 65.2 | 67.1 | 63.1 | 58.9 |
| ss -40 C, 1.08 V | 65.3 | 61.3 | 62.9 | 60.7 | 56.1 | 55.8 |
| ff 125 C, 1.08 V | 81.8 | 77.6 | 67.7 | 81.6 | 76.0 | 66.9 |

The loop gain at 10 Hz is 36.1 to 69.0 dB for the PMOS bank and 24.5 to 67.1 dB for the NMOS bank, with the lowest values at ff 125 C and 1.08 V. The crossover lies between 72 and 404 kHz (PMOS) and between 51 and 333 kHz (NMOS).

### Step response

The table gives the time until the slowest copy stays within 5 % of its final current, in us, and the overshoot of the 25 to 26 nA step.

| Corner | PMOS, 15 to 35 nA | PMOS, 35 to 15 nA | NMOS, 15 to 35 nA | NMOS, 35 to 15 nA | Overshoot, PMOS | Overshoot, NMOS |
|---|---|---|---|---|---|---|
| typ | 2.07 | 3.09 | 2.88 | 3.26 | 4.8 % | 7.0 % |
| slow | 2.38 | 3.59 | 3.70 | 4.38 | 3.3 % | 4.5 % |
| fast | 1.83 | 2.84 | 2.40 | 2.81 | 0.8 % | 4.1 % |
| ss -40 C, 1.08 V | 2.15 | 3.23 | 2.82 | 3.15 | 5.7 % | 10.0 % |
| ff 125 C, 1.08 V | 2.71 | 4.24 | 3.86 | 5.91 | none | none |

The overshoot agrees with the phase margin at 25 nA. It rises as the margin falls, from none at 76.0 to 77.6 degrees to 10.0 % at 56.1 degrees.

## What fails

The settling misses its budget at every corner. At slow the PMOS bank takes 2.38 and 3.59 us and the NMOS bank 3.70 and 4.38 us against 0.5 us, so the buffer is 4.8 to 8.8 times too slow there. Over all corners the times run from 1.83 to 5.91 us, the slowest being the NMOS step down at ff 125 C and 1.08 V.

The phase margin falls short of 60 degrees at seven points, all at 25 or 200 nA. The PMOS bank keeps 59.0 degrees at slow and 200 nA. The NMOS bank keeps 59.7 and 57.9 degrees at typ, 58.0 at slow, 58.9 at fast, and 56.1 and 55.8 at ss -40 C and 1.08 V, which is 4.2 degrees short at worst.

The copy error at 25 nA exceeds the target of 0.3 nA that the Bank option study lists in its section Results, at ff 125 C and 1.08 V only, by 0.064 nA for the PMOS bank and by 0.272 nA for the NMOS bank. The NMOS bank's error there grows to 0.959 nA at 10 nA and -2.153 nA at 200 nA.

D against SW meets its 50 mV everywhere.

## Not covered

The study ran the trickle at 1 nA only, so the spread of the bias trickle is not covered. It does not cover mismatch, the input stage in front of the bank, start-up from a supply ramp, or layout and its parasitic capacitance. The switching point, the copies' drains and the input current come from ideal sources.
