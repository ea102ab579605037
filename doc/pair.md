# Matched pair

## Design

A pair cell holds two matched devices, DA and DB, each with its own gate and drain and both on one common source S. pair_p is built from sg13_lv_pmos and pair_n from sg13_lv_nmos. You use the cell as the input pair of an amplifier, with S on a tail current, or as two matched current sources, with S on the supply and both gates on one line.

Each device is the bank copy's device of the sizing study (Sizing study, section Size table), so a pair matches as well as two copies of one bank. The device's run of series units is cut into pieces that are placed in rows of A B B A, with DA in the outer quarters of every row and DB in the inner quarters. Every column holds one device through all rows, because its gate poly runs through them, and both devices fill point-symmetric slots, so both centroids lie at the centre of the array. Where DB's two pieces of a row abut, they share their uncontacted inner node, and every other cut is joined in metal. Narrow dummy columns close each row, one Metal1 plate on each side ties the dummy columns of all rows to the ring, dummy rows with their own shorted poly lie above and below, and a closed tap ring of the kit's ntap1 (PMOS) or ptap1 (NMOS) PCell surrounds the array. The gates have a Metal1 bus each above the top row.

| Cell | Device | Unit | Units a device | W/L | Gate area a device | Array |
|---|---|---|---|---|---|---|
| pair_p | sg13_lv_pmos | W 2 um, L 10 um | 2 in series | 0.1 | 40 um2 | 1 row of A B B A |
| pair_n | sg13_lv_nmos | W 0.8 um, L 8.75 um | 8 in series | 0.0114 | 56 um2 | 4 rows of A B B A |

As in the mirror, the unit transistors are drawn from the kit's layers, because a PCell cannot draw series units that share an uncontacted inner node, and the ring uses the kit's PCells.

## Ports

| Port | Direction | Description |
|---|---|---|
| DA, DB | current | drains of the two devices |
| GA, GB | voltage in | gates of DA and DB |
| S | current | common source of both devices |
| VDD | supply | NWell and ntap ring of pair_p |
| VSS | supply | substrate and ptap ring of pair_n |

DA, DB, GA, GB and S are labelled on Metal3 at the top edge of the cell, and the supply on Metal1 on the bottom bar of the ring. A PMOS cell has no VSS pin and an NMOS cell has no VDD pin.

## Generating a pair

`make` builds both cells with the rest of the library. To build one, name it.

```
.venv/bin/python -m currentmode.schematic --out build/spice --cell pair_n
klayout -zz -r currentmode/layout/__main__.py -rd out=build/gds -rd cell=pair_n
```

The generators take the pair's size from PAIR_SIZES in currentmode/records.py and check it by the mirror's rules. The layout tries every row count that cuts each device into whole pieces and keeps the smallest cell within an aspect ratio of 8.

## Sign-off figures

The bench pair_mc holds both drains at 0.6 V, sweeps the common gate of each pair and reads DB's current at the point where DA carries 25 nA. The error is DB's current minus 25 nA, so a positive error means that DB carries more. Both currents are read at the same point of the sweep, which steps 5 mV, so the interpolation error cancels in the difference. The sweep replaces a servo loop on the gate, which can settle on a false point where gate leakage carries the drain current.

The figures below come from `signoff run signoff/primitives.toml` at commit 80502b2 on the extracted cells, with 40 mismatch samples at each corner. The per-corner table and the histogram are written from that run's logs by `.venv/bin/python benches/pair_histogram.py build/signoff/primitives/spec/pair_mc --plot doc/pair_histogram.svg`, which `make datasheet-plots` also runs.

| Row | typ | slow | fast | Specification's limit | Status |
|---|---|---|---|---|---|
| p_pair, mean and 3 sigma, worst side | -0.81 nA | -0.65 nA | -0.97 nA | -3 to 3 nA | met |
| n_pair, mean and 3 sigma, worst side | -0.70 nA | -0.53 nA | -0.89 nA | -3 to 3 nA | met |

| Pair | Corner | Mean (nA) | Sigma (nA) |
|---|---|---|---|
| pair_p | typ | -0.002 | 0.270 |
| pair_p | slow | -0.001 | 0.216 |
| pair_p | fast | -0.003 | 0.324 |
| pair_n | typ | -0.001 | 0.234 |
| pair_n | slow | -0.000 | 0.176 |
| pair_n | fast | -0.002 | 0.294 |

![Histogram of the pair error at each corner](pair_histogram.svg)

Both drains sit at the same voltage, so the mean error stays within 0.003 nA and the rows are set by the random part alone. pair_n's sigma in this run lies below the hand calculation in the section Checks against hand calculation (0.23 against 0.27 nA at typ, 0.30 against 0.34 nA at fast), because 40 samples give one draw. Use the calculated figures for an offset budget. pair_n then keeps about two thirds of the limit as margin at fast, and pair_p more. The same run measures pair_p at 403.9 um2 and pair_n at 522.6 um2 of cell area, for 80 and 112 um2 of gate.

## Checks against hand calculation

You can check the sigma with the weak-inversion formula sigma(dI) = 25 nA x (gm/Id) AVt sqrt(2) / sqrt(W L), as for the mirror copies. The sizing study gives gm/Id at 25 nA of 18.9 1/V at typ and 22.7 1/V at fast for the PMOS device (W 2 um, L 20 um), and 14.5 and 18.2 1/V for the NMOS device (W 0.8 um, L 70 um). With the AVt of 2.2 and 3.9 mV um from the budget table of Current-mode MIN/MAX tree on IHP SG13G2 (section Budgets), the formula gives 0.23 and 0.28 nA for pair_p and 0.27 and 0.34 nA for pair_n. The run above measured 0.27 and 0.32 nA, and 0.23 and 0.30 nA. The mirror's one-copy banks, whose copy and reference are the same devices, read 0.23 and 0.27 nA (mirror_p1) and 0.27 and 0.34 nA (mirror_n1) in the same run (Mirror copy errors, section Copies).
