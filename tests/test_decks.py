# ---------------------------------------------------------------------------
# test_decks.py  Known answers for the measurements inside the benches
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Same settings as the sign-off runs, which the decks' control code expects.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BOLTZMANN = 1.380649e-23


def control_block(bench):
    """The .control section of a bench, with $ROOT as the sign-off fills it in."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not match:
        raise AssertionError(f"benches/{bench}.sp has no .control section")
    return match.group(0).replace("$ROOT", str(ROOT))


def run_ngspice(deck):
    """Runs a deck in a fresh folder with the sign-off's settings; returns its output and .txt files."""
    folder = Path(tempfile.mkdtemp(prefix="deck_"))
    try:
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "test.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        files = {path.name: path.read_text() for path in folder.iterdir() if path.suffix == ".txt"}
        return result.stdout, result.stderr, files
    finally:
        shutil.rmtree(folder)


def run_deck(circuit, bench):
    """Runs a test circuit under a bench's control code; returns its figures and files."""
    stdout, stderr, files = run_ngspice(f"{bench} test circuit\n{circuit}\n{control_block(bench)}.end\n")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    errors = [line for line in (stdout + stderr).splitlines() if line.lower().startswith("error")]
    return figures, files, errors


# ---------------------------------------------------------------------------
# Known circuits
# ---------------------------------------------------------------------------
# A 250 Ohm, 2 nH, 2 pF tank with a negative conductance of 0.24 S/V times
# the voltage that iref makes across 1 kOhm: -12 mS with 50 uA, none with
# the reference removed. Loop gain 12 / 4 = 3.
TANK = """
iref    0 control 50u
rcontrol control 0 1k
rloss   tankp tankn 250
lcoil   tankp tankn 2n
ctank   tankp tankn 2p
bcore   tankp tankn i = -0.24*v(control)*v(tankp,tankn)
rground tankn 0 1meg
itest   tankn tankp dc 0 ac 1
"""

# A cross-coupled level-1 NMOS pair on a 2 nH, 2 pF tank, fed from 2.5 V
# through 1 kOhm loads, with 2 kOhm across the tank and a 2 mA tail. The
# level-1 equations give the pair's gm and gds; PAIR_LOSS is the tank's own
# differential loss (both loads in series, and the 2 kOhm).
PAIR = """
.model npair nmos level=1 vto=0.5 kp=200u lambda=0.5
.subckt macro vdd tankp tankn
mn1     tankp tankn tail 0 npair w=100u l=1u
mn2     tankn tankp tail 0 npair w=100u l=1u
itail   tail 0 2m
.ends macro
vdd     vdd 0 2.5
rloadp  vdd tankp 1k
rloadn  vdd tankn 1k
rloss   tankp tankn 2k
lcoil   tankp tankn 2n
ctank   tankp tankn 2p
xvco    vdd tankp tankn macro
ikick   tankn tankp pulse(0 100u 0 10p 10p 100p 1)
itest   tankn tankp dc 0 ac 1
"""
PAIR_LOSS = 1 / 2000 + 1 / 2000


def level1_pair(beta, current=1e-3, threshold=0.5, lambda_=0.5):
    """gm and gds of each device of a symmetric cross-coupled pair, where VDS = VGS."""
    low, high = 0.0, 2.0
    for _ in range(100):
        overdrive = (low + high) / 2
        drain = 0.5 * beta * overdrive ** 2 * (1 + lambda_ * (threshold + overdrive))
        low, high = (overdrive, high) if drain < current else (low, overdrive)
    gm = beta * overdrive * (1 + lambda_ * (threshold + overdrive))
    gds = 0.5 * beta * overdrive ** 2 * lambda_
    return gm, gds


# Supply and reference currents of 1 mA and 50 uA, doubled and halved when
# every code bit is set, so each code prints its own value.
CURRENTS = """
.param bit0=0 bit1=0 bit2=0 bit3=0
vdd     vdd 0 1.8
rsupply vdd 0 {1.8k/(1+bit0)}
vsource source 0 1.8
vibias  source ibias 0
rbias   ibias 0 {36k*(1+bit3)}
vtank   tankp 0 sin(0.9 0.5 2.5g)
rtank   tankp 0 1k
"""


# Slice levels with a known ripple of 20, 40, 60 and 80 mV peak-to-peak,
# and a tail node at 0.35 V, named as in the core's flat extraction.
HIERARCHY = """
.param bit0=0 bit1=0 bit2=0 bit3=0
.subckt core
vtail xpair_tail 0 0.35
.ends core
.subckt macro tankp tankn
vlevel0 lvl0 0 sin(1.0 0.01 5g)
vlevel1 lvl1 0 sin(1.3 0.02 5g)
vlevel2 lvl2 0 sin(1.6 0.03 5g)
vlevel3 lvl3 0 sin(1.7 0.04 5g)
rlevel0 lvl0 0 1k
rlevel1 lvl1 0 1k
rlevel2 lvl2 0 1k
rlevel3 lvl3 0 1k
xcore core
.ends macro
vtankp  tankp 0 sin(0.9 0.3 2.5g)
vtankn  tankn 0 sin(0.9 -0.3 2.5g)
vsweep  vtune_source 0 0.9
vpd     pd 0 0
vclk    clk 0 0
vdiv    div 0 0
vcode0  code0 0 0
vcode1  code1 0 0
vcode2  code2 0 0
vcode3  code3 0 0
xvco    tankp tankn macro
"""


class RippleTest(unittest.TestCase):
    def test_each_level_in_order(self):
        figures, _, errors = run_deck(HIERARCHY, "bands")
        self.assertEqual(errors, [])
        ripple = figures["level_ripple_mv"]
        self.assertEqual(len(ripple), 64)
        for code in range(16):
            for level, expected in enumerate((20, 40, 60, 80)):
                self.assertAlmostEqual(ripple[4 * code + level], expected, delta=0.5)

    def test_missing_level_fails(self):
        figures, _, errors = run_deck(HIERARCHY.replace("rlevel3 lvl3 0 1k", "").replace(
            "vlevel3 lvl3 0 sin(1.7 0.04 5g)", ""), "bands")
        self.assertNotEqual(errors, [])


class TailTest(unittest.TestCase):
    def test_tail_voltage(self):
        figures, _, errors = run_deck(HIERARCHY, "function")
        self.assertEqual(errors, [])
        self.assertEqual(figures["tail_vds_v"], [0.35, 0.35])


class StartupTest(unittest.TestCase):
    def expected(self, beta):
        gm, gds = level1_pair(beta)
        return gm / 2, PAIR_LOSS + gds / 2

    def test_known_loop_gain(self):
        figures, _, errors = run_deck(PAIR, "startup")
        self.assertEqual(errors, [])
        negative, loss = self.expected(200e-6 * 100)
        self.assertAlmostEqual(figures["negative_ms"][0] / (negative * 1e3), 1, delta=0.005)
        self.assertAlmostEqual(figures["loss_ms"][0] / (loss * 1e3), 1, delta=0.01)
        self.assertAlmostEqual(figures["gain_margin"][0] / (negative / loss), 1, delta=0.01)
        resonance = 1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12)) / 1e9
        self.assertAlmostEqual(figures["oscillation_ghz"][0] / resonance, 1, delta=0.01)
        self.assertAlmostEqual(figures["resonance_ghz"][0] / resonance, 1, delta=0.005)

    def test_pair_finger_with_source_on_tank(self):
        # Extracted layouts name source and drain by position.
        circuit = PAIR.replace("mn2     tankn tankp tail 0", "mn2     tail tankp tankn 0")
        figures, _, errors = run_deck(circuit, "startup")
        self.assertEqual(errors, [])
        negative, _ = self.expected(200e-6 * 100)
        self.assertAlmostEqual(figures["negative_ms"][0] / (negative * 1e3), 1, delta=0.005)

    def test_output_conductance_counts_as_loss(self):
        # Read as gain, the output conductance would give (gm - gds)/2 over
        # the tank's own loss, 12% higher here.
        figures, _, _ = run_deck(PAIR, "startup")
        gm, gds = level1_pair(200e-6 * 100)
        self.assertLess(figures["gain_margin"][0], 0.95 * (gm - gds) / 2 / PAIR_LOSS)

    def test_loss_read_at_oscillation_frequency(self):
        # A 1 pF capacitor switched across the tank at 1 ns pulls the
        # oscillation 17% below the small-signal resonance, which still sees
        # it open. A 0.25 pF and 40 Ohm branch adds a loss that grows as f^2,
        # 0.38 mS where the tank oscillates and 0.54 mS at the resonance.
        circuit = PAIR + """
.model switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vlate   late 0 pulse(0 1 1n 10p 10p 1 2)
slate   tankp switched late 0 switch
clate   switched tankn 1p
rbranch tankp branch 40
cbranch branch tankn 0.25p
"""
        figures, _, errors = run_deck(circuit, "startup")
        self.assertEqual(errors, [])
        oscillation = figures["oscillation_ghz"][0] * 1e9
        self.assertLess(oscillation, 0.9 * figures["resonance_ghz"][0] * 1e9)
        omega = 2 * math.pi * oscillation * 0.25e-12 * 40
        branch = omega ** 2 / 40 / (1 + omega ** 2)
        negative, loss = self.expected(200e-6 * 100)
        self.assertAlmostEqual(figures["loss_ms"][0] / ((loss + branch) * 1e3), 1, delta=0.01)
        self.assertAlmostEqual(figures["gain_margin"][0] / (negative / (loss + branch)), 1, delta=0.01)

    def test_weaker_pair_reads_lower(self):
        figures, _, errors = run_deck(PAIR.replace("w=100u", "w=50u"), "startup")
        self.assertEqual(errors, [])
        negative, loss = self.expected(200e-6 * 50)
        self.assertAlmostEqual(figures["gain_margin"][0] / (negative / loss), 1, delta=0.01)

    def test_no_pair_fails(self):
        # Gates on their own drains: no device couples the two tank nodes.
        circuit = PAIR.replace("mn1     tankp tankn tail", "mn1     tankp tankp tail").replace(
            "mn2     tankn tankp tail", "mn2     tankn tankn tail")
        figures, _, errors = run_deck(circuit, "startup")
        self.assertNotEqual(errors, [])
        self.assertNotIn("gain_margin", figures)

    def test_missing_reference_fails(self):
        # With no tail current the pair is off and the tank does not start, so
        # the loss is read at the small-signal resonance and the figure fails.
        figures, _, errors = run_deck(PAIR.replace("itail   tail 0 2m", "rtail   tail 0 1g"), "startup")
        self.assertEqual(errors, [])
        self.assertNotIn("oscillation_ghz", figures)
        self.assertLess(figures["gain_margin"][0], 0.1)
        resonance = 1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12)) / 1e9
        self.assertAlmostEqual(figures["resonance_ghz"][0] / resonance, 1, delta=0.005)
        self.assertAlmostEqual(figures["loss_ms"][0] / (PAIR_LOSS * 1e3), 1, delta=0.02)


    # Listed miss, kept from the first deck: with the reference missing the
    # deck prints a failing figure instead of withholding it.
    @unittest.expectedFailure
    def test_missing_reference_withholds_figure(self):
        figures, _, errors = run_deck(PAIR.replace("itail   tail 0 2m", "rtail   tail 0 1g"), "startup")
        self.assertNotEqual(errors, [])
        self.assertNotIn("gain_margin", figures)

class CurrentTest(unittest.TestCase):
    def test_supply_plus_reference(self):
        figures, _, errors = run_deck(CURRENTS, "current")
        self.assertEqual(errors, [])
        self.assertEqual(len(figures["active_ma"]), 2)
        self.assertAlmostEqual(figures["active_ma"][0], 1.05, delta=0.005)
        self.assertAlmostEqual(figures["active_ma"][1], 2.025, delta=0.005)
        self.assertAlmostEqual(figures["swing_code00_v"][0], 1.0, delta=0.01)

    def test_missing_supply_fails(self):
        figures, _, errors = run_deck(CURRENTS.replace("vdd     vdd 0 1.8", "rdd vdd 0 1k"), "current")
        self.assertNotEqual(errors, [])
        self.assertNotIn("active_ma", figures)


class PowerdownTest(unittest.TestCase):
    def test_microamps(self):
        circuit = CURRENTS.replace("{1.8k/(1+bit0)}", "{1.8meg/(1+bit0)}").replace("{36k*(1+bit3)}",
                                                                               "{3.6meg*(1+bit3)}")
        figures, _, errors = run_deck(circuit, "powerdown")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["current_ua"][0], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["current_ua"][1], 2.25, delta=0.01)


class NoiseTest(unittest.TestCase):
    def test_tank_loss_and_noise(self):
        # The tank alone is quiet but for its 250 Ohm, so the input noise is
        # 4kT/R. A cubic term limits the oscillation at 1 V peak.
        circuit = TANK.replace("bcore   tankp tankn i = -0.24*v(control)*v(tankp,tankn)",
                               "bcore   tankp tankn i = -0.24*v(control)*v(tankp,tankn)"
                               " + 0.0107*v(tankp,tankn)^3"
                               "\n.ic v(tankp)=0.05")
        _, files, errors = run_deck(circuit, "noise")
        self.assertEqual(errors, [])
        values = dict(line.split() for line in files["noise.txt"].splitlines())
        resonance = 1 / (2 * math.pi * math.sqrt(2e-9 * 2e-12))
        self.assertAlmostEqual(float(values["f0_hz"]) / resonance, 1.0, delta=0.003)
        self.assertAlmostEqual(float(values["rp_ohm"]), 250, delta=2.5)
        self.assertAlmostEqual(float(values["q_tank"]), 250 / (2 * math.pi * resonance * 2e-9), delta=0.1)
        noise = 4 * BOLTZMANN * 300.15 / 250
        self.assertAlmostEqual(float(values["inoise_a2_per_hz"]) / noise, 1.0, delta=0.02)
        self.assertAlmostEqual(float(values["amplitude_v"]), 1.0, delta=0.03)


if __name__ == "__main__":
    unittest.main()
