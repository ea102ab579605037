Design review table
===================

This table lists every fault that the design review of the tree plan found in
its three rounds, the four cases of issue 7, and the cases found while building
the cells. For each you find what fails, how serious it is, how the plan now
mends it, which row or run will show that the fix holds, and where that stands
today. You use it to check that no known failure is forgotten before the tree
is signed off.

The plan is the document Current-mode MIN/MAX tree on IHP SG13G2, and a section
name in parentheses refers to it. The review is the document Design review of
the tree plan. The figures of rows 1 to 21 and 26 to 39 are the review's. The
cases of issue 7 came from reading the plan against the specification, and
their figures have not been simulated. Rows 22 to 25 were found while building
the cells. The third round took in rows 23 to 25 under the same numbers with a
fix of its own, so they stand in its section. Figures that the project measured
itself come from its sign-off runs, studies and benches, and each row names the
run, or the document and section, that holds them.

After the review's third round the plan set aside the class AB gate buffer
and the regulated input stage of Release 1. Where a later round replaced an earlier
fix, the Fix column says so and names the rows that replaced it, and the Status
gives the standing of the case under the fix that now holds.

Severity follows the review. A blocking case stops the design, a serious case
must be mended before sign-off, and a minor case costs time or coverage only.

A row or run named in the Covered by column is a signoff row, a part of the
sizing study (``make sizing``), the guard ring check, a bench of the project
such as ``make bank-step``, ``make check-leakage`` or the crossing run
(``make crossings``), or a key of the project's pending list. A signoff row is
written with the name of its configuration, as in
``primitives:spec:decision``.

Until the tree's banks are drawn, the plain 10-copy banks mirror_p10 and
mirror_n10 stand in for them. The specification's copy rows are measured on
them, and ``make bank-step`` measures their steps, their IN pin, the NMOS gate
line and their copy error at 0.6 V at the corners and crossings. mirror_tr
measures them for the stretch rows p_settling and n_settling, which the
sign-off prints as unmet notes that gate nothing.

Status takes one of five forms.

- Met means that the covering signoff row passes in the sign-off run at
  commit 80502b2, which every Met status and every unnamed sign-off figure
  below comes from.
- Open means that the covering row or run has been run and misses, and its key
  stands in the pending list.
- Unbuilt means that the cell, bench, check or fault that covers the case is not
  built yet, and its key stands in the pending list.
- Handled by the plan means that the fix is a rule of the plan that needs no
  run of its own.
- Study met means that the sizing study's condition passes with the sizes of
  its table (Sizing study, section Conditions), while the sign-off rows of the
  tree that also cover the case are not built yet.

Where the parts of a case stand differently, the Status gives each part its
own form. The names in parentheses after a form are keys of the pending list
or signoff rows that pass.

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
     - The third round replaced the first fix, cascodes or a gate buffer that
       held the reference's drain at the switching point (rows 24, 33 and
       37). A copy at SW may now differ from its reference by 0.3 nA at 25 nA
       at the locked corners. PMOS copies barely depend on their drain at
       L 20 um, and the follower of an NMOS bank lifts the reference's drain
       towards SW within the bounds of row 37 (Inputs and banks).
     - Primitives rows n_copy1 to n_copy10 (copies at 0.6 V), the copy error
       at 0.6 V of ``make bank-step``, ``unbuilt:tree_banks``, the sizing
       study's conditions on the follower's lift,
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``, and the crossing run for
       ff 125 C.
     - Unbuilt (``unbuilt:tree_banks``,
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``). The specification's n_copy rows
       pass on the plain mirror_n10 with its copies at 0.6 V (row 12), but
       without mismatch those copies carry 0.302 nA more than the reference
       at 25 nA at slow, just past the 0.3 nA budget (Open,
       ``bank_step:nmos_copy_error``, ``make bank-step`` at commit 80502b2).
       The
       drawn class AB banks held their reference's drain within 9 mV of SW
       and left at most 0.202 nA of systematic error at 25 nA
       (``make bank-step`` at commit 34e283c), but row 24 set them aside.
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
       the weak-inversion formula, its offset conditions of at most 2.3 nA at
       -40 C, primitives rows p_pair and n_pair, and
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``.
     - Study met. The study's table gives 0.564 nA of random sigma and an
       offset estimate of 1.99 to 2.05 nA at -40 C, and its pair Monte Carlo
       agrees with the formula within 14 %. The pair rows pass with -0.97 nA
       (``primitives:spec:p_pair``) and -0.89 nA
       (``primitives:spec:n_pair``) at fast. The
       study's table still holds
       the PMOS device of 40 um2, which the third round shrinks to about
       13 um2 (row 27). The tree rows stay unbuilt.
   * - 3
     - In MAX mode at ss 125 C, IN8 steps from 15 to 35 nA. Its NMOS bank
       reaches 25 nA only after 2.9 to 3.0 us, layer 1 flips at 4.7 to 5.2 us,
       and OUT settles at 6.2 to 7.1 us against 5 us. IN2, IN4 and IN6 fail
       the same way, and model_output with them.
     - blocking
     - The third round replaced the first fix, gate buffers on both bank
       lines (rows 23, 27, 32 and 39). PMOS banks are plain diodes of devices
       near W/L 0.05 and about 13 um2. NMOS banks keep W 0.8 um units and
       get a follower from the reference's drain onto the gate line, on a
       bias from the bias cell, with a cap_cmim on the drain. The settling
       budget is stated on the tree's worst path, with a schematic target of
       4.0 us at slow (Inputs and banks, Budgets, Settling).
     - ``unbuilt:worst_path``, ``unbuilt:tree_banks``,
       ``unbuilt:settling_schematic`` and ``minmax_tree:spec:settling``.
       The stretch rows p_settling and n_settling measure the plain
       mirror_p10 and mirror_n10.
     - Unbuilt (``unbuilt:worst_path``, ``unbuilt:tree_banks``,
       ``unbuilt:settling_schematic``). On the plain 10-copy banks the
       stretch rows read 11.94 to 15.50 us (PMOS) and 21.79 to 33.69 us
       (NMOS) in the sign-off run at commit 80502b2, and the sign-off prints
       them as unmet notes that gate nothing.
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
     - Met (``primitives:spec:decision``) for the comparator, with 0.511 us
       at slow against 5 us. Unbuilt
       (``unbuilt:mima2``, ``unbuilt:klayout_pex``) for the node as drawn in
       mima2 and the tree.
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
       ff 125 C, ``primitives:spec:leakage``, the node sums of
       ``make check-leakage``, ``minmax_tree:spec:offset_layer3``,
       ``minmax_tree:spec:gain``, and the crossing run with
       ``crossing:leakage``, ``crossing:layer3_node_leakage`` and
       ``crossing:output_node_leakage``.
     - Met (``primitives:spec:leakage``) with 0.040 nA at slow. The sweep
       picks W 0.15 / L 0.13 um for the NMOS and W 0.15 / L 2 um for the
       PMOS, and at ss 125 C the three off switches of a layer-3 node leak
       0.031 nA and the seven off output switches 0.068 nA (Transmission gate
       switch, section Node leakage in the tree). Open
       (``crossing:leakage``, ``crossing:layer3_node_leakage``,
       ``crossing:output_node_leakage``) at ff 125 C and 1.08 V. The tree
       rows stay unbuilt.
   * - 6
     - The NMOS W/L rule was set at ss 125 C, but the NMOS diode voltage is
       lowest at ff 125 C, at 0.105 V or about three thermal voltages.
     - serious
     - Drain voltage matching takes the diode voltage out of the copy error,
       and the gate voltage rule of row 12 is set at ff 125 C. The crossing
       run covers ff 125 C at 1.08 V (Specification). Since the third round
       the NMOS follower must also keep the reference's drain at or above
       its gate there (row 37).
     - The sizing study's gate condition of at least 0.1 V at 10 nA at
       ff 125 C, the NMOS gate line of ``make bank-step`` at the crossings,
       the crossing run and ``unbuilt:tree_banks``.
     - Study met. The NMOS bank device of W 0.8 / L 70 um holds 0.149 V at
       10 nA at ff 125 C. The tree's follower-driven banks stay unbuilt
       (``unbuilt:tree_banks``).
   * - 7
     - With a nominal gain row only a systematic error is left to trim. If
       the middle code gives +0.4 % and a step is 1 %, a calibration with its
       sign reversed picks the same code, and the trim_sign fault is missed.
     - serious
     - trim4 is one-sided with a built-in offset, about -8 % at code 0 and
       1 % a step. A reversed step runs the code to an end of its range and
       leaves at least 7 % error at every corner (Trim and calibration).
     - ``unbuilt:fault_trim_sign``, the calibration's tests, whose expected
       code is computed apart from the calibration, under
       ``unbuilt:calibration``, and ``minmax_tree:spec:gain``.
     - Unbuilt (``unbuilt:trim4``, ``unbuilt:calibration``,
       ``unbuilt:fault_trim_sign``).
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
     - Unbuilt (``unbuilt:trim4``, ``unbuilt:calibration``).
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
       ``primitives:spec:select``, ``minmax_tree:spec:model_winners``,
       ``minmax_tree:spec:model_output`` and
       ``unbuilt:fault_swapped_select``.
     - Unbuilt (``unbuilt:numpy_model``, ``unbuilt:fault_swapped_select``).
       The comparator's select row passes (``primitives:spec:select``).
   * - 10
     - If the systematic error stays, the offset needs 2.1 times the device
       area. The tree then needs about 2.3e4 um2 against 2e4 um2, and every
       bank's time constant grows 2.1 times.
     - serious
     - The circuit changes of rows 1, 3 and 4 come before sizing. One size
       table sets offset at -40 C, settling at 125 C, area and current, and
       area is tracked from the first bank layout (Budgets).
     - The sizing study's size table with its gate area condition of at most
       2,500 um2 for the tree's banks, ``make area``,
       ``unbuilt:tree_banks`` and ``minmax_tree:spec:area``.
     - Study met. The fifteen banks hold 2,464 um2 of gate against
       2,500 um2. Unbuilt (``unbuilt:tree_banks``,
       ``minmax_tree:spec:area``) for the tree's banks and layout.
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
       condition and ``unbuilt:tree_banks``.
     - Met (``primitives:spec:n_copy1`` to ``primitives:spec:n_copy10``).
       The plain mirror_n10, eight W 0.8 / L 8.75 um units in series
       (W/L 0.0114), reads at worst 1.33 nA at fast (n_copy1), and copy 1
       of mirror_n2 1.51 nA at fast (the project's row n2_copy1). The sizing study holds its gate at 0.149 V at 10 nA at
       ff 125 C.
   * - 13
     - The first banks give 13 % of their area to gate (704 of 5,386 um2 in
       mirror_p10, a figure of the sign-off run of the first mirrors).
       Sixteen banks drawn that way take 3.35e4 um2, 1.7 times the 2e4 um2
       tile, before any comparator.
     - blocking
     - Banks are sized in moderate inversion, where gm/Id near 20 instead of
       40 at -40 C gives the same error in a quarter of the area. They are
       drawn dense, and all banks together take at most 1.0e4 um2, with each
       NMOS bank's follower beside its array and its capacitor over it
       (Budgets, Area).
     - The sizing study's gate area condition, ``make area``,
       ``unbuilt:tree_banks`` and ``minmax_tree:spec:area``.
     - Study met for the gate area, 2,464 of 2,500 um2. Unbuilt
       (``unbuilt:tree_banks``, ``minmax_tree:spec:area``). The fifteen
       plain banks at the sizes of Release 1 take 6,642 um2 of cells, each
       in its own ring, before the NMOS banks' followers and capacitors
       (Multi-copy current mirror, section Area).
   * - 14
     - No cell supplies the bias of the gate buffers, cascodes and starved
       inverters, and a self-biased reference can rest at zero current. Every
       bench starts from an operating point with the bias running, so all
       rows pass while a real supply ramp may leave the tree off.
     - serious
     - A bias cell with its own start-up circuit joins the cell, current and
       area tables. It feeds the NMOS banks' followers, the replica inverter
       and the starved inverters. A startup bench ramps VDD in 10 us and in
       1 ms at every corner and checks the winner and OUT (Bias). This is
       case 7.1.
     - ``unbuilt:bias`` and ``unbuilt:startup``.
     - Unbuilt (``unbuilt:bias``, ``unbuilt:startup``).
   * - 15
     - The gate buffer of a PMOS bank senses the IN pin. A 0.5 pF source
       outside cuts its loop gain tenfold, and at 10 nA the margin falls to
       about 42 degrees even with 30 fF. No pin capacitance was specified.
     - serious
     - The third round replaced the first fix, a pin range of 0 to 0.5 pF
       behind the input stage of row 16 (rows 26 and 34). No buffer senses
       the pin. IN is the PMOS bank's diode node, specified for 0 to 50 fF
       outside, and the datasheet gives the settling time against pin
       capacitance up to 0.5 pF (Inputs and banks, Ports of minmax_tree).
       This is part of case 7.2.
     - ``unbuilt:bank_bench`` with 0 to 0.5 pF on IN, and
       ``unbuilt:pin_capacitance``.
     - Unbuilt (``unbuilt:bank_bench``, ``unbuilt:pin_capacitance``).
   * - 16
     - With the pin inside the buffer loop, the loop gain spans about 200 to 1
       over 0 to 0.5 pF and 10 to 200 nA. A bank set for 60 degrees at 0.5 pF
       at ss 125 C takes 3.9 us to settle to 5 % against a 0.5 us budget line,
       and at 0 pF the same bank oscillates between 29.9 and 40.4 nA.
     - blocking
     - The third round replaced the first fix, a regulated common-gate input
       stage with a buffer biased from its bank's current (rows 26, 32 and
       34). The pin is the PMOS bank's gate line, and its settling is part
       of the tree's worst path (Inputs and banks). This is part of case
       7.2.
     - ``unbuilt:bank_bench`` at 10, 25 and 200 nA with 0 to 0.5 pF, the IN
       pin of ``make bank-step``, the sizing study's IN pin condition of at
       least 0.3 V at 200 nA, 1.08 V and ss -40 C, and
       ``minmax_tree:spec:settling``.
     - Unbuilt (``unbuilt:bank_bench``, ``minmax_tree:spec:settling``). The
       drawn input stage held the pin within 6 mV from 10 to 200 nA, but its
       buffered PMOS bank took 4.06 to 10.55 us to settle a 15 to 35 nA step
       with 0.5 pF on IN (``make bank-step`` at commit 34e283c), the case of
       row 26. The sizing study's pin condition passes at 0.475 V for the
       plain diode, and ``make bank-step`` reads the plain mirror_p10's pin
       at 0.475 V at 200 nA, ss -40 C and 1.08 V.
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
     - Unbuilt (``unbuilt:gain_mc``, ``unbuilt:trim4``,
       ``unbuilt:calibration``).
   * - 18
     - At ff 125 C an NMOS bank at W/L 0.5 needs its gate below VSS to carry
       25 nA, and 40 mV lower still at 10 nA. The sink copy then stays above
       its reference, and in MAX mode IN2 at 10 nA beats IN1 at 20 nA.
     - serious
     - The rule of row 12, checked at 10 nA. This is case 7.4.
     - The sizing study's gate voltage condition, the NMOS gate line of
       ``make bank-step`` at ff 125 C and 1.08 V, the crossing run and
       ``unbuilt:tree_banks``.
     - Study met. At W/L 0.5 the sweep puts the NMOS gate at only 0.012 V at
       10 nA at ff 125 C, and a copy at 0.6 V of a W/L 1.28 bank carries
       647 % more than its reference there. The table's W/L of 0.0114 holds
       0.149 V. The tree's banks stay unbuilt (``unbuilt:tree_banks``).
   * - 19
     - A self-biased rhigh reference runs at 1.35 times its typical current at
       the locked slow corner, 2.26 times at the ss and bcs crossing and 0.54
       times at the ff and wcs crossing. Set to 100 nA at typ, the supply
       reaches 6.1 uA at slow, and a cap set at the crossing leaves each
       buffer 24 nA at the cold end.
     - serious
     - The third round replaced the bias that followed each bank's current
       with a fixed bias for the seven NMOS followers, at most 1.0 uA
       together at the slow corner (row 32). Every current of the bias cell
       is still budgeted at its worst crossing, and the supply table stands
       at 4.3 uA (Inputs and banks, Budgets, Current).
     - ``minmax_tree:spec:idd`` at every corner, ``unbuilt:bias`` and
       ``unbuilt:worst_path`` over the bias spread.
     - Unbuilt (``minmax_tree:spec:idd``, ``unbuilt:bias``).
   * - 20
     - The area plan's NMOS of 1.6 / 40 um holds its gate at only 0.082 V at
       10 nA at ff 125 C, below the 0.1 V rule.
     - serious
     - NMOS devices take W/L of 0.025 or less. A 1.13 / 56.6 um device in six
       series units has the same area and gives 0.117 V (Inputs and banks).
     - The sizing study's gate voltage condition and ``unbuilt:tree_banks``.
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
     - The guard ring check with its tests, the planted fault
       no_guard_ring_mirror of the primitives sign-off,
       ``unbuilt:guardring_tree`` and ``unbuilt:fault_no_guard_ring``.
     - Unbuilt (``unbuilt:guardring_tree``,
       ``unbuilt:fault_no_guard_ring``). The fault no_guard_ring_mirror is
       caught on the ring check's own finding for mirror_p1, no ntap ring
       around its gates.

Second reading of the plan
--------------------------

Issue 7 holds four cases found by reading the plan against the specification.
Each matches a finding of the second round, and the plan carries the same fix,
as the third round left it.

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
       zero at every corner (Cells, Bias). The third round replaced the
       fifteen gate buffers with seven NMOS followers on a fixed bias
       (row 32).
     - ``unbuilt:bias`` and ``unbuilt:startup``.
     - Unbuilt (``unbuilt:bias``, ``unbuilt:startup``).
   * - 7.2
     - The buffer senses the PMOS reference's drain, which is the IN pin, so
       outside wiring loads one of its two integrating nodes. A loop set for
       60 degrees at 25 nA with 30 fF keeps about 22 degrees with 300 fF and
       about 42 degrees at 10 nA with 30 fF. The benches drive IN from bare
       sources, so every row passes.
     - serious
     - Matches rows 15 and 16, whose fix the third round replaced (rows 26
       and 34). No buffer senses the pin. IN is the PMOS bank's diode node,
       specified for 10 to 200 nA and 0 to 50 fF outside, and the datasheet
       gives the settling time against pin capacitance up to 0.5 pF (Inputs
       and banks).
     - ``unbuilt:bank_bench`` and ``unbuilt:pin_capacitance``.
     - Unbuilt (``unbuilt:bank_bench``, ``unbuilt:pin_capacitance``), as
       row 15.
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
     - Unbuilt (``unbuilt:gain_mc``, ``unbuilt:calibration``).
   * - 7.4
     - The plan's figures put the NMOS VGS below 0 V for 25 nA at ff 125 C at
       W/L 0.5, and 40 mV lower at 10 nA, out of reach of a buffer between VSS
       and VDD. In MAX mode IN2 at 10 nA then beats IN1 at 20 nA. The locked
       corners never pair ff with 125 C, and work on the switches' leakage at
       that crossing would not mend it.
     - serious
     - Matches row 18, and rows 12 and 20. Every NMOS bank holds its gate at
       least 0.1 V above VSS at 10 nA at ff 125 C through a W/L of 0.025 or
       less. The first fix also asked the buffer's output stage to reach that
       voltage. The third round replaced the buffer with a follower, which
       must keep the reference's drain at or above its gate from 10 to 25 nA
       (row 37).
     - The sizing study's gate voltage condition, the crossing run and
       ``unbuilt:tree_banks``.
     - Study met, as row 18. The sweep shows the case at W/L 0.5 (0.012 V at
       10 nA at ff 125 C, just above VSS rather than below it), and the
       table's W/L of 0.0114 holds 0.149 V. The follower-driven banks stay
       unbuilt (``unbuilt:tree_banks``).

Found while building the cells
------------------------------

This case came up when the comparator was measured, and it is not a finding of
the review. Rows 23 to 25 came up the same way, and they stand in the third
round, which took them in.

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
     - The first fix, a gate buffer that held the reference's drain at a
       switching point that came in on a pin, was replaced in the third
       round (rows 24, 33 and 37). The cascode option was set aside for the
       gate current of the bank's devices at ff 125 C (Cascode study, section
       Conclusion). PMOS copies barely depend on their drain voltage at
       L 20 um. The NMOS bank's follower lifts its reference's drain towards
       SW by its own gate-source voltage, and the size table bounds that lift
       (Inputs and banks).
     - ``unbuilt:tree_banks``, the sizing study's conditions on the
       follower's lift, ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3`` and the crossing run.
     - Unbuilt (``unbuilt:tree_banks``,
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``). The replica inverter tracks the
       comparator's trip point within -23.6 mV at slow
       (``primitives:spec:replica_tracking``), but no bank of the plan holds
       its drain at the replica's SW any longer.

Third round
-----------

The third round came after the bank options of Release 1 were drawn and
measured, and after a schematic run of the tree's worst path. Rows 23 to 25
are cases that the project found while building the cells. The review took
them in under the same numbers and gave them the fix below, and they keep the
project's figures of the drawn class AB banks, which ``make bank-step`` and the
sign-off measured at commit 34e283c. The figures of rows 26 to 39 are the
review's, from its ngspice runs on the schematic, and the wording is the
project's.

The round set aside the class AB gate buffer and the regulated input stage of
Release 1. PMOS banks are now plain diodes sized for speed, and NMOS banks keep
W 0.8 um units and get a follower from the reference's drain onto their gate
line. The cells mirror_p10_buffered, mirror_n10_buffered, gate_buffer_p,
gate_buffer_n, input_stage, mirror_p10_array and mirror_n10_array, the bench
buffered_mc and the project rows buffered_p_copy1 to 10 and buffered_n_copy1
to 10 left the library, CI and the pending list. You can rebuild them from
commit 34e283c. No limit of the specification was eased. The plan's own rule
for the NMOS follower's loop asks 45 degrees rather than 60 at 200 nA
(row 35).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 23
     - The settling budget gave each 10-copy bank 0.5 us to 5 % and the IN
       pin with 0.5 pF 0.3 us at ss 125 C, and no circuit that the project
       drew or studied came near. The drawn class AB banks settled 15 to
       35 nA in 3.20 to 4.91 us (PMOS, 0 pF), 4.06 to 10.55 us (PMOS, 0.5 pF
       on IN) and 2.86 to 5.04 us (NMOS) at the corners and crossings
       (``make bank-step`` at commit 34e283c). The input stage passes the
       step in 0.21 to 0.30 us without pin capacitance but in 2.04 to
       5.69 us with 0.5 pF (Input stage study, section Step response),
       because three time constants of 0.5 pF in 0.3 us need about 5 uS at
       the pin, against the common-gate device's 0.29 to 0.47 uS at 25 nA.
       The review found the budget stated on banks twice the tree's size,
       and to 5 % where the decision path needs only the crossing of 25 nA.
     - blocking
     - The settling budget is stated on the tree's path, from the banks'
       crossings of 25 nA through the decisions to the output copy, on a
       schematic run of IN8's path. It keeps 1 us for extraction and sets a
       schematic target of 4.0 us at slow (Budgets, Settling).
     - ``unbuilt:worst_path``, then ``unbuilt:settling_schematic`` and
       ``minmax_tree:spec:settling`` for every input in both modes.
     - Unbuilt (``unbuilt:worst_path``, ``unbuilt:settling_schematic``).
   * - 24
     - The class AB gate buffer adds an error at the reference's drain D
       that every copy of the bank shares. At balance its output carries no
       current, so the followers' difference current, which is their
       quiescent current times the mismatch of the four fold mirrors, flows
       into D. The drawn buffered PMOS bank read a mean and 3 sigma of 3.51
       to 3.92 nA at fast against 3 nA, and the NMOS bank 1.96 to 2.35 nA,
       against 0.97 and 1.20 nA for the plain banks (sign-off at commit
       34e283c). The error and the loop's speed both follow the quiescent
       current and the fold mirrors' size, so at a fixed phase margin they
       trade one for the other, and 0.3 nA of sigma would take a loop about
       three times slower (Gate buffer study, section What falls short).
     - blocking
     - No current leaves D. Whatever drives a gate line senses D with a
       gate. A follower does, and the review's paired Monte Carlo at fast
       found 0.03 nA on a PMOS bank and -0.18 nA on the NMOS bank's mean,
       with no added spread. The PMOS banks stay plain (Inputs and banks).
     - The copy error with mismatch of the tree's banks with their copies
       at SW, under ``unbuilt:tree_banks``, and
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``.
     - Unbuilt (``unbuilt:tree_banks``,
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``). The plain banks meet the
       specification's copy rows (rows 1 and 12).
   * - 25
     - The buffered banks are large. Side by side with their parts they took
       8,975 um2 (PMOS) and 8,115 um2 (NMOS) of bounding box in the sign-off
       run at commit 34e283c, most of it empty, because each buffer is two
       long rows of 42 or 50 devices. The tree's fifteen banks drawn so would
       pass the 1.0e4 um2 of all banks many times over.
     - blocking
     - PMOS banks stay plain. An NMOS bank's follower and bias device sit
       beside the array, and its capacitor lies in the MIM layers over it,
       about 380 um2 for 0.5 pF (Budgets, Area).
     - ``make area``, ``unbuilt:tree_banks`` and ``minmax_tree:spec:area``.
     - Unbuilt (``unbuilt:tree_banks``, ``minmax_tree:spec:area``).
   * - 26
     - With 0.5 pF on IN, a regulated common-gate stage needs about 5 uS to
       settle the pin in 0.3 us, while its device gives at most I/(n UT),
       about 0.7 uS, at 25 nA.
     - serious
     - IN is the PMOS bank's diode node. The pin is specified for 0 to 50 fF
       outside, which is what the on-chip source of the next phase presents,
       and the datasheet gives the settling time against pin capacitance up
       to 0.5 pF (Inputs and banks, Ports of minmax_tree).
     - ``unbuilt:bank_bench`` with 0, 50 fF and 0.5 pF on IN, and
       ``unbuilt:pin_capacitance``.
     - Unbuilt (``unbuilt:bank_bench``, ``unbuilt:pin_capacitance``).
   * - 27
     - IN8's path in MAX mode, with comparator nodes at 30 fF and plain diode
       banks at the sizes of the sizing study, brings the output within 5 %
       only at 7.29, 8.19 and 9.60 us at fast, typ and slow.
     - blocking
     - PMOS units move to W/L near 0.05, and the offset margin pays for a
       smaller area (a bank of five settles in 5.03 us at slow against
       7.11 us at W/L 0.1). NMOS banks are driven by a follower (2.21 to
       3.83 us for a bank of four against 7.60 to 11.7 us plain). Rows 37 to
       39 correct the first version of this fix, and the plan settles on
       PMOS devices of about 13 um2 (Inputs and banks).
     - ``unbuilt:worst_path``, ``unbuilt:tree_banks``,
       ``unbuilt:settling_schematic`` and ``minmax_tree:spec:settling``.
     - Unbuilt (``unbuilt:worst_path``, ``unbuilt:tree_banks``).
   * - 28
     - An NMOS follower on a PMOS bank leaves only 78 mV across the reference
       at 25 nA at fast. The copy error then reaches +23 % at 10 nA, and the
       3 sigma band 3.17 nA at 25 nA.
     - serious
     - PMOS banks take no follower (Inputs and banks).
     - ``unbuilt:bank_bench`` at 10 nA, and the copy rows.
     - Handled by the plan. The plain mirror_p10 meets
       ``primitives:spec:p_copy1`` to ``primitives:spec:p_copy10`` with
       1.03 nA at worst, at fast (p_copy5).
   * - 29
     - A PMOS follower with its bulk on VDD puts D, which is the IN pin, at
       -0.03 V at 200 nA, 1.08 V and ss -40 C.
     - serious
     - PMOS banks take no follower (row 34).
     - The IN pin at 200 nA, 1.08 V and ss -40 C in ``make bank-step`` and
       in ``unbuilt:bank_bench``, and the sizing study's IN pin condition.
     - Handled by the plan. Study met for the pin of a plain bank, as
       row 34.
   * - 30
     - An off output copy has its drain at VDD. When its switch closes, the
       drain kicks the gate line, and the output settles 0.4 to 0.9 us after
       the last decision (a peak of 42.8 nA for 35 nA at typ with plain
       banks).
     - serious
     - The reserve of the current budget holds a dump node that keeps the
       off output copies at the output's voltage. A smaller output copy, the
       first fix, was withdrawn in row 38 (Budgets, Settling and Current).
     - ``unbuilt:settling_schematic`` and ``minmax_tree:spec:settling``.
     - Unbuilt (``unbuilt:settling_schematic``).
   * - 31
     - With the default integration method the output source's current
       alternated between +387 and -317 nA from one time point to the next,
       and with ideal follower biases the tree's operating point failed to
       converge in five of nine runs.
     - minor
     - Every tree bench integrates with the gear method, and where the
       operating point fails it starts from a precharge with 40 us of
       settling, which leaves less than 0.2 mV of drift. The review sets
       this rule (Design review of the tree plan, third round), and the plan
       does not repeat it.
     - ``unbuilt:worst_path``, ``unbuilt:settling_schematic`` and every
       later tree bench.
     - Unbuilt (``unbuilt:worst_path``, ``unbuilt:settling_schematic``).
   * - 32
     - A follower bias that tracks the bank, a trickle plus a copy of the
       bank's current (25 nA and one unit copy on G, 125 nA at 100 nA),
       makes IN8's path settle in 4.22, 5.01 and 6.19 us at fast, typ and
       slow, and in 5.41 to 5.94 us at slow over the bias spread. A trickle
       of 135 nA reaches only 4.99 us, and it puts the followers at 3.5 uA
       and IDD at 6.8 uA.
     - blocking
     - The tracking bias is dropped. Only NMOS banks take a follower, on a
       fixed bias from the bias cell, at most 1.0 uA for the seven at the
       slow corner. The time still missing comes from less gate capacitance
       (Inputs and banks).
     - ``unbuilt:worst_path``, ``unbuilt:bias``,
       ``minmax_tree:spec:idd`` and ``minmax_tree:spec:settling``.
     - Unbuilt (``unbuilt:worst_path``, ``unbuilt:bias``).
   * - 33
     - The NMOS follower's lift does not track SW. Equal inputs with their
       copies at SW give 0.37 to 0.64 nA of systematic offset at the locked
       corners, and 0.92 to 1.17 nA at ff 125 C, where D sits only 0.01 V
       above G. At 200 nA, 1.08 V and ss -40 C the lift puts D at 0.93 V,
       the PMOS feed copy keeps 0.15 V, and the sink path reads -5.5 %.
     - serious
     - The feed copy's accuracy at 200 nA, 1.08 V and ss -40 C is a
       condition of the size table, which bounds the lift. The ff 125 C case
       is run at the crossing and listed if it misses. The review first
       also narrowed the NMOS units, and row 37 withdrew that (Inputs and
       banks).
     - The sizing study's conditions (``unbuilt:sizing_conditions``),
       ``unbuilt:tree_banks``, ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``, and the crossing run.
     - Unbuilt (``unbuilt:tree_banks``,
       ``minmax_tree:spec:offset_layer1`` to
       ``minmax_tree:spec:offset_layer3``, ``unbuilt:sizing_conditions``).
       The sizing study does not hold the conditions of rows 33 and 37
       yet.
   * - 34
     - No PMOS follower keeps the IN pin at 0.3 V at 200 nA, 1.08 V and
       ss -40 C. The reference's source-gate voltage, the follower's and
       0.3 V add up to about 1.3 V, and the best follower, with its bulk on
       its source and W 20 um, reached 0.07 V.
     - serious
     - PMOS banks are plain diodes, whose pin is their gate line, at 0.40 V
       there at W/L 0.05 (Inputs and banks).
     - The IN pin of ``make bank-step``, ``unbuilt:bank_bench`` and the
       sizing study's IN pin condition.
     - Study met. The sizing study's pin condition passes at 0.475 V with
       the table's W/L 0.1 device, and ``make bank-step`` reads the plain
       mirror_p10's pin at 0.475 V there. Unbuilt (``unbuilt:bank_bench``)
       for the tree's PMOS banks.
   * - 35
     - With 100 nA of bias and 0.5 pF the NMOS bank still overshoots 7.9 to
       12.3 % on a step from 200 to 210 nA, about 56 degrees of margin at
       fast.
     - minor
     - The loop keeps at least 60 degrees from 10 to 35 nA, where the
       settling row is, and at least 45 degrees up to 200 nA, with the
       smallest capacitor on D that allows it (Inputs and banks).
     - The overshoot at 10, 25 and 200 nA in ``unbuilt:bank_bench``.
     - Unbuilt (``unbuilt:bank_bench``).
   * - 36
     - An input at 0 nA leaves the NMOS copy at 1.4 to 2.0 nA 25 to 35 us later.
       A step from 0 to 35 nA takes 10.4 to 10.9 us to 5 %, and one from 0
       to 10 nA 19 to 25 us.
     - minor
     - Every input of the model sequences stays at 10 nA or more, as the
       port table says, and the datasheet gives the recovery from 0 nA for
       the sources of the next phase (Inputs and banks, Ports of
       minmax_tree).
     - The model sequences' checker under ``unbuilt:numpy_model``, the
       recovery from 0 nA in ``unbuilt:bank_bench``, and the tree's
       datasheet.
     - Unbuilt (``unbuilt:numpy_model``, ``unbuilt:bank_bench``).
   * - 37
     - NMOS units of W 0.3 um behind the follower put D at 1.026 V at 200 nA
       and leave the PMOS feed copy 0.174 V. The sink path then reads -20.8 %
       at slow, -4.6 % at typ and -42.9 % at ss -40 C and 1.08 V. In MAX mode
       at slow, IN2 at 200 nA reaches the comparator as about 158 nA, and IN1
       at 170 nA wins, outside the admissible set. Units of W 0.8 um read
       -0.3 % at slow and -7.8 % at ss -40 C and 1.08 V. A wide follower
       (W 20 um, 50 nA) passes there but puts D below G at ff 125 C, +24.7 %
       at 25 nA.
     - blocking
     - The NMOS units stay at W 0.8 um. The size table holds the sink path
       within 1 % at 200 nA, and D at or above G from 10 to 25 nA, at the
       locked corners. The two crossings are run and listed where they miss
       (Inputs and banks).
     - The sizing study's conditions (``unbuilt:sizing_conditions``),
       ``unbuilt:tree_banks``, the crossing run, ``minmax_tree:spec:model_winners`` and
       ``minmax_tree:spec:model_output``.
     - Unbuilt (``unbuilt:tree_banks``,
       ``minmax_tree:spec:model_winners``, ``unbuilt:sizing_conditions``).
       The sizing study does not hold the two conditions yet.
   * - 38
     - An output copy of a quarter of the area at the same W/L (W 0.5 um)
       reads +8 % at typ and +14 % at fast at 100 nA and +17.9 % at 25 nA at
       fast, with 2.7 % of sigma, beyond the trim's span of 0.92 to 1.07. The
       4.29 us of the plan's earlier PMOS run came from a copy of a quarter
       of the width at the same L, which carries a quarter of the current.
     - serious
     - The output copy keeps the unit of the layer copies, and the 4.29 us
       figure is withdrawn (Inputs and banks).
     - ``unbuilt:bank_bench``, ``minmax_tree:spec:gain`` and
       ``minmax_tree:spec:model_output``.
     - Unbuilt (``unbuilt:bank_bench``, ``minmax_tree:spec:gain``).
   * - 39
     - With full-size output copies IN8's path takes 6.57 us at slow with
       0.5 pF on the NMOS bank's D, 5.35 us with 0.3 pF, and 4.86 us with
       0.3 pF and W 0.8 um units. Narrower NMOS units are slower in the
       follower's loop (4.79 against 4.15 us at 0.5 pF), because D's
       capacitor over the reference's gm sets the dominant pole.
     - serious
     - Narrower NMOS units leave the list of levers. The capacitor and the
       follower's bias come first (0.3 pF still overshoots only 5.6 to 9.9 %
       at 200 nA), then the offset margin spent on PMOS area. The review's
       last fallback, an amplifier that holds a PMOS bank's D, settled more
       slowly than the plain diode and gave way to the smaller PMOS device
       of about 13 um2 (Budgets, Settling).
     - ``unbuilt:worst_path``.
     - Unbuilt (``unbuilt:worst_path``).

With PMOS devices of 12.8 um2 the review's runs of IN8's path settle in 3.02,
3.43 and 4.08 us at fast, typ and slow, and in 4.00 us at slow with 140 nA of
follower bias, so the design point sits at the 4.0 us schematic target. One of
nine runs of IN8's path came to rest with the NMOS bank off, and the plan
leaves open whether the follower-driven bank has a second stable state. The
worst-path bench and the startup bench must show that the tree comes up from
every start (``unbuilt:worst_path``, ``unbuilt:startup``). The review also
ran power-up without a bias trickle, stability at 10 nA, added capacitance on
D, the kick of an off copy, PMOS copies at SW, the current at the slow corner,
the area with the capacitors and the capacitor's plates, and found no fault to
show.
