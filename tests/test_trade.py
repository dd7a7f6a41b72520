import math
import os
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trade  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
X_DEVICE = ("XMXP xpd gp vdd vdd sky130_fd_pr__pfet_01v8 W=50 L=2.5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58"
            "  $ copy matching")
BIAS_DEVICE = "XMRA2 abp abp ra1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"


def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


# DEVICE SIZES

def test_scale_doubles_width_and_length_and_keeps_junctions_drawn_alike():
    line = trade.resize_device(X_DEVICE, ("scale", 2))
    assert line == ("XMXP xpd gp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=5 nf=1 ad=29 as=29 pd=200.58 ps=200.58"
                    "  $ trade: scale 2")


def test_width_moves_width_alone():
    line = trade.resize_device(BIAS_DEVICE, ("width", 0.91))
    assert line == ("XMRA2 abp abp ra1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.91 L=2 nf=1 ad=0.2639 as=0.2639 "
                    "pd=2.4 ps=2.4  $ trade: width 0.91")


@pytest.mark.parametrize("line, change", [
    (X_DEVICE, ("scale", 0)),
    (X_DEVICE, ("scale", -2)),
    (X_DEVICE, ("stretch", 2)),
    (X_DEVICE.replace("W=50", "W=fifty"), ("scale", 2)),
    (X_DEVICE.replace("L=2.5 ", ""), ("scale", 2)),
    (X_DEVICE.replace("nf=1", "W=3"), ("scale", 2)),
    ("XRB1 sbr vss vss sky130_fd_pr__res_xhigh_po_0p35 L=34", ("scale", 2)),
    ("* a comment", ("scale", 2)),
])
def test_garbled_device_or_change_fails(line, change):
    with pytest.raises(trade.TradeError):
        trade.resize_device(line, change)


# CONVEYOR VARIANT

def test_variant_changes_only_the_named_devices():
    text = read(os.path.join(ROOT, "circuits", "ccii.spice"))
    variant = trade.cell_variant(text, "ccii", "ccii_trade", {"XMZNP": ("scale", 2), "XMRB2": ("width", 0.446)})
    before, after = text.splitlines(), variant.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert [new.split()[0] for _, new in changed] == [".subckt", "XMRB2", "XMZNP", ".ends"]
    assert after[0] == ".subckt ccii_trade vdd vss y x xs zp zn bn bp cn cp"
    assert after[-1] == ".ends ccii_trade"
    assert " W=100 L=5 " in next(new for _, new in changed if new.startswith("XMZNP"))
    assert " W=0.446 L=2 " in next(new for _, new in changed if new.startswith("XMRB2"))


def test_every_device_of_the_groups_is_in_the_conveyor():
    text = read(os.path.join(ROOT, "circuits", "ccii.spice"))
    changes = trade.merged(trade.scaled(trade.COPIES + trade.MIRRORS, 2), trade.QUIESCENT_X2)
    variant = trade.cell_variant(text, "ccii", "ccii_trade", changes)
    assert variant.count("$ trade:") == len(changes)


def test_variant_without_mismatch_sets_the_factor_inside_itself_only():
    text = read(os.path.join(ROOT, "circuits", "ccii.spice"))
    lines = trade.cell_variant(text, "ccii", "ccii_trade", {}, mismatch=False).splitlines()
    assert lines[1] == ".param mismatch_factor=0"
    assert sum("mismatch_factor" in line for line in lines) == 1
    assert "mismatch_factor" not in trade.cell_variant(text, "ccii", "ccii_trade", {})


def test_ideal_devices_move_to_their_own_subcircuit_without_mismatch():
    text = read(os.path.join(ROOT, "circuits", "ccii.spice"))
    variant = trade.cell_variant(text, "ccii", "ccii_trade", {"XMMNI": ("scale", 2)}, ideal=["XMMNI", "XMMNO"])
    outer, _, inner = variant.partition(".ends ccii_trade\n")
    assert "XIDEAL mnid mni vss mnod ccii_trade_ideal" in outer
    assert "\nXMMNI " not in outer and "\nXMMNO " not in outer and "\nXMZNP " in outer
    assert inner.splitlines() == [
        ".subckt ccii_trade_ideal mnid mni vss mnod",
        ".param mismatch_factor=0",
        "XMMNI mnid mni vss vss sky130_fd_pr__nfet_01v8 W=100 L=10 nf=1 ad=29 as=29 pd=200.58 ps=200.58"
        "  $ trade: scale 2",
        next(line for line in text.splitlines() if line.startswith("XMMNO ")),
        ".ends ccii_trade_ideal",
    ]
    with pytest.raises(trade.TradeError):
        trade.cell_variant(text, "ccii", "ccii_trade", {}, ideal=["XMMNI", "XMNOPE"])


def test_variant_fails_on_a_missing_device_or_subcircuit():
    text = read(os.path.join(ROOT, "circuits", "ccii.spice"))
    with pytest.raises(trade.TradeError):
        trade.cell_variant(text, "ccii", "ccii_trade", {"XMNOPE": ("scale", 2)})
    with pytest.raises(trade.TradeError):
        trade.cell_variant(text.replace(".ends ccii", ""), "ccii", "ccii_trade", {})
    with pytest.raises(trade.TradeError):
        trade.merged({"XMXP": ("scale", 2)}, {"XMXP": ("width", 1)})


def test_variant_of_the_follower_with_a_bare_ends():
    text = read(os.path.join(ROOT, "circuits", "follower.spice"))
    lines = trade.cell_variant(text, "follower", "trade_driver", {}, mismatch=False).splitlines()
    assert lines[0] == ".subckt trade_driver vdd vss in out fb bn bp cn cp"
    assert lines[1] == ".param mismatch_factor=0"
    assert lines[-1] == ".ends trade_driver"
    assert len(lines) == len(text.splitlines()) + 1


def test_variant_does_not_take_a_cell_of_a_longer_name():
    text = read(os.path.join(ROOT, "circuits", "ccii_vi.spice"))
    with pytest.raises(trade.TradeError):
        trade.cell_variant(text, "ccii", "trade_second", {})
    assert trade.cell_variant(text, "ccii_vi", "trade_vi", {}).startswith(".subckt trade_vi vdd vss y x xs ")
    with pytest.raises(trade.TradeError):
        trade.cell_variant(text + text, "ccii_vi", "trade_vi", {})


BIQUAD = """.subckt biquad vdd vss iin vlp vcm bn bp cn cp
XCONV1 vdd vss iin x1 xs1 vlp vcm bn bp cn cp ccii
XCONV2 vdd vss vlp x2 xs2 vcm iin bn bp cn cp ccii
XR2 x2 vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=60.50  $ as R0
XC1A iin vss sky130_fd_pr__cap_mim_m3_1 W=96.76 L=96.76
.ends biquad
"""


def test_only_the_second_conveyor_takes_the_variant():
    lines = trade.use_variant(BIQUAD, "biquad.spice", "XCONV2", "ccii", "ccii_trade").splitlines()
    assert lines[1] == "XCONV1 vdd vss iin x1 xs1 vlp vcm bn bp cn cp ccii"
    assert lines[2] == "XCONV2 vdd vss vlp x2 xs2 vcm iin bn bp cn cp ccii_trade"
    with pytest.raises(trade.TradeError):
        trade.use_variant(BIQUAD, "biquad.spice", "XCONV3", "ccii", "ccii_trade")
    with pytest.raises(trade.TradeError):
        trade.use_variant(BIQUAD.replace("iin bn bp cn cp ccii\n", "iin bn bp cn cp other\n"), "biquad.spice", "XCONV2",
                          "ccii", "ccii_trade")


def test_passive_edits():
    text = trade.edit_passive(BIQUAD, "biquad.spice", "XR2", ("set", "L", 30.26))
    assert "XR2 x2 vcm vss sky130_fd_pr__res_xhigh_po_0p35 L=30.26  $ trade: L=30.26" in text
    text = trade.edit_passive(text, "biquad.spice", "XC1A", ("duplicate", "XC1E"))
    assert text.count("sky130_fd_pr__cap_mim_m3_1 W=96.76 L=96.76") == 2
    assert "\nXC1E iin vss sky130_fd_pr__cap_mim_m3_1 W=96.76 L=96.76\n" in text
    with pytest.raises(trade.TradeError):
        trade.edit_passive(text, "biquad.spice", "XC1A", ("duplicate", "XC1E"))
    with pytest.raises(trade.TradeError):
        trade.edit_passive(text, "biquad.spice", "XC1A", ("set", "M", 2))
    with pytest.raises(trade.TradeError):
        trade.edit_passive(text, "biquad.spice", "XRQ", ("set", "L", 90))


def test_point_tree_leaves_the_project_circuits_alone(tmp_path):
    folder = os.path.join(ROOT, "circuits")
    originals = {name: read(os.path.join(folder, name)) for name in os.listdir(folder)}
    point = next(point for point in trade.POINTS if point.name == "half_z")
    trade.write_point(str(tmp_path / "tree"), point, root=ROOT)
    for name, text in originals.items():
        assert read(os.path.join(ROOT, "circuits", name)) == text
    biquad = read(str(tmp_path / "tree" / "circuits" / "biquad.spice"))
    assert "\n.subckt trade_second " in biquad and "Generated by benches/trade.py" in biquad
    assert biquad.count(" iin vss sky130_fd_pr__cap_mim_m3_1 ") == 8
    assert " L=30.26 " in read(str(tmp_path / "tree" / "circuits" / "vi.spice"))
    assert read(str(tmp_path / "tree" / "circuits" / "ccii.spice")) == originals["ccii.spice"]


@pytest.mark.parametrize("name, file_name, instance, cell", [
    ("vi_ideal", "vi.spice", "XCONV", "ccii_vi"),
    ("first_ideal", "biquad.spice", "XCONV1", "ccii"),
    ("second_ideal", "biquad.spice", "XCONV2", "ccii"),
    ("driver_ideal", "kowsef.spice", "XDRIVER", "follower"),
])
def test_each_bound_frees_its_own_block_alone(tmp_path, name, file_name, instance, cell):
    point = next(point for point in trade.POINTS if point.name == name)
    trade.write_point(str(tmp_path / "tree"), point, root=ROOT)
    changed = []
    for netlist in sorted(os.listdir(os.path.join(ROOT, "circuits"))):
        if read(os.path.join(ROOT, "circuits", netlist)) != read(str(tmp_path / "tree" / "circuits" / netlist)):
            changed.append(netlist)
    assert changed == [file_name]
    text = read(str(tmp_path / "tree" / "circuits" / file_name))
    variant = trade.variant_name(point.bound_of())
    instances = [line for line in text.splitlines() if line.startswith("X") and line.split()[-1] == variant]
    assert [line.split()[0] for line in instances] == [instance]
    assert text.count(".param mismatch_factor=0") == 1
    assert text.index(f".subckt {variant} ") < text.index(".param mismatch_factor=0") < text.index(f".ends {variant}")
    assert f"from circuits/{cell}.spice" in text


def test_bounds_and_design_points():
    points = {point.name: point for point in trade.POINTS}
    assert [points[name].bound_of() for name in ("vi_ideal", "first_ideal", "second_ideal", "driver_ideal")] == \
        ["vi", "first", "second", "driver"]
    assert [points[name].bound_of() for name in ("baseline", "both4_iq2", "zn_ideal", "half_z")] == [None] * 4
    assert trade.bound_point("first") is points["first_ideal"]
    assert len(set(trade.POINT_NAMES)) == len(trade.POINT_NAMES)
    with pytest.raises(trade.TradeError):
        trade.Point("nope", "A block that isn't there", {"third": trade.Change()})


def git(folder, *arguments):
    command = ["git", "-c", "user.name=trade", "-c", "user.email=trade@localhost", "-C", str(folder)]
    return subprocess.run(command + list(arguments), capture_output=True, text=True, check=True).stdout.strip()


def test_tree_is_the_last_commit_of_the_copied_folders(tmp_path):
    assert re.match(r"^[0-9a-f]{7}( with changes)?$", trade.tree_of(ROOT))
    with pytest.raises(trade.TradeError):
        trade.tree_of(str(tmp_path / "nowhere"))

    git(tmp_path, "init", "-q")
    write(str(tmp_path / "circuits" / "ccii.spice"), ".subckt ccii\n.ends ccii\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "netlist")
    netlist = git(tmp_path, "rev-parse", "--short=7", "HEAD")
    write(str(tmp_path / "benches" / "trade.py"), "\n")
    write(str(tmp_path / "doc" / "notes.md"), "\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "script and notes")
    assert trade.tree_of(str(tmp_path)) == netlist
    write(str(tmp_path / "circuits" / "ccii.spice"), ".subckt ccii\n.ends\n")
    assert trade.tree_of(str(tmp_path)) == netlist + " with changes"


# HD2 STATISTIC

def test_hd2_rms_known_answers():
    assert trade.hd2_rms_pct([-40.0]) == pytest.approx(1.0)
    assert trade.hd2_rms_pct([-40.0, -60.0]) == pytest.approx(math.sqrt((1.0 + 0.01) / 2))
    assert trade.hd2_rms_pct([-46.0206, -46.0206, -46.0206]) == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("values", [[], [float("nan")], [-40.0, float("inf")], ["-40"], [None], [True]])
def test_hd2_rms_fails_on_missing_or_garbled_values(values):
    with pytest.raises(trade.TradeError):
        trade.hd2_rms_pct(values)


@pytest.mark.parametrize("samples, worst", [
    ({1: (-45.0, -46.0, 19.3), 2: (-55.0, -60.0, 19.3), 3: (-50.0, -52.0, 19.3)}, 1),
    ({1: (-55.0, -60.0, 19.3), 2: (-50.0, -52.0, 19.3), 3: (-45.0, -46.0, 19.3)}, 3),
])
def test_summary_picks_the_worst_sample_in_either_order(samples, worst):
    summary = trade.mismatch_summary(samples)
    assert summary["worst_sample"] == worst
    assert summary["thd_worst_db"] == -45.0
    assert summary["thd_median_db"] == -50.0
    assert summary["met"] == 2
    assert summary["samples"] == 3
    assert summary["invalid"] == []


def test_a_false_dc_solution_counts_as_missed_and_stays_out_of_the_statistics():
    samples = {1: (-55.0, -60.0, 19.3), 2: (-21.2, -27.1, -349758.0), 3: (-52.0, -54.0, 19.1)}
    summary = trade.mismatch_summary(samples)
    assert summary["invalid"] == [2]
    assert summary["met"] == 2
    assert summary["samples"] == 2
    assert summary["worst_sample"] == 3
    assert summary["hd2_rms_pct"] == pytest.approx(trade.hd2_rms_pct([-60.0, -54.0]))
    assert trade.met_cell(summary) == "2 of 2 (sample 2 on a false DC solution, left out)"
    assert "thd_mismatch" not in trade.missed(figures(met=2, samples=2))


@pytest.mark.parametrize("supply, invalid", [(0.5, True), (1.5, False), (99.0, False), (150.0, True),
                                             (-19.3, True)])
def test_false_solution_by_the_supply_current(supply, invalid):
    assert trade.on_false_solution(supply) == invalid


def test_share_of_a_block():
    assert trade.share_pct(0.5, 0.3) == pytest.approx(0.4)
    assert trade.share_pct(0.3, 0.5) == 0.0


def test_summary_fails_without_samples_or_valid_ones():
    with pytest.raises(trade.TradeError):
        trade.mismatch_summary({})
    with pytest.raises(trade.TradeError):
        trade.mismatch_summary({1: (-21.2, -27.1, -349758.0)})


# RUN FOLDERS

def write_samples(spec, values):
    for sample, (thd, hd2, idd) in values.items():
        folder = os.path.join(spec, "thd", f"tt_sample_{sample}")
        write(os.path.join(folder, "post.log"), f"thd_db = {thd}\nhd2_db = {hd2}\nhd3_db = -70.00\n")
        write(os.path.join(folder, "run.log"), f"idd_signal = -1.9e-05 from= 1e-03 to= 3e-03\nidd_signal_ua = {idd}\n")


def test_samples_are_read_from_the_logs(tmp_path):
    write_samples(str(tmp_path), {1: (-52.5, -55.0, 19.25), 2: (-41.25, -42.0, 18.5)})
    assert trade.read_samples(str(tmp_path), 2) == {1: (-52.5, -55.0, 19.25), 2: (-41.25, -42.0, 18.5)}


@pytest.mark.parametrize("values", [
    {1: (-52.5, -55.0, 19.25), 2: (-41.25, "nan", 18.5)},
    {1: (-52.5, -55.0, 19.25), 2: (-41.25, -42.0, "garbled")},
    {1: (-52.5, -55.0, 19.25)},
])
def test_missing_or_garbled_sample_fails(tmp_path, values):
    write_samples(str(tmp_path), values)
    with pytest.raises(trade.TradeError):
        trade.read_samples(str(tmp_path), 2)


def write_loop(spec, corner, lowest_name=None, lowest=None, drop=None):
    lines = []
    for loop in ("input", "first", "second"):
        for level in ("low", "mid", "high"):
            name = f"pm_{loop}_{level}_deg"
            if name == drop:
                continue
            value = lowest if name == lowest_name else 70.0
            lines += [f"pm_deg = {value}", f"{name} = {value}", f"ugf_{loop}_{level}_khz = 80.0"]
    write(os.path.join(spec, "loop", corner, "post.log"), "\n".join(lines) + "\n")


@pytest.mark.parametrize("first, second, expected", [
    (60.0, 65.0, (60.0, "tt", "first_mid")),
    (65.0, 60.0, (60.0, "ss_hot", "second_high")),
])
def test_lowest_margin_in_either_order(tmp_path, first, second, expected):
    write_loop(str(tmp_path), "tt", "pm_first_mid_deg", first)
    write_loop(str(tmp_path), "ss_hot", "pm_second_high_deg", second)
    assert trade.lowest_margin(str(tmp_path), ["tt", "ss_hot"]) == expected


def test_lowest_margin_fails_on_a_missing_loop(tmp_path):
    write_loop(str(tmp_path), "tt", drop="pm_second_low_deg")
    with pytest.raises(trade.TradeError):
        trade.lowest_margin(str(tmp_path), ["tt"])
    with pytest.raises(trade.TradeError):
        trade.lowest_margin(str(tmp_path), ["ss_hot"])


# LIMITS

def figures(**changes):
    result = {"met": 30, "samples": 30, "noise_uv": {"tt": 55.0, "ss_hot": 53.0}, "idd_signal_ua": 19.3,
              "pm": (64.0, "ss_hot", "first_mid"), "f3db_khz": {"ss_hot": 3.777, "ff_cold": 6.293},
              "q": {"tt": 0.74, "ss_cold": 0.76}, "thd_db": {"tt": -57.0, "ss_hot": -54.0}}
    result.update(changes)
    return result


@pytest.mark.parametrize("changes, expected", [
    ({}, []),
    ({"met": 29}, ["thd_mismatch"]),
    ({"noise_uv": {"tt": 55.0, "ss_hot": 60.5}}, ["noise"]),
    ({"idd_signal_ua": 20.1}, ["supply"]),
    ({"pm": (54.9, "tt", "second_mid")}, ["margin"]),
    ({"f3db_khz": {"ss_hot": 3.777, "ff_cold": 6.296}}, ["cutoff span"]),
    ({"q": {"tt": 0.74, "ss_cold": 0.81}}, ["Q"]),
    ({"thd_db": {"tt": -57.0, "ss_cold": -49.0}}, ["thd"]),
])
def test_each_limit_is_judged(changes, expected):
    assert trade.missed(figures(**changes)) == expected


def point_figures(rms, tree="2d45410", **changes):
    result = figures(hd2_rms_pct=rms, hd2_db=-61.3, thd_worst_db=-41.4, worst_sample=15, thd_median_db=-52.8,
                     met=21, invalid=[], tree=tree)
    result.update(changes)
    return result


def test_table_rows_have_every_column():
    point = trade.POINTS[0]
    text = trade.table([point], {point.name: point_figures(0.282)})
    rows = text.splitlines()
    assert {row.count(" | ") for row in rows} == {len(trade.COLUMNS) - 1}
    assert "| 2d45410 | 0.282 | +0.0 |  |" in rows[3]
    assert "| 21 of 30 |" in rows[3]
    assert trade.table([point], {point.name: None}).splitlines()[3].startswith(
        "| baseline | Present channel, second conveyor written as the variant | not run |")


def test_shares_of_bounds_and_design_points():
    results = {"baseline": point_figures(0.5), "vi_ideal": point_figures(0.48), "first_ideal": point_figures(0.4),
               "second_ideal": point_figures(0.48), "driver_ideal": point_figures(0.5),
               "both4_iq2": point_figures(0.5, tree="1234567")}
    points = {point.name: point for point in trade.POINTS}
    assert trade.point_share(points["vi_ideal"], results) == pytest.approx(0.14)
    assert trade.point_share(points["first_ideal"], results) == pytest.approx(0.3)
    assert trade.point_share(points["driver_ideal"], results) == 0.0
    assert trade.point_share(points["baseline"], results) == pytest.approx(0.14)
    assert trade.point_share(points["both4_iq2"], results) is None
    line = trade.shares_line(results)
    assert "V-I conveyor 0.140 %, first conveyor 0.300 %, second conveyor 0.140 %, driver follower 0.000 %" in line
    assert "and 0.348 % left" in line
    results["first_ideal"] = point_figures(0.1)
    assert "and 0.000 % left" in trade.shares_line(results)
    results["first_ideal"] = point_figures(0.4, tree="1234567")
    assert trade.shares_line(results) is None
    assert trade.point_share(points["first_ideal"], results) is None


def test_a_point_folder_without_its_tree_fails(tmp_path):
    with pytest.raises(trade.TradeError):
        trade.read_point(str(tmp_path), 2)


def test_unknown_point_or_no_runs_fails(tmp_path):
    with pytest.raises(trade.TradeError):
        trade.main(["--points", "baseline,nope", "--out", str(tmp_path)])
    with pytest.raises(trade.TradeError):
        trade.main(["--points", "", "--out", str(tmp_path)])
    with pytest.raises(trade.TradeError):
        trade.main(["--table-only", "--out", str(tmp_path)])
