#!/usr/bin/env python3
# ============================================================================
# size_switches.py   steering and reset switch sizes
# ============================================================================
"""Prints the switch sizes of spice/switches.spice with the figures behind them."""

import numpy as np

import gmid

CORNERS = [("tt", 27), ("ss", -40), ("ff", 125)]
VCM = 1.0
C_INT = 28e-12
TAU_MAX = 25e-9
ICELL_MAX = 2e-6
DROP_MAX = 20e-3
LENGTH = 0.35
VDS = 0.1


# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

def on_resistance(table, vgs, width):
    """Large-signal R at VDS = 0.1 V, a little above the small-signal value."""
    li = int(np.argmin(abs(table["length"] - LENGTH)))
    vi = int(np.argmin(abs(table["vds"] - VDS)))
    current = np.interp(vgs, table["vgs"], table["id"][li, vi]) / table["width"]
    return VDS / (current * width)


def main():
    # wells at VCM: no body effect, VSG = VCM with the gate at 0 V
    tables = {corner: gmid.load("pfet_01v8_lvt", corner, temp) for corner, temp in CORNERS}

    # ------------------------------------------------------------------------
    # RST_INT
    # ------------------------------------------------------------------------
    width = 30.0
    print(f"RST_INT main   pfet_01v8_lvt W={width} L={LENGTH}")
    for corner, _ in CORNERS:
        r = on_resistance(tables[corner], VCM, width)
        print(f"  {corner}  R = {r:6.0f} Ohm   R x C_INT = {r * C_INT * 1e9:5.1f} ns"
              f"   (limit {TAU_MAX * 1e9:.0f} ns)")
    print(f"RST_INT dummy  pfet_01v8_lvt W={width / 2} L={LENGTH}, half the main switch")

    # ------------------------------------------------------------------------
    # Steering
    # ------------------------------------------------------------------------
    width = 4.0
    print(f"ICELL, ITEST   pfet_01v8_lvt W={width} L={LENGTH}")
    for corner, _ in CORNERS:
        r = on_resistance(tables[corner], VCM, width)
        print(f"  {corner}  R = {r:6.0f} Ohm   drop at 2 uA = {r * ICELL_MAX * 1e3:5.1f} mV"
              f"   (limit {DROP_MAX * 1e3:.0f} mV)")

    # IREF2 runs as a cascode: the node settles where the nfet carries 2 uA
    width = 2.0
    supply = {"tt": 1.8, "ss": 1.62, "ff": 1.98}
    print(f"IREF2          nfet_01v8_lvt W={width} L={LENGTH}")
    for corner, temp in CORNERS:
        table = gmid.load("nfet_01v8_lvt", corner, temp)
        li = int(np.argmin(abs(table["length"] - LENGTH)))
        vi = int(np.argmin(abs(table["vds"] - 0.3)))
        current = table["id"][li, vi] / table["width"] * width
        vgs = float(np.interp(ICELL_MAX, current, table["vgs"]))
        node = min(supply[corner] - vgs, VCM)
        print(f"  {corner}  VGS = {vgs:.2f} V at 2 uA, IREF2 near {node:.2f} V"
              " before body effect")

if __name__ == "__main__":
    main()
