# Leakage and pin capacitance method

## Design

We measure the leakage of a cell in every state it can hold. A state is a level on every input together with the stored value. The cell table in `alder/cells.py` lists, for each kind, the reachable states, the write sequence that brings the cell into each state, the pin that shows the stored value, and the Liberty groups. Nothing else in the code knows about cell kinds.

| kind | cell | inputs | states | stored value shown on |
|---|---|---|---|---|
| rising-edge flip-flop | DFFHQNx2 | CLK D | 8 | QN |
| latch, transparent high | DHLx1 | CLK D | 6 | Q (a transparent latch holds Q = D) |
| latch, transparent low | DLLx1 | CLK D | 6 | Q (transparent with CLK low) |
| integrated clock gate | ICGx3 | CLK ENA SE | 12 | GCLK with CLK high; with CLK low IQ = ENA or SE |
| scan flip-flop | SDFHx1 | CLK SE D SI | 32 | QN |
| flip-flop with asynchronous set and reset | DFFASRHQNx1 | CLK D RESETN SETN | 20 | QN |
| inverter | INVx1 | A | 2 | Y |
| buffer | BUFx2 | A | 2 | Y |
| two-input NAND | NAND2xp5 | A B | 4 | Y |

Each kind runs in the three flavours R, L and SL, so a corner holds 27 cells. The full names are `<cell>_ASAP7_75t_<flavour>`.

We run the kit's plain `.cdl` netlist, copied one cell a file with `N` before each device name and `W` dropped, as ngspice needs for the BSIM-CMG OSDI model. The netlist fidelity check compares each copy with the kit's file device by device and port by port. Every deck instantiates the cell from the `.subckt` line of the netlist it includes, mapping ports by name without regard to case. Leakage runs on the plain netlist because the femtofarad RC nodes of the extracted `.sp` make the long transient about 90 times slower (the architecture's figure, section Netlists and models, not timed here), and section Netlist choice gives the evidence that the two agree.

## Normal operation

One ngspice session serves one cell at one corner. The deck comes from `templates/leakage.sp` with one block a state from `templates/leakage_state.sp`. It loads the models once, and for each state its control script alters the input PWL sources, runs `tran` and measures. No `.ic` or `.nodeset` is used in the transient.

The deck puts ground on the VDD rail: `vdd vdd 0 0`, `vss vss 0 -VDD`, and each input at its level times VDD less VDD. Section Supply current gives the reason. Every voltage is read against the VSS rail through a `let` vector `r_<net> = v(<net>) - v(vss)`, because `meas` takes no `v(a,b)`. So every voltage in the result files, the tables below and the reports is a level above VSS.

Each state has three phases, with one input vector every 0.5 ns and 20 ps ramps.

- Complement write: a clock sequence stores the opposite of the target value.
- Target write: a second clock pulse stores the target value. The inputs then move to their final levels while the storage element is closed.
- Hold: the inputs stay at their final levels until the end time T.

The kinds differ only in their write sequences, all in `alder/cells.py`.

- DFFHQNx2 and SDFHx1 write through D with SE low, on two rising edges of CLK. SDFHx1 then sets SE, D and SI with CLK high.
- DHLx1 and DLLx1 open and close the latch twice, DLLx1 with CLK low as the open level.
- ICGx3 writes IQ through ENA with SE low, and every write ends with CLK high, where GCLK shows IQ. States with CLK low end with CLK falling, where IQ = ENA | SE and GCLK is low.
- DFFASRHQNx1 writes the states with RESETN and SETN high as DFFHQNx2 does. In a state with either pin low, a clock edge stores the complement and the asserted pin itself stores the target.
- The combinational cells hold their final inputs from time 0.

A target IQ = 0 of the clock gate never moves GCLK. GCLK is low before the target edge because CLK is low, and low after it because IQ is low. Those five states have no `t_write`, and the levels of GCLK at the end of the two writes, high and then low, prove the write.

RESETN low forces QN high and SETN low forces QN low. With both low the cell holds QN low. The set pulls the master node up through its own device and the slave follows it in either clock phase. Our leakage runs of the four states with both pins low, in every flavour at every corner, end with QN on the low rail, and the state check fails any state that does not. The Liberty writes `clear_preset_var1 : L` for IQN and `clear_preset_var2 : H` for IQNN from the same constant, `ASYNC_BOTH_QN` in `alder/cells.py`.

| measure | form | use |
|---|---|---|
| `w1`, `w2` | `avg i(vdd)` over [T/2 - W, T/2] and [T - W, T], W = T/8 | leakage current and settle check |
| `n1`, `n2` | points of each window, counted from the time vector | at least 20 a window |
| `q_comp`, `q_target` | `find r_<pin> at=` the end of each write | the writes stored what they should |
| `q_final` | `let`, the last sample of `r_<pin>` | the state held to the end |
| `t_write` | `trig r_<clock or pin> ... targ r_<pin> ...` | the target write moved the pin |
| `v_<node>`, `o_<output>` | `let`, the last sample of `r_x1_<node>` or `r_<output>` | node test, range check and the `.nodeset` values of the acceptance |
| `h_<node>`, `oh_<output>` | `find ... at=` T/2 | node test and range check |
| `in_<pin>` | `avg i(v<pin>)` over [T - W, T] | input power, reported beside the kit comparison |

The final level and the node voltages at T come from the last sample, at T itself. A `find ... at=` a picosecond before T reported out of interval at T = 16 us, though the last time point lay at T. T/2 is a breakpoint of the grid, so `find ... at=` reads a time point there.

The leakage of a state is VDD times the magnitude of `w2`, reported on `related_pg_pin : VDD`. Current drawn through the input sources is not added. The result file keeps it as `input_pw`, the sum over the pins of the pin's level times VDD times the current that its source delivers, and the acceptance `.op` prints the same currents as `op_input_pw`. A pin held low delivers nothing by this measure, though gate current still flows into its source. The kit comparison (`doc/kit_comparison.md`) reports the input power as its own column.

### Supply current

The source of a net that lies away from ground reads its current only on coarse steps. The kit's cards set `rshs` and `rshd` to 0, and BSIM-CMG then clamps the source and drain resistance at 1 mOhm (the clamp is in the kit's `bsimcmg_body.include`). Each device so ties a 1000 S conductance between its terminal and an internal node. The row of a rail at potential V in the circuit matrix carries terms of 1000 S times V from every device on that rail, and the solve resolves the rail's source current only to the floating-point step of their sum.

- With ground on VSS, as our decks had it, `i(vdd)` of INVx1_R lay on steps of 2^-43 A (0.114 pA) and that of SDFHx1_R on steps of 2^-40 A (0.909 pA) at 0.7 V, in the transient and in the `.op`. `i(vss)` and the input sources, whose nets lie at ground or drive gates alone, resolved finely.
- The Newton tolerances are not the cause. On INVx1_R at tt_0p70v_25c, `abstol` of 1e-15 and of 1e-18 with `reltol` of 1e-6 left the same steps.
- With ground on VDD the steps move to `i(vss)`, and `i(vdd)` moves smoothly. `tests/test_resolution.py::test_supply_current_resolves_finely_only_with_ground_on_its_rail` sweeps the supply of INVx1_R by 1 uV steps in both decks and shows both.
- The leakage stays `avg i(vdd)` over the windows, as the specification asks. Reading `i(vss)` with ground on VSS would have added the gate current of the inputs, 2 to 8 pA a pin.

Hand check: INVx1_R with A=0 at tt_0p70v_25c reads 35.40547 pW in the CI run of c5ba966. A transient with ground on VSS, the deck that `tests/test_resolution.py::test_inverter_leakage_against_a_second_current_route` writes, gave 35.40546 pW from -(i(vss) + i(va)) over the same window in a probe run, where its own `i(vdd)` read 35.473 pW, 0.19% off. The test asks for 0.5%.

The closure check of the acceptance (section Acceptance) compares `i(vdd)` with a second reading in every state.

### Time step

A flat source `vgrid` in the deck has a PWL corner every 5 ps from 10 ps before to 160 ps after each vector boundary, and at the window edges. ngspice takes every PWL corner as a breakpoint, so every input edge and the switching after it run at 5 ps or less. Between the edges and through the hold the step grows up to min(5 ns, W/25), so each window keeps at least 25 points where the settle check asks for 20. A session's grid covers every boundary of its longest write sequence, whether or not a state's inputs move there. The input sources themselves carry only their edges, because `alter` refuses a vector of a few thousand values ("alter: too many args").

This is the scheme `edges` of `decks.Timing`. The first version, `writes`, held a corner every 5 ps from time 0 to 150 ps after the last input edge and capped the hold step at min(1 ns, W/25). It was chosen because a maximum step of 20 ps or more stopped with "timestep too small" at the clock edges, and at a data edge while the clock was high, even with dense breakpoints for 150 ps after each edge. Section Hold scheme gives the run that replaced it. `writes` stays for `python -m alder hold-benchmark`, which runs it beside `edges`, and for the whole shift16 run of the downstream check, where `edges` has not been run.

### Settle check

A state has settled when three tests pass.

- The windows agree within 1%.
- Each window holds at least 20 points.
- Every internal node of the cell moves less than 1% of VDD between T/2 and T.

Otherwise the state runs again with T doubled, at most five times (T = 64 us). A state that never settles is listed with its last two window values and its largest node move by name, and gets no value.

The node test is there because a floating node can drift for microseconds while the supply current stays flat. SDFHx1_R in state CLK=1 SE=0 D=0 SI=1 QN=1 at tt_0p70v_25c read -217.171 and -217.482 pA in its windows at T = 2 us, 0.14% apart, while net0118 fell by 136.7 mV between T/2 and T. Its `.op` read 163.6 pW and the state had been rejected. The node test extends it to 4 us, where net0118 still falls by 88 mV and the windows move 7%, and it settles at 8 us at 162.885 pW against 162.889 pW from its `.op`, in the CI run of c5ba966.

Range check: every internal node and every output lies between -10% and 110% of VDD at T/2 and at T. A runaway node moves nothing, so the node test cannot see it, and the `.nodeset` of the acceptance would steer the `.op` to the same solution. A miss is a numerical failure. `tests/test_leakage.py::test_planted_runaway_node_is_a_numerical_failure` feeds a log with a node held at 2.1e16 V.

T starts at 2 us. With T starting at 100 ns, DHLx1_ASAP7_75t_R in state CLK=0 D=0 Q=0 at tt_0p70v_25c passed the window test at 200 ns while its value, 126.1 pW, was 5.7% below its `.op`, 133.7 pW. Stack nodes between off devices relax over microseconds, and two windows inside the first few hundred nanoseconds cannot see that. The node test does see it: pd1 falls 28.7 mV between 100 and 200 ns, and from a 100 ns start the state now doubles to 3.2 us and passes its `.op`. The test `test_short_start_passes_a_state_that_acceptance_rejects` runs that case.

### Acceptance

A separate `.op` (`templates/op.sp`) runs for every settled state, with the inputs at their final DC levels and a `.nodeset` on every internal node and every output at the voltage that the transient reached at T. The state passes when the transient and the `.op` agree within 5% of the `.op` value or 0.5 pW, whichever is larger, and the `.op` keeps the observed pin on its rail. The acceptance is a gate and never changes T.

Ground sits on the VDD rail, as in the transient, so that the `.op` reads `i(vdd)` finely.

- Outputs: with a `.nodeset` on the internal nodes alone, SDFHx1_SL at ff_0p77v_0c lost one state of the old deck and three of a trial deck, where direct Newton failed and gmin stepping flipped QN. With the outputs set as well, all 32 states of that cell converge and pass (probe run on the work tree).
- Closure: a second `.op` of the same state, `templates/closure.sp`, has ground on the VSS rail, where `i(vss)` and the input sources read finely. It starts from the same node voltages. Its -(i(vss) + the input currents) is compared with the `.op` value of `i(vdd)`, and the bound is 0.1% of the cell's smallest state at that corner. `make check` writes every miss by name to `reports/closure_<configuration>.md`. A miss keeps the state's value, and the row `closure:<configuration>` in `signoff/pending` must stand exactly while a miss does. A closure run that fails to converge, or that moves the observed pin, is a miss with its reason.
- `make check` works the closure out again from the result files: each error from `op_a` and `closure_a`, and the bound from the cell's smallest state. The writer's `closure_ok`, `closure_error_a` and `closure_bound_a` decide nothing. Where one of them differs from our figure, the check fails and names the state, because that shows a writer bug, which no pending row may cover.
- The closure runs alone. A trial deck held both copies of the cell in one `.op`, and on DFFASRHQNx1_R at ff_0p77v_0c, state CLK=0 D=0 RESETN=0 SETN=1 QN=1, the joint solve failed every route while each copy alone converged at once.
- The two runs are separate Newton solutions, and each stops when its last update is below 0.1% of each node's voltage plus 1 uV. The two runs hold a node at different potentials, so they stop at different distances from the solution. On SDFHx1_R at tt_0p70v_25c, state CLK=1 SE=1 D=1 SI=0 QN=1, pd3 and pd4 differ by 0.16 and 0.14 mV between the two solutions, and the currents by 0.043 pA (0.019%), in a trial deck. `reltol` of 1e-4, 3e-5 and 1e-5 did not converge, and `reltol` of 1e-4 with `itl1` of 1000 converged to another state. On INVx1_R, with no floating node, the two readings agree within 1e-20 A.

### Netlist choice

`make netlist-choice` (`alder/netlistchoice.py`, `templates/netlist_choice.sp`) is the evidence for running leakage on the `.cdl`. At each corner of the configuration it runs a `.op` of ICGx3 in state CLK=0 ENA=1 SE=0 GCLK=0 in every flavour, once on the `.cdl` copy and once on the `.sp` copy, each instantiated from its own `.subckt` line. The two port orders differ (`CLK ENA GCLK SE VDD VSS` against `VSS VDD ENA SE CLK GCLK`), and the `.sp` holds 30 devices where the `.cdl` holds 24.

- The state stores nothing: with CLK low the latch is transparent and IQ = ENA | SE, so both runs find the same solution without a `.nodeset`. We chose it by reading the schematic: one stack node lies between two off devices, where ENA=0 SE=0 has three and ENA=1 SE=1 two.
- Ground sits on the VDD rail as in the leakage decks, and the value is VDD times |i(vdd)|. The two values must agree within 1% of the `.cdl` value, and GCLK must lie on its rail in both runs. A run that fails, or prints no current, is a failed row, never a value.
- The deck prints twelve digits, because at six the two R values at tt_0p70v_25c differ only in the last digit.

The CI run of commit 2d7f729 wrote `reports/netlist_choice_alder.md`. All six rows agree, by 0.012% at most, in 1.5 CPU s for the twelve runs.

| flavour | corner | `.cdl` (pW) | `.sp` (pW) | difference |
|---|---|---|---|---|
| R | tt_0p70v_25c | 303.603 | 303.610 | +0.0022% |
| L | tt_0p70v_25c | 2739.90 | 2739.94 | +0.0015% |
| SL | tt_0p70v_25c | 27978.7 | 27978.9 | +0.0006% |
| R | ff_0p77v_125c | 27814.2 | 27814.4 | +0.0005% |
| L | ff_0p77v_125c | 165955 | 165958 | +0.0022% |
| SL | ff_0p77v_125c | 919844 | 919953 | +0.0118% |

The differences lie below the `.op`'s own relative tolerance of 0.1%, so they show that the two netlists agree to the solver's resolution and no finer. The full library runs the same check at all five corners in `make signoff-full`, which has not run since it was added.

### Step scheme against a fine step

`make fine-step` runs one state of every kind at tt_0p70v_25c twice: with the scheme in use until its windows settle, and then with a 5 ps step limit through the whole transient at the same T, with no extension. It writes `reports/fine_step.md`. The figures below come from its run on the work tree of the change that made `edges` the scheme in use (commit 18998b2 with that change uncommitted), with five workers on this machine. The column "`writes`" gives the run at commit c5ba966 under the first version of the hold, for comparison.

| cell | state | `edges` (pW) | `writes` at c5ba966 (pW) | 5 ps step (pW) | `edges` against 5 ps | `.op` (pW) |
|---|---|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | CLK=0 D=1 QN=0 | 213.635 | 213.643 | 213.641 | -0.003% | 213.634 |
| DHLx1_ASAP7_75t_R | CLK=0 D=1 Q=0 | 147.269 | 147.274 | 147.274 | -0.003% | 147.267 |
| DLLx1_ASAP7_75t_R | CLK=1 D=1 Q=0 | 146.479 | 146.486 | 146.483 | -0.003% | 146.476 |
| ICGx3_ASAP7_75t_R | CLK=1 ENA=0 SE=0 GCLK=1 | 353.858 | 353.862 | 353.862 | -0.001% | 353.856 |
| SDFHx1_ASAP7_75t_R | CLK=1 SE=1 D=1 SI=0 QN=1 | 162.521 | 162.581 | 162.583 | -0.038% | 162.434 |
| DFFASRHQNx1_ASAP7_75t_R | CLK=0 D=1 RESETN=1 SETN=1 QN=0 | 218.475 | 218.479 | 218.478 | -0.001% | 218.471 |
| INVx1_ASAP7_75t_R | A=0 | 35.4055 | 35.4055 | 35.4055 | +0.000% | 35.4054 |
| BUFx2_ASAP7_75t_R | A=1 | 95.8885 | 95.8885 | 95.8885 | +0.000% | 95.8881 |
| NAND2xp5_ASAP7_75t_R | A=1 B=0 | 35.2435 | 35.2435 | 35.2435 | +0.000% | 35.2435 |

- Every state settled at T = 2 us, and every kind agrees with the 5 ps run within 0.038%, against a bound of 1%. SDFHx1 moved most, from -0.001% under `writes` to -0.038% under `edges`.
- The run at commit 4890862, with ground on VSS, had read SDFHx1 1.9% under the 5 ps run and the other kinds 0.1% to 0.8% apart. Those differences came with the coarse steps of `i(vdd)` (section Supply current), and with ground on VDD they are gone. So is the row `fine-step:SDFHx1_ASAP7_75t_R` of `signoff/pending`.
- Over the nine states the scheme in use ran 1.828 states per CPU second, extension passes and both `.op` runs included, and the 5 ps step 0.0073. Under `writes` at c5ba966 the scheme ran 0.516.
- `tests/test_finestep.py` runs the same nine states at T = 200 ns, where the hold's step limit is W/25, 1 ns, under either scheme, so that the test fits the CI budget. With `edges` as the scheme in use, all nine states pass it within the 1% bound.

## Pin capacitance

### Holding states

We measure every input in every holding state: a reachable state from which the pin can go to its other level and come back without writing a new value. The cell table derives these states from each kind's next-state rule (`next_stored` in `alder/cells.py`), and the capacitance code knows no kinds.

| cell | pin | holding states | excluded |
|---|---|---|---|
| DFFHQNx2 | D | all 8 | none |
| DFFHQNx2 | CLK | 4, with D unequal to QN | D equal to QN, where the rising edge would store a new value |
| DHLx1 | D | all 6, Q follows D in the 2 with CLK high | none |
| DHLx1 | CLK | 4, with D equal to Q | D unequal to Q, where CLK high would store D |
| DLLx1 | D | all 6, Q follows D in the 2 with CLK low | none |
| DLLx1 | CLK | 4, with D equal to Q | D unequal to Q, where CLK low would store D |
| ICGx3 | ENA, SE | all 12, IQ follows ENA with CLK and SE low, and SE with CLK and ENA low | none |
| ICGx3 | CLK | 8: the 4 with CLK low, and the 4 with CLK high where GCLK equals ENA or SE | CLK high with GCLK unequal to ENA or SE, where a low phase would load a new IQ |
| SDFHx1 | SE, D, SI | all 32 | none |
| SDFHx1 | CLK | 16, where QN is the complement of the selected input, SI with SE high and D with SE low | the other 16, where a rising edge would store a new value |
| DFFASRHQNx1 | D | all 20 | none |
| DFFASRHQNx1 | CLK | 16 | RESETN and SETN high with D equal to QN |
| DFFASRHQNx1 | RESETN | 16 | RESETN and SETN high with QN low, which RESETN low would set high |
| DFFASRHQNx1 | SETN | 16 | RESETN and SETN high with QN high, which SETN low would set low |
| INVx1, BUFx2 | A | 2, Y follows A in both | none |
| NAND2xp5 | A, B | all 4, Y follows the pin where the other input is high | none |

An output, or a transparent latch's stored value, may follow the pin. The result file records that as `follows` for each state.

### Normal operation

A state and its partner with the pin at the other level make one toggle cycle, and each state's value is the charge of the edge that leaves it: a rising value where the pin starts low, a falling value where it starts high. One ngspice session measures one pin of one cell at one corner on the extracted `.sp` copy, which carries the wire capacitance. The deck comes from `templates/capacitance.sp` with one block a cycle from `templates/capacitance_state.sp`. Each block alters the PWL sources of every input, runs `tran` and measures, as the leakage session does.

- Writes: the leakage method's write sequence brings the cell into the cycle's low state, one vector every 0.5 ns.
- Unmeasured cycles: the pin goes up and back down three times, 10 ns after each edge. Floating stack nodes beside the pin's devices carry charge from one cycle to the next, so the value depends on how often the pin has moved (section Toggle history).
- Measured cycle: the pin goes up and back down with 20 ps ramps. Its two edges give the values.
- Half-step cycle: the same again at half the breakpoint spacing, for the convergence check.
- Later cycle: the same again at the session's spacing. It brackets the half-step cycle in time, so that a value still moving from cycle to cycle is not taken for a step error.

The capacitance of an edge is the charge that the pin source delivers from the start of its ramp to the window end, less the pin's DC current before the edge times the window, over the swing. The DC current is the average over the 0.2 ns before the edge, gate tunnelling of 2 to 8 pA. The window ends 50 ps after the ramp ends, or at the first time point after which every output stays within 1% of VDD of its final level, whichever is later. The final level is the output's value 10 ns after the ramp start. The control script computes the window end from the vectors and writes it to the `integ` measure, rounded up to a whole picosecond, because `$&` writes six digits.

Each block checks every output at the end of the writes, before the measured cycle, between its edges and at its end, against the level that the cell table gives. Two convergence checks replace the earlier tail check, both at 1%:

- Every output lies within 1% of VDD of its final level at the window end.
- The value of the half-step cycle agrees within 1% with the mean of the measured and the later cycle.

A pin state that misses either is listed with its figure, and its cell is left out at that corner.

Liberty gets the largest rising value as `rise_capacitance`, the largest falling value as `fall_capacitance` and the larger of the two as `capacitance`. The result file `build/results/<corner>/<cell>.cap.json` keeps every state's value with its half-step value (`half_ff`), the later cycle's value (`next_ff`), the window and the late charge. `reports/capacitance_alder.md` lists, for each pin and corner, the least and the largest value with their states, the least and largest late charge, and the largest move to the later cycle. The capacitance check of `python -m alder check` recomputes the three Liberty values from the result file, apart from the writer, and fails on any written value more than 1e-5 away.

### Window

An edge can kick a floating stack node beside the pin's device, which then drains by leakage over nanoseconds while the pin supplies the Miller current. That late current does not load a driver during its transition. We chose 50 ps after the ramp from the cells that failed the earlier tail check, against a 5 uA constant-current drive. The drive's 10% to 90% time is C × 0.8 VDD / I, 29 to 73 ps on the pins below. A window from the ramp start to ramp + 50 ps, 70 ps in all, spans the drive's time on the SDFHx1 pin, where the late current is largest, so both methods see the Miller current over about the same time there.

| pin state | corner | ramp + 10 ps | + 20 ps | + 50 ps | + 100 ps | + 200 ps | drive 5 uA |
|---|---|---|---|---|---|---|---|
| SDFHx1_SL D, CLK=1 SE=1 D=0 SI=0 QN=1, rise | ff_0p77v_125c | 0.4516 | 0.4530 | 0.4569 | 0.4634 | 0.4763 | 0.4636 |
| SDFHx1_SL D, CLK=1 SE=1 D=1 SI=0 QN=1, fall | ff_0p77v_125c | 0.5632 | 0.5652 | 0.5674 | 0.5685 | 0.5689 | 0.5886 |
| NAND2xp5_SL B, A=0 B=0, rise | ss_0p63v_100c | 0.2804 | 0.2786 | 0.2766 | 0.2754 | 0.2746 | 0.2873 |
| NAND2xp5_SL B, A=0 B=1, fall | ss_0p63v_100c | 0.2954 | 0.2952 | 0.2948 | 0.2942 | 0.2928 | 0.2988 |
| ICGx3_L ENA, CLK=0 ENA=0 SE=1 GCLK=0, rise | ff_0p77v_125c | 0.2878 | 0.2877 | 0.2874 | 0.2869 | 0.2860 | 0.2895 |
| ICGx3_L ENA, CLK=0 ENA=1 SE=1 GCLK=0, fall | ff_0p77v_125c | 0.2771 | 0.2758 | 0.2744 | 0.2736 | 0.2732 | 0.2819 |

Values in fF, from `reports/capacitance_sweep_alder_full.md`, which `make signoff-full` writes with `python -m alder capacitance-sweep`. In every row the outputs had settled by the least window, so the window ran from the ramp start to ramp + 20 ps + the column's time.

- At 50 ps every row lies 0.7% to 3.7% below the drive.
- The SDFHx1 rise is the one that the late Miller current moves most: +0.9% from 20 to 50 ps, +1.4% from 50 to 100 ps and +2.8% from 100 to 200 ps. A window that grows with the node's drain would count charge that a driver does not see during its edge.
- No fixed window matches the drive on every row. The falling SDFHx1 edge stays 3.4% low even at 200 ps, while the NAND2xp5 and ICGx3 rows move away from the drive as the window grows.

### Late charge

The charge from the window end to 10 ns after the ramp start, with the DC current at that time subtracted, is kept per state as `late_fc`, in the sense of the edge: positive where it adds to the edge's charge. It is not capacitance and is not in Liberty. The breakpoints grow by a ratio of 1.25 after ramp + 1 ns, so the late span costs about 11 breakpoints an edge.

We check it at one point against a second route on the plain netlist: with the pin held, the charge into the gates it drives moves only as their sources and drains move, dQ = -(cgs dVs + cgd dVd) for each device, with the model's own capacitances read at both ends of the late span. On SDFHx1_SL pin D at ff_0p77v_125c, rising from CLK=1 SE=1 D=0 SI=0 QN=1, the pin current gave 0.0860 fC and the coupling 0.0841 fC, and the extracted netlist 0.0859 fC. On NAND2xp5_SL pin B at ss_0p63v_100c, falling from A=0 B=1, they gave -0.00753 fC and -0.00754 fC: the stack node is kicked down there, so the late charge works against the edge. `tests/test_capacitance.py::test_late_charge_agrees_with_the_coupling_route` asks for 10%.

### Toggle history

On SDFHx1_R pin SI at ff_0p77v_125c with SE low (CLK=1 SE=0 D=1 SI=0 QN=0, rising), the value after one unmeasured cycle was 0.443 fF, after two 0.467 fF, after three 0.480 fF and after five 0.479 fF, at 10 ns a cycle. A floating stack node beside SI keeps part of each kick. We run three unmeasured cycles.

At the cold and the slow corner such a node drains more slowly, and the value still moves after three cycles. On SDFHx1_SL pin SI at ff_0p77v_0c, in the same state, the measured cycle read 0.4810 fF, the half-step cycle 0.4899 fF and the later cycle 0.4977 fF, 3.5% above the measured one.

- When the half-step cycle came last, the check compared it with the measured cycle alone. It listed this state and its partner at +1.84% and +1.61%, and SDFHx1_R pin SI at ss_0p63v_100c in the same state at +1.23% (`make signoff-full` on a copy of the work tree).
- With the half-step cycle run at the session's spacing instead, the same three moves read +1.78%, +1.40% and +1.15%, so the step was not their cause.
- Now the later cycle brackets the half-step cycle, and the check compares with the mean of the two beside it. The first state then reads +0.11%.

The figures of this section come from a script outside the repository that called `measure_pin` of the work tree. The capacitance report gives the largest move to the later cycle per pin and corner, with no bound. A value that still moves is the value after three unmeasured cycles at 10 ns a cycle, not a steady state, and a pin that toggles at another rate would read another value. The value of a single edge after a long hold is not measured.

### Time step

Breakpoints come from a flat grid source, as in the leakage deck: every 50 ps through the writes, every 10 ps from 20 ps before to 60 ps after each write edge and each unmeasured toggle, every 2 ps over the first 50 ps of each measured edge, then every 10 ps for 160 ps, every 50 ps to 1 ns after the ramp, and then at spacings growing by 1.25 to the late end. The half-step cycle halves every spacing, and the later cycle has the measured cycle's. The step limit is 1 ns, so the breakpoints alone hold the step small where we measure.

An unmeasured toggle has breakpoints over its edge alone, and after them ngspice's step control grows the step to the limit. Against 50 ps breakpoints to 1 ns and the late breakpoints on those toggles too, this moved no value by more than 0.001% on SDFHx1_R pin D at tt_0p70v_25c, SDFHx1_SL pin D and ICGx3_L pin ENA at ff_0p77v_125c and NAND2xp5_SL pin B at ss_0p63v_100c. It cut the SDFHx1_R session from 74.2 to 61.1 CPU s (a script outside the repository, one core each, before the later cycle was added).

A block that aborts runs again in a new session with half every spacing and half the step limit, at most twice. After that its two states are listed without a value, and the cell gets no library. The constant-current drive and the coupling route retry the same way.

### Resistance floor

The extracted netlists join some nets through 1e-5 ohm resistors, three or four a cell. With them in the deck ngspice took 13 to 14 Newton iterations a time point on DLLx1_ASAP7_75t_R and SDFHx1_ASAP7_75t_R, where DHLx1 takes about 2.3, and SDFHx1 pin CLK cost 249 CPU s for its 16 holding states. Raising those resistors to 1 mOhm brought it to 2.4 iterations a point. At the currents of these cells 1 mOhm drops nanovolts.

So the `.sp` copy raises every resistor below 1 mOhm to 1 mOhm (`RESISTANCE_FLOOR_OHM` in `alder/kit.py`), and its first line says so. The fidelity check expects exactly that value for those resistors and the kit's own value for every other element, so any other change still fails it. The plain `.cdl` netlists hold no resistors and are copied as before.

We measured the floor before adopting it, on every holding state of every pin of the R cells at tt_0p70v_25c, with pin CLK alone of SDFHx1 and no INVx1: 158 pin states, each measured once with the kit's values and once with the floor. A short script outside the repository called `measure_pin` of `alder/measure/capacitance.py` for both, on this machine, while this change was being written. The largest difference was 0.18%, on SDFHx1 pin CLK, and below 0.04% on every other pin. The CPU time fell from 553 s to 229 s, and on SDFHx1 pin CLK from 249 s to 28 s.

### Second simulations

Three second simulations check the charge method, in `python -m alder second`, which `make` runs. The first two are at DFFHQNx2_ASAP7_75t_R pin D at tt_0p70v_25c.

- CLK high, where D drives gates alone: an AC analysis at 1 GHz at both DC levels of D, with a `.nodeset` on every node from the transient, must agree with the charge method within 5%. An AC point sees no switching charge, so it reads the same value with CLK low.
- CLK low, where D also switches the master latch's input stage: after the writes and the unmeasured cycles a switch lets go of D, and a 5 uA current source drives it away from the state. C = I t / dV between 10% and 90% of the swing must agree within 10%.
- The same drive at ICGx3_ASAP7_75t_L pin ENA at ff_0p77v_125c with CLK low and SE high, the CI sample's worst pin state under the earlier tail check (2.96%), where floating stack nodes sit beside ENA.

`make signoff-full` adds the drive at SDFHx1_ASAP7_75t_SL pin D at ff_0p77v_125c with CLK and SE high, and at NAND2xp5_ASAP7_75t_SL pin B at ss_0p63v_100c with A low, both within 10%, in `reports/capacitance_sweep_alder_full.md`. `tests/test_capacitance.py` runs the SDFHx1 state too.

The drive current sets how far the input stage has switched when D reaches 90%. We use 5 uA, at which 10% to 90% of 0.7 V on 0.55 fF takes about 60 ps. In a probe during development the same drive at 20 uA read 7% (rising) and 10% (falling) below the charge method, because the master's input stage was still switching when D reached 90%.

### Figures

The figures come from `.ci/run` on a clean clone of commit 9713a84, pinned to two cores with `taskset -c 0,1` while `make signoff-full` ran on the other six. The CI run of c5ba966 wrote the same values into `reports/capacitance_alder.md`, which we committed, and took 3043.8 CPU s for them. Values at tt_0p70v_25c:

| cell | pin | least value and its state | largest value and its state |
|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | D | 0.4406 fF, CLK=1 D=0 QN=0, rise | 0.5532 fF, CLK=0 D=0 QN=0, rise |
| DFFHQNx2_ASAP7_75t_R | CLK | 0.4697 fF, CLK=1 D=1 QN=0, fall | 0.4698 fF, CLK=0 D=0 QN=1, rise |
| DHLx1_ASAP7_75t_R | D | 0.4299 fF, CLK=0 D=0 Q=1, rise | 0.5442 fF, CLK=1 D=0 Q=0, rise |
| DLLx1_ASAP7_75t_R | D | 0.4340 fF, CLK=1 D=0 Q=1, rise | 0.5503 fF, CLK=0 D=0 Q=0, rise |
| ICGx3_ASAP7_75t_R | CLK | 1.6304 fF, CLK=1 ENA=0 SE=0 GCLK=0, fall | 2.1151 fF, CLK=0 ENA=1 SE=0 GCLK=0, rise |
| ICGx3_ASAP7_75t_R | ENA | 0.2565 fF, CLK=0 ENA=1 SE=1 GCLK=0, fall | 0.4217 fF, CLK=1 ENA=0 SE=0 GCLK=0, rise |
| SDFHx1_ASAP7_75t_R | D | 0.3675 fF, CLK=0 SE=1 D=0 SI=0 QN=1, rise | 0.5363 fF, CLK=0 SE=0 D=1 SI=0 QN=1, fall |
| SDFHx1_ASAP7_75t_R | SE | 0.7914 fF, CLK=0 SE=0 D=1 SI=0 QN=1, rise | 1.0537 fF, CLK=0 SE=1 D=0 SI=1 QN=1, fall |
| DFFASRHQNx1_ASAP7_75t_R | D | 0.4416 fF, CLK=1 D=0 RESETN=1 SETN=1 QN=0, rise | 0.5543 fF, CLK=0 D=0 RESETN=1 SETN=0 QN=0, rise |
| DFFASRHQNx1_ASAP7_75t_R | SETN | 0.8314 fF, CLK=0 D=1 RESETN=1 SETN=1 QN=0, fall | 1.0854 fF, CLK=0 D=0 RESETN=0 SETN=1 QN=1, fall |
| NAND2xp5_ASAP7_75t_R | B | 0.2954 fF, A=0 B=0, rise | 0.5154 fF, A=1 B=1, fall |
| INVx1_ASAP7_75t_R | A | 0.6133 fF, A=0, rise | 0.6151 fF, A=1, fall |

- The data, enable, scan and asynchronous inputs of the sequential cells read 22% to 73% more in their largest state than in their least, and NAND2xp5 pin B reads 75% more with A high, where B switches the output. A clock input varies by 0.6% or less, except the clock gate's CLK, which also drives GCLK's stage when IQ is high (30% to 34%).
- The second simulations in the same run: with CLK high the charge method read between 0.4% below and 0.5% above the AC value (0.4406 to 0.4450 fF against 0.4426 fF). With CLK low it read 2.0% to 2.8% below the drive (0.5494 to 0.5532 fF against 0.5604 to 0.5689 fF). At ICGx3_L pin ENA at ff_0p77v_125c it read 0.7% and 2.6% below the drive (0.2874 and 0.2744 fF against 0.2895 and 0.2819 fF).
- The capacitance of the CI sample, 1368 pin states in 105 sessions at three corners, took 2804.6 CPU s, 2.05 CPU s a pin state. No pin state was listed, and no cell is left out for its capacitance. SDFHx1_R, ICGx3_L and ICGx3_SL at ff_0p77v_125c, left out under the earlier tail check, are back in the committed Liberty.
- The largest move to the later cycle in the CI sample was +0.46%, on NAND2xp5_R pin B at tt_0p60v_25c in state A=0 B=0, and +0.45% on the same state at the other two corners.
- CI holds every state at every corner, so the reduced CI mode of the plan, with every state at tt_0p70v_25c and only each pin's largest state at the other corners, is not built.
- Against a 1 ps step and 1 ps breakpoints throughout, on DFFHQNx2_ASAP7_75t_R pin D at tt_0p70v_25c with CLK low and QN high, the step scheme read 0.55316 fF against 0.55300 fF rising and 0.54946 fF against 0.54885 fF falling, in 4.0 CPU s against 96.5 (a run of `tests/test_capacitance.py::test_edge_grid_agrees_with_a_fine_step_throughout` with `pytest -s` on this machine at commit 015d6f3). The test asks for 0.5%.

## Checks of the written Liberty

`make check` reads every merged library back with liberty-parser and compares it with the result files. It computes each figure itself and shares no helper with the writer, so that a writer bug cannot agree with itself.

| check | compares | bound |
|---|---|---|
| read-back | each `leakage_power` value with the state its `when` names, scaled to the library's unit | the same print at six significant digits, the writer's precision |
| power pins | the `related_pg_pin` of every `leakage_power` group | VDD, or VSS with value 0 |
| convention | `cell_leakage_power` with the mean of the cell's states | 0.1% |
| coverage | the `when` strings with the cell table's reachable states | each state once |
| capacitance | each input's three capacitances with its largest measured rise and fall | 1e-5 |
| closure | the `.op` against its closure run, worked out again (section Acceptance) | 0.1% of the cell's smallest state |

- The read-back held each value within 5% or 0.5 pW until the two-corner CI sample. That is the acceptance bound between two runs, so a writer that wrote the `.op` value in place of the transient, or added the input power, passed. At six digits both fail (`tests/test_checks.py`).
- With `--cells`, `lib` writes the cell libraries alone and `check` reads them, so one cell can be written and checked at one corner without touching the merged libraries. A selection writes its closure report to `build/reports/`, and there a pending row is not judged stale.

## Failures

Failures fall into two classes, told apart in `alder/ngspice.py` and `alder/measure/leakage.py`.

- Job errors stop the command with a non-zero exit and leave no result file: a non-zero ngspice exit, a parse or model error in the log, an OSDI file that is missing or does not load, a measure missing from every state of a session, or a state block that never closes.
- Numerical failures of one state are retried at most twice: "timestep too small", an operating point that does not converge, a measure out of interval in that state alone, a write or level check that fails, and a node or output out of range. The state is then listed.

A run whose analysis stopped is its own reason. Its vectors end where the run stopped, so no level, range or measure is read from them, and the record names the abort lines alone. Before this rule, a recorded retry reason also named a range miss read from an aborted run, `x1.pd2 at T 0.8586 V outside -10% to 110% of VDD`.

Each retry changes how the first operating point is found and halves the breakpoint spacing about each vector boundary, over the same span. It never halves the hold step, so that a retry at T = 64 us does not cost four times the points.

| run | first operating point | grid about each edge | hold step |
|---|---|---|---|
| first | ngspice's default: direct Newton, then gmin and source stepping | 5 ps | min(5 ns, W/25) |
| first retry | `option noopiter`, straight to gmin stepping | 2.5 ps | the same |
| second retry | `option noopiter gminsteps=0`, source stepping alone | 1.25 ps | the same |

BUFx2_SL in state A=1 at ff_0p77v_0c is the case for the ladder. With ground on VSS, the default route put Y at 2.1e16 V, and the old retries, which changed only the step and the grid, repeated it. Both retry settings reach Y = 0.77 V (`tests/test_resolution.py::test_each_rung_of_the_ladder_on_the_old_runaway`). With ground on VDD the default route itself finds the right solution, so the state passes in its first run, at 5527.48 pW against 5527.48 pW from its `.op` (`::test_buffer_high_at_ff_cold_passes_and_matches_its_op`). `tests/test_leakage.py::test_failing_operating_point_runs_each_retry_step_once` shows the three settings and grids, each run once, on a state whose operating point always fails.

A grid of 20 ps aborts DFFHQNx2_R in state CLK=1 D=1 QN=1 at tt_0p70v_25c at a clock edge, and the first retry, at 10 ps, passes under either scheme (`::test_retry_with_finer_grid_rescues_an_abort`). With the 20 ps grid kept through the retries, `writes` aborts in all three runs. `edges` aborted in the first two and passed in the third, with source stepping alone (a probe script on the work tree of this change), so `::test_retry_of_step_limit_alone_repeats_the_abort` runs on the `writes` grid.

No value is ever filled in for a failed run. A cell with a state that is not ok gets no per-cell library, any older one is removed, and the cell stays out of the merged library.

## Job pool and cache

A job is one cell at one corner for leakage, with its sessions, retries, extensions and `.op` runs, and one pin at one corner for capacitance. joblib runs the jobs with `ALDER_JOBS` workers, by default every core that the process may use. Each job prints one line as it ends, with the count of its ngspice runs that hit and missed the cache.

### Cache

Every ngspice run of the `leakage` and `capacitance` commands is looked up in the cache before it runs. That covers the transient session of each pass, each pin session, and each acceptance and closure `.op`. A `.op` deck is rendered from the transient log, cached or fresh, and then looked up by its own key, so an edit of `op.sp` or of the `.nodeset` code reruns the `.op` runs alone (design review row 18).

| part of the key | why |
|---|---|
| rendered deck text and its file name | the deck itself, with every path, level and option |
| `.spiceinit` text | `ngbehavior`, `num_threads` and the OSDI path |
| bytes of every file the deck includes, followed through nested includes | the model card and the cell's netlist copy |
| bytes of the OSDI file | the compiled BSIM-CMG model |
| whole output of `ngspice -v` | the build, its solver and its date |
| SHA-256 of the ngspice executable | a rebuild with the same banner |

- The key is the SHA-256 of those parts. `ALDER_CACHE` names the folder, by default `build/cache`.
- An entry holds the deck, the raw log and `entry.json` with the digests and size of both and the CPU seconds of the run. It is written under a temporary name and renamed, so a reader sees a whole entry or none.
- The record is parsed from the log on every read, so a parser fix takes effect without a rerun. A hit copies the deck and the log into the run folder, so every number still has both beside it.
- An entry that cannot be read whole is reported on stderr, noted as unreadable, run again and replaced. That covers a garbled `entry.json`, a missing or truncated log, a log whose digest differs, a stored deck unlike the rendered one, and a log that lacks a state's `alder state N end` line. It is never read as a value.
- Job errors are never stored. A numerical failure is stored like any log, because its retry renders another deck.
- Each command prints its cache counts, the name of its record and the CPU seconds that ngspice spent in this run. A hit reports the CPU seconds of the run that made the entry, so the result files and reports read the same on a rerun.
- `$ALDER_CACHE/record/<host>-<pid>.tsv` holds one line a lookup: the command's record name, hit, miss or unreadable, the key, the run folder, the deck and the reason.
- CI starts from an empty build folder, so every lookup misses there. The cache serves reruns in a work tree.
- The checks and probes that simulate again (`second`, `netlist-choice`, `fine-step`, `off-current`, `downstream-spice` and `hold-benchmark`) do not use the cache, so each of their runs is fresh.
- The deck text holds absolute paths, so two clones share no entries. The `ngspice -v` output and the executable digest are read once a process.

### Acceptance run

`tests/test_cache_acceptance.py` copies the kit's model folder, characterises INVx1_R and BUFx2_R at tt_0p70v_25c and ff_0p77v_125c through the `leakage` and `capacitance` commands, and then changes one input at a time. It judges each step from the cache's own record. The counts below are from its run in the work tree before this note was committed.

| step | ff_0p77v_125c | tt_0p70v_25c |
|---|---|---|
| first run | 12 miss | 12 miss |
| nothing changed | 12 hit | 12 hit |
| `phig` of `nmos_rvt` in the copied `7nm_FF.pm` from 4.372 to 4.373 | 12 miss | 12 hit |
| `nfin` of one device in the INVx1_R `.cdl` copy | 5 miss, 7 hit | 5 miss, 7 hit |
| the same in the INVx1_R `.sp` copy | 1 miss, 11 hit | 1 miss, 11 hit |
| one byte added to the copied OSDI file | 12 miss | 12 miss |

- Leakage reads the `.cdl` copy and capacitance the `.sp` copy, so the `.cdl` edit reruns the INVx1_R transient, `.op` and closure runs, and the `.sp` edit its pin session alone. Every other entry hits.
- After the unchanged run the cell Liberty written from the results is the same to the byte. The test writes it with the library writer, because `lib` gates a flavour on 20 states against the kit and two small cells hold eight.

## Leakage figures

The figures below come from `.ci/run` on a clean clone of commit c5ba966, pinned to two cores while `make signoff-full` ran on the other six for most of its length. `make report` in that run wrote `reports/leakage_summary.md`, `reports/extremes.md` and `reports/slow_states_alder.md`, and `make check` wrote `reports/closure_alder.md`. We committed all four. The CPU seconds include each state's share of its ngspice session, its extension passes and both `.op` runs.

| kind | states at three corners | CPU s a state | held past 2 us | listed | closure misses |
|---|---|---|---|---|---|
| DFFHQNx2 | 24 | 2.15 | 0 | 0 | 0 |
| DHLx1 | 18 | 1.64 | 0 | 0 | 0 |
| DLLx1 | 18 | 1.68 | 0 | 0 | 0 |
| ICGx3, R, L and SL | 108 | 2.29 | 1 | 0 | 0 |
| SDFHx1 | 96 | 3.70 | 11 | 0 | 1 |
| DFFASRHQNx1, R, L and SL | 180 | 3.75 | 10 | 0 | 0 |
| INVx1 | 6 | 0.17 | 0 | 0 | 0 |
| BUFx2 | 6 | 0.27 | 0 | 0 | 0 |
| NAND2xp5 | 12 | 0.27 | 0 | 0 | 1 |

Every state settled and passed its `.op`, so SDFHx1_R is back in the library at tt_0p70v_25c. Of the 22 states held past 2 us, the node test alone doubled 9 at least once while their windows agreed. The two closure misses are NAND2xp5_R A=0 B=0 at 0.211% and SDFHx1_R CLK=1 SE=0 D=1 SI=1 QN=0 at 0.193% of their states, both at tt_0p70v_25c.

### Cost

| run | states | CPU s a state | states per CPU second | held past 2 us |
|---|---|---|---|---|
| CI sample, CI run of 6174010, alone on the machine | 468 | 1.90 | 0.525 | 14 |
| CI sample, CI run of 9713a84, machine shared | 468 | 2.30 | 0.436 | not counted |
| CI sample, CI run of c5ba966, machine shared | 468 | 2.98 | 0.336 | 22 |
| full library, `make signoff-full` at 015d6f3 | 1380 | 2.35 | 0.426 | not counted |
| full library, `make signoff-full` at c5ba966 | 1380 | 3.10 | 0.323 | 77 |

- The node test costs the doublings it asks for. In the full run at c5ba966 it alone doubled 57 of the 77 states held past 2 us at least once, and SDFHx1_R in state CLK=1 SE=0 D=1 SI=0 QN=0 at ff_0p77v_0c ran to the last doubling, T = 64 us, where it settled at 100.332 pW against 100.279 pW from its `.op` (92.9 CPU s).
- A run is no dearer than before. Cell by cell at tt_0p70v_25c with no extension, one process a core on cores 2 and 3 while CI used 0 and 1, the code of 6174010 and of c5ba966 took 2.39 and 2.34 CPU s a state on DFFHQNx2_R, 2.41 and 2.42 on SDFHx1_R, and 0.160 and 0.177 on INVx1_R. The second `.op` is inside those figures. The probe ran `leakage.characterise` of each checkout from a script outside the repository.
- CPU seconds on this machine also move with its load. The two CI runs of the same 468 states before the node test differ by 20%.

## Slow states

SDFHx1 and DFFASRHQNx1 have the most stack nodes between off devices, and the lowered supply and the hot corner are where those nodes settle slowest. `make` writes `reports/slow_states_alder.md` for the CI sample, at ff_0p77v_125c alone since CI left tt_0p60v_25c, and `make signoff-full` writes `reports/slow_states_alder_full.md` for every flavour at both corners. Each gives the number of states that settled at each T, names every state that needed more than 2 us, and lists any state that never settled or failed its `.op`.

Each report also names, for every doubling, the test that asked for it: the windows, the node test, or both. In the run of `make signoff-full` at commit c5ba966 every one of the 312 states of the two kinds at those two corners settled and passed its `.op`. The node test alone asked for a doubling of 3 of the 10 states held past 2 us.

| cell | corner | states | settled at 2 us | at 4 us | at 8 us |
|---|---|---|---|---|---|
| SDFHx1_ASAP7_75t_R | tt_0p60v_25c | 32 | 27 | 3 | 2 |
| DFFASRHQNx1_ASAP7_75t_R | tt_0p60v_25c | 20 | 15 | 2 | 3 |
| every other cell of the two kinds at the two corners | | 260 | 260 | 0 | 0 |

Slow states also turn up elsewhere, and most of them at tt_0p70v_25c and ff_0p77v_0c. SDFHx1_ASAP7_75t_R in state CLK=1 SE=0 D=0 SI=1 QN=1 at tt_0p70v_25c settled at 2 us by the window test alone, at 152.5 pW, 6.8% under its `.op`, and was rejected. The node test now holds it to 8 us (section Settle check). In the same run the state CLK=1 SE=0 D=1 SI=0 QN=0 of that cell at ff_0p77v_0c needed 64 us, the last doubling.

## Budgets

CI must end within 60 minutes on two cores: installs, tests, characterisation of the sample, the `.op` runs, pin capacitance and sign-off with its faults. We sized the sample from the cost of each kind measured in `make` runs on this machine. The table below holds the runs of the CI sample at three corners, up to commit c5ba966. Section Two corners gives the runs since the sample moved to two.

| part | size | CI run of 3cc3beb | CI run of 31ce722 | CI run of 0c42d15 | CI run of 5e7a565 | CI run of 9713a84 | CI run of c5ba966 |
|---|---|---|---|---|---|---|---|
| installs and `make venv` | | not timed | 64 s | 70 s | 71 s | 49 s | 64 s |
| tests, `make test` | 348, 350, 413, 460, 516 and 565 tests | 401 s | 351 s | 288 s | 353 s | 404 s | 516 s |
| characterisation, `make` | 468 states, 1368 pin states | not timed | 2019 s | 1650 s | 2218 s | 2377 s | 2654 s |
| of which leakage | 468 states | 1494 CPU s, 3.19 a state | not summed | not summed | not summed | 1074 CPU s, 2.30 a state | 1394 CPU s, 2.98 a state |
| of which pin capacitance | 1368 pin states | 2348 CPU s, 1.72 a pin state | 2180 CPU s, 1.59 a pin state | not summed | 2001 CPU s, 1.46 a pin state | 2805 CPU s, 2.05 a pin state | 3044 CPU s, 2.23 a pin state |
| of which the late span of pin capacitance | 1368 pin states | not built | not built | not built | not built | about 320 to 480 CPU s, estimated | not estimated |
| of which downstream | three designs on R at three corners, shift16 whole | not built | not built | whole shift16 137 CPU s | whole shift16 224 CPU s | whole shift16 149 CPU s | whole shift16 148 CPU s |
| sign-off | logic, arcs, five faults | 103 s, 124 s and 263 s | 362 s in all | 243 s in all | 354 s in all | 371 s in all | 365 s in all |
| whole `.ci/run` | | 3059 s, 51.0 minutes | 2796 s, 46.6 minutes | 2251 s, 37.5 minutes | 2996 s, 49.9 minutes | 3201 s, 53.4 minutes | 3599 s, 60.0 minutes |

- All six runs were `CI=true bash .ci/run` on a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, and all shared the machine with `make signoff-full` on the other six cores. The stage times of the last four runs come from the lines that `.ci/run` prints. The fourth run added the kit comparison and the input-current measures, and shared the machine with a `make signoff-full` that ran leakage and capacitance over its whole length. So did the fifth, which measured pin capacitance as the charge of the transition, with three unmeasured cycles and three measured ones a block. In its first minutes the third run also shared its two cores with the tests of a CI run that we had stopped.
- The sample holds every kind in R and DFFASRHQNx1 and ICGx3 in L and SL at all three corners of the CI limits. L and SL keep the two new corners.
- The same 1368 pin states took 1699 CPU s in an earlier run of `make` with five workers at the code of 3cc3beb, so sharing the machine cost the CI runs up to 38% on capacitance. The margin under 60 minutes is 9 to 22 minutes. The CI run of f4cd7ac, alone on the machine, took 2165 s.
- Before the resistance floor, SDFHx1 pin capacitance alone would have cost about 1400 CPU s a corner, and the sample would not have fitted.
- The late span is not timed apart in a run. We estimated its share from two sessions at tt_0p70v_25c, each run with the late end at 10 ns and at 1.25 ns, on one core each: SDFHx1_R pin D took 51.5 and 45.6 CPU s (11.5% for the late span) and DFFASRHQNx1_R pin D 37.5 and 31.1 CPU s (17%). A script outside the repository called `measure_pin` of the work tree at 9713a84's capacitance code for this. The row applies those shares to the run's 2805 CPU s.
- Against the run of 5e7a565 the pin capacitance took 40% more CPU time: each block now runs three unmeasured cycles and three measured ones, each 10 ns long, where it ran one of each with a 1 ns tail. The CI run still ended 6.6 minutes inside the hour while it shared the machine.
- The run of c5ba966 brought the node test, the second `.op` and 49 more tests. Its leakage took 30% more CPU time than at 9713a84, from the doublings that the node test asks for (section Cost), and its tests 112 s more. It ended at 3599 s, one second inside the hour, while `make signoff-full` ran beside it for 55 of its 60 minutes. Sign-off failed there on the committed Liberty, which still lacked SDFHx1_R at tt_0p70v_25c, and the Liberty of `lib/` comes from that run.
- Two CI runs in the new layout, of 0321da7 and e0ea169, did the same work alone on the machine and took 3120 s and 3705 s. The second is over the hour, so the budget stands in `signoff/pending` as `spec:budget:ci` until the cheaper hold of the cache issue or the cut of L and SL at the two new corners brings the margin back.
- pytest runs on one core for most of its length, and the second core waited. `.ci/run` now starts `make test` beside `make all` and prints the tests' output whole when they end, and a failure of either fails the run. The first run in that layout is the CI run of the commit that brings this note, and its times are not in the table.

### Two corners

The locked CI limits now hold tt_0p70v_25c and ff_0p77v_125c, and no longer tt_0p60v_25c. tt_0p60v_25c stays in the full library of `make signoff-full` with the other two shipped corners, and its figures stand in `reports/alder_full_run.md` and the other `reports/*_alder_full.md`, now of the run at 31783a8 (section Full library). The cells of the CI sample do not change: every kind in R, and DFFASRHQNx1 and ICGx3 in L and SL, 312 states and 912 pin states.

| stage | CI run of 0321da7, three corners | CI run of e0ea169, three corners | CI run of 2d7f729, two corners | CI run of 8a74a33, two corners |
|---|---|---|---|---|
| installs and `make venv` | not kept | not kept | 60 s | 79 s |
| tests, `make test`, beside the characterisation | 565 tests, ended at 900 s | 565 tests, ended at 1034 s | 628 tests in 1108 s, ended at 1171 s | 628 tests in 848 s, ended at 931 s |
| characterisation, `make all` | ended at 2807 s | ended at 3352 s | 2784 s, ended at 2844 s | 2469 s, ended at 2548 s |
| of which leakage | 1375 CPU s, 468 states | not kept | 952 s, 1197 CPU s, 312 states, 3.84 CPU s a state | 816 s, 990 CPU s, 312 states, 3.17 CPU s a state |
| of which pin capacitance | 2701 CPU s, 1368 pin states | not kept | 1267 s, 2419 CPU s, 912 pin states, 2.65 CPU s a pin state | 1153 s, 2263 CPU s, 912 pin states, 2.48 CPU s a pin state |
| of which downstream | not kept | not kept | 255 s: mapping 10 s, whole shift16 245 s | 221 s: mapping 8 s, whole shift16 213 s |
| sign-off | 313 s | 353 s | 435 s, of which faults 293 s | 362 s, of which faults 261 s |
| whole `.ci/run` | 3120 s, 52.0 minutes | 3705 s, 61.75 minutes | 3279 s, 54.7 minutes | 2910 s, 48.5 minutes |

- Each run was `CI=true bash .ci/run` on a clean clone with an empty HOME, pinned to two cores with `taskset -c 0,1`, alone on the machine. The runs of 0321da7 and e0ea169 printed the end of the tests, of the characterisation as a whole and of sign-off, and no wall time for leakage, capacitance or downstream apart. The CPU seconds of 0321da7 were summed from its own lines, and those of e0ea169 were not kept.
- Each `python -m alder` command now ends with a line `alder: <command> ended in N s`, and leakage sums its CPU seconds, so the two-corner runs give every stage.
- Both two-corner runs ended SIGNOFF PASS, with 628 tests passed, every state ok and the two listed closure misses. The second run differs from the first in reports and this note only. The first took 54.7 minutes and the second 48.5, so one of the two is over the 50 minutes that would clear the row. The same work varied by 12.7% between them, as earlier runs varied by 19%.
- Dropping a third of the states saved less than a third of the time, because each unit of work cost more. Leakage took 3.84 and 3.17 CPU s a state against 2.94 at 0321da7, and capacitance 2.65 and 2.48 CPU s a pin state against 1.97. The two CI workers share their two cores with pytest, which ran 1108 and 848 s against 822 s at 0321da7, with 63 more tests.
- The machine itself is slower than it was. DFFHQNx2_R at tt_0p70v_25c took 2.55 CPU s a state alone on one core of the idle machine after the first run, where the probe of section Cost read 2.34 at c5ba966 with CI on two other cores. The leakage method has not changed since. The `make` run of the work tree before 2d7f729, with six workers on six cores and the tests on the other two, took 2238 CPU s for the same pin capacitance.
- The row `spec:budget:ci` stayed in `signoff/pending` with the figures of both runs, until the runs of the next section. The architecture's further cut, L and SL leaving ff_0p77v_125c, is not taken.

### Edges hold, cache and kept header in CI

Two more clean-clone CI runs took the same sample with the `edges` hold, the cache and the parsed shipped header kept in `build/kit/`. The cache misses on every run in CI, which starts from an empty build folder (section Job pool and cache), so it saves nothing there. The last run of the two-corner table above is repeated for comparison.

| stage | CI run of 8a74a33, `writes` | CI run of e6e24b3, `edges` | CI run of 628b901, `edges` |
|---|---|---|---|
| installs and `make venv` | 79 s | 75 s | 78 s |
| tests, `make test`, beside the characterisation | 628 tests in 848 s, ended at 931 s | 670 tests in 1161 s, ended at 1240 s | 670 tests in 917 s, ended at 999 s |
| characterisation, `make all` | 2469 s, ended at 2548 s | 1865 s, ended at 1940 s | 1715 s, ended at 1793 s |
| of which leakage | 816 s, 990 CPU s, 3.17 CPU s a state | 262 s, 293.5 CPU s, 0.94 CPU s a state | 276 s, 300.5 CPU s, 0.96 CPU s a state |
| of which pin capacitance | 1153 s, 2263 CPU s, 2.48 CPU s a pin state | 1270 s, 1939.8 CPU s, 2.13 CPU s a pin state | 1073 s, 1720.5 CPU s, 1.89 CPU s a pin state |
| of which `corners`, reading the shipped header | not kept | 24 s | 21 s |
| of which downstream | 221 s: mapping 8 s, whole shift16 213 s | 147 s: mapping 6 s, whole shift16 141 s | 179 s: mapping 8 s, whole shift16 171 s |
| sign-off | 362 s, of which faults 261 s | 237 s, of which faults 125 s | 235 s, of which faults 146 s |
| whole `.ci/run` | 2910 s, 48.5 minutes | 2177 s, 36.3 minutes | 2028 s, 33.8 minutes |

- Each run was `CI=true bash .ci/run` on a clean clone with shared/ beside it and an empty HOME, pinned to two cores with `taskset -c 0,1`, alone on the machine. Both ended SIGNOFF PASS with 670 tests passed and every state and pin state ok. The second differs from the first in reports only, and the committed CI reports come from the first.
- Leakage took 0.94 and 0.96 CPU s a state against 3.17 and 3.84 under `writes`. No closure miss remains in the CI sample, so the row `closure:alder` left `signoff/pending` with this change.
- Each fault of sign-off runs `lib` and `check` on a copy of the build, and each read the shipped header again, about 25 s a read. With the parsed header kept under the key of the twelve files, the faults took 125 and 146 s against 261 and 293 s.
- The tests took 1161 and 917 s against 848 s at 8a74a33. They now start a dask cluster of two worker processes and run the cache acceptance, about three minutes of CPU time between them, and they share the two cores with the characterisation as before.
- Both runs ended within 50 minutes, 13.7 and 16.2 minutes inside the mark that clears the budget, so the row `spec:budget:ci` left `signoff/pending`. The margin under the hour is 23.7 and 26.2 minutes, against the arcs of the next issue.

### With the timing arcs

From de33a97 on, CI also measures the arcs of the timing sample. Its stage times are in `doc/timing.md`, section Budgets.

### Hold scheme

The leakage transient now holds its 5 ps grid about each vector boundary alone and lets the hold step grow to 5 ns (`edges`, section Time step). We measured it against the first version (`writes`) before adopting it. `python -m alder hold-benchmark` (`make hold-benchmark`) runs both schemes on the same states in one run, each in its own run folder under `<runs>/hold_benchmark/<scheme>/`, and writes `reports/hold_benchmark.md`. By default it takes every state of DFFHQNx2_ASAP7_75t_R and DHLx1_ASAP7_75t_R at tt_0p70v_25c, and `--cells` and `--corners` choose others. A state that fails or does not settle under either scheme fails the command.

| scheme | 5 ps grid | hold step | retry |
|---|---|---|---|
| `writes`, the first version | from time 0 to 150 ps after the last input edge | min(1 ns, W/25) | halves the spacing |
| `edges`, in use | from 10 ps before to 160 ps after each vector boundary of the longest sequence | min(5 ns, W/25) | halves the spacing over the same spans |

All runs below are of commit 18998b2 with uncommitted changes: this change, and the cache and job pool work that was in progress in the same work tree. Neither benchmark run reads the cache. The machine ran other jobs beside ours throughout.

We ran `ALDER_JOBS=2 .venv/bin/python -m alder --runs build/hold/runs --results build/hold/results hold-benchmark` three times in a row. In every run all 14 states settled at T = 2 us under both schemes, with no extension or retry, and passed their `.op`. The window differences were the same in all three runs.

| cell | states | largest w1 difference | largest w2 difference |
|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 8 | -0.015%, CLK=1 D=1 QN=0 | +0.018%, CLK=1 D=0 QN=1 |
| DHLx1_ASAP7_75t_R | 6 | -0.005%, CLK=1 D=0 Q=0 | +0.030%, CLK=0 D=0 Q=0 |

The difference is the `edges` window over the `writes` window, less one. The CPU seconds include extension passes and both `.op` runs.

| cell | scheme | CPU s, runs 1 to 3 | CPU s a proven state | states per CPU second |
|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | `writes` | 25.49, 19.66, 14.60 | 3.19, 2.46, 1.83 | 0.314, 0.407, 0.548 |
| DFFHQNx2_ASAP7_75t_R | `edges` | 4.23, 4.90, 5.68 | 0.53, 0.61, 0.71 | 1.891, 1.634, 1.409 |
| DHLx1_ASAP7_75t_R | `writes` | 10.24, 11.11, 10.67 | 1.71, 1.85, 1.78 | 0.586, 0.540, 0.563 |
| DHLx1_ASAP7_75t_R | `edges` | 5.34, 3.31, 4.55 | 0.89, 0.55, 0.76 | 1.124, 1.814, 1.319 |

- `edges` took 2.6 to 6.0 times less CPU time than `writes` on DFFHQNx2_R and 1.9 to 3.4 times less on DHLx1_R. The same decks moved by up to 75% between runs, with the load of the machine, so the ratio of one run is worth more than its absolute figures. `reports/hold_benchmark.md` holds the third run.
- The probe reported in the issue had found 1.52 against 0.68 and 1.18 against 0.47 CPU s a state, ratios of 2.2 and 2.5. Our ratios exceed the first in every run and bracket the second.

We then ran the same benchmark five times in a row on the idle machine, with one worker pinned to one core: `ALDER_JOBS=1 taskset -c 3 .venv/bin/python -m alder --runs build/hold/idle_runsN --results build/hold/idle_resultsN hold-benchmark`, on the same work tree. Every state settled at 2 us under both schemes and passed its `.op`, and the window differences were those of the table above. `reports/hold_benchmark.md` holds the fifth run.

| cell | scheme | CPU s a proven state, idle runs 1 to 5 |
|---|---|---|
| DFFHQNx2_ASAP7_75t_R | `writes` | 2.254, 1.681, 1.607, 1.484, 1.961 |
| DFFHQNx2_ASAP7_75t_R | `edges` | 1.131, 0.514, 0.464, 0.450, 0.517 |
| DHLx1_ASAP7_75t_R | `writes` | 2.558, 1.264, 1.125, 1.197, 1.238 |
| DHLx1_ASAP7_75t_R | `edges` | 0.743, 0.479, 0.383, 0.434, 0.529 |

- The aim of 0.5 CPU s a proven state on DFFHQNx2_R is met in idle runs 3 and 4, missed by 3% in runs 2 and 5 and by a factor of 2.3 in run 1. So it is not met reliably, and the row `spec:budget:hold` of `signoff/pending` says so.
- The first run cost twice the others under both schemes. We ran the stored `edges` session deck of DFFHQNx2_R alone, pinned to one core, three times between `writes` runs of its twin, and it took 4.62, 4.00 and 4.02 CPU s for its eight states, where the `writes` deck took 12.24, 12.76 and 14.76. The same deck varies by about 15% on this machine from run to run, and more after a pause.
- The hold dominates the `edges` session: at a 5 ns step, 2 us of hold is about 400 time points against about 35 for each vector edge.

The same command with `--cells` naming all 13 cells of the CI sample and `--corners tt_0p70v_25c ff_0p77v_125c`, at `ALDER_JOBS=4`, ran both schemes on all 312 states in 295 s. Every state of both schemes passed its `.op`, and every state settled at the same T under both.

| figure | `writes` | `edges` |
|---|---|---|
| states ok | 312 of 312 | 312 of 312 |
| extensions | 20, all at tt_0p70v_25c | the same 20 |
| retries | 11, each after "timestep too small" 18 to 23 ps after a vector boundary | 0 |
| CPU s | 864.4 | 285.4 |
| CPU s a state | 2.77 | 0.915 |
| closure misses | 2, the two of `reports/closure_alder.md` | 0 |

- The largest window difference was on NAND2xp5_R in state A=0 B=0 at tt_0p70v_25c, +0.120% in w1 and +0.126% in w2. Every other state lay within 0.061% (DLLx1_R, CLK=1 D=0 Q=0 at tt_0p70v_25c), and every state at ff_0p77v_125c within 0.001%.
- That NAND2xp5 state has a floating stack node, and its `.op` moves with the `.nodeset` it is given: 21.8135 pW from the `writes` transient and 21.7772 pW from the `edges` one. The transient lies 0.248% under its own `.op` with `writes` and 0.045% over it with `edges`. This state is one of the two closure misses under `writes`.

Adoption rule: `edges` becomes the default only if every state of the CI sample settles and passes its acceptance at both CI corners. We ran `ALDER_CACHE=build/hold/ci_cache ALDER_JOBS=4 .venv/bin/python -m alder --runs build/hold/ci_runs --results build/hold/ci_results leakage` with `edges` as the default and the default configuration, `signoff/alder.toml`. The cache folder was new, so all 657 runs missed and ran. The result files give status ok for every state: settled, node test passed and acceptance `.op` passed. So `edges` is the default.

| corner | states | ok | extensions | retries | held past 2 us | CPU s | CPU s a state |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 156 | 156 | 20 | 0 | 12 | 167.5 | 1.07 |
| ff_0p77v_125c | 156 | 156 | 0 | 0 | 0 | 130.0 | 0.83 |
| both | 312 | 312 | 20 | 0 | 12 | 297.5 | 0.954 |

| cell | states at two corners | extensions | CPU s a state, adoption run | `writes` beside `edges`, whole sample |
|---|---|---|---|---|
| DFFHQNx2_ASAP7_75t_R | 16 | 0 | 0.750 | 2.125 against 0.573 |
| DHLx1_ASAP7_75t_R | 12 | 0 | 0.705 | 1.333 against 0.750 |
| DLLx1_ASAP7_75t_R | 12 | 0 | 0.659 | 1.718 against 0.637 |
| ICGx3_ASAP7_75t_R | 24 | 1 | 0.801 | 2.126 against 0.657 |
| SDFHx1_ASAP7_75t_R | 64 | 10 | 1.299 | 4.017 against 1.044 |
| DFFASRHQNx1_ASAP7_75t_R | 40 | 9 | 1.289 | 3.664 against 1.573 |
| INVx1_ASAP7_75t_R | 4 | 0 | 0.083 | 0.191 against 0.066 |
| BUFx2_ASAP7_75t_R | 4 | 0 | 0.105 | 0.265 against 0.104 |
| NAND2xp5_ASAP7_75t_R | 8 | 0 | 0.103 | 0.245 against 0.074 |
| DFFASRHQNx1_ASAP7_75t_L | 40 | 0 | 0.881 | 2.581 against 1.107 |
| ICGx3_ASAP7_75t_L | 24 | 0 | 0.905 | 1.843 against 0.712 |
| DFFASRHQNx1_ASAP7_75t_SL | 40 | 0 | 0.938 | 3.213 against 0.767 |
| ICGx3_ASAP7_75t_SL | 24 | 0 | 0.797 | 2.476 against 0.864 |

- No state of the adoption run needed a retry. Its windows are the same as those of the `edges` half of the whole-sample benchmark, state for state.
- Against the CI runs of section Two corners, leakage took 0.954 CPU s a state where the runs of 2d7f729 and 8a74a33 took 3.84 and 3.17 under `writes`. Those runs shared two cores with pytest, and ours ran on four workers beside other jobs, so the fairer figure is the whole-sample benchmark, where the same machine at the same time gave 2.77 against 0.915, a factor of 3.0.
- The 20 extensions fall on the same states under both schemes, asked for by the window test, the node test or both. SDFHx1_R and DFFASRHQNx1_R at tt_0p70v_25c reach T = 16 us.
- Neither closure miss of `reports/closure_alder.md` appears under `edges`, in the adoption run or in the whole-sample benchmark. The `writes` half of the benchmark reproduced both.
- `make fine-step` and `make signoff-full` have run under `edges` (sections Step scheme against a fine step and Full library). The whole shift16 run keeps `writes`. The CI runs under `edges` are in section Edges hold, cache and kept header in CI.

## Full library

`make signoff-full` characterises the 27 cells of `signoff/alder_full.toml` at the five corners of the full limits in `build/full/`, from an empty folder, and then runs our checks and `signoff run signoff/alder_full.toml`. `reports/alder_full_run.md` gives, per cell and corner, the states ok and listed and the CPU seconds a state.

Its run under the `edges` hold, at commit 628b901 in the work tree with this note's edits uncommitted, took 42.0 minutes of wall time with six workers, from characterisation to sign-off, alone on the machine, and ended SIGNOFF PASS. The run at c5ba966 took 51.4 minutes on six cores under `writes`, while a CI run used the other two for most of it. `make fine-step` ran after it in the same clone.

| figure | run at 015d6f3 | run at c5ba966 | run at 628b901, `edges` | run at de33a97, with arcs |
|---|---|---|---|---|
| leakage states ok | 1376 of 1380 | 1380 of 1380 | 1380 of 1380 | 1380 of 1380, from the cache |
| leakage CPU s a state | 2.35 | 3.10 | 1.13 | 1.13, the cached runs' |
| pin states ok | 3840 of 3840 | 3840 of 3840 | 3840 of 3840 | 3840 of 3840, from the cache |
| capacitance CPU s a pin state | 1.97 | 2.25 | 2.23 | 2.23, the cached runs' |
| cell libraries left out | 4 of 135 | 0 of 135 | 0 of 135 | 0 of 135 |
| downstream pairs passed | 43 of 45 | 45 of 45 | 45 of 45 | 45 of 45 |
| closure misses | not built | 9 of 1380 states | 9 of 1380 states | the same 9 states |

- The four cells that the run at 015d6f3 left out are back. SDFHx1_R at tt_0p70v_25c and ff_0p77v_0c settled under the node test and passed their `.op`. SDFHx1_SL at ff_0p77v_0c passed once the `.op` set the outputs as well (row B17 of `doc/design_review.rst`). BUFx2_SL in state A=1 at ff_0p77v_0c found its first operating point by the default route with ground on VDD, at 5527.48 pW against 5527.48 pW from its `.op`. With BUFx2_SL back, shift16 and the register bank map onto the SL library at ff_0p77v_0c again, and their two rows left `signoff/pending`.
- At c5ba966 the nine closure misses lay between 0.066% and 0.27% of their states: five states of SDFHx1_R, one of DFFASRHQNx1_R, and state A=0 B=0 of NAND2xp5_R at two corners and of NAND2xp5_L at one. Under `edges` nine other states miss, by 0.060% to 0.150% of the state: four of SDFHx1_R, two of DFFASRHQNx1_R, one each of DFFHQNx2_R and ICGx3_R, all at ff_0p77v_0c, and one of DFFASRHQNx1_R at tt_0p60v_25c (`reports/closure_alder_full.md`). No NAND2xp5 state misses now.
- The whole shift16 read -1.791% in R, -0.054% in L and +0.007% in SL against OpenSTA's total under `edges` in the cells, each from a start of 2 us with no doubling, as at c5ba966 (-1.792% in R). L and SL needed one retry each. The whole netlist itself keeps `writes`.
- Every pin state passed both convergence checks, as in the run before.
- The run at de33a97 added the timing arcs of six kinds (`doc/timing.md`, section Figures). It emptied `build/full/` but not the cache, so every leakage and capacitance session was read from the entries of the run at 628b901, with the same figures, and every arc session ran. It took 37.9 minutes on eight workers, of which 24.8 minutes were the arcs, and ended SIGNOFF PASS with arcs at 1857 items.
- The run at 31783a8 added the internal power (`doc/timing.md`, section Figures) and wrote the committed `reports/*_alder_full.md`. It ran in a clean clone with an empty cache, so every session ran, on six workers while a two-core CI run used the other cores. It took 82.6 minutes and ended SIGNOFF PASS. Leakage and pin capacitance read the same figures as the runs before: 1380 of 1380 states, 3840 of 3840 pin states, no cell left out, 45 of 45 downstream pairs, the same 9 closure misses and the same whole shift16. They cost 0.679 CPU s a state and 1.47 CPU s a pin state in this run.
- Sign-off passed the lock, liberty (425 items), logic (135) and arcs (777) in the two runs before it. The rows that stay in `signoff/pending` are the specification's open items, the hold cost and the closure figure, and none of them is sign-off's own.

## What is not covered

- Timing arcs have their own note, `doc/timing.md`. Setup, hold and the arcs of ICGx3, SDFHx1 and DFFASRHQNx1 are not written, and sign-off notes their absence.
- The `.cdl` against `.sp` choice is built (section Netlist choice). The comparison with the kit's shipped tables has its own note, `doc/kit_comparison.md`, and so has the downstream OpenSTA and Yosys run, `doc/downstream.md`.
- A cell that a run leaves out stands in `signoff/pending` by name, corner and error. The runs at c5ba966 left none out.
- The closure of the supply current misses 0.1% of the cell's smallest state in 2 states of the CI sample and 9 of the full library, by up to 0.27% of a state. The two `.op` runs stop at different distances from the solution on floating nodes (section Acceptance), and a tighter Newton tolerance does not converge. The figure stands in `signoff/pending` as `closure:alder` and `closure:alder_full`.
- The whole shift16 run keeps ground on VSS, so its supply current reads on the coarse steps.
- A state that needs more than 64 us is listed, not run longer. SDFHx1_R at ff_0p77v_0c settled at the last doubling.
- The capacitance of an output pin is not written, as for the kit's cells.
