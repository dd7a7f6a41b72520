import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402
import tempco  # noqa: E402
from tempco import ScaleError  # noqa: E402

CELLS = """\
.subckt inner VDD VSS a b
XRA a mid VSS SKY130_FD_PR__RES_XHIGH_PO_0P35 L=34  $ comment
XRB mid b vss
+ sky130_fd_pr__res_xhigh_po_0p35 l = 12u
XRH a b vss sky130_fd_pr__res_high_po_0p35 L=100
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
.ends inner
.subckt outer vdd vss in out
XI1 vdd vss in node inner
XI2 vdd vss node out inner
XRG out 0 gnd sky130_fd_pr__res_xhigh_po_0p35 L=5
.ends
"""

BENCH = """\
bench title
XDUT vdd 0 vin vout outer
.control
xcommand looks like an instance
op
.endc
.end
"""


def elaborate(text):
    return noise.xhigh_resistors(*noise.parse(text))


# ELABORATION

def test_hierarchy_names_every_xhigh_body():
    found = {resistor.path: resistor.ends for resistor in elaborate(CELLS + BENCH)}
    assert found == {
        "xdut.xi1.xra": ["vin", "xdut.xi1.mid"],
        "xdut.xi1.xrb": ["xdut.xi1.mid", "xdut.node"],
        "xdut.xi2.xra": ["xdut.node", "xdut.xi2.mid"],
        "xdut.xi2.xrb": ["xdut.xi2.mid", "vout"],
        "xdut.xrg": ["vout", "0"],
    }


def test_resistor_names_suit_a_file():
    resistor = elaborate(CELLS + BENCH)[0]
    assert resistor.name == "xdut_xi1_xra"


def test_port_count_mismatch_fails():
    with pytest.raises(ScaleError):
        elaborate(CELLS + "XDUT vdd 0 vin outer\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(ScaleError):
        noise.parse(".subckt inner a b\nXR a b 0 sky130_fd_pr__res_xhigh_po_0p35 L=1\n")


def test_xhigh_with_two_nodes_fails():
    with pytest.raises(ScaleError):
        elaborate("XR a b sky130_fd_pr__res_xhigh_po_0p35 L=1\n")


# REPLICAS

def test_replica_length_carries_the_factor_and_unit():
    resistors = {resistor.path: resistor for resistor in elaborate(CELLS + BENCH)}
    assert noise.replica_parameters(resistors["xdut.xi1.xra"], 0.8876) == ["l=30.1784"]
    assert noise.replica_parameters(resistors["xdut.xi1.xrb"], 2.0) == ["l=24u"]


@pytest.mark.parametrize("parameters", [[], ["w=0.35"], ["l=x"], ["l=1", "l=2"], ["l=-3"]])
def test_unreadable_replica_length_fails(parameters):
    resistor = noise.Resistor("x1", ["a", "b"], "sky130_fd_pr__res_xhigh_po_0p35", parameters)
    with pytest.raises(ScaleError):
        noise.replica_parameters(resistor, 1.0)


# DECK

def project(tmp_path, bench=BENCH):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "rig.spice").write_text("XDUT vdd 0 vin vout outer\n")
    (root / "benches" / "noise.spice").write_text(bench.replace("XDUT vdd 0 vin vout outer", ".include benches/rig.spice"))
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    run = tmp_path / "run"
    run.mkdir()
    return root, cells, run


def test_deck_injects_and_replicates_each_body(tmp_path):
    root, cells, run = project(tmp_path)
    deck, resistors = noise.write_deck(str(run), "/kit/header.spice", str(cells), 70.0, "high",
                                       template=str(root / "benches" / "noise.spice"), root=str(root))
    text = open(deck).read()
    lines = text.splitlines()
    scaled = run / "cells.tempco.spice"
    assert lines[:3] == ["bench title", ".include /kit/header.spice", f".include {scaled}"]
    assert "XDUT vdd 0 vin vout outer" in lines
    assert len(resistors) == 5
    assert "INOISE0 vin xdut.xi1.mid dc 0 ac 0" in lines
    factor = tempco.length_factor(70.0, 2300.0)
    assert f"XREPLICA0 replica0 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={34 * factor:.9g}" in lines
    assert lines.index("INOISE4 vout 0 dc 0 ac 0") < lines.index(".control")
    assert lines.index("wrdata noise_xdut_xrg.txt v(vout)") < lines.index(".endc")
    assert f"XRA a mid VSS SKY130_FD_PR__RES_XHIGH_PO_0P35 L={34 * factor:.9g}  $ comment" in scaled.read_text()
    assert "XRH a b vss sky130_fd_pr__res_high_po_0p35 L=100" in scaled.read_text()
    assert "echo \"index xdut_xi1_xra xdut_xi1_xrb xdut_xi2_xra xdut_xi2_xrb xdut_xrg\" > resistors.txt" in lines


def test_deck_without_xhigh_fails(tmp_path):
    root, cells, run = project(tmp_path)
    cells.write_text(".subckt outer vdd vss in out\nXRH in out vss sky130_fd_pr__res_high_po_0p35 L=1\n.ends\n")
    with pytest.raises(ScaleError):
        noise.write_deck(str(run), "/kit/header.spice", str(cells), 27.0, "typ",
                         template=str(root / "benches" / "noise.spice"), root=str(root))


def test_deck_without_control_fails(tmp_path):
    root, cells, run = project(tmp_path, bench="bench title\nXDUT vdd 0 vin vout outer\n.end\n")
    with pytest.raises(ScaleError):
        noise.write_deck(str(run), "/kit/header.spice", str(cells), 27.0, "typ",
                         template=str(root / "benches" / "noise.spice"), root=str(root))


def test_command_exits_non_zero_without_inputs(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main(["--dir", str(tmp_path)]) == 1
    assert noise.main(["--dir", str(tmp_path), "--header", "/absent", "--netlist", "/absent",
                       "--res", "typ", "--temp", "27"]) == 1


def test_extracted_spellings_are_found():
    with open(os.path.join(os.path.dirname(__file__), "cases", "extracted_conveyor.spice")) as handle:
        cells = handle.read()
    found = elaborate(cells + "XCONV vdd 0 y x x zp zn bn bp cn cp ccii\n")
    assert {resistor.path: resistor.ends for resistor in found} == {
        "xconv.x0": ["xconv.sbr", "0"],
        "xconv.x1": ["xconv.sbo", "0"],
        "xconv.x2": ["xconv.cpr", "vdd"],
        "xconv.x3": ["xconv.cnr", "0"],
    }
    assert noise.replica_parameters(found[3], 0.5) == ["w=0.35", "l=63u"]
