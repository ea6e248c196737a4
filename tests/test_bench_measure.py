# ============================================================================
# test_bench_measure.py   conv and testmode measurements
# ============================================================================
# Each deck's control block runs here on made-up waveforms with known
# answers. REF_EN and RST_INT are the macro's pins,
# driven by the kit flops 0.7 ns after CLK's half swing.

import pytest

PERIOD = 25e-9
VDDD = 1.8
TCQ = 0.7e-9
RST_FALL = 950e-9 + 0.25e-9 + TCQ      # RST_INT at half swing
SLOPE = 1.79e-3                        # VOUT in DEINT, V a period
JUMP = 5e-3                            # VOUT step as REF_EN drops

CONV_EDGE = 294                        # clock edge that starts DEINT
CONV_DONE = 13.78e-6
MODE_EDGE = 550
MODE_DONE = 26e-6


def edge(index):
    """CLK at half swing on its rising edge."""
    return index * PERIOD + 0.25e-9


def clock():
    return f"VCLK clk 0 PULSE(0 {VDDD} 0 0.5n 0.5n 12n {PERIOD})"


def step(name, node, at, rising):
    low, high = (0, VDDD) if rising else (VDDD, 0)
    return f"V{name} {node} 0 PWL(0 {low} {at - 0.25e-9:.12g} {low} {at + 0.25e-9:.12g} {high})"


def pulse(name, node, rise, fall):
    return (f"V{name} {node} 0 PWL(0 0 {rise - 0.25e-9:.12g} 0 {rise + 0.25e-9:.12g} {VDDD} "
            f"{fall - 0.25e-9:.12g} {VDDD} {fall + 0.25e-9:.12g} 0)")


def conversion(start, frac, trip=None, level=1.0, rising=True, spike=0.0):
    """REF_EN and VOUT of one conversion.

    VOUT drifts through `level` 2 ns before RST_INT opens, integrates down,
    and from the CLK edge `start` rises at SLOPE a period through `level`
    `frac` periods later. REF_EN drops `trip` edges after `start` (by
    default the second edge after the crossing) and VOUT jumps there. A
    spike lifts VOUT by that much for 0.4 ns as REF_EN rises."""
    if trip is None:
        trip = int(frac) + 2
    t0 = edge(start)
    t_drop = edge(start + trip) + TCQ
    sign = 1 if rising else -1
    bottom = level - sign * frac * SLOPE
    v_drop = level + sign * SLOPE * ((t_drop - t0) / PERIOD - frac)
    t_spike = t0 + TCQ + 0.6e-9
    ramp = [(time, bottom + sign * SLOPE * (time - t0) / PERIOD) for time in (t_spike - 0.2e-9, t_spike + 0.2e-9)]
    points = [
        (0, level - 0.01), (RST_FALL - 12e-9, level - 0.01), (RST_FALL + 8e-9, level + 0.01),
        (t0, bottom), ramp[0], (t_spike, ramp[0][1] + spike), ramp[1],
        (t_drop, v_drop), (t_drop + 1e-9, v_drop + JUMP),
    ]
    vout = "PWL(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"
    return t0 + TCQ, t_drop, vout


def bits(prefix, code):
    return "\n".join(f"V{prefix}{k} {prefix}{k} 0 {VDDD if code >> k & 1 else 0}" for k in range(9))


# ----------------------------------------------------------------------------
# conv
# ----------------------------------------------------------------------------

def conv_circuit(fracs, codes, currents=(80e-6, 79e-6, 81e-6), trips=(None,) * 3,
                 level=1.0, rising=True, omit=None, inputs=(0.25e-6, 1e-6, 1.75e-6), spike=0.0):
    """Three conversions; omit names one input of one channel to leave out.

    Each cell current is `inputs` through the integration and three times
    that outside it."""
    lines = [f"VSTART start 0 {VDDD}", clock()]
    for k, (frac, code, current, trip, cell) in enumerate(zip(fracs, codes, currents, trips, inputs), start=1):
        rise, drop, vout = conversion(CONV_EDGE, frac, trip, level, rising, spike)
        sources = {
            "reset": step(f"RST{k}", f"rst{k}", RST_FALL, rising=False),
            "ref": pulse(f"REF{k}", f"ref{k}", rise, drop),
            "done": step(f"DONE{k}", f"done{k}", CONV_DONE, rising=True),
        }
        lines += [text for name, text in sources.items() if omit != (k, name)]
        we = [] if omit == (k, "we") else [
            f"IWE 0 cell PWL(0 {3 * cell} {RST_FALL - 2e-9:.12g} {3 * cell} {RST_FALL - 1e-9:.12g} {cell} "
            f"{rise + 1e-9:.12g} {cell} {rise + 2e-9:.12g} {3 * cell})",
            "VAWE cell 0 0",
        ]
        lines += [
            f".subckt dut{k}",
            f"VOUT vout 0 {vout}",
            f".ends dut{k}",
            f".subckt channel{k}",
            f"XDUT dut{k}",
            *we,
            f".ends channel{k}",
            f"X{k} channel{k}",
            bits(f"d{k}_", code),
            f"VOVR{k} ovr{k} 0 0",
            f"VCMP{k} cmp{k} 0 0",
            # 3x the current outside the averaging window
            f"VDDA{k} vdda{k} 0 {VDDD}",
            f"ILOAD{k} vdda{k} 0 PWL(0 {3 * current} 0.99u {3 * current} 1u {current} "
            f"13.7u {current} 13.71u {3 * current})",
        ]
    return "\n".join(lines)


def run_conv(ngspice, deck, circuit):
    return ngspice.run(circuit, deck("conv.sp").control())


def test_conv_known_answer(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [37, 130, 221]))
    assert not result.errors
    assert result["code_025"] == 37
    assert result["code_100"] == 130
    assert result["code_175"] == 221
    assert result["frac_025"] == pytest.approx(31.9, abs=2e-3)
    assert result["frac_100"] == pytest.approx(128.2, abs=2e-3)
    assert result["frac_175"] == pytest.approx(224.1, abs=2e-3)
    assert result["gain_error_pct"] == pytest.approx(100 * ((224.1 - 31.9) / 192 - 1), abs=2e-3)
    assert result["idd_ua"] == pytest.approx(80.0, rel=1e-3)
    assert result["overrange_flags"] == 0
    assert result["extrapolated_counts"] == 0


def test_conv_gain_error_sign(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([32.4, 128.0, 223.6], [32, 128, 224]))
    assert result["gain_error_pct"] == pytest.approx(100 * ((223.6 - 32.4) / 192 - 1), abs=2e-3)
    assert result["gain_error_pct"] < 0


def test_conv_offset_known_answer(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 128, 224]))
    assert not result.errors
    assert result["offset_counts"] == pytest.approx(31.9 - 0.25 * (224.1 - 31.9) / 1.5, abs=2e-3)


@pytest.mark.parametrize("intercept", [0.5, -0.7])
def test_conv_offset_takes_the_measured_currents(ngspice, deck, intercept):
    # Currents off the nominal 0.25 and 1.75 uA, on a line of 130 counts a
    # microampere: an intercept from the nominal currents would be 3 off.
    inputs = (0.3e-6, 1e-6, 1.6e-6)
    fracs = [intercept + 130 * current / 1e-6 for current in inputs]
    result = run_conv(ngspice, deck, conv_circuit(fracs, [39, 130, 208], inputs=inputs))
    assert not result.errors
    assert result["offset_counts"] == pytest.approx(intercept, abs=2e-3)


def test_conv_offset_without_cell_current_fails(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], omit=(3, "we")))
    assert result.errors
    assert not result.number("offset_counts")


def test_conv_counts_from_the_reset_level(ngspice, deck):
    # VOUT sits 1 mV above VCM through reset, as with an OTA offset: the
    # count runs to VOUT's return to that level.
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 129, 225], level=1.001))
    assert not result.errors
    assert result["frac_025"] == pytest.approx(31.9, abs=2e-3)
    assert result["frac_100"] == pytest.approx(128.2, abs=2e-3)
    assert result["frac_175"] == pytest.approx(224.1, abs=2e-3)


def test_conv_early_trip_is_extrapolated(ngspice, deck):
    # The comparator stops DEINT 3 periods before VOUT reaches its level;
    # REF_EN's charge then lifts VOUT past the level at once.
    trips = (None, 126, None)
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.6, 224.1], [32, 128, 224], trips=trips))
    assert not result.errors
    assert result["frac_100"] == pytest.approx(128.6, abs=2e-3)
    assert result["frac_025"] == pytest.approx(31.9, abs=2e-3)
    assert result["extrapolated_counts"] == 1


def test_conv_ignores_the_spike_of_ref_en(ngspice, deck):
    # At 1.2 counts VOUT sits 2.1 mV below its level as REF_EN rises, and
    # REF_EN's switch charge lifts it 5 mV for a moment.
    result = run_conv(ngspice, deck, conv_circuit([1.2, 128.2, 224.1], [1, 128, 224], spike=5e-3))
    assert not result.errors
    assert result["frac_025"] == pytest.approx(1.2, abs=2e-3)
    assert result["frac_100"] == pytest.approx(128.2, abs=2e-3)
    assert result["extrapolated_counts"] == 0


def test_conv_late_trip_keeps_the_crossing(ngspice, deck):
    # The comparator trips 20 periods late; the count is still the crossing.
    trips = (52, None, None)
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [52, 128, 224], trips=trips))
    assert result["frac_025"] == pytest.approx(31.9, abs=2e-3)
    assert result["extrapolated_counts"] == 0


def test_conv_supply_current_is_the_window_mean(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 128, 224],
                                                  currents=(60e-6, 90e-6, 120e-6)))
    assert result["idd_ua"] == pytest.approx(90.0, rel=1e-3)


@pytest.mark.parametrize("omit", [(3, "reset"), (2, "ref"), (1, "done")])
def test_conv_missing_input_fails(ngspice, deck, omit):
    figure = {1: "code_025", 2: "frac_100", 3: "frac_175"}[omit[0]]
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], omit=omit))
    assert result.errors
    assert not result.number(figure)


def test_conv_without_done_prints_no_code(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], omit=(2, "done")))
    assert not result.number("code_100")
    assert result["code_025"] == 32
    assert result["code_175"] == 224


def test_conv_falling_crossing_is_no_result(ngspice, deck):
    result = run_conv(ngspice, deck, conv_circuit([31.9, 128.2, 224.1], [32, 128, 224], rising=False))
    assert result.errors
    assert not result.number("frac_025")


# ----------------------------------------------------------------------------
# testmode
# ----------------------------------------------------------------------------

def mode_circuit(frac, count, ratio, trip=None, level=1.0, i_iref=1e-6, i_itest=1e-6,
                 omit=None):
    """One test-mode conversion over a made-up mirror of the given ratio.

    The mirror's input pin sinks IREF at 0.43 V and its output draws ratio x
    IREF through the two level-1 steering switches, 10 % through the one to
    SUM. ITEST is sunk at 1.0 V, and 3 uA of other load on VCM must not
    enter the ratio. Both bench currents move after the operating point,
    which the DC ratio must ignore."""
    rise, drop, vout = conversion(MODE_EDGE, frac, trip, level)
    inputs = {
        "reset": step("RST", "rst_int", RST_FALL, rising=False),
        "ref": pulse("REF", "ref_en", rise, drop),
        "done": step("DONE", "done", MODE_DONE, rising=True),
    }
    lines = [
        f"VSTART start 0 {VDDD}",
        clock(),
        "VDDA vdda 0 1.8",
        f"IIREF vdda iref_src PWL(0 {i_iref} 1u {i_iref} 1.1u {1.2 * i_iref})",
        "RIREF vdda iref_src 2G",
        "VAIREF iref_src iref 0",
        f"IITEST vdda itest_src PWL(0 {i_itest} 1u {i_itest} 1.1u {0.8 * i_itest})",
        "RITEST vdda itest_src 2G",
        "VAITEST itest_src itest 0",
        "VVCM vcm_src 0 1.0",
        "RVCM vcm_src vcm 100",
        # a device's own current matches KCL only to the tolerance
        ".option reltol=1e-7",
        ".model nlevel1 nmos level=1 vto=0.4 kp=200u",
        ".subckt sky130_fd_pr__nfet_01v8_lvt d g s b",
        "Msky130_fd_pr__nfet_01v8_lvt d g s b nlevel1 w=10u l=1u",
        ".ends",
        ".subckt fakeswitches iref2 sum vcm",
        "XSR1 sum on iref2_sum 0 sky130_fd_pr__nfet_01v8_lvt",
        "XSR2 vcm on iref2_vcm 0 sky130_fd_pr__nfet_01v8_lvt",
        "VON on 0 1.8",
        "FSUM iref2_sum 0 VIN2 0.1",
        "FVCM iref2_vcm 0 VIN2 0.9",
        "VIN2 iref2 0 0",
        ".ends fakeswitches",
        ".subckt fakemacro iref itest vcm",
        f"VOUT vout 0 {vout}",
        "VIN iref 0 0.43",
        f"FMIRROR 0 iref2 VIN {ratio}",
        "VSUM sum 0 1.0",
        "XSW iref2 sum vcm fakeswitches",
        "VIT itest 0 1.0",
        "IOTHER vcm 0 3u",
        ".ends fakemacro",
        "XDUT iref itest vcm fakemacro",
        bits("d_", count),
        "VOVR ovr 0 0",
        *[text for name, text in inputs.items() if name != omit],
    ]
    return "\n".join(lines)


def run_mode(ngspice, deck, circuit):
    return ngspice.run(circuit, deck("testmode.inc").control())


def test_testmode_known_answer(ngspice, deck):
    result = run_mode(ngspice, deck, mode_circuit(255.6, 255, 2.002))
    assert not result.errors
    i_iref = 1e-6 + 1.37 / 2e9
    i_itest = 1e-6 + 0.8 / 2e9
    assert result["ratio_dc"] == pytest.approx(2.002, rel=1e-5)
    assert result["count"] == 255
    assert result["count_frac"] == pytest.approx(255.6, abs=2e-3)
    assert result["ratio_error_pct"] == pytest.approx(100 * (512 / 255 / 2.002 - 1), abs=5e-4)
    assert result["ratio_frac_error_pct"] == pytest.approx(100 * (512 / 255.6 / 2.002 - 1), abs=2e-3)
    assert result["itest_iref_pct"] == pytest.approx(100 * (i_itest / i_iref - 1), abs=1e-5)
    assert result["overrange"] == 0
    assert result["extrapolated_counts"] == 0


def test_testmode_itest_one_percent_high(ngspice, deck):
    nominal = run_mode(ngspice, deck, mode_circuit(255.6, 255, 2.0))
    high = run_mode(ngspice, deck, mode_circuit(255.6, 255, 2.0, i_itest=1.01e-6))
    moved = (1 + high["itest_iref_pct"] / 100) / (1 + nominal["itest_iref_pct"] / 100)
    assert moved == pytest.approx(1.01, abs=1e-5)
    assert high["ratio_dc"] == pytest.approx(2.0, rel=1e-6)


def test_testmode_iref_one_percent_high(ngspice, deck):
    nominal = run_mode(ngspice, deck, mode_circuit(255.6, 255, 2.0))
    high = run_mode(ngspice, deck, mode_circuit(255.6, 255, 2.0, i_iref=1.01e-6))
    moved = (1 + high["itest_iref_pct"] / 100) / (1 + nominal["itest_iref_pct"] / 100)
    assert moved == pytest.approx(1 / 1.01, abs=1e-5)
    assert high["ratio_dc"] == pytest.approx(2.0, rel=1e-6)


def test_testmode_sign_of_error(ngspice, deck):
    low = run_mode(ngspice, deck, mode_circuit(257.0, 257, 2.0))
    assert low["ratio_error_pct"] < 0
    high = run_mode(ngspice, deck, mode_circuit(255.0, 255, 2.0))
    assert high["ratio_error_pct"] > 0


def test_testmode_counts_from_the_reset_level(ngspice, deck):
    result = run_mode(ngspice, deck, mode_circuit(255.6, 256, 2.0, level=0.999))
    assert not result.errors
    assert result["count_frac"] == pytest.approx(255.6, abs=2e-3)


def test_testmode_early_trip_is_extrapolated(ngspice, deck):
    result = run_mode(ngspice, deck, mode_circuit(255.6, 253, 2.0, trip=253))
    assert not result.errors
    assert result["count_frac"] == pytest.approx(255.6, abs=2e-3)
    assert result["extrapolated_counts"] == 1


@pytest.mark.parametrize("omit, figure", [
    ("done", "count"), ("done", "ratio_error_pct"),
    ("reset", "count_frac"), ("ref", "ratio_frac_error_pct"),
])
def test_testmode_missing_input_fails(ngspice, deck, omit, figure):
    result = run_mode(ngspice, deck, mode_circuit(255.6, 255, 2.0, omit=omit))
    assert result.errors
    assert not result.number(figure)
