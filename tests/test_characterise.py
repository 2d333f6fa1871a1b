"""Tests of the characterisation measurements on data with known figures, kept in tests/cases."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "characterise.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")
BOLTZMANN = 1.380649e-23


def run(bench, case=None, environment=None, keep=None):
    """Runs a post on a copy of the case, since the ground post writes its curve into the folder.
    keep names a file of the copy to return too."""
    with tempfile.TemporaryDirectory() as scratch:
        arguments = [sys.executable, SCRIPT, bench]
        if case:
            folder = os.path.join(scratch, case)
            if os.path.isdir(os.path.join(CASES, case)):
                shutil.copytree(os.path.join(CASES, case), folder)
            arguments.append(folder)
        done = subprocess.run(arguments, capture_output=True, text=True, env=environment or os.environ.copy(), timeout=120)
        kept = None
        if keep:
            with open(os.path.join(scratch, case, keep)) as stream:
                kept = stream.read()
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    if keep:
        return done.returncode, figures, kept
    return done.returncode, figures, done.stdout, done.stderr


class BenchCase(unittest.TestCase):

    def assertFigures(self, bench, case, expected):
        """expected maps a figure to (value, absolute tolerance)."""
        code, figures, out, err = run(bench, case)
        self.assertEqual(code, 0, err)
        for name, (value, tolerance) in expected.items():
            self.assertIn(name, figures, out)
            self.assertAlmostEqual(figures[name], value, delta=tolerance, msg=f"{name} of {case}")
        return figures, out

    def assertRefused(self, bench, case, phrase):
        """The circuit is out of its operating point: the run stands, and no figure is printed."""
        code, figures, out, err = run(bench, case)
        self.assertEqual(code, 0, err)
        self.assertEqual(figures, {}, out)
        self.assertIn(phrase, out)

    def assertFails(self, bench, case, phrase):
        """The data can't be measured: non-zero exit, and no figure."""
        code, figures, out, err = run(bench, case)
        self.assertNotEqual(code, 0, out)
        self.assertEqual(figures, {}, out)
        self.assertIn(phrase, err)


class Command(BenchCase):

    def test_unknown_bench(self):
        code, figures, _, _ = run("dcreg", "characterise_ground_known")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_no_folder_and_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        code, figures, _, err = run("ground", environment=environment)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("SIGNOFF_DIR", err)

    def test_folder_from_signoff_dir(self):
        environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "characterise_ground_known"))
        code, figures, _, err = run("ground", environment=environment)
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["ground_full_no_load_ua"], 86.0, delta=1e-3)

    def test_missing_folder(self):
        self.assertFails("noise", "characterise_no_such_case", "No such file")


class Dropout(BenchCase):

    def test_known_dropout(self):
        # Below the knee VOUT is VIN / 2 + 0.2 V, so 2% under 1.2 V is 1.176 V at VIN 1.952 V. A 1% or
        # 4% threshold would give 788 or 752 mV.
        self.assertFigures("dropout", "characterise_dropout_known", {
            "dropout_mv": (776.0, 0.01), "vin_dropout_v": (1.952, 1e-5), "vout_nominal_v": (1.2, 1e-6),
            "vout_2v2_v": (1.2 + 0.004 * (2.2 - 2.4849), 1e-6)})

    def test_dead_bias(self):
        self.assertRefused("dropout", "characterise_dropout_dead_bias", "bias core current")

    def test_output_off_at_nominal(self):
        self.assertRefused("dropout", "characterise_dropout_off_nominal", "more than 1% off")

    def test_light_load(self):
        self.assertFails("dropout", "characterise_dropout_light_load", "not 15 mA")

    def test_isolated_low_point(self):
        self.assertFails("dropout", "characterise_dropout_false_point", "false point")

    def test_sweep_stops_before_dropout(self):
        self.assertFails("dropout", "characterise_dropout_no_crossing", "bottom of the sweep")

    def test_missing_operating_point(self):
        self.assertFails("dropout", "characterise_dropout_no_op_file", "dropout_op.dat")

    def test_garbled_number(self):
        self.assertFails("dropout", "characterise_dropout_garbled", "not a number")


class GroundCurrent(BenchCase):

    def test_known_currents(self):
        self.assertFigures("ground", "characterise_ground_known", {
            "ground_full_no_load_ua": (86.0, 1e-3), "ground_full_15ma_ua": (1336.0, 1e-3),
            "ground_eco_no_load_ua": (11.8, 1e-3), "ground_eco_1ma_ua": (111.8, 1e-3)})

    def test_curve_file(self):
        code, _, curve = run("ground", "characterise_ground_known", keep=characterise.GROUND_FILE)
        self.assertEqual(code, 0)
        lines = curve.split()
        self.assertEqual(len(lines), 12)
        mode, load, _, supply, ground = lines[7].split(",")
        self.assertEqual((mode, float(load)), ("full", 15.0))
        self.assertAlmostEqual(float(supply) - float(ground), 15000.0, delta=1e-3)

    def test_supply_sign_is_kept(self):
        self.assertFigures("ground", "characterise_ground_sign_swapped", {
            "ground_full_no_load_ua": (-86.0, 1e-3), "ground_full_15ma_ua": (-31336.0, 1e-2)})

    def test_dead_bias_at_one_point(self):
        self.assertRefused("ground", "characterise_ground_dead_bias", "eco mode at 0.1 mA: bias core current")

    def test_output_off_at_top_load(self):
        self.assertRefused("ground", "characterise_ground_vout_off", "full mode at 15 mA")

    def test_load_missing(self):
        self.assertFails("ground", "characterise_ground_missing_load", "has 6 points")

    def test_loads_out_of_order(self):
        self.assertFails("ground", "characterise_ground_loads_swapped", "not 0.01 mA")

    def test_missing_eco_file(self):
        self.assertFails("ground", "characterise_ground_no_eco_file", "ground_eco.dat")


class Noise(BenchCase):

    def test_flicker_and_white(self):
        # 1e-10 / f + 1e-14 V^2/Hz
        def band(start, stop):
            return math.sqrt(1e-10 * math.log(stop / start) + 1e-14 * (stop - start)) * 1e6
        _, out = self.assertFigures("noise", "characterise_noise_known", {
            "noise_100hz_100khz_uv": (band(100, 1e5), 0.02), "noise_10hz_1mhz_uv": (band(10, 1e6), 0.06),
            "density_1khz_nv": (math.sqrt(1e-13 + 1e-14) * 1e9, 0.01), "density_100khz_nv": (math.sqrt(1e-15 + 1e-14) * 1e9, 0.01)})
        self.assertIn("negative noise sources in 1 devices", out)
        self.assertIn("70.0% core nfet_01v8, gate vbn, between f1 and vss (2); 30.0%", out)

    def test_low_pass_from_ngspice(self):
        # the deck in characterise_noise_ngspice: 4kTR / (1 + (f / fp)^2) from 100 kOhm and 100 pF at 27 C
        thermal, corner = 4 * BOLTZMANN * 300.15 * 100e3, 1 / (2 * math.pi * 100e3 * 100e-12)

        def band(start, stop):
            return math.sqrt(thermal * corner * (math.atan(stop / corner) - math.atan(start / corner))) * 1e6

        def density(frequency):
            return math.sqrt(thermal / (1 + (frequency / corner) ** 2)) * 1e9
        self.assertFigures("noise", "characterise_noise_ngspice", {
            "noise_100hz_100khz_uv": (band(100, 1e5), 0.005), "noise_10hz_1mhz_uv": (band(10, 1e6), 0.005),
            "density_1khz_nv": (density(1e3), 0.05), "density_100khz_nv": (density(1e5), 0.01)})

    def test_negative_density(self):
        self.assertFails("noise", "characterise_noise_negative_point", "not positive")

    def test_nan_density(self):
        self.assertFails("noise", "characterise_noise_nan_point", "not finite")

    def test_large_negative_share(self):
        self.assertFails("noise", "characterise_noise_large_negative_share", "read low")

    def test_silent_poly_resistor(self):
        self.assertFails("noise", "characterise_noise_silent_resistor", "poly resistor")

    def test_total_apart_from_spectrum(self):
        self.assertFails("noise", "characterise_noise_total_apart", "ngspice's total")

    def test_dead_bias(self):
        self.assertRefused("noise", "characterise_noise_dead_bias", "bias core current")

    def test_sweep_without_100_hz(self):
        self.assertFails("noise", "characterise_noise_short_sweep", "does not hold 100 to 1e+05 Hz")

    def test_no_device_shares(self):
        self.assertFails("noise", "characterise_noise_no_shares", "no device's share")


class Helpers(unittest.TestCase):

    def test_integral_of_flicker_noise(self):
        frequencies = [10 ** (index / 10) for index in range(61)]
        found = characterise.integrate(frequencies, [1e-12 / frequency for frequency in frequencies], 3.0, 3e5)
        self.assertAlmostEqual(found / (1e-12 * math.log(1e5)), 1.0, delta=1e-9)

    def test_largest_share_first_in_either_order(self):
        small, large = "m.xdut.xloop.xpass.xu1.msky130_fd_pr__pfet_g5v0d10v5", "r.xdut.xloop.xfb.xru1.rbody"
        for devices in ({small: 1.0, large: 3.0}, {large: 3.0, small: 1.0}):
            ranked = characterise.largest_shares(devices, {})
            self.assertEqual([power for _, _, power in ranked], [3.0, 1.0])

    def test_sources_split_from_devices(self):
        row = {"onoise_total": 1.0, "onoise_total.m.x1.mn": 0.4, "onoise_total.m.x1.mn.id": 0.3,
               "onoise_total.m.x1.mn.1overf": 0.1, "onoise_total_r1": 0.6, "onoise_total_r1_thermal": 0.6, "inoise_total_r1": 9.0}
        devices, sources = characterise.noise_sources(row)
        self.assertEqual(devices, {"m.x1.mn": 0.4, "r1": 0.6})
        self.assertEqual(sources["m.x1.mn.id"], ("m.x1.mn", 0.3))
        self.assertEqual(sources["r1_thermal"], ("r1", 0.6))


if __name__ == "__main__":
    unittest.main()
