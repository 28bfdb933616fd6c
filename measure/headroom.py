# ------------------------------------------------------------------------------
# headroom.py : least stack margins over every unit
# ------------------------------------------------------------------------------
"""Margins of every unit's source, cascode and on switch from an operating point.

A margin is |V_DS| less the V_DSAT that the BSIM4 model reports, in mV. The
operating points are the rows of an ngspice wrdata file of a .dc of the code,
with the devices' parameters saved. The array's devices are found in its
netlist by what they connect to, because an extracted netlist renumbers them
and may swap drain and source.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from measure.figures import MeasureError, read_wrdata
from model import order

SOURCE_MODEL = "sky130_fd_pr__pfet_01v8"
CASCODE_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
SWITCH_MODEL = "sky130_fd_pr__pfet_01v8_lvt"
PARAMS = ("vds", "vdsat", "id")

# bias nodes printed beside the margins, at the first code read
BIAS_NODES = ("vbp", "vbc", "vlow")

# an off switch carries leakage only; the on one carries the unit's 2 uA
ON_TO_OFF = 100


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """{name: (ports, [(instance, nodes, cell)])} of a SPICE text, in lower case."""
    found, current = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found[words[1]] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            current[1].append((words[0], nodes[:-1], nodes[-1]))
    return found


def kit_devices(text, top="unit_array"):
    """[(path, drain, gate, source, model)] of every kit device below top, nets flat."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, path, nets):
        for instance, nodes, cell in circuits[name][1]:
            here = f"{path}.{instance}" if path else instance
            flat = [nets.get(node, f"{path}.{node}" if path else node) for node in nodes]
            if cell in circuits:
                ports = circuits[cell][0]
                if len(ports) != len(flat):
                    raise MeasureError(f"{here}: {len(flat)} nodes for the {len(ports)} ports of {cell}")
                walk(cell, here, dict(zip(ports, flat)))
            elif cell.startswith("sky130_fd_pr__"):
                if len(flat) != 4:
                    raise MeasureError(f"{here}: a kit transistor with {len(flat)} nodes")
                devices.append((here, flat[0], flat[1], flat[2], cell))

    walk(top, "", {port: port for port in circuits[top][0]})
    return devices


def array_devices(text):
    """{unit: {"source": path, "cascode": path}} of the 256 units of unit_array.

    The cascode is the lvt device gated by VBC with a terminal on the unit's
    port, and the source the device gated by VBP on the cascode's other one.
    """
    devices = kit_devices(text)
    found = {}
    for unit in range(order.UNITS):
        port = f"u{order.unit_name(unit)}"
        cascodes = [device for device in devices
                    if device[4] == CASCODE_MODEL and device[2] == "vbc" and port in (device[1], device[3])]
        if len(cascodes) != 1:
            raise MeasureError(f"{len(cascodes)} cascodes on {port}")
        path, drain, _, source, _ = cascodes[0]
        mid = source if drain == port else drain
        sources = [device for device in devices
                   if device[4] == SOURCE_MODEL and device[2] == "vbp" and mid in (device[1], device[3])]
        if len(sources) != 1:
            raise MeasureError(f"{len(sources)} sources on the cascode of {port}")
        found[unit] = {"source": sources[0][0], "cascode": path}
    return found


# ------------------------------------------------------------------------------
# Vectors
# ------------------------------------------------------------------------------

def array_vector(path, model, param):
    return f"@m.xarray.{path}.m{model}[{param}]"


def switch_vector(unit, side, param):
    return f"@m.xswitch{order.unit_name(unit)}.xms{side}.m{SWITCH_MODEL}[{param}]"


def saved_vectors(devices):
    """Parameters of every array device and switch, as ngspice names them."""
    vectors = [f"v({node})" for node in BIAS_NODES]
    for unit, paths in devices.items():
        vectors += [array_vector(paths["source"], SOURCE_MODEL, param) for param in PARAMS]
        vectors += [array_vector(paths["cascode"], CASCODE_MODEL, param) for param in PARAMS]
        vectors += [switch_vector(unit, side, param) for side in "pn" for param in PARAMS]
    return vectors


# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

def point(columns, name, code):
    """Value of a vector at the sweep point of a code."""
    sweep = columns.get("v-sweep")
    rows = [] if sweep is None else np.flatnonzero(np.round(sweep) == code)
    if len(rows) != 1:
        raise MeasureError(f"the operating point holds code {code} {len(rows)} times, not once")
    if name not in columns:
        raise MeasureError(f"no {name} in the operating point")
    value = float(columns[name][rows[0]])
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite at code {code}")
    return value


def margin_mv(at, vector):
    return 1e3 * (abs(at(vector("vds"))) - abs(at(vector("vdsat"))))


def unit_margins(columns, devices, pattern, code):
    """{kind: {unit: margin in mV}} for source, cascode and on switch at one code."""
    def at(name):
        return point(columns, name, code)

    on = order.units_on(pattern, code)
    margins = {"source": {}, "cascode": {}, "switch": {}}
    for unit, paths in devices.items():
        side, other = ("p", "n") if unit in on else ("n", "p")
        if not abs(at(switch_vector(unit, side, "id"))) > ON_TO_OFF * abs(at(switch_vector(unit, other, "id"))):
            raise MeasureError(f"unit {order.unit_name(unit)} at code {code}: its switch to OUT{side.upper()} is not on")
        margins["source"][unit] = margin_mv(at, lambda param: array_vector(paths["source"], SOURCE_MODEL, param))
        margins["cascode"][unit] = margin_mv(at, lambda param: array_vector(paths["cascode"], CASCODE_MODEL, param))
        margins["switch"][unit] = margin_mv(at, lambda param: switch_vector(unit, side, param))
    return margins


def least(readings, kind):
    """(margin, unit, code) of the least unit of one kind over readings {code: unit_margins}."""
    candidates = [(value, unit, code) for code, margins in readings.items() for unit, value in margins[kind].items()]
    if not candidates:
        raise MeasureError(f"no {kind} margin read")
    return min(candidates, key=lambda item: item[0])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(netlist, path, codes, pattern, kinds):
    """Print the least margins of the kinds over the codes of a sweep, with their units."""
    devices = array_devices(pathlib.Path(netlist).read_text())
    columns = read_wrdata(path)
    readings = {code: unit_margins(columns, devices, pattern, code) for code in codes}
    found = {kind: least(readings, kind) for kind in kinds}
    for kind, (value, unit, code) in found.items():
        print(f"least {kind} margin: unit {order.unit_name(unit)} (quadrant, row, column) at code {code}")
    for node in BIAS_NODES:
        print(f"{node}_v = {point(columns, node, codes[0]):.6g}")
    for kind, (value, _, _) in found.items():
        print(f"{kind}_margin_mv = {value:.6g}")
    if {"source", "cascode"} <= set(found):
        print(f"margin_mv = {min(found['source'][0], found['cascode'][0]):.6g}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.headroom",
                                     description="least stack margins of every unit of the array")
    parser.add_argument("--pattern", type=int, required=True, choices=range(order.PATTERNS))
    parser.add_argument("--netlist", required=True, help="netlist that defines unit_array")
    parser.add_argument("--kinds", default="source,cascode,switch")
    parser.add_argument("--codes", default="255,128,0")
    parser.add_argument("sweep", help="wrdata file of a .dc of the code")
    arguments = parser.parse_args(argv)
    kinds = arguments.kinds.split(",")
    if not kinds or not set(kinds) <= {"source", "cascode", "switch"}:
        parser.error(f"unknown kinds {arguments.kinds!r}")
    words = arguments.codes.split(",")
    if not all(word.isdigit() for word in words):
        parser.error(f"codes {arguments.codes!r} are not whole numbers")
    codes = [int(word) for word in words]
    try:
        report(arguments.netlist, arguments.sweep, codes, arguments.pattern, kinds)
    except (MeasureError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
