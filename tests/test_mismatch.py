import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import mismatch  # noqa: E402
from mismatch import MismatchError  # noqa: E402
from test_measure import write_table  # noqa: E402

IQ = 0.18e-6
PEAK = 1.0e-6


# CLASS-AB LAW

def test_halves_hold_the_class_ab_law():
    stage = np.array([-2e-6, -PEAK, 0.0, 0.3e-6, PEAK])
    pmos = mismatch.pmos_half(stage, IQ)
    nmos = pmos - stage
    assert pmos * nmos == pytest.approx(np.full(stage.size, IQ * IQ), rel=1e-9)
    assert pmos[2] == pytest.approx(IQ)
    # by hand: 0.5 (1 + sqrt(1 + 4 0.18^2)) uA
    assert pmos[4] == pytest.approx(1.031413e-6, rel=1e-6)


def test_pmos_share_known_answer_and_symmetry():
    share = mismatch.pmos_share(PEAK, IQ)
    assert share == pytest.approx(0.851413, rel=1e-5)
    assert mismatch.pmos_share(-PEAK, IQ) == pytest.approx(1 - share, rel=1e-9)
    # class B: the PMOS half carries the whole step up and nothing of the step down
    assert mismatch.pmos_share(PEAK, 1e-12) == pytest.approx(1.0, abs=1e-5)
    assert mismatch.pmos_share(-PEAK, 1e-12) == pytest.approx(0.0, abs=1e-5)
    # class A: each half carries half
    assert mismatch.pmos_share(1e-9, 1e-3) == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("current, iq", [(0.0, IQ), (PEAK, 0.0), (PEAK, -IQ), (float("nan"), IQ)])
def test_pmos_share_needs_a_step_and_a_quiescent_current(current, iq):
    with pytest.raises(MismatchError):
        mismatch.pmos_share(current, iq)


@pytest.mark.parametrize("pmos, nmos", [(0.02, -0.005), (-0.005, 0.02), (0.011, 0.011)])
def test_half_errors_recover_each_half(pmos, nmos):
    high = pmos * mismatch.pmos_share(PEAK, IQ) + nmos * (1 - mismatch.pmos_share(PEAK, IQ))
    low = pmos * mismatch.pmos_share(-PEAK, IQ) + nmos * (1 - mismatch.pmos_share(-PEAK, IQ))
    found = mismatch.half_errors(high, low, PEAK, IQ)
    assert found == pytest.approx((pmos, nmos), abs=1e-12)


def test_half_errors_fail_when_the_steps_do_not_separate_the_halves():
    with pytest.raises(MismatchError):
        mismatch.half_errors(0.01, 0.01, 1e-9, 1e-3)


# FOLLOWER

def test_handover_known_logistic():
    level = np.arange(0, 181) * 0.01
    tail = 460e-9 * mismatch.logistic(level, 1.11, 0.05)
    assert mismatch.handover(level, tail) == pytest.approx((1.11, 0.05), rel=1e-4)


def test_handover_fails_on_a_falling_or_absent_tail():
    level = np.arange(0, 181) * 0.01
    with pytest.raises(MismatchError):
        mismatch.handover(level, 460e-9 * mismatch.logistic(level, 1.11, -0.05))
    with pytest.raises(MismatchError):
        mismatch.handover(level, np.zeros(level.size))
    with pytest.raises(MismatchError):
        mismatch.handover(level, np.full(level.size, np.nan))
    # a step with no point inside it
    with pytest.raises(MismatchError):
        mismatch.handover(level, np.where(level > 1.1, 1.0, 0.0))


def test_error_change_known_answer_and_sign():
    level = np.arange(0, 181) * 0.01
    assert mismatch.error_change(level, 0.01 * (level - 0.9), 0.9) == pytest.approx(0.009, rel=1e-9)
    assert mismatch.error_change(level, -0.01 * (level - 0.9), 0.9) == pytest.approx(-0.009, rel=1e-9)
    # a step of 2 mV between 1.0 and 1.2 V, all of it inside the span
    assert mismatch.error_change(level, np.where(level > 1.1, 2e-3, 0.0), 0.9) == pytest.approx(2e-3)


def test_error_change_needs_the_span():
    level = np.arange(50, 131) * 0.01
    with pytest.raises(MismatchError):
        mismatch.error_change(level, level * 0, 0.9)
    with pytest.raises(MismatchError):
        mismatch.error_change(level[::-1], level * 0, 0.9)


@pytest.mark.parametrize("step", [2e-3, -1.5e-3])
def test_step_fit_recovers_the_step_with_its_sign(step):
    level = np.arange(0, 181) * 0.01
    nominal = 1e-5 * np.sin(level)
    error = nominal + 0.4e-3 + step * mismatch.logistic(level, 1.11, 0.05)
    found, residual = mismatch.step_fit(level, error, nominal, 1.11, 0.05, 0.9)
    assert found == pytest.approx(step, rel=1e-9)
    assert residual < 1e-12


def test_step_fit_needs_one_grid():
    level = np.arange(0, 181) * 0.01
    with pytest.raises(MismatchError):
        mismatch.step_fit(level, level, level[:-1], 1.11, 0.05, 0.9)


def test_follower_error_reads_the_staircase(tmp_path):
    level = np.arange(0, 181) * 0.01
    write_table(tmp_path / "follower_dc.txt", ["time", "v(in)", "v(out)", "tail_n"],
                np.column_stack([level * 5e-3, level, level + 1e-3, level * 0]))
    found_level, error = mismatch.follower_error(str(tmp_path))
    assert found_level == pytest.approx(level)
    assert error == pytest.approx(np.full(level.size, 1e-3), abs=1e-12)
    os.remove(tmp_path / "follower_dc.txt")
    with pytest.raises(mismatch.MeasureError):
        mismatch.follower_error(str(tmp_path))


def test_error_change_command_prints_the_figure(tmp_path, capsys):
    level = np.arange(0, 181) * 0.01
    write_table(tmp_path / "follower_dc.txt", ["time", "v(in)", "v(out)", "tail_n"],
                np.column_stack([level * 5e-3, level, level + 3e-3 * (level > 1.1), level * 0]))
    assert mismatch.main(["error-change", "--dir", str(tmp_path), "--vdd", "1.8"]) == 0
    assert capsys.readouterr().out.strip() == "err_change_mv = 3.0000"
    assert mismatch.main(["error-change", "--dir", str(tmp_path / "none"), "--vdd", "1.8"]) == 1


# SAMPLE TABLES

def write_values(path, rows):
    with open(path, "w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            handle.write(f"{row},{where},{value},%,extracted\n")


def test_read_samples_keeps_samples_only(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("zp_p", "tt", "0.5"), ("zp_p", "tt sample 2", "0.25"), ("zp_p", "tt sample 1", "-0.125"),
                        ("zn_p", "tt sample 1", "1.5")])
    found = mismatch.read_samples(str(path), ["zp_p", "zn_p"])
    assert found == {"zp_p": {1: -0.125, 2: 0.25}, "zn_p": {1: 1.5}}


@pytest.mark.parametrize("value", ["n/a", "nan"])
def test_read_samples_fails_on_garbled_values(tmp_path, value):
    path = tmp_path / "values.csv"
    write_values(path, [("zp_p", "tt sample 1", value)])
    with pytest.raises(MismatchError):
        mismatch.read_samples(str(path), ["zp_p"])


def test_read_samples_fails_on_a_missing_row_or_file(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("zp_p", "tt sample 1", "0.1")])
    with pytest.raises(MismatchError):
        mismatch.read_samples(str(path), ["zp_p", "zn_p"])
    with pytest.raises(MismatchError):
        mismatch.read_samples(str(tmp_path / "none.csv"), ["zp_p"])


def test_sample_folders(tmp_path):
    for name in ("tt", "tt_sample_1", "tt_sample_12", "ss_hot_sample_1", "tt_sample_x"):
        (tmp_path / name).mkdir()
    folders, nominal = mismatch.sample_folders(str(tmp_path), "tt")
    assert sorted(folders) == [1, 12]
    assert nominal == str(tmp_path / "tt")
    with pytest.raises(MismatchError):
        mismatch.sample_folders(str(tmp_path), "ff_cold")


# SPREADS

def test_copy_spreads_known_answer():
    generator = np.random.default_rng(3)
    halves = {name: generator.standard_normal(30) * sigma + mean
              for name, sigma, mean in (("zp_p", 0.02, 0.001), ("zp_n", 0.008, 0.0), ("zn_p", 0.025, -0.002),
                                        ("zn_n", 0.012, 0.0))}
    # halves that move against each other, so that a covariance read as a spread alone would show
    halves["zn_n"] -= 0.5 * halves["zn_p"]
    currents = 1e-6 * (1 + 0.01 * generator.standard_normal(30))
    copy = {row: {} for row in mismatch.COPY_ROWS}
    for k in range(30):
        copy["ix_peak"][k + 1] = currents[k] * 1e6
        for output in ("zp", "zn"):
            pmos, nmos = halves[f"{output}_p"][k], halves[f"{output}_n"][k]
            up, down = mismatch.pmos_share(currents[k], IQ), mismatch.pmos_share(-currents[k], IQ)
            copy[f"{output}_p"][k + 1] = 100 * (pmos * up + nmos * (1 - up))
            copy[f"{output}_n"][k + 1] = 100 * (pmos * down + nmos * (1 - down))
    spreads, detail = mismatch.copy_spreads(copy, IQ)
    for output in ("zp", "zn"):
        expected = np.cov(halves[f"{output}_p"], halves[f"{output}_n"])
        assert np.asarray(spreads[output]) == pytest.approx(expected, rel=1e-9, abs=1e-15), output
    assert spreads["zn"][0][1] < 0
    for name, values in halves.items():
        assert detail["means"][name] == pytest.approx(np.mean(values), abs=1e-12), name


def test_copy_spreads_need_three_samples_with_every_figure():
    copy = {row: {1: 0.1, 2: 0.2} for row in mismatch.COPY_ROWS}
    copy["ix_peak"] = {1: 1.0, 2: 1.0}
    with pytest.raises(MismatchError):
        mismatch.copy_spreads(copy, IQ)


# DRAWS

SPREADS = {"zp": [[4e-4, 0.0], [0.0, 0.64e-4]], "zn": [[6.25e-4, -0.6e-4], [-0.6e-4, 1.44e-4]], "driver_step": 1.5e-3,
           "converter": [[6.25e-6, -0.5e-6], [-0.5e-6, 0.36e-6]]}


def test_draw_is_seeded_and_has_each_spread():
    first = mismatch.draw(SPREADS, 40000, seed=7)
    assert np.array_equal(first, mismatch.draw(SPREADS, 40000, seed=7))
    assert not np.array_equal(first, mismatch.draw(SPREADS, 40000, seed=8))
    covariance = np.cov(first.T)
    assert covariance[:2, :2] == pytest.approx(np.array(SPREADS["zp"]), rel=0.03, abs=2e-6)
    assert covariance[2:4, 2:4] == pytest.approx(np.array(SPREADS["zn"]), rel=0.03, abs=2e-6)
    assert math.sqrt(covariance[4, 4]) == pytest.approx(1.5e-3, rel=0.02)
    assert covariance[5:, 5:] == pytest.approx(np.array(SPREADS["converter"]), rel=0.03, abs=2e-8)
    # the two outputs, the driver and the V-I conveyor are drawn apart
    assert abs(np.corrcoef(first[:, 0], first[:, 2])[0, 1]) < 0.03
    assert abs(np.corrcoef(first[:, 3], first[:, 4])[0, 1]) < 0.03
    assert abs(np.corrcoef(first[:, 4], first[:, 6])[0, 1]) < 0.03
    assert np.all(np.abs(np.mean(first, axis=0)) < 0.03 * np.sqrt(np.diag(covariance)))


def test_draw_fails_on_missing_or_bad_spreads():
    with pytest.raises(MismatchError):
        mismatch.draw({name: value for name, value in SPREADS.items() if name != "zn"}, 10, 1)
    with pytest.raises(MismatchError):
        mismatch.draw(dict(SPREADS, zp=[[float("nan"), 0.0], [0.0, 1e-4]]), 10, 1)
    with pytest.raises(MismatchError):
        mismatch.draw(dict(SPREADS, zp=[[1e-4, 0.0]]), 10, 1)
    # a correlation above one is no covariance
    with pytest.raises(MismatchError):
        mismatch.draw(dict(SPREADS, zp=[[1e-4, 2e-4], [2e-4, 1e-4]]), 10, 1)
    with pytest.raises(MismatchError):
        mismatch.draw(SPREADS, 0, 1)


# STATISTICS

@pytest.mark.parametrize("successes, trials, low, high", [
    (5, 10, 0.236593, 0.763407),
    (0, 10, 0.0, 0.277533),
    (10, 10, 0.722467, 1.0),
    (950, 1000, 0.934686, 0.961870),
])
def test_wilson_interval_known_answers(successes, trials, low, high):
    assert mismatch.wilson_interval(successes, trials) == pytest.approx((low, high), abs=2e-6)


@pytest.mark.parametrize("successes, trials", [(11, 10), (-1, 10), (0, 0), (2.5, 10)])
def test_wilson_interval_fails_on_bad_counts(successes, trials):
    with pytest.raises(MismatchError):
        mismatch.wilson_interval(successes, trials)


@pytest.mark.parametrize("order", [1, -1])
def test_thd_summary_picks_the_worst_in_either_order(order):
    values = [-60.0, -52.0, -50.0, -45.0, -39.0][::order]
    summary = mismatch.thd_summary(values)
    assert summary["worst"] == -39.0
    assert summary["best"] == -60.0
    assert summary["median"] == -50.0
    assert summary["upper_quartile"] == -45.0
    # -50 dB itself meets the limit
    assert summary["met"] == 3
    assert summary["count"] == 5


@pytest.mark.parametrize("values", [[], [-50.0, float("nan")], [-50.0, float("inf")]])
def test_thd_summary_fails_on_missing_or_garbled_values(values):
    with pytest.raises(MismatchError):
        mismatch.thd_summary(values)


def test_thd_of_record_known_harmonics(tmp_path):
    # HD2 at -40 dB with its sign turned, HD3 at -50 dB, so THD is 20 log10(sqrt(0.01^2 + 0.00316^2))
    time = np.arange(0, 4001) * 0.5e-6 + 1e-3
    phase = 2 * math.pi * 1e3 * time
    vout = 0.9 + 0.5 * np.sin(phase) - 0.005 * np.cos(2 * phase) + 0.5 * 10 ** (-2.5) * np.sin(3 * phase)
    path = tmp_path / "vout.txt"
    np.savetxt(path, np.column_stack([time, vout]))
    thd, amplitudes = mismatch.thd_of_record(str(path))
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.01, 10 ** (-2.5))), abs=0.01)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-4)


def test_thd_of_record_fails_on_a_garbled_or_short_record(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text("0 0.9\n1e-6 oops\n")
    with pytest.raises(MismatchError):
        mismatch.thd_of_record(str(path))
    np.savetxt(path, np.column_stack([np.arange(100) * 1e-6, np.zeros(100)]))
    with pytest.raises(MismatchError):
        mismatch.thd_of_record(str(path))


def test_plusargs_need_every_draw():
    assert mismatch.plusargs([0.01, -0.02, 0.0, 0.0, 1e-3, 2e-3, -1e-3])[1] == "+first_zp_n=-0.02"
    assert mismatch.plusargs([0.0] * 7, ((0.4, 0.05), (0.88, 0.04)))[-4:] == [
        "+converter_low_handover=0.4", "+converter_low_width=0.05", "+converter_high_handover=0.88",
        "+converter_high_width=0.04"]
    with pytest.raises(MismatchError):
        mismatch.plusargs([0.01, 0.0])
    with pytest.raises(MismatchError):
        mismatch.plusargs([0.01, 0.0, 0.0, float("nan"), 0.0, 0.0, 0.0])
    with pytest.raises(MismatchError):
        mismatch.plusargs([0.0] * 7, ((0.4, 0.05), (0.88, 0.0)))
    with pytest.raises(MismatchError):
        mismatch.plusargs([0.0] * 7, (0.88, 0.05))


# RUN FOLDERS

def follower_run(folder, step, offset=0.0):
    level = np.arange(0, 181) * 0.01
    error = 2e-5 * (level - 0.9) + offset + step * mismatch.logistic(level, 1.12, 0.06)
    tail = 460e-9 * mismatch.logistic(level, 1.12, 0.06)
    folder.mkdir(parents=True)
    write_table(folder / "follower_dc.txt", ["time", "v(in)", "v(out)", "tail_n"],
                np.column_stack([level * 5e-3, level, level + error, tail]))


STEPS = {1: 1.5e-3, 2: -0.5e-3, 3: 2.5e-3, 4: -2.0e-3}
LOW, HIGH = (0.39, 0.047), (0.88, 0.051)
CONVERTER_STEPS = {1: (2e-3, 0.5e-3), 2: (-3e-3, 0.2e-3), 3: (0.5e-3, -0.9e-3), 4: (-1e-3, -0.3e-3), 5: (1.5e-3, 0.6e-3)}


def converter_run(folder, steps, offset=0.0):
    level = np.arange(0, 181) * 0.01
    error = 3e-5 * (level - 0.9) ** 2 + offset + steps[0] * mismatch.logistic(level, *LOW) \
        + steps[1] * mismatch.logistic(level, *HIGH)
    folder.mkdir(parents=True)
    write_table(folder / "converter_dc.txt", ["time", "v(y)", "v(x)", "i(vix)"],
                np.column_stack([level * 5e-3, level, level + error, level * 0]))


def swing_step(steps):
    return sum(step * (mismatch.logistic(1.4, *shape) - mismatch.logistic(0.4, *shape))
               for step, shape in zip(steps, (LOW, HIGH)))


def test_follower_spread_known_steps(tmp_path):
    follower_run(tmp_path / "tt", 0.0)
    for sample, step in STEPS.items():
        follower_run(tmp_path / f"tt_sample_{sample}", step, offset=1e-3 * sample)
    folders, nominal = mismatch.sample_folders(str(tmp_path), "tt")
    sigma, detail = mismatch.follower_spread(folders, nominal, 1.12, 0.06, 0.9)
    assert detail["steps"] == pytest.approx(STEPS, abs=1e-9)
    assert sigma == pytest.approx(np.std(list(STEPS.values()), ddof=1), rel=1e-6)


def test_follower_spread_needs_one_staircase(tmp_path):
    follower_run(tmp_path / "tt", 0.0)
    for sample, step in STEPS.items():
        follower_run(tmp_path / f"tt_sample_{sample}", step)
    table = np.loadtxt(tmp_path / "tt_sample_2" / "follower_dc.txt", skiprows=1)[:-1]
    write_table(tmp_path / "tt_sample_2" / "follower_dc.txt", ["time", "v(in)", "v(out)", "tail_n"], table)
    folders, nominal = mismatch.sample_folders(str(tmp_path), "tt")
    with pytest.raises(MismatchError):
        mismatch.follower_spread(folders, nominal, 1.12, 0.06, 0.9)


PARAMETERS = """localparam real VDD = 1.8000000000e+00;
localparam real CONVEYOR_IQ = 1.8000000000e-07;
localparam real FOLLOWER_HANDOVER = 1.1200000000e+00;
localparam real FOLLOWER_HANDOVER_WIDTH = 6.0000000000e-02;
"""


def mismatch_runs(root, parameters=PARAMETERS, samples=6, skip_step=None, edges="handover_lo_v = 0.34\nhandover_hi_v = 0.96\n"):
    model = root / "runs" / "model" / "tt" / "model"
    model.mkdir(parents=True)
    (model / "parameters.svh").write_text(parameters)
    spec = root / "mismatch"
    follower_run(spec / "follower" / "tt", 0.0)
    converter_run(spec / "converter" / "tt", (0.0, 0.0))
    rows, checks = [], []
    generator = np.random.default_rng(5)
    for sample in range(1, samples + 1):
        follower_run(spec / "follower" / f"tt_sample_{sample}", 1e-3 * generator.standard_normal())
        steps = 1e-3 * generator.standard_normal(2) * [2.5, 0.6]
        converter_run(spec / "converter" / f"tt_sample_{sample}", steps, 1e-3 * generator.standard_normal())
        for row in mismatch.COPY_ROWS:
            value = 1.0 + 0.01 * generator.standard_normal() if row == "ix_peak" else generator.standard_normal()
            rows.append((row, f"tt sample {sample}", f"{value:.6f}"))
        if sample != skip_step:
            checks.append((mismatch.STEP_ROW, f"tt sample {sample}", f"{1e3 * swing_step(steps):.9f}"))
    write_values(spec / "values.csv", rows)
    handover = root / "handover"
    (handover / "handover" / "tt").mkdir(parents=True)
    write_values(handover / "values.csv", checks)
    (handover / "handover" / "tt" / "run.log").write_text(edges)
    return str(root / "runs"), str(spec), str(handover)


def test_parameters_of_reads_the_model_parameters(tmp_path):
    runs, *_ = mismatch_runs(tmp_path)
    path, values = mismatch.parameters_of(runs, "tt")
    assert values["CONVEYOR_IQ"] == pytest.approx(1.8e-7)
    assert values["VDD"] == pytest.approx(1.8)
    with pytest.raises(MismatchError):
        mismatch.parameters_of(runs, "ss_hot")


def test_spreads_command_gives_every_spread(tmp_path):
    runs, spec, handover = mismatch_runs(tmp_path)
    found = mismatch.spreads_command(runs, spec, "tt", handover)
    spreads = found["spreads"]
    assert sorted(spreads) == ["converter", "driver_step", "zn", "zp"]
    assert np.asarray(spreads["zp"]).shape == (2, 2)
    assert spreads["driver_step"] == pytest.approx(np.std(list(found["follower"]["steps"].values()), ddof=1))
    converter, block = found["converter"], found["block"]
    assert np.array(converter["handover"]) == pytest.approx(np.array([LOW, HIGH]), rel=0.01)
    steps = np.array([converter["steps"][sample] for sample in block["samples"]])
    assert np.asarray(spreads["converter"]) == pytest.approx(np.cov(steps.T), rel=1e-9)
    # the hand-over deck's change over the swing is the converter deck's steps through their shares
    assert converter["check"]["steps"] == pytest.approx(steps @ np.array(converter["change"]), rel=0.01, abs=1e-6)
    assert converter["check"]["edges"] == (0.34, 0.96)
    # every sample draws without complaint from what was found
    assert mismatch.draw(spreads, 5, 1).shape == (5, len(mismatch.DRAWS))


def test_spreads_command_needs_every_bench_on_the_same_samples(tmp_path):
    runs, spec, handover = mismatch_runs(tmp_path, skip_step=3)
    with pytest.raises(MismatchError):
        mismatch.spreads_command(runs, spec, "tt", handover)
    shutil.rmtree(os.path.join(spec, "converter", "tt_sample_4"))
    with pytest.raises(MismatchError):
        mismatch.spreads_command(runs, spec, "tt")


@pytest.mark.parametrize("edges", ["handover_lo_v = 0.34\n", "handover_lo_v = 0.34\nhandover_hi_v = \n"])
def test_spreads_command_needs_the_hand_over_edges(tmp_path, edges):
    runs, spec, handover = mismatch_runs(tmp_path, edges=edges)
    with pytest.raises(MismatchError):
        mismatch.spreads_command(runs, spec, "tt", handover)


def test_hand_over_edge_past_the_sweep(tmp_path):
    edges = "handover_lo_v = 0.34\nnmos_share_bottom = 0.226\nnmos_share_top = 0.602\n"
    runs, spec, handover = mismatch_runs(tmp_path, edges=edges)
    check = mismatch.spreads_command(runs, spec, "tt", handover)["converter"]["check"]
    assert check["edges"] == (0.34, None)
    assert check["ends"] == {"handover_hi_v": ("nmos_share_top", pytest.approx(0.602))}
    edges = "nmos_share_bottom = 0.226\nhandover_hi_v = 0.96\nnmos_share_top = 0.95\n"
    runs, spec, handover = mismatch_runs(tmp_path / "low", edges=edges)
    check = mismatch.spreads_command(runs, spec, "tt", handover)["converter"]["check"]
    assert check["edges"] == (None, 0.96)


@pytest.mark.parametrize("edges", [
    "handover_lo_v = 0.34\nnmos_share_top = 0.95\n",      # the share at the top says the edge is inside
    "nmos_share_bottom = 0.05\nhandover_hi_v = 0.96\n",   # the same at the bottom
    "handover_lo_v = 0.34\nnmos_share_top = \n",          # the share is not a number
    "handover_lo_v = 0.34\nnmos_share_top = 0.6\nnmos_share_top = 0.7\n",
])
def test_hand_over_edge_missing_without_its_share(tmp_path, edges):
    runs, spec, handover = mismatch_runs(tmp_path, edges=edges)
    with pytest.raises(MismatchError):
        mismatch.spreads_command(runs, spec, "tt", handover)


def test_spreads_of_a_resample():
    block = {"samples": [1, 2, 3, 4], "zp_p": np.array([0.01, -0.01, 0.02, 0.0]), "zp_n": np.array([0.0, 0.01, -0.01, 0.0]),
             "zn_p": np.array([0.01, 0.02, 0.03, 0.04]), "zn_n": np.array([-0.01, -0.02, -0.03, -0.04]),
             "driver_step": np.array([1e-3, -1e-3, 2e-3, 0.0]), "converter_low_step": np.array([0.0, 1e-3, 0.0, 4e-3]),
             "converter_high_step": np.array([1e-3, 0.0, 0.0, -1e-3])}
    whole = mismatch.spreads_of(block)
    assert whole["driver_step"] == pytest.approx(np.std([1e-3, -1e-3, 2e-3, 0.0], ddof=1))
    assert whole["zn"][0][1] == pytest.approx(-whole["zn"][0][0])
    again = mismatch.spreads_of(block, [3, 3, 1, 0])
    assert again["converter"][0][0] == pytest.approx(np.var([4e-3, 4e-3, 1e-3, 0.0], ddof=1))
    assert again["converter"][0][1] == pytest.approx(np.cov([4e-3, 4e-3, 1e-3, 0.0], [-1e-3, -1e-3, 0.0, 1e-3])[0, 1])
    assert again["zp"][0][0] == pytest.approx(np.var([0.0, 0.0, -0.01, 0.01], ddof=1))


def test_spreads_command_needs_the_model_parameters(tmp_path):
    runs, spec, _ = mismatch_runs(tmp_path, PARAMETERS.replace("CONVEYOR_IQ", "CONVEYOR_RX"))
    with pytest.raises(MismatchError):
        mismatch.spreads_command(runs, spec, "tt")


# SHAPE OF THE V-I CONVEYOR'S STEP

@pytest.mark.parametrize("centre, width, sign", [(1.07, 0.045, 1), (0.62, 0.12, -1), (1.55, 0.03, 1)])
def test_logistic_fit_recovers_centre_and_width(centre, width, sign):
    level = np.arange(20, 161) * 0.01
    curves = 0.3 + sign * np.outer([1.0, -0.5, 2.0], mismatch.logistic(level, centre, width))
    found_centre, found_width, held = mismatch.logistic_fit(level, curves)
    assert found_centre == pytest.approx(centre, abs=2e-4)
    assert found_width == pytest.approx(width, rel=0.01)
    assert held > 0.9999


def test_logistic_fit_fails_on_a_flat_or_garbled_shape():
    level = np.arange(20, 161) * 0.01
    with pytest.raises(MismatchError):
        mismatch.logistic_fit(level, np.ones((2, level.size)))
    with pytest.raises(MismatchError):
        mismatch.logistic_fit(level, np.append(level[:-1], float("nan")))
    # a straight line is a step wider than any tried
    with pytest.raises(MismatchError):
        mismatch.logistic_fit(level, level)


@pytest.mark.parametrize("order", [1, -1])
def test_two_steps_found_lower_first(order):
    level = np.arange(20, 161) * 0.01
    steps = np.array(list(CONVERTER_STEPS.values()))[::order]
    curves = steps @ np.array([mismatch.logistic(level, *LOW), mismatch.logistic(level, *HIGH)])
    low, high = mismatch.two_steps(level, curves)
    assert low == pytest.approx(LOW, rel=5e-3)
    assert high == pytest.approx(HIGH, rel=5e-3)


def test_two_steps_fail_when_they_fall_together():
    level = np.arange(20, 161) * 0.01
    curves = np.outer([1.0, -2.0, 0.5], mismatch.logistic(level, *HIGH))
    with pytest.raises(MismatchError):
        mismatch.two_steps(level, curves)


def test_converter_shape_known_steps(tmp_path):
    converter_run(tmp_path / "tt", (0.0, 0.0))
    for sample, steps in CONVERTER_STEPS.items():
        converter_run(tmp_path / f"tt_sample_{sample}", steps, offset=1e-3 * sample)
    folders, nominal = mismatch.sample_folders(str(tmp_path), "tt")
    low, high, detail = mismatch.converter_shape(folders, nominal, 0.9)
    assert low == pytest.approx(LOW, rel=5e-3)
    assert high == pytest.approx(HIGH, rel=5e-3)
    assert detail["held"] > 0.9999
    for sample, steps in CONVERTER_STEPS.items():
        assert detail["steps"][sample] == pytest.approx(steps, rel=0.01, abs=1e-6)
    assert mismatch.swing_change(low, high, 0.9) == pytest.approx(
        [mismatch.logistic(1.4, *step) - mismatch.logistic(0.4, *step) for step in (LOW, HIGH)], abs=2e-3)


def test_converter_shape_needs_one_staircase(tmp_path):
    converter_run(tmp_path / "tt", (0.0, 0.0))
    for sample, steps in CONVERTER_STEPS.items():
        converter_run(tmp_path / f"tt_sample_{sample}", steps)
    table = np.loadtxt(tmp_path / "tt_sample_2" / "converter_dc.txt", skiprows=1)[:-1]
    write_table(tmp_path / "tt_sample_2" / "converter_dc.txt", ["time", "v(y)", "v(x)", "i(vix)"], table)
    folders, nominal = mismatch.sample_folders(str(tmp_path), "tt")
    with pytest.raises(MismatchError):
        mismatch.converter_shape(folders, nominal, 0.9)


def test_converter_change_command_prints_the_figure(tmp_path, capsys):
    converter_run(tmp_path / "run", (2e-3, -1e-3))
    assert mismatch.main(["converter-change", "--dir", str(tmp_path / "run"), "--vdd", "1.8"]) == 0
    change = swing_step((2e-3, -1e-3)) + 3e-5 * (0.25 - 0.25)
    assert capsys.readouterr().out.strip() == f"vi_err_change_mv = {change * 1e3:.4f}"


# NOMINAL HARMONICS OF THE TRANSISTORS

def thd_run(folder, peak, second=0.01):
    time = np.arange(0, 6001) * 0.5e-6
    phase = 2 * math.pi * 1e3 * time
    vout = 0.9 + peak * np.sin(phase) + second * peak * np.cos(2 * phase)
    folder.mkdir(parents=True)
    write_table(folder / "thd.txt", ["time", "v(vout)"], np.column_stack([time, vout]))


def test_transistor_phasors_at_each_amplitude(tmp_path):
    for peak, second in ((0.25, 0.001), (0.5, 0.004)):
        thd_run(tmp_path / "thd" / f"tt_amplitude_{peak:g}", peak, second)
    rows = mismatch.transistor_phasors(str(tmp_path), [0.5, 1.0])
    assert np.abs(rows[:, 0]) == pytest.approx([0.001, 0.004], rel=1e-3)
    with pytest.raises(MismatchError):
        mismatch.transistor_phasors(str(tmp_path), [0.75, 1.0])


def test_transistor_phasors_fail_on_a_garbled_record(tmp_path):
    folder = tmp_path / "thd" / "tt_amplitude_0.5"
    folder.mkdir(parents=True)
    (folder / "thd.txt").write_text("time v(vout)\n0 0.9\n1e-6 oops\n")
    with pytest.raises(MismatchError):
        mismatch.transistor_phasors(str(tmp_path), [1.0])


# AMPLITUDES AND POOL

def test_amplitude_list():
    assert mismatch.amplitude_list("0.25,0.5,1.0") == [0.25, 0.5, 1.0]
    for text in ("0.25,0.5", "1.0,0.5", "0.5,x,1.0", "0,1.0"):
        with pytest.raises(MismatchError):
            mismatch.amplitude_list(text)


def test_read_pool_fails_on_a_missing_or_garbled_pool(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.read_pool(str(tmp_path / "none.npz"))
    np.savez(tmp_path / "pool.npz", amplitudes=np.array([1.0]), draws=np.zeros((4, len(mismatch.DRAWS))),
             phasors=np.zeros((1, 3, mismatch.HARMONICS - 1)), nominal=np.zeros((1, mismatch.HARMONICS - 1)),
             handover=np.array([[0.4, 0.05], [0.9, 0.05]]), seed=np.array(1))
    with pytest.raises(MismatchError):
        mismatch.read_pool(str(tmp_path / "pool.npz"))


def synthetic_pool(path, found, amplitudes, count, seed, gain=0.25):
    """A pool whose second harmonic is gain times the second integrator's even error, at 1 Vpp, and
    half of that at lower inputs in proportion to the input."""
    draws = mismatch.draw(found["spreads"], count, seed)
    even = draws[:, 2] - draws[:, 3]
    phasors = np.zeros((len(amplitudes), count, mismatch.HARMONICS - 1), dtype=complex)
    for k, amplitude in enumerate(amplitudes):
        phasors[k, :, 0] = gain * amplitude * even
        phasors[k, :, 1] = 1e-7
    np.savez(path, amplitudes=np.array(amplitudes), draws=draws, phasors=phasors,
             nominal=np.full((len(amplitudes), mismatch.HARMONICS - 1), 1e-9, dtype=complex),
             handover=np.array(found["converter"]["handover"]), seed=np.array(seed))
    return draws


def test_yield_command_known_answer(tmp_path, capsys):
    runs, spec, handover = mismatch_runs(tmp_path, samples=30)
    found = mismatch.spreads_command(runs, spec, "tt")
    amplitudes = [0.25, 0.5, 1.0]
    draws = synthetic_pool(tmp_path / "pool.npz", found, amplitudes, 2000, 3)
    for amplitude in amplitudes:
        thd_run(tmp_path / "floor" / "thd" / f"tt_amplitude_{amplitude / 2:g}", amplitude / 2, 1e-5)
    arguments = ["yield", "--runs", runs, "--mismatch", spec, "--handover", handover, "--out", str(tmp_path),
                 "--pool", str(tmp_path / "pool.npz"), "--floor", str(tmp_path / "floor"), "--replicates", "200",
                 "--draws", "2000"]
    assert mismatch.main(arguments) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # the floor is far below the limit, so the yield is the share with |0.25 A even| <= 10^-2.5
    even = np.sqrt(np.var(draws[:, 2] - draws[:, 3]))
    expected = math.erf(10 ** -2.5 / 0.25 / even / math.sqrt(2))
    assert float(figures["yield_share"]) == pytest.approx(expected, abs=0.03)
    assert float(figures["yield_low"]) < float(figures["yield_share"]) < float(figures["yield_high"])
    # 99 % of samples need the even error's 2.58 sigma inside the limit, so the input in proportion
    largest = 10 ** -2.5 / 0.25 / even / 2.5758
    assert float(figures["amplitude_99_vpp"]) == pytest.approx(largest, rel=0.1)
    curve = np.loadtxt(tmp_path / "yield_curve.csv", delimiter=",", skiprows=1)
    assert curve[:, 0] == pytest.approx(amplitudes)
    assert np.all(np.diff(curve[:, 1]) < 0)
    assert "0 of 2000 samples on the other side" in out


def test_yield_command_refuses_a_pool_of_other_draws(tmp_path, capsys):
    runs, spec, handover = mismatch_runs(tmp_path, samples=30)
    found = mismatch.spreads_command(runs, spec, "tt")
    synthetic_pool(tmp_path / "pool.npz", found, [1.0], 100, 3)
    thd_run(tmp_path / "floor" / "thd" / "tt_amplitude_0.5", 0.5, 1e-5)
    arguments = ["yield", "--runs", runs, "--mismatch", spec, "--handover", handover, "--out", str(tmp_path),
                 "--pool", str(tmp_path / "pool.npz"), "--floor", str(tmp_path / "floor"), "--replicates", "50",
                 "--draws", "100", "--seed", "1"]
    # the pool was drawn with seed 3, so the yield with seed 1 runs, while a pool of other spreads fails
    assert mismatch.main(arguments) == 0
    synthetic_pool(tmp_path / "pool.npz", dict(found, spreads=dict(found["spreads"], driver_step=1e-2)), [1.0], 100, 3)
    assert mismatch.main(arguments) == 1
    assert "other spreads" in capsys.readouterr().err
    os.remove(tmp_path / "floor" / "thd" / "tt_amplitude_0.5" / "thd.txt")
    synthetic_pool(tmp_path / "pool.npz", found, [1.0], 100, 3)
    assert mismatch.main(arguments) == 1
