# ------------------------------------------------------------------------------
# figures.py : slack and violations of the routed decoder
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "hohen_steer_decoder.sdc"
RESULTS = pathlib.Path("results/sky130hd/hohen_steer_decoder/base")

# Each Liberty corner is timed alone, slow with the kit's maximum RC rules and
# fast with its minimum ones.
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "max"),
    "fast": ("FAST_LIB_FILES", "min"),
}

TIMING_NAMES = ("outputs", "clocks", "unannotated_nets", "unconstrained_lines",
                "setup_slack_ns", "hold_slack_ns")
ROUTE_NAMES = ("cells", "routed_nets", "drc_violations", "antenna_violations", "unrouted_nets")
OUTPUTS = 256

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading tool output
# ------------------------------------------------------------------------------

def read_printed(text, names):
    """The value of every line NAME = NUMBER for the given names, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+) = ({NUMBER})\s*", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise FigureError(f"{match[1]} printed twice")
        found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return found


def read_variables(text, names):
    """Values of the flow's print-NAME lines."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            found[name] = value.split()
    for name in names:
        if len(found.get(name, [])) != 1:
            raise FigureError(f"{name} must name one Liberty file, got {found.get(name)}")
    return {name: found[name][0] for name in names}


def worst(corners, name):
    """Smallest value of a figure over the corners."""
    if not corners:
        raise FigureError("no corner")
    return min(figures[name] for figures in corners.values())


def check_timing(corner, figures):
    if figures["outputs"] != OUTPUTS:
        raise FigureError(f"{corner}: the SDC reaches {figures['outputs']:.0f} of {OUTPUTS} outputs")
    if figures["clocks"] != 1:
        raise FigureError(f"{corner}: {figures['clocks']:.0f} clocks defined")
    if figures["unannotated_nets"] != 0:
        raise FigureError(f"{corner}: {figures['unannotated_nets']:.0f} loaded nets have no parasitics")
    if figures["unconstrained_lines"] != 0:
        raise FigureError(f"{corner}: check_setup reports unconstrained endpoints")


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

def run(command, env=None, cwd=None):
    result = subprocess.run(command, env=env, cwd=cwd, capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise FigureError(f"{command[0]} {command[-1]} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def flow_variables(work, names):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FigureError("FLOW_HOME is not set")
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKEOVERRIDES", "MFLAGS")}
    text = run(["make", "-s", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                *[f"print-{name}" for name in names]], env=env, cwd=work)
    return read_variables(text, names)


def openroad(script, work, **settings):
    env = dict(os.environ, **settings)
    return run(["openroad", "-exit", "-no_init", str(FLOW / script)], env=env, cwd=work)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(work):
    work = pathlib.Path(work).resolve()
    odb = work / RESULTS / "6_final.odb"
    if not odb.is_file():
        raise FigureError(f"no routed database {odb}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FigureError("PDK_ROOT is not set")
    libraries = flow_variables(work, [variable for variable, _ in CORNERS.values()])

    corners = {}
    for corner, (variable, rules) in CORNERS.items():
        text = openroad("timing.tcl", work,
                        FLOW_ODB=str(odb),
                        FLOW_LIBERTY=libraries[variable],
                        FLOW_RC_RULES=f"{pdk}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre",
                        FLOW_SPEF=str(work / f"timing_{corner}.spef"),
                        DECODER_SDC=str(SDC))
        figures = read_printed(text, TIMING_NAMES)
        check_timing(corner, figures)
        corners[corner] = figures

    route = read_printed(openroad("violations.tcl", work, FLOW_ODB=str(odb)), ROUTE_NAMES)
    if route["routed_nets"] < OUTPUTS:
        raise FigureError(f"only {route['routed_nets']:.0f} routed nets")
    return corners, route


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m flow.figures FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        corners, route = measure(argv[1])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {worst(corners, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {worst(corners, 'hold_slack_ns'):.4f}")
    print(f"cells = {route['cells']:.0f}")
    print(f"drc_violations = {route['drc_violations']:.0f}")
    print(f"antenna_violations = {route['antenna_violations']:.0f}")
    print(f"unrouted_nets = {route['unrouted_nets']:.0f}")
    violations = route["drc_violations"] + route["antenna_violations"] + route["unrouted_nets"]
    print(f"violations = {violations:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
