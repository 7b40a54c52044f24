import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("datasheet_plots", os.path.join(ROOT, "scripts", "datasheet_plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


GROUPS = [0, 16, 32, 48]


def write_session(folder, prefix, temp, vref, skip=None, temp_written=None):
    for first in GROUPS:
        with open(os.path.join(folder, f"{prefix}_from{first}.txt"), "w") as handle:
            for code in range(first, first + 16):
                if code == skip:
                    continue
                written = temp if temp_written is None else temp_written
                handle.write(f" 1.8 {code}.0 {written}.0 {vref(code, temp):.9e} 0.3 0.5\n")


def trim_run(folder, best=20, slope_uv=5.0):
    """VREF whose end-point slope is slope_uv a code from the code `best`."""
    def vref(code, temp):
        return 0.7 + 1e-3 * code + slope_uv * 1e-6 * (code - best) * temp

    os.makedirs(folder, exist_ok=True)
    for temp in plots.TEMPS:
        write_session(folder, f"trim_{temp}c", temp, vref)
    write_session(folder, "trim_room", 27, vref)
    return vref


def test_trim_points_read_every_code(tmp_path):
    vref = trim_run(str(tmp_path))
    points = plots.trim_points(str(tmp_path))
    assert plots.point(points, "run", 27, 63) == pytest.approx(vref(63, 27))
    slope = (points[(70, 0)] - points[(0, 0)]) / 70 * 1e6
    assert slope == pytest.approx(-100.0)
    slope = (points[(70, 40)] - points[(0, 40)]) / 70 * 1e6
    assert slope == pytest.approx(100.0)


def test_a_window_run_gives_the_best_curve_and_the_ends(tmp_path):
    def vref(code, temp):
        return 0.7 + 1e-3 * code + 5e-6 * (code - 20) * temp

    folder = str(tmp_path)
    for prefix, temp in (("trim_0c", 0), ("trim_70c", 70), ("trim_room", 27)):
        write_session(folder, prefix, temp, vref)
    with open(os.path.join(folder, "trim_window1_from27c.txt"), "w") as handle:
        for temp in plots.TEMPS[1:-1]:
            for code in (19, 20, 21):
                handle.write(f" 1.8 {code}.0 {temp}.0 {vref(code, temp):.9e} 0.3 0.5\n")
    points = plots.trim_points(folder)
    assert [plots.point(points, folder, temp, 20) for temp in plots.TEMPS] == pytest.approx(
        [vref(20, temp) for temp in plots.TEMPS])
    with pytest.raises(plots.DataError):
        plots.point(points, folder, 35, 40)


def test_missing_code_fails(tmp_path):
    trim_run(str(tmp_path))
    write_session(str(tmp_path), "trim_35c", 35, lambda code, temp: 0.7, skip=17)
    points = plots.trim_points(str(tmp_path))
    with pytest.raises(plots.DataError):
        plots.point(points, str(tmp_path), 35, 17)


def test_wrong_temperature_leaves_no_point_at_27_c(tmp_path):
    trim_run(str(tmp_path))
    write_session(str(tmp_path), "trim_room", 27, lambda code, temp: 0.7, temp_written=25)
    points = plots.trim_points(str(tmp_path))
    with pytest.raises(plots.DataError):
        plots.point(points, str(tmp_path), 27, 0)


def test_a_code_between_codes_fails(tmp_path):
    trim_run(str(tmp_path))
    with open(tmp_path / "trim_0c_from0.txt", "a") as handle:
        handle.write("1.8 0.5 0 0.7 0.3 0.5\n")
    with pytest.raises(plots.DataError):
        plots.trim_points(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    trim_run(str(tmp_path))
    with open(tmp_path / "trim_0c_from0.txt", "a") as handle:
        handle.write("1.8 0 0 garbled 0.3 0.5\n")
    with pytest.raises(plots.SimulationError):
        plots.trim_points(str(tmp_path))


def test_printed_figures_keep_the_last_value(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("best_code = 14\nvref_mid_v = 0.75\nnoise: none\nvref_mid_v = 0.76\n")
    assert plots.printed_figures(str(log)) == {"best_code": 14.0, "vref_mid_v": 0.76}
    with pytest.raises(plots.DataError):
        plots.printed_figures(str(tmp_path / "absent.log"))


@pytest.mark.parametrize("order", [(0.70, 0.80), (0.80, 0.70)])
def test_spread_of_samples(tmp_path, order):
    trim = tmp_path / "trim"
    for name, value in [("tt", 0.75), ("tt_sample_1", order[0]), ("tt_sample_2", order[1])]:
        (trim / name).mkdir(parents=True)
        (trim / name / "command.log").write_text(f"vref_mid_v = {value}\n")
    line = plots._spread_line(str(trim), "tt", "vref_mid_v")
    assert line.startswith("750.00 mV, 2 samples from 700.00 to 800.00 mV, mean 750.00")
    assert "sigma 70.71" in line


def test_spread_without_the_figure_fails(tmp_path):
    trim = tmp_path / "trim"
    (trim / "tt").mkdir(parents=True)
    (trim / "tt" / "command.log").write_text("best_code = 14\n")
    with pytest.raises(plots.DataError):
        plots._spread_line(str(trim), "tt", "vref_mid_v")
