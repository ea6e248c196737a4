# ============================================================================
# test_plots.py   datasheet plot measurements and data files
# ============================================================================

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# ----------------------------------------------------------------------------
# Made-up data
# ----------------------------------------------------------------------------

def two_pole(frequency, a0=1e4, f1=1e3, f2=50e6):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def exact_crossing(a0=1e4, f1=1e3, f2=50e6):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, a0, f1, f2)) > 1 else (low, middle)
    loop = two_pole(low, a0, f1, f2)
    return low, 180 + math.degrees(math.atan2(loop.imag, loop.real))


def loop_data(a0=1e4, f1=1e3, f2=50e6):
    """Loop gain at 50 points a decade, as ota_ac writes it."""
    frequency = np.logspace(0, 9, 451)
    loop = two_pole(frequency, a0, f1, f2)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def write_columns(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def startup_data(release=364e-6, error_later=0.08e-3):
    """WE charges toward a VWE of 1.3 V, and from WE_PRE's fall drifts off
    it in a straight line that reaches error_later 10 us later."""
    time = np.unique(np.concatenate([np.linspace(0, release + 12e-6, 2000), [release, release + 1e-9]]))
    vwe = np.full_like(time, 1.3)
    we = 1.3 * (1 - np.exp(-time / 30e-6))
    after = time > release
    we[after] = 1.3 + error_later * (time[after] - release) / 10e-6
    we_pre = np.where(time < release, 1.8, np.where(time < release + 1e-9, 1.8 * (release + 1e-9 - time) / 1e-9, 0.0))
    return {"time": time, "v(we)": we, "v(vwe)": vwe, "v(we_pre)": we_pre}


def conversion_data(ref_rise=7.2e-6, ref_fall=10.4e-6, cmp_rise=10.35e-6, early_cmp=None):
    time = np.arange(0, 14.4e-6 + 1e-12, 5e-9)
    ref_en = np.where((time > ref_rise) & (time < ref_fall), 1.8, 0.0)
    cmp = np.where(time > cmp_rise, 1.8, 0.0)
    if early_cmp is not None:
        cmp = np.where((time > early_cmp) & (time < early_cmp + 25e-9), 1.8, cmp)
    vout = 1.0 - 0.2 * np.clip((time - 1e-6) / 6e-6, 0, 1)
    return {"time": time, "vout": vout, "cmp": cmp, "ref_en": ref_en}


def transfer_rows(lsb=1 / 128):
    code = np.arange(1, 256)
    transition = (code - 0.5) * lsb + 0.1 * lsb * np.sin(code / 7.0)
    dnl = np.append(np.diff(transition) / lsb - 1, 0.0)
    inl = (transition - (code - 0.5) * lsb) / lsb
    return [f"{k},{t:.6f},{d:.4f},{i:.4f}" for k, t, d, i in zip(code, transition, dnl, inl)]


def write_transfer(path, rows, header="code,transition_ua,dnl_lsb,inl_lsb"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f2", [50e6, 150e6])
def test_unity_gain_known_answer(f2):
    ugf, margin = plots.unity_gain(*loop_data(f2=f2))
    exact_ugf, exact_margin = exact_crossing(f2=f2)
    assert ugf == pytest.approx(exact_ugf, rel=2e-3)
    assert margin == pytest.approx(exact_margin, abs=0.2)


def test_unity_gain_takes_the_fall_not_a_rise():
    # The gain first rises through 0 dB at 10 Hz; only its fall counts.
    frequency, gain, phase = loop_data()
    gain = np.where(frequency < 10, gain - 120, gain)
    ugf, _ = plots.unity_gain(frequency, gain, phase)
    assert ugf == pytest.approx(exact_crossing()[0], rel=2e-3)


def test_unity_gain_phase_wrapped_by_a_turn():
    frequency, gain, phase = loop_data()
    _, margin = plots.unity_gain(frequency, gain, phase)
    _, wrapped = plots.unity_gain(frequency, gain, phase + 360)
    assert wrapped == pytest.approx(margin, abs=1e-9)
    assert 0 < margin < 180


def test_unity_gain_without_crossing_fails():
    frequency, gain, phase = loop_data()
    with pytest.raises(plots.DataError, match="0 dB"):
        plots.unity_gain(frequency, gain + 200, phase)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossing_rise_and_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert plots.crossing(time, values, 0.25, rising=True) == pytest.approx(0.25)
    assert plots.crossing(time, values, 0.25, rising=False) == pytest.approx(2.75)
    with pytest.raises(plots.DataError):
        plots.crossing(time, values, 0.25, rising=True, start=1.5)


def test_flat_logic_signal_fails():
    with pytest.raises(plots.DataError, match="never switches"):
        plots.logic_level(np.full(10, 1.8), "REF_EN")


def test_startup_known_answer():
    release, error = plots.startup_figures(startup_data(release=364e-6, error_later=0.08e-3))
    assert release == pytest.approx(364.0005e-6, abs=1e-10)
    assert error == pytest.approx(0.08e-3 * 10.0005 / 10, rel=1e-4)


def test_startup_error_keeps_its_sign():
    _, error = plots.startup_figures(startup_data(error_later=-0.3e-3))
    assert error == pytest.approx(-0.3e-3, rel=1e-4)


def test_startup_run_too_short_fails():
    data = startup_data()
    keep = data["time"] < 364e-6 + 5e-6
    with pytest.raises(plots.DataError, match="ends"):
        plots.startup_figures({name: values[keep] for name, values in data.items()})


def test_conversion_known_answer():
    start, end, decision = plots.conversion_figures(conversion_data(7.2e-6, 10.4e-6, 10.35e-6))
    assert start == pytest.approx(7.2e-6, abs=5e-9)
    assert end == pytest.approx(10.4e-6, abs=5e-9)
    assert decision == pytest.approx(10.35e-6, abs=5e-9)


def test_conversion_ignores_cmp_before_deint():
    _, _, decision = plots.conversion_figures(conversion_data(early_cmp=3e-6))
    assert decision == pytest.approx(10.35e-6, abs=5e-9)


def test_conversion_decision_after_ref_en_fails():
    with pytest.raises(plots.DataError, match="after REF_EN"):
        plots.conversion_figures(conversion_data(ref_fall=9e-6, cmp_rise=10.35e-6))


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_read_columns_known_answer(tmp_path):
    frequency, gain, phase = loop_data()
    path = write_columns(tmp_path / "ota_loop.txt", ["frequency", "tdb", "tph"], [frequency, gain, phase])
    data = plots.read_columns(path, ["frequency", "tdb", "tph"])
    assert np.allclose(data["tdb"], gain) and np.allclose(data["tph"], phase)


def test_read_columns_garbled_fails():
    with pytest.raises(plots.DataError, match="line 4"):
        plots.read_columns(CASES / "plots_ota_loop_garbled.txt", ["frequency", "tdb", "tph"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("frequency tdb\n1 2\n", "columns"),
    ("frequency tdb tph\n1 2\n", "2 values"),
    ("frequency tdb tph\n" + "1 2 3\n" * 20, "does not rise"),
    ("frequency tdb tph\n1 2 3\n2 2 3\n", "at least"),
])
def test_read_columns_bad_files_fail(tmp_path, text, message):
    path = tmp_path / "ota_loop.txt"
    path.write_text(text)
    with pytest.raises(plots.DataError, match=message):
        plots.read_columns(path, ["frequency", "tdb", "tph"])


def test_read_transfer_known_answer(tmp_path):
    path = write_transfer(tmp_path / "transfer.csv", transfer_rows())
    data = plots.read_transfer(path)
    assert len(data["code"]) == 255
    assert data["transition_ua"][127] == pytest.approx(127.5 / 128 + 0.1 / 128 * math.sin(128 / 7.0), abs=1e-6)


def test_read_transfer_last_dnl_may_be_empty(tmp_path):
    rows = transfer_rows()
    fields = rows[-1].split(",")
    rows[-1] = ",".join([fields[0], fields[1], "", fields[3]])
    data = plots.read_transfer(write_transfer(tmp_path / "transfer.csv", rows))
    assert math.isnan(data["dnl_lsb"][-1])
    assert data["inl_lsb"][-1] == pytest.approx(float(fields[3]))


def test_read_transfer_empty_dnl_inside_fails(tmp_path):
    rows = transfer_rows()
    fields = rows[100].split(",")
    rows[100] = ",".join([fields[0], fields[1], "", fields[3]])
    with pytest.raises(plots.DataError, match="line 102"):
        plots.read_transfer(write_transfer(tmp_path / "transfer.csv", rows))


def test_read_transfer_garbled_fails():
    with pytest.raises(plots.DataError, match="line 3"):
        plots.read_transfer(CASES / "plots_transfer_garbled.csv")


def test_read_transfer_wrong_header_fails(tmp_path):
    path = write_transfer(tmp_path / "transfer.csv", transfer_rows(), header="code,transition,dnl,inl")
    with pytest.raises(plots.DataError, match="header"):
        plots.read_transfer(path)


def test_read_transfer_missing_code_fails(tmp_path):
    rows = transfer_rows()
    path = write_transfer(tmp_path / "transfer.csv", rows[:100] + rows[101:])
    with pytest.raises(plots.DataError, match="1 to 255"):
        plots.read_transfer(path)


def test_read_transfer_falling_transition_fails(tmp_path):
    rows = transfer_rows()
    rows[40], rows[41] = rows[41].replace("42,", "41,", 1), rows[40].replace("41,", "42,", 1)
    path = write_transfer(tmp_path / "transfer.csv", rows)
    with pytest.raises(plots.DataError, match="transition 42"):
        plots.read_transfer(path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_missing_data_file_fails(tmp_path, capsys):
    status = plots.main(["--runs", str(tmp_path / "run"), "--out", str(tmp_path), "--only", "ota_loop"])
    assert status == 1
    assert "ota_loop.txt not found" in capsys.readouterr().err
    assert not (tmp_path / "ota_loop.png").exists()


@pytest.mark.parametrize("name, where", [("ota_loop", "spec/ota_ac/tt/ota_loop.txt"),
                                         ("transfer", "spec/model/tt/transfer.csv")])
def test_binary_data_file_fails(tmp_path, capsys, name, where):
    path = tmp_path / "run" / where
    path.parent.mkdir(parents=True)
    path.write_bytes((CASES / "waffle_layout_truncated.bin").read_bytes())
    status = plots.main(["--runs", str(tmp_path / "run"), "--out", str(tmp_path), "--only", name])
    assert status == 1
    assert f"plots: {name}:" in capsys.readouterr().err
    assert not (tmp_path / f"{name}.png").exists()


def test_unknown_plot_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--runs", str(tmp_path), "--only", "ota_loop,bode"])


def test_every_plot_from_made_up_runs(tmp_path, capsys):
    run = tmp_path / "run"
    frequency, gain, phase = loop_data()
    write_columns(run / "spec/ota_ac/tt/ota_loop.txt", ["frequency", "tdb", "tph"], [frequency, gain, phase])
    start = startup_data()
    write_columns(run / "spec/startup/tt/startup.txt", list(start), list(start.values()))
    conv = conversion_data()
    write_columns(run / "spec/conv/tt/conversion.txt", list(conv), list(conv.values()))
    model = tmp_path / "model"
    rows = transfer_rows()
    rows[-1] = ",".join(rows[-1].split(",")[:2] + ["", rows[-1].split(",")[3]])
    write_transfer(model / "spec/model_only/tt/transfer.csv", rows)
    out = tmp_path / "out"
    out.mkdir()

    status = plots.main(["--runs", str(run), str(model), "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    for name in plots.SOURCES:
        picture = out / f"{name}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < 150_000
