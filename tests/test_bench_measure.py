# ============================================================================
# test_bench_measure.py   code, fractional-count and ratio measurements
# ============================================================================
# The measurement lines of the conv and testmode decks run here on made-up
# waveforms with known answers, in ngspice itself.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 25e-9
EDGE = 294 * PERIOD + 0.25e-9          # clock edge that starts DEINT
REF = EDGE + 0.55e-9                   # REF_EN at half swing
VDDD = 1.8

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def measurement(deck):
    """The deck's control lines after its transient, up to .endc."""
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("tran "))
    end = next(i for i, line in enumerate(lines) if line.startswith(".endc"))
    return "\n".join(lines[start + 1:end])


def run(tmp_path, circuit, deck, stop):
    text = "\n".join([
        "measurement check",
        circuit,
        ".control",
        f"tran 0.5n {stop}",
        measurement(deck),
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "check.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))
    return figures, output


def bits(name, code):
    return "\n".join(f"V{name}_{k} {name}_{k} 0 {VDDD if code >> k & 1 else 0}" for k in range(9))


RST_FALL = 950e-9                      # RST_INT opens and integration starts


def ramp(cross, rising=True, level=1.0):
    """VOUT: at `level` through reset, down during integration, then back
    through `level` at `cross`."""
    low, high = (level - 0.1, level + 0.1) if rising else (level + 0.1, level - 0.1)
    return (f"PWL(0 {level} {RST_FALL} {level} {RST_FALL + 20e-9} {low} "
            f"{REF} {low} {2 * cross - REF} {high})")


def reset(name):
    return f"V{name} {name} 0 PWL(0 {VDDD} {RST_FALL - 0.25e-9} {VDDD} {RST_FALL + 0.25e-9} 0)"


# ----------------------------------------------------------------------------
# conv
# ----------------------------------------------------------------------------

def conv_circuit(fracs, codes, currents, rising=True, drop=None, level=1.0, no_reset=None):
    lines = [
        f"VSTART start 0 {VDDD}",
    ]
    for k, (frac, code, current) in enumerate(zip(fracs, codes, currents), start=1):
        cross = EDGE + frac * PERIOD
        if no_reset != k:
            lines.append(reset(f"rst{k}_o"))
        lines += [
            f".subckt dut{k}",
            f"VOUT vout 0 {ramp(cross, rising, level)}",
            f".ends dut{k}",
            f".subckt channel{k}",
            f"XDUT dut{k}",
            "VVCM vcm 0 1.0",
            f".ends channel{k}",
            f"X{k} channel{k}",
            bits(f"d{k}", code),
            f"VOVR{k} ovr{k} 0 0",
            f"VDONE{k} done{k} 0 PWL(0 0 13.78u 0 13.7805u {VDDD})",
            f"VDDA{k} vdda{k} 0 {VDDD}",
            f"RDDA{k} vdda{k} 0 {VDDD / current:.6g}",
        ]
        if drop != k:
            lines.append(f"VREF{k} ref{k}_o 0 PWL(0 0 {REF - 0.25e-9} 0 {REF + 0.25e-9} {VDDD})")
    return "\n".join(lines)


def test_conv_known_answer(tmp_path):
    circuit = conv_circuit([31.9, 128.2, 224.1], [37, 130, 221], [80e-6, 79e-6, 81e-6])
    figures, output = run(tmp_path, circuit, "conv.sp", "14.4u")
    assert "Error" not in output
    assert float(figures["code_025"]) == 37
    assert float(figures["code_100"]) == 130
    assert float(figures["code_175"]) == 221
    assert float(figures["frac_025"]) == pytest.approx(31.9, abs=2e-3)
    assert float(figures["frac_100"]) == pytest.approx(128.2, abs=2e-3)
    assert float(figures["frac_175"]) == pytest.approx(224.1, abs=2e-3)
    assert float(figures["gain_error_pct"]) == pytest.approx(100 * ((224.1 - 31.9) / 192 - 1), abs=2e-3)
    assert float(figures["idd_ua"]) == pytest.approx(80.0, rel=1e-3)


def test_conv_counts_from_the_reset_level(tmp_path):
    # VOUT sits 1 mV above VCM through reset, as with an OTA offset: the
    # count runs to VOUT's return to that level, not to VCM, which it
    # crosses 0.28 period earlier.
    circuit = conv_circuit([31.9, 128.2, 224.1], [32, 129, 225], [80e-6] * 3, level=1.001)
    figures, output = run(tmp_path, circuit, "conv.sp", "14.4u")
    assert "Error" not in output
    assert float(figures["frac_025"]) == pytest.approx(31.9, abs=2e-3)
    assert float(figures["frac_100"]) == pytest.approx(128.2, abs=2e-3)
    assert float(figures["frac_175"]) == pytest.approx(224.1, abs=2e-3)


def test_conv_missing_reset_edge_fails(tmp_path):
    circuit = conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], [80e-6] * 3, no_reset=3)
    figures, output = run(tmp_path, circuit, "conv.sp", "14.4u")
    assert "Error" in output


def test_conv_falling_crossing_is_no_result(tmp_path):
    circuit = conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], [80e-6] * 3, rising=False)
    figures, output = run(tmp_path, circuit, "conv.sp", "14.4u")
    assert "Error" in output
    assert "frac_025" not in figures or not re.match(r"^-?[\d.]+(e[-+]?\d+)?$", figures["frac_025"])


def test_conv_missing_signal_fails(tmp_path):
    circuit = conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], [80e-6] * 3, drop=2)
    figures, output = run(tmp_path, circuit, "conv.sp", "14.4u")
    assert "Error" in output


# ----------------------------------------------------------------------------
# testmode
# ----------------------------------------------------------------------------

def mode_circuit(frac, count, ratio, done=True, level=1.0, with_reset=True):
    i_iref = 1e-6 + (1.8 - 0.43) / 2e9
    i_itest = 1e-6 + (1.8 - 1.0) / 2e9
    vcm_current = i_itest - ratio * i_iref
    cross = EDGE + frac * PERIOD
    lines = [
        f"VSTART start 0 {VDDD}",
        "VDDA vdda 0 1.8",
        "VIREF iref 0 0.43",
        "VITEST itest 0 1.0",
        "VVCM vcm_src 0 1.0",
        f"IVCM 0 vcm_src {vcm_current:.9g}",
        "RVCM vcm_src vcm 1",
        ".subckt dut",
        f"VOUT vout 0 {ramp(cross, True, level)}",
        ".ends dut",
        "XDUT dut",
        bits("d", count),
        "VOVR ovr 0 0",
        f"VREF ref_o 0 PWL(0 0 {REF - 0.25e-9} 0 {REF + 0.25e-9} {VDDD})",
    ]
    if with_reset:
        lines.append(reset("rst_o"))
    if done:
        lines.append(f"VDONE done 0 PWL(0 0 26u 0 26.0005u {VDDD})")
    else:
        lines.append("VDONE done 0 0")
    return "\n".join(lines)


def test_testmode_known_answer(tmp_path):
    figures, output = run(tmp_path, mode_circuit(255.6, 255, 2.002), "testmode.sp", "27u")
    assert "Error" not in output
    assert float(figures["ratio_dc"]) == pytest.approx(2.002, rel=1e-6)
    assert float(figures["count"]) == 255
    assert float(figures["ratio_error_pct"]) == pytest.approx(100 * (512 / 255 / 2.002 - 1), abs=1e-4)
    assert float(figures["ratio_frac_error_pct"]) == pytest.approx(100 * (512 / 255.6 / 2.002 - 1), abs=2e-3)
    i_iref = 1e-6 + 1.37 / 2e9
    i_itest = 1e-6 + 0.8 / 2e9
    assert float(figures["itest_iref_pct"]) == pytest.approx(100 * (i_itest / i_iref - 1), abs=1e-5)


def test_testmode_sign_of_error(tmp_path):
    low, _ = run(tmp_path, mode_circuit(257.0, 257, 2.0), "testmode.sp", "27u")
    assert float(low["ratio_error_pct"]) < 0
    high, _ = run(tmp_path, mode_circuit(255.0, 255, 2.0), "testmode.sp", "27u")
    assert float(high["ratio_error_pct"]) > 0


def test_testmode_without_done_fails(tmp_path):
    figures, output = run(tmp_path, mode_circuit(255.6, 255, 2.0, done=False), "testmode.sp", "27u")
    assert "Error" in output


def test_testmode_counts_from_the_reset_level(tmp_path):
    figures, output = run(tmp_path, mode_circuit(255.6, 256, 2.0, level=0.999), "testmode.sp", "27u")
    assert "Error" not in output
    assert float(figures["count_frac"]) == pytest.approx(255.6, abs=2e-3)


def test_testmode_without_reset_edge_fails(tmp_path):
    figures, output = run(tmp_path, mode_circuit(255.6, 256, 2.0, with_reset=False), "testmode.sp", "27u")
    assert "Error" in output
