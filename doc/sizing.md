# Sizing study

This file is written by `python3 -m currentmode.sizing report --sweeps build/sizing --out doc/sizing.md` at commit 34e283c with uncommitted changes. To change a size, change the size table in currentmode/sizing.py and run `make sizing` again rather than editing this file.

The study sets every device size of the tree from one table. It sweeps sg13_lv_nmos and sg13_lv_pmos with ngspice at typ, slow and fast and at the crossings ss -40 C and ff 125 C at 1.08 V, runs a pair Monte Carlo at -40 C, and checks the table against the conditions of the plan (Current-mode MIN/MAX tree on IHP SG13G2, sections Inputs and banks, Budgets, Current and Area). The random offset is largest at -40 C, where gm/Id is highest, and the gate lines are slowest at ss 125 C.

You run the whole study with `make sizing`, which takes about a minute on one core. Its sweeps write CSV files in build/sizing, and the conditions at the end of this file are printed on the terminal too. A condition that fails stays printed here and is listed in signoff/pending.

## Size table

Each sigma is one device's current sigma at 25 nA and -40 C, from gm/Id x AVt / sqrt(W L) with gm/Id from the device sweep, times the largest Monte Carlo over formula ratio at -40 C if above 1 (PMOS 1.09, NMOS 1.09). Gate voltages are the least at 10 nA and the greatest at 25 and 200 nA over typ, slow, fast, ss -40 C and ff 125 C at 1.08 V.

| Device | W (um) | L (um) | Parallel | Series | W/L | gm/Id at -40 C (1/V) | Sigma (nA) | Gate at 10 nA (V) | Gate at 25 nA (V) | Gate at 200 nA (V) | Gate area (um2) | Note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| PMOS reference | 2 | 20 | 1 | 2 | 0.1000 | 22.7 (fast) | 0.215 | 0.215 (ff_hot) | 0.466 (ss_cold) | 0.605 (ss_cold) | 40.00 |  |
| PMOS copy | 2 | 20 | 1 | 2 | 0.1000 | 22.7 (fast) | 0.215 | 0.215 (ff_hot) | 0.466 (ss_cold) | 0.605 (ss_cold) | 40.00 |  |
| feed copy | 2 | 20 | 1 | 2 | 0.1000 | 22.7 (fast) | 0.215 | 0.215 (ff_hot) | 0.466 (ss_cold) | 0.605 (ss_cold) | 40.00 |  |
| NMOS reference | 0.8 | 70 | 1 | 8 | 0.0114 | 18.2 (fast) | 0.258 | 0.149 (ff_hot) | 0.374 (ss_cold) | 0.598 (slow) | 56.00 |  |
| NMOS copy | 0.8 | 70 | 1 | 8 | 0.0114 | 18.2 (fast) | 0.258 | 0.149 (ff_hot) | 0.374 (ss_cold) | 0.598 (slow) | 56.00 |  |
| switch NMOS | 0.15 | 0.13 | 1 | 1 | 1.1538 | 38.5 (ss_cold) |  | 0.116 (ff_hot) | 0.486 (ss_cold) | 0.544 (ss_cold) | 0.02 | least off current of the leakage sweep |
| switch PMOS | 0.15 | 2 | 1 | 1 | 0.0750 | 23.2 (fast) |  | 0.206 (ff_hot) | 0.496 (ss_cold) | 0.632 (ss_cold) | 0.30 | least off current of the leakage sweep |
| comparator input | 0.3 | 0.5 | 1 | 1 | 0.6000 | 39.2 (ss_cold) |  | 0.029 (ff_hot) | 0.341 (ss_cold) | 0.401 (ss_cold) | 0.15 | provisional until the comparator is drawn |
| trim unit | 0.8 | 70 | 1 | 8 | 0.0114 | 18.2 (fast) | 0.258 | 0.149 (ff_hot) | 0.374 (ss_cold) | 0.598 (slow) | 56.00 | provisional until trim4 is drawn |

## Comparator offset at -40 C

The systematic part is the drain matching budget of 0.3 nA and the off switches of one side of the node at ss 125 C, each switch an NMOS and a PMOS at 0.6 V in its worse direction.

| Layer | Off switches a side | Leakage (nA) | Random sigma (nA) | Mean and 3 sigma (nA) | Target (nA) |
|---|---|---|---|---|---|
| 1 | 0 | 0.000 | 0.564 | 1.992 | 2.3 |
| 2 | 1 | 0.020 | 0.564 | 2.012 | 2.3 |
| 3 | 3 | 0.061 | 0.564 | 2.053 | 2.3 |

## Margin at lower W/L

Each bank kind is taken at the same gate area and a half and a quarter of its W/L. The offset is layer 3's with every bank device of that polarity changed. The IN pin is the PMOS reference's diode node at 200 nA, 1.08 V and ss -40 C, which is the supply less the reference's source-gate voltage. The NMOS gate is the reference's gate at 10 nA at ff 125 C.

| Device | W/L | W (um) | L (um) | Series | gm/Id at -40 C | Layer 3 offset (nA) | IN pin or NMOS gate (V) |
|---|---|---|---|---|---|---|---|
| PMOS reference | 0.1000 | 2 | 20 | 2 | 22.7 | 2.053 | pin 0.475 |
| PMOS reference | 0.0500 | 1.415 | 28.29 | 3 | 18.1 | 1.863 | pin 0.398 |
| PMOS reference | 0.0250 | 1 | 40 | 4 | 14.0 | 1.715 | pin 0.293 |
| NMOS reference | 0.0114 | 0.8 | 70 | 8 | 18.2 | 2.053 | gate 0.149 |
| NMOS reference | 0.0057 | 0.565 | 99 | 10 | 14.0 | 1.903 | gate 0.193 |
| NMOS reference | 0.0029 | 0.4 | 140 | 14 | 10.6 | 1.800 | gate 0.247 |

## Gate line time constants at ss 125 C

Each bank is taken as a plain diode bank at 25 nA, and its line holds every device of the bank. The tree's PMOS banks are plain diodes, as here. Its NMOS banks will drive their line with a follower from the reference's drain, which is still to be sized, so their rows give the plain line only.

| Bank | Devices | Line capacitance (pF) | Time constant (us) |
|---|---|---|---|
| mirror_p4 (IN1) | 5 | 1.109 | 2.96 |
| mirror_p4 with feed (IN2) | 5 | 1.109 | 2.96 |
| mirror_p3 (IN4) | 4 | 0.887 | 2.37 |
| mirror_p2 (IN8) | 3 | 0.666 | 1.78 |
| mirror_n1 (IN2) | 2 | 0.704 | 2.60 |
| mirror_n2 (IN4) | 3 | 1.056 | 3.91 |
| mirror_n3 (IN8) | 4 | 1.408 | 5.21 |

A transient run of IN1's PMOS bank at ss 125 C, with a 1 % step of its reference, reaches 63.2 % of its gate step after 2.78 us, against the estimate of 2.96 us (0.94 times).

## Gate area and supply current

The tree's 15 banks hold 2464 um2 of gate against 2500 um2. The plan counts sixteen banks, but IN1 has no NMOS bank.

The supply current parts estimate the average VDD current of the idd bench, eight sines of 100 nA mean. The study counts the input currents and the feed copies from the banks and takes the other parts from the plan's current table. The parts add to 4.30 uA, against the specification's 6 uA.

| Supply current part | uA |
|---|---|
| input currents through the PMOS references | 0.80 |
| feed copies into the NMOS banks (7) | 0.70 |
| comparator branches (7) | 0.60 |
| output path and trim4 | 0.40 |
| NMOS bank followers (7, at most 1.0 uA together at the slow corner) | 1.00 |
| starved first inverters (7) | 0.40 |
| logic and leakage at ss 125 C | 0.10 |
| bias cell and start-up | 0.30 |
| total | 4.30 |

## Switch geometry

At ss 125 C with 1.2 V across, the NMOS that leaks least in its worse direction is W 0.15 / L 0.13 um (0.024 nA), and the PMOS is W 0.15 / L 2 um (0.003 nA).

## Device sweep

Each device has the same gate area (PMOS 32 um2, NMOS 64 um2) and is diode connected. The gate voltage is given at the two ends that bound a bank, 10 nA at ff 125 C and 200 nA at ss -40 C, and gm/Id at 25 nA at fast. Cgg is at 25 nA at slow.

| Polarity | W/L | W (um) | L (um) | Series | Gate at 10 nA, ff 125 C (V) | Gate at 200 nA, ss -40 C (V) | gm/Id at 25 nA, fast (1/V) | Cgg at 25 nA, slow (fF) |
|---|---|---|---|---|---|---|---|---|
| NMOS | 4 | 16 | 4 | 1 | 0.001 | 0.203 | 41.9 | 140 |
| NMOS | 2 | 11.315 | 5.655 | 1 | 0.002 | 0.221 | 41.2 | 140 |
| NMOS | 1 | 8 | 8 | 1 | 0.005 | 0.241 | 40.5 | 145 |
| NMOS | 0.5 | 5.655 | 11.32 | 2 | 0.012 | 0.281 | 38.9 | 155 |
| NMOS | 0.3 | 4.38 | 14.61 | 2 | 0.019 | 0.298 | 37.6 | 171 |
| NMOS | 0.1 | 2.53 | 25.305 | 3 | 0.048 | 0.355 | 32.6 | 230 |
| NMOS | 0.05 | 1.79 | 35.78 | 4 | 0.074 | 0.402 | 28.3 | 284 |
| NMOS | 0.03 | 1.385 | 46.2 | 5 | 0.097 | 0.444 | 24.8 | 326 |
| NMOS | 0.025 | 1.265 | 50.61 | 6 | 0.107 | 0.464 | 23.5 | 341 |
| NMOS | 0.01 | 0.8 | 80 | 8 | 0.157 | 0.570 | 17.4 | 411 |
| PMOS | 4 | 11.315 | 2.83 | 1 | 0.063 | 0.414 | 40.4 | 87 |
| PMOS | 2 | 8 | 4 | 1 | 0.087 | 0.434 | 39.2 | 91 |
| PMOS | 1 | 5.655 | 5.655 | 1 | 0.114 | 0.460 | 36.9 | 100 |
| PMOS | 0.5 | 4 | 8 | 1 | 0.142 | 0.491 | 33.5 | 117 |
| PMOS | 0.3 | 3.1 | 10.33 | 2 | 0.165 | 0.521 | 30.4 | 135 |
| PMOS | 0.1 | 1.79 | 17.89 | 2 | 0.215 | 0.604 | 22.8 | 177 |
| PMOS | 0.05 | 1.265 | 25.305 | 3 | 0.251 | 0.681 | 18.2 | 203 |
| PMOS | 0.03 | 0.98 | 32.66 | 4 | 0.281 | 0.754 | 15.1 | 219 |
| PMOS | 0.025 | 0.895 | 35.78 | 4 | 0.293 | 0.785 | 14.1 | 223 |
| PMOS | 0.01 | 0.565 | 56.58 | 6 | 0.363 | 0.989 | 9.7 | 241 |

## Copy error against drain voltage

A copy shares the gate of a diode reference at 25 nA and its drain is held at each voltage. The error is the copy's current over the reference's, less one.

| Polarity | W/L | Condition | Reference drain (V) | Copy at 0.2 V (%) | Copy at 0.6 V (%) | Copy at 1.0 V (%) |
|---|---|---|---|---|---|---|
| NMOS | 1.28 | typ | 0.070 | +14.61 | +39.03 | +57.57 |
| NMOS | 0.1 | typ | 0.190 | +0.20 | +7.18 | +11.41 |
| NMOS | 0.025 | typ | 0.259 | -0.68 | +2.65 | +4.61 |
| NMOS | 1.28 | slow | 0.021 | +146.06 | +193.70 | +229.48 |
| NMOS | 0.1 | slow | 0.143 | +2.81 | +9.79 | +14.03 |
| NMOS | 0.025 | slow | 0.234 | -0.82 | +2.99 | +4.95 |
| NMOS | 1.28 | fast | 0.107 | +6.03 | +29.47 | +47.37 |
| NMOS | 0.1 | fast | 0.206 | -0.17 | +6.87 | +11.09 |
| NMOS | 0.025 | fast | 0.259 | -0.76 | +2.58 | +4.51 |
| NMOS | 1.28 | ss_cold | 0.164 | +2.51 | +27.34 | +46.42 |
| NMOS | 0.1 | ss_cold | 0.272 | -1.64 | +5.78 | +10.19 |
| NMOS | 0.025 | ss_cold | 0.331 | -1.41 | +2.11 | +4.13 |
| NMOS | 1.28 | ff_hot | 0.007 | +538.87 | +647.10 | +727.58 |
| NMOS | 0.1 | ff_hot | 0.083 | +15.76 | +23.03 | +27.51 |
| NMOS | 0.025 | ff_hot | 0.162 | +1.64 | +5.31 | +7.20 |
| PMOS | 4 | typ | 0.947 | +0.69 | +0.42 | -0.15 |
| PMOS | 0.1 | typ | 0.813 | +0.38 | +0.15 | -0.45 |
| PMOS | 0.025 | typ | 0.727 | -0.00 | -0.14 | -0.77 |
| PMOS | 4 | slow | 1.007 | +5.57 | +3.01 | +0.08 |
| PMOS | 0.1 | slow | 0.830 | +0.73 | +0.30 | -0.61 |
| PMOS | 0.025 | slow | 0.721 | +0.22 | -0.01 | -2.09 |
| PMOS | 4 | fast | 0.936 | +0.84 | +0.49 | -0.23 |
| PMOS | 0.1 | fast | 0.832 | +0.53 | +0.21 | -0.53 |
| PMOS | 0.025 | fast | 0.763 | +0.03 | -0.15 | -0.65 |
| PMOS | 4 | ss_cold | 0.842 | +0.62 | +0.31 | -0.39 |
| PMOS | 0.1 | ss_cold | 0.734 | +0.44 | +0.13 | -0.62 |
| PMOS | 0.025 | ss_cold | 0.659 | +0.11 | -0.06 | -0.57 |
| PMOS | 4 | ff_hot | 0.982 | +11.00 | +7.78 | -4.38 |
| PMOS | 0.1 | ff_hot | 0.812 | +0.77 | +0.24 | -16.40 |
| PMOS | 0.025 | ff_hot | 0.709 | -0.12 | -0.41 | -30.92 |

## Off current

One device with its gate at the off rail and 1.2 V across, in its worse direction, in nA.

NMOS at ff_125:

| W (um) | L 0.13 | L 0.18 | L 0.25 | L 0.35 | L 0.5 | L 1 | L 2 |
|---|---|---|---|---|---|---|---|
| 0.15 | 2.11 | 4.69 | 9.53 | 14.7 | 18.2 | 17.8 | 12.9 |
| 0.3 | 1.94 | 5.08 | 10.3 | 15.5 | 18.7 | 17.6 | 12.5 |
| 0.5 | 3.1 | 7.73 | 14.8 | 21.3 | 24.8 | 22.5 | 15.5 |
| 1 | 6.66 | 15.8 | 28.6 | 39.4 | 44.3 | 38.5 | 26.1 |
| 2 | 15.2 | 35.1 | 62.1 | 83.6 | 92.4 | 78.6 | 52.6 |

NMOS at slow:

| W (um) | L 0.13 | L 0.18 | L 0.25 | L 0.35 | L 0.5 | L 1 | L 2 |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.0238 | 0.0548 | 0.116 | 0.192 | 0.262 | 0.324 | 0.301 |
| 0.3 | 0.0363 | 0.122 | 0.289 | 0.496 | 0.68 | 0.815 | 0.728 |
| 0.5 | 0.0727 | 0.251 | 0.591 | 0.995 | 1.34 | 1.56 | 1.36 |
| 1 | 0.188 | 0.648 | 1.5 | 2.47 | 3.26 | 3.68 | 3.15 |
| 2 | 0.479 | 1.65 | 3.76 | 6.13 | 8 | 8.91 | 7.54 |

PMOS at ff_125:

| W (um) | L 0.13 | L 0.18 | L 0.25 | L 0.35 | L 0.5 | L 1 | L 2 |
|---|---|---|---|---|---|---|---|
| 0.15 | 2.6 | 1.75 | 1.11 | 0.707 | 0.457 | 0.217 | 0.109 |
| 0.3 | 4.96 | 2.1 | 1.26 | 0.866 | 0.618 | 0.335 | 0.179 |
| 0.5 | 7.78 | 2.93 | 1.72 | 1.18 | 0.855 | 0.474 | 0.256 |
| 1 | 13.7 | 4.84 | 2.8 | 1.94 | 1.41 | 0.794 | 0.431 |
| 2 | 24.8 | 8.47 | 4.88 | 3.38 | 2.48 | 1.4 | 0.763 |

PMOS at slow:

| W (um) | L 0.13 | L 0.18 | L 0.25 | L 0.35 | L 0.5 | L 1 | L 2 |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.017 | 0.0269 | 0.0232 | 0.0167 | 0.0113 | 0.00546 | 0.00274 |
| 0.3 | 0.0765 | 0.0686 | 0.0562 | 0.044 | 0.0333 | 0.0187 | 0.01 |
| 0.5 | 0.153 | 0.123 | 0.0993 | 0.0785 | 0.0604 | 0.0347 | 0.0188 |
| 1 | 0.317 | 0.243 | 0.195 | 0.155 | 0.121 | 0.0704 | 0.0384 |
| 2 | 0.616 | 0.464 | 0.372 | 0.297 | 0.232 | 0.136 | 0.0745 |

## Pair Monte Carlo

A pair at 25 nA with equal drains, 40 samples with the seeds 1 to 40, against the formula gm/Id x AVt x sqrt(2) / sqrt(W L) with gm/Id of the same geometry and corner.

| Polarity | W/L | Condition | Mean (nA) | Sigma (nA) | gm/Id (1/V) | Formula (nA) | Ratio |
|---|---|---|---|---|---|---|---|
| PMOS | 4 | ss_cold | -0.155 | 0.534 | 40.4 | 0.556 | 0.96 |
| PMOS | 4 | ff_cold | -0.155 | 0.533 | 40.4 | 0.556 | 0.96 |
| PMOS | 0.3 | ss_cold | -0.011 | 0.357 | 30.1 | 0.413 | 0.86 |
| PMOS | 0.3 | ff_cold | -0.011 | 0.360 | 30.4 | 0.417 | 0.86 |
| PMOS | 0.03 | ss_cold | +0.000 | 0.224 | 14.9 | 0.205 | 1.09 |
| PMOS | 0.03 | ff_cold | -0.001 | 0.224 | 15.1 | 0.208 | 1.08 |
| NMOS | 4 | ss_cold | -0.032 | 0.747 | 41.7 | 0.719 | 1.04 |
| NMOS | 4 | ff_cold | -0.032 | 0.744 | 41.9 | 0.722 | 1.03 |
| NMOS | 0.3 | ss_cold | +0.153 | 0.596 | 37.4 | 0.645 | 0.92 |
| NMOS | 0.3 | ff_cold | +0.156 | 0.597 | 37.6 | 0.648 | 0.92 |
| NMOS | 0.03 | ss_cold | -0.015 | 0.454 | 24.2 | 0.418 | 1.09 |
| NMOS | 0.03 | ff_cold | -0.013 | 0.465 | 24.8 | 0.427 | 1.09 |

## Conditions

```
PASS  NMOS reference gate at 10 nA, ff 125 C: 0.149 V (at least 0.1 V)
PASS  NMOS copy gate at 10 nA, ff 125 C: 0.149 V (at least 0.1 V)
PASS  IN pin at 200 nA, 1.08 V, ss -40 C: 0.475 V (at least 0.3 V)
PASS  layer 1 offset estimate at -40 C: 1.992 nA (at most 2.3 nA)
PASS  layer 2 offset estimate at -40 C: 2.012 nA (at most 2.3 nA)
PASS  layer 3 offset estimate at -40 C: 2.053 nA (at most 2.3 nA)
PASS  gate area of the tree's 15 banks: 2464.000 um2 (at most 2500 um2)
PASS  IN1 PMOS line time constant, transient over estimate: 0.060  (at most 0.3 )
PASS  PMOS pair W/L 4 at ss_cold, Monte Carlo over formula: 0.040  (at most 0.25 )
PASS  PMOS pair W/L 4 at ff_cold, Monte Carlo over formula: 0.041  (at most 0.25 )
PASS  PMOS pair W/L 0.3 at ss_cold, Monte Carlo over formula: 0.135  (at most 0.25 )
PASS  PMOS pair W/L 0.3 at ff_cold, Monte Carlo over formula: 0.137  (at most 0.25 )
PASS  PMOS pair W/L 0.03 at ss_cold, Monte Carlo over formula: 0.089  (at most 0.25 )
PASS  PMOS pair W/L 0.03 at ff_cold, Monte Carlo over formula: 0.078  (at most 0.25 )
PASS  NMOS pair W/L 4 at ss_cold, Monte Carlo over formula: 0.039  (at most 0.25 )
PASS  NMOS pair W/L 4 at ff_cold, Monte Carlo over formula: 0.030  (at most 0.25 )
PASS  NMOS pair W/L 0.3 at ss_cold, Monte Carlo over formula: 0.075  (at most 0.25 )
PASS  NMOS pair W/L 0.3 at ff_cold, Monte Carlo over formula: 0.079  (at most 0.25 )
PASS  NMOS pair W/L 0.03 at ss_cold, Monte Carlo over formula: 0.086  (at most 0.25 )
PASS  NMOS pair W/L 0.03 at ff_cold, Monte Carlo over formula: 0.089  (at most 0.25 )
```
