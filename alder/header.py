import hashlib
import json
import os
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from alder.corners import corner_name

# All four threshold flavours ship a sequential library per corner, twelve files in all.
# SRAM has no netlist here but shares the units and the leakage convention, so we read it too.
SEQ_VTS = ("RVT", "LVT", "SLVT", "SRAM")
SEQ_PROCESSES = ("TT", "FF", "SS")
SEQ_LIBS = tuple(
    f"asap7sc7p5t_SEQ_{vt}_{process}_nldm_*.lib" for vt in SEQ_VTS for process in SEQ_PROCESSES
)
NLDM_FOLDER = Path("platforms/asap7/lib/NLDM")

UNIT_KEYS = ("time_unit", "leakage_power_unit", "voltage_unit", "current_unit", "pulling_resistance_unit")
POWER_PREFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Share of the reference value within which the no-when value agrees with it
CONVENTION_TOLERANCE = 1e-3

# Delay and slew thresholds in percent of VDD, and the slew derate, as the
# timing arcs are measured and written
THRESHOLD_KEYS = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
    "slew_derate": "slew_derate_from_library",
}


class HeaderError(Exception):
    pass


@dataclass(frozen=True)
class Units:
    time_unit: str
    leakage_power_unit: str
    voltage_unit: str
    current_unit: str
    capacitive_load_unit: tuple
    pulling_resistance_unit: str


@dataclass(frozen=True)
class ShippedCorner:
    name: str
    process: str
    vdd: float
    temp: float
    vt: str
    path: Path


@dataclass(frozen=True)
class Header:
    units: Units
    leakage_scale_w: float
    corners: list
    convention: str
    thresholds: dict


# KIT FILES

def shipped_seq_libs(flow_home=None) -> list[Path]:
    if flow_home is None:
        flow_home = os.environ.get("FLOW_HOME", "")
        if not flow_home.strip():
            raise HeaderError(f"FLOW_HOME is not set: set it to the folder that holds {NLDM_FOLDER}/")
    folder = Path(flow_home) / NLDM_FOLDER
    if not folder.is_dir():
        raise HeaderError(f"FLOW_HOME is {flow_home}, which holds no {NLDM_FOLDER}/ folder")
    paths = []
    for pattern in SEQ_LIBS:
        matches = sorted(folder.glob(pattern))
        if not matches:
            raise HeaderError(f"{folder / pattern}: no such file")
        if len(matches) > 1:
            raise HeaderError(f"{folder / pattern}: {len(matches)} files match, expected one")
        paths.append(matches[0])
    return paths


# VALUES

def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    if isinstance(value, str):
        return value
    raise HeaderError(f"expected text, found {value!r}")


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise HeaderError(f"{what} is not a number: {value!r}")
    return float(value)


def _one(group, key: str):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise HeaderError(f"{group.group_name} {key} appears {len(values)} times, expected once")
    return values[0]


def _cell_name(cell_group) -> str:
    return str(cell_group.args[0]) if cell_group.args else "?"


def leakage_unit_scale(unit: str) -> float:
    """Watts per unit of leakage_power_unit, e.g. 1e-12 for 1pW."""
    match = re.fullmatch(r"(1|10|100)([munpf]?)W", unit)
    if match is None:
        raise HeaderError(f"unknown leakage_power_unit '{unit}'")
    return int(match.group(1)) * POWER_PREFIX.get(match.group(2), 1.0)


def leakage_groups(cell_group) -> tuple[float, list[tuple[str, float]]]:
    """VDD leakage of a cell: the value without when, and (when, value) per state."""
    cell = _cell_name(cell_group)
    nowhen = []
    states = []
    for group in cell_group.get_groups("leakage_power"):
        pins = group.get_attributes("related_pg_pin")
        values = group.get_attributes("value")
        whens = group.get_attributes("when")
        if len(pins) != 1 or len(values) != 1 or len(whens) > 1:
            raise HeaderError(f"cell {cell}: leakage_power group needs one related_pg_pin, one value, at most one when")
        pin = _text(pins[0])
        value = _number(values[0], f"cell {cell}: leakage_power value")
        when = _text(whens[0]) if whens else None
        if pin == "VSS":
            if value != 0:
                raise HeaderError(f"cell {cell}: VSS leakage_power {value:g} is not zero (when {when})")
            continue
        if pin != "VDD":
            raise HeaderError(f"cell {cell}: leakage_power related_pg_pin '{pin}' is neither VDD nor VSS")
        if when is None:
            nowhen.append(value)
        else:
            states.append((when, value))
    if len(nowhen) != 1:
        raise HeaderError(f"cell {cell}: {len(nowhen)} VDD leakage_power groups without when, expected one")
    whens = [when for when, _ in states]
    repeated = sorted({when for when in whens if whens.count(when) > 1})
    if repeated:
        raise HeaderError(f"cell {cell}: VDD leakage_power when listed twice: {', '.join(repeated)}")
    return nowhen[0], states


def _agrees(value: float, reference: float) -> bool:
    return abs(value - reference) <= CONVENTION_TOLERANCE * abs(reference)


def cell_convention(cell_group) -> str | None:
    """'average' or 'worst' when the no-when value matches only one, None when it matches both."""
    cell = _cell_name(cell_group)
    nowhen, states = leakage_groups(cell_group)
    if not states:
        raise HeaderError(f"cell {cell}: no VDD leakage_power group with when")
    values = [value for _, value in states]
    mean = sum(values) / len(values)
    worst = max(values)
    average_agrees = _agrees(nowhen, mean)
    worst_agrees = _agrees(nowhen, worst)
    if average_agrees and worst_agrees:
        return None
    if average_agrees:
        return "average"
    if worst_agrees:
        return "worst"
    raise HeaderError(
        f"cell {cell}: leakage without when {nowhen:g} is neither the mean {mean:g} nor the maximum {worst:g}"
    )


# LIBRARY FILES

def _parse(path: Path):
    if not path.is_file():
        raise HeaderError(f"{path}: Liberty file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise HeaderError(f"{path}: Liberty parse failed: {error}") from error
    if library.group_name != "library":
        raise HeaderError(f"{path}: top group is '{library.group_name}', not library")
    return library


def _units(library) -> Units:
    found = {}
    for key in UNIT_KEYS:
        found[key] = _text(_one(library, key))
    loads = library.get_attributes("capacitive_load_unit")
    if len(loads) != 1 or not isinstance(loads[0], list) or len(loads[0]) != 2:
        raise HeaderError(f"capacitive_load_unit must appear once as (value, unit), found {loads!r}")
    found["capacitive_load_unit"] = (_number(loads[0][0], "capacitive_load_unit"), _text(loads[0][1]))
    return Units(**found)


def _thresholds(library) -> dict:
    found = {}
    for name, key in THRESHOLD_KEYS.items():
        values = library.get_attributes(key)
        if len(values) != 1:
            raise HeaderError(f"{key} appears {len(values)} times, expected once")
        found[name] = _number(values[0], key)
    for name, value in found.items():
        if name != "slew_derate" and not 0 < value < 100:
            raise HeaderError(f"{THRESHOLD_KEYS[name]} {value:g} lies outside 0 to 100 percent")
    for edge in ("rise", "fall"):
        if found[f"slew_lower_{edge}"] >= found[f"slew_upper_{edge}"]:
            raise HeaderError(f"slew_lower_threshold_pct_{edge} {found[f'slew_lower_{edge}']:g} is not below "
                              f"slew_upper_threshold_pct_{edge} {found[f'slew_upper_{edge}']:g}")
    if found["slew_derate"] <= 0:
        raise HeaderError(f"slew_derate_from_library {found['slew_derate']:g} is not positive")
    return found


def _process_of(path: Path) -> str:
    tokens = [token for token in path.stem.split("_") if token in SEQ_PROCESSES]
    if len(tokens) != 1:
        raise HeaderError(f"file name does not name exactly one of {', '.join(SEQ_PROCESSES)}")
    return tokens[0].lower()


def _vt_of(path: Path) -> str:
    tokens = [token for token in path.stem.split("_") if token in SEQ_VTS]
    return tokens[0] if len(tokens) == 1 else ""


def _shipped_corner(library, path: Path) -> ShippedCorner:
    groups = library.get_groups("operating_conditions")
    default = library.get_attributes("default_operating_conditions")
    if default:
        groups = [group for group in groups if group.args and group.args[0] == _text(default[0])]
    if len(groups) != 1:
        raise HeaderError("cannot pick one operating_conditions group")
    conditions = groups[0]
    vdd = _number(_one(conditions, "voltage"), "operating_conditions voltage")
    temp = _number(_one(conditions, "temperature"), "operating_conditions temperature")
    process = _process_of(path)
    return ShippedCorner(
        name=corner_name(process, vdd, temp), process=process, vdd=vdd, temp=temp, vt=_vt_of(path), path=path
    )


def read_header(paths) -> Header:
    paths = [Path(path) for path in paths]
    if not paths:
        raise HeaderError("no Liberty files given")
    units = None
    corners = []
    decided = {}
    for path in paths:
        library = _parse(path)
        try:
            file_units = _units(library)
            file_thresholds = _thresholds(library)
            scale = leakage_unit_scale(file_units.leakage_power_unit)
            corners.append(_shipped_corner(library, path))
            cells = library.get_groups("cell")
            for cell_group in cells:
                convention = cell_convention(cell_group)
                if convention is not None:
                    decided.setdefault(convention, f"{path} cell {_cell_name(cell_group)}")
        except HeaderError as error:
            raise HeaderError(f"{path}: {error}") from error
        if units is None:
            units, thresholds = file_units, file_thresholds
            first = path
        elif file_units != units:
            raise HeaderError(f"{path}: units {file_units} differ from {first}: {units}")
        elif file_thresholds != thresholds:
            differing = ", ".join(f"{THRESHOLD_KEYS[name]} {file_thresholds[name]:g}"
                                  f" against {thresholds[name]:g}"
                                  for name in THRESHOLD_KEYS if file_thresholds[name] != thresholds[name])
            raise HeaderError(f"{path}: thresholds differ from {first}: {differing}")
    if len(decided) > 1:
        raise HeaderError(
            f"leakage convention differs between cells: average in {decided['average']}, worst in {decided['worst']}"
        )
    if not decided:
        raise HeaderError(
            f"no cell decides the leakage convention, mean and maximum agree within {CONVENTION_TOLERANCE:.1%} in every cell"
        )
    return Header(
        units=units,
        leakage_scale_w=scale,
        corners=corners,
        convention=next(iter(decided)),
        thresholds=thresholds,
    )


# PARSED HEADER ON DISK
# The twelve files take about 25 s to parse, and lib, check and each fault's
# copy read them again. The key holds every file's bytes and this module's
# source, so a file or a parser change reads them anew.

def header_key(paths) -> str:
    hasher = hashlib.sha256(Path(__file__).read_bytes())
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise HeaderError(f"{path}: Liberty file not found")
        hasher.update(str(path).encode() + b"\0" + hashlib.sha256(path.read_bytes()).digest())
    return hasher.hexdigest()


def _to_json(header: Header) -> dict:
    return {"units": asdict(header.units), "leakage_scale_w": header.leakage_scale_w,
            "convention": header.convention, "thresholds": dict(header.thresholds),
            "corners": [dict(asdict(corner), path=str(corner.path)) for corner in header.corners]}


def _from_json(data: dict) -> Header:
    units = dict(data["units"])
    value, unit = units["capacitive_load_unit"]
    units["capacitive_load_unit"] = (float(value), str(unit))
    corners = [ShippedCorner(**dict(corner, path=Path(corner["path"]))) for corner in data["corners"]]
    thresholds = data["thresholds"]
    if set(thresholds) != set(THRESHOLD_KEYS):
        raise KeyError(f"thresholds hold {sorted(thresholds)}")
    return Header(units=Units(**units), leakage_scale_w=float(data["leakage_scale_w"]), corners=corners,
                  convention=str(data["convention"]),
                  thresholds={name: float(thresholds[name]) for name in THRESHOLD_KEYS})


def read_header_kept(paths, folder, warn=print) -> Header:
    """read_header, kept in folder under the key of its inputs; a kept copy that cannot be read is parsed anew."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise HeaderError("no Liberty files given")
    kept = Path(folder) / f"header-{header_key(paths)}.json"
    if kept.exists():
        try:
            return _from_json(json.loads(kept.read_text()))
        except (OSError, ValueError, KeyError, TypeError) as problem:
            warn(f"header: {kept} cannot be read ({problem}); parsing the shipped files again")
    header = read_header(paths)
    kept.parent.mkdir(parents=True, exist_ok=True)
    temporary = kept.with_suffix(f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(_to_json(header), indent=1, sort_keys=True) + "\n")
    os.replace(temporary, kept)
    return header
