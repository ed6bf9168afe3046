# OpenSTA's report_dcalc against our interpolation

Written by `make all` at commit 0ada912. For every arc of a cell with arcs, OpenSTA reads the cell's own Liberty file and a netlist of one instance a point, with `set_input_transition` on the related input and `set_load` on the output, and `report_dcalc` gives the delay and the output slew of each output edge. We interpolate the same tables of the same file linearly in both index values and compare.

Each arc is read at two points: the geometric centre of the middle interval in both axes, and of the last slew interval with the first load interval. The second is there because the kit's grids double in both axes, so at the centre of a diagonal interval both axes weigh the same and a transposed table reads the same as the right one.

The bound is 0.001 ps. OpenSTA keeps table values in single precision and prints 6 decimals, while a factor of 2 or a transposed table moves a value by picoseconds.

## Cells

| cell | corner | arcs | values compared | largest difference (ps) | result |
|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_125c | CLK-QN | 8 | 0.000006 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | CLK-Q, D-Q | 16 | 0.000006 | pass |
| INVx1_ASAP7_75t_R | ff_0p77v_125c | A-Y | 8 | 0.000004 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | A-Y, B-Y | 16 | 0.000004 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | CLK-QN | 8 | 0.000007 | pass |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q, D-Q | 16 | 0.000007 | pass |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | A-Y | 8 | 0.000005 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | A-Y, B-Y | 16 | 0.000004 | pass |

## Misses

No value lies past the bound.

## Failed to run

Every cell and corner ran.
