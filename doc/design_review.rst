Design review table
===================

This table lists every fault that the design review of the tree plan found in
its two rounds, the four cases of issue 7, and four cases found while building
the cells. For each you find what fails, how serious it is, what the plan now
does about it, which row or run will show that the fix holds, and where that
stands today. You use it to check that no
known failure is forgotten before the tree is signed off.

The plan is the document Current-mode MIN/MAX tree on IHP SG13G2, and a section
name in parentheses refers to it. The figures of rows 1 to 21 are those of
Design review of the tree plan. The cases of issue 7 came from reading the plan
against the specification, and their figures have not been simulated. Figures
that the project has measured itself come from its sign-off runs, studies and
benches, and each row names the document and section that holds them.

Severity follows the review. A blocking case stops the design, a serious case
must be mended before sign-off, and a minor case costs time or coverage only.
A row or run named in the Covered by column is either a signoff row, a part of
the sizing study (``make sizing``), the guard ring check, or a key of the
project's pending list.

Status takes one of five forms.

- Met means that the covering row passes in sign-off today.
- Open means that the covering row has been run and misses, and its key stands
  in the pending list.
- Unbuilt means that the cell, bench, check or fault that covers the case is not
  built yet, and its key stands in the pending list.
- Handled by the plan means that the fix is a rule of the plan that needs no
  run of its own.
- Study met means that the sizing study's condition passes with the sizes of
  its table (Sizing study, section Conditions), while the sign-off rows of the
  tree that also cover the case are not built yet.

First round
-----------

The first round took the plan before any design work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - All inputs sit at 25 nA and the comparator node at 0.6 V. An NMOS copy
       of 4 x 10 um in series then carries 4.3 % more than its reference at
       0.2 V, so the sink side reads 1.2 nA high at typ and at ff -40 C,
       1.6 nA at ss 125 C and 3.1 nA at ff 125 C. With mismatch added the
       offset reaches 3.4 to 4.5 nA against 3 nA.
     - blocking
     - Every copy's drain sits within 50 mV of the reference's drain at the
       switching point, by cascodes or by a gate buffer that holds the
       reference's drain there. A replica of the first inverter gives that
       level. The systematic part may take 0.3 nA (Inputs and banks).
     - Primitives rows n_copy1 to n_copy10, the project's rows
       buffered_p_copy1 to 10 and buffered_n_copy1 to 10, the bank step
       bench's copy error at 25 nA, ``unbuilt:cascode_option``,
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3`` and the crossing run for
       ff 125 C.
     - Open (``primitives:spec:buffered_p_copy*``). The buffered banks hold
       the reference's drain within 9 mV of SW and leave at most 0.202 nA
       of systematic error at 25 nA at every corner and crossing. The
       buffered NMOS bank meets the copy limit with mismatch (2.35 nA at
       fast), the buffered PMOS bank misses it (3.92 nA, row 24), and the
       n_copy rows stay on the plain banks (Multi-copy current mirror,
       section Buffered banks).
   * - 2
     - The plan's random parts of 1.92, 1.92 and 2.39 % add in quadrature to
       3.61 %, not the 3.3 % assumed. A Monte Carlo run at ff -40 C gave a
       sigma of 0.76 nA.
     - blocking
     - The target is 2.3 nA for mean and 3 sigma, which leaves room for the
       error of a 40-sample estimate. It splits into 0.3 nA systematic and
       0.65 nA random sigma. Sizes come from the kit's Monte Carlo, and the
       shared reference and feed copy grow first (Budgets, Offset).
     - The sizing study's pair Monte Carlo at ss -40 C and ff -40 C against
       the hand formula, its offset condition of at most 2.3 nA at -40 C,
       and ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``.
     - Study met. The study's table gives 0.564 nA random sigma and an offset
       estimate of 1.99 to 2.05 nA at -40 C, and the pair Monte Carlo agrees
       with the formula within 14 %. The tree rows stay unbuilt.
   * - 3
     - In MAX mode at ss 125 C, IN8 steps from 15 to 35 nA. Its NMOS bank
       reaches 25 nA only after 2.9 to 3.0 us, layer 1 flips at 4.7 to 5.2 us,
       and OUT settles at 6.2 to 7.1 us against 5 us. IN2, IN4 and IN6 fail
       the same way, and model_output with them.
     - blocking
     - Both PMOS and NMOS bank lines get a gate buffer with 60 degrees of
       phase margin. Every input path has a settling budget, 4.7 us in all at
       ss 125 C. The tree schematic's settling bench runs at ss 125 C for
       every input before the layout is drawn (Budgets, Settling).
     - Stretch rows p_settling and n_settling, the sizing study's gate-line
       time constant at ss 125 C against a transient run, the bank step
       bench, ``unbuilt:settling_schematic`` and ``minmax_tree:spec:settling``.
     - Open (``bank_step:pmos_settling``, ``bank_step:nmos_settling``,
       ``bank_step:nmos_margin``). The buffered banks meet the stretch rows
       with 4.14 us (PMOS) and 4.38 us (NMOS) at slow, but miss the budget's
       0.8 and 0.5 us, and the NMOS loop keeps 56.5 to 59.8 degrees in three
       cases (Multi-copy current mirror, section Buffered banks).
   * - 4
     - A layer-3 comparator node holds 16 to 29 fF of devices (two on and six
       off switches and the first inverter) and 7 to 12 fF of wire over 50 to
       80 um at 73 aF/um. With 20, 30 and 40 fF on layers 1 to 3, the IN8
       case settles at 10.3 us.
     - serious
     - Each node is budgeted at 30 fF or more from a drawn floorplan, with its
       switches beside it. The swing stays within about 0.2 V around the first
       inverter's threshold, and that inverter is starved to 100 nA (MIMA2).
     - ``primitives:spec:decision`` with the node loaded to 30 fF,
       ``unbuilt:mima2``, ``unbuilt:klayout_pex`` for the extracted wiring of
       mima2 and the tree, and ``minmax_tree:spec:settling``.
     - Unbuilt (``primitives:spec:decision``, ``unbuilt:mima2``).
   * - 5
     - At ss 125 C, three off NMOS switches of W 0.5 / L 0.5 um leak 0.97 nA
       each out of a layer-3 node, a 2.65 nA offset before mismatch (3.41 nA
       in Monte Carlo with W 0.15 / L 0.5 um). Longer NMOS devices leak more
       on this kit. Seven output switches at the switch row's 1 nA would cost
       7 % at 100 nA, and at ff 125 C even minimum switches put 12.5 nA onto
       OUT.
     - blocking
     - Switch sizes come from a leakage sweep over W and L, with minimum L
       expected for the NMOS. At ss 125 C a layer-3 node may lose 0.2 nA and
       the output node 0.3 nA in all. A dump node at the output's voltage is
       the fallback. The ff 125 C case is run and listed (Switches).
     - The sizing study's off-current sweep over W and L at ss 125 C and
       ff 125 C, ``primitives:spec:leakage``, ``unbuilt:switch_tg``,
       ``minmax_tree:spec:offset_layer3``, ``minmax_tree:spec:gain`` and
       ``unbuilt:crossings``.
     - Unbuilt (``unbuilt:switch_tg``). The study's sweep picks W 0.15 /
       L 0.13 um for the NMOS and W 0.15 / L 2 um for the PMOS, and three off
       pairs leak 0.061 nA from a layer-3 node at ss 125 C. At ff 125 C the
       NMOS alone leaks 1.55 nA at 0.6 V, so that case stays listed under
       ``unbuilt:crossings`` until it is mended.
   * - 6
     - The NMOS W/L rule was set at ss 125 C, but the NMOS diode voltage is
       lowest at ff 125 C, at 0.105 V or about three thermal voltages.
     - serious
     - Drain voltage matching takes the diode voltage out of the copy error,
       and the gate voltage rule of row 12 is set at ff 125 C. The crossing
       run covers ff 125 C at 1.08 V (Specification).
     - The sizing study's gate condition of at least 0.1 V at 10 nA at
       ff 125 C, ``unbuilt:nmos_gate_ff125`` and ``unbuilt:crossings``.
     - Study met. The NMOS bank device of W 0.8 / L 70 um holds 0.149 V at
       10 nA at ff 125 C. The drawn banks (``unbuilt:nmos_gate_ff125``) and
       the crossings (``unbuilt:crossings``) are still open.
   * - 7
     - With a nominal gain row only a systematic error is left to trim. If
       the middle code gives +0.4 % and a step is 1 %, a calibration with its
       sign reversed picks the same code, and the trim_sign fault is missed.
     - serious
     - trim4 is one-sided with a built-in offset, about -8 % at code 0 and
       1 % a step. A reversed step runs the code to an end of its range and
       leaves at least 7 % error at every corner (Trim and calibration).
     - ``unbuilt:fault_trim_sign``, the calibration's tests with a
       hand-computed code under ``unbuilt:calibration``, and
       ``minmax_tree:spec:gain``.
     - Unbuilt (``unbuilt:trim4``, ``unbuilt:calibration``).
   * - 8
     - At ss 125 C an NMOS output copy sinking into OUT at 0.6 V reads +8.8 %
       at 10 nA and +3.1 % at 100 nA. A calibration of the slope alone leaves
       +1.5 % at 100 nA, and one that nulls 100 nA leaves +5.7 % at 10 nA.
     - serious
     - trim4's copy is cascoded and the gain bench holds OUT at 0.6 V. The
       calibration measures at 50 and 150 nA to separate gain from offset,
       and the model sequences hold winners of 10 and 200 nA (Trim and
       calibration).
     - ``minmax_tree:spec:gain``, ``minmax_tree:spec:model_output`` and
       ``unbuilt:calibration``.
     - Unbuilt (``unbuilt:trim4``).
   * - 9
     - In MAX mode with IN1 and IN2 at 50 nA and the rest at 20 nA, the tree
       may enable IN2 while np.argmax names IN1, so model_winners counts an
       error on a sound circuit. A 1 nA difference also needs 7.2 us a layer,
       past the sampling point. While the row stays pending, swapped_select
       cannot be caught.
     - serious
     - The model returns every input within 3 nA plus 3 % of the extreme as
       admissible. The bench requires exactly one enable high on an admissible
       input, waits as long as the step's smallest separation needs, and
       judges exact ties by OUT alone (Bench conditions).
     - ``unbuilt:numpy_model`` with its tests of ties in both orders,
       ``minmax_tree:spec:model_winners``, ``minmax_tree:spec:model_output``
       and ``unbuilt:fault_swapped_select``.
     - Unbuilt (``unbuilt:numpy_model``).
   * - 10
     - If the systematic error stays, the offset needs 2.1 times the device
       area. The tree then needs about 2.3e4 um2 against 2e4 um2, and every
       bank's time constant grows 2.1 times.
     - serious
     - The circuit changes of rows 1, 3 and 4 come before sizing. One size
       table sets offset at -40 C, settling at 125 C, area and current, and
       area is tracked from the first bank layout (Budgets).
     - The sizing study's size table with its gate area condition of at most
       2,500 um2 for the sixteen banks, ``unbuilt:dense_banks`` and
       ``minmax_tree:spec:area``.
     - Study met. The sixteen banks hold 2,464 um2 of gate against 2,500 um2,
       and the layout stays unbuilt (``unbuilt:dense_banks``).
   * - 11
     - The wide_copy fault repeats the offset Monte Carlo, which uses most of
       the tree's margin of CI time.
     - minor
     - Its time is counted in the tree's 30 minutes of the 60-minute CI run.
     - ``unbuilt:fault_wide_copy``, whose time shows in the stage times that
       the CI run prints.
     - Handled by the plan (Repository).

Second round
------------

The second round came after the first mirror layouts were measured. Rows 14 to
18 answer the cases of issue 7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - The first NMOS banks are four 3.2 / 10 um units in parallel (W/L 1.28).
       At 25 nA their gate and reference drain sit at 0.036 V at ss 125 C and
       0.012 V at ff 125 C. The reference is then in triode, and a copy at
       0.6 V carries 51 and 117 nA.
     - blocking
     - NMOS banks use series units at W/L of 0.025 or less, hold the gate at
       least 0.1 V above VSS at 10 nA at ff 125 C, and keep drain voltage
       matching (Inputs and banks).
     - Primitives rows n_copy1 to n_copy10, the sizing study's gate voltage
       condition, ``unbuilt:nmos_gate_ff125`` and ``unbuilt:dense_banks``.
     - Open (``primitives:spec:n_copy*``). The sign-off run of the plain
       mirrors reads up to 28.18 nA at slow, with the gate at 0.036 V.
   * - 13
     - The first banks give 13 % of their area to gate (704 of 5,386 um2 in
       mirror_p10, a figure of the sign-off run of the plain mirrors). Sixteen
       banks drawn that way take 3.35e4 um2, 1.7 times the 2e4 um2 tile,
       before any comparator.
     - blocking
     - Banks are sized in moderate inversion, where gm/Id near 20 instead of
       40 at -40 C gives the same error in a quarter of the area. They are
       drawn dense with shared wells, rings and dummies, and all banks
       together take at most 1.0e4 um2 (Budgets, Area).
     - The sizing study's gate area condition, ``unbuilt:dense_banks`` and
       ``minmax_tree:spec:area``.
     - Unbuilt (``unbuilt:dense_banks``).
   * - 14
     - No cell supplies the bias of the gate buffers, cascodes and starved
       inverters, and a self-biased reference can rest at zero current. Every
       bench starts from an operating point with the bias running, so all
       rows pass while a real supply ramp may leave the tree off.
     - serious
     - A bias cell with its own start-up circuit joins the cell, current and
       area tables. A startup bench ramps VDD in 10 us and in 1 ms at every
       corner and checks the winner and OUT (Bias). This is case 7.1.
     - ``unbuilt:bias`` and ``unbuilt:startup``.
     - Unbuilt (``unbuilt:bias``, ``unbuilt:startup``).
   * - 15
     - The gate buffer of a PMOS bank senses the IN pin. A 0.5 pF source
       outside cuts its loop gain tenfold, and at 10 nA the margin falls to
       about 42 degrees even with 30 fF. No pin capacitance was specified.
     - serious
     - Each IN pin is specified for 0 to 0.5 pF and 10 to 200 nA, and the
       circuit of row 16 takes the pin out of the loop (Ports of minmax_tree).
       This is part of case 7.2.
     - The bank step bench (``make bank-step``) and
       ``unbuilt:pin_capacitance``.
     - Unbuilt (``unbuilt:pin_capacitance``). The buffered PMOS bank senses
       its reference's drain behind the input stage and keeps 60.1 degrees
       or more with 0 and 0.5 pF on IN at every corner and crossing; the
       tree's benches do not drive their pins through 0.5 pF yet.
   * - 16
     - With the pin inside the buffer loop, the loop gain spans about 200 to 1
       over 0 to 0.5 pF and 10 to 200 nA. A bank set for 60 degrees at 0.5 pF
       at ss 125 C takes 3.9 us to settle to 5 % against a 0.5 us budget line,
       and at 0 pF the same bank oscillates between 29.9 and 40.4 nA.
     - blocking
     - A regulated common-gate input stage holds each IN pin at a fixed
       voltage, so the buffer senses an internal node of known capacitance.
       The buffer's bias follows its bank's current, and the pin's settling
       has its own 0.3 us line in the budget (Inputs and banks). This is part
       of case 7.2.
     - The bank step bench at 10 and 200 nA with 0 and 0.5 pF at every
       corner and crossing, the sizing study's IN pin condition of at least
       0.3 V at 200 nA, 1.08 V and ss -40 C, and
       ``minmax_tree:spec:settling``.
     - Open (``bank_step:pmos_settling``, ``bank_step:buffer_current``). The
       pin holds within 6 mV from 10 to 200 nA and at 0.322 V at 200 nA at
       ss -40 C and 1.08 V, and the loop keeps 60.1 degrees or more, but a
       15 to 35 nA step with 0.5 pF settles in 4.06 to 10.55 us.
   * - 17
     - All eight inputs share one trim code, though each reaches OUT through
       its own reference and output copy with about 1 % gain sigma. The eight
       spread over 2 to 3 %, which no one code brings into -1 to 1 %, and the
       nominal gain row passes all the same.
     - serious
     - Each input has its own 4-bit code, chosen by a one-hot multiplexer on
       the output enables. A gain row with mismatch runs beside the locked
       nominal one (Trim and calibration). This is case 7.3.
     - ``unbuilt:gain_mc``, ``unbuilt:calibration`` and
       ``unbuilt:fault_trim_sign``.
     - Unbuilt (``unbuilt:gain_mc``, ``unbuilt:trim4``).
   * - 18
     - At ff 125 C an NMOS bank at W/L 0.5 needs its gate below VSS to carry
       25 nA, and 40 mV lower still at 10 nA. The sink copy then stays above
       its reference, and in MAX mode IN2 at 10 nA beats IN1 at 20 nA.
     - serious
     - The rule of row 12, checked at 10 nA. This is case 7.4.
     - The sizing study's gate voltage condition,
       ``unbuilt:nmos_gate_ff125`` and ``unbuilt:crossings``.
     - Study met. At W/L 0.5 the sweep puts the NMOS gate at only 0.012 V at
       10 nA at ff 125 C, and a copy at 0.6 V carries 647 % more than the
       plain W/L 1.28 reference there. The table's W/L of 0.0114 holds
       0.149 V. The drawn banks stay open (``unbuilt:nmos_gate_ff125``).
   * - 19
     - A self-biased rhigh reference runs at 1.35 times its typical current at
       the locked slow corner, 2.26 times at the ss and bcs crossing and 0.54
       times at the ff and wcs crossing. Set to 100 nA at typ, the supply
       reaches 6.1 uA at slow, and a cap set at the crossing leaves each
       buffer 24 nA at the cold end.
     - serious
     - Buffers take their bias from their bank's current, every current of
       the bias cell is budgeted at its worst crossing, and the supply table
       is rebuilt at 5.2 uA (Inputs and banks, Budgets).
     - ``minmax_tree:spec:idd`` at every corner, ``unbuilt:crossings`` and
       ``unbuilt:bias``.
     - Unbuilt (``minmax_tree:spec:idd``, ``unbuilt:bias``).
   * - 20
     - The area plan's NMOS of 1.6 / 40 um holds its gate at only 0.082 V at
       10 nA at ff 125 C, below the 0.1 V rule.
     - serious
     - NMOS devices take W/L of 0.025 or less. A 1.13 / 56.6 um device in six
       series units has the same area and gives 0.117 V (Inputs and banks).
     - The sizing study's gate voltage condition and
       ``unbuilt:nmos_gate_ff125``.
     - Study met. The sweep gives 0.107 V for W/L 0.025 and 0.149 V for the
       table's 0.8 / 70 um in eight series units.
   * - 21
     - With one shared ring for each polarity, the no_guard_ring patch has no
       ring of a single bank to remove, and removing the shared ring strips
       every bank at once.
     - minor
     - The check requires every bank device inside a closed ring tied to its
       well's supply, and the fault opens the shared ring beside one input
       bank (Budgets, Area).
     - The guard ring check with its tests and the planted fault
       no_guard_ring_mirror, ``unbuilt:guardring_tree`` and
       ``unbuilt:fault_no_guard_ring``.
     - Unbuilt (``unbuilt:guardring_tree``,
       ``unbuilt:fault_no_guard_ring``).

Second reading of the plan
--------------------------

Issue 7 holds four cases found by reading the plan against the specification.
Each matches a finding of the second round, and the plan carries the same fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 7.1
     - Fifteen gate buffers, seven starved inverters, the replica and the
       cascodes need a controlled bias of up to 100 nA, yet no cell or pin
       gives it and ideal sources are not allowed. Added late, the generator
       would meet banks and cells at 1.9e4 of 2e4 um2. A self-biased source
       that rests at zero current passes every bench that starts from a
       running operating point.
     - serious
     - Matches row 14. The bias cell with its start-up circuit stands in the
       cell, current and area tables, and the startup bench ramps VDD from
       zero at every corner (Cells, Bias).
     - ``unbuilt:bias`` and ``unbuilt:startup``.
     - Unbuilt (``unbuilt:bias``, ``unbuilt:startup``).
   * - 7.2
     - The buffer senses the PMOS reference's drain, which is the IN pin, so
       outside wiring loads one of its two integrating nodes. A loop set for
       60 degrees at 25 nA with 30 fF keeps about 22 degrees with 300 fF and
       about 42 degrees at 10 nA with 30 fF. The benches drive IN from bare
       sources, so every row passes.
     - serious
     - Matches rows 15 and 16. The pins are specified for 0 to 0.5 pF and 10
       to 200 nA, and a regulated input stage keeps the pin out of the loop
       (Inputs and banks).
     - The bank step bench and ``unbuilt:pin_capacitance``.
     - Unbuilt (``unbuilt:pin_capacitance``), as row 15.
   * - 7.3
     - All inputs share one trim code. With 65 um2 devices the plan's formula
       gives about 1 % gain sigma at 27 C (27.1 x 2.2 mV x 1.41 / 8.06), and
       the expected range of eight inputs is 2.85 sigma, so 2 to 3 %. No
       shared code fits that into -1 to 1 %, and the nominal gain row still
       passes.
     - serious
     - Matches row 17. One code for each input, picked by the output enables,
       and a gain row with mismatch beside the locked one (Trim and
       calibration).
     - ``unbuilt:gain_mc`` and ``unbuilt:calibration``.
     - Unbuilt (``unbuilt:gain_mc``).
   * - 7.4
     - The plan's figures put the NMOS VGS below 0 V for 25 nA at ff 125 C at
       W/L 0.5, and 40 mV lower at 10 nA, out of reach of a buffer between VSS
       and VDD. In MAX mode IN2 at 10 nA then beats IN1 at 20 nA. The locked
       corners never pair ff with 125 C, and work on the switches' leakage at
       that crossing would not mend it.
     - serious
     - Matches row 18, and rows 12 and 20. Every NMOS bank holds its gate at
       least 0.1 V above VSS at 10 nA at ff 125 C through a W/L of 0.025 or
       less, and the buffer's output stage must reach that voltage (Inputs and
       banks).
     - The sizing study's gate voltage condition,
       ``unbuilt:nmos_gate_ff125`` and ``unbuilt:crossings``.
     - Study met, as row 18. The sweep shows the case at W/L 0.5 (0.012 V at
       10 nA at ff 125 C, slightly above VSS rather than below it), and the
       table's W/L of 0.0114 holds 0.149 V. The buffered NMOS bank's output
       stage brings its gate line to 0.151 V at 10 nA at ff 125 C and 1.08 V
       (Multi-copy current mirror, section Buffered banks).

Found while building the cells
------------------------------

These cases came up when the cells and the bank options were measured, and
they are not findings of the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 22
     - The comparator as built switches at 0.81 to 0.88 V at 1.2 V, because
       only its first inverter's NMOS side is starved, while the plan and the
       locked bench mirror_mc take 0.6 V for the copies' drains. A reference
       drain held at the replica's switching point then sits 0.2 to 0.3 V
       away from a copy at 0.6 V, and a PMOS copy at the node keeps only
       about 0.2 V across it at ff 125 C and 1.08 V
       (Transresistance comparator, section Corners, crossings and bias
       spread).
     - serious
     - The gate buffer holds the reference's drain at a switching-point
       voltage that comes in on a pin, so the copies match wherever the
       comparator switches. A cascode on every copy was studied and holds
       the drains within 16 mV at 25 nA, but the kit's gate current of the
       bank's 11 devices, which a diode-connected reference loses, still
       leaves the NMOS bank at -0.42 nA at ff 125 C and 1.08 V (Cascode
       study, section Conclusion).
     - The bank step bench's drain and copy error figures,
       ``unbuilt:cascode_option`` and ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``.
     - Unbuilt (``unbuilt:cascode_option``). The buffered banks take SW on a
       pin and hold their reference's drain within 9 mV of it. The tree that
       joins the replica's SW to the banks is not built.
   * - 23
     - The settling budget gives each bank 0.5 us and the IN pin with 0.5 pF
       0.3 us at ss 125 C, and no studied circuit comes near. The input stage
       passes a 15 to 35 nA step in 0.25 to 0.35 us with no pin capacitance,
       but in 6.73 to 10.92 us with 0.5 pF (Input stage study, section Step
       response). Three time constants of 0.5 pF in 0.3 us need about 5 uS at
       the pin, against the common-gate device's 0.29 to 0.47 uS at 25 nA. The
       buffered PMOS bank settles in 1.7 to 3.5 us and the IN8 path in 9.4 to
       13.2 us (Bank option study, section Results). A class AB buffer that
       holds the reference's drain with two followers settles a 10-copy bank
       in 1.83 to 5.91 us, 2.38 to 4.38 us at slow (Gate buffer study,
       section Step response). A 15 to 35 nA step moves a 10-copy PMOS
       bank's 2.4 pF gate line by about 40 mV at slow, about 0.1 pC, which
       takes about 200 nA on average to finish in 0.5 us, more than a buffer
       biased at its bank's current gives.
     - blocking
     - Not found yet. The class AB buffer brings the banks near the stretch
       rows' 5 us but not to 0.5 us. The studies point further to a gate line
       split among drivers of its own, or a smaller line, which costs
       matching. The pin's line needs more current in the stage or a
       different share of the budget.
     - The bank step bench, the stretch rows p_settling and n_settling and
       ``minmax_tree:spec:settling``.
     - Open (``bank_step:pmos_settling``, ``bank_step:nmos_settling``). The
       drawn buffered banks settle 15 to 35 nA in 3.20 to 4.91 us (PMOS,
       0 pF), 4.06 to 10.55 us (PMOS, 0.5 pF) and 2.86 to 5.04 us (NMOS) at
       the corners and crossings, and meet the stretch rows at the locked
       corners (Multi-copy current mirror, section Buffered banks).
   * - 24
     - The class AB gate buffer adds a random error at the reference's
       drain, common to every copy of the bank. At balance its output
       carries no current, so the followers' difference current, which flows
       into D, is their quiescent current times the mismatch of the four
       fold mirrors. The drawn buffered PMOS bank reads a mean and 3 sigma of
       3.51 to 3.92 nA at fast against 3 nA, and the NMOS bank 1.96 to
       2.35 nA, against 0.97 and 1.20 nA for the plain banks (Multi-copy
       current mirror, section Copy error with mismatch). The error and
       the loop's speed both follow the quiescent current and the fold
       mirrors' size, so at a fixed phase margin they trade one for the
       other. A build with output mirrors of twice the units, run through
       buffered_mc and the bank step bench, brought the PMOS bank to
       3.35 nA and its worst margin from 60.1 to 57.6 degrees, and the
       buffer study found that 0.3 nA sigma would take a loop about three
       times slower (Gate buffer study, section Monte Carlo).
     - blocking
     - Not found yet. A buffer that senses D as a voltage, with its error
       amplifier's input on a gate, draws no current from D, but its loop
       holds two integrating nodes and needs a zero (Inputs and banks). The
       plain banks carry the specification's copy rows meanwhile.
     - The project's rows buffered_p_copy1 to 10 and buffered_n_copy1 to 10,
       and ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``.
     - Open (``primitives:spec:buffered_p_copy*``).
   * - 25
     - The buffered banks are large. Side by side with their parts they take
       8,975 um2 (PMOS) and 8,115 um2 (NMOS) of bounding box, most of it
       empty, because each buffer is two long rows of 42 or 50 devices
       (Multi-copy current mirror, section Design of Buffered banks). The
       tree's fifteen banks drawn so would pass the tile's 2e4 um2 several
       times over.
     - serious
     - Not found yet. The buffers need a compact layout of more rows, and
       the parts of a bank a placement that folds them under the array.
     - ``minmax_tree:spec:area``.
     - Unbuilt (``minmax_tree:spec:area``).
