import math
import re
from pathlib import Path
from typing import NamedTuple

from alder import decks, ngspice
from alder.corners import load_corners
from alder.decks import fmt

# DEVICES
# Every model of the kit's cards, threshold flavour by flavour
DEVICES = ("nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt", "nmos_sram", "pmos_sram")
LENGTH = "20n"
FINS = 1
ABSTOL_A = 1e-16
SENSES = ("drain", "source")

SHIPPED = ("tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c")
LIMITS = "signoff/alder_full.limits.toml"
VA_SOURCE = "asap7/bsimcmg/bsimcmg.va"


class OffCurrentError(ngspice.JobError):
    pass


class Row(NamedTuple):
    corner: str
    device: str
    vdd: float
    temp: float
    off_pa: float
    cpu_s: float


def shipped_corners(limits_path=LIMITS):
    corners = {corner.name: corner for corner in load_corners(limits_path)}
    missing = [name for name in SHIPPED if name not in corners]
    if missing:
        raise OffCurrentError(f"{limits_path}: no shipped corner {', '.join(missing)}")
    return [corners[name] for name in SHIPPED]


def polarity(device):
    kind = device.split("_", 1)[0]
    if kind not in ("nmos", "pmos"):
        raise OffCurrentError(f"device {device!r} is neither nmos nor pmos")
    return kind


# MODEL CARD

def _statements(path):
    # each .model with its continuation lines joined, comment lines dropped
    statements = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".model"):
            statements.append(stripped)
        elif stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
    return statements


_PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def card_models(model_path):
    """Name and parameters of each .model in a card, in file order."""
    models = {}
    for statement in _statements(model_path):
        tokens = statement.split(None, 3)
        if len(tokens) < 3:
            raise OffCurrentError(f"{model_path}: short .model statement: {statement[:60]}")
        name = tokens[1].lower()
        if name in models:
            raise OffCurrentError(f"{model_path}: model {name} defined twice")
        rest = tokens[3] if len(tokens) > 3 else ""
        models[name] = {key.lower(): value for key, value in _PARAMETER.findall(rest)}
    if not models:
        raise OffCurrentError(f"{model_path}: no .model statement")
    return models


def card_devices(model_path):
    models = card_models(model_path)
    if set(models) != set(DEVICES):
        raise OffCurrentError(f"{model_path}: models {' '.join(sorted(models))} are not {' '.join(sorted(DEVICES))}")
    return list(DEVICES)


def declared_version(model_path):
    """The version that every .model of the card declares."""
    found = {}
    for name, parameters in card_models(model_path).items():
        if "version" not in parameters:
            raise OffCurrentError(f"{model_path}: model {name} declares no version")
        try:
            found[name] = float(parameters["version"])
        except ValueError as error:
            raise OffCurrentError(f"{model_path}: model {name} version {parameters['version']!r}") from error
    if len(set(found.values())) != 1:
        listed = ", ".join(f"{name} {value:g}" for name, value in found.items())
        raise OffCurrentError(f"{model_path}: models declare different versions: {listed}")
    return f"{next(iter(found.values())):g}"


# The header's second line also names a person. Only the release is read, and
# no message quotes the line.
_RELEASE = re.compile(r"\bBSIM-CMG\s+(\d+(?:\.\d+)+)\s+released\b")


def osdi_release(va_path):
    """The BSIM-CMG release on the second line of the Verilog-A source."""
    lines = Path(va_path).read_text(errors="replace").splitlines()
    match = _RELEASE.search(lines[1]) if len(lines) > 1 else None
    if not match:
        raise OffCurrentError(f"{va_path}: no BSIM-CMG release on the second line")
    return match.group(1)


def va_source(kit):
    path = kit.pdk_root / VA_SOURCE
    if not path.is_file():
        raise OffCurrentError(f"Verilog-A source not found: {path}")
    return path


# LOG

_IGNORED_VERSION = re.compile(r"unrecognized parameter \(version\) - ignored", re.I)
_MODEL_LINE = re.compile(r"^\s*\.model\s", re.I)


def unrecognised_warning(log_text):
    """Each .model line of the log followed by the warning that ngspice ignored its version."""
    lines = log_text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if not _IGNORED_VERSION.search(line):
            continue
        model = next((lines[back] for back in range(index - 1, -1, -1) if _MODEL_LINE.match(lines[back])), None)
        if model is None:
            raise OffCurrentError(f"ignored version at log line {index + 1} follows no .model line")
        found += [model.strip(), line.strip()]
    if not found:
        raise OffCurrentError("no warning that the model version was ignored")
    return found


def currents(log_text, devices):
    """Drain current of each device in A, as printed."""
    problems = ngspice.numeric_problems(log_text)
    if problems:
        raise OffCurrentError(f"numerical problem: {' | '.join(problems)}")
    printed = ngspice.values(log_text)
    missing = [device for device in devices if vector(device) not in printed]
    if missing:
        raise OffCurrentError(f"no printed current for {' '.join(missing)}")
    found = {device: printed[vector(device)] for device in devices}
    for device, value in found.items():
        if not math.isfinite(value):
            raise OffCurrentError(f"{device}: printed current {value!r}")
    return found


# DECK

def vector(device):
    return f"id_{device}"


def branch(device, sense="drain"):
    """One device off, Vgs = 0 and |Vds| = VDD, with a 0 V source reading its current.

    On the source side the gate and bulk sit on the device's own source node, so
    that source carries their currents as well and reads the drain current."""
    if sense not in SENSES:
        raise OffCurrentError(f"unknown sense {sense!r} (drain or source)")
    kind = polarity(device)
    size = f"l={LENGTH} nfin={FINS}"
    drain_rail, source_rail = ("vdd", "0") if kind == "nmos" else ("0", "vdd")
    if sense == "drain":
        node = f"drain_{device}"
        source = f"vdrain_{device} vdd {node} 0" if kind == "nmos" else f"vdrain_{device} {node} 0 0"
        instance = f"n{device} {node} {source_rail} {source_rail} {source_rail} {device} {size}"
    else:
        node = f"source_{device}"
        source = f"vsource_{device} {node} 0 0" if kind == "nmos" else f"vsource_{device} vdd {node} 0"
        instance = f"n{device} {drain_rail} {node} {node} {node} {device} {size}"
    rails = "source and bulk at 0, drain at VDD" if kind == "nmos" else "source and bulk at VDD, drain at 0"
    return "\n".join([f"* {device}: {rails}", source, instance])


def deck(corner, models, devices, sense="drain", template_root=None, abstol=ABSTOL_A):
    # each sense source is oriented so that leakage reads positive
    prefix = "vdrain" if sense == "drain" else "vsource"
    prints = []
    for device in devices:
        prints += [f"let {vector(device)} = i({prefix}_{device})", f"print {vector(device)}"]
    return decks.template("off_current.sp", template_root).substitute(
        corner=corner.name, sense=sense, models=Path(models).resolve(), temp=fmt(corner.temp),
        abstol=fmt(abstol), vdd=fmt(corner.vdd),
        branches="\n\n".join(branch(device, sense) for device in devices), prints="\n".join(prints))


# MEASURE

def run_corner(kit, corner, folder, devices=None, sense="drain", template_root=None):
    """One ngspice session: the currents in A and its CPU seconds."""
    models = kit.models(corner.process)
    devices = list(devices or card_devices(models))
    text = deck(corner, models, devices, sense, template_root)
    result = ngspice.run(folder, "off_current.sp", text, kit.osdi())
    try:
        found = currents(result.log, devices)
    except OffCurrentError as error:
        raise OffCurrentError(f"{corner.name} in {folder}: {error}") from error
    return found, result.cpu_s


def measure(kit, corners, run_root, template_root=None):
    rows = []
    for corner in corners:
        found, cpu_s = run_corner(kit, corner, Path(run_root) / corner.name, template_root=template_root)
        rows += [Row(corner.name, device, corner.vdd, corner.temp, abs(current) * 1e12, cpu_s)
                 for device, current in found.items()]
    return rows


# REPORT

def three_figures(value):
    if value == 0:
        return "0"
    digits = 2 - math.floor(math.log10(abs(value)))
    # 9.996 rounds to 10.0, one place fewer
    digits = 2 - math.floor(math.log10(abs(round(value, digits))))
    return f"{round(value, digits):.{max(digits, 0)}f}"


def write_report(rows, target, command, commit, versions=None, release=None, warning=None):
    if not rows:
        raise OffCurrentError("no off currents to report")
    corners, devices, cells, cpu = {}, [], {}, {}
    for row in rows:
        corners.setdefault(row.corner, (row.vdd, row.temp))
        if row.device not in devices:
            devices.append(row.device)
        if (row.device, row.corner) in cells:
            raise OffCurrentError(f"{row.device} at {row.corner} listed twice")
        cells[row.device, row.corner] = row.off_pa
        cpu[row.corner] = row.cpu_s
    missing = [f"{device} at {corner}" for device in devices for corner in corners if (device, corner) not in cells]
    if missing:
        raise OffCurrentError(f"no off current for {', '.join(missing)}")
    lines = [f"<!-- generated by {command} (alder/measure/offcurrent.py) -->", "# Off current of single-fin devices", "",
             f"Run: `{command}` at commit {commit}.", ""]
    if versions:
        lines += ["## Model", "", "| model card | declared version |", "|---|---|"]
        lines += [f"| {name} | {version} |" for name, version in versions.items()]
        lines += [""]
    if release:
        lines += [f"The kit's Verilog-A source of the model names BSIM-CMG release {release} in its header.", ""]
    if warning:
        lines += ["ngspice, in the tt_0p70v_25c run of this report:", "", "```"] + list(warning) + ["```", ""]
    lines += ["## Off current", "",
              "One ngspice `.op` a corner holds one device of each model "
             f"of the card, l = {LENGTH} and nfin = {FINS}, with its gate and bulk at its source and |Vds| = VDD. "
             "The off current is the magnitude of the drain current, read by a 0 V source in series with the "
             "drain, in pA.", "",
             "| Device | " + " | ".join(f"{name} ({fmt(vdd)} V, {fmt(temp)} C)" for name, (vdd, temp) in corners.items())
             + " |",
             "|---|" + "---|" * len(corners)]
    for device in devices:
        lines.append(f"| {device} | " + " | ".join(three_figures(cells[device, corner]) for corner in corners) + " |")
    spent = [f"{cpu[corner]:.2f} s at {corner}" for corner in corners]
    spent = ", ".join(spent[:-1]) + " and " + spent[-1] if len(spent) > 1 else spent[0]
    lines += ["", "The drain current holds the gate and GIDL currents as well as the channel current.", "",
              f"Each corner is one ngspice session on one thread. Its CPU time was {spent}.", ""]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines))
    return target
