#!/usr/bin/env python3
"""Writes the synthetic data of the characterisation benches under tests/cases, as wrdata lays it out."""

import math
import os

from make_cases import HERE, fresh, write

BOLTZMANN = 1.380649e-23


# Dropout

DROPOUT_NOMINAL = 2.5
SOURCE_DROP = 0.0151


def dropout_vout(vin):
    """Regulating with a small line slope above the knee near 2.0 V, then half of VIN plus 0.2 V."""
    return min(1.2 + 0.004 * (vin - (DROPOUT_NOMINAL - SOURCE_DROP)), 0.5 * vin + 0.2)


def dropout_load(vout):
    return 15e-3 * min(1.0, max(vout, 0.0) / 0.6)


def dropout_case(case, bottom=1.2, bias=1.1e-6, nominal_vout=None, load=15e-3, changes=None, skip_op=False, garble=None):
    """changes maps a supply value to VOUT at that point."""
    fresh(case)
    changes = changes or {}
    rows = []
    for index in range(round((2.7 - bottom) / 0.005) + 1):
        supply = round(bottom + 0.005 * index, 4)
        vin = supply - SOURCE_DROP
        vout = changes.get(supply, dropout_vout(vin))
        rows.append([supply, vin, vout, dropout_load(vout), bias])
    write(case, "dropout.dat", ["v-sweep", "v(vin)", "v(vout)", "i(vsense)", "ibias"], rows)
    if not skip_op:
        vout = dropout_vout(DROPOUT_NOMINAL - SOURCE_DROP) if nominal_vout is None else nominal_vout
        write(case, "dropout_op.dat", ["sup", "v(sup)", "v(vin)", "v(vout)", "i(vsense)", "ibias"],
              [[DROPOUT_NOMINAL, DROPOUT_NOMINAL, DROPOUT_NOMINAL - SOURCE_DROP, vout, load, bias]])
    if garble:
        path = os.path.join(HERE, case, "dropout.dat")
        with open(path) as stream:
            lines = stream.read().split("\n")
        lines[garble] = lines[garble].replace("e+00", "e+0x", 1)
        with open(path, "w") as stream:
            stream.write("\n".join(lines))


def make_dropout():
    dropout_case("characterise_dropout_known")
    dropout_case("characterise_dropout_dead_bias", bias=0.0)
    dropout_case("characterise_dropout_off_nominal", nominal_vout=1.185)
    dropout_case("characterise_dropout_light_load", load=1e-3)
    dropout_case("characterise_dropout_false_point", changes={2.3: -0.85})
    dropout_case("characterise_dropout_no_crossing", bottom=2.0)
    dropout_case("characterise_dropout_no_op_file", skip_op=True)
    dropout_case("characterise_dropout_garbled", garble=40)


# Ground current

FULL_LOADS = [0.0, 10e-6, 100e-6, 1e-3, 5e-3, 10e-3, 15e-3]
ECO_LOADS = [0.0, 10e-6, 100e-6, 1e-3]


def ground_full(load):
    return 86e-6 + load / 12


def ground_eco(load):
    return 11.8e-6 + load / 10


def ground_case(case, full_loads=FULL_LOADS, eco_loads=ECO_LOADS, sign=-1.0, changes=None, skip_eco=False):
    """changes maps (mode, point) to {'vout': value} or {'ibias': value}."""
    fresh(case)
    changes = changes or {}
    for mode, loads, ground in (("full", full_loads, ground_full), ("eco", eco_loads, ground_eco)):
        if mode == "eco" and skip_eco:
            continue
        rows = []
        for point, load in enumerate(loads):
            values = {"vout": 1.2 - 0.2 * load, "ibias": 1.1e-6}
            values.update(changes.get((mode, point), {}))
            rows.append([point, values["vout"], sign * (load + ground(load)), load, values["ibias"]])
        write(case, f"ground_{mode}.dat", ["v-sweep", "v(vout)", "i(vsup)", "i(vsense)", "ibias"], rows)


def make_ground():
    ground_case("characterise_ground_known")
    ground_case("characterise_ground_sign_swapped", sign=1.0)
    ground_case("characterise_ground_dead_bias", changes={("eco", 2): {"ibias": 0.02e-6}})
    ground_case("characterise_ground_vout_off", changes={("full", 6): {"vout": 1.185}})
    ground_case("characterise_ground_missing_load", full_loads=FULL_LOADS[:-1])
    ground_case("characterise_ground_loads_swapped", eco_loads=[0.0, 100e-6, 10e-6, 1e-3])
    ground_case("characterise_ground_no_eco_file", skip_eco=True)


# Noise

FLICKER = 1e-10
WHITE = 1e-14
NOISE_TEMPERATURE = 27.0
TEST_RESISTANCE = 47.6e3

# two fingers of a folding sink and a fully-on switch of the extracted core, by the nets that name them
CORE_CELLS = """* noureg_core, extracted
.subckt noureg_core VIN VSS EN MODE VREFD VFB GATE VOUT
X1 f1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2
X2 xamp_sinkf modes VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
X3 VSS vbn f1 VSS sky130_fd_pr__nfet_01v8 w=10 l=2
.ends
"""


def noise_frequencies(start=1.0, stop=6.0):
    return [10 ** (start + index / 40) for index in range(round((stop - start) * 40) + 1)]


def noise_density(frequency):
    return FLICKER / frequency + WHITE


def noise_power(start, stop):
    return FLICKER * math.log(stop / start) + WHITE * (stop - start)


def noise_case(case, start=1.0, changes=None, total_factor=1.0, switch_share=-1e-9, bias=1.1e-6, resistor_factor=1.0,
               shares=True, cells=True):
    """changes maps a spectrum point to its value."""
    fresh(case)
    changes = changes or {}
    frequencies = noise_frequencies(start)
    rows = [[frequency, changes.get(index, noise_density(frequency))] for index, frequency in enumerate(frequencies)]
    write(case, "noise.dat", ["frequency", "onoise_spectrum"], rows)

    total = noise_power(frequencies[0], frequencies[-1])
    device = "m.xdut.xloop.xcore.x{}.msky130_fd_pr__{}"
    values = {"inoise_total": 2 * total, "onoise_total": total_factor * total}
    if shares:
        for number, model, share, flicker in ((1, "nfet_01v8", 0.35, 0.3), (3, "nfet_01v8", 0.35, 0.3)):
            name = device.format(number, model)
            values.update({f"onoise_total.{name}": share * total, f"onoise_total.{name}.1overf": flicker * total,
                           f"onoise_total.{name}.id": (share - flicker) * total})
        name = device.format(2, "nfet_g5v0d10v5")
        values.update({f"onoise_total.{name}": switch_share * total, f"onoise_total.{name}.1overf": 0.0,
                       f"onoise_total.{name}.id": switch_share * total})
        name = "r.xdut.xloop.xfb.xru1.rbody"
        values.update({f"onoise_total_{name}": 0.3 * total, f"onoise_total_{name}_thermal": 0.3 * total,
                       f"onoise_total_{name}_1overf": 0.0})
    # ngspice writes one vector as the scale first, and again in its place
    labels = list(values)
    scale_label = labels[2] if len(labels) > 2 else labels[0]
    with open(os.path.join(HERE, case, "noise_devices.dat"), "w") as stream:
        stream.write(" " + "  ".join([scale_label, *labels]) + "\n")
        stream.write("".join(f"{value: .10e}  " for value in [values[scale_label], *values.values()]) + "\n")

    voltage = TEST_RESISTANCE * 1e-6
    write(case, "noise_op.dat", ["vout", "v(vout)", "ibias", "v(rtest)", "v(temperature)"],
          [[1.2, 1.2, bias, voltage, NOISE_TEMPERATURE]])
    thermal = 4 * BOLTZMANN * (NOISE_TEMPERATURE + 273.15) * TEST_RESISTANCE * resistor_factor
    write(case, "noise_resistor.dat", ["frequency", "onoise_spectrum"], [[1e3, thermal], [1e4, thermal]])
    if cells:
        with open(os.path.join(HERE, case, "cells.spice"), "w") as stream:
            stream.write(CORE_CELLS)


def make_noise():
    noise_case("characterise_noise_known")
    noise_case("characterise_noise_negative_point", changes={100: -1e-16})
    noise_case("characterise_noise_nan_point", changes={100: math.nan})
    noise_case("characterise_noise_large_negative_share", switch_share=-0.05)
    noise_case("characterise_noise_silent_resistor", resistor_factor=0.0)
    noise_case("characterise_noise_total_apart", total_factor=1.1)
    noise_case("characterise_noise_dead_bias", bias=0.0)
    noise_case("characterise_noise_short_sweep", start=3.0)
    noise_case("characterise_noise_no_shares", shares=False)


# characterise_noise_ngspice is not made here. ngspice writes it from the deck in its folder
# (ngspice -b characterise_noise_ngspice.spice, run inside it).
if __name__ == "__main__":
    make_dropout()
    make_ground()
    make_noise()
