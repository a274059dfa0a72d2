from pathlib import Path

import pytest

from kenola import crossings, design_runs

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_row_table_is_read(cases):
    rows = crossings.read_rows(cases / "signoff_table.md")
    assert [row["Row"] for row in rows] == ["Phase margin of the residue amplifier's local loop",
                                            "MDAC stage gain, untrimmed, extracted core"]
    assert rows[0]["Worst"] == "53.3" and rows[0]["Where"] == "ss_cold_hv"
    assert rows[0]["Status"] == "missed on the schematic"
    assert rows[1]["Limit"] == "at least 1.95, at most 2.05"
    assert rows[1]["Unit"] == ""


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit |\n",
    "Row, Limit\nx, 1\n",
    "| Row | Limit | Worst |\n|---|---|---|\n| gain | at least 1.95 |\n",
])
def test_garbled_row_table_fails(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(ValueError):
        crossings.read_rows(path)


def test_missing_row_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossings.read_rows(tmp_path / "table.md")


def test_crossing_corners_in_file_order():
    corners = crossings.crossing_corners(ROOT / crossings.CONFIG)
    assert [c["name"] for c in corners] == ["ss_cold_hv", "ff_hot_lv", "ss_cold_rclow", "ff_hot_rchigh"]
    low, high = corners[0], corners[1]
    assert (low["process"], low["vdd"], low["temp"]) == ("ss", 1.89, -40)
    assert (high["process"], high["vdd"], high["temp"]) == ("ff", 1.71, 85)
    assert (corners[2]["process"], corners[2]["res"], corners[2]["cap"]) == ("ss", "low", "low")
    assert (corners[3]["process"], corners[3]["res"], corners[3]["cap"]) == ("ff", "high", "high")


def test_configuration_without_corners_fails(tmp_path):
    path = tmp_path / "bare.toml"
    path.write_text('[[bench]]\nname = "x"\ndeck = "x.sp"\n')
    with pytest.raises(ValueError):
        crossings.crossing_corners(path)


def test_log_figures_are_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("\n".join([
        "vo                  =  2.996522e-01",
        "gain = 1.99497",
        "max_dev_pct = 0.0570211",
        "pm_cm_deg = -3.5e+01",
        "note = bad value",
        "amp_loop: no resonance found at X, no figure",
    ]))
    assert design_runs.read_figures(log, None) == {"gain": 1.99497, "max_dev_pct": 0.0570211, "pm_cm_deg": -35.0}
    assert design_runs.read_figures(log) == {"max_dev_pct": 0.0570211, "pm_cm_deg": -35.0}
    with pytest.raises(RuntimeError):
        design_runs.read_figures(tmp_path / "absent.log")


def test_figure_table_marks_a_corner_without_figures():
    text = crossings.figure_table({"a": {"gain": 1.98, "pm_deg": 61.0}, "b": {}}, ["a", "b"])
    lines = text.splitlines()
    assert lines[1].split() == ["figure", "a", "b"]
    assert lines[3].split() == ["gain", "1.98", "no", "figure"]
    assert lines[4].split() == ["pm_deg", "61", "no", "figure"]


def test_summary_names_each_miss_and_each_silent_corner(cases):
    rows = crossings.read_rows(cases / "signoff_table.md")
    results = {
        "amp_loop": ({"a": {"pm_deg": 53.3}, "b": {"pm_deg": 61.0}}, rows[:1], None),
        "subadc": ({"a": {"th_hi_mv": 120.0}, "b": {}}, None, None),
        "mdac_gain": ({"a": {"gain": 1.98}, "b": {"gain": 1.99}}, rows[1:], None),
    }
    lines = crossings.summary(results, ["a", "b"])
    assert lines[0] == "At these crossings:"
    assert lines[2:] == [
        "- amp_loop: Phase margin of the residue amplifier's local loop (at least 60 deg) is 53.3 deg "
        "at worst, at ss_cold_hv, missed on the schematic. The figure table gives every corner.",
        "- subadc printed no figure at b.",
    ]


def test_summary_of_a_clean_run():
    results = {"mdac_gain": ({"a": {"gain": 1.98}}, [], None)}
    assert crossings.summary(results, ["a"])[0].startswith("Every bench printed its figures")
