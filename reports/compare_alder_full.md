# Leakage against the kit's tables

Written by `make signoff-full` at commit 31783a8. Each measured state is matched with the kit's VDD `leakage_power` group whose `when` names the same minterm, parsed and matched by pin name without regard to case, and the error is ours over kit minus one. The gate is the median of the error's magnitude per flavour at tt_0p70v_25c, over at least 20 measured states, within 40%. The medians at the other shipped corners are reported figures.

The input power is V times I of the input sources held high, measured in the same runs and not added to our Liberty value. The column with input power takes ours plus it over kit.

`build/full/reports/compare_alder_full.csv` holds every state and `build/full/reports/plots/compare_*.png` the histograms. Neither is committed.

## Flavours

| flavour | corner | states | median abs error | with input power | median input power (pW) | result |
|---|---|---|---|---|---|---|
| R | tt_0p70v_25c | 92 | 27.2% | 26.7% | 1.94 | pass: median magnitude 27.22% within 40% |
| L | tt_0p70v_25c | 92 | 32.8% | 32.7% | 2.7 | pass: median magnitude 32.78% within 40% |
| SL | tt_0p70v_25c | 92 | 32.2% | 32.2% | 3.64 | pass: median magnitude 32.21% within 40% |
| R | ff_0p77v_0c | 92 | 21.3% | 20.0% | 2.63 | reported |
| L | ff_0p77v_0c | 92 | 35.6% | 35.4% | 3.64 | reported |
| SL | ff_0p77v_0c | 92 | 36.6% | 36.6% | 4.89 | reported |
| R | ss_0p63v_100c | 92 | 23.9% | 23.9% | 1.95 | reported |
| L | ss_0p63v_100c | 92 | 24.9% | 24.9% | 2.74 | reported |
| SL | ss_0p63v_100c | 92 | 24.6% | 24.6% | 3.7 | reported |

## Cells

| cell | corner | states compared | median error | 90th percentile of abs error | spread ours/kit | worst state | worst error |
|---|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | tt_0p70v_25c | 8 | -27.5% | 31.8% | 1.123 | CLK=1 D=1 QN=1 | -31.8% |
| DHLx1_ASAP7_75t_R | tt_0p70v_25c | 6 | -27.8% | 29.1% | 1.064 | CLK=0 D=1 Q=1 | -29.1% |
| DLLx1_ASAP7_75t_R | tt_0p70v_25c | 6 | -28.0% | 29.5% | 1.065 | CLK=1 D=1 Q=1 | -29.5% |
| ICGx3_ASAP7_75t_R | tt_0p70v_25c | 12 | -27.1% | 28.0% | 1.059 | CLK=1 ENA=0 SE=0 GCLK=1 | -29.3% |
| SDFHx1_ASAP7_75t_R | tt_0p70v_25c | 32 | -27.3% | 31.1% | 1.119 | CLK=1 SE=0 D=1 SI=1 QN=1 | -31.9% |
| DFFASRHQNx1_ASAP7_75t_R | tt_0p70v_25c | 20 | -27.1% | 28.8% | 1.123 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | -30.8% |
| INVx1_ASAP7_75t_R | tt_0p70v_25c | 2 | -28.4% | 33.6% | 1.156 | A=0 | -33.6% |
| BUFx2_ASAP7_75t_R | tt_0p70v_25c | 2 | -27.7% | 31.2% | 1.101 | A=1 | -31.2% |
| NAND2xp5_ASAP7_75t_R | tt_0p70v_25c | 4 | -29.6% | 35.6% | 1.249 | A=1 B=0 | -35.6% |
| DFFHQNx2_ASAP7_75t_L | tt_0p70v_25c | 8 | -32.7% | 39.5% | 1.229 | CLK=1 D=1 QN=1 | -39.5% |
| DHLx1_ASAP7_75t_L | tt_0p70v_25c | 6 | -32.8% | 34.9% | 1.075 | CLK=0 D=1 Q=1 | -34.9% |
| DLLx1_ASAP7_75t_L | tt_0p70v_25c | 6 | -32.8% | 35.0% | 1.075 | CLK=1 D=1 Q=1 | -35.0% |
| ICGx3_ASAP7_75t_L | tt_0p70v_25c | 12 | -31.3% | 33.4% | 1.113 | CLK=1 ENA=0 SE=0 GCLK=1 | -34.8% |
| SDFHx1_ASAP7_75t_L | tt_0p70v_25c | 32 | -32.0% | 37.9% | 1.208 | CLK=1 SE=0 D=1 SI=1 QN=1 | -38.9% |
| DFFASRHQNx1_ASAP7_75t_L | tt_0p70v_25c | 20 | -33.0% | 36.3% | 1.189 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -36.8% |
| INVx1_ASAP7_75t_L | tt_0p70v_25c | 2 | -32.5% | 44.0% | 1.410 | A=0 | -44.0% |
| BUFx2_ASAP7_75t_L | tt_0p70v_25c | 2 | -32.7% | 38.6% | 1.191 | A=1 | -38.6% |
| NAND2xp5_ASAP7_75t_L | tt_0p70v_25c | 4 | -41.8% | 44.2% | 1.413 | A=1 B=0 | -44.2% |
| DFFHQNx2_ASAP7_75t_SL | tt_0p70v_25c | 8 | -32.2% | 39.1% | 1.229 | CLK=1 D=1 QN=1 | -39.1% |
| DHLx1_ASAP7_75t_SL | tt_0p70v_25c | 6 | -32.3% | 34.4% | 1.071 | CLK=0 D=1 Q=1 | -34.4% |
| DLLx1_ASAP7_75t_SL | tt_0p70v_25c | 6 | -32.3% | 34.4% | 1.071 | CLK=1 D=1 Q=1 | -34.4% |
| ICGx3_ASAP7_75t_SL | tt_0p70v_25c | 12 | -30.8% | 32.9% | 1.112 | CLK=1 ENA=0 SE=0 GCLK=1 | -34.3% |
| SDFHx1_ASAP7_75t_SL | tt_0p70v_25c | 32 | -31.5% | 37.6% | 1.208 | CLK=1 SE=0 D=1 SI=1 QN=1 | -38.5% |
| DFFASRHQNx1_ASAP7_75t_SL | tt_0p70v_25c | 20 | -32.4% | 35.7% | 1.190 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -36.5% |
| INVx1_ASAP7_75t_SL | tt_0p70v_25c | 2 | -32.2% | 43.9% | 1.419 | A=0 | -43.9% |
| BUFx2_ASAP7_75t_SL | tt_0p70v_25c | 2 | -32.2% | 38.1% | 1.190 | A=1 | -38.1% |
| NAND2xp5_ASAP7_75t_SL | tt_0p70v_25c | 4 | -42.6% | 43.9% | 1.420 | A=1 B=0 | -43.9% |
| DFFHQNx2_ASAP7_75t_R | ff_0p77v_0c | 8 | -20.8% | 22.9% | 1.062 | CLK=1 D=1 QN=0 | -22.9% |
| DHLx1_ASAP7_75t_R | ff_0p77v_0c | 6 | -21.3% | 22.5% | 1.062 | CLK=1 D=1 Q=1 | -22.5% |
| DLLx1_ASAP7_75t_R | ff_0p77v_0c | 6 | -21.5% | 23.1% | 1.060 | CLK=1 D=1 Q=0 | -23.1% |
| ICGx3_ASAP7_75t_R | ff_0p77v_0c | 12 | -21.7% | 24.7% | 1.102 | CLK=1 ENA=1 SE=1 GCLK=0 | -25.1% |
| SDFHx1_ASAP7_75t_R | ff_0p77v_0c | 32 | -21.6% | 23.6% | 1.098 | CLK=1 SE=1 D=1 SI=1 QN=0 | -25.5% |
| DFFASRHQNx1_ASAP7_75t_R | ff_0p77v_0c | 20 | -20.5% | 23.0% | 1.084 | CLK=1 D=1 RESETN=1 SETN=1 QN=0 | -23.7% |
| INVx1_ASAP7_75t_R | ff_0p77v_0c | 2 | -26.1% | 33.3% | 1.217 | A=1 | -33.3% |
| BUFx2_ASAP7_75t_R | ff_0p77v_0c | 2 | -21.5% | 22.3% | 1.022 | A=0 | -22.3% |
| NAND2xp5_ASAP7_75t_R | ff_0p77v_0c | 4 | -24.0% | 39.3% | 1.521 | A=1 B=1 | -39.3% |
| DFFHQNx2_ASAP7_75t_L | ff_0p77v_0c | 8 | -35.9% | 40.8% | 1.181 | CLK=1 D=1 QN=1 | -40.8% |
| DHLx1_ASAP7_75t_L | ff_0p77v_0c | 6 | -36.2% | 37.8% | 1.076 | CLK=0 D=1 Q=1 | -37.8% |
| DLLx1_ASAP7_75t_L | ff_0p77v_0c | 6 | -36.3% | 38.0% | 1.076 | CLK=1 D=1 Q=1 | -38.0% |
| ICGx3_ASAP7_75t_L | ff_0p77v_0c | 12 | -34.9% | 36.5% | 1.092 | CLK=1 ENA=0 SE=0 GCLK=1 | -37.7% |
| SDFHx1_ASAP7_75t_L | ff_0p77v_0c | 32 | -35.6% | 39.7% | 1.167 | CLK=1 SE=0 D=1 SI=1 QN=1 | -40.5% |
| DFFASRHQNx1_ASAP7_75t_L | ff_0p77v_0c | 20 | -35.6% | 38.5% | 1.164 | CLK=1 D=1 RESETN=1 SETN=1 QN=1 | -38.9% |
| INVx1_ASAP7_75t_L | ff_0p77v_0c | 2 | -34.8% | 43.3% | 1.300 | A=0 | -43.3% |
| BUFx2_ASAP7_75t_L | ff_0p77v_0c | 2 | -35.8% | 40.2% | 1.149 | A=1 | -40.2% |
| NAND2xp5_ASAP7_75t_L | ff_0p77v_0c | 4 | -38.7% | 43.8% | 1.303 | A=1 B=0 | -43.8% |
| DFFHQNx2_ASAP7_75t_SL | ff_0p77v_0c | 8 | -36.5% | 42.0% | 1.206 | CLK=1 D=1 QN=1 | -42.0% |
| DHLx1_ASAP7_75t_SL | ff_0p77v_0c | 6 | -36.6% | 38.5% | 1.072 | CLK=0 D=1 Q=1 | -38.5% |
| DLLx1_ASAP7_75t_SL | ff_0p77v_0c | 6 | -36.6% | 38.5% | 1.072 | CLK=1 D=1 Q=1 | -38.5% |
| ICGx3_ASAP7_75t_SL | ff_0p77v_0c | 12 | -35.2% | 37.2% | 1.105 | CLK=1 ENA=0 SE=0 GCLK=1 | -38.3% |
| SDFHx1_ASAP7_75t_SL | ff_0p77v_0c | 32 | -35.9% | 40.7% | 1.187 | CLK=1 SE=0 D=1 SI=1 QN=1 | -41.5% |
| DFFASRHQNx1_ASAP7_75t_SL | ff_0p77v_0c | 20 | -36.6% | 39.5% | 1.178 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -39.9% |
| INVx1_ASAP7_75t_SL | ff_0p77v_0c | 2 | -35.2% | 45.3% | 1.368 | A=0 | -45.3% |
| BUFx2_ASAP7_75t_SL | ff_0p77v_0c | 2 | -36.3% | 41.3% | 1.170 | A=1 | -41.3% |
| NAND2xp5_ASAP7_75t_SL | ff_0p77v_0c | 4 | -43.3% | 45.3% | 1.368 | A=1 B=0 | -45.3% |
| DFFHQNx2_ASAP7_75t_R | ss_0p63v_100c | 8 | -24.1% | 32.0% | 1.195 | CLK=1 D=1 QN=1 | -32.0% |
| DHLx1_ASAP7_75t_R | ss_0p63v_100c | 6 | -24.0% | 25.8% | 1.051 | CLK=0 D=1 Q=1 | -25.8% |
| DLLx1_ASAP7_75t_R | ss_0p63v_100c | 6 | -24.0% | 25.8% | 1.052 | CLK=1 D=1 Q=1 | -25.8% |
| ICGx3_ASAP7_75t_R | ss_0p63v_100c | 12 | -22.8% | 24.6% | 1.084 | CLK=1 ENA=0 SE=0 GCLK=1 | -26.0% |
| SDFHx1_ASAP7_75t_R | ss_0p63v_100c | 32 | -23.4% | 30.1% | 1.175 | CLK=1 SE=0 D=1 SI=1 QN=1 | -31.0% |
| DFFASRHQNx1_ASAP7_75t_R | ss_0p63v_100c | 20 | -24.2% | 27.5% | 1.143 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -28.6% |
| INVx1_ASAP7_75t_R | ss_0p63v_100c | 2 | -28.5% | 40.8% | 1.416 | A=0 | -40.8% |
| BUFx2_ASAP7_75t_R | ss_0p63v_100c | 2 | -25.0% | 30.6% | 1.161 | A=1 | -30.6% |
| NAND2xp5_ASAP7_75t_R | ss_0p63v_100c | 4 | -39.3% | 41.0% | 1.420 | A=1 B=0 | -41.0% |
| DFFHQNx2_ASAP7_75t_L | ss_0p63v_100c | 8 | -25.0% | 32.9% | 1.205 | CLK=1 D=1 QN=1 | -32.9% |
| DHLx1_ASAP7_75t_L | ss_0p63v_100c | 6 | -25.0% | 26.9% | 1.055 | CLK=0 D=1 Q=1 | -26.9% |
| DLLx1_ASAP7_75t_L | ss_0p63v_100c | 6 | -25.0% | 26.9% | 1.055 | CLK=1 D=1 Q=1 | -26.9% |
| ICGx3_ASAP7_75t_L | ss_0p63v_100c | 12 | -23.7% | 25.6% | 1.092 | CLK=1 ENA=0 SE=0 GCLK=1 | -27.1% |
| SDFHx1_ASAP7_75t_L | ss_0p63v_100c | 32 | -24.3% | 31.2% | 1.186 | CLK=0 SE=0 D=0 SI=1 QN=1 | -32.1% |
| DFFASRHQNx1_ASAP7_75t_L | ss_0p63v_100c | 20 | -25.2% | 28.5% | 1.156 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -29.7% |
| INVx1_ASAP7_75t_L | ss_0p63v_100c | 2 | -28.4% | 40.7% | 1.418 | A=0 | -40.7% |
| BUFx2_ASAP7_75t_L | ss_0p63v_100c | 2 | -25.8% | 31.6% | 1.171 | A=1 | -31.6% |
| NAND2xp5_ASAP7_75t_L | ss_0p63v_100c | 4 | -39.9% | 40.8% | 1.418 | A=1 B=0 | -40.8% |
| DFFHQNx2_ASAP7_75t_SL | ss_0p63v_100c | 8 | -24.7% | 32.4% | 1.200 | CLK=1 D=1 QN=1 | -32.4% |
| DHLx1_ASAP7_75t_SL | ss_0p63v_100c | 6 | -24.8% | 26.5% | 1.052 | CLK=0 D=1 Q=1 | -26.5% |
| DLLx1_ASAP7_75t_SL | ss_0p63v_100c | 6 | -24.8% | 26.5% | 1.052 | CLK=1 D=1 Q=1 | -26.5% |
| ICGx3_ASAP7_75t_SL | ss_0p63v_100c | 12 | -23.5% | 25.3% | 1.090 | CLK=1 ENA=0 SE=0 GCLK=1 | -26.8% |
| SDFHx1_ASAP7_75t_SL | ss_0p63v_100c | 32 | -24.0% | 30.8% | 1.183 | CLK=0 SE=0 D=0 SI=1 QN=1 | -31.6% |
| DFFASRHQNx1_ASAP7_75t_SL | ss_0p63v_100c | 20 | -24.9% | 28.2% | 1.154 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -29.3% |
| INVx1_ASAP7_75t_SL | ss_0p63v_100c | 2 | -27.8% | 40.0% | 1.407 | A=0 | -40.0% |
| BUFx2_ASAP7_75t_SL | ss_0p63v_100c | 2 | -25.4% | 31.1% | 1.167 | A=1 | -31.1% |
| NAND2xp5_ASAP7_75t_SL | ss_0p63v_100c | 4 | -39.2% | 39.9% | 1.406 | A=1 B=0 | -39.9% |

## Not compared

- tt_0p60v_25c: the kit ships no library at this corner.
- ff_0p77v_125c: the kit ships no library at this corner.

## Kit files

| corner | file | cells |
|---|---|---|
| tt_0p70v_25c | asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 6 |
| tt_0p70v_25c | asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 2 |
| tt_0p70v_25c | asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 1 |
| tt_0p70v_25c | asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 6 |
| tt_0p70v_25c | asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz | 2 |
| tt_0p70v_25c | asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz | 1 |
| tt_0p70v_25c | asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 6 |
| tt_0p70v_25c | asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz | 2 |
| tt_0p70v_25c | asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz | 1 |
| ff_0p77v_0c | asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib | 6 |
| ff_0p77v_0c | asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz | 2 |
| ff_0p77v_0c | asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz | 1 |
| ff_0p77v_0c | asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib | 6 |
| ff_0p77v_0c | asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz | 2 |
| ff_0p77v_0c | asap7sc7p5t_SIMPLE_LVT_FF_nldm_211120.lib.gz | 1 |
| ff_0p77v_0c | asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib | 6 |
| ff_0p77v_0c | asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz | 2 |
| ff_0p77v_0c | asap7sc7p5t_SIMPLE_SLVT_FF_nldm_211120.lib.gz | 1 |
| ss_0p63v_100c | asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib | 6 |
| ss_0p63v_100c | asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz | 2 |
| ss_0p63v_100c | asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz | 1 |
| ss_0p63v_100c | asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib | 6 |
| ss_0p63v_100c | asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz | 2 |
| ss_0p63v_100c | asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz | 1 |
| ss_0p63v_100c | asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib | 6 |
| ss_0p63v_100c | asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz | 2 |
| ss_0p63v_100c | asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz | 1 |
