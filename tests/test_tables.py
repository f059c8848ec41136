"""Results table tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import tables  # noqa: E402

CONFIG = """
[[spec]]
name = "gain_100hz"
figure = "gain.gain_db"
min = 39.6
max = 40.4
unit = "dB"
about = "closed-loop gain at 100 Hz"

[[spec]]
name = "offset"
figure = "offset.offset_uv"
max = 25
unit = "uV"
samples = 20
about = "residual input offset"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "loop phase margin"

[[spec]]
name = "phase_margin_crossing"
figure = "loop.pm_deg"
min = 55
unit = "deg"
corners = ["fast"]
at = {vdd = 1.08, temp = 70}
about = "loop phase margin at fast process, 1.08 V and 70 C"

[[spec]]
name = "model_noise"
figure = "model.noise_uvrms"
max = 1.0
unit = "uVrms"
stretch = true
about = "model input noise"
"""

DOCUMENT = """# Title

Text before.

<!-- results: written by doc/tables.py from nothing yet; do not edit by hand -->
old table
<!-- end of results -->

Text after.
"""


def setup(tmp_path, values):
    config = tmp_path / "intcia.toml"
    config.write_text(CONFIG)
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\n" + values)
    for name in ("README.md", "datasheet.md"):
        (tmp_path / name).write_text(DOCUMENT)
    return ["--values", str(csv), "--config", str(config), "--run", "run X",
            "--readme", str(tmp_path / "README.md"), "--datasheet", str(tmp_path / "datasheet.md")]


def test_worst_sample_in_both_orders(tmp_path):
    for order in (("12.1", "3.0"), ("3.0", "12.1")):
        arguments = setup(tmp_path, "".join(f"offset,tt sample {k + 1},{value},uV,configured\n"
                                            for k, value in enumerate(order)))
        assert tables.main(arguments) == 0
        readme = (tmp_path / "README.md").read_text()
        assert "| 12.10 uV | tt (2 samples) |" in readme


def test_two_sided_row_picks_the_nearer_limit(tmp_path):
    arguments = setup(tmp_path, "gain_100hz,tt,40.3,dB,configured\ngain_100hz,slow,39.8,dB,configured\n")
    assert tables.main(arguments) == 0
    readme = (tmp_path / "README.md").read_text()
    assert "| 40.30 dB at tt |" in readme
    datasheet = (tmp_path / "datasheet.md").read_text()
    assert "| Closed-loop gain at 100 Hz (dB) | 39.6 to 40.4 | 40.30 | 39.80 |  |  | extracted OTA |" in datasheet


def test_crossing_gets_its_own_line_and_the_run_is_named(tmp_path):
    arguments = setup(tmp_path, "phase_margin_crossing,fast temp=70.0 vdd=1.08,92.29,deg,configured\n"
                                "phase_margin,fast temp=70.0 vdd=1.08,92.29,deg,configured\n")
    assert tables.main(arguments) == 0
    datasheet = (tmp_path / "datasheet.md").read_text()
    assert "Loop phase margin at fast process, 1.08 V and 70 C (deg) | at least 55 |  |  | 92.29 |" in datasheet
    assert "Loop phase margin (1.08 V, 70 C) (deg) | at least 55 |  |  | 92.29 |" in datasheet
    assert "from run X; do not edit" in datasheet
    assert "old table" not in datasheet
    assert datasheet.startswith("# Title") and datasheet.endswith("Text after.\n")


def test_missed_rows_say_so(tmp_path):
    arguments = setup(tmp_path, "model_noise,slow,1.046,uVrms,configured\noffset,tt,26,uV,configured\n")
    assert tables.main(arguments) == 0
    readme = (tmp_path / "README.md").read_text()
    assert "| model | missed (stretch row) |" in readme
    assert "| extracted OTA | missed |" in readme


def test_unknown_row_fails(tmp_path):
    assert tables.main(setup(tmp_path, "nothing,tt,1,dB,configured\n")) == 1


def test_garbled_value_fails(tmp_path):
    assert tables.main(setup(tmp_path, "offset,tt,twelve,uV,configured\n")) == 1


def test_missing_values_file_fails(tmp_path):
    arguments = setup(tmp_path, "")
    arguments[1] = str(tmp_path / "none.csv")
    assert tables.main(arguments) == 1


def test_empty_values_file_fails(tmp_path):
    assert tables.main(setup(tmp_path, "")) == 1


def test_document_without_markers_fails(tmp_path):
    arguments = setup(tmp_path, "offset,tt,3,uV,configured\n")
    (tmp_path / "README.md").write_text("# Title\n")
    assert tables.main(arguments) == 1


@pytest.mark.parametrize("where", ["", "tt bogus", "tt vdd=high"])
def test_garbled_corner_fails(tmp_path, where):
    assert tables.main(setup(tmp_path, f"offset,{where},3,uV,configured\n")) == 1
