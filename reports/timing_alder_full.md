# Timing of the library

Written by `make signoff-full` at commit 31783a8.

The unseen points come from the arcs results in `build/full/results`. For each cell, arc and corner we give the point that misses by most against its bound (5% or 2 ps, whichever is larger), recomputed from the file's unseen points, and the splits that the arc took in each axis.

The medians against the kit come from sign-off's reference files (`build/signoff/alder_full/models/reference.<corner>.csv`), which hold each entry of our tables that lies inside the kit's table of the same arc. Sign-off makes and judges that comparison, and we only read its figures. The error is ours over kit minus one, and the medians are of its magnitude. The arcs items of sign-off's `report.json`, its own simulation of our tables, are not read here. Shipped corners read: tt_0p70v_25c, ff_0p77v_0c, ss_0p63v_100c.

## Unseen points

| cell | corner | arc | status | points | worst table | at (ps, fF) | ngspice (ps) | interpolated (ps) | error (ps) | error | bound (ps) | splits slew, load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p60v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 4.073 | 156.76 | 155.15 | -1.61 | -1.0% | 7.84 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 107.40 | 106.22 | -1.18 | -1.1% | 5.37 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 92.27 | 90.96 | -1.31 | -1.4% | 4.61 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 99.06 | 97.76 | -1.30 | -1.3% | 4.95 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 92.41 | 91.10 | -1.31 | -1.4% | 4.62 | 0, 0 |
| INVx1_ASAP7_75t_R | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 74.05 | 71.86 | -2.19 | -3.0% | 3.70 | 0, 0 |
| BUFx2_ASAP7_75t_R | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 86.64 | 85.18 | -1.46 | -1.7% | 4.33 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 91.17 | 88.80 | -2.38 | -2.6% | 4.56 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | B-Y | ok | 36 | cell_rise | 226.27, 2.036 | 88.76 | 86.30 | -2.46 | -2.8% | 4.44 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | tt_0p60v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 112.74 | 111.54 | -1.21 | -1.1% | 5.64 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 67.22 | 66.39 | -0.83 | -1.2% | 3.36 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 46.52 | 45.86 | -0.66 | -1.4% | 2.33 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 67.76 | 66.98 | -0.79 | -1.2% | 3.39 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 46.62 | 45.96 | -0.66 | -1.4% | 2.33 | 0, 0 |
| INVx1_ASAP7_75t_L | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 84.33 | 81.65 | -2.69 | -3.2% | 4.22 | 0, 0 |
| BUFx2_ASAP7_75t_L | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 50.56 | 49.69 | -0.87 | -1.7% | 2.53 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 42.51 | 41.20 | -1.31 | -3.1% | 2.13 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 73.79 | 71.48 | -2.31 | -3.1% | 3.69 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | tt_0p60v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 79.21 | 78.35 | -0.86 | -1.1% | 3.96 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 44.91 | 44.30 | -0.61 | -1.4% | 2.25 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 41.78 | 41.20 | -0.58 | -1.4% | 2.09 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 51.99 | 51.48 | -0.51 | -1.0% | 2.60 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 41.85 | 41.27 | -0.58 | -1.4% | 2.09 | 0, 0 |
| INVx1_ASAP7_75t_SL | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 38.95 | 37.67 | -1.28 | -3.3% | 2.00 | 0, 0 |
| BUFx2_ASAP7_75t_SL | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 37.62 | 36.99 | -0.63 | -1.7% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 39.11 | 37.80 | -1.31 | -3.4% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 51.66 | 50.06 | -1.60 | -3.1% | 2.58 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_125c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 88.89 | 87.98 | -0.92 | -1.0% | 4.44 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 52.67 | 52.02 | -0.65 | -1.2% | 2.63 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.69 | 40.13 | -0.56 | -1.4% | 2.03 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 50.26 | 49.71 | -0.56 | -1.1% | 2.51 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.77 | 40.20 | -0.57 | -1.4% | 2.04 | 0, 0 |
| INVx1_ASAP7_75t_R | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 67.72 | 65.67 | -2.05 | -3.0% | 3.39 | 0, 0 |
| BUFx2_ASAP7_75t_R | ff_0p77v_125c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 40.17 | 39.53 | -0.64 | -1.6% | 2.01 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 47.05 | 45.68 | -1.36 | -2.9% | 2.35 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 88.98 | 86.37 | -2.61 | -2.9% | 4.45 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_125c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 66.78 | 66.08 | -0.70 | -1.0% | 3.34 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | CLK-Q | ok | 36 | cell_fall | 226.27, 2.036 | 40.50 | 39.96 | -0.55 | -1.4% | 2.03 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.89 | 34.36 | -0.53 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 42.70 | 42.26 | -0.44 | -1.0% | 2.14 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.95 | 34.42 | -0.53 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_L | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 50.76 | 49.17 | -1.59 | -3.1% | 2.54 | 0, 0 |
| BUFx2_ASAP7_75t_L | ff_0p77v_125c | A-Y | ok | 36 | cell_rise | 226.27, 8.146 | 38.17 | 37.64 | -0.53 | -1.4% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 52.26 | 50.81 | -1.46 | -2.8% | 2.61 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 43.63 | 42.30 | -1.33 | -3.0% | 2.18 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_125c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 54.45 | 53.90 | -0.55 | -1.0% | 2.72 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | CLK-Q | ok | 36 | cell_fall | 226.27, 4.073 | 35.21 | 34.69 | -0.53 | -1.5% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 8.146 | 38.08 | 37.56 | -0.52 | -1.4% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | CLK-Q | ok | 36 | cell_rise | 226.27, 2.036 | 39.86 | 39.47 | -0.38 | -1.0% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 8.146 | 38.14 | 37.61 | -0.52 | -1.4% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_SL | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 40.01 | 38.69 | -1.33 | -3.3% | 2.00 | 0, 0 |
| BUFx2_ASAP7_75t_SL | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 44.08 | 43.53 | -0.54 | -1.2% | 2.20 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 38.33 | 36.98 | -1.34 | -3.5% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 57.02 | 55.34 | -1.68 | -2.9% | 2.85 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 123.50 | 122.21 | -1.29 | -1.0% | 6.18 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 75.68 | 74.78 | -0.90 | -1.2% | 3.78 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 54.31 | 53.52 | -0.80 | -1.5% | 2.72 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 71.86 | 70.92 | -0.93 | -1.3% | 3.59 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 54.41 | 53.62 | -0.80 | -1.5% | 2.72 | 0, 0 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 74.22 | 71.94 | -2.28 | -3.1% | 3.71 | 0, 0 |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 63.22 | 62.16 | -1.06 | -1.7% | 3.16 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 51.12 | 49.67 | -1.45 | -2.8% | 2.56 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 82.59 | 80.11 | -2.48 | -3.0% | 4.13 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 86.18 | 85.26 | -0.91 | -1.1% | 4.31 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 50.59 | 49.94 | -0.65 | -1.3% | 2.53 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.20 | 37.66 | -0.54 | -1.4% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 53.95 | 53.41 | -0.54 | -1.0% | 2.70 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.28 | 37.74 | -0.54 | -1.4% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 44.39 | 43.00 | -1.39 | -3.1% | 2.22 | 0, 0 |
| BUFx2_ASAP7_75t_L | tt_0p70v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 41.94 | 41.27 | -0.67 | -1.6% | 2.10 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 45.99 | 44.61 | -1.39 | -3.0% | 2.30 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 88.67 | 85.99 | -2.68 | -3.0% | 4.43 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 65.53 | 64.84 | -0.70 | -1.1% | 3.28 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 2.036 | 39.84 | 39.29 | -0.54 | -1.4% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 33.99 | 33.49 | -0.51 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 45.13 | 44.69 | -0.44 | -1.0% | 2.26 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.06 | 33.55 | -0.51 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_SL | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 51.31 | 49.70 | -1.60 | -3.1% | 2.57 | 0, 0 |
| BUFx2_ASAP7_75t_SL | tt_0p70v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 30.92 | 30.41 | -0.51 | -1.7% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 29.57 | 28.44 | -1.13 | -3.8% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 43.15 | 41.81 | -1.34 | -3.1% | 2.16 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 85.28 | 84.35 | -0.92 | -1.1% | 4.26 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 52.83 | 52.15 | -0.68 | -1.3% | 2.64 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.88 | 40.30 | -0.58 | -1.4% | 2.04 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 53.47 | 52.85 | -0.62 | -1.2% | 2.67 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.95 | 40.37 | -0.58 | -1.4% | 2.05 | 0, 0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 68.54 | 66.37 | -2.17 | -3.2% | 3.43 | 0, 0 |
| BUFx2_ASAP7_75t_R | ff_0p77v_0c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 40.69 | 39.99 | -0.70 | -1.7% | 2.03 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 49.75 | 48.28 | -1.47 | -3.0% | 2.49 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 60.45 | 58.57 | -1.89 | -3.1% | 3.02 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 61.65 | 60.96 | -0.69 | -1.1% | 3.08 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | ok | 36 | cell_fall | 226.27, 2.036 | 38.86 | 38.34 | -0.53 | -1.4% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 32.29 | 31.81 | -0.48 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 43.03 | 42.60 | -0.43 | -1.0% | 2.15 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 32.34 | 31.86 | -0.48 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 49.19 | 47.66 | -1.53 | -3.1% | 2.46 | 0, 0 |
| BUFx2_ASAP7_75t_L | ff_0p77v_0c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 30.02 | 29.50 | -0.52 | -1.7% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 30.61 | 29.51 | -1.09 | -3.6% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 42.45 | 41.16 | -1.29 | -3.0% | 2.12 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 49.21 | 48.68 | -0.53 | -1.1% | 2.46 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | ok | 36 | cell_fall | 226.27, 4.073 | 33.86 | 33.38 | -0.48 | -1.4% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | ok | 36 | cell_fall | 226.27, 4.073 | 43.03 | 42.53 | -0.50 | -1.2% | 2.15 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | ok | 36 | cell_rise | 226.27, 2.036 | 39.51 | 39.15 | -0.36 | -0.9% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | ok | 36 | cell_fall | 226.27, 4.073 | 43.06 | 42.56 | -0.50 | -1.2% | 2.15 | 0, 0 |
| INVx1_ASAP7_75t_SL | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 37.94 | 36.71 | -1.23 | -3.2% | 2.00 | 0, 0 |
| BUFx2_ASAP7_75t_SL | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 41.97 | 41.49 | -0.48 | -1.1% | 2.10 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 36.99 | 35.76 | -1.23 | -3.3% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 54.01 | 52.48 | -1.53 | -2.8% | 2.70 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 183.47 | 181.62 | -1.86 | -1.0% | 9.17 | 0, 0 |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 106.36 | 105.24 | -1.12 | -1.1% | 5.32 | 0, 0 |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 86.42 | 85.27 | -1.16 | -1.3% | 4.32 | 0, 0 |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 93.59 | 92.36 | -1.23 | -1.3% | 4.68 | 0, 0 |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 86.58 | 85.42 | -1.16 | -1.3% | 4.33 | 0, 0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 92.99 | 90.00 | -2.99 | -3.2% | 4.65 | 0, 0 |
| BUFx2_ASAP7_75t_R | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 79.84 | 78.44 | -1.40 | -1.8% | 3.99 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 86.29 | 83.89 | -2.40 | -2.8% | 4.31 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | B-Y | ok | 36 | cell_rise | 226.27, 2.036 | 83.80 | 81.32 | -2.47 | -2.9% | 4.19 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 126.22 | 124.97 | -1.26 | -1.0% | 6.31 | 0, 0 |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 71.96 | 71.13 | -0.82 | -1.1% | 3.60 | 0, 0 |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 48.42 | 47.82 | -0.60 | -1.2% | 2.42 | 0, 0 |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 68.19 | 67.47 | -0.71 | -1.0% | 3.41 | 0, 0 |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 48.53 | 47.93 | -0.60 | -1.2% | 2.43 | 0, 0 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 90.14 | 87.39 | -2.75 | -3.1% | 4.51 | 0, 0 |
| BUFx2_ASAP7_75t_L | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 52.87 | 52.05 | -0.83 | -1.6% | 2.64 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 43.21 | 41.94 | -1.27 | -2.9% | 2.16 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 78.46 | 76.16 | -2.30 | -2.9% | 3.92 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 93.38 | 92.44 | -0.94 | -1.0% | 4.67 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 50.94 | 50.29 | -0.65 | -1.3% | 2.55 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.87 | 38.28 | -0.58 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 55.70 | 55.15 | -0.54 | -1.0% | 2.78 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.96 | 38.37 | -0.58 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_SL | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 44.24 | 42.83 | -1.41 | -3.2% | 2.21 | 0, 0 |
| BUFx2_ASAP7_75t_SL | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 37.99 | 37.37 | -0.61 | -1.6% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 44.03 | 42.62 | -1.41 | -3.2% | 2.20 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 58.42 | 56.66 | -1.76 | -3.0% | 2.92 | 0, 0 |

## Against the kit

| cell | corner | arc | delay entries | median abs delay error | slew entries | median abs slew error |
|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | CLK-QN | 98 | 5.1% | 98 | 3.6% |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | 98 | 5.0% | 98 | 2.5% |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | 98 | 3.5% | 98 | 2.2% |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | 98 | 3.7% | 98 | 3.0% |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | 98 | 3.4% | 98 | 2.2% |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | A-Y | 98 | 2.6% | 98 | 2.7% |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | A-Y | 98 | 3.2% | 98 | 2.2% |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | A-Y | 98 | 3.3% | 98 | 2.8% |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | B-Y | 98 | 2.6% | 98 | 3.0% |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | CLK-QN | 98 | 4.9% | 98 | 2.4% |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | 98 | 4.4% | 98 | 1.8% |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | 98 | 3.0% | 98 | 1.6% |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | 98 | 2.6% | 98 | 2.1% |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | 98 | 3.0% | 98 | 1.6% |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | A-Y | 98 | 1.9% | 98 | 2.5% |
| BUFx2_ASAP7_75t_L | tt_0p70v_25c | A-Y | 98 | 2.4% | 98 | 1.6% |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | A-Y | 98 | 3.5% | 98 | 2.1% |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | B-Y | 98 | 2.1% | 98 | 2.5% |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | CLK-QN | 98 | 4.1% | 98 | 1.3% |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | 98 | 3.8% | 98 | 1.3% |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | 98 | 2.5% | 98 | 1.2% |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | 98 | 1.6% | 98 | 1.4% |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | 98 | 2.5% | 98 | 1.3% |
| INVx1_ASAP7_75t_SL | tt_0p70v_25c | A-Y | 98 | 2.0% | 98 | 2.1% |
| BUFx2_ASAP7_75t_SL | tt_0p70v_25c | A-Y | 98 | 1.9% | 98 | 1.2% |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | A-Y | 98 | 3.3% | 98 | 1.7% |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | B-Y | 98 | 2.1% | 98 | 1.9% |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | CLK-QN | 98 | 4.0% | 98 | 2.1% |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | 98 | 3.7% | 98 | 1.5% |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | 98 | 2.5% | 98 | 1.2% |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | 98 | 2.8% | 98 | 1.8% |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | 98 | 2.4% | 98 | 1.2% |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | A-Y | 98 | 2.3% | 98 | 2.3% |
| BUFx2_ASAP7_75t_R | ff_0p77v_0c | A-Y | 98 | 2.2% | 98 | 1.3% |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | A-Y | 98 | 2.7% | 98 | 1.9% |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | B-Y | 98 | 2.1% | 98 | 2.2% |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | CLK-QN | 98 | 3.7% | 98 | 1.0% |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | 98 | 3.6% | 98 | 1.1% |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | 98 | 1.9% | 98 | 0.9% |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | 98 | 1.8% | 98 | 1.2% |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | 98 | 1.9% | 98 | 0.9% |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | A-Y | 98 | 1.4% | 98 | 1.6% |
| BUFx2_ASAP7_75t_L | ff_0p77v_0c | A-Y | 98 | 1.5% | 98 | 1.0% |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | A-Y | 98 | 2.6% | 98 | 1.7% |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | B-Y | 98 | 1.7% | 98 | 1.8% |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | CLK-QN | 98 | 2.9% | 98 | 1.0% |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | 98 | 3.0% | 98 | 0.7% |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | 98 | 1.6% | 98 | 1.1% |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | 98 | 1.1% | 98 | 0.7% |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | 98 | 1.6% | 98 | 1.1% |
| INVx1_ASAP7_75t_SL | ff_0p77v_0c | A-Y | 98 | 1.6% | 98 | 1.4% |
| BUFx2_ASAP7_75t_SL | ff_0p77v_0c | A-Y | 98 | 1.1% | 98 | 1.0% |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | A-Y | 98 | 3.1% | 98 | 1.3% |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | B-Y | 98 | 1.7% | 98 | 1.6% |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | CLK-QN | 98 | 6.8% | 98 | 5.8% |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | 98 | 6.5% | 98 | 4.1% |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | 98 | 5.2% | 98 | 3.8% |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | 98 | 5.1% | 98 | 4.8% |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | 98 | 5.2% | 98 | 3.8% |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | A-Y | 98 | 3.5% | 98 | 3.6% |
| BUFx2_ASAP7_75t_R | ss_0p63v_100c | A-Y | 98 | 4.6% | 98 | 3.6% |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | A-Y | 98 | 4.3% | 98 | 3.5% |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | B-Y | 98 | 3.4% | 98 | 3.6% |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | CLK-QN | 98 | 6.6% | 98 | 4.1% |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | 98 | 5.9% | 98 | 3.2% |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | 98 | 4.8% | 98 | 2.8% |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | 98 | 4.0% | 98 | 3.6% |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | 98 | 4.7% | 98 | 2.8% |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | A-Y | 98 | 2.7% | 98 | 2.8% |
| BUFx2_ASAP7_75t_L | ss_0p63v_100c | A-Y | 98 | 3.8% | 98 | 2.8% |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | A-Y | 98 | 4.2% | 98 | 2.8% |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | B-Y | 98 | 3.0% | 98 | 2.8% |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | CLK-QN | 98 | 5.7% | 98 | 2.3% |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | 98 | 5.1% | 98 | 2.3% |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | 98 | 3.9% | 98 | 2.2% |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | 98 | 2.9% | 98 | 2.3% |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | 98 | 3.7% | 98 | 2.2% |
| INVx1_ASAP7_75t_SL | ss_0p63v_100c | A-Y | 98 | 2.6% | 98 | 2.2% |
| BUFx2_ASAP7_75t_SL | ss_0p63v_100c | A-Y | 98 | 3.1% | 98 | 2.2% |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | A-Y | 98 | 4.3% | 98 | 2.3% |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | B-Y | 98 | 2.6% | 98 | 2.2% |

## Histograms

Entries of every shipped corner together, per flavour. The outer bins are open and each bin holds its lower edge. The plots are `build/full/reports/plots/timing_*.png` and are not committed.

| ours / kit - 1 | R delay | R slew | L delay | L slew | SL delay | SL slew |
|---|---|---|---|---|---|---|
| below -20% | 0 | 0 | 2 | 0 | 11 | 0 |
| -20% to -10% | 0 | 7 | 0 | 0 | 1 | 12 |
| -10% to -5% | 34 | 142 | 0 | 110 | 5 | 209 |
| -5% to -2% | 135 | 169 | 128 | 234 | 227 | 258 |
| -2% to 0% | 128 | 206 | 207 | 281 | 277 | 407 |
| 0% to 2% | 340 | 609 | 523 | 1078 | 687 | 1092 |
| 2% to 5% | 1208 | 1179 | 1095 | 829 | 935 | 668 |
| 5% to 10% | 673 | 334 | 504 | 114 | 326 | 0 |
| 10% to 20% | 112 | 0 | 149 | 0 | 121 | 0 |
| 20% and above | 16 | 0 | 38 | 0 | 56 | 0 |
| entries | 2646 | 2646 | 2646 | 2646 | 2646 | 2646 |
| median abs error | 3.8% | 2.6% | 3.2% | 1.9% | 2.8% | 1.7% |

## Energy against sign-off

Each row is one of sign-off's energy items: the rise plus fall energy of one pin at the first point of our table, read from our Liberty, beside the same figure from sign-off's own ngspice run (from the supplies, less leakage and the load's C V squared). Sign-off passes a pin within a factor of 1.35.

| cell | corner | pin | from | when | at (ps, fF) | rise plus fall, ours (fJ) | sign-off's ngspice (fJ) | ours / sign-off | sign-off |
|---|---|---|---|---|---|---|---|---|---|
| BUFx2_ASAP7_75t_L | ff_0p77v_0c | Y | A | 1 | 5, 1.44 | 1.378 | 1.372 | 1.004 | pass |
| BUFx2_ASAP7_75t_L | ff_0p77v_125c | Y | A | 1 | 5, 1.44 | 1.498 | 1.492 | 1.004 | pass |
| BUFx2_ASAP7_75t_L | ss_0p63v_100c | Y | A | 1 | 5, 1.44 | 0.8114 | 0.8071 | 1.005 | pass |
| BUFx2_ASAP7_75t_L | tt_0p60v_25c | Y | A | 1 | 5, 1.44 | 0.7455 | 0.7412 | 1.006 | pass |
| BUFx2_ASAP7_75t_L | tt_0p70v_25c | Y | A | 1 | 5, 1.44 | 1.042 | 1.037 | 1.005 | pass |
| BUFx2_ASAP7_75t_R | ff_0p77v_0c | Y | A | 1 | 5, 1.44 | 1.307 | 1.3 | 1.005 | pass |
| BUFx2_ASAP7_75t_R | ff_0p77v_125c | Y | A | 1 | 5, 1.44 | 1.356 | 1.351 | 1.004 | pass |
| BUFx2_ASAP7_75t_R | ss_0p63v_100c | Y | A | 1 | 5, 1.44 | 0.7803 | 0.7757 | 1.006 | pass |
| BUFx2_ASAP7_75t_R | tt_0p60v_25c | Y | A | 1 | 5, 1.44 | 0.7318 | 0.7276 | 1.006 | pass |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1 | 5, 1.44 | 1.008 | 1.003 | 1.005 | pass |
| BUFx2_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 1 | 5, 1.44 | 1.56 | 1.555 | 1.003 | pass |
| BUFx2_ASAP7_75t_SL | ff_0p77v_125c | Y | A | 1 | 5, 1.44 | 1.764 | 1.757 | 1.004 | pass |
| BUFx2_ASAP7_75t_SL | ss_0p63v_100c | Y | A | 1 | 5, 1.44 | 0.8952 | 0.8912 | 1.004 | pass |
| BUFx2_ASAP7_75t_SL | tt_0p60v_25c | Y | A | 1 | 5, 1.44 | 0.7952 | 0.7916 | 1.005 | pass |
| BUFx2_ASAP7_75t_SL | tt_0p70v_25c | Y | A | 1 | 5, 1.44 | 1.145 | 1.14 | 1.004 | pass |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | CLK | CLK | !D & QN | 5, 1.44 | 1.561 | 1.548 | 1.008 | pass |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | D | D | CLK & !QN | 5, 1.44 | 0.01212 | 0.02531 | 0.479 | pass |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | QN | CLK | 1 | 5, 1.44 | 3.769 | 3.747 | 1.006 | pass |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_125c | CLK | CLK | D & !QN | 5, 1.44 | 1.616 | 1.62 | 0.998 | pass |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_125c | D | D | CLK & !QN | 5, 1.44 | 0.01093 | 0.02302 | 0.475 | pass |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_125c | QN | CLK | 1 | 5, 1.44 | 4.773 | 4.75 | 1.005 | pass |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | CLK | CLK | D & !QN | 5, 1.44 | 0.9633 | 0.9745 | 0.989 | pass |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | D | D | CLK & !QN | 5, 1.44 | 0.006951 | 0.01668 | 0.417 | pass |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | QN | CLK | 1 | 5, 1.44 | 2.238 | 2.226 | 1.005 | pass |
| DFFHQNx2_ASAP7_75t_L | tt_0p60v_25c | CLK | CLK | D & !QN | 5, 1.44 | 0.8889 | 0.9009 | 0.987 | pass |
| DFFHQNx2_ASAP7_75t_L | tt_0p60v_25c | D | D | !CLK & QN | 5, 1.44 | 0.576 | 0.5542 | 1.039 | pass |
| DFFHQNx2_ASAP7_75t_L | tt_0p60v_25c | QN | CLK | 1 | 5, 1.44 | 1.815 | 1.802 | 1.007 | pass |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | CLK | CLK | D & !QN | 5, 1.44 | 1.221 | 1.24 | 0.985 | pass |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | D | D | !CLK & !QN | 5, 1.44 | 0.7937 | 0.8045 | 0.987 | pass |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | QN | CLK | 1 | 5, 1.44 | 2.746 | 2.728 | 1.007 | pass |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | CLK | CLK | D & !QN | 5, 1.44 | 1.524 | 1.548 | 0.984 | pass |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | D | D | !CLK & QN | 5, 1.44 | 0.9913 | 0.9639 | 1.028 | pass |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | QN | CLK | 1 | 5, 1.44 | 3.059 | 3.041 | 1.006 | pass |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_125c | CLK | CLK | D & !QN | 5, 1.44 | 1.545 | 1.566 | 0.987 | pass |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_125c | D | D | !CLK & !QN | 5, 1.44 | 1.026 | 1.038 | 0.988 | pass |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_125c | QN | CLK | 1 | 5, 1.44 | 3.658 | 3.637 | 1.006 | pass |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | CLK | CLK | !D & QN | 5, 1.44 | 0.9571 | 0.9437 | 1.014 | pass |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | D | D | !CLK & !QN | 5, 1.44 | 0.5991 | 0.6065 | 0.988 | pass |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | QN | CLK | 1 | 5, 1.44 | 1.882 | 1.869 | 1.007 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p60v_25c | CLK | CLK | !D & QN | 5, 1.44 | 0.8829 | 0.877 | 1.007 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p60v_25c | D | D | CLK & !QN | 5, 1.44 | 0.008779 | 0.01687 | 0.520 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p60v_25c | QN | CLK | 1 | 5, 1.44 | 1.661 | 1.651 | 1.006 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | CLK | CLK | !D & QN | 5, 1.44 | 1.209 | 1.201 | 1.007 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | D | D | !CLK & !QN | 5, 1.44 | 0.7611 | 0.7761 | 0.981 | pass |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | QN | CLK | 1 | 5, 1.44 | 2.342 | 2.327 | 1.006 | pass |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | CLK | CLK | !D & QN | 5, 1.44 | 1.635 | 1.61 | 1.016 | pass |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | D | D | CLK & QN | 5, 1.44 | 0.05736 | 0.05415 | 1.059 | pass |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | QN | CLK | 1 | 5, 1.44 | 5.11 | 5.088 | 1.004 | pass |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_125c | CLK | CLK | D & !QN | 5, 1.44 | 1.709 | 1.725 | 0.991 | pass |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_125c | D | D | CLK & QN | 5, 1.44 | 0.05173 | 0.0476 | 1.087 | pass |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_125c | QN | CLK | 1 | 5, 1.44 | 6.484 | 6.496 | 0.998 | pass |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | CLK | CLK | D & !QN | 5, 1.44 | 1.006 | 1.005 | 1.001 | pass |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | D | D | CLK & QN | 5, 1.44 | 0.03787 | 0.03488 | 1.086 | pass |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | QN | CLK | 1 | 5, 1.44 | 2.922 | 2.926 | 0.999 | pass |
| DFFHQNx2_ASAP7_75t_SL | tt_0p60v_25c | CLK | CLK | !D & QN | 5, 1.44 | 0.9231 | 0.9004 | 1.025 | pass |
| DFFHQNx2_ASAP7_75t_SL | tt_0p60v_25c | D | D | CLK & !QN | 5, 1.44 | 0.006791 | 0.01515 | 0.448 | pass |
| DFFHQNx2_ASAP7_75t_SL | tt_0p60v_25c | QN | CLK | 1 | 5, 1.44 | 2.305 | 2.291 | 1.006 | pass |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | CLK | CLK | !D & QN | 5, 1.44 | 1.277 | 1.248 | 1.023 | pass |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | D | D | !CLK & QN | 5, 1.44 | 0.8293 | 0.8107 | 1.023 | pass |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | QN | CLK | 1 | 5, 1.44 | 3.609 | 3.59 | 1.005 | pass |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | CLK | CLK | D & Q | 5, 0.72 | 1.213 | 1.236 | 0.981 | pass |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | D | D | !CLK & Q | 5, 0.72 | 0.01164 | 0.02516 | 0.463 | pass |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | Q | D | 1 | 5, 0.72 | 1.675 | 1.658 | 1.010 | pass |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | CLK | CLK | D & Q | 5, 0.72 | 1.28 | 1.274 | 1.005 | pass |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | D | D | !CLK & Q | 5, 0.72 | 0.01031 | 0.02294 | 0.449 | pass |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | Q | CLK | 1 | 5, 0.72 | 2.564 | 2.549 | 1.006 | pass |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | CLK | CLK | !D & !Q | 5, 0.72 | 0.7577 | 0.7458 | 1.016 | pass |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | D | D | !CLK & !Q | 5, 0.72 | 0.03807 | 0.03666 | 1.038 | pass |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | Q | D | 1 | 5, 0.72 | 0.9887 | 0.9715 | 1.018 | pass |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | CLK | CLK | D & Q | 5, 0.72 | 0.6883 | 0.6991 | 0.985 | pass |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | D | D | !CLK & !Q | 5, 0.72 | 0.03261 | 0.03285 | 0.993 | pass |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | Q | D | 1 | 5, 0.72 | 0.9018 | 0.8881 | 1.015 | pass |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 0.9591 | 0.9477 | 1.012 | pass |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | D | D | !CLK & !Q | 5, 0.72 | 0.04465 | 0.04447 | 1.004 | pass |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | Q | CLK | 1 | 5, 0.72 | 1.854 | 1.835 | 1.010 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | CLK | CLK | !D & !Q | 5, 0.72 | 1.195 | 1.183 | 1.010 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | D | D | !CLK & !Q | 5, 0.72 | 0.04847 | 0.05245 | 0.924 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | Q | D | 1 | 5, 0.72 | 1.565 | 1.559 | 1.004 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | CLK | CLK | !D & !Q | 5, 0.72 | 1.223 | 1.207 | 1.013 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | D | D | !CLK & Q | 5, 0.72 | 0.01125 | 0.02674 | 0.421 | pass |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | Q | CLK | 1 | 5, 0.72 | 2.378 | 2.354 | 1.010 | pass |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | CLK | CLK | D & Q | 5, 0.72 | 0.7343 | 0.7443 | 0.987 | pass |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | D | D | !CLK & !Q | 5, 0.72 | 0.0355 | 0.0373 | 0.952 | pass |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | Q | CLK | 1 | 5, 0.72 | 1.414 | 1.397 | 1.012 | pass |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | CLK | CLK | D & Q | 5, 0.72 | 0.6812 | 0.6914 | 0.985 | pass |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | D | D | !CLK & Q | 5, 0.72 | 0.008819 | 0.01696 | 0.520 | pass |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | Q | D | 1 | 5, 0.72 | 0.8622 | 0.8563 | 1.007 | pass |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 0.9449 | 0.9334 | 1.012 | pass |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | D | D | !CLK & !Q | 5, 0.72 | 0.04079 | 0.04446 | 0.917 | pass |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | Q | CLK | 1 | 5, 0.72 | 1.797 | 1.78 | 1.010 | pass |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK | CLK | D & Q | 5, 0.72 | 1.281 | 1.302 | 0.984 | pass |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | D | D | !CLK & !Q | 5, 0.72 | 0.05623 | 0.05359 | 1.049 | pass |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | Q | D | 1 | 5, 0.72 | 1.873 | 1.851 | 1.012 | pass |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | CLK | CLK | D & Q | 5, 0.72 | 1.362 | 1.362 | 1.000 | pass |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | D | D | !CLK & !Q | 5, 0.72 | 0.03998 | 0.04963 | 0.806 | pass |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | Q | CLK | 1 | 5, 0.72 | 2.904 | 2.898 | 1.002 | pass |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK | CLK | D & Q | 5, 0.72 | 0.79 | 0.7872 | 1.004 | pass |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | D | D | !CLK & !Q | 5, 0.72 | 0.03607 | 0.03564 | 1.012 | pass |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | Q | D | 1 | 5, 0.72 | 1.081 | 1.07 | 1.010 | pass |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | CLK | CLK | D & Q | 5, 0.72 | 0.7106 | 0.7194 | 0.988 | pass |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | D | D | !CLK & Q | 5, 0.72 | 0.006297 | 0.0153 | 0.412 | pass |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | Q | D | 1 | 5, 0.72 | 0.9706 | 0.9561 | 1.015 | pass |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 0.9992 | 0.9883 | 1.011 | pass |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | D | D | !CLK & Q | 5, 0.72 | 0.008076 | 0.0199 | 0.406 | pass |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | Q | CLK | 1 | 5, 0.72 | 1.994 | 1.979 | 1.008 | pass |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | CLK | CLK | D & Q | 5, 0.72 | 1.256 | 1.24 | 1.013 | pass |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | D | D | CLK & Q | 5, 0.72 | 0.01157 | 0.02502 | 0.462 | pass |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | Q | CLK | 1 | 5, 0.72 | 3.051 | 3.029 | 1.007 | pass |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | CLK | CLK | D & Q | 5, 0.72 | 1.286 | 1.275 | 1.009 | pass |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | D | D | CLK & !Q | 5, 0.72 | 0.05503 | 0.05415 | 1.016 | pass |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | Q | D | 1 | 5, 0.72 | 1.814 | 1.796 | 1.010 | pass |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | CLK | CLK | D & Q | 5, 0.72 | 0.7716 | 0.7623 | 1.012 | pass |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | D | D | CLK & Q | 5, 0.72 | 0.006173 | 0.01644 | 0.375 | pass |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | Q | CLK | 1 | 5, 0.72 | 1.839 | 1.823 | 1.009 | pass |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | CLK | CLK | D & Q | 5, 0.72 | 0.7163 | 0.7047 | 1.016 | pass |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | D | D | CLK & !Q | 5, 0.72 | 0.03231 | 0.03333 | 0.969 | pass |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | Q | D | 1 | 5, 0.72 | 0.9048 | 0.8913 | 1.015 | pass |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 0.969 | 0.9598 | 1.010 | pass |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | D | D | CLK & !Q | 5, 0.72 | 0.04429 | 0.04479 | 0.989 | pass |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | Q | D | 1 | 5, 0.72 | 1.273 | 1.256 | 1.014 | pass |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | CLK | CLK | D & Q | 5, 0.72 | 1.23 | 1.212 | 1.015 | pass |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | D | D | CLK & !Q | 5, 0.72 | 0.04809 | 0.05256 | 0.915 | pass |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | Q | D | 1 | 5, 0.72 | 1.57 | 1.563 | 1.004 | pass |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | CLK | CLK | !D & !Q | 5, 0.72 | 1.243 | 1.221 | 1.018 | pass |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | D | D | CLK & !Q | 5, 0.72 | 0.05612 | 0.05493 | 1.022 | pass |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | Q | D | 1 | 5, 0.72 | 1.656 | 1.631 | 1.015 | pass |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | CLK | CLK | !D & !Q | 5, 0.72 | 0.7571 | 0.7467 | 1.014 | pass |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | D | D | CLK & Q | 5, 0.72 | 0.009118 | 0.01768 | 0.516 | pass |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | Q | CLK | 1 | 5, 0.72 | 1.784 | 1.765 | 1.011 | pass |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | CLK | CLK | D & Q | 5, 0.72 | 0.7106 | 0.6987 | 1.017 | pass |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | D | D | CLK & !Q | 5, 0.72 | 0.02915 | 0.03329 | 0.876 | pass |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | Q | D | 1 | 5, 0.72 | 0.8653 | 0.8597 | 1.007 | pass |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 0.9567 | 0.9499 | 1.007 | pass |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | D | D | CLK & Q | 5, 0.72 | 0.01068 | 0.02155 | 0.496 | pass |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | Q | D | 1 | 5, 0.72 | 1.207 | 1.198 | 1.008 | pass |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK | CLK | !D & !Q | 5, 0.72 | 1.297 | 1.28 | 1.013 | pass |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | D | D | CLK & Q | 5, 0.72 | 0.01074 | 0.02402 | 0.447 | pass |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | Q | CLK | 1 | 5, 0.72 | 3.294 | 3.275 | 1.006 | pass |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | CLK | CLK | !D & !Q | 5, 0.72 | 1.398 | 1.349 | 1.036 | pass |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | D | D | CLK & !Q | 5, 0.72 | 0.03935 | 0.05021 | 0.784 | pass |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | Q | D | 1 | 5, 0.72 | 2.074 | 2.064 | 1.005 | pass |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK | CLK | D & Q | 5, 0.72 | 0.7916 | 0.788 | 1.005 | pass |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | D | D | CLK & !Q | 5, 0.72 | 0.03557 | 0.03575 | 0.995 | pass |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | Q | CLK | 1 | 5, 0.72 | 1.958 | 1.949 | 1.005 | pass |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 0.731 | 0.713 | 1.025 | pass |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | D | D | CLK & !Q | 5, 0.72 | 0.03411 | 0.03309 | 1.031 | pass |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | Q | CLK | 1 | 5, 0.72 | 1.771 | 1.759 | 1.007 | pass |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK | CLK | !D & !Q | 5, 0.72 | 1.011 | 0.9886 | 1.023 | pass |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | D | D | CLK & !Q | 5, 0.72 | 0.04639 | 0.04485 | 1.034 | pass |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | Q | D | 1 | 5, 0.72 | 1.393 | 1.375 | 1.013 | pass |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | Y | A | 1 | 5, 0.72 | 0.2366 | 0.2332 | 1.015 | pass |
| INVx1_ASAP7_75t_L | ff_0p77v_125c | Y | A | 1 | 5, 0.72 | 0.2518 | 0.2484 | 1.014 | pass |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | Y | A | 1 | 5, 0.72 | 0.1565 | 0.1543 | 1.014 | pass |
| INVx1_ASAP7_75t_L | tt_0p60v_25c | Y | A | 1 | 5, 0.72 | 0.1427 | 0.1407 | 1.014 | pass |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | Y | A | 1 | 5, 0.72 | 0.1916 | 0.1888 | 1.015 | pass |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | Y | A | 1 | 5, 0.72 | 0.2346 | 0.2312 | 1.015 | pass |
| INVx1_ASAP7_75t_R | ff_0p77v_125c | Y | A | 1 | 5, 0.72 | 0.2423 | 0.2388 | 1.015 | pass |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | Y | A | 1 | 5, 0.72 | 0.1594 | 0.1572 | 1.014 | pass |
| INVx1_ASAP7_75t_R | tt_0p60v_25c | Y | A | 1 | 5, 0.72 | 0.1471 | 0.1451 | 1.014 | pass |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1 | 5, 0.72 | 0.1951 | 0.1926 | 1.013 | pass |
| INVx1_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 1 | 5, 0.72 | 0.2585 | 0.2551 | 1.013 | pass |
| INVx1_ASAP7_75t_SL | ff_0p77v_125c | Y | A | 1 | 5, 0.72 | 0.2792 | 0.2758 | 1.012 | pass |
| INVx1_ASAP7_75t_SL | ss_0p63v_100c | Y | A | 1 | 5, 0.72 | 0.158 | 0.1559 | 1.013 | pass |
| INVx1_ASAP7_75t_SL | tt_0p60v_25c | Y | A | 1 | 5, 0.72 | 0.1429 | 0.1407 | 1.016 | pass |
| INVx1_ASAP7_75t_SL | tt_0p70v_25c | Y | A | 1 | 5, 0.72 | 0.1982 | 0.1955 | 1.014 | pass |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | A | A | !B | 5, 0.36 | 0.007581 | 0.002459 | 3.083 | pass |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | B | B | !A | 5, 0.36 | 0.02561 | 0.0177 | 1.447 | pass |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | Y | A | 1 | 5, 0.36 | 0.3368 | 0.3273 | 1.029 | pass |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | A | A | !B | 5, 0.36 | 0.009187 | 0.006369 | 1.442 | pass |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | B | B | !A | 5, 0.36 | 0.01131 | 0.02354 | 0.480 | pass |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | Y | B | 1 | 5, 0.36 | 0.247 | 0.2447 | 1.009 | pass |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | A | A | !B | 5, 0.36 | 0.006762 | 0.003299 | 2.050 | pass |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | B | B | !A | 5, 0.36 | 0.0138 | 0.01162 | 1.188 | pass |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | Y | A | 1 | 5, 0.36 | 0.1996 | 0.1942 | 1.028 | pass |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | A | A | !B | 5, 0.36 | 0.005538 | 0.001788 | 3.097 | pass |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | B | B | !A | 5, 0.36 | 0.01472 | 0.008878 | 1.658 | pass |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | Y | B | 1 | 5, 0.36 | 0.1405 | 0.1391 | 1.010 | pass |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | A | A | !B | 5, 0.36 | 0.006957 | 0.002473 | 2.813 | pass |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | B | B | !A | 5, 0.36 | 0.02063 | 0.01349 | 1.529 | pass |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | Y | A | 1 | 5, 0.36 | 0.2588 | 0.2503 | 1.034 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | A | A | !B | 5, 0.36 | 0.00581 | 0.0008137 | 7.140 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | B | B | !A | 5, 0.36 | 0.02037 | 0.0127 | 1.604 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | Y | B | 1 | 5, 0.36 | 0.2321 | 0.2298 | 1.010 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | A | A | !B | 5, 0.36 | 0.0106 | 0.004509 | 2.351 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | B | B | !A | 5, 0.36 | 0.02603 | 0.01856 | 1.402 | pass |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | Y | A | 1 | 5, 0.36 | 0.3326 | 0.3231 | 1.029 | pass |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | A | A | !B | 5, 0.36 | 0.006578 | 0.002 | 3.289 | pass |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | B | B | !A | 5, 0.36 | 0.01493 | 0.007687 | 1.942 | pass |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | Y | A | 1 | 5, 0.36 | 0.1968 | 0.188 | 1.047 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | A | A | !B | 5, 0.36 | 0.004332 | 0.0006643 | 6.521 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | B | B | !A | 5, 0.36 | 0.01091 | 0.00505 | 2.160 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | Y | B | 1 | 5, 0.36 | 0.1443 | 0.143 | 1.009 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | A | A | !B | 5, 0.36 | 0.005507 | 0.001056 | 5.215 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | B | B | !A | 5, 0.36 | 0.01623 | 0.009201 | 1.764 | pass |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | Y | A | 1 | 5, 0.36 | 0.2514 | 0.2424 | 1.037 | pass |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | A | A | !B | 5, 0.36 | 0.008397 | 0.004105 | 2.046 | pass |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | B | B | !A | 5, 0.36 | 0.02745 | 0.02247 | 1.222 | pass |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | Y | A | 1 | 5, 0.36 | 0.3554 | 0.3496 | 1.017 | pass |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | A | A | !B | 5, 0.36 | 0.008236 | 0.007464 | 1.103 | pass |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | B | B | !A | 5, 0.36 | 0.01132 | 0.02444 | 0.463 | pass |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | Y | B | 1 | 5, 0.36 | 0.267 | 0.2649 | 1.008 | pass |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | A | A | !B | 5, 0.36 | 0.005764 | 0.004574 | 1.260 | pass |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | B | B | !A | 5, 0.36 | 0.007021 | 0.01463 | 0.480 | pass |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | Y | B | 1 | 5, 0.36 | 0.155 | 0.1537 | 1.008 | pass |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | A | A | !B | 5, 0.36 | 0.005605 | 0.003049 | 1.838 | pass |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | B | B | !A | 5, 0.36 | 0.01236 | 0.01235 | 1.001 | pass |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | Y | A | 1 | 5, 0.36 | 0.192 | 0.188 | 1.021 | pass |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | A | A | !B | 5, 0.36 | 0.007041 | 0.003937 | 1.788 | pass |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | B | B | !A | 5, 0.36 | 0.02008 | 0.01773 | 1.133 | pass |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | Y | B | 1 | 5, 0.36 | 0.195 | 0.1934 | 1.008 | pass |

## Absent figures

- tt_0p60v_25c: no median for its 27 arcs, the kit ships no library at this corner.
- ff_0p77v_125c: no median for its 27 arcs, the kit ships no library at this corner.
