import math
from dataclasses import dataclass
from pathlib import Path

from alder import cells, decks, kit as kitmod, ngspice
from alder.measure import leakage
from alder.decks import fmt

# STATE
KIND = "ICGx3"
# The gate enabled in functional mode, in the low phase of the clock. The
# latch is transparent, IQ = ENA | SE, and GCLK follows CLK, so nothing is
# stored. Here one stack node of the schematic lies between two off devices,
# in the keeper. With ENA and SE equal there are two or three, and with SE
# high alone the node between the ENA and SE pull-ups hangs on a pMOS passing a low.
STATE = cells.KINDS[KIND].state(CLK=0, ENA=1, SE=0, GCLK=0)
FORMS = ("cdl", "sp")

# LIMIT
AGREE_FRACTION = 0.01         # of the .cdl value


@dataclass
class Row:
    cell: str
    corner: str
    key: str
    cdl_pw: float = None
    sp_pw: float = None
    difference: float = None      # (sp - cdl) / cdl
    passed: bool = False
    problem: str = ""
    cpu_s: float = 0.0

    @property
    def flavour(self):
        return cells.flavour_of(self.cell)


# VERDICT

def agree(cdl_pw, sp_pw):
    """|sp - cdl| within 1% of cdl. A value that is missing or not a positive number fails."""
    for value in (cdl_pw, sp_pw):
        if value is None or not math.isfinite(value) or value <= 0:
            return False
    return abs(sp_pw - cdl_pw) <= AGREE_FRACTION * cdl_pw


# DECK

def cell_for(flavour):
    return cells.cell_name(KIND, flavour)


def flavours_in(names):
    present = {cells.flavour_of(name) for name in names}
    if not present:
        raise ValueError("netlist choice: no cells given")
    return [flavour for flavour in cells.FLAVOURS if flavour in present]


def netlist_path(netlist_dir, cell, form):
    path = Path(netlist_dir) / cells.flavour_of(cell) / f"{cell}.{form}"
    if not path.is_file():
        raise ngspice.JobError(f"netlist copy missing: {path} (run the netlists step)")
    return path


def deck(cell, corner, form, kit, netlist, template_root=None):
    kind = cells.kind_of(cell)
    levels = STATE.as_dict()
    vdd = corner.vdd
    # each copy from its own .subckt line, as the two order their ports differently
    subckt = kitmod.read_subckt(netlist, cell)
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {fmt(levels[pin] * vdd - vdd)}" for pin in kind.inputs)
    return decks.template("netlist_choice.sp", template_root).substitute(
        cell=cell, corner=corner.name, key=STATE.key, form=form, models=kit.models(corner.process),
        netlist=Path(netlist).resolve(), temp=fmt(corner.temp), vss=fmt(-vdd), sources=sources,
        instance=kitmod.instance_line(subckt, "x1", leakage.nets_for(kind)), observe=kind.observe.lower())


# RUNS

def read_log(log, cell, corner):
    """VDD times |i(vdd)| in pW and no problem, or None and the reason."""
    kind = cells.kind_of(cell)
    problems = ngspice.numeric_problems(log)
    if problems:
        return None, "; ".join(problems)
    got = ngspice.values(log)
    current, level = got.get("op_i"), got.get("op_v")
    if current is None:
        return None, ".op printed no current"
    if level is None:
        return None, f".op printed no {kind.observe}"
    if current == 0:
        return None, ".op printed a current of exactly 0 A"
    expected = kind.output_level(STATE, kind.observe)
    if not leakage.on_rail(level, expected, corner.vdd):
        return None, f".op moved {kind.observe} to {level:.4g} V, not level {expected}"
    return corner.vdd * abs(current) * 1e12, ""


def run_one(cell, corner, form, kit, netlist_dir, folder, template_root=None):
    """One .op on one copy in its own folder: the value in pW or None, the problem, the CPU seconds."""
    netlist = netlist_path(netlist_dir, cell, form)
    text = deck(cell, corner, form, kit, netlist, template_root)
    run = ngspice.run(folder, "netlist_choice.sp", text, kit.osdi())
    value, problem = read_log(run.log, cell, corner)
    return value, problem, run.cpu_s


def judge(cell, corner, readings, cpu_s=0.0):
    """One row from {form: (value in pW or None, problem)}."""
    row = Row(cell, corner.name, STATE.key, cpu_s=cpu_s)
    row.cdl_pw, cdl_problem = readings["cdl"]
    row.sp_pw, sp_problem = readings["sp"]
    problems = [f".{form}: {problem}" for form, problem in (("cdl", cdl_problem), ("sp", sp_problem)) if problem]
    if row.cdl_pw is None and not cdl_problem or row.sp_pw is None and not sp_problem:
        raise ValueError(f"{cell} {corner.name}: a run without a value gives no reason")
    # a run with a problem carries no value
    if cdl_problem:
        row.cdl_pw = None
    if sp_problem:
        row.sp_pw = None
    row.problem = "; ".join(problems)
    if row.cdl_pw is not None and row.sp_pw is not None:
        row.difference = (row.sp_pw - row.cdl_pw) / row.cdl_pw
        row.passed = agree(row.cdl_pw, row.sp_pw)
    return row


def measure(names, corner_list, kit, netlist_dir="build/netlists", run_root="build/runs", template_root=None,
            progress=None):
    """Both .op runs of ICGx3 in each flavour of names at each corner, a row each."""
    rows = []
    for corner in corner_list:
        for flavour in flavours_in(names):
            cell = cell_for(flavour)
            # both copies exist before either run
            for form in FORMS:
                netlist_path(netlist_dir, cell, form)
            readings, cpu = {}, 0.0
            for form in FORMS:
                folder = Path(run_root) / "netlist_choice" / corner.name / cell / form
                value, problem, cpu_s = run_one(cell, corner, form, kit, netlist_dir, folder, template_root)
                readings[form] = (value, problem)
                cpu += cpu_s
            row = judge(cell, corner, readings, cpu)
            rows.append(row)
            if progress is not None:
                progress(row)
    return rows


# REPORT

def _value(value):
    return "none" if value is None else f"{value:.6g}"


def _difference(row):
    return "none" if row.difference is None else f"{row.difference * 100:+.3g}%"


def _result(row):
    if row.passed:
        return "pass"
    return f"fail: {row.problem}" if row.problem else "fail"


def line(row):
    return (f"netlist-choice: {row.corner} {row.cell} {row.key}: .cdl {_value(row.cdl_pw)} pW, "
            f".sp {_value(row.sp_pw)} pW, difference {_difference(row)}, {_result(row)} ({row.cpu_s:.1f} CPU s)")


def write_report(rows, path, command, commit):
    if not rows:
        raise ValueError("netlist choice: no rows to report")
    passed = sum(row.passed for row in rows)
    cpu = sum(row.cpu_s for row in rows)
    lines = [f"<!-- generated by {command} (alder/netlistchoice.py) -->", "# Netlist choice", "",
             f"Run: `{command}` at commit {commit}. Each row is a `.op` of {KIND} at `{STATE.key}` on the plain "
             "`.cdl` copy and on the extracted `.sp` copy, with ground on the VDD rail. A value is VDD times "
             f"|i(vdd)|, and the two agree when they differ by at most {AGREE_FRACTION:.0%} of the `.cdl` value.",
             "",
             f"{passed} of {len(rows)} rows agree. The runs took {cpu:.1f} CPU s.", "",
             "| Flavour | Corner | State | .cdl (pW) | .sp (pW) | Difference | Result |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.flavour} | {row.corner} | `{row.key}` | {_value(row.cdl_pw)} | {_value(row.sp_pw)} | "
                     f"{_difference(row)} | {_result(row).replace('|', '&#124;')} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# COMMAND

def command(args, kit, command_text, commit, names, corner_list, target):
    """The check for names and corner_list, already chosen from the configuration by the caller.

    alder.cli is not imported here: it will import this module."""
    rows = measure(names, corner_list, kit, args.netlists, args.runs, args.templates,
                   progress=lambda row: print(line(row), flush=True))
    write_report(rows, target, command_text, commit)
    failed = sum(not row.passed for row in rows)
    print(f"netlist-choice: {len(rows)} rows, {failed} failed; wrote {target}")
    return 1 if failed else 0
