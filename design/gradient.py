#!/usr/bin/env python3
# ============================================================================
# gradient.py   segmented integral model of a threshold gradient
# ============================================================================
"""Threshold shift of each mirror device under a linear VT gradient.

A device is cut into segments. Each segment takes the threshold at its
centre, which is its integral over the segment for a linear gradient.
Segments in a row along the channel conduct in series and rows across the
channel conduct in parallel. With a current that varies as exp(-g VT) near
the operating point (g = gm/ID), the series chain and the parallel rows
lump into one equivalent shift, which the gradient bench writes into each
device as its delvto.
"""

import math

WEAK_INVERSION_N = 1.3
BOLTZMANN_Q = 8.617333e-5


def weak_inversion_gm_id(temp_c):
    """gm/ID of a device in weak inversion at the given temperature (1/V)."""
    return 1 / (WEAK_INVERSION_N * BOLTZMANN_Q * (temp_c + 273.15))


# ----------------------------------------------------------------------------
# Segments
# ----------------------------------------------------------------------------
# A device is a list of rows (weight, [(x, y), ...]): the points of one row
# are segment centres in series along the channel, and the weight is the
# row's share of the channel width.

def rectangle(cx, cy, width, length, across=8, along=8, channel="x"):
    """Rows of a rectangular gate; the channel runs along x or y."""
    if width <= 0 or length <= 0 or across < 1 or along < 1:
        raise ValueError("a rectangle needs a positive width, length and segment count")
    rows = []
    for i in range(across):
        w = (i + 0.5) / across * width - width / 2
        points = []
        for j in range(along):
            l = (j + 0.5) / along * length - length / 2
            points.append((cx + l, cy + w) if channel == "x" else (cx + w, cy + l))
        rows.append((width / across, points))
    return rows


def ring(cx, cy, drain, length, across=8, along=8):
    """Rows of an annular gate of ring width `length` around a square drain."""
    if drain <= 0 or length <= 0 or across < 1 or along < 1:
        raise ValueError("a ring needs a positive drain, length and segment count")
    rows = []
    for side in range(4):
        angle = side * math.pi / 2
        normal = (math.cos(angle), math.sin(angle))
        tangent = (-normal[1], normal[0])
        for i in range(across):
            t = ((i + 0.5) / across - 0.5)
            points = []
            for j in range(along):
                r = drain / 2 + (j + 0.5) / along * length
                # the side widens outward, so its tangential span grows with r
                s = t * 2 * r
                points.append((cx + normal[0] * r + tangent[0] * s,
                               cy + normal[1] * r + tangent[1] * s))
            mean_width = (drain + length) / across
            rows.append((mean_width, points))
    return rows


# ----------------------------------------------------------------------------
# Lumping
# ----------------------------------------------------------------------------

def threshold(point, alpha, theta):
    """VT shift (V) of a linear gradient alpha (V/um) at angle theta (rad)."""
    return alpha * (point[0] * math.cos(theta) + point[1] * math.sin(theta))


def equivalent_shift(rows, alpha, theta, gm_id):
    """The one threshold shift (V) that passes the same current as the rows."""
    if not rows:
        raise ValueError("a device needs at least one row of segments")
    if gm_id <= 0:
        raise ValueError("gm/ID must be positive")
    total = 0.0
    conductance = 0.0
    for weight, points in rows:
        if weight <= 0 or not points:
            raise ValueError("every row needs a positive weight and a segment")
        shifts = [threshold(p, alpha, theta) for p in points]
        series = math.log(sum(math.exp(gm_id * v) for v in shifts) / len(shifts)) / gm_id
        conductance += weight * math.exp(-gm_id * series)
        total += weight
    return -math.log(conductance / total) / gm_id


def worst(errors):
    """(angle, error) of the largest |error| in a mapping of angle to error."""
    if not errors:
        raise ValueError("no angles to choose from")
    angle = max(errors, key=lambda a: abs(errors[a]))
    return angle, errors[angle]


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def parse_angles(text, angles):
    """{angle: (waffle %, cc %)} from the bench's 'angle A waffle X cc Y' lines."""
    result = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "angle":
            continue
        if len(words) != 6 or words[2] != "waffle" or words[4] != "cc":
            raise ValueError(f"garbled angle line: '{line}'")
        try:
            angle = int(words[1])
            values = (float(words[3]), float(words[5]))
        except ValueError:
            raise ValueError(f"garbled angle line: '{line}'") from None
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"angle line without a finite value: '{line}'")
        if angle in result:
            raise ValueError(f"angle {angle} appears twice")
        result[angle] = values
    missing = sorted(set(angles) - set(result))
    if missing:
        raise ValueError(f"no result for angles {missing}")
    return result
