#!/usr/bin/env python3
# ============================================================================
# transfer.py   transfer table from conv runs at set currents
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

COUNTS_PER_UA = 128
CHANNELS = {"025": 1, "100": 2, "175": 3}
FIGURE = re.compile(r"conv\.(code|frac)_(025|100|175)")


SUFFIX = re.compile(r"([-+0-9.eE]+)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}


def spice_number(text):
    """A value as --at gives it, such as 0.7u, 1e-06 or 0."""
    match = SUFFIX.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = SCALE[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def row_figures(config):
    """Row name to figure over a configuration and the files it includes."""
    figures, todo = {}, [Path(config)]
    while todo:
        data = tomllib.loads(todo.pop().read_text())
        if "include" in data:
            todo.append(Path(data["include"]))
        figures.update({row["name"]: row["figure"] for row in data.get("spec", [])})
    return figures


def points(folders, figures):
    """(corner, current in A) to its code and fractional count."""
    found = {}
    for folder in folders:
        path = Path(folder) / "spec" / "values.csv"
        if not path.exists():
            raise ValueError(f"{path} is missing")
        matched = 0
        with open(path, newline="") as stream:
            for line in csv.DictReader(stream):
                match = FIGURE.fullmatch(figures.get(line["row"], ""))
                if not match:
                    continue
                kind, channel = match[1], CHANNELS[match[2]]
                corner, *conditions = line["where"].split()
                settings = dict(condition.split("=", 1) for condition in conditions)
                if f"icell{channel}" not in settings:
                    raise ValueError(f"{path}: {line['where']} does not set icell{channel}")
                key = (corner, spice_number(settings[f"icell{channel}"]))
                value = float(line["value"])
                entry = found.setdefault(key, {})
                if kind in entry and entry[kind] != value:
                    raise ValueError(f"{path}: two values of {kind} at {corner}, {key[1]:g} A")
                entry[kind] = value
                matched += 1
        if not matched:
            raise ValueError(f"{path} holds no conv code or fractional count")
    for (corner, current), entry in found.items():
        if {"code", "frac"} - entry.keys():
            raise ValueError(f"no code or no fractional count at {corner}, {current:g} A: "
                             "the configuration needs rows on the conv figures")
    currents = {corner: {current for place, current in found if place == corner} for corner, _ in found}
    every = set().union(*currents.values())
    for corner, some in currents.items():
        if some != every:
            missing = ", ".join(f"{current:g}" for current in sorted(every - some))
            raise ValueError(f"{corner} has no run at {missing} A")
    return found


def model_transitions(folder, corner):
    """Transition currents in A, code 1 upwards, from the model bench's
    transfer.csv of one corner."""
    path = Path(folder) / "spec" / "model_only" / corner / "transfer.csv"
    if not path.exists():
        raise ValueError(f"{path} is missing")
    edges = []
    with open(path, newline="") as stream:
        for number, line in enumerate(csv.DictReader(stream), 1):
            try:
                code, current = int(line["code"]), float(line["transition_ua"]) * 1e-6
            except (KeyError, TypeError, ValueError):
                raise ValueError(f"{path}: row {number} is garbled")
            if code != number or (edges and current < edges[-1]):
                raise ValueError(f"{path}: row {number} is out of order")
            edges.append(current)
    if not edges:
        raise ValueError(f"{path} holds no transition")
    return edges


def model_code(edges, current):
    """The model's code: the number of transitions at or below the current."""
    return sum(1 for edge in edges if edge <= current)


def table(found, model=None):
    columns = ["Corner", "Current (uA)", "Ideal", "Code", "Count", "Code error", "Count error"]
    if model is not None:
        columns += ["Model", "Model - code"]
    rows = []
    edges = {}
    for (corner, current), entry in sorted(found.items(), key=lambda item: (item[0][0], item[0][1])):
        ideal = COUNTS_PER_UA * current / 1e-6
        rows.append([corner, f"{current * 1e6:.4f}", f"{ideal:.2f}", f"{entry['code']:.0f}",
                     f"{entry['frac']:.3f}", f"{entry['code'] - ideal:+.2f}", f"{entry['frac'] - ideal:+.3f}"])
        if model is not None:
            if corner not in edges:
                edges[corner] = model_transitions(model, corner)
            code = model_code(edges[corner], current)
            rows[-1] += [f"{code}", f"{code - entry['code']:+.0f}"]
    widths = [max(len(text) for text in column) for column in zip(columns, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(columns, widths)), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="transfer table from conv runs")
    parser.add_argument("runs", nargs="+", help="folders given to signoff sim --out")
    parser.add_argument("--config", default="signoff/dualslope.toml")
    parser.add_argument("--model", help="folder given to signoff sim --out for model_only")
    args = parser.parse_args(argv)
    try:
        print(table(points(args.runs, row_figures(args.config)), args.model))
    except (ValueError, KeyError, OSError) as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
