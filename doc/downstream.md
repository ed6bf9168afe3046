# Downstream: Yosys and OpenSTA on our Liberty

## Design

We map three small designs onto each merged library of ours and ask OpenSTA for their leakage with every state fixed. Both sides of that comparison come from our own per-state values, so a second simulation of the whole mapped shift register in ngspice closes the loop.

| design | file | what it maps onto |
|---|---|---|
| shift16 | `tests/cases/downstream/shift16.v` | 16 DFFHQNx2 and 16 INVx1, one clock, serial in and out |
| latch_bank | `tests/cases/downstream/latch_bank.v` | four DHLx1 and four DLLx1 |
| async_bank | `tests/cases/downstream/async_bank.v` | four DFFASRHQNx1, with INVx1, BUFx2 and NAND2xp5 for the reset priority |

- `synth/map.tcl` reads the library as black boxes, runs `synth`, `dfflibmap` and `abc` on the one merged file, `stat -liberty`, and asserts that no internal cell is left. `rename -enumerate` gives the cells plain names, so that the JSON we read and the Verilog that OpenSTA reads name each instance alike.
- `alder downstream` checks the mapped JSON again: every cell must be one of the library's cells.
- `sta/power.tcl` reads the library and the mapped Verilog, sets `set_power_activity -duty 0` or `1` with `-density 0` on every input and output pin of every instance and on every input port, prints each pin's activity back, and prints `report_power` and `report_power -instances` with `-digits 8`.

dfflibmap takes DFFHQNx2, DHLx1, DLLx1 and DFFASRHQNx1. It does not use SDFHx1, whose `next_state` selects between two data pins, or ICGx3, which has a statetable and no `ff` or `latch` group.

## Normal operation

`make downstream` runs on R at the two corners of the CI sample, tt_0p70v_25c and ff_0p77v_125c, whose L and SL libraries hold no combinational cell. `make signoff-full` runs it on every flavour at all five corners, tt_0p60v_25c among them (`reports/downstream_alder_full.md`).

For each design and library we apply several patterns. A pattern is a vector sequence from power-up, with no initial state: shift16 takes three words shifted in at each final clock level, the latch bank four enable settings, the register bank the four levels of its reset and set at both clock levels. Our own gate-level evaluation of the mapped netlist, with each kind's next-state rule from `alder/cells.py`, gives every net and every instance's state.

| check | bound |
|---|---|
| output ports against the design's own Verilog, per pattern | exact |
| every duty read back, density 0, set by us | 0 or 1 |
| OpenSTA's internal and switching power | 0 |
| each instance's leakage against our state | 0.1% |
| the total against the sum of our states | 5%, the specification's bound |
| the move of the total when one stored bit is flipped, against the move of our states | 0.1% |
| states of DFFHQNx2, DHLx1 and DLLx1 held by some instance over the patterns | every state |

The flip sets one stored bit of the first pattern to its other level and lets the netlist settle without a clock edge. In shift16 that also moves the inverter behind the flop and the next flop's D, and the expected move is the sum over every instance whose state changed.

The 0.1% bound is for rounding alone. Our Liberty writes six significant figures, and OpenSTA's default three digits would already put 183.588 pW 0.22% off.

`reports/downstream_alder.md` gives one row per library and design, and `build/reports/downstream_alder.json` every pattern and instance.

## Second simulation

`alder downstream-spice` simulates the mapped shift16 whole in ngspice on the cells' `.cdl` copies at tt_0p70v_25c, for the first pattern. The pattern is shifted in by its clock sequence, with no `.ic` and no `.nodeset`, and the VDD current is held until its two windows agree, as in the leakage method. The deck keeps ground on VSS, so its `i(vdd)` reads on the coarse steps of section Supply current of `doc/method.md`. We have not measured the step on this netlist. It grows with the number of devices on the rail, and it is 0.909 pA on one SDFHx1. Every net must end within 10% of VDD of the level that our evaluation gives. Its VDD power must match OpenSTA's total for the same pattern within 5%, and the report gives the difference with its sign. Current drawn by one cell's input from another cell's output appears in this figure alone.

The whole run has its own limit, because its hold costs about 8 CPU s a microsecond on one job. It starts at the largest T that the per-cell runs needed for the states that its instances hold, read from their result files, and it may double once. A held state with no result, or one that is not ok, stops the command. A run still moving after its doubling fails, unless `signoff/pending` lists it under `downstream-spice:<configuration>:<library>/shift16`. The report gives the start T, the state that set it and the doublings used.

## Figures

The CI run of commit e6e24b3 first wrote the figures of the table below. It was `CI=true bash .ci/run` on a clean clone, pinned to two cores, alone on the machine, under the `edges` hold of `doc/method.md`. The CI run of c5ba966 is kept beside it. The committed `reports/downstream_alder.md` and `reports/downstream_spice_alder.md` now come from the second CI run of 0ada912, whose R libraries carry the timing arcs and internal power of INVx1, NAND2xp5, DFFHQNx2 and DHLx1. Every figure of the table reads the same there to the digits given. The dynamic power of shift16 is a check of its own, `doc/timing.md`, section Dynamic power.

| figure | CI run of c5ba966 | CI run of e6e24b3 |
|---|---|---|
| library and design pairs passed | 9 of 9, on R at the three corners that CI then ran | 6 of 6, on R at the two CI corners |
| largest total error | 0.0002% over 54 patterns | 0.0002% over 36 patterns |
| worst instance | 0.00039% | 0.00041% |
| flipped bit | moves of 10.9 to 5418.2 pW, OpenSTA within 0.0035% of ours | moves of 13.7 to 5418.2 pW, OpenSTA within 0.0035% of ours |
| whole shift16 in ngspice at tt_0p70v_25c | 3967.1 pW against OpenSTA's 4039.46 pW, -1.792%, settled at 2 us from a start of 2 us, 148 CPU s | 3967.1 pW against OpenSTA's 4039.45 pW, -1.791%, settled at 2 us from a start of 2 us, 138.6 CPU s |

The CI run of 0c42d15, before the decks put ground on the VDD rail, read the same whole shift16 against OpenSTA's 4042.66 pW, -1.869%. The whole run's deck did not change, and OpenSTA's total moved with our state values.

`make signoff-full` at commit 628b901 first wrote these figures, and the runs at de33a97, with the arcs of six kinds in every library, and at 31783a8, with their internal power, wrote them again. The committed `reports/downstream_alder_full.md` and `reports/downstream_spice_alder_full.md` are those of 31783a8. All 45 pairs passed, as at c5ba966. The whole shift16 read -1.791% in R, -0.054% in L and +0.007% in SL against OpenSTA's total (-1.792%, -0.054% and +0.007% at c5ba966). The leakier the flavour, the smaller the share of input current drawn between cells.

A side run of `alder/wholesim.py` on a mapping of shift16 from an earlier version of the Yosys script, whose instances kept abc's internal names and so stand in another order in the deck, read 4010.2 pW for the same pattern in R. Both runs settled, and they lie 1.1% apart. We have not found which nodes take the other value. Row B14 of `doc/design_review.rst` keeps the case.

## Special cases

- A library that lacks a combinational class cannot take shift16 or the register bank: abc stops with "Library with only 2 cell classes cannot be used". In the run at 015d6f3, BUFx2_SL was left out at ff_0p77v_0c for a leakage state, and those two pairs stood in `signoff/pending` under `downstream:alder_full:` keys. At c5ba966 every library holds all three classes, and the rows are gone. The latch bank needs no combinational cell and maps.
- A row under such a key with nothing failing under it fails the command, as sign-off does with its own rows. The same holds for the `downstream-spice:` rows of the whole run.
- A failure of Yosys or OpenSTA, an output line we cannot read, a missing result or a state that is not ok fails the design. None is taken as a pass or a zero.
