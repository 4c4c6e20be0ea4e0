import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(lines):
    found = {}
    for line in lines:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xXcC" and not fields[0].lower().startswith(("xdut",)):
            found[fields[0].lower()] = [field.lower() for field in fields[1:]]
    return found


class StabilityWiring(unittest.TestCase):
    """The stability deck repeats the wiring of coquad with a probe in each loop."""

    def test_same_wiring(self):
        top = (ROOT / "cells/coquad.spice").read_text().splitlines()
        header = top[0].split()
        pins = [pin.lower() for pin in header[2:]]
        body = [line for line in top[1:] if not line.lower().startswith(".ends")]
        rename = {pin: pin for pin in pins}
        rename["vss"] = "0"
        product = {
            name: [rename.get(node, node) for node in nodes]
            for name, nodes in instances(body).items()
        }

        deck = (ROOT / "benches/stability.sp").read_text().splitlines()
        opened = deck[deck.index("* the wiring of coquad with each loop opened at its pin pair by a probe (S side s_NAME)") + 1 :]
        opened = opened[: next(k for k, line in enumerate(opened) if line.startswith("* probes"))]
        bench = {
            name: [node[2:] if node.startswith("s_") else node for node in nodes]
            for name, nodes in instances(opened).items()
        }
        self.assertEqual(product, bench)
