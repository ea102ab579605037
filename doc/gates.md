# Logic gates

## Design

The library has its own three static CMOS gates for the enables of the tree: inv, nand2 and and2. An input's enable at a layer is the AND of its decisions below, so the and2 gates drive the switches of layer 3 and of the output, and the inverter serves wherever a complement is needed. and2 is a nand2 followed by an inverter.

Every NMOS is W 0.15 um, L 0.13 um and every PMOS W 0.3 um, L 0.13 um. An enable drives only the gates of a few switch_tg cells, so the smallest devices serve, and they leak least. In nand2 the NMOS with its gate on A sits next to the output and the one on B next to VSS.

The layouts place the kit's nmos and pmos PCells in two rows, the NMOS in one closed ptap ring and the PMOS in one closed ntap ring inside the NWell, with one Metal3 track a net between the rings. inv is 4.82 x 8.81 um, nand2 6.08 x 8.81 um and and2 7.34 x 8.81 um (42.5, 53.6 and 64.7 um2 in signoff's figures).

## Ports

| Cell | Inputs | Output | Function |
|---|---|---|---|
| inv | A | Y | Y = not A |
| nand2 | A, B | Y | Y = not (A and B) |
| and2 | A, B | Y | Y = A and B |

Every cell also has VDD and VSS.

## Sign-off figures

The testbench gates_tr steps A and B through 00, 01, 10 and 11 twice, with 20 ps edges and 250 ns a state, and loads each output with the EN pins of two switch_tg cells. It checks every line of each truth table at the end of the second pass (the project's row gates_logic), reads each gate's delay from the input's edge to the output's at half the supply, the larger of rise and fall, and reads each gate's static supply current at the end of every state, the largest of the four.

The figures below come from `signoff run signoff/primitives.toml` on the extracted cells, which also pass DRC, LVS with sizes and extraction in that run.

| Figure | typ (tt, 27 C) | slow (ss, 125 C) | fast (ff, -40 C) |
|---|---|---|---|
| logic_ok, every truth table right | 1 | 1 | 1 |
| inv delay | 0.098 ns | 0.128 ns | 0.075 ns |
| nand2 delay | 0.147 ns | 0.200 ns | 0.113 ns |
| and2 delay | 0.284 ns | 0.371 ns | 0.215 ns |
| inv static current | 0.014 nA | 0.108 nA | 0.013 nA |
| nand2 static current | 0.174 nA | 0.219 nA | 0.148 nA |
| and2 static current | 0.185 nA | 0.325 nA | 0.153 nA |

The delays are far below the comparator's decision time, so the enables add nothing to speak of to the tree's settling. The static current includes the gate leakage of the two switch enables on each output. At ss 125 C an and2 draws 0.33 nA, so the tree's and2 gates and switch inverters stay well within the plan's 0.2 uA for logic and leakage.
