import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import split  # noqa: E402
import spread  # noqa: E402

NETLIST = """.subckt ccii vdd vss y x
XMXP x g vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ copy
XMN1 a y t vss sky130_fd_pr__nfet_01v8 W=30 L=3 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XRB1 s vss vss sky130_fd_pr__res_xhigh_po_0p35 L=34
.ends ccii
"""


def test_each_device_gets_its_own_switch():
    text, wrappers = split.wrap_devices(NETLIST, "ccii", split.conveyor_switch)
    lines = text.splitlines()
    assert lines[1] == ("XMXP x g vdd vdd ccii_mismatch_pfet_01v8_4 W=50 L=2.5 nf=1 ad=14.5 as=14.5 "
                        "pd=100.58 ps=100.58 factor={mmcopies}")
    assert lines[2].endswith("factor={mmpairs}")
    assert lines[3] == "XRB1 s vss vss ccii_mismatch_res_xhigh_po_0p35_3 L=34 factor={mmrest}"
    assert set(wrappers) == {"ccii_mismatch_pfet_01v8_4", "ccii_mismatch_nfet_01v8_4",
                             "ccii_mismatch_res_xhigh_po_0p35_3"}


def test_wrapper_sets_the_factor_and_passes_every_parameter():
    _, wrappers = split.wrap_devices(NETLIST, "ccii", split.conveyor_switch)
    text = split.wrapper_text({"ccii_mismatch_res_xhigh_po_0p35_3": wrappers["ccii_mismatch_res_xhigh_po_0p35_3"]})
    assert text.splitlines() == [
        ".subckt ccii_mismatch_res_xhigh_po_0p35_3 p0 p1 p2 L=1 factor=0",
        ".param mismatch_factor={factor}",
        "XDEVICE p0 p1 p2 sky130_fd_pr__res_xhigh_po_0p35 L={L}",
        ".ends ccii_mismatch_res_xhigh_po_0p35_3",
    ]


def test_switch_on_sets_only_the_named_instance():
    text = "XCONV a b ccii\nXCONV1 c d ccii  $ first\n"
    text = split.switch_on(text, "biquad.spice", "XCONV1", ["mmcopies", "mmpairs"])
    assert text == "XCONV a b ccii\nXCONV1 c d ccii mmcopies=1 mmpairs=1\n"
    with pytest.raises(split.SplitError):
        split.switch_on(text, "biquad.spice", "XCONV2", ["mmcopies"])


def test_missing_or_garbled_sample_fails(tmp_path):
    with pytest.raises(split.SplitError):
        split.read_samples(str(tmp_path), 1)
    run = tmp_path / "spec" / "thd" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "post.log").write_text("thd_db = -41.5\n")
    with pytest.raises(split.SplitError):
        split.read_samples(str(tmp_path), 1)
    (run / "post.log").write_text("thd_db = -41.5\nhd2_db = -42.0\n")
    assert split.read_samples(str(tmp_path), 1) == {1: (-41.5, -42.0)}


def test_summary_takes_the_worst_sample_in_either_order():
    for values in ({1: (-52.0, -55.0), 2: (-44.0, -45.0)}, {1: (-44.0, -45.0), 2: (-52.0, -55.0)}):
        line = split.summary("copies", values)
        worst = [sample for sample, value in values.items() if value[1] == -45.0][0]
        assert line.startswith(f"| copies | -45.0 (sample {worst}) | -50.0 |")
        assert line.endswith("| 1 of 2 |")


def test_spread_reads_samples_and_refuses_a_missing_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt,-57.5,dB,schematic\n"
                    "thd_mismatch,tt sample 2,-44.0,dB,schematic\nthd_mismatch,tt sample 1,-51.0,dB,schematic\n")
    assert spread.read_values(str(path), ["thd_mismatch"]) == {"thd_mismatch": {1: -51.0, 2: -44.0}}
    with pytest.raises(spread.SpreadError):
        spread.read_values(str(path), ["zp_even"])
    with pytest.raises(spread.SpreadError):
        spread.read_values(str(tmp_path / "none.csv"), ["thd_mismatch"])
