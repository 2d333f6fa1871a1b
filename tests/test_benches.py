"""Checks on the testbench decks themselves, read as text."""

import glob
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CELLS = os.path.join(ROOT, "cells")
OXIDE = os.path.join(BENCHES, "oxide.spice")
sys.path.insert(0, BENCHES)

import measure  # noqa: E402


# The offset shares bench steps the thresholds of the core's own devices, so it can only run on the
# schematic (signoff sim ... --schematic), and no row uses it.
SCHEMATIC_ONLY = {"offset_shares.spice"}


class DeviceProbes(unittest.TestCase):

    def test_no_bench_probes_a_device_inside_the_regulator(self):
        # The core's devices are renumbered in its extraction, so a probe such as @m.xdut...[id]
        # would stop the run. Nets and bench-side devices only.
        decks = sorted(glob.glob(os.path.join(BENCHES, "*.spice")))
        self.assertTrue(decks)
        for deck in decks:
            if os.path.basename(deck) in SCHEMATIC_ONLY:
                continue
            for line in measure.spice_cards(deck):
                self.assertIsNone(re.search(r"@m\.x(dut|core)\.", line), f"{os.path.basename(deck)}: {line}")


class ThinOxideSaves(unittest.TestCase):
    """The oxide bench must save and write every net on a thin-oxide terminal, so that a thin device
    added to the amplifier or the bias can't be missed."""

    def written(self):
        lines = [line.split() for line in measure.spice_cards(OXIDE)]
        saved = {word for words in lines if words[0] == "save" for word in words[1:]}
        written = {word for words in lines if words[0] == "wrdata" for word in words[2:]}
        return saved, written

    def thin_instances(self, cell):
        """Thin-oxide instances of one cell file, found by a plain scan of its lines."""
        found = []
        for line in measure.spice_cards(os.path.join(CELLS, f"{cell}.spice")):
            words = line.split()
            positional = [word for word in words[1:] if "=" not in word]
            if words[0][0] in "xm" and measure.THIN_OXIDE.search(positional[-1]):
                found.append(words[0])
        return found

    def test_every_thin_device_of_the_amplifier_and_bias_is_found(self):
        devices = {path.rsplit(".", 1)[1] for path, _, _ in measure.thin_oxide_devices(CELLS, OXIDE)}
        for cell in ("noureg_erramp", "noureg_bias"):
            for name in self.thin_instances(cell):
                self.assertIn(name, devices, f"{name} of {cell}")

    def test_nets_known_today_are_found(self):
        nets = {net for _, _, nets in measure.thin_oxide_devices(CELLS, OXIDE) for net in nets}
        self.assertLessEqual({"xdut.xloop.xcore.tail", "xdut.xloop.xcore.f1", "xdut.xloop.xcore.f2",
                              "xdut.xloop.vfb", "xdut.xloop.vrefd", "xdut.xloop.xcore.vbn", "0"}, nets)

    def test_oxide_deck_saves_every_thin_oxide_net(self):
        saved, written = self.written()
        for path, model, nets in measure.thin_oxide_devices(CELLS, OXIDE):
            for net in nets:
                if net != "0":
                    self.assertIn(f"v({net})", saved, f"{net} of {path} ({model}) is not saved")
                    self.assertIn(f"v({net})", written, f"{net} of {path} ({model}) is not written to oxide.dat")


if __name__ == "__main__":
    unittest.main()
