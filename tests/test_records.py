"""Tests of the model records' table checks and figures, on tests/cases/records_*."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "model", "records.py")
sys.path.insert(0, os.path.join(ROOT, "model"))

import records  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def evaluate(name):
    return records.evaluate(case(name), os.path.join(case(name), "limits.txt"))


def judged(verdicts):
    return {label: (value, met) for label, value, _, _, _, met in verdicts}


def run(name, *extra):
    arguments = [sys.executable, SCRIPT, "--tables", case(name), "--limits", os.path.join(case(name), "limits.txt"),
                 "--corner", "tt", *extra]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout, done.stderr


class Figures(unittest.TestCase):

    def test_psrr_from_amplitudes(self):
        self.assertAlmostEqual(records.psrr_db(10e-3, 0.1e-3), 40.0, delta=1e-9)
        self.assertAlmostEqual(records.psrr_db(10e-3, 5e-3), 6.0206, delta=1e-4)
        self.assertAlmostEqual(records.psrr_db(10e-3, 20e-3), -6.0206, delta=1e-4)

    def test_psrr_without_amplitude(self):
        for vin, vout in ((10e-3, 0.0), (0.0, 1e-3), (10e-3, -1e-4)):
            with self.assertRaises(records.BadTable):
                records.psrr_db(vin, vout)

    def test_psrr_known(self):
        _, figures, _, failures = evaluate("records_known")
        self.assertEqual(failures, {})
        found = {(f["cext_pf"], f["frequency_hz"]): f["psrr_db"] for f in figures["psrr"]}
        self.assertEqual(len(found), 26)
        self.assertAlmostEqual(found[(0.0, 100e3)], 40.0, delta=0.01)
        self.assertAlmostEqual(found[(100.0, 100e3)], 30.0, delta=0.01)
        self.assertAlmostEqual(found[(0.0, 1e3)], 55.0, delta=0.01)
        self.assertAlmostEqual(found[(100.0, 10e6)], 19.0, delta=0.01)

    def test_steps_known(self):
        _, figures, _, _ = evaluate("records_known")
        found = {(f["cext_pf"], f["from_ma"], f["to_ma"], f["edge_us"]): f for f in figures["steps"]}
        self.assertEqual(len(found), 14)
        step = found[(0.0, 1.0, 15.0, 1.0)]
        self.assertAlmostEqual(step["undershoot_mv"], 70.0, delta=0.01)
        self.assertAlmostEqual(step["overshoot_mv"], 75.0, delta=0.01)
        self.assertAlmostEqual(step["load_shift_mv"], -2.5, delta=0.01)
        self.assertAlmostEqual(found[(100.0, 1.0, 15.0, 1.0)]["undershoot_mv"], 75.0, delta=0.01)
        self.assertAlmostEqual(found[(100.0, 1.0, 15.0, 1.0)]["overshoot_mv"], 80.0, delta=0.01)
        self.assertAlmostEqual(found[(0.0, 1.0, 4.0, 1.0)]["undershoot_mv"], 15.0, delta=0.01)
        self.assertAlmostEqual(found[(0.0, 1.0, 15.0, 10.0)]["undershoot_mv"], 7.0, delta=0.01)

    def test_line_known(self):
        _, figures, _, _ = evaluate("records_known")
        found = {(f["mode"], f["load_ma"], f["vin_from_v"], f["edge_us"]): f for f in figures["line"]}
        self.assertEqual(len(found), 18)
        up, down = found[("full", 15.0, 2.2, 1.0)], found[("eco", 1.0, 2.7, 1.0)]
        self.assertAlmostEqual(up["rise_mv"], 15.0, delta=0.001)
        self.assertAlmostEqual(up["dip_mv"], 0.0, delta=0.001)
        self.assertAlmostEqual(up["shift_mv"], 1.0, delta=0.001)
        self.assertAlmostEqual(up["settle_us"], 0.5, delta=1e-9)
        self.assertAlmostEqual(down["dip_mv"], 15.0, delta=0.001)
        self.assertAlmostEqual(down["shift_mv"], -1.0, delta=0.001)
        self.assertAlmostEqual(found[("full", 1.0, 2.2, 10.0)]["rise_mv"], 3.0, delta=0.001)


class Judgement(unittest.TestCase):

    def test_known_meets_every_limit(self):
        _, _, verdicts, _ = evaluate("records_known")
        found = judged(verdicts)
        self.assertEqual(len(found), 10)
        self.assertTrue(all(met for _, met in found.values()), found)
        self.assertAlmostEqual(found["PSRR at 100 kHz, 8 mA, cext 0 pF"][0], 40.0, delta=0.01)
        self.assertAlmostEqual(found["undershoot, 1 to 15 mA in 1 us, cext 100 pF"][0], 75.0, delta=0.01)
        self.assertAlmostEqual(found["output through the line events, lowest"][0], 1.186, delta=1e-6)
        self.assertAlmostEqual(found["settled output over the load steps, lowest"][0], 1.1975, delta=1e-6)

    def test_missed_limits(self):
        _, _, verdicts, failures = evaluate("records_missed")
        self.assertEqual(failures, {})
        found = judged(verdicts)
        self.assertEqual(found["PSRR at 100 kHz, 8 mA, cext 0 pF"][1], False)
        self.assertAlmostEqual(found["PSRR at 100 kHz, 8 mA, cext 0 pF"][0], 25.0, delta=0.01)
        self.assertEqual(found["undershoot, 1 to 15 mA in 1 us, cext 100 pF"][1], False)
        self.assertAlmostEqual(found["undershoot, 1 to 15 mA in 1 us, cext 100 pF"][0], 85.0, delta=0.01)
        self.assertEqual(found["output through the line events, lowest"][1], False)
        missed = sorted(label for label, (_, met) in found.items() if not met)
        self.assertEqual(len(missed), 3, missed)

    def test_cases_outside_the_specification_are_not_judged(self):
        # the known case's 100 ns edge undershoots by 700 mV, and only the 1 us steps of 1 to 15 mA are judged
        _, _, verdicts, _ = evaluate("records_known")
        undershoots = [label for label in judged(verdicts) if label.startswith("undershoot")]
        self.assertEqual(undershoots, ["undershoot, 1 to 15 mA in 1 us, cext 0 pF", "undershoot, 1 to 15 mA in 1 us, cext 100 pF"])


class BadTables(unittest.TestCase):

    def assertFails(self, name, record, phrase):
        _, figures, _, failures = evaluate(name)
        self.assertIn(record, failures)
        self.assertNotIn(record, figures)
        self.assertIn(phrase, failures[record])
        code, out, _ = run(name)
        self.assertEqual(code, 1, out)
        self.assertIn(f"record {record} FAILED", out)

    def test_nan(self):
        self.assertFails("records_psrr_nan", "psrr", "vout_amplitude_v is nan")

    def test_garbled_number(self):
        self.assertFails("records_psrr_garbled", "psrr", "not a number")

    def test_short_table(self):
        self.assertFails("records_psrr_short", "psrr", "24 rows where the record has 26 cases")

    def test_renamed_column(self):
        self.assertFails("records_psrr_header", "psrr", "the header is not")

    def test_empty_table(self):
        self.assertFails("records_psrr_empty", "psrr", "the header is not")

    def test_ripple_off(self):
        self.assertFails("records_psrr_ripple_halved", "psrr", "is 5 mV, not 10 mV")

    def test_no_output_ripple(self):
        self.assertFails("records_psrr_no_output", "psrr", "give no rejection")

    def test_cases_out_of_order(self):
        self.assertFails("records_steps_order", "steps", "line 5: the case")

    def test_step_without_dip(self):
        self.assertFails("records_steps_no_dip", "steps", "don't bracket")

    def test_missing_table(self):
        self.assertFails("records_steps_missing", "steps", "No such file")

    def test_unsettled_event(self):
        self.assertFails("records_line_unsettled", "line", "is not inside the 200 us hold")

    def test_extra_word(self):
        self.assertFails("records_line_extra_word", "line", "12 words where 11 are expected")

    def test_garbled_limits(self):
        with self.assertRaises(records.BadTable):
            evaluate("records_limits_garbled")
        code, out, err = run("records_limits_garbled")
        self.assertEqual(code, 1)
        self.assertEqual(out, "")
        self.assertIn("expected a name and a number", err)

    def test_missing_limit(self):
        with self.assertRaises(records.BadTable) as caught:
            evaluate("records_limits_missing")
        self.assertIn("lacks limit_undershoot", str(caught.exception))


class Command(unittest.TestCase):

    def test_known_summary(self):
        code, out, err = run("records_known")
        self.assertEqual(code, 0, err)
        self.assertIn("PSRR at 100 kHz, 8 mA, cext 0 pF: 40.00 dB, at least 26 dB: met", out)
        self.assertIn("undershoot, 1 to 15 mA in 1 us, cext 0 pF: 70.00 mV, at most 80 mV: met", out)
        self.assertIn("(model, tt)", out)
        self.assertNotIn("FAILED", out)

    def test_missed_exits_zero(self):
        code, out, _ = run("records_missed")
        self.assertEqual(code, 0)
        self.assertEqual(out.count("MISSED"), 3)

    def test_missing_parameter_file(self):
        with tempfile.TemporaryDirectory() as scratch:
            done = subprocess.run([sys.executable, SCRIPT, "--parameters", os.path.join(scratch, "none.txt"), "--out", scratch],
                                  capture_output=True, text=True, timeout=60)
            self.assertEqual(done.returncode, 1)
            self.assertIn("none.txt", done.stderr)
            self.assertFalse(os.path.exists(os.path.join(scratch, "bench_build")))

    def test_corner_disagrees(self):
        with tempfile.TemporaryDirectory() as scratch:
            parameters = os.path.join(scratch, "parameters.txt")
            with open(parameters, "w") as stream:
                stream.write("# Noureg model parameters at ss_cold, written by model/fit.py from the block benches\n")
            done = subprocess.run([sys.executable, SCRIPT, "--parameters", parameters, "--corner", "tt", "--out", scratch],
                                  capture_output=True, text=True, timeout=60)
            self.assertEqual(done.returncode, 1)
            self.assertIn("ss_cold, not tt", done.stderr)


if __name__ == "__main__":
    unittest.main()
