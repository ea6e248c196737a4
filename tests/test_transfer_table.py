# ============================================================================
# test_transfer_table.py   transfer table from made-up run values
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "transfer.py"

LIMITS = '''
[[spec]]
name = "code_025"
figure = "conv.code_025"
min = 29
[[spec]]
name = "code_025_typ"
figure = "conv.code_025"
min = 31
[[spec]]
name = "code_100"
figure = "conv.code_100"
min = 125
[[spec]]
name = "code_175"
figure = "conv.code_175"
min = 221
[[spec]]
name = "r3_frac_100"
figure = "conv.frac_100"
min = 127
'''

RECORD = '''
include = "{limits}"
[[spec]]
name = "transfer_frac_1"
figure = "conv.frac_025"
stretch = true
[[spec]]
name = "transfer_frac_3"
figure = "conv.frac_175"
stretch = true
[[spec]]
name = "gain_error"
figure = "conv.gain_error_pct"
max = 1
'''


def where(corner, currents):
    return " ".join([corner, *(f"icell{k}={current}" for k, current in enumerate(currents, start=1))])


def values(corner, currents, codes, fracs, gain=0.1):
    """values.csv rows of one conv run."""
    place = where(corner, currents)
    return [
        ("code_025", place, codes[0]), ("code_025_typ", place, codes[0]), ("code_100", place, codes[1]),
        ("code_175", place, codes[2]), ("transfer_frac_1", place, fracs[0]),
        ("r3_frac_100", place, fracs[1]), ("transfer_frac_3", place, fracs[2]), ("gain_error", place, gain),
    ]


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "record.toml").write_text(RECORD.format(limits="limits.toml"))
    return tmp_path


def write_run(folder, rows):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", *(f"{row},{place},{value},,layout" for row, place, value in rows)]
    path.write_text("\n".join(lines) + "\n")


def run(project, *runs):
    result = subprocess.run([sys.executable, str(SCRIPT), "--config", "record.toml", *runs],
                            cwd=project, capture_output=True, text=True, timeout=60)
    return result


def parse(output):
    """(corner, current in uA) to the table's numbers."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 7 and not line.startswith("=") and words[0] != "Corner":
            rows[(words[0], float(words[1]))] = [float(word) for word in words[2:]]
    return rows


def test_known_answer(project):
    write_run(project / "a", values("tt", [0.0, 1e-06, 1.995e-06], [0, 128, 255], [0.41, 127.93, 255.2]))
    write_run(project / "b", values("tt", [5e-07, 2e-07, 1.5e-06], [64, 26, 192], [64.2, 25.5, 191.7]))
    result = run(project, "a", "b")
    assert result.returncode == 0, result.stderr
    rows = parse(result.stdout)
    assert sorted(current for _, current in rows) == [0.0, 0.2, 0.5, 1.0, 1.5, 1.995]
    ideal, code, count, code_error, count_error = rows[("tt", 1.995)]
    assert ideal == pytest.approx(255.36)
    assert (code, count) == (255, 255.2)
    assert code_error == pytest.approx(-0.36)
    assert count_error == pytest.approx(-0.16)
    # the second run's channels keep their own currents
    assert rows[("tt", 0.2)][:3] == [25.6, 26, 25.5]
    assert rows[("tt", 0.2)][4] == pytest.approx(-0.1)
    assert rows[("tt", 0.5)][4] == pytest.approx(0.2)
    assert rows[("tt", 0.0)][4] == pytest.approx(0.41)


def test_corners_stay_apart(project):
    write_run(project / "a", values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3])
              + values("fast_hot", [0.0, 1e-06, 1.5e-06], [1, 127, 191], [0.7, 127.4, 191.2]))
    result = run(project, "a")
    assert result.returncode == 0, result.stderr
    rows = parse(result.stdout)
    assert rows[("tt", 0.0)][2] == 0.2
    assert rows[("fast_hot", 0.0)][2] == 0.7
    assert rows[("fast_hot", 1.5)][3] == pytest.approx(-1)


def test_missing_fractional_count_fails(project):
    rows = [row for row in values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3])
            if row[0] != "transfer_frac_3"]
    write_run(project / "a", rows)
    result = run(project, "a")
    assert result.returncode != 0
    assert "fractional count" in result.stderr


def test_run_without_currents_fails(project):
    rows = [(row, "tt", value) for row, _, value in values("tt", [0, 0, 0], [0, 128, 192], [0.2, 128.1, 192.3])]
    write_run(project / "a", rows)
    result = run(project, "a")
    assert result.returncode != 0
    assert "icell1" in result.stderr


def test_missing_run_fails(project):
    result = run(project, "absent")
    assert result.returncode != 0


def test_garbled_value_fails(project):
    rows = values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, "nan?", 192.3])
    write_run(project / "a", rows)
    result = run(project, "a")
    assert result.returncode != 0


def test_disagreeing_rows_fail(project):
    rows = values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3])
    rows[1] = ("code_025_typ", rows[1][1], 1)
    write_run(project / "a", rows)
    result = run(project, "a")
    assert result.returncode != 0


def test_set_without_figures_fails(project):
    write_run(project / "a", values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3]))
    write_run(project / "b", [("gain_error", where("tt", [5e-07, 2e-07, 1.7e-06]), 0.1)])
    result = run(project, "a", "b")
    assert result.returncode != 0
    assert "no conv code" in result.stderr


def test_corner_without_a_set_fails(project):
    write_run(project / "a", values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3])
              + values("fast_hot", [0.0, 1e-06, 1.5e-06], [1, 127, 191], [0.7, 127.4, 191.2]))
    write_run(project / "b", values("tt", [5e-07, 2e-07, 1.7e-06], [64, 26, 218], [64.2, 25.5, 217.7]))
    result = run(project, "a", "b")
    assert result.returncode != 0
    assert "fast_hot has no run" in result.stderr


def test_spice_suffixes_read_as_currents(project):
    # --at writes the currents as given, with SPICE suffixes
    write_run(project / "a", values("tt", ["0", "0.7u", "1500n"], [0, 90, 192], [0.19, 89.47, 191.72]))
    result = run(project, "a")
    assert result.returncode == 0, result.stderr
    rows = parse(result.stdout)
    assert sorted(current for _, current in rows) == [0.0, 0.7, 1.5]
    assert rows[("tt", 0.7)][:3] == [89.6, 90, 89.47]


def test_unknown_suffix_fails(project):
    write_run(project / "a", values("tt", ["0", "0.7q", "1.5u"], [0, 90, 192], [0.19, 89.47, 191.72]))
    result = run(project, "a")
    assert result.returncode != 0
    assert "0.7q" in result.stderr


# ----------------------------------------------------------------------------
# Model column
# ----------------------------------------------------------------------------
# Made-up model transitions 0.1 LSB early at tt and 0.3 LSB late at fast_hot:
# 1 uA sits 0.5 LSB above transition 128 at tt and 0.2 LSB above it at
# fast_hot, so both read 128, while 1.995 uA reads 255 at both.

LSB = 1e-6 / 128


def write_model(folder, corner, shift, rows=None):
    path = folder / "spec" / "model_only" / corner / "transfer.csv"
    path.parent.mkdir(parents=True)
    if rows is None:
        rows = [f"{k},{((k - 0.5 + shift) * LSB) * 1e6:.9f},0,0" for k in range(1, 256)]
    path.write_text("\n".join(["code,transition_ua,dnl_lsb,inl_lsb", *rows]) + "\n")


def parse_model(output):
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 9 and not line.startswith("=") and words[0] != "Corner":
            rows[(words[0], float(words[1]))] = [float(word) for word in words[2:]]
    return rows


def run_model(project, model, *runs):
    return subprocess.run([sys.executable, str(SCRIPT), "--config", "record.toml", "--model", model, *runs],
                          cwd=project, capture_output=True, text=True, timeout=60)


def test_model_column_known_answer(project):
    write_run(project / "a", values("tt", [0.0, 1e-06, 1.995e-06], [0, 129, 255], [0.2, 128.1, 255.1])
              + values("fast_hot", [0.0, 1e-06, 1.995e-06], [0, 127, 254], [0.2, 127.9, 254.9]))
    write_model(project / "m", "tt", -0.1)
    write_model(project / "m", "fast_hot", 0.3)
    result = run_model(project, "m", "a")
    assert result.returncode == 0, result.stderr
    rows = parse_model(result.stdout)
    assert rows[("tt", 1.0)][5:] == [128, -1]
    assert rows[("fast_hot", 1.0)][5:] == [128, 1]
    assert rows[("tt", 1.995)][5:] == [255, 0]
    assert rows[("fast_hot", 1.995)][5:] == [255, 1]
    assert rows[("tt", 0.0)][5:] == [0, 0]


def test_model_column_missing_corner_fails(project):
    write_run(project / "a", values("fast_hot", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3]))
    write_model(project / "m", "tt", 0.0)
    result = run_model(project, "m", "a")
    assert result.returncode != 0
    assert "transfer.csv is missing" in result.stderr


@pytest.mark.parametrize("rows", [["1,abc,0,0"], ["2,0.0039,0,0"], ["1,0.0039,0,0", "2,0.0010,0,0"], []])
def test_model_column_garbled_fails(project, rows):
    write_run(project / "a", values("tt", [0.0, 1e-06, 1.5e-06], [0, 128, 192], [0.2, 128.1, 192.3]))
    write_model(project / "m", "tt", 0.0, rows)
    result = run_model(project, "m", "a")
    assert result.returncode != 0
