"""Tests of the bench measurements on data with known figures, kept in tests/cases."""

import cmath
import math
import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "measure.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(bench, case=None, environment=None):
    arguments = [sys.executable, SCRIPT, bench] + ([os.path.join(CASES, case)] if case else [])
    done = subprocess.run(arguments, capture_output=True, text=True, env=environment or os.environ.copy(), timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stdout, done.stderr


class BenchCase(unittest.TestCase):

    def assertFigures(self, bench, case, expected):
        """expected maps a figure to (value, absolute tolerance)."""
        code, figures, out, err = run(bench, case)
        self.assertEqual(code, 0, err)
        for name, (value, tolerance) in expected.items():
            self.assertIn(name, figures, out)
            self.assertAlmostEqual(figures[name], value, delta=tolerance, msg=f"{name} of {case}")
        return figures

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


class Helpers(unittest.TestCase):

    def test_average_weights_uneven_steps(self):
        times = [0.0, 1.0, 1.1, 1.2, 4.0]
        values = [0.0, 0.0, 10.0, 0.0, 0.0]
        self.assertAlmostEqual(measure.average(times, values, 0.0, 4.0), 1.0 / 4.0)

    def test_average_interpolates_window_ends(self):
        times, values = [0.0, 10.0], [0.0, 10.0]
        self.assertAlmostEqual(measure.average(times, values, 2.0, 4.0), 3.0)

    def test_window_outside_run_fails(self):
        with self.assertRaises(measure.BadData):
            measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)

    def test_crossings_and_direction(self):
        found = measure.crossings([0, 1, 2, 3], [0, 2, 2, 0], 1)
        self.assertEqual([direction for _, direction in found], [1, -1])
        self.assertAlmostEqual(found[0][0], 0.5)
        self.assertAlmostEqual(found[1][0], 2.5)

    def test_unwrap_continues_past_180(self):
        self.assertEqual(measure.unwrap([-170.0, 170.0, 150.0]), [-170.0, -190.0, -210.0])

    def test_tian_gives_back_a_one_way_loop(self):
        for gain in (1000.0, complex(3, -4), complex(-0.2, -0.5)):
            loading = complex(0.05, 0.01)
            drive = gain * (1 + loading)
            v_load = 1 / (1 + loading + drive)
            i_probe = (1 + drive) / (1 + loading + drive)
            found = measure.tian_loop_gain(v_load, v_load - 1, i_probe)
            self.assertAlmostEqual(abs(found - gain), 0, delta=1e-9 * abs(gain))

    def test_tian_where_the_driver_takes_all_current(self):
        self.assertAlmostEqual(measure.tian_loop_gain(complex(1e-4), complex(1e-4 - 1), complex(1.0)), 9999.0, delta=1e-6)

    def test_read_complex_columns(self):
        table = measure.read_table(os.path.join(CASES, "loop_ngspice"), "loop_voltage.dat")
        self.assertEqual(list(table), ["frequency", "v(gatei)", "v(gateo)"])
        self.assertIsInstance(table["v(gatei)"][0], complex)
        self.assertAlmostEqual(table["v(gatei)"][0] - table["v(gateo)"][0], 1.0, delta=1e-6)


class Command(BenchCase):

    def test_unknown_bench(self):
        code, figures, _, _ = run("noise", "loop_ngspice")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})

    def test_missing_folder(self):
        self.assertFails("loop", "no_such_case", "No such file")

    def test_no_folder_and_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        code, figures, _, err = run("loop", environment=environment)
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, {})
        self.assertIn("SIGNOFF_DIR", err)

    def test_folder_from_signoff_dir(self):
        environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, "step_known"))
        code, figures, _, err = run("step", environment=environment)
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures["undershoot_mv"], 50.0, delta=0.01)


class DcRegulation(BenchCase):

    def test_low_in_full_high_in_eco(self):
        self.assertFigures("dcreg", "dcreg_low_full_high_eco", {"vout_min": (1.185, 1e-6), "vout_max": (1.214, 1e-6)})

    def test_low_in_eco_high_in_full(self):
        self.assertFigures("dcreg", "dcreg_low_eco_high_full", {"vout_min": (1.187, 1e-6), "vout_max": (1.2125, 1e-6)})

    def test_sample_four_percent_low_is_still_judged(self):
        self.assertFigures("dcreg", "dcreg_four_percent_low", {"vout_min": (1.152, 1e-6)})

    def test_loop_not_regulating(self):
        self.assertRefused("dcreg", "dcreg_not_regulating", "more than 10% off")

    def test_dead_bias(self):
        self.assertRefused("dcreg", "dcreg_dead_bias", "bias core current")

    def test_supply_sweep_short_of_top(self):
        self.assertFails("dcreg", "dcreg_short_supply_sweep", "not 2.2 to 2.7 V")

    def test_load_sweep_short_of_top(self):
        self.assertFails("dcreg", "dcreg_short_load_sweep", "not 0 to 1 mA")

    def test_missing_eco_file(self):
        self.assertFails("dcreg", "dcreg_no_eco_file", "dcreg_eco.dat")

    def test_garbled_number(self):
        self.assertFails("dcreg", "dcreg_garbled", "not a number")


class QuiescentCurrent(BenchCase):

    def test_known_currents(self):
        self.assertFigures("iq", "iq_known", {"iq_full_ua": (86.0, 1e-3), "iq_eco_ua": (4.1, 1e-3)})

    def test_supply_sign_is_kept(self):
        self.assertFigures("iq", "iq_supply_sign_swapped", {"iq_full_ua": (-86.0, 1e-3), "iq_eco_ua": (-4.1, 1e-3)})

    def test_modes_in_the_wrong_order(self):
        self.assertFails("iq", "iq_mode_swapped", "MODE is not high")

    def test_dead_bias(self):
        self.assertRefused("iq", "iq_dead_bias", "bias core current")

    def test_run_ends_inside_window(self):
        self.assertFails("iq", "iq_short_run", "not inside the run")


class LoopGain(BenchCase):

    def test_two_pole_loop_from_ngspice(self):
        # the deck in loop_ngspice: gm R1 / (1 + s R1 C1) times ZL / (ZL + RO)
        def gain(frequency):
            s = 2j * math.pi * frequency
            load = 10e3 / (1 + s * 10e3 * 1.5e-9)
            return 1e-3 * 1e6 / (1 + s * 1e6 * 1e-9) * load / (load + 1e3)

        low, high = 1.0, 1e8
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
        margin = 180 + math.degrees(cmath.phase(gain(low)))
        self.assertFigures("loop", "loop_ngspice", {"pm_deg": (margin, 0.05), "ugf_hz": (low, low * 1e-3), "crossings": (1, 0)})

    def test_second_crossing_worse(self):
        figures = self.assertFigures("loop", "loop_second_crossing_worse", {
            "pm_deg": (15.0, 1e-3), "pm_hz": (10 ** 7.6, 10 ** 7.6 * 1e-4), "ugf_hz": (10 ** 6.3, 10 ** 6.3 * 1e-4),
            "crossings": (3, 0), "gm_db": (17.142857, 1e-3)})
        self.assertNotAlmostEqual(figures["pm_deg"], 60.0, delta=1.0)

    def test_first_crossing_worse(self):
        self.assertFigures("loop", "loop_first_crossing_worse", {
            "pm_deg": (35.0, 1e-3), "pm_hz": (10 ** 6.3, 10 ** 6.3 * 1e-4), "crossings": (3, 0), "gm_db": (25.5, 1e-3)})

    def test_gain_margin_smallest_first(self):
        self.assertFigures("loop", "loop_gain_margin_first", {"pm_deg": (48.0, 1e-3), "gm_db": (7.2, 1e-3)})

    def test_gain_margin_smallest_last(self):
        self.assertFigures("loop", "loop_gain_margin_last", {"pm_deg": (48.0, 1e-3), "gm_db": (5.0, 1e-3)})

    def test_dead_bias(self):
        self.assertRefused("loop", "loop_dead_bias", "bias core current")

    def test_output_off_by_more_than_one_percent(self):
        self.assertRefused("loop", "loop_vout_off", "more than 1% off")

    def test_positive_feedback(self):
        self.assertRefused("loop", "loop_positive_feedback", "feedback is positive")

    def test_gain_above_0_db_at_top(self):
        self.assertRefused("loop", "loop_still_above_at_top", "top of the sweep")

    def test_sweep_short_of_100_mhz(self):
        self.assertFails("loop", "loop_short_sweep", "below 1e+08 Hz")

    def test_probe_runs_at_other_frequencies(self):
        self.assertFails("loop", "loop_runs_apart", "same frequencies")

    def test_truncated_line(self):
        self.assertFails("loop", "loop_truncated_line", "4 numbers under 5 names")


class SupplyRejection(BenchCase):

    def test_divider_and_low_pass_from_ngspice(self):
        # the deck in psrr_ngspice: R2 / (R1 + R2) over 1 + s C (R1 || R2)
        upper, lower, capacitance = 1e3, 923.0769, 50e-9
        parallel = upper * lower / (upper + lower)
        rejection = 20 * math.log10(math.hypot(1, 2 * math.pi * 1e5 * capacitance * parallel) * (upper + lower) / lower)
        self.assertFigures("psrr", "psrr_ngspice", {"psrr_100k_db": (rejection, 0.01)})

    def test_gain_reads_negative(self):
        self.assertFigures("psrr", "psrr_sign_swapped", {"psrr_100k_db": (-6.0206, 1e-3)})

    def test_dead_bias_with_high_reading(self):
        self.assertRefused("psrr", "psrr_dead_bias", "bias core current")

    def test_sweep_without_100_khz(self):
        self.assertFails("psrr", "psrr_short_sweep", "does not hold")


class LoadStep(BenchCase):

    def test_known_undershoot_and_overshoot(self):
        self.assertFigures("step", "step_known", {"undershoot_mv": (50.0, 0.01), "overshoot_mv": (30.0, 0.01)})

    def test_release_overshoot_larger_than_undershoot(self):
        # both from the 1.2 V level before the step, not from the 1.196 V level at 15 mA
        self.assertFigures("step", "step_release_worse", {"undershoot_mv": (40.0, 0.01), "overshoot_mv": (87.0, 0.01)})

    def test_release_before_step(self):
        self.assertFails("step", "step_edges_swapped", "rise then fall")

    def test_load_sourcing_current(self):
        self.assertFails("step", "step_load_sourcing", "rise then fall")

    def test_dead_bias(self):
        self.assertRefused("step", "step_dead_bias", "bias core current")

    def test_missing_load_column(self):
        self.assertFails("step", "step_no_load_column", "no vector i(vsense)")


class StartUp(BenchCase):

    def test_known_start(self):
        # The bump at 153 us takes VOUT 1.5 % over its final 1.206 V, so it settles for good at
        # 153.588 us. The dip at 214 us lies after the settling window and does not count.
        self.assertFigures("startup", "startup_known", {
            "settle_err_pct": (0.5, 1e-4), "overshoot_pct": ((1.23 - 1.206) / 1.206 * 100, 1e-4),
            "ibias_ua": (0.8 + 0.1 * 5.05 / 10, 1e-4), "settle_time_us": (153.588 - 10.05, 1e-3)})

    def test_settle_time_of_a_first_order_rise(self):
        # 10.5 us start, 8 us time constant, EN's middle at 10.05 us
        self.assertFigures("startup", "startup_first_order", {"settle_time_us": (0.45 + 8 * math.log(100), 0.01 * 37.29)})

    def test_settle_time_takes_the_last_entry(self):
        # enters at 29.33 us on the way up, leaves over the peak and comes back at 48 us, then dips
        # out from 78 to 82 us
        figures = self.assertFigures("startup", "startup_enters_twice", {"settle_time_us": (82 - 10.05, 1e-3)})
        self.assertNotAlmostEqual(figures["settle_time_us"], 48 - 10.05, delta=1.0)

    def test_oscillating_output_has_no_settle_time(self):
        code, figures, out, err = run("startup", "startup_oscillating")
        self.assertEqual(code, 0, err)
        self.assertNotIn("settle_time_us", figures)
        self.assertIn("settle_time_us not printed", out)
        self.assertIn("never stays inside", out)
        self.assertAlmostEqual(figures["settle_err_pct"], 20 / 12, delta=1e-4)

    def test_last_entry_inside_all_along(self):
        self.assertEqual(measure.last_entry([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 0.0, 2.0, 0.99, 1.01), 0.0)

    def test_last_entry_from_below(self):
        self.assertAlmostEqual(measure.last_entry([0.0, 1.0, 2.0], [0.0, 1.0, 1.0], 0.0, 2.0, 0.99, 1.01), 0.99)

    def test_dip_larger_than_later_bump(self):
        settled = 1.2 + (-0.5 * 4e-6 * 0.010 + 0.5 * 4e-6 * 0.005) / 50e-6
        self.assertFigures("startup", "startup_dip_then_bump", {
            "settle_err_pct": (10 / 12, 1e-4), "overshoot_pct": ((1.23 - settled) / settled * 100, 1e-4)})

    def test_bump_larger_than_later_dip(self):
        settled = 1.2 + (0.5 * 4e-6 * 0.012 - 0.5 * 4e-6 * 0.005) / 50e-6
        self.assertFigures("startup", "startup_bump_then_dip", {
            "settle_err_pct": (1.0, 1e-4), "overshoot_pct": ((1.23 - settled) / settled * 100, 1e-4)})

    def test_run_ending_at_200_us(self):
        self.assertFails("startup", "startup_run_too_short", "not inside the run")

    def test_en_falling_instead(self):
        self.assertFails("startup", "startup_en_falls", "EN should rise")

    def test_dead_regulator_fails_its_rows(self):
        code, figures, out, err = run("startup", "startup_dead")
        self.assertEqual(code, 0, err)
        self.assertGreater(figures["settle_err_pct"], 99)
        self.assertEqual(figures["ibias_ua"], 0)
        self.assertNotIn("overshoot_pct", figures)
        self.assertIn("no level to overshoot", out)
        self.assertNotIn("settle_time_us", figures)
        self.assertIn("no level to settle to", out)


class Restart(BenchCase):

    def test_known_restart(self):
        # EN's second middle is at 90.315 us, so the window runs from 240.315 to 290.315 us and holds
        # the 9 mV bump, which raises its mean by 0.36 mV. The first start's 1.25 V peak comes before
        # the restart and does not count; the restart's 1.23 V peak does. The output settles for good
        # where it falls through 1 % over its final level, between 100 and 130 us.
        settled = 1.206 + 0.5 * 4e-6 * 0.009 / 50e-6
        self.assertFigures("restart", "restart_known", {
            "settle_err_pct": (1.25, 1e-4), "overshoot_pct": ((1.23 - settled) / settled * 100, 1e-4),
            "ibias_ua": (0.8, 1e-6), "settle_time_us": (100 + 30 * (1.23 - settled * 1.01) / (1.23 - 1.206) - 90.315, 1e-3)})

    def test_peak_before_bump(self):
        self.assertFigures("restart", "restart_peak_then_bump", {"overshoot_pct": (5.0, 1e-4)})

    def test_bump_before_peak(self):
        self.assertFigures("restart", "restart_bump_then_peak", {"overshoot_pct": (5.0, 1e-4)})

    def test_first_start_off(self):
        self.assertRefused("restart", "restart_first_start_off", "more than 10% off")

    def test_en_rising_once(self):
        self.assertFails("restart", "restart_en_once", "EN should rise then fall then rise")

    def test_run_too_short(self):
        self.assertFails("restart", "restart_run_too_short", "not inside the run")

    def test_missing_bias_column(self):
        self.assertFails("restart", "restart_no_bias_column", "no vector ibias")

    def test_dead_after_restart_fails_its_rows(self):
        code, figures, out, err = run("restart", "restart_dead_after")
        self.assertEqual(code, 0, err)
        self.assertGreater(figures["settle_err_pct"], 99)
        self.assertNotIn("overshoot_pct", figures)
        self.assertIn("no level to overshoot", out)


class ModeStep(BenchCase):

    def test_down_edge_worse(self):
        self.assertFigures("modestep", "modestep_down_edge_worse", {"mode_glitch_mv": (35.0, 0.01)})

    def test_up_edge_worse(self):
        self.assertFigures("modestep", "modestep_up_edge_worse", {"mode_glitch_mv": (40.0, 0.01)})

    def test_dip_worst(self):
        self.assertFigures("modestep", "modestep_dip_worst", {"mode_glitch_mv": (45.0, 0.01)})

    def test_mode_falls_first(self):
        self.assertFails("modestep", "modestep_edges_swapped", "rise then fall")

    def test_dead_bias(self):
        self.assertRefused("modestep", "modestep_dead_bias", "bias core current")


class ThinOxide(BenchCase):
    """Synthetic nets of the small netlist in oxide_netlist: a thin pair on its tail, thin sinks and
    a thin bias diode with a varactor, under thick devices and two levels of hierarchy."""

    NETLIST = os.path.join(CASES, "oxide_netlist")

    def devices(self):
        return measure.thin_oxide_devices(os.path.join(self.NETLIST, "cells"), os.path.join(self.NETLIST, "bench.spice"), top="top")

    def test_devices_and_their_nets(self):
        self.assertEqual(self.devices(), [
            ("xdut.xamp.xpair1", "sky130_fd_pr__pfet_01v8", ["xdut.xamp.f1", "inp", "xdut.xamp.tail", "xdut.xamp.tail"]),
            ("xdut.xamp.xpair2", "sky130_fd_pr__pfet_01v8_lvt", ["xdut.xamp.f2", "xdut.fb", "xdut.xamp.tail", "xdut.xamp.tail"]),
            ("xdut.xamp.xsink1", "sky130_fd_pr__nfet_01v8", ["xdut.xamp.f1", "xdut.bn", "0", "0"]),
            ("xdut.xamp.xsink2", "sky130_fd_pr__nfet_01v8", ["xdut.xamp.f2", "xdut.bn", "0", "0"]),
            ("xdut.xbias.xd", "sky130_fd_pr__nfet_01v8", ["xdut.bn", "xdut.bn", "0", "0"]),
            ("xdut.xbias.xvar", "sky130_fd_pr__cap_var_lvt", ["xdut.bn", "0"])])

    def test_port_count_mismatch(self):
        case = os.path.join(CASES, "oxide_netlist_ports")
        with self.assertRaisesRegex(measure.BadData, "joins 7 nets to the 6 ports"):
            measure.thin_oxide_devices(os.path.join(case, "cells"), os.path.join(case, "bench.spice"), top="top")

    def test_top_cell_missing(self):
        with self.assertRaisesRegex(measure.BadData, "no .subckt noureg"):
            measure.thin_oxide_devices(os.path.join(self.NETLIST, "cells"), os.path.join(self.NETLIST, "bench.spice"))

    def figures(self, case):
        figures, notes = measure.measure_oxide(os.path.join(CASES, case), self.devices())
        return dict(figures), notes

    def test_node_higher_than_any_difference(self):
        # the tail peaks at 1.8 V at 115 us, when the folding node is at 0.3 V x 4/9
        figures, notes = self.figures("oxide_node_worse")
        self.assertAlmostEqual(figures["thin_node_max_v"], 1.8, delta=1e-6)
        self.assertAlmostEqual(figures["thin_across_max_v"], 1.8 - 0.3 * 4 / 9, delta=1e-6)
        self.assertAlmostEqual(figures["thin_max_v"], 1.8, delta=1e-6)
        self.assertIn("on xdut.xamp.tail at 115 us", notes[0])

    def test_difference_higher_than_any_node(self):
        # the folding node kicks to -0.45 V at 262 us under a 1.3 V tail
        figures, notes = self.figures("oxide_across_worse")
        self.assertAlmostEqual(figures["thin_node_max_v"], 1.4, delta=1e-6)
        self.assertAlmostEqual(figures["thin_across_max_v"], 1.75, delta=1e-6)
        self.assertAlmostEqual(figures["thin_max_v"], 1.75, delta=1e-6)
        self.assertIn("xdut.xamp.xpair1 between xdut.xamp.f1 and xdut.xamp.tail at 262 us", notes[1])

    def test_net_not_saved(self):
        with self.assertRaisesRegex(measure.BadData, r"no vector v\(xdut.fb\)"):
            self.figures("oxide_missing_net")

    def test_en_rising_once(self):
        with self.assertRaisesRegex(measure.BadData, "rise then fall then rise"):
            self.figures("oxide_en_once")

    def test_en_rising_during_the_ramp(self):
        with self.assertRaisesRegex(measure.BadData, "before VIN reaches 95%"):
            self.figures("oxide_en_during_ramp")

    def test_second_start_up_dead(self):
        with self.assertRaisesRegex(measure.NoFigure, "second start-up: bias core current"):
            self.figures("oxide_second_start_dead")

    def test_project_nets_missing_from_the_data(self):
        # run as the bench runs, on the project's own cells: the synthetic data lack their nets
        self.assertFails("oxide", "oxide_node_worse", "no vector v(xdut.xloop")


if __name__ == "__main__":
    unittest.main()
