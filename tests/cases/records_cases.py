#!/usr/bin/env python3
"""Writes the synthetic tables of the model records under tests/cases, as model/noureg_records.sv lays them out."""

import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))

CAPACITORS_PF = (0, 100)
FREQUENCIES = (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6)
RIPPLE = 0.01

PSRR_HEADER = "cext_pf  frequency_hz periods  vin_amplitude_v  vout_amplitude_v"
LINE_HEADER = "mode  load_ma  vin_from_v vin_to_v   edge_us  hold_us  before_v       lowest_v       highest_v      after_v        settle_us"
STEPS_HEADER = "cext_pf  from_ma  to_ma    edge_us  before_v       lowest_v       loaded_v       highest_v      after_v"

LIMITS = """# The specification's limits for the model bench, in SI units, written by model/fit.py
nominal_output 1.2
limit_vout_min 1.164
limit_vout_max 1.236
limit_iq_full 0.00011
limit_iq_eco 1.2e-05
limit_undershoot 0.08
limit_psrr 26
limit_startup_settle 1
limit_startup_overshoot 5
limit_mode_glitch 0.06
"""


# Known tables

def psrr_decibels(capacitor, frequency):
    """40 dB at 100 kHz without the external capacitor and 30 dB with it; 3 dB less a step above 1 kHz elsewhere."""
    if frequency == 100e3:
        return 40.0 if capacitor == 0 else 30.0
    return 55.0 - 3.0 * FREQUENCIES.index(frequency)


def psrr_rows(changes=None):
    """changes maps (cext_pf, frequency) to a dict of columns to write in place of the known ones."""
    rows = []
    for capacitor in CAPACITORS_PF:
        for frequency in FREQUENCIES:
            periods = max(1, round(200e-6 * frequency))
            row = {"cext_pf": f"{capacitor:g}", "frequency_hz": f"{frequency:g}", "periods": f"{periods}",
                   "vin_amplitude_v": f"{RIPPLE:.9g}",
                   "vout_amplitude_v": f"{RIPPLE * 10 ** (-psrr_decibels(capacitor, frequency) / 20):.9g}"}
            row.update((changes or {}).get((capacitor, frequency), {}))
            rows.append(row)
    return rows


# Line events: VOUT 1.200 V at 2.2 V and 1.201 V at 2.7 V, a 15 mV rise or dip for the 1 us edges, 3 mV
# for 10 us and 1.2 mV for 1 ms, settling 0.5, 0.2 and 0 us.
LINE_EXCURSIONS = {1: (0.015, 0.5), 10: (0.003, 0.2), 1000: (0.0012, 0.0)}


def line_rows(changes=None):
    rows = []
    for mode, load in (("full", 1), ("full", 15), ("eco", 1)):
        for edge in (1, 10, 1000):
            for start, stop in ((2.2, 2.7), (2.7, 2.2)):
                excursion, settle = LINE_EXCURSIONS[edge]
                before = 1.200 if start == 2.2 else 1.201
                after = 1.201 if stop == 2.7 else 1.200
                rising = stop > start
                row = {"mode": mode, "load_ma": f"{load:g}", "vin_from_v": f"{start:g}", "vin_to_v": f"{stop:g}",
                       "edge_us": f"{edge:g}", "hold_us": "200", "before_v": f"{before:.9g}",
                       "lowest_v": f"{before if rising else before - excursion:.9g}",
                       "highest_v": f"{before + excursion if rising else before:.9g}", "after_v": f"{after:.9g}",
                       "settle_us": f"{settle:g}"}
                row.update((changes or {}).get((mode, load, start, edge), {}))
                rows.append(row)
    return rows


# Load steps: VOUT 1.2 V before and after; undershoot 5 mV a mA of the step for each us of edge taken
# away, overshoot 1.1 times that, the loaded level 2.5 mV below at 15 mA. For 1 to 15 mA in 1 us, 70 and
# 75 mV undershoot and 75 and 80 mV overshoot without and with 100 pF.
STEPS = ((1, 2, 1), (1, 4, 1), (1, 8, 1), (1, 15, 1), (0, 15, 1), (1, 15, 0.1), (1, 15, 10))
JUDGED = {0: (0.070, 0.075), 100: (0.075, 0.080)}


def step_rows(changes=None):
    rows = []
    for capacitor in CAPACITORS_PF:
        for start, stop, edge in STEPS:
            if (start, stop, edge) == (1, 15, 1):
                undershoot, overshoot = JUDGED[capacitor]
            else:
                undershoot = 0.005 * (stop - start) / edge
                overshoot = 1.1 * undershoot
            row = {"cext_pf": f"{capacitor:g}", "from_ma": f"{start:g}", "to_ma": f"{stop:g}", "edge_us": f"{edge:g}",
                   "before_v": "1.2", "lowest_v": f"{1.2 - undershoot:.9g}", "loaded_v": f"{1.2 - 0.0025 * stop / 15:.9g}",
                   "highest_v": f"{1.2 + overshoot:.9g}", "after_v": "1.2"}
            row.update((changes or {}).get((capacitor, start, stop, edge), {}))
            rows.append(row)
    return rows


# Writing

def table(header, rows):
    columns = header.split()
    return "\n".join([header] + ["  ".join(row[column] for column in columns) for row in rows]) + "\n"


def write_case(case, psrr=None, line=None, steps=None, limits=LIMITS, leave_out=()):
    folder = os.path.join(HERE, case)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    texts = {
        "psrr.txt": psrr if psrr is not None else table(PSRR_HEADER, psrr_rows()),
        "line.txt": line if line is not None else table(LINE_HEADER, line_rows()),
        "steps.txt": steps if steps is not None else table(STEPS_HEADER, step_rows()),
        "limits.txt": limits,
    }
    for name, text in texts.items():
        if name not in leave_out:
            with open(os.path.join(folder, name), "w") as stream:
                stream.write(text)


def main():
    write_case("records_known")

    # figures that miss the specification: 25 dB, 85 mV, and a dip to 1.16 V
    write_case("records_missed",
               psrr=table(PSRR_HEADER, psrr_rows({(0, 100e3): {"vout_amplitude_v": f"{RIPPLE * 10 ** (-25 / 20):.9g}"}})),
               line=table(LINE_HEADER, line_rows({("eco", 1, 2.7, 1): {"lowest_v": "1.16"}})),
               steps=table(STEPS_HEADER, step_rows({(100, 1, 15, 1): {"lowest_v": "1.115"}})))

    # tables that can't be read
    write_case("records_psrr_nan", psrr=table(PSRR_HEADER, psrr_rows({(100, 5e3): {"vout_amplitude_v": "nan"}})))
    write_case("records_psrr_garbled", psrr=table(PSRR_HEADER, psrr_rows({(0, 2e6): {"vout_amplitude_v": "2.0e-0x3"}})))
    write_case("records_psrr_short", psrr="\n".join(table(PSRR_HEADER, psrr_rows()).split("\n")[:-3]) + "\n")
    write_case("records_psrr_header", psrr=table(PSRR_HEADER, psrr_rows()).replace("vout_amplitude_v", "vout_v", 1))
    write_case("records_psrr_ripple_halved", psrr=table(PSRR_HEADER, psrr_rows({(0, 1e6): {"vin_amplitude_v": "0.005"}})))
    write_case("records_psrr_no_output", psrr=table(PSRR_HEADER, psrr_rows({(100, 10e6): {"vout_amplitude_v": "0"}})))
    write_case("records_psrr_empty", psrr="")
    rows = step_rows()
    rows[3], rows[4] = rows[4], rows[3]
    write_case("records_steps_order", steps=table(STEPS_HEADER, rows))
    write_case("records_steps_no_dip", steps=table(STEPS_HEADER, step_rows({(0, 1, 8, 1): {"lowest_v": "1.201"}})))
    write_case("records_steps_missing", leave_out=("steps.txt",))
    write_case("records_line_unsettled", line=table(LINE_HEADER, line_rows({("full", 15, 2.2, 10): {"settle_us": "195"}})))
    write_case("records_line_extra_word", line=table(LINE_HEADER, line_rows()).replace("eco  1", "eco  x  1", 1))
    write_case("records_limits_garbled", limits=LIMITS.replace("limit_psrr 26", "limit_psrr 26dB"))
    write_case("records_limits_missing", limits=LIMITS.replace("limit_undershoot 0.08\n", ""))


if __name__ == "__main__":
    main()
