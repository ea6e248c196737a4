# ============================================================================
# test_runs_measure.py   zero, range, orders and overrange measurements
# ============================================================================
# Made-up pins of whole conversions, timed as the sequencer and the kit
# flops time them: every enable moves TCQ after CLK's half swing, DONE and
# DOUT change together on a CLK edge.

import pytest

from test_bench_measure import JUMP, PERIOD, SLOPE, TCQ, VDDD, bits, clock, edge

CYCLE = 520                            # periods from one conversion to the next
RESET_EDGE = 38                        # edge that opens RST_INT after the long reset
DEINT_EDGE = 294                       # edge that starts DEINT
END_EDGE = 552                         # edge that ends DEINT
DONE_EDGE = 553
RISE = 0.5e-9


def levels(name, node, steps, initial=0.0):
    """A source that starts at initial and moves to each (time, value) in turn."""
    points = [(0, initial)]
    for time, value in steps:
        points += [(time - RISE / 2, points[-1][1]), (time + RISE / 2, value)]
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"


def word(name, prefix, steps):
    """DOUT bits that take each (time, code) in turn, from code 0."""
    return "\n".join(levels(f"{name}{k}", f"{prefix}{k}", [(t, VDDD * (code >> k & 1)) for t, code in steps])
                     for k in range(9))


class Conversion:
    """Pin times of one conversion and its VOUT, counted from the edge that opens RST_INT.

    VOUT drifts through `level` 2 ns before RST_INT opens, integrates down,
    and from the edge that starts DEINT rises at SLOPE a period through
    `level` frac periods later. REF_EN drops `trip` edges after that edge (by
    default the second edge after the crossing), and VOUT jumps there. A
    spike lifts VOUT by that much for 0.4 ns as REF_EN rises."""

    def __init__(self, first, frac, trip=None, level=1.0, integrate=DEINT_EDGE - RESET_EDGE,
                 deint=END_EDGE - DEINT_EDGE, spike=0.0):
        self.open = edge(first) + TCQ
        self.start = first + integrate
        self.trip = int(frac) + 2 if trip is None else trip
        self.ref = edge(self.start) + TCQ
        self.drop = edge(self.start + self.trip) + TCQ
        self.close = edge(self.start + deint) + TCQ
        self.done = edge(self.start + deint + 1)
        t0 = edge(self.start)
        bottom = level - frac * SLOPE
        v_drop = level + SLOPE * ((self.drop - t0) / PERIOD - frac)
        t_spike = self.ref + 0.6e-9
        ramp = [(time, bottom + SLOPE * (time - t0) / PERIOD) for time in (t_spike - 0.2e-9, t_spike + 0.2e-9)]
        self.points = [(self.open - 12e-9, level - 0.01), (self.open + 8e-9, level + 0.01),
                       (t0, bottom), ramp[0], (t_spike, ramp[0][1] + spike), ramp[1],
                       (self.drop, v_drop), (self.drop + 1e-9, v_drop + JUMP)]


def vout(name, conversions):
    points = [point for conversion in conversions for point in conversion.points]
    return f"V{name} vout 0 PWL(" + " ".join(f"{t:.12g} {v:.9g}" for t, v in points) + ")"


def enables(suffix, conversions, omit=()):
    """RST_INT, REF_EN and DONE of a run of conversions; omit drops one pin."""
    pins = {
        "reset": levels(f"RST{suffix}", f"rst{suffix}",
                        [step for c in conversions for step in ((c.open, 0), (c.close, VDDD))], VDDD),
        "ref": levels(f"REF{suffix}", f"ref{suffix}",
                      [step for c in conversions for step in ((c.ref, VDDD), (c.drop, 0))]),
        "done": levels(f"DONE{suffix}", f"done{suffix}",
                       [step for c in conversions for step in ((c.done, VDDD), (c.done + PERIOD, 0))]),
    }
    return [text for name, text in pins.items() if name not in omit]


# ----------------------------------------------------------------------------
# zero
# ----------------------------------------------------------------------------

def zero_circuit(code, flag=0, omit=None):
    done = edge(DONE_EDGE)
    lines = [f"VSTART start 0 {VDDD}", clock(),
             word("D", "d_", [(done, code)]),
             levels("OVR", "ovr", [(done, VDDD * flag)]),
             levels("DONE", "done", [(done, VDDD), (done + PERIOD, 0)])]
    return "\n".join(line for line in "\n".join(lines).split("\n") if not (omit and line.startswith(f"V{omit} ")))


def run_zero(ngspice, deck, circuit):
    return ngspice.run(circuit, deck("zero.sp").control())


def test_zero_known_answer(ngspice, deck):
    result = run_zero(ngspice, deck, zero_circuit(0))
    assert not result.errors
    assert result["code"] == 0
    assert result["overrange"] == 0


@pytest.mark.parametrize("code", [1, 6, 128, 256])
def test_zero_reads_each_bit(ngspice, deck, code):
    result = run_zero(ngspice, deck, zero_circuit(code))
    assert not result.errors
    assert result["code"] == code


def test_zero_reads_the_flag(ngspice, deck):
    result = run_zero(ngspice, deck, zero_circuit(255, flag=1))
    assert result["code"] == 255
    assert result["overrange"] == 1


def test_zero_without_done_prints_nothing(ngspice, deck):
    result = run_zero(ngspice, deck, zero_circuit(0, omit="DONE"))
    assert result.errors
    assert not result.number("code")
    assert not result.number("overrange")


def test_zero_without_a_bit_fails(ngspice, deck):
    result = run_zero(ngspice, deck, zero_circuit(0, omit="D3"))
    assert result.errors


# ----------------------------------------------------------------------------
# range
# ----------------------------------------------------------------------------

def three_circuit(runs, omit=None):
    """Three converters, each with a list of (Conversion, code, flag)."""
    lines = [f"VSTART start 0 {VDDD}", clock()]
    for k, run in enumerate(runs, start=1):
        conversions = [conversion for conversion, _, _ in run]
        dropped = [name for channel, name in [omit or (0, "")] if channel == k]
        lines += enables(k, conversions, dropped)
        lines += [
            f".subckt dut{k}", vout("OUT", conversions), f".ends dut{k}",
            f".subckt channel{k}", f"XDUT dut{k}", f".ends channel{k}",
            f"X{k} channel{k}",
            word(f"D{k}_", f"d{k}_", [(c.done, code) for c, code, _ in run]),
            levels(f"OVR{k}", f"ovr{k}", [(c.done, VDDD * flag) for c, _, flag in run]),
        ]
    return "\n".join(lines)


def range_circuit(fracs=(1.02, 254.9, 262.4), codes=(1, 255, 255), flags=(0, 0, 1), omit=None):
    """1 LSB, 255 LSB and overrange; REF_EN's switch charge lifts VOUT past its level at 1 LSB."""
    trips = (None, None, END_EDGE - DEINT_EDGE)
    runs = [[(Conversion(RESET_EDGE, frac, trip, spike=5e-3), code, flag)]
            for frac, code, flag, trip in zip(fracs, codes, flags, trips)]
    return three_circuit(runs, omit)


def run_range(ngspice, deck, circuit):
    return ngspice.run(circuit, deck("range.sp").control())


def test_range_known_answer(ngspice, deck):
    result = run_range(ngspice, deck, range_circuit())
    assert not result.errors
    assert result["code_1lsb"] == 1
    assert result["code_255lsb"] == 255
    assert result["code_over"] == 255
    assert result["overrange_1lsb"] == 0
    assert result["overrange_255lsb"] == 0
    assert result["overrange_over"] == 1
    assert result["frac_1lsb"] == pytest.approx(1.02, abs=2e-3)
    assert result["frac_255lsb"] == pytest.approx(254.9, abs=2e-3)
    assert result["frac_over"] == pytest.approx(262.4, abs=2e-3)
    assert result["extrapolated_counts"] == 1


def test_range_keeps_the_converters_apart(ngspice, deck):
    result = run_range(ngspice, deck, range_circuit(fracs=(2.1, 200.3, 100.6), codes=(2, 200, 101),
                                                    flags=(1, 0, 0)))
    assert result["code_1lsb"] == 2
    assert result["code_255lsb"] == 200
    assert result["code_over"] == 101
    assert result["overrange_1lsb"] == 1
    assert result["overrange_over"] == 0
    assert result["frac_over"] == pytest.approx(100.6, abs=2e-3)


@pytest.mark.parametrize("omit, figure", [
    ((2, "done"), "code_255lsb"), ((3, "done"), "overrange_over"), ((1, "ref"), "frac_1lsb"),
    ((3, "reset"), "frac_over"),
])
def test_range_missing_input_fails(ngspice, deck, omit, figure):
    result = run_range(ngspice, deck, range_circuit(omit=omit))
    assert result.errors
    assert not result.number(figure)


# ----------------------------------------------------------------------------
# orders
# ----------------------------------------------------------------------------

def orders_circuit(fracs, codes=None, levels_second=(1.0, 1.0, 1.0), flags=((0, 0),) * 3, omit=None):
    """Two conversions a converter, the second after the 4-period reset."""
    codes = codes or [[round(frac) for frac in pair] for pair in fracs]
    runs = []
    for pair, code_pair, level, flag_pair in zip(fracs, codes, levels_second, flags):
        first = Conversion(RESET_EDGE, pair[0])
        second = Conversion(RESET_EDGE + CYCLE, pair[1], level=level)
        runs.append([(first, code_pair[0], flag_pair[0]), (second, code_pair[1], flag_pair[1])])
    return three_circuit(runs, omit)


def run_orders(ngspice, deck, circuit):
    return ngspice.run(circuit, deck("orders.sp").control())


def test_orders_known_answer(ngspice, deck):
    fracs = [(32.1, 32.3), (128.0, 127.9), (249.5, 249.1)]
    result = run_orders(ngspice, deck, orders_circuit(fracs, codes=[(32, 33), (128, 127), (250, 249)]))
    assert not result.errors
    for name, pair, code_pair in zip(("low", "mid", "high"), fracs, [(32, 33), (128, 127), (250, 249)]):
        assert result[f"code_{name}_1"] == code_pair[0]
        assert result[f"code_{name}_2"] == code_pair[1]
        assert result[f"frac_{name}_1"] == pytest.approx(pair[0], abs=2e-3)
        assert result[f"frac_{name}_2"] == pytest.approx(pair[1], abs=2e-3)
    assert result["shift_lsb"] == pytest.approx(-0.4, abs=3e-3)
    assert result["overrange_flags"] == 0
    assert result["extrapolated_counts"] == 0


@pytest.mark.parametrize("fracs, shift", [
    ([(32.1, 32.7), (128.0, 127.9), (249.5, 249.1)], 0.6),
    ([(32.1, 31.8), (128.0, 128.2), (249.5, 249.6)], -0.3),
    ([(32.1, 32.2), (128.0, 128.5), (249.5, 249.6)], 0.5),
])
def test_orders_picks_the_largest_shift(ngspice, deck, fracs, shift):
    result = run_orders(ngspice, deck, orders_circuit(fracs))
    assert not result.errors
    assert result["shift_lsb"] == pytest.approx(shift, abs=3e-3)


def test_orders_counts_from_each_reset_level(ngspice, deck):
    # The residue leaves the second reset level 2 mV higher.
    fracs = [(32.1, 32.3), (128.0, 127.9), (249.5, 249.1)]
    result = run_orders(ngspice, deck, orders_circuit(fracs, levels_second=(1.002, 1.0, 0.999)))
    assert not result.errors
    assert result["frac_low_2"] == pytest.approx(32.3, abs=2e-3)
    assert result["frac_high_2"] == pytest.approx(249.1, abs=2e-3)


def test_orders_counts_the_flags(ngspice, deck):
    fracs = [(32.1, 32.3), (128.0, 127.9), (249.5, 249.1)]
    result = run_orders(ngspice, deck, orders_circuit(fracs, flags=((0, 0), (0, 1), (0, 0))))
    assert result["overrange_flags"] == 1


@pytest.mark.parametrize("omit, figure", [
    ((2, "done"), "code_mid_2"), ((3, "ref"), "frac_high_2"), ((1, "reset"), "shift_lsb"),
])
def test_orders_missing_input_fails(ngspice, deck, omit, figure):
    fracs = [(32.1, 32.3), (128.0, 127.9), (249.5, 249.1)]
    result = run_orders(ngspice, deck, orders_circuit(fracs, omit=omit))
    assert result.errors
    assert not result.number(figure)


# ----------------------------------------------------------------------------
# overrange
# ----------------------------------------------------------------------------

def overrange_circuit(first_integrate=512, frac=127.9, words=(511, 128), flags=(1, 0), omit=()):
    """A test-mode conversion that never trips, a 32-period reset, then a normal one.

    VOUT sits near the low rail through the first conversion."""
    first = Conversion(RESET_EDGE, 600.0, trip=512, integrate=first_integrate, deint=512)
    first.points = [(first.open - 12e-9, 0.99), (first.open + 8e-9, 1.01), (first.open + 1e-6, 0.1),
                    (first.close, 0.1), (first.close + 20e-9, 0.99)]
    second = Conversion(first.start + 512 + 1 + 1 + 32, frac, spike=5e-3)
    conversions = [first, second]
    lines = [f"VSTART start 0 {VDDD}", clock(), ".subckt dut", vout("OUT", conversions), ".ends dut",
             ".subckt channel", "XDUT dut", ".ends channel", "X1 channel",
             word("D", "d_", [(c.done, code) for c, code in zip(conversions, words)]),
             levels("OVR", "ovr", [(c.done, VDDD * flag) for c, flag in zip(conversions, flags)])]
    pins = enables("", conversions)
    renamed = {"VRST": "rst_int", "VREF": "ref_en", "VDONE": "done"}
    for text in pins:
        name, node = text.split()[:2]
        if name not in omit:
            lines.append(text.replace(f"{name} {node} ", f"{name} {renamed[name]} ", 1))
    return "\n".join(lines)


def run_overrange(ngspice, deck, circuit):
    return ngspice.run(circuit, deck("overrange.sp").control())


def test_overrange_known_answer(ngspice, deck):
    result = run_overrange(ngspice, deck, overrange_circuit())
    assert not result.errors
    assert result["dout_8u"] == 511
    assert result["overrange_8u"] == 1
    assert result["integrate_8u"] == pytest.approx(512, abs=1e-3)
    assert result["reset_periods"] == pytest.approx(34, abs=1e-3)
    assert result["dout_1u"] == 128
    assert result["overrange_1u"] == 0
    assert result["integrate_1u"] == pytest.approx(256, abs=1e-3)
    assert result["frac_1u"] == pytest.approx(127.9, abs=2e-3)
    assert result["extrapolated_counts"] == 0


def test_overrange_keeps_the_conversions_apart(ngspice, deck):
    # A normal first conversion and a second that reads overrange
    result = run_overrange(ngspice, deck, overrange_circuit(first_integrate=256, words=(255, 194),
                                                            flags=(0, 1), frac=194.3))
    assert result["integrate_8u"] == pytest.approx(256, abs=1e-3)
    assert result["dout_8u"] == 255
    assert result["overrange_8u"] == 0
    assert result["dout_1u"] == 194
    assert result["overrange_1u"] == 1
    assert result["frac_1u"] == pytest.approx(194.3, abs=2e-3)


@pytest.mark.parametrize("omit, figure", [
    ("VDONE", "dout_1u"), ("VDONE", "overrange_8u"), ("VREF", "frac_1u"), ("VRST", "reset_periods"),
])
def test_overrange_missing_input_fails(ngspice, deck, omit, figure):
    result = run_overrange(ngspice, deck, overrange_circuit(omit=(omit,)))
    assert result.errors
    assert not result.number(figure)
