#!/usr/bin/env python3
"""Model bench: block runs, fitted parameters, the Verilator model and the transistor step at one corner."""

import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
from measure import BadData, NoFigure, measure_step  # noqa: E402

LEAF_CELLS = ["noureg_core", "noureg_pass", "noureg_fbdiv", "noureg_refdiv", "noureg_cout"]
LIMITS = os.path.join(ROOT, "signoff", "noureg.limits.toml")
CAPACITORS = {"0": 0.0, "100p": 100e-12}
NGSPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|\berror:|Timestep too small|simulation\(s\) aborted|"
                           r"no such vector|Unable to open|^Undefined parameter|not a valid .* line|"
                           r"Too (few|many) parameters for subcircuit", re.M)
MODEL_SOURCES = [os.path.join(HERE, "noureg_model.sv"), os.path.join(HERE, "noureg_bench.sv")]


class CommandFailed(Exception):
    """A simulation, the fit or the model's build or run failed."""


# Decks

def inlined(path, skipped):
    """The deck's lines with the project's includes read in, less the leaf cells that the netlist brings."""
    lines = []
    with open(path) as stream:
        text = stream.read()
    for line in text.split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            lines.append(line)
            continue
        included = os.path.normpath(os.path.join(os.path.dirname(path), match[1]))
        if included not in skipped:
            lines += inlined(included, skipped)
    return lines


def compose(deck, header, netlist, settings):
    """A deck for one run: the corner's header and netlist, then the bench with its own .param values replaced.

    The header sets vdd, so the bench's own vdd default is dropped rather than given twice.
    """
    skipped = {os.path.join(ROOT, "cells", f"{cell}.spice") for cell in LEAF_CELLS}
    body = inlined(deck, skipped)
    title, body = body[0], body[1:]
    wanted = dict(settings)
    for number, line in enumerate(body):
        if re.match(r"\s*\.param\b", line, re.I):
            kept = []
            for word in line.split()[1:]:
                name = word.split("=")[0].lower()
                if name == "vdd":
                    continue
                kept.append(f"{name}={wanted.pop(name)}" if name in wanted else word)
            body[number] = ".param " + " ".join(kept) if kept else ""
    if wanted:
        raise CommandFailed(f"{os.path.basename(deck)} has no .param for {', '.join(wanted)}")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', *body, ".end", ""])


def simulate(name, deck, settings, folder, header, netlist):
    """Run one deck in its own folder. Returns the log's text; any ngspice error raises."""
    place = os.path.join(folder, name)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "deck.sp"), "w") as stream:
        stream.write(compose(deck, header, netlist, settings))
    with open(os.path.join(place, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(place, "run.log")) as stream:
        text = stream.read()
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        raise CommandFailed(f"ngspice failed on {name} (exit {done.returncode}{', ' + found[0].strip() if found else ''}); "
                            f"see {os.path.join(place, 'run.log')}")
    return text


def block_runs(folder, header, netlist):
    benches = os.path.join(ROOT, "benches")
    for name in ("cout_value", "fbdiv_ac", "refdiv_ss", "pass_iv", "bias_start"):
        simulate(name, os.path.join(benches, f"{name}.spice"), {}, folder, header, netlist)
    for mode, loads in fit.LOAD_POINTS.items():
        for load in loads:
            settings = {"mode": 1 if mode == "full" else 0, "iload": f"{load:g}", "cext": 0}
            simulate(fit.point_folder(mode, load), os.path.join(benches, "erramp_ol.spice"), settings, folder, header, netlist)


def transistor_steps(folder, header, netlist):
    found = {}
    for label, capacitance in CAPACITORS.items():
        name = f"step_cext_{label}"
        simulate(name, os.path.join(ROOT, "benches", "step.spice"), {"cext": f"{capacitance:g}"}, folder, header, netlist)
        try:
            figures, _ = measure_step(os.path.join(folder, name))
        except (BadData, NoFigure) as error:
            raise CommandFailed(f"the transistor step with cext {label}: {error}") from None
        found[label] = dict(figures)["undershoot_mv"]
    return found


# Model

def verilate(top, sources, objects, log_path):
    """A testbench around the model, built by Verilator into objects; returns the program."""
    command = ["verilator", "--binary", "--timing", "-Wall", "-j", "1", "-CFLAGS", "-O2", "--Mdir", objects,
               "--top-module", top, "-o", top, *sources]
    with open(log_path, "w") as log:
        done = subprocess.run(command, cwd=os.path.dirname(log_path), stdout=log, stderr=subprocess.STDOUT)
    program = os.path.join(objects, top)
    if done.returncode != 0 or not os.path.isfile(program):
        raise CommandFailed(f"Verilator failed to build {top}; see {log_path}")
    return program


def build_model(folder):
    return verilate("noureg_bench", MODEL_SOURCES, os.path.join(folder, "model_build"), os.path.join(folder, "model_build.log"))


def run_model(program, parameters, limits, folder):
    """The model bench's printed figures and check lines; a fatal read or a crash raises."""
    log_path = os.path.join(folder, "model_run.log")
    with open(log_path, "w") as log:
        done = subprocess.run([program, f"+parameters={parameters}", f"+limits={limits}", "+waveform=model_step.dat"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as stream:
        text = stream.read()
    if done.returncode != 0:
        raise CommandFailed(f"the model bench stopped (exit {done.returncode}); see {log_path}")
    return model_figures(text, log_path)


def model_figures(text, where):
    figures, checks = {}, []
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                raise CommandFailed(f"{where}: {line.strip()} is not a number") from None
        elif words[:1] == ["check"]:
            if len(words) != 7 or words[3] != "at" or words[4] not in ("most", "least") or words[6] not in ("pass", "FAIL"):
                raise CommandFailed(f"{where}: a check line that can't be read: {line.strip()}")
            checks.append((words[1], words[6]))
    wanted = ["failed_checks", "checks", *(f"model_undershoot_cext_{label}_mv" for label in CAPACITORS)]
    if missing := [name for name in wanted if name not in figures]:
        raise CommandFailed(f"{where} has no {', '.join(missing)}")
    if len(checks) != figures["checks"] or sum(state == "FAIL" for _, state in checks) != figures["failed_checks"]:
        raise CommandFailed(f"{where}: the check lines and the count disagree")
    return figures, checks


def undershoot_error(model, transistors):
    """The larger relative error of the model's undershoot, in percent, over the external capacitors."""
    errors = []
    for label in CAPACITORS:
        reference = transistors[label]
        if not reference > 0:
            raise CommandFailed(f"the transistor undershoot with cext {label} is {reference:.4g} mV, so no error can be taken")
        errors.append(abs(model[f"model_undershoot_cext_{label}_mv"] - reference) / reference * 100)
    return max(errors)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, supply = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"command.py: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    runs = os.path.join(folder, "blocks")
    parameters, limits = os.path.join(folder, "parameters.txt"), os.path.join(folder, "limits.txt")
    try:
        block_runs(runs, header, netlist)
        blocks, points = fit.fit_corner(runs, supply)
        fit.write_parameters(parameters, corner, blocks, points)
        fit.write_limits(limits, LIMITS, corner)
        figures, checks = run_model(build_model(folder), parameters, limits, folder)
        transistors = transistor_steps(os.path.join(folder, "transistors"), header, netlist)
        error_pct = undershoot_error(figures, transistors)
    except (CommandFailed, fit.FitFailed, BadData) as error:
        print(f"command.py: {error}", file=sys.stderr)
        return 1

    for mode, found in points.items():
        for point in found:
            print(f"fit {mode} mode at {point['load_current'] * 1e3:g} mA: rms log error {point['fit_rms']:.3f} near the crossover, "
                  f"gate pole {point['gate_pole']:.3g} rad/s, delay {point['delay'] * 1e9:.3g} ns")
    for name, state in checks:
        if state == "FAIL":
            print(f"model check failed: {name}")
    for label in CAPACITORS:
        print(f"transistor_undershoot_cext_{label}_mv = {transistors[label]:.6g}")
    for name, value in figures.items():
        if name.startswith("model_"):
            print(f"{name} = {value:.6g}")
    print(f"undershoot_err_pct = {error_pct:.6g}")
    print(f"failed_checks = {int(figures['failed_checks'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
