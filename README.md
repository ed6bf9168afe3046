# alder-idle

alder-idle measures the leakage of ASAP7 sequential cells state by state, with the stored value and every input fixed, at corners that the kit's shipped Liberty lacks. It writes Liberty that OpenSTA and Yosys read. Every number in that Liberty comes from our own ngspice runs on the kit's netlists and models, and every run leaves its deck and log under `build/runs/`.

## Set-up and use

On a fresh machine two commands do all the set-up and work:

```
make        # characterise the CI sample at its two corners, write the merged Liberty, run our checks and the downstream run
make test   # the tests
```

`make` creates `.venv` with the pinned packages of `pyproject.toml`, copies each cell's netlist out of the kit, runs the leakage and pin-capacitance decks, measures the delay, transition and internal power tables of the cells in `signoff/alder.arcs.toml` and the internal power of their input pins, and writes one Liberty file per cell and corner under `build/lib/<corner>/` and one merged library per flavour and corner, `build/lib/alder_seq_<flavour>_<corner>.lib`. At tt_0p70v_25c it compares every state with the kit's own table, and a flavour whose median error misses 40% is left out of the Liberty and fails the run. It then maps three small designs onto the merged R libraries with Yosys and compares OpenSTA's `report_power` with our states. `ALDER_JOBS` sets the number of ngspice jobs at once (default: every core). Each job is one ngspice session on one thread. Each ngspice run of `leakage`, `capacitance`, `arcs` and `pin-power` is kept in `build/cache`, or in the folder that `ALDER_CACHE` names, under the SHA-256 of its deck, the files it includes, the OSDI file and the ngspice build. A rerun reads the kept log where none of those changed, and prints the hits and misses of each job (doc/method.md, section Job pool and cache).

The sample of `make` is the CI sample of `signoff/alder.toml`: every kind in R, and DFFASRHQNx1 and ICGx3 in L and SL. INVx1, NAND2xp5, DFFHQNx2 and DHLx1 in R carry timing arcs and internal power. CI characterises it at the two corners of its locked limits, tt_0p70v_25c (shipped, for the kit comparison) and ff_0p77v_125c (new, the hottest). `make signoff-full` builds all 27 cells of `signoff/alder_full.toml` at all five corners, tt_0p60v_25c and the other two shipped corners too, in `build/full/` and signs them off. The figures of the full library, tt_0p60v_25c among them, stand in `reports/alder_full_run.md` and the other `reports/*_alder_full.md`, each with the run that wrote it.

`lib`, `check` and the characterisation commands take `--cells` and `--corners`, so one cell can be written at one corner:

```
.venv/bin/python -m alder --config signoff/alder_full.toml netlists --cells DHLx1_ASAP7_75t_L
.venv/bin/python -m alder --config signoff/alder_full.toml leakage --cells DHLx1_ASAP7_75t_L --corners tt_0p60v_25c
.venv/bin/python -m alder --config signoff/alder_full.toml capacitance --cells DHLx1_ASAP7_75t_L --corners tt_0p60v_25c
.venv/bin/python -m alder --config signoff/alder_full.toml lib --cells DHLx1_ASAP7_75t_L --corners tt_0p60v_25c
.venv/bin/python -m alder --config signoff/alder_full.toml check --cells DHLx1_ASAP7_75t_L --corners tt_0p60v_25c
```

With `--cells`, `lib` writes the cell's own library, `build/lib/<corner>/<cell>.lib`, and leaves the merged libraries as they were, and `check` reads the cell libraries. The kit gate still takes the whole flavour at tt_0p70v_25c, so `lib` needs those results in `build/results/`, and stops with the name of the first missing file otherwise. A report of a selection goes to `build/reports/`, and every report names the command that wrote it.

| target | what it does |
|---|---|
| `make netlists` | one `.cdl` and one `.sp` a cell in `build/netlists/<flavour>/` |
| `make fidelity` | compares each copy with the kit's netlist, device by device and port by port |
| `make leakage` | leakage of every state, `build/results/<corner>/<cell>.json` |
| `make capacitance` | pin capacitance in every holding state on the extracted netlist, `build/results/<corner>/<cell>.cap.json` |
| `make second` | AC and constant-current second simulations against the charge method at DFFHQNx2_R pin D |
| `make arcs` | delay, transition, `rise_power` and `fall_power` tables of the cells of `signoff/alder.arcs.toml` on the extracted netlist, with the unseen-point check, `build/results/<corner>/<cell>.arcs.json` and `reports/arcs_alder.md` (`doc/timing.md`) |
| `make pin-power` | internal power of every input edge that moves no output, from each holding state, `build/results/<corner>/<cell>.power.json` and `reports/pin_power_alder.md` |
| `make arc-fine-step` | the fastest grid point of every arc in the scheme and with the step held at 0.2 ps, delays, transitions and energies, `reports/arc_fine_step_alder.md` |
| `make energy-closure` | each edge of INVx1_R at 320 ps and 0.72 fF in a deck of its own against the written internal power (10%) and its VSS side (1%), `reports/energy_closure_alder.md` |
| `make lib` | per-cell and merged Liberty |
| `make check` | read-back, convention, coverage, pin-capacitance and unseen-point checks, `build/reports/extremes.md`, and the supply-current closure of every state in `reports/closure_alder.md` |
| `make dcalc` | OpenSTA's `report_dcalc` against our interpolation of each arc at two points, `reports/dcalc_alder.md` |
| `make netlist-choice` | a `.op` of ICGx3 with CLK low on the `.cdl` and the `.sp` copy in each flavour at each corner, within 1%, `reports/netlist_choice_alder.md` |
| `make compare` | each state against the kit's `when` group of the same minterm at the shipped corners, with the median gate at tt_0p70v_25c, a CSV and histograms in `build/reports/` and `reports/compare_alder.md` (`doc/kit_comparison.md`) |
| `make downstream` | Yosys maps shift16, a latch bank and a register bank onto each merged R library, OpenSTA's `report_power` with every state fixed is compared with our states, and shift16 runs whole in ngspice at tt_0p70v_25c (`doc/downstream.md`) |
| `make report` | the committed reports in `reports/`, with the slow-state report and the off current of one fin of each device type, and plots in `build/reports/plots/` |
| `make fine-step` | one state of every kind at the step scheme in use and at a 5 ps step throughout, `reports/fine_step.md` |
| `make signoff-full` | the full library from nothing at all five corners, our checks, `signoff run signoff/alder_full.toml`, `reports/alder_full_run.md`, and `reports/capacitance_sweep_alder_full.md` with pin capacitance against ramp, window and drive current, and `reports/timing_alder_full.md` with the arcs of six kinds against their unseen points and the kit, and each pin's energy beside sign-off's |
| `make commit-lib` | copies the merged Liberty to `lib/` for sign-off's rebuilt comparison |
| `make signoff` | `signoff run signoff/alder.toml` |

## Running on a cluster

The job pool runs on this machine unless `ALDER_SCHEDULER` names the address of a dask.distributed scheduler, such as `tcp://host:8786`. The jobs of `leakage`, `capacitance` and the other pooled commands then go to that cluster through joblib's dask backend, and the pool does not read `ALDER_JOBS`. Each pooled command prints one line that says where its jobs go:

```
pool: 8 local workers
pool: scheduler tcp://host:8786, 16 workers, 16 threads
```

Before the first job we send one small job and wait for it. A scheduler that cannot be reached, that has no worker, or whose first job does not come back stops the command with an error that names the address. We never fall back to the local pool. The wait is dask's connect timeout, 30 s unless `DASK_DISTRIBUTED__COMM__TIMEOUTS__CONNECT` sets another.

Every worker must be able to run any job on its own:

- The build folder and the cache folder (`build/cache/`, or the folder that `ALDER_CACHE` names) must be on storage that every worker sees at the same path. The jobs write their decks, logs and cache entries there, and the command reads them back. We make the folder arguments absolute before the jobs leave, so a worker need not start in the project root. The simplest layout is one checkout on shared storage, used by the machine that runs `make` and by every worker.
- Each worker process runs one job at a time on one thread, as a job on this machine does: `dask worker ADDRESS --nthreads 1`, with `--nworkers` giving the number of processes on a machine.
- The scheduler and every worker must import `alder`. The project is not installed, so start them with the project's `.venv` and the project root on `PYTHONPATH`.
- Every worker needs the same kit and tools as this machine: `PDK_ROOT` and `FLOW_HOME` naming the same kit, ngspice 45 with OSDI on `PATH`, and Yosys and OpenSTA for `downstream`.

From the project root of the shared checkout:

```
PYTHONPATH=$PWD .venv/bin/dask scheduler --port 8786  # on one machine
PYTHONPATH=$PWD .venv/bin/dask worker tcp://host:8786 --nthreads 1 --nworkers $(nproc)  # on each worker machine
ALDER_SCHEDULER=tcp://host:8786 make lib
```

## Tools

The machine must provide ngspice 45 with OSDI support, the ASAP7 kit, OpenROAD-flow-scripts for the shipped Liberty and LEF, OpenSTA (`sta`), Yosys, and `signoff`. We find the kit and the flow through two environment variables only:

| variable | must hold |
|---|---|
| `PDK_ROOT` | `asap7/`, with the models, the OSDI library and the cell netlists |
| `FLOW_HOME` | `platforms/asap7/`, with the shipped Liberty and LEF |

A command stops with an error that names the variable when either is unset or names a folder without the kit.

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/alder.toml` simulates again what we wrote and judges it. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.

## Layout

| path | contents |
|---|---|
| `alder/` | the package: cell table, kit access, decks, ngspice runs, Liberty writer, checks |
| `alder/measure/` | one module a measurand: leakage, pin capacitance, timing arcs and their energy, input pin power, off current and the fine-step comparison |
| `templates/` | SPICE deck templates for leakage, the acceptance `.op` and its closure run, the netlist-choice `.op`, pin capacitance, timing arcs, the energy closure and the whole shift16 |
| `synth/` | the Yosys mapping script of the downstream check |
| `sta/` | the OpenSTA power script of the downstream check and the `report_dcalc` script of the second route for the arcs |
| `signoff/` | sign-off configuration, the locked limits, the lists of cells with arcs and the pending list |
| `lib/` | committed merged Liberty, written by `make commit-lib` |
| `doc/` | the method note, the timing note, the downstream note, the kit comparison note and the design review table |
| `tests/` | tests, with inputs we write in `tests/cases/`, files from elsewhere in `tests/fixtures/` and fault patches in `tests/faults/` |
