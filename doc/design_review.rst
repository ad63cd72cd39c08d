Design review
=============

The plan was reviewed before any circuit was drawn. It was read against the
specification and the locked limits in three passes (ordinary operation; limits,
errors and mode changes; budgets), and each pass worked concrete cases through
the plan's own numbers, such as headroom, currents and delays at the worst
corner, without simulation. A second reading of the plan added two more cases (R1
and R2). Every finding below changed the plan, and each
names the bench or test that covers it. "Open" means the covering run does not
exist yet or has not passed, and the item stands in ``signoff/pending``. Results
come from benches that simulate the extracted column with the rest of the macro as
schematic, unless they name the model.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - fatal
     - At ss and -40 C a 13-gate periphery was slower than the bitline
       discharge, so a 150 mV boost, which speeds only the discharge, gained
       25 to 60 mV of VMIN.
     - The read stack is made weak (minimum width, long channel) so that its
       discharge sets the access. The periphery is custom logic of at most
       seven stages and takes at most 40 % of the access at the boosted VMIN.
       The keeper stays on VCC as a second lever.
     - ``vmin`` prints both VMINs, the stage that missed at each and the
       periphery share at the boosted VMIN; ``read`` prints periphery and
       discharge apart; ``make vmin-wide-stack`` reruns the search with a
       read stack four times wider. Met on the extracted column: 100 mV to
       110 mV over 5 samples, periphery about 25 % of the access. With the
       two-device keeper the wide stack bisects 110 mV lower (1.12 V against
       1.23 V, extracted, no mismatch, ``make vmin-wide-stack``). With the
       earlier keeper it bisected only 90 mV lower, because the taller cell of
       the widened copy adds 5.3 fF to RBL.
   * - 2
     - fatal
     - Writing 0x5555 to row 4 and then 0xAAAA to row 5: latches opening on
       the falling edge let the new data reach row 4 while WWL 4 was still up.
     - The falling edge is ordered. Phase enables fall and the output latch
       closes straight from CLK, while precharge re-arm and latch opening wait
       for a delayed clock.
     - ``array`` writes alternating words into consecutive rows and prints the
       largest number of wordlines high at once (row
       ``one_wordline_at_a_time``); ``make write-after-write`` moves address
       and data right after the falling edge at ff_hot and ss_cold. Met: one
       wordline at a time at every corner, and the write-after-write deck reads
       back all 48 bits at both corners.
   * - 3
     - fatal
     - NAND2 predecoders gave active-low lines, so a NAND3 row gate selected
       nine rows for address 0 and not row 0.
     - Predecoders have active-high outputs (NAND2 and inverter), off the read
       path.
     - ``array`` checkerboard and its count of wordlines high at once. Met at
       every corner.
   * - 4
     - serious
     - VWL fed by column switches with no decoupling: one RWL rise of about
       70 fF stalls near 0.9 V and the boost arrives after the discharge.
     - A rail switch with its own PMOS pair and kit MOS decoupling on VWL,
       sized for less than 50 mV of droop. Benches feed VBOOST through a real
       source resistance.
     - ``read`` prints the lowest VWL and the RWL level at the sense trip;
       ``row_path`` prints the droop at ss_cold and ff_hot (20 mV and 30 mV).
   * - 5
     - serious
     - The macro holds about 3,200 MOSFETs and eight whole-macro runs side by
       side need more memory than the machine has.
     - Faults aim at column benches or short command benches, the segment
       runs 4 words in 44 cycles, the model takes its parameters from block
       benches of the column and the row path, ``.ci/run`` sets its jobs from
       cores and free memory, and benches save only measured nodes.
     - One ``array`` run at tt under ``/usr/bin/time -v`` (27 min and 2.8 GB
       with a 0.1 ns step), one ``segment`` run (7.2 CPU-minutes, 2.64 GB) and
       one timed CI run in a fresh clone, recorded in the README. Done.
   * - 6
     - serious
     - The bisection assumed a pass at 1.35 V, a read with no wordline could
       pass on the last word held at Q, and a failed measure could reuse a
       stale value.
     - Search 0.6 V to 1.8 V, confirm a pass at the top and a fail at the
       bottom or exit non-zero, read the complement before each measured
       read, and count a measure that finds nothing as a failing step.
     - ``tests/test_vmin.py`` (known answers, brackets that fail, missing and
       garbled results, a wordline that never rises), and
       ``tests/test_vmin_fault.py``, which applies the planted fault
       ``wordline_pullup_gate_on_rail`` to a copy and sees ``vmin`` exit
       non-zero. The same fault is a ``[[fault]]`` on ``read_delay``.
   * - 7
     - serious
     - The self-test compared Q after the falling edge, so at even duty a read
       taking 8 ns passed the boost-off screen.
     - The production march runs with a 6 ns high phase and the macro works
       with high phases from 6 ns to 10 ns.
     - ``write`` writes with 6 ns and 10 ns high phases; ``array`` runs its
       first pattern at 6 ns and its inverse at 10 ns. Both met. On the model,
       ``tests/test_model.py`` gives an 8 ns read that passes with a 10 ns high
       phase and returns corrupted data with a 6 ns one. The self-test launches
       on the falling edge and compares Q at the end of the low phase, which the
       output latch holds from the 6 ns falling edge. Done.
   * - 8
     - serious
     - Low-threshold PMOS in the read path leak about 20 uA at 125 C, ten times
       the retention limit.
     - No low-threshold PMOS anywhere, low-threshold NMOS only in the read
       path.
     - ``leakage`` prints the current of each rail and block at ff_hot (see
       finding 10).
   * - R1
     - serious
     - No bench used the 6 ns high phase or the 4 ns setup that the ports
       allow. A write following a read, with WE changing 4 ns before the edge,
       could start with VCS still on VBOOST.
     - Inputs in ``array`` and ``write`` carry wrong values except from 4 ns
       before to 1 ns after each rising edge, and both benches use 6 ns and
       10 ns high phases.
     - ``array`` (rows ``checkerboard`` and ``function_typical``) and
       ``write`` (row ``write_settle``).
   * - R2
     - serious
     - The whole macro was never simulated above VCC 1.35 V, although ff_hot
       and fs_hot are defined at 1.8 V.
     - The array bench also runs at ff_hot and fs_hot at their own 1.8 V, with
       VBOOST at 1.95 V.
     - Row ``checkerboard_high_supply`` (bench ``array_short``, rows 0, 1, 14
       and 15 with both patterns), met at ff_hot and fs_hot.

Second round
------------

The first circuit and the plan's new sections (column layout, retention leakage,
run time, model) were read against the specification in one more pass. Findings 9
and 10 came from runs of the project's benches, the others from reading the
netlists and the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 9
     - serious
     - ``read`` and ``vmin`` preset two cells of the critical column. The other
       14 started at their symmetric point and resolved several nanoseconds
       into the measured read, loading VCS with crowbar current.
     - Every bench presets every cell. The unselected cells of the critical
       column hold 1, the slower of the two fills.
     - ``read`` at ff_hot with rows 2 to 15 at 1 and at 0 (2.939 ns and
       2.938 ns, schematic). Done.
   * - 10
     - serious
     - The leakage bench measured the power-up state, and the 28.3 uA was booked
       to the cells, while the 32 wordline drivers drew about 19 uA.
     - ``leakage`` presets all ones and all zeros in one run, keeps the worse,
       and splits each rail into the wordline rail, the cell supplies and the
       rest.
     - ``leakage`` at ff_hot. Done: 0.67 uA on the extracted column, of which
       0.15 uA is VWL and 0.02 uA the cell supplies.
   * - 11
     - serious
     - About 300 CPU-minutes of CI would take about 150 minutes on two cores.
     - ``.ci/run`` sets the jobs from cores and free memory, the 1.8 V row
       runs four words of its own, and simulator options change only with
       the figures unchanged within 1 %.
     - One timed CI run in a fresh clone on two cores (README), with the model
       at five corners, the self-test's benches, the segment and six planted
       faults. A 1 ns print step saved 2 % on ``array`` and a 0.5 ns step moved
       ``write`` by 1.6 %, so neither was taken.
   * - 12
     - serious
     - Once the column has a layout, ``vmin`` would bisect a schematic column or
       hold two definitions of it, and its presets would miss the flat names.
     - Every bench takes the column from the sign-off netlist, ``vmin``
       included, and presets use the flat names.
     - ``vmin`` prints the same ``delay_1v35_ns`` as ``read.delay_ns`` at
       ss_cold, extracted and without mismatch (4.979 ns in both, from the
       design's own search in ``make vmin-wide-stack`` and from ``read``). Done.
   * - 13
     - serious
     - The self-test's bench on the model cannot read the model bench's
       parameters, and two or three VCC points cannot give a 10 mV VMIN.
     - The self-test's bench characterises its own parameters, and the model's
       VMINs come from the ``vmin`` bisection.
     - ``bist`` calls the model bench's routine at tt in its own run folder, and
       no parameter file is committed (the CI clone holds none). ``model``
       bisects both VMINs on transistors with ``vmin``'s code and prints the
       model's own beside them. Done: equal at ss_cold (1.28 V and 1.38 V,
       project row ``model_vmin_agreement``), 10 mV apart at tt and 30 mV at
       ff_hot, where the model extrapolates below 1.35 V.
   * - 14
     - serious
     - Lengthening the RWL pull-up, which is on the read path, would push the
       periphery share toward 40 % and the gain back toward 25 to 60 mV.
     - The RWL driver's output PMOS became a 16 um high-threshold device, and
       ``vmin`` and ``read`` were run at every step.
     - The three leakage attempts in the design notes. Done: gain 100 mV to
       110 mV and periphery share about 22 %.
   * - 15
     - serious
     - A long-channel cell pull-up could slow the write's rising node several
       times at ss_cold.
     - The pull-up stays at minimum length as a high-threshold device.
     - ``write`` at ss_cold over 10 samples for L = 0.15, 0.18 and 0.25 um and
       the high-threshold device (design notes). Done: 3.2 ns to 4.4 ns on the
       extracted column.

Third round
-----------

The signed-off macro (extracted column, schematic periphery) was read as a designer
reads it, with runs of the project's benches at 125 C on the slow corner and a DC sweep
of the rails, and the plan for the boost rail off mode and the drawn macro was read
against the specification in one further pass. Findings 16 to 18 came from runs, 19 to
23 from reading with estimates. Findings 18 to 21 belong to the boost rail off mode,
which closed them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 16
     - serious
     - The long read stack loses current with mobility when hot while the
       periphery speeds up. At ss, 125 C and 1.35 V the read took 5.45 ns
       against 4.98 ns at ss_cold, and no corner held the slow process hot.
     - The read-delay rows run at -40 C and 125 C at every corner, the mismatch
       row too, and a short array runs at ss and 125 C. The keeper became a
       short switch gated by SO in series with a long high-threshold device
       with its gate at VSS, which takes less from RBL hot.
     - ``read`` at both temperatures at every corner, ``read_delay_mismatch``
       (10 samples at -40 C and 125 C) and ``checkerboard_slow_hot``. Done:
       4.83 ns at ss and 125 C, 4.41 ns at ss_cold (``read``, no mismatch);
       ``vmin`` at ss and 125 C is in the datasheet.
   * - 17
     - serious
     - Read energy was 4.77 pJ against 5 pJ before the periphery is drawn,
       and one CE or WE toggle in the low phase moves the cell supplies again.
     - The energy bench prints its split by rail and block and a second case
       with WE pulsed in the low phase. The data latches stay shut in the low
       phase ahead of a read, so a read no longer flips them and the write
       drivers behind them. Mode latches that let VCS move once a cycle cannot
       filter a legal WE change inside the setup window, so the toggled case
       is given in the datasheet with its condition.
     - ``energy`` at tt. Done: 4.15 pJ, under the 4.3 pJ aim (design notes,
       "Periphery energy steps").
   * - 18
     - serious
     - With the n-wells on VBOOST, VBOOST below VCC forward-biases the cell
       pull-ups and switches (21 uA for one column at 0.3 V below, ff_hot).
     - A well rail VNW from a well selector, with power-up in any order.
     - ``boost_rail_off`` at ss_cold and ff_hot: VCC first with VBOOST held at 0 V
       for 20 us, VBOOST first and both together, each followed by a write and a
       read of both values, with the charge and peak current into each rail, and
       rows on the reads and on VNW's settling. Done: every read correct, VNW
       within 50 mV of the higher rail as each ramp ends. Drawn: the bit slice's
       split shifter has its PMOS wells on VNW (LVS of ``signoff/bit_io.toml``),
       and the row decoder's wells sit on VWL and VCC as in its schematic (LVS of
       ``signoff/rowdec.toml``). The selector's own layout is open with the
       control corner (``signoff/pending``).
   * - 19
     - serious
     - A cross-coupled well selector leaves both devices off while the rails
       are 150 mV apart, so VNW would sag with BOOST_OFF high.
     - A static RAIL_OFF pin with a switch from VBOOST and one from VCC.
     - ``leakage`` at ff, 125 C, 1.35 V prints VNW against VBOOST with BOOST_OFF
       high (row ``well_rail_boost_off``, at most 50 mV), and ``boost_rail_off``
       prints it in each steady state. Done: under 1 mV, on the schematic
       selector; open on a drawn one, which waits for the control corner.
   * - 20
     - fatal
     - With VBOOST at 0 V the split shifters' core collapses and every supply
       switch opens, so VCS and VWL float.
     - The stage that drives each VCC switch is a NOR with RAIL_OFF on VNW.
     - ``boost_rail_off``, 20 us with VBOOST at 0 V, rows on VCS and VWL (at most
       20 mV below VCC) and on the wordlines (under 0.1 V). Done: both within
       0.1 mV of VCC at ss_cold and ff_hot, both values read back. The drawn bit
       slice holds the shifter with its NOR and OR on VNW (LVS of
       ``signoff/bit_io.toml``, and every whole-macro deck simulates its
       extraction).
   * - 21
     - fatal
     - The drawn column ties its taps and the supply_mux well to VBOOST and has
       no VNW port.
     - A VNW port on the column, taps and wells on it, DRC, LVS and
       extraction again.
     - ``signoff/column.toml`` (LVS with the VNW port, 141 devices, DRC clean,
       the column's row and both faults) and ``boost_rail_off``. Done.
   * - 22
     - serious
     - The planned new benches would take CI to 260 to 380 CPU-minutes, past
       the 120-minute limit on two cores.
     - Mode and power-up cases on a reduced deck, the model's energy at tt only,
       write VMIN and the retention voltage as recorded make targets, and every
       CI run listed with its measured time.
     - The README's run-time table, from one fresh-clone ``.ci/run`` under
       ``/usr/bin/time -v`` and ``scripts/run_times.py``. Done for the runs
       that exist. The final run took 314.6 CPU-minutes on a machine about 2.8
       times slower than the one before, over the 200 of the budget, which stays
       in ``signoff/pending``.
   * - 23
     - serious
     - One energy per cycle type cannot match the energy bench on both of its
       words (4.8 pJ discharging against 3.1 pJ holding after a write).
     - The model books a fixed part per access, a part per discharging bit and
       a part per stored 1 lifted by the cell supplies, and the parts that the
       supplies' fall and the changing pins draw, fitted at tt from cycles other
       than the compared ones.
     - Row ``model_energy`` at tt, within 10 % of the energy bench on the
       discharging and holding reads and on ``read_pj``. Done.

Fourth round
------------

One reviewer read the revised plan for the boost rail off mode and the drawn macro,
hunting failures at limits, errors and mode changes, by reading, with estimates from
the project's measured figures. Each finding was checked against the plan and the drawn
column before it was taken.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 24
     - fatal
     - VCC up with VBOOST at 0 V and RAIL_OFF low, the usual power-up when the
       boost rail is made from VCC: the selector's VBOOST switch joins VCC to the
       dead rail through VNW, and every collapsed shifter core turns its VBOOST
       switch on.
     - The internal mode signal is RAIL_OFF ORed with a boost-absent detector on
       VCC, and it drives the selector and every output stage.
     - ``boost_rail_off``: VCC first with VBOOST at 0 V for 20 us and VBOOST lost
       for 20 us with RAIL_OFF low, rows on the reads and on VCS and VWL. Done at
       ss_cold, ff_hot and fs_hot. Open at one crossing run outside CI: at ss,
       -40 C and VCC 1.8 V a stored 1 flipped as VBOOST came back with RAIL_OFF
       low, because the detector hands VNW to VBOOST about 600 mV below VCC
       (``doc/crossings.rst``, ``signoff/pending``). The detector and the
       selector are drawn with the control corner, which is not yet signed off.
   * - 25
     - serious
     - RAIL_OFF high with VBOOST still up, on entry and exit, holds VNW at VCC
       under the VBOOST switches' sources, and no bench held that state.
     - The state is a transition bounded in time, and the datasheet gives its
       current and its limits.
     - ``boost_rail_off`` holds it 20 us with the current per rail and reads both
       values after it (row ``rail_off_transition_retained``), and ``leakage``
       gives the whole macro's current in it. Done.
   * - 26
     - serious
     - In the mode the VBOOST switches hold all of VCC across them, about 7 uA at
       ff, 125 C, 1.35 V, and the reduced deck cannot give the whole macro's
       retention.
     - The VBOOST switches of the cell supplies, the wordline rail and the well
       selector are high-threshold devices, and the shifters' series device and
       the selector's pair are 0.25 um long (design notes).
     - ``leakage`` at ff, 125 C, 1.35 V in the mode with VBOOST at 0 V and open,
       rows ``rail_off_retention`` and ``rail_off_retention_open`` (at most
       2 uA). Done: 0.78 uA with VBOOST at 0 V and 1.15 uA with it open (final
       ``.ci/run``).
   * - 27
     - serious
     - Extraction is of capacitance only, so no bench sees a strap's resistance.
     - Each strap's IR drop goes in the design notes once the macro is drawn.
     - Open: the macro is not drawn yet (``signoff/pending``).
   * - 28
     - serious
     - A break of a column's VCS strap cannot be planted in the assembly, and VNW
       landing on VBOOST would pass every bench at normal rails.
     - The assembly's fault is the VNW strap's via dropped onto VBOOST at one
       bit_io slice, which the macro's LVS must refuse.
     - Open: the macro is not drawn yet (``signoff/pending``).

Fifth round
-----------

The landed margins were read as a designer reads them, with a read at ff_hot and
1.8 V and one-device leakage runs at ff, 125 C.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 29
     - serious
     - Write VMIN was 1.25 V to 1.31 V boosted and 1.26 V to 1.30 V with
       BOOST_OFF over 5 samples at ss_cold, with no gain from the boosted
       wordline, because a write counted only once Q had climbed to 90 % inside
       the 6 ns high phase.
     - Write VMIN counts a write when the cell has flipped as the write wordline
       falls and every node crosses 90 % within 10 ns of the edge, with the old
       criterion printed beside it. The Q-side pull-up was weighed against
       retention.
     - ``make write-vmin`` at ss_cold, 5 samples, both criteria and both modes,
       in the datasheet; the attempts in the design notes.
   * - 30
     - serious
     - The output hold was given as 0.62 ns at least from runs at 1.35 V, but
       it is shortest at the top of the supply, 0.38 ns at ff_hot and 1.8 V.
     - The datasheet gives the hold over the whole VCC range from the run at
       1.8 V and what a capturing flop needs of it.
     - ``read`` at ff_hot and 1.8 V, 10 samples at -40 C and 125 C: 0.373 ns
       to 0.392 ns, in the datasheet. Done.

