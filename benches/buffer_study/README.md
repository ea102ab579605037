# Gate buffer study

These decks hold the schematic design of the gate buffers for the 10-copy mirror banks, gate_buffer_p for the PMOS bank and gate_buffer_n for the NMOS bank, and measure them at the five corners and under mismatch. They are not signed-off cells, and the figures below are schematic figures without layout parasitics.

The cells use kit devices only. The testbenches drive them with ideal sources for the input current, the switching point, the copies' drains and the 1 nA trickle that stands in for the bias cell. Each deck runs one corner.

## Design

Each buffer is a current conveyor. Two complementary source followers join at the reference drain D and hold it at the switching point SW. Two level diodes on SW set the followers' gates one gate-source voltage either side of SW, so both followers carry a small quiescent current when D sits at SW. When the bank's reference current and the input current differ, D moves and one follower takes the difference. Fold mirrors, cascoded at SW, carry each follower's current to a push-pull output, which copies it onto the gate line G. The fold mirrors have a gain of 3 in gate_buffer_p and 4 in gate_buffer_n, and the output mirrors a gain of 2, so the follower current reaches the gate line with a gain of 6 and 8. The gate line moves until the reference current matches the input again.

Each buffer draws its bias from the bank. A bias copy inside the cell, a series stack whose gates sit on G and whose source sits on the bank's rail, carries a fixed share of the bank current into the bias diode on BIAS. The 1 nA trickle joins it there and starts the buffer when the bank carries no current. The quiescent current therefore follows the bank current.

The cells follow the layout generator's rules. Every PMOS body is on VDD and every NMOS body on VSS. Every device has one gate. Where two devices must match in a ratio, the larger one is repeated instances of the smaller one, so the mirrors keep their ratio at every corner. No device is longer than 10 um, and only the bias copies are longer than 8 um. The fold and output units that must match are repeated instances of one size.

gate_buffer_n has one stage more than gate_buffer_p. Its bias copy must be as narrow as the kit allows to keep its share small, and the share of so narrow a device spreads from 1/7 of the input current at ss -40 C to 1/2.7 at fast. A compensation diode of the same width, nbias, feeds mirrors twice as wide, so the spread cancels in the level currents.

buffer_cells.lib holds the two buffers and the two banks.

| Cell | Purpose |
|---|---|
| gate_buffer_p | gate buffer of a PMOS bank, gain 6 from follower to gate line |
| gate_buffer_n | gate buffer of an NMOS bank, gain 8 from follower to gate line |
| pbank | PMOS bank of a reference and ten copies, each two devices of W 2 um, L 10 um in series |
| nbank | NMOS bank of a reference and ten copies, each eight devices of W 0.8 um, L 8.75 um in series |
| punit, nunit | the series stacks from which the banks are built |

### Ports

The two buffers have the same ports in the same order.

| Port | gate_buffer_p | gate_buffer_n |
|---|---|---|
| D | reference drain of the bank, held at SW | same |
| SW | switching point, which also biases the cascodes | same |
| G | gate line of the bank | same |
| BIAS | trickle input, 1 nA flowing into the port | trickle output, 1 nA drawn out of the port |
| VDD | supply, source of the PMOS bank | supply |
| VSS | ground | ground, source of the NMOS bank |

| Port of pbank and nbank | Description |
|---|---|
| d | reference drain, apart from the gate line |
| g | gate line |
| o1 to o10 | drains of the ten copies |
| vdd (pbank), vss (nbank) | source and body of the reference and copies |

### Devices of gate_buffer_p

The nets are given as drain, gate, source and body.

| Device | Type | W | L | Instances | Drain, gate, source, body |
|---|---|---|---|---|---|
| xcopy1 to xcopy6 | PMOS | 0.2 um | 10 um | 6 in series | bias to vdd through copy1 to copy5, gate g, body vdd |
| xbias1, xbias2 | NMOS | 0.3 um | 2 um | 2 in parallel | bias, bias, vss, vss |
| xfeed | NMOS | 0.3 um | 2 um | 1 | pbias, bias, vss, vss |
| xpbias | PMOS | 1 um | 2 um | 1 | pbias, pbias, vdd, vdd |
| xupper_bias | PMOS | 1 um | 2 um | 1 | upper, pbias, vdd, vdd |
| xupper_level | NMOS | 0.3 um | 4 um | 1 | upper, upper, sw, vss |
| xlower_level | PMOS | 0.5 um | 0.5 um | 1 | lower, lower, sw, vdd |
| xlower_bias | NMOS | 0.3 um | 2 um | 1 | lower, bias, vss, vss |
| xtop | PMOS | 1 um | 0.5 um | 1 | top, top, vdd, vdd |
| xfollow_n1, xfollow_n2 | NMOS | 0.3 um | 4 um | 2 in parallel | top, upper, d, vss |
| xfollow_p1, xfollow_p2 | PMOS | 0.5 um | 0.5 um | 2 in parallel | bottom, lower, d, vdd |
| xbottom | NMOS | 0.3 um | 4 um | 1 | bottom, bottom, vss, vss |
| xtop_copy1 to xtop_copy3 | PMOS | 1 um | 0.5 um | 3 in parallel | top_cascode, top, vdd, vdd |
| xtop_cascode | PMOS | 1.5 um | 0.3 um | 1 | pull_gate, sw, top_cascode, vdd |
| xpull_diode1 to xpull_diode3 | NMOS | 0.3 um | 4 um | 3 in parallel | pull_gate, pull_gate, vss, vss |
| xbottom_copy1 to xbottom_copy3 | NMOS | 0.3 um | 4 um | 3 in parallel | bottom_cascode, bottom, vss, vss |
| xbottom_cascode | NMOS | 0.9 um | 0.3 um | 1 | push_gate, sw, bottom_cascode, vss |
| xpush_diode1 to xpush_diode3 | PMOS | 0.75 um | 0.5 um | 3 in parallel | push_gate, push_gate, vdd, vdd |
| xpull1 to xpull6 | NMOS | 0.3 um | 4 um | 6 in parallel | pull_drain, pull_gate, vss, vss |
| xpull_cascode | NMOS | 1.8 um | 0.3 um | 1 | g, sw, pull_drain, vss |
| xpush1 to xpush6 | PMOS | 0.75 um | 0.5 um | 6 in parallel | push_drain, push_gate, vdd, vdd |
| xpush_cascode | PMOS | 3 um | 0.3 um | 1 | g, sw, push_drain, vdd |

The cell has 48 devices and 45.9 um2 of gate area, of which the bias copy takes 12.0 um2. The bias copy is a stack of W 0.2 um and 60 um of length, 1/30 of a bank unit by size.

### Devices of gate_buffer_n

| Device | Type | W | L | Instances | Drain, gate, source, body |
|---|---|---|---|---|---|
| xcopy1 to xcopy8 | NMOS | 0.15 um | 10 um | 8 in series | bias to vss through copy1 to copy7, gate g, body vss |
| xbias | PMOS | 3.5 um | 2 um | 1 | bias, bias, vdd, vdd |
| xfeed | PMOS | 0.3 um | 2 um | 1 | nbias, bias, vdd, vdd |
| xnbias | NMOS | 0.15 um | 8 um | 1 | nbias, nbias, vss, vss |
| xfeed_p | NMOS | 0.3 um | 8 um | 1 | pbias, nbias, vss, vss |
| xpbias | PMOS | 1 um | 2 um | 1 | pbias, pbias, vdd, vdd |
| xupper_bias | PMOS | 1 um | 2 um | 1 | upper, pbias, vdd, vdd |
| xupper_level | NMOS | 0.3 um | 4 um | 1 | upper, upper, sw, vss |
| xlower_level | PMOS | 0.5 um | 0.5 um | 1 | lower, lower, sw, vdd |
| xlower_bias | NMOS | 0.3 um | 8 um | 1 | lower, nbias, vss, vss |
| xtop | PMOS | 1 um | 0.5 um | 1 | top, top, vdd, vdd |
| xfollow_n1, xfollow_n2 | NMOS | 0.3 um | 4 um | 2 in parallel | top, upper, d, vss |
| xfollow_p1, xfollow_p2 | PMOS | 0.5 um | 0.5 um | 2 in parallel | bottom, lower, d, vdd |
| xbottom | NMOS | 0.3 um | 4 um | 1 | bottom, bottom, vss, vss |
| xtop_copy1 to xtop_copy4 | PMOS | 1 um | 0.5 um | 4 in parallel | top_cascode, top, vdd, vdd |
| xtop_cascode | PMOS | 2 um | 0.3 um | 1 | pull_gate, sw, top_cascode, vdd |
| xpull_diode1 to xpull_diode4 | NMOS | 0.3 um | 3 um | 4 in parallel | pull_gate, pull_gate, vss, vss |
| xbottom_copy1 to xbottom_copy4 | NMOS | 0.3 um | 4 um | 4 in parallel | bottom_cascode, bottom, vss, vss |
| xbottom_cascode | NMOS | 1.2 um | 0.3 um | 1 | push_gate, sw, bottom_cascode, vss |
| xpush_diode | PMOS | 1 um | 1 um | 1 | push_gate, push_gate, vdd, vdd |
| xpull1 to xpull8 | NMOS | 0.3 um | 3 um | 8 in parallel | pull_drain, pull_gate, vss, vss |
| xpull_cascode | NMOS | 2.4 um | 0.3 um | 1 | g, sw, pull_drain, vss |
| xpush1, xpush2 | PMOS | 1 um | 1 um | 2 in parallel | push_drain, push_gate, vdd, vdd |
| xpush_cascode | PMOS | 4 um | 0.3 um | 1 | g, sw, push_drain, vdd |

The cell has 50 devices and 59.1 um2 of gate area, of which the bias copy takes 12.0 um2. The bias copy is the smallest drawable stack, eight devices of the narrowest width at the longest unit length. By size it is 1/6.1 of a bank unit, and it carries 1/4 of the bank current at typ. A shorter stack carries a larger share, and its current alone would take most of the current budget.

The pull units of gate_buffer_n are 3 um long against 4 um for the bottom mirror on purpose. At ff 125 C the NMOS threshold is close to zero, so the NMOS diodes run at two thermal voltages and the fold mirrors lose their ratio, and the pull devices also run at a low drain voltage when the gate line is low. The shorter pull units balance the two fold paths there. The balance is sensitive. With pull units of 4 um the copy error at ff 125 C, 1.08 V and 25 nA is 1.19 nA instead of 0.04 nA.

### Mismatch at D

Under mismatch the buffer adds an error at D that all ten copies share. At equilibrium the gate line draws no current, so the pull and push currents are equal. The two follower currents then differ by the follower quiescent current times the mismatch of the two fold paths, and that difference flows into D. Four mirror pairs set the paths, the top diode to the top copies, the pull diode to the pull devices, the bottom diode to the bottom copies and the push diode to the push devices. The followers and the level diodes only set the quiescent current, and a Monte Carlo run of the former PMOS cell at fast with mismatch on them alone gives 0.001 nA.

You can estimate the error from the threshold spread of each pair. A pair's ratio error is gm/Id times the combined threshold spread of its two sides, where one side of k units of area A has a spread of A_VT / sqrt(k A). The kit's mismatch model gives A_VT = 3.9 mV um for NMOS and 2.2 mV um for PMOS. The error sigma at D is the quiescent current times the root sum of squares of the four pairs' ratio errors. The table gives the estimate at fast and 25 nA, where gm/Id is near 39 and the error is largest.

| Pair | gate_buffer_p | gate_buffer_n | Former cells |
|---|---|---|---|
| top diode to top copies | 14.0 % | 13.6 % | 17.1 % |
| pull diode to pull | 9.9 % | 9.8 % | 21.6 % |
| bottom diode to bottom copies | 15.9 % | 15.6 % | 28.3 % |
| push diode to push | 9.6 % | 10.5 % | 18.1 % |
| all four | 25.3 % | 25.2 % | 43.5 % |
| follower quiescent current | 3.75 nA | 2.7 nA | 3.77 nA (PMOS) |
| error sigma at D | 0.95 nA | 0.68 nA | 1.64 nA (PMOS) |

The Monte Carlo runs below agree with the estimate within about 10 %, once the bank's own copy spread of 0.3 nA (PMOS) and 0.4 nA (NMOS) is taken out.

Two things limit the error, and both also set the loop's phase margin. The follower quiescent current sets the pole at D, which costs about 7 degrees at ss -40 C and 25 nA. The fold mirror devices set the poles at TOP, BOTTOM, PULL_GATE and PUSH_GATE, each at the diode's transconductance over the node's gate capacitance. A pair's error squared therefore grows with the quiescent current times the pole frequency, and both must follow the crossover. At a fixed phase margin the error is proportional to the crossover frequency, so a third of the error takes a loop three times slower.

The present sizes take what the split of the gain allows. A fold gain above 1 gives the output diodes more current, so they can be larger for the same pole. In a trial at fast with the former unit sizes, a fold gain of 3 alone cut the error sigma by about a fifth and raised the margin at ss -40 C by about 4 degrees. In gate_buffer_p the pull diode is three units of the bottom diode's size, so the two NMOS fold diodes run at one current density and the paths stay balanced at ff 125 C. gate_buffer_n balances them with shorter pull units, as the note below its device table explains.

## Testbench

Every deck puts the buffer in front of its bank. SW and the ten copies' drains sit at 0.6 V, and the trickle is 1 nA. D carries 20 fF of wiring, and the gate line 100 fF (PMOS) or 150 fF (NMOS) besides the bank's gates. In the PMOS decks the input current flows through the input stage's common-gate NMOS, W 0.15 um, L 10 um, with its gate at 0.5 V, so D also carries that device's drain. Its source settles near 0.25 V. In the NMOS decks an ideal source feeds the input current into D.

The DC decks run the buffer and its trickle from a source of their own, and the buffer current is the current of that source, bias copy included. The copy error is the copy current minus the input current, and the decks report the copy of largest error among the ten, with its sign. Ammeters on the reference drain and on the buffer's D and G ports, and the followers' channel currents, split the error into its parts.

The loop decks break the loop at the gate line. A 1 TH inductor carries the operating point from the buffer's output to the bank's gate line, and a 1 F capacitor drives the bank's gate line with the AC source. A second bank, with its reference drain following the real one, loads the buffer's output as the real bank would. The phase margin is 180 degrees plus the phase at the first falling unity crossing of the loop gain.

The bias copy sits inside the cell on the buffer's output, so its own loop stays closed in the loop decks. At cold corners that loop makes the buffer's output conductance slightly negative at low frequencies. In pbuf_loop.sp at ss -40 C and 200 nA, for example, the loop gain reads 74.7 dB at 180 degrees at 1 mHz and -172.9 degrees at 10 Hz, and it turns to -90 degrees by about 1 kHz. The loop around the bank is stable all the same, since its gain there is far above unity. So the phase at 10 Hz cannot tell the sign, and the decks judge the sign at the crossing. The phase at the crossing, wrapped into -180 to 180 degrees, must lie below 0. A loop of the wrong sign reads above 0 there and stops the deck with an error.

The step decks measure as the mirror step testbench does. An operating point at the final input current gives each copy's final current. The input then steps at 1 us in 10 ns, and the settling time is the time from 1 us until the slowest of the ten copies last enters 5 % of its final current. The run lasts 31 us, and the deck stops with an error if any copy is still outside 5 % at the end. The decks step from 15 to 35 nA and back and from 100 to 200 nA and back. As a cross-check of the phase margin, the same deck steps the input from 25 to 26 nA and reports the overshoot of copy 1 against the size of the step.

The Monte Carlo decks run the DC testbench at 25 nA with the kit's mismatch corner libraries, mos_tt_mismatch, mos_ss_mismatch and mos_ff_mismatch. Every device of the buffer and of the bank draws its own mismatch. The deck runs 40 samples one after another in one ngspice run. Sample N sets the random seed to N with setseed and reads the circuit again with mc_source, so each sample is the same in every run. Each sample prints the copy error of copy 1, and the deck then prints the mean, the sigma and the mean plus and minus 3 sigma of the 40 samples. The sign-off testbench of the banks reads the same figure.

## Running a deck

You run a deck from a folder that holds the kit's .spiceinit with `set num_threads=1` added, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2, for example `ngspice -b /work/main/benches/buffer_study/pbuf_dc.sp`. Each deck includes buffer_cells.lib from its own folder. A run takes a few seconds, a step deck about half a minute and a Monte Carlo deck about 20 seconds.

| Deck | Set to | Prints |
|---|---|---|
| pbuf_dc.sp, nbuf_dc.sp | ff 125 C, 1.08 V | at 10, 25, 100 and 200 nA, as in d_sw_mv_10n, the figures d_sw_mv (D against SW), copy_error_na (worst copy error), buffer_na (buffer current) and gate_v (gate line), then the break-down below |
| pbuf_loop.sp, nbuf_loop.sp | slow | for 10, 25 and 200 nA, input_current, then gain_10hz_db, crossover_hz and phase_margin_deg |
| pbuf_step.sp, nbuf_step.sp | slow | step_from_na and step_to_na of each step, then settle_us_up, settle_us_down, settle_us_high_up, settle_us_high_down and overshoot_pct |
| pbuf_mc.sp, nbuf_mc.sp | fast with mismatch | copy_error_na_1 to copy_error_na_40, then mean_na, sigma_na, low_na and high_na (mean minus and plus 3 sigma) |
| measure_check.sp | no kit | one line per check of the measurements, then "measurement check passed" |

The DC decks print these figures of the break-down, each a current in nA.

| Figure | Meaning |
|---|---|
| reference_error_na | reference current against the input current |
| buffer_d_na | buffer current into D |
| output_na | buffer current into G, which is the gate current of the bank |
| mirror_na | follower current into D beyond what output_na needs, the fold mirror imbalance |
| leakage_na | junction leakage of the buffer's devices into D |
| input_leak_na | current the input device draws from D beyond the input current (PMOS decks) |
| pull_vds_mv | drain-source voltage of the pull devices in mV (NMOS decks) |

ngspice also prints its own measure results, such as crossover_hz, in a wider format. The deck's own line is the one with the figure's name at the start.

For another corner you change the corner block at the top of the deck, that is the .lib line, .temp and the supply parameter. In the Monte Carlo decks you keep the _mismatch ending of the library name, for example mos_tt_mismatch at typ. The cells hold no MIM capacitor, so the decks need no cornerCAP.lib section.

| Corner | cornerMOSlv.lib | .temp | supply |
|---|---|---|---|
| typ | mos_tt | 27 | 1.2 |
| slow | mos_ss | 125 | 1.2 |
| fast | mos_ff | -40 | 1.2 |
| ss -40 C, 1.08 V | mos_ss | -40 | 1.08 |
| ff 125 C, 1.08 V | mos_ff | 125 | 1.08 |

For another trickle you change the trickle_current parameter.

A deck that cannot give a figure prints a line that begins with ERROR and exits with status 1. This happens when a copy's current or a device's current is missing, when a Monte Carlo run has fewer than 40 samples with a copy error, when the loop gain has no unity crossing, when its phase at the crossing lies at or above 0 degrees, or when a copy is not within 5 % of its final current at the end of the run. The decks also turn off ngspice's last fallback for the operating point, a transient run whose end need not be settled, so a failed operating point ends the run with status 1. Dynamic gmin stepping stays on, and ngspice notes it at most points.

measure_check.sp runs the measurement lines on waveforms and loops with known answers. It checks the worst copy error with unequal values in both orders, a missing copy, the slowest copy in both orders, copies that end just inside and just outside 5 % on either side, the overshoot, and the phase margin of a known loop of 51.90 degrees and of the same loop with its first pole in the right half plane, 51.75 degrees. It checks that both loops with the wrong sign stop the deck, that the wrapping keeps a margin of 1 degree and catches a margin of -1 degree, and that a loop below unity gives no crossing. It exits with status 1 if a check fails.

## Results

The figures below come from the eight decks at the five corners with the 1 nA trickle, and measure_check.sp passes all its checks.

### Monte Carlo

The table gives the copy error of copy 1 at 25 nA over 40 samples, in nA, from pbuf_mc.sp and nbuf_mc.sp. The former cells were run in the same testbench with the same seeds for comparison.

| Corner | Bank | Mean | Sigma | Mean minus 3 sigma | Mean plus 3 sigma | Former sigma |
|---|---|---|---|---|---|---|
| typ | PMOS | 0.073 | 0.585 | -1.68 | 1.83 | 0.967 |
| slow | PMOS | -0.009 | 0.566 | -1.71 | 1.69 | 1.020 |
| fast | PMOS | 0.107 | 0.935 | -2.70 | 2.91 | 1.565 |
| typ | NMOS | 0.123 | 0.502 | -1.38 | 1.63 | 0.866 |
| slow | NMOS | 0.266 | 0.483 | -1.18 | 1.72 | 0.905 |
| fast | NMOS | 0.163 | 0.731 | -2.03 | 2.36 | 1.359 |

The sigma includes the bank's own spread of one copy against the reference, about 0.3 nA (PMOS) and 0.4 nA (NMOS). Without it the buffer adds about 0.88 nA (PMOS) and 0.61 nA (NMOS) at fast. The specification's rows ask for the mean and 3 sigma within 3 nA, and the figures stay within 2.91 nA. With 40 samples the sigma itself is uncertain by about 11 %.

### DC figures

The four figures in each cell are at 10, 25, 100 and 200 nA. They come from pbuf_dc.sp and nbuf_dc.sp.

| Corner | D against SW, mV | Worst copy error, nA | Buffer current, nA | Gate line at 10 nA |
|---|---|---|---|---|
| PMOS, typ | 5.9, 5.8, 5.5, 5.3 | -0.003, -0.014, -0.062, -0.132 | 33.8, 47.0, 111.4, 193.2 | 0.856 V |
| PMOS, slow | 9.1, 8.8, 8.0, 7.5 | -0.072, -0.093, -0.140, -0.203 | 55.1, 65.2, 119.9, 193.9 | 0.885 V |
| PMOS, fast | 4.5, 4.4, 4.3, 4.3 | -0.009, -0.024, -0.083, -0.161 | 40.1, 59.9, 142.5, 240.0 | 0.867 V |
| PMOS, ss -40 C, 1.08 V | 2.3, 2.2, 1.9, 1.8 | 0.001, -0.003, -0.014, -0.028 | 21.3, 28.8, 70.1, 125.4 | 0.650 V |
| PMOS, ff 125 C, 1.08 V | 6.9, 6.7, 6.3, 5.9 | 0.285, 0.064, -0.224, -0.485 | 433.7, 447.3, 508.5, 586.1 | 0.863 V |
| NMOS, typ | 4.1, 4.3, 4.5, 4.3 | 0.071, 0.038, -0.185, -0.448 | 29.5, 52.6, 152.7, 277.4 | 0.251 V |
| NMOS, slow | 6.7, 6.9, 6.7, 6.2 | 0.278, 0.196, -0.135, -0.428 | 50.5, 72.1, 176.0, 308.3 | 0.227 V |
| NMOS, fast | 3.1, 3.3, 3.6, 3.5 | 0.068, 0.026, -0.248, -0.569 | 37.7, 65.5, 179.7, 321.3 | 0.250 V |
| NMOS, ss -40 C, 1.08 V | 1.2, 1.1, 0.8, 0.7 | 0.002, -0.002, -0.062, -0.236 | 20.0, 36.0, 111.7, 208.1 | 0.328 V |
| NMOS, ff 125 C, 1.08 V | 6.3, 7.1, 8.1, 8.3 | 0.742, 0.035, -1.843, -3.654 | 306.4, 333.8, 450.3, 594.1 | 0.151 V |

D stays within 9.1 mV of SW everywhere. At 25 nA the worst copy error is 0.196 nA, at slow in the NMOS bank. At 100 nA of input the buffer draws 111.4, 119.9 and 142.5 nA (PMOS) and 152.7, 176.0 and 179.7 nA (NMOS) at typ, slow and fast. The fold gain costs this current, since the fold diodes now carry three or four times the follower current.

At ff 125 C and 1.08 V the NMOS buffer brings the gate line down to 0.151 V at 10 nA. The pull devices then still have 150 mV across them, which is 4.4 thermal voltages, so they stay saturated and the output stays in control.

### Copy error at 25 nA, part by part

The table splits the worst copy error at 25 nA into what each part adds to it, in nA. It comes from the break-down figures of pbuf_dc.sp and nbuf_dc.sp. The output part is the bank's gate current that the output delivers, divided by the gain of 6 or 8 from follower to gate line. The copies against the reference part includes the input device's current at D.

| Corner | Copy error | Output | Fold mirror imbalance | Leakage at D | Copies against reference |
|---|---|---|---|---|---|
| PMOS, slow | -0.093 | -0.009 | -0.032 | -0.054 | 0.002 |
| PMOS, ff 125 C, 1.08 V | 0.064 | -0.045 | 0.162 | -0.051 | -0.002 |
| NMOS, slow | 0.196 | -0.013 | 0.162 | 0.054 | -0.007 |
| NMOS, ff 125 C, 1.08 V | 0.035 | -0.108 | 0.099 | 0.051 | -0.007 |

### Loop phase margin

The table gives the phase margin in degrees from pbuf_loop.sp and nbuf_loop.sp.

| Corner | PMOS, 10 nA | PMOS, 25 nA | PMOS, 200 nA | NMOS, 10 nA | NMOS, 25 nA | NMOS, 200 nA |
|---|---|---|---|---|---|---|
| typ | 66.1 | 62.6 | 66.1 | 62.6 | 63.7 | 69.6 |
| slow | 72.0 | 66.1 | 63.7 | 70.9 | 68.6 | 70.5 |
| fast | 70.1 | 68.2 | 69.5 | 66.7 | 67.0 | 70.6 |
| ss -40 C, 1.08 V | 63.9 | 60.2 | 66.3 | 60.7 | 63.1 | 71.6 |
| ff 125 C, 1.08 V | 84.3 | 80.7 | 74.4 | 85.2 | 80.4 | 75.4 |

The margin is at least 60.2 degrees for the PMOS bank and 60.7 degrees for the NMOS bank, both at ss -40 C and 1.08 V. The loop gain at 10 Hz is 30.8 to 74.9 dB (PMOS) and 21.2 to 70.6 dB (NMOS), and the crossover lies between 87 and 506 kHz (PMOS) and between 54 and 372 kHz (NMOS).

### Step response

The table gives the time until the slowest copy stays within 5 % of its final current, in us, from pbuf_step.sp and nbuf_step.sp.

| Corner | PMOS, 15 to 35 nA | PMOS, 35 to 15 nA | PMOS, 100 to 200 nA | PMOS, 200 to 100 nA | NMOS, 15 to 35 nA | NMOS, 35 to 15 nA | NMOS, 100 to 200 nA | NMOS, 200 to 100 nA |
|---|---|---|---|---|---|---|---|---|
| typ | 1.72 | 2.39 | 0.77 | 1.03 | 2.52 | 3.61 | 1.12 | 1.52 |
| slow | 1.97 | 2.86 | 0.86 | 1.15 | 3.23 | 4.85 | 1.44 | 1.97 |
| fast | 1.53 | 2.30 | 0.68 | 0.95 | 2.09 | 3.10 | 0.91 | 1.26 |
| ss -40 C, 1.08 V | 1.84 | 2.53 | 0.91 | 1.20 | 2.59 | 3.56 | 1.34 | 1.66 |
| ff 125 C, 1.08 V | 2.39 | 3.67 | 0.89 | 1.29 | 3.75 | 5.65 | 1.51 | 2.08 |

The overshoot of the 25 to 26 nA step is at most 6.8 % (PMOS) and 3.6 % (NMOS), both at ss -40 C and 1.08 V, and at most 4.0 % elsewhere.

## What falls short

The targets are a buffer error sigma of at most 0.3 nA at 25 nA at typ, slow and fast, a phase margin of 60 degrees, a copy error within 0.3 nA at 25 nA, D within 50 mV of SW, a settling time of at most 3.5 us (PMOS) and 5 us (NMOS) at typ, slow and fast, and a buffer current of at most 100 nA at 100 nA of input. The buffers meet all of them but the error sigma and the current.

| Target | Bank | Figure | Limit |
|---|---|---|---|
| buffer error sigma at 25 nA, typ, slow, fast | PMOS | about 0.49, 0.47, 0.88 nA | 0.3 nA |
| buffer error sigma at 25 nA, typ, slow, fast | NMOS | about 0.30, 0.27, 0.61 nA | 0.3 nA |
| buffer current at 100 nA, typ, slow, fast | PMOS | 111.4, 119.9, 142.5 nA | 100 nA |
| buffer current at 100 nA, typ, slow, fast | NMOS | 152.7, 176.0, 179.7 nA | 100 nA |

The buffer error sigma is the Monte Carlo sigma with the bank's own spread of 0.3 nA (PMOS) and 0.4 nA (NMOS) taken out, so it is an estimate. The NMOS buffer is near the target at typ and slow and misses it at fast. The error sigma cannot reach 0.3 nA in this topology at the present speed. As the section on mismatch at D explains, the error is proportional to the crossover frequency for a given phase margin, and the margin at ss -40 C is already at 60 degrees. Reaching 0.3 nA at fast takes a loop about three times slower, and that breaks the settling targets, since the NMOS bank already settles in 4.85 us at slow. The bank's rows in the specification still hold, with 3 sigma within 2.91 nA against 3 nA, but with little room.

The NMOS bias copy costs a fixed 1/4 of the bank current at typ and 1/2.7 at fast. That is 20 to 26 nA at 100 nA before the buffer itself draws anything, and no drawable stack is smaller.

At ff 125 C and 1.08 V the buffers draw 434 to 586 nA (PMOS) and 306 to 594 nA (NMOS), because the NMOS diodes of the bias mirrors lose their ratio there too. The copy error there grows to 0.742 nA at 10 nA and -3.654 nA at 200 nA in the NMOS bank, and to 0.285 and -0.485 nA in the PMOS bank. The target at 25 nA holds.

## Not covered

The decks run the trickle at 1 nA only, so the spread of the bias trickle is not covered. They do not cover mismatch at other input currents than 25 nA, the input stage beyond its common-gate device, start-up from a supply ramp, or layout and its parasitic capacitance. The switching point, the copies' drains and the input current come from ideal sources.

## Outcome

The gate buffers of this study were drawn, with smaller output stages, as the library cells gate_buffer_p and gate_buffer_n, which passed DRC, LVS and extraction in the buffered 10-copy banks at commit 34e283c. The third round of Design review of the tree plan set the class AB gate buffer and the regulated input stage aside, and the cells left the library. You rebuild them and their bank step bench from that commit with `make` and `make bank-step`. The drawn banks' figures stand in the Design review table, rows 23 to 25.
