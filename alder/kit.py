import argparse
import hashlib
import math
import os
import re
import sys
from collections import OrderedDict
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path


class KitError(Exception):
    pass


# KIT LAYOUT

KITS = {
    "asap7": {
        "flavours": ("R", "L", "SL"),
        "forms": ("cdl", "sp"),
        "processes": {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"},
        "netlist": "asap7/netlist/asap7sc7p5t_28_{flavour}.{form}",
        "models": "asap7/models/ngspice/{file}",
        "osdi": "asap7/models/osdi/bsimcmg.osdi",
        "lef": "platforms/asap7/lef/asap7sc7p5t_28_{flavour}_1x_220121a.lef",
        # a folder each root must hold to count as holding the kit
        "pdk_folder": "asap7",
        "flow_folder": "platforms/asap7",
    },
}

_CELL_FLAVOUR = re.compile(r"_ASAP7_75t_(R|L|SL)$")


def flavour_of(cell):
    match = _CELL_FLAVOUR.search(cell)
    if not match:
        raise KitError(f"cell {cell!r} has no ASAP7 flavour suffix")
    return match.group(1)


def _existing(path, what):
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def root(variable, given, folder):
    """The folder named by the argument or else by the environment variable; it must hold the kit's folder."""
    if given is None:
        value = os.environ.get(variable, "")
        if not value.strip():
            raise KitError(f"{variable} is not set: set it to the folder that holds {folder}/")
        given = value
    path = Path(given)
    if not (path / folder).is_dir():
        raise KitError(f"{variable} is {path}, which holds no {folder}/ folder")
    return path


class Kit:
    def __init__(self, name="asap7", pdk_root=None, flow_home=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r} (known: {', '.join(sorted(KITS))})")
        self.name = name
        self.layout = KITS[name]
        self.pdk_root = root("PDK_ROOT", pdk_root, self.layout["pdk_folder"])
        self.flow_home = root("FLOW_HOME", flow_home, self.layout["flow_folder"])

    def _flavour(self, flavour):
        if flavour not in self.layout["flavours"]:
            raise KitError(f"unknown flavour {flavour!r} for kit {self.name}")
        return flavour

    def netlist(self, flavour, form):
        if form not in self.layout["forms"]:
            raise KitError(f"unknown netlist form {form!r} (cdl or sp)")
        relative = self.layout["netlist"].format(flavour=self._flavour(flavour), form=form)
        return _existing(self.pdk_root / relative, "netlist")

    def models(self, process):
        file = self.layout["processes"].get(process)
        if file is None:
            raise KitError(f"unknown process {process!r} (tt, ff or ss)")
        return _existing(self.pdk_root / self.layout["models"].format(file=file), "model card")

    def osdi(self):
        return _existing(self.pdk_root / self.layout["osdi"], "OSDI library")

    def lef(self, flavour):
        relative = self.layout["lef"].format(flavour=self._flavour(flavour))
        return _existing(self.flow_home / relative, "LEF")


# NUMBERS

_SCALES = {
    "t": Decimal("1e12"), "g": Decimal("1e9"), "meg": Decimal("1e6"), "k": Decimal("1e3"),
    "m": Decimal("1e-3"), "mil": Decimal("25.4e-6"), "u": Decimal("1e-6"),
    "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15"), "a": Decimal("1e-18"),
}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)


def spice_number(text):
    # Decimal keeps 20n and 2e-08 the same float
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise KitError(f"not a SPICE number: {text!r}")
    try:
        value = Decimal(match.group(1))
    except InvalidOperation as error:
        raise KitError(f"not a SPICE number: {text!r}") from error
    scale = match.group(2)
    if scale:
        value *= _SCALES[scale.lower()]
    return float(value)


def _count(text):
    value = spice_number(text)
    if value != int(value):
        raise KitError(f"not a whole number: {text!r}")
    return int(value)


# NETLIST RECORDS

@dataclass
class Device:
    name: str
    model: str
    terminals: tuple
    params: dict


@dataclass
class Element:
    name: str
    nodes: tuple
    value: float


@dataclass
class Instance:
    name: str
    nets: tuple
    subckt: str


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    elements: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    text: list = field(default_factory=list)


def _is_comment(line):
    stripped = line.strip()
    return not stripped or stripped.startswith("*")


def _statements(lines):
    # (first line index, line indices, tokens); a $ ends the tokens of its line
    current = None
    for index, raw in enumerate(lines):
        line = raw.rstrip("\r")
        if _is_comment(line):
            continue
        stripped = line.lstrip()
        if stripped.startswith("+"):
            if current is None:
                raise KitError(f"continuation line without a statement: {line!r}")
            current[1].append(index)
            current[2].extend(_tokens(stripped[1:]))
            continue
        if current is not None:
            yield current
        current = (index, [index], _tokens(stripped))
        if not current[2]:
            raise KitError(f"unparsed line {index + 1}: {line!r}")
    if current is not None:
        yield current


def _tokens(text):
    tokens = []
    for token in text.split():
        if token.startswith("$"):
            break
        tokens.append(token)
    return tokens


def _params(tokens, where):
    params = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise KitError(f"unparsed parameter {token!r} in {where}")
        lower = key.lower()
        if lower in ("l", "w"):
            params[lower.upper()] = spice_number(value)
        elif lower == "nfin":
            params["nfin"] = _count(value)
        else:
            try:
                params[lower] = spice_number(value)
            except KitError:
                params[lower] = value
    return params


def _parse_subckt(lines):
    statements = list(_statements(lines))
    head = statements[0][2]
    ports = list(head[2:])
    if any("=" in port for port in ports):
        raise KitError(f"subckt parameters are not supported: {' '.join(head)}")
    subckt = Subckt(name=head[1], ports=ports, text=list(lines))
    for _, _, tokens in statements[1:-1]:
        letter = tokens[0][0].lower()
        where = f"{subckt.name}: {' '.join(tokens)}"
        if letter in "mn":
            if len(tokens) < 6:
                raise KitError(f"short MOS statement in {where}")
            subckt.devices.append(Device(
                name=tokens[0], model=tokens[5], terminals=tuple(tokens[1:5]),
                params=_params(tokens[6:], where)))
        elif letter in "rc":
            if len(tokens) < 4:
                raise KitError(f"short element statement in {where}")
            _params(tokens[4:], where)
            subckt.elements.append(Element(
                name=tokens[0], nodes=tuple(tokens[1:3]), value=spice_number(tokens[3])))
        elif letter == "x":
            if len(tokens) < 2 or any("=" in token for token in tokens):
                raise KitError(f"unparsed instance in {where}")
            subckt.instances.append(Instance(
                name=tokens[0], nets=tuple(tokens[1:-1]), subckt=tokens[-1]))
        else:
            raise KitError(f"unparsed statement in {where}")
    return subckt


class Netlist:
    def __init__(self, path, text):
        self.path = Path(path)
        self.lines = text.split("\n")
        if self.lines and self.lines[-1] == "":
            self.lines.pop()
        self.spans = OrderedDict()
        self._parsed = {}
        start = None
        for first, indices, tokens in _statements(self.lines):
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if start is not None:
                    raise KitError(f"{path}: nested .subckt at line {first + 1}")
                if len(tokens) < 2:
                    raise KitError(f"{path}: unnamed .subckt at line {first + 1}")
                start, name = first, tokens[1]
            elif keyword == ".ends":
                if start is None:
                    raise KitError(f"{path}: .ends without .subckt at line {first + 1}")
                key = name.lower()
                if key in self.spans:
                    raise KitError(f"{path}: subckt {name} defined twice")
                self.spans[key] = (start, indices[-1] + 1)
                start = None
            elif keyword == ".end" and start is None:
                break
            elif start is None:
                raise KitError(f"{path}: statement outside a subckt at line {first + 1}")
        if start is not None:
            raise KitError(f"{path}: subckt {name} has no .ends")

    def subckt(self, cell):
        key = cell.lower()
        if key not in self.spans:
            raise KitError(f"subckt {cell} not found in {self.path}")
        if key not in self._parsed:
            start, end = self.spans[key]
            self._parsed[key] = _parse_subckt(self.lines[start:end])
        return self._parsed[key]

    def closure(self, cell):
        # the cell and every subckt it reaches, in file order
        needed, pending = set(), [cell.lower()]
        while pending:
            key = pending.pop()
            if key in needed:
                continue
            needed.add(key)
            for instance in self.subckt(key).instances:
                pending.append(instance.subckt.lower())
        return [key for key in self.spans if key in needed]


_NETLISTS = OrderedDict()


def read_netlist(path):
    # keyed by content, so a rewritten copy is read again
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise KitError(f"cannot read netlist {path}: {error}") from error
    key = (str(path.resolve()), hashlib.sha256(data).hexdigest())
    if key not in _NETLISTS:
        try:
            text = data.decode("ascii")
        except UnicodeDecodeError as error:
            raise KitError(f"{path} is not ASCII text") from error
        _NETLISTS[key] = Netlist(path, text)
        while len(_NETLISTS) > 8:
            _NETLISTS.popitem(last=False)
    _NETLISTS.move_to_end(key)
    return _NETLISTS[key]


def read_subckt(path, cell):
    return read_netlist(path).subckt(cell)


# COPIES FOR NGSPICE

_WIDTH = re.compile(r"[wW]=")


def _drop_width(line):
    # remove W=... ahead of any $ comment, with the blank before it
    kept = []
    for match in re.finditer(r"\s*\S+", line):
        token = match.group().lstrip()
        if token.startswith("$"):
            return "".join(kept) + line[match.start():]
        if not _WIDTH.match(token):
            kept.append(match.group())
    return "".join(kept) + line[len(line.rstrip()):]


def osdi_lines(lines):
    # OSDI devices need an N name and no W (nfin and L size the fin)
    out = list(lines)
    for first, indices, tokens in _statements(lines):
        if tokens[0][0].lower() != "m":
            continue
        for index in indices:
            line = out[index]
            if index == first:
                cut = len(line) - len(line.lstrip())
                line = line[:cut] + "N" + line[cut:]
            out[index] = _drop_width(line)
    return out


def _write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_bytes(text.encode("ascii"))
        os.replace(temporary, path)
    finally:
        if temporary.exists():
            temporary.unlink()


# RESISTANCE FLOOR
# The extracted netlists tie nets through 1e-5 ohm resistors. With them
# ngspice took 13 to 14 Newton iterations a time point on DLLx1 and SDFHx1,
# and 2.4 with every such resistor at 1 mOhm. At these currents 1 mOhm drops
# nanovolts, so the .sp copy raises each resistor below the floor to it, and
# fidelity expects exactly that.
RESISTANCE_FLOOR_OHM = 1e-3


def floored(value):
    return max(value, RESISTANCE_FLOOR_OHM)


def floor_lines(lines):
    out = list(lines)
    for first, _, tokens in _statements(lines):
        if tokens[0][0].lower() != "r" or len(tokens) < 4:
            continue
        if spice_number(tokens[3]) >= RESISTANCE_FLOOR_OHM:
            continue
        line = out[first]
        fields = re.match(r"(\s*\S+\s+\S+\s+\S+\s+)(\S+)(.*)$", line)
        if not fields or fields.group(2) != tokens[3]:
            raise KitError(f"resistor value not on its first line: {line!r}")
        out[first] = fields.group(1) + f"{RESISTANCE_FLOOR_OHM:g}" + fields.group(3)
    return out


def copy_text(kit, cell, form):
    source = kit.netlist(flavour_of(cell), form)
    netlist = read_netlist(source)
    note = "MOS names prefixed N and W dropped for OSDI"
    if form == "sp":
        note += f", resistors below {RESISTANCE_FLOOR_OHM:g} ohm raised to it"
    blocks = [f"* {cell} from {source.name}, {note}"]
    for key in netlist.closure(cell):
        start, end = netlist.spans[key]
        lines = osdi_lines(netlist.lines[start:end])
        if form == "sp":
            lines = floor_lines(lines)
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks) + "\n"


def write_netlists(kit, cells, out_dir):
    written = []
    for cell in cells:
        for form in ("cdl", "sp"):
            path = Path(out_dir) / flavour_of(cell) / f"{cell}.{form}"
            _write_atomic(path, copy_text(kit, cell, form))
            written.append(path)
    return written


# FIDELITY

def _compare_ports(where, kit_ports, copy_ports):
    if kit_ports == copy_ports:
        return []
    differences = []
    missing = [port for port in kit_ports if port not in copy_ports]
    extra = [port for port in copy_ports if port not in kit_ports]
    for port in missing:
        differences.append(f"{where}port {port} missing from the copy")
    for port in extra:
        differences.append(f"{where}port {port} not in the kit")
    if not missing and not extra:
        differences.append(
            f"{where}port order differs: kit {' '.join(kit_ports)}, copy {' '.join(copy_ports)}")
    elif len(kit_ports) != len(copy_ports):
        differences.append(f"{where}port count differs: kit {len(kit_ports)}, copy {len(copy_ports)}")
    return differences


def _by_name(items, where, label, differences):
    named = {}
    for item in items:
        if item.name in named:
            differences.append(f"{where}{label} {item.name} appears twice")
        named[item.name] = item
    return named


def _same(a, b):
    if a is None or b is None:
        return a is b
    if isinstance(a, float) or isinstance(b, float):
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)
    return a == b


def _compare_devices(where, kit_devices, copy_devices):
    differences = []
    copies = []
    for device in copy_devices:
        if not device.name[:1] in ("N", "n"):
            differences.append(f"{where}device {device.name} lacks the N prefix")
            copies.append(device)
            continue
        if "W" in device.params:
            differences.append(f"{where}device {device.name} keeps W")
        copies.append(Device(device.name[1:], device.model, device.terminals, device.params))
    kit = _by_name(kit_devices, where, "device", differences)
    copy = _by_name(copies, where, "device", differences)
    for name in kit:
        if name not in copy:
            differences.append(f"{where}device {name} missing from the copy")
            continue
        a, b = kit[name], copy[name]
        if a.model != b.model:
            differences.append(f"{where}device {name} model: kit {a.model}, copy {b.model}")
        if a.terminals != b.terminals:
            differences.append(
                f"{where}device {name} terminals: kit {' '.join(a.terminals)}, copy {' '.join(b.terminals)}")
        for key in ("L", "nfin"):
            if not _same(a.params.get(key), b.params.get(key)):
                differences.append(
                    f"{where}device {name} {key}: kit {a.params.get(key)}, copy {b.params.get(key)}")
    for name in copy:
        if name not in kit:
            differences.append(f"{where}device {name} not in the kit")
    return differences


def _compare_elements(where, kit_elements, copy_elements, floor=False):
    differences = []
    for letter, label in (("r", "R"), ("c", "C")):
        a_list = [e for e in kit_elements if e.name[0].lower() == letter]
        b_list = [e for e in copy_elements if e.name[0].lower() == letter]
        if len(a_list) != len(b_list):
            differences.append(f"{where}{label} count: kit {len(a_list)}, copy {len(b_list)}")
        kit = _by_name(a_list, where, label, differences)
        copy = _by_name(b_list, where, label, differences)
        for name in kit:
            if name not in copy:
                differences.append(f"{where}{label} {name} missing from the copy")
            elif not _same(floored(kit[name].value) if floor and letter == "r" else kit[name].value,
                           copy[name].value):
                differences.append(f"{where}{label} {name} value: kit {kit[name].value}, copy {copy[name].value}")
            elif kit[name].nodes != copy[name].nodes:
                differences.append(f"{where}{label} {name} nodes differ")
        for name in copy:
            if name not in kit:
                differences.append(f"{where}{label} {name} not in the kit")
    return differences


def _compare_instances(where, kit_instances, copy_instances):
    differences = []
    kit = _by_name(kit_instances, where, "instance", differences)
    copy = _by_name(copy_instances, where, "instance", differences)
    for name in kit:
        if name not in copy:
            differences.append(f"{where}instance {name} missing from the copy")
        elif (kit[name].subckt.lower(), kit[name].nets) != (copy[name].subckt.lower(), copy[name].nets):
            differences.append(f"{where}instance {name} connections differ")
    for name in copy:
        if name not in kit:
            differences.append(f"{where}instance {name} not in the kit")
    return differences


def fidelity(kit, cell, copy_path, form):
    source = read_netlist(kit.netlist(flavour_of(cell), form))
    copy = read_netlist(copy_path)
    source.subckt(cell)
    if cell.lower() not in copy.spans:
        return [f"subckt {cell} missing from the copy"]
    differences = []
    for key in source.closure(cell):
        a = source.subckt(key)
        where = "" if key == cell.lower() else f"{a.name}: "
        if key not in copy.spans:
            differences.append(f"subckt {a.name} missing from the copy")
            continue
        b = copy.subckt(key)
        differences += _compare_ports(where, a.ports, b.ports)
        differences += _compare_devices(where, a.devices, b.devices)
        differences += _compare_elements(where, a.elements, b.elements, floor=form == "sp")
        differences += _compare_instances(where, a.instances, b.instances)
    needed = set(source.closure(cell))
    for key in copy.spans:
        if key not in needed:
            differences.append(f"subckt {copy.subckt(key).name} not in the kit closure of {cell}")
    return differences


def check_fidelity(kit, cell, copy_path, form):
    differences = fidelity(kit, cell, copy_path, form)
    if differences:
        raise KitError(f"{copy_path} differs from the kit {cell}:\n  " + "\n  ".join(differences))


# INSTANCES AND NODES

def instance_line(subckt, name, nets):
    by_port = {}
    for key, net in nets.items():
        if key.lower() in by_port:
            raise KitError(f"{subckt.name}: nets {by_port[key.lower()][0]} and {key} name the same port")
        if not net or any(char.isspace() for char in net):
            raise KitError(f"{subckt.name}: bad net name {net!r} for {key}")
        by_port[key.lower()] = (key, net)
    ports = [port.lower() for port in subckt.ports]
    if len(set(ports)) != len(ports):
        raise KitError(f"{subckt.name}: ports differ only in case")
    unknown = [key for lower, (key, _) in by_port.items() if lower not in ports]
    unmapped = [port for port in subckt.ports if port.lower() not in by_port]
    if unknown:
        raise KitError(f"{subckt.name}: {', '.join(unknown)} not among ports {' '.join(subckt.ports)}")
    if unmapped:
        raise KitError(f"{subckt.name}: ports {', '.join(unmapped)} left unmapped")
    return " ".join([name] + [by_port[port][1] for port in ports] + [subckt.name])


def internal_nodes(subckt):
    ports = {port.lower() for port in subckt.ports}
    nets = {}
    for device in subckt.devices:
        for net in device.terminals:
            nets.setdefault(net.lower(), net)
    for element in subckt.elements:
        for net in element.nodes:
            nets.setdefault(net.lower(), net)
    for instance in subckt.instances:
        for net in instance.nets:
            nets.setdefault(net.lower(), net)
    return sorted(net for lower, net in nets.items() if lower not in ports and lower != "0")


# LEF

def cell_area(kit, flavour, cell):
    path = kit.lef(flavour)
    inside, sizes, seen = False, [], 0
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from error
    for line in lines:
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside, seen = True, seen + 1
        elif inside and words[:2] == ["END", cell]:
            inside = False
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"{path}: unparsed SIZE line in {cell}: {line.strip()}")
            try:
                sizes.append(float(words[1]) * float(words[3].rstrip(";")))
            except ValueError as error:
                raise KitError(f"{path}: unparsed SIZE line in {cell}: {line.strip()}") from error
    if seen == 0:
        raise KitError(f"macro {cell} not found in {path}")
    if seen > 1 or len(sizes) != 1:
        raise KitError(f"macro {cell} in {path} has {seen} definitions and {len(sizes)} SIZE lines")
    if sizes[0] <= 0:
        raise KitError(f"macro {cell} in {path} has no area")
    return sizes[0]


# COMMAND LINE

def _check_folder(kit, folder):
    copies = {}
    for path in sorted(Path(folder).rglob("*")):
        if path.suffix in (".cdl", ".sp") and path.is_file():
            copies.setdefault(path.stem, []).append(path)
    if not copies:
        print(f"no netlists under {folder}")
        return 1
    failed = 0
    for cell, paths in sorted(copies.items()):
        problems = []
        forms = [path.suffix[1:] for path in paths]
        for form in ("cdl", "sp"):
            if forms.count(form) != 1:
                problems.append(f"{forms.count(form)} {form} copies")
        for path in paths:
            try:
                if path.parent.name != flavour_of(cell):
                    problems.append(f"{path} is not under its flavour folder")
                problems += [f"{path.suffix[1:]}: {text}" for text in
                             fidelity(kit, cell, path, path.suffix[1:])]
            except KitError as error:
                problems.append(f"{path.suffix[1:]}: {error}")
        if problems:
            failed += 1
            print(f"{cell} FAIL {len(problems)}: " + " | ".join(problems))
        else:
            print(f"{cell} ok")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alder.kit")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("fidelity", help="compare written netlists with the kit")
    check.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        kit = Kit()
    except KitError as error:
        print(error)
        return 1
    return _check_folder(kit, args.folder)


if __name__ == "__main__":
    sys.exit(main())
