#!/usr/bin/env python3
"""Writes the synthetic bench data of the plot tests under tests/cases, in folders named plots_*."""

import os

from make_cases import HERE, US, edge, fresh, linear, loop_case, psrr_case, startup_case, step_case, write

SUPPLIES = [round(2.2 + 0.05 * index, 3) for index in range(11)]

# VOUT = 1.2 V + line x (supply - 2.45 V) - (load + tilt x (supply - 2.45 V)) x current, in V and A
DCREG = {"full": (15e-3, 3e-3, 0.002, 0.4, -0.2), "eco": (1e-3, 0.2e-3, 0.001, 2.0, 0.0)}


def dcreg_rows(mode, skip=None):
    top, step, line, load, tilt = DCREG[mode]
    rows = []
    for current in [round(step * index, 6) for index in range(round(top / step) + 1)]:
        for supply in SUPPLIES:
            if (supply, current) == skip:
                continue
            rows.append([supply, 1.2 + line * (supply - 2.45) - (load + tilt * (supply - 2.45)) * current, current, 0.8e-6])
    return rows


def dcreg_case(case, modes=("full", "eco"), skip=None):
    fresh(case)
    for mode in modes:
        write(case, f"dcreg_{mode}.dat", ["v-sweep", "v(vout)", "i(vsense)", "ibias"], dcreg_rows(mode, skip if mode == "full" else None))


def edit(case, name, change):
    path = os.path.join(HERE, case, name)
    with open(path) as stream:
        text = stream.read()
    with open(path, "w") as stream:
        stream.write(change(text))


def make_dcreg():
    dcreg_case("plots_dcreg_known")
    dcreg_case("plots_dcreg_no_eco", modes=("full",))
    dcreg_case("plots_dcreg_ragged", skip=(2.45, 0.006))

    dcreg_case("plots_dcreg_no_rows")
    edit("plots_dcreg_no_rows", "dcreg_full.dat", lambda text: text.split("\n")[0] + "\n")

    dcreg_case("plots_dcreg_garbled")
    edit("plots_dcreg_garbled", "dcreg_full.dat", lambda text: text.replace("e+00", "e+0O", 5))


def make_ac():
    # loop gain falls from 80 dB at 200 Hz to 0 dB at 2 MHz, where the phase is -120 deg
    loop_case("plots_loop_known", [(-2, 80), (2.3, 80), (6.3, 0), (8.0, -34)],
              [(-2, -1), (2, -10), (3, -90), (6.0, -110), (6.6, -130), (8.0, -170)])
    # supply gain of -60 dB at 1 kHz, -40 dB at 100 kHz, -20 dB at 10 MHz
    psrr_case("plots_psrr_known", [(3, -60), (5, -40), (7, -20)])


def make_transients():
    step_case("plots_step_known")
    startup_case("plots_startup_known", [(61 * US, 1.206), (220 * US, 1.206)],
                 bias=[(0, 0), *edge(10.5 * US, 0, 0.8e-6), (220 * US, 0.8e-6)])


def model_rows(start, capacitance, swapped=False):
    """The model's 1 to 15 mA step at start + 10 us and its release 40 us later, every 50 ns."""
    low, high = (15e-3, 1e-3) if swapped else (1e-3, 15e-3)
    load = [(0, low), (10 * US, low), (11 * US, high), (50 * US, high), (51 * US, low), (90 * US, low)]
    vout = [(0, 1.2), (10 * US, 1.2), (10.1 * US, 1.13), (11 * US, 1.19), (50 * US, 1.199), (51 * US, 1.28), (52 * US, 1.2), (90 * US, 1.2)]
    return [[start + time, capacitance, linear(load, time), linear(vout, time)] for time in (index * 0.05 * US for index in range(1801))]


def model_case(case, capacitors=(0.0, 100e-12), swapped=False):
    fresh(case)
    rows = []
    for index, capacitance in enumerate(capacitors):
        rows += model_rows(index * 100 * US, capacitance, swapped)
    write(case, "model_step.dat", ["time", "cext", "load", "vout"], rows)
    for label in ("0", "100p"):
        step_case(os.path.join(case, "transistors", f"step_cext_{label}"))


def make_model():
    model_case("plots_model_known")
    model_case("plots_model_one_capacitor", capacitors=(0.0,))
    model_case("plots_model_edges_swapped", swapped=True)
    model_case("plots_model_garbled")
    edit("plots_model_garbled", "model_step.dat", lambda text: text.replace("e-03", "e-O3", 3))


if __name__ == "__main__":
    make_dcreg()
    make_ac()
    make_transients()
    make_model()
