import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# KNOWN TABLES

def test_density_read_back():
    frequency, density = plots.read_density(case("plots_density.txt"))
    assert frequency == [10, 100, 1000, 5000, 20000]
    assert density == pytest.approx([9.1e-7, 8.4e-7, 7.9e-7, 5.6e-7, 1.2e-7])


def test_spectrum_read_back():
    frequency, level = plots.read_spectrum(case("plots_spectrum.csv"))
    assert frequency == [0, 1000, 2000, 3000, 10000]
    assert level[1] == pytest.approx(-6.02)


def test_sweep_read_back():
    amplitude, sndr = plots.read_sweep(case("plots_sweep.csv"))
    assert amplitude == [-60, -40, -20, -6, 0]
    assert sndr[-1] == pytest.approx(48.7)


def test_yield_curve_read_back():
    amplitude, share, low, high, model = plots.read_yield_curve(case(os.path.join("plots_yield", "yield_curve.csv")))
    assert amplitude == [0.25, 0.5, 0.75, 1.0]
    assert share[-1] == pytest.approx(0.465)
    assert low[1] < share[1] < high[1]
    assert model[1] == pytest.approx(0.99)


def test_ac_gain_in_db(tmp_path):
    table = tmp_path / "ac.txt"
    table.write_text(" frequency v(vout) v(vout)\n 10 1.0 0.0\n 100 0.0 -0.5\n")
    frequency, gain = plots.read_ac(str(table))
    assert frequency == [10, 100]
    assert gain == pytest.approx([0.0, -6.0206], abs=1e-4)


def test_mismatch_samples_in_order(tmp_path):
    table = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"] + [f"thd_mismatch,tt sample {index},{-40 - index},dB,schematic"
                                                 for index in (2, 1, 3)]
    table.write_text("\n".join(lines) + "\n")
    rows = plots.read_values(str(table))
    assert plots.samples(rows, "thd_mismatch", 3, str(table)) == [-41, -42, -43]


def test_temperature_runs_sorted(tmp_path):
    for celsius, f3db in (("70.0", 4.699), ("0.0", 4.8053), ("10.0", 4.8014)):
        run = tmp_path / "spec" / "tempco" / f"tt_temp_{celsius}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"f3db_khz = {f3db}\nq = 0.7\ngain_db = 0.05\n")
    runs = plots.temperature_runs(str(tmp_path))
    assert [run[0] for run in runs] == [0, 10, 70]
    assert runs[0][1] == pytest.approx(4.8053)


# GARBLED TABLES

@pytest.mark.parametrize("reader, name", [
    (plots.read_density, "plots_density_garbled.txt"),
    (plots.read_spectrum, "plots_spectrum_garbled.csv"),
    (plots.read_sweep, "plots_sweep_garbled.csv"),
    (plots.read_yield_curve, os.path.join("plots_yield_garbled", "yield_curve.csv")),
])
def test_garbled_table_fails(reader, name):
    with pytest.raises(plots.InputError):
        reader(case(name))


def test_missing_sample_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nthd_mismatch,tt sample 1,-45,dB,schematic\n")
    with pytest.raises(plots.InputError, match="tt sample 2"):
        plots.samples(plots.read_values(str(table)), "thd_mismatch", 2, str(table))


def test_density_header_only_fails(tmp_path):
    table = tmp_path / "density.txt"
    table.write_text(" frequency onoise_spectrum\n")
    with pytest.raises(plots.InputError, match="no rows"):
        plots.read_density(str(table))


# MISSING TABLES

@pytest.mark.parametrize("reader", [plots.read_density, plots.read_spectrum, plots.read_sweep, plots.read_ac,
                                    plots.read_values, plots.read_yield_curve])
def test_missing_table_fails(tmp_path, reader):
    path = str(tmp_path / "absent.txt")
    with pytest.raises(plots.InputError, match="absent.txt: missing"):
        reader(path)


def test_script_names_missing_input(tmp_path, capsys):
    records = tmp_path / "records"
    records.mkdir()
    shutil.copy(case("plots_spectrum.csv"), records / "spectrum.csv")
    code = plots.main([str(tmp_path / "spec"), str(records), "--out", str(tmp_path / "plots"),
                       "--only", "spectrum,sweep"])
    assert code == 1
    assert (tmp_path / "plots" / "spectrum.png").is_file()
    assert "sweep.csv: missing" in capsys.readouterr().err


def test_yield_plot_is_drawn_and_needs_its_figures(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    code = plots.main(["--yield-run", case("plots_yield"), "--out", str(tmp_path / "plots"), "--only", "yield"])
    assert code == 0
    assert (tmp_path / "plots" / "yield.png").is_file()
    folder = tmp_path / "run"
    shutil.copytree(case("plots_yield"), folder)
    text = (folder / "yield.txt").read_text().replace("amplitude_99_vpp = 0.4170\n", "")
    (folder / "yield.txt").write_text(text)
    assert plots.main(["--yield-run", str(folder), "--out", str(tmp_path / "plots"), "--only", "yield"]) == 1
    assert "amplitude_99_vpp printed 0 times" in capsys.readouterr().err
