# Multi-copy current mirror

## Design

A mirror cell holds one reference device and N copies of it, with N from 1 to 10. mirror_pN is a PMOS bank that sources its copies from VDD, and mirror_nN is an NMOS bank that sinks them into VSS. Every copy is its own device with its own output pin, so LVS sees each copy apart and a fault on one copy cannot hide behind another.

The devices are long and narrow, as the sizing study sets them (Sizing study, section Size table). Each device is a chain of series units, split into two halves that sit point-symmetrically about the centre of the array, so the centroid of every device lies at the centre. Units of one half abut on their uncontacted inner diffusion, and the two halves are joined in metal. Neighbouring halves share a contacted diffusion where their nets match. Narrow dummy columns close each unit row, one Metal1 plate on each side ties the dummy columns of all rows to the ring, dummy rows with their own shorted poly lie above and below, and a closed tap ring surrounds the array. The ring is four bars of the kit's ntap1 PCell in the NWell for PMOS and of its ptap1 PCell for NMOS, tied to the cell's supply pin. The copy tracks run over the devices on Metal2 and Metal3.

| Cell | Device | Unit | Units a device | W/L | Gate area a device |
|---|---|---|---|---|---|
| mirror_p1 to mirror_p10 | sg13_lv_pmos | W 2 um, L 10 um | 2 in series | 0.1 | 40 um2 |
| mirror_n1 to mirror_n10 | sg13_lv_nmos | W 0.8 um, L 8.75 um | 8 in series | 0.0114 | 56 um2 |

The unit transistors are drawn from the kit's layers rather than its PCells, because a PCell contacts every diffusion and so cannot draw series units that share an uncontacted inner node. The guard ring uses the kit's PCells, and the layout step stops with an error when they are not loaded.

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | current | reference drain and common gate line. The input current leaves mirror_pN here and enters mirror_nN here |
| G | voltage | common gate line on a pin of its own, only in a bank whose record sets gate_line, where IN is the reference's drain alone |
| OUT1 to OUTN | current | drain of copy 1 to N, each an independent copy of the input current |
| VDD | supply | source and NWell of mirror_pN, and its ntap ring |
| VSS | supply | source and substrate of mirror_nN, and its ptap ring |

A PMOS cell has no VSS pin and an NMOS cell has no VDD pin. The twenty library cells have no G pin. A bank record in currentmode/records.py with gate_line=True brings the line out on G, for a bank whose line a follower drives, and the JSON records file does not take that option. IN and the outputs are labelled on Metal3 at the top edge of the cell, and the supply on Metal1 on the bottom bar of the ring.

## Generating a mirror

You build all 20 cells with `make`. It writes build/spice/CELL.spice with the hdl21 generator and build/gds/CELL.gds with the klayout.db generator, and both read the same record from currentmode/records.py. The schematic writes every series chain as repeated instances with their own inner nodes.

To build one size only, name the cell.

```
.venv/bin/python -m currentmode.schematic --out build/spice --cell mirror_p7
klayout -zz -r currentmode/layout/__main__.py -rd out=build/gds -rd cell=mirror_p7
```

To build a size that the library does not list, write the records as a JSON list and pass the file to both generators. The unit fields at the top level (unit_width_um, unit_length_um, parallel and series) size every device, and the objects reference, copy and feed change them for one kind. A feed gives the last copy its own size.

```
[{"name": "mirror_n3_big_reference", "polarity": "n", "copies": 3,
  "unit_width_um": 1.2, "unit_length_um": 9.0, "series": 6,
  "reference": {"parallel": 2, "series": 6}}]
```

```
.venv/bin/python -m currentmode.schematic --out build/spice --records my_mirrors.json
klayout -zz -r currentmode/layout/__main__.py -rd out=build/gds -rd records=my_mirrors.json
```

Both generators check every record before they write anything. A record that breaks a rule stops the build with a message that names the record, the device kind and the rule, and no file is written for it. The rules are 1 to 10 copies, a unit width of at least 0.15 um, a unit length of 0.13 to 10 um on the 5 nm grid, at least one unit in series and in parallel, an even number of units a device, one unit size for the whole bank, and a kit that is on this machine.

## Sign-off figures

The figures below come from `signoff run signoff/primitives.toml` at commit 80502b2, on the extracted netlists, with 40 mismatch samples at each corner for the copy rows. mirror_mc holds all twenty mirrors in one deck, each with its reference at 25 nA and every copy held at 0.6 V, and prints each copy's current minus the reference current. The specification's rows p_copy1 to p_copy10 and n_copy1 to n_copy10 judge mirror_p10 and mirror_n10. The project's rows pN_copyK and nN_copyK in signoff/mirror_copies.toml hold copy K of the bank of N copies to the same limits, so every one of the 110 copies is judged. mirror_tr measures the plain mirror_p10 and mirror_n10 for the stretch rows.

| Row | typ | slow | fast | Specification's limit | Status |
|---|---|---|---|---|---|
| p_copy1 to p_copy10, largest mean and 3 sigma | 0.85 nA | 0.75 nA | 1.03 nA | -3 to 3 nA | met |
| n_copy1 to n_copy10, largest mean and 3 sigma | 1.23 nA | 1.08 nA | 1.33 nA | -3 to 3 nA | met |
| pN_copyK of mirror_p1 to mirror_p9, largest mean and 3 sigma | 0.89 nA | 0.76 nA | 1.08 nA | -3 to 3 nA (project rows) | met |
| nN_copyK of mirror_n1 to mirror_n9, largest mean and 3 sigma | 1.31 nA | 1.13 nA | 1.51 nA | -3 to 3 nA (project rows) | met |
| p_settling, slowest copy of mirror_p10 to 5 % after 15 to 35 nA | 13.30 us | 15.50 us | 11.94 us | 5 us (stretch) | missed |
| n_settling, slowest copy of mirror_n10 to 5 % after 15 to 35 nA | 25.91 us | 33.69 us | 21.79 us | 5 us (stretch) | missed |

Every copy meets its row with more than half the margin left. The worst copy of all is copy 1 of mirror_n2 at fast. The NMOS reference sits at 0.29 to 0.31 V at 25 nA at the locked corners, so a copy at 0.6 V carries more than the reference, 0.30 nA at slow without mismatch (section Steps, pin and gate line). That is the plan's whole systematic budget of 0.3 nA, and the tree's NMOS banks lift their reference's drain with a follower for that reason.

A plain diode bank charges its whole gate line, 2.4 pF in mirror_p10 and 3.9 pF in mirror_n10 at slow, from the reference alone, so it misses the stretch rows by a factor of 2.4 to 6.7. The stretch rows gate nothing, and sign-off prints them as notes. The tree's banks are smaller and their settling budget is set on the tree's worst path (Design review table, row 23).

## Per-copy table

Mirror copy errors gives the mean and sigma of every copy of every size at typ, slow and fast. `make mirror-table` writes it from a sign-off run's figures (build/signoff/primitives/spec/values.csv), and it judges nothing. The table in the repository comes from the sign-off run at commit 4533b4f, whose values file is identical to that of the run at 80502b2 above. You run it again after each sign-off run whose figures you want to keep.

| Cell | Worst copy | Corner | Mean (nA) | Sigma (nA) | Mean and 3 sigma (nA) |
|---|---|---|---|---|---|
| mirror_p1 | OUT1 | fast | -0.014 | 0.273 | 0.834 |
| mirror_p10 | OUT5 | fast | -0.090 | 0.313 | 1.029 |
| mirror_n1 | OUT1 | fast | +0.376 | 0.337 | 1.387 |
| mirror_n2 | OUT1 | fast | +0.275 | 0.410 | 1.506 |
| mirror_n10 | OUT1 | fast | +0.111 | 0.406 | 1.329 |

The lines above are taken from its summary. Every size is worst at fast, where gm/Id is highest. The NMOS copies carry a positive mean at typ and slow at every size, the systematic part of their drain at 0.6 V.

## Steps, pin and gate line

The bank step bench (`make bank-step`, benches/bank_step.py) runs the extracted mirror_p10 and mirror_n10 at the three locked corners and the four crossings. It steps the input, reads the IN pin of the PMOS bank and the gate line of the NMOS bank, which is its IN, and reads every copy's error without mismatch with the copies at 0.6 V. The figures below come from `make bank-step` at commit 80502b2. ss_cold is ss at -40 C and 1.08 V, ff_hot is ff at 125 C and 1.08 V, ff_wcs is ff with wcs resistors and capacitors, and ss_bcs is ss with bcs resistors and capacitors.

| Figure | typ | slow | fast | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|
| PMOS IN pin at 10 and 200 nA (V) | 0.856, 0.651 | 0.884, 0.630 | 0.867, 0.694 | 0.650, 0.475 | 0.865, 0.618 | 0.867, 0.694 | 0.884, 0.630 |
| NMOS gate line at 10 nA (V) | 0.251 | 0.226 | 0.250 | 0.329 | 0.147 | 0.250 | 0.226 |
| PMOS worst copy error at 25 nA (nA) | -0.061 | 0.035 | -0.083 | -0.051 | -0.154 | -0.083 | 0.035 |
| NMOS worst copy error at 25 nA (nA) | 0.180 | 0.302 | 0.016 | 0.234 | -0.167 | 0.016 | 0.302 |
| PMOS 15 to 35 nA, 0 and 0.5 pF on IN (us) | 13.29, 15.77 | 15.49, 18.60 | 11.93, 13.98 | 11.58, 13.66 | 15.61, 18.65 | 11.93, 13.98 | 15.49, 18.60 |
| PMOS 100 to 200 nA, 0 and 0.5 pF on IN (us) | 5.26, 6.01 | 6.06, 6.97 | 4.75, 5.40 | 4.56, 5.21 | 6.15, 7.04 | 4.75, 5.40 | 6.06, 6.97 |
| NMOS 15 to 35 nA and 100 to 200 nA (us) | 25.91, 10.29 | 33.69, 13.46 | 21.78, 8.50 | 21.46, 8.39 | 33.38, 13.06 | 21.78, 8.50 | 33.69, 13.46 |

The bench holds three design targets. The PMOS IN pin keeps 0.475 V at 200 nA at ss -40 C and 1.08 V, against 0.3 V. The NMOS gate line keeps 0.147 V at 10 nA at ff 125 C and 1.08 V, against 0.1 V. The worst copy error at 25 nA stays within 0.3 nA everywhere except in the NMOS bank at slow and ss_bcs, where it reads 0.302 nA. That miss stands in signoff/pending (bank_step:nmos_copy_error). Settling times are printed and not judged. The PMOS bank is the IN pin's diode, so 0.5 pF outside adds about a fifth to its gate line and to its settling. The 25 to 26 nA step at typ overshoots by 0.003 % in the PMOS bank, and the NMOS bank is still 0.15 % of the step short of its final current when the run ends, as a first-order line should be.

The kit's resistor and capacitor corners move only the kit's resistors and capacitors, and a plain bank holds none, so ff_wcs and ss_bcs read the same as fast and slow.

![PMOS bank, 15 to 35 nA, slowest copy at each condition](bank_step.svg)

`make datasheet-plots` runs the bank step bench and copies its plot here.

## Area

The areas are signoff's figures of the same run, as `make area` prints them, and they are the same as in the sign-off runs since the first dense banks. The gate area counts every unit of the reference and the copies.

| Copies | mirror_pN gate (um2) | mirror_pN cell (um2) | mirror_nN gate (um2) | mirror_nN cell (um2) |
|---|---|---|---|---|
| 1 | 80 | 245.7 | 112 | 397.0 |
| 2 | 120 | 322.4 | 168 | 490.0 |
| 3 | 160 | 399.2 | 224 | 583.0 |
| 4 | 200 | 469.5 | 280 | 676.1 |
| 5 | 240 | 532.9 | 336 | 769.1 |
| 6 | 280 | 596.3 | 392 | 862.1 |
| 7 | 320 | 659.8 | 448 | 955.1 |
| 8 | 360 | 723.2 | 504 | 1048.1 |
| 9 | 400 | 786.6 | 560 | 1141.1 |
| 10 | 440 | 850.0 | 616 | 1234.2 |

The tree's banks (mirror_p4 four times, mirror_p3 three times, mirror_p2 once, mirror_n1 and mirror_n2 three times each, and mirror_n3 once) hold 2,464 um2 of gate in 6,642 um2 of cells, a gate density of 37 %, against the plan's share of 1.0e4 um2. The plan counts sixteen banks, but that list holds fifteen, because IN1 has no NMOS bank. Each bank keeps its own ring, so no shared bank array is needed.

## Checks against hand calculation

You can check the random part of the copy error with the weak-inversion formula sigma(dI) = 25 nA x (gm/Id) AVt sqrt(2) / sqrt(W L). The sizing study's sweep gives gm/Id at 25 nA of 18.9 1/V at typ and 22.7 1/V at fast for the PMOS device, and 14.5 and 18.2 1/V for the NMOS device. With the AVt of 2.2 and 3.9 mV um from the budget table of Current-mode MIN/MAX tree on IHP SG13G2 (section Budgets), the formula gives 0.23 and 0.28 nA for the PMOS copy and 0.27 and 0.34 nA for the NMOS copy. Mirror copy errors gives 0.21 to 0.27 and 0.26 to 0.33 nA for the copies of mirror_p10, and 0.25 to 0.32 and 0.31 to 0.41 nA for the copies of mirror_n10, at typ and fast.

A first-order estimate of the settling time takes the gate line as the sum of the devices' Cgg at 25 nA at slow from the sizing study, 2.44 pF for mirror_p10 and 3.87 pF for mirror_n10, against the reference's gm at 25 nA, the middle of the step (0.37 and 0.27 uS). That gives time constants of 6.5 and 14.3 us, and the 20 nA step comes within 5 % of 35 nA after ln(20 / 1.75) = 2.44 time constants, or 15.9 and 34.9 us. Sign-off's mirror_tr measured 15.50 and 33.69 us at slow, and the bank step bench, a second deck on the same extracted cells, 15.49 and 33.69 us.
