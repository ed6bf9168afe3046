# Timing arcs and internal power

## Design

We measure the delay and output transition tables (NLDM) of each timing arc on the kit's extracted `.sp` netlist, which the kit's own timing tables and sign-off's re-simulation both follow. The same transients give each arc's `rise_power` and `fall_power`, and runs of input edges that move no output give the input pins' internal power. `alder/measure/arcs.py` renders the decks from `templates/arc.sp` and `templates/arc_block.sp`, runs them through the job pool and the cache, and writes `build/results/<corner>/<cell>.arcs.json`. `alder/measure/pinpower.py` writes `build/results/<corner>/<cell>.power.json` from decks of the same kind. `alder lib` writes the tables into each cell's Liberty.

The cell table in `alder/cells.py` lists each kind's arcs with their Liberty timing type and sense. The side states are not typed in by hand. They are every reachable state of the kind's own state table from which the related pin's edge moves the output, so a new kind gets its side states from the same rules that give its leakage states.

| kind | output | related pin | timing_type | timing_sense | side states found |
|---|---|---|---|---|---|
| INVx1 | Y | A | combinational | negative_unate | none |
| BUFx2 | Y | A | combinational | positive_unate | none |
| NAND2xp5 | Y | A, B | combinational | negative_unate | the other input high |
| DFFHQNx2 | QN | CLK | rising_edge | non_unate | D = QN before the edge, so D sets the edge |
| DHLx1 | Q | CLK | rising_edge | non_unate | CLK low, D unlike Q |
| DHLx1 | Q | D | combinational | positive_unate | CLK high |
| DLLx1 | Q | CLK | falling_edge | non_unate | CLK high, D unlike Q |
| DLLx1 | Q | D | combinational | positive_unate | CLK low |

`tests/test_arcs.py` holds these side states against the architecture's table of arcs. ICGx3, SDFHx1 and DFFASRHQNx1 have no arcs in the table yet, and `signoff/pending` says so under `spec:arcs`.

The cells that carry arcs are listed in `signoff/<configuration>.arcs.toml`, beside the sign-off configuration, with the count of unseen points a table (`ci` or `full`). A listed cell without an arcs result stops `alder lib`.

## Normal operation

One ngspice session serves one cell, corner, arc and load. It sets the load capacitor and the input PWL sources with `alter`, runs `tran` and measures every edge of that load, so each transient carries every transition of the index for both output edges and every side state. The grid of one arc thus takes as many sessions as its load index has values.

The session holds one load because its breakpoint grid (section Time step) has to be in the netlist. ngspice 45 drops an `alter` of a PWL with 1000 numbers or more without a word: in a probe a grid of 490 points took effect, while one of 500 points left the transient at the coarse step. The writer refuses an input PWL of more than 900 numbers (`arcs.ALTER_NUMBERS`), so that the limit can never pass unseen.

### Driver and thresholds

- The related pin is driven by a straight ramp whose 10% to 90% time is the index value, so the ramp from rail to rail takes the index over 0.8. This is also sign-off's default driver, and no `normalized_driver_waveform` is written.
- The thresholds are read from the shipped header: `input_threshold_pct_*` and `output_threshold_pct_*` at 50%, `slew_lower_threshold_pct_*` at 10%, `slew_upper_threshold_pct_*` at 90%, and `slew_derate_from_library` at 1. All twelve sequential files must agree, and the Liberty header repeats them.
- The load is an ideal capacitor on the measured output. The other inputs are held by their own sources.

### State before each edge

No `.ic` is used. The first edge of a transient starts after the kind's own write sequence for its state, the one the leakage method uses, at 200 ps a vector. Every later edge starts from the state that the edge before it left, and the session takes the fewest single-pin moves of the state table to the next edge's state before (a breadth-first search over `Kind.flipped`). A DFFHQNx2 edge thus needs two setting moves, CLK falling and D moving, and a DHLx1 D to Q edge needs none.

- A setting move that moves no output takes 150 ps, its 20 ps ramp included.
- A setting move that moves the output takes 250 ps plus 1.2 ns times the load over the arc's largest load index. A measured edge is followed by as long a dense span after the end of its ramp, and the next move waits for the end of its energy window, 10 ns after the start of its ramp.
- The output must lie within 1% of VDD of its rail at the start of the measured ramp, within 1% of the other rail at the end of the dense span and again at the end of the window. A point that misses is run again with the settle time doubled, at most twice, and an arc with a point that still misses is left out with the reason.

`tests/test_arcs.py::test_packed_edges_match_separate_runs` shows at DFFHQNx2_R CLK to QN, 20 ps and 2.88 fF, that the packed edges give the values of a run that writes each edge's state afresh, within the fine-step bound.

### Measures

Each measured edge gives the delay from the related pin's threshold crossing to the output's, the transition between the slew thresholds divided by `slew_derate_from_library`, and the output level at the start, at the end of the dense span and at the end of the window. A missing or non-numeric measure or a transition that is not positive fails the point. Each delay and transition entry is the slowest of the side states, each on its own, so that a delay holds for every side state that its arc allows.

The same edge gives its energy from three integrals of the VDD source's current (section Internal power). Each energy entry is the greatest of the side states. Every arc of the cell table has one side state an output edge, so this choice has not yet been made on a real table.

### Grid

Each cell takes the index values of its own table in the shipped Liberty at tt_0p70v_25c (`alder/kitgrid.py`): the transition index 5 to 320 ps, and a load index that follows the drive strength. Only the index is read, never a value. `tests/test_kitgrid.py` checks that NAND2xp5_R gets loads up to 23.04 fF, DHLx1_R up to 46.08 fF and DFFHQNx2_R up to 92.16 fF.

| cell | loads (fF) |
|---|---|
| NAND2xp5 | 0.36 to 23.04 |
| INVx1, DHLx1, DLLx1 | 0.72 to 46.08 |
| BUFx2, DFFHQNx2 | 1.44 to 92.16 |

`max_capacitance` of the output pin is its largest load index and `default_max_transition` of the library is the largest transition index. A table gains points where the unseen-point check needs them.

### Time step

The energy window of 10 ns after every measured edge rules out one maximum step for the whole transient. We hold the step small with flat PWL breakpoints on a source of its own, `vgrid`, which drives no element, and let it grow between them.

- ngspice cuts its step to a tenth of the breakpoint spacing after each breakpoint and then lets it grow. Read from the time points of a probe deck, the largest step is 0.533 of the spacing: 1.333 ps at 2.5 ps, 0.995 ps at 1.875 ps and 0.200 ps at 0.375 ps, with 1.78, 2.36 and 11.8 time points a picosecond.
- The scheme puts breakpoints every 2.5 ps over the dense span of every move, from 10 ps before its ramp to the end of its wait (for a measured edge, to the end of its settle time). The step there is 1.333 ps at most. Elsewhere it may grow to 50 ps.
- Over each measured ramp, from 2 ps before it to 10 ps after it, the breakpoints are a sixteenth of the ramp apart where that is closer. A fast edge's energy needs it (below).

We first chose a uniform 1 ps step with a probe on DFFHQNx2_R CLK to QN at tt_0p70v_25c, 2.88 fF, one write and then seven transitions with both output edges in one transient.

| maximum step | CPU s | largest delay change from 0.2 ps | largest transition change from 0.2 ps |
|---|---|---|---|
| 0.2 ps | 39.9 | reference | reference |
| 1 ps | 14.6 | 0.02 ps | 0.04 ps |
| 2 ps | 4.5 | 0.08 ps | 0.14 ps |
| 20 ps with a 10 ps breakpoint grid | aborted | "timestep too small" at the first D edge | |

With the energy windows a uniform step no longer pays. A probe script outside the repository ran DFFHQNx2_R CLK to QN at 20 ps and 1.44 fF, both output edges, each followed by its 10 ns window:

| scheme | CPU s | delay against uniform 1 ps | energy over the window against uniform 1 ps |
|---|---|---|---|
| uniform 1 ps step | 13.09 | reference | reference |
| 2.5 ps breakpoints, 50 ps elsewhere | 2.25 | -0.007 and -0.011 ps | +0.0002 fC of 2.62 fC and 1.70 fC |

On a whole DFFHQNx2_R load row (seven transitions at 1.44 fF) the new scheme read the committed tables of the uniform 1 ps scheme within 0.006 ps. The arcs cost more than they did (section Cost), because each dense span takes 1.78 time points a picosecond where a uniform 1 ps step took one, each edge has its window, and each load a session of its own.

The fine-step check caught the fast edge. At INVx1_R, 5 ps and 0.72 fF, the fall energy is a small negative figure, charge that the input pushes back into VDD, and it read -0.0458 fJ in the scheme against -0.0474 fJ with the step held at 0.2 ps, past the bound of 0.001 fJ. The delays and transitions were inside their bounds. A probe script outside the repository varied the spacing over the ramp alone:

| breakpoints over the 6.25 ps ramp | fall energy (fJ) | CPU s |
|---|---|---|
| 2.5 ps (the scheme then) | -0.04582 | 0.10 |
| 1 ps throughout | -0.04696 | 0.18 |
| a sixteenth of the ramp, from 2 ps before to 10 ps after it | -0.04748 | 0.13 |
| 0.375 ps throughout | -0.04745 | 0.42 |

So the scheme gained the closer breakpoints over each measured ramp, and the check then passed on every arc.

### Fine-step check

`alder arc-fine-step` (`make arc-fine-step`, part of `make all`) measures the fastest grid point of every arc of one cell a kind (the least transition and load of its index) in the scheme and again with breakpoints 0.375 ps apart and a 10 ps step elsewhere, so that the step is 0.2 ps at most where a pin moves. The decks differ in the breakpoints and the coarse step alone. Each of the four timing tables must agree within 0.5% or 0.1 ps, whichever is larger, and both energies within 0.5% or 0.001 fJ. The energy floor is about the leakage of DFFHQNx2_R over one window, the term that the energy subtracts. A miss fails the command. `reports/arc_fine_step_alder.md` holds the last run.

### Unseen points

An off-grid value is read from the Liberty by linear interpolation in both index values, as OpenSTA does, with `scipy.interpolate.RegularGridInterpolator` (`alder/timing.py`). It is compared with a direct ngspice run at the same point, in the same kind of deck as the grid.

- In CI every table is checked at five points: the geometric centre of the first interval in both axes, of the last interval in both axes, of the last transition interval with the first load interval and the reverse, and of the middle interval (the fourth of six in each axis).
- The full library checks every interval centre, 36 a table.
- The bound is 5% or 2 ps, whichever is larger, on each of the four tables.
- An interval that misses is split at its geometric centre in both axes, and its parts are checked at their own centres. Each axis of an arc is split at most twice. The new transition or load value is measured across the whole table, so the table stays rectangular.
- An arc that still misses is left out of the library and must stand in `signoff/pending` as `arcs:<configuration>:<cell>/<arc>/<corner>`, with its worst error. `alder arcs` fails where such an arc has no row, or where a row has nothing failing under it.

The check is an accuracy gate twice over. `alder arcs` keeps the direct values in the result file, and `alder check` reads the written Liberty back with liberty-parser, interpolates each written table at every stored point and fails on any miss. So a fault in the writer, such as a transposed table, fails CI although the measurement passed.

### Second route

`alder dcalc` (`make dcalc`) reads each cell's written Liberty into OpenSTA with a netlist of one instance a point, sets `set_input_transition` and `set_load`, and compares `report_dcalc`'s delay and slew of both output edges with our interpolation of the same file, within 0.001 ps. Each arc is read at two points, the centre of the middle interval and of the last transition interval with the first load interval. The second is needed because the kit's index values double in both axes: at the centre of a diagonal interval both axes weigh the same, and a transposed table reads as the right one there. `reports/dcalc_alder.md` holds the last run.

## Internal power

### Output arcs

Each measured edge of an arc gives its energy from the transient that gives its delay. The energy is VDD times the charge that the VDD source delivers from the start of the input ramp to 10 ns after it, less the leakage over that window, less C_load times VDD squared on an output rise, where the supply charges the load.

- The leakage is the mean VDD current over the window's last nanosecond, times the window. At DFFHQNx2_R, tt_0p70v_25c, it reads 380 to 470 pA, about 0.003 fJ over the window against about 1.1 fJ an edge.
- The energy from the start of the ramp to 1 ns after its end, less the same leakage over that span, is kept beside it as `power_1ns` in the arcs result. It is not written.
- `rise_power` holds the output rise and `fall_power` the output fall, on the arc's delay grid with its splits. Each entry is the greatest energy of the side states.
- Energies are in fJ, `capacitive_load_unit` times `voltage_unit` squared in the shipped header (1 ff and 1 V). The writer converts to the library's units and refuses a voltage unit other than 1mV, 1V or 1kV.

### Input pins

`alder pin-power` (`make pin-power`, a prerequisite of `make lib`) measures every input edge that moves no output. One session serves one cell, corner and input: every holding state from which the pin's edge moves no output, at the seven transitions of the shipped table of the pin's own arc (of the cell's first arc for a pin without one), at the output's lightest load. The states are set as for the arcs, and each edge has its 10 ns window and its energy as above, without a C V squared term. The output must stay within 1% of VDD of its rail at the start, at the end of the dense span and at the end of the window.

The groups follow the leakage groups: one `internal_power` group a `when` over the pin's other `when` pins, with `rise_power` and `fall_power` on the seven transitions. Each edge of a group has one of three sources.

| source | where | written |
|---|---|---|
| measured | a holding state from which the edge moves no output | the energy |
| carried | the edge moves an output, and that output's arc holds its energy | 0 |
| unreachable | no holding state has the pin at the level the edge leaves | 0 |

- DFFHQNx2 CLK: the falling edge moves QN in no state, so it is measured in all four groups, also where D differs from the stored value and the master latch opens onto a new value. The rising edge is carried by CLK to QN where D = QN (D unlike the stored Q) and measured elsewhere.
- DFFHQNx2 D: measured in every group.
- DHLx1 D: with CLK high the edge moves Q and is carried by D to Q. With CLK high and Q unlike D there is no holding state, so one edge of each of those groups is unreachable.
- INVx1 A: both edges are carried. The pin is the cell's only `when` pin, so its one group has no `when`.
- An edge that moves an output that no arc of the cell table carries stops the measurement.

`tests/test_pinpower.py` holds these sources against the architecture's section Internal power, and measures NAND2xp5_R pin A with B low in ngspice.

### Liberty

Each written arc adds to its output pin an `internal_power` group with `related_pin`, `related_pg_pin : VDD`, `rise_power` and `fall_power` on a `power_lut_template` of its own grid (`input_transition_time`, `total_output_net_capacitance`, named `alder_power_7x7_<hash>` after its index). Each input pin of a cell with arcs gets its groups on a one-dimensional template of its transitions. A cell whose pin power failed is left out of the library, as a cell with a failed state is. `alder pin-power` fails where a failed pin has no row `pin-power:<configuration>:<cell>/<pin>/<corner>` in `signoff/pending`.

### Checks

- Coverage (`alder check`): for each input edge of each cell with timing, every holding state with the pin at the level the edge leaves must be matched by exactly one group, and that group must hold the edge's table. With groups for D equal to the stored value alone, the clock's falling edge from the states where D differs has no group, and `tests/test_pinpower.py::test_dropping_the_groups_where_data_differs_fails_coverage` shows that the check fails.
- Read-back (`alder check`): every written `rise_power` and `fall_power`, output and input, must equal the measured energy as printed, 0 where the edge is carried or unreachable. A swapped pair or a doubled table fails (`tests/test_pinpower.py`).
- Fine step: both energies of every arc type (section Fine-step check).
- Sign-off's energy item re-simulates each pin's rise plus fall energy at one point and passes within a factor of 1.35.
- Second route, `alder energy-closure` (`make energy-closure`, part of `make all`): each edge of INVx1_R at 320 ps and its lightest load, 0.72 fF, runs again in a deck of its own with a 20 ns window. The value read back from the written Liberty must agree with the VDD side within 10%, and the VSS side, VDD times the charge into VSS and into the load less the charge that the input source delivers, within 1% of the VDD side. There the internal energy is near half of C_load VDD squared and the two edges differ sevenfold, so a factor of 2 or a swapped pair shows, which a charge balance over a cycle and sign-off's factor of 1.35 cannot see. `tests/test_energyclosure.py` fails a swapped and a doubled copy of a Liberty.
- Dynamic power, `alder dynamic-power`: section Dynamic power below, the check of row 30 of the design review against OpenSTA.

### Dynamic power

`alder dynamic-power` (`make dynamic-power`, part of `make all`, `alder/dynamicpower.py`, `sta/dynamic_power.tcl`) maps shift16 onto the R library of each CI corner, the libraries with arcs, and clocks it at 1 ns with an alternating bit on `serial_in`. Once the register is full, every register and every inverter moves once a cycle and the clock twice.

- OpenSTA: an ideal clock with a 20 ps transition, no wire load, and `set_power_activity` on every pin (one move a cycle on data pins, duty 0.5). OpenSTA 3.1.0 divides `-density` by the user time unit, so the script sets `set_cmd_units -time ps`. It refuses an activity on the clock port, so the clock pins keep the clock's own. Every activity is read back, and one that differs fails the check.
- ngspice: the whole mapped netlist on the cells' `.sp` copies, with the same ramps and pattern and no `.ic`. The pattern is shifted in for 16 cycles and the VDD charge is integrated over the next 4. `serial_in` moves 50 ps after each rising edge, as a register's output would. The deck needs `.option klu`: with the default solver its operating point failed after 775 CPU s. Breakpoints lie 2.5 ps apart in the measured cycles and 5 ps apart in the fill, with a 50 ps step elsewhere. Every net must end each measured cycle on the level of our evaluation, and the two periods of the pattern in the window must agree within 1%.
- The bound: OpenSTA's total within 10% of the ngspice VDD power, the specification's. A library that misses stands in `signoff/pending` as `dynamic-power:<configuration>:<library>` or fails the run.
- OpenSTA gives switching power on instance outputs alone: the clock net, driven by a port, carries none, and the check fails if the total switching ever differs from the sum of the instances'. So the nets that ports drive belong to the input sources, and the comparison takes ngspice's VDD energy alone. The report gives the input sources' energy beside it without judging it: a driver's supply on the clock net, VDD times the charge the source delivers while high, read 3.680 fJ a cycle at tt_0p70v_25c against OpenSTA's rule of half C V squared a move, 3.683 fJ.

| library | OpenSTA internal (fJ a cycle) | switching | leakage | total | ngspice VDD | OpenSTA against ngspice | CPU s |
|---|---|---|---|---|---|---|---|
| alder_seq_R_ff_0p77v_125c | 58.94 | 6.075 | 0.355 | 65.37 | 61.36 | +6.53% | 95 to 150 |
| alder_seq_R_tt_0p70v_25c | 40.58 | 4.444 | 0.004 | 45.03 | 41.74 | +7.88% | 95 to 150 |

These come from `make dynamic-power` in the work tree of this change, on the libraries of commit 31783a8's code, with the machine loaded by other runs, so the CPU seconds spread. Both CI runs of 0ada912 read the same powers to the digits given, in 134.9 and 140.1 CPU s in run 2, and `reports/dynamic_power_alder.md` is that run's. On the committed libraries of the change before, which had no internal power, OpenSTA read 4.45 uW at tt_0p70v_25c, 89% below ngspice.

OpenSTA reads high by 6.5% and 7.9%. An estimate from the Liberty, not a measurement, puts most of it in the D pin's groups: OpenSTA weights them as if CLK were high half the time, while in the chain every D moves with CLK high, where those groups hold about 0 fJ against about 0.37 fJ a move with CLK low. That is about 2.9 of the 3.3 fJ a cycle at tt_0p70v_25c. The margin to the bound is 2 to 3.5%.

### Against the kit

Our energies read about twice the kit's where the load dominates, and nearer at slow inputs. Sign-off's own ngspice run of the same points agrees with ours within 3% (section Figures), so the difference lies between the kit's characterisation and both simulations here. We have not found its cause.

| point at tt_0p70v_25c | ours (fJ) | kit (fJ) |
|---|---|---|
| INVx1_R A to Y, 5 ps, 0.72 fF, rise, fall | 0.243, -0.047 | 0.122, -0.023 |
| INVx1_R A to Y, 320 ps, 0.72 fF, rise, fall | 0.358, 0.051 | 0.199, 0.046 |
| DFFHQNx2_R CLK to QN, 5 ps, 1.44 fF, rise, fall | 1.142, 1.202 | 0.580, 0.614 |

The figures of ours come from the arcs run of this change in the work tree and from `reports/energy_closure_alder.md`. The kit's are its `related_pg_pin : VDD` groups. The kit also writes a second group on VSS, which we do not write.

## Faults

The Faults table of the architecture has one timing row, a transposed delay table. `tests/faults/transposed_delay_table.patch` makes the writer emit DFFHQNx2_R's `cell_rise` values with index_1 and index_2 swapped, and sign-off's `[[fault]]` entry expects `alder check` to fail with `unseen: DFFHQNx2_ASAP7_75t_R`.

## Figures

The full library ran with `make signoff-full` at commit 31783a8 on 6 workers, in a clean clone with an empty cache, beside a two-core CI run on the other cores: 135 arcs, the 27 arcs of INVx1, BUFx2, NAND2xp5, DFFHQNx2, DHLx1 and DLLx1 in three flavours at five corners, and the input power of their 150 pins. It ended SIGNOFF PASS in 82.6 minutes. Its reports are `reports/alder_full_run.md`, `reports/arcs_alder_full.md`, `reports/pin_power_alder_full.md`, `reports/timing_alder_full.md`, `reports/arc_fine_step_alder_full.md` and `reports/dcalc_alder_full.md`.

| figure | full library, 31783a8 |
|---|---|
| arcs ok | 135 of 135 |
| input pins ok | 150 of 150 |
| unseen points | 36 a table, 19,440 comparisons |
| splits | none |
| worst unseen point, against its bound | NAND2xp5_SL A to Y at ff_0p77v_125c, `cell_fall` at (226.3 ps, 8.15 fF): -1.34 ps (-3.51%) against 2 ps |
| largest unseen error in ps | INVx1_R A to Y at ss_0p63v_100c, `cell_rise` at (226.3 ps, 4.07 fF): -2.99 ps (-3.22%) against 4.6 ps, 5% of the value |
| fine step, 9 arcs, 54 rows | largest +0.076 ps, DHLx1_R `rise_transition`, against 0.1 ps; energies within 0.0005 fJ, BUFx2_R `rise_power`, against 0.002 fJ |
| `report_dcalc` against our interpolation | 1080 values, largest difference 0.000014 ps against 0.001 ps |
| sign-off, arcs, energy items among them | 2067 of 2067 items passed |
| sign-off's energy items | 210, ours over sign-off's ngspice 1.009 at the median, 0.375 to 7.14 at the ends |
| sign-off, median against the kit | 2.48% at tt_0p70v_25c, 1.66% at ff_0p77v_0c, 3.78% at ss_0p63v_100c |

- Every arc's worst unseen point lies at the centre of the last transition interval, 226 ps, and the interpolation reads low there by 1% to 3.5%. The delay is convex in the input transition over 160 to 320 ps, so a chord lies above it.
- The ends of the energy ratios are pins whose energy at the first point is a few aJ, such as NAND2xp5_R pin A with B low, 0.0065 fJ of ours against 0.0011 fJ of sign-off's at tt_0p70v_25c, which sign-off passes. Where the energy is 0.1 fJ or more the ratio lies within a few percent of 1 (`reports/timing_alder_full.md`, section Energy against sign-off).
- Sign-off names its median figure `kit_median_error_<corner>_plain_pct` and holds it to 25%. Our tables come from the extracted `.sp`, for which its help gives 10%, and each median lies under that too.
- The step scheme of this change moved the medians against the kit by 0.05% at most from the run at de33a97 (2.43%, 1.63% and 3.76%).

The CI sample's figures are in `reports/arcs_alder.md`, `reports/pin_power_alder.md`, `reports/arc_fine_step_alder.md`, `reports/dcalc_alder.md`, `reports/energy_closure_alder.md` and `reports/dynamic_power_alder.md`, written by the CI run named in their first lines.

## Cost

CPU seconds a session in the full run above, over the 15 flavour and corner pairs of each arc, beside the run at de33a97, which had a uniform 1 ps step and no energy window. A grid takes one session a load and measures all 49 points of an arc's six tables. The unseen figure is the session or sessions of its 36 interval centres.

| arc | grid, median (range) | unseen, 36 points, median (range) | grid at de33a97 | unseen at de33a97 |
|---|---|---|---|---|
| INVx1 A to Y | 11.2 (6.9 to 12.2) | 6.7 (up to 8.5) | 4.4 | 2.9 |
| BUFx2 A to Y | 23.7 (17.8 to 26.0) | 14.3 (up to 17.9) | 11.7 | 7.7 |
| NAND2xp5 A to Y | 18.8 (13.0 to 20.8) | 11.8 (up to 14.1) | 9.3 | 4.9 |
| NAND2xp5 B to Y | 17.0 (12.7 to 20.0) | 9.6 (up to 13.0) | 7.7 | 5.3 |
| DFFHQNx2 CLK to QN | 160.8 (145.9 to 186.4) | 114.1 (up to 126.8) | 141.2 | 108.4 |
| DHLx1 CLK to Q | 84.3 (73.1 to 105.0) | 60.0 (up to 73.3) | 83.5 | 62.1 |
| DHLx1 D to Q | 71.2 (58.6 to 87.6) | 47.3 (up to 61.4) | 62.0 | 43.0 |
| DLLx1 CLK to Q | 81.7 (68.6 to 109.9) | 56.2 (up to 72.8) | 76.7 | 53.9 |
| DLLx1 D to Q | 65.6 (58.5 to 89.5) | 47.3 (up to 63.0) | 61.9 | 39.8 |

The input power takes one session a pin:

| pin | CPU s, median (range) | measured edges |
|---|---|---|
| DFFHQNx2 CLK | 41.5 (34.5 to 49.3) | 6 a transition |
| DFFHQNx2 D | 50.0 (42.9 to 56.1) | 8 a transition |
| DHLx1 CLK, D | 14.6 and 15.6 | 4 a transition each |
| DLLx1 CLK, D | 14.1 and 14.2 | 4 a transition each |
| NAND2xp5 A, B | 1.3 and 1.2 | 2 a transition each |
| INVx1 A, BUFx2 A | no session | none, both edges are carried |

- The arcs of the full library took 13,745 CPU s and the input power 2,308 CPU s, against 11,598 CPU s for the arcs at de33a97.
- The small cells cost two to three times what they did: each load now has a session of its own with its own model load, and each edge a 10 ns window. DFFHQNx2 costs 14% more on its grid.
- The dynamic power of shift16 takes about 150 CPU s a corner in CI, and the energy closure 0.4 CPU s.

## Budgets

CI characterises the timing sample of `signoff/alder.arcs.toml` at both CI corners beside the leakage and capacitance sample, with every part that is built: arcs, their energies, the input pins' power, the energy closure and the dynamic power of shift16. We ran `CI=true bash .ci/run` on two clean clones of 0ada912, with shared/ beside them and an empty HOME, pinned to two cores with `taskset -c`. Run 1 ran on cores 6 and 7 while `make signoff-full` used the other six for all of it. Run 2 ran on cores 0 and 1 afterwards, on a machine otherwise idle but for light edits. Each ended SIGNOFF PASS with 1124 tests passed. The committed CI reports come from run 2.

| stage | CI run 1 of 0ada912, beside the full run | CI run 2 of 0ada912, idle | CI run 1 of de33a97, before the internal power |
|---|---|---|---|
| installs and `make venv` | 60 s | 49 s | 54 s |
| tests, `make test`, beside the characterisation | 1124 tests in 1288 s, ended at 1350 s | 1124 tests in 1278 s, ended at 1345 s | 951 tests in 1231 s, ended at 1287 s |
| characterisation, `make all` | 2281 s, ended at 2341 s | 2298 s, ended at 2347 s | 1842 s, ended at 1896 s |
| of which leakage | 140 s, 175.6 CPU s | 120 s, 142.8 CPU s | 167 s, 201.5 CPU s |
| of which pin capacitance | 1110 s, 1231.0 CPU s | 1097 s, 1212.4 CPU s | 1143 s, 1530.4 CPU s |
| of which arcs | 361 s, 703.6 CPU s | 411 s, 779.5 CPU s | 217 s, 411.1 CPU s |
| of which input pin power | 144 s, 276.7 CPU s | 158 s, 302.6 CPU s | none |
| of which the arc fine step and `report_dcalc` | 33 s and 1 s | 28 s and 1 s | 16 s and 1 s |
| of which the energy closure | under 1 s | under 1 s | none |
| of which downstream, the whole shift16 among it | 162 s | 178 s | 130 s |
| of which the dynamic power of shift16 | 155 s, 298.7 CPU s | 143 s, 275.0 CPU s | none |
| sign-off | 216 s, of which faults 120 s | 174 s, of which faults 103 s | 184 s, of which faults 103 s |
| whole `.ci/run` | 2557 s, 42.6 minutes | 2521 s, 42.0 minutes | 2080 s, 34.7 minutes |

The cost of each cell of the timing sample in run 2, both corners together:

| cell | arcs, grid and unseen (CPU s) | input pin power (CPU s) | together | arcs in CI run 1 of de33a97 |
|---|---|---|---|---|
| DFFHQNx2_R | 345.9 | 229.3 | 575.2 | 184 |
| DHLx1_R | 341.7 | 66.0 | 407.7 | 185.3 |
| NAND2xp5_R | 71.8 | 7.2 | 79.0 | 41.8 for both |
| INVx1_R | 20.1 | none, both edges are carried | 20.1 | |

- Internal power added about 440 s to the whole run against de33a97: 194 s more arcs, 158 s of input pin power and 143 s of dynamic power in run 2, while the pin capacitance ran 46 s faster on the same decks.
- Both runs ended within 50 minutes, 7.4 and 8.0 minutes inside the mark, and 17.4 and 18.0 minutes inside the hour. So no budget row returns to `signoff/pending`, and the timing sample keeps its four cells.
- The run beside the full library was 36 s slower than the idle one. Its arcs and input pin power were faster and its sign-off slower, so the figures of a single stage move by 10% or more from run to run here.
- The constraints of the next issue must fit in the margin of about 8 minutes to the mark. A cell in the timing sample must carry all of its parts, so a cell leaves the sample where they do not fit. DFFHQNx2_R already costs 575 CPU s at the two corners without them.

## What is not covered

- ICGx3, SDFHx1 and DFFASRHQNx1 have no arcs and no internal power yet.
- No constraint and no timed path is written.
- The energies are not checked off the grid. OpenSTA interpolates `rise_power` and `fall_power` as it does the delays, and only the dynamic power of shift16 reads them at the slews and loads of a real netlist.
- We write the VDD side of each energy alone. The kit also writes a VSS group, which we neither write nor compare.
- The greatest energy of the side states has not met a real table with two side states an output edge.
- The input pins' energies are measured at the output's lightest load only, as the architecture asks.
- The arc decks were measured at the default tolerances of ngspice. We did not measure `method=gear` or a tighter `reltol`.
- The unseen points of the CI sample are five a table. Splits add points only inside intervals that miss, so a table whose other intervals were never checked can still hide a bend there. The full library checks every interval.
