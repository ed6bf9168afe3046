# Timing arcs

## Design

We measure the delay and output transition tables (NLDM) of each timing arc on the kit's extracted `.sp` netlist, which the kit's own timing tables and sign-off's re-simulation both follow. `alder/measure/arcs.py` renders the decks from `templates/arc.sp` and `templates/arc_block.sp`, runs them through the job pool and the cache, and writes `build/results/<corner>/<cell>.arcs.json`. `alder lib` writes the tables into each cell's Liberty.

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

One ngspice session serves one cell, corner and arc. Each block of the session is one load: it sets the load capacitor and the input PWL sources with `alter`, runs `tran` and measures every edge of that load. The grid session therefore walks the load index, and each of its transients carries every transition of the index for both output edges and every side state.

### Driver and thresholds

- The related pin is driven by a straight ramp whose 10% to 90% time is the index value, so the ramp from rail to rail takes the index over 0.8. This is also sign-off's default driver, and no `normalized_driver_waveform` is written.
- The thresholds are read from the shipped header: `input_threshold_pct_*` and `output_threshold_pct_*` at 50%, `slew_lower_threshold_pct_*` at 10%, `slew_upper_threshold_pct_*` at 90%, and `slew_derate_from_library` at 1. All twelve sequential files must agree, and the Liberty header repeats them.
- The load is an ideal capacitor on the measured output. The other inputs are held by their own sources.

### State before each edge

No `.ic` is used. The first edge of a transient starts after the kind's own write sequence for its state, the one the leakage method uses, at 200 ps a vector. Every later edge starts from the state that the edge before it left, and the session takes the fewest single-pin moves of the state table to the next edge's state before (a breadth-first search over `Kind.flipped`). A DFFHQNx2 edge thus needs two setting moves, CLK falling and D moving, and a DHLx1 D to Q edge needs none.

- A setting move that moves no output waits 150 ps after its 20 ps ramp.
- A setting move that moves the output, and every measured edge, waits 250 ps plus 1.2 ns times the load over the arc's largest load index, after the end of its ramp.
- The output must lie within 1% of VDD of its rail at the start of the measured ramp and within 1% of the other rail at the end of its wait. A point that misses is run again with the wait doubled, at most twice, and an arc with a point that still misses is left out with the reason.

`tests/test_arcs.py::test_packed_edges_match_separate_runs` shows at DFFHQNx2_R CLK to QN, 20 ps and 2.88 fF, that the packed edges give the values of a run that writes each edge's state afresh, within the fine-step bound.

### Measures

Each measured edge gives four figures: the delay from the related pin's threshold crossing to the output's, the transition between the slew thresholds divided by `slew_derate_from_library`, and the output level at both ends of the edge's slot. A missing or non-numeric measure or a transition that is not positive fails the point. Each table entry is the slowest of the side states, delay and transition each on its own, so that a delay holds for every side state that its arc allows.

### Grid

Each cell takes the index values of its own table in the shipped Liberty at tt_0p70v_25c (`alder/kitgrid.py`): the transition index 5 to 320 ps, and a load index that follows the drive strength. Only the index is read, never a value. `tests/test_kitgrid.py` checks that NAND2xp5_R gets loads up to 23.04 fF, DHLx1_R up to 46.08 fF and DFFHQNx2_R up to 92.16 fF.

| cell | loads (fF) |
|---|---|
| NAND2xp5 | 0.36 to 23.04 |
| INVx1, DHLx1, DLLx1 | 0.72 to 46.08 |
| BUFx2, DFFHQNx2 | 1.44 to 92.16 |

`max_capacitance` of the output pin is its largest load index and `default_max_transition` of the library is the largest transition index. A table gains points where the unseen-point check needs them.

### Time step

The maximum step is 1 ps throughout the arc transient. The transient holds nothing but edges and their waits, so this is a 1 ps step around every edge.

We chose the step with a probe deck outside the repository, on DFFHQNx2_R CLK to QN at tt_0p70v_25c, 2.88 fF, one write and then seven transitions with both output edges in one transient.

| maximum step | CPU s | largest delay change from 0.2 ps | largest transition change from 0.2 ps |
|---|---|---|---|
| 0.2 ps | 39.9 | reference | reference |
| 1 ps | 14.6 | 0.02 ps | 0.04 ps |
| 2 ps | 4.5 | 0.08 ps | 0.14 ps |
| 20 ps with a 10 ps breakpoint grid | aborted | "timestep too small" at a clock edge | |

- A 2 ps step misses the 0.1 ps floor of the fine-step bound on the transition, and 1 ps stays under it.
- A breakpoint grid does not buy a coarse step here. After each breakpoint ngspice cuts the next step to a tenth of the spacing, so a 1 ps grid costs more points than a uniform 1 ps step.

### Fine-step check

`alder arc-fine-step` (`make arc-fine-step`, part of `make all`) measures the fastest grid point of every arc of one cell a kind (the least transition and load of its index) at the scheme's step and at 0.2 ps, in decks that differ in the step alone. Each of the four tables must agree within 0.5% or 0.1 ps, whichever is larger, and a miss fails the command. `reports/arc_fine_step_alder.md` holds the last run.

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

## Faults

The Faults table of the architecture has one timing row, a transposed delay table. `tests/faults/transposed_delay_table.patch` makes the writer emit DFFHQNx2_R's `cell_rise` values with index_1 and index_2 swapped, and sign-off's `[[fault]]` entry expects `alder check` to fail with `unseen: DFFHQNx2_ASAP7_75t_R`.

## Figures

RESULTS

## Cost

COST

## Budgets

BUDGETS

## What is not covered

- ICGx3, SDFHx1 and DFFASRHQNx1 have no arcs yet.
- No constraint, no internal power and no timed path is written.
- The arc decks were measured at the default tolerances of ngspice. We did not measure `method=gear` or a tighter `reltol`.
- The unseen points of the CI sample are five a table. Splits add points only inside intervals that miss, so a table whose other intervals were never checked can still hide a bend there. The full library checks every interval.
