# Multi-copy current mirror

## Design

A mirror cell holds one reference device and N copies of it, with N from 1 to 10. mirror_pN is a PMOS bank that sources its copies from VDD, and mirror_nN is an NMOS bank that sinks them into VSS. Every copy is its own device with its own output pin, so LVS sees each copy apart and a fault on one copy cannot hide behind another.

The devices are long and narrow, as the sizing study sets them (Sizing study, section Size table). Each device is a chain of series units, split into two halves that sit point-symmetrically about the centre of the array, so the centroid of every device lies at the centre. Units of one half abut on their uncontacted inner diffusion, and the two halves are joined in metal. Neighbouring halves share a contacted diffusion where their nets match. Narrow dummy columns close each unit row, dummy rows with their own shorted poly lie above and below, and a closed tap ring surrounds the array. The ring is four bars of the kit's ntap1 PCell in the NWell for PMOS and of its ptap1 PCell for NMOS, tied to the cell's supply pin. The copy tracks run over the devices on Metal2 and Metal3.

| Cell | Device | Unit | Units a device | W/L | Gate area a device |
|---|---|---|---|---|---|
| mirror_p1 to mirror_p10 | sg13_lv_pmos | W 2 um, L 10 um | 2 in series | 0.1 | 40 um2 |
| mirror_n1 to mirror_n10 | sg13_lv_nmos | W 0.8 um, L 8.75 um | 8 in series | 0.0114 | 56 um2 |

The unit transistors are drawn from the kit's layers rather than its PCells, because a PCell contacts every diffusion and so cannot draw series units that share an uncontacted inner node. The guard ring uses the kit's PCells, and the layout step stops with an error when they are not loaded.

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | current | reference drain and common gate line; the input current leaves mirror_pN here and enters mirror_nN here |
| OUT1 to OUTN | current | drain of copy 1 to N, each an independent copy of the input current |
| VDD | supply | source and NWell of mirror_pN, and its ntap ring |
| VSS | supply | source and substrate of mirror_nN, and its ptap ring |

A PMOS cell has no VSS pin and an NMOS cell has no VDD pin. IN and the outputs are labelled on Metal3 at the top edge of the cell, and the supply on Metal1 on the bottom bar of the ring.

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

The figures below come from `signoff run signoff/primitives.toml` on the extracted 10-copy banks, with 40 mismatch samples at each corner for the copy rows. mirror_mc measures the plain mirror_p10 and mirror_n10, and mirror_tr the buffered banks. Each copy's error is its current minus the reference current at 25 nA, with every copy held at 0.6 V.

| Row | typ | slow | fast | Specification's limit | Status |
|---|---|---|---|---|---|
| p_copy1 to p_copy10, largest mean and 3 sigma | 0.80 nA | 0.69 nA | 0.97 nA | -3 to 3 nA | met |
| n_copy1 to n_copy10, largest mean and 3 sigma | 1.13 nA | 1.02 nA | 1.20 nA | -3 to 3 nA | met |
| p_settling, slowest copy to 5 % after 15 to 35 nA, on mirror_p10_buffered | 3.65 us | 4.14 us | 3.20 us | 5 us (stretch) | met |
| n_settling, slowest copy to 5 % after 15 to 35 nA, on mirror_n10_buffered | 3.46 us | 4.38 us | 2.86 us | 5 us (stretch) | met |

Both banks meet their copy rows with more than half the margin left. The NMOS reference sits at 0.29 to 0.31 V at 25 nA, so a plain copy at 0.6 V carries 0.26 to 0.37 nA more than the reference at slow, at or above the plan's systematic budget of 0.3 nA. The buffered banks hold the reference's drain at SW and bring that to 0.202 nA or less (section Buffered banks). mirror_tr measures the buffered banks, whose gate buffers bring the settling within the stretch rows' 5 us. When mirror_tr measured the plain banks, in the sign-off run at commit bdd219a, a plain diode at 25 nA took 11.9 to 15.5 us (PMOS) and 21.8 to 33.7 us (NMOS) to charge its gate line of 2.4 or 3.9 pF.

## Area

The areas are signoff's figures of the same run, as `make area` prints them. The gate area counts every unit of the reference and the copies.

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

You can check the random part of the copy error with the weak-inversion formula sigma(dI) = 25 nA x (gm/Id) AVt sqrt(2) / sqrt(W L). The sizing study's sweep gives gm/Id at 25 nA of 18.9 1/V at typ and 22.7 1/V at fast for the PMOS device, and 14.5 and 18.2 1/V for the NMOS device. With the AVt of 2.2 and 3.9 mV um from the budget table of Current-mode MIN/MAX tree on IHP SG13G2 (section Budgets), the formula gives 0.23 and 0.28 nA for the PMOS copy and 0.27 and 0.34 nA for the NMOS copy. The per-copy table below gives 0.21 to 0.27 and 0.26 to 0.33 nA for mirror_p10, and 0.25 to 0.32 and 0.31 to 0.41 nA for mirror_n10, at typ and fast.

The per-copy table is also a second simulation of the sign-off rows. For copy 1 of mirror_n10 at slow, signoff read a mean of 0.29 nA and a sigma of 0.18 nA with its own seeds, and the table reads 0.37 and 0.24 nA with the seeds 1 to 40. For copy 1 of mirror_p10 at fast, signoff read -0.03 and 0.28 nA, and the table -0.10 and 0.26 nA. The differences lie within the spread of 40-sample estimates.

A first-order estimate of the settling time takes the gate line as the sum of the devices' Cgg at 25 nA at slow from the sizing study, 2.44 pF for mirror_p10 and 3.87 pF for mirror_n10, against the reference's gm at 25 nA, the middle of the step (0.37 and 0.27 uS). That gives time constants of 6.5 and 14.3 us, and the 20 nA step comes within 5 % of 35 nA after ln(20 / 1.75) = 2.44 time constants, or 15.9 and 34.9 us. Signoff measured 15.5 and 33.7 us.

## Per-copy table

The table gives the mean and sigma of every copy of every mirror size on the extracted netlists (`signoff extract signoff/primitives.toml`), with 40 mismatch samples at each corner and the seeds 1 to 40. It was produced by this command on the cells of this release.

```
python3 benches/mirror_table.py --netlists build/extracted --jobs 1 --out build/mirror_table_extracted.md
```

Each copy's error is its current minus the reference current, in nA, with the reference at 25 nA and every copy held at 0.6 V. A positive error means that the copy carries more than the reference. Each corner has 40 mismatch samples with the seeds 1 to 40, and sigma is the sample standard deviation. Worst is the largest |mean| + 3 sigma over the corners, which must stay within 3 nA.

### Summary

| Cell | Copies | Worst copy | Corner | Mean (nA) | Sigma (nA) | Worst (nA) | Within limit |
|---|---|---|---|---|---|---|---|
| mirror_p1 | 1 | OUT1 | fast | -0.014 | 0.273 | 0.834 | yes |
| mirror_p2 | 2 | OUT1 | fast | +0.014 | 0.331 | 1.009 | yes |
| mirror_p3 | 3 | OUT1 | fast | -0.049 | 0.307 | 0.971 | yes |
| mirror_p4 | 4 | OUT2 | fast | +0.008 | 0.346 | 1.047 | yes |
| mirror_p5 | 5 | OUT1 | fast | +0.071 | 0.317 | 1.021 | yes |
| mirror_p6 | 6 | OUT2 | fast | -0.069 | 0.311 | 1.003 | yes |
| mirror_p7 | 7 | OUT1 | fast | -0.066 | 0.329 | 1.052 | yes |
| mirror_p8 | 8 | OUT7 | fast | -0.042 | 0.314 | 0.983 | yes |
| mirror_p9 | 9 | OUT4 | fast | -0.071 | 0.336 | 1.080 | yes |
| mirror_p10 | 10 | OUT5 | fast | -0.090 | 0.313 | 1.029 | yes |
| mirror_n1 | 1 | OUT1 | fast | +0.376 | 0.337 | 1.387 | yes |
| mirror_n2 | 2 | OUT1 | fast | +0.275 | 0.410 | 1.506 | yes |
| mirror_n3 | 3 | OUT2 | fast | +0.213 | 0.384 | 1.365 | yes |
| mirror_n4 | 4 | OUT4 | fast | +0.233 | 0.335 | 1.238 | yes |
| mirror_n5 | 5 | OUT3 | fast | +0.113 | 0.412 | 1.349 | yes |
| mirror_n6 | 6 | OUT5 | fast | +0.247 | 0.372 | 1.362 | yes |
| mirror_n7 | 7 | OUT4 | fast | +0.141 | 0.387 | 1.301 | yes |
| mirror_n8 | 8 | OUT4 | fast | -0.004 | 0.375 | 1.128 | yes |
| mirror_n9 | 9 | OUT8 | fast | +0.020 | 0.410 | 1.252 | yes |
| mirror_n10 | 10 | OUT1 | fast | +0.111 | 0.406 | 1.329 | yes |

### Copies

| Cell | Copy | typ (tt, 27 C) mean | typ sigma | slow (ss, 125 C) mean | slow sigma | fast (ff, -40 C) mean | fast sigma | Worst (nA) | Within limit |
|---|---|---|---|---|---|---|---|---|---|
| mirror_p1 | OUT1 | -0.021 | 0.227 | +0.033 | 0.181 | -0.014 | 0.273 | 0.834 | yes |
| mirror_p2 | OUT1 | +0.007 | 0.277 | +0.062 | 0.222 | +0.014 | 0.331 | 1.009 | yes |
| mirror_p2 | OUT2 | -0.022 | 0.212 | +0.037 | 0.170 | -0.019 | 0.253 | 0.778 | yes |
| mirror_p3 | OUT1 | -0.044 | 0.255 | +0.023 | 0.203 | -0.049 | 0.307 | 0.971 | yes |
| mirror_p3 | OUT2 | -0.017 | 0.230 | +0.045 | 0.182 | -0.015 | 0.278 | 0.849 | yes |
| mirror_p3 | OUT3 | -0.040 | 0.219 | +0.030 | 0.171 | -0.046 | 0.268 | 0.851 | yes |
| mirror_p4 | OUT1 | -0.001 | 0.268 | +0.061 | 0.211 | +0.003 | 0.325 | 0.977 | yes |
| mirror_p4 | OUT2 | +0.003 | 0.289 | +0.063 | 0.231 | +0.008 | 0.346 | 1.047 | yes |
| mirror_p4 | OUT3 | +0.012 | 0.269 | +0.072 | 0.214 | +0.016 | 0.325 | 0.990 | yes |
| mirror_p4 | OUT4 | -0.023 | 0.217 | +0.040 | 0.172 | -0.022 | 0.262 | 0.807 | yes |
| mirror_p5 | OUT1 | +0.060 | 0.262 | +0.114 | 0.208 | +0.071 | 0.317 | 1.021 | yes |
| mirror_p5 | OUT2 | +0.017 | 0.252 | +0.078 | 0.203 | +0.022 | 0.301 | 0.926 | yes |
| mirror_p5 | OUT3 | +0.017 | 0.250 | +0.076 | 0.202 | +0.025 | 0.299 | 0.921 | yes |
| mirror_p5 | OUT4 | +0.039 | 0.207 | +0.094 | 0.167 | +0.050 | 0.247 | 0.792 | yes |
| mirror_p5 | OUT5 | +0.029 | 0.275 | +0.086 | 0.224 | +0.039 | 0.325 | 1.014 | yes |
| mirror_p6 | OUT1 | -0.072 | 0.216 | +0.010 | 0.173 | -0.086 | 0.258 | 0.861 | yes |
| mirror_p6 | OUT2 | -0.057 | 0.262 | +0.022 | 0.213 | -0.069 | 0.311 | 1.003 | yes |
| mirror_p6 | OUT3 | -0.030 | 0.245 | +0.045 | 0.198 | -0.036 | 0.292 | 0.912 | yes |
| mirror_p6 | OUT4 | +0.008 | 0.251 | +0.075 | 0.203 | +0.009 | 0.299 | 0.906 | yes |
| mirror_p6 | OUT5 | -0.012 | 0.254 | +0.060 | 0.207 | -0.017 | 0.300 | 0.918 | yes |
| mirror_p6 | OUT6 | -0.051 | 0.222 | +0.029 | 0.182 | -0.064 | 0.261 | 0.848 | yes |
| mirror_p7 | OUT1 | -0.051 | 0.273 | +0.032 | 0.218 | -0.066 | 0.329 | 1.052 | yes |
| mirror_p7 | OUT2 | -0.047 | 0.177 | +0.037 | 0.142 | -0.062 | 0.214 | 0.704 | yes |
| mirror_p7 | OUT3 | -0.046 | 0.188 | +0.035 | 0.152 | -0.059 | 0.225 | 0.733 | yes |
| mirror_p7 | OUT4 | -0.007 | 0.240 | +0.068 | 0.193 | -0.014 | 0.288 | 0.879 | yes |
| mirror_p7 | OUT5 | -0.096 | 0.240 | -0.001 | 0.194 | -0.121 | 0.286 | 0.980 | yes |
| mirror_p7 | OUT6 | -0.065 | 0.205 | +0.020 | 0.165 | -0.081 | 0.246 | 0.818 | yes |
| mirror_p7 | OUT7 | -0.022 | 0.259 | +0.056 | 0.208 | -0.031 | 0.309 | 0.959 | yes |
| mirror_p8 | OUT1 | -0.023 | 0.226 | +0.056 | 0.179 | -0.031 | 0.274 | 0.853 | yes |
| mirror_p8 | OUT2 | -0.060 | 0.233 | +0.027 | 0.185 | -0.077 | 0.281 | 0.921 | yes |
| mirror_p8 | OUT3 | -0.032 | 0.247 | +0.049 | 0.197 | -0.042 | 0.299 | 0.939 | yes |
| mirror_p8 | OUT4 | -0.006 | 0.204 | +0.071 | 0.165 | -0.013 | 0.242 | 0.740 | yes |
| mirror_p8 | OUT5 | -0.038 | 0.230 | +0.046 | 0.186 | -0.051 | 0.275 | 0.878 | yes |
| mirror_p8 | OUT6 | -0.087 | 0.185 | +0.008 | 0.150 | -0.111 | 0.222 | 0.777 | yes |
| mirror_p8 | OUT7 | -0.032 | 0.260 | +0.050 | 0.207 | -0.042 | 0.314 | 0.983 | yes |
| mirror_p8 | OUT8 | -0.051 | 0.232 | +0.036 | 0.191 | -0.067 | 0.273 | 0.885 | yes |
| mirror_p9 | OUT1 | -0.059 | 0.247 | +0.029 | 0.197 | -0.076 | 0.298 | 0.969 | yes |
| mirror_p9 | OUT2 | -0.007 | 0.253 | +0.074 | 0.204 | -0.016 | 0.302 | 0.921 | yes |
| mirror_p9 | OUT3 | -0.036 | 0.270 | +0.047 | 0.215 | -0.046 | 0.324 | 1.019 | yes |
| mirror_p9 | OUT4 | -0.052 | 0.278 | +0.040 | 0.221 | -0.071 | 0.336 | 1.080 | yes |
| mirror_p9 | OUT5 | -0.046 | 0.261 | +0.040 | 0.211 | -0.061 | 0.311 | 0.995 | yes |
| mirror_p9 | OUT6 | -0.072 | 0.237 | +0.019 | 0.186 | -0.090 | 0.289 | 0.957 | yes |
| mirror_p9 | OUT7 | -0.031 | 0.265 | +0.053 | 0.216 | -0.042 | 0.314 | 0.984 | yes |
| mirror_p9 | OUT8 | -0.060 | 0.234 | +0.029 | 0.191 | -0.077 | 0.277 | 0.908 | yes |
| mirror_p9 | OUT9 | -0.076 | 0.211 | +0.017 | 0.167 | -0.097 | 0.257 | 0.867 | yes |
| mirror_p10 | OUT1 | -0.070 | 0.222 | +0.030 | 0.181 | -0.097 | 0.263 | 0.887 | yes |
| mirror_p10 | OUT2 | -0.041 | 0.242 | +0.052 | 0.196 | -0.062 | 0.289 | 0.928 | yes |
| mirror_p10 | OUT3 | -0.001 | 0.262 | +0.083 | 0.210 | -0.010 | 0.315 | 0.954 | yes |
| mirror_p10 | OUT4 | -0.075 | 0.233 | +0.025 | 0.189 | -0.101 | 0.278 | 0.935 | yes |
| mirror_p10 | OUT5 | -0.066 | 0.261 | +0.032 | 0.209 | -0.090 | 0.313 | 1.029 | yes |
| mirror_p10 | OUT6 | +0.003 | 0.273 | +0.089 | 0.220 | -0.010 | 0.327 | 0.990 | yes |
| mirror_p10 | OUT7 | -0.023 | 0.248 | +0.068 | 0.202 | -0.039 | 0.294 | 0.923 | yes |
| mirror_p10 | OUT8 | -0.070 | 0.214 | +0.029 | 0.171 | -0.097 | 0.258 | 0.871 | yes |
| mirror_p10 | OUT9 | -0.067 | 0.228 | +0.032 | 0.184 | -0.093 | 0.273 | 0.911 | yes |
| mirror_p10 | OUT10 | -0.048 | 0.238 | +0.046 | 0.191 | -0.068 | 0.286 | 0.926 | yes |
| mirror_n1 | OUT1 | +0.383 | 0.274 | +0.407 | 0.211 | +0.376 | 0.337 | 1.387 | yes |
| mirror_n2 | OUT1 | +0.313 | 0.333 | +0.360 | 0.256 | +0.275 | 0.410 | 1.506 | yes |
| mirror_n2 | OUT2 | +0.275 | 0.292 | +0.332 | 0.229 | +0.229 | 0.355 | 1.292 | yes |
| mirror_n3 | OUT1 | +0.322 | 0.274 | +0.377 | 0.214 | +0.269 | 0.333 | 1.267 | yes |
| mirror_n3 | OUT2 | +0.271 | 0.315 | +0.332 | 0.243 | +0.213 | 0.384 | 1.365 | yes |
| mirror_n3 | OUT3 | +0.313 | 0.238 | +0.366 | 0.190 | +0.260 | 0.288 | 1.124 | yes |
| mirror_n4 | OUT1 | +0.250 | 0.232 | +0.322 | 0.175 | +0.174 | 0.291 | 1.048 | yes |
| mirror_n4 | OUT2 | +0.299 | 0.267 | +0.366 | 0.208 | +0.226 | 0.324 | 1.196 | yes |
| mirror_n4 | OUT3 | +0.285 | 0.215 | +0.353 | 0.167 | +0.213 | 0.264 | 1.003 | yes |
| mirror_n4 | OUT4 | +0.302 | 0.270 | +0.366 | 0.206 | +0.233 | 0.335 | 1.238 | yes |
| mirror_n5 | OUT1 | +0.225 | 0.317 | +0.311 | 0.241 | +0.129 | 0.393 | 1.308 | yes |
| mirror_n5 | OUT2 | +0.167 | 0.343 | +0.265 | 0.258 | +0.058 | 0.427 | 1.340 | yes |
| mirror_n5 | OUT3 | +0.206 | 0.333 | +0.289 | 0.253 | +0.113 | 0.412 | 1.349 | yes |
| mirror_n5 | OUT4 | +0.173 | 0.264 | +0.269 | 0.203 | +0.068 | 0.324 | 1.041 | yes |
| mirror_n5 | OUT5 | +0.147 | 0.291 | +0.248 | 0.223 | +0.036 | 0.361 | 1.118 | yes |
| mirror_n6 | OUT1 | +0.278 | 0.294 | +0.347 | 0.225 | +0.193 | 0.363 | 1.283 | yes |
| mirror_n6 | OUT2 | +0.316 | 0.284 | +0.380 | 0.213 | +0.236 | 0.356 | 1.304 | yes |
| mirror_n6 | OUT3 | +0.280 | 0.280 | +0.358 | 0.206 | +0.185 | 0.355 | 1.250 | yes |
| mirror_n6 | OUT4 | +0.285 | 0.276 | +0.358 | 0.212 | +0.195 | 0.340 | 1.214 | yes |
| mirror_n6 | OUT5 | +0.329 | 0.296 | +0.393 | 0.221 | +0.247 | 0.372 | 1.362 | yes |
| mirror_n6 | OUT6 | +0.291 | 0.235 | +0.363 | 0.176 | +0.201 | 0.296 | 1.090 | yes |
| mirror_n7 | OUT1 | +0.232 | 0.277 | +0.319 | 0.212 | +0.122 | 0.341 | 1.145 | yes |
| mirror_n7 | OUT2 | +0.259 | 0.283 | +0.344 | 0.221 | +0.150 | 0.345 | 1.185 | yes |
| mirror_n7 | OUT3 | +0.257 | 0.277 | +0.341 | 0.207 | +0.149 | 0.349 | 1.195 | yes |
| mirror_n7 | OUT4 | +0.249 | 0.316 | +0.334 | 0.243 | +0.141 | 0.387 | 1.301 | yes |
| mirror_n7 | OUT5 | +0.223 | 0.291 | +0.317 | 0.220 | +0.106 | 0.361 | 1.188 | yes |
| mirror_n7 | OUT6 | +0.166 | 0.299 | +0.276 | 0.229 | +0.034 | 0.369 | 1.141 | yes |
| mirror_n7 | OUT7 | +0.278 | 0.230 | +0.359 | 0.176 | +0.173 | 0.284 | 1.024 | yes |
| mirror_n8 | OUT1 | +0.148 | 0.272 | +0.267 | 0.207 | -0.002 | 0.335 | 1.007 | yes |
| mirror_n8 | OUT2 | +0.155 | 0.247 | +0.273 | 0.191 | +0.006 | 0.305 | 0.920 | yes |
| mirror_n8 | OUT3 | +0.112 | 0.239 | +0.241 | 0.182 | -0.049 | 0.296 | 0.937 | yes |
| mirror_n8 | OUT4 | +0.146 | 0.300 | +0.264 | 0.225 | -0.004 | 0.375 | 1.128 | yes |
| mirror_n8 | OUT5 | +0.115 | 0.237 | +0.243 | 0.180 | -0.043 | 0.295 | 0.927 | yes |
| mirror_n8 | OUT6 | +0.197 | 0.272 | +0.304 | 0.205 | +0.059 | 0.338 | 1.073 | yes |
| mirror_n8 | OUT7 | +0.130 | 0.285 | +0.255 | 0.218 | -0.026 | 0.353 | 1.084 | yes |
| mirror_n8 | OUT8 | +0.184 | 0.273 | +0.294 | 0.212 | +0.042 | 0.334 | 1.044 | yes |
| mirror_n9 | OUT1 | +0.180 | 0.283 | +0.306 | 0.217 | +0.017 | 0.347 | 1.058 | yes |
| mirror_n9 | OUT2 | +0.182 | 0.298 | +0.298 | 0.228 | +0.030 | 0.367 | 1.132 | yes |
| mirror_n9 | OUT3 | +0.213 | 0.315 | +0.325 | 0.238 | +0.063 | 0.393 | 1.241 | yes |
| mirror_n9 | OUT4 | +0.140 | 0.290 | +0.266 | 0.217 | -0.023 | 0.363 | 1.112 | yes |
| mirror_n9 | OUT5 | +0.161 | 0.279 | +0.281 | 0.211 | +0.005 | 0.347 | 1.046 | yes |
| mirror_n9 | OUT6 | +0.184 | 0.283 | +0.298 | 0.213 | +0.032 | 0.352 | 1.090 | yes |
| mirror_n9 | OUT7 | +0.210 | 0.279 | +0.325 | 0.207 | +0.057 | 0.351 | 1.109 | yes |
| mirror_n9 | OUT8 | +0.174 | 0.331 | +0.292 | 0.249 | +0.020 | 0.410 | 1.252 | yes |
| mirror_n9 | OUT9 | +0.134 | 0.301 | +0.260 | 0.228 | -0.028 | 0.374 | 1.149 | yes |
| mirror_n10 | OUT1 | +0.261 | 0.323 | +0.368 | 0.238 | +0.111 | 0.406 | 1.329 | yes |
| mirror_n10 | OUT2 | +0.162 | 0.323 | +0.292 | 0.242 | -0.012 | 0.402 | 1.218 | yes |
| mirror_n10 | OUT3 | +0.204 | 0.305 | +0.321 | 0.229 | +0.044 | 0.381 | 1.187 | yes |
| mirror_n10 | OUT4 | +0.183 | 0.302 | +0.306 | 0.224 | +0.016 | 0.380 | 1.155 | yes |
| mirror_n10 | OUT5 | +0.122 | 0.253 | +0.259 | 0.192 | -0.057 | 0.314 | 0.998 | yes |
| mirror_n10 | OUT6 | +0.180 | 0.301 | +0.305 | 0.225 | +0.013 | 0.378 | 1.147 | yes |
| mirror_n10 | OUT7 | +0.191 | 0.272 | +0.316 | 0.206 | +0.023 | 0.338 | 1.036 | yes |
| mirror_n10 | OUT8 | +0.197 | 0.312 | +0.314 | 0.238 | +0.037 | 0.386 | 1.194 | yes |
| mirror_n10 | OUT9 | +0.120 | 0.272 | +0.256 | 0.208 | -0.057 | 0.333 | 1.057 | yes |
| mirror_n10 | OUT10 | +0.152 | 0.277 | +0.287 | 0.208 | -0.025 | 0.345 | 1.059 | yes |

## Buffered banks

### Design

A buffered bank holds its reference's drain at the switching point SW and drives its gate line from a gate buffer, so that every copy drained at SW carries what the reference carries, and the gate line settles faster than a plain diode lets it. Two 10-copy banks are built this way. mirror_n10_buffered is the NMOS bank of 10. mirror_p10_buffered is the PMOS bank of 10 behind a regulated common-gate input stage, which holds the IN pin at a fixed voltage and passes the input current on to the reference's drain. You ask for the options in the record with `buffer=True` and, for a PMOS bank, `input_stage=True`.

Each buffered bank is drawn from parts that are cells of their own, and LVS sees the bank whole.

| Part | Cell | Contents |
|---|---|---|
| array | mirror_p10_array, mirror_n10_array | the plain bank's array, the reference's drain on IN and the common gate line on its own pin G |
| gate buffer | gate_buffer_p, gate_buffer_n | the class AB buffer below, with its bias copy on G |
| input stage | input_stage | the regulated common-gate stage and the bias mirror that feeds its amplifier and the buffer's trickle (PMOS bank only) |
| capacitor | cap_cmim, 16 x 16 um | the input stage's compensation on VG, drawn in mirror_p10_buffered beside the stage |

The gate buffer is a current conveyor. Two complementary followers join at the reference's drain D and hold it at SW, their gates set one gate-source voltage either side of SW by two level diodes that stand on SW. When the input current and the reference current differ, the followers take the difference, and cascoded fold mirrors copy it to a push-pull output that drives G until the two currents agree. A bias copy on G, a small device from the bank's rail, feeds the buffer's bias diode together with a trickle that comes in on BIAS, so the buffer's current follows the bank's current and the trickle keeps the buffer alive when the bank carries nothing. The trickle is the buffer's start-up path.

The sizes come from the gate buffer study and the input stage study (benches/buffer_study and benches/instage_study, each with its README). The drawn buffers differ from the study's final buffers in one respect. Their output stages are smaller, a total gain of 3 for the PMOS buffer and 6 for the NMOS buffer against the study's 6 and 8, because a build with the study's output stages, run through the bank step bench, kept as little as 35 degrees (PMOS) and 47 degrees (NMOS) of phase margin on the extracted banks, from the wiring between the parts.

| Cell | Devices | Gate area | Cell size |
|---|---|---|---|
| gate_buffer_p | 42 | 40.4 um2 | 102.7 x 13.4 um |
| gate_buffer_n | 50 | 58.9 um2 | 206.7 x 13.6 um |
| input_stage | 12 | 42.5 um2 | 81.9 x 9.0 um |
| mirror_p10_buffered | 76 and the capacitor | 522.9 um2 | 236.3 x 37.9 um, 8,975 um2 |
| mirror_n10_buffered | 138 | 674.9 um2 | 251.0 x 32.3 um, 8,115 um2 |

The gate areas are the records' sums, the part sizes the layout generator's printout of `make layouts`, and the bank areas signoff's figures of the sign-off run at this release.

The parts stand side by side on one bottom line, the array on the left, then the buffer, and in the PMOS bank the input stage and its capacitor. Each part keeps its own guard ring. The nets between parts rise on Metal4 from their Metal3 tracks into a channel above the parts, where each net runs on its own Metal5 line, 2 um from the next, so that D and G couple little to their neighbours. The rails are joined ring to ring in Metal1. The parts' own labels are taken out of the bank, which labels its ports again in its top cell. The layout is not yet compact: the buffers' two rows are long, and most of the bounding box is empty.

### Ports

| Port | Direction | Description |
|---|---|---|
| IN | current | mirror_p10_buffered: the input stage's pin, held near 0.2 V, the input current leaving the cell here. mirror_n10_buffered: the reference's drain, held at SW, the input current entering here |
| OUT1 to OUT10 | current | drain of copy 1 to 10, which match the reference best when they sit at SW |
| SW | voltage | the switching point, from the replica cell in the tree and from a 0.6 V source in the testbenches |
| BIAS | current | the bias current, drawn out of the cell |
| VDD, VSS | supply | both banks need both rails |

| Bank | Current on BIAS | Where it goes |
|---|---|---|
| mirror_p10_buffered | 5 nA drawn out | the input stage's PMOS bias mirror, which feeds 2.5 nA to the amplifier's load and about 1.3 nA of trickle into the buffer's bias diode |
| mirror_n10_buffered | 1 nA drawn out | the trickle itself, out of the buffer's PMOS bias diode |

In the tree these currents come from the bias cell of Release 2, which is not built yet.

### Pin, drain and current

The figures in this section come from `make bank-step` (benches/bank_step.py) on the extracted cells at the three locked corners and the four crossings, at the sizes of this release. ss_cold is ss at -40 C and 1.08 V, ff_hot is ff at 125 C and 1.08 V, ff_wcs is ff with wcs resistors and capacitors, and ss_bcs is ss with bcs resistors and capacitors.

| Figure | typ | slow | fast | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|
| PMOS IN pin at 10 and 200 nA (V) | 0.206, 0.205 | 0.201, 0.199 | 0.182, 0.182 | 0.323, 0.322 | 0.063, 0.057 | 0.182, 0.182 | 0.201, 0.199 |
| PMOS D against SW, 10 to 200 nA (mV) | 5.2 to 5.8 | 7.4 to 8.9 | 4.1 to 4.5 | 1.7 to 2.1 | 5.7 to 6.9 | 4.1 to 4.5 | 7.4 to 8.9 |
| NMOS IN against SW, 10 to 200 nA (mV) | 4.1 to 4.5 | 6.2 to 6.8 | 3.1 to 3.6 | 0.5 to 1.2 | 6.2 to 8.6 | 3.1 to 3.6 | 6.2 to 6.8 |
| NMOS gate line at 10 nA (V) | 0.251 | 0.227 | 0.250 | 0.328 | 0.151 | 0.250 | 0.227 |
| PMOS worst copy error at 25 nA (nA) | -0.036 | -0.115 | -0.047 | -0.020 | 0.000 | -0.047 | -0.115 |
| NMOS worst copy error at 25 nA (nA) | 0.032 | 0.202 | 0.012 | 0.007 | 0.082 | 0.012 | 0.202 |
| PMOS buffer and stage current at 100 nA (nA) | 99.6 | 106.0 | 124.5 | 67.0 | 404.2 | 124.5 | 106.0 |
| NMOS buffer current at 100 nA (nA) | 137.9 | 157.8 | 162.9 | 101.6 | 398.4 | 162.9 | 157.8 |

The pin holds within 6 mV from 10 to 200 nA at every condition and stays 0.322 V above VSS at 200 nA at ss -40 C and 1.08 V, against the sizing study's 0.3 V. The reference's drain stays within 9 mV of SW, against the plan's 50 mV, and without mismatch every copy at SW carries its reference's current within 0.202 nA at 25 nA at every corner and crossing, against the plan's systematic budget of 0.3 nA. The NMOS buffer's output stage brings the gate line to 0.151 V at 10 nA at ff 125 C and 1.08 V, above the sizing study's 0.1 V. At 10 and 200 nA the NMOS copies err more at ff_hot (0.81 and -4.0 nA), where leakage and the fold mirrors' diodes out of saturation take their share.

The buffers miss the plan's 100 nA at 100 nA of input at most corners, the NMOS buffer by up to 63 % at fast, and at ff 125 C and 1.08 V both draw about 400 nA, where leakage swamps the nanoampere bias. The PMOS figure also holds the input stage's 8.8 nA.

### Copy error with mismatch

buffered_mc runs both buffered banks with 40 mismatch samples at typ, slow and fast, the copies and SW at 0.6 V and 25 nA in, and the project's rows buffered_p_copy1 to 10 and buffered_n_copy1 to 10 hold them to the limits of the specification's copy rows. The NMOS bank meets them with a worst mean and 3 sigma of 2.35 nA at fast. The PMOS bank misses with 3.51 to 3.92 nA at fast and stands in signoff/pending. A trial run of mirror_mc with the buffered NMOS bank in place of mirror_n10 (`signoff sim signoff/primitives.toml mirror_mc --corner fast --samples 40`), where the samples draw other mismatch, read 3.13 nA at fast for one copy, so the NMOS bank's margin lies within the spread of a 40-sample estimate. mirror_mc itself therefore still measures the plain mirror_p10 and mirror_n10.

The error comes from the buffer, not from the array. At the balance point the buffer's output carries no current, so the followers' difference current, which flows into D, is the followers' quiescent current times the mismatch of the four fold mirrors. All ten copies then move together. The gate buffer study's Monte Carlo breaks the error down by device group and finds only the fold mirrors' pairs there (Gate buffer study, section Monte Carlo). The error follows the quiescent current and the fold mirrors' size, while the loop's speed at a fixed phase margin follows the same two, so the error and the settling time trade against each other. Design review row 24 records it.

### Step and loop

The bank step bench steps the input from 15 to 35 nA and from 100 to 200 nA, the PMOS bank with 0 and 0.5 pF on IN, and reads the time from the edge until the slowest copy last enters 5 % of its final current. The NMOS bank's IN is fed by a PMOS bank's feed copy inside the tile, so it takes no pin capacitance. The loop is broken between the buffer's G and the array's G of the extracted parts, with the wires that join the parts in the bank added on D and G from the bank's extraction.

| Figure | typ | slow | fast | ss_cold | ff_hot | ff_wcs | ss_bcs |
|---|---|---|---|---|---|---|---|
| PMOS 15 to 35 nA, 0 pF (us) | 3.65 | 4.15 | 3.20 | 3.87 | 4.91 | 3.21 | 4.14 |
| PMOS 15 to 35 nA, 0.5 pF (us) | 8.68 | 5.67 | 7.46 | 8.69 | 5.97 | 4.06 | 10.55 |
| PMOS 100 to 200 nA, 0 and 0.5 pF (us) | 1.64, 2.05 | 1.86, 2.43 | 1.44, 1.77 | 1.89, 2.17 | 1.89, 2.45 | 1.44, 1.78 | 1.86, 2.42 |
| NMOS 15 to 35 nA (us) | 3.46 | 4.39 | 2.86 | 3.47 | 5.04 | 2.86 | 4.39 |
| NMOS 100 to 200 nA (us) | 1.53 | 1.96 | 1.24 | 1.72 | 2.03 | 1.24 | 1.96 |
| PMOS margin, 10, 25 and 200 nA, 0 pF (degrees) | 67.2, 63.4, 68.3 | 73.0, 67.0, 65.5 | 71.6, 69.8, 72.7 | 64.9, 60.6, 67.5 | 86.9, 83.9, 78.3 | 71.6, 69.8, 72.7 | 73.0, 67.0, 65.5 |
| PMOS margin, 10, 25 and 200 nA, 0.5 pF (degrees) | 67.0, 63.1, 67.9 | 72.8, 66.7, 64.9 | 71.4, 69.5, 72.4 | 64.5, 60.1, 66.8 | 86.9, 83.8, 78.1 | 71.5, 69.5, 72.4 | 72.8, 66.7, 64.8 |
| NMOS margin, 10, 25 and 200 nA (degrees) | 59.4, 61.3, 69.9 | 69.9, 67.6, 71.1 | 64.7, 65.7, 71.4 | 56.5, 59.8, 71.3 | 86.7, 82.1, 77.2 | 64.7, 65.7, 71.4 | 69.9, 67.6, 71.1 |

The PMOS loop keeps 60 degrees in every case. The NMOS loop misses at 10 nA at typ (59.4) and at ss -40 C and 1.08 V (56.5 at 10 nA, 59.8 at 25 nA). A smaller NMOS output stage, a total gain of 5, was built and run through the bank step bench and `signoff sim signoff/primitives.toml mirror_tr`. It kept 60.6 degrees or more at typ, slow, fast and ss -40 C, but took 5.34 us at slow against the stretch row's 5 us, so the gain of 6 stays.

Every step misses the plan's settling budget, 0.8 us for the PMOS bank with its pin and 0.5 us for a bank. With 0.5 pF on IN the pin itself is the slow part, as the input stage study found (Input stage study, section Step response). The stretch rows p_settling and n_settling, which mirror_tr measures on the buffered banks at the locked corners, are met with 3.20 to 4.14 us (PMOS) and 2.86 to 4.38 us (NMOS). Design review row 23 records the budget.

![PMOS bank, 15 to 35 nA, slowest copy at each condition](bank_step.svg)

The plot is written by `make datasheet-plots`, which runs the bank step bench and copies its plot here.

### Checks against a second simulation and hand calculation

| Figure | Check | Result |
|---|---|---|
| phase margin | the overshoot of a 25 to 26 nA step on the extracted bank at typ and 25 nA against a second-order loop with the measured margin, which also predicts at twice and half the loop gain | PMOS 63.4 degrees, 4.88 % measured against 5.92 % predicted (27.2 % at twice the gain, 0.0 % at half); NMOS 61.3 degrees, 6.00 % against 7.66 % (32.5 % and 0.0 %). The bench fails when they differ by more than 3.5 points, or when a factor of 2 either way would not |
| settling | mirror_tr in signoff, a second deck on the same extracted cells, 15 to 35 nA with 0 pF | p_settling 3.65, 4.14 and 3.20 us at typ, slow and fast against the bench's 3.651, 4.147 and 3.202 us |
| pin voltage | the input stage study's pin_dc.sp on the schematic stage with its drain held at 0.6 V | 0.206, 0.201, 0.182, 0.323 and 0.063 V at 10 nA against the bench's 0.206, 0.201, 0.182, 0.323 and 0.063 V |
| buffer and stage current | benches/bank_current.sp, which gives the buffers and the stage their own supply sources on the schematic parts at typ and 100 nA | 99.4 nA (PMOS bank) and 137.9 nA (NMOS bank) against the bench's 99.6 and 137.9 nA |
| copy error with mismatch | the gate buffer study's hand estimate, the quiescent follower current times the root sum square of the four fold pairs' ratio errors | for the study's PMOS buffer at fast, 0.95 nA sigma from the estimate against about 0.88 nA from its Monte Carlo once the bank's own spread is taken out (Gate buffer study, section Monte Carlo) |

The bench's loop deck first left out the wires that join the parts in the bank, 21 fF on D in the first drawing. It then read 58.8 degrees where the overshoot told of about 53, and the cross-check failed. With the wires added from the bank's extraction, both agree within a point.

### Still open

The items below stand in signoff/pending with their figures.

- The buffered PMOS bank misses the copy limit with mismatch at fast (buffered_p_copy1 to 10).
- The NMOS loop misses 60 degrees at 10 nA at typ and at ss -40 C and 1.08 V.
- Both banks miss the plan's settling budget, and the buffers miss the plan's 100 nA of current at 100 nA of input.
- The bank layout is not compact, and the startup bench, which ramps VDD from zero, is not written yet.
