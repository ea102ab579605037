# Multi-copy current mirror

## Design

A mirror cell holds one reference device and N copies of it, with N from 1 to 10. mirror_pN is a PMOS bank that sources its copies from VDD, and mirror_nN is an NMOS bank that sinks them into VSS. Every copy is its own device with its own output pin, so LVS sees each copy apart and a fault on one copy cannot hide behind another.

Each device is split into four unit devices. The units of all devices are dealt into a two-row common-centroid array, so that the centroid of every device lies at the centre of the array. A column of dummy units closes each end of both rows, a row of dummies lies beyond each source bus, and a closed tap ring surrounds the whole array. The ring is ntap in the NWell for PMOS and ptap for NMOS, and it is tied to the cell's supply pin.

| Cell | Unit device | Units a device | Device area | Gate line |
|---|---|---|---|---|
| mirror_p1 to mirror_p10 | sg13_lv_pmos, W 4 um, L 4 um | 4 in parallel | 64 um2 | reference drain, diode connected |
| mirror_n1 to mirror_n10 | sg13_lv_nmos, W 3.2 um, L 10 um | 4 in parallel | 128 um2 | reference drain, diode connected |

These are the first sizes of the plan. The sizing study of the next release replaces them with long, narrow devices in series units.

## Ports

| Port | Direction | Description |
|---|---|---|
| IN | current | reference drain and common gate line; the input current leaves mirror_pN here and enters mirror_nN here |
| OUT1 to OUTN | current | drain of copy 1 to N, each an independent copy of the input current |
| VDD | supply | source and NWell of mirror_pN, and its ntap ring |
| VSS | supply | source and substrate of mirror_nN, and its ptap ring |

A PMOS cell has no VSS pin and an NMOS cell has no VDD pin. Pins are labelled on Metal2 (IN and the outputs) and Metal1 (the supply) in the top cell.

## Generating a mirror

You build all 20 cells with `make`. It writes build/spice/CELL.spice with the hdl21 generator and build/gds/CELL.gds with the klayout.db generator, and both read the same record from currentmode/records.py.

To build one size only, name the cell.

```
.venv/bin/python -m currentmode.schematic --out build/spice --cell mirror_p7
klayout -zz -r currentmode/layout.py -rd out=build/gds -rd cell=mirror_p7
```

To build a size or polarity that the library does not list, write the records as a JSON list and pass the file to both generators. Each entry takes the fields of the Mirror record (name, polarity, copies, unit_width_um, unit_length_um, and optionally units, rows and kit).

```
[{"name": "mirror_p6_long", "polarity": "p", "copies": 6, "unit_width_um": 2.0, "unit_length_um": 8.0}]
```

```
.venv/bin/python -m currentmode.schematic --out build/spice --records my_mirrors.json
klayout -zz -r currentmode/layout.py -rd out=build/gds -rd records=my_mirrors.json
```

Both generators check every record before they write anything. A record that breaks a rule stops the build with a message that names the record and the rule, and no file is written for it. The rules are 1 to 10 copies, a unit width of at least 0.15 um, a unit length of 0.13 to 10 um on the 5 nm grid, 2 or 4 units a device, and a kit that is on this machine.

## Sign-off figures

The figures below come from `signoff run signoff/primitives.toml` on the extracted 10-copy banks, with 40 mismatch samples at each corner for the copy rows. Each copy's error is its current minus the reference current at 25 nA, with every copy held at 0.6 V.

| Row | typ | slow | fast | Specification's limit | Status |
|---|---|---|---|---|---|
| p_copy1 to p_copy10, largest mean and 3 sigma | 1.12 nA | 1.49 nA | 1.44 nA | -3 to 3 nA | met |
| n_copy1 to n_copy10, largest mean and 3 sigma | 10.18 nA | 28.18 nA | 9.82 nA | -3 to 3 nA | missed |
| p_settling, slowest copy to 5 % after 15 to 35 nA | 5.76 us | 7.87 us | 4.57 us | 5 us (stretch) | missed |
| n_settling, slowest copy to 5 % after 15 to 35 nA | 8.06 us | 6.44 us | 6.47 us | 5 us (stretch) | missed |

The PMOS bank meets its rows with more than half the margin left. The NMOS bank misses by a wide margin. With four 3.2 / 10 um units in parallel (W/L 1.28), the reference's gate and drain sit at 0.097 V at typ and 0.036 V at ss 125 C, so the reference is close to triode while each copy sits at 0.6 V. The copies then carry 8 nA more than the reference at typ and 26 nA more at slow. The fix is the sizing study's W/L of 0.025 or less and drain voltage matching, and the rows stand in signoff/pending until then. Both banks also miss the stretch settling row, because a plain diode at 25 nA charges a gate line of about 2.5 pF. The gate buffer is the planned fix.

## Area

The areas are signoff's figures of the same run.

| Copies | mirror_pN (um2) | mirror_nN (um2) |
|---|---|---|
| 1 | 1213.5 | 1942.2 |
| 2 | 1607.6 | 2630.7 |
| 3 | 2019.0 | 3354.3 |
| 4 | 2447.8 | 4113.1 |
| 5 | 2894.0 | 4907.1 |
| 6 | 3357.7 | 5736.2 |
| 7 | 3838.7 | 6600.5 |
| 8 | 4337.2 | 7499.9 |
| 9 | 4853.0 | 8434.5 |
| 10 | 5386.3 | 9404.3 |

The gate takes 13 % of mirror_p10 (704 of 5,386 um2). The dense banks of the next release must bring this up.

## Checks against hand calculation

You can check the random part of the copy error with the weak-inversion formula sigma(dI/I) = (gm/Id) AVt sqrt(2) / sqrt(W L). A diode of four 4 / 4 um PMOS units at 25 nA has gm/Id of 31.2 1/V at typ and 40.4 1/V at fast. The deck benches/mirror_gm.sp gives these figures from a 1 % current step about 25 nA, run once on the tt models at 27 C and once on the ff models at -40 C. With the PMOS AVt of 2.2 mV um from the budget table of Current-mode MIN/MAX tree on IHP SG13G2 (section Budgets) and W L of 64 um2, the formula gives 0.30 nA at typ and 0.39 nA at fast. The per-copy table below gives 0.24 to 0.32 nA at typ and 0.31 to 0.42 nA at fast for mirror_p10, which agrees within 25 %. The NMOS sigma (0.46 to 0.61 nA at typ) is larger than the formula's 0.40 nA, as expected for a reference so close to triode.

The per-copy table is also a second simulation of the sign-off row. For copy 1 of mirror_p10 at slow, signoff read a mean of 0.756 nA and a sigma of 0.233 nA with its own seeds, and the table reads 0.749 and 0.191 nA with seeds 1 to 40. The means agree within 1 %, and the sigmas within the spread of a 40-sample estimate.

A first-order estimate of the PMOS settling time takes the gate line as 11 devices of 64 um2 at the Cgg of 3.5 fF/um2 from the same table, which is 2.5 pF, against gm of 0.80 uS at 35 nA at slow (gm/Id of 22.8 1/V from benches/mirror_gm.sp on the ss models at 125 C). That gives a time constant of 3.1 us, and the 20 nA step comes within 5 % of 35 nA after ln(20 / 1.75) = 2.44 time constants, or 7.5 us. Signoff measured 7.87 us.

## Per-copy table

The table gives the mean and sigma of every copy of every mirror size on the extracted netlists (`signoff extract signoff/primitives.toml`), with 40 mismatch samples at each corner and the seeds 1 to 40. It was produced by this command.

```
python3 benches/mirror_table.py --netlists build/extracted --jobs 2 --out build/mirror_table_extracted.md
```

Each copy's error is its current minus the reference current, in nA, with the reference at 25 nA and every copy held at 0.6 V. A positive error means that the copy carries more than the reference. Each corner has 40 mismatch samples with the seeds 1 to 40, and sigma is the sample standard deviation. Worst is the largest |mean| + 3 sigma over the corners, which must stay within 3 nA.

### Summary

| Cell | Copies | Worst copy | Corner | Mean (nA) | Sigma (nA) | Worst (nA) | Within limit |
|---|---|---|---|---|---|---|---|
| mirror_p1 | 1 | OUT1 | slow | +0.731 | 0.207 | 1.352 | yes |
| mirror_p2 | 2 | OUT2 | slow | +0.794 | 0.212 | 1.428 | yes |
| mirror_p3 | 3 | OUT1 | slow | +0.723 | 0.228 | 1.408 | yes |
| mirror_p4 | 4 | OUT3 | slow | +0.730 | 0.239 | 1.448 | yes |
| mirror_p5 | 5 | OUT2 | slow | +0.757 | 0.207 | 1.377 | yes |
| mirror_p6 | 6 | OUT2 | slow | +0.725 | 0.260 | 1.505 | yes |
| mirror_p7 | 7 | OUT3 | slow | +0.806 | 0.255 | 1.571 | yes |
| mirror_p8 | 8 | OUT1 | slow | +0.853 | 0.227 | 1.534 | yes |
| mirror_p9 | 9 | OUT8 | fast | -0.028 | 0.504 | 1.540 | yes |
| mirror_p10 | 10 | OUT7 | slow | +0.746 | 0.236 | 1.452 | yes |
| mirror_n1 | 1 | OUT1 | slow | +26.316 | 0.527 | 27.897 | no |
| mirror_n2 | 2 | OUT2 | slow | +26.307 | 0.416 | 27.554 | no |
| mirror_n3 | 3 | OUT3 | slow | +26.417 | 0.523 | 27.987 | no |
| mirror_n4 | 4 | OUT2 | slow | +26.351 | 0.583 | 28.100 | no |
| mirror_n5 | 5 | OUT3 | slow | +26.441 | 0.528 | 28.025 | no |
| mirror_n6 | 6 | OUT4 | slow | +26.420 | 0.543 | 28.048 | no |
| mirror_n7 | 7 | OUT3 | slow | +26.393 | 0.565 | 28.088 | no |
| mirror_n8 | 8 | OUT6 | slow | +26.443 | 0.593 | 28.223 | no |
| mirror_n9 | 9 | OUT3 | slow | +26.410 | 0.540 | 28.030 | no |
| mirror_n10 | 10 | OUT1 | slow | +26.231 | 0.590 | 28.002 | no |

### Copies

| Cell | Copy | typ (tt, 27 C) mean | typ sigma | slow (ss, 125 C) mean | slow sigma | fast (ff, -40 C) mean | fast sigma | Worst (nA) | Within limit |
|---|---|---|---|---|---|---|---|---|---|
| mirror_p1 | OUT1 | +0.078 | 0.283 | +0.731 | 0.207 | +0.090 | 0.367 | 1.352 | yes |
| mirror_p2 | OUT1 | +0.083 | 0.279 | +0.738 | 0.204 | +0.092 | 0.361 | 1.349 | yes |
| mirror_p2 | OUT2 | +0.159 | 0.290 | +0.794 | 0.212 | +0.190 | 0.377 | 1.428 | yes |
| mirror_p3 | OUT1 | +0.060 | 0.312 | +0.723 | 0.228 | +0.062 | 0.404 | 1.408 | yes |
| mirror_p3 | OUT2 | +0.062 | 0.274 | +0.722 | 0.202 | +0.066 | 0.353 | 1.327 | yes |
| mirror_p3 | OUT3 | +0.138 | 0.240 | +0.778 | 0.176 | +0.163 | 0.311 | 1.306 | yes |
| mirror_p4 | OUT1 | +0.040 | 0.318 | +0.707 | 0.233 | +0.037 | 0.410 | 1.406 | yes |
| mirror_p4 | OUT2 | +0.003 | 0.260 | +0.679 | 0.192 | -0.009 | 0.334 | 1.256 | yes |
| mirror_p4 | OUT3 | +0.073 | 0.326 | +0.730 | 0.239 | +0.080 | 0.421 | 1.448 | yes |
| mirror_p4 | OUT4 | +0.058 | 0.321 | +0.720 | 0.235 | +0.060 | 0.415 | 1.424 | yes |
| mirror_p5 | OUT1 | +0.059 | 0.275 | +0.722 | 0.201 | +0.060 | 0.356 | 1.325 | yes |
| mirror_p5 | OUT2 | +0.106 | 0.282 | +0.757 | 0.207 | +0.120 | 0.365 | 1.377 | yes |
| mirror_p5 | OUT3 | +0.059 | 0.252 | +0.723 | 0.185 | +0.060 | 0.325 | 1.277 | yes |
| mirror_p5 | OUT4 | +0.126 | 0.269 | +0.772 | 0.198 | +0.146 | 0.347 | 1.365 | yes |
| mirror_p5 | OUT5 | +0.089 | 0.246 | +0.743 | 0.180 | +0.100 | 0.319 | 1.282 | yes |
| mirror_p6 | OUT1 | +0.115 | 0.263 | +0.762 | 0.193 | +0.134 | 0.339 | 1.342 | yes |
| mirror_p6 | OUT2 | +0.063 | 0.356 | +0.725 | 0.260 | +0.066 | 0.461 | 1.505 | yes |
| mirror_p6 | OUT3 | +0.138 | 0.326 | +0.779 | 0.238 | +0.164 | 0.424 | 1.493 | yes |
| mirror_p6 | OUT4 | +0.114 | 0.289 | +0.761 | 0.210 | +0.133 | 0.376 | 1.390 | yes |
| mirror_p6 | OUT5 | +0.075 | 0.294 | +0.733 | 0.216 | +0.083 | 0.380 | 1.380 | yes |
| mirror_p6 | OUT6 | +0.037 | 0.352 | +0.705 | 0.257 | +0.032 | 0.456 | 1.476 | yes |
| mirror_p7 | OUT1 | +0.095 | 0.289 | +0.748 | 0.212 | +0.107 | 0.373 | 1.385 | yes |
| mirror_p7 | OUT2 | +0.114 | 0.337 | +0.764 | 0.248 | +0.130 | 0.435 | 1.507 | yes |
| mirror_p7 | OUT3 | +0.173 | 0.347 | +0.806 | 0.255 | +0.208 | 0.448 | 1.571 | yes |
| mirror_p7 | OUT4 | +0.142 | 0.287 | +0.783 | 0.209 | +0.167 | 0.373 | 1.410 | yes |
| mirror_p7 | OUT5 | +0.065 | 0.299 | +0.727 | 0.219 | +0.069 | 0.387 | 1.385 | yes |
| mirror_p7 | OUT6 | +0.145 | 0.276 | +0.786 | 0.203 | +0.172 | 0.355 | 1.394 | yes |
| mirror_p7 | OUT7 | +0.096 | 0.319 | +0.749 | 0.233 | +0.109 | 0.414 | 1.448 | yes |
| mirror_p8 | OUT1 | +0.240 | 0.310 | +0.853 | 0.227 | +0.297 | 0.401 | 1.534 | yes |
| mirror_p8 | OUT2 | +0.161 | 0.294 | +0.796 | 0.213 | +0.192 | 0.382 | 1.437 | yes |
| mirror_p8 | OUT3 | +0.135 | 0.332 | +0.778 | 0.242 | +0.159 | 0.432 | 1.503 | yes |
| mirror_p8 | OUT4 | +0.115 | 0.291 | +0.763 | 0.211 | +0.133 | 0.378 | 1.397 | yes |
| mirror_p8 | OUT5 | +0.110 | 0.350 | +0.759 | 0.256 | +0.127 | 0.453 | 1.526 | yes |
| mirror_p8 | OUT6 | +0.141 | 0.296 | +0.782 | 0.216 | +0.168 | 0.384 | 1.430 | yes |
| mirror_p8 | OUT7 | +0.164 | 0.327 | +0.800 | 0.237 | +0.197 | 0.426 | 1.510 | yes |
| mirror_p8 | OUT8 | +0.117 | 0.314 | +0.764 | 0.229 | +0.137 | 0.409 | 1.450 | yes |
| mirror_p9 | OUT1 | +0.025 | 0.286 | +0.698 | 0.210 | +0.017 | 0.368 | 1.329 | yes |
| mirror_p9 | OUT2 | +0.074 | 0.301 | +0.735 | 0.220 | +0.078 | 0.390 | 1.395 | yes |
| mirror_p9 | OUT3 | +0.157 | 0.265 | +0.796 | 0.194 | +0.186 | 0.343 | 1.380 | yes |
| mirror_p9 | OUT4 | +0.053 | 0.290 | +0.720 | 0.212 | +0.051 | 0.375 | 1.357 | yes |
| mirror_p9 | OUT5 | +0.094 | 0.319 | +0.749 | 0.235 | +0.104 | 0.411 | 1.453 | yes |
| mirror_p9 | OUT6 | +0.087 | 0.274 | +0.744 | 0.203 | +0.095 | 0.352 | 1.353 | yes |
| mirror_p9 | OUT7 | +0.052 | 0.252 | +0.720 | 0.185 | +0.048 | 0.326 | 1.275 | yes |
| mirror_p9 | OUT8 | -0.009 | 0.389 | +0.672 | 0.283 | -0.028 | 0.504 | 1.540 | yes |
| mirror_p9 | OUT9 | +0.034 | 0.282 | +0.706 | 0.208 | +0.026 | 0.364 | 1.329 | yes |
| mirror_p10 | OUT1 | +0.093 | 0.262 | +0.749 | 0.191 | +0.103 | 0.339 | 1.323 | yes |
| mirror_p10 | OUT2 | +0.080 | 0.236 | +0.741 | 0.171 | +0.085 | 0.307 | 1.254 | yes |
| mirror_p10 | OUT3 | +0.059 | 0.256 | +0.724 | 0.185 | +0.060 | 0.333 | 1.279 | yes |
| mirror_p10 | OUT4 | +0.144 | 0.248 | +0.787 | 0.179 | +0.168 | 0.323 | 1.325 | yes |
| mirror_p10 | OUT5 | +0.051 | 0.242 | +0.717 | 0.175 | +0.049 | 0.316 | 1.243 | yes |
| mirror_p10 | OUT6 | +0.091 | 0.266 | +0.748 | 0.193 | +0.100 | 0.346 | 1.328 | yes |
| mirror_p10 | OUT7 | +0.088 | 0.321 | +0.746 | 0.236 | +0.096 | 0.415 | 1.452 | yes |
| mirror_p10 | OUT8 | +0.094 | 0.235 | +0.749 | 0.171 | +0.105 | 0.305 | 1.263 | yes |
| mirror_p10 | OUT9 | +0.107 | 0.287 | +0.759 | 0.207 | +0.120 | 0.374 | 1.380 | yes |
| mirror_p10 | OUT10 | +0.055 | 0.299 | +0.720 | 0.216 | +0.055 | 0.389 | 1.370 | yes |
| mirror_n1 | OUT1 | +8.228 | 0.556 | +26.316 | 0.527 | +7.353 | 0.707 | 27.897 | no |
| mirror_n2 | OUT1 | +8.282 | 0.390 | +26.348 | 0.356 | +7.422 | 0.498 | 27.416 | no |
| mirror_n2 | OUT2 | +8.247 | 0.459 | +26.307 | 0.416 | +7.380 | 0.586 | 27.554 | no |
| mirror_n3 | OUT1 | +8.298 | 0.509 | +26.341 | 0.484 | +7.446 | 0.643 | 27.793 | no |
| mirror_n3 | OUT2 | +8.273 | 0.558 | +26.317 | 0.548 | +7.411 | 0.704 | 27.961 | no |
| mirror_n3 | OUT3 | +8.362 | 0.548 | +26.417 | 0.523 | +7.524 | 0.695 | 27.987 | no |
| mirror_n4 | OUT1 | +8.145 | 0.510 | +26.255 | 0.480 | +7.247 | 0.649 | 27.695 | no |
| mirror_n4 | OUT2 | +8.229 | 0.612 | +26.351 | 0.583 | +7.351 | 0.777 | 28.100 | no |
| mirror_n4 | OUT3 | +8.075 | 0.525 | +26.171 | 0.506 | +7.163 | 0.664 | 27.690 | no |
| mirror_n4 | OUT4 | +8.132 | 0.550 | +26.239 | 0.544 | +7.233 | 0.695 | 27.870 | no |
| mirror_n5 | OUT1 | +8.226 | 0.498 | +26.242 | 0.480 | +7.356 | 0.629 | 27.683 | no |
| mirror_n5 | OUT2 | +8.331 | 0.473 | +26.359 | 0.438 | +7.487 | 0.602 | 27.673 | no |
| mirror_n5 | OUT3 | +8.401 | 0.554 | +26.441 | 0.528 | +7.572 | 0.706 | 28.025 | no |
| mirror_n5 | OUT4 | +8.290 | 0.497 | +26.309 | 0.473 | +7.439 | 0.632 | 27.729 | no |
| mirror_n5 | OUT5 | +8.322 | 0.467 | +26.350 | 0.430 | +7.475 | 0.593 | 27.640 | no |
| mirror_n6 | OUT1 | +8.247 | 0.457 | +26.304 | 0.426 | +7.382 | 0.581 | 27.581 | no |
| mirror_n6 | OUT2 | +8.306 | 0.492 | +26.369 | 0.437 | +7.456 | 0.627 | 27.681 | no |
| mirror_n6 | OUT3 | +8.259 | 0.550 | +26.317 | 0.520 | +7.397 | 0.697 | 27.879 | no |
| mirror_n6 | OUT4 | +8.349 | 0.575 | +26.420 | 0.543 | +7.508 | 0.732 | 28.048 | no |
| mirror_n6 | OUT5 | +8.290 | 0.490 | +26.353 | 0.457 | +7.434 | 0.623 | 27.723 | no |
| mirror_n6 | OUT6 | +8.170 | 0.433 | +26.215 | 0.422 | +7.286 | 0.549 | 27.479 | no |
| mirror_n7 | OUT1 | +8.221 | 0.509 | +26.302 | 0.452 | +7.342 | 0.648 | 27.657 | no |
| mirror_n7 | OUT2 | +8.290 | 0.553 | +26.379 | 0.515 | +7.430 | 0.701 | 27.923 | no |
| mirror_n7 | OUT3 | +8.301 | 0.611 | +26.393 | 0.565 | +7.442 | 0.774 | 28.088 | no |
| mirror_n7 | OUT4 | +8.190 | 0.502 | +26.265 | 0.457 | +7.304 | 0.634 | 27.637 | no |
| mirror_n7 | OUT5 | +8.215 | 0.539 | +26.292 | 0.464 | +7.336 | 0.688 | 27.684 | no |
| mirror_n7 | OUT6 | +8.154 | 0.494 | +26.227 | 0.421 | +7.259 | 0.633 | 27.491 | no |
| mirror_n7 | OUT7 | +8.179 | 0.555 | +26.253 | 0.520 | +7.290 | 0.703 | 27.814 | no |
| mirror_n8 | OUT1 | +8.351 | 0.535 | +26.412 | 0.508 | +7.512 | 0.677 | 27.934 | no |
| mirror_n8 | OUT2 | +8.254 | 0.463 | +26.304 | 0.437 | +7.390 | 0.591 | 27.615 | no |
| mirror_n8 | OUT3 | +8.363 | 0.539 | +26.431 | 0.489 | +7.523 | 0.682 | 27.899 | no |
| mirror_n8 | OUT4 | +8.309 | 0.517 | +26.364 | 0.480 | +7.460 | 0.658 | 27.805 | no |
| mirror_n8 | OUT5 | +8.198 | 0.436 | +26.238 | 0.405 | +7.323 | 0.553 | 27.453 | no |
| mirror_n8 | OUT6 | +8.377 | 0.624 | +26.443 | 0.593 | +7.544 | 0.788 | 28.223 | no |
| mirror_n8 | OUT7 | +8.286 | 0.537 | +26.340 | 0.525 | +7.430 | 0.677 | 27.915 | no |
| mirror_n8 | OUT8 | +8.318 | 0.366 | +26.381 | 0.346 | +7.467 | 0.466 | 27.419 | no |
| mirror_n9 | OUT1 | +8.296 | 0.498 | +26.343 | 0.467 | +7.438 | 0.633 | 27.744 | no |
| mirror_n9 | OUT2 | +8.292 | 0.419 | +26.336 | 0.391 | +7.433 | 0.532 | 27.508 | no |
| mirror_n9 | OUT3 | +8.357 | 0.533 | +26.410 | 0.540 | +7.516 | 0.673 | 28.030 | no |
| mirror_n9 | OUT4 | +8.267 | 0.478 | +26.305 | 0.455 | +7.405 | 0.608 | 27.672 | no |
| mirror_n9 | OUT5 | +8.321 | 0.517 | +26.367 | 0.471 | +7.472 | 0.656 | 27.781 | no |
| mirror_n9 | OUT6 | +8.359 | 0.482 | +26.411 | 0.452 | +7.519 | 0.609 | 27.766 | no |
| mirror_n9 | OUT7 | +8.354 | 0.471 | +26.405 | 0.440 | +7.513 | 0.598 | 27.725 | no |
| mirror_n9 | OUT8 | +8.338 | 0.447 | +26.383 | 0.409 | +7.495 | 0.567 | 27.611 | no |
| mirror_n9 | OUT9 | +8.393 | 0.398 | +26.445 | 0.348 | +7.563 | 0.507 | 27.488 | no |
| mirror_n10 | OUT1 | +8.155 | 0.611 | +26.231 | 0.590 | +7.261 | 0.766 | 28.002 | no |
| mirror_n10 | OUT2 | +8.262 | 0.556 | +26.352 | 0.525 | +7.395 | 0.699 | 27.926 | no |
| mirror_n10 | OUT3 | +8.249 | 0.460 | +26.339 | 0.430 | +7.378 | 0.579 | 27.627 | no |
| mirror_n10 | OUT4 | +8.236 | 0.544 | +26.328 | 0.510 | +7.359 | 0.690 | 27.858 | no |
| mirror_n10 | OUT5 | +8.265 | 0.474 | +26.359 | 0.464 | +7.398 | 0.601 | 27.749 | no |
| mirror_n10 | OUT6 | +8.157 | 0.556 | +26.235 | 0.526 | +7.263 | 0.699 | 27.811 | no |
| mirror_n10 | OUT7 | +8.153 | 0.483 | +26.230 | 0.475 | +7.259 | 0.608 | 27.656 | no |
| mirror_n10 | OUT8 | +8.205 | 0.525 | +26.290 | 0.504 | +7.324 | 0.663 | 27.801 | no |
| mirror_n10 | OUT9 | +8.124 | 0.576 | +26.199 | 0.541 | +7.220 | 0.723 | 27.824 | no |
| mirror_n10 | OUT10 | +8.217 | 0.493 | +26.301 | 0.469 | +7.339 | 0.620 | 27.709 | no |
