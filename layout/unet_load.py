# ------------------------------------------------------------------------------
# unet_load.py : u-net wiring capacitance of the extracted array
# ------------------------------------------------------------------------------

import argparse
import re
import sys

UNIT_NETS = [f"u{q}{r}{c}" for q in range(4) for r in range(8) for c in range(8)]
SUFFIX = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fapnum]?)f?", word.lower())
    if not found:
        raise ValueError(f"unreadable capacitance '{word}'")
    return float(found.group(1)) * SUFFIX[found.group(2)]


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", name.lower()]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return lines
        if inside:
            lines.append(line)
    raise ValueError(f"no complete subcircuit {name}")


def unit_net_loads(text, cell="unit_array"):
    """Capacitance of each u net to every other net, in farads."""
    lines = subcircuit(text, cell)
    ports = lines[0].split()[2:]
    missing = [net for net in UNIT_NETS if net not in ports]
    if missing:
        raise ValueError(f"{cell} lacks ports {missing[:4]}")
    loads = dict.fromkeys(UNIT_NETS, 0.0)
    for line in lines[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"short capacitor line '{line}'")
        value = farads(words[3])
        for first, second in ((words[1], words[2]), (words[2], words[1])):
            if first in loads and second != first:
                loads[first] += value
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(description="u-net wiring capacitance of the extracted array")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="unit_array")
    options = parser.parse_args(argv)
    with open(options.netlist) as handle:
        loads = unit_net_loads(handle.read(), options.cell)
    if not any(loads.values()):
        raise SystemExit(f"{options.netlist}: no capacitance on any u net, so the array is not extracted")
    worst = max(loads, key=loads.get)
    print(f"u_wire_max_ff = {1e15 * loads[worst]:.4g}")
    print(f"u_wire_min_ff = {1e15 * min(loads.values()):.4g}")
    print(f"u_wire_mean_ff = {1e15 * sum(loads.values()) / len(loads):.4g}")
    print(f"worst u net: {worst}")


if __name__ == "__main__":
    sys.exit(main())
