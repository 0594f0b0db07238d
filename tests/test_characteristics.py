"""Tests of the datasheet's characteristics table."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import characteristics  # noqa: E402

ROW = {"name": "lp_f0", "min": 3.5, "max": 6.5, "unit": "MHz", "about": "Low-pass f0"}


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_rows_take_least_typical_and_greatest_in_either_order(tmp_path, order):
    lines = ["lp_f0,slow temp=0,4.0,MHz,schematic", "lp_f0,tt temp=0,4.9,MHz,schematic",
             "lp_f0,tt temp=110,4.8,MHz,schematic", "lp_f0,fast temp=110,6.0,MHz,schematic"][::order]
    values = characteristics.collect([write(tmp_path / "values.csv", lines)])
    (row, low, typ, high, source), = characteristics.characteristics([ROW], values)
    assert (low, typ, high) == ("4", "4.8 to 4.9", "6")
    assert source == "extracted leaves"


def test_a_row_without_values_is_written_as_not_measured(tmp_path):
    values = characteristics.collect([write(tmp_path / "values.csv", [])])
    assert characteristics.characteristics([ROW], values)[0][1] == "not measured"


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nlp_f0,tt,abc,MHz,schematic\n", "name,value\nlp_f0,4\n", ""])
def test_a_garbled_values_table_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(characteristics.TableError):
        characteristics.collect([path])


def test_the_table_names_its_run():
    text = characteristics.render([(ROW, "4", "4.8", "6", "extracted core")], "CI run of 1234abc")
    assert "CI run of 1234abc" in text.splitlines()[0]
    assert "at least 3.5, at most 6.5" in text
