# Downstream: Yosys mapping and OpenSTA report_power

Written by `make all` at commit 0ada912. Each design is mapped by `synth/map.tcl` onto one merged library of ours, and `sta/power.tcl` fixes every pin that a `when` string names with `set_power_activity`. We compare OpenSTA's leakage with the sum of our measured states: the total within 5%, each instance within 0.1%, and the move of the total when one stored bit is flipped within 0.1% of the move of our states. `build/reports/downstream_alder.json` holds every pattern and instance.

## Results

| library | design | instances | patterns | ours (pW) | largest total error | worst instance | flipped bit: ours, OpenSTA (pW) | result |
|---|---|---|---|---|---|---|---|---|
| alder_seq_R_ff_0p77v_125c | shift16 | 32 | 6 | 320199 to 371975 | -0.0001% | _35_ +0.00023% | _32_: +5418.19, +5418.14 | pass |
| alder_seq_R_ff_0p77v_125c | latch_bank | 8 | 4 | 101050 to 103421 | +0.0002% | _3_ -0.00035% | _1_: +1131.95, +1131.99 | pass |
| alder_seq_R_ff_0p77v_125c | async_bank | 17 | 8 | 132668 to 158692 | +0.0002% | _19_ +0.00030% | _26_: -3721.62, -3721.64 | pass |
| alder_seq_R_tt_0p70v_25c | shift16 | 32 | 6 | 3515.73 to 4039.45 | +0.0001% | _33_ +0.00016% | _32_: +28.156, +28.1566 | pass |
| alder_seq_R_tt_0p70v_25c | latch_bank | 8 | 4 | 1097.41 to 1117.93 | +0.0001% | _7_ +0.00041% | _1_: +13.7067, +13.7069 | pass |
| alder_seq_R_tt_0p70v_25c | async_bank | 17 | 8 | 1416.41 to 1647.75 | -0.0001% | _19_ -0.00036% | _26_: -27.0049, -27.0044 | pass |

## Mapped cells

| library | design | cells |
|---|---|---|
| alder_seq_R_ff_0p77v_125c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_125c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_125c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |
| alder_seq_R_tt_0p70v_25c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_tt_0p70v_25c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_tt_0p70v_25c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |

## Failures

None.
