# ------------------------------------------------------------------------------
# test_agreement_bench.py : model fed the currents of a sweep
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

from model import dac, order

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

IMPEDANCE = 2e9
LOADS = (1010.0, 990.0)


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("agreement", ROOT / "benches" / "agreement.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def columns_of(sources, pattern, impedance=IMPEDANCE):
    """Sweep columns as ngspice writes them, from the model's own outputs."""
    outp, outn = dac.outputs(sources, pattern, LOADS, impedance)
    columns = {"v-sweep": np.arange(256.0), "v(outp)": outp, "v(outn)": outn}
    on = np.zeros(order.UNITS, dtype=bool)
    on[list(order.units_on(pattern, 128))] = True
    drains = np.where(on, outp[128], outn[128])
    read = sources - drains / impedance
    for unit in range(order.UNITS):
        # one reading a code; only code 128 is read back
        columns[f"i(vu{order.unit_name(unit)})"] = np.full(256, read[unit])
    return columns


def array(seed):
    return 2e-6 * (1 + np.random.default_rng(seed).normal(0, 0.03, order.UNITS))


@pytest.mark.parametrize("pattern", [0, 3])
def test_model_fed_its_own_sweep_agrees(bench, pattern):
    columns = columns_of(array(1), pattern)
    result = bench.compare(columns, columns, pattern, IMPEDANCE)
    assert result["inl_error_lsb"] < 1e-9
    assert result["inl_code_error_lsb"] < 1e-9
    assert result["inl_spice_lsb"] > 0.1
    # finite Z_u moves each step a little, far under the row
    assert result["step_error_pct"] < 0.05
    assert result["load_p_ohm"] == pytest.approx(LOADS[0])
    assert result["load_n_ohm"] == pytest.approx(LOADS[1])


@pytest.mark.parametrize("swept, fed", [(1, 2), (2, 1)])
def test_other_arrays_currents_fail(bench, swept, fed):
    result = bench.compare(columns_of(array(swept), 0), columns_of(array(fed), 0), 0, IMPEDANCE)
    assert result["step_error_pct"] > 5
    assert result["inl_code_error_lsb"] > 0.1


def test_wrong_impedance_shows_in_inl(bench):
    # Z_u a factor of 100 low bows the model's transfer; the differential
    # output cancels most of the bow, which leaves about 0.025 LSB
    columns = columns_of(array(1), 0, impedance=IMPEDANCE)
    result = bench.compare(columns, columns, 0, IMPEDANCE / 100)
    assert 0.01 < result["inl_code_error_lsb"] < 0.05


def test_short_sweep_fails(bench, tmp_path):
    (tmp_path / "sweep.txt").write_text("v-sweep v(outp) v(outn)\n0 0 0.5\n1 0.002 0.498\n")
    with pytest.raises(ValueError):
        bench.read_sweep(tmp_path)


def test_falling_sweep_reads_in_rising_order(bench, tmp_path):
    columns = columns_of(array(5), 2)
    names = list(columns)
    # the sweep's first point, one code above the range, is left out
    rows = [" ".join(names), " ".join(["256"] + ["9.9"] * (len(names) - 1))]
    rows += [" ".join(f"{columns[name][code]:.12e}" for name in names) for code in range(255, -1, -1)]
    (tmp_path / "sweep.txt").write_text("\n".join(rows) + "\n")
    read = bench.read_sweep(tmp_path)
    assert read["v-sweep"].size == 256
    assert list(read["v-sweep"][:3]) == [0.0, 1.0, 2.0]
    assert read["v(outp)"][255] == pytest.approx(columns["v(outp)"][255], rel=1e-9)
    assert bench.compare(read, read, 2, IMPEDANCE)["step_error_pct"] < 0.05


def test_sweep_with_a_missing_code_fails(bench, tmp_path):
    columns = columns_of(array(5), 0)
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][code]:.12e}" for name in names) for code in [*range(128), 128, *range(129, 255)]]
    (tmp_path / "sweep.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError):
        bench.read_sweep(tmp_path)
