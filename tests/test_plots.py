import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import plots


def write_log(root, bench, where, text, name="command.log"):
    folder = root / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_where_names_give_corner_and_conditions():
    assert plots.parse_where("tt_pin_dbm_-44.0_thr_3.0") == ("tt", {"pin_dbm": -44.0, "thr": 3.0})
    assert plots.parse_where("slow_cold_sample_2") == ("slow_cold", {"sample": 2.0})
    assert plots.parse_where("fast_hot") == ("fast_hot", {})
    assert plots.parse_where("tt_vdd_1.08") == ("tt", {"vdd": 1.08})


def test_a_wake_run_that_never_woke_is_a_bound(tmp_path):
    write_log(tmp_path, "wake", "tt_pin_dbm_-40.0_thr_3.0", "trim_code = 11\nt_wake_periods = 3.19\n")
    write_log(tmp_path, "wake", "tt_pin_dbm_-50.0_thr_3.0",
              "WAKE did not rise within 4.25 pattern periods; the figure below is that bound\nt_wake_periods = 4.25\n")
    run = plots.Run(tmp_path, "test")
    strong = plots.select([run], "wake", "t_wake_periods", "tt", pin_dbm=-40.0)
    weak = plots.select([run], "wake", "t_wake_periods", "tt", pin_dbm=-50.0)
    assert [(figure.value, figure.bound) for figure in strong] == [(3.19, False)]
    assert [(figure.value, figure.bound) for figure in weak] == [(4.25, True)]


def test_the_earlier_run_wins(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    write_log(first, "window", "tt", "edge_low_khz = 9.1\n")
    write_log(second, "window", "tt", "edge_low_khz = 8.2\n")
    runs = [plots.Run(first, "first"), plots.Run(second, "second")]
    assert [figure.value for figure in plots.select(runs, "window", "edge_low_khz", "tt")] == [9.1]
    assert [figure.value for figure in plots.select(runs[::-1], "window", "edge_low_khz", "tt")] == [8.2]


@pytest.mark.parametrize("order", [(1.5, 9.0), (9.0, 1.5)])
def test_table_takes_min_and_max_over_the_corners(tmp_path, order):
    write_log(tmp_path, "pd", "tt", "i_pd_na = 4\n", "run.log")
    write_log(tmp_path, "pd", "slow_cold", f"i_pd_na = {order[0]}\n", "run.log")
    write_log(tmp_path, "pd", "fast_hot", f"i_pd_na = {order[1]}\n", "run.log")
    row = next(line for line in plots.characteristics([plots.Run(tmp_path, "test")]) if line.startswith("| Power-down"))
    cells = [cell.strip() for cell in row.split("|")]
    assert cells[3:6] == ["1.5", "4", "9"]


def test_values_csv_rows_map_to_bench_figures(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "wake_time,fast_hot pin_dbm=-40.0 thr=3.0,3.248,periods,schematic\n"
                      "window_high_edge,tt,21.5,kHz,schematic\n")
    run = plots.Run(values, "test")
    wake = plots.select([run], "wake", "t_wake_periods", "fast_hot", pin_dbm=-40.0)
    assert [figure.value for figure in wake] == [3.248]
    assert [figure.value for figure in plots.select([run], "window", "edge_high_khz", "tt")] == [21.5]


def test_garbled_or_missing_input_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nwake_time,tt,three,periods,schematic\n")
    with pytest.raises(ValueError):
        plots.Run(values, "test")
    with pytest.raises(SystemExit):
        plots.Run(tmp_path / "absent", "test")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(SystemExit):
        plots.Run(tmp_path / "empty", "test")


def test_a_statistic_row_is_kept_as_a_row_only(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text('row,where,value,unit,netlist\ncomp_hysteresis,"slow_cold, sigma of 30 samples",0.035,,schematic\n')
    run = plots.Run(values, "test")
    assert [figure.value for figure in plots.select([run], "row", "comp_hysteresis", "slow_cold")] == [0.035]
    assert plots.select([run], "comp", "offset_over_hyst") == []


def test_a_failed_run_gives_no_figure(tmp_path):
    write_log(tmp_path, "iq", "tt", "i_listen_ua = 0.0000000000e+00\nError: incomplete or empty netlist\n", "run.log")
    write_log(tmp_path, "noise", "tt", "noise_over_hyst = 0.045\n", "run.log")
    write_log(tmp_path, "noise", "slow_cold", "noise_over_hyst = 0.0068\nError: Transient op failed, timestep too small\n", "run.log")
    write_log(tmp_path, "wake", "tt", "trim_code = 11\nwake bench failed: wake_chain at tt: doAnalyses: TRAN:  Timestep too small\n")
    run = plots.Run(tmp_path, "test")
    assert plots.select([run], "iq", "i_listen_ua", "tt") == []
    assert [figure.value for figure in plots.select([run], "noise", "noise_over_hyst", "tt")] == [0.045]
    assert plots.select([run], "noise", "noise_over_hyst", "slow_cold") == []
    assert plots.select([run], "wake", "trim_code", "tt") == []
