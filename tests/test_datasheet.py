import os
import shutil
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "datasheet_small")
VALUES = "run/demo/spec/values.csv"
TABLE = "run/demo/spec/table.md"


@pytest.fixture
def case(tmp_path, monkeypatch):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    monkeypatch.chdir(folder)
    return folder


def generate(readme=True):
    argv = ["--config", "signoff/demo.toml", "--run", "run", "--run-name", "test run",
            "--template", "datasheet.in.md", "--out", "datasheet.md"]
    return datasheet.main(argv + ["--readme", "README.md"] * readme)


def edit(path, old, new):
    text = open(path).read()
    assert old in text
    open(path, "w").write(text.replace(old, new, 1))


# KNOWN ANSWER

def test_known_answer(case):
    assert generate() == 0
    assert open("datasheet.md").read() == open("expected_datasheet.md").read()


def test_first_line_says_generated(case):
    assert generate() == 0
    first = open("datasheet.md").readline()
    assert "make datasheet" in first and "scripts/datasheet.py" in first
    assert "test run" in first and "Do not edit by hand" in first


def test_readme_summary_replaced_and_rest_kept(case):
    assert generate() == 0
    text = open("README.md").read()
    assert "an old table" not in text
    assert text.startswith("# demo\n\n## Results\n\n")
    assert text.endswith("<!-- END results -->\n\nThe rest stays.\n")
    assert "| high | <= 10 ps | 7 | slow | schematic | met |" in text
    assert "own_droop" not in text and "stretch_high" not in text


def test_not_measured_shown_plainly(case):
    assert generate() == 0
    text = open("datasheet.md").read()
    assert "| flat | >= 0 ns | not measured |  | layout | open, not measured |" in text


def test_values_in_reverse_order_give_the_same_datasheet(case):
    lines = open(VALUES).read().splitlines()
    open(VALUES, "w").write("\n".join(lines[:1] + lines[1:][::-1]) + "\n")
    assert generate() == 0
    assert open("datasheet.md").read() == open("expected_datasheet.md").read()


# WORST

def row(**limits):
    return datasheet.Row({"name": "r", "figure": "b.r", **limits}, "demo", {"typ": {}, "slow": {}})


def entries(*values):
    return [(value, "typ", (), 0, f"place {index}") for index, value in enumerate(values)]


@pytest.mark.parametrize("values, expected", [((3.0, 7.0), 7.0), ((7.0, 3.0), 7.0)])
def test_worst_of_a_max_row_is_the_largest(values, expected):
    assert datasheet.worst(row(max=10), entries(*values))[0] == expected


@pytest.mark.parametrize("values, expected", [((4.2, 4.5), 4.2), ((4.5, 4.2), 4.2)])
def test_worst_of_a_min_row_is_the_smallest(values, expected):
    assert datasheet.worst(row(min=4), entries(*values))[0] == expected


@pytest.mark.parametrize("values, expected", [((1.9, 1.2), 1.9), ((1.2, 1.9), 1.9), ((1.05, 1.9), 1.05)])
def test_worst_of_a_two_sided_row_is_nearest_a_limit(values, expected):
    assert datasheet.worst(row(min=1.0, max=2.0), entries(*values))[0] == expected


def test_worst_of_a_missed_max_row_beyond_the_limit():
    assert datasheet.worst(row(max=1.5), entries(1.7, 0.2, 1.4))[0] == 1.7


def test_cell_takes_the_worst_sample_at_each_point():
    mismatch = datasheet.Row({"name": "m", "figure": "b.m", "max": 1.5, "samples": 2,
                              "at": {"duty_in": [25, 75]}}, "demo", {"typ": {"process": "tt"}, "slow": {}})
    values = [(0.3, "typ", (25,), 1, ""), (0.8, "typ", (25,), 2, ""),
              (0.6, "typ", (75,), 1, ""), (0.1, "typ", (75,), 2, "")]
    result = datasheet.Result(mismatch, "met", values, "extracted", None)
    assert result.cell("typ") == "0.8 / 0.6"
    assert result.cell("slow") == ""


# PLACES

def hot_row():
    return datasheet.Row({"name": "h", "figure": "b.h", "max": 1.5, "corners": ["fast"],
                          "at": {"temp": 125, "vdd": [1.14, 1.26], "duty_in": [25, 50, 75]}},
                         "demo", {"typ": {}, "fast": {}})


@pytest.mark.parametrize("where", ["fast duty_in=75 temp=125 vdd=1.26", "fast temp=125 vdd=1.26 duty_in=75",
                                   "fast vdd=1.26 duty_in=75 temp=125"])
def test_place_keys_in_any_order_give_the_row_order(where):
    assert datasheet.parse_where(where, hot_row()) == ("fast", (125, 1.26, 75), 0)


def test_place_keeps_the_two_supplies_apart():
    assert datasheet.parse_where("fast duty_in=25 temp=125 vdd=1.14", hot_row())[1] == (125, 1.14, 25)


@pytest.mark.parametrize("where", ["fast duty_in=75 temp=125", "fast duty_in=75 temp=125 vdd=1.2",
                                   "fast duty_in=75 temp=125 vdd=1.26 vdd=1.14", "fast duty_in=75 temp=125 vdd=1.26 seed=3",
                                   "typ duty_in=75 temp=125 vdd=1.26", "fast duty_in=75 temp=-40 vdd=1.26"])
def test_place_missing_extra_or_unknown_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where(where, hot_row())


# INPUTS THAT MUST FAIL

def assert_fails(capsys):
    readme = open("README.md").read() if os.path.exists("README.md") else None
    assert generate() != 0
    assert "datasheet:" in capsys.readouterr().err
    assert not os.path.exists("datasheet.md")
    assert (open("README.md").read() if readme is not None else None) == readme


@pytest.mark.parametrize("path", [TABLE, VALUES, "signoff/pending", "datasheet.in.md",
                                  "signoff/demo.limits.toml", "signoff/demo.toml", "README.md"])
def test_missing_file_fails(case, capsys, path):
    os.remove(path)
    assert_fails(capsys)


def test_missing_column_in_values_fails(case, capsys):
    lines = open(VALUES).read().splitlines()
    open(VALUES, "w").write("\n".join(",".join(line.split(",")[:3]) for line in lines) + "\n")
    assert_fails(capsys)


def test_missing_status_column_fails(case, capsys):
    lines = open(TABLE).read().splitlines()
    open(TABLE, "w").write("\n".join("|".join(line.split("|")[:-2]) + "|" for line in lines) + "\n")
    assert_fails(capsys)


@pytest.mark.parametrize("old, new", [
    ("high,slow,7.0,ps", "high,slow,seven,ps"),
    ("high,slow,7.0,ps", "high,slow,nan,ps"),
    ("low,slow,4.5,GHz", "low,slow,4.5,MHz"),
    ("high,slow,7.0", "high,fast,7.0"),
    ("duty,typ duty_in=75,", "duty,typ duty_in=50,"),
    ("spread,typ duty_in=25 sample 1", "spread,typ duty_in=25 sample one"),
    ("own_droop,slow,18.0,mV,schematic", "own_droop,slow,18.0,mV,schematic,extra"),
])
def test_unparsed_values_line_fails(case, capsys, old, new):
    edit(VALUES, old, new)
    assert_fails(capsys)


def test_values_row_with_no_limit_fails(case, capsys):
    with open(VALUES, "a") as handle:
        handle.write("ghost,typ,1.0,ps,schematic\n")
    assert_fails(capsys)


def test_configured_row_with_no_limit_fails(case, capsys):
    edit("signoff/demo.toml", "max = 30\n", "")
    assert_fails(capsys)


@pytest.mark.parametrize("old, new", [
    ("| met on the schematic |\n| A min row", "| passed |\n| A min row"),
    ("| A min row | at least 4 |", "| A min row |"),
    ("| A min row |", "| Another row |"),
    ("| A stretch row | at most 5 | 7 | ps | slow | 3 | 7 | missed on the schematic (stretch) |\n", ""),
])
def test_unparsed_table_line_fails(case, capsys, old, new):
    edit(TABLE, old, new)
    assert_fails(capsys)


def test_measured_row_without_values_fails(case, capsys):
    lines = [line for line in open(VALUES).read().splitlines() if not line.startswith("high,")]
    open(VALUES, "w").write("\n".join(lines) + "\n")
    assert_fails(capsys)


@pytest.mark.parametrize("line", ["loneword\n", "demo:spec:nosuchrow  a reason\n"])
def test_unparsed_pending_line_fails(case, capsys, line):
    with open("signoff/pending", "a") as handle:
        handle.write(line)
    assert_fails(capsys)


def test_bench_without_source_fails(case, capsys):
    edit("datasheet.in.md", "| bench_b | | schematic |\n", "")
    assert_fails(capsys)


def test_template_without_a_marker_fails(case, capsys):
    edit("datasheet.in.md", "<!-- datasheet: open -->\n", "")
    assert_fails(capsys)


def test_readme_without_markers_fails(case, capsys):
    edit("README.md", "<!-- END results -->\n", "")
    assert_fails(capsys)


def test_empty_run_name_fails(case):
    with pytest.raises(SystemExit) as stop:
        datasheet.main(["--config", "signoff/demo.toml", "--run", "run", "--run-name", " ",
                        "--template", "datasheet.in.md", "--out", "datasheet.md"])
    assert stop.value.code != 0
    assert not os.path.exists("datasheet.md")


# THE PROJECT'S OWN INPUTS

def test_every_project_row_has_a_source_and_pending_parses(monkeypatch):
    monkeypatch.chdir(ROOT)
    configs = [datasheet.Config(path) for path in datasheet.CONFIGS]
    sources = datasheet.read_sources(open(datasheet.TEMPLATE).read().splitlines())
    for config in configs:
        for one in config.rows:
            assert datasheet.source_of(one, sources)
    datasheet.read_pending(datasheet.PENDING, configs)
