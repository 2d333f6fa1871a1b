"""Checks on the testbench decks themselves, read as text."""

import glob
import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")


def deck_lines(path):
    """The deck's lines with comments and continuations folded away, in lower case."""
    lines = []
    with open(path) as stream:
        for line in stream:
            line = line.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return [line.lower() for line in lines]


class DeviceProbes(unittest.TestCase):

    def test_no_bench_probes_a_device_inside_the_regulator(self):
        # The core's devices are renumbered in its extraction, so a probe such as @m.xdut...[id]
        # would stop the run. Nets and bench-side devices only.
        decks = sorted(glob.glob(os.path.join(BENCHES, "*.spice")))
        self.assertTrue(decks)
        for deck in decks:
            for line in deck_lines(deck):
                self.assertIsNone(re.search(r"@m\.x(dut|core)\.", line), f"{os.path.basename(deck)}: {line}")


if __name__ == "__main__":
    unittest.main()
