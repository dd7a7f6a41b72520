import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import extract  # noqa: E402
import run  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import write_complex, write_table  # noqa: E402

CONVEYOR = {"rx": 20.0, "lx": 0.9, "cx_p": 7e-12, "cx_n": 6e-12, "alpha_p": 1.002, "alpha_n": 0.997,
            "rz_p": 8e9, "rz_n": 5e9, "cz_p": 1.7e-13, "cz_n": 1.5e-13, "cy": 2.5e-13}
LOAD = 446e3
HALF_P, HALF_N = 0.16e-6, 0.20e-6


# BLOCK TABLES

def conveyor_tables(folder, zn_sign=-1.0):
    frequency = 10 ** (2 + np.arange(24) / 10)
    s = 2j * math.pi * frequency
    ix = 1 / (LOAD + CONVEYOR["rx"] + s * CONVEYOR["lx"])
    x = ix * LOAD
    zp = CONVEYOR["alpha_p"] * ix * (1 + s * CONVEYOR["cx_p"] * LOAD)
    zn = zn_sign * CONVEYOR["alpha_n"] * ix * (1 + s * CONVEYOR["cx_n"] * LOAD)
    y = -s * CONVEYOR["cy"]
    write_complex(folder / "conveyor_y.txt", frequency,
                  [("v(x)", x), ("i(vy)", y), ("i(vix)", ix), ("i(vzp)", zp), ("i(vzn)", zn)])
    for pin in ("p", "n"):
        current = -(1 / CONVEYOR[f"rz_{pin}"] + s * CONVEYOR[f"cz_{pin}"])
        write_complex(folder / f"conveyor_z{pin}.txt", frequency, [(f"i(vz{pin})", current)])
    level, follows = staircase(0.05, 1.7)
    write_table(folder / "conveyor_dc.txt", ["time", "v(y)", "v(x)", "i(vix)"],
                np.column_stack([np.arange(level.size) * STAIR_TIME, level, follows, (follows - 0.9) / LOAD]))
    (folder / "run.log").write_text(f"half_p = {HALF_P:.6e}\nhalf_n = {HALF_N:.6e}\n")


STAIR_STEP = 0.01
STAIR_TIME = 50e-6


def staircase(low, high, supply=1.8):
    """Levels of the decks' staircase, read at the end of each step, and a clamped copy of them."""
    level = np.arange(0, round(supply / STAIR_STEP) + 1) * STAIR_STEP
    return level, np.clip(level, low, high)


def test_conveyor_parameters_known_answer(tmp_path):
    conveyor_tables(tmp_path)
    parameters = extract.conveyor_parameters(str(tmp_path), 0.9)
    for name, value in CONVEYOR.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3), name
    assert parameters["y_low"] == pytest.approx(0.05, abs=0.006)
    assert parameters["y_high"] == pytest.approx(1.7, abs=0.006)
    assert parameters["iq"] == pytest.approx(0.178885e-6, rel=1e-5)


def converter_tables(folder):
    frequency = 10 ** (2 + np.arange(24) / 10)
    s = 2j * math.pi * frequency
    ix = 1 / (LOAD + 25.0 + s * 0.8)
    write_complex(folder / "converter_y.txt", frequency, [("v(x)", ix * LOAD), ("i(vy)", -s * 1e-13), ("i(vix)", ix)])
    level, follows = staircase(0.04, 1.75)
    write_table(folder / "converter_dc.txt", ["time", "v(y)", "v(x)", "i(vix)"],
                np.column_stack([np.arange(level.size) * STAIR_TIME, level, follows, (follows - 0.9) / LOAD]))


def test_converter_parameters_known_answer(tmp_path):
    converter_tables(tmp_path)
    parameters = extract.converter_parameters(str(tmp_path), 0.9)
    assert set(parameters) == set(run.CONVERTER)
    assert parameters["rx"] == pytest.approx(25.0, rel=2e-3)
    assert parameters["lx"] == pytest.approx(0.8, rel=2e-3)
    assert parameters["y_low"] == pytest.approx(0.04, abs=0.006)
    assert parameters["y_high"] == pytest.approx(1.75, abs=0.006)


def test_converter_missing_table_fails(tmp_path):
    converter_tables(tmp_path)
    os.remove(tmp_path / "converter_dc.txt")
    with pytest.raises(MeasureError):
        extract.converter_parameters(str(tmp_path), 0.9)


def test_quiescent_current_needs_both_halves_near_each_other():
    assert extract.quiescent_current("half_p = 1.8e-07\nhalf_n = 1.8e-07\n") == pytest.approx(1.8e-7)
    with pytest.raises(MeasureError):
        extract.quiescent_current("half_p = 1.8e-07\n")
    with pytest.raises(MeasureError):
        extract.quiescent_current("half_p = 1.8e-07\nhalf_n = -1.8e-07\n")
    # a copy off its half by more than two, as when a Z pin is left at vcm, is not read as the law's IQ
    with pytest.raises(MeasureError):
        extract.quiescent_current("half_p = 4.0e-07\nhalf_n = 1.8e-07\n")
    with pytest.raises(MeasureError):
        extract.quiescent_current("half_p = 1.8e-07\nhalf_n = 4.0e-07\n")


def test_conveyor_zn_of_the_wrong_sign_fails(tmp_path):
    conveyor_tables(tmp_path, zn_sign=1.0)
    with pytest.raises(MeasureError):
        extract.conveyor_parameters(str(tmp_path), 0.9)


def test_conveyor_missing_or_garbled_table_fails(tmp_path):
    conveyor_tables(tmp_path)
    with open(tmp_path / "conveyor_zp.txt", "a") as handle:
        handle.write("1e3 nan 0\n")
    with pytest.raises(MeasureError):
        extract.conveyor_parameters(str(tmp_path), 0.9)
    os.remove(tmp_path / "conveyor_zp.txt")
    with pytest.raises(MeasureError):
        extract.conveyor_parameters(str(tmp_path), 0.9)


def test_tracking_range_needs_the_centre():
    level = np.linspace(0, 1.8, 181)
    with pytest.raises(MeasureError):
        extract.tracking_range(level, np.full(level.size, 0.5), 0.9)
    with pytest.raises(MeasureError):
        extract.tracking_range(level[level < 0.85], level[level < 0.85], 0.9)


@pytest.mark.parametrize("low, high", [(0.2, 1.45), (0.35, 1.7)])
def test_tracking_range_edges_within_one_step(low, high):
    # unequal margins at the two ends, so swapped edges would fail
    level, follows = staircase(low, high)
    found_low, found_high = extract.tracking_range(level, follows, 0.9)
    assert found_low == pytest.approx(low, abs=STAIR_STEP + 1e-9)
    assert found_high == pytest.approx(high, abs=STAIR_STEP + 1e-9)
    # a follower whose gain is 0.6 still tracks, and one at 0.4 does not
    assert extract.tracking_range(level, 0.6 * follows, 0.9)[0] == pytest.approx(low, abs=STAIR_STEP + 1e-9)
    with pytest.raises(MeasureError):
        extract.tracking_range(level, 0.4 * follows, 0.9)


def test_tracking_range_needs_a_rising_staircase():
    level, follows = staircase(0.05, 1.7)
    # a repeated last step, as a staircase run past the supply leaves, fails instead of being read
    repeated = np.append(level, level[-1])
    with pytest.raises(MeasureError):
        extract.tracking_range(repeated, np.append(follows, follows[-1]), 0.9)
    with pytest.raises(MeasureError):
        extract.tracking_range(level[::-1], follows[::-1], 0.9)


def test_conveyor_tracking_needs_the_staircase_columns(tmp_path):
    conveyor_tables(tmp_path)
    level, follows = staircase(0.05, 1.7)
    # the .dc sweep's table of the earlier deck is not read as the staircase
    write_table(tmp_path / "conveyor_dc.txt", ["v-sweep", "v(x)", "i(vix)"],
                np.column_stack([level, follows, follows / LOAD]))
    with pytest.raises(MeasureError):
        extract.conveyor_parameters(str(tmp_path), 0.9)


# FOLLOWER

FOLLOWER = {"gain": 0.9995, "offset": -1.5e-3, "cin": 4.9e-13, "rout": 3.3, "switch_ron": 1.02e4, "handover": 1.11,
            "handover_width": 0.05}


def follower_tables(folder, swing=(0.02, 1.75)):
    frequency = 10 ** (2 + np.arange(24) / 10)
    s = 2j * math.pi * frequency
    gain = np.full(frequency.size, FOLLOWER["gain"], dtype=complex)
    write_complex(folder / "follower_in.txt", frequency,
                  [("v(out)", gain), ("v(hold)", gain), ("i(vin)", -s * FOLLOWER["cin"])])
    rout = np.full(frequency.size, FOLLOWER["rout"], dtype=complex)
    write_complex(folder / "follower_out.txt", frequency, [("v(out)", rout), ("v(hold)", rout)])
    level, _ = staircase(0.0, 1.8)
    out = np.clip(0.9 + FOLLOWER["offset"] + FOLLOWER["gain"] * (level - 0.9), *swing)
    tail = 460e-9 / (1 + np.exp(-(level - FOLLOWER["handover"]) / FOLLOWER["handover_width"]))
    write_table(folder / "follower_dc.txt", ["time", "v(in)", "v(out)", "tail_n"],
                np.column_stack([np.arange(level.size) * STAIR_TIME, level, out, tail]))
    (folder / "run.log").write_text(f"switch_ron = {FOLLOWER['switch_ron']:.6e}\n")


def test_follower_parameters_known_answer(tmp_path):
    follower_tables(tmp_path)
    parameters = extract.follower_parameters(str(tmp_path), 0.9)
    for name, value in FOLLOWER.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3), name
    # the swing is the output at the edges of the tracking range, which the staircase finds within a step
    assert parameters["swing_low"] == pytest.approx(0.02, abs=STAIR_STEP)
    assert parameters["swing_high"] == pytest.approx(1.75, abs=STAIR_STEP)


def test_follower_without_a_hand_over_fails(tmp_path):
    follower_tables(tmp_path)
    table = np.loadtxt(tmp_path / "follower_dc.txt", skiprows=1)
    table[:, 3] = 0.0
    write_table(tmp_path / "follower_dc.txt", ["time", "v(in)", "v(out)", "tail_n"], table)
    with pytest.raises(MeasureError):
        extract.follower_parameters(str(tmp_path), 0.9)


def test_follower_missing_staircase_fails(tmp_path):
    follower_tables(tmp_path)
    os.remove(tmp_path / "follower_dc.txt")
    with pytest.raises(MeasureError):
        extract.follower_parameters(str(tmp_path), 0.9)


def test_printed_value_once():
    assert extract.printed("passive0 = 4.46e+05\n", "passive0") == pytest.approx(4.46e5)
    with pytest.raises(MeasureError):
        extract.printed("passive0 = 1\npassive0 = 2\n", "passive0")
    with pytest.raises(MeasureError):
        extract.printed("passive0 = n/a\n", "passive0")


# MODEL

IDEAL_PASSIVES = {"vdd": 1.8, "r0": 446e3, "r1": 446e3, "r2": 446e3, "rq": 1.077e6, "c1": 75e-12, "c2": 75e-12,
                  "ch": 2e-12, "switch_ron": 1e4}
IDEAL_CONVEYOR = {"rx": 0.0, "lx": 0.0, "cx_p": 0.0, "cx_n": 0.0, "alpha_p": 1.0, "alpha_n": 1.0, "rz_p": 1e15,
                  "rz_n": 1e15, "cz_p": 0.0, "cz_n": 0.0, "cy": 0.0, "y_low": 0.0, "y_high": 1.8, "iq": 0.18e-6}
IDEAL_CONVERTER = {"rx": 0.0, "lx": 0.0, "y_low": 0.0, "y_high": 1.8}
IDEAL_FOLLOWER = {"gain": 1.0, "offset": 0.0, "swing_low": 0.0, "swing_high": 1.8, "cin": 0.0, "rout": 0.0,
                  "handover": 1.11, "handover_width": 0.05}


def test_parameters_must_all_be_given(tmp_path):
    conveyor = dict(IDEAL_CONVEYOR)
    del conveyor["lx"]
    with pytest.raises(run.ModelError):
        run.write_parameters(str(tmp_path), IDEAL_PASSIVES, conveyor, IDEAL_FOLLOWER, IDEAL_CONVERTER)
    with pytest.raises(run.ModelError):
        run.write_parameters(str(tmp_path), dict(IDEAL_PASSIVES, r0=float("nan")), IDEAL_CONVEYOR, IDEAL_FOLLOWER, IDEAL_CONVERTER)


def test_ideal_channel_gives_the_textbook_filter(tmp_path):
    run.write_parameters(str(tmp_path), IDEAL_PASSIVES, IDEAL_CONVEYOR, IDEAL_FOLLOWER, IDEAL_CONVERTER)
    image = run.build(str(tmp_path))
    f3db, q = run.lowpass(image, str(tmp_path))
    f0 = 1 / (2 * math.pi * 446e3 * 75e-12)
    # R0 ends on the input node, so it damps it beside Rq
    textbook_q = 1 / (446e3 * (1 / 446e3 + 1 / 1.077e6))
    shape = 1 - 1 / (2 * textbook_q ** 2)
    assert q == pytest.approx(textbook_q, rel=5e-3)
    assert f3db == pytest.approx(f0 * math.sqrt(shape + math.sqrt(shape ** 2 + 1)), rel=5e-3)


def test_response_file_must_match_the_stimulus(tmp_path):
    path = tmp_path / "response.txt"
    path.write_text("1.0e2 1.0 0.0\n1.0e3 0.9 -0.1\n")
    assert run.read_response(str(path), [100.0, 1000.0]) == pytest.approx([1.0, 0.9 - 0.1j])
    with pytest.raises(run.ModelError):
        run.read_response(str(path), [100.0, 2000.0])
    path.write_text("1.0e2 1.0\n")
    with pytest.raises(run.ModelError):
        run.read_response(str(path), [100.0])


def test_noise_density_extension_rolls_off_at_second_order():
    import records

    frequency, density = records.extended_density([10.0, 1e3, 5e3], [3e-7, 2e-7, 1e-7], top=50e3)
    assert frequency[:3] == pytest.approx([10.0, 1e3, 5e3])
    assert frequency[-1] == pytest.approx(50e3)
    assert density[-1] == pytest.approx(1e-7 / 100, rel=1e-9)
    assert np.all(np.diff(frequency) > 0)


# MISMATCH IN THE MODEL

def harmonics_of(image, folder, handover=None, **draws):
    import mismatch

    values = [draws.get(name, 0.0) for name in mismatch.DRAWS]
    record = os.path.join(folder, "vout.txt")
    run.simulate(image, folder, ["+mode=thd", f"+out={record}", "+amplitude=0.5", "+tone=1000.0", "+stop=0.003",
                                 "+window=0.002", "+every=5"] + mismatch.plusargs(values, handover), "thd.log")
    thd, amplitudes = mismatch.thd_of_record(record)
    return thd, 20 * np.log10(amplitudes[1] / amplitudes[0]), 20 * np.log10(amplitudes[2] / amplitudes[0])


@pytest.fixture(scope="module")
def ideal_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal")
    run.write_parameters(str(folder), IDEAL_PASSIVES, IDEAL_CONVEYOR, IDEAL_FOLLOWER, IDEAL_CONVERTER)
    return run.build(str(folder)), str(folder)


def test_model_without_mismatch_has_no_distortion(ideal_image):
    thd, *_ = harmonics_of(*ideal_image)
    assert thd < -150


def test_copy_gains_give_second_harmonic_from_the_even_part(ideal_image):
    image, folder = ideal_image
    _, one, _ = harmonics_of(image, folder, second_zn_p=0.02)
    _, double, _ = harmonics_of(image, folder, second_zn_p=0.04)
    _, opposite, _ = harmonics_of(image, folder, second_zn_p=0.02, second_zn_n=-0.02)
    _, equal, _ = harmonics_of(image, folder, second_zn_p=0.02, second_zn_n=0.02)
    _, first, _ = harmonics_of(image, folder, first_zp_n=-0.02)
    # about c = 0.18 of the even error at IQ = 0.18 uA and a 1.12 uA peak
    assert -51 < one < -47
    assert double - one == pytest.approx(6.02, abs=0.1)
    assert opposite - one == pytest.approx(6.02, abs=0.1)
    # equal gains on both halves change only the gain
    assert equal < one - 40
    # the first integrator carries about a fifth of the current at 1 kHz, near class A
    assert -75 < first < -58


def test_driver_step_distorts_in_proportion(ideal_image):
    image, folder = ideal_image
    one, *_ = harmonics_of(image, folder, driver_step=2e-3)
    double, *_ = harmonics_of(image, folder, driver_step=4e-3)
    turned, *_ = harmonics_of(image, folder, driver_step=-2e-3)
    assert -75 < one < -45
    assert double - one == pytest.approx(6.02, abs=0.1)
    assert turned == pytest.approx(one, abs=0.05)


def test_converter_step_reaches_the_output_with_gain_one(ideal_image):
    image, folder = ideal_image
    # A 2 mV step, sharp against the 0.5 V peak, centred 0.3 V above vcm. At the output of a unity
    # gain filter at 1 kHz it is a square pulse of 2 mV, high while the input is above 1.2 V: the
    # fundamental in 0.5 V and the second harmonic are 2 mV times 2 sin(k pi d) / (k pi) with d the
    # duty of 0.205.
    duty = math.acos(0.3 / 0.5) / math.pi
    hd2 = 20 * math.log10(2e-3 * 2 * math.sin(2 * math.pi * duty) / (2 * math.pi) / 0.5)
    far = (0.1, 0.01)
    _, second, _ = harmonics_of(image, folder, handover=(far, (1.2, 1e-3)), converter_high_step=2e-3)
    _, turned, _ = harmonics_of(image, folder, handover=(far, (1.2, 1e-3)), converter_high_step=-2e-3)
    assert second == pytest.approx(hd2, abs=0.5)
    assert turned == pytest.approx(second, abs=0.05)
    # the low step mirrored about vcm gives the same second harmonic
    _, low, _ = harmonics_of(image, folder, handover=((0.6, 1e-3), (1.7, 0.01)), converter_low_step=2e-3)
    assert low == pytest.approx(second, abs=0.1)
    # a hand-over on vcm is odd about it, so it gives third harmonic and next to no second
    _, even, odd = harmonics_of(image, folder, handover=(far, (0.9, 0.05)), converter_high_step=2e-3)
    assert even < odd - 30
    assert -80 < odd < -55


def test_converter_hand_over_needs_a_positive_width(ideal_image):
    import mismatch

    image, folder = ideal_image
    values = [2e-3 if name == "converter_high_step" else 0.0 for name in mismatch.DRAWS]
    with pytest.raises(run.ModelError):
        run.simulate(image, folder, ["+mode=thd", f"+out={os.path.join(folder, 'v.txt')}", "+amplitude=0.5",
                                     "+tone=1000.0", "+stop=0.003", "+window=0.002", "+every=5",
                                     "+converter_high_handover=1.2", "+converter_high_width=-0.05"]
                     + mismatch.plusargs(values), "bad.log")


def test_thd_run_needs_its_arguments(ideal_image):
    image, folder = ideal_image
    with pytest.raises(run.ModelError):
        run.simulate(image, folder, ["+mode=thd", f"+out={os.path.join(folder, 'v.txt')}", "+amplitude=0.5",
                                     "+tone=1000.0", "+stop=0.001", "+window=0.002", "+every=5"], "bad.log")
    with pytest.raises(run.ModelError):
        run.simulate(image, folder, ["+mode=thd", f"+out={os.path.join(folder, 'v.txt')}", "+amplitude=0.5",
                                     "+tone=1000.0"], "bad.log")


def test_model_samples_are_seeded(tmp_path):
    import mismatch

    run.write_parameters(str(tmp_path), IDEAL_PASSIVES, IDEAL_CONVEYOR, IDEAL_FOLLOWER, IDEAL_CONVERTER)
    import bootstrap

    spreads = {"zp": [[1.4e-4, 0.0], [0.0, 0.4e-4]], "zn": [[2.1e-4, -1e-4], [-1e-4, 2.8e-4]], "driver_step": 1.3e-3,
               "converter": [[6e-6, 0.0], [0.0, 0.3e-6]]}
    parameters = str(tmp_path / "parameters.svh")
    handover = ((0.39, 0.047), (0.88, 0.051))
    nominal, draws, phasors = mismatch.model_samples(parameters, spreads, 3, 11, 3, str(tmp_path / "first"),
                                                     (0.5, 1.0), handover)
    _, again_draws, again = mismatch.model_samples(parameters, spreads, 3, 11, 3, str(tmp_path / "again"),
                                                   (0.5, 1.0), handover)
    _, other_draws, _ = mismatch.model_samples(parameters, spreads, 3, 12, 3, str(tmp_path / "other"), (1.0,), handover)
    assert nominal.shape == (2, mismatch.HARMONICS - 1)
    assert np.all(bootstrap.thd_db(nominal) < -150)
    assert np.array_equal(draws, again_draws) and np.array_equal(phasors, again)
    assert not np.array_equal(draws, other_draws)
    assert phasors.shape == (2, 3, mismatch.HARMONICS - 1)
    thd = bootstrap.thd_db(phasors)
    assert np.all(thd < -30) and np.all(thd > -90)
    # the same draws at half the input give other harmonics
    assert not np.allclose(phasors[0], phasors[1])
