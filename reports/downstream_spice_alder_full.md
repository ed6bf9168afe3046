# Downstream: shift16 whole in ngspice

Written by `make signoff-full` at commit 015d6f3. The mapped shift16 runs whole in ngspice on the cells' `.cdl` copies at tt_0p70v_25c. Its first pattern is shifted in by its clock sequence from power-up, with no `.ic`, and the VDD current is held until two windows agree as in the leakage method. Every net must end on the level that our evaluation gives. The VDD power must match OpenSTA's total for the same pattern within 5%. The difference is ngspice over OpenSTA minus one. Current that one cell's input draws from another cell's output is in the ngspice figure alone.

| library | pattern | ngspice (pW) | OpenSTA (pW) | difference | T (ns) | retries | CPU s | result |
|---|---|---|---|---|---|---|---|---|
| alder_seq_R_tt_0p70v_25c | word 3333 in 0 clk 0 | 3967.1 | 4042.66 | -1.869% | 2000 | 0 | 164.1 | pass |
| alder_seq_L_tt_0p70v_25c | word 3333 in 0 clk 0 | 36469.7 | 36512.3 | -0.117% | 2000 | 1 | 293.1 | pass |
| alder_seq_SL_tt_0p70v_25c | word 3333 in 0 clk 0 | 373164 | 373152 | +0.003% | 2000 | 1 | 311.0 | pass |
