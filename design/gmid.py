#!/usr/bin/env python3
# ============================================================================
# gmid.py   gm/ID tables of the SKY130 core transistors
# ============================================================================
"""Sweeps each core device in ngspice and keeps gm/ID, ID/W, gds and VTH.

The tables are generated into build/gmid/ and are never committed. The
sizing scripts load them through load() and look values up with lookup().
"""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

DEVICES = {
    "nfet_01v8":     ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8":     ("p", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]),
}
WIDTH = 10.0
VGS_STEP = 0.01
VDS = (0.1, 0.3, 0.6, 0.9)


# ----------------------------------------------------------------------------
# Kit header
# ----------------------------------------------------------------------------

def header(corner="tt"):
    """Model includes of one process corner, from the kit's combined models."""
    base = PDK / "libs.tech" / "combined"
    return f".lib {base / 'sky130.lib.spice'} {corner}\n"


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def deck(device, polarity, length, vds, corner, temp):
    sign = 1 if polarity == "n" else -1
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    lines = [
        f"gmid {device} L={length} VDS={vds}",
        header(corner).rstrip(),
        ".option scale=1e-6",
        f".temp {temp}",
        "Vg g 0 0",
        f"Vd d 0 {sign * vds}",
        f"XM1 d g 0 0 {model} W={WIDTH} L={length} nf=1 "
        f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}",
        ".control",
        "set num_threads=1",
        f"save i(Vd) {probe}[gm] {probe}[gds] {probe}[vth] {probe}[cgg]",
        f"dc Vg 0 {sign * 1.8} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let current = {-sign}*i(Vd)",
        f"let gm = {probe}[gm]",
        f"let gds = {probe}[gds]",
        f"let vth = abs({probe}[vth])",
        f"let cgg = {probe}[cgg]",
        "wrdata table.txt current gm gds vth cgg",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_one(device, polarity, length, vds, corner, temp):
    with tempfile.TemporaryDirectory() as work:
        Path(work, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        Path(work, "run.sp").write_text(deck(device, polarity, length, vds, corner, temp))
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work,
                             capture_output=True, text=True)
        out = Path(work, "table.txt")
        if run.returncode != 0 or not out.exists():
            sys.exit(f"gmid: ngspice failed for {device} L={length}:\n{run.stdout[-2000:]}")
        return np.loadtxt(out, skiprows=1)


def sweep(device, corner="tt", temp=27, jobs=4):
    polarity, lengths = DEVICES[device]
    vgs = np.arange(0, 1.8 + VGS_STEP / 2, VGS_STEP)
    shape = (len(lengths), len(VDS), len(vgs))
    table = {key: np.zeros(shape) for key in ("id", "gm", "gds", "vth", "cgg")}
    points = [(i, j) for i in range(len(lengths)) for j in range(len(VDS))]
    with ThreadPoolExecutor(jobs) as pool:
        results = pool.map(lambda p: run_one(device, polarity, lengths[p[0]], VDS[p[1]],
                                             corner, temp), points)
        for (i, j), data in zip(points, results):
            if data.shape[0] != len(vgs):
                sys.exit(f"gmid: {device} L={lengths[i]} gave {data.shape[0]} points, not {len(vgs)}")
            for k, key in enumerate(("id", "gm", "gds", "vth", "cgg")):
                table[key][i, j] = data[:, k + 1]
    return dict(vgs=vgs, length=np.array(lengths), vds=np.array(VDS), width=WIDTH, **table)


# ----------------------------------------------------------------------------
# Look-up
# ----------------------------------------------------------------------------

def load(device, corner="tt", temp=27):
    path = OUT / f"{device}_{corner}_{temp}.npz"
    if not path.exists():
        sys.exit(f"gmid: {path} is missing; run 'make gmid' first")
    return dict(np.load(path))


def lookup(table, length, vds, gm_id):
    """ID/W (A/um), VGS, gm/gds and fT at a given gm/ID, interpolated in L and VDS."""
    li = int(np.argmin(abs(table["length"] - length)))
    vi = int(np.argmin(abs(table["vds"] - vds)))
    current = table["id"][li, vi]
    gm = table["gm"][li, vi]
    ratio = gm / np.maximum(current, 1e-18)
    # Below the peak of gm/ID the curve folds back through junction leakage.
    valid = np.arange(len(ratio)) >= int(np.argmax(ratio))
    if not ratio.max() >= gm_id >= ratio[valid].min():
        raise ValueError(f"gm/ID {gm_id} is outside {ratio[valid].min():.1f} to {ratio.max():.1f}")
    order = np.argsort(ratio[valid])
    def at(values):
        return float(np.interp(gm_id, ratio[valid][order], values[valid][order]))
    return dict(
        id_per_w=at(current) / table["width"],
        vgs=at(table["vgs"]),
        intrinsic_gain=at(gm / np.maximum(table["gds"][li, vi], 1e-15)),
        ft=at(gm / (2 * np.pi * np.maximum(table["cgg"][li, vi], 1e-18))),
        vth=at(table["vth"][li, vi]),
        length=float(table["length"][li]),
        vds=float(table["vds"][vi]),
    )


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("devices", nargs="*", default=list(DEVICES))
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    temp = int(args.temp) if args.temp == int(args.temp) else args.temp
    for device in args.devices:
        np.savez(OUT / f"{device}_{args.corner}_{temp}.npz", **sweep(device, args.corner, temp, args.jobs))
        print(f"gmid: {device} {args.corner} {temp} C")


if __name__ == "__main__":
    main()
