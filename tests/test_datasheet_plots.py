# ------------------------------------------------------------------------------
# test_datasheet_plots.py : datasheet plots refuse missing runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import datasheet_plots

CODES = np.arange(256)


def write_static(folder, pattern, names=("v-sweep", "v(outp)", "v(outn)")):
    run = folder / "spec" / "static" / f"tt_psel_{pattern}.0"
    run.mkdir(parents=True)
    values = {"v-sweep": CODES, "v(outp)": 2e-3 * CODES, "v(outn)": 2e-3 * (256 - CODES)}
    rows = [" ".join(names)] + [" ".join(f"{values[name][code]:.9e}" for name in names) for code in CODES]
    (run / "static.txt").write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Static plot
# ------------------------------------------------------------------------------

def test_static_plot_from_four_patterns(tmp_path):
    for pattern in range(4):
        write_static(tmp_path, pattern)
    picture = tmp_path / "static.png"
    datasheet_plots.static_plot(tmp_path, picture)
    assert picture.stat().st_size > 0


def test_static_plot_fails_on_a_missing_pattern(tmp_path):
    for pattern in (0, 1, 3):
        write_static(tmp_path, pattern)
    with pytest.raises(datasheet_plots.PlotError, match="tt_psel_2.0"):
        datasheet_plots.static_plot(tmp_path, tmp_path / "static.png")


def test_static_plot_fails_on_a_missing_column(tmp_path):
    for pattern in range(4):
        write_static(tmp_path, pattern, names=("v-sweep", "v(outp)") if pattern == 1 else ("v-sweep", "v(outp)", "v(outn)"))
    with pytest.raises(datasheet_plots.PlotError, match="v\\(outn\\)"):
        datasheet_plots.static_plot(tmp_path, tmp_path / "static.png")


# ------------------------------------------------------------------------------
# Other runs
# ------------------------------------------------------------------------------

def test_settling_plot_fails_on_a_missing_figure(tmp_path):
    run = tmp_path / "spec" / "settling" / "ss"
    run.mkdir(parents=True)
    (run / "run.log").write_text("edge_up = 1e-4\nedge_down = 2e-4\n")
    (run / "post.log").write_text("settle_up_ns = 11.6\n")
    with pytest.raises(datasheet_plots.PlotError, match="settle_down_ns"):
        datasheet_plots.settling_plot(tmp_path, tmp_path / "settling.png")


def test_model_inputs_fail_on_a_missing_sample(tmp_path):
    (tmp_path / "spec" / "model" / "tt_sample_2").mkdir(parents=True)
    with pytest.raises(datasheet_plots.PlotError, match="tt_sample_1"):
        datasheet_plots.model_inputs(tmp_path, 1)


def test_command_line_fails_on_missing_runs(tmp_path):
    arguments = ["--static", str(tmp_path / "none"), "--out", str(tmp_path), "--only", "static"]
    assert datasheet_plots.main(arguments) == 1
    assert not (tmp_path / "static_tt.png").exists()
