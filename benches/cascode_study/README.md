# Cascode study

These decks are a schematic-level study of the cascode option for drain voltage matching in the 10-copy mirror banks. The study asks whether a low-voltage cascode on every copy and on the reference, with its bias made inside the cell, brings the systematic copy error within the plan's 0.3 nA at 25 nA and every copy's drain within 50 mV of the reference's (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks). It also asks what the cascode does at 10 and 200 nA, with the copies at 0.85 V and over the spread of the bias current.

The cells are not signed-off cells. The input and bias currents come from ideal sources that stand in for the input stage and the bias cell, and each deck runs one corner.

## Cells

cascode_banks.lib holds two cells. Their main devices are those of mirror_p10 and mirror_n10 (Multi-copy current mirror, section Design). Each copy and the reference have one cascode device, and the cascode gates take their voltage from a long diode that the BIAS current runs through.

| Cell | Main device of the reference and of each copy | Cascode of the reference and of each copy | Cascode bias diode |
|---|---|---|---|
| cascode_p10 | sg13_lv_pmos, 2 units of W 2 um, L 10 um in series | sg13_lv_pmos, W 2 um, L 2 um | 24 units of W 2 um, L 2 um in series |
| cascode_n10 | sg13_lv_nmos, 8 units of W 0.8 um, L 8.75 um in series | sg13_lv_nmos, W 0.8 um, L 2 um | 24 units of W 0.8 um, L 2 um in series |

| Port | Description |
|---|---|
| IN | input current, the reference cascode's drain and the gates of all 11 main devices |
| OUT1 to OUT10 | copy outputs, each at the drain of its copy's cascode |
| BIAS | cascode bias current into the diode, and the gates of all 11 cascodes |
| VDD (cascode_p10) or VSS (cascode_n10) | supply rail and bulk of every device |

The decks read the main drains at the internal nodes drain0 (reference) and drain1 to drain10 (copies).

## Running a deck

You run a deck from a folder that holds the kit's .spiceinit with `set num_threads=1` added, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2, for example `ngspice -b /work/main/benches/cascode_study/errors_0v6.sp`. Each deck includes cascode_banks.lib from its own folder and holds one PMOS and one NMOS bank.

| Deck | Input current | Cascode bias current | Copies held at | Set to |
|---|---|---|---|---|
| errors_0v6.sp | 25 nA | 25 nA | 0.6 V | typ |
| errors_at_in.sp | 25 nA | 25 nA | their bank's IN voltage | typ |
| errors_0v85.sp | 25 nA | 25 nA | 0.85 V | typ |
| errors_10na.sp | 10 nA | 25 nA | 0.6 V | typ |
| errors_200na.sp | 200 nA | 25 nA | 0.6 V | typ |
| bias_low.sp | 25 nA | 13.5 nA | 0.6 V | typ |
| bias_high.sp | 25 nA | 56.5 nA | 0.6 V | typ |
| in_pin_200na.sp | 200 nA | 25 nA | 0.6 V | ss -40 C, 1.08 V |

The bias currents of bias_low.sp and bias_high.sp are 0.54 and 2.26 times 25 nA, the spread of the self-biased reference over the crossings (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks). In errors_at_in.sp every cascode sees the reference cascode's drain voltage, so the drain offset is zero and what remains of the copy error is not a drain voltage effect.

For another corner, you change three lines of the deck.

| Condition | .lib section | .temp | supply parameter |
|---|---|---|---|
| typ | mos_tt | 27 | 1.2 |
| slow | mos_ss | 125 | 1.2 |
| fast | mos_ff | -40 | 1.2 |
| ss -40 C, 1.08 V | mos_ss | -40 | 1.08 |
| ff 125 C, 1.08 V | mos_ff | 125 | 1.08 |

Every deck except in_pin_200na.sp prints these figures, each as name = value.

| Figure | Meaning |
|---|---|
| p_copy1_na to p_copy10_na, n_copy1_na to n_copy10_na | copy current minus input current, nA |
| p_drain0_v, n_drain0_v | the reference main device's drain, V |
| p_drain1_mv to p_drain10_mv, n_drain1_mv to n_drain10_mv | the copy's main drain minus the reference's, mV |
| p_in_v, n_in_v | IN, V |
| p_bias_v, n_bias_v | BIAS, V |
| p_gate_na, n_gate_na | sum of the gate currents of the 11 main devices, nA. The reference stack carries the input current less this sum |

in_pin_200na.sp prints p_in_v, p_drain0_v, p_main_v (VDD minus the reference main drain), p_cascode_v (the reference cascode's source-drain voltage) and p_bias_v, and for the NMOS bank n_in_v, n_drain0_v, n_cascode_v and n_bias_v.

A run that finds no operating point stops with exit code 1 and prints no figure. ngspice would otherwise fall back on a transient operating point whose end need not be settled, so every deck turns that step off with `optran` and sets strict_errorhandling. A run in which a figure cannot be measured, for example because a device or node of the library was renamed, prints `ERROR: a figure was not measured and the run is void` and stops with exit code 1 before it prints any figure. Some runs reach their operating point by gmin stepping and note that on stderr. That point is a true DC solution.

## Results

The study ran every deck at typ, slow, fast, ss -40 C at 1.08 V and ff 125 C at 1.08 V, one run at a time on one core. In every run the ten copies of a bank printed the same error and drain offset to within 0.0001 nA and 0.0001 mV, so the tables give copy 1. Gate currents are given as positive values, and they make the copies read low.

### Copies at 0.6 V, 25 nA (errors_0v6.sp)

| Condition | PMOS copy error, nA | PMOS drain offset, mV | PMOS gate current, nA | NMOS copy error, nA | NMOS drain offset, mV | NMOS gate current, nA |
|---|---|---|---|---|---|---|
| typ | -0.119 | -0.2 | 0.124 | +0.042 | +7.0 | 0.240 |
| slow | -0.008 | -0.3 | 0.056 | +0.204 | +9.4 | 0.116 |
| fast | -0.172 | -0.2 | 0.178 | -0.169 | +5.7 | 0.443 |
| ss -40 C, 1.08 V | -0.058 | 0.0 | 0.060 | +0.132 | +4.3 | 0.076 |
| ff 125 C, 1.08 V | -0.231 | -1.1 | 0.297 | -0.422 | +15.9 | 0.965 |

| Condition | PMOS drain0, V | PMOS IN, V | PMOS BIAS, V | NMOS drain0, V | NMOS IN, V | NMOS BIAS, V |
|---|---|---|---|---|---|---|
| typ | 1.074 | 0.812 | 0.755 | 0.124 | 0.310 | 0.315 |
| slow | 1.045 | 0.829 | 0.761 | 0.159 | 0.305 | 0.310 |
| fast | 1.095 | 0.831 | 0.781 | 0.100 | 0.297 | 0.301 |
| ss -40 C, 1.08 V | 0.974 | 0.613 | 0.563 | 0.103 | 0.377 | 0.397 |
| ff 125 C, 1.08 V | 0.929 | 0.810 | 0.744 | 0.152 | 0.222 | 0.213 |

### Copies at their IN voltage, 25 nA (errors_at_in.sp)

Every drain offset reads 0.0 mV.

| Condition | PMOS copy error, nA | PMOS gate current, nA | NMOS copy error, nA | NMOS gate current, nA |
|---|---|---|---|---|
| typ | -0.122 | 0.124 | -0.245 | 0.242 |
| slow | -0.055 | 0.056 | -0.120 | 0.117 |
| fast | -0.176 | 0.178 | -0.450 | 0.447 |
| ss -40 C, 1.08 V | -0.059 | 0.060 | -0.079 | 0.076 |
| ff 125 C, 1.08 V | -0.296 | 0.297 | -0.984 | 0.982 |

### Copies at 0.85 V, 25 nA (errors_0v85.sp)

| Condition | PMOS copy error, nA | PMOS drain offset, mV | PMOS gate current, nA | NMOS copy error, nA | NMOS drain offset, mV | NMOS gate current, nA |
|---|---|---|---|---|---|---|
| typ | -0.123 | +0.1 | 0.124 | +0.195 | +11.4 | 0.239 |
| slow | -0.059 | +0.1 | 0.056 | +0.375 | +15.3 | 0.116 |
| fast | -0.177 | 0.0 | 0.178 | -0.027 | +9.1 | 0.441 |
| ss -40 C, 1.08 V | -0.066 | +0.5 | 0.060 | +0.287 | +8.0 | 0.075 |
| ff 125 C, 1.08 V | -0.348 | +2.5 | 0.298 | -0.272 | +21.2 | 0.960 |

### Copies at 0.6 V, 10 nA (errors_10na.sp)

| Condition | PMOS copy error, nA | PMOS drain offset, mV | PMOS gate current, nA | NMOS copy error, nA | NMOS drain offset, mV | NMOS gate current, nA |
|---|---|---|---|---|---|---|
| typ | -0.056 | -0.2 | 0.058 | -0.061 | +9.2 | 0.093 |
| slow | +0.031 | -0.8 | 0.025 | +0.040 | +22.6 | 0.040 |
| fast | -0.089 | -0.2 | 0.091 | -0.157 | +7.0 | 0.182 |
| ss -40 C, 1.08 V | -0.027 | 0.0 | 0.029 | -0.014 | +5.7 | 0.033 |
| ff 125 C, 1.08 V | -0.051 | -12.9 | 0.135 | +0.078 | +63.1 | 0.332 |

At ff 125 C and 10 nA the NMOS IN, which is the main gate, sits at 0.148 V, above the plan's 0.1 V for the NMOS gate.

### Copies at 0.6 V, 200 nA (errors_200na.sp)

| Condition | PMOS copy error, nA | PMOS drain offset, mV | PMOS gate current, nA | NMOS copy error, nA | NMOS drain offset, mV | NMOS gate current, nA |
|---|---|---|---|---|---|---|
| typ | -4.006 | +0.1 | 3.612 | -31.309 | -2.5 | 25.592 |
| slow | -2.680 | +0.2 | 2.206 | -39.233 | -5.3 | 30.478 |
| fast | -4.859 | +0.1 | 4.614 | -28.089 | -0.8 | 25.735 |
| ss -40 C, 1.08 V | -2.488 | +0.4 | 1.180 | -12.908 | -2.5 | 4.939 |
| ff 125 C, 1.08 V | -10.893 | +0.2 | 10.384 | -70.359 | -1.0 | 69.153 |

### IN pins at 200 nA (in_pin_200na.sp)

| Condition | PMOS IN, V | PMOS main, V | PMOS cascode, V | PMOS BIAS, V | NMOS IN, V | NMOS drain0, V | NMOS cascode, V | NMOS BIAS, V |
|---|---|---|---|---|---|---|---|---|
| typ | 0.482 | 0.057 | 0.661 | 0.755 | 0.799 | 0.071 | 0.728 | 0.315 |
| slow | 0.425 | 0.067 | 0.709 | 0.761 | 0.956 | 0.096 | 0.860 | 0.310 |
| fast | 0.544 | 0.049 | 0.607 | 0.781 | 0.675 | 0.057 | 0.618 | 0.301 |
| ss -40 C, 1.08 V | 0.323 | 0.049 | 0.707 | 0.563 | 0.832 | 0.057 | 0.775 | 0.397 |
| ff 125 C, 1.08 V | 0.438 | 0.067 | 0.575 | 0.744 | 0.661 | 0.100 | 0.561 | 0.213 |

### Cascode bias at 13.5 nA, 25 nA (bias_low.sp)

| Condition | PMOS copy error, nA | PMOS drain offset, mV | PMOS gate current, nA | NMOS copy error, nA | NMOS drain offset, mV | NMOS gate current, nA | NMOS drain0, V |
|---|---|---|---|---|---|---|---|
| typ | -0.122 | -0.2 | 0.135 | +0.332 | +6.1 | 0.281 | 0.094 |
| slow | -0.008 | -0.2 | 0.062 | +0.513 | +7.9 | 0.140 | 0.122 |
| fast | -0.175 | -0.2 | 0.193 | +0.106 | +5.1 | 0.513 | 0.076 |
| ss -40 C, 1.08 V | -0.063 | 0.0 | 0.065 | +0.379 | +3.8 | 0.087 | 0.079 |
| ff 125 C, 1.08 V | -0.257 | -0.4 | 0.326 | -0.307 | +10.7 | 1.134 | 0.119 |

### Cascode bias at 56.5 nA, 25 nA (bias_high.sp)

| Condition | PMOS copy error, nA | PMOS drain offset, mV | PMOS gate current, nA | NMOS copy error, nA | NMOS drain offset, mV | NMOS gate current, nA | NMOS drain0, V |
|---|---|---|---|---|---|---|---|
| typ | -0.118 | -0.3 | 0.120 | -0.159 | +7.9 | 0.221 | 0.173 |
| slow | -0.009 | -0.6 | 0.054 | -0.002 | +14.0 | 0.106 | 0.220 |
| fast | -0.171 | -0.3 | 0.174 | -0.357 | +6.4 | 0.412 | 0.140 |
| ss -40 C, 1.08 V | -0.058 | 0.0 | 0.059 | -0.031 | +4.9 | 0.070 | 0.144 |
| ff 125 C, 1.08 V | -0.220 | -8.4 | 0.285 | -0.499 | +39.0 | 0.886 | 0.193 |

## Conclusion

The cascodes hold the drains. At 25 nA with a 25 nA bias, every copy's main drain sits within 15.9 mV of the reference's with the copies at 0.6 V and within 21.2 mV at 0.85 V, against the plan's 50 mV, and the PMOS offsets stay within 2.5 mV. The NMOS offset grows to 39.0 mV with the bias at 56.5 nA and to 63.1 mV at 10 nA at ff 125 C, where it misses the 50 mV.

The banks still miss the 0.3 nA budget. With the copies at 0.6 V the NMOS bank reads -0.422 nA at ff 125 C. At 0.85 V it reads +0.375 nA at slow, and the PMOS bank reads -0.348 nA at ff 125 C. Over the bias spread the NMOS bank reads up to +0.513 nA (13.5 nA, slow) and -0.499 nA (56.5 nA, ff 125 C).

The first cause is the gate current of the main devices. At 25 nA with the copies at IN, the kit's models give the gates of the 11 main devices 0.056 to 0.297 nA in the PMOS bank and 0.076 to 0.982 nA in the NMOS bank, and the NMOS gates take up to 1.134 nA with the bias at 13.5 nA. The input current supplies it before the diode-connected reference sees it, so every copy mirrors a reference current that is short by that much. With the drains matched exactly (errors_at_in.sp), the copy error equals minus the gate current to within 0.004 nA at every condition, and the NMOS bank misses the budget on the gate current alone at fast (-0.450 nA) and at ff 125 C (-0.984 nA). No cascode can return this current, because it leaves the input before the reference stack.

The second cause is the NMOS bank's low main drain. The reference's main drain sits only 0.100 to 0.159 V above VSS, so the few millivolts that the short cascodes leave still move the copies by tenths of a nanoampere. At slow, moving the copies from IN to 0.6 V adds +0.325 nA through a drain offset of +9.4 mV. With the bias at 13.5 nA the main drain falls to 0.122 V and the same bank reads +0.513 nA. At 0.6 V the two causes partly cancel in the NMOS bank, which is why its ff 125 C error is -0.422 nA there and -0.984 nA with the drains matched.

With the cascode bias fixed at 25 nA, both banks fail at 200 nA. The reference's cascode then takes most of the headroom, and the reference's main device keeps only 49 to 67 mV (PMOS) and 57 to 100 mV (NMOS), too little to stay in saturation. IN moves to 0.323 to 0.544 V in the PMOS bank and to 0.661 to 0.956 V in the NMOS bank, the gate current grows to 1.180 to 10.384 nA and 4.939 to 69.153 nA, and the copies read -2.488 to -10.893 nA and -12.908 to -70.359 nA. The PMOS IN pin keeps 0.323 V at ss -40 C and 1.08 V, just above the 0.3 V of the Sizing study (section Conditions).

The cascode therefore fixes the drain voltage but not the gate current of the diode-connected reference, and in the NMOS bank its small remaining offset still costs tenths of a nanoampere. The plan's gate buffer (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks) holds the reference's drain at the switching point, where the copies sit, and drives the gate line itself. The gate current then comes from the buffer and not from the input, and the main drains sit near the switching point rather than 0.1 to 0.2 V above VSS. The gate buffer is therefore the option that removes both errors. The Bank option study measures it.

## What this study does not cover

This study has no mismatch run, no step response and no layout, so it gives no random error, settling time or area for the cascoded banks. The cascode option is not drawn as a library cell. The plan set it aside for the gate current of the bank's devices at ff 125 C (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks), so it no longer stands in the pending list.
