# ---------------------------------------------------------------------------
# test_core_array.py  Known answers for the core array-step bench
# ---------------------------------------------------------------------------
import re
import unittest
from pathlib import Path

from test_decks import run_ngspice

ROOT = Path(__file__).resolve().parents[1]

PORTS = ("vdd vss tankp tankn vbn vtune mid lvl0 lvl1 lvl2 lvl3 "
         "sw0 sw1 sw2 sw3 off0 off1 off2 off3 enb enb_n enc enc_n")


def stand_in(units, unit_farads=100e-15):
    """A core whose bit k switches units[k] capacitors of unit_farads a side
    to ground, beside a fixed 1 pF across the tank. Each switch is a
    resistor of 1 mOhm with its gate at vdd and 1 TOhm with it at ground
    (ngspice's own switch stays open in .ac)."""
    lines = [f".subckt vco_core {PORTS}", "cfixed tankp tankn 1p"]
    for bit, count in enumerate(units):
        for side in ("tankp", "tankn"):
            node = f"{side}_{bit}"
            lines.append(f"r{side}{bit} {side} {node} "
                         f"r={{1e-3 + 1e12 * max(0, 1 - v(sw{bit}, vss) / v(vdd, vss))}}")
            lines.append(f"c{side}{bit} {node} vss {count * unit_farads}")
    lines.append(".ends")
    return "\n".join(lines)


def run_bench(circuit):
    """Runs benches/core_array.sp at 1.8 V with circuit in place of the core."""
    text = (ROOT / "benches" / "core_array.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.rsplit(".end", 1)[0]
    stdout, _, _ = run_ngspice(f"{title}\n.param vdd = 1.8\n{body}\n{circuit}\n.end\n")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


class ArraySteps(unittest.TestCase):
    def test_binary_array(self):
        figures = run_bench(stand_in([1, 2, 4, 8]))
        self.assertAlmostEqual(figures["c_lsb_ff"], 50.0, delta=0.5)
        self.assertAlmostEqual(figures["c_midstep_ff"], 50.0, delta=0.5)
        self.assertAlmostEqual(figures["midstep_ratio"], 1.0, delta=0.01)

    def test_bit_two_slot_given_to_bit_three(self):
        figures = run_bench(stand_in([1, 2, 3, 9]))
        self.assertAlmostEqual(figures["c_midstep_ff"], 150.0, delta=1.5)
        self.assertAlmostEqual(figures["midstep_ratio"], 3.0, delta=0.03)

    def test_doubled_lsb(self):
        figures = run_bench(stand_in([2, 2, 4, 8]))
        self.assertAlmostEqual(figures["c_lsb_ff"], 100.0, delta=1.0)
        self.assertAlmostEqual(figures["midstep_ratio"], 0.0, delta=0.01)

    def test_step_sign_follows_the_code(self):
        figures = run_bench(stand_in([1, 2, 4, 2]))
        self.assertLess(figures["c_midstep_ff"], 0.0)

    def test_missing_core_prints_nothing(self):
        figures = run_bench("")
        for name in ("c_lsb_ff", "c_midstep_ff", "midstep_ratio"):
            self.assertNotIn(name, figures)


if __name__ == "__main__":
    unittest.main()
