#!/usr/bin/env python3
# ============================================================================
# model.py   model parameters from block benches, linearity and agreement
# ============================================================================
"""Command bench of the real-number model.

Runs the block decks at the corner that signoff gives, writes the model's
parameters, runs the model with the sequencer in Icarus, and compares its
codes with a transistor conversion set made here at the same corner.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BLOCK_DECKS = {
    "ota_ac":          "benches/ota_ac.sp",
    "comparator_tran": "benches/comparator_tran.sp",
    "mirror_op":       "benches/mirror_op.sp",
    "switches_tran":   "benches/switches_tran.sp",
    "switches_leak":   "benches/switches_leak.sp",
    "model_input":     "benches/model_input.sp",
    "model_timing":    "benches/model_timing.sp",
}
# The transistor codes come from the zero deck's single converter, run once
# for each current and side by side, where conv's three converters in one
# run cost about twice the CPU time.
CONVERSION_DECK = "benches/zero.sp"
CONVERSION_PARAM = ".param icell = 0"
CURRENTS = {"025": "0.25u", "100": "1u", "175": "1.75u"}
SOURCES = ["benches/model_tb.sv", "model/dualslope_model.sv", "rtl/dualslope_seq.sv"]

# conv's bench references: 1 uA with 2 GOhm from a bench rail at vdd
BENCH_CURRENT = 1e-6
BENCH_RESISTANCE = 2e9

# Quarter-LSB steps to 10 % past full scale, so that a gain error within
# that reaches every code, then four halvings of each transition's step.
I_MAX = 2.2e-6
STEPS = 1126
HALVINGS = 4
CODES = 255

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures printed by a deck
# ----------------------------------------------------------------------------

def figures(text):
    """Every 'name = number' line of an ngspice log, as lists by name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and NUMBER.match(match.group(2)):
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def figure(found, name, deck):
    values = found.get(name, [])
    if len(values) != 1:
        raise BenchError(f"{deck} printed {name} {len(values)} times, not once")
    if not math.isfinite(values[0]):
        raise BenchError(f"{deck} printed {name} = {values[0]}")
    return values[0]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def parameters(blocks, vdd):
    """Model parameters and the bench's IREF current from the block figures."""
    def get(deck, name):
        return figure(blocks[deck], name, deck)

    c_int = get("model_timing", "c_int_pf") * 1e-12
    i_leak = get("switches_tran", "i_leak")
    i_leak_fs = get("switches_leak", "i_leak")
    swing = get("switches_leak", "swing_v")
    step = get("switches_tran", "vc_after") - get("switches_tran", "vc_before")
    if c_int <= 0 or swing <= 0:
        raise BenchError(f"C_INT {c_int} F or swing {swing} V is not positive")

    values = {
        "C_INT":        c_int,
        "A_OTA":        10 ** (get("ota_ac", "dc_gain_db") / 20),
        "GBW_OTA":      get("ota_ac", "gbw_mhz") * 1e6,
        "MIRROR_RATIO": get("mirror_op", "ratio"),
        "IN_GAIN":      get("model_input", "in_gain"),
        "IN_OFFSET":    get("model_input", "in_offset_a"),
        "T_SWITCH_ON":  get("model_timing", "t_switch_on_ns") * 1e-9,
        "T_SWITCH_OFF": get("model_timing", "t_switch_off_ns") * 1e-9,
        # VOUT - SUM rising means charge left SUM
        "Q_RESET":      -step * c_int,
        "I_LEAK":       i_leak,
        # the full-scale swing takes VOUT below its reset level
        "G_LEAK":       (i_leak_fs - i_leak) / -swing,
        "V_OS_CMP":     get("comparator_tran", "offset_mv") * 1e-3,
        "V_OD_CMP":     get("comparator_tran", "hysteresis_mv") / 2 * 1e-3,
        "T_LAG_CMP":    get("model_timing", "t_lag_cmp_ns") * 1e-9,
        "T_CMP":        get("comparator_tran", "delay_ns") * 1e-9,
    }
    i_ref = BENCH_CURRENT + (vdd - get("mirror_op", "viref")) / BENCH_RESISTANCE
    return values, i_ref


def params_svh(values):
    names = list(values)
    lines = [f"    .{name:<13}({values[name]:.9e}){',' if k < len(names) - 1 else ''}"
             for k, name in enumerate(names)]
    return "// model_params.svh   written by benches/model.py\n" + "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Codes and linearity
# ----------------------------------------------------------------------------

def read_codes(text):
    """The three codes, the transition currents and the codes that the sweep
    never reached, from model_codes.txt."""
    codes = []
    transitions = {}
    missing = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "code" and len(words) == 4:
                codes.append((float(words[1]), int(words[2]), int(words[3])))
            elif words[0] == "transition" and len(words) == 4:
                transitions[int(words[1])] = (float(words[2]) + float(words[3])) / 2
            elif words[0] == "missing" and len(words) == 2:
                missing.append(int(words[1]))
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise BenchError(f"model_codes.txt line {number} is garbled: {line!r}")
    if len(codes) < 3:
        raise BenchError("model_codes.txt holds fewer than three codes")
    if set(transitions) & set(missing):
        raise BenchError("model_codes.txt gives a code as both found and missing")
    return codes[:3], transitions, missing


def linearity(transitions, codes=CODES):
    """DNL of codes 1 to codes-1 and INL at each transition, in LSB of the
    endpoint line through the first and last transitions.

    A code that the sweep never reached is a missing code, DNL -1, and the
    line then ends at the last transition found.
    """
    found = [k for k in range(1, codes + 1) if k in transitions]
    if 1 not in transitions or len(found) < 2:
        raise BenchError("the sweep found fewer than two transitions from code 1")
    top = max(found)
    gaps = [k for k in range(1, top) if k not in transitions]
    if gaps:
        raise BenchError(f"no transition for codes {gaps[:5]} below code {top}")
    edges = [transitions[k] for k in range(1, top + 1)]
    width = (edges[-1] - edges[0]) / (top - 1)
    if width <= 0:
        raise BenchError("the last transition is not above the first")
    dnl = [(edges[k + 1] - edges[k]) / width - 1 for k in range(top - 1)]
    dnl += [-1.0] * (codes - top)
    inl = [(edges[k] - edges[0] - k * width) / width for k in range(top)]
    return dnl, inl, width


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def expand(text):
    """The deck with the project's own includes written in and $ROOT set,
    since ngspice passes $ROOT on to d_cosim unread."""
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += expand((ROOT / match.group(1)).read_text()).splitlines()
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


PROGRAM = re.compile(r'sim_args=\["([^"]+)"\]')


def local_programs(text, folder):
    """The deck with each d_cosim program copied into the run's folder and
    named there relatively: ngspice lowercases a .model line, so a program
    under a path with capitals is not found."""
    def local(match):
        source = Path(match.group(1))
        if not source.is_file():
            raise BenchError(f"the d_cosim program {source} is not built")
        target = source.name.lower()
        shutil.copyfile(source, folder / target)
        return f'sim_args=["./{target}"]'
    return PROGRAM.sub(local, text)


def run_deck(name, path, work, env, params=None):
    """Run one deck through the corner's header and netlist; its figures.
    params replaces whole .param lines of the deck."""
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    text = expand((ROOT / path).read_text())
    for old, new in (params or {}).items():
        if text.count(old) != 1:
            raise BenchError(f"{path} does not hold the line {old!r} once")
        text = text.replace(old, new)
    lines = local_programs(text, folder).splitlines()
    text = "\n".join([lines[0],
                      f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}",
                      *lines[1:]]) + "\n"
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if line.lstrip().startswith("Error") or "mismatched XSPICE" in line]
    if run.returncode != 0 or errors:
        raise BenchError(f"{name} failed, see {folder / (name + '.log')}")
    return figures(log)


def run_model(values, i_ref, work):
    (work / "model_params.svh").write_text(params_svh(values))
    program = work / "model_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", f"-DI_REF={i_ref:.9e}", "-I", str(work), "-o", str(program),
         *[str(ROOT / source) for source in SOURCES]],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stdout}{compile_run.stderr}")
    run = subprocess.run(
        ["vvp", "-n", str(program), f"+steps={STEPS}", f"+halvings={HALVINGS}", f"+i_max={I_MAX:.6e}"],
        cwd=work, capture_output=True, text=True)
    (work / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"the model run failed, see {work / 'model_tb.log'}")
    return read_codes((work / "model_codes.txt").read_text())


def write_transfer(path, transitions, dnl, inl):
    """One row a transition found; code k's DNL is the width from k to k+1."""
    rows = ["code,transition_ua,dnl_lsb,inl_lsb"]
    for k in range(1, len(inl) + 1):
        width = f"{dnl[k - 1]:.6f}" if k <= len(dnl) else ""
        rows.append(f"{k},{transitions[k] * 1e6:.9f},{width},{inl[k - 1]:.6f}")
    path.write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-transistors", action="store_true",
                        help="model only, without the transistor conversion set")
    parser.add_argument("--jobs", type=int, default=1, help="simulations run side by side")
    options = parser.parse_args()

    env = os.environ
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not env.get(key):
            sys.exit(f"model: {key} is not set; run the bench through signoff")
    work = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    try:
        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            conversions = {}
            if not options.no_transistors:
                conversions = {tag: pool.submit(run_deck, f"conversion_{tag}", CONVERSION_DECK, work, env,
                                                {CONVERSION_PARAM: f".param icell = {current}"})
                               for tag, current in CURRENTS.items()}
            jobs = {name: pool.submit(run_deck, name, path, work, env)
                    for name, path in BLOCK_DECKS.items()}
            blocks = {name: job.result() for name, job in jobs.items()}
            values, i_ref = parameters(blocks, vdd)
            codes, transitions, missing = run_model(values, i_ref, work)
            dnl, inl, width = linearity(transitions)
            write_transfer(work / "transfer.csv", transitions, dnl, inl)
            transistor = None
            if conversions:
                found = {tag: job.result() for tag, job in conversions.items()}
                transistor = [(figure(found[tag], "code", "zero"), figure(found[tag], "overrange", "zero"))
                              for tag in CURRENTS]
    except BenchError as error:
        sys.exit(f"model: {error}")

    for name, value in values.items():
        print(f"param_{name.lower()} = {value:.6g}")
    print(f"i_ref_a = {i_ref:.9g}")
    print(f"lsb_na = {width * 1e9:.6g}")
    print(f"missing_codes = {len([k for k in missing if k <= CODES])}")
    for (current, code, _), tag in zip(codes, ("025", "100", "175")):
        print(f"code_{tag} = {code}")
    print(f"dnl_lsb = {abs(worst(dnl)):.4f}")
    print(f"inl_lsb = {abs(worst(inl)):.4f}")
    print(f"dnl_signed_lsb = {worst(dnl):.4f}")
    print(f"inl_signed_lsb = {worst(inl):.4f}")
    if transistor is not None:
        for (_, code, _), (other, flag), tag in zip(codes, transistor, CURRENTS):
            print(f"transistor_code_{tag} = {other:.0f}")
            print(f"transistor_overrange_{tag} = {flag:.0f}")
            print(f"agree_{tag}_lsb = {code - other:.0f}")


if __name__ == "__main__":
    main()
