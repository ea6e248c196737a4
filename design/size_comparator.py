#!/usr/bin/env python3
# ============================================================================
# size_comparator.py   comparator preamplifier and latch sizes
# ============================================================================
"""Prints the preamplifier sizes of spice/comparator.spice with the figures behind them."""

import math

import gmid

CORNERS = [("tt", 27, 1.8), ("ss", -40, 1.62), ("ff", 125, 1.98)]
VCM = 1.0
UA_PER_UM = 10e-6 / 6
TAIL_WIDTH = 8.0
PAIR_WIDTH, PAIR_LENGTH = 8.0, 0.5
DIODE_WIDTH, CROSS_WIDTH, LOAD_LENGTH = 3.0, 1.8, 0.5
OVERDRIVE = 0.2e-3


def gm_id_at(table, length, vds, current_per_width):
    """gm/ID of a device carrying the given ID/W, by bisection on the table."""
    low, high = 2.0, 28.0
    for _ in range(40):
        middle = (low + high) / 2
        try:
            density = gmid.lookup(table, length, vds, middle)["id_per_w"]
        except ValueError:
            high = middle
            continue
        if density > current_per_width:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    tail = TAIL_WIDTH * UA_PER_UM
    side = tail / 2
    ratio = CROSS_WIDTH / DIODE_WIDTH
    diode = side / (1 + ratio)
    cross = side - diode
    print(f"tail           nfet_01v8 W={TAIL_WIDTH} L=2 from VBN: {tail * 1e6:.1f} uA")
    print(f"input pair     nfet_01v8_lvt W={PAIR_WIDTH} L={PAIR_LENGTH}, {side * 1e6:.2f} uA a side")
    print(f"loads          pfet_01v8_lvt diode W={DIODE_WIDTH}, cross W={CROSS_WIDTH}, L={LOAD_LENGTH}"
          f": {diode * 1e6:.2f} and {cross * 1e6:.2f} uA")

    # ------------------------------------------------------------------------
    # Preamplifier at each corner
    # ------------------------------------------------------------------------
    gains = []
    for corner, temp, vdd in CORNERS:
        pair = gmid.load("nfet_01v8_lvt", corner, temp)
        load = gmid.load("pfet_01v8_lvt", corner, temp)
        pair_gm_id = gm_id_at(pair, PAIR_LENGTH, 0.6, side / PAIR_WIDTH)
        load_gm_id = gm_id_at(load, LOAD_LENGTH, 0.6, diode / DIODE_WIDTH)
        vgs = gmid.lookup(pair, PAIR_LENGTH, 0.6, pair_gm_id)["vgs"]
        vsg = gmid.lookup(load, LOAD_LENGTH, 0.6, load_gm_id)["vgs"]
        gain = pair_gm_id * side / (load_gm_id * (diode - cross))
        gains.append(gain)
        print(f"  {corner}  pair gm/ID {pair_gm_id:4.1f}, VGS {vgs:.2f} V, tail node {VCM - vgs:.2f} V;"
              f" load gm/ID {load_gm_id:4.1f}, output {vdd - vsg:.2f} V;"
              f" gain {gain:4.1f}, {OVERDRIVE * gain * 1e3:.1f} mV into the latch")

    # ------------------------------------------------------------------------
    # Latch
    # ------------------------------------------------------------------------
    # regeneration from the preamplified input to half supply
    print("latch          StrongARM, input pair nfet_01v8_lvt W=1 L=0.35, clocked tail W=2")
    start = OVERDRIVE * min(gains)
    print(f"  regeneration from {start * 1e3:.1f} mV to 0.9 V takes"
          f" {math.log(0.9 / start):.1f} time constants")


if __name__ == "__main__":
    main()
