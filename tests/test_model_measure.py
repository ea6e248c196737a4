# ============================================================================
# test_model_measure.py   model bench parameters, linearity and decks
# ============================================================================

import importlib.util
import math
import subprocess

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

LOG = """\
Circuit: made up
i_leak              =  -1.001405e-12
iwe3                =  1.750016e-06 from=  9.515633e-07 to=  7.351706e-06
gbw_mhz = 98.8738
offset_mv = -0.000204035
note = not a number
"""


def test_figures_reads_signed_numbers():
    found = model.figures(LOG)
    assert found["i_leak"] == [-1.001405e-12]
    assert found["iwe3"] == [1.750016e-06]
    assert model.figure(found, "gbw_mhz", "ota_ac") == 98.8738
    assert "note" not in found


def test_figure_missing_or_repeated_fails():
    found = model.figures(LOG + "gbw_mhz = 12\n")
    with pytest.raises(model.BenchError):
        model.figure(found, "gbw_mhz", "ota_ac")
    with pytest.raises(model.BenchError):
        model.figure(found, "phase_margin_deg", "ota_ac")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def blocks(**changes):
    values = {
        "model_timing":    {"c_int_pf": 28.0, "t_switch_on_ns": 0.8, "t_switch_off_ns": 0.4,
                            "t_lag_cmp_ns": -0.3},
        "switches_tran":   {"i_leak": -2e-12, "vc_before": 0.0, "vc_after": 1e-6},
        "switches_leak":   {"i_leak": -12e-12, "swing_v": 0.5},
        "ota_ac":          {"dc_gain_db": 80.0, "gbw_mhz": 100.0},
        "mirror_op":       {"ratio": 2.002, "viref": 0.4},
        "model_input":     {"in_gain": 0.999, "in_offset_a": 3e-13},
        "comparator_tran": {"offset_mv": -0.1, "hysteresis_mv": 0.05, "delay_ns": 1.5},
    }
    for key, value in changes.items():
        deck, name = key.split("__")
        values[deck][name] = value
    return {deck: {name: [value] for name, value in figures.items()} for deck, figures in values.items()}


def test_parameters_known_answer():
    values, i_ref = model.parameters(blocks(), 1.8)
    assert values["C_INT"] == pytest.approx(28e-12)
    assert values["A_OTA"] == pytest.approx(1e4)
    assert values["GBW_OTA"] == pytest.approx(100e6)
    assert values["MIRROR_RATIO"] == 2.002
    assert values["IN_GAIN"] == 0.999 and values["IN_OFFSET"] == 3e-13
    assert values["T_SWITCH_ON"] == pytest.approx(0.8e-9)
    assert values["T_SWITCH_OFF"] == pytest.approx(0.4e-9)
    # VOUT rose against SUM, so the charge left SUM
    assert values["Q_RESET"] == pytest.approx(-28e-18)
    assert values["I_LEAK"] == -2e-12
    # 10 pA more out of SUM with VOUT 0.5 V below reset: G is positive
    assert values["G_LEAK"] == pytest.approx(2e-11)
    assert values["V_OS_CMP"] == pytest.approx(-0.1e-3)
    assert values["V_OD_CMP"] == pytest.approx(0.025e-3)
    assert values["T_CMP"] == pytest.approx(1.5e-9)
    assert values["T_LAG_CMP"] == pytest.approx(-0.3e-9)
    assert i_ref == pytest.approx(1e-6 + 1.4 / 2e9)


def test_parameters_missing_figure_fails():
    figures = blocks()
    del figures["mirror_op"]["ratio"]
    with pytest.raises(model.BenchError):
        model.parameters(figures, 1.8)


def test_parameters_bad_capacitance_fails():
    with pytest.raises(model.BenchError):
        model.parameters(blocks(model_timing__c_int_pf=0.0), 1.8)


def test_params_file_lists_every_parameter_once():
    values, _ = model.parameters(blocks(), 1.8)
    text = model.params_svh(values)
    lines = [line for line in text.splitlines() if line.strip().startswith(".")]
    assert len(lines) == len(values)
    assert lines[-1].rstrip().endswith(")") and all(line.rstrip().endswith(",") for line in lines[:-1])


# ----------------------------------------------------------------------------
# Codes and linearity
# ----------------------------------------------------------------------------

LSB = 2e-6 / 256


def ideal(codes=255, offset=0.0):
    return {k: (k - 0.5) * LSB + offset for k in range(1, codes + 1)}


def test_linearity_ideal_is_zero():
    dnl, inl, width = model.linearity(ideal())
    assert width == pytest.approx(LSB)
    assert max(map(abs, dnl)) < 1e-9 and max(map(abs, inl)) < 1e-9


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_linearity_one_moved_transition(shift):
    transitions = ideal()
    transitions[100] += shift * LSB
    dnl, inl, _ = model.linearity(transitions)
    # code 99 ends at transition 100, code 100 starts there
    assert dnl[98] == pytest.approx(shift)
    assert dnl[99] == pytest.approx(-shift)
    assert model.worst(inl) == pytest.approx(shift)
    assert model.worst(dnl) in (pytest.approx(shift), pytest.approx(-shift))


def test_linearity_bow_gives_inl_not_dnl():
    transitions = {k: t + 0.8 * LSB * math.sin(math.pi * (k - 1) / 254)
                   for k, t in ideal().items()}
    dnl, inl, _ = model.linearity(transitions)
    assert model.worst(inl) == pytest.approx(0.8, abs=1e-3)
    assert abs(model.worst(dnl)) < 0.02


def test_linearity_gain_is_removed():
    transitions = {k: 1.01 * t for k, t in ideal().items()}
    dnl, inl, width = model.linearity(transitions)
    assert width == pytest.approx(1.01 * LSB)
    assert max(map(abs, inl)) < 1e-9


def test_linearity_top_codes_missing_read_minus_one():
    dnl, inl, _ = model.linearity(ideal(codes=250))
    assert len(dnl) == 254 and len(inl) == 250
    # code 250 is the last reached, and its width is open
    assert dnl[-1] == -1.0 and dnl[249] == -1.0 and abs(dnl[248]) < 1e-9


def test_linearity_gap_below_top_fails():
    transitions = ideal()
    del transitions[40]
    with pytest.raises(model.BenchError):
        model.linearity(transitions)


@pytest.mark.parametrize("values, answer", [([0.1, -0.4, 0.3], -0.4), ([-0.1, 0.4, -0.3], 0.4)])
def test_worst_keeps_sign_in_both_orders(values, answer):
    assert model.worst(values) == answer
    assert model.worst(list(reversed(values))) == answer


CODES_TEXT = """\
code 2.500000000e-07 32 0
code 1.000000000e-06 128 0
code 1.750000000e-06 224 0
code 0.000000000e+00 0 0
transition 1 3.0e-09 3.2e-09
transition 2 1.0e-08 1.1e-08
missing 3
"""


def test_read_codes_known_answer():
    codes, transitions, missing = model.read_codes(CODES_TEXT)
    assert [code for _, code, _ in codes] == [32, 128, 224]
    assert transitions[1] == pytest.approx(3.1e-9)
    assert missing == [3]


@pytest.mark.parametrize("text", [
    CODES_TEXT + "transition 4 1e-9\n",
    CODES_TEXT + "code 1e-6 12x 0\n",
    "code 2.5e-07 32 0\n",
    CODES_TEXT + "missing 2\n",
])
def test_read_codes_garbled_fails(text):
    with pytest.raises(model.BenchError):
        model.read_codes(text)


# ----------------------------------------------------------------------------
# model_timing.sp
# ----------------------------------------------------------------------------
# A 28 pF capacitor stands in for the array, and a made-up current into
# SUM switches a known time after each CLK edge that the deck names. INP
# ramps back through its stored level of 1 V at 3.82 us, and the latch
# input LP - LN crosses zero `lag` later.

PERIOD = 25e-9
T_INPUT = 3.82e-6


def timing_circuit(on, off, cap=28e-12, lag=1.5e-9):
    def at(index, delay):
        return index * PERIOD + 0.25e-9 + delay
    points = [(0, 0), (at(4, on) - 0.1e-9, 0), (at(4, on) + 0.1e-9, 2e-6),
              (at(8, off) - 0.1e-9, 2e-6), (at(8, off) + 0.1e-9, 0),
              (at(12, on) - 0.1e-9, 0), (at(12, on) + 0.1e-9, -2e-6),
              (at(16, off) - 0.1e-9, -2e-6), (at(16, off) + 0.1e-9, 0)]
    pwl = " ".join(f"{t:.12g} {i:.6g}" for t, i in points)
    return "\n".join([
        "VCAP plate 0 DC 1.0 AC 1",
        f"CX plate 0 {cap}",
        "VCLK clk 0 PULSE(0 1.8 0 0.5n 0.5n 12n 25n)",
        "VSUM sum 0 1.0",
        f"ISTEER 0 sum PWL({pwl})",
        f"VINP inp 0 PWL(0 1.0 500n 1.0 520n 0.77 600n 0.77 {T_INPUT:.12g} 1.0 4u 1.0129)",
        ".subckt fakelatch",
        f"VLP lp 0 PWL(0 -0.5 1u -0.5 {T_INPUT + lag:.12g} 0 4.1u 0.5)",
        "VLN ln 0 0",
        ".ends fakelatch",
        "XCMPM fakelatch",
    ])


@pytest.mark.parametrize("lag", [1.5e-9, -0.5e-9])
def test_timing_known_answer(ngspice, deck, lag):
    result = ngspice.run(timing_circuit(0.9e-9, 0.3e-9, lag=lag), deck("model_timing.sp").control())
    assert result["c_int_pf"] == pytest.approx(28.0, rel=1e-3)
    assert result["t_switch_on_ns"] == pytest.approx(0.9, abs=0.02)
    assert result["t_switch_off_ns"] == pytest.approx(0.3, abs=0.02)
    assert result["t_lag_cmp_ns"] == pytest.approx(lag * 1e9, abs=0.02)


def test_timing_latch_that_never_crosses_fails(ngspice, deck):
    circuit = timing_circuit(0.9e-9, 0.3e-9).replace("VLN ln 0 0", "VLN ln 0 1")
    result = ngspice.run(circuit, deck("model_timing.sp").control())
    assert not result.number("t_lag_cmp_ns")


def test_timing_steering_that_never_comes_fails(ngspice, deck):
    circuit = timing_circuit(0.9e-9, 0.3e-9).replace("ISTEER 0 sum", "ISTEER 0 nowhere")
    circuit += "\nRNOWHERE nowhere 0 1k"
    result = ngspice.run(circuit, deck("model_timing.sp").control())
    assert not result.number("t_switch_on_ns")


# ----------------------------------------------------------------------------
# model_input.sp
# ----------------------------------------------------------------------------
# A current-controlled source hands 0.98 of the cell current and 5 pA on to
# SUM.

def input_circuit(gain, offset):
    return "\n".join([
        "ICELLSRC 0 we 1u",
        "VWE we 0 0",
        f"FCELL 0 sum VWE {gain}",
        f"IOFFSET 0 sum {offset}",
        "VSUM sum 0 1.0",
    ])


@pytest.mark.parametrize("gain, offset", [(0.98, 5e-12), (1.02, -5e-12)])
def test_input_known_answer(ngspice, deck, gain, offset):
    result = ngspice.run(input_circuit(gain, offset), deck("model_input.sp").control())
    assert result["in_gain"] == pytest.approx(gain, rel=1e-6)
    assert result["in_offset_a"] == pytest.approx(offset, rel=1e-3)
    assert abs(result["in_residual_a"]) < 1e-15


def test_input_without_sum_fails(ngspice, deck):
    circuit = input_circuit(0.98, 5e-12).replace("VSUM sum 0 1.0", "RSUM sum 0 1k")
    result = ngspice.run(circuit, deck("model_input.sp").control())
    assert not result.number("in_gain")


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_expand_writes_in_the_projects_includes():
    text = model.expand((ROOT / "benches" / "conv.sp").read_text())
    assert "$ROOT" not in text
    assert f'sim_args=["{ROOT}/build/seq_x3.vvp"]' in text
    assert ".subckt channel" in text
    assert "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" in text


PROBE_V = "module probe(input a, output y);\n  assign y = a;\nendmodule\n"

PROBE_DECK = """\
d_cosim probe under a path with capitals
V1 va 0 PWL(0 0 5n 0 6n 1)
A0 [va] [a] tologic
A1 [a] [y] probe
A2 [y] [vy] toanalog
R1 vy 0 1k
.model tologic adc_bridge in_low=0.5 in_high=0.5
.model toanalog dac_bridge out_low=0 out_high=1
.model probe d_cosim simulation="ivlng" sim_args=["{program}"]
.control
tran 0.1n 10n
let vy_end = v(vy)[length(v(vy)) - 1]
echo "vy_end = $&vy_end"
.endc
.end
"""


def test_local_programs_copies_under_a_lowercase_name(tmp_path):
    build = tmp_path / "MixedCase" / "build"
    build.mkdir(parents=True)
    (build / "Seq_X3.vvp").write_text("#! image\n")
    run = tmp_path / "run"
    run.mkdir()
    text = model.local_programs(f'A1 [a] [y] seq\n.model seq d_cosim sim_args=["{build}/Seq_X3.vvp"] delay=50p\n', run)
    assert 'sim_args=["./seq_x3.vvp"] delay=50p' in text
    assert str(build) not in text
    assert (run / "seq_x3.vvp").read_text() == "#! image\n"


def test_local_programs_without_the_program_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.local_programs(f'.model seq d_cosim sim_args=["{tmp_path}/Build/none.vvp"]\n', tmp_path)


def test_local_program_runs_from_a_folder_with_capitals(tmp_path):
    """A path with capitals reaches d_cosim lowercased; the local copy runs."""
    build = tmp_path / "MixedCase"
    build.mkdir()
    (build / "probe.v").write_text(PROBE_V)
    subprocess.run(["iverilog", "-o", str(build / "probe.vvp"), str(build / "probe.v")], check=True)
    run = tmp_path / "run"
    run.mkdir()
    (run / "probe.sp").write_text(model.local_programs(PROBE_DECK.format(program=build / "probe.vvp"), run))
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=run, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    found = model.figures(result.stdout)
    assert model.figure(found, "vy_end", "probe") == pytest.approx(1.0, abs=1e-3)


def test_run_deck_without_the_parameter_line_fails(tmp_path):
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    with pytest.raises(model.BenchError):
        model.run_deck("conversion", "benches/conv.sp", tmp_path, env, {model.CONVERSION_PARAM: ".param icell = 1u"})


def test_conversion_deck_holds_its_parameter_line_once():
    text = model.expand((ROOT / model.CONVERSION_DECK).read_text())
    assert text.count(model.CONVERSION_PARAM) == 1
    assert "channel icell={icell}" in text
