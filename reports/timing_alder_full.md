# Timing of the library

Written by `python -m alder --config signoff/alder_full.toml --netlists build/full/netlists --runs build/full/runs --results build/full/results --lib build/full/lib --reports build/full/reports timing-report` at commit de33a97+changes.

The unseen points come from the arcs results in `build/full/results`. For each cell, arc and corner we give the point that misses by most against its bound (5% or 2 ps, whichever is larger), recomputed from the file's unseen points, and the splits that the arc took in each axis.

The medians against the kit come from sign-off's reference files (`build/signoff/alder_full/models/reference.<corner>.csv`), which hold each entry of our tables that lies inside the kit's table of the same arc. Sign-off makes and judges that comparison, and we only read its figures. The error is ours over kit minus one, and the medians are of its magnitude. The arcs items of sign-off's `report.json`, its own simulation of our tables, are not read here. Shipped corners read: tt_0p70v_25c, ff_0p77v_0c, ss_0p63v_100c.

## Unseen points

| cell | corner | arc | status | points | worst table | at (ps, fF) | ngspice (ps) | interpolated (ps) | error (ps) | error | bound (ps) | splits slew, load |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p60v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 4.073 | 156.76 | 155.15 | -1.61 | -1.0% | 7.84 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 107.40 | 106.22 | -1.18 | -1.1% | 5.37 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p60v_25c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 91.97 | 90.67 | -1.30 | -1.4% | 4.60 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 99.07 | 97.77 | -1.30 | -1.3% | 4.95 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p60v_25c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 92.11 | 90.81 | -1.30 | -1.4% | 4.61 | 0, 0 |
| INVx1_ASAP7_75t_R | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 74.05 | 71.86 | -2.19 | -3.0% | 3.70 | 0, 0 |
| BUFx2_ASAP7_75t_R | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 86.64 | 85.18 | -1.46 | -1.7% | 4.33 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 91.17 | 88.79 | -2.38 | -2.6% | 4.56 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p60v_25c | B-Y | ok | 36 | cell_rise | 226.27, 2.036 | 88.76 | 86.30 | -2.46 | -2.8% | 4.44 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | tt_0p60v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 112.75 | 111.54 | -1.21 | -1.1% | 5.64 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 67.22 | 66.39 | -0.83 | -1.2% | 3.36 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 46.33 | 45.66 | -0.67 | -1.4% | 2.32 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 67.77 | 66.98 | -0.79 | -1.2% | 3.39 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 46.43 | 45.76 | -0.67 | -1.4% | 2.32 | 0, 0 |
| INVx1_ASAP7_75t_L | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 84.33 | 81.65 | -2.68 | -3.2% | 4.22 | 0, 0 |
| BUFx2_ASAP7_75t_L | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 50.56 | 49.69 | -0.87 | -1.7% | 2.53 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 42.44 | 41.12 | -1.31 | -3.1% | 2.12 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p60v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 73.79 | 71.48 | -2.31 | -3.1% | 3.69 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | tt_0p60v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 79.21 | 78.35 | -0.86 | -1.1% | 3.96 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 44.91 | 44.30 | -0.61 | -1.4% | 2.25 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 41.78 | 41.20 | -0.58 | -1.4% | 2.09 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 51.99 | 51.49 | -0.51 | -1.0% | 2.60 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p60v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 41.85 | 41.27 | -0.58 | -1.4% | 2.09 | 0, 0 |
| INVx1_ASAP7_75t_SL | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 38.95 | 37.67 | -1.28 | -3.3% | 2.00 | 0, 0 |
| BUFx2_ASAP7_75t_SL | tt_0p60v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 37.62 | 37.00 | -0.63 | -1.7% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 39.11 | 37.80 | -1.31 | -3.4% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p60v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 51.66 | 50.06 | -1.60 | -3.1% | 2.58 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_125c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 88.90 | 87.98 | -0.92 | -1.0% | 4.44 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 52.67 | 52.02 | -0.65 | -1.2% | 2.63 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.68 | 40.11 | -0.58 | -1.4% | 2.03 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 50.27 | 49.72 | -0.56 | -1.1% | 2.51 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.76 | 40.18 | -0.58 | -1.4% | 2.04 | 0, 0 |
| INVx1_ASAP7_75t_R | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 67.72 | 65.67 | -2.05 | -3.0% | 3.39 | 0, 0 |
| BUFx2_ASAP7_75t_R | ff_0p77v_125c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 40.17 | 39.54 | -0.64 | -1.6% | 2.01 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 47.04 | 45.67 | -1.36 | -2.9% | 2.35 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_125c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 88.98 | 86.37 | -2.61 | -2.9% | 4.45 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_125c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 66.78 | 66.08 | -0.70 | -1.0% | 3.34 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | CLK-Q | ok | 36 | cell_fall | 226.27, 2.036 | 40.51 | 39.96 | -0.55 | -1.4% | 2.03 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.90 | 34.36 | -0.53 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 42.71 | 42.27 | -0.44 | -1.0% | 2.14 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.96 | 34.42 | -0.53 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_L | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 50.76 | 49.17 | -1.59 | -3.1% | 2.54 | 0, 0 |
| BUFx2_ASAP7_75t_L | ff_0p77v_125c | A-Y | ok | 36 | cell_rise | 226.27, 8.146 | 38.17 | 37.65 | -0.53 | -1.4% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 52.26 | 50.81 | -1.46 | -2.8% | 2.61 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_125c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 43.62 | 42.30 | -1.33 | -3.0% | 2.18 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_125c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 54.45 | 53.90 | -0.55 | -1.0% | 2.72 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | CLK-Q | ok | 36 | cell_fall | 226.27, 4.073 | 35.22 | 34.69 | -0.53 | -1.5% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 26.95 | 26.43 | -0.52 | -1.9% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 37.07 | 36.69 | -0.38 | -1.0% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_125c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 27.01 | 26.48 | -0.52 | -1.9% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_SL | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 40.01 | 38.68 | -1.33 | -3.3% | 2.00 | 0, 0 |
| BUFx2_ASAP7_75t_SL | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 44.08 | 43.54 | -0.54 | -1.2% | 2.20 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 38.33 | 36.98 | -1.35 | -3.5% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_125c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 57.02 | 55.34 | -1.68 | -2.9% | 2.85 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 123.51 | 122.21 | -1.29 | -1.0% | 6.18 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 75.68 | 74.78 | -0.90 | -1.2% | 3.78 | 0, 0 |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 53.94 | 53.16 | -0.78 | -1.4% | 2.70 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 71.86 | 70.93 | -0.93 | -1.3% | 3.59 | 0, 0 |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 54.05 | 53.27 | -0.78 | -1.4% | 2.70 | 0, 0 |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 74.22 | 71.94 | -2.28 | -3.1% | 3.71 | 0, 0 |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 63.22 | 62.16 | -1.06 | -1.7% | 3.16 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 50.98 | 49.53 | -1.45 | -2.8% | 2.55 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 82.59 | 80.11 | -2.48 | -3.0% | 4.13 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 86.18 | 85.27 | -0.91 | -1.1% | 4.31 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 50.59 | 49.94 | -0.65 | -1.3% | 2.53 | 0, 0 |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.19 | 37.62 | -0.56 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 53.96 | 53.41 | -0.54 | -1.0% | 2.70 | 0, 0 |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.26 | 37.70 | -0.56 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 44.39 | 43.00 | -1.39 | -3.1% | 2.22 | 0, 0 |
| BUFx2_ASAP7_75t_L | tt_0p70v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 41.95 | 41.28 | -0.67 | -1.6% | 2.10 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 45.96 | 44.58 | -1.39 | -3.0% | 2.30 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 88.67 | 85.99 | -2.68 | -3.0% | 4.43 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 65.54 | 64.84 | -0.70 | -1.1% | 3.28 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | ok | 36 | cell_fall | 226.27, 2.036 | 39.84 | 39.30 | -0.54 | -1.4% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.00 | 33.49 | -0.51 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 45.14 | 44.70 | -0.43 | -1.0% | 2.26 | 0, 0 |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 34.06 | 33.56 | -0.51 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_SL | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 51.31 | 49.70 | -1.60 | -3.1% | 2.57 | 0, 0 |
| BUFx2_ASAP7_75t_SL | tt_0p70v_25c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 30.92 | 30.41 | -0.51 | -1.7% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 29.57 | 28.44 | -1.13 | -3.8% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 43.15 | 41.81 | -1.34 | -3.1% | 2.16 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 85.28 | 84.36 | -0.92 | -1.1% | 4.26 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 52.82 | 52.15 | -0.68 | -1.3% | 2.64 | 0, 0 |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.80 | 40.20 | -0.59 | -1.5% | 2.04 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 53.47 | 52.85 | -0.62 | -1.2% | 2.67 | 0, 0 |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 40.87 | 40.28 | -0.59 | -1.5% | 2.04 | 0, 0 |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 68.54 | 66.37 | -2.17 | -3.2% | 3.43 | 0, 0 |
| BUFx2_ASAP7_75t_R | ff_0p77v_0c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 40.70 | 39.99 | -0.71 | -1.7% | 2.03 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 49.69 | 48.22 | -1.47 | -3.0% | 2.48 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 60.45 | 58.57 | -1.89 | -3.1% | 3.02 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 61.65 | 60.97 | -0.69 | -1.1% | 3.08 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | ok | 36 | cell_fall | 226.27, 2.036 | 38.87 | 38.34 | -0.53 | -1.4% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 32.29 | 31.81 | -0.48 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 43.03 | 42.61 | -0.42 | -1.0% | 2.15 | 0, 0 |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | ok | 36 | cell_rise | 226.27, 4.073 | 32.35 | 31.86 | -0.48 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 49.19 | 47.66 | -1.53 | -3.1% | 2.46 | 0, 0 |
| BUFx2_ASAP7_75t_L | ff_0p77v_0c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 30.02 | 29.50 | -0.53 | -1.8% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 30.60 | 29.50 | -1.09 | -3.6% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 42.45 | 41.16 | -1.29 | -3.0% | 2.12 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 49.22 | 48.69 | -0.53 | -1.1% | 2.46 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | ok | 36 | cell_fall | 226.27, 4.073 | 33.86 | 33.38 | -0.48 | -1.4% | 2.00 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | ok | 36 | cell_fall | 226.27, 4.073 | 43.04 | 42.54 | -0.50 | -1.2% | 2.15 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | ok | 36 | cell_rise | 226.27, 2.036 | 39.53 | 39.16 | -0.36 | -0.9% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | ok | 36 | cell_fall | 226.27, 4.073 | 43.07 | 42.57 | -0.50 | -1.2% | 2.15 | 0, 0 |
| INVx1_ASAP7_75t_SL | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 37.94 | 36.70 | -1.23 | -3.2% | 2.00 | 0, 0 |
| BUFx2_ASAP7_75t_SL | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 41.97 | 41.50 | -0.48 | -1.1% | 2.10 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 36.99 | 35.76 | -1.23 | -3.3% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | B-Y | ok | 36 | cell_fall | 226.27, 8.146 | 54.01 | 52.48 | -1.53 | -2.8% | 2.70 | 0, 0 |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 183.47 | 181.62 | -1.85 | -1.0% | 9.17 | 0, 0 |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 106.36 | 105.25 | -1.12 | -1.1% | 5.32 | 0, 0 |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 86.36 | 85.19 | -1.17 | -1.4% | 4.32 | 0, 0 |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 93.60 | 92.36 | -1.23 | -1.3% | 4.68 | 0, 0 |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | ok | 36 | cell_fall | 226.27, 2.036 | 86.52 | 85.35 | -1.17 | -1.4% | 4.33 | 0, 0 |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 4.073 | 92.99 | 90.00 | -2.99 | -3.2% | 4.65 | 0, 0 |
| BUFx2_ASAP7_75t_R | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 79.83 | 78.44 | -1.40 | -1.8% | 3.99 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 86.29 | 83.89 | -2.40 | -2.8% | 4.31 | 0, 0 |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | B-Y | ok | 36 | cell_rise | 226.27, 2.036 | 83.79 | 81.32 | -2.47 | -2.9% | 4.19 | 0, 0 |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 126.22 | 124.97 | -1.25 | -1.0% | 6.31 | 0, 0 |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 71.96 | 71.14 | -0.82 | -1.1% | 3.60 | 0, 0 |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 48.36 | 47.74 | -0.62 | -1.3% | 2.42 | 0, 0 |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 68.19 | 67.48 | -0.71 | -1.0% | 3.41 | 0, 0 |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 1.018 | 48.48 | 47.85 | -0.62 | -1.3% | 2.42 | 0, 0 |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 8.146 | 90.14 | 87.39 | -2.75 | -3.1% | 4.51 | 0, 0 |
| BUFx2_ASAP7_75t_L | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 52.88 | 52.05 | -0.83 | -1.6% | 2.64 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 2.036 | 43.20 | 41.93 | -1.27 | -2.9% | 2.16 | 0, 0 |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 78.46 | 76.16 | -2.30 | -2.9% | 3.92 | 0, 0 |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | CLK-QN | ok | 36 | cell_fall | 226.27, 8.146 | 93.38 | 92.44 | -0.94 | -1.0% | 4.67 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | ok | 36 | cell_fall | 226.27, 1.018 | 50.94 | 50.29 | -0.65 | -1.3% | 2.55 | 0, 0 |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.87 | 38.29 | -0.58 | -1.5% | 2.00 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | ok | 36 | cell_rise | 226.27, 1.018 | 55.70 | 55.16 | -0.54 | -1.0% | 2.79 | 0, 0 |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | ok | 36 | cell_rise | 226.27, 2.036 | 38.96 | 38.38 | -0.58 | -1.5% | 2.00 | 0, 0 |
| INVx1_ASAP7_75t_SL | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 44.24 | 42.83 | -1.41 | -3.2% | 2.21 | 0, 0 |
| BUFx2_ASAP7_75t_SL | ss_0p63v_100c | A-Y | ok | 36 | cell_rise | 226.27, 2.036 | 37.99 | 37.37 | -0.61 | -1.6% | 2.00 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | A-Y | ok | 36 | cell_fall | 226.27, 4.073 | 44.03 | 42.62 | -1.41 | -3.2% | 2.20 | 0, 0 |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | B-Y | ok | 36 | cell_fall | 226.27, 4.073 | 58.42 | 56.66 | -1.76 | -3.0% | 2.92 | 0, 0 |

## Against the kit

| cell | corner | arc | delay entries | median abs delay error | slew entries | median abs slew error |
|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | CLK-QN | 98 | 5.1% | 98 | 3.6% |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | 98 | 5.0% | 98 | 2.5% |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | 98 | 3.2% | 98 | 2.2% |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | CLK-Q | 98 | 3.7% | 98 | 3.3% |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | D-Q | 98 | 3.1% | 98 | 2.2% |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | A-Y | 98 | 2.6% | 98 | 2.8% |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | A-Y | 98 | 3.1% | 98 | 2.2% |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | A-Y | 98 | 2.9% | 98 | 2.7% |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | B-Y | 98 | 2.6% | 98 | 2.8% |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | CLK-QN | 98 | 4.9% | 98 | 2.4% |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | 98 | 4.4% | 98 | 2.0% |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | 98 | 2.6% | 98 | 1.6% |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | CLK-Q | 98 | 2.6% | 98 | 2.3% |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | D-Q | 98 | 2.6% | 98 | 1.6% |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | A-Y | 98 | 1.9% | 98 | 2.4% |
| BUFx2_ASAP7_75t_L | tt_0p70v_25c | A-Y | 98 | 2.4% | 98 | 1.6% |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | A-Y | 98 | 3.1% | 98 | 2.2% |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | B-Y | 98 | 2.1% | 98 | 2.4% |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | CLK-QN | 98 | 4.1% | 98 | 1.4% |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | 98 | 3.8% | 98 | 1.5% |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | 98 | 2.4% | 98 | 1.3% |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | CLK-Q | 98 | 1.7% | 98 | 1.5% |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | D-Q | 98 | 2.4% | 98 | 1.3% |
| INVx1_ASAP7_75t_SL | tt_0p70v_25c | A-Y | 98 | 1.8% | 98 | 2.0% |
| BUFx2_ASAP7_75t_SL | tt_0p70v_25c | A-Y | 98 | 1.9% | 98 | 1.2% |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | A-Y | 98 | 3.3% | 98 | 1.7% |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | B-Y | 98 | 2.0% | 98 | 1.8% |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | CLK-QN | 98 | 4.0% | 98 | 2.1% |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | 98 | 3.7% | 98 | 1.6% |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | 98 | 2.3% | 98 | 1.2% |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | CLK-Q | 98 | 2.8% | 98 | 2.0% |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | D-Q | 98 | 2.3% | 98 | 1.2% |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | A-Y | 98 | 2.3% | 98 | 2.3% |
| BUFx2_ASAP7_75t_R | ff_0p77v_0c | A-Y | 98 | 2.2% | 98 | 1.3% |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | A-Y | 98 | 2.5% | 98 | 1.9% |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | B-Y | 98 | 2.1% | 98 | 2.1% |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | CLK-QN | 98 | 3.7% | 98 | 1.0% |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | 98 | 3.6% | 98 | 1.2% |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | 98 | 1.8% | 98 | 0.9% |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | CLK-Q | 98 | 1.9% | 98 | 1.4% |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | D-Q | 98 | 1.7% | 98 | 0.9% |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | A-Y | 98 | 1.4% | 98 | 1.6% |
| BUFx2_ASAP7_75t_L | ff_0p77v_0c | A-Y | 98 | 1.6% | 98 | 0.9% |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | A-Y | 98 | 2.4% | 98 | 1.6% |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | B-Y | 98 | 1.7% | 98 | 1.8% |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | CLK-QN | 98 | 3.0% | 98 | 1.0% |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | 98 | 3.0% | 98 | 0.8% |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | 98 | 1.6% | 98 | 1.0% |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | CLK-Q | 98 | 1.1% | 98 | 0.9% |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | D-Q | 98 | 1.6% | 98 | 1.0% |
| INVx1_ASAP7_75t_SL | ff_0p77v_0c | A-Y | 98 | 1.5% | 98 | 1.3% |
| BUFx2_ASAP7_75t_SL | ff_0p77v_0c | A-Y | 98 | 1.1% | 98 | 1.0% |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | A-Y | 98 | 3.1% | 98 | 1.3% |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | B-Y | 98 | 1.7% | 98 | 1.3% |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | CLK-QN | 98 | 6.8% | 98 | 5.8% |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | 98 | 6.5% | 98 | 4.1% |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | 98 | 4.7% | 98 | 3.8% |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | CLK-Q | 98 | 5.1% | 98 | 4.8% |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | D-Q | 98 | 4.6% | 98 | 3.8% |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | A-Y | 98 | 3.5% | 98 | 3.6% |
| BUFx2_ASAP7_75t_R | ss_0p63v_100c | A-Y | 98 | 4.6% | 98 | 3.6% |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | A-Y | 98 | 4.1% | 98 | 3.5% |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | B-Y | 98 | 3.4% | 98 | 3.6% |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | CLK-QN | 98 | 6.6% | 98 | 4.2% |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | 98 | 5.9% | 98 | 3.2% |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | 98 | 4.4% | 98 | 2.8% |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | CLK-Q | 98 | 4.0% | 98 | 3.6% |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | D-Q | 98 | 4.3% | 98 | 2.8% |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | A-Y | 98 | 2.7% | 98 | 2.8% |
| BUFx2_ASAP7_75t_L | ss_0p63v_100c | A-Y | 98 | 3.8% | 98 | 2.8% |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | A-Y | 98 | 4.0% | 98 | 2.8% |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | B-Y | 98 | 3.0% | 98 | 2.8% |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | CLK-QN | 98 | 5.8% | 98 | 2.3% |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | CLK-Q | 98 | 5.1% | 98 | 2.3% |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | D-Q | 98 | 3.8% | 98 | 2.2% |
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
| -10% to -5% | 34 | 140 | 0 | 98 | 5 | 193 |
| -5% to -2% | 135 | 157 | 128 | 223 | 224 | 242 |
| -2% to 0% | 129 | 184 | 210 | 266 | 276 | 398 |
| 0% to 2% | 386 | 605 | 552 | 1085 | 692 | 1124 |
| 2% to 5% | 1202 | 1216 | 1079 | 861 | 932 | 677 |
| 5% to 10% | 635 | 337 | 490 | 113 | 328 | 0 |
| 10% to 20% | 111 | 0 | 147 | 0 | 121 | 0 |
| 20% and above | 14 | 0 | 38 | 0 | 56 | 0 |
| entries | 2646 | 2646 | 2646 | 2646 | 2646 | 2646 |
| median abs error | 3.8% | 2.6% | 3.1% | 2.0% | 2.7% | 1.6% |

## Absent figures

- tt_0p60v_25c: no median for its 27 arcs, the kit ships no library at this corner.
- ff_0p77v_125c: no median for its 27 arcs, the kit ships no library at this corner.
