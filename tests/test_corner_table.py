import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "corner_table.py")
CASES = os.path.join(ROOT, "tests", "cases", "corner_table")


def run(values, datasheet):
    return subprocess.run([sys.executable, SCRIPT, str(values), "--run", "case run", "--datasheet", str(datasheet)],
                          capture_output=True, text=True, timeout=60)


def test_table_per_corner(tmp_path):
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), datasheet)
    result = run(os.path.join(CASES, "values.csv"), datasheet)
    assert result.returncode == 0, result.stderr
    text = datasheet.read_text()
    assert "written by doc/corner_table.py from case run" in text
    assert "| -36.1 to -27.9 dBc | - | - |" in text
    # the comparator's rows name the corner with a comma after it
    assert "| -0.25 to 0.20 % | - | -0.30 % |" in text
    assert text.endswith("Text after the table.\n")


def test_missing_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    lines = open(os.path.join(CASES, "values.csv")).read().splitlines()
    values.write_text("\n".join(l for l in lines if not l.startswith("bw,")) + "\n")
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(os.path.join(CASES, "datasheet.md"), datasheet)
    result = run(values, datasheet)
    assert result.returncode == 1
    assert "the run has no figure of the row bw" in result.stderr
    assert datasheet.read_text() == open(os.path.join(CASES, "datasheet.md")).read()


def test_unparsed_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    text = open(os.path.join(CASES, "values.csv")).read().replace("idd,tt,1.5", "idd,tt,1.5x")
    values.write_text(text)
    result = run(values, os.path.join(CASES, "datasheet.md"))
    assert result.returncode == 1
    assert "idd at tt is '1.5x'" in result.stderr
