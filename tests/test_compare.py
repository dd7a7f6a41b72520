import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import compare  # noqa: E402
from mismatch import MismatchError  # noqa: E402


def post(folder, thd, hd2, hd3):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"thd_db = {thd:.2f}\nhd2_db = {hd2:.2f}\nhd3_db = {hd3:.2f}\n")


def thd_run(spec, samples, nominal=(-56.87, -60.89, -70.23)):
    (spec / "thd").mkdir(parents=True)
    post(spec / "thd" / "tt", *nominal)
    lines = ["row,where,value,unit,netlist", f"thd,tt,{nominal[0]},dB,schematic"]
    for sample, figures in samples.items():
        post(spec / "thd" / f"tt_sample_{sample}", *figures)
        lines.append(f"thd_mismatch,tt sample {sample},{figures[0]},dB,schematic")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


SAMPLES = {10001: (-42.86, -42.98, -63.47), 10002: (-55.10, -58.00, -66.00)}


def test_transistor_figures_known_answer(tmp_path):
    thd_run(tmp_path, SAMPLES)
    found, nominal = compare.transistor_figures(str(tmp_path))
    assert found == SAMPLES
    assert nominal == (-56.87, -60.89, -70.23)


def test_transistor_figures_fail_on_disagreeing_or_missing_logs(tmp_path):
    thd_run(tmp_path / "a", SAMPLES)
    (tmp_path / "a" / "thd" / "tt_sample_10002" / "post.log").write_text("thd_db = -50.00\nhd2_db = -58\nhd3_db = -66\n")
    with pytest.raises(MismatchError):
        compare.transistor_figures(str(tmp_path / "a"))
    thd_run(tmp_path / "b", SAMPLES)
    os.remove(tmp_path / "b" / "thd" / "tt_sample_10001" / "post.log")
    with pytest.raises(MismatchError):
        compare.transistor_figures(str(tmp_path / "b"))
    thd_run(tmp_path / "c", SAMPLES)
    (tmp_path / "c" / "thd" / "tt_sample_10001" / "post.log").write_text("thd_db = -42.86\nhd2_db = nan\n")
    with pytest.raises(MismatchError):
        compare.transistor_figures(str(tmp_path / "c"))
    thd_run(tmp_path / "d", SAMPLES)
    (tmp_path / "d" / "thd" / "tt_sample_3").mkdir()
    with pytest.raises(MismatchError):
        compare.transistor_figures(str(tmp_path / "d"))


def test_model_figures_read_and_fail(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("sample,first_zp_p,thd_db,hd2_db,hd3_db\n1,0.01,-48.5,-49.0,-70.0\n2,-0.01,-61.0,-62.5,-80.0\n")
    assert compare.model_figures(str(path)) == pytest.approx(np.array([[-48.5, -49.0, -70.0], [-61.0, -62.5, -80.0]]))
    path.write_text("sample,thd_db,hd2_db,hd3_db\n1,-48.5,oops,-70.0\n")
    with pytest.raises(MismatchError):
        compare.model_figures(str(path))
    path.write_text("sample,thd_db,hd2_db,hd3_db\n")
    with pytest.raises(MismatchError):
        compare.model_figures(str(path))
    with pytest.raises(MismatchError):
        compare.model_figures(str(tmp_path / "none.csv"))


def test_floor_adds_in_power():
    assert compare.with_floor(-50.0, -50.0) == pytest.approx(-46.9897, abs=1e-4)
    assert compare.with_floor([-80.0, -40.0], -56.87) == pytest.approx([-56.849, -39.912], abs=1e-3)


def test_main_prints_and_plots(tmp_path, capsys):
    thd_run(tmp_path / "ci", SAMPLES)
    thd_run(tmp_path / "more", {1: (-47.0, -47.5, -65.0), 2: (-39.3, -39.4, -61.0)})
    model = tmp_path / "samples.csv"
    model.write_text("sample,thd_db,hd2_db,hd3_db\n1,-48.5,-49.0,-70.0\n2,-61.0,-62.5,-80.0\n3,-36.1,-36.2,-75.0\n")
    plot = tmp_path / "thd.png"
    assert compare.main(["--model", str(model), "--transistors", str(tmp_path / "ci"), str(tmp_path / "more"),
                         "--plot", str(plot)]) == 0
    text = capsys.readouterr().out
    assert "| extracted, all | 4 | -44.93 | -41.97 | -39.30 | 1 |" in text
    assert "| model | 3 | -48.50 | -42.30 | -36.10 | 1 |" in text
    assert plot.stat().st_size > 1000
    assert compare.main(["--model", str(tmp_path / "none.csv"), "--transistors", str(tmp_path / "ci")]) == 1


def test_main_fails_on_nominal_runs_that_differ(tmp_path):
    thd_run(tmp_path / "ci", SAMPLES)
    thd_run(tmp_path / "more", SAMPLES, nominal=(-55.0, -60.0, -70.0))
    model = tmp_path / "samples.csv"
    model.write_text("sample,thd_db,hd2_db,hd3_db\n1,-48.5,-49.0,-70.0\n")
    assert compare.main(["--model", str(model), "--transistors", str(tmp_path / "ci"), str(tmp_path / "more")]) == 1
