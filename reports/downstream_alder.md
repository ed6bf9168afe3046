# Downstream: Yosys mapping and OpenSTA report_power

Written by `make` at commit 0c42d15. Each design is mapped by `synth/map.tcl` onto one merged library of ours, and `sta/power.tcl` fixes every pin that a `when` string names with `set_power_activity`. We compare OpenSTA's leakage with the sum of our measured states: the total within 5%, each instance within 0.1%, and the move of the total when one stored bit is flipped within 0.1% of the move of our states. `build/reports/downstream_alder.json` holds every pattern and instance.

## Results

| library | design | instances | patterns | ours (pW) | largest total error | worst instance | flipped bit: ours, OpenSTA (pW) | result |
|---|---|---|---|---|---|---|---|---|
| alder_seq_R_tt_0p60v_25c | shift16 | 32 | 6 | 2548.84 to 2926.56 | -0.0002% | _32_ +0.00034% | _32_: +22.0195, +22.0188 | pass |
| alder_seq_R_tt_0p60v_25c | latch_bank | 8 | 4 | 796.239 to 812.626 | -0.0002% | _6_ -0.00043% | _1_: +10.7256, +10.7252 | pass |
| alder_seq_R_tt_0p60v_25c | async_bank | 17 | 8 | 1024.02 to 1195.61 | -0.0001% | _27_ -0.00031% | _26_: -21.7225, -21.7231 | pass |
| alder_seq_R_ff_0p77v_125c | shift16 | 32 | 6 | 320185 to 371957 | +0.0001% | _32_ +0.00030% | _32_: +5418.52, +5418.49 | pass |
| alder_seq_R_ff_0p77v_125c | latch_bank | 8 | 4 | 101045 to 103417 | +0.0001% | _0_ +0.00036% | _1_: +1131.76, +1131.8 | pass |
| alder_seq_R_ff_0p77v_125c | async_bank | 17 | 8 | 132663 to 158688 | -0.0001% | _28_ +0.00032% | _26_: -3721.26, -3721.24 | pass |
| alder_seq_R_tt_0p70v_25c | shift16 | 32 | 6 | 3522.21 to 4042.66 | -0.0002% | _32_ -0.00027% | _32_: +28.8507, +28.8511 | pass |
| alder_seq_R_tt_0p70v_25c | latch_bank | 8 | 4 | 1095.81 to 1118.1 | +0.0001% | _7_ +0.00035% | _1_: +14.0753, +14.0751 | pass |
| alder_seq_R_tt_0p70v_25c | async_bank | 17 | 8 | 1415.34 to 1655.35 | -0.0001% | _26_ -0.00024% | _26_: -25.096, -25.0959 | pass |

## Mapped cells

| library | design | cells |
|---|---|---|
| alder_seq_R_tt_0p60v_25c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_tt_0p60v_25c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_tt_0p60v_25c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_125c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_125c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_125c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |
| alder_seq_R_tt_0p70v_25c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_tt_0p70v_25c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_tt_0p70v_25c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |

## Failures

None.
