#!/usr/bin/env python3
# ============================================================================
# plots.py   datasheet plots from bench run folders
# ============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

PERIOD = 25e-9
SETTLE = 10e-6
TRANSFER_HEADER = ["code", "transition_ua", "dnl_lsb", "inl_lsb"]
TRANSITIONS = 255

# plot name to (benches that write the file, data file, columns)
SOURCES = {
    "ota_loop":   (["ota_ac"],              "ota_loop.txt",   ["frequency", "tdb", "tph"]),
    "startup":    (["startup"],             "startup.txt",    ["time", "v(we)", "v(vwe)", "v(we_pre)"]),
    "conversion": (["conv"],                "conversion.txt", ["time", "vout", "cmp", "ref_en"]),
    "transfer":   (["model", "model_only"], "transfer.csv",   TRANSFER_HEADER),
}


class DataError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def locate(runs, benches, corner, name):
    """The data file of a bench at a corner, from the first run that has it."""
    tried = []
    for run in runs:
        for bench in benches:
            path = Path(run) / "spec" / bench / corner / name
            if path.is_file():
                return path
            tried.append(str(path))
    raise DataError(f"{name} not found; looked for " + ", ".join(tried))


def read_columns(path, names, least=10):
    """Columns of an ngspice wrdata file with one scale and named vectors."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise DataError(f"{path} is empty")
    header = lines[0].split()
    if header != names:
        raise DataError(f"{path}: columns {header}, expected {names}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(values) != len(names):
            raise DataError(f"{path}, line {number}: {len(values)} values, expected {len(names)}")
        rows.append(values)
    if len(rows) < least:
        raise DataError(f"{path}: {len(rows)} rows, expected at least {least}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise DataError(f"{path}: the {names[0]} column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_transfer(path):
    """Code, transition current (uA), DNL and INL (LSB) of every code transition.

    The last transition has no width above it, so its DNL may be left
    empty, and reads as NaN."""
    with open(path, newline="") as stream:
        rows = [(number, row) for number, row in enumerate(csv.reader(stream), start=1) if row]
    if not rows or [word.strip() for word in rows[0][1]] != TRANSFER_HEADER:
        raise DataError(f"{path}: header must be {','.join(TRANSFER_HEADER)}")
    values = []
    for number, row in rows[1:]:
        if len(row) != len(TRANSFER_HEADER):
            raise DataError(f"{path}, line {number}: {len(row)} fields, expected {len(TRANSFER_HEADER)}")
        if number == rows[-1][0] and not row[2].strip():
            row = [row[0], row[1], "nan", row[3]]
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise DataError(f"{path}, line {number}: not a number in {','.join(row)!r}") from None
    data = np.array(values).reshape(-1, len(TRANSFER_HEADER))
    if not np.all(np.isfinite(np.delete(data, [2], axis=1))) or not np.all(np.isfinite(data[:-1, 2])):
        raise DataError(f"{path}: a value is not finite")
    if not np.array_equal(data[:, 0], np.arange(1, TRANSITIONS + 1)):
        raise DataError(f"{path}: codes must run 1 to {TRANSITIONS} once each, in order")
    if np.any(np.diff(data[:, 1]) < 0):
        k = int(data[np.argmax(np.diff(data[:, 1]) < 0) + 1, 0])
        raise DataError(f"{path}: transition {k} lies below transition {k - 1}")
    return {name: data[:, index] for index, name in enumerate(TRANSFER_HEADER)}


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def unity_gain(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a loop gain.

    The crossing is the first fall through 0 dB, interpolated in log
    frequency, and the margin is 180 degrees plus the phase there, taken
    modulo 360 as the ota_ac deck takes it."""
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if len(falls) == 0:
        raise DataError("the loop gain never falls through 0 dB")
    i = falls[0]
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_f = math.log10(frequency[i]) + share * (math.log10(frequency[i + 1]) - math.log10(frequency[i]))
    phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
    return 10 ** log_f, (180 + phase) % 360


def crossing(time, values, level, rising, start=None):
    """First time after start at which values pass level in one direction."""
    index = np.arange(len(time) - 1)
    if start is not None:
        index = index[time[1:] > start]
    below, above = values[index] < level, values[index + 1] >= level
    if not rising:
        below, above = values[index] >= level, values[index + 1] < level
    hits = index[below & above]
    if len(hits) == 0:
        edge = "rise" if rising else "fall"
        raise DataError(f"no {edge} through {level:g}" + (f" after {start:g} s" if start is not None else ""))
    i = hits[0]
    share = (level - values[i]) / (values[i + 1] - values[i])
    return time[i] + share * (time[i + 1] - time[i])


def logic_level(values, name):
    """Half swing of a logic signal that switches."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5:
        raise DataError(f"{name} never switches (swing {high - low:.3g} V)")
    return (low + high) / 2


def startup_figures(data):
    """Release time and WE less VWE a settling time after it.

    The VWE pin rings for a nanosecond as the switch opens, so the error is
    read later, as the startup deck reads its own second figure."""
    time = data["time"]
    release = crossing(time, data["v(we_pre)"], logic_level(data["v(we_pre)"], "WE_PRE"), rising=False)
    later = release + SETTLE
    if later > time[-1]:
        raise DataError(f"the run ends {(time[-1] - release) * 1e6:.3g} us after release, "
                        f"before the reading at {SETTLE * 1e6:g} us")
    return release, float(np.interp(later, time, data["v(we)"] - data["v(vwe)"]))


def conversion_figures(data):
    """Rise and fall of REF_EN and the first rise of CMP between them."""
    time = data["time"]
    ref_level = logic_level(data["ref_en"], "REF_EN")
    start = crossing(time, data["ref_en"], ref_level, rising=True)
    end = crossing(time, data["ref_en"], ref_level, rising=False, start=start)
    decision = crossing(time, data["cmp"], logic_level(data["cmp"], "CMP"), rising=True, start=start)
    if decision > end:
        raise DataError("CMP rises only after REF_EN has fallen")
    return start, end, decision


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def figure(rows, height, shared=True):
    plt = pyplot()
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.4, "lines.linewidth": 1.0})
    return plt.subplots(rows, 1, figsize=(6.0, height), sharex=shared, constrained_layout=True)


def save(fig, path):
    fig.savefig(path, dpi=110)
    pyplot().close(fig)
    return path


def plot_ota_loop(data, path):
    frequency, gain, phase = data["frequency"], data["tdb"], data["tph"]
    ugf, margin = unity_gain(frequency, gain, phase)
    fig, (top, bottom) = figure(2, 3.8)
    top.semilogx(frequency, gain, color="C0")
    top.axhline(0, color="0.3", linewidth=0.6)
    top.axvline(ugf, color="C3", linestyle="--", linewidth=0.8)
    top.annotate(f"unity gain {ugf / 1e6:.1f} MHz", (ugf, 0), xytext=(-8, 12), textcoords="offset points",
                 ha="right", color="C3")
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase, color="C1")
    bottom.axvline(ugf, color="C3", linestyle="--", linewidth=0.8)
    bottom.axhline(-180, color="0.3", linewidth=0.6)
    at_ugf = margin - 180
    bottom.annotate("", (ugf, -180), xytext=(ugf, at_ugf), arrowprops={"arrowstyle": "<->", "color": "C3"})
    bottom.annotate(f"phase margin {margin:.1f} deg", (ugf, (at_ugf - 180) / 2), xytext=(-8, 0),
                    textcoords="offset points", ha="right", va="center", color="C3")
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(frequency[0], frequency[-1])
    return save(fig, path), {"ugf_mhz": ugf / 1e6, "phase_margin_deg": margin}


def plot_startup(data, path):
    release, error = startup_figures(data)
    time = data["time"] * 1e6
    fig, (top, bottom) = figure(2, 3.8)
    top.plot(time, data["v(we)"], color="C0", label="WE")
    top.plot(time, data["v(vwe)"], color="C1", label="VWE pin")
    top.set_ylabel("voltage (V)")
    top.legend(loc="lower right")
    bottom.semilogy(time, np.maximum(np.abs(data["v(we)"] - data["v(vwe)"]) * 1e3, 1e-4), color="C0")
    bottom.axhline(1.0, color="0.3", linewidth=0.6, linestyle=":")
    bottom.text(time[0] + 2, 1.0, "1 mV", va="bottom", color="0.3")
    bottom.set_ylabel("|WE - VWE| (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.axvline(release * 1e6, color="C3", linestyle="--", linewidth=0.8)
    bottom.annotate(f"release, and {SETTLE * 1e6:g} us later WE - VWE = {error * 1e3:.3f} mV", (release * 1e6, 1e2),
                    xytext=(-6, 0), textcoords="offset points", ha="right", color="C3")
    bottom.set_xlim(time[0], time[-1])
    return save(fig, path), {"release_us": release * 1e6, "we_error_mv": error * 1e3}


def plot_conversion(data, path):
    start, end, decision = conversion_figures(data)
    time = data["time"] * 1e6
    fig, (top, bottom) = figure(2, 3.8)
    top.plot(time, data["vout"], color="C0")
    top.set_ylabel("VOUT (V)")
    bottom.plot(time, data["ref_en"], color="C1", label="REF_EN")
    bottom.plot(time, data["cmp"] + 2.2, color="C2", label="CMP (offset 2.2 V)")
    bottom.set_ylabel("logic (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left")
    for axis in (top, bottom):
        axis.axvspan(start * 1e6, end * 1e6, color="C1", alpha=0.08, linewidth=0)
        axis.axvline(decision * 1e6, color="C3", linestyle="--", linewidth=0.8)
    periods = (decision - start) / PERIOD
    top.annotate(f"CMP trips {periods:.1f} periods after REF_EN rises", (decision * 1e6, top.get_ylim()[1]),
                 xytext=(-6, -12), textcoords="offset points", ha="right", color="C3")
    bottom.set_xlim(time[0], time[-1])
    return save(fig, path), {"ref_en_rise_us": start * 1e6, "trip_periods": periods}


def plot_transfer(data, path):
    code, transition = data["code"], data["transition_ua"]
    fig, (top, middle, bottom) = figure(3, 5.2, shared=False)
    top.step(np.concatenate([[0.0], transition, [2.0]]), np.concatenate([[0], code, [code[-1]]]),
             where="post", color="C0")
    top.set_xlim(0, 2.0)
    top.set_ylim(0, 256)
    top.set_xlabel("input current (uA)")
    top.set_ylabel("code")
    middle.step(code, data["dnl_lsb"], where="mid", color="C1")
    bottom.step(code, data["inl_lsb"], where="mid", color="C2")
    figures = {}
    for axis, limit, name in ((middle, 0.5, "dnl"), (bottom, 1.0, "inl")):
        worst = float(np.nanmax(np.abs(data[f"{name}_lsb"])))
        for sign in (-1, 1):
            axis.axhline(sign * limit, color="C3", linestyle="--", linewidth=0.8)
        axis.text(2, limit, f"limit {limit:g} LSB", color="C3", va="bottom")
        axis.set_xlim(0, 256)
        span = max(1.6 * limit, 1.15 * worst)
        axis.set_ylim(-span, span)
        axis.set_ylabel(f"{name.upper()} (LSB)")
        axis.text(0.99, 0.92, f"largest |{name.upper()}| {worst:.3f} LSB", transform=axis.transAxes,
                  ha="right", va="top")
        figures[f"{name}_lsb"] = worst
    bottom.set_xlabel("code")
    return save(fig, path), figures


DRAW = {"ota_loop": plot_ota_loop, "startup": plot_startup, "conversion": plot_conversion,
        "transfer": plot_transfer}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def make(name, runs, corner, out):
    benches, file_name, columns = SOURCES[name]
    path = locate(runs, benches, corner, file_name)
    data = read_transfer(path) if name == "transfer" else read_columns(path, columns)
    try:
        picture, figures = DRAW[name](data, Path(out) / f"{name}.png")
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    return path, picture, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from bench run folders")
    parser.add_argument("--runs", nargs="+", required=True, help="folders given to signoff sim --out")
    parser.add_argument("--only", default=",".join(SOURCES), help="plots to make, with commas between them")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args(argv)
    names = args.only.split(",")
    unknown = [name for name in names if name not in SOURCES]
    if unknown:
        parser.error("unknown plot " + ", ".join(unknown) + "; known: " + ", ".join(SOURCES))

    status = 0
    for name in names:
        try:
            path, picture, figures = make(name, args.runs, args.corner, args.out)
        except (DataError, OSError, UnicodeDecodeError, csv.Error) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
        print(f"{picture} from {path}: {shown}")
    return status


if __name__ == "__main__":
    sys.exit(main())
