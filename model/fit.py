"""Noureg model parameters from the block benches of one corner."""

import cmath
import itertools
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import AC_BAND, NOMINAL_VOUT, BadData, column, read_table, scale  # noqa: E402

# The loop fit stops at 100 MHz, where the AC data still follows the amplifier and not the probe.
FIT_TOP = 100e6
FIT_CORNER = 100e3
WIRE_CAPACITANCE = 0.2e-12
INPUT_LEVEL = 0.6
BIAS_FLOOR = 0.1e-6

# Load points of the amplifier bench, as (mode, load current)
LOAD_POINTS = {
    "full": [0.0, 100e-6, 1e-3, 4e-3, 8e-3, 15e-3],
    "eco": [0.0, 100e-6, 1e-3],
}

# Specification rows whose limits the model bench checks, with the unit the bench works in
LIMIT_ROWS = {
    "vout_min": ("min", "V", 1.0),
    "vout_max": ("max", "V", 1.0),
    "iq_full": ("max", "uA", 1e-6),
    "iq_eco": ("max", "uA", 1e-6),
    "undershoot": ("max", "mV", 1e-3),
    "psrr": ("min", "dB", 1.0),
    "startup_settle": ("max", "%", 1.0),
    "startup_overshoot": ("max", "%", 1.0),
    "mode_glitch": ("max", "mV", 1e-3),
}


class FitFailed(Exception):
    """The block data can't give the model a parameter that means anything."""


# Loop shape
#
# Broken at VFB, the regulator's gain from VFB to VOUT is taken as
#
#   A(s) = a_int H(s) / ((s + p0) (s C + a_der H(s))),   H(s) = exp(-s delay) / (1 + s / w_gate)
#
# a_int is the gain from the input error to the rate of change of the pass current (stage 1 into N1),
# a_der the pass current that Cc's path returns for each volt on VOUT, C the output capacitance, H
# the gate and cascode lag, and p0 the low-frequency pole that finite gain leaves.

def loop_gain(parameters, frequency, capacitance):
    s = 2j * math.pi * frequency
    lag = cmath.exp(-s * parameters["delay"]) / (1 + s / parameters["gate_pole"])
    return parameters["integral_gain"] * lag / ((s + parameters["low_pole"]) * (s * capacitance + parameters["proportional_gain"] * lag))


def supply_gain(parameters, supply, frequency, capacitance):
    """VIN to VOUT with VFB held: supply current into N1 (integrated) and straight into VOUT."""
    s = 2j * math.pi * frequency
    lag = cmath.exp(-s * parameters["delay"]) / (1 + s / parameters["gate_pole"])
    numerator = supply["supply_integral_gain"] * lag + supply["supply_direct_gain"] * (s + parameters["low_pole"])
    return numerator / ((s + parameters["low_pole"]) * (s * capacitance + parameters["proportional_gain"] * lag))


LOOP_NAMES = ["integral_gain", "proportional_gain", "gate_pole", "delay", "low_pole"]

# At light load the gate pole and the delay can trade against each other with little change of fit,
# so both are held to what the circuit can have: a pole between the loop's low end and the pass
# device's transit frequency, a delay under the slowest crossover's period.
LOOP_BOUNDS = {"gate_pole": (1e5, 1e11), "delay": (1e-12, 100e-9)}


def pack(parameters):
    """Fit coordinates: the logarithm of each parameter, and for a bounded one the logit of its place
    between the bounds' logarithms, so that no step of the fit can leave them."""
    found = []
    for name in LOOP_NAMES:
        value = math.log(parameters[name])
        if name in LOOP_BOUNDS:
            low, high = map(math.log, LOOP_BOUNDS[name])
            share = min(max((value - low) / (high - low), 1e-6), 1 - 1e-6)
            value = math.log(share / (1 - share))
        found.append(value)
    return found


def unpack(coordinates):
    found = {}
    for name, value in zip(LOOP_NAMES, coordinates):
        if name in LOOP_BOUNDS:
            low, high = map(math.log, LOOP_BOUNDS[name])
            value = low + (high - low) / (1 + math.exp(-value))
        found[name] = math.exp(value)
    return found


def fit_loop(frequencies, gains, capacitance):
    """Loop parameters whose A(s) fits the measured VFB to VOUT gain, in log magnitude and phase."""
    points = [(f, a) for f, a in zip(frequencies, gains) if f <= FIT_TOP]
    if len(points) < 20:
        raise FitFailed(f"{len(points)} AC points up to {FIT_TOP:.3g} Hz, fewer than 20")
    if any(a == 0 for _, a in points):
        raise FitFailed("the amplifier's AC gain is zero at some frequency")
    low = points[0][1]
    middle = min(points, key=lambda point: abs(math.log(point[0] / FIT_CORNER)))
    high = points[-1]

    # start from the asymptotes: a_int/(s a_der) mid band, a_int/(s^2 C) at the top
    omega_high, omega_middle = 2 * math.pi * high[0], 2 * math.pi * middle[0]
    integral = abs(high[1]) * omega_high ** 2 * capacitance
    proportional = integral / (abs(middle[1]) * omega_middle)
    low_pole = integral / (abs(low) * proportional)
    # Weight the band around the crossover, where the step response is decided.
    weights = [3.0 if 0.1 < abs(a) * 0.5 < 30 else 1.0 for _, a in points]

    def residuals(logs):
        if max(map(abs, logs)) > 200:
            return [math.inf] * (2 * len(points))
        parameters = unpack(logs)
        found = []
        for (f, measured), weight in zip(points, weights):
            try:
                error = cmath.log(loop_gain(parameters, f, capacitance) / measured)
            except (OverflowError, ZeroDivisionError, ValueError):
                return [math.inf] * (2 * len(points))
            found += [weight * error.real, weight * error.imag]
        return found

    best = None
    for gate_pole, delay in itertools.product((1e6, 1e7, 1e8, 3e8, 1e9), (5e-10, 2e-9)):
        start = pack(dict(zip(LOOP_NAMES, (integral, proportional, gate_pole, delay, low_pole))))
        logs, cost = levenberg_marquardt(residuals, start)
        if best is None or cost < best[1]:
            best = (logs, cost)
    parameters = unpack(best[0])

    # fit error in the crossover band, where the step response is decided
    errors = [abs(cmath.log(loop_gain(parameters, f, capacitance) / measured)) for (f, measured), weight in zip(points, weights) if weight > 1]
    if not errors:
        raise FitFailed("the loop gain never comes near 1, so there is no crossover to fit")
    parameters["fit_rms"] = math.sqrt(sum(error * error for error in errors) / len(errors))
    if not all(math.isfinite(value) and value > 0 for value in parameters.values()):
        raise FitFailed(f"the loop fit gave a parameter that is not a finite positive number: {parameters}")
    return parameters


def fit_supply(frequencies, gains, parameters, capacitance):
    """The two supply gains, by linear least squares on the relative error."""
    rows, targets = [], []
    shape = dict(parameters, supply_integral_gain=1.0, supply_direct_gain=0.0)
    direct = dict(parameters, supply_integral_gain=0.0, supply_direct_gain=1.0)
    for f, measured in zip(frequencies, gains):
        if f > FIT_TOP:
            continue
        if measured == 0:
            raise FitFailed("the supply gain is zero at some frequency")
        first = supply_gain(parameters, shape, f, capacitance) / measured
        second = supply_gain(parameters, direct, f, capacitance) / measured
        rows += [(first.real, second.real), (first.imag, second.imag)]
        targets += [1.0, 0.0]
    if len(rows) < 20:
        raise FitFailed(f"{len(rows) // 2} supply AC points, fewer than 10")
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(2)] for i in range(2)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(2)]
    integral, direct_gain = solve(normal, right)
    return {"supply_integral_gain": integral, "supply_direct_gain": direct_gain}


# Least squares

def levenberg_marquardt(residuals, start, iterations=200):
    """Minimise the sum of squared residuals from start. Returns (parameters, cost)."""
    point, damping = list(start), 1e-3
    current = residuals(point)
    cost = sum(r * r for r in current)
    for _ in range(iterations):
        jacobian = []
        for index in range(len(point)):
            moved = list(point)
            moved[index] += 1e-6
            jacobian.append([(after - before) / 1e-6 for after, before in zip(residuals(moved), current)])
        gradient = [sum(j * r for j, r in zip(column_, current)) for column_ in jacobian]
        normal = [[sum(a * b for a, b in zip(ci, cj)) for cj in jacobian] for ci in jacobian]
        improved = False
        while damping < 1e12:
            system = [[value + (damping * normal[i][i] if i == j else 0.0) for j, value in enumerate(row)] for i, row in enumerate(normal)]
            try:
                step = solve(system, [-g for g in gradient])
            except FitFailed:
                damping *= 10
                continue
            trial = [p + max(-2.0, min(2.0, s)) for p, s in zip(point, step)]
            trial_residuals = residuals(trial)
            trial_cost = sum(r * r for r in trial_residuals)
            if math.isfinite(trial_cost) and trial_cost < cost:
                point, current, damping, improved = trial, trial_residuals, max(damping / 10, 1e-12), True
                converged = cost - trial_cost < 1e-10 * cost
                cost = trial_cost
                break
            damping *= 10
        if not improved or converged:
            break
    return point, cost


def solve(matrix, right):
    """Gaussian elimination with partial pivoting."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column_ in range(size):
        pivot = max(range(column_, size), key=lambda r: abs(rows[r][column_]))
        if abs(rows[pivot][column_]) < 1e-300:
            raise FitFailed("singular system in the fit")
        rows[column_], rows[pivot] = rows[pivot], rows[column_]
        for r in range(column_ + 1, size):
            factor = rows[r][column_] / rows[column_][column_]
            rows[r] = [a - factor * b for a, b in zip(rows[r], rows[column_])]
    answer = [0.0] * size
    for r in reversed(range(size)):
        answer[r] = (rows[r][size] - sum(rows[r][c] * answer[c] for c in range(r + 1, size))) / rows[r][r]
    return answer


# Block results

def printed(log):
    """The lines 'name = number' of an ngspice log, by name."""
    found = {}
    for line in log.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    return found


def need(values, name, where):
    if name not in values or not math.isfinite(values[name]):
        raise BadData(f"{where} printed no {name}")
    return values[name]


def amplifier_point(folder, values, capacitance):
    """One load point of the amplifier bench: operating point, loop and supply fits."""
    where = f"amplifier bench in {folder}"
    if need(values, "ibias_ua", where) < BIAS_FLOOR * 1e6:
        raise FitFailed(f"{where}: the bias core is off ({values['ibias_ua']:.3g} uA)")
    # The amplifier's own working point: VFB on VREFD. The output level itself is left to the dividers,
    # so that a wrong divider shows in the model's checks rather than stopping the fit.
    if abs(need(values, "offset_mv", where)) > AC_BAND * INPUT_LEVEL * 1e3:
        raise FitFailed(f"{where}: VFB is {values['offset_mv']:.4g} mV off VREFD, so the amplifier is not at its working point")
    name = "erramp_ol_fb.dat"
    table = read_table(folder, name)
    frequencies = scale(table, "frequency", name, 40)
    vout, vfb = column(table, "v(vout)", name, complex), column(table, "v(vfb)", name, complex)
    loop = fit_loop(frequencies, [-a / b for a, b in zip(vout, vfb)], capacitance)

    name = "erramp_ol_vin.dat"
    table = read_table(folder, name)
    frequencies = scale(table, "frequency", name, 20)
    vout, vin = column(table, "v(vout)", name, complex), column(table, "v(vin)", name, complex)
    supply = fit_supply(frequencies, [a / b for a, b in zip(vout, vin)], loop, capacitance)

    pass_current = need(values, "ipass_ma", where) * 1e-3
    return {
        "pass_current": pass_current,
        "input_offset": need(values, "offset_mv", where) * 1e-3,
        "amplifier_current": need(values, "isup_ua", where) * 1e-6 - pass_current,
        "output_level": need(values, "vout_v", where),
        **{key: value for key, value in loop.items() if key != "low_pole"},
        **supply,
        "fit_rms": loop["fit_rms"],
    }


def limits(path, corner):
    """The specification's limits that the model bench checks at this corner, in SI units.

    A row that names its corners and leaves this one out gives no limit here (the quiescent current is
    specified at the typical corner alone), and the bench then prints its figure unjudged.
    """
    with open(path, "rb") as stream:
        rows = {row["name"]: row for row in tomllib.load(stream).get("spec", [])}
    found = {}
    for name, (side, unit, factor) in LIMIT_ROWS.items():
        if name not in rows or side not in rows[name]:
            raise BadData(f"{path} has no {side} for the row {name}")
        if rows[name].get("unit") != unit:
            raise BadData(f"{path}: the row {name} is in {rows[name].get('unit')}, not {unit}")
        if corner in rows[name].get("corners", [corner]):
            found[f"limit_{name}"] = rows[name][side] * factor
    return found


def write_parameters(path, corner, blocks, points):
    lines = [f"# Noureg model parameters at {corner}, written by model/fit.py from the block benches"]
    for name, value in blocks.items():
        lines.append(f"{name} {value:.9g}")
    for mode, found in points.items():
        lines.append(f"{mode}_points {len(found)}")
        for index, point in enumerate(found):
            for name, value in point.items():
                if name != "fit_rms":
                    lines.append(f"{mode}_{index}_{name} {value:.9g}")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def write_limits(path, limits_path, corner):
    lines = ["# The specification's limits for the model bench, in SI units, written by model/fit.py",
             f"nominal_output {NOMINAL_VOUT:.9g}"]
    lines += [f"{name} {value:.9g}" for name, value in limits(limits_path, corner).items()]
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


def fit_corner(runs, supply_voltage):
    """Parameters from the block run folders under runs (as model/command.py leaves them)."""
    def block(name):
        log_path = os.path.join(runs, name, "run.log")
        try:
            with open(log_path) as stream:
                return printed(stream.read())
        except OSError as error:
            raise BadData(f"{log_path}: {error.strerror}") from None

    cout = block("cout_value")
    divider, reference, device = block("fbdiv_ac"), block("refdiv_ss"), block("pass_iv")
    capacitance = need(cout, "cout_pf", "capacitor bench") * 1e-12 + WIRE_CAPACITANCE
    blocks = {
        "supply_voltage": supply_voltage,
        "output_capacitance": capacitance,
        "feedback_ratio": need(divider, "ratio", "feedback divider bench"),
        # the divider bench drives its top at the nominal output
        "feedback_conductance": need(divider, "idiv_ua", "feedback divider bench") * 1e-6 / NOMINAL_VOUT,
        "reference_ratio": need(reference, "ratio", "reference divider bench"),
        "softstart_time_constant": need(reference, "tau_us", "reference divider bench") * 1e-6,
        "pass_on_resistance": need(device, "ron_200mv_ohm", "pass device bench"),
    }
    bias = block("bias_start")
    if need(bias, "ibias_ua", "bias start-up bench") < BIAS_FLOOR * 1e6:
        raise FitFailed(f"the bias core does not start in the bias bench ({bias['ibias_ua']:.3g} uA)")
    blocks["bias_start_voltage"] = need(bias, "vin_start_v", "bias start-up bench")
    if not blocks["bias_start_voltage"] < supply_voltage:
        raise FitFailed(f"the bias core starts at VIN {blocks['bias_start_voltage']:.4g} V, not below the corner's {supply_voltage:.4g} V")
    for name, value in blocks.items():
        if not value > 0:
            raise FitFailed(f"{name} is {value:.4g}, and must be positive")

    points = {}
    for mode, loads in LOAD_POINTS.items():
        points[mode] = []
        for load in loads:
            folder = os.path.join(runs, point_folder(mode, load))
            log = block(point_folder(mode, load))
            found = amplifier_point(folder, log, capacitance)
            found["load_current"] = load
            points[mode].append(found)
        currents = [point["pass_current"] for point in points[mode]]
        if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
            raise FitFailed(f"{mode} mode: the pass current does not rise with the load: {currents}")
    return blocks, points


def point_folder(mode, load):
    return f"erramp_ol_{mode}_{load * 1e6:g}u"
