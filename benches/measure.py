#!/usr/bin/env python3
"""Figures of the Noureg regulator benches, from the wrdata files that each deck leaves in its run folder."""

import cmath
import itertools
import math
import os
import re
import sys

NOMINAL_VOUT = 1.2
BIAS_FLOOR = 0.1e-6
AC_BAND = 0.01
DC_BAND = 0.10
SETTLE_START = 150e-6
SETTLE_STOP = 200e-6
SETTLE_BAND = 0.01
QUIET_LEAD = 1e-6
QUIET_SPAN = 5e-6
LOOP_TOP = 100e6
PSRR_FREQUENCY = 100e3

HERE = os.path.dirname(os.path.abspath(__file__))
CELLS = os.path.join(os.path.dirname(HERE), "cells")
OXIDE_DECK = os.path.join(HERE, "oxide.spice")
THIN_OXIDE = re.compile(r"01v8|cap_var_")


class BadData(Exception):
    """The bench left data that can't be measured: missing, garbled or not covering what the figure needs."""


class NoFigure(Exception):
    """The circuit is not in a state where the figure means anything, so none is printed."""


# wrdata files

def read_table(folder, name):
    """Columns of a file written by wrdata under wr_vecnames and wr_singlescale.

    A complex vector comes as two columns under one name (real, then imaginary), and is joined here.
    """
    path = os.path.join(folder, name)
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadData(f"{name}: {error.strerror}") from None
    if not lines:
        raise BadData(f"{name} is empty")
    header, rows = lines[0], lines[1:]
    if not rows:
        raise BadData(f"{name} has a header and no data")
    if is_number(header[0]):
        raise BadData(f"{name} has no header of vector names (set wr_vecnames)")

    values = []
    for number, words in enumerate(rows, 2):
        if len(words) != len(header):
            raise BadData(f"{name}, line {number}: {len(words)} numbers under {len(header)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BadData(f"{name}, line {number}: not a number in {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in row):
            raise BadData(f"{name}, line {number}: a value is not finite")
        values.append(row)

    columns, index = {header[0]: [row[0] for row in values]}, 1
    while index < len(header):
        label = header[index]
        if label in columns:
            raise BadData(f"{name} names {label} twice apart")
        if index + 1 < len(header) and header[index + 1] == label:
            columns[label] = [complex(row[index], row[index + 1]) for row in values]
            index += 2
        else:
            columns[label] = [row[index] for row in values]
            index += 1
    return columns


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def column(table, label, name, kind=float):
    if label not in table:
        raise BadData(f"{name} has no vector {label} (it has {', '.join(table)})")
    data = table[label]
    if kind is complex and not isinstance(data[0], complex):
        raise BadData(f"{name}: {label} is real, and a complex AC vector was expected")
    if kind is float and isinstance(data[0], complex):
        raise BadData(f"{name}: {label} is complex, and a real vector was expected")
    return data


def scale(table, label, name, points=2):
    """The first column, which must be the named scale, never falling, with enough points."""
    first = next(iter(table))
    if first != label:
        raise BadData(f"{name} runs over {first}, not {label}")
    data = table[first]
    if len(data) < points:
        raise BadData(f"{name} has {len(data)} points, fewer than {points}")
    if any(later < earlier for earlier, later in zip(data, data[1:])) or data[-1] == data[0]:
        raise BadData(f"{name}: {label} runs backwards or stands still")
    return data


# Waveforms

def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise BadData(f"{x:.6g} lies outside the data, {xs[0]:.6g} to {xs[-1]:.6g}")
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    if xs[high] == xs[low]:
        return ys[low]
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def window(times, values, start, stop):
    """The points of a waveform from start to stop, with both ends interpolated."""
    if start >= stop:
        raise BadData(f"the window {start:.6g} to {stop:.6g} s is empty")
    if start < times[0] or stop > times[-1]:
        raise BadData(f"the window {start:.6g} to {stop:.6g} s is not inside the run, {times[0]:.6g} to {times[-1]:.6g} s")
    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    points = [(start, interpolate(times, values, start)), *inside, (stop, interpolate(times, values, stop))]
    return [time for time, _ in points], [value for _, value in points]


def average(times, values, start, stop):
    """Time-weighted mean over the window, since the simulator's steps are uneven."""
    xs, ys = window(times, values, start, stop)
    area = sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))
    return area / (stop - start)


def lowest(times, values, start, stop):
    return min(window(times, values, start, stop)[1])


def highest(times, values, start, stop):
    return max(window(times, values, start, stop)[1])


def last_entry(times, values, start, stop, low, high):
    """When the waveform last enters [low, high] between start and stop and stays there up to stop.

    The waveform is linear between samples, so the entry is where it crosses the edge it came over.
    Returns None where it is outside at stop, and start where it is inside all along.
    """
    xs, ys = window(times, values, start, stop)
    if not low <= ys[-1] <= high:
        return None
    for index in range(len(ys) - 1, 0, -1):
        x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
        if not low <= y0 <= high:
            edge = high if y0 > high else low
            return x0 + (edge - y0) * (x1 - x0) / (y1 - y0)
    return start


def crossings(xs, ys, level):
    """(x, +1) where ys rises through level and (x, -1) where it falls, in order."""
    found = []
    for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]):
        if y0 < level <= y1 or y0 >= level > y1:
            found.append((x0 + (level - y0) * (x1 - x0) / (y1 - y0), 1 if y1 > y0 else -1))
    return found


def edges(times, values, name, least_swing):
    """The 50% crossings of a stimulus, as (time, +1 or -1)."""
    low, high = min(values), max(values)
    if high - low < least_swing:
        raise BadData(f"{name} swings {high - low:.3g}, less than {least_swing:.3g}, so it has no edges")
    return crossings(times, values, (low + high) / 2)


def expect_edges(found, pattern, name):
    if [direction for _, direction in found] != pattern:
        words = {1: "rise", -1: "fall"}
        seen = ", ".join(words[direction] for _, direction in found) or "no edge"
        raise BadData(f"{name} should {' then '.join(words[direction] for direction in pattern)}, and it has: {seen}")
    return [time for time, _ in found]


# Operating point

def check_operating_point(vout, ibias, band):
    problems = []
    if not abs(ibias) >= BIAS_FLOOR:
        problems.append(f"bias core current {abs(ibias) * 1e6:.3g} uA is under {BIAS_FLOOR * 1e6:g} uA")
    if not abs(vout - NOMINAL_VOUT) <= band * NOMINAL_VOUT:
        problems.append(f"VOUT {vout:.4g} V is more than {band * 100:g}% off {NOMINAL_VOUT} V")
    if problems:
        raise NoFigure(", ".join(problems))


def check_quiet_spell(times, vout, ibias, start, stop, band=DC_BAND):
    """Before an event the loop must regulate and the bias must run, or its response says nothing.

    Returns the mean output over the spell, the level that the event is measured from.
    """
    settled = average(times, vout, start, stop)
    check_operating_point(settled, min(abs(value) for value in window(times, ibias, start, stop)[1]), band)
    return settled


def read_operating_point(folder, name, band):
    table = read_table(folder, name)
    vout, ibias = column(table, "v(vout)", name), column(table, "ibias", name)
    if len(vout) != 1:
        raise BadData(f"{name} has {len(vout)} rows, and an operating point has one")
    check_operating_point(vout[0], ibias[0], band)


# Loop gain

def tian_loop_gain(v_load, v_drive, i_probe):
    """Loop gain from the two runs of a Tian probe.

    v_load and v_drive are the probe's two ends under voltage injection (v_load - v_drive is the
    injected 1 V), i_probe is the probe source's current under 1 A injected into the load side.
    This is Middlebrook's (Tv Ti - 1) / (2 + Tv + Ti) with Ti = i / (1 - i) written out, so it stays
    finite where the driver takes all of the injected current.
    """
    tv = -v_drive / v_load
    numerator = i_probe * (1 + tv) - 1
    denominator = 2 + tv - i_probe * (1 + tv)
    if denominator == 0:
        raise BadData("the probe data give an infinite loop gain")
    return numerator / denominator


def unwrap(phases):
    unwrapped = [phases[0]]
    for previous, phase in zip(phases, phases[1:]):
        step = (phase - previous + 180) % 360 - 180
        unwrapped.append(unwrapped[-1] + step)
    return unwrapped


def loop_margins(frequencies, gains):
    """Phase margin over every 0 dB crossing, the first crossing, and the gain margin after it.

    Magnitude and phase are interpolated in log frequency. Returns (figures, notes).
    """
    if any(gain == 0 for gain in gains):
        raise BadData("the loop gain is exactly zero at some frequency")
    magnitudes = [20 * math.log10(abs(gain)) for gain in gains]
    phases = unwrap([math.degrees(cmath.phase(gain)) for gain in gains])
    logs = [math.log10(frequency) for frequency in frequencies]

    if magnitudes[0] <= 0:
        raise NoFigure(f"loop gain is {magnitudes[0]:.3g} dB at {frequencies[0]:.3g} Hz, so there is no loop to judge")
    if abs(phases[0]) > 90:
        raise NoFigure(f"loop gain has a phase of {phases[0]:.0f} deg at {frequencies[0]:.3g} Hz, so the feedback is positive")
    if magnitudes[-1] >= 0:
        raise NoFigure(f"loop gain is still {magnitudes[-1]:.3g} dB at {frequencies[-1]:.3g} Hz, the top of the sweep")

    margins = []
    for log, _ in crossings(logs, magnitudes, 0.0):
        margins.append((180 + interpolate(logs, phases, log), 10 ** log))
    worst, worst_at = min(margins)
    first = margins[0][1]

    # gain margin wherever the phase passes an odd multiple of 180 deg above the first crossing
    gains_at_phase = []
    for index in range(len(logs) - 1):
        low, high = sorted(phases[index:index + 2])
        turn = math.ceil((low - 180) / 360)
        while 360 * turn + 180 <= high:
            target = 360 * turn + 180
            for log, _ in crossings(logs[index:index + 2], phases[index:index + 2], target):
                if log > math.log10(first):
                    gains_at_phase.append(-interpolate(logs, magnitudes, log))
            turn += 1

    figures = [("pm_deg", worst), ("pm_hz", worst_at), ("ugf_hz", first), ("crossings", len(margins))]
    notes = []
    if gains_at_phase:
        figures.append(("gm_db", min(gains_at_phase)))
    else:
        notes.append(f"gm_db not printed: the phase does not reach -180 deg between {first:.4g} and {frequencies[-1]:.4g} Hz")
    return figures, notes


# Netlists

def spice_cards(path):
    """The element and dot lines of a SPICE file, in lower case, with comments dropped and
    continuation lines joined."""
    try:
        with open(path) as stream:
            raw = stream.read().split("\n")
    except OSError as error:
        raise BadData(f"{os.path.basename(path)}: {error.strerror}") from None
    cards = []
    for line in raw:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise BadData(f"{os.path.basename(path)} begins with a continuation line")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", card).lower() for card in cards]


def instance(card):
    """(name, nodes, model) of an X or M card: the last word before the parameters names the model."""
    words = card.split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise BadData(f"can't read the instance {card}")
    return words[0], positional[:-1], positional[-1]


def read_subcircuits(folder):
    """Every .subckt of the SPICE files in a folder: name -> (ports, [(instance, nodes, model)])."""
    subcircuits, current = {}, None
    paths = sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".spice"))
    if not paths:
        raise BadData(f"no SPICE file in {folder}")
    for path in paths:
        for card in spice_cards(path):
            words = card.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise BadData(f"{os.path.basename(path)}: .subckt {words[1]} opens inside {current}")
                current = words[1]
                if current in subcircuits:
                    raise BadData(f"{os.path.basename(path)}: .subckt {current} is defined twice")
                subcircuits[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "xm":
                subcircuits[current][1].append(instance(card))
        if current is not None:
            raise BadData(f"{os.path.basename(path)}: .subckt {current} has no .ends")
    return subcircuits


def thin_oxide_devices(cells, deck, top="noureg"):
    """Every thin-oxide device under the deck's instance of the top cell, as (path, model, nets).

    Nets carry the names that the simulator gives them in the deck: a port takes the name of the net
    it is joined to one level up, so the VFB pin of the amplifier is xdut.xloop.vfb, and VSS is 0.
    """
    subcircuits = read_subcircuits(cells)
    if top not in subcircuits:
        raise BadData(f"no .subckt {top} in {cells}")
    tops = [instance(card) for card in spice_cards(deck) if card[0] == "x" and instance(card)[2] == top]
    if len(tops) != 1:
        raise BadData(f"{os.path.basename(deck)} holds {len(tops)} instances of {top}, and one was expected")

    found = []

    def walk(cell, prefix, nodes):
        ports, elements = subcircuits[cell]
        if len(ports) != len(nodes):
            raise BadData(f"{prefix} joins {len(nodes)} nets to the {len(ports)} ports of {cell}")
        outside = dict(zip(ports, nodes))
        for name, inner, model in elements:
            nets = [outside.get(node, "0" if node in ("0", "gnd") else f"{prefix}.{node}") for node in inner]
            if model in subcircuits:
                walk(model, f"{prefix}.{name}", nets)
            elif THIN_OXIDE.search(model):
                found.append((f"{prefix}.{name}", model, nets))

    name, nodes, _ = tops[0]
    walk(top, name, nodes)
    return found


# Benches

def measure_dcreg(folder):
    vouts = []
    for mode, top in (("full", 15e-3), ("eco", 1e-3)):
        name = f"dcreg_{mode}.dat"
        table = read_table(folder, name)
        supply = column(table, "v-sweep", name)
        vout, load, ibias = (column(table, label, name) for label in ("v(vout)", "i(vsense)", "ibias"))
        if min(supply) > 2.2 + 1e-6 or max(supply) < 2.7 - 1e-6:
            raise BadData(f"{name}: the supply runs from {min(supply):.4g} to {max(supply):.4g} V, not 2.2 to 2.7 V")
        if min(load) > 1e-9 or max(load) < top * (1 - 1e-3):
            raise BadData(f"{name}: the load runs from {min(load) * 1e3:.4g} to {max(load) * 1e3:.4g} mA, not 0 to {top * 1e3:g} mA")
        for point in range(len(vout)):
            try:
                check_operating_point(vout[point], ibias[point], DC_BAND)
            except NoFigure as refusal:
                raise NoFigure(f"{mode} mode at {supply[point]:.3g} V and {load[point] * 1e3:.3g} mA: {refusal}") from None
        vouts += vout
    return [("vout_min", min(vouts)), ("vout_max", max(vouts))], []


def measure_iq(folder):
    name = "iq.dat"
    table = read_table(folder, name)
    times = scale(table, "time", name)
    enable, mode, vout, supply, ibias = (column(table, label, name) for label in ("v(en)", "v(mode)", "v(vout)", "i(vsup)", "ibias"))
    rises = [time for time, direction in edges(times, enable, "v(en)", 1.0) if direction > 0]
    if len(rises) != 2:
        raise BadData(f"v(en) rises {len(rises)} times, and the bench starts up twice, full mode then eco")
    mode_level = (min(mode) + max(mode)) / 2
    enable_level = (min(enable) + max(enable)) / 2

    figures = []
    for rise, label, full in zip(rises, ("iq_full_ua", "iq_eco_ua"), (True, False)):
        start, stop = rise + SETTLE_START, rise + SETTLE_STOP
        if lowest(times, enable, start, stop) < enable_level:
            raise BadData(f"EN falls inside the window {start:.6g} to {stop:.6g} s")
        mode_low, mode_high = lowest(times, mode, start, stop), highest(times, mode, start, stop)
        if (mode_low < mode_level) if full else (mode_high > mode_level):
            raise BadData(f"MODE is not {'high' if full else 'low'} over {start:.6g} to {stop:.6g} s, so {label} would be the other mode's")
        try:
            check_quiet_spell(times, vout, ibias, start, stop)
        except NoFigure as refusal:
            raise NoFigure(f"{'full' if full else 'eco'} mode: {refusal}") from None
        figures.append((label, -average(times, supply, start, stop) * 1e6))
    return figures, []


def measure_loop(folder):
    read_operating_point(folder, "loop_op.dat", AC_BAND)
    voltage, current = read_table(folder, "loop_voltage.dat"), read_table(folder, "loop_current.dat")
    frequencies = scale(voltage, "frequency", "loop_voltage.dat", 10)
    if scale(current, "frequency", "loop_current.dat", 10) != frequencies:
        raise BadData("the two probe runs are not at the same frequencies")
    if frequencies[-1] < LOOP_TOP * (1 - 1e-9):
        raise BadData(f"the sweep ends at {frequencies[-1]:.4g} Hz, below {LOOP_TOP:.4g} Hz")
    v_load = column(voltage, "v(gatei)", "loop_voltage.dat", complex)
    v_drive = column(voltage, "v(gateo)", "loop_voltage.dat", complex)
    i_probe = column(current, "i(vprobe)", "loop_current.dat", complex)
    if any(value == 0 for value in v_load):
        raise BadData("v(gatei) is zero under voltage injection")
    gains = [tian_loop_gain(*point) for point in zip(v_load, v_drive, i_probe)]
    return loop_margins(frequencies, gains)


def psrr_db(frequencies, v_in, v_out, frequency):
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BadData(f"the sweep, {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, does not hold {frequency:.4g} Hz")
    gains = []
    for into, out in zip(v_in, v_out):
        if into == 0 or out == 0:
            raise BadData("a zero in the AC data")
        gains.append(20 * math.log10(abs(out / into)))
    return -interpolate([math.log10(value) for value in frequencies], gains, math.log10(frequency))


def measure_psrr(folder):
    read_operating_point(folder, "psrr_op.dat", AC_BAND)
    name = "psrr.dat"
    table = read_table(folder, name)
    frequencies = scale(table, "frequency", name)
    v_in, v_out = column(table, "v(vin)", name, complex), column(table, "v(vout)", name, complex)
    return [("psrr_100k_db", psrr_db(frequencies, v_in, v_out, PSRR_FREQUENCY))], []


def measure_step(folder):
    name = "step.dat"
    table = read_table(folder, name)
    times = scale(table, "time", name)
    vout, load, ibias = (column(table, label, name) for label in ("v(vout)", "i(vsense)", "ibias"))
    step, release = expect_edges(edges(times, load, "i(vsense)", 1e-3), [1, -1], "the load")

    settled = check_quiet_spell(times, vout, ibias, step - QUIET_LEAD - QUIET_SPAN, step - QUIET_LEAD)
    undershoot = settled - lowest(times, vout, step - QUIET_LEAD, release - QUIET_LEAD)
    overshoot = highest(times, vout, release - QUIET_LEAD, times[-1]) - settled
    return [("undershoot_mv", undershoot * 1e3), ("overshoot_mv", overshoot * 1e3)], []


def judge_start(times, vout, ibias, rise):
    """Settling error, overshoot, settling time and bias current of a start from the EN edge at rise."""
    start, stop = rise + SETTLE_START, rise + SETTLE_STOP
    spell = window(times, vout, start, stop)[1]
    settle_error = max(abs(value - NOMINAL_VOUT) for value in spell) / NOMINAL_VOUT
    figures = [("settle_err_pct", settle_error * 100)]
    notes = []
    settled = average(times, vout, start, stop)
    if abs(settled - NOMINAL_VOUT) <= DC_BAND * NOMINAL_VOUT:
        figures.append(("overshoot_pct", (highest(times, vout, rise, times[-1]) - settled) / settled * 100))
        entry = last_entry(times, vout, rise, stop, settled * (1 - SETTLE_BAND), settled * (1 + SETTLE_BAND))
        if entry is None:
            notes.append(f"settle_time_us not printed: VOUT is more than {SETTLE_BAND * 100:g}% off its final {settled:.4g} V "
                         f"at {(stop - rise) * 1e6:g} us after EN, so it never stays inside")
        elif entry == rise:
            notes.append(f"settle_time_us not printed: VOUT is already within {SETTLE_BAND * 100:g}% of its final {settled:.4g} V "
                         "at the EN edge, so there is no start-up to time")
        else:
            figures.append(("settle_time_us", (entry - rise) * 1e6))
    else:
        for label, what in (("overshoot_pct", "overshoot"), ("settle_time_us", "settle to")):
            notes.append(f"{label} not printed: the output settles at {settled:.4g} V, so there is no level to {what}")
    figures.append(("ibias_ua", abs(interpolate(times, ibias, stop)) * 1e6))
    return figures, notes


def read_enable_run(folder, name):
    table = read_table(folder, name)
    times = scale(table, "time", name)
    enable, vout, ibias = (column(table, label, name) for label in ("v(en)", "v(vout)", "ibias"))
    return times, enable, vout, ibias


def measure_startup(folder):
    times, enable, vout, ibias = read_enable_run(folder, "startup.dat")
    (rise,) = expect_edges(edges(times, enable, "v(en)", 1.0), [1], "EN")
    return judge_start(times, vout, ibias, rise)


def measure_restart(folder):
    """A start from EN with the output still up: the first start must have settled before EN falls."""
    times, enable, vout, ibias = read_enable_run(folder, "restart.dat")
    _, fall, rise = expect_edges(edges(times, enable, "v(en)", 1.0), [1, -1, 1], "EN")
    check_quiet_spell(times, vout, ibias, fall - QUIET_LEAD - QUIET_SPAN, fall - QUIET_LEAD)
    return judge_start(times, vout, ibias, rise)


def measure_modestep(folder):
    name = "modestep.dat"
    table = read_table(folder, name)
    times = scale(table, "time", name)
    mode, vout, ibias = (column(table, label, name) for label in ("v(mode)", "v(vout)", "ibias"))
    switches = expect_edges(edges(times, mode, "v(mode)", 1.0), [1, -1], "MODE")

    check_quiet_spell(times, vout, ibias, switches[0] - QUIET_LEAD - QUIET_SPAN, switches[0] - QUIET_LEAD)
    disturbances = []
    for switch, following in zip(switches, [*switches[1:], None]):
        settled = average(times, vout, switch - QUIET_LEAD - QUIET_SPAN, switch - QUIET_LEAD)
        stop = times[-1] if following is None else following - QUIET_LEAD
        spell = window(times, vout, switch - QUIET_LEAD, stop)[1]
        disturbances.append(max(abs(value - settled) for value in spell))
    return [("mode_glitch_mv", max(disturbances) * 1e3)], []


def measure_oxide(folder, devices=None):
    """Highest voltage on a thin-oxide terminal against VSS, and across two terminals of one device."""
    if devices is None:
        devices = thin_oxide_devices(CELLS, OXIDE_DECK)
    if not devices:
        raise BadData("the netlist holds no thin-oxide device, so there is nothing to judge")
    name = "oxide.dat"
    table = read_table(folder, name)
    times = scale(table, "time", name)
    supply, enable, vout, ibias = (column(table, label, name) for label in ("v(vin)", "v(en)", "v(vout)", "ibias"))

    # VIN ramps from zero with EN low, then EN rises, falls and rises again
    top = max(supply)
    if supply[0] > 0.05 * top:
        raise BadData(f"VIN starts at {supply[0]:.3g} V, not from zero")
    rise, fall, _ = expect_edges(edges(times, enable, "v(en)", 1.0), [1, -1, 1], "EN")
    ramped = next(time for time, value in zip(times, supply) if value >= 0.95 * top)
    if rise < ramped:
        raise BadData(f"EN rises at {rise * 1e6:.4g} us, before VIN reaches 95% of {top:.3g} V at {ramped * 1e6:.4g} us")

    # both start-ups must have happened, or the states that matter were never reached
    for label, start, stop in (("first", fall - QUIET_LEAD - QUIET_SPAN, fall - QUIET_LEAD),
                               ("second", times[-1] - QUIET_SPAN, times[-1])):
        try:
            check_quiet_spell(times, vout, ibias, start, stop)
        except NoFigure as refusal:
            raise NoFigure(f"{label} start-up: {refusal}") from None

    waveforms = {"0": [0.0] * len(times)}
    for _, _, nets in devices:
        for net in nets:
            if net not in waveforms:
                waveforms[net] = column(table, f"v({net})", name)

    node_value, node_time, node_net = max((max(zip(values, times)) + (net,) for net, values in waveforms.items()))
    across, where = 0.0, "every thin-oxide device has all its terminals on one net"
    for device, _, nets in devices:
        for first, second in itertools.combinations(sorted(set(nets)), 2):
            value, time = max(zip((abs(a - b) for a, b in zip(waveforms[first], waveforms[second])), times))
            if value > across:
                pair = sorted(("VSS" if net == "0" else net) for net in (first, second))
                across, where = value, f"{device} between {pair[0]} and {pair[1]} at {time * 1e6:.4g} us"

    notes = [f"highest terminal {node_value:.4g} V on {node_net} at {node_time * 1e6:.4g} us",
             f"largest across one device {across:.4g} V, {where}"]
    return [("thin_node_max_v", node_value), ("thin_across_max_v", across), ("thin_max_v", max(node_value, across))], notes


BENCHES = {
    "dcreg": measure_dcreg,
    "iq": measure_iq,
    "loop": measure_loop,
    "step": measure_step,
    "psrr": measure_psrr,
    "startup": measure_startup,
    "restart": measure_restart,
    "modestep": measure_modestep,
    "oxide": measure_oxide,
}


def main(arguments):
    return run_post("measure.py", BENCHES, arguments)


def run_post(script, benches, arguments):
    """A bench's post script: the figures of one run folder, printed as 'name = number'."""
    if len(arguments) not in (2, 3) or arguments[1] not in benches:
        print(f"usage: {script} {{{','.join(benches)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    bench = arguments[1]
    folder = arguments[2] if len(arguments) == 3 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"{script}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures, notes = benches[bench](folder)
    except BadData as problem:
        print(f"{script} {bench}: {problem}", file=sys.stderr)
        return 2
    except NoFigure as refusal:
        # A refused operating point is the circuit's failure, not the script's, so the run is kept
        # and the missing figure fails its rows.
        print(f"{bench}: no figure, {refusal}")
        return 0

    for note in notes:
        print(f"{bench}: {note}")
    for label, value in figures:
        print(f"{label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
