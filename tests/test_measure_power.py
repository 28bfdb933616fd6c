# ------------------------------------------------------------------------------
# test_measure_power.py : power bench figures with the decoder from OpenSTA
# ------------------------------------------------------------------------------

import json

import pytest

from measure import figures, power

VOLTAGE = 1.8
PERIOD_NS = 20.0

# decoder of 0.3 mW, 0.12 mW of it in the output cells
TOTAL_W = 3.0e-4
OUTPUTS_W = 1.2e-4
LOGIC_MW = 0.18


def write_reports(folder, total=TOTAL_W, outputs=OUTPUTS_W, drivers=256, period=PERIOD_NS, unannotated=0,
                  slews=(0.2, 0.35), source="routed", leave_out=None):
    """An OpenSTA result folder as the power step writes it; the output cells share outputs equally,
    one of them slightly negative as an idle cell can be."""
    folder.mkdir(parents=True, exist_ok=True)
    liberty = folder / "cells.lib"
    liberty.write_text(f'library (cells) {{\n  nom_process : 1.0;\n  nom_voltage : {VOLTAGE};\n}}\n')
    files = {
        "summary.txt": (f"# {source} netlist results/6_final.v\n# liberty {liberty}\n"
                        f"clock_period_ns = {period}\noutputs = 256\noutput_drivers = {drivers}\n"
                        f"output_slew_mean_ns = {slews[0]}\noutput_slew_max_ns = {slews[1]}\n"),
        "annotation.txt": f"vcd          1724\nunannotated  {unannotated:>4}\n",
        "design.json": json.dumps({"Sequential": {"total": 1e-5}, "Total": {"internal": 1e-4, "switching": 2e-4,
                                                                           "leakage": 1e-9, "total": total}}),
        "outputs.json": json.dumps([{"name": "_idle_", "total": -2e-12}]
                                   + [{"name": f"_{index}_", "total": (outputs + 2e-12) / (drivers - 1)}
                                      for index in range(drivers - 1)]),
    }
    for name, text in files.items():
        if name != leave_out:
            (folder / name).write_text(text)
    return folder


def write_log(path, avdd=1.1, dvdd=0.5, dcells=0.11, load=LOGIC_MW, period=PERIOD_NS, bench_dvdd=VOLTAGE):
    path.write_text(f"avdd_mw = {avdd}\ndvdd_mw = {dvdd}\ndcells_mw = {dcells}\ndecoder_load_mw = {load}\n"
                    f"clock_period_ns = {period}\nbench_dvdd = {bench_dvdd}\n")
    return path


def run(tmp_path, capsys, folder=None, **log):
    folder = folder or write_reports(tmp_path / "power")
    status = figures.main(["power", str(write_log(tmp_path / "run.log", **log)), str(folder)])
    captured = capsys.readouterr()
    if status:
        return None, captured.err
    (tmp_path / "printed.txt").write_text(captured.out)
    return figures.read_printed(tmp_path / "printed.txt", ".*"), captured.out


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_total_is_both_supplies_plus_the_decoder(tmp_path, capsys):
    printed, text = run(tmp_path, capsys)
    assert printed["decoder_mw"] == pytest.approx(0.3)
    assert printed["decoder_outputs_mw"] == pytest.approx(0.12)
    assert printed["decoder_logic_mw"] == pytest.approx(0.18)
    assert printed["power_mw"] == pytest.approx(1.1 + 0.5 + 0.3)
    assert "routed netlist" in text


def test_stand_in_output_cells_are_not_counted_twice(tmp_path, capsys):
    low, _ = run(tmp_path, capsys, dcells=0.01)
    high, _ = run(tmp_path, capsys, dcells=0.5)
    assert low["power_mw"] == high["power_mw"]


@pytest.mark.parametrize("avdd, dvdd", [(1.1, 0.5), (0.5, 1.1)])
def test_each_supply_counts_once(tmp_path, capsys, avdd, dvdd):
    printed, _ = run(tmp_path, capsys, avdd=avdd, dvdd=dvdd)
    assert printed["power_mw"] == pytest.approx(1.9)


def test_decoder_follows_the_bench_supply_as_cv2(tmp_path, capsys):
    printed, _ = run(tmp_path, capsys, bench_dvdd=1.9, load=LOGIC_MW * (1.9 / 1.8) ** 2)
    assert printed["decoder_mw"] == pytest.approx(0.3 * (1.9 / 1.8) ** 2)


def test_load_parameters_come_from_the_logic_alone(tmp_path):
    decoder = power.decoder_power(write_reports(tmp_path / "power"))
    parameters = power.supply_parameters(decoder)
    # 0.18 mW over 20 ns is 3.6 pJ a cycle, which 1.111 pF draws at 1.8 V
    assert parameters["decoder_ceff"] == pytest.approx(3.6e-12 / 1.8 ** 2, rel=1e-6, abs=0)
    assert parameters["decoder_edge"] == pytest.approx(0.2e-9, rel=1e-6, abs=0)


def test_generator_prints_the_parameters(tmp_path, capsys):
    assert figures.main(["decoder-supply", str(write_reports(tmp_path / "power"))]) == 0
    text = capsys.readouterr().out
    assert ".param decoder_ceff = 1.1111e-12" in text
    assert ".param decoder_edge = 2.0000e-10" in text
    assert "routed netlist" in text


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["summary.txt", "annotation.txt", "design.json", "outputs.json"])
def test_missing_report_fails(tmp_path, capsys, name):
    printed, error = run(tmp_path, capsys, folder=write_reports(tmp_path / "power", leave_out=name))
    assert printed is None
    assert name in error


def test_missing_folder_fails(tmp_path, capsys):
    printed, error = run(tmp_path, capsys, folder=tmp_path / "nothing")
    assert printed is None


def test_garbled_json_fails(tmp_path, capsys):
    folder = write_reports(tmp_path / "power")
    (folder / "design.json").write_text('{"Total": {"total": ')
    printed, error = run(tmp_path, capsys, folder=folder)
    assert printed is None
    assert "design.json" in error


def test_total_that_is_no_number_fails(tmp_path, capsys):
    folder = write_reports(tmp_path / "power")
    (folder / "design.json").write_text('{"Total": {"total": "nan"}}')
    assert run(tmp_path, capsys, folder=folder)[0] is None


def test_unannotated_pins_fail(tmp_path, capsys):
    printed, error = run(tmp_path, capsys, folder=write_reports(tmp_path / "power", unannotated=12))
    assert printed is None
    assert "12 pins" in error


def test_missing_output_cells_fail(tmp_path, capsys):
    printed, _ = run(tmp_path, capsys, folder=write_reports(tmp_path / "power", drivers=255))
    assert printed is None


def test_output_cells_above_the_total_fail(tmp_path, capsys):
    assert run(tmp_path, capsys, folder=write_reports(tmp_path / "power", outputs=4e-4))[0] is None


def test_unknown_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, capsys, folder=write_reports(tmp_path / "power", source="guessed"))[0] is None


def test_other_clock_fails(tmp_path, capsys):
    printed, error = run(tmp_path, capsys, folder=write_reports(tmp_path / "power", period=10.0))
    assert printed is None
    assert "clocks" in error


@pytest.mark.parametrize("load", [LOGIC_MW * 2, LOGIC_MW / 2, LOGIC_MW * 1.08, 0.3])
def test_load_that_misses_the_logic_fails(tmp_path, capsys, load):
    printed, error = run(tmp_path, capsys, load=load)
    assert printed is None
    assert "stale" in error


def test_load_within_its_tolerance_passes(tmp_path, capsys):
    assert run(tmp_path, capsys, load=LOGIC_MW * 1.03)[0] is not None


@pytest.mark.parametrize("name", ["avdd_mw", "dvdd_mw", "decoder_load_mw", "bench_dvdd"])
def test_missing_bench_figure_fails(tmp_path, capsys, name):
    log = write_log(tmp_path / "run.log")
    log.write_text("\n".join(line for line in log.read_text().split("\n") if not line.startswith(name + " ")))
    status = figures.main(["power", str(log), str(write_reports(tmp_path / "power"))])
    assert status == 1
    assert name in capsys.readouterr().err
