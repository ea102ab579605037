# Transresistance comparator

## Design

The comparator decides which of two currents on its node is larger. A PMOS copy sources one current into NODE and an NMOS copy sinks the other, so NODE integrates their difference on its own capacitance and moves towards the rail of the larger current. OUT then follows the select. With MAX high, OUT is high when the sourced current is the larger. With MAX low, OUT is high when the sunk current is the larger. In both modes a high OUT means that the source-side input wins, as the tree's enables expect.

The first inverter is starved on its NMOS side by a copy of the bias diode, so its threshold is the node voltage at which its PMOS passes the bias current. Its output drives a complementary source-follower pair whose sources sit on NODE. When one current wins, the first inverter's output moves away from the node until one follower carries the difference to its rail, so the node itself stays near the threshold and a decision needs only a small swing of the node. A second inverter, starved in the same way, restores the level. MAX picks a path of three inversions (MIN) or four inversions (MAX) through two tristate inverters onto OUT.

The first inverter's PMOS source is its own pin, VDDA, so that you can measure its static current apart from the rest of the cell. Its body is VDD. In the tree you tie VDDA to VDD.

| Device | Model | W (um) | L (um) | Count |
|---|---|---|---|---|
| bias diode and starving devices | sg13_lv_nmos | 0.3 | 6 | 3 |
| first and second inverter PMOS | sg13_lv_pmos | 0.3 | 1 | 2 |
| first and second inverter NMOS | sg13_lv_nmos | 0.3 | 0.5 | 2 |
| follower NMOS | sg13_lv_nmos | 0.5 | 0.13 | 1 |
| follower PMOS | sg13_lv_pmos | 0.5 | 1 | 1 |
| select logic NMOS | sg13_lv_nmos | 0.15 | 0.13 | 6 |
| select logic PMOS | sg13_lv_pmos | 0.15 | 0.5 | 6 |

The layout places the kit's nmos and pmos PCells in two rows, the NMOS in one closed ptap ring and the PMOS in one closed ntap ring inside the NWell. Every terminal that is not on its ring's supply reaches a Metal3 track between the two rings on a Metal2 stub, and each net has one track. The cell is 40.84 x 9.45 um (385.9 um2 in signoff's figure). The extracted wiring on NODE is 3.6 fF, of which 0.95 fF couples to the first inverter's output, so the layout keeps those two wires apart.

## Ports

| Port | Direction | Description |
|---|---|---|
| NODE | current | comparator node, where the sourced and sunk copies and their switches attach |
| OUT | logic out | high when the source-side input wins under the selected function |
| MAX | logic in | high selects MAX, low selects MIN |
| BIAS | current in | bias current into the bias diode, 25 nA typical |
| VDDA | supply | source of the first inverter's PMOS only |
| VDD | supply | every other PMOS source, every PMOS body and the ntap ring |
| VSS | supply | NMOS sources and bodies and the ptap ring |

Until the bias cell of Release 2 exists, you feed BIAS from a current source of 25 nA. The plan expects the bias cell's current to move from 0.54 to 2.26 times its typical value over the crossings, and the tables below cover that range.

## Sign-off figures

The testbench comparator_tr loads each case's node with 30 fF and OUT with 10 fF, feeds BIAS with 25 nA, and steps one current from 15 to 35 nA against 25 nA on the other side with a 10 ns edge. The four cases are both senses (source step and sink step) with both selects. The decision time runs from the start of the edge until OUT crosses half the supply in the expected direction. select_ok is 1 when every case's OUT sits on the expected rail before the step and at the end of the run. node_span_v is the widest span between the highest and the lowest voltage of any case's node over the run, which shows the swing limit at work.

The figures below come from `signoff run signoff/primitives.toml` on the extracted cell. The cell also passes DRC, LVS with sizes and extraction in that run.

| Case | typ (tt, 27 C) | slow (ss, 125 C) | fast (ff, -40 C) |
|---|---|---|---|
| MAX high, source step, OUT rises | 0.452 us | 0.481 us | 0.471 us |
| MAX high, sink step, OUT falls | 0.479 us | 0.482 us | 0.468 us |
| MAX low, source step, OUT falls | 0.453 us | 0.483 us | 0.473 us |
| MAX low, sink step, OUT rises | 0.507 us | 0.511 us | 0.495 us |
| select_ok | 1 | 1 | 1 |
| node_span_v, widest span of a node over the run | 0.130 V | 0.136 V | 0.137 V |

| Row | Worst | Specification's limit | Status |
|---|---|---|---|
| decision | 0.511 us at slow | 5 us | met |
| select | 1 | 1 | met |

Every case also meets the plan's share of 0.8 us a layer at 30 fF, and no node spans more than 0.14 V, within the plan's swing of about 0.2 V around the threshold. The same runs print the decision for small differences, from 1 nA (or 3 nA) the other way to 1 nA (or 3 nA) this way with MAX high, and the static current of the first inverter, read from VDDA while a sweep holds the node. The current at the node voltage where OUT trips and the largest current over the whole sweep differ by less than 0.2 nA.

| Figure | typ | slow | fast |
|---|---|---|---|
| decision, 1 nA, source side wins | 1.139 us | 1.145 us | 1.344 us |
| decision, 1 nA, sink side wins | 0.991 us | 0.926 us | 0.976 us |
| decision, 3 nA, source side wins | 0.716 us | 0.753 us | 0.810 us |
| decision, 3 nA, sink side wins | 0.657 us | 0.644 us | 0.639 us |
| first inverter at the trip point | 28.0 nA | 28.3 nA | 28.6 nA |
| first inverter, largest over the sweep | 28.2 nA | 28.3 nA | 28.8 nA |

A decision between currents 1 nA apart takes up to 1.34 us, so the tree must wait by the smallest separation that it has to resolve.

![NODE and OUT for one decision at each corner](comparator_decision.svg)

The plot shows NODE and OUT of the first case on the extracted cell at each corner. It is written by `.venv/bin/python benches/comparator_plot.py --netlist build/extracted_comparator/comparator.spice --plot doc/comparator_decision.svg` (`make datasheet-plots`), which takes the extracted netlist from `signoff extract`. The node rises by about 0.12 V before OUT switches, then the follower takes the difference current and the node settles 0.03 to 0.05 V above where it started.

## Corners, crossings and bias spread

You repeat comparator_tr at the crossings ss -40 C and ff 125 C, both at 1.08 V, and with the bias current at 0.54, 1 and 2.26 times 25 nA, with `make check-comparator`. It runs `.venv/bin/python benches/comparator_corners.py` on the extracted netlist, and it fails when a 10 nA case takes longer than 0.8 us, when OUT does not follow the select or when the first inverter draws more than 100 nA. `make test` runs it. The table below is its output for the extracted cell of this release.

| Condition | Bias factor | Fastest 10 nA case (us) | Slowest 10 nA case (us) | 1 nA up (us) | 1 nA down (us) | 3 nA up (us) | 3 nA down (us) | First inverter, peak (nA) | Select right |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0.54 | 0.631 | 0.792 | 1.503 | 1.320 | 0.976 | 0.949 | 15.7 | yes |
| typ | 1 | 0.452 | 0.507 | 1.139 | 0.991 | 0.716 | 0.657 | 28.2 | yes |
| typ | 2.26 | 0.291 | 0.306 | 0.861 | 0.780 | 0.494 | 0.444 | 60.8 | yes |
| slow | 0.54 | 0.669 | 0.795 | 1.575 | 1.246 | 1.046 | 0.933 | 16.0 | yes |
| slow | 1 | 0.481 | 0.511 | 1.145 | 0.926 | 0.753 | 0.644 | 28.3 | yes |
| slow | 2.26 | 0.293 | 0.317 | 0.809 | 0.705 | 0.500 | 0.432 | 60.8 | yes |
| fast | 0.54 | 0.641 | 0.784 | 1.749 | 1.299 | 1.066 | 0.930 | 16.1 | yes |
| fast | 1 | 0.468 | 0.495 | 1.344 | 0.976 | 0.810 | 0.639 | 28.8 | yes |
| fast | 2.26 | 0.281 | 0.329 | 1.004 | 0.776 | 0.574 | 0.431 | 62.2 | yes |
| ss_cold | 0.54 | 0.669 | 0.741 | 2.070 | 1.448 | 1.210 | 0.937 | 13.6 | yes |
| ss_cold | 1 | 0.452 | 0.529 | 1.613 | 1.171 | 0.916 | 0.689 | 24.6 | yes |
| ss_cold | 2.26 | 0.297 | 0.361 | 1.232 | 0.988 | 0.655 | 0.505 | 54.1 | yes |
| ff_hot | 0.54 | 0.468 | 0.671 | 0.948 | 0.896 | 0.687 | 0.726 | 20.3 | yes |
| ff_hot | 1 | 0.354 | 0.452 | 0.703 | 0.677 | 0.510 | 0.516 | 32.5 | yes |
| ff_hot | 2.26 | 0.237 | 0.271 | 0.481 | 0.496 | 0.339 | 0.344 | 65.3 | yes |

Every condition meets the 0.8 us share, but at 0.54 times the bias the slowest case takes 0.795 us at slow, so little margin is left where the bias cell runs low. The first inverter draws at most 65 nA, at ff 125 C with 2.26 times the bias. The comparator's decision time scales roughly with one over the bias current, because the first inverter's output slews at its starved current.

On the schematic netlist, which carries no wiring and no junction areas, the same cases decide in 0.21 to 0.32 us at typ (`.venv/bin/python benches/comparator_corners.py`, whose default netlist is the schematic's), so the layout's parasitics take a third to a half of the extracted decision time. The bench drives the node from ideal current sources. The bank copies that drive it in the tree respond more slowly to a step, and their part counts in the banks' share of the settling budget, not in this table.

## Replica inverter

The cell replica is the comparator's first inverter with its input tied to its output, starved by a copy of its own bias diode, at the same sizes. Its output SW therefore sits at the first inverter's switching point, and a bank's gate buffer can hold the reference's drain there, so that the copies on the comparator nodes see the same drain voltage as their reference (Current-mode MIN/MAX tree on IHP SG13G2, section Inputs and banks). One replica can serve the whole tree, because SW drives only gates. The cell is 19.22 x 8.85 um (170.1 um2 in signoff's figure) and is drawn like the comparator.

| Port | Direction | Description |
|---|---|---|
| SW | voltage out | the first inverter's switching point |
| BIAS | current in | bias current into the bias diode, 25 nA typical |
| VDD, VSS | supply | supplies and the two rings |

The testbench replica_dc sweeps a comparator's node with MAX high, reads the node voltage where OUT trips, and subtracts it from the replica's SW. Both cells have their own bias source of 25 nA. The project's row replica_tracking holds the mean and 3 sigma of 40 mismatch samples within 25 mV at each corner, half of the plan's 50 mV between a copy's drain and the reference's. The figures below come from `signoff run signoff/primitives.toml` on the extracted cells.

| Figure | typ | slow | fast |
|---|---|---|---|
| tracking_mv, mean | -0.39 mV | -0.48 mV | -0.36 mV |
| tracking_mv, sigma | 7.59 mV | 7.71 mV | 7.58 mV |
| tracking_mv, mean and 3 sigma, worst side | -23.2 mV | -23.6 mV | -23.1 mV |
| replica supply current, least to greatest | 23.2 to 33.7 nA | 24.8 to 31.6 nA | 22.3 to 37.2 nA |

The row is met at every corner, but with 1.4 mV of margin at slow. Without mismatch the replica sits within 0.24 mV of the trip point at the four crossings (Primitive cells at the crossings, section Results). A larger first inverter would track better, at the price of more capacitance on every comparator node.

## Checks against hand calculation

A decision takes the node's capacitance times its swing over the difference current. `make check-comparator` makes this check at typ on the extracted cell, and fails when the two differ by more than 30 %. The node carries the bench's 30 fF and 3.6 fF of extracted wiring, and it rises by 0.118 V from before the step (0.810 V) to the moment OUT crosses half the supply (0.928 V). So 33.6 fF x 0.118 V / 10 nA gives 0.40 us, and the simulation gives 0.452 us, 1.13 times as long. The rest is the gate and junction capacitance of the devices on the node, which the extracted netlist holds in the device models rather than as capacitors.

The node must rise above the first inverter's threshold by enough to swing the starved inverter's output, which is why the swing at the decision (0.118 V) is larger than the distance from the resting node to the trip point (about 0.045 V). A hand estimate that takes only that distance would read 0.15 us.

The replica's tracking sigma follows from the devices that set a starved inverter's switching point. The switching point is where the PMOS passes the tail current, so it moves with the PMOS's threshold and with the tail current. The PMOS's threshold spreads by AVt 2.2 mV um over the root of 0.3 um2, which is 4.0 mV. The tail current's mismatch against the bias diode comes from two devices of 1.8 um2. The threshold of each spreads by 3.9 mV um over the root of 1.8 um2, which is 2.9 mV, and at a gm/Id of about 20 1/V that moves its current by 5.8 %, or the PMOS's gate voltage by about 2 mV. One inverter then spreads by the root of 4.0 squared plus twice 2 squared, which is 4.9 mV. The difference of two independent inverters spreads by 1.41 times that, 6.9 mV, against the 7.6 mV that signoff measured.
