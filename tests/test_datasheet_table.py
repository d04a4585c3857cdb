import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_table  # noqa: E402

CONFIG = """[[spec]]
name = "offset"
figure = "slicer_offset.offset_mv"
max = 12
unit = "mV"

[[spec]]
name = "eye"
figure = "model.eye_even_mv"
min = 50
unit = "mV"
"""


def build(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "lane.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},mV,schematic\n"
                                                                  for row, where, value in rows))
    return config, values


def cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip()[2:].strip() for line in lines[start + 1:start + 7]]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_each_corner(tmp_path, order):
    samples = [("offset", "tt sample 1", 6.25), ("offset", "tt sample 2", 9.5), ("offset", "ss_hot sample 1", 3.0),
               ("eye", "tt", 300.0), ("eye", "ss_cold", 120.0)][::order]
    config, values = build(tmp_path, samples)
    text = datasheet_table.table(config, values, "a run")
    assert cells(text, "offset") == ["at most 12 mV", "9.5", "3", "", "", "transistors"]
    assert cells(text, "eye") == ["at least 50 mV", "300", "", "120", "", "model"]
    assert "from a run" in text.splitlines()[0]


def test_row_with_no_value_says_not_run(tmp_path):
    config, values = build(tmp_path, [("eye", "tt", 300.0)])
    assert cells(datasheet_table.table(config, values, "a run"), "offset")[1] == "not run"


def test_garbled_or_missing_values_fail(tmp_path):
    config, values = build(tmp_path, [("eye", "tt", "many")])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(config, values, "a run")
    values.write_text("name,value\neye,3\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(config, values, "a run")
    done = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet_table.py"), str(tmp_path / "none.csv"),
                           str(tmp_path / "out.rst"), "--run", "x", "--config", str(config)],
                          capture_output=True, text=True)
    assert done.returncode != 0
