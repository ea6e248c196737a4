#!/usr/bin/env python3
# ============================================================================
# gradient.py   worst-angle mirror error, waffle against common centroid
# ============================================================================
"""Command bench: a 1 mV/um VT gradient at 24 angles on both mirrors."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import gradient  # noqa: E402
import waffle    # noqa: E402

ALPHA = 1e-3                      # V/um
ANGLES = [15 * k for k in range(24)]
MODEL = "msky130_fd_pr__nfet_01v8"

# common-centroid units: two rows of three, each unit six fingers of
# W = 20 L = 4 side by side, channel along x
CC_FINGERS = 6
CC_FINGER_W = 20.0
CC_FINGER_PITCH = 4.0 + 4.0       # gate length and the shared diffusion
CC_PITCH_X = CC_FINGERS * CC_FINGER_PITCH
CC_PITCH_Y = CC_FINGER_W + 4.0    # finger width and the row gap
CC_UNITS = [("a_0", 0, 0), ("b_1", 0, 1), ("b_2", 0, 2),
            ("b_3", 1, 0), ("b_4", 1, 1), ("a_5", 1, 2)]


def devices(gm_id):
    """(instance path, rows of segments) of every gate of both mirrors."""
    result = []
    for name, _, x, y in waffle.islands():
        rows = gradient.ring(x, y, waffle.DRAIN, waffle.GATE_L)
        result.append((f"xw.x{name.lower()}", rows))
    for name, row, col in CC_UNITS:
        x = (col - 1) * CC_PITCH_X
        y = (0.5 - row) * CC_PITCH_Y
        rows = []
        for finger in range(CC_FINGERS):
            offset = (finger - (CC_FINGERS - 1) / 2) * CC_FINGER_PITCH
            rows += gradient.rectangle(x + offset, y, CC_FINGER_W, 4.0)
        result.append((f"xc.x{name}", rows))
    return result


def deck(env, gm_id):
    lines = [
        "* gradient bench",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice' / 'cc_mirror.spice'}",
        "VDDA vdda 0 {vdd}",
        "IBIAS vdda ibias 10u",
        "XBIAS ibias vbn vcasn vdda 0 bias",
    ]
    for tag, cell in (("w", "waffle_core"), ("c", "cc_mirror")):
        lines += [
            f"IREF{tag} vdda iref{tag} 1u",
            f"RIREF{tag} vdda iref{tag} 1G",
            f"VSUM{tag} sum{tag} 0 1.0",
            f"RSUM{tag} sum{tag} out{tag} 1k",
            f"X{tag} iref{tag} out{tag} vcasn 0 {cell}",
        ]
    lines += [".control", "set num_threads=1", "op", "setplot const",
              "let ratio_w0 = 0", "let ratio_c0 = 0"]
    parts = devices(gm_id)
    for k, (path, _) in enumerate(parts):
        lines.append(f"let base{k} = 0")
    # vectors in the const plot outlive the plot of each op
    lines += ["setplot op1", "let const.ratio_w0 = i(VSUMw)", "let const.ratio_c0 = i(VSUMc)"]
    for k, (path, _) in enumerate(parts):
        lines.append(f"let const.base{k} = @m.{path}.{MODEL}[delvto]")
    for angle in ANGLES:
        theta = math.radians(angle)
        for k, (path, rows) in enumerate(parts):
            shift = gradient.equivalent_shift(rows, ALPHA, theta, gm_id)
            lines.append(f"alter @m.{path}.{MODEL}[delvto] = const.base{k} + {shift:.6e}")
        lines += [
            "op",
            "let error_w = 100 * (i(VSUMw) / const.ratio_w0 - 1)",
            "let error_c = 100 * (i(VSUMc) / const.ratio_c0 - 1)",
            f"echo \"angle {angle} waffle $&error_w cc $&error_c\"",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not env.get(key):
            sys.exit(f"gradient: {key} is not set; run the bench through signoff")
    work = Path(env["SIGNOFF_DIR"])
    gm_id = gradient.weak_inversion_gm_id(float(env["SIGNOFF_TEMP"]))
    (work / "gradient.sp").write_text(deck(env, gm_id))
    run = subprocess.run(["ngspice", "-b", "gradient.sp"], cwd=work,
                         capture_output=True, text=True)
    (work / "gradient.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout + run.stderr:
        sys.exit(f"gradient: ngspice failed, see {work / 'gradient.log'}")
    try:
        errors = gradient.parse_angles(run.stdout, ANGLES)
    except ValueError as error:
        sys.exit(f"gradient: {error}; see {work / 'gradient.log'}")
    waffle_angle, waffle_worst = gradient.worst({a: e[0] for a, e in errors.items()})
    cc_angle, cc_worst = gradient.worst({a: e[1] for a, e in errors.items()})
    if cc_worst == 0:
        sys.exit("gradient: the common-centroid mirror shows no error at any angle")
    print(f"waffle_worst_pct = {waffle_worst:.6g}")
    print(f"waffle_worst_angle_deg = {waffle_angle}")
    print(f"cc_worst_pct = {cc_worst:.6g}")
    print(f"cc_worst_angle_deg = {cc_angle}")
    print(f"waffle_to_cc_ratio = {abs(waffle_worst) / abs(cc_worst):.6g}")


if __name__ == "__main__":
    main()
