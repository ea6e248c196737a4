#!/usr/bin/env python3
# ============================================================================
# size_ota.py   sizes of the integrator OTA from gm/ID tables
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNERS = (("tt", 27), ("ss", -40), ("ff", 125))

# ----------------------------------------------------------------------------
# Currents and loads
# ----------------------------------------------------------------------------
VBN_UA_PER_UM = 10.0 / 6.0        # nfet_01v8 at L = 2 on VBN
TAIL_W        = 5.0
SINK_W        = 18.0
TAIL          = TAIL_W * VBN_UA_PER_UM * 1e-6
SINK          = SINK_W * VBN_UA_PER_UM * 1e-6

C_INT         = 28e-12
C_SUM         = 0.1e-12 + 30e-15 + 20e-15      # switch junctions, wire, OTA gate
C_VOUT        = 250e-15 + 50e-15 + 100e-15     # bottom plate, wire, comparator
C_C           = 0.43e-12
SHEET_OHM     = 320.0

# ----------------------------------------------------------------------------
# Chosen devices: name, table, W, L, current, VDS
# ----------------------------------------------------------------------------
DEVICES = (
    ("XM1/XM2", "nfet_01v8",     8.0, 1.0, TAIL / 2, 0.6),
    ("XM3/XM4", "pfet_01v8_lvt", 6.0, 2.0, TAIL / 2, 0.6),
    ("XM5",     "pfet_01v8_lvt", 30.0, 1.0, SINK,    0.9),
    ("XM6",     "nfet_01v8",     SINK_W, 2.0, SINK,  0.9),
    ("XM7",     "nfet_01v8",     TAIL_W, 2.0, TAIL,  0.3),
)


def gm_id_at(table, length, vds, density):
    """gm/ID at which the table gives this ID/W, by bisection."""
    low, high = 3.0, 30.0
    for _ in range(60):
        middle = (low + high) / 2
        try:
            point = gmid.lookup(table, length, vds, middle)
        except ValueError:
            high = middle
            continue
        if point["id_per_w"] > density:
            low = middle
        else:
            high = middle
    return low, gmid.lookup(table, length, vds, low)


def main():
    beta = C_INT / (C_INT + C_SUM)
    load = C_VOUT + C_SUM * beta
    print(f"tail {TAIL * 1e6:.2f} uA, sink {SINK * 1e6:.2f} uA, "
          f"total {(TAIL + SINK) * 1e6:.1f} uA of 40")
    print(f"feedback factor {beta:.4f}, output load {load * 1e15:.0f} fF")

    for corner, temp in CORNERS:
        print(f"\n{corner} {temp} C")
        print(f"{'device':10} {'W':>5} {'L':>4} {'I uA':>6} {'gm/ID':>6} "
              f"{'VGS':>6} {'gm/gds':>7} {'fT MHz':>8}")
        gm = {}
        gain = {}
        for name, device, width, length, current, vds in DEVICES:
            path = gmid.OUT / f"{device}_{corner}_{temp}.npz"
            if not path.exists():
                print(f"{name:10} table {path.name} is missing")
                continue
            table = gmid.load(device, corner, temp)
            ratio, point = gm_id_at(table, length, vds, current / width)
            gm[name] = ratio * current
            gain[name] = point["intrinsic_gain"]
            print(f"{name:10} {width:5.1f} {length:4.1f} {current * 1e6:6.2f} {ratio:6.1f} "
                  f"{point['vgs']:6.3f} {point['intrinsic_gain']:7.0f} {point['ft'] / 1e6:8.0f}")
        if len(gm) < len(DEVICES):
            continue

        # gains and poles
        first = gm["XM1/XM2"] / (gm["XM1/XM2"] / gain["XM1/XM2"]
                                  + gm["XM3/XM4"] / gain["XM3/XM4"])
        second = gm["XM5"] / (gm["XM5"] / gain["XM5"] + gm["XM6"] / gain["XM6"])
        gbw = beta * gm["XM1/XM2"] / (2 * math.pi * C_C)
        pole = gm["XM5"] / (2 * math.pi * load)
        print(f"gain {20 * math.log10(first * second):.1f} dB "
              f"({20 * math.log10(first):.1f} + {20 * math.log10(second):.1f})")
        print(f"loop GBW {gbw / 1e6:.1f} MHz, output pole {pole / 1e6:.0f} MHz, "
              f"1/gm of XM5 {1e-3 / gm['XM5']:.1f} kOhm")

    # nulling resistor
    squares = 14 / 0.35
    print(f"\nRz: res_high_po 0.35 x 14 um, {squares:.0f} squares, "
          f"{squares * SHEET_OHM / 1e3:.1f} kOhm")


if __name__ == "__main__":
    main()
