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
    level = np.arange(0, 361) * 0.005
    follows = np.clip(level, 0.05, 1.7)
    write_table(folder / "conveyor_dc.txt", ["v-sweep", "v(x)", "i(vix)"],
                np.column_stack([level, follows, (follows - 0.9) / LOAD]))


def test_conveyor_parameters_known_answer(tmp_path):
    conveyor_tables(tmp_path)
    parameters = extract.conveyor_parameters(str(tmp_path), 0.9)
    for name, value in CONVEYOR.items():
        assert parameters[name] == pytest.approx(value, rel=2e-3), name
    assert parameters["y_low"] == pytest.approx(0.05, abs=0.006)
    assert parameters["y_high"] == pytest.approx(1.7, abs=0.006)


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
    level = np.linspace(0, 1.8, 361)
    with pytest.raises(MeasureError):
        extract.tracking_range(level, np.full(level.size, 0.5), 0.9)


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
                  "rz_n": 1e15, "cz_p": 0.0, "cz_n": 0.0, "cy": 0.0, "y_low": 0.0, "y_high": 1.8}
IDEAL_FOLLOWER = {"gain": 1.0, "offset": 0.0, "swing_low": 0.0, "swing_high": 1.8, "cin": 0.0, "rout": 0.0}


def test_parameters_must_all_be_given(tmp_path):
    conveyor = dict(IDEAL_CONVEYOR)
    del conveyor["lx"]
    with pytest.raises(run.ModelError):
        run.write_parameters(str(tmp_path), IDEAL_PASSIVES, conveyor, IDEAL_FOLLOWER)
    with pytest.raises(run.ModelError):
        run.write_parameters(str(tmp_path), dict(IDEAL_PASSIVES, r0=float("nan")), IDEAL_CONVEYOR, IDEAL_FOLLOWER)


def test_ideal_channel_gives_the_textbook_filter(tmp_path):
    run.write_parameters(str(tmp_path), IDEAL_PASSIVES, IDEAL_CONVEYOR, IDEAL_FOLLOWER)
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
