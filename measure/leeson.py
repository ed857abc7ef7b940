# ---------------------------------------------------------------------------
# leeson.py  Leeson phase-noise estimate of the LC tank
# ---------------------------------------------------------------------------
import math
from pathlib import Path

from measure.waveform import MeasureError

BOLTZMANN   = 1.380649e-23
NOISE_NAMES = ("q_tank", "amplitude_v", "f0_hz", "inoise_a2_per_hz", "rp_ohm")


def phase_noise_dbc(q_tank, amplitude_v, f0_hz, offset_hz, rp_ohm, inoise_a2_per_hz=None,
                    noise_factor=None, temperature_k=300.0):
    """Single-sideband phase noise of a parallel LC tank, in dBc/Hz.

    The linear time-invariant tank model of "Oscillator Phase Noise: A Tutorial"
    (Lee and Hajimiri) is used. A noise current density in^2/Hz across the
    tank sees |Z| = Rp f0 / (2 Q df) at offset df, and half of the resulting
    noise voltage is phase noise:

        L(df) = 10 log10( (in^2/Hz) Rp^2 (f0 / (2 Q df))^2 / (2 Vrms^2) ),  Vrms = A / sqrt(2)

    where A is the differential peak amplitude. in^2/Hz is the total density
    across the tank, its loss included. Given a noise factor F in its place,
    in^2/Hz = 4 k T F / Rp, which turns the expression into Leeson's
    (2 F k T / Psig) (f0 / (2 Q df))^2 with Psig = A^2 / (2 Rp). Flicker
    upconversion and the far-out floor are left out.
    """
    if (inoise_a2_per_hz is None) == (noise_factor is None):
        raise MeasureError("give either a noise current density or a noise factor")
    if inoise_a2_per_hz is None:
        inoise_a2_per_hz = 4 * BOLTZMANN * temperature_k * noise_factor / rp_ohm
    inputs = {"q_tank": q_tank, "amplitude_v": amplitude_v, "f0_hz": f0_hz, "offset_hz": offset_hz,
              "rp_ohm": rp_ohm, "inoise_a2_per_hz": inoise_a2_per_hz}
    for name, value in inputs.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} is {value}, a positive number expected")

    impedance = rp_ohm * f0_hz / (2 * q_tank * offset_hz)
    return 10 * math.log10(inoise_a2_per_hz * impedance ** 2 / amplitude_v ** 2)


def read_noise_file(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    values = {}
    for number, line in enumerate(path.read_text(encoding="ascii", errors="replace").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number}: 'name value' expected")
        name, text = fields
        if name not in NOISE_NAMES:
            raise MeasureError(f"{path.name} line {number}: unknown name {name}")
        if name in values:
            raise MeasureError(f"{path.name} line {number}: {name} given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: {text} is not a number") from None
    missing = [name for name in NOISE_NAMES if name not in values]
    if missing:
        raise MeasureError(f"{path.name}: {', '.join(missing)} missing")
    return values
