#!/usr/bin/env python3
# ============================================================================
# size_comparator.py   comparator preamplifier, auto-zero and latch sizes
# ============================================================================
"""Prints the sizes of spice/comparator.spice with the figures behind them."""

import math

import gmid

CORNERS = [("tt", 27, 1.8), ("ss", -40, 1.62), ("ff", 125, 1.98)]
VCM = 1.0
UA_PER_UM = 10e-6 / 6
COX = 8.4e-3                      # F/m2, 4.1 nm oxide
KT = 1.38e-23 * 300
LSB = 1.79e-3

STAGE1 = dict(tail=8.0, pair=8.0, length=0.5, diode=3.0, cross=1.8)
STAGE2 = dict(tail=4.0, pair=2.0, length=0.5, diode=1.5, cross=0.9)
CAP_SIDE = 4.0                    # um, cap_mim_m3_1 at 2 fF/um2
LATCH_PAIR = (1.0, 0.35)
LATCH_SIGMA = 20e-3               # V, StrongARM offset, about 25 mV seen on one seed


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


def stage(sizes, corner, temp, vdd):
    """Gain and output level of a diode and cross-coupled loaded pair."""
    pair = gmid.load("nfet_01v8_lvt", corner, temp)
    load = gmid.load("pfet_01v8_lvt", corner, temp)
    side = sizes["tail"] * UA_PER_UM / 2
    ratio = sizes["cross"] / sizes["diode"]
    diode = side / (1 + ratio)
    pair_gm_id = gm_id_at(pair, sizes["length"], 0.6, side / sizes["pair"])
    load_gm_id = gm_id_at(load, sizes["length"], 0.6, diode / sizes["diode"])
    vsg = gmid.lookup(load, sizes["length"], 0.6, load_gm_id)["vgs"]
    gain = pair_gm_id * side / (load_gm_id * diode * (1 - ratio))
    return gain, vdd - vsg, pair_gm_id


def main():
    # ------------------------------------------------------------------------
    # Sizes
    # ------------------------------------------------------------------------
    for name, sizes in (("first stage ", STAGE1), ("second stage", STAGE2)):
        tail = sizes["tail"] * UA_PER_UM
        print(f"{name}  tail nfet_01v8 W={sizes['tail']} L=2: {tail * 1e6:.1f} uA;"
              f" pair nfet_01v8_lvt W={sizes['pair']} L={sizes['length']};"
              f" loads pfet_01v8_lvt diode W={sizes['diode']}, cross W={sizes['cross']}")

    cap = 2e-15 * CAP_SIDE ** 2
    gate2 = 2 / 3 * STAGE2["pair"] * STAGE2["length"] * 1e-12 * COX
    gate3 = 2 / 3 * LATCH_PAIR[0] * LATCH_PAIR[1] * 1e-12 * COX
    share2 = cap / (cap + gate2 + 2e-15)
    share3 = cap / (cap + gate3 + 2e-15)
    print(f"C1, C2        cap_mim_m3_1 {CAP_SIDE} x {CAP_SIDE} um: {cap * 1e15:.0f} fF;"
          f" {share2:.2f} reaches GN and GP, {share3:.2f} reaches LN and LP")

    # ------------------------------------------------------------------------
    # Gains at each corner
    # ------------------------------------------------------------------------
    for corner, temp, vdd in CORNERS:
        gain1, out1, gm_id1 = stage(STAGE1, corner, temp, vdd)
        gain2, out2, _ = stage(STAGE2, corner, temp, vdd)
        total = gain1 * share2 * gain2 * share3
        print(f"  {corner}  first stage gain {gain1:4.1f} (gm/ID {gm_id1:4.1f}), output {out1:.2f} V;"
              f" second stage gain {gain2:4.1f}; total {total:5.1f};"
              f" latch {LATCH_SIGMA / total * 1e3:.2f} mV"
              f" ({LATCH_SIGMA / total / LSB:.2f} LSB) sigma at the input")

    # ------------------------------------------------------------------------
    # Sampled noise and latch
    # ------------------------------------------------------------------------
    gain1, _, _ = stage(STAGE1, "tt", 27, 1.8)
    noise = math.sqrt(2 * KT / cap) / (gain1 * share2)
    print(f"kT/C          {noise * 1e6:.0f} uV rms at the input, {noise / LSB:.3f} LSB, one draw per reset")
    width, length = LATCH_PAIR
    print(f"latch         StrongARM, input pair nfet_01v8_lvt W={width} L={length}, clocked tail W=2,"
          f" held in reset while AZ is high")


if __name__ == "__main__":
    main()
