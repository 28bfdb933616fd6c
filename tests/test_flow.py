# ------------------------------------------------------------------------------
# test_flow.py : decoder constraints, flow figures and planted slips
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from flow import figures, output_wire

ROOT = pathlib.Path(__file__).resolve().parent.parent
SDC = ROOT / "flow" / "hohen_steer_decoder.sdc"
CONFIG = ROOT / "signoff" / "hohen_steer.toml"
BENCH = ROOT / "benches" / "latch_timing.sp"
FLOW_WORK = ROOT / "build" / "flow"
RESULTS = FLOW_WORK / figures.RESULTS
PDK = os.environ.get("PDK_ROOT", "")
SLOW_LIB = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def sdc_values():
    return {match[1]: float(match[2])
            for match in re.finditer(r"^set (\w+)\s+(-?[\d.]+)\s*$", SDC.read_text(), re.MULTILINE)}


def project_rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


# ------------------------------------------------------------------------------
# Reading printed figures
# ------------------------------------------------------------------------------

def test_printed_figures_are_read():
    text = "[INFO] something = 3 extra\nsetup_slack_ns = -0.25\nhold_slack_ns = 1e-3\n"
    assert figures.read_printed(text, ("setup_slack_ns", "hold_slack_ns")) == {
        "setup_slack_ns": -0.25, "hold_slack_ns": 0.001}


def test_missing_figure_fails():
    with pytest.raises(figures.FigureError, match="hold_slack_ns"):
        figures.read_printed("setup_slack_ns = 0.1\n", ("setup_slack_ns", "hold_slack_ns"))


def test_garbled_figure_fails():
    with pytest.raises(figures.FigureError):
        figures.read_printed("setup_slack_ns = nan\n", ("setup_slack_ns",))


def test_repeated_figure_fails():
    with pytest.raises(figures.FigureError, match="twice"):
        figures.read_printed("cells = 1\ncells = 2\n", ("cells",))


@pytest.mark.parametrize("slow, fast", [(0.3, -0.1), (-0.1, 0.3)])
def test_worst_slack_is_the_smaller_in_either_order(slow, fast):
    corners = {"slow": {"setup_slack_ns": slow}, "fast": {"setup_slack_ns": fast}}
    assert figures.worst(corners, "setup_slack_ns") == -0.1


def test_no_corner_fails():
    with pytest.raises(figures.FigureError):
        figures.worst({}, "setup_slack_ns")


def test_flow_variables_need_one_file_each():
    text = "SLOW_LIB_FILES: /a/slow.lib\nFAST_LIB_FILES: /a/fast.lib /a/other.lib\n"
    with pytest.raises(figures.FigureError, match="FAST_LIB_FILES"):
        figures.read_variables(text, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])
    assert figures.read_variables("SLOW_LIB_FILES: /a/slow.lib\n", ["SLOW_LIB_FILES"]) == {
        "SLOW_LIB_FILES": "/a/slow.lib"}


@pytest.mark.parametrize("name, value", [("outputs", 255), ("clocks", 0), ("unannotated_nets", 3),
                                         ("unconstrained_lines", 2)])
def test_timing_run_that_misses_something_fails(name, value):
    good = {"outputs": 256, "clocks": 1, "unannotated_nets": 0, "unconstrained_lines": 0}
    figures.check_timing("slow", good)
    with pytest.raises(figures.FigureError):
        figures.check_timing("slow", dict(good, **{name: value}))


def test_missing_database_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no routed database"):
        figures.measure(tmp_path)


# ------------------------------------------------------------------------------
# SDC against the latch bench and the floorplan
# ------------------------------------------------------------------------------

def test_sdc_takes_the_latch_rows_limits():
    values = sdc_values()
    rows = project_rows()
    assert rows["latch_setup"]["max"] == values["latch_setup_ns"]
    assert rows["latch_hold"]["max"] == values["latch_hold_ns"]
    assert rows["row_clock_buffer"]["max"] == values["row_clock_skew_ns"]
    assert rows["latch_load"]["max"] == pytest.approx(1e3 * values["latch_pin_pf"])
    for name in ("latch_setup", "latch_hold", "row_clock_buffer", "latch_load"):
        assert rows[name]["corners"] == ["ss"]


def test_sdc_route_load_covers_the_longest_route():
    length = output_wire.longest_route_um()
    wire_ff = length * output_wire.CAPACITANCE_FF_PER_UM
    assert 150 < length < 300
    assert 1e3 * sdc_values()["route_pf"] == pytest.approx(wire_ff, abs=0.05)


def test_latch_bench_drives_over_the_same_route():
    text = BENCH.read_text()
    capacitors = [float(value) for value in re.findall(r"^CW[NF]\s+\S+\s+0\s+([\d.]+)f", text, re.MULTILINE)]
    resistance = float(re.search(r"^RW\s+\S+\s+\S+\s+([\d.]+)", text, re.MULTILINE)[1])
    length = output_wire.longest_route_um()
    assert sum(capacitors) == pytest.approx(length * output_wire.CAPACITANCE_FF_PER_UM, abs=0.1)
    assert resistance == pytest.approx(length * output_wire.RESISTANCE_OHM_PER_UM, abs=1)


def test_outputs_are_timed_against_the_falling_edge():
    text = SDC.read_text()
    delays = re.findall(r"^set_output_delay .*$", text, re.MULTILINE)
    assert len(delays) == 2
    assert all("-clock_fall" in line for line in delays)
    values = sdc_values()
    budget = values["latch_setup_ns"] + values["row_clock_skew_ns"] + values["margin_ns"]
    assert values["margin_ns"] == 5.0
    assert budget == pytest.approx(5.75)


# ------------------------------------------------------------------------------
# Planted slow path, synthesized by Yosys and timed by OpenSTA at ss
# ------------------------------------------------------------------------------

def synthesize(folder, decoder):
    constraints = folder / "abc.constr"
    constraints.write_text("set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 0.052\n")
    netlist = folder / "synth.v"
    script = folder / "synth.ys"
    script.write_text(
        f"read_liberty -lib {SLOW_LIB}\n"
        f"read_slang --top hohen_steer_decoder {decoder}\n"
        "synth -top hohen_steer_decoder -flatten\n"
        f"dfflibmap -liberty {SLOW_LIB}\n"
        f"abc -D 2000 -constr {constraints} -liberty {SLOW_LIB} -dont_use *lpflow*\n"
        "opt_clean -purge\n"
        f"write_verilog -noattr -noexpr {netlist}\n")
    run = subprocess.run([tool("yosys"), "-q", "-s", str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return netlist


def setup_slack(folder, netlist, sdc):
    script = folder / f"{sdc.stem}.tcl"
    script.write_text(
        f"read_liberty {SLOW_LIB}\n"
        f"read_verilog {netlist}\n"
        "link_design hohen_steer_decoder\n"
        f"read_sdc {sdc}\n"
        "puts \"outputs = [llength [get_ports {unit_on[*]}]]\"\n"
        "puts \"setup_slack_ns = [sta::worst_slack -max]\"\n")
    run = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = figures.read_printed(run.stdout, ("outputs", "setup_slack_ns"))
    assert printed["outputs"] == 256
    return printed["setup_slack_ns"]


def test_slow_path_fails_the_falling_edge_but_passes_a_full_period(tmp_path):
    assert pathlib.Path(SLOW_LIB).is_file(), SLOW_LIB
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = (ROOT / "tests" / "faults" / "slow_path.patch").read_text()
    subprocess.run([tool("patch"), "-p1", "--quiet"], cwd=tmp_path, input=patch, text=True, check=True)
    netlist = synthesize(tmp_path, tmp_path / "rtl" / "hohen_steer_decoder.sv")
    assert netlist.read_text().count("sky130_fd_sc_hd__dlygate4sd3_1") == 8

    full_period = tmp_path / "full_period.sdc"
    text = SDC.read_text()
    full_period.write_text("\n".join(line.replace(" -clock_fall", "") if line.startswith("set_output_delay") else line
                                      for line in text.splitlines()))
    assert full_period.read_text().count("-clock_fall") == text.count("-clock_fall") - 2

    falling = setup_slack(tmp_path, netlist, SDC)
    whole = setup_slack(tmp_path, netlist, full_period)

    # arrival after the rising edge, from the falling edge's budget
    budget = 10.0 - 5.75
    assert 11.0 < budget - falling < 13.0
    assert falling < 0
    assert whole > 0
    assert whole - falling == pytest.approx(10.0, abs=0.01)


# ------------------------------------------------------------------------------
# Flow scripts on the routed layout of the build
# ------------------------------------------------------------------------------

def openroad(folder, script, **settings):
    env = dict(os.environ, **settings)
    return subprocess.run([tool("openroad"), "-exit", "-no_init", str(ROOT / "flow" / script)], cwd=folder,
                          env=env, capture_output=True, text=True, timeout=600)


def routed_database():
    odb = RESULTS / "6_final.odb"
    assert odb.is_file(), f"{odb} is missing; make flow builds it"
    return odb


def test_sdc_without_output_delays_leaves_endpoints_unconstrained(tmp_path):
    odb = routed_database()
    loose = tmp_path / "loose.sdc"
    loose.write_text("\n".join(line for line in SDC.read_text().splitlines()
                               if not line.startswith("set_output_delay")))
    run = openroad(tmp_path, "timing.tcl", FLOW_ODB=str(odb), FLOW_LIBERTY=SLOW_LIB,
                   FLOW_RC_RULES=f"{PDK}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre",
                   FLOW_SPEF=str(tmp_path / "slow.spef"), DECODER_SDC=str(loose))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = figures.read_printed(run.stdout, figures.TIMING_NAMES)
    assert printed["unconstrained_lines"] > 0
    with pytest.raises(figures.FigureError, match="unconstrained"):
        figures.check_timing("slow", printed)


def test_missing_liberty_fails_the_timing_script(tmp_path):
    run = openroad(tmp_path, "timing.tcl", FLOW_ODB=str(routed_database()),
                   FLOW_LIBERTY=str(tmp_path / "absent.lib"), FLOW_RC_RULES=str(tmp_path / "absent.rules"),
                   FLOW_SPEF=str(tmp_path / "slow.spef"), DECODER_SDC=str(SDC))
    assert run.returncode != 0


def test_database_before_detailed_routing_fails(tmp_path):
    run = openroad(tmp_path, "violations.tcl", FLOW_ODB=str(RESULTS / "5_1_grt.odb"))
    assert run.returncode != 0
    assert "no DRC marker category" in run.stdout + run.stderr


def test_nets_stripped_of_their_wires_are_counted(tmp_path):
    stripped = tmp_path / "stripped.odb"
    script = tmp_path / "strip.tcl"
    script.write_text(
        f"read_db {routed_database()}\n"
        "set count 0\n"
        "foreach net [[ord::get_db_block] getNets] {\n"
        "    if {[$net isSpecial] || [$net getWire] eq \"NULL\" || $count >= 3} continue\n"
        "    odb::dbWire_destroy [$net getWire]\n"
        "    incr count\n"
        "}\n"
        f"write_db {stripped}\n")
    run = subprocess.run([tool("openroad"), "-exit", "-no_init", str(script)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    clean = figures.read_printed(openroad(tmp_path, "violations.tcl", FLOW_ODB=str(routed_database())).stdout,
                                 figures.ROUTE_NAMES)
    broken = figures.read_printed(openroad(tmp_path, "violations.tcl", FLOW_ODB=str(stripped)).stdout,
                                  figures.ROUTE_NAMES)
    assert clean["unrouted_nets"] == 0
    assert broken["unrouted_nets"] == 3
    assert broken["routed_nets"] == clean["routed_nets"] - 3
