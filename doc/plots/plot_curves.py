#!/usr/bin/env python3
"""Datasheet curves of the Noureg regulator, from the run folders that signoff sim leaves."""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
from measure import BadData, NoFigure  # noqa: E402

CORNER = "tt"
CAPTION = "tt, transistors, extracted core"
NOMINAL = "supply 2.5 V, 27 C."
SWEPT = "27 C. VIN = VSUP less 1 Ω x input current."
NOMINAL_SUPPLY = 2.5
WIDTH, HEIGHT, DPI = 6.4, 4.8, 100
MODES = {"full": 15e-3, "eco": 1e-3}
LOOP_LOADS = {1: ("0", "15m"), 0: ("0", "1m")}
CAPACITORS = ("0", "100p")
PSRR_FREQUENCIES = (1e3, 100e3, 1e6)
STEP_LEAD, STEP_SPAN = 1e-6, 5e-6
STARTUP_SPAN = 60e-6


class Missing(Exception):
    """A tool or an input that the plots need is not there."""


# Run folders

def run_folder(runs, bench, name):
    folder = os.path.join(runs, bench, name)
    if not os.path.isdir(folder):
        raise Missing(f"no run folder {folder}: run signoff sim on {bench} at {CORNER} into it first")
    return folder


def capacitor_label(cext):
    return "no external C" if cext == "0" else f"{cext[:-1]} pF external"


def hertz_label(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def load_label(iload):
    return "no load" if iload == "0" else f"{iload[:-1]} mA"


# DC regulation

def dcreg_curves(folder, mode):
    """VOUT over the supply at each load, from one mode's DC sweep: [(load, supplies, vouts)].

    ngspice writes the nested sweep as one block of supply points after another, one block a load.
    """
    name = f"dcreg_{mode}.dat"
    table = measure.read_table(folder, name)
    supply, vout, load = (measure.column(table, label, name) for label in ("v-sweep", "v(vout)", "i(vsense)"))

    blocks, start = [], 0
    for index in range(1, len(supply) + 1):
        if index == len(supply) or supply[index] < supply[index - 1]:
            blocks.append(range(start, index))
            start = index
    curves = []
    for block in blocks:
        loads = [load[index] for index in block]
        if max(loads) - min(loads) > 1e-9:
            raise BadData(f"{name} changes load inside one supply sweep, {min(loads):.4g} to {max(loads):.4g} A")
        curves.append((loads[0], [supply[index] for index in block], [vout[index] for index in block]))

    if len(curves) < 2:
        raise BadData(f"{name} holds {len(curves)} load, and load regulation needs two or more")
    grid = curves[0][1]
    if len(grid) < 2:
        raise BadData(f"{name} holds one supply point a load, and line regulation needs two or more")
    for current, supplies, _ in curves:
        if supplies != grid:
            raise BadData(f"{name} sweeps the supply over other points at {current * 1e3:.4g} mA")
    if any(later[0] <= earlier[0] for earlier, later in zip(curves, curves[1:])):
        raise BadData(f"{name} does not step the load upwards")
    return curves


def by_supply(curves):
    """The same points turned around: [(supply, loads, vouts)]."""
    loads = [current for current, _, _ in curves]
    return [(supply, loads, [vouts[index] for _, _, vouts in curves]) for index, supply in enumerate(curves[0][1])]


def load_regulation(loads, vouts):
    """Output drop from the lightest to the heaviest load over the load span, in mV/mA (V/A)."""
    return (vouts[0] - vouts[-1]) / (loads[-1] - loads[0])


def line_regulation(supplies, vouts):
    """Output change from the lowest to the highest supply over the supply span, in mV/V."""
    return (vouts[-1] - vouts[0]) / (supplies[-1] - supplies[0]) * 1e3


def dcreg_figures(folder):
    """Curves of both modes and their regulation figures, after measure's own checks of the sweep."""
    figures, _ = measure.measure_dcreg(folder)
    result = {"vout": dict(figures)}
    for mode in MODES:
        curves = dcreg_curves(folder, mode)
        result[mode] = {
            "curves": curves,
            "load": [(supply, load_regulation(loads, vouts)) for supply, loads, vouts in by_supply(curves)],
            "line": [(current, line_regulation(supplies, vouts)) for current, supplies, vouts in curves],
        }
    return result


# Loop gain

def loop_bode(folder):
    """Frequencies, loop gain in dB and its phase in degrees, unwrapped from near 0 at the bottom."""
    voltage, current = measure.read_table(folder, "loop_voltage.dat"), measure.read_table(folder, "loop_current.dat")
    frequencies = measure.scale(voltage, "frequency", "loop_voltage.dat", 10)
    if measure.scale(current, "frequency", "loop_current.dat", 10) != frequencies:
        raise BadData("the two probe runs are not at the same frequencies")
    v_load = measure.column(voltage, "v(gatei)", "loop_voltage.dat", complex)
    v_drive = measure.column(voltage, "v(gateo)", "loop_voltage.dat", complex)
    i_probe = measure.column(current, "i(vprobe)", "loop_current.dat", complex)
    gains = [measure.tian_loop_gain(*point) for point in zip(v_load, v_drive, i_probe)]
    if any(gain == 0 for gain in gains):
        raise BadData("the loop gain is exactly zero at some frequency")
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = measure.unwrap([math.degrees(math.atan2(gain.imag, gain.real)) for gain in gains])
    return frequencies, magnitudes, phases


def loop_figures(folder):
    figures, notes = measure.measure_loop(folder)
    return dict(figures), notes


# Supply rejection

def psrr_run(folder, frequencies=PSRR_FREQUENCIES):
    """The PSRR curve in dB, positive where the output moves less than the input, and its value at
    each of the given frequencies."""
    measure.read_operating_point(folder, "psrr_op.dat", measure.AC_BAND)
    table = measure.read_table(folder, "psrr.dat")
    sweep = measure.scale(table, "frequency", "psrr.dat")
    v_in = measure.column(table, "v(vin)", "psrr.dat", complex)
    v_out = measure.column(table, "v(vout)", "psrr.dat", complex)
    curve = [measure.psrr_db(sweep, v_in, v_out, frequency) for frequency in sweep]
    points = [(frequency, measure.psrr_db(sweep, v_in, v_out, frequency)) for frequency in frequencies]
    return sweep, curve, points


# Transients

def step_run(folder):
    """Waveforms of the load step, the times of the step and the release, and measure's figures."""
    table = measure.read_table(folder, "step.dat")
    times = measure.scale(table, "time", "step.dat")
    vout, load = measure.column(table, "v(vout)", "step.dat"), measure.column(table, "i(vsense)", "step.dat")
    step, release = measure.expect_edges(measure.edges(times, load, "i(vsense)", 1e-3), [1, -1], "the load")
    figures, _ = measure.measure_step(folder)
    return {"times": times, "vout": vout, "load": load, "step": step, "release": release, "figures": dict(figures)}


def startup_run(folder):
    """Waveforms of the start-up, the time EN rises, and measure's figures."""
    table = measure.read_table(folder, "startup.dat")
    times = measure.scale(table, "time", "startup.dat")
    enable, vout = measure.column(table, "v(en)", "startup.dat"), measure.column(table, "v(vout)", "startup.dat")
    (rise,) = measure.expect_edges(measure.edges(times, enable, "v(en)", 1.0), [1], "EN")
    figures, notes = measure.measure_startup(folder)
    return {"times": times, "enable": enable, "vout": vout, "rise": rise, "figures": dict(figures), "notes": notes}


def model_step_runs(folder):
    """The model's two load steps, by external capacitor, from the waveform that its testbench writes."""
    name = "model_step.dat"
    table = measure.read_table(folder, name)
    times = measure.scale(table, "time", name, 100)
    columns = [measure.column(table, label, name) for label in ("cext", "load", "vout")]
    found = {}
    for cext, label in ((0.0, "0"), (100e-12, "100p")):
        rows = [(time, load, vout) for time, (capacitance, load, vout) in zip(times, zip(*columns)) if math.isclose(capacitance, cext, abs_tol=1e-15)]
        if len(rows) < 100:
            raise BadData(f"{name} has {len(rows)} points with cext {label}, fewer than 100")
        run_times, load, vout = (list(values) for values in zip(*rows))
        step, release = measure.expect_edges(measure.edges(run_times, load, "load", 1e-3), [1, -1], "the model's load")
        found[label] = {"times": run_times, "vout": vout, "load": load, "step": step, "release": release}
    return found


def model_comparison(folder):
    """The model's steps and the transistor steps that its command ran at the same corner."""
    model = model_step_runs(folder)
    transistors = {cext: step_run(os.path.join(folder, "transistors", f"step_cext_{cext}")) for cext in CAPACITORS}
    return {"model": model, "transistors": transistors}


# Reading every run

def take(reader, runs, bench, name):
    """The reader's result on one run folder, with the folder named in any complaint."""
    folder = run_folder(runs, bench, name)
    try:
        return reader(folder)
    except BadData as problem:
        raise BadData(f"{folder}: {problem}") from None
    except NoFigure as refusal:
        raise NoFigure(f"{folder}: {refusal}") from None


def read_runs(runs):
    data = {"dcreg": take(dcreg_figures, runs, "dcreg", CORNER), "loop": {}, "psrr": {}, "step": {}, "startup": {}}
    for mode, loads in LOOP_LOADS.items():
        for iload in loads:
            for cext in CAPACITORS:
                name = f"{CORNER}_cext_{cext}_iload_{iload}_mode_{mode}"
                figures, notes = take(loop_figures, runs, "loop", name)
                data["loop"][mode, iload, cext] = (take(loop_bode, runs, "loop", name), figures, notes)
    for cext in CAPACITORS:
        data["psrr"][cext] = take(psrr_run, runs, "psrr", f"{CORNER}_cext_{cext}")
        data["step"][cext] = take(step_run, runs, "step", f"{CORNER}_cext_{cext}")
        for mode in (1, 0):
            data["startup"][mode, cext] = take(startup_run, runs, "startup", f"{CORNER}_cext_{cext}_mode_{mode}")
    return data


# Plotting

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise Missing("matplotlib is missing: install Debian's python3-matplotlib and run this with /usr/bin/python3") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot as plot
    return plot


def new_figure(plot, rows=1, columns=1, **options):
    figure, axes = plot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), squeeze=False, **options)
    for axis in axes.flat:
        axis.grid(True, which="major", linewidth=0.5, alpha=0.6)
        axis.grid(True, which="minor", linewidth=0.3, alpha=0.25)
    return figure, axes


def volts(axis):
    """Ticks on round steps of VOUT, so that four decimals show them exactly."""
    from matplotlib import ticker
    axis.yaxis.set_major_locator(ticker.MaxNLocator(steps=[1, 2, 5, 10]))
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%.4f"))


def hertz(axis):
    from matplotlib import ticker
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(ticker.EngFormatter(unit="Hz"))


def finish(plot, figure, title, source, record, path, note=NOMINAL, right=1.0, after=None):
    figure.suptitle(title, fontsize=11)
    footer = f"{CAPTION}, {note}\nRecord {record}, runs {source}"
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.05, right, 1))
    if after:
        after(figure)
    figure.savefig(path, dpi=DPI)
    plot.close(figure)
    return path


def plot_load_regulation(plot, dcreg, source, record, path):
    from matplotlib import cm, colors
    figure, axes = new_figure(plot, 1, 2)
    supplies = [supply for supply, _, _ in by_supply(dcreg["full"]["curves"])]
    half = (supplies[1] - supplies[0]) / 2
    scale = cm.ScalarMappable(colors.BoundaryNorm([supplies[0] - half] + [supply + half for supply in supplies], 256),
                              plot.get_cmap("viridis"))
    for axis, mode in zip(axes[0], MODES):
        for supply, loads, vouts in by_supply(dcreg[mode]["curves"]):
            axis.plot([load * 1e3 for load in loads], vouts, marker=".", color=scale.to_rgba(supply))
        axis.set_title(f"{mode} mode", fontsize=10)
        axis.set_xlabel("load current (mA)")
        volts(axis)
    axes[0][0].set_ylabel("VOUT (V)")

    # the bar goes in after the layout, which can't place it
    def bar(figure):
        figure.colorbar(scale, cax=figure.add_axes((0.9, 0.2, 0.02, 0.65)), ticks=supplies[::2]).set_label("supply source VSUP (V)")

    return finish(plot, figure, "Load regulation", source, record, path,
                  note=SWEPT, right=0.88, after=bar)


def plot_line_regulation(plot, dcreg, source, record, path):
    figure, axes = new_figure(plot, 1, 2)
    colours = plot.get_cmap("plasma")
    for axis, mode in zip(axes[0], MODES):
        curves = dcreg[mode]["curves"]
        for index, (load, supplies, vouts) in enumerate(curves):
            axis.plot(supplies, vouts, marker=".", color=colours(0.85 * index / (len(curves) - 1)), label=f"{load * 1e3:g} mA")
        axis.set_title(f"{mode} mode", fontsize=10)
        axis.set_xlabel("supply source VSUP (V)")
        axis.legend(title="load", fontsize=7, title_fontsize=7, loc="lower right")
        volts(axis)
    axes[0][0].set_ylabel("VOUT (V)")
    return finish(plot, figure, "Line regulation", source, record, path, note=SWEPT)


def plot_loop(plot, loop, mode, source, record, path):
    figure, axes = new_figure(plot, 2, 1, sharex=True)
    magnitude, phase = axes[0][0], axes[1][0]
    colours = {LOOP_LOADS[mode][0]: "tab:blue", LOOP_LOADS[mode][1]: "tab:red"}
    styles = {"0": "-", "100p": "--"}
    lowest = 0.0
    for iload in LOOP_LOADS[mode]:
        for cext in CAPACITORS:
            (frequencies, magnitudes, phases), figures, _ = loop[mode, iload, cext]
            label = (f"{load_label(iload)}, {capacitor_label(cext)}: "
                     f"UGF {hertz_label(figures['ugf_hz'])}, PM {figures['pm_deg']:.1f}°")
            magnitude.plot(frequencies, magnitudes, styles[cext], color=colours[iload], label=label)
            phase.plot(frequencies, phases, styles[cext], color=colours[iload])
            crossing = figures["ugf_hz"]
            magnitude.plot(crossing, 0, "o", color=colours[iload], markeredgecolor="black", markersize=4)
            phase.plot(crossing, figures["pm_deg"] - 180, "o", color=colours[iload], markeredgecolor="black", markersize=4)
            lowest = min(lowest, min(phases))
    magnitude.axhline(0, color="0.2", linewidth=0.8)
    phase.axhline(-180, color="0.2", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency")
    phase.set_yticks(range(90 * math.floor(lowest / 90), 1, 90))
    hertz(phase)
    magnitude.legend(fontsize=7, loc="lower left")
    name = "full" if mode == 1 else "eco"
    return finish(plot, figure, f"Loop gain, {name} mode, Tian probe at the pass gate", source, record, path)


def plot_psrr(plot, psrr, source, record, path):
    figure, axes = new_figure(plot)
    axis = axes[0][0]
    for cext, style in zip(CAPACITORS, ("-", "--")):
        frequencies, values, _ = psrr[cext]
        axis.plot(frequencies, values, style, label=capacitor_label(cext))
    for frequency, value in psrr["0"][2]:
        axis.plot(frequency, value, "o", color="0.2", markersize=3)
        axis.annotate(f"{value:.1f} dB", (frequency, value), textcoords="offset points", xytext=(4, 4), fontsize=7)
    hertz(axis)
    axis.set_xlabel("frequency")
    axis.set_ylabel("PSRR (dB)")
    axis.legend(fontsize=8)
    return finish(plot, figure, "Supply rejection, full mode, 8 mA", source, record, path)


def plot_step(plot, step, source, record, path):
    figure, axes = new_figure(plot, 2, 2, sharex="col", gridspec_kw={"height_ratios": (3, 1)})
    for cext, style in zip(CAPACITORS, ("-", "--")):
        run = step[cext]
        figures = run["figures"]
        for column, (edge, what) in enumerate(((run["step"], "undershoot"), (run["release"], "overshoot"))):
            start, stop = edge - STEP_LEAD, edge - STEP_LEAD + STEP_SPAN
            times, vout = measure.window(run["times"], run["vout"], start, stop)
            _, load = measure.window(run["times"], run["load"], start, stop)
            offset = [(time - edge) * 1e6 for time in times]
            axes[0][column].plot(offset, vout, style, label=f"{capacitor_label(cext)}: {what} {figures[what + '_mv']:.1f} mV")
            axes[1][column].plot(offset, [value * 1e3 for value in load], style)
    for column, title in enumerate(("1 to 15 mA", "15 to 1 mA")):
        axes[0][column].set_title(title, fontsize=10)
        axes[0][column].legend(fontsize=7, loc="lower right" if column == 0 else "upper right")
        axes[1][column].set_xlabel("time from mid-edge (µs)")
    axes[0][0].set_ylabel("VOUT (V)")
    axes[1][0].set_ylabel("load (mA)")
    return finish(plot, figure, "Load step, full mode, 1 µs edges", source, record, path)


def plot_startup(plot, startup, source, record, path):
    figure, axes = new_figure(plot, 2, 1, sharex=True, gridspec_kw={"height_ratios": (3, 1)})
    colours = {1: "tab:blue", 0: "tab:green"}
    for (mode, cext), run in startup.items():
        start, stop = 0.0, run["rise"] + STARTUP_SPAN
        times, vout = measure.window(run["times"], run["vout"], start, stop)
        name = "full" if mode == 1 else "eco"
        settle = run["figures"].get("settle_time_us")
        label = f"{name} mode, {capacitor_label(cext)}" + (f": within 1 % {settle:.1f} µs after EN" if settle is not None else "")
        style = "-" if cext == "0" else "--"
        axes[0][0].plot([time * 1e6 for time in times], vout, style, color=colours[mode], label=label)
        axes[0][0].axvline(run["rise"] * 1e6, color="0.5", linewidth=0.6)
    run = startup[1, "0"]
    times, enable = measure.window(run["times"], run["enable"], 0.0, run["rise"] + STARTUP_SPAN)
    axes[1][0].plot([time * 1e6 for time in times], enable, color="0.2")
    axes[0][0].set_ylabel("VOUT (V)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].set_ylabel("EN (V)")
    axes[1][0].set_xlabel("time (µs)")
    return finish(plot, figure, "Start-up from EN, no load", source, record, path)


def plot_model_step(plot, comparison, source, record, path):
    figure, axes = new_figure(plot, 2, 2, sharex="col", gridspec_kw={"height_ratios": (3, 1)})
    colours = {"0": "tab:blue", "100p": "tab:orange"}
    for cext in CAPACITORS:
        for kind, style in (("transistors", "-"), ("model", "--")):
            run = comparison[kind][cext]
            for column, edge in enumerate((run["step"], run["release"])):
                times, vout = measure.window(run["times"], run["vout"], edge - STEP_LEAD, edge - STEP_LEAD + STEP_SPAN)
                offset = [(time - edge) * 1e6 for time in times]
                label = f"{kind}, {capacitor_label(cext)}" if column == 0 else None
                axes[0][column].plot(offset, vout, style, color=colours[cext], label=label)
                if kind == "transistors" and cext == "0":
                    _, load = measure.window(run["times"], run["load"], edge - STEP_LEAD, edge - STEP_LEAD + STEP_SPAN)
                    axes[1][column].plot(offset, [value * 1e3 for value in load], color="0.2")
    for column, title in enumerate(("1 to 15 mA", "15 to 1 mA")):
        axes[0][column].set_title(title, fontsize=10)
        axes[1][column].set_xlabel("time from mid-edge (µs)")
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[0][0].set_ylabel("VOUT (V)")
    axes[1][0].set_ylabel("load (mA)")
    return finish(plot, figure, "Load step, real-number model against transistors", source, record, path,
                  note="model with parameters fitted at tt, supply 2.5 V, 27 C.")


def plot_all(data, runs, output, record):
    plot = pyplot()
    os.makedirs(output, exist_ok=True)
    relative = os.path.relpath(runs, ROOT) if os.path.abspath(runs).startswith(ROOT) else runs

    def source(bench, pattern):
        return os.path.join(relative, bench, pattern)

    def target(name):
        return os.path.join(output, name)

    dcreg = source("dcreg", CORNER)
    return [
        plot_load_regulation(plot, data["dcreg"], dcreg, record, target("load_regulation.png")),
        plot_line_regulation(plot, data["dcreg"], dcreg, record, target("line_regulation.png")),
        plot_loop(plot, data["loop"], 1, source("loop", f"{CORNER}_cext_{{0,100p}}_iload_{{0,15m}}_mode_1"), record, target("loop_full.png")),
        plot_loop(plot, data["loop"], 0, source("loop", f"{CORNER}_cext_{{0,100p}}_iload_{{0,1m}}_mode_0"), record, target("loop_eco.png")),
        plot_step(plot, data["step"], source("step", f"{CORNER}_cext_{{0,100p}}"), record, target("load_step.png")),
        plot_startup(plot, data["startup"], source("startup", f"{CORNER}_cext_{{0,100p}}_mode_{{0,1}}"), record, target("startup.png")),
        plot_psrr(plot, data["psrr"], source("psrr", f"{CORNER}_cext_{{0,100p}}"), record, target("psrr.png")),
    ] + ([plot_model_step(plot, data["model"], source("model", CORNER), record, target("model_step.png"))] if "model" in data else [])


# Figures read off the data

def summary(data):
    lines = []
    dcreg = data["dcreg"]
    lines.append(f"dcreg {CORNER}: VOUT {dcreg['vout']['vout_min']:.4f} to {dcreg['vout']['vout_max']:.4f} V over both modes")
    for mode, top in MODES.items():
        load = dcreg[mode]["load"]
        values = [value for _, value in load]
        supply, nominal = min(load, key=lambda point: abs(point[0] - NOMINAL_SUPPLY))
        lines.append(f"dcreg {CORNER}: load regulation, {mode} mode, 0 to {top * 1e3:g} mA: {nominal:.4f} mV/mA at {supply:.2f} V, "
                     f"{min(values):.4f} to {max(values):.4f} mV/mA over {load[0][0]:.2f} to {load[-1][0]:.2f} V")
        line = dcreg[mode]["line"]
        values = [value for _, value in line]
        lines.append(f"dcreg {CORNER}: line regulation, {mode} mode, {line[0][0] * 1e3:g} to {line[-1][0] * 1e3:g} mA: "
                     f"{min(values):.3f} to {max(values):.3f} mV/V "
                     f"({', '.join(f'{value:.3f} at {current * 1e3:g} mA' for current, value in line)})")
    for (mode, iload, cext), (_, figures, notes) in data["loop"].items():
        gain = f", GM {figures['gm_db']:.1f} dB" if "gm_db" in figures else ""
        lines.append(f"loop {CORNER} {'full' if mode == 1 else 'eco'} {load_label(iload)} cext={cext}: "
                     f"UGF {figures['ugf_hz'] / 1e6:.4g} MHz, PM {figures['pm_deg']:.1f} deg{gain}")
        lines += [f"loop {CORNER} mode={mode} iload={iload} cext={cext}: {note}" for note in notes]
    for cext, (_, _, points) in data["psrr"].items():
        lines.append(f"psrr {CORNER} 8 mA cext={cext}: " + ", ".join(f"{value:.1f} dB at {hertz_label(frequency)}" for frequency, value in points))
    for cext, run in data["step"].items():
        figures = run["figures"]
        lines.append(f"step {CORNER} cext={cext}: undershoot {figures['undershoot_mv']:.1f} mV, release overshoot {figures['overshoot_mv']:.1f} mV")
    for (mode, cext), run in data["startup"].items():
        figures = run["figures"]
        settle = f"{figures['settle_time_us']:.1f} us" if "settle_time_us" in figures else "none"
        lines.append(f"startup {CORNER} {'full' if mode == 1 else 'eco'} cext={cext}: settles to 1 % in {settle}, "
                     f"overshoot {figures.get('overshoot_pct', float('nan')):.3g} %")
        lines += [f"startup {CORNER} mode={mode} cext={cext}: {note}" for note in run["notes"]]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from the run folders of signoff sim.")
    parser.add_argument("runs", help="the spec folder that signoff sim leaves, e.g. build/signoff/plots/spec")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--record", required=True, help="the record of the run, named in each plot")
    parser.add_argument("--model", action="store_true", help="also plot the model command's load steps against its transistor steps")
    options = parser.parse_args(arguments)

    try:
        data = read_runs(options.runs)
        if options.model:
            data["model"] = take(model_comparison, options.runs, "model", CORNER)
        paths = plot_all(data, options.runs, options.output, options.record)
    except (BadData, Missing) as problem:
        print(f"plot_curves.py: {problem}", file=sys.stderr)
        return 1
    except NoFigure as refusal:
        print(f"plot_curves.py: a run is out of its operating point, so its curves mean nothing: {refusal}", file=sys.stderr)
        return 1

    for line in summary(data):
        print(line)
    for path in paths:
        print(f"wrote {path}, {os.path.getsize(path) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
