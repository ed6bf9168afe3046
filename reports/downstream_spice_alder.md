# Downstream: shift16 whole in ngspice

Written by `make all` at commit 0ada912. The mapped shift16 runs whole in ngspice on the cells' `.cdl` copies at tt_0p70v_25c. Its first pattern is shifted in by its clock sequence from power-up, with no `.ic`, and the VDD current is held until two windows agree as in the leakage method. Every net must end on the level that our evaluation gives. The VDD power must match OpenSTA's total for the same pattern within 5%. The difference is ngspice over OpenSTA minus one. Current that one cell's input draws from another cell's output is in the ngspice figure alone.

The run has its own settle limit. It starts at the largest T that the per-cell runs needed for the states its instances hold, and the table names the cell and state that set it. It may then double T as often as its limit, in brackets beside the extensions used. A run still moving after that is unsettled and fails, unless signoff/pending lists it.

| library | pattern | ngspice (pW) | OpenSTA (pW) | difference | start T (ns) | set by | T (ns) | extensions (limit) | retries | CPU s | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| alder_seq_R_tt_0p70v_25c | word 3333 in 0 clk 0 | 3967.1 | 4039.45 | -1.791% | 2000 | DFFHQNx2_ASAP7_75t_R CLK=0 D=0 QN=0 | 2000 | 0 (1) | 0 | 166.2 | pass |
