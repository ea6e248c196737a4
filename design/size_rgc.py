#!/usr/bin/env python3
# ============================================================================
# size_rgc.py   sizes of the regulated-cascode input
# ============================================================================
"""Prints the rgc device sizes with the gm/ID figures behind them."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

CORNERS = (("tt", 27), ("ss", -40), ("ff", 125))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602177e-19

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

CELL_MIN = 0.25e-6
CELL_MAX = 2e-6
VWE = 1.30
VCM = 1.00
LSB = 2e-6 / 256
WINDOW = 6.4e-6
BIAS_PER_UM = 10e-6 / 6      # VBN mirror, nfet_01v8 at L = 2
SHEET = 320.0                 # res_high_po, ohm per square
MIM_DENSITY = 2e-15           # cap_mim_m3_1, F per um2

# ----------------------------------------------------------------------------
# Chosen sizes
# ----------------------------------------------------------------------------

CASCODE = dict(width=10, length=1)
INPUT = dict(width=16, length=8)
LOAD = dict(width=4, length=4)
SECOND = dict(width=8, length=4)
TAIL_WIDTH = 1.2
SINK_WIDTH = 1.2
SENSE_LENGTH = 4.2
MILLER_SIDE = 22


def gm_id_at(table, length, vds, id_per_w):
    """gm/ID at a current density, by a bounded scan of the table."""
    best = None
    for gm_id in np.arange(3.0, 30.0, 0.05):
        try:
            point = gmid.lookup(table, length, vds, gm_id)
        except ValueError:
            continue
        error = abs(math.log(point["id_per_w"] / id_per_w))
        if best is None or error < best[0]:
            best = (error, gm_id, point)
    if best is None:
        raise ValueError(f"no gm/ID reaches {id_per_w:.3g} A/um at L = {length}")
    return best[1], best[2]


def main():
    tables = {}
    for device in ("pfet_01v8_lvt", "nfet_01v8"):
        for corner, temp in CORNERS:
            tables[device, corner] = gmid.load(device, corner, temp)

    tail = TAIL_WIDTH * BIAS_PER_UM
    sink = SINK_WIDTH * BIAS_PER_UM
    sense = SHEET * (SENSE_LENGTH + 0.25) / 0.35 + 690
    miller = MIM_DENSITY * MILLER_SIDE ** 2

    # ------------------------------------------------------------------------
    # Cascode
    # ------------------------------------------------------------------------
    print(f"cascode     pfet_01v8_lvt W={CASCODE['width']} L={CASCODE['length']}")
    print("            corner  I/uA  gm/ID  gm/uS  VSG/V  gate/V  gm R/(1+gm R)")
    fraction = {}
    for corner, _ in CORNERS:
        for current in (CELL_MAX, CELL_MIN):
            ratio, point = gm_id_at(tables["pfet_01v8_lvt", corner], CASCODE["length"],
                                    VWE - VCM, current / CASCODE["width"])
            gm = ratio * current
            fraction[corner, current] = gm * sense / (1 + gm * sense)
            print(f"            {corner:6s} {current * 1e6:5.2f}  {ratio:5.1f}  {gm * 1e6:5.1f}"
                  f"  {point['vgs']:5.2f}   {VWE - point['vgs']:5.2f}   {fraction[corner, current]:.3f}")
    print("            VSG without body effect; the well on VDDA adds about 0.1 V")

    # ------------------------------------------------------------------------
    # Booster
    # ------------------------------------------------------------------------
    print(f"\ninput pair  nfet_01v8 W={INPUT['width']} L={INPUT['length']}, {tail / 2 * 1e6:.2f} uA each")
    print(f"tail        nfet_01v8 W={TAIL_WIDTH} L=2, {tail * 1e6:.2f} uA")
    print(f"loads       pfet_01v8_lvt W={LOAD['width']} L={LOAD['length']}")
    print(f"second      pfet_01v8_lvt W={SECOND['width']} L={SECOND['length']}, "
          f"sink nfet_01v8 W={SINK_WIDTH} L=2, {sink * 1e6:.2f} uA")
    print(f"Miller      cap_mim_m3_1 {MILLER_SIDE} x {MILLER_SIDE} um, {miller * 1e12:.2f} pF")
    print(f"sense       res_high_po W=0.35 L={SENSE_LENGTH}, {sense / 1e3:.2f} kOhm")
    print("            corner  gm1/uS  VGS1/V  VSG3/V  STAGE1/V  gain1  GBW/MHz  crossing/kHz (2u, 0.25u)")
    for corner, _ in CORNERS:
        vdd = {"tt": 1.8, "ss": 1.62, "ff": 1.98}[corner]
        ratio1, input_point = gm_id_at(tables["nfet_01v8", corner], INPUT["length"], 0.3,
                                       tail / 2 / INPUT["width"])
        ratio3, load_point = gm_id_at(tables["pfet_01v8_lvt", corner], LOAD["length"], 0.6,
                                      tail / 2 / LOAD["width"])
        gm1 = ratio1 * tail / 2
        gain1 = 1 / (1 / input_point["intrinsic_gain"] + ratio3 / ratio1 / load_point["intrinsic_gain"])
        bandwidth = gm1 / (2 * math.pi * miller)
        print(f"            {corner:6s}  {gm1 * 1e6:6.1f}  {input_point['vgs']:6.2f}  {load_point['vgs']:6.2f}"
              f"  {vdd - load_point['vgs']:8.2f}  {gain1:5.0f}  {bandwidth / 1e6:7.2f}"
              f"  {bandwidth * fraction[corner, CELL_MAX] / 1e3:6.0f} {bandwidth * fraction[corner, CELL_MIN] / 1e3:6.0f}")

    # ------------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------------
    # White noise of the pair and loads only; flicker comes from the .noise bench.
    ratio1, _ = gm_id_at(tables["nfet_01v8", "tt"], INPUT["length"], 0.3, tail / 2 / INPUT["width"])
    ratio3, _ = gm_id_at(tables["pfet_01v8_lvt", "tt"], LOAD["length"], 0.6, tail / 2 / LOAD["width"])
    gm1 = ratio1 * tail / 2
    density = 2 * 2 * CHARGE * tail / 2 / gm1 ** 2 * (1 + (ratio3 / ratio1) ** 2)
    bandwidth = 1 / (2 * WINDOW)
    vn = math.sqrt(density)
    print(f"\nbooster vn  {vn * 1e9:.0f} nV/rtHz white, tt")
    print(f"ICELL noise {vn / sense * 1e12:.1f} pA/rtHz, {vn / sense * math.sqrt(bandwidth) / LSB:.2f} LSB rms"
          f" over {bandwidth / 1e3:.0f} kHz with the sense resistor")
    gm_max = 45e-6
    print(f"            {vn * gm_max * 1000 * math.sqrt(bandwidth) / LSB:.0f} LSB rms without it"
          f" (gm 45 uS, booster gain 1000, C_CELL as AC ground)")
    print(f"WE drop     {CELL_MAX * sense * 1e3:.1f} mV at 2 uA, {CELL_MIN * sense * 1e3:.2f} mV at 0.25 uA")
    print(f"supply      {(tail + sink) * 1e6:.2f} uA from VDDA against 5 uA")


if __name__ == "__main__":
    main()
