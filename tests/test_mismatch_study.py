# Mismatch contribution study

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_study as study  # noqa: E402

CASE = ROOT / "tests" / "cases" / "mismatch_netlist.spice"


@pytest.fixture
def text():
    return CASE.read_text()


def names_with(text, word):
    return sorted(line.split()[0] for line in text.splitlines() if line.split() and word in line.split())


# Netlist variants

def test_variant_switches_off_every_device_outside_the_group(text):
    keep = study.members(text, next(group for group in study.GROUPS if group.name == "replica"))
    changed = study.variant(text, keep)
    kept = sorted(line.split()[0] for line in changed.splitlines()
                  if line.split() and line.split()[0].startswith("X") and "mm_ok=0" not in line)
    print(kept)
    assert kept == ["XQ1_1", "XQ1_2", "XQR_1", "XQR_2"]
    assert len(names_with(changed, "mm_ok=0")) == 23 - 4


def test_rest_holds_what_no_group_names(text):
    sets = study.keep_sets(text)
    lines = text.splitlines()
    rest = sorted(lines[index].split()[0] for index in sets[study.REST])
    assert rest == ["XCIN_1", "XMSW"]
    assert len(sets[study.ALL]) == 23


def test_a_group_that_matches_nothing_is_refused(text):
    with pytest.raises(study.StudyError, match="no device of bias matches"):
        study.members(text.replace("XMP0 ", "XMPZ "), next(group for group in study.GROUPS if group.name == "mp0_mp1"))


def test_a_netlist_that_sets_mm_ok_is_refused(text):
    with pytest.raises(study.StudyError, match="already sets mm_ok"):
        study.kit_instances(text.replace("XM0 G0 G0 GND GND sg13_lv_nmos w=8u l=4u ng=1 m=1",
                                         "XM0 G0 G0 GND GND sg13_lv_nmos w=8u l=4u ng=1 m=1 mm_ok=0"))


def test_offset_source_sits_under_every_device_of_a_side(text):
    changed = study.with_offset(text, "bias", r"XQA(_\d+)?")
    lines = [line for line in changed.splitlines() if line.startswith(("XQA_", "VOFF"))]
    assert lines == ["XQA_1 B B OFFSET_NODE GND npn13G2 Nx=1", "XQA_2 B B OFFSET_NODE GND npn13G2 Nx=1",
                     "VOFF OFFSET_NODE GND 0"]


def test_offset_source_refuses_devices_on_different_nodes(text):
    with pytest.raises(study.StudyError, match="do not share their third node"):
        study.with_offset(text.replace("XQA_2 B B GND", "XQA_2 B B E8"), "bias", r"XQA(_\d+)?")


# Hand figures

def test_hbt_offset_sigma_by_hand(text):
    sides = study.device_sides(text, "ptat_hbt")
    assert sides == [("npn13g2", 2, None), ("npn13g2", 2, None)]
    thermal = 1.018 * 8.617333e-5 * 300.15
    hand = thermal * 0.1 * math.sqrt(1 / 2 + 1 / 2)
    print(f"offset sigma {study.offset_sigma(sides, 27.0) * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV")
    assert study.offset_sigma(sides, 27.0) == pytest.approx(hand, rel=1e-9)
    # one QA against eight, as the first cut had it: 2.79 mV
    assert study.offset_sigma([("npn13g2", 1, None), ("npn13g2", 8, None)], 27.0) == pytest.approx(2.793e-3, rel=1e-3)


def test_mos_offset_sigma_by_hand(text):
    sides = study.device_sides(text, "m0_m1")
    assert sides == [("mos", 1, ("sg13_lv_nmos", 8.0, 4.0)), ("mos", 2, ("sg13_lv_nmos", 8.0, 4.0))]
    hand = 3.9e-3 / math.sqrt(32) * math.sqrt(1 + 1 / 2)
    assert study.offset_sigma(sides, 27.0) == pytest.approx(hand, rel=1e-9)


def test_mos_without_a_coefficient_is_refused():
    with pytest.raises(study.StudyError, match="no threshold coefficient"):
        study.offset_sigma([("mos", 1, ("sg13_lv_pmos", 8.0, 4.0))], 27.0)


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_hand_figure_within_its_factor(ratio, passes):
    table = {"replica": {"sigma": 0.2, "hand_sigma": 0.2 * ratio}, "all": {"sigma": 0.3}}
    if passes:
        assert study.check_hand(table) == ["replica"]
    else:
        with pytest.raises(study.StudyError, match="outside a factor of 1.5"):
            study.check_hand(table)


def test_a_table_without_hand_figures_fails():
    with pytest.raises(study.StudyError, match="no group has a hand figure"):
        study.check_hand({"all": {"sigma": 0.3}})


# Statistics

def rows(values):
    return [{"icc_ma": value} for value in values]


def table_of(total):
    """A full run of variance 1 and two groups whose variances add up to total."""
    spread = [-1.0, 1.0] * 50
    scale = math.sqrt(sum(value ** 2 for value in spread) / 99)
    full = [value / scale for value in spread]
    return study.shares({study.ALL: rows(full), "replica": rows([value * math.sqrt(total * 0.7) for value in full]),
                         "ptat_hbt": rows([value * math.sqrt(total * 0.3) for value in full])})


@pytest.mark.parametrize("total, passes", [(0.79, False), (0.81, True), (1.19, True), (1.21, False)])
def test_shares_must_add_up_within_a_fifth(total, passes):
    table = table_of(total)
    assert table["replica"]["share"] == pytest.approx(total * 0.7)
    if passes:
        assert study.check_sum(table) == pytest.approx(total)
    else:
        with pytest.raises(study.StudyError, match="outside 1"):
            study.check_sum(table)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_report_puts_the_largest_group_first(first, second):
    spread = [-1.0, 1.0] * 5
    table = study.shares({study.ALL: rows(spread), "replica": rows([value * first for value in spread]),
                          "ptat_hbt": rows([value * second for value in spread])})
    text = study.report(study.POINTS["tt"], 10, table)
    order = [line.split()[0] for line in text.splitlines()[3:6]]
    assert order == ["all", "replica", "ptat_hbt"] if first > second else ["all", "ptat_hbt", "replica"]


def test_one_sample_gives_no_spread():
    with pytest.raises(study.StudyError, match="1 samples give no spread"):
        study.spread([1.0])


def test_a_full_run_without_spread_is_refused():
    with pytest.raises(study.StudyError, match="no spread of icc"):
        study.shares({study.ALL: rows([4.0, 4.0, 4.0])})


# What ngspice printed

@pytest.mark.parametrize("output, message", [
    ("icc_ma = 4.1e+00\n", None),
    ("", "printed 0 finite values"),
    ("icc_ma = 4.1e+00\nicc_ma = 4.2e+00\n", "printed 2 finite values"),
    ("icc_ma = nan\n", "printed 1 finite values"),
    ("icc_ma = 4.1e+0x\n", "is not a number"),
])
def test_read_numbers(output, message):
    if message is None:
        assert study.read_numbers(output, "icc_ma", 1, "run") == [4.1]
    else:
        with pytest.raises(study.StudyError, match=message):
            study.read_numbers(output, "icc_ma", 1, "run")


def test_header_names_the_corner_libraries():
    text = study.header(study.POINTS["fast_hot"], 7, "lna.spice")
    assert "cornerMOSlv.lib mos_ff_mismatch" in text
    assert "cornerHBT.lib hbt_bcs_mismatch" in text
    assert "cornerRES.lib res_bcs_mismatch" in text
    assert ".option seed=7 rshunt=1e12" in text
    assert ".temp 85" in text and ".param vdd=2.625" in text


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist at"):
        study.run(study.POINTS["tt"], 2, 1, tmp_path / "lna.spice")


def test_a_point_of_no_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(study.StudyError, match="no corner fast_cold"):
        study.header(study.POINTS["fast_hot"], 1, "lna.spice", limits)


# The sizing's predicted sigma against the 300-sample run at tt

FIXTURE = ROOT / "tests" / "fixtures" / "icc_mc_tt_300.csv"
SIZING = ROOT / "spec" / "cascode_sizing.toml"


def test_predicted_sigma_holds_against_300_samples_at_tt():
    import tomllib
    predicted = tomllib.loads(SIZING.read_text())["mismatch"]["sigma"]
    count, mean, measured = study.sample_spread(FIXTURE, "icc_mc", "tt")
    error = study.check_prediction(predicted, measured)
    print(f"icc_mc at tt: {count} samples, mean {mean:.4f} mA, sigma {measured * 100:.2f}%; "
          f"predicted {predicted * 100:.2f}% ({error * 100:+.1f}%)")
    assert count == 300


@pytest.mark.parametrize("ratio, passes", [(1.19, True), (1.21, False), (1 / 1.19, True), (0.79, False)])
def test_prediction_within_a_fifth_either_way(ratio, passes):
    if passes:
        study.check_prediction(0.05 * ratio, 0.05)
    else:
        with pytest.raises(study.StudyError, match="outside 20%"):
            study.check_prediction(0.05 * ratio, 0.05)


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_sample_spread_by_hand(tmp_path):
    # values 4 and 6: mean 5, sample sigma sqrt(2) = 1.414, 28.3% of the mean; other rows are passed over
    path = write_values(tmp_path / "values.csv", ["icc_mc,tt sample 1,4,mA,schematic",
                                                   "icc,tt,9,mA,schematic",
                                                   "icc_mc,tt sample 2,6,mA,schematic"])
    count, mean, sigma = study.sample_spread(path, "icc_mc", "tt")
    assert (count, mean) == (2, 5.0)
    assert sigma == pytest.approx(math.sqrt(2) / 5)


@pytest.mark.parametrize("lines, words", [
    (["icc_mc,tt sample 1,4,mA,schematic", "icc_mc,tt sample 2,n/a,mA,schematic"], "has no number"),
    (["icc_mc,tt sample 1,4,mA,schematic", "icc_mc,fast_cold sample 2,6,mA,schematic"], "not a sample at tt"),
    (["icc_mc,tt sample 1,4,mA,schematic"], "give no spread"),
    ([], "give no spread"),
])
def test_sample_spread_refuses_garbled_values(tmp_path, lines, words):
    path = write_values(tmp_path / "values.csv", lines)
    with pytest.raises(study.StudyError, match=words):
        study.sample_spread(path, "icc_mc", "tt")


def test_sample_spread_refuses_a_missing_or_headless_file(tmp_path):
    with pytest.raises(study.StudyError, match="no values file"):
        study.sample_spread(tmp_path / "missing.csv", "icc_mc", "tt")
    (tmp_path / "bare.csv").write_text("icc_mc;tt sample 1;4\n")
    with pytest.raises(study.StudyError, match="no row, where and value columns"):
        study.sample_spread(tmp_path / "bare.csv", "icc_mc", "tt")
