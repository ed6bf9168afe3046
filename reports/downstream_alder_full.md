# Downstream: Yosys mapping and OpenSTA report_power

Written by `make signoff-full` at commit 31783a8. Each design is mapped by `synth/map.tcl` onto one merged library of ours, and `sta/power.tcl` fixes every pin that a `when` string names with `set_power_activity`. We compare OpenSTA's leakage with the sum of our measured states: the total within 5%, each instance within 0.1%, and the move of the total when one stored bit is flipped within 0.1% of the move of our states. `build/reports/downstream_alder_full.json` holds every pattern and instance.

## Results

| library | design | instances | patterns | ours (pW) | largest total error | worst instance | flipped bit: ours, OpenSTA (pW) | result |
|---|---|---|---|---|---|---|---|---|
| alder_seq_R_tt_0p60v_25c | shift16 | 32 | 6 | 2549.6 to 2925.03 | +0.0003% | _32_ +0.00036% | _32_: +22.1273, +22.1272 | pass |
| alder_seq_R_tt_0p60v_25c | latch_bank | 8 | 4 | 796.139 to 811.835 | +0.0001% | _6_ -0.00039% | _1_: +10.8464, +10.8467 | pass |
| alder_seq_R_tt_0p60v_25c | async_bank | 17 | 8 | 1025.58 to 1197.81 | -0.0002% | _28_ -0.00032% | _26_: -21.5096, -21.5098 | pass |
| alder_seq_R_ff_0p77v_125c | shift16 | 32 | 6 | 320199 to 371975 | -0.0001% | _35_ +0.00023% | _32_: +5418.19, +5418.14 | pass |
| alder_seq_R_ff_0p77v_125c | latch_bank | 8 | 4 | 101050 to 103421 | +0.0002% | _3_ -0.00035% | _1_: +1131.95, +1131.99 | pass |
| alder_seq_R_ff_0p77v_125c | async_bank | 17 | 8 | 132668 to 158692 | +0.0002% | _19_ +0.00030% | _26_: -3721.62, -3721.64 | pass |
| alder_seq_R_tt_0p70v_25c | shift16 | 32 | 6 | 3515.73 to 4039.45 | +0.0001% | _33_ +0.00016% | _32_: +28.156, +28.1566 | pass |
| alder_seq_R_tt_0p70v_25c | latch_bank | 8 | 4 | 1097.41 to 1117.93 | +0.0001% | _7_ +0.00041% | _1_: +13.7067, +13.7069 | pass |
| alder_seq_R_tt_0p70v_25c | async_bank | 17 | 8 | 1416.41 to 1647.75 | -0.0001% | _19_ -0.00036% | _26_: -27.0049, -27.0044 | pass |
| alder_seq_R_ff_0p77v_0c | shift16 | 32 | 6 | 2544.72 to 2857.29 | +0.0001% | _34_ +0.00029% | _32_: -6.12613, -6.12576 | pass |
| alder_seq_R_ff_0p77v_0c | latch_bank | 8 | 4 | 776.227 to 784.753 | -0.0000% | _5_ -0.00024% | _1_: +7.32724, +7.32697 | pass |
| alder_seq_R_ff_0p77v_0c | async_bank | 17 | 8 | 1012.35 to 1225.98 | -0.0001% | _29_ -0.00037% | _26_: -4.73073, -4.73088 | pass |
| alder_seq_R_ss_0p63v_100c | shift16 | 32 | 6 | 50433.8 to 58246.2 | +0.0000% | _35_ +0.00018% | _32_: +902.927, +902.922 | pass |
| alder_seq_R_ss_0p63v_100c | latch_bank | 8 | 4 | 15855 to 16221.4 | +0.0000% | _4_ +0.00026% | _1_: +151.02, +151.021 | pass |
| alder_seq_R_ss_0p63v_100c | async_bank | 17 | 8 | 21061.5 to 25030.2 | -0.0001% | _18_ +0.00020% | _26_: -597.36, -597.359 | pass |
| alder_seq_L_tt_0p60v_25c | shift16 | 32 | 6 | 24225.3 to 28003.3 | -0.0002% | _32_ +0.00036% | _32_: +236.921, +236.918 | pass |
| alder_seq_L_tt_0p60v_25c | latch_bank | 8 | 4 | 7613.34 to 7795.06 | -0.0001% | _6_ -0.00047% | _1_: +135.13, +135.126 | pass |
| alder_seq_L_tt_0p60v_25c | async_bank | 17 | 8 | 9541.83 to 11519.7 | -0.0001% | _26_ -0.00030% | _26_: -254.774, -254.771 | pass |
| alder_seq_L_ff_0p77v_125c | shift16 | 32 | 6 | 1.9117e+06 to 2.21981e+06 | -0.0002% | _34_ -0.00034% | _32_: +29291.5, +29291.6 | pass |
| alder_seq_L_ff_0p77v_125c | latch_bank | 8 | 4 | 603649 to 616983 | -0.0000% | _1_ -0.00006% | _1_: +7856.96, +7857.01 | pass |
| alder_seq_L_ff_0p77v_125c | async_bank | 17 | 8 | 781534 to 937820 | +0.0002% | _26_ -0.00036% | _26_: -21844.7, -21844.2 | pass |
| alder_seq_L_tt_0p70v_25c | shift16 | 32 | 6 | 31461.8 to 36509.1 | -0.0001% | _35_ +0.00016% | _32_: +322.385, +322.387 | pass |
| alder_seq_L_tt_0p70v_25c | latch_bank | 8 | 4 | 9906.41 to 10149.6 | +0.0001% | _7_ -0.00045% | _1_: +174.458, +174.46 | pass |
| alder_seq_L_tt_0p70v_25c | async_bank | 17 | 8 | 12425.3 to 15049.8 | -0.0001% | _18_ +0.00036% | _26_: -330.763, -330.763 | pass |
| alder_seq_L_ff_0p77v_0c | shift16 | 32 | 6 | 16284.5 to 18929.8 | +0.0001% | _33_ +0.00022% | _32_: +96.968, +96.9713 | pass |
| alder_seq_L_ff_0p77v_0c | latch_bank | 8 | 4 | 5123.47 to 5245.16 | +0.0000% | _4_ +0.00007% | _1_: +105.847, +105.846 | pass |
| alder_seq_L_ff_0p77v_0c | async_bank | 17 | 8 | 6267.43 to 7819.16 | -0.0001% | _29_ +0.00042% | _26_: -147.461, -147.459 | pass |
| alder_seq_L_ss_0p63v_100c | shift16 | 32 | 6 | 340502 to 392756 | +0.0000% | _32_ -0.00029% | _32_: +5577.61, +5577.59 | pass |
| alder_seq_L_ss_0p63v_100c | latch_bank | 8 | 4 | 107058 to 109479 | -0.0001% | _4_ -0.00033% | _1_: +1199.31, +1199.3 | pass |
| alder_seq_L_ss_0p63v_100c | async_bank | 17 | 8 | 140462 to 167163 | -0.0001% | _26_ -0.00027% | _26_: -3983.88, -3983.9 | pass |
| alder_seq_SL_tt_0p60v_25c | shift16 | 32 | 6 | 249427 to 288452 | +0.0002% | _32_ +0.00035% | _32_: +2563.1, +2563.07 | pass |
| alder_seq_SL_tt_0p60v_25c | latch_bank | 8 | 4 | 78459.5 to 80307.4 | -0.0001% | _6_ +0.00030% | _1_: +1381.15, +1381.14 | pass |
| alder_seq_SL_tt_0p60v_25c | async_bank | 17 | 8 | 98375 to 118943 | -0.0001% | _26_ +0.00030% | _26_: -2686.83, -2686.82 | pass |
| alder_seq_SL_ff_0p77v_125c | shift16 | 32 | 6 | 1.06502e+07 to 1.23704e+07 | +0.0000% | _17_ +0.00030% | _32_: +163711, +163712 | pass |
| alder_seq_SL_ff_0p77v_125c | latch_bank | 8 | 4 | 3.3799e+06 to 3.43039e+06 | -0.0001% | _1_ -0.00011% | _1_: +45983.9, +45984.1 | pass |
| alder_seq_SL_ff_0p77v_125c | async_bank | 17 | 8 | 4.33228e+06 to 5.18971e+06 | +0.0000% | _14_ +0.00030% | _26_: -121614, -121614 | pass |
| alder_seq_SL_tt_0p70v_25c | shift16 | 32 | 6 | 321359 to 373147 | +0.0002% | _32_ +0.00028% | _32_: +3499.68, +3499.74 | pass |
| alder_seq_SL_tt_0p70v_25c | latch_bank | 8 | 4 | 101304 to 103773 | -0.0002% | _4_ +0.00037% | _1_: +1778.11, +1778.11 | pass |
| alder_seq_SL_tt_0p70v_25c | async_bank | 17 | 8 | 127138 to 154313 | +0.0001% | _26_ +0.00023% | _26_: -3492.83, -3492.74 | pass |
| alder_seq_SL_ff_0p77v_0c | shift16 | 32 | 6 | 192561 to 224746 | -0.0002% | _34_ -0.00038% | _32_: +1482.9, +1482.94 | pass |
| alder_seq_SL_ff_0p77v_0c | latch_bank | 8 | 4 | 60821 to 62374 | +0.0000% | _4_ +0.00006% | _1_: +1320.57, +1320.57 | pass |
| alder_seq_SL_ff_0p77v_0c | async_bank | 17 | 8 | 74098.5 to 92031.5 | +0.0001% | _26_ +0.00044% | _26_: -1985.94, -1985.95 | pass |
| alder_seq_SL_ss_0p63v_100c | shift16 | 32 | 6 | 2.18378e+06 to 2.51876e+06 | -0.0002% | _34_ -0.00034% | _32_: +35810.6, +35810.7 | pass |
| alder_seq_SL_ss_0p63v_100c | latch_bank | 8 | 4 | 687921 to 701375 | +0.0000% | _2_ +0.00006% | _1_: +7793.6, +7793.57 | pass |
| alder_seq_SL_ss_0p63v_100c | async_bank | 17 | 8 | 898444 to 1.06822e+06 | +0.0001% | _28_ -0.00042% | _26_: -25454.7, -25454.1 | pass |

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
| alder_seq_R_ff_0p77v_0c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_0c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_ff_0p77v_0c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |
| alder_seq_R_ss_0p63v_100c | shift16 | DFFHQNx2_ASAP7_75t_R, INVx1_ASAP7_75t_R |
| alder_seq_R_ss_0p63v_100c | latch_bank | DHLx1_ASAP7_75t_R, DLLx1_ASAP7_75t_R |
| alder_seq_R_ss_0p63v_100c | async_bank | BUFx2_ASAP7_75t_R, DFFASRHQNx1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R |
| alder_seq_L_tt_0p60v_25c | shift16 | DFFHQNx2_ASAP7_75t_L, INVx1_ASAP7_75t_L |
| alder_seq_L_tt_0p60v_25c | latch_bank | DHLx1_ASAP7_75t_L, DLLx1_ASAP7_75t_L |
| alder_seq_L_tt_0p60v_25c | async_bank | BUFx2_ASAP7_75t_L, DFFASRHQNx1_ASAP7_75t_L, INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L |
| alder_seq_L_ff_0p77v_125c | shift16 | DFFHQNx2_ASAP7_75t_L, INVx1_ASAP7_75t_L |
| alder_seq_L_ff_0p77v_125c | latch_bank | DHLx1_ASAP7_75t_L, DLLx1_ASAP7_75t_L |
| alder_seq_L_ff_0p77v_125c | async_bank | BUFx2_ASAP7_75t_L, DFFASRHQNx1_ASAP7_75t_L, INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L |
| alder_seq_L_tt_0p70v_25c | shift16 | DFFHQNx2_ASAP7_75t_L, INVx1_ASAP7_75t_L |
| alder_seq_L_tt_0p70v_25c | latch_bank | DHLx1_ASAP7_75t_L, DLLx1_ASAP7_75t_L |
| alder_seq_L_tt_0p70v_25c | async_bank | BUFx2_ASAP7_75t_L, DFFASRHQNx1_ASAP7_75t_L, INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L |
| alder_seq_L_ff_0p77v_0c | shift16 | DFFHQNx2_ASAP7_75t_L, INVx1_ASAP7_75t_L |
| alder_seq_L_ff_0p77v_0c | latch_bank | DHLx1_ASAP7_75t_L, DLLx1_ASAP7_75t_L |
| alder_seq_L_ff_0p77v_0c | async_bank | BUFx2_ASAP7_75t_L, DFFASRHQNx1_ASAP7_75t_L, INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L |
| alder_seq_L_ss_0p63v_100c | shift16 | DFFHQNx2_ASAP7_75t_L, INVx1_ASAP7_75t_L |
| alder_seq_L_ss_0p63v_100c | latch_bank | DHLx1_ASAP7_75t_L, DLLx1_ASAP7_75t_L |
| alder_seq_L_ss_0p63v_100c | async_bank | BUFx2_ASAP7_75t_L, DFFASRHQNx1_ASAP7_75t_L, INVx1_ASAP7_75t_L, NAND2xp5_ASAP7_75t_L |
| alder_seq_SL_tt_0p60v_25c | shift16 | DFFHQNx2_ASAP7_75t_SL, INVx1_ASAP7_75t_SL |
| alder_seq_SL_tt_0p60v_25c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_tt_0p60v_25c | async_bank | BUFx2_ASAP7_75t_SL, DFFASRHQNx1_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_125c | shift16 | DFFHQNx2_ASAP7_75t_SL, INVx1_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_125c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_125c | async_bank | BUFx2_ASAP7_75t_SL, DFFASRHQNx1_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL |
| alder_seq_SL_tt_0p70v_25c | shift16 | DFFHQNx2_ASAP7_75t_SL, INVx1_ASAP7_75t_SL |
| alder_seq_SL_tt_0p70v_25c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_tt_0p70v_25c | async_bank | BUFx2_ASAP7_75t_SL, DFFASRHQNx1_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_0c | shift16 | DFFHQNx2_ASAP7_75t_SL, INVx1_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_0c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_0c | async_bank | BUFx2_ASAP7_75t_SL, DFFASRHQNx1_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL |
| alder_seq_SL_ss_0p63v_100c | shift16 | DFFHQNx2_ASAP7_75t_SL, INVx1_ASAP7_75t_SL |
| alder_seq_SL_ss_0p63v_100c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_ss_0p63v_100c | async_bank | BUFx2_ASAP7_75t_SL, DFFASRHQNx1_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL |

## Failures

None.
