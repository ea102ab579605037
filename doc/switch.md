# Transmission gate switch

## Design

switch_tg is a transmission gate between A and B with its own enable inverter. An NMOS with its gate on EN and a PMOS with its gate on the inverter's output ENB sit in parallel between A and B, so the switch is on while EN is high. The NMOS body is on VSS and the PMOS body on VDD. In the tree the switches connect copies to the comparator nodes of layers 2 and 3 and to the output node, where an off switch must leak as little as possible.

The pass devices take the geometry that leaks least in the sizing study (Sizing study, section Switch geometry). A minimum-length NMOS leaks least on this kit, and the PMOS leaks least when long.

| Device | Model | W (um) | L (um) | Gate | Source and drain | Body |
|---|---|---|---|---|---|---|
| pass NMOS | sg13_lv_nmos | 0.15 | 0.13 | EN | A, B | VSS |
| pass PMOS | sg13_lv_pmos | 0.15 | 2 | ENB | A, B | VDD |
| inverter NMOS | sg13_lv_nmos | 0.15 | 0.13 | EN | ENB, VSS | VSS |
| inverter PMOS | sg13_lv_pmos | 0.3 | 0.13 | EN | ENB, VDD | VDD |

The layout is 7.64 x 8.46 um (64.6 um2 in signoff's area figure). The four devices are the kit's nmos and pmos PCells. Both NMOS devices sit in one closed ptap ring at the bottom, and both PMOS devices in one closed ntap ring inside the NWell above it. Four Metal2 trunks cross both rings, one each for A, B, ENB and EN, and every terminal meets its trunk on a Via1, so Metal1 stays inside its ring. The inverter's sources are strapped to the ring of their rail in Metal1.

## Ports

| Port | Direction | Description |
|---|---|---|
| A | analog | one side of the switch |
| B | analog | other side of the switch |
| EN | logic in | high turns the switch on |
| VDD | supply | inverter source, PMOS bodies and the ntap ring |
| VSS | supply | inverter source, NMOS bodies and the ptap ring |

A, B and EN are labelled on Metal2 at the top edge of the cell, VDD on the Metal1 of the ntap ring's top bar and VSS on the Metal1 of the ptap ring's bottom bar. The switch is symmetric, so either side may face the node.

## Generating the switch

You build the switch with the rest of the library by `make`. To build it alone, name the cell.

```
.venv/bin/python -m currentmode.schematic --out build/spice --cell switch_tg
klayout -zz -r currentmode/layout/__main__.py -rd out=build/gds -rd cell=switch_tg
```

Run the second command with KLAYOUT_PATH set to `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, or it stops because the kit's PCells are not loaded. The layout generator checks that each PCell draws its Activ and poly where its plan expects them and stops with an error otherwise.

## Sign-off figures

`signoff run signoff/primitives.toml` passes DRC, LVS with sizes and extraction on switch_tg, and an earlier `--only drc,lvs,pex` run of it reported 4 devices and 5 ports matched and 6.0 fF of extracted wiring.

The testbench switch_dc holds EN at 0 V and puts VDD and 0 V on A and B in both orders, so the switch sees 1.2 V at the locked corners and 1.08 V at the low-supply crossings. For each order it takes the larger of the current that enters at the high side and the current that leaves at the low side. The two differ by the junction leakage of each side, and in the tree the node may face either side. The figures below come from `signoff run signoff/primitives.toml` on the extracted netlist, and `signoff sim signoff/primitives.toml switch_dc --corner CORNER` reads the same.

| Figure | typ (tt 27 C) | slow (ss 125 C) | fast (ff -40 C) | Specification's limit | Status |
|---|---|---|---|---|---|
| off_leakage_na | 0.0035 nA | 0.0404 nA | 0.0012 nA | 1 nA | met |
| off_leakage_ab_na, A high | 0.0035 nA | 0.0404 nA | 0.0012 nA | | |
| off_leakage_ba_na, B high | 0.0035 nA | 0.0404 nA | 0.0012 nA | | |

On the schematic (`--schematic`) the leakage reads 0.0036, 0.0404 and 0.0013 nA.

## On-resistance

With EN at VDD, one side is held at a voltage while 100 nA enters at the other. The on-resistance is the voltage across over that current. The figures come from the same runs as the leakage, and the switch is symmetric, so A and B read alike.

| Held side at | typ | slow | fast |
|---|---|---|---|
| 0.2 V (ron_b0p2_kohm, ron_a0p2_kohm) | 4.2 kohm | 5.8 kohm | 3.5 kohm |
| 0.6 V (ron_b0p6_kohm, ron_a0p6_kohm) | 41.7 kohm | 67.8 kohm | 22.6 kohm |
| 1.0 V (ron_b1p0_kohm, ron_a1p0_kohm) | 175.9 kohm | 262.6 kohm | 126.9 kohm |

Near VDD only the 2 um PMOS conducts, so the resistance climbs. At 100 nA the largest figure drops 26 mV, and with a 30 fF node its time constant is 8 ns.

## Leakage against temperature

![Off current of switch_tg against temperature](switch_leakage.svg)

The plot is written by `.venv/bin/python benches/switch_leakage.py` (`make datasheet-plots`), which runs ngspice on the schematic netlist at ss and ff, VDD 1.2 V, from -40 to 125 C in steps of 15 C. It also writes the points to build/switch_leakage/leakage.csv. Each curve takes the worse order. With 1.2 V across, the figure is taken as in switch_dc. With the node at 0.6 V, the figure is the current at the node's terminal, with the far side at VSS or at VDD. The NMOS sets the leakage towards VSS. Towards VDD the NMOS source sits at the node's 0.6 V and the PMOS, whose source is then the far side, leaks least at its 2 um length, so that case leaks 9 to 14 times less at ff.

## Node leakage in the tree

An off switch leaks between its node, near 0.6 V, and the drain of an unselected copy, which has collapsed to its rail. An unselected NMOS sink copy pulls its drain down to VSS, and an unselected PMOS output copy pulls its drain up to VDD. The plan budgets the three off sink-side switches of a layer-3 node at 0.2 nA and the seven off output switches at 0.3 nA, at ss 125 C. The same script prints these sums, each switch in its worse order, with the node at 0.6 V. `make test` runs it as `make check-leakage`, which fails when a sum at ss 125 C misses its budget or the hand check below disagrees.

| Node | Off switches | Far side | ss 125 C, 1.2 V | ff 125 C, 1.08 V | Budget |
|---|---|---|---|---|---|
| layer 3, sink side | 3 | VSS | 0.031 nA, met | 4.64 nA, missed | 0.2 nA |
| output | 7 | VDD | 0.068 nA, met | 0.81 nA, missed | 0.3 nA |

Both nodes meet their budgets at the slow corner. At the crossing of ff 125 C and 1.08 V, both miss, as the plan expects of that crossing. The layer-3 sink side misses by a factor of 23, because its far side sits at VSS, where the minimum-length NMOS leaks 1.5 nA.

### Dump node fallback for the output node

The plan's fallback steers the unselected output copies into a dump node held at the output's voltage. The script repeats the output node's sum with the far side held within 10, 50, 100 and 200 mV of the node, above and below. With both ends near 0.6 V, both pass devices see a strongly negative gate voltage, and what remains is the junction leakage of the node's own diffusions.

| Far side within | ss 125 C, 1.2 V | ff 125 C, 1.08 V |
|---|---|---|
| 10 mV | 0.049 nA | 0.046 nA |
| 200 mV | 0.049 nA | 0.047 nA |

The fallback brings the output node to 0.047 nA at ff 125 C, within its 0.3 nA budget, even with 200 mV of offset. The dump node must take the currents of the seven unselected copies, 0.7 uA with the idd testbench's 100 nA inputs and up to 1.4 uA at 200 nA. Since the output node already meets its budget at ss 125 C, the fallback is not drawn.

## Hand check

The script checks the simulation against the off-current table of the sizing study (Sizing study, section Off current, row W 0.15 um), which holds one device with 1.2 V across in its worse direction. At ff 125 C the table gives 2.11 nA for the NMOS at L 0.13 um and 0.109 nA for the PMOS at L 2 um, so seven switches leak 7 x 2.219 = 15.53 nA. The simulation of seven switches with 1.2 V across at ff 125 C gives 7 x 2.239 = 15.67 nA, 1.009 times the table. The script fails when the two differ by more than 15 %, which a factor of 2 in either direction breaks.

The check is made at ff 125 C because channel leakage dominates there. At ss 125 C the junction leakage of the low side is a third of the switch's figure, and the table leaves it out.

## Open items

The node sums at the ff 125 C crossing miss their budgets, 4.64 nA against 0.2 nA on the layer-3 sink side and 0.81 nA against 0.3 nA on the output node. Both stand in signoff/pending. The output node has the dump node fallback above. The layer-3 sink side has no fallback in the plan yet. Steering the unselected sink copies into a node held near the comparator's threshold would remove most of the voltage across its switches, as the dump node does for the output, but it is not studied here.
