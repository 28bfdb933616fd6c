# ------------------------------------------------------------------------------
# power.py : supply power with the decoder's own from OpenSTA
# ------------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib
import re
import subprocess

from measure.figures import MeasureError, figures_of

OUTPUTS = 256
BENCH_FIGURES = ("avdd_mw", "dvdd_mw", "dcells_mw", "decoder_load_mw", "clock_period_ns", "bench_dvdd")
SUMMARY_FIGURES = ("clock_period_ns", "outputs", "output_drivers", "output_slew_mean_ns", "output_slew_max_ns")
SOURCES = ("routed", "synthesized")

# The bench and OpenSTA must run the same clock, and the load drawn in the bench
# must carry the logic's power that OpenSTA gives. The bench integrates the load
# on its own time steps; in the CI run at ae62f09 it read 0.01 % off.
PERIOD_TOLERANCE = 0.01
LOAD_TOLERANCE = 0.05


# ------------------------------------------------------------------------------
# OpenSTA results
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class DecoderPower:
    source: str
    netlist: str
    total_w: float
    outputs_w: float
    period_s: float
    voltage: float
    slew_mean_s: float
    slew_max_s: float

    @property
    def logic_w(self):
        """Power of every cell but those that drive the outputs."""
        return self.total_w - self.outputs_w

    @property
    def logic_ceff(self):
        """Capacitance that, charged to the supply once a cycle, draws the logic's power."""
        return self.logic_w * self.period_s / self.voltage ** 2


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {value!r} is no number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what}: {value!r} is not a positive number")
    return value


def _json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def design_total(path):
    """Total power in W of an OpenSTA report_power -format json."""
    report = _json(path)
    try:
        total = report["Total"]["total"]
    except (KeyError, TypeError):
        raise MeasureError(f"{path}: no Total row") from None
    return _positive(total, f"{path}: total")


def instances_total(path, count):
    """Summed power in W of an OpenSTA report_power -instances -format json, which must list count instances."""
    report = _json(path)
    if not isinstance(report, list) or len(report) != count:
        raise MeasureError(f"{path}: {len(report) if isinstance(report, list) else 'no'} instances, not {count}")
    total = 0.0
    for instance in report:
        try:
            value = float(instance["total"])
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: an instance without its total") from None
        # Liberty's internal power tables can leave an idle cell slightly negative.
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {instance.get('name')} reads {value}")
        total += value
    return _positive(total, f"{path}: output cells")


def annotation(path):
    """Pins annotated from the VCD and pins left to propagation, from report_activity_annotation."""
    found = dict(re.findall(r"(?m)^(vcd|unannotated)\s+(\d+)\s*$", pathlib.Path(path).read_text()))
    if set(found) != {"vcd", "unannotated"}:
        raise MeasureError(f"{path}: no annotation counts")
    return int(found["vcd"]), int(found["unannotated"])


def liberty_voltage(path):
    head = pathlib.Path(path).read_text(errors="replace")[:20000]
    match = re.search(r"\bnom_voltage\s*:\s*([0-9.eE+-]+)", head)
    if not match:
        raise MeasureError(f"{path}: no nom_voltage")
    return _positive(match[1], f"{path}: nom_voltage")


def decoder_power(folder):
    """The decoder's power and output transition time from the OpenSTA run in folder."""
    folder = pathlib.Path(folder)
    summary = folder / "summary.txt"
    text = summary.read_text()
    netlist = re.search(r"(?m)^# (\w+) netlist (\S+)$", text)
    liberty = re.search(r"(?m)^# liberty (\S+)$", text)
    if not netlist or netlist[1] not in SOURCES or not liberty:
        raise MeasureError(f"{summary}: no netlist or liberty line")
    printed = figures_of(summary, SUMMARY_FIGURES)
    if printed["outputs"] != OUTPUTS or printed["output_drivers"] != OUTPUTS:
        raise MeasureError(f"{summary}: {printed['outputs']:g} outputs and {printed['output_drivers']:g} drivers, not {OUTPUTS}")

    # Every pin must take its activity from the simulation. Propagated activity
    # read the synthesized decoder at 2.4 times its simulated power.
    annotated, unannotated = annotation(folder / "annotation.txt")
    if annotated == 0 or unannotated:
        raise MeasureError(f"{folder / 'annotation.txt'}: {unannotated} pins without simulated activity")

    total = design_total(folder / "design.json")
    outputs = instances_total(folder / "outputs.json", OUTPUTS)
    if outputs > total:
        raise MeasureError(f"{folder}: output cells draw more than the whole decoder")
    return DecoderPower(
        source=netlist[1],
        netlist=netlist[2],
        total_w=total,
        outputs_w=outputs,
        period_s=_positive(printed["clock_period_ns"], "clock period") * 1e-9,
        voltage=liberty_voltage(liberty[1]),
        slew_mean_s=_positive(printed["output_slew_mean_ns"], "mean output slew") * 1e-9,
        slew_max_s=_positive(printed["output_slew_max_ns"], "largest output slew") * 1e-9,
    )


# ------------------------------------------------------------------------------
# Power bench
# ------------------------------------------------------------------------------

def bench_power(printed, decoder):
    """Figures of the power bench: the simulated supplies plus the decoder from OpenSTA, in mW.

    The stand-in output cells (dcells) are left out of the total, because OpenSTA's
    output cells drive the same wire and latch loads. The decoder's power is taken
    to the bench's DVDD as C V^2.
    """
    period = _positive(printed["clock_period_ns"], "bench clock period") * 1e-9
    if abs(period / decoder.period_s - 1) > PERIOD_TOLERANCE:
        raise MeasureError(f"the bench clocks at {period * 1e9:.4g} ns and OpenSTA at {decoder.period_s * 1e9:.4g} ns")
    scale = (_positive(printed["bench_dvdd"], "bench DVDD") / decoder.voltage) ** 2
    figures = {
        "decoder_mw": decoder.total_w * scale * 1e3,
        "decoder_logic_mw": decoder.logic_w * scale * 1e3,
        "decoder_outputs_mw": decoder.outputs_w * scale * 1e3,
    }
    load = printed["decoder_load_mw"]
    if not abs(load / figures["decoder_logic_mw"] - 1) <= LOAD_TOLERANCE:
        raise MeasureError(f"the bench's decoder load draws {load:.4g} mW against {figures['decoder_logic_mw']:.4g} mW "
                           "from OpenSTA; the load's parameters in benches/decoder_cosim.spice are stale")
    figures["power_mw"] = printed["avdd_mw"] + printed["dvdd_mw"] + figures["decoder_mw"]
    return figures


def power(arguments):
    printed = figures_of(arguments.log, BENCH_FIGURES)
    decoder = decoder_power(arguments.folder)
    figures = bench_power(printed, decoder)
    print(f"decoder power from OpenSTA on the {decoder.source} netlist {decoder.netlist}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Load parameters
# ------------------------------------------------------------------------------

def supply_parameters(decoder):
    return {"decoder_ceff": decoder.logic_ceff, "decoder_edge": decoder.slew_mean_s}


def decoder_supply(arguments):
    decoder = decoder_power(arguments.folder)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    print(f"* OpenSTA on the {decoder.source} netlist {decoder.netlist}, tt,")
    print(f"* python3 -m measure decoder-supply {arguments.folder} at commit {commit or 'unknown'}")
    for name, value in supply_parameters(decoder).items():
        print(f".param {name:<12} = {value:.4e}")
