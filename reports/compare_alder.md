# Leakage against the kit's tables

Written by `make all` at commit 0ada912. Each measured state is matched with the kit's VDD `leakage_power` group whose `when` names the same minterm, parsed and matched by pin name without regard to case, and the error is ours over kit minus one. The gate is the median of the error's magnitude per flavour at tt_0p70v_25c, over at least 20 measured states, within 40%. The medians at the other shipped corners are reported figures.

The input power is V times I of the input sources held high, measured in the same runs and not added to our Liberty value. The column with input power takes ours plus it over kit.

`build/reports/compare_alder.csv` holds every state and `build/reports/plots/compare_*.png` the histograms. Neither is committed.

## Flavours

| flavour | corner | states | median abs error | with input power | median input power (pW) | result |
|---|---|---|---|---|---|---|
| R | tt_0p70v_25c | 92 | 27.2% | 26.7% | 1.94 | pass: median magnitude 27.22% within 40% |
| L | tt_0p70v_25c | 32 | 31.6% | 31.4% | 3.55 | pass: median magnitude 31.59% within 40% |
| SL | tt_0p70v_25c | 32 | 31.1% | 31.0% | 4.8 | pass: median magnitude 31.05% within 40% |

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
| DFFASRHQNx1_ASAP7_75t_L | tt_0p70v_25c | 20 | -33.0% | 36.3% | 1.189 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -36.8% |
| ICGx3_ASAP7_75t_L | tt_0p70v_25c | 12 | -31.3% | 33.4% | 1.113 | CLK=1 ENA=0 SE=0 GCLK=1 | -34.8% |
| DFFASRHQNx1_ASAP7_75t_SL | tt_0p70v_25c | 20 | -32.4% | 35.7% | 1.190 | CLK=0 D=0 RESETN=0 SETN=0 QN=0 | -36.5% |
| ICGx3_ASAP7_75t_SL | tt_0p70v_25c | 12 | -30.8% | 32.9% | 1.112 | CLK=1 ENA=0 SE=0 GCLK=1 | -34.3% |

## Not compared

- ff_0p77v_125c: the kit ships no library at this corner.

## Kit files

| corner | file | cells |
|---|---|---|
| tt_0p70v_25c | asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 6 |
| tt_0p70v_25c | asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 2 |
| tt_0p70v_25c | asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 1 |
| tt_0p70v_25c | asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 2 |
| tt_0p70v_25c | asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 2 |
