"""Tests of the figures that the datasheet plot script reads off the bench data, on tests/cases/plots_*."""

import importlib.util
import math
import os
import subprocess
import sys
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "doc", "plots", "plot_curves.py")

specification = importlib.util.spec_from_file_location("plot_curves", SCRIPT)
plot_curves = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plot_curves)


def case(name):
    return os.path.join(CASES, name)


class DCRegulation(unittest.TestCase):

    def test_curves_follow_the_nested_sweep(self):
        curves = plot_curves.dcreg_curves(case("plots_dcreg_known"), "full")
        self.assertEqual([round(load * 1e3, 6) for load, _, _ in curves], [0, 3, 6, 9, 12, 15])
        load, supplies, vouts = curves[2]
        self.assertEqual(len(supplies), 11)
        self.assertAlmostEqual(supplies[0], 2.2)
        self.assertAlmostEqual(vouts[0], 1.2 - 0.0005 - (0.4 + 0.05) * 6e-3, delta=1e-9)

    def test_load_regulation_known(self):
        figures = plot_curves.dcreg_figures(case("plots_dcreg_known"))
        full = dict(figures["full"]["load"])
        self.assertAlmostEqual(full[2.2], 0.45, delta=1e-6)
        self.assertAlmostEqual(full[2.7], 0.35, delta=1e-6)
        for supply, value in figures["eco"]["load"]:
            self.assertAlmostEqual(value, 2.0, delta=1e-6, msg=f"eco at {supply} V")

    def test_line_regulation_known(self):
        figures = plot_curves.dcreg_figures(case("plots_dcreg_known"))
        full = figures["full"]["line"]
        self.assertAlmostEqual(full[0][1], 2.0, delta=1e-6)
        self.assertAlmostEqual(full[-1][1], 5.0, delta=1e-6)
        for load, value in figures["eco"]["line"]:
            self.assertAlmostEqual(value, 1.0, delta=1e-6, msg=f"eco at {load * 1e3:g} mA")

    def test_signs(self):
        self.assertGreater(plot_curves.load_regulation([0, 1e-3], [1.2, 1.199]), 0)
        self.assertLess(plot_curves.line_regulation([2.2, 2.7], [1.2, 1.199]), 0)

    def test_missing_eco_file_fails(self):
        with self.assertRaisesRegex(plot_curves.BadData, "dcreg_eco.dat"):
            plot_curves.dcreg_figures(case("plots_dcreg_no_eco"))

    def test_file_without_rows_fails(self):
        with self.assertRaisesRegex(plot_curves.BadData, "no data"):
            plot_curves.dcreg_figures(case("plots_dcreg_no_rows"))

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(plot_curves.BadData, "not a number"):
            plot_curves.dcreg_curves(case("plots_dcreg_garbled"), "full")

    def test_missing_supply_point_fails(self):
        with self.assertRaisesRegex(plot_curves.BadData, "other points at 6 mA"):
            plot_curves.dcreg_curves(case("plots_dcreg_ragged"), "full")


class AC(unittest.TestCase):

    def test_loop_bode_known(self):
        frequencies, magnitudes, phases = plot_curves.loop_bode(case("plots_loop_known"))
        index = min(range(len(frequencies)), key=lambda point: abs(math.log10(frequencies[point]) - 3))
        self.assertAlmostEqual(magnitudes[index], 66.0, delta=0.05)
        self.assertAlmostEqual(phases[index], -90.0, delta=0.1)
        self.assertAlmostEqual(phases[-1], -170.0, delta=0.1)

    def test_loop_margins_known(self):
        figures, _ = plot_curves.loop_figures(case("plots_loop_known"))
        self.assertAlmostEqual(math.log10(figures["ugf_hz"]), 6.3, delta=0.01)
        self.assertAlmostEqual(figures["pm_deg"], 60.0, delta=0.5)

    def test_psrr_known(self):
        frequencies, curve, points = plot_curves.psrr_run(case("plots_psrr_known"))
        self.assertEqual([frequency for frequency, _ in points], [1e3, 100e3, 1e6])
        for (_, value), expected in zip(points, (60.0, 40.0, 30.0)):
            self.assertAlmostEqual(value, expected, delta=0.01)
        self.assertAlmostEqual(curve[frequencies.index(1e4)], 50.0, delta=0.01)

    def test_missing_folder_fails(self):
        with self.assertRaisesRegex(plot_curves.BadData, "psrr_op.dat"):
            plot_curves.psrr_run(case("plots_no_such_case"))


class Transients(unittest.TestCase):

    def test_step_edges_and_figures(self):
        run = plot_curves.step_run(case("plots_step_known"))
        self.assertAlmostEqual(run["step"], 160e-6 + 6.5 / 14 * 1e-6, delta=1e-9)
        self.assertAlmostEqual(run["release"], 200e-6 + 7.5 / 14 * 1e-6, delta=1e-9)
        self.assertAlmostEqual(run["figures"]["undershoot_mv"], 50.0, delta=0.1)
        self.assertAlmostEqual(run["figures"]["overshoot_mv"], 30.0, delta=0.1)

    def test_startup_edge_and_figures(self):
        run = plot_curves.startup_run(case("plots_startup_known"))
        self.assertAlmostEqual(run["rise"], 10.05e-6, delta=1e-9)
        self.assertAlmostEqual(run["figures"]["overshoot_pct"], (1.23 - 1.206) / 1.206 * 100, delta=0.01)


class ModelComparison(unittest.TestCase):

    def test_model_steps_by_capacitor(self):
        runs = plot_curves.model_step_runs(case("plots_model_known"))
        self.assertEqual(sorted(runs), ["0", "100p"])
        for label, start in (("0", 0.0), ("100p", 100e-6)):
            self.assertAlmostEqual(runs[label]["step"], start + 10.5e-6, delta=1e-9)
            self.assertAlmostEqual(runs[label]["release"], start + 50.5e-6, delta=1e-9)
            self.assertAlmostEqual(min(runs[label]["vout"]), 1.13, delta=1e-6)

    def test_transistor_steps_beside_the_model(self):
        comparison = plot_curves.model_comparison(case("plots_model_known"))
        self.assertAlmostEqual(comparison["transistors"]["100p"]["figures"]["undershoot_mv"], 50.0, delta=0.1)

    def test_one_capacitor_only_fails(self):
        with self.assertRaises(plot_curves.BadData):
            plot_curves.model_step_runs(case("plots_model_one_capacitor"))

    def test_swapped_edges_fail(self):
        with self.assertRaises(plot_curves.BadData):
            plot_curves.model_step_runs(case("plots_model_edges_swapped"))

    def test_garbled_waveform_fails(self):
        with self.assertRaises(plot_curves.BadData):
            plot_curves.model_step_runs(case("plots_model_garbled"))

    def test_missing_waveform_fails(self):
        with self.assertRaises(plot_curves.BadData):
            plot_curves.model_step_runs(case("plots_step_known"))


class Inputs(unittest.TestCase):

    def test_missing_run_folder_fails(self):
        with self.assertRaisesRegex(plot_curves.Missing, "no run folder"):
            plot_curves.read_runs(case("plots_no_such_runs"))

    def test_missing_matplotlib_fails(self):
        with mock.patch.dict(sys.modules, {"matplotlib": None}):
            with self.assertRaisesRegex(plot_curves.Missing, "python3-matplotlib"):
                plot_curves.pyplot()

    def test_script_exits_with_a_message(self):
        done = subprocess.run([sys.executable, SCRIPT, case("plots_no_such_runs"), case("plots_no_such_output"), "--record", "runs/none"],
                              capture_output=True, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no run folder", done.stderr)
        self.assertFalse(os.path.exists(case("plots_no_such_output")))


if __name__ == "__main__":
    unittest.main()
