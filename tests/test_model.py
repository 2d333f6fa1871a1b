"""Tests of the model's fit, its command bench's own figures, and the model's parameter reader."""

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import command  # noqa: E402
import fit  # noqa: E402
from measure import BadData  # noqa: E402

LOCKED_LIMITS = os.path.join(ROOT, "signoff", "noureg.limits.toml")
CAPACITANCE = 100e-12
KNOWN_LOOP = {"integral_gain": 2.5e5, "proportional_gain": 7.5e-3, "gate_pole": 3e8, "delay": 2e-9, "low_pole": 1e3}


def frequencies(low=1.0, high=1e8, per_decade=20):
    count = int(round(math.log10(high / low) * per_decade))
    return [low * 10 ** (index / per_decade) for index in range(count + 1)]


class LoopFit(unittest.TestCase):
    def test_known_loop_comes_back(self):
        points = frequencies()
        gains = [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points]
        found = fit.fit_loop(points, gains, CAPACITANCE)
        for name, value in KNOWN_LOOP.items():
            self.assertAlmostEqual(found[name] / value, 1.0, delta=0.05, msg=name)

    def test_capacitance_scales_the_gains(self):
        points = frequencies()
        gains = [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points]
        found = fit.fit_loop(points, gains, 2 * CAPACITANCE)
        self.assertAlmostEqual(found["integral_gain"] / KNOWN_LOOP["integral_gain"], 2.0, delta=0.1)
        self.assertAlmostEqual(found["proportional_gain"] / KNOWN_LOOP["proportional_gain"], 2.0, delta=0.1)

    def test_known_supply_gains_come_back_with_their_signs(self):
        points = frequencies(1e3, 1e7)
        for integral, direct in ((300.0, 3.5e-3), (-300.0, 3.5e-3), (300.0, -3.5e-3)):
            supply = {"supply_integral_gain": integral, "supply_direct_gain": direct}
            gains = [fit.supply_gain(KNOWN_LOOP, supply, f, CAPACITANCE) for f in points]
            found = fit.fit_supply(points, gains, KNOWN_LOOP, CAPACITANCE)
            self.assertAlmostEqual(found["supply_integral_gain"] / integral, 1.0, delta=0.01)
            self.assertAlmostEqual(found["supply_direct_gain"] / direct, 1.0, delta=0.01)

    def test_short_data_is_refused(self):
        points = frequencies(1e6, 1e7, 5)
        gains = [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points]
        with self.assertRaises(fit.FitFailed):
            fit.fit_loop(points, gains, CAPACITANCE)

    def test_zero_gain_is_refused(self):
        points = frequencies()
        gains = [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points]
        gains[10] = 0j
        with self.assertRaises(fit.FitFailed):
            fit.fit_loop(points, gains, CAPACITANCE)


class AmplifierPoint(unittest.TestCase):
    values = {"ibias_ua": 1.1, "vout_v": 1.2, "offset_mv": 0.5, "ipass_ma": 1.07, "isup_ua": 1186.8}

    def write(self, folder, name, points, gains, labels):
        with open(os.path.join(folder, name), "w") as stream:
            stream.write(" ".join(["frequency", labels[0], labels[0], labels[1], labels[1]]) + "\n")
            for f, gain in zip(points, gains):
                stream.write(f"{f:.10e} {gain.real:.10e} {gain.imag:.10e} 1.0 0.0\n")

    def folder_with(self, loop_gains, supply_gains):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        points = frequencies()
        self.write(folder, "erramp_ol_fb.dat", points, [-gain for gain in loop_gains(points)], ("v(vout)", "v(vfb)"))
        self.write(folder, "erramp_ol_vin.dat", frequencies(1e3, 1e7), supply_gains(frequencies(1e3, 1e7)), ("v(vout)", "v(vin)"))
        return folder

    def test_known_point(self):
        supply = {"supply_integral_gain": 271.0, "supply_direct_gain": 3.5e-3}
        folder = self.folder_with(lambda points: [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points],
                                  lambda points: [fit.supply_gain(KNOWN_LOOP, supply, f, CAPACITANCE) for f in points])
        found = fit.amplifier_point(folder, self.values, CAPACITANCE)
        self.assertAlmostEqual(found["pass_current"], 1.07e-3, places=9)
        self.assertAlmostEqual(found["amplifier_current"], 116.8e-6, places=9)
        self.assertAlmostEqual(found["input_offset"], 0.5e-3, places=9)
        self.assertAlmostEqual(found["integral_gain"] / KNOWN_LOOP["integral_gain"], 1.0, delta=0.05)
        self.assertAlmostEqual(found["supply_integral_gain"] / 271.0, 1.0, delta=0.02)

    def test_amplifier_off_its_working_point_is_refused(self):
        folder = self.folder_with(lambda points: [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points],
                                  lambda points: [1e-2] * len(points))
        with self.assertRaises(fit.FitFailed):
            fit.amplifier_point(folder, dict(self.values, offset_mv=-904.0), CAPACITANCE)
        with self.assertRaises(fit.FitFailed):
            fit.amplifier_point(folder, dict(self.values, ibias_ua=0.0), CAPACITANCE)

    def test_garbled_or_missing_data_fails(self):
        folder = self.folder_with(lambda points: [fit.loop_gain(KNOWN_LOOP, f, CAPACITANCE) for f in points],
                                  lambda points: [1e-2] * len(points))
        with open(os.path.join(folder, "erramp_ol_vin.dat"), "a") as stream:
            stream.write("1e8 0.1 nonsense 1.0 0.0\n")
        with self.assertRaises(BadData):
            fit.amplifier_point(folder, self.values, CAPACITANCE)
        os.remove(os.path.join(folder, "erramp_ol_fb.dat"))
        with self.assertRaises(BadData):
            fit.amplifier_point(folder, self.values, CAPACITANCE)
        with self.assertRaises(BadData):
            fit.amplifier_point(folder, {"ibias_ua": 1.1}, CAPACITANCE)


class Limits(unittest.TestCase):
    def test_locked_limits_in_si_units(self):
        found = fit.limits(LOCKED_LIMITS, "tt")
        self.assertAlmostEqual(found["limit_undershoot"], 0.080)
        self.assertAlmostEqual(found["limit_iq_full"], 110e-6)
        self.assertAlmostEqual(found["limit_iq_eco"], 12e-6)
        self.assertAlmostEqual(found["limit_vout_min"], 1.164)
        self.assertAlmostEqual(found["limit_psrr"], 26.0)
        self.assertAlmostEqual(found["limit_mode_glitch"], 0.060)

    def test_rows_of_the_typical_corner_alone_give_no_limit_elsewhere(self):
        found = fit.limits(LOCKED_LIMITS, "ss_cold")
        self.assertNotIn("limit_iq_full", found)
        self.assertIn("limit_undershoot", found)

    def test_missing_row_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "limits.toml")
        with open(LOCKED_LIMITS) as stream:
            text = stream.read()
        with open(path, "w") as stream:
            stream.write(text.replace('name = "undershoot"', 'name = "undershot"'))
        with self.assertRaises(BadData):
            fit.limits(path, "tt")


class Printed(unittest.TestCase):
    def test_names_and_numbers(self):
        log = "Note: something\nratio = 5.0000000000e-01\ndc_gain_db          =  9.7244580000e+01\nugf_hz = failed\n"
        self.assertEqual(fit.printed(log), {"ratio": 0.5, "dc_gain_db": 97.24458})


class UndershootError(unittest.TestCase):
    transistors = {"0": 73.8317, "100p": 74.9175}

    def test_worst_capacitor_in_either_order(self):
        first = {"model_undershoot_cext_0_mv": 66.7493, "model_undershoot_cext_100p_mv": 75.5047}
        second = {"model_undershoot_cext_0_mv": 73.8317, "model_undershoot_cext_100p_mv": 67.0}
        self.assertAlmostEqual(command.undershoot_error(first, self.transistors), 9.5927, places=3)
        self.assertAlmostEqual(command.undershoot_error(second, self.transistors), 10.5683, places=3)

    def test_overshooting_model_counts_as_error_too(self):
        model = {"model_undershoot_cext_0_mv": 2 * 73.8317, "model_undershoot_cext_100p_mv": 74.9175}
        self.assertAlmostEqual(command.undershoot_error(model, self.transistors), 100.0, places=6)

    def test_no_transistor_undershoot_fails(self):
        model = {"model_undershoot_cext_0_mv": 66.0, "model_undershoot_cext_100p_mv": 75.0}
        with self.assertRaises(command.CommandFailed):
            command.undershoot_error(model, {"0": 0.0, "100p": 74.9})


class ModelFigures(unittest.TestCase):
    text = ("check undershoot_cext_0 0.0654 at most 0.08 pass\n"
            "check psrr_100k 20.1 at least 26 FAIL\n"
            "model_undershoot_cext_0_mv = 65.4\nmodel_undershoot_cext_100p_mv = 72.9\n"
            "checks = 2\nfailed_checks = 1\n")

    def test_counts_agree(self):
        figures, checks = command.model_figures(self.text, "log")
        self.assertEqual(figures["failed_checks"], 1)
        self.assertEqual(checks, [("undershoot_cext_0", "pass"), ("psrr_100k", "FAIL")])

    def test_disagreeing_count_fails(self):
        with self.assertRaises(command.CommandFailed):
            command.model_figures(self.text.replace("failed_checks = 1", "failed_checks = 0"), "log")

    def test_garbled_check_line_fails(self):
        with self.assertRaises(command.CommandFailed):
            command.model_figures(self.text.replace("at least 26 FAIL", "at least 26 failed"), "log")

    def test_missing_count_fails(self):
        with self.assertRaises(command.CommandFailed):
            command.model_figures(self.text.replace("failed_checks = 1\n", ""), "log")


class Compose(unittest.TestCase):
    deck = os.path.join(ROOT, "benches", "erramp_ol.spice")

    def test_leaf_cells_left_to_the_netlist_and_values_replaced(self):
        text = command.compose(self.deck, "/h.spice", "/n.spice", {"mode": 0, "iload": "1e-4", "cext": 0})
        self.assertIn('.include "/h.spice"', text)
        self.assertIn('.include "/n.spice"', text)
        self.assertNotIn(".subckt noureg_erramp", text)
        parameters = [line for line in text.split("\n") if line.startswith(".param")]
        self.assertEqual(parameters, [".param mode=0 iload=1e-4 cext=0"])

    def test_top_levels_read_in(self):
        text = command.compose(os.path.join(ROOT, "benches", "step.spice"), "/h.spice", "/n.spice", {"cext": "1e-10"})
        self.assertIn(".subckt noureg_loop", text.lower())
        self.assertNotIn(".subckt noureg_core", text.lower())

    def test_unknown_setting_fails(self):
        with self.assertRaises(command.CommandFailed):
            command.compose(self.deck, "/h.spice", "/n.spice", {"iload": "1m", "temperature": 27})


def build_bench(top, source):
    """The model built under Verilator around one testbench of tests/cases; returns its folder."""
    build = tempfile.mkdtemp()
    sources = [os.path.join(ROOT, "model", "noureg_model.sv"), source]
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wall", "-j", "1", "--Mdir", build, "--top-module", top,
                           "-o", "bench", *sources], capture_output=True, text=True)
    if done.returncode != 0:
        shutil.rmtree(build)
        raise RuntimeError(f"Verilator failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    return build


def run_bench(build, case):
    parameters = os.path.join(CASES, case, "parameters.txt")
    return subprocess.run([os.path.join(build, "bench"), f"+parameters={parameters}"], capture_output=True, text=True)


class ModelReader(unittest.TestCase):
    """The model itself, built once around a first-order testbench."""

    @classmethod
    def setUpClass(cls):
        cls.build = build_bench("first_order_bench", os.path.join(CASES, "model_first_order", "first_order_bench.sv"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.build)

    def run_bench(self, case):
        return run_bench(self.build, case)

    # C dV/dt = -g (V - V0) - dI gives dV(t) = -(dI/g)(1 - exp(-t g/C)): 100 mV over 10 ns here.
    def test_first_order_step(self):
        done = self.run_bench("model_first_order")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        samples = {int(time): float(value) for time, value in re.findall(r"(?m)^sample (\d+) (\S+)$", done.stdout)}
        self.assertEqual(sorted(samples), [10, 20, 30, 40, 50])
        for time, found in samples.items():
            expected = -1e-3 / 10e-3 * (1 - math.exp(-time * 1e-9 * 10e-3 / 100e-12))
            self.assertAlmostEqual(found, expected, delta=1e-3, msg=f"{time} ns")
        settled = float(re.search(r"(?m)^settled (\S+)", done.stdout)[1])
        self.assertAlmostEqual(settled, 0.48 * 1.25 / 0.5, delta=1e-4)

    def test_refused_parameter_files(self):
        for case in ("model_garbled_number", "model_extra_word", "model_missing_field", "model_given_twice",
                     "model_unknown_name", "model_current_falls", "model_negative_gain", "model_empty"):
            with self.subTest(case=case):
                done = self.run_bench(case)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("noureg_model:", done.stdout + done.stderr)
                self.assertNotIn("sample ", done.stdout)

    def test_missing_file_is_refused(self):
        done = self.run_bench("model_no_such_case")
        self.assertNotEqual(done.returncode, 0)


class ModelLevels(unittest.TestCase):
    """DC levels at and between the load points, line gains, and the EN and VIN thresholds."""

    # full-mode points of model_dc_levels: pass current, input offset, supply gain over integral gain
    points = [(100e-6, 2e-3, 0.004), (1.1e-3, -1e-3, -0.002), (10.1e-3, 3e-3, 0.006)]
    floor = 100e-6 / 1.2
    divider = 8.333e-7

    @classmethod
    def setUpClass(cls):
        cls.build = build_bench("dc_levels_bench", os.path.join(CASES, "model_dc_levels", "dc_levels_bench.sv"))
        done = run_bench(cls.build, "model_dc_levels")
        cls.output, cls.status = done.stdout, done.returncode

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.build)

    def expected(self, load, supply):
        """VOUT = (0.48 x 1.25 + offset + ratio x (VIN - 2.5)) / 0.5, with offset and ratio taken straight
        between the points on the logarithm of the pass current, which is the load and the floor sink."""
        vout = 1.2
        for _ in range(5):
            current = min(max(load + self.floor * vout, self.points[0][0]), self.points[-1][0])
            for (low, offset_low, ratio_low), (high, offset_high, ratio_high) in zip(self.points, self.points[1:]):
                if current <= high:
                    break
            share = math.log(current / low) / math.log(high / low)
            offset = offset_low + share * (offset_high - offset_low)
            ratio = ratio_low + share * (ratio_high - ratio_low)
            vout = (0.48 * 1.25 + offset + ratio * (supply - 2.5)) / 0.5
        return vout

    def test_levels_at_and_between_points(self):
        self.assertEqual(self.status, 0, self.output)
        levels = re.findall(r"(?m)^level (\S+) (\S+) (\S+)$", self.output)
        self.assertEqual(len(levels), 8)
        for load, supply, vout in levels:
            with self.subTest(load=load, supply=supply):
                self.assertAlmostEqual(float(vout), self.expected(float(load), float(supply)), delta=5e-5)

    def test_line_gain_signs(self):
        found = {(float(load), float(supply)): float(vout) for load, supply, vout in re.findall(r"(?m)^level (\S+) (\S+) (\S+)$", self.output)}
        self.assertAlmostEqual(found[0.0, 2.7] - found[0.0, 2.5], 0.004 * 0.2 / 0.5, delta=5e-5)
        self.assertAlmostEqual(found[1e-3, 2.7] - found[1e-3, 2.5], -0.002 * 0.2 / 0.5, delta=5e-5)

    def test_off_below_the_bias_start_level(self):
        self.assertEqual(float(re.search(r"(?m)^below_start (\S+)$", self.output)[1]), 0.0)

    # With EN low only the divider discharges 100 pF: 1.2 V falls by exp(-50 us x 0.83 uS / 100 pF).
    def test_en_low_discharges_through_the_divider(self):
        before = float(re.search(r"(?m)^before_off (\S+)$", self.output)[1])
        after, current = map(float, re.search(r"(?m)^after_off (\S+) (\S+)$", self.output).groups())
        self.assertAlmostEqual(after / before, math.exp(-50e-6 * self.divider / 100e-12), delta=1e-3)
        self.assertEqual(current, 0.0)


if __name__ == "__main__":
    unittest.main()
