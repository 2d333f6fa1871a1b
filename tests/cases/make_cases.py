#!/usr/bin/env python3
"""Writes the synthetic bench data under tests/cases, laid out as ngspice's wrdata lays it out."""

import cmath
import math
import os
import shutil

HERE = os.path.dirname(os.path.abspath(__file__))


def write(case, name, labels, rows, complex_labels=()):
    """rows hold one value per label; a label in complex_labels takes a complex value and two columns."""
    folder = os.path.join(HERE, case)
    os.makedirs(folder, exist_ok=True)
    header = []
    for label in labels:
        header += [label, label] if label in complex_labels else [label]
    lines = [" " + "".join(f"{label:<18}" for label in header)]
    for row in rows:
        words = []
        for label, value in zip(labels, row):
            words += [value.real, value.imag] if label in complex_labels else [value]
        lines.append("".join(f"{word: .10e}  " for word in words))
    with open(os.path.join(folder, name), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def fresh(case):
    shutil.rmtree(os.path.join(HERE, case), ignore_errors=True)


# Piecewise-linear waveforms on an uneven time grid

def linear(points, x):
    """Value at x of the polyline through points [(x, y), ...]."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def uneven_grid(stop, step, corners):
    """Uneven steps like a simulator's, holding every corner of the waveforms exactly."""
    times, time, count = {0.0, stop}, 0.0, 0
    while time < stop:
        times.add(time)
        time += step * (1 + 0.6 * math.sin(0.7 * count))
        count += 1
    times.update(corner for corner in corners if 0 <= corner <= stop)
    return sorted(times)


def corners_of(*waveforms):
    return [x for waveform in waveforms for x, _ in waveform]


def transient(case, name, stop, step, waveforms):
    """waveforms: [(label, polyline)], each polyline a list of (time, value) corners."""
    times = uneven_grid(stop, step, corners_of(*(points for _, points in waveforms)))
    rows = [[time] + [linear(points, time) for _, points in waveforms] for time in times]
    write(case, name, ["time"] + [label for label, _ in waveforms], rows)


def edge(time, low, high, rise=100e-9):
    return [(time, low), (time + rise, high)]


US = 1e-6


# dcreg

def dcreg_points(top, loads):
    supplies = [round(2.2 + 0.05 * index, 3) for index in range(11)]
    return [(supply, load) for load in loads for supply in supplies]


def dcreg_vout(supply, load):
    return 1.2 - 0.2 * load + 0.002 * (supply - 2.45)


def dcreg_case(case, changes=None, full_top=15e-3, eco_top=1e-3, supply_top=2.7, skip_eco=False, bias=0.8e-6):
    """changes maps (mode, supply, load) to a value of VOUT, or to ('ibias', value)."""
    fresh(case)
    changes = changes or {}
    for mode, top, step in (("full", full_top, 3e-3), ("eco", eco_top, 0.2e-3)):
        if mode == "eco" and skip_eco:
            continue
        loads = [round(step * index, 6) for index in range(round(top / step) + 1)]
        rows = []
        for supply, load in dcreg_points(top, loads):
            if supply > supply_top + 1e-9:
                continue
            vout, ibias = dcreg_vout(supply, load), bias
            change = changes.get((mode, supply, load))
            if isinstance(change, tuple):
                ibias = change[1]
            elif change is not None:
                vout = change
            rows.append([supply, vout, load, ibias])
        write(case, f"dcreg_{mode}.dat", ["v-sweep", "v(vout)", "i(vsense)", "ibias"], rows)


def make_dcreg():
    dcreg_case("dcreg_low_full_high_eco", {("full", 2.2, 0.015): 1.185, ("eco", 2.7, 0.0): 1.214})
    dcreg_case("dcreg_low_eco_high_full", {("eco", 2.4, 0.0006): 1.187, ("full", 2.55, 0.003): 1.2125})
    dcreg_case("dcreg_four_percent_low", {("full", 2.2, 0.015): 1.152})
    dcreg_case("dcreg_not_regulating", {("full", 2.2, 0.015): 1.05})
    dcreg_case("dcreg_dead_bias", {("eco", 2.5, 0.0): ("ibias", 0.0)})
    dcreg_case("dcreg_short_supply_sweep", supply_top=2.65)
    dcreg_case("dcreg_short_load_sweep", eco_top=0.8e-3)
    dcreg_case("dcreg_no_eco_file", skip_eco=True)
    dcreg_case("dcreg_garbled")
    path = os.path.join(HERE, "dcreg_garbled", "dcreg_eco.dat")
    with open(path) as stream:
        lines = stream.read().split("\n")
    lines[7] = lines[7].replace("e+00", "e+", 1)
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


# iq

def triangle(start, stop, mean, ripple, period=10 * US):
    """Corners of a triangle wave about mean that starts at mean, rising, at start."""
    def value(time):
        phase = ((time - start) % period) / period
        if phase < 0.25:
            return mean + ripple * phase * 4
        if phase < 0.75:
            return mean + ripple * (1 - (phase - 0.25) * 4)
        return mean - ripple * (1 - (phase - 0.75) * 4)

    times = [start + period * turn + period * quarter for turn in range(int((stop - start) / period) + 1) for quarter in (0.25, 0.75, 1.0)]
    return [(start, mean)] + [(time, value(time)) for time in times if start < time < stop] + [(stop, value(stop))]


def iq_waveforms(full=-86e-6, eco=-4.1e-6, full_ripple=6e-6, eco_ripple=1e-6, mode_first_high=True, stop=460 * US):
    vdd = 2.5
    enable = [(0, 0), *edge(10 * US, 0, vdd), *edge(220 * US, vdd, 0), *edge(250 * US, 0, vdd), (stop, vdd)]
    high, low = (vdd, 0) if mode_first_high else (0, vdd)
    mode = [(0, high), *edge(230 * US, high, low), (stop, low)]
    vout = [(0, 0), (10.5 * US, 0), (40 * US, 1.2), (220.1 * US, 1.2), (250 * US, 1.15), (260 * US, 1.2), (stop, 1.2)]
    ibias = [(0, 0), *edge(10.5 * US, 0, 0.8e-6), *edge(220.1 * US, 0.8e-6, 0), *edge(250.5 * US, 0, 0.8e-6), (stop, 0.8e-6)]

    # Inrush at each start, a triangle ripple of 10 us period over each window (so any 50 us holds five
    # periods), and another level just outside, which a window in the wrong place would take in.
    supply = [(0, -1e-9), (10.5 * US, -1e-9), (12 * US, -3e-3), (40 * US, -2e-3), (60 * US, 1.4 * full), (156 * US, 1.4 * full),
              *triangle(158 * US, 212 * US, full, full_ripple), (214 * US, 1.4 * full), (220.1 * US, 1.4 * full),
              (221 * US, -1e-9), (250.5 * US, -1e-9), (252 * US, -1e-3), (280 * US, 1.5 * eco), (396 * US, 1.5 * eco),
              *triangle(398 * US, 452 * US, eco, eco_ripple), (454 * US, 1.5 * eco), (stop, 1.5 * eco)]
    return enable, mode, vout, supply, ibias


def iq_case(case, stop=460 * US, dead=False, **options):
    fresh(case)
    enable, mode, vout, supply, ibias = iq_waveforms(**options)
    if dead:
        ibias = [(0, 0), (460 * US, 0)]
    transient(case, "iq.dat", stop, 0.7 * US, [("v(en)", enable), ("v(mode)", mode), ("v(vout)", vout), ("i(vsup)", supply), ("ibias", ibias)])


def make_iq():
    iq_case("iq_known")
    iq_case("iq_supply_sign_swapped", full=86e-6, eco=4.1e-6)
    iq_case("iq_mode_swapped", mode_first_high=False)
    iq_case("iq_dead_bias", dead=True)
    iq_case("iq_short_run", stop=440 * US)


# Loop gain through a Tian probe

LOOP_LOGS = [index / 40 for index in range(-80, 321)]


def probe_runs(gain, loading=complex(0.05, 0.01)):
    """Probe voltages and current that a one-way loop of this gain gives. loading is the driver's
    output impedance over the load's, at the probe."""
    drive = gain * (1 + loading)
    v_load = 1 / (1 + loading + drive)
    return v_load, v_load - 1, (1 + drive) / (1 + loading + drive)


def loop_case(case, magnitude, phase, operating_point=(1.2, 0.8e-6), top=8.0, current_shift=1.0):
    """magnitude (dB) and phase (deg) are polylines in log10 of frequency, with corners on the 40 a decade grid."""
    fresh(case)
    logs = [log for log in LOOP_LOGS if log <= top + 1e-9]
    voltage_rows, current_rows = [], []
    for log in logs:
        gain = 10 ** (linear(magnitude, log) / 20) * cmath.exp(1j * math.radians(linear(phase, log)))
        v_load, v_drive, i_probe = probe_runs(gain)
        voltage_rows.append([10 ** log, v_load, v_drive])
        current_rows.append([10 ** log * current_shift, i_probe])
    write(case, "loop_voltage.dat", ["frequency", "v(gatei)", "v(gateo)"], voltage_rows, {"v(gatei)", "v(gateo)"})
    write(case, "loop_current.dat", ["frequency", "i(vprobe)"], current_rows, {"i(vprobe)"})
    write(case, "loop_op.dat", ["vout", "v(vout)", "ibias"], [[operating_point[0], *operating_point]])


def make_loop():
    dominant = [(-2, 80), (2.3, 80), (6.3, 0)]

    # Review finding 3: the crossover is sound, and a peak near 20 MHz crosses 0 dB twice more
    # with far less margin.
    bump = dominant + [(6.6, -6), (7.2, 0), (7.4, 4), (7.6, 0), (8.0, -30)]
    loop_case("loop_second_crossing_worse", bump,
              [(-2, -1), (2, -10), (3, -90), (6.0, -110), (6.2, -120), (6.4, -120), (6.8, -140), (7.1, -150),
               (7.3, -150), (7.5, -165), (7.7, -165), (8.0, -200)])
    loop_case("loop_first_crossing_worse", bump,
              [(-2, -1), (2, -10), (3, -90), (6.2, -145), (6.4, -145), (6.8, -120), (7.1, -110), (7.3, -110),
               (7.5, -100), (7.7, -100), (8.0, -200)])

    # gain margin where the phase passes -180 deg three times, smallest first and smallest last
    phase_wander = [(-2, -1), (2, -10), (3, -90), (6.0, -120), (6.5, -140), (6.7, -190), (6.9, -190), (7.1, -170),
                    (7.3, -170), (7.6, -200), (8.0, -230)]
    loop_case("loop_gain_margin_first", dominant + [(8.0, -34)], phase_wander)
    loop_case("loop_gain_margin_last", dominant + [(6.7, -30), (7.0, -10), (7.4, -5), (8.0, -40)], phase_wander)

    plain = dominant + [(8.0, -34)]
    plain_phase = [(-2, -1), (2, -10), (3, -90), (6.0, -110), (6.6, -130), (8.0, -170)]
    # Review finding 8: a dead bias with a loop response that would pass
    loop_case("loop_dead_bias", plain, plain_phase, operating_point=(1.2, 2e-12))
    loop_case("loop_vout_off", plain, plain_phase, operating_point=(1.22, 0.8e-6))
    loop_case("loop_positive_feedback", plain, [(log, phase + 180) for log, phase in plain_phase])
    loop_case("loop_still_above_at_top", dominant[:2] + [(8.0, 2)], plain_phase)
    loop_case("loop_short_sweep", plain, plain_phase, top=7.0)
    loop_case("loop_runs_apart", plain, plain_phase, current_shift=1.001)
    loop_case("loop_truncated_line", plain, plain_phase)
    path = os.path.join(HERE, "loop_truncated_line", "loop_voltage.dat")
    with open(path) as stream:
        lines = stream.read().split("\n")
    lines[200] = " ".join(lines[200].split()[:-1])
    with open(path, "w") as stream:
        stream.write("\n".join(lines))


# PSRR

def psrr_case(case, gain_db, phase=-60.0, operating_point=(1.2, 0.8e-6), stop=7.0):
    fresh(case)
    rows = []
    for index in range(0, round((stop - 3) * 20) + 1):
        log = 3 + index / 20
        v_in = complex(1.0, -2e-9)
        rows.append([10 ** log, v_in, v_in * 10 ** (linear(gain_db, log) / 20) * cmath.exp(1j * math.radians(phase))])
    write(case, "psrr.dat", ["frequency", "v(vin)", "v(vout)"], rows, {"v(vin)", "v(vout)"})
    write(case, "psrr_op.dat", ["vout", "v(vout)", "ibias"], [[operating_point[0], *operating_point]])


def make_psrr():
    psrr_case("psrr_sign_swapped", [(3, 0), (5, 6.0206), (7, 10)])
    # Review finding 8: the dead bias lets the 8 mA sink pull VOUT to -0.7 V, where the response reads 100 dB
    psrr_case("psrr_dead_bias", [(3, -100), (7, -100)], operating_point=(-0.7, 0.0))
    psrr_case("psrr_short_sweep", [(3, -40), (7, -20)], stop=4.7)


# Load step

def step_case(case, swapped=False, dead=False, sourcing=False, vout=None):
    fresh(case)
    stop = 250 * US
    if swapped:
        load = [(0, 0), (60 * US, 0), (70 * US, 15e-3), (160 * US, 15e-3), (161 * US, 1e-3), (200 * US, 1e-3), (201 * US, 15e-3), (stop, 15e-3)]
    else:
        load = [(0, 0), (60 * US, 0), (70 * US, 1e-3), (160 * US, 1e-3), (161 * US, 15e-3), (200 * US, 15e-3), (201 * US, 1e-3), (stop, 1e-3)]
    if sourcing:
        load = [(time, -current) for time, current in load]
    # Each edge rings the other way after its first swing, further than the other edge's swing, so
    # taking either figure from the wrong edge shows.
    vout = vout or [(0, 0), (10.5 * US, 0), (30 * US, 1.2), (160 * US, 1.2), (160.6 * US, 1.150), (162 * US, 1.240), (165 * US, 1.196),
                    (200 * US, 1.196), (200.5 * US, 1.230), (202 * US, 1.140), (205 * US, 1.2), (stop, 1.2)]
    ibias = [(0, 0), (10.5 * US, 0), (10.6 * US, 0 if dead else 0.8e-6), (stop, 0 if dead else 0.8e-6)]
    transient(case, "step.dat", stop, 0.3 * US, [("v(vout)", vout), ("i(vsense)", load), ("ibias", ibias)])


def make_step():
    step_case("step_known")
    # Review case C6: the release overshoots more than the step undershoots, as the circuit does, and
    # the release rings lower than the step's dip, so a figure taken from the wrong edge shows.
    step_case("step_release_worse", vout=[(0, 0), (10.5 * US, 0), (30 * US, 1.2), (160 * US, 1.2), (160.6 * US, 1.160), (162 * US, 1.215),
                                          (165 * US, 1.196), (200 * US, 1.196), (200.5 * US, 1.287), (202 * US, 1.150), (205 * US, 1.2), (250 * US, 1.2)])
    step_case("step_edges_swapped", swapped=True)
    step_case("step_dead_bias", dead=True)
    step_case("step_load_sourcing", sourcing=True)
    step_case("step_no_load_column")
    path = os.path.join(HERE, "step_no_load_column", "step.dat")
    with open(path) as stream:
        text = stream.read()
    with open(path, "w") as stream:
        stream.write(text.replace("i(vsense)", "i(vload)", 1))


# Start-up

def startup_case(case, spell, stop=220 * US, falling=False, dead=False, bias=None, vout=None):
    """spell: the corners of VOUT inside the settling window, after a peak of 1.23 V at 30 us.
    vout, where given, is the whole of VOUT instead."""
    fresh(case)
    vdd = 2.5
    enable = [(0, vdd), *edge(10 * US, vdd, 0), (stop, 0)] if falling else [(0, 0), *edge(10 * US, 0, vdd), (stop, vdd)]
    if dead:
        vout = [(0, 0), (stop, 0.002)]
        ibias = [(0, 0), (stop, 0)]
    else:
        vout = vout or [(0, 0), (10.5 * US, 0), (30 * US, 1.23), (60 * US, 1.2), *spell, (stop, spell[-1][1])]
        ibias = bias or [(0, 0), *edge(10.5 * US, 0, 0.8e-6), (stop, 0.8e-6)]
    transient(case, "startup.dat", stop, 0.5 * US, [("v(en)", enable), ("v(vout)", vout), ("ibias", ibias)])


def make_startup():
    # a bump before the settling window and a dip after it, which a misplaced window would take in
    startup_case("startup_known", [(61 * US, 1.206), (150 * US, 1.206), (153 * US, 1.221), (156 * US, 1.206), (212 * US, 1.206),
                                   (214 * US, 1.180), (216 * US, 1.206), (220 * US, 1.206)],
                 bias=[(0, 0), *edge(10.5 * US, 0, 0.8e-6), (205 * US, 0.8e-6), (215 * US, 0.9e-6), (220 * US, 0.9e-6)])
    startup_case("startup_dip_then_bump", [(168 * US, 1.2), (170 * US, 1.190), (172 * US, 1.2), (188 * US, 1.2), (190 * US, 1.205), (192 * US, 1.2)])
    startup_case("startup_bump_then_dip", [(168 * US, 1.2), (170 * US, 1.212), (172 * US, 1.2), (188 * US, 1.2), (190 * US, 1.195), (192 * US, 1.2)])
    # Review finding 10: a run that ends at 200 us holds neither the window nor the bias sample
    startup_case("startup_run_too_short", [(61 * US, 1.206), (200 * US, 1.206)], stop=200 * US)
    startup_case("startup_en_falls", [(61 * US, 1.206), (220 * US, 1.206)], falling=True)
    startup_case("startup_dead", [], dead=True)

    # Review case C4, the time from EN to the output's last entry into 1 % of its final level. A
    # first-order rise from 10.5 us with an 8 us time constant enters 1 % at 10.5 us + 8 us x ln 100.
    rise = [(0, 0)] + [(10.5 * US + step * 0.25 * US, 1.2 * (1 - math.exp(-step * 0.25 / 8))) for step in range(0, 400)]
    startup_case("startup_first_order", [], vout=rise + [(220 * US, 1.2)])
    # enters on the way up, leaves over the peak, comes back, dips out at 78 us and is back for good at 82 us
    startup_case("startup_enters_twice", [(75 * US, 1.2), (80 * US, 1.180), (85 * US, 1.2), (220 * US, 1.2)])
    # a loop that oscillates by 20 mV through the end, at a peak 200 us after EN
    startup_case("startup_oscillating", [], vout=[(0, 0), (10.5 * US, 0), (30 * US, 1.23), (60 * US, 1.2),
                                                  *triangle(67.5 * US, 220 * US, 1.2, 0.020)])


# restart: EN low for a short time with the output still up

def restart_case(case, after, before=None, stop=295 * US, enable=None, dead_after=False, drop=None):
    """after: the corners of VOUT from the second EN rise at 90.31 us on. The first start peaks at
    1.25 V, above every restart peak below, so a measurement that looks before the restart takes it in."""
    fresh(case)
    vdd = 2.5
    if enable is None:
        enable = [(0, 0), *edge(10 * US, 0, vdd, 10e-9), *edge(90 * US, vdd, 0, 10e-9), *edge(90.31 * US, 0, vdd, 10e-9), (stop, vdd)]
    first = before or [(0, 0), (10.5 * US, 0), (30 * US, 1.25), (60 * US, 1.2), (90.05 * US, 1.2)]
    if dead_after:
        after = [(91 * US, 0.9), (100 * US, 0.0)]
    vout = [*first, (90.2 * US, 1.1), (90.31 * US, 1.05), *after, (stop, after[-1][1])]
    ibias = [(0, 0), *edge(10.5 * US, 0, 0.8e-6), (stop, 0.8e-6)]
    waveforms = [("v(en)", enable), ("v(vout)", vout), ("ibias", ibias)]
    transient(case, "restart.dat", stop, 0.5 * US, [w for w in waveforms if w[0] != drop])


def make_restart():
    # a 1.23 V peak at 100 us, back to 1.206 V at 130 us, and a 9 mV bump inside the settling window
    restart_case("restart_known", [(92 * US, 1.1), (100 * US, 1.23), (130 * US, 1.206), (250 * US, 1.206), (252 * US, 1.215),
                                   (254 * US, 1.206)])
    restart_case("restart_peak_then_bump", [(100 * US, 1.26), (120 * US, 1.2), (140 * US, 1.24), (160 * US, 1.2)])
    restart_case("restart_bump_then_peak", [(100 * US, 1.24), (120 * US, 1.2), (140 * US, 1.26), (160 * US, 1.2)])
    restart_case("restart_first_start_off", [(100 * US, 1.2)],
                 before=[(0, 0), (10.5 * US, 0), (30 * US, 0.5), (90.05 * US, 0.5)])
    restart_case("restart_en_once", [(100 * US, 1.2)], enable=[(0, 0), *edge(10 * US, 0, 2.5, 10e-9), (295 * US, 2.5)])
    restart_case("restart_run_too_short", [(100 * US, 1.2)], stop=280 * US)
    restart_case("restart_dead_after", [], dead_after=True)
    restart_case("restart_no_bias_column", [(100 * US, 1.2)], drop="ibias")


# MODE change

def modestep_case(case, up, down, swapped=False, dead=False):
    """up and down: the output's excursion (V, signed) after each MODE edge."""
    fresh(case)
    vdd, stop = 2.5, 400 * US
    first, second = (vdd, 0) if swapped else (0, vdd)
    mode = [(0, first), *edge(200 * US, first, second), *edge(300 * US, second, first), (stop, first)]
    vout = [(0, 0), (10.5 * US, 0), (40 * US, 1.2), (200 * US, 1.2), (202 * US, 1.2 + up), (210 * US, 1.2),
            (300 * US, 1.2), (303 * US, 1.2 + down), (315 * US, 1.2), (stop, 1.2)]
    level = 0 if dead else 0.8e-6
    ibias = [(0, 0), *edge(10.5 * US, 0, level), (stop, level)]
    transient(case, "modestep.dat", stop, 0.5 * US, [("v(mode)", mode), ("v(vout)", vout), ("ibias", ibias)])


def make_modestep():
    modestep_case("modestep_down_edge_worse", -0.020, 0.035)
    modestep_case("modestep_up_edge_worse", 0.040, -0.015)
    modestep_case("modestep_dip_worst", -0.045, 0.025)
    modestep_case("modestep_edges_swapped", -0.020, 0.035, swapped=True)
    modestep_case("modestep_dead_bias", -0.020, 0.035, dead=True)


# Thin-oxide terminals

OXIDE_AMP = """* amp: thin pair and sinks under a thick tail and cascode
.subckt amp VDD VSS INP INN OUT BN BP
XTAIL TAIL BP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPAIR1 F1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thin pair
XPAIR2 F2 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK1 F1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK2 F2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAS OUT BN F2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends amp
"""

OXIDE_TOP = """* top: the amplifier, its bias and a divider
.subckt top VDD VSS INP OUT
XAMP VDD VSS INP FB OUT BN BP amp
XBIAS BN VSS bias
R1 OUT FB 1k
R2 FB VSS 1k
.ends top

.subckt bias BN VSS
XD BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVAR BN VSS sky130_fd_pr__cap_var_lvt w=1 l=1
.ends bias
"""


def netlist_case(case, amp=OXIDE_AMP):
    fresh(case)
    os.makedirs(os.path.join(HERE, case, "cells"))
    for name, text in (("cells/amp.spice", amp), ("cells/top.spice", OXIDE_TOP),
                       ("bench.spice", "Thin-oxide netlist test\nVSUP vdd 0 2.5\nXDUT vdd 0 inp out top\n")):
        with open(os.path.join(HERE, case, name), "w") as stream:
            stream.write(text)


def oxide_case(case, tail=None, first_sink=None, en_rises=(110, 300), en_falls=(260,), second_start=True, drop=None):
    """The nets of oxide_netlist, as the oxide bench writes them: VIN ramps to 2.5 V in 100 us, EN
    rises at 110 us, falls at 260 us and rises again at 300 us, and the run ends at 450 us."""
    fresh(case)
    vdd, stop = 2.5, 450 * US
    supply = [(0, 0), (100 * US, vdd), (stop, vdd)]
    times = sorted([(time, 1) for time in en_rises] + [(time, -1) for time in en_falls])
    enable, level = [(0, 0)], 0
    for time, direction in times:
        enable += edge(time * US, level, vdd if direction > 0 else 0)
        level = vdd if direction > 0 else 0
    enable.append((stop, level))
    end_level = 1.2 if second_start else 0.9
    vout = [(0, 0), (111 * US, 0), (130 * US, 1.2), (260 * US, 1.2), (300 * US, 1.1), (320 * US, 1.2 if second_start else 1.0),
            (stop, end_level)]
    running = 0.8e-6
    ibias = [(0, 0), *edge(110.5 * US, 0, running), *edge(260.5 * US, running, 0), *edge(300.5 * US, 0, running if second_start else 0),
             (stop, running if second_start else 0)]
    on = [(0, 0), (111 * US, 0), (120 * US, 1), (260 * US, 1), (261 * US, 0), (301 * US, 0), (310 * US, 1), (stop, 1)]

    def scaled(level):
        return [(time, level * share) for time, share in on]

    nets = [("v(xdut.xamp.tail)", tail or scaled(1.3)), ("v(xdut.xamp.f1)", first_sink or scaled(0.3)),
            ("v(xdut.xamp.f2)", scaled(0.32)), ("v(inp)", scaled(0.6)), ("v(xdut.fb)", scaled(0.61)), ("v(xdut.bn)", scaled(0.5))]
    waveforms = [("v(vin)", supply), ("v(en)", enable), ("v(vout)", vout), ("ibias", ibias)] + nets
    transient(case, "oxide.dat", stop, 0.5 * US, [waveform for waveform in waveforms if waveform[0] != drop])


def make_oxide():
    netlist_case("oxide_netlist")
    netlist_case("oxide_netlist_ports", amp=OXIDE_AMP.replace("INN OUT BN BP", "INN OUT BN"))
    # Review case C7. The tail peaks at 1.8 V during the first start-up, 1.5 V above the folding node.
    oxide_case("oxide_node_worse", tail=[(0, 0), (111 * US, 0), (115 * US, 1.8), (120 * US, 1.3), (260 * US, 1.3), (261 * US, 0),
                                         (301 * US, 0), (310 * US, 1.3), (450 * US, 1.3)])
    # The folding node kicks 0.45 V below ground as EN falls, with the tail still at 1.3 V.
    oxide_case("oxide_across_worse", tail=[(0, 0), (111 * US, 0), (115 * US, 1.4), (120 * US, 1.3), (262 * US, 1.3), (263 * US, 0),
                                           (301 * US, 0), (310 * US, 1.3), (450 * US, 1.3)],
               first_sink=[(0, 0), (111 * US, 0), (120 * US, 0.3), (261.5 * US, 0.3), (262 * US, -0.45), (263 * US, 0), (301 * US, 0),
                           (310 * US, 0.3), (450 * US, 0.3)])
    oxide_case("oxide_missing_net", drop="v(xdut.fb)")
    oxide_case("oxide_en_once", en_rises=(110,), en_falls=())
    oxide_case("oxide_en_during_ramp", en_rises=(50, 300))
    oxide_case("oxide_second_start_dead", second_start=False)


# loop_ngspice and psrr_ngspice are not made here. ngspice writes them from the deck in each folder
# (ngspice -b NAME.spice, run inside it).
if __name__ == "__main__":
    make_dcreg()
    make_iq()
    make_loop()
    make_psrr()
    make_step()
    make_startup()
    make_restart()
    make_modestep()
    make_oxide()
