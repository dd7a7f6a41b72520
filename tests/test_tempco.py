import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tempco  # noqa: E402
from tempco import ScaleError, SimulationError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def lengths(text, name):
    """Length values of one instance, by instance name, in a scaled netlist."""
    for line in text.splitlines():
        if line.split() and line.split()[0] == name:
            return float(re.search(r"\bl=([0-9.eE+-]+)", line, re.IGNORECASE).group(1))
    raise AssertionError(f"{name} not found")


# COEFFICIENT

@pytest.mark.parametrize("temperature, sheet, factor", [(70, 2300, 0.8876), (0, 2300, 1.0672), (0, 1700, 1.0597)])
def test_length_factor_known_values(temperature, sheet, factor):
    assert tempco.length_factor(temperature, sheet) == pytest.approx(factor, abs=1e-4)


def test_length_factor_sign():
    # A sign slip on tc1 at 70 C would give 1.1124 instead of 0.8876.
    assert tempco.length_factor(70, 2300) < 0.89
    assert tempco.length_factor(0, 2300) > 1.06
    assert tempco.length_factor(25, 2000) == 1.0


def test_sheet_of_each_corner():
    assert tempco.sheet_ohms("high") == 2300
    assert tempco.sheet_ohms("low") == 1700
    assert tempco.sheet_ohms("typ") == 2000
    with pytest.raises(ScaleError):
        tempco.sheet_ohms("fast")


# NETLIST SCALING

def test_extracted_spellings_are_scaled():
    factor = tempco.length_factor(70, 2300)
    text, count = tempco.scale_text(case("extracted_conveyor.spice"), factor)
    assert count == 4
    assert lengths(text, "X0") == pytest.approx(34 * 0.8876, rel=1e-4)
    assert lengths(text, "X1") == pytest.approx(34 * 0.8876, rel=1e-4)
    assert lengths(text, "X2") == pytest.approx(112 * 0.8876, rel=1e-4)
    assert re.search(r"\bl=111\.\d+u\b", text)
    assert lengths(text, "X4") == 3
    assert lengths(text, "X5") == 132
    assert "$ generic device, length with a unit" in text


def test_scaling_keeps_the_nodes_of_a_continued_line():
    text, _ = tempco.scale_text(case("extracted_conveyor.spice"), 0.9)
    line = next(line for line in text.splitlines() if line.startswith("X2 "))
    assert line.split()[:5] == ["X2", "cpr", "VDD", "VSS", "sky130_fd_pr__res_xhigh_po_0p35"]
    assert not any(line.startswith("+") for line in text.splitlines())


def test_netlist_without_xhigh_fails(tmp_path):
    netlist = os.path.join(CASES, "no_xhigh.spice")
    assert tempco.scale_text(case("no_xhigh.spice"), 0.9)[1] == 0
    with pytest.raises(ScaleError):
        tempco.run(str(tmp_path), str(tmp_path / "header.spice"), netlist, 27.0, "typ")


@pytest.mark.parametrize("name", ["unreadable_length.spice", "missing_length.spice"])
def test_unreadable_length_fails(name):
    with pytest.raises(ScaleError):
        tempco.scale_text(case(name), 0.9)


def test_xhigh_outside_an_instance_fails():
    with pytest.raises(ScaleError):
        tempco.scale_text(".param model = sky130_fd_pr__res_xhigh_po_0p35\n", 0.9)


def test_included_project_files_are_scaled(tmp_path):
    root = tmp_path / "project"
    (root / "circuits").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "circuits" / "vi.spice").write_text("XR0 x vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=59.8\n")
    (root / "benches" / "rig.spice").write_text(".include circuits/vi.spice\n.include /opt/kit/models.spice\n")
    (root / "benches" / "ac.spice").write_text("title\n.include benches/rig.spice\n")
    out = tmp_path / "scaled"
    text, count = tempco.scale_tree(str(root / "benches" / "ac.spice"), 0.5, str(out), root=str(root))
    assert count == 1
    assert f".include {out}/benches/rig.spice" in text
    rig = (out / "benches" / "rig.spice").read_text()
    assert f".include {out}/circuits/vi.spice" in rig
    assert ".include /opt/kit/models.spice" in rig
    assert lengths((out / "circuits" / "vi.spice").read_text(), "XR0") == pytest.approx(29.9)
    assert lengths((root / "circuits" / "vi.spice").read_text(), "XR0") == pytest.approx(59.8)


# RUNS

def test_failed_simulation_raises(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("failing deck\n.include absent.spice\n.end\n")
    with pytest.raises(SimulationError):
        tempco.simulate(str(deck), str(tmp_path))


def test_command_exits_non_zero_without_inputs(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert tempco.main(["--dir", str(tmp_path)]) == 1
    netlist = os.path.join(CASES, "no_xhigh.spice")
    assert tempco.main(["--dir", str(tmp_path), "--header", netlist, "--netlist", netlist,
                        "--res", "typ", "--temp", "27"]) == 1


# PLAIN DECKS

LOG = """\
Doing analysis at TEMP = 70.000000 and TNOM = 27.000000
track_err_mv = 1.234000e-01
errmax              =  -5.000000e+00 at=  4.000000e-01
No. of Data Rows : 121
pm_deg = 61.5
"""


def test_printed_figures_in_order():
    assert tempco.printed_figures(LOG) == [("track_err_mv", 0.1234), ("errmax", -5.0), ("pm_deg", 61.5)]


@pytest.mark.parametrize("line", ["pm_deg = nan", "gm_db = -inf"])
def test_figure_printed_as_nan_fails(line):
    with pytest.raises(SimulationError):
        tempco.printed_figures(LOG + line + "\n")


def test_deck_that_prints_nothing_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt r a b\nXR a b b sky130_fd_pr__res_xhigh_po_0p35 L=10\n.ends\n")
    deck = tmp_path / "quiet.spice"
    deck.write_text("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(SimulationError):
        tempco.run_deck(str(tmp_path), str(header), str(cells), 27.0, "typ", str(deck))


def test_post_without_deck_fails(tmp_path):
    netlist = os.path.join(CASES, "extracted_conveyor.spice")
    assert tempco.main(["--dir", str(tmp_path), "--header", netlist, "--netlist", netlist,
                        "--res", "typ", "--temp", "27", "--post", "loop"]) == 1


def test_post_without_tables_fails(tmp_path):
    with pytest.raises(SimulationError):
        tempco.measured("loop", str(tmp_path), 70.0)


def test_post_figures_are_read_from_measure(tmp_path):
    frequency = [100.0 * 10 ** (k / 20) for k in range(80)]
    response = [1 / (1 + 1j * f / 4.8e3 / 0.72 - (f / 4.8e3) ** 2) for f in frequency]
    with open(tmp_path / "ac.txt", "w") as handle:
        handle.write("frequency v(vout) v(vout)\n")
        for f, h in zip(frequency, response):
            handle.write(f"{f} {h.real} {h.imag}\n")
    figures = dict(tempco.printed_figures(tempco.measured("ac", str(tmp_path), 27.0)))
    assert figures["f3db_khz"] == pytest.approx(4.8, rel=0.05)
    assert figures["q"] == pytest.approx(0.72, rel=0.01)
