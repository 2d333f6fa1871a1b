#!/usr/bin/env python3
"""Datasheet figures of the Noureg regulator that the specification sets no limit on: dropout, ground current and output noise."""

import math
import os
import re
import sys

from measure import (AC_BAND, BadData, NoFigure, check_operating_point, column, instance, interpolate, is_number,
                     read_operating_point, read_table, run_post, scale, spice_cards)

DROPOUT_LOAD = 15e-3
DROPOUT_FALL = 0.02
LOW_LINE = 2.2
LOAD_TOLERANCE = 1e-3

GROUND_LOADS = {
    "full": (0.0, 10e-6, 100e-6, 1e-3, 5e-3, 10e-3, 15e-3),
    "eco": (0.0, 10e-6, 100e-6, 1e-3),
}
GROUND_FILE = "ground.csv"

NOISE_BANDS = ((100.0, 100e3, "noise_100hz_100khz_uv"), (10.0, 1e6, "noise_10hz_1mhz_uv"))
NOISE_SPOTS = ((1e3, "density_1khz_nv"), (100e3, "density_100khz_nv"))
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
RESISTOR_TEST_CURRENT = 1e-6
RESISTOR_BAND = 0.05
TOTAL_BAND = 0.01
NEGATIVE_LIMIT = 0.01
LARGEST_SHARES = 6
CORE_PATH = "xdut.xloop.xcore."
CORE_CELL = "noureg_core"


# Dropout

def measure_dropout(folder):
    """VIN less VOUT at the pin, at the highest VIN where VOUT has fallen 2% below its value at the
    nominal supply, 15 mA, full mode."""
    name = "dropout_op.dat"
    table = read_table(folder, name)
    supply, vout, load, ibias = (column(table, label, name) for label in ("v(sup)", "v(vout)", "i(vsense)", "ibias"))
    if len(vout) != 1:
        raise BadData(f"{name} has {len(vout)} rows, and an operating point has one")
    check_load(load[0], DROPOUT_LOAD, name)
    check_operating_point(vout[0], ibias[0], AC_BAND)
    nominal, reference = supply[0], vout[0]
    threshold = reference * (1 - DROPOUT_FALL)

    name = "dropout.dat"
    table = read_table(folder, name)
    sweep = scale(table, "v-sweep", name, 10)
    vin, vout, load = (column(table, label, name) for label in ("v(vin)", "v(vout)", "i(vsense)"))
    if any(later <= earlier for earlier, later in zip(vin, vin[1:])):
        raise BadData(f"{name}: v(vin) does not rise with the supply")
    if not sweep[0] <= nominal <= sweep[-1] + 1e-9:
        raise BadData(f"{name}: the supply runs from {sweep[0]:.4g} to {sweep[-1]:.4g} V, without the nominal {nominal:.4g} V")

    # from the nominal supply down to the first point below the threshold
    top = max(index for index, value in enumerate(sweep) if value <= nominal + 1e-9)
    below = next((index for index in range(top, -1, -1) if vout[index] < threshold), None)
    if below is None:
        raise BadData(f"{name}: VOUT stays within {DROPOUT_FALL * 100:g}% of {reference:.5g} V down to VIN {vin[0]:.4g} V, the bottom of the sweep")
    if below == top:
        raise BadData(f"{name}: VOUT is already {DROPOUT_FALL * 100:g}% low at the nominal supply, against the operating point")
    rising = [index for index in range(below) if vout[index] >= threshold]
    if rising:
        raise BadData(f"{name}: VOUT dips below {threshold:.5g} V at VIN {vin[below]:.4g} V and is back above it at "
                      f"{vin[rising[-1]]:.4g} V, a false point rather than dropout")
    check_load(load[below + 1], DROPOUT_LOAD, name)

    share = (threshold - vout[below]) / (vout[below + 1] - vout[below])
    vin_dropout = vin[below] + share * (vin[below + 1] - vin[below])
    if not vin[0] <= LOW_LINE <= vin[-1]:
        raise BadData(f"{name}: VIN runs from {vin[0]:.4g} to {vin[-1]:.4g} V, without {LOW_LINE:g} V")
    low_line = interpolate(vin, vout, LOW_LINE)

    notes = [f"VOUT {reference:.5g} V at the nominal supply {nominal:.4g} V, threshold {threshold:.5g} V",
             f"VOUT falls through the threshold at VIN {vin_dropout:.4g} V (pin)"]
    figures = [("dropout_mv", (vin_dropout - threshold) * 1e3), ("vin_dropout_v", vin_dropout),
               ("vout_nominal_v", reference), ("vout_2v2_v", low_line)]
    return figures, notes


def check_load(value, expected, name):
    if abs(value - expected) > LOAD_TOLERANCE * max(expected, 1e-3):
        raise BadData(f"{name}: the load is {value * 1e3:.5g} mA, not {expected * 1e3:g} mA")


# Ground current

def measure_ground(folder):
    """Supply current less load current at each load of each mode, from DC operating points."""
    rows = []
    for mode, loads in GROUND_LOADS.items():
        name = f"ground_{mode}.dat"
        table = read_table(folder, name)
        vout, supply, load, ibias = (column(table, label, name) for label in ("v(vout)", "i(vsup)", "i(vsense)", "ibias"))
        if len(load) != len(loads):
            raise BadData(f"{name} has {len(load)} points, and {mode} mode has {len(loads)} loads")
        for point, expected in enumerate(loads):
            check_load(load[point], expected, f"{name}, point {point + 1}")
            try:
                check_operating_point(vout[point], ibias[point], AC_BAND)
            except NoFigure as refusal:
                raise NoFigure(f"{mode} mode at {expected * 1e3:g} mA: {refusal}") from None
            rows.append((mode, expected, vout[point], -supply[point], -supply[point] - load[point]))

    path = os.path.join(folder, GROUND_FILE)
    with open(path, "w") as stream:
        stream.write("mode,load_ma,vout_v,supply_ua,ground_ua\n")
        for mode, load, vout, supply, ground in rows:
            stream.write(f"{mode},{load * 1e3:g},{vout:.6f},{supply * 1e6:.4f},{ground * 1e6:.4f}\n")

    notes = [f"{mode} mode, {load * 1e3:g} mA: ground current {ground * 1e6:.4g} uA" for mode, load, _, _, ground in rows]
    notes.append(f"curve written to {GROUND_FILE}")
    ground = {(mode, load): value for mode, load, _, _, value in rows}
    figures = [("ground_full_no_load_ua", ground["full", 0.0] * 1e6), ("ground_full_15ma_ua", ground["full", 15e-3] * 1e6),
               ("ground_eco_no_load_ua", ground["eco", 0.0] * 1e6), ("ground_eco_1ma_ua", ground["eco", 1e-3] * 1e6)]
    return figures, notes


# Noise

def read_row(folder, name):
    """One row written by wrdata from a plot that has no scale, such as .noise's integrated plot.

    wrdata then writes one of the plot's vectors twice, first as the scale and again among the data,
    and only that repeat is dropped. Values may be negative: a device's share of the noise power can be.
    """
    path = os.path.join(folder, name)
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise BadData(f"{name}: {error.strerror}") from None
    if len(lines) != 2:
        raise BadData(f"{name} has {len(lines)} lines, and a header and one row were expected")
    header, words = lines
    if is_number(header[0]):
        raise BadData(f"{name} has no header of vector names (set wr_vecnames)")
    if len(words) != len(header):
        raise BadData(f"{name}: {len(words)} numbers under {len(header)} names")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise BadData(f"{name}: not a number in the row") from None
    if header[0] in header[1:] and values[header.index(header[0], 1)] == values[0]:
        header, values = header[1:], values[1:]
    row = {}
    for label, value in zip(header, values):
        if label in row:
            raise BadData(f"{name} names {label} twice")
        if not math.isfinite(value):
            raise BadData(f"{name}: {label} is not finite")
        row[label] = value
    return row


def log_interpolate(frequencies, densities, frequency):
    logs = [math.log(value) for value in frequencies]
    return math.exp(interpolate(logs, [math.log(value) for value in densities], math.log(frequency)))


def integrate(frequencies, densities, start, stop):
    """Integral of a density in V^2/Hz over start to stop, as the trapezoid of S f over ln f, which is
    exact for 1/f noise and close for white noise on a log grid."""
    if not frequencies[0] * (1 - 1e-9) <= start < stop <= frequencies[-1] * (1 + 1e-9):
        raise BadData(f"the sweep, {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, does not hold {start:.4g} to {stop:.4g} Hz")
    start, stop = max(start, frequencies[0]), min(stop, frequencies[-1])
    inside = [(frequency, density) for frequency, density in zip(frequencies, densities) if start < frequency < stop]
    points = [(start, log_interpolate(frequencies, densities, start)), *inside,
              (stop, log_interpolate(frequencies, densities, stop))]
    area = 0.0
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        area += (math.log(f1) - math.log(f0)) * (s0 * f0 + s1 * f1) / 2
    return area


def noise_sources(row):
    """Each device's integrated share of the output noise power, and each of its noise sources as
    (device, share), from the integrated plot. A source is named as its device plus a suffix after
    '.' or '_'."""
    shares = {label[len("onoise_total") + 1:]: value for label, value in row.items()
              if label.startswith("onoise_total") and len(label) > len("onoise_total")}
    devices, sources = {}, {}
    for name, value in shares.items():
        parents = [name[:index] for index, letter in enumerate(name) if letter in "._" and name[:index] in shares]
        if parents:
            sources[name] = (parents[0], value)
        else:
            devices[name] = value
    return devices, sources


def core_devices(folder):
    """Model and nets of each device of the extracted core, by instance name, from the run's cells."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        return {}
    found, inside = {}, False
    for card in spice_cards(path):
        words = card.split()
        if words[0] == ".subckt":
            inside = words[1] == CORE_CELL
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xm":
            name, nodes, model = instance(card)
            found[name] = (model, nodes)
    return found


def instance_path(name):
    """The kit device's instance path in the deck, from the name of the element inside it."""
    parts = name.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else name


def device_group(name, core):
    """A label shared by the fingers of one device: model and nets in the flat extracted core,
    else the instance path with its trailing number dropped."""
    path = instance_path(name)
    if path.startswith(CORE_PATH) and path[len(CORE_PATH):] in core:
        model, nodes = core[path[len(CORE_PATH):]]
        short = re.sub(r"^sky130_fd_pr__", "", model)
        if len(nodes) == 4:
            drain, gate, source, _ = nodes
            return f"core {short}, gate {gate}, between {' and '.join(sorted((drain, source)))}"
        return f"core {short} on {' and '.join(sorted(nodes))}"
    return re.sub(r"\d+$", "*", path)


def largest_shares(devices, core):
    """The devices with the largest shares of the noise power, fingers and units taken together, as
    (label, count, power), largest first."""
    grouped = {}
    for label, value in devices.items():
        group = device_group(label, core)
        paths, power = grouped.get(group, (set(), 0.0))
        grouped[group] = (paths | {instance_path(label)}, power + value)
    ranked = sorted(((group, len(paths), power) for group, (paths, power) in grouped.items() if power > 0), key=lambda item: -item[2])
    return ranked[:LARGEST_SHARES]


def measure_noise(folder):
    read_operating_point(folder, "noise_op.dat", AC_BAND)
    notes = [check_resistor_noise(folder)]

    name = "noise.dat"
    table = read_table(folder, name)
    frequencies = scale(table, "frequency", name, 10)
    densities = column(table, "onoise_spectrum", name)
    for frequency, density in zip(frequencies, densities):
        if not density > 0:
            raise BadData(f"{name}: the output noise is {density:.3g} V^2/Hz at {frequency:.4g} Hz, not positive")

    # spectrum against ngspice's own total
    row = read_row(folder, "noise_devices.dat")
    if "onoise_total" not in row:
        raise BadData("noise_devices.dat has no onoise_total")
    total = row["onoise_total"]
    swept = integrate(frequencies, densities, frequencies[0], frequencies[-1])
    if not abs(swept - total) <= TOTAL_BAND * abs(total):
        raise BadData(f"the spectrum integrates to {swept:.4g} V^2 over the sweep, and ngspice's total is {total:.4g} V^2")

    # devices whose noise is negative
    devices, sources = noise_sources(row)
    if not devices:
        raise BadData("noise_devices.dat holds no device's share (noise needs its last argument, points per summary)")
    core = core_devices(folder)
    negative = {device for device, value in devices.items() if value < 0}
    negative |= {device for device, value in sources.values() if value < 0}
    if negative:
        split = {device for device, _ in sources.values()}
        lost = sum(value for _, value in sources.values() if value < 0)
        lost += sum(value for device, value in devices.items() if value < 0 and device not in split)
        share = lost / total
        if -share > NEGATIVE_LIMIT:
            raise BadData(f"devices with negative noise take {-share * 100:.3g}% off the output noise power, so the figures would read low")
        groups = sorted({device_group(device, core) for device in negative})
        notes.append(f"negative noise sources in {len(negative)} devices, together {share * 100:.2g}% of the output "
                     f"noise power: {'; '.join(groups)}")
    else:
        notes.append("no device's noise is negative")

    # largest shares
    ranked = largest_shares(devices, core)
    resistors = sum(value for label, value in devices.items() if label.startswith("r"))
    notes.append("largest shares of the output noise power over the sweep: "
                 + "; ".join(f"{power / total * 100:.1f}% {group} ({count})" for group, count, power in ranked))
    notes.append(f"resistors make {resistors / total * 100:.2g}% of the output noise power over the sweep")

    figures = [(label, math.sqrt(integrate(frequencies, densities, start, stop)) * 1e6) for start, stop, label in NOISE_BANDS]
    for frequency, label in NOISE_SPOTS:
        if not frequencies[0] <= frequency <= frequencies[-1]:
            raise BadData(f"the sweep, {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz, does not hold {frequency:.4g} Hz")
        figures.append((label, math.sqrt(log_interpolate(frequencies, densities, frequency)) * 1e9))
    return figures, notes


def check_resistor_noise(folder):
    """The kit's poly resistor alone must show 4kTR, or the dividers' share of the output noise is missing."""
    name = "noise_op.dat"
    table = read_table(folder, name)
    voltage, celsius = (column(table, label, name)[0] for label in ("v(rtest)", "v(temperature)"))
    resistance = voltage / RESISTOR_TEST_CURRENT
    if not resistance > 0:
        raise BadData(f"{name}: the test resistor reads {resistance:.4g} Ohm")
    expected = 4 * BOLTZMANN * (celsius + ZERO_CELSIUS) * resistance

    name = "noise_resistor.dat"
    table = read_table(folder, name)
    scale(table, "frequency", name)
    ratio = max((density / expected for density in column(table, "onoise_spectrum", name)), key=lambda value: abs(value - 1))
    if not abs(ratio - 1) <= RESISTOR_BAND:
        raise BadData(f"{name}: the poly resistor makes {ratio:.3g} times 4kTR ({resistance / 1e3:.4g} kOhm at {celsius:.4g} C), "
                      "so .noise can't be trusted with the dividers")
    return f"a res_high_po unit of {resistance / 1e3:.4g} kOhm makes {ratio:.4f} times 4kTR at {celsius:.4g} C"


BENCHES = {
    "dropout": measure_dropout,
    "ground": measure_ground,
    "noise": measure_noise,
}


def main(arguments):
    return run_post("characterise.py", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
