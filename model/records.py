#!/usr/bin/env python3
"""Long records of the Noureg model under Verilator, outside CI: supply rejection, line transients, load steps.

The parameters come from the model command bench at one corner (signoff sim ... model), or from a
parameter file given on the command line. The records bench model/noureg_records.sv is built once and
runs each record into a table of levels; this script checks every table, takes the figures from it and
judges those that fall under a row of the specification. A missing, short or garbled table fails the run
(exit 1); a figure that misses its limit is printed as missed and leaves the exit status at 0.
"""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import command  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "noureg.toml")
MODEL_RUNS = os.path.join(ROOT, "build", "signoff", "records")
SOURCES = [os.path.join(HERE, "noureg_model.sv"), os.path.join(HERE, "noureg_records.sv")]
RECORDS = ("psrr", "line", "steps")

RIPPLE = 10e-3
RIPPLE_TOLERANCE = 0.01
FINAL_SPAN_US = 10.0
KEY_TOLERANCE = 1e-6

COLUMNS = {
    "psrr": ["cext_pf", "frequency_hz", "periods", "vin_amplitude_v", "vout_amplitude_v"],
    "line": ["mode", "load_ma", "vin_from_v", "vin_to_v", "edge_us", "hold_us", "before_v", "lowest_v", "highest_v",
             "after_v", "settle_us"],
    "steps": ["cext_pf", "from_ma", "to_ma", "edge_us", "before_v", "lowest_v", "loaded_v", "highest_v", "after_v"],
}
KEYS = {
    "psrr": ["cext_pf", "frequency_hz"],
    "line": ["mode", "load_ma", "vin_from_v", "vin_to_v", "edge_us"],
    "steps": ["cext_pf", "from_ma", "to_ma", "edge_us"],
}
TEXT_COLUMNS = {"mode"}

# The cases that the bench runs, in its order
CAPACITORS_PF = (0.0, 100.0)
FREQUENCIES = tuple(decade * digit for decade in (1e3, 1e4, 1e5, 1e6) for digit in (1, 2, 5)) + (1e7,)
LINE_CONDITIONS = (("full", 1.0), ("full", 15.0), ("eco", 1.0))
LINE_EDGES_US = (1.0, 10.0, 1000.0)
STEPS = ((1.0, 2.0, 1.0), (1.0, 4.0, 1.0), (1.0, 8.0, 1.0), (1.0, 15.0, 1.0), (0.0, 15.0, 1.0), (1.0, 15.0, 0.1),
         (1.0, 15.0, 10.0))
EXPECTED = {
    "psrr": [(capacitor, frequency) for capacitor in CAPACITORS_PF for frequency in FREQUENCIES],
    "line": [(mode, load, *supplies, edge) for mode, load in LINE_CONDITIONS for edge in LINE_EDGES_US
             for supplies in ((2.2, 2.7), (2.7, 2.2))],
    "steps": [(capacitor, *step) for capacitor in CAPACITORS_PF for step in STEPS],
}

# The specification's conditions: PSRR at 100 kHz, undershoot for 1 to 15 mA in 1 us
JUDGED_FREQUENCY = 100e3
JUDGED_STEP = (1.0, 15.0, 1.0)
LIMIT_NAMES = ("limit_vout_min", "limit_vout_max", "limit_undershoot", "limit_psrr")


class BadTable(Exception):
    """A table or limits file that is missing, short or can't be read."""


class RunFailed(Exception):
    """The model command bench, the build or a record's run failed."""


# Tables

def read_table(path, record):
    """The rows of a record's table as dicts, in the bench's order of cases; anything else raises BadTable."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream.read().split("\n") if line.strip()]
    except OSError as error:
        raise BadTable(f"{path}: {error.strerror}") from None
    columns = COLUMNS[record]
    if not lines or lines[0] != columns:
        raise BadTable(f"{path}: the header is not {' '.join(columns)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise BadTable(f"{path}, line {number}: {len(words)} words where {len(columns)} are expected")
        row = {}
        for column, word in zip(columns, words):
            if column in TEXT_COLUMNS:
                row[column] = word
                continue
            try:
                value = float(word)
            except ValueError:
                raise BadTable(f"{path}, line {number}: {column} is {word}, not a number") from None
            if not math.isfinite(value):
                raise BadTable(f"{path}, line {number}: {column} is {word}")
            row[column] = value
        rows.append(row)

    expected = EXPECTED[record]
    if len(rows) != len(expected):
        raise BadTable(f"{path}: {len(rows)} rows where the record has {len(expected)} cases")
    for number, (row, key) in enumerate(zip(rows, expected), start=2):
        found = tuple(row[column] for column in KEYS[record])
        if not all(a == b if isinstance(b, str) else math.isclose(a, b, rel_tol=KEY_TOLERANCE, abs_tol=KEY_TOLERANCE)
                   for a, b in zip(found, key)):
            raise BadTable(f"{path}, line {number}: the case {found} where {key} is expected")
    return rows


def read_limits(path):
    """The limits file beside the parameters: 'name number' lines, with the four limits the records judge."""
    limits = {}
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BadTable(f"{path}: {error.strerror}") from None
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            value = float(words[1]) if len(words) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BadTable(f"{path}, line {number}: expected a name and a number: {line.strip()}")
        if words[0] in limits:
            raise BadTable(f"{path}, line {number}: {words[0]} is given twice")
        limits[words[0]] = value
    if missing := [name for name in LIMIT_NAMES if name not in limits]:
        raise BadTable(f"{path} lacks {', '.join(missing)}")
    return limits


# Figures

def psrr_db(vin_amplitude, vout_amplitude):
    """Supply rejection in dB from the ripple's amplitude on VIN and on VOUT."""
    if not (vin_amplitude > 0 and vout_amplitude > 0):
        raise BadTable(f"amplitudes of {vin_amplitude:.4g} V on VIN and {vout_amplitude:.4g} V on VOUT give no rejection")
    return 20 * math.log10(vin_amplitude / vout_amplitude)


def psrr_figures(rows):
    figures = []
    for row in rows:
        if abs(row["vin_amplitude_v"] - RIPPLE) > RIPPLE_TOLERANCE * RIPPLE:
            raise BadTable(f"the ripple on VIN at {row['frequency_hz']:g} Hz is {row['vin_amplitude_v'] * 1e3:.4g} mV, "
                           f"not {RIPPLE * 1e3:g} mV")
        figures.append({"cext_pf": row["cext_pf"], "frequency_hz": row["frequency_hz"],
                        "psrr_db": psrr_db(row["vin_amplitude_v"], row["vout_amplitude_v"])})
    return figures


def step_figures(rows):
    """Undershoot below and release overshoot above the level before the step, and the loaded level's shift."""
    figures = []
    for row in rows:
        case = f"{row['from_ma']:g} to {row['to_ma']:g} mA in {row['edge_us']:g} us, cext {row['cext_pf']:g} pF"
        if not row["lowest_v"] < row["before_v"] < row["highest_v"]:
            raise BadTable(f"{case}: VOUT's extremes {row['lowest_v']:.6g} and {row['highest_v']:.6g} V don't "
                           f"bracket its level {row['before_v']:.6g} V before the step")
        figures.append({**{key: row[key] for key in KEYS["steps"]},
                        "undershoot_mv": (row["before_v"] - row["lowest_v"]) * 1e3,
                        "overshoot_mv": (row["highest_v"] - row["before_v"]) * 1e3,
                        "load_shift_mv": (row["loaded_v"] - row["before_v"]) * 1e3})
    return figures


def line_figures(rows):
    """VOUT's rise and dip about its level before each VIN event, the shift of its level, and settling."""
    figures = []
    for row in rows:
        if not 0 <= row["settle_us"] < row["hold_us"] - FINAL_SPAN_US:
            raise BadTable(f"{row['mode']} {row['load_ma']:g} mA, VIN {row['vin_from_v']:g} to {row['vin_to_v']:g} V "
                           f"in {row['edge_us']:g} us: settling of {row['settle_us']:g} us is not inside the "
                           f"{row['hold_us']:g} us hold less its last {FINAL_SPAN_US:g} us")
        figures.append({**{key: row[key] for key in KEYS["line"]},
                        "rise_mv": (row["highest_v"] - row["before_v"]) * 1e3,
                        "dip_mv": (row["before_v"] - row["lowest_v"]) * 1e3,
                        "shift_mv": (row["after_v"] - row["before_v"]) * 1e3,
                        "settle_us": row["settle_us"], "lowest_v": row["lowest_v"], "highest_v": row["highest_v"]})
    return figures


# Judgement

def judge(tables, figures, limits):
    """(label, value, unit, 'at least' or 'at most', bound, met) for each figure under a row of the specification."""
    verdicts = []

    def add(label, value, unit, side, bound):
        met = value >= bound if side == "at least" else value <= bound
        verdicts.append((label, value, unit, side, bound, met))

    if "psrr" in figures:
        for figure in figures["psrr"]:
            if math.isclose(figure["frequency_hz"], JUDGED_FREQUENCY):
                add(f"PSRR at 100 kHz, 8 mA, cext {figure['cext_pf']:g} pF", figure["psrr_db"], "dB", "at least",
                    limits["limit_psrr"])
    if "steps" in figures:
        for figure in figures["steps"]:
            if tuple(figure[key] for key in ("from_ma", "to_ma", "edge_us")) == JUDGED_STEP:
                add(f"undershoot, 1 to 15 mA in 1 us, cext {figure['cext_pf']:g} pF", figure["undershoot_mv"], "mV",
                    "at most", limits["limit_undershoot"] * 1e3)

    # settled levels, and the extremes through the line events
    settled = {"line": ("before_v", "after_v"), "steps": ("before_v", "loaded_v", "after_v")}
    for record, what in (("line", "the line events"), ("steps", "the load steps")):
        if record in tables:
            levels = [row[key] for row in tables[record] for key in settled[record]]
            add(f"settled output over {what}, lowest", min(levels), "V", "at least", limits["limit_vout_min"])
            add(f"settled output over {what}, highest", max(levels), "V", "at most", limits["limit_vout_max"])
    if "line" in tables:
        add("output through the line events, lowest", min(row["lowest_v"] for row in tables["line"]), "V", "at least",
            limits["limit_vout_min"])
        add("output through the line events, highest", max(row["highest_v"] for row in tables["line"]), "V", "at most",
            limits["limit_vout_max"])
    return verdicts


# Summary

def summary(corner, figures, verdicts, failures):
    mark = f"model, {corner}"
    lines = []
    if "psrr" in figures:
        lines += [f"Supply rejection, full mode, 8 mA, 10 mV sine on VIN ({mark})",
                  f"{'frequency_hz':>12}  {'cext_0_db':>10}  {'cext_100p_db':>12}"]
        by_frequency = {}
        for figure in figures["psrr"]:
            by_frequency.setdefault(figure["frequency_hz"], {})[figure["cext_pf"]] = figure["psrr_db"]
        for frequency, found in by_frequency.items():
            lines.append(f"{frequency:>12g}  {found[0.0]:>10.2f}  {found[100.0]:>12.2f}")
        lines.append("")
    if "line" in figures:
        lines += [f"Line transients, VIN between 2.2 and 2.7 V, no external capacitor ({mark})",
                  f"{'mode':<5} {'load_ma':>7} {'vin_from':>8} {'vin_to':>6} {'edge_us':>7} {'rise_mv':>8} {'dip_mv':>7} "
                  f"{'shift_mv':>8} {'settle_us':>9} {'lowest_v':>9} {'highest_v':>9}"]
        for f in figures["line"]:
            lines.append(f"{f['mode']:<5} {f['load_ma']:>7g} {f['vin_from_v']:>8g} {f['vin_to_v']:>6g} {f['edge_us']:>7g} "
                         f"{f['rise_mv']:>8.2f} {f['dip_mv']:>7.2f} {f['shift_mv']:>8.3f} {f['settle_us']:>9.2f} "
                         f"{f['lowest_v']:>9.5f} {f['highest_v']:>9.5f}")
        lines.append("")
    if "steps" in figures:
        lines += [f"Load steps, full mode, VIN at the corner's supply ({mark})",
                  f"{'cext_pf':>7} {'from_ma':>7} {'to_ma':>5} {'edge_us':>7} {'undershoot_mv':>13} {'overshoot_mv':>12} "
                  f"{'load_shift_mv':>13}"]
        for f in figures["steps"]:
            lines.append(f"{f['cext_pf']:>7g} {f['from_ma']:>7g} {f['to_ma']:>5g} {f['edge_us']:>7g} "
                         f"{f['undershoot_mv']:>13.2f} {f['overshoot_mv']:>12.2f} {f['load_shift_mv']:>13.3f}")
        lines.append("")
    if verdicts:
        lines.append(f"Against the specification ({mark})")
        for label, value, unit, side, bound, met in verdicts:
            digits = ".4f" if unit == "V" else ".2f"
            lines.append(f"{label}: {value:{digits}} {unit}, {side} {bound:g} {unit}: {'met' if met else 'MISSED'}")
        lines.append("")
    for record, error in failures.items():
        lines.append(f"record {record} FAILED: {error}")
    return "\n".join(lines).rstrip("\n") + "\n"


def evaluate(folder, limits_path, records=RECORDS):
    """Tables, figures, verdicts and failures of the records' tables in folder."""
    limits = read_limits(limits_path)
    tables, figures, failures = {}, {}, {}
    measures = {"psrr": psrr_figures, "line": line_figures, "steps": step_figures}
    for record in records:
        try:
            tables[record] = read_table(os.path.join(folder, f"{record}.txt"), record)
            figures[record] = measures[record](tables[record])
        except BadTable as error:
            tables.pop(record, None)
            failures[record] = str(error)
    return tables, figures, judge(tables, figures, limits), failures


# Runs

def model_parameters(corner, log_path):
    """Runs the model command bench at the corner; the parameter and limits files it leaves."""
    started = time.time()
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", MODEL_RUNS, "-j", "1"]
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RunFailed(f"the model command bench failed (exit {done.returncode}); see {log_path}")
    folder = os.path.join(MODEL_RUNS, "spec", "model", corner)
    paths = [os.path.join(folder, name) for name in ("parameters.txt", "limits.txt")]
    for path in paths:
        if not os.path.isfile(path) or os.path.getmtime(path) < started:
            raise RunFailed(f"the model command bench left no fresh {path}; see {log_path}")
    return paths


def build(folder):
    try:
        return command.verilate("noureg_records", SOURCES, os.path.join(folder, "bench_build"), os.path.join(folder, "build.log"))
    except command.CommandFailed as error:
        raise RunFailed(str(error)) from None


def run_record(program, parameters, folder, record):
    """Runs one record into folder/record.txt, removed first so that no older table is read."""
    table = os.path.join(folder, f"{record}.txt")
    if os.path.exists(table):
        os.remove(table)
    log_path = os.path.join(folder, f"{record}.log")
    started = time.time()
    with open(log_path, "w") as log:
        done = subprocess.run([program, f"+parameters={parameters}", f"+record={record}", f"+output={table}"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise RunFailed(f"the {record} record stopped (exit {done.returncode}); see {log_path}")
    return time.time() - started


def corner_of(parameters, given):
    """The corner that the parameter file's header names, which must agree with the one given."""
    try:
        with open(parameters) as stream:
            first = stream.readline()
    except OSError as error:
        raise RunFailed(f"{parameters}: {error.strerror}") from None
    match = re.match(r"#.* parameters at (\S+?),", first)
    if match and given and match[1] != given:
        raise RunFailed(f"{parameters} holds the parameters of {match[1]}, not {given}")
    if not (match or given):
        raise RunFailed(f"{parameters} names no corner; give it with --corner")
    return match[1] if match else given


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", help="corner of the model command bench (default tt)")
    parser.add_argument("--parameters", help="an existing parameter file, in place of the model command bench")
    parser.add_argument("--limits", help="the limits file (default limits.txt beside the parameters)")
    parser.add_argument("--tables", help="judge the tables already in this folder, without running anything")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "records"), help="folder for the build and tables")
    parser.add_argument("--jobs", type=int, default=2, help="records run at once (default 2)")
    options = parser.parse_args(arguments)

    try:
        if options.tables:
            if not options.limits:
                raise RunFailed("--tables needs --limits")
            corner = options.corner or "unknown corner"
            tables, figures, verdicts, failures = evaluate(options.tables, options.limits)
            print(summary(corner, figures, verdicts, failures), end="")
            return 1 if failures else 0

        out = os.path.abspath(options.out)
        os.makedirs(out, exist_ok=True)
        started = time.time()
        if options.parameters:
            parameters = os.path.abspath(options.parameters)
            limits = os.path.abspath(options.limits or os.path.join(os.path.dirname(parameters), "limits.txt"))
            origin = f"given: {parameters}"
        else:
            parameters, limits = model_parameters(options.corner or "tt", os.path.join(out, "signoff.log"))
            origin = f"model command bench at {options.corner or 'tt'}: {parameters}"
        corner = corner_of(parameters, options.corner)
        read_limits(limits)
        fitted = time.time()

        program = build(out)
        built = time.time()
        durations = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            runs = {record: pool.submit(run_record, program, parameters, out, record) for record in RECORDS}
        failures = {}
        for record, run in runs.items():
            try:
                durations[record] = run.result()
            except RunFailed as error:
                failures[record] = str(error)
        tables, figures, verdicts, found = evaluate(out, limits, [r for r in RECORDS if r not in failures])
        failures.update(found)
    except (RunFailed, BadTable) as error:
        print(f"records.py: {error}", file=sys.stderr)
        return 1

    text = (f"Noureg model records at {corner} (model, {corner})\n"
            f"parameters: {origin}\nlimits: {limits}\n\n" + summary(corner, figures, verdicts, failures))
    with open(os.path.join(out, "summary.txt"), "w") as stream:
        stream.write(text)
    print(text, end="")
    print(f"times: parameters {fitted - started:.0f} s, build {built - fitted:.0f} s, "
          + ", ".join(f"{record} {seconds:.0f} s" for record, seconds in durations.items())
          + f", total {time.time() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
