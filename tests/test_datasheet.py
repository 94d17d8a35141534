import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_corners_and_samples_land_in_their_columns(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\n"
                   "thd,tt,-51.0,dB,schematic\nthd,fast_hot,-48.5,dB,schematic\n"
                   "ripple,tt sample 1,1.2,dB,schematic\nripple,tt sample 2,0.9,dB,schematic\n")
    out = tmp_path / "sheet.md"
    assert datasheet.main([values, "--out", str(out)]) == 0
    text = out.read_text()
    assert "| `thd` | dB | -51 |  | -48.5 |" in text
    assert "| `ripple` | dB | 0.9 to 1.2 (2 values) |  |  |" in text


def test_missing_file_fails(tmp_path):
    assert datasheet.main([str(tmp_path / "none.csv"), "--out", str(tmp_path / "sheet.md")]) == 1


def test_garbled_table_fails(tmp_path):
    values = write(tmp_path / "values.csv", "name;value\nthd;-51\n")
    assert datasheet.main([values, "--out", str(tmp_path / "sheet.md")]) == 1


def test_garbled_number_fails(tmp_path):
    values = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nthd,tt,minus fifty,dB,schematic\n")
    assert datasheet.main([values, "--out", str(tmp_path / "sheet.md")]) == 1
