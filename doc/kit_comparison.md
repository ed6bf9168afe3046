# Leakage against the kit's tables

## Design

At the three corners that the kit ships (tt_0p70v_25c, ff_0p77v_0c and ss_0p63v_100c) we run the same method as at the new corners and compare every measured state with the kit's own Liberty.

- Each state is matched with the kit's VDD `leakage_power` group whose `when` names the same minterm. Both sides are parsed into pin levels and compared by pin name without regard to case, so the kit's `(CLK * !D * QN)` matches our `CLK=1 D=0 QN=1` and RESETN matches RESETn. Our minterm holds the outputs too, since the kit names Y in the groups of INVx1, BUFx2 and NAND2xp5.
- The error is ours over kit minus one.
- The gate is the specification's: the median of the error's magnitude per flavour at tt_0p70v_25c, over at least 20 measured states, is within 40%. The median counts every state that passed its acceptance `.op`, also those of a cell left out of the library for another state.
- The medians at ff_0p77v_0c and ss_0p63v_100c are reported figures, not a gate.

`python -m alder lib` evaluates the gate before it writes anything. A flavour that misses is written at no corner, any merged library of it from an earlier run is removed, and the step fails with the flavour's median. The gate never stands on `signoff/pending`.

## Normal operation

`make` runs `alder compare` on the CI sample after `lib`, and `make signoff-full` runs it on the full library. The kit files are found under `$FLOW_HOME/platforms/asap7/lib/NLDM`: SEQ for the sequential kinds, INVBUF for INVx1 and BUFx2, SIMPLE for NAND2xp5. A file's operating conditions decide whether a corner is shipped, so tt_0p60v_25c and ff_0p77v_125c are named in the output as not compared.

| output | contents |
|---|---|
| `reports/compare_<config>.md` | per flavour and corner: states, median magnitude with and without input power, verdict. Per cell and corner: states compared, median error, 90th percentile of the magnitude, spread, worst state. Every state or kit group without a partner, by name |
| `build/reports/compare_<config>.csv` | one row a state: our value, input power, the kit's `when` and value, both errors |
| `build/reports/plots/compare_<flavour>_<corner>.png` | histogram of the state errors with the ±40% bounds |

The spread is the largest ratio of ours over kit within a cell over the least. It shows how far the states of one cell move against each other, which is what our method controls, apart from any offset common to every state.

The parsed kit tables are kept in `build/kit/`, one JSON file per kit file, named by the SHA-256 of the file's bytes, so a changed kit file is parsed again.

## Input power

The input sources of a state deliver gate current into the cell. We measure each source's current over the last window and take V times I summed over the pins, where a pin held low adds nothing. It is not added to our Liberty value, which stays the VDD current, and the report gives the medians with it and without it. The acceptance `.op` prints the same currents, and `tests/test_leakage.py` checks the transient against the `.op` within 5% and against V times I taken by hand from the logged currents.

## Figures

The figures first came from `.ci/run` on a clean clone of commit c5ba966 and from `make signoff-full` at the same commit. The committed `reports/compare_alder.md` is now that of the second CI run of 0ada912, and `reports/compare_alder_full.md` that of `make signoff-full` at 31783a8, which ran every leakage session afresh, all under the `edges` hold of `doc/method.md`, section Hold scheme. Every median and every figure of the list below reads the same in those runs as at c5ba966, to the digits given. A state counts when it passed its acceptance `.op`. Since that commit the decks read the supply current with ground on the VDD rail (`doc/method.md`, section Supply current).

| run | flavour | tt_0p70v_25c (gate) | ff_0p77v_0c | ss_0p63v_100c |
|---|---|---|---|---|
| CI sample | R | 27.2%, 92 states | not run | not run |
| CI sample | L | 31.6%, 32 states | not run | not run |
| CI sample | SL | 31.1%, 32 states | not run | not run |
| full library | R | 27.2%, 92 states | 21.3%, 92 states | 23.9%, 92 states |
| full library | L | 32.8%, 92 states | 35.6%, 92 states | 24.9%, 92 states |
| full library | SL | 32.2%, 92 states | 36.6%, 92 states | 24.6%, 92 states |

- Every one of the 828 states that the full run compared reads below the kit, from 7.6% to 45.3% below.
- Within a sequential cell the states move together: the spread of ours over kit is at most 1.23, in DFFHQNx2_ASAP7_75t_L at tt_0p70v_25c. The combinational cells, with two or four states each, spread up to 1.52, in NAND2xp5_ASAP7_75t_R at ff_0p77v_0c.
- Adding the input power moves the medians by at most 1.4 points, at R ff_0p77v_0c (21.3% to 20.0%). Its median is 1.9 to 4.9 pW a state.
- L and SL at ff_0p77v_0c lie nearest the bound, 3.4 to 4.4 points under it, but that corner is reported and not gated.
- Every state of the full run is measured. The kit has a group for each of our states, and each of its groups names one of ours.
- The run at 5e7a565, with ground on VSS, read the same medians within 0.9 points and left four states unmeasured.

## The offset

Every state that we compared reads below the kit, by a similar share within each sequential cell (section Figures). These facts can be shown on this machine:

- Every `.model` of the kit's three cards, `7nm_TT.pm`, `7nm_FF.pm` and `7nm_SS.pm`, declares `version = 107`.
- The kit's Verilog-A source of the model names BSIM-CMG release 111.0.0 in its header. The OSDI library that ngspice loads is the kit's `bsimcmg.osdi`.
- ngspice ignores the declared version. Our run logs say so for each model that the deck uses, for example the off-current run of `reports/off_current.md`:

```
.model nmos_lvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
```

The same logs show `coremod`, `capmod` and `nseg` ignored as well.

The off current of one fin of each device type, from the `.op` runs of `reports/off_current.md` (written by `make report` in the CI run of commit 5e7a565, and with the same values in the CI run of c5ba966), with the gate and bulk at the source and |Vds| = VDD, in pA:

| device | tt_0p70v_25c | ff_0p77v_0c | ss_0p63v_100c |
|---|---|---|---|
| nmos_rvt | 16.6 | 16.0 | 142 |
| pmos_rvt | 17.9 | 5.62 | 426 |
| nmos_lvt | 138 | 80.3 | 1100 |
| pmos_lvt | 183 | 70.4 | 2740 |
| nmos_slvt | 1370 | 890 | 7180 |
| pmos_slvt | 1920 | 918 | 17300 |

The SRAM devices of the card are in the report too. No cell of ours uses them.

The drain current holds the gate and gate-induced drain currents as well as the channel current. Below about 10 pA its third digit is not meaningful: a scratch deck, not committed, that read all four terminals of each device left up to 0.2 pA unaccounted.

We run the model that the specification names and report the offset beside these facts. We have not run any other release of the model, so we do not claim how much of the offset it explains.

## Special cases

- Two dated files can ship for one library. SIMPLE RVT FF has `_211120` and `_250407`. We take them only when their decompressed text is the same, and fail otherwise.
- A kit group whose minterm names no state of ours, such as a latch state that cannot be held, is listed by name. A state of ours without a kit group is listed by name. A cell where no kit group names any of our states fails the comparison.
- A kit value that is not a positive number, a `when` that is not a product of pins, two groups naming one state, a missing or unreadable kit file and a result file without input power each fail the comparison.

## What is not covered

- The value without `when` is not compared. The kit's sequential libraries take the mean of the states, which `alder/header.py` reads from them, and the convention check of `python -m alder check` holds ours to the same.
- The SRAM flavour has no netlist here and is not compared.
