Design review
=============

This is our table of the findings of the design review of the leakage plan,
in its four rounds, and of the cases we found while building. Each row gives
the case that would have failed, how severe it was, what we changed or why
nothing changed, and the test or run that covers it. Rows 1 to 32 keep the
review's own numbers. Our own cases are numbered B1 to B38. Where the part
that will cover a finding is not built yet, the row names the key of its
pending row. Sections of the architecture are named where the plan gives the
detail.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ICGx3 in state CLK=1 ENA=1 SE=0 IQ=0. GCLK is low before the target
       edge because CLK is low and low after it because IQ is low, so a
       ``trig``/``targ`` write check finds no crossing. Five of the twelve
       clock-gate states of each flavour would fail and the cell would never
       ship.
     - high
     - The state check in ``alder/measure/leakage.py`` reads the observed pin at the
       end of each write phase (GCLK with CLK high for the clock gate).
       ``trig``/``targ`` is used only where the target write moves that pin,
       as named by ``Sequence.trigger`` in ``alder/cells.py``. See the
       architecture, section Leakage method.
     - ``tests/test_cells.py::test_write_sequences_follow_the_next_state_rule``
       over every state of every kind, and
       ``tests/test_leakage.py::test_clock_gate_low_write_passes_on_levels_alone``
       and ``::test_clock_gate_low_write_fails_on_a_wrong_level`` on the five
       IQ = 0 states. The ``make`` run of CI writes all 12 ICGx3 states in R,
       L and SL at its two corners, and a write that fails lists its state.
   * - 2
     - shift16 mapped onto DFFHQNx2_R and INVx1_R with duties set on ports
       and QN pins only. Without timing arcs an inverter output is a root of
       the OpenSTA graph and takes the default duty of 0.5. Register r2 in
       state CLK D !QN then reads 257.3 pW where 241.2 pW is right.
     - high
     - A duty on every pin that a ``when`` string names, on every instance.
       Each duty is read back and must be 0 or 1. See the architecture,
       section Downstream.
     - ``tests/test_downstream.py::test_a_duty_read_back_as_one_half_fails``,
       ``::test_a_pin_left_to_opensta_fails`` and
       ``::test_a_duty_against_the_pattern_and_a_pin_without_duty_fail``.
       ``make downstream`` in CI reads every duty back on each instance of
       shift16, the latch bank and the register bank, on R at the two CI
       corners (``reports/downstream_alder.md``).
   * - 3
     - ``abc -liberty`` stops on a library whose combinational cells form
       fewer than three classes, so with INVx1 alone there is no mapped
       netlist and the downstream acceptance cannot run.
     - high
     - BUFx2 and NAND2xp5 are characterised beside INVx1. See the
       architecture, section Cells.
     - Both cells are in the CI sample, and
       ``tests/test_liberty.py::test_tools_read_every_kind`` reads them with
       OpenSTA and Yosys.
       ``tests/test_downstream.py::test_shift16_maps_onto_our_flops_and_inverters``
       maps shift16 onto the committed R library. The Yosys mapping run of
       ``make downstream`` in CI maps the three designs onto R at the three
       CI corners. In the full library, a library that lacks BUFx2 or
       NAND2xp5 cannot map shift16 and the register bank, and its pairs then
       stand in ``signoff/pending``. The run of ``make signoff-full`` at
       c5ba966 left none out.
   * - 4
     - The shipped RVT TT DFFHQNx2 pairs every VDD ``leakage_power`` group
       with a VSS group of 0, and has two groups without ``when``. Read
       whole, the mean falls to 140.4 pW from 280.896 pW, the convention
       reader fails on every cell and the kit comparison divides by zero.
     - medium
     - ``alder/header.py`` keeps the VDD groups and fails when a VSS group is
       not 0.
     - ``tests/test_header.py``: shipped files read "average"
       (``test_shipped_header_reads_average``) and a non-zero VSS group
       fails (``test_leakage_groups_bad_fail``). The kit comparison reads
       the kit's groups through the same reader:
       ``tests/test_compare.py::test_kit_tree_is_read_with_units_and_compressed_files``.
   * - 5
     - DFFHQNx2 has ports ``CLK D QN VDD VSS`` in the ``.cdl`` netlist and
       ``VSS VDD CLK D QN`` in the ``.sp`` netlist, and DFFASRHQNx1 spells
       ``RESETn`` in the ``.cdl``. An instance built from one pin list ties a
       supply to CLK in the other netlist, and the AC capacitance check would
       agree with the wrong value.
     - medium
     - Decks instantiate from the ``.subckt`` line of the netlist they
       include, by port name with case ignored (``instance_line`` in
       ``alder/kit.py``). The fidelity check compares port lists.
     - ``tests/test_kit.py``: both netlists of DFFHQNx2
       (``test_instance_line_maps_by_name``), the ``RESETn`` spelling of
       DFFASRHQNx1 (``test_instance_line_ignores_case``) and port lists
       (``test_fidelity_ports``). ``make netlist-choice`` runs a ``.op`` of
       ICGx3 with CLK low on the ``.cdl`` and the ``.sp`` copy of each
       flavour, each instantiated from its own ``.subckt`` line, within 1%
       (``reports/netlist_choice_alder.md``), and
       ``tests/test_netlistchoice.py`` runs it on R with values that differ.
   * - 6
     - A garbled ``meas`` line in the leakage template. ngspice carries on,
       ``w2`` is missing in every state, each state is retried and listed,
       every cell drops out of the library, and sign-off ends OPEN with exit
       0. An OSDI file that does not load goes the same way.
     - high
     - Two failure classes in ``alder/ngspice.py`` and ``alder/measure/leakage.py``.
       A job error stops the command and is never retried or listed. Only a
       numerical failure of one state is retried and then listed. Pending
       rows are committed by hand and never written by CI.
     - ``tests/test_leakage.py::test_garbled_meas_line_fails_and_writes_no_result``,
       ``::test_missing_osdi_fails_and_writes_no_result``,
       ``::test_osdi_that_does_not_load_is_a_job_error`` and
       ``::test_measure_missing_from_every_state_is_a_job_error``, and
       ``tests/test_cache.py::test_job_error_is_never_cached``, where a
       deck with an unknown model fails twice and leaves no entry.
   * - 7
     - The first line of ``ngspice -v`` here is only asterisks. A key built
       from it is the same for every ngspice build, so a cached parsed
       record outlives both an ngspice upgrade and a parser fix.
     - medium
     - The key holds the whole ``ngspice -v`` output and the SHA-256 of the
       executable, and the stored log is parsed on every read
       (``alder/cache.py``, ``alder/ngspice.py``).
     - ``tests/test_cache.py::test_changed_version_output_changes_key`` and
       ``::test_changed_executable_changes_key``, on a stand-in executable
       whose output and bytes change in turn.
   * - 8
     - The doubled fin length fault was also credited to the acceptance run,
       but the ``.op`` runs on the same patched copy and agrees with the
       transient.
     - medium
     - Netlist fidelity alone is credited with that fault.
     - The ``[[fault]]`` entry ``doubled_fin_length`` in
       ``signoff/alder.toml``, whose command is ``python -m alder fidelity``.
   * - 9
     - SDFHx1_R at tt_0p60v_25c, CLK=1 SE=1 D=1 SI=0 QN=1. Adjacent 10 ns
       windows agreed within 0.66% at T = 120 ns while the value was still
       8.5% above its ``.op``, because stack nodes settle over 50 to 250 ns.
     - high
     - Windows half a run apart, W = T/8, 20 points each, at most four
       doublings of T. The acceptance stays a gate and never decides T.
     - ``tests/test_leakage.py::test_settle_just_inside_passes``,
       ``::test_settle_just_past_extends`` and
       ``::test_unsettled_state_extends_then_is_listed_without_value``. Every
       SDFHx1 and DFFASRHQNx1 state with the T at which it settled, at
       ff_0p77v_125c in ``reports/slow_states_alder.md`` (from CI), and at
       tt_0p60v_25c and ff_0p77v_125c in every flavour in
       ``reports/slow_states_alder_full.md`` (from ``make signoff-full``).
   * - 10
     - The CI sample is 402 states, and SDFHx1 costs 7 to 11 s a state for
       60 ns at a 5 ps step. With extensions the sample alone overruns 60
       minutes on 2 cores.
     - high
     - The hold runs at a growing step. A flat grid source puts PWL corners,
       and so breakpoints, every 5 ps from 10 ps before to 160 ps after each
       vector boundary. The step limit elsewhere is min(5 ns, W/25). The
       first version held the grid through the whole write phase and the
       step at min(1 ns, W/25).
     - The timed two-core CI run in ``doc/method.md``, section Budgets, with
       CPU seconds a state for each kind. ``python -m alder hold-benchmark``
       and the CI-sample run of section Hold scheme for the change of grid.
   * - 11
     - With a netlist copy per flavour in the cache key, one doubled L
       reruns all 258 states of that flavour.
     - medium
     - One netlist file per cell, ``build/netlists/<flavour>/<cell>.cdl``
       and ``.sp``, written by ``write_netlists`` in ``alder/kit.py``.
     - ``tests/test_cache_acceptance.py::test_cache_invalidates_exactly``:
       an edit of the INVx1_R ``.cdl`` copy reruns the five leakage runs of
       that cell at each corner, and every BUFx2_R entry hits.
   * - 12
     - Flipping QN in the (CLK !D) ``when`` string of DFFHQNx2_R moves one
       instance by 2.9% and the shift16 total by under 1%, so a 5% bound on
       the total lets the fault through.
     - medium
     - The inverted-state fault is credited to the coverage check, where one
       state is named twice and another not at all. The downstream check
       bounds each instance at 0.1% and the total at 5%.
     - The ``[[fault]]`` entry ``inverted_stored_state`` runs
       ``python -m alder check``, which fails on coverage.
       ``tests/test_downstream.py::test_inverted_stored_state_patch_puts_one_instance_past_its_bound``
       applies the same patch to a copy of the writer and finds the one
       shift16 instance in state CLK=1 D=0 QN=1 past 0.1%.
   * - 13
     - DFFHQNx2 reads below the kit in every state, with medians of 21% to
       37% and L and SL at FF within 4 points of 40%. CI runs tt_0p70v_25c
       only, so a gate over three corners cannot be decided there.
     - medium
     - The gate is the specification's, at tt_0p70v_25c, per flavour, over 20
       states or more. The FF and SS medians are reported figures.
       ``python -m alder lib`` leaves a flavour that misses out of every
       corner and fails, and ``python -m alder compare`` fails too.
     - The kit comparison of ``make`` in CI and of ``make signoff-full``
       (``doc/kit_comparison.md``), and the gate tests of
       ``tests/test_compare.py`` just inside and just past 40% with odd and
       even counts, and ``::test_lib_leaves_a_missed_flavour_out_at_every_corner``.

Second round
------------

The second round covered pin capacitance, the downstream run, the kit
comparison and the cache. We took rows 14, 15 and 17 with pin capacitance,
row 16 with the CI sample of every kind and the kit comparison, and row 18
waits for the cache.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Pin capacitance was measured only where toggling the pin moved no
       output. DHLx1_R pin D then had only CLK-low states and read 0.430 fF,
       where the transparent state gives 0.543 fF, and INVx1 and BUFx2 pin A
       had no state at all.
     - high
     - Every input is measured in every holding state: each reachable state
       from which the pin can go and come back without writing a new value.
       ``Kind.holding_states`` in ``alder/cells.py`` derives them from each
       kind's next-state rule. An output or a transparent latch's stored
       value may follow the pin, and the result records it. Liberty takes
       the largest rising and the largest falling value.
     - ``tests/test_cells.py`` (INVx1 has two holding states, DHLx1 pin D
       includes CLK high, a DFFHQNx2 CLK toggle with D equal to QN is
       excluded), ``tests/test_capacitance.py::test_latch_d_largest_where_transparent``,
       the capacitance check of ``python -m alder check`` and the
       ``last_state_capacitance`` fault in ``signoff/alder.toml``.
   * - 15
     - The AC second simulation reads the same value at DFFHQNx2_R pin D in
       both clock states, so a value taken with CLK high passes it, and the
       CLK-low leg sits on a 25% bound.
     - medium
     - AC only with CLK high, within 5%. With CLK low a constant-current
       drive, C = I t / dV between 10% and 90% of the swing, within 10%.
       Both run in ``make`` as ``python -m alder second`` and fail it when
       missed. A unit test on the per-state table catches the wrong-state
       pick.
     - ``tests/test_capacitance.py::test_ac_agrees_with_clock_high``,
       ``::test_drive_agrees_with_clock_low`` (which also shows the
       CLK-high value missing the drive by more than 10%), the bound tests
       just past 5% and 10%, and
       ``tests/test_checks.py::test_capacitance_clock_high_value_alone_for_d_is_caught``.
   * - 16
     - The CI sample's L and SL cells hold exactly 20 states a flavour at
       tt_0p70v_25c, so one listed state leaves the kit gate undecided.
     - high
     - DFFASRHQNx1 and ICGx3 in L and SL, 32 states a flavour at
       tt_0p70v_25c, in ``signoff/alder.toml``. The median counts every
       measured state, also those of a cell left out of the library for
       another state.
     - The kit comparison in CI, and
       ``tests/test_compare.py::test_gate_needs_twenty_states``, where 19
       states fail.
   * - 17
     - Capacitance in every holding state is about 150 pin states a corner
       in the CI sample at 4 to 7.5 CPU s each, which the CI budget did not
       count.
     - high
     - One ngspice session a pin steps through its states with ``alter``,
       one toggle cycle a block. Breakpoints are 1 ps only over the measured
       edges and 5 ps around the write edges, with a 50 ps step limit
       elsewhere. The ``.sp`` copies raise resistors below 1 mOhm to it
       (row B8). CI holds every state at every corner, so the reduced CI
       mode of the plan is not built.
     - ``tests/test_capacitance.py::test_edge_grid_agrees_with_a_fine_step_throughout``,
       and the CPU seconds of the CI sample and of ``make signoff-full``
       in ``reports/capacitance_alder.md`` and
       ``reports/capacitance_alder_full.md``. The timed two-core CI run in
       ``doc/method.md``, section Budgets.
   * - 18
     - The cache key covers only the transient deck, while the entry also
       holds the acceptance ``.op`` decks. An edit of ``op.sp`` (adding
       ``.option klu``) or of the ``.nodeset`` code hits every session and
       parses the old ``.op`` logs again.
     - medium
     - Every ngspice run of the leakage and capacitance commands is looked
       up by a key of its own in ``alder/ngspice.py``: the session's
       transient deck, each pin session, and each acceptance and closure
       ``.op`` deck, rendered from the transient log (cached or fresh). The
       key is the SHA-256 of the rendered deck, the bytes of every file it
       includes, the OSDI file, the whole ``ngspice -v`` output and the
       executable (``alder/cache.py``).
     - ``tests/test_cache.py::test_edited_op_template_misses_every_op_entry_alone``,
       where ``op.sp`` gains ``.option klu``: every ``op.sp`` entry of
       INVx1_R misses and every transient and closure entry hits. The
       specification's acceptance run,
       ``tests/test_cache_acceptance.py::test_cache_invalidates_exactly``.

Third round
-----------

The third round covered floating stack nodes in pin capacitance and in
leakage. We took rows 19, 23 and 25 with the capacitance measurand, and rows
20 to 22, 24, 26 and 27 with the leakage repairs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - SDFHx1_SL pin D at ff_0p77v_125c, CLK=1 SE=1 D=0 SI=0 QN=1, rising:
       the edge lifts two stack nodes beside the D nMOS, which drain for
       about 2 ns, so the 1 ns window read far above a 5 uA drive and failed
       the tail check. Fifteen cells and corners of the full library and
       three of the CI sample were left out this way (row B12).
     - high
     - The capacitance is the charge of the transition: ramp start to 50 ps
       after the ramp or to the outputs' settling, whichever is later, less
       the pin's DC current over the window. The charge after it, to 10 ns,
       is kept as the late charge in fC.
     - ``tests/test_capacitance.py::test_scan_flop_d_at_the_hot_corner_agrees_with_the_drive``
       (0.4569 fF against a drive of 0.4636 fF), the drive check of
       ``python -m alder second`` at ICGx3_L pin ENA at ff_0p77v_125c, and
       ``reports/capacitance_sweep_alder_full.md`` from
       ``make signoff-full`` at c5ba966, where every pin state of the full
       library passed, as at 015d6f3.
   * - 23
     - A doubling test of the window (ramp + X against ramp + 2X within 1%)
       would keep row 19's state out: the late Miller current starts at
       once.
     - high
     - Two convergence checks at 1%: every output within 1% of VDD of its
       final level at the window end, and the value of a half-step cycle
       within 1% of the mean of the measured cycle and the later one
       (row B16).
     - ``tests/test_capacitance.py``: an output 1.01% of VDD off fails and
       0.99% passes, a half-step move of 1.01% is listed and 0.99% passes,
       on a level and on a drifting value, and row 19's state passes.
   * - 25
     - A late span to 10 ns at the 50 ps step limit would add hundreds of
       points a block.
     - medium
     - The step limit is 1 ns, and breakpoints every 50 ps to ramp + 1 ns and
       at spacings growing by 1.25 after it hold the step.
     - The capacitance CPU seconds of the CI run of 9713a84 and the
       estimate of the late span's share, 11.5% to 17%, in
       ``doc/method.md``, section Budgets.
   * - 20
     - SDFHx1_R at tt_0p70v_25c, CLK=1 SE=0 D=0 SI=1 QN=1: the windows read
       152.3 and 152.5 pW at T = 2 us while net0118 falls 137 mV between
       T/2 and T, and the ``.op`` reads 163.6 pW.
     - high
     - The settle check adds a node test: every internal node moves less
       than 1% of VDD between T/2 and T. T doubles at most five times, to
       64 us. A state still moving is listed with its windows and its
       largest node move by name.
     - ``tests/test_leakage.py::test_node_move_just_past_one_percent_of_vdd_extends_with_flat_windows``,
       ``::test_largest_move_is_picked_in_both_orders``,
       ``::test_missing_node_measure_fails`` and
       ``::test_still_moving_after_five_doublings_is_listed_with_windows_and_node``.
       The state settles at 8 us in the CI run and is back in the committed
       Liberty.
   * - 21
     - ``i(vdd)`` lies on 0.909 pA steps in the transient and the ``.op``,
       and the 5 ps run reads 5.1 pA above the scheme while ``i(vss)`` and
       the inputs agree within 0.1 pA. One step is 1.8% of INVx1_R.
     - medium
     - The steps come from the model's 1 mOhm clamp on the source and
       drain resistance: a rail away from ground carries 1000 S times its
       voltage from every device, and its source current resolves only to
       the floating-point step of that sum. The Newton tolerances do not
       change it. The decks put ground on the VDD rail, and the leakage
       stays ``avg i(vdd)``. A closure ``.op`` of each state with ground on
       VSS gives -(i(vss) + inputs), which is compared with ``i(vdd)`` of
       the acceptance ``.op`` (row B18).
     - ``tests/test_resolution.py``: the supply sweep in both decks, and
       the hand check of INVx1_R with A=0 at tt_0p70v_25c against
       -(i(vss) + i(va)) with ground on VSS (35.40547 against 35.40546 pW,
       bound 0.5%). ``make fine-step`` and
       ``tests/test_finestep.py``, where SDFHx1 now agrees.
   * - 22
     - BUFx2_SL, A=1, ff_0p77v_0c: the first operating point converges to
       Y = 2.1e16 V, and every retry repeats it because retries change only
       the step and grid.
     - medium
     - A retry ladder that changes how the first operating point is found:
       ``noopiter``, then source stepping alone. With ground on VDD the
       default route finds the right solution, and the state passes in its
       first run.
     - ``tests/test_resolution.py::test_each_rung_of_the_ladder_on_the_old_runaway``
       (with ground on VSS the default route runs away and both retry
       settings reach 0.77 V) and
       ``::test_buffer_high_at_ff_cold_passes_and_matches_its_op``. The
       full run of ``make signoff-full``.
   * - 24
     - The whole shift16 run would inherit the node test and T up to 64 us.
       Its hold costs about 8 CPU s a microsecond on one job, up to 29
       minutes, against a CI margin of 9 to 22 minutes.
     - medium
     - The whole run starts at the largest T that the per-cell runs needed
       for the states it holds, may extend once, and is listed if still
       moving. A missing or failed per-cell record of a held state stops
       the command.
     - ``tests/test_wholesim.py`` (the largest T in both orders, missing
       and garbled results, a run still moving after one extension) and
       the CI stage times in ``doc/method.md``, section Budgets.
   * - 26
     - The first draft put ``noopiter`` on all 1380 states after trying it
       on 25 INVx1 and BUFx2 states, and a retry at T = 64 us that halves
       the hold step costs up to 256k points.
     - medium
     - The default operating point stays. ``noopiter`` and source stepping
       are the two retries, and a retry halves the breakpoint grid only.
     - ``tests/test_leakage.py::test_failing_operating_point_runs_each_retry_step_once``
       and ``::test_retry_halves_the_write_grid_and_never_the_hold_step``.
   * - 27
     - A runaway on an internal node passes everything: it does not move,
       the level check reads the observed pin, and the ``.nodeset`` steers
       the ``.op`` to the same solution.
     - low
     - Every internal node and output lies between -10% and 110% of VDD at
       T/2 and at T, and a miss is a numerical failure.
     - ``tests/test_leakage.py::test_planted_runaway_node_is_a_numerical_failure``,
       ``::test_output_out_of_range_at_half_time_is_a_numerical_failure``
       and ``::test_range_is_minus_ten_to_one_hundred_ten_percent_of_vdd``.

Fourth round
------------

The fourth round covered the timing arcs, constraints and internal power.
Only the budget part of row 28 is built so far. The other rows of that round
wait for their parts, which stand in ``signoff/pending`` as ``spec:arcs``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The CI timing sample of six cells at two corners. The arcs alone, about
       1300 CPU s, use up the 1360 CPU s that dropping a corner frees, and
       DFFHQNx2's four 7x7 setup and hold tables by bisection cost about 3000
       CPU s a corner, against 1150 to 2300 CPU s left under the hour.
     - high
     - CI characterises the sample at two corners, tt_0p70v_25c and
       ff_0p77v_125c, as the locked limits now hold them. tt_0p60v_25c stays
       in ``make signoff-full``. The timing sample is listed in
       ``signoff/alder.arcs.toml``: INVx1, NAND2xp5 and DFFHQNx2 in R, and
       DHLx1_R after its cost was measured. Each arc's CPU seconds a table
       are reported by ``alder arcs``. A cell in the sample carries every
       part that is built, and the sample loses a cell, never a part of one.
       Constraints and internal power are not built yet, so their cost per
       table is still to be measured (pending rows ``spec:constraints`` and
       ``spec:internal-power``).
     - The clean-clone CI runs on two cores in ``doc/method.md``, section
       Budgets, and ``doc/timing.md``, sections Cost and Budgets, with the
       cost per table from ``reports/arcs_alder.md``.
   * - 29
     - DHLx1_R setup_falling of D: pushing out a clock-to-output delay, when
       data that arrives while the latch is open reaches Q 975 ps before the
       clock edge at t = 1 ns, returns about 903 ps everywhere.
     - high
     - Not built yet. The constraints are pending under
       ``spec:constraints``.
     - None yet.
   * - 30
     - shift16 toggling every cycle: CLK's hidden power written only for D
       equal to the stored value leaves the falling clock edge with D
       differing unpowered, so OpenSTA would read about 16% low (the review's
       estimate from the kit's DFFHQNx2_R values).
     - high
     - ``alder pin-power`` writes one group a ``when`` over every holding
       state, rise and fall, with 0 where the output arc carries the edge.
       The clock's falling edge is measured in all four groups of
       DFFHQNx2, also where D differs from the stored value. ``alder check``
       requires the groups of each input edge to cover every holding state.
     - ``tests/test_pinpower.py::test_flop_clock_falls_measured_in_every_state``
       and ``::test_dropping_the_groups_where_data_differs_fails_coverage``,
       ``alder check`` in ``make all``, and the dynamic power of shift16
       (``alder dynamic-power``, ``doc/timing.md``, section Dynamic power).
   * - 31
     - NAND2xp5_R with loads to 46.08 fF and BUFx2_R to 46.08 fF. The kit sets
       the load index and ``max_capacitance`` by drive strength (23.04 and
       92.16 fF), so our Liberty would let NAND2xp5 drive twice the kit's
       limit.
     - medium
     - Each cell takes the index of its own shipped table at tt_0p70v_25c,
       the index alone and never a value (``alder/kitgrid.py``), and
       ``max_capacitance`` of the output is its largest load index.
     - ``tests/test_kitgrid.py``, which gets 23.04 fF for NAND2xp5_R,
       46.08 fF for DHLx1_R and 92.16 fF for DFFHQNx2_R from the kit's
       files, and the written libraries of ``make all``.
   * - 32
     - A writer bug that doubles ``rise_power`` or swaps rise and fall passes
       a window of 0 to 20% of C_load VDD squared at INVx1, 5 ps, 46.08 fF
       (4.5 fJ wide against an internal 0.13 fJ), and a charge balance over
       a full cycle is Kirchhoff's law and cannot see the split.
     - medium
     - ``alder energy-closure`` runs each edge of INVx1_R at 320 ps and
       0.72 fF again in a deck of its own with a 20 ns window and compares
       it with the value read back from the written Liberty within 10%, and
       its VSS side with its VDD side within 1%. ``alder check`` also reads
       every written energy back against the measured one.
     - ``reports/energy_closure_alder.md`` from ``make all``,
       ``tests/test_energyclosure.py`` (a swapped and a doubled copy of a
       Liberty fail) and
       ``tests/test_pinpower.py::test_swapped_or_scaled_energies_fail_read_back``.

Cases found while building
--------------------------

A review of the first build raised three more cases, B1 to B3. It ran no
simulations, and the values quoted in row B2 come from our own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A per-cell library that left out a failed state gave that state the
       cell's mean, with no warning.
     - high
     - ``alder/liberty.py`` writes no per-cell library for a cell with a
       state that is not ok or is missing, and removes an older one
       (``IncompleteCell``). The coverage check compares the ``when`` groups
       with every reachable state of the cell table.
     - ``tests/test_liberty.py::test_state_not_ok_raises_and_removes_old_file``
       and ``::test_missing_state_raises_and_removes_old_file``.
       ``tests/test_checks.py::test_coverage_follows_cell_table_not_result``.
   * - B2
     - With T starting at 100 ns the settle check passes slow states.
       DHLx1_ASAP7_75t_R in state CLK=0 D=0 Q=0 at tt_0p70v_25c passed the
       window test at 200 ns with a transient value of 126.1 pW, 5.7% under
       its ``.op`` value of 133.7 pW, and acceptance rejected it. The case
       stands.
     - high
     - The hold starts at 2 us and doubles at most four times, to 32 us.
       In ``make`` on this machine every state of the three cells at the
       CI corners settles at 2 us and passes acceptance.
     - ``tests/test_leakage.py::test_short_start_passes_a_state_that_acceptance_rejects``,
       which runs that state from T = 100 ns and expects a rejection, then
       from the default start and expects it to pass. The ``make`` run.
   * - B3
     - A retry halves the maximum step, but runs abort at the edges, where
       the 5 ps breakpoints and not the step limit set the step. The case
       stands for the retry scheme of the plan.
     - medium
     - Each retry halves the breakpoint spacing about each vector boundary
       (5, 2.5, 1.25 ps). It first halved the maximum step too, and since
       row 26 it keeps the hold step.
     - ``tests/test_leakage.py::test_retry_halves_the_write_grid_and_never_the_hold_step``.
       ``::test_retry_with_finer_grid_rescues_an_abort`` runs DFFHQNx2_R
       CLK=1 D=1 QN=1 on a 20 ps grid, which aborts at the first clock edge
       and passes on the first retry. ``::test_retry_of_step_limit_alone_repeats_the_abort``
       runs the plan's retry on the same state on the grid of the first
       version, through the writes, which aborts three times.

We found B4 to B6 ourselves while building.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B4
     - The convention check computed the expected ``cell_leakage_power``
       with the writer's own function, so a writer that took the least state
       agreed with the check. Sign-off's ``least_as_cell_leakage`` fault
       was not caught.
     - high
     - The check computes the mean or maximum itself.
     - ``tests/test_checks.py::test_convention_does_not_share_the_writer_arithmetic``
       and the ``least_as_cell_leakage`` fault in ``signoff/alder.toml``.
   * - B5
     - A session in which every state aborts lacks every measure, and the
       rule for a garbled ``meas`` line read that as a job error. The
       command stopped instead of retrying.
     - medium
     - A measure counts as missing from a session only over the states
       whose analysis finished. A failed ``meas`` in a finished analysis
       still stops the command.
     - ``tests/test_leakage.py::test_session_where_every_state_aborts_is_numerical``,
       ``::test_node_measure_missing_from_every_state_is_a_job_error``
       and ``::test_garbled_meas_line_fails_and_writes_no_result``.
   * - B6
     - The read-back check scaled the written values with the writer's own
       unit helper, so a scaling bug in that helper would cancel out. Found
       by reading the code after row B4.
     - medium
     - The checks parse ``leakage_power_unit`` themselves.
     - ``tests/test_checks.py::test_readback_does_not_share_the_writer_unit_parser``
       and ``::test_leakage_unit_garbled_fails``.

We found B7 to B12 while building the other six kinds.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B7
     - ``find v(<pin>) at=`` a picosecond before T reported out of interval
       at T = 16 us, though the last time point lay at T. In a session that
       held one SDFHx1 state the measure was then missing from every state,
       and the job error stopped the whole leakage command.
     - high
     - The final level and the ``.nodeset`` node voltages are read from the
       last sample with ``let`` and ``[length(time) - 1]``.
     - ``tests/test_leakage.py::test_final_levels_and_nodes_read_at_a_long_hold``
       runs DHLx1_R at T = 16 us, and
       ``::test_final_value_lines_read_the_last_sample``.
   * - B8
     - The 1e-5 ohm resistors of the extracted netlists cost 13 to 14 Newton
       iterations a time point on DLLx1 and SDFHx1. SDFHx1_R pin capacitance
       took 12.6 CPU s a pin state, over 1400 CPU s a corner, which the CI
       budget cannot hold.
     - high
     - The ``.sp`` copy raises every resistor below 1 mOhm to 1 mOhm, and
       fidelity expects that value. Measured on 158 pin states before it was
       adopted: at most 0.18% apart, CPU time from 553 s to 229 s. See
       ``doc/method.md``, section Resistance floor.
     - ``tests/test_kit.py::test_resistors_below_the_floor_are_raised`` and
       ``::test_floor_needs_the_value_on_the_first_line``.
   * - B9
     - SDFHx1_R at tt_0p70v_25c, CLK=1 SE=0 D=0 SI=1 QN=1. The windows agreed
       within 1% at T = 2 us while the transient, 152.5 pW, was 6.8% under
       its ``.op``, 163.6 pW. The neighbouring states needed 4 to 16 us. The
       case stands.
     - medium
     - Acceptance is still the gate and never sets T. The node test of
       row 20 now sets T: the state settles at 8 us. The full library had
       two more: SDFHx1_R at ff_0p77v_0c, 6.6% over its ``.op``, and
       SDFHx1_SL at ff_0p77v_0c, whose ``.op`` flipped QN (row B17).
     - Row 20, the ``make`` run of CI and ``make signoff-full``.
   * - B10
     - The step scheme against a 5 ps step at the same T. SDFHx1_R in state
       CLK=1 SE=1 D=1 SI=0 QN=1 read 1.9% under the 5 ps run at 2 us, and
       2.1% under it at 200 ns, past the 1% that we ask. The ``.op`` of that
       state sides with the scheme. The case stands.
     - medium
     - The coarse reading of row 21 was the cause. With ground on VDD the
       scheme and the 5 ps run agree within 1% in every kind. See
       ``doc/method.md``, section Step scheme against a fine step.
     - ``tests/test_finestep.py::test_scheme_agrees_with_a_five_picosecond_step``
       and ``reports/fine_step.md``.
   * - B11
     - BUFx2_SL at ff_0p77v_0c, A=1. The initial transient solution put Y at
       2.1e16 V, the windows agreed at 2.1e19 A, and the one-sided level
       check passed Y as high. Only the acceptance stopped the value.
     - high
     - The level checks of the leakage and capacitance runs ask for 10% of
       VDD around the rail on either side. The state then failed its level
       check and was listed, until row 22 brought it back.
     - ``tests/test_leakage.py::test_rail_is_ten_percent_of_vdd_on_either_side``,
       ``::test_runaway_initial_solution_fails_the_level_check`` and
       ``tests/test_capacitance.py::test_rails_just_past_ten_percent``.
   * - B12
     - A floating stack node beside an input keeps moving charge through that
       input after the 1 ns tail: SDFHx1 pins D and SI with the other one
       selected, ICGx3 pin ENA with SE high, NAND2xp5 pin B with A low. The
       tail check fails by 1.0% to 13.8%, most at the hot corners and in L
       and SL. The case stands.
     - medium
     - None at first: the tail bound stayed at 1%. The measurand of row 19
       replaces the tail check.
     - Row 19.
   * - B13
     - abc names its cells ``$abc$123$auto$...`` in the JSON netlist, while
       ``write_verilog`` renames them ``_16_`` and so on. The duties that we
       derived from the JSON named pins that OpenSTA could not find, and
       the power script stopped.
     - low
     - ``synth/map.tcl`` runs ``rename -enumerate`` before it writes either
       file, so both name each instance alike. A duty line that names no pin
       stops the power script with an error.
     - ``tests/test_downstream.py::test_a_garbled_duty_file_stops_opensta``
       and the downstream run of ``make``.
   * - B14
     - shift16 whole in ngspice at tt_0p70v_25c, first pattern. The same
       netlist with its instances named and so ordered differently in the
       deck read 4010.2 pW in a side run, where ``make downstream`` reads
       3967.1 pW. Both runs settled, with windows 0.015% and 0.003% apart.
       The case stands.
     - low
     - None yet. Both lie within the 5% of the second simulation, 0.8% and
       1.9% under OpenSTA's 4042.7 pW. We have not found which nodes take
       the other value.
     - ``make downstream`` reports the difference with its sign in
       ``reports/downstream_spice_alder.md``. ``doc/downstream.md`` gives
       both runs.

   * - B15
     - SDFHx1_R pin SI at ff_0p77v_125c with SE low, CLK=1 SE=0 D=1 SI=0
       QN=0, rising: the value after one unmeasured cycle of 10 ns edges
       was 0.443 fF, after two 0.467 fF and after three 0.480 fF. A
       floating stack node beside SI keeps part of each kick, and the
       half-step cycle, one cycle later, read 5.4% high.
     - medium
     - Three unmeasured cycles before the measured one. The value of a
       single edge after a long hold is not measured.
     - The half-step check of every pin state in ``make``.
   * - B16
     - The half-step cycle came after the measured one, so the check also
       saw one more cycle of toggle history. In a run of
       ``make signoff-full`` on a copy of the work tree it listed
       SDFHx1_SL pin SI at ff_0p77v_0c at +1.84% and +1.61%, and SDFHx1_R
       pin SI at ss_0p63v_100c at +1.23%. At the session's spacing the same
       cycle moved +1.78%, +1.40% and +1.15%, so the step was not the cause.
     - medium
     - A later cycle at the session's spacing follows the half-step cycle,
       and the check compares with the mean of the two beside it. The
       largest move to the later cycle is reported per pin, with no bound.
     - ``tests/test_capacitance.py::test_half_step_against_the_cycles_beside_it``
       and the capacitance runs of ``make signoff-full``.
   * - B17
     - SDFHx1_SL at ff_0p77v_0c. With a ``.nodeset`` on the internal nodes
       alone, direct Newton failed in the acceptance ``.op`` of one state of
       the old deck and of three states of a trial deck that held a closure
       copy beside the cell, and gmin stepping then flipped QN.
     - medium
     - The ``.nodeset`` also sets every output. All 32 states of that cell
       then pass.
     - ``tests/test_leakage.py::test_op_deck_sets_every_internal_node_and_output_in_both_runs``
       and ``make signoff-full``.
   * - B18
     - The closure ``.op`` and the acceptance ``.op`` are separate Newton
       solutions that stop at the ``.op``'s tolerance, 0.1% of each node's
       voltage plus 1 uV. A node near VDD is held tighter in the run with
       ground on VDD, and a node near VSS in the other. On floating nodes
       the two differ by up to 0.16 mV, and their currents by up to about
       0.1% of a state, so the closure misses 0.1% of the cell's smallest
       state in some states. One deck with both copies was tried first: its
       joint solve failed every route on DFFASRHQNx1_R at ff_0p77v_0c, where
       each copy alone converged. The case stands.
     - medium
     - The closure runs as its own ``.op``. ``reltol`` of 1e-4 and tighter
       does not converge. A miss keeps the state's value and is written by
       name to ``reports/closure_<configuration>.md``.
     - ``tests/test_checks.py::test_closure_figure_needs_its_row_exactly_when_a_state_misses``,
       ``tests/test_leakage.py::test_closure_run_that_fails_is_a_miss_with_its_reason``
       and the pending rows ``closure:alder`` and ``closure:alder_full``.

We found B19 to B21 by running the command line on cells and corners
outside the CI sample, as a user would, and B22 to B25 by reading our own
checks against their inputs, when CI moved to two corners.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B19
     - ``alder lib --corners tt_0p70v_25c`` stopped with "expected new corner
       not in the limits: ff_0p77v_125c, tt_0p60v_25c" though both stood in
       the limits file. The new-corner check read the selection, not the
       limits. ``check`` took no selection at all.
     - medium
     - ``check_new_corners`` takes the limits' whole list. A corner named new
       must be absent from every shipped header, any other must be shipped,
       and limits without a new corner fail. ``lib`` and ``check`` take
       ``--cells`` and ``--corners``. With ``--cells``, ``lib`` writes the cell
       libraries alone and leaves the merged ones as they were, and ``check``
       reads the cell libraries.
     - ``tests/test_cli.py::test_lib_takes_one_corner_of_the_ci_limits`` and
       ``::test_lib_and_check_take_one_cell_at_one_corner``, which runs
       INVx1_R at tt_0p60v_25c from the netlist to the check.
       ``tests/test_corners.py::test_limits_without_a_new_corner_fail``.
   * - B20
     - After an aborted transient the recorded retry reason also named a
       range miss read from the aborted run, ``x1.pd2 at T 0.8586 V outside
       -10% to 110% of VDD``. The vectors of a stopped run end where it
       stopped, so the miss was not the cell's.
     - low
     - A block whose analysis stopped is its own reason. No level, range or
       missing measure is read from it, and its record keeps none of its
       values. The whole shift16 run follows the same rule.
     - ``tests/test_leakage.py::test_aborted_transient_is_its_own_reason``,
       which also reads the same values from a finished run as a range miss,
       and ``tests/test_wholesim.py::test_aborted_run_is_its_own_reason``.
   * - B21
     - The compare report said "Written by ``make CONFIG=...``" when
       ``python -m alder compare`` wrote it directly.
     - low
     - A report names the command that wrote it: the make goal, which the
       Makefile passes in ``ALDER_RUN``, or else the command line of
       ``python -m alder``. A selection writes its closure and netlist-choice
       reports under ``build/reports/``, so the committed ones stay whole.
     - ``tests/test_cli.py::test_report_names_the_make_goal_or_the_command_line``
       and ``::test_lib_and_check_take_one_cell_at_one_corner``.
   * - B22
     - ``checks.closure`` took the writer's ``closure_ok`` flag as the
       verdict, and its test supplied both the flag and the error, so it
       asserted on its own input.
     - medium
     - The check works out each error from ``op_a`` and ``closure_a`` and
       the bound from the cell's smallest state itself. A written flag or
       figure unlike ours fails ``make check``, because it shows a writer
       bug, and no pending row covers it.
     - ``tests/test_checks.py::test_closure_flag_set_true_past_the_bound_is_a_miss``,
       ``::test_closure_written_figures_unlike_ours_are_named`` and
       ``::test_closure_figure_needs_its_row_exactly_when_a_state_misses``.
   * - B23
     - The read-back held each written ``leakage_power`` value to its state
       within 5% or 0.5 pW, the acceptance bound between two runs. A writer
       that wrote the ``.op`` value in place of the transient, or added the
       input power, passed.
     - medium
     - The read-back holds to the writer's printed precision: the written
       number and the measured value, scaled to the library's unit, print
       the same at six significant digits.
     - ``tests/test_checks.py::test_readback_op_value_written_instead_of_transient_fails``,
       ``::test_readback_input_power_added_fails`` and
       ``::test_readback_holds_to_the_sixth_digit``, on a DFFHQNx2_R result
       of our own run at tt_0p70v_25c in ``tests/cases/checks/``.
   * - B24
     - ``_vdd_groups`` in ``alder/checks.py`` dropped a ``leakage_power``
       group whose ``related_pg_pin`` was not VDD without a word, so a
       misspelt or wrong pin passed the convention and coverage checks.
     - medium
     - A group on any pin other than VDD fails, unless it is a VSS group of
       value 0.
     - ``tests/test_checks.py::test_group_off_vdd_fails_every_check`` and
       ``::test_vss_twins_of_value_zero_pass``.
   * - B25
     - ``tests/test_leakage.py::test_writes_give_complement_then_target``
       accepted ok, rejected or unsettled for every state, and ``zip`` cut a
       short state list, so a regression that rejected every state passed.
     - medium
     - The test names the outcome it expects of each state, ok for all 16
       states of the three cells at both CI corners in the run that set it,
       and checks the count and order of the states.
     - That test, at both CI corners in ``make test``.
   * - B26
     - A dask cluster with one worker thread ran every job in the calling
       process, because joblib runs a pool of one job at a time there. The
       command ended well and nothing had reached the cluster.
     - medium
     - ``alder/pool.py`` counts such a cluster as two, so joblib hands the
       jobs to dask.
     - ``tests/test_pool.py::test_cluster_of_one_thread_gets_the_jobs``.
   * - B27
     - A scheduler that could not import ``alder`` logged a deserialisation
       error, and joblib waited for the job for ever (stopped after 300 s).
     - medium
     - One small job goes to the cluster first and must come back within
       dask's connect timeout, or the command stops with an error naming
       the address.
     - ``tests/test_pool.py::test_cluster_that_cannot_import_alder_fails_and_names_it``.
   * - B28
     - The cache keeps a log and its CPU seconds, and both are what a hit
       reads. A log cut short by a full disk, or changed by hand, would be
       parsed as a run with states missing or values wrong.
     - medium
     - ``entry.json`` holds the size and SHA-256 of the log and of the deck.
       An entry whose log differs, whose deck is not the rendered one, or
       whose log lacks a state's end line is reported, run again and
       replaced.
     - ``tests/test_cache.py::test_damaged_entry_is_reported_and_rerun``,
       for a truncated log, a log without its end line (with the stored
       digest made to match), a garbled ``entry.json``, a missing log and
       another deck.
   * - B29
     - The shipped header took about 25 s to parse in each of ``corners``,
       ``lib`` and ``check``, and again in each fault of sign-off, on the
       two CI cores.
     - low
     - The parsed header is kept in ``build/kit/`` under the SHA-256 of the
       twelve files and of ``alder/header.py``. A kept file that cannot be
       read is parsed again.
     - ``tests/test_header.py::test_kept_header_equals_parsed_and_is_read_back``,
       ``::test_changed_file_is_parsed_again`` and
       ``::test_garbled_kept_header_is_parsed_again``.

We found B30 to B32 while building the timing arcs.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B30
     - The fault of the architecture's Faults table: the writer emits
       DFFHQNx2_R's ``cell_rise`` values with index_1 and index_2 swapped.
       The measurement passes, so only a check of the written file can see
       it. On the kit's grids, whose index values double in both axes, a
       point at the centre of a diagonal interval gives both axes the same
       weight and reads a transposed table as the right one.
     - high
     - ``alder check`` reads the written Liberty back, interpolates every
       written table at every unseen point of the result, and fails on a
       miss. Four of the five CI points lie off the diagonal. ``alder
       dcalc`` reads OpenSTA's ``report_dcalc`` at the middle interval and
       at the last transition interval with the first load interval.
     - The ``transposed_delay_table`` fault of ``signoff/alder.toml``,
       ``tests/test_checks.py`` (the patch applied to a copy of the writer)
       and ``tests/test_dcalc.py::test_transposed_table_fed_to_opensta_is_caught``.
   * - B31
     - The leakage read-back listed every ``*.json`` of a results folder as
       a leakage result, so an ``.arcs.json`` beside it stopped the check.
     - low
     - ``checks.result_paths`` leaves out the arcs and capacitance files.
     - ``tests/test_checks.py``.
   * - B32
     - A packed transient with a wait of 600 ps after a CLK edge at 92.16 fF
       left QN of DFFHQNx2_R at 0.664 V, short of its rail, and the next
       edge started from 0.691 V. Its delay moved by 3 ps against a run that
       waited 1.3 ns (probe outside the repository).
     - medium
     - The wait grows with the load to 1.45 ns at the largest load index,
       and the output must lie within 1% of VDD of its rail at both ends of
       each measured edge, or the point is run again with the wait doubled,
       at most twice.
     - ``tests/test_arcs.py::test_output_short_of_the_other_rail_fails_the_point``,
       ``::test_output_off_its_rail_before_the_edge_fails_the_point`` and
       ``::test_packed_edges_match_separate_runs``.

We found B33 to B38 while building the internal power.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B33
     - The breakpoint grid of an arc session set per load by ``alter``. In
       ngspice 45 an ``alter`` of a PWL with 1000 numbers or more is dropped
       without a word: in a probe a grid of 490 points took effect, and one
       of 500 points left the transient at the coarse step of 50 ps.
     - high
     - The grid is written into the netlist, and a session holds one load.
       The writer refuses an input PWL of more than 900 numbers.
     - The probe in ``doc/timing.md``, section Normal operation,
       ``tests/test_arcs.py::test_input_pwl_past_the_alter_limit_is_refused``
       and ``::test_grid_is_dense_over_each_move_and_closer_over_a_measured_ramp``.
   * - B34
     - Flat breakpoints 2.5 ps apart were meant to hold the step at 1 ps. The
       step after a breakpoint grows past the tenth that ngspice cuts it to,
       and the time points of a probe deck show 1.333 ps at most.
     - low
     - The scheme is named by its spacing and its largest step, 1.333 ps,
       and the fine run by 0.375 ps and 0.2 ps. The fine-step check judges
       the scheme.
     - The step readings in ``doc/timing.md``, section Time step, and
       ``reports/arc_fine_step_alder.md``.
   * - B35
     - The fall energy of INVx1_R at 5 ps and 0.72 fF, charge that a fast
       input pushes back into VDD, read -0.0458 fJ in the scheme against
       -0.0474 fJ at a 0.2 ps step, past the bound of 0.001 fJ. The delays
       were inside their bounds.
     - medium
     - Breakpoints a sixteenth of the ramp apart over each measured ramp,
       which read -0.0475 fJ.
     - ``alder arc-fine-step`` in ``make all``, which now compares both
       energies of every arc type.
   * - B36
     - INVx1's input A is the cell's only ``when`` pin, so its one group of
       input power would be written with ``when : ""``.
     - low
     - Such a group is written without ``when``, and the coverage check
       takes a group without ``when`` as every state of a cell whose pin has
       no other ``when`` pin.
     - ``tests/test_pinpower.py::test_inverter_input_is_carried_both_ways``
       and ``::test_a_timed_cell_without_pin_groups_fails_coverage``.
   * - B37
     - The whole shift16 on the cells' ``.sp`` copies: with ngspice's
       default solver its operating point failed after 775 CPU s.
     - medium
     - The dynamic power deck sets ``.option klu``.
     - ``tests/test_dynamicpower.py::test_deck_uses_the_sp_copies_klu_and_no_initial_condition``
       and ``reports/dynamic_power_alder.md`` from ``make all``.
   * - B38
     - OpenSTA 3.1.0 divides ``set_power_activity -density`` by the user
       time unit, so a density in transitions a second would be read a
       thousand billion times too high in a picosecond library. It also
       refuses an activity on the clock port.
     - medium
     - ``sta/dynamic_power.tcl`` sets ``set_cmd_units -time ps`` and gives
       densities a picosecond, leaves the clock port to ``create_clock``, and
       reads every activity back: density, duty and origin, ``clock`` on
       the clock pins and ``user`` everywhere else.
     - ``tests/test_dynamicpower.py::test_opensta_sets_and_reads_back_every_activity``
       and ``::test_an_activity_read_back_wrong_fails``.

Notes
-----

Two facts were seen while planning, before the review. The architecture
gives both in its section Downstream.

- OpenSTA 3.1.0 on this machine crashes in ``report_power`` once
  ``set_case_analysis`` is set, with the kit's own library as well. We fix
  states with ``set_power_activity`` instead.
- OpenSTA computes a cell's leakage as the sum of ``p_i L_i`` over its
  ``when`` groups plus ``(1 - sum p_i)`` times ``cell_leakage_power``. A test
  library with states of 236 and 280 pW and a cell value of 260 pW gave
  259.5 pW an instance. With every probability at 0 or 1 an instance takes
  its state's value, and a state without a group takes the cell value.
