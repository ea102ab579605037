# Bank option study

These decks are a schematic-level study of the bank options for the issue on the input stage, drain matching and gate buffer. They are not signed-off cells. The bias currents come from ideal sources that stand in for the bias cell, and each deck runs one corner. Change the `.lib` section, `.temp` and the supply value for another corner.

You run a deck from a folder that holds the kit's .spiceinit with `set num_threads=1` added, with PDK_ROOT set and PDK=ihp-sg13g2, for example `ngspice -b in1_step.sp`.

## Cells

| Cell | Purpose |
|---|---|
| pbuf, nbuf | gate buffer that holds the reference drain at the switching point and drives the gate line, class AB with a capacitive zero, biased by a bank copy of a tenth of the bank current and a 1 nA trickle |
| replica | starved inverter with its input tied to its output, which gives the switching point VSW |
| instage | regulated common-gate input stage that holds the IN pin |

## Results

The study ran these decks at typ, slow, fast, ss -40 C and ff 125 C at 1.08 V.

| Figure | Result | Plan's target |
|---|---|---|
| copy error at 25 nA with the copy at VSW, worst over corners | 0.07 nA | 0.3 nA |
| copy error at 25 nA with the copy at 0.5 to 0.7 V, worst | 0.20 nA (NMOS, ff 125 C, 0.7 V) | |
| reference drain against VSW | at most 39 mV | 50 mV |
| bank loop phase margin, 10 to 200 nA, 0 and 0.5 pF | 61.6 degrees or more | 60 degrees |
| PMOS bank, 15 to 35 nA, to 5 % | 1.7 to 3.5 us (0 pF), 5.8 to 10.5 us (0.5 pF) | 0.8 us |
| IN8 path to the NMOS copies, 15 to 35 nA, to 5 % | 9.4 to 13.2 us (0 pF) | 0.5 us for the NMOS bank |
| IN pin at 200 nA, 1.08 V, ss -40 C | 0.359 V | at least 0.3 V |
| input stage loop with 0.5 pF | 48.3 degrees at fast and 10 nA | 60 degrees |
| start-up from a 10 us supply ramp | copies within 5 % after 70 to 80 us | 20 us |

The drain matching meets its budget. The buffer is stable but misses the settling budget by a factor of 3 to 20, because its crossover is only its current gain times the plain line's gm/C. By that scaling it needs about 3 to 4 times the bank current, or a gate line of a quarter of today's capacitance. The input stage loses regulation at ff 125 C, where its amplifier's gate voltage falls near zero, and the start-up is slow because the coupling capacitors recharge through nA diodes. The gate buffer and the input stage were later drawn from the gate buffer and input stage studies and then set aside by the third round of Design review of the tree plan, and the start-up question stays open under unbuilt:startup.
