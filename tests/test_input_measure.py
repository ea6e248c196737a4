# ============================================================================
# test_input_measure.py   rgc_op, rgc_ac, rgc_noise and startup measurements
# ============================================================================
# Each deck's whole control block runs on a made-up input stage, so the
# alterparam loops and the worst-case picking are tested too. A value that
# the loop varies is given per run as a four-way choice on icell and ccell.

import math

import pytest

K_BOLTZMANN = 1.380649e-23
T_ROOM = 300.15


def choose(values, currents=("2u", "0.25u"), cells=("100n", "100u")):
    """A .param expression that gives values[(current, cell)] per run."""
    (a, b), (c, d) = ((values[(i, cells[0])], values[(i, cells[1])]) for i in currents)
    return (f"{{(icell > 1u) ? ((ccell < 1u) ? {a} : {b}) : "
            f"((ccell < 1u) ? {c} : {d})}}")


# ----------------------------------------------------------------------------
# rgc_op
# ----------------------------------------------------------------------------

def rgc_op_circuit(pin, sense, gate, rout, supply, omit_gate=False, source=1.0):
    """Each argument maps "0.25u" and "2u" to the value in that run.

    WE sits pin above VWE and SENSE sense above at SUM = 1.0 V, both moving
    10 mV a volt of SUM; the cell current reaches ICELL, where rout to
    ground takes a share, and the stage draws supply from VDDA. The cell
    source gives source x icell."""
    def pick(values):
        return f"{{(icell > 1u) ? {values['2u']} : {values['0.25u']}}}"
    inner = [
        "EWE we pinx vwe 0 1",
        "VPIN pinx pinb 0",
        f"BPIN pinb 0 V = {pick(pin)} + 0.01 * (v(sum) - 1.0)",
        "FCELL 0 icell VPIN 1",
        f"ROUT icell 0 {pick(rout)}",
        "ESENSE sense sensex vwe 0 1",
        f"BSENSE sensex 0 V = {pick(sense)} + 0.01 * (v(sum) - 1.0)",
        f"ISUPPLY vdda 0 {pick(supply)}",
    ]
    if not omit_gate:
        inner.append(f"VGATE gate 0 {pick(gate)}")
    return "\n".join([
        ".param icell=2u",
        "VDDA vdda 0 1.8",
        "VMEAS vdda vdda_dut 0",
        f"ICELLSRC 0 we {{{source} * icell}}",
        "VVWE vwe 0 1.3",
        "VPRE we_pre 0 0",
        "VBN vbn 0 0.7",
        "VSUM sum 0 1.0",
        "RSW icell sum 10k",
        ".subckt fakergc we vwe icell we_pre vbn vdda vss sum",
        *inner,
        ".ends fakergc",
        "XDUT we vwe icell we_pre vbn vdda_dut 0 sum fakergc",
    ])


def icell_voltage(current, rout):
    return (current + 1.0 / 10e3) / (1 / 10e3 + 1 / rout)


@pytest.mark.parametrize("worst", ["0.25u", "2u"])
def test_rgc_op_worst_of_both_currents(ngspice, deck, worst):
    other = "2u" if worst == "0.25u" else "0.25u"
    pin = {worst: -0.4e-3, other: 0.1e-3}
    sense = {worst: 0.07e-3, other: -0.02e-3}
    gate = {worst: 1.62, other: 0.9}
    rout = {worst: 2e9, other: 8e9}
    supply = {worst: 30e-6, other: 20e-6}
    result = ngspice.run(rgc_op_circuit(pin, sense, gate, rout, supply), deck("rgc_op.sp").control())
    assert not result.errors
    assert result["we_error_mv"] == pytest.approx(0.4, rel=1e-4)
    assert result["sense_error_mv"] == pytest.approx(0.07, rel=1e-4)
    assert result["booster_rail_margin_v"] == pytest.approx(0.18, rel=1e-4)
    assert result["rout_gohm"] == pytest.approx(2.0, rel=1e-3)
    assert result["idd_ua"] == pytest.approx(30.0, rel=1e-4)
    current = {"0.25u": 0.25e-6, "2u": 2e-6}[worst]
    assert result["icell_error_pa"] == pytest.approx(1e12 * icell_voltage(current, 2e9) / 2e9, rel=1e-3)


def test_rgc_op_loss_from_the_cell_source(ngspice, deck):
    # a cell source 1 % above the loop's value still loses only what rout takes
    values = dict(pin={"0.25u": 0, "2u": 0}, sense={"0.25u": 0, "2u": 0},
                  gate={"0.25u": 0.9, "2u": 0.9}, rout={"0.25u": 5e9, "2u": 5e9},
                  supply={"0.25u": 20e-6, "2u": 20e-6})
    result = ngspice.run(rgc_op_circuit(**values, source=1.01), deck("rgc_op.sp").control())
    assert result["icell_error_pa"] == pytest.approx(1e12 * icell_voltage(2.02e-6, 5e9) / 5e9, rel=1e-3)


def test_rgc_op_rail_margin_from_the_low_rail(ngspice, deck):
    values = dict(pin={"0.25u": 0, "2u": 0}, sense={"0.25u": 0, "2u": 0},
                  gate={"0.25u": 0.35, "2u": 1.2}, rout={"0.25u": 5e9, "2u": 5e9},
                  supply={"0.25u": 20e-6, "2u": 20e-6})
    result = ngspice.run(rgc_op_circuit(**values), deck("rgc_op.sp").control())
    assert result["booster_rail_margin_v"] == pytest.approx(0.35, rel=1e-4)


def test_rgc_op_missing_node_fails(ngspice, deck):
    values = dict(pin={"0.25u": 0, "2u": 0}, sense={"0.25u": 0, "2u": 0},
                  gate={"0.25u": 0.9, "2u": 0.9}, rout={"0.25u": 5e9, "2u": 5e9},
                  supply={"0.25u": 20e-6, "2u": 20e-6})
    result = ngspice.run(rgc_op_circuit(**values, omit_gate=True), deck("rgc_op.sp").control())
    assert result.errors
    for figure in ("we_error_mv", "booster_rail_margin_v", "icell_error_pa"):
        assert not result.number(figure)


# ----------------------------------------------------------------------------
# rgc_ac
# ----------------------------------------------------------------------------
# SENSE follows VWE through a closed loop of known gain
#   T = A0 / ((1 + j f / F1) (1 + j f / f2))
# so the deck's H / (1 - H) must give back T's crossing and phase margin.

A0 = 1000.0
F1 = 1e3
RUNS = [("2u", "100n", "phase_margin_deg"), ("0.25u", "100n", "phase_margin_025_deg"),
        ("2u", "100u", "phase_margin_100u_deg"), ("0.25u", "100u", "phase_margin_025_100u_deg")]


def loop_gain(f, gain, f2):
    return gain / ((1 + 1j * f / F1) * (1 + 1j * f / f2))


def crossing(gain, f2):
    low, high = F1, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop_gain(middle, gain, f2)) > 1 else (low, middle)
    return low


def margin(gain, f2):
    return 180 + math.degrees(math.atan2(loop_gain(crossing(gain, f2), gain, f2).imag,
                                         loop_gain(crossing(gain, f2), gain, f2).real))


def rgc_ac_circuit(second_poles, gain=A0):
    """second_poles maps (current, cell) to the run's second pole in Hz."""
    resistance = 1e3
    capacitance = {key: 1 / (2 * math.pi * resistance * f) for key, f in second_poles.items()}
    return "\n".join([
        ".param icell=2u ccell=100n",
        "VVWE vwe 0 DC 1.3 AC 1",
        ".subckt fakeloop vwe",
        "EERROR error 0 vwe sense 1",
        f"EGAIN n1 0 error 0 {gain}",
        "R1 n1 n2 1k",
        f"C1 n2 0 {1 / (2 * math.pi * 1e3 * F1)}",
        "EBUFFER n3 0 n2 0 1",
        "R2 n3 n4 1k",
        f"C2 n4 0 {choose(capacitance)}",
        "ESENSE sense 0 n4 0 1",
        ".ends fakeloop",
        "XDUT vwe fakeloop",
    ])


@pytest.mark.parametrize("order", [1, -1])
def test_rgc_ac_margin_of_each_run(ngspice, deck, order):
    poles = [3e6, 1.5e6, 0.8e6, 5e6][::order]
    second_poles = {(current, cell): f for (current, cell, _), f in zip(RUNS, poles)}
    result = ngspice.run(rgc_ac_circuit(second_poles), deck("rgc_ac.sp").control())
    assert not result.errors
    for (current, cell, name), f2 in zip(RUNS, poles):
        assert result[name] == pytest.approx(margin(A0, f2), abs=0.3), name
    assert result["ugf_khz"] == pytest.approx(crossing(A0, poles[0]) / 1e3, rel=5e-3)


def test_rgc_ac_no_crossing_reads_zero(ngspice, deck):
    second_poles = {(current, cell): 1e6 for current, cell, _ in RUNS}
    result = ngspice.run(rgc_ac_circuit(second_poles, gain=0.5), deck("rgc_ac.sp").control())
    for _, _, name in RUNS:
        assert result[name] == 0


def test_rgc_ac_missing_node_fails(ngspice, deck):
    circuit = rgc_ac_circuit({(c, k): 1e6 for c, k, _ in RUNS}).replace("ESENSE sense", "ESENSE other")
    result = ngspice.run(circuit, deck("rgc_ac.sp").control())
    assert result.errors
    assert not (result.number("phase_margin_deg") and result["phase_margin_deg"] > 0)


# ----------------------------------------------------------------------------
# rgc_noise
# ----------------------------------------------------------------------------
# A resistor's white noise, scaled per run, stands for ICELL's noise. Over
# the 6.4 us window the weighted integral of a white density S is S^2 / 2T.

WINDOW = 6.4e-6
LSB = 7.8125e-9
RESISTOR = 1e3


def noise_lsb(gain):
    density = gain * math.sqrt(4 * K_BOLTZMANN * T_ROOM * RESISTOR)
    return density * math.sqrt(1 / (2 * WINDOW)) / LSB


def rgc_noise_circuit(gains, with_source=True):
    lines = [
        ".param icell=2u ccell=100n",
        ".param window=6.4u lsb=7.8125n",
        ".csparam window={window}",
        ".csparam lsb={lsb}",
        f"RNOISE n 0 {RESISTOR}",
        f"EOUT inoise 0 n 0 {choose(gains)}",
        "RWE we 0 1k",
    ]
    if with_source:
        lines.append("ICELLSRC 0 we DC {icell} AC 1")
    return "\n".join(lines)


@pytest.mark.parametrize("gains, worst_100n, worst_100u", [
    ({("2u", "100n"): 3.6e-3, ("0.25u", "100n"): 2.0e-3,
      ("2u", "100u"): 1.2e-3, ("0.25u", "100u"): 4.8e-3}, 3.6e-3, 4.8e-3),
    ({("2u", "100n"): 1.6e-3, ("0.25u", "100n"): 4.4e-3,
      ("2u", "100u"): 2.8e-3, ("0.25u", "100u"): 0.8e-3}, 4.4e-3, 2.8e-3),
])
def test_rgc_noise_white_density(ngspice, deck, gains, worst_100n, worst_100u):
    result = ngspice.run(rgc_noise_circuit(gains), deck("rgc_noise.sp").control())
    assert not result.errors
    assert result["icell_noise_lsb_100n"] == pytest.approx(noise_lsb(worst_100n), rel=0.01)
    assert result["icell_noise_lsb_100u"] == pytest.approx(noise_lsb(worst_100u), rel=0.01)


def test_rgc_noise_missing_source_fails(ngspice, deck):
    gains = {(c, k): 3e-3 for c in ("2u", "0.25u") for k in ("100n", "100u")}
    result = ngspice.run(rgc_noise_circuit(gains, with_source=False), deck("rgc_noise.sp").control())
    assert result.errors
    assert not result.number("icell_noise_lsb_100n")
    assert not result.number("icell_noise_lsb_100u")


# ----------------------------------------------------------------------------
# startup
# ----------------------------------------------------------------------------
# WE and SENSE sit off VWE by one error while RST_N is low, a second at
# release and a third from 5 us after it, so only the readings at release
# and 10 us later enter.

STARTUP_RUNS = [("0", "100n"), ("0.25u", "100n"), ("0", "100u"), ("0.25u", "100u")]


def startup_choose(values):
    a, b, c, d = (values[key] for key in STARTUP_RUNS)
    return (f"{{(icell > 0.1u) ? ((ccell < 1u) ? {b} : {d}) : "
            f"((ccell < 1u) ? {a} : {c})}}")


def error_wave(held, release, later):
    return (f"PWL(0 {startup_choose(held)} {{tlow - 1u}} {startup_choose(held)} "
            f"{{tlow}} {startup_choose(release)} {{tlow + 4u}} {startup_choose(release)} "
            f"{{tlow + 6u}} {startup_choose(later)} {{tlow + 20u}} {startup_choose(later)})")


def startup_circuit(deck, pin, sense, with_sense=True):
    """pin and sense map a run to its (release, later) errors in volts."""
    held = {key: 0.05 for key in STARTUP_RUNS}
    lines = [
        *[line for line in deck("startup.sp").params()],
        "VVWE vwe 0 1.3",
        "ICELLSRC 0 we {icell}",
        f"VPIN we vwe {error_wave(held, *[{k: v[i] for k, v in pin.items()} for i in (0, 1)])}",
        ".subckt fakesense vwe",
    ]
    if with_sense:
        lines.append(f"VSENSE sense vwe {error_wave(held, *[{k: v[i] for k, v in sense.items()} for i in (0, 1)])}")
    lines += [".ends fakesense", "XDUT vwe fakesense", "VWEPRE we_pre 0 0", ".ic v(we)=0"]
    return "\n".join(lines)


@pytest.mark.parametrize("errors", [
    [(0.7e-3, 0.1e-3), (0.2e-3, -0.3e-3), (0.4e-3, 0.1e-3), (-0.1e-3, 0.9e-3)],
    [(0.2e-3, -0.1e-3), (-0.05e-3, 0.6e-3), (-0.9e-3, 0.3e-3), (0.1e-3, -0.4e-3)],
])
def test_startup_worst_of_each_cell(ngspice, deck, errors):
    pin = dict(zip(STARTUP_RUNS, errors))
    sense = dict(zip(STARTUP_RUNS, [(b / 4, a / 4) for a, b in errors]))
    result = ngspice.run(startup_circuit(deck, pin, sense), deck("startup.sp").control())
    assert not result.errors
    worst = [1e3 * max(abs(a), abs(b)) for a, b in errors]
    assert result["we_error_mv_100n"] == pytest.approx(max(worst[:2]), rel=1e-4)
    assert result["we_error_mv_100u"] == pytest.approx(max(worst[2:]), rel=1e-4)
    assert result["sense_error_mv"] == pytest.approx(max(worst) / 4, rel=1e-4)


def test_startup_missing_node_fails(ngspice, deck):
    pin = {key: (0.1e-3, 0.1e-3) for key in STARTUP_RUNS}
    result = ngspice.run(startup_circuit(deck, pin, pin, with_sense=False), deck("startup.sp").control())
    assert not result.number("sense_error_mv")
    assert not result.number("we_error_mv_100n")
