import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "asap7"
MODELS = {"tt": "7nm_TT", "ff": "7nm_FF", "ss": "7nm_SS"}
NEW_CORNERS = frozenset({"tt_0p60v_25c", "ff_0p77v_125c"})

# Same supply within 1 mV counts as the same corner
VDD_MATCH_V = 1e-3
TEMP_MIN_C = -40.0
TEMP_MAX_C = 125.0


class CornerError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    models: str


# NAMES

def corner_name(process: str, vdd: float, temp: float) -> str:
    volts = f"{vdd:.4f}".rstrip("0")
    whole, _, fraction = volts.partition(".")
    volts = f"{whole}p{fraction.ljust(2, '0')}"
    degrees = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"{process}_{volts}v_{degrees}c"


# LIMITS FILE

# Numbers keep their TOML type, so 25 stays an integer in results
def _number(entry: dict, key: str, where: str) -> int | float:
    if key not in entry:
        raise CornerError(f"{where}: missing key '{key}'")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where}: '{key}' is not a number: {value!r}")
    return value


def _corner(entry: dict, where: str) -> Corner:
    if not isinstance(entry, dict):
        raise CornerError(f"{where}: not a table")
    for key in ("name", "process"):
        if key not in entry:
            raise CornerError(f"{where}: missing key '{key}'")
        if not isinstance(entry[key], str):
            raise CornerError(f"{where}: '{key}' is not a string: {entry[key]!r}")
    name = entry["name"]
    process = entry["process"]
    if process not in MODELS:
        raise CornerError(f"{where}: unknown process '{process}' (known: {', '.join(MODELS)})")
    vdd = _number(entry, "vdd", where)
    temp = _number(entry, "temp", where)
    if vdd <= 0:
        raise CornerError(f"{where}: vdd {vdd} V is not positive")
    expected = corner_name(process, vdd, temp)
    if name != expected:
        raise CornerError(f"{where}: name '{name}' does not match its values ({expected})")
    return Corner(name=name, process=process, vdd=vdd, temp=temp, models=MODELS[process])


def load_corners(limits_path="signoff/alder.limits.toml") -> list[Corner]:
    path = Path(limits_path)
    if not path.is_file():
        raise CornerError(f"{path}: limits file not found")
    try:
        with path.open("rb") as handle:
            limits = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: not valid TOML: {error}") from error
    if "kit" not in limits:
        raise CornerError(f"{path}: missing key 'kit'")
    if limits["kit"] != KIT:
        raise CornerError(f"{path}: kit '{limits['kit']}' is not {KIT}")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = [_corner(entry, f"{path} corner {index + 1}") for index, entry in enumerate(entries)]
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{path}: corner listed twice: {', '.join(repeated)}")
    return corners


# NEW AGAINST SHIPPED

def is_shipped(corner, shipped) -> bool:
    return any(
        library.process == corner.process
        and abs(library.vdd - corner.vdd) <= VDD_MATCH_V
        and library.temp == corner.temp
        for library in shipped
    )


def check_new_corners(corners, shipped, new=NEW_CORNERS) -> None:
    """Every corner of a limits file: one named in new must be new, any other shipped.

    Give the limits' whole list, never a selection from it. The CI limits
    hold one of the two new corners and the full limits both."""
    shipped = list(shipped)
    if not shipped:
        raise CornerError("no shipped corners to compare with")
    if not any(corner.name in new for corner in corners):
        raise CornerError(f"no new corner in the limits (new: {', '.join(sorted(new))})")
    for corner in corners:
        if not TEMP_MIN_C <= corner.temp <= TEMP_MAX_C:
            raise CornerError(
                f"corner {corner.name}: {corner.temp:g} C is outside {TEMP_MIN_C:g} to {TEMP_MAX_C:g} C"
            )
        found = is_shipped(corner, shipped)
        if corner.name in new and found:
            raise CornerError(f"corner {corner.name} is declared new but a shipped library has it")
        if corner.name not in new and not found:
            raise CornerError(f"corner {corner.name} is declared shipped but no shipped library has it")
