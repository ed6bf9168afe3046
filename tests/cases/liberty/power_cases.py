import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from alder import cells  # noqa: E402
from alder.measure import pinpower  # noqa: E402

# MADE-UP ENERGIES
# Output arcs get rise_power and fall_power tables whose corners all differ,
# and each cell a pin power result over the groups of the cell table, for
# the tests of the writer and of the read-back. No value is measured.

FOLDER = Path(__file__).resolve().parent
CELLS = ("DFFHQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
GENERATOR = "tests/cases/liberty/power_cases.py"


def table(base, rows, columns):
    return [[round(base + 0.01 * row + 0.001 * column + 0.0001 * row * column, 6) for column in range(columns)]
            for row in range(rows)]


def add_arc_power(cell):
    path = FOLDER / f"{cell}.arcs.json"
    result = json.loads(path.read_text())
    for number, arc in enumerate(result["arcs"]):
        rows, columns = len(arc["index_1"]), len(arc["index_2"])
        arc["power"] = {"rise_power": table(0.5 + number, rows, columns),
                        "fall_power": table(0.25 + number, rows, columns)}
        arc["power_1ns"] = {"rise_power": table(0.45 + number, rows, columns),
                            "fall_power": table(0.2 + number, rows, columns)}
    result.update(window_s=1e-8, early_s=1e-9, energy_unit="fJ", generated_by=GENERATOR)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def pin_power(cell, arcs_result):
    kind = cells.kind_of(cell)
    index_1 = arcs_result["arcs"][0]["index_1"]
    pins = []
    for pin_number, pin in enumerate(kind.inputs):
        groups = []
        for group_number, (group, slot) in enumerate(pinpower.plan(kind, pin)):
            row = {"when": group.when, "levels": group.as_dict()}
            for edge_number, (edge, (status, found)) in enumerate(slot.items()):
                if status == "measured":
                    base = 0.1 * (pin_number + 1) + 0.01 * group_number + 0.05 * edge_number
                    values = [round(base + 0.001 * k, 6) for k in range(len(index_1))]
                    row[edge] = {"status": status, "from": found.key, "energy_fj": values,
                                 "energy_1ns_fj": [round(value - 0.01, 6) for value in values]}
                elif status == "carried":
                    row[edge] = {"status": status, "arc": found.name}
                else:
                    row[edge] = {"status": status}
            groups.append(row)
        pins.append({"pin": pin, "index_1": index_1, "status": "ok", "reason": None, "groups": groups,
                     "cpu_s": 1.0, "sessions": 1})
    return {"cell": cell, "corner": arcs_result["corner"], "vdd": arcs_result["vdd"], "netlist": "sp",
            "load_ff": arcs_result["arcs"][0]["index_2"][0], "window_s": 1e-8, "early_s": 1e-9,
            "energy_unit": "fJ", "pins": pins, "cpu_s": float(len(pins)), "generated_by": GENERATOR}


if __name__ == "__main__":
    for name in CELLS:
        arcs_result = add_arc_power(name)
        result = pinpower.validate(pin_power(name, arcs_result))
        (FOLDER / f"{name}.power.json").write_text(json.dumps(result, indent=1) + "\n")
        print(f"wrote {name}.arcs.json and {name}.power.json")
