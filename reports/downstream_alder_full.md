# Downstream: Yosys mapping and OpenSTA report_power

Written by `make signoff-full` at commit 015d6f3. Each design is mapped by `synth/map.tcl` onto one merged library of ours, and `sta/power.tcl` fixes every pin that a `when` string names with `set_power_activity`. We compare OpenSTA's leakage with the sum of our measured states: the total within 5%, each instance within 0.1%, and the move of the total when one stored bit is flipped within 0.1% of the move of our states. `build/reports/downstream_alder_full.json` holds every pattern and instance.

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
| alder_seq_R_ff_0p77v_0c | shift16 | 32 | 6 | 2504.36 to 2835.2 | -0.0002% | _34_ -0.00034% | _32_: -5.89953, -5.89883 | pass |
| alder_seq_R_ff_0p77v_0c | latch_bank | 8 | 4 | 769.177 to 777.828 | +0.0001% | _3_ +0.00049% | _1_: +7.51304, +7.51288 | pass |
| alder_seq_R_ff_0p77v_0c | async_bank | 17 | 8 | 1013.01 to 1219.85 | -0.0001% | _26_ +0.00035% | _26_: -6.84009, -6.84009 | pass |
| alder_seq_R_ss_0p63v_100c | shift16 | 32 | 6 | 50425 to 58241.5 | -0.0001% | _32_ -0.00024% | _32_: +902.987, +902.979 | pass |
| alder_seq_R_ss_0p63v_100c | latch_bank | 8 | 4 | 15854.8 to 16220.3 | -0.0001% | _4_ -0.00028% | _1_: +151.439, +151.44 | pass |
| alder_seq_R_ss_0p63v_100c | async_bank | 17 | 8 | 21063.2 to 25026.1 | +0.0001% | _19_ +0.00033% | _26_: -598.149, -598.142 | pass |
| alder_seq_L_tt_0p60v_25c | shift16 | 32 | 6 | 24221.3 to 28001 | -0.0001% | _34_ -0.00037% | _32_: +236.415, +236.412 | pass |
| alder_seq_L_tt_0p60v_25c | latch_bank | 8 | 4 | 7613.31 to 7794.87 | -0.0000% | _2_ -0.00035% | _1_: +134.984, +134.983 | pass |
| alder_seq_L_tt_0p60v_25c | async_bank | 17 | 8 | 9540.16 to 11521.4 | -0.0002% | _28_ -0.00042% | _26_: -254.553, -254.558 | pass |
| alder_seq_L_ff_0p77v_125c | shift16 | 32 | 6 | 1.91169e+06 to 2.2198e+06 | +0.0002% | _33_ -0.00036% | _32_: +29290.4, +29290.5 | pass |
| alder_seq_L_ff_0p77v_125c | latch_bank | 8 | 4 | 603647 to 616980 | +0.0000% | _7_ -0.00007% | _1_: +7857.28, +7857.3 | pass |
| alder_seq_L_ff_0p77v_125c | async_bank | 17 | 8 | 781531 to 937818 | -0.0001% | _18_ +0.00033% | _26_: -21844.8, -21845.1 | pass |
| alder_seq_L_tt_0p70v_25c | shift16 | 32 | 6 | 31462.7 to 36512.3 | +0.0001% | _33_ +0.00022% | _32_: +321.39, +321.386 | pass |
| alder_seq_L_tt_0p70v_25c | latch_bank | 8 | 4 | 9903.97 to 10147.5 | +0.0001% | _0_ -0.00042% | _1_: +174.471, +174.47 | pass |
| alder_seq_L_tt_0p70v_25c | async_bank | 17 | 8 | 12424.4 to 15050.6 | +0.0001% | _26_ -0.00027% | _26_: -330.265, -330.264 | pass |
| alder_seq_L_ff_0p77v_0c | shift16 | 32 | 6 | 16271 to 18920.2 | -0.0000% | _17_ -0.00030% | _32_: +95.552, +95.552 | pass |
| alder_seq_L_ff_0p77v_0c | latch_bank | 8 | 4 | 5118.58 to 5241.51 | +0.0000% | _1_ +0.00007% | _1_: +106.704, +106.704 | pass |
| alder_seq_L_ff_0p77v_0c | async_bank | 17 | 8 | 6263.23 to 7815.85 | +0.0001% | _14_ -0.00030% | _26_: -147.429, -147.428 | pass |
| alder_seq_L_ss_0p63v_100c | shift16 | 32 | 6 | 340499 to 392750 | +0.0002% | _35_ +0.00030% | _32_: +5578.2, +5578.22 | pass |
| alder_seq_L_ss_0p63v_100c | latch_bank | 8 | 4 | 107055 to 109476 | +0.0000% | _7_ -0.00035% | _1_: +1199.47, +1199.5 | pass |
| alder_seq_L_ss_0p63v_100c | async_bank | 17 | 8 | 140461 to 167164 | +0.0001% | _26_ +0.00022% | _26_: -3983.3, -3983.26 | pass |
| alder_seq_SL_tt_0p60v_25c | shift16 | 32 | 6 | 249424 to 288451 | +0.0002% | _34_ +0.00033% | _32_: +2563.14, +2563.1 | pass |
| alder_seq_SL_tt_0p60v_25c | latch_bank | 8 | 4 | 78458.1 to 80304.4 | -0.0001% | _2_ -0.00034% | _1_: +1381.35, +1381.36 | pass |
| alder_seq_SL_tt_0p60v_25c | async_bank | 17 | 8 | 98372.8 to 118943 | -0.0001% | _28_ -0.00040% | _26_: -2686.31, -2686.31 | pass |
| alder_seq_SL_ff_0p77v_125c | shift16 | 32 | 6 | 1.06502e+07 to 1.23704e+07 | +0.0001% | _17_ +0.00030% | _32_: +163711, +163711 | pass |
| alder_seq_SL_ff_0p77v_125c | latch_bank | 8 | 4 | 3.37989e+06 to 3.43039e+06 | +0.0000% | _5_ +0.00010% | _1_: +45983.9, +45984.1 | pass |
| alder_seq_SL_ff_0p77v_125c | async_bank | 17 | 8 | 4.33227e+06 to 5.1897e+06 | +0.0000% | _14_ +0.00030% | _26_: -121615, -121614 | pass |
| alder_seq_SL_tt_0p70v_25c | shift16 | 32 | 6 | 321359 to 373152 | +0.0002% | _32_ +0.00027% | _32_: +3499.31, +3499.37 | pass |
| alder_seq_SL_tt_0p70v_25c | latch_bank | 8 | 4 | 101300 to 103772 | -0.0002% | _1_ -0.00030% | _1_: +1777.86, +1777.91 | pass |
| alder_seq_SL_tt_0p70v_25c | async_bank | 17 | 8 | 127138 to 154311 | -0.0001% | _18_ -0.00029% | _26_: -3492.63, -3492.63 | pass |
| alder_seq_SL_ff_0p77v_0c | shift16 | 0 | 0 | none | none | none | none | fail |
| alder_seq_SL_ff_0p77v_0c | latch_bank | 8 | 4 | 60818.2 to 62372.6 | -0.0000% | _4_ +0.00006% | _1_: +1320.33, +1320.33 | pass |
| alder_seq_SL_ff_0p77v_0c | async_bank | 0 | 0 | none | none | none | none | fail |
| alder_seq_SL_ss_0p63v_100c | shift16 | 32 | 6 | 2.18378e+06 to 2.51876e+06 | +0.0001% | _33_ +0.00025% | _32_: +35810.6, +35810.9 | pass |
| alder_seq_SL_ss_0p63v_100c | latch_bank | 8 | 4 | 687921 to 701375 | -0.0000% | _7_ +0.00006% | _1_: +7793.54, +7793.52 | pass |
| alder_seq_SL_ss_0p63v_100c | async_bank | 17 | 8 | 898444 to 1.06822e+06 | +0.0001% | _28_ +0.00046% | _26_: -25454.4, -25454 | pass |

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
| alder_seq_SL_ff_0p77v_0c | shift16 |  |
| alder_seq_SL_ff_0p77v_0c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_ff_0p77v_0c | async_bank |  |
| alder_seq_SL_ss_0p63v_100c | shift16 | DFFHQNx2_ASAP7_75t_SL, INVx1_ASAP7_75t_SL |
| alder_seq_SL_ss_0p63v_100c | latch_bank | DHLx1_ASAP7_75t_SL, DLLx1_ASAP7_75t_SL |
| alder_seq_SL_ss_0p63v_100c | async_bank | BUFx2_ASAP7_75t_SL, DFFASRHQNx1_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL |

## Failures

- alder_seq_SL_ff_0p77v_0c/shift16 (listed in signoff/pending: abc: BUFx2_SL is left out at this corner (runaway initial solution), so only INVx1 and NAND2xp5 remain):
  - yosys exit 1 in build/full/runs/downstream/alder_seq_SL_ff_0p77v_0c/shift16: Library with only 2 cell classes cannot be used. | ** cmd error: aborting 'source /tmp/yosys-abc-KRl6jV/abc.script' | ERROR: ABC script did not complete successfully
- alder_seq_SL_ff_0p77v_0c/async_bank (listed in signoff/pending: abc: BUFx2_SL is left out at this corner (runaway initial solution), so only INVx1 and NAND2xp5 remain):
  - yosys exit 1 in build/full/runs/downstream/alder_seq_SL_ff_0p77v_0c/async_bank: Library with only 2 cell classes cannot be used. | ** cmd error: aborting 'source /tmp/yosys-abc-PG1qc1/abc.script' | ERROR: ABC script did not complete successfully
