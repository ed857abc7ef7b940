#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterize.py  Model parameters from block runs at one corner
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from bisect import bisect_left, bisect_right
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError, read_wrdata

MODEL_DIR = ROOT / "model"
COIL      = ROOT / "spice" / "vco_coil.spice"
TOP       = ROOT / "spice" / "vco.spice"
DIVIDER   = ROOT / "build" / "xschem" / "vco_div2.spice"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_LIB  = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
TNOM      = 27.0

# Same settings as the sign-off's own runs, and the project root as the
# include path of the benches' relative includes
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set sourcepath = ( {root} )
"""

# Drive runs
HARMONICS       = (3, 5, 7)
RAMP_S          = 2e-9
SETTLE_S        = 12e-9
FINAL_SETTLE_S  = 30e-9
WINDOW_CYCLES   = 12
STEP_S          = 6e-12
START_AMPLITUDE = 1.0
START_FREQUENCY = 2.5e9
AMPLITUDE_STEP  = 0.3
PROBE_SHARE     = 0.03

# Balance schedules: the reference band from a cold start, the other codes
# from the reference's solution, table points from their code's, and code
# 1111 from the sum of its steps
REFERENCE_STEPS = ("probe",) * 4 + ("final",)
CODE_STEPS      = ("given",) + ("probe",) * 3 + ("final",)
TABLE_STEPS     = ("given",)
TOP_STEPS       = ("given",)

# Varactor tables
VTUNE_LOW   = 0.2
VTUNE_HIGH  = 1.4
VTUNE_STEP  = 0.1
TABLE_CODES = {"varactor_a": "0000", "varactor_b": "1000", "varactor_c": "0100"}
STEP_CODES  = ("0001", "0010", "0100", "1000")

# Wake-up and power-down
WAKE_CODES       = ("0000", "1111")
STARTUP_SHARES   = (0.02, 0.3, 0.6)
STARTUP_SETTLE_S = 8e-9
GROWN_SHARE      = 0.9
BIAS_RELEASE_S   = 2e-9
BIAS_STOP_S      = 60e-9
BIAS_FINAL_S     = 5e-9
BIAS_BAND        = 0.02
SETTLING_STOP_S  = 300e-9
SETTLING_CYCLES  = 8
SETTLING_FINAL_S = 20e-9
SETTLING_BAND    = 0.01
SETTLING_DRIFT   = 2e-4
POWERDOWN_STOP_S = 1e-9
POWERDOWN_CODES  = ("0000", "1111")

SCALARS = ("inductance_h", "resistance_ohm", "c_fixed_f", "c_step0_f", "c_step1_f", "c_step2_f",
           "c_step3_f", "current_running_a", "current_powerdown_a", "wake_delay_s")
TABLES  = ("varactor_a", "varactor_b", "varactor_c")

# At most JOBS ngspice processes at once, whatever the number of threads.
# Sign-off starts the model bench late, after the bands, midstep, wake and
# function benches, when most cores are free again.
JOBS          = 3
NGSPICE_SLOTS = threading.BoundedSemaphore(JOBS)


# ---------------------------------------------------------------------------
# Corner
# ---------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path

    @property
    def mid_rail(self):
        return round(self.vdd / 2, 6)


def corner_from_environment(name=None, vdd=None, temp=None, header=None, netlist=None):
    """The corner given by the arguments, else the one signoff sets in the environment."""
    environment = os.environ
    values = {
        "name": name or environment.get("SIGNOFF_CORNER"),
        "vdd": vdd if vdd is not None else environment.get("SIGNOFF_VDD"),
        "temp": temp if temp is not None else environment.get("SIGNOFF_TEMP"),
        "header": header or environment.get("SIGNOFF_HEADER"),
        "netlist": netlist or environment.get("SIGNOFF_NETLIST"),
    }
    missing = [key for key, value in values.items() if value in (None, "")]
    if missing:
        raise MeasureError(f"corner not given: {', '.join(missing)} (options or SIGNOFF_* variables)")
    for key in ("header", "netlist"):
        if not Path(values[key]).is_file():
            raise MeasureError(f"{key} file {values[key]} is missing")
    try:
        return Corner(values["name"], float(values["vdd"]), float(values["temp"]),
                      Path(values["header"]).resolve(), Path(values["netlist"]).resolve())
    except ValueError:
        raise MeasureError(f"vdd or temp is not a number: {values['vdd']}, {values['temp']}") from None


# ---------------------------------------------------------------------------
# Coil
# ---------------------------------------------------------------------------
SI_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SI_SUFFIX.get(match.group(2), 1.0)


def coil(path, temp):
    """Series inductance and resistance of the vco_coil subcircuit at temp (C)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Elements of the subcircuit
    inside, ports, elements = False, None, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "vco_coil":
            inside, ports = True, [word.lower() for word in words[2:]]
        elif keyword.startswith(".ends") and inside:
            break
        elif inside:
            if keyword[0] not in "lr":
                raise MeasureError(f"{path.name}: vco_coil holds '{words[0]}', only L and R are read")
            if len(words) < 4:
                raise MeasureError(f"{path.name}: '{line}' is incomplete")
            options = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            elements.append((keyword[0], words[1].lower(), words[2].lower(), spice_number(words[3]),
                             spice_number(options.get("tc1", "0")), spice_number(options.get("tc2", "0"))))
    if ports is None or len(ports) != 2:
        raise MeasureError(f"{path.name}: no two-port vco_coil subcircuit")
    if not elements:
        raise MeasureError(f"{path.name}: vco_coil is empty")

    # One series chain from the first port to the second
    node, remaining = ports[0], list(elements)
    inductance = resistance = 0.0
    while remaining:
        touching = [element for element in remaining if node in element[1:3]]
        if len(touching) != 1:
            raise MeasureError(f"{path.name}: vco_coil is not a single series chain at node {node}")
        kind, first, second, value, tc1, tc2 = touching[0]
        remaining.remove(touching[0])
        node = second if first == node else first
        if kind == "l":
            inductance += value
        else:
            delta = temp - TNOM
            resistance += value * (1 + tc1 * delta + tc2 * delta * delta)
    if node != ports[1]:
        raise MeasureError(f"{path.name}: the vco_coil chain ends at {node}, not at {ports[1]}")
    if inductance <= 0:
        raise MeasureError(f"{path.name}: vco_coil has no inductance")
    return inductance, resistance


def coil_admittance(inductance, resistance, omega):
    return 1 / complex(resistance, omega * inductance)


def tank_frequency(inductance, resistance, capacitance):
    """w^2 = 1/(L C) - (R/L)^2"""
    if capacitance <= 0 or 1 / (inductance * capacitance) <= (resistance / inductance) ** 2:
        raise MeasureError(f"no oscillation with C {capacitance:.4g} F")
    omega_squared = 1 / (inductance * capacitance) - (resistance / inductance) ** 2
    return math.sqrt(omega_squared) / (2 * math.pi)


# ---------------------------------------------------------------------------
# Fourier components
# ---------------------------------------------------------------------------
def whole_cycles(time, frequency):
    """Length of the largest whole number of cycles that fits in the samples."""
    count = int((time[-1] - time[0]) * frequency + 1e-6)
    if count < 1:
        raise MeasureError(f"the samples span {(time[-1] - time[0]) * frequency:.2f} cycles, one needed")
    return count / frequency


def phasor(time, values, frequency, span=None):
    """Component of values at frequency over the last span seconds, as a + jb for a sin + b cos.

    span defaults to the whole cycles that fit; the trapezoid rule runs on the
    samples as they are, with the window's first edge interpolated.
    """
    if len(time) != len(values) or len(time) < 3:
        raise MeasureError("a Fourier window needs matching time and value lists of three samples or more")
    span = whole_cycles(time, frequency) if span is None else span
    if span <= 0 or span > time[-1] - time[0] + 1e-15:
        raise MeasureError(f"a {span * 1e9:.3f} ns window does not fit in the samples")
    start = time[-1] - span
    omega = 2 * math.pi * frequency

    sine = cosine = 0.0
    for i in range(1, len(time)):
        right = time[i]
        if right <= start:
            continue
        left = max(time[i - 1], start)
        if right <= left:
            continue
        low = values[i - 1]
        if left > time[i - 1]:
            low += (values[i] - values[i - 1]) * (left - time[i - 1]) / (time[i] - time[i - 1])
        high = values[i]
        width = right - left
        sine += 0.5 * width * (low * math.sin(omega * left) + high * math.sin(omega * right))
        cosine += 0.5 * width * (low * math.cos(omega * left) + high * math.cos(omega * right))
    return complex(sine, cosine) * (2 / span)


def average(time, values):
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasureError("an average needs a window of some length")
    area = sum((time[i] - time[i - 1]) * (values[i] + values[i - 1]) for i in range(1, len(time)))
    return area / (2 * span)


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
ERROR_LINE = re.compile(r"error|no such vector|fatal|cannot|could not", re.I)


def standard_cells(names):
    """Subcircuit text of the named standard cells from the kit's library."""
    if not CELL_LIB.is_file():
        raise MeasureError(f"{CELL_LIB} is missing")
    wanted = {name.lower() for name in names}
    found, keep, text = set(), False, []
    for line in CELL_LIB.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            keep = True
            found.add(words[1].lower())
        if keep:
            text.append(line)
        if keep and words and words[0].lower().startswith(".ends"):
            keep = False
    if found != wanted:
        raise MeasureError(f"{CELL_LIB.name} lacks {', '.join(sorted(wanted - found))}")
    return "\n".join(text) + "\n"


def corner_text(corner, whole_vco=False):
    lines = [f"* corner {corner.name}: {corner.vdd:g} V, {corner.temp:g} C",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    if whole_vco:
        lines.append(standard_cells(["sky130_fd_sc_hd__inv_2"]))
    else:
        lines += [f".include {DIVIDER}",
                  f".include {TOP}",
                  "* the tank drive takes the coil's place",
                  ".subckt vco_coil tankp tankn",
                  ".ends vco_coil"]
    return "\n".join(lines) + "\n"


def run_deck(folder, deck, setup, stimulus, data):
    """Runs one deck in its own folder with its corner.spice and stimulus.spice texts.

    Returns the path of the data file that the deck writes.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / "corner.spice").write_text(setup)
    (folder / "stimulus.spice").write_text(stimulus)
    shutil.copy(deck, folder / "deck.sp")
    with NGSPICE_SLOTS:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or trouble:
        detail = trouble[0].strip() if trouble else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice failed in {folder}: {detail}")
    path = folder / data
    if not path.is_file():
        raise MeasureError(f"ngspice wrote no {data} in {folder}")
    return path


# ---------------------------------------------------------------------------
# Tank drive
# ---------------------------------------------------------------------------
@dataclass
class Drive:
    frequency: float
    amplitude: float
    harmonics: dict = field(default_factory=dict)

    def expression(self):
        """Half of the differential tank voltage, ramped in over RAMP_S."""
        omega = 2 * math.pi * self.frequency
        terms = [f"{self.amplitude:.9g}*sin({omega:.9g}*time)"]
        for order, value in sorted(self.harmonics.items()):
            terms.append(f"{value.real:.9g}*sin({order * omega:.9g}*time)")
            terms.append(f"{value.imag:.9g}*cos({order * omega:.9g}*time)")
        return f"0.5*({' + '.join(terms)})*min(1, time/{RAMP_S:g})"


def bits_of(code):
    if not isinstance(code, str) or not re.fullmatch(r"[01]{4}", code):
        raise MeasureError(f"code '{code}' is not four bits")
    return {f"bit{3 - i}": int(character) for i, character in enumerate(code)}


def drive_stimulus(code, vtune, drive, start, stop=None, pd=None):
    """stimulus.spice of core_drive.sp, saved from start to stop (default: whole cycles).

    pd is None while running, else the value or waveform of its source.
    """
    parameters = " ".join(f"{name}={value}" for name, value in bits_of(code).items())
    lines = [f".param {parameters} vtune_level={vtune:.6g}",
             "vpd pd 0 0" if pd is None else f"vpd pd 0 {pd}"]
    expression = "0" if drive is None else drive.expression()
    lines += [f"bp tankp cm v = {expression}", f"bn cm tankn v = {expression}"]
    if stop is None:
        stop = start + WINDOW_CYCLES / drive.frequency
    lines.append(f".csparam step={STEP_S:g} window_start={start:.9g} window_stop={stop:.9g}")
    return "\n".join(lines) + "\n"


@dataclass
class Response:
    currents: dict
    voltages: dict
    supply_current: float


def drive_response(path, frequency, orders=(1,) + HARMONICS):
    """Tank current and voltage components of a drive run, current into the core positive."""
    wave = read_wrdata(path, ("tankp", "tankn", "i(bp)", "i(vdd)", "i(vibias)"))
    time = wave.time
    span = whole_cycles(time, frequency)
    differential = [p - n for p, n in zip(wave.column("tankp"), wave.column("tankn"))]
    into_core = [-value for value in wave.column("i(bp)")]
    currents = {n: phasor(time, into_core, n * frequency, span) for n in orders}
    voltages = {n: phasor(time, differential, n * frequency, span) for n in orders}
    supply = average(time, wave.column("i(vibias)")) - average(time, wave.column("i(vdd)"))
    return Response(currents, voltages, supply)


def drive_run(folder, corner, code, vtune, drive, settle=SETTLE_S):
    path = run_deck(folder, MODEL_DIR / "core_drive.sp", corner_text(corner),
                    drive_stimulus(code, vtune, drive, settle), "drive.dat")
    return drive_response(path, drive.frequency)


def paired_runs(folder, corner, code, vtune, drive):
    """A drive run and its probe at a slightly larger amplitude, side by side."""
    larger = Drive(drive.frequency, drive.amplitude * (1 + PROBE_SHARE), dict(drive.harmonics))
    outcome = {}

    def probe():
        try:
            outcome["probe"] = drive_run(Path(folder) / "probe", corner, code, vtune, larger)
        except Exception as error:
            outcome["error"] = error

    thread = threading.Thread(target=probe)
    thread.start()
    try:
        response = drive_run(Path(folder) / "main", corner, code, vtune, drive)
    finally:
        thread.join()
    if "error" in outcome:
        raise outcome["error"]
    return response, outcome["probe"]


# ---------------------------------------------------------------------------
# Harmonic balance against the coil
# ---------------------------------------------------------------------------
@dataclass
class Balance:
    code: str
    vtune: float
    drive: Drive
    capacitance: float
    conductance: float
    supply_current: float
    slopes: tuple
    history: list


def balance_step(response, probe, drive, inductance, resistance, slopes):
    """One step of the balance against the coil.

    The fundamental's real current must cancel the coil's loss, which sets the
    amplitude, and its reactive current is the tank capacitance, which sets
    the frequency. The probe, at a slightly larger amplitude, gives the slopes
    of G and C against amplitude; without one the given slopes serve. Each
    harmonic's current must flow in the coil alone, so its voltage takes a
    Newton step with the core counted as its capacitance.
    """
    omega = 2 * math.pi * drive.frequency
    amplitude = drive.amplitude
    conductance = response.currents[1].real / amplitude
    capacitance = response.currents[1].imag / (omega * amplitude)
    if capacitance <= 0:
        raise MeasureError(f"the drive run reads a tank capacitance of {capacitance:.4g} F")
    loss = coil_admittance(inductance, resistance, omega).real

    if probe is not None:
        larger = amplitude * (1 + PROBE_SHARE)
        slopes = ((probe.currents[1].real / larger - conductance) / (larger - amplitude),
                  (probe.currents[1].imag / (omega * larger) - capacitance) / (larger - amplitude))
    if slopes is None:
        raise MeasureError("a balance step has neither a probe nor slopes")
    slope_g, slope_c = slopes
    if slope_g <= 0:
        raise MeasureError(f"the core's conductance does not rise with amplitude at {amplitude:.3f} V, "
                           f"so the amplitude has no balance")

    # Amplitude and frequency
    target = amplitude - (conductance + loss) / slope_g
    target = min(max(target, (1 - AMPLITUDE_STEP) * amplitude), (1 + AMPLITUDE_STEP) * amplitude)
    predicted = capacitance + slope_c * (target - amplitude)
    frequency = tank_frequency(inductance, resistance, predicted)

    # Harmonics
    harmonics = {}
    for order in HARMONICS:
        coil_n = coil_admittance(inductance, resistance, order * omega)
        voltage = drive.harmonics.get(order, 0j)
        residual = response.currents[order] + coil_n * voltage
        harmonics[order] = voltage - residual / (1j * order * omega * capacitance + coil_n)

    return Drive(frequency, target, harmonics), predicted, slopes, (amplitude, conductance, capacitance)


def balance(folder, corner, code, vtune, start, schedule, inductance, resistance, slopes=None):
    """Tank operating point of one code and VTUNE by repeated drive runs.

    Each step of schedule is "given" (one run, with the slopes carried over),
    "probe" (a run and its probe side by side, which measure the slopes) or
    "final" (one run settled longer, because the bias nodes move slowly
    under the swing).
    """
    drive, history = start, []
    for step, kind in enumerate(schedule):
        step_folder = Path(folder) / f"step{step}"
        if kind == "probe":
            response, probe = paired_runs(step_folder, corner, code, vtune, drive)
        elif kind in ("given", "final"):
            settle = FINAL_SETTLE_S if kind == "final" else SETTLE_S
            response, probe = drive_run(step_folder / "main", corner, code, vtune, drive, settle), None
        else:
            raise MeasureError(f"unknown balance step '{kind}'")
        drive, capacitance, slopes, record = balance_step(response, probe, drive, inductance,
                                                          resistance, slopes)
        history.append(record)
    return Balance(code, vtune, drive, capacitance, history[-1][1], response.supply_current, slopes,
                   history)


# ---------------------------------------------------------------------------
# Wake-up and power-down
# ---------------------------------------------------------------------------
def release_source(corner):
    """pd held high through the operating point, falling at BIAS_RELEASE_S."""
    return f"pwl(0 {corner.vdd} {BIAS_RELEASE_S:g} {corner.vdd} {BIAS_RELEASE_S + 1e-10:g} 0)"


def startup_curve(folder, corner, solved):
    """Core conductance against amplitude under a pure sine at the solved frequency."""
    points = []
    for share in STARTUP_SHARES:
        drive = Drive(solved.drive.frequency, share * solved.drive.amplitude)
        stimulus = drive_stimulus(solved.code, solved.vtune, drive, STARTUP_SETTLE_S)
        path = run_deck(Path(folder) / f"share{share:g}", MODEL_DIR / "core_drive.sp", corner_text(corner),
                        stimulus, "drive.dat")
        response = drive_response(path, drive.frequency, orders=(1,))
        points.append((drive.amplitude, response.currents[1].real / drive.amplitude))
    return points


def startup_time(points, final_amplitude, capacitance, loss, temp):
    """Time for the envelope to grow from the tank's thermal noise to 90% of its final amplitude.

    dA/dt = -(G(A) + G_coil) A / (2 C), with G(A) interpolated between the
    drive runs and reaching -G_coil at the balanced amplitude.
    """
    curve = sorted(points) + [(final_amplitude, -loss)]
    if curve[0][1] + loss >= 0:
        raise MeasureError(f"the core does not start: small-signal conductance {curve[0][1]:.4g} S "
                           f"against a coil loss of {loss:.4g} S")

    def conductance(amplitude):
        if amplitude <= curve[0][0]:
            return curve[0][1]
        for (a0, g0), (a1, g1) in zip(curve, curve[1:]):
            if amplitude <= a1:
                return g0 + (g1 - g0) * (amplitude - a0) / (a1 - a0)
        return curve[-1][1]

    amplitude = math.sqrt(2 * BOLTZMANN * (temp + KELVIN) / capacitance)
    goal = GROWN_SHARE * final_amplitude
    elapsed = 0.0
    while amplitude < goal:
        rate = -(conductance(amplitude) + loss) / (2 * capacitance)
        if rate <= 0:
            raise MeasureError(f"the envelope stops growing at {amplitude:.3g} V")
        step = min(0.01 / rate, math.log(goal / amplitude) / rate + 1e-15)
        amplitude *= math.exp(rate * step)
        elapsed += step
    return elapsed


def bias_settling(folder, corner):
    """Time from the release of pd until the tail gate stays within 2% of its final value."""
    stimulus = drive_stimulus("0000", corner.mid_rail, None, 0, BIAS_STOP_S, pd=release_source(corner))
    path = run_deck(folder, MODEL_DIR / "core_drive.sp", corner_text(corner), stimulus, "drive.dat")
    wave = read_wrdata(path, ("xvco.vbn",))
    time, gate = wave.time, wave.column("xvco.vbn")
    tail = [value for moment, value in zip(time, gate) if moment >= time[-1] - BIAS_FINAL_S]
    final = sum(tail) / len(tail)
    if final < 0.1:
        raise MeasureError(f"the tail gate ends at {final:.3f} V after release")
    outside = [moment for moment, value in zip(time, gate) if abs(value - final) > BIAS_BAND * final]
    if not outside or outside[-1] < BIAS_RELEASE_S:
        raise MeasureError("the tail gate never left its final value, so pd did not act")
    return outside[-1] - BIAS_RELEASE_S


def capacitance_trace(path, frequency, release):
    """Tank capacitance in successive windows of SETTLING_CYCLES whole cycles from release.

    Returns the windows' centres and capacitances. Each window ends on a
    sample and the next one starts there, so the windows drift by less than
    a time step against the drive.
    """
    wave = read_wrdata(path, ("tankp", "tankn", "i(bp)"))
    time = wave.time
    differential = [p - n for p, n in zip(wave.column("tankp"), wave.column("tankn"))]
    into_core = [-value for value in wave.column("i(bp)")]
    omega = 2 * math.pi * frequency
    span = SETTLING_CYCLES / frequency

    centres, capacitances = [], []
    start = release
    while start + span <= time[-1]:
        last = bisect_left(time, start + span)
        first = max(bisect_right(time, time[last] - span) - 1, 0)
        voltage = phasor(time[first:last + 1], differential[first:last + 1], frequency, span)
        current = phasor(time[first:last + 1], into_core[first:last + 1], frequency, span)
        if abs(voltage) == 0:
            raise MeasureError(f"{Path(path).parent.name}: no drive in the window at {start * 1e9:.1f} ns")
        centres.append(time[last] - span / 2)
        capacitances.append((current / voltage).imag / omega)
        start = time[last]
    return centres, capacitances


def capacitance_settling(times, capacitances, release):
    """Time from release until the capacitance stays within SETTLING_BAND of its final value.

    The final value is the mean over the last SETTLING_FINAL_S. A trace whose
    two halves of that span differ by more than SETTLING_DRIFT, or that
    leaves the band inside it, has not settled within the run.
    """
    if len(times) != len(capacitances) or len(times) < 3:
        raise MeasureError("a capacitance trace needs matching time and value lists of three points or more")
    if not all(map(math.isfinite, list(times) + list(capacitances))):
        raise MeasureError("the capacitance trace holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("the capacitance trace's times do not rise")
    if min(capacitances) <= 0:
        raise MeasureError(f"the capacitance trace reads {min(capacitances):.4g} F")

    # Final value
    end = times[-1]
    final_start, middle = end - SETTLING_FINAL_S, end - SETTLING_FINAL_S / 2
    early = [value for moment, value in zip(times, capacitances) if final_start <= moment < middle]
    late = [value for moment, value in zip(times, capacitances) if moment >= middle]
    if len(early) < 2 or len(late) < 2 or times[0] >= final_start:
        raise MeasureError(f"the capacitance trace ends {(end - times[0]) * 1e9:.1f} ns after its "
                           f"first point, too short for a {SETTLING_FINAL_S * 1e9:g} ns final span")
    final = (sum(early) + sum(late)) / (len(early) + len(late))
    drift = abs(sum(late) / len(late) - sum(early) / len(early)) / final
    if drift > SETTLING_DRIFT:
        raise MeasureError(f"the capacitance still drifts by {drift * 100:.3f}% over the last "
                           f"{SETTLING_FINAL_S * 1e9:g} ns")

    # Last exit from the band, interpolated between window centres
    distance = [abs(value / final - 1) - SETTLING_BAND for value in capacitances]
    outside = [index for index, value in enumerate(distance) if value > 0]
    if not outside:
        return 0.0
    last = outside[-1]
    if times[last] >= final_start:
        raise MeasureError(f"the capacitance leaves the {SETTLING_BAND * 100:g}% band at "
                           f"{times[last] * 1e9:.1f} ns, inside the final span")
    share = distance[last] / (distance[last] - distance[last + 1])
    crossing = times[last] + share * (times[last + 1] - times[last])
    return max(crossing - release, 0.0)


def frequency_settling(folder, corner, solved):
    """Capacitance settling after pd falls, the macro under its code's balanced drive throughout."""
    stimulus = drive_stimulus(solved.code, solved.vtune, solved.drive, 0, SETTLING_STOP_S,
                              pd=release_source(corner))
    path = run_deck(folder, MODEL_DIR / "core_drive.sp", corner_text(corner), stimulus, "drive.dat")
    times, capacitances = capacitance_trace(path, solved.drive.frequency, BIAS_RELEASE_S)
    return capacitance_settling(times, capacitances, BIAS_RELEASE_S)


def wake_delay(tail, startups, settlings):
    """Later of the tail gate's settling plus the slowest start-up, and the slowest capacitance
    settling."""
    if not startups or not settlings:
        raise MeasureError("the wake-up needs start-up and settling times of at least one code")
    return max(tail + max(startups.values()), max(settlings.values()))


def powerdown_current(folder, corner, code):
    stimulus = drive_stimulus(code, corner.mid_rail, None, 0, POWERDOWN_STOP_S, pd=f"{corner.vdd}")
    path = run_deck(folder, MODEL_DIR / "core_drive.sp", corner_text(corner), stimulus, "drive.dat")
    wave = read_wrdata(path, ("i(vdd)", "i(vibias)"))
    return average(wave.time, wave.column("i(vibias)")) - average(wave.time, wave.column("i(vdd)"))


# ---------------------------------------------------------------------------
# Parameter set
# ---------------------------------------------------------------------------
def vtune_grid(corner):
    count = int(round((VTUNE_HIGH - VTUNE_LOW) / VTUNE_STEP))
    grid = [round(VTUNE_LOW + i * VTUNE_STEP, 6) for i in range(count + 1)]
    if all(abs(value - corner.mid_rail) > 1e-6 for value in grid):
        grid.append(corner.mid_rail)
    return sorted(grid)


def parameters_from(solved, swept, mid, grid):
    """Model parameters from the balanced codes at mid-rail and the swept table codes.

    c_fixed_f is code 0000 at mid-rail, and each step the change that its bit
    alone makes there. Each varactor table is its bank's change from mid-rail,
    where a disabled bank is held, so bank A's is taken from code 0000 and
    B's and C's from their enabling codes, less bank A's.
    """
    for key in [("0000", mid)] + [(code, mid) for code in STEP_CODES]:
        if key not in solved:
            raise MeasureError(f"no balance for code {key[0]} at {key[1]} V")
    c_fixed = solved[("0000", mid)].capacitance
    parameters = {"c_fixed_f": c_fixed}
    for bit, code in enumerate(STEP_CODES):
        if bits_of(code)[f"bit{bit}"] != 1:
            raise MeasureError(f"step code {code} does not set bit {bit}")
        parameters[f"c_step{bit}_f"] = solved[(code, mid)].capacitance - c_fixed

    def change(code, vtune):
        if (code, vtune) not in swept or (code, mid) not in swept:
            raise MeasureError(f"no table run for code {code} at {vtune} V")
        return swept[(code, vtune)].capacitance - swept[(code, mid)].capacitance

    bank_a = [(vtune, change(TABLE_CODES["varactor_a"], vtune)) for vtune in grid]
    tables = {"varactor_a": bank_a}
    for bank in ("varactor_b", "varactor_c"):
        tables[bank] = [(vtune, change(TABLE_CODES[bank], vtune) - own_a)
                        for vtune, (_, own_a) in zip(grid, bank_a)]
    return parameters, tables


def build(corner, folder, executor, log=print):
    """Runs every block run of one corner on executor; returns the parameters and tables."""
    folder = Path(folder)
    inductance, resistance = coil(COIL, corner.temp)
    mid = corner.mid_rail
    grid = vtune_grid(corner)
    log(f"coil: {inductance:.4g} H, {resistance:.4f} Ohm at {corner.temp:g} C")

    bias_job = executor.submit(bias_settling, folder / "bias_wake", corner)
    powerdown_jobs = [executor.submit(powerdown_current, folder / f"powerdown_{code}", corner, code)
                      for code in POWERDOWN_CODES]

    # Reference band first, since every other code starts from its solution
    reference = balance(folder / "mid_0000", corner, "0000", mid, Drive(START_FREQUENCY, START_AMPLITUDE),
                        REFERENCE_STEPS, inductance, resistance)
    code_jobs = {code: executor.submit(balance, folder / f"mid_{code}", corner, code, mid, reference.drive,
                                       CODE_STEPS, inductance, resistance, reference.slopes)
                 for code in STEP_CODES}
    solved = {("0000", mid): reference}
    solved.update({(code, mid): job.result() for code, job in code_jobs.items()})

    # Code 1111 for the wake-up, from the frequency of the summed steps and
    # code 1000's amplitude, harmonics and slopes
    summed = reference.capacitance + sum(solved[(code, mid)].capacitance - reference.capacitance
                                         for code in STEP_CODES)
    top = solved[("1000", mid)]
    top_job = executor.submit(balance, folder / "mid_1111", corner, "1111", mid,
                              Drive(tank_frequency(inductance, resistance, summed), top.drive.amplitude,
                                    dict(top.drive.harmonics)),
                              TOP_STEPS, inductance, resistance, top.slopes)

    # Table points, mid-rail included, each one run from its code's solution,
    # so that a table's differences compare like with like
    table_jobs = {}
    for code in sorted(set(TABLE_CODES.values())):
        start = solved[(code, mid)]
        for vtune in grid:
            table_jobs[(code, vtune)] = executor.submit(
                balance, folder / f"table_{code}_{vtune:.3f}", corner, code, vtune, start.drive,
                TABLE_STEPS, inductance, resistance, start.slopes)

    # Start-up and frequency settling at the band ends
    solved[("1111", mid)] = top_job.result()
    startup_jobs = {code: executor.submit(startup_curve, folder / f"startup_{code}", corner,
                                          solved[(code, mid)]) for code in WAKE_CODES}
    settling_jobs = {code: executor.submit(frequency_settling, folder / f"settling_{code}", corner,
                                           solved[(code, mid)]) for code in WAKE_CODES}
    swept = {key: job.result() for key, job in table_jobs.items()}

    for kind, points in (("balance", solved), ("table", swept)):
        for (code, vtune), point in sorted(points.items()):
            log(f"{kind} {code} vtune {vtune:.3f}: {point.drive.frequency / 1e9:.5f} GHz, "
                f"amplitude {point.drive.amplitude:.4f} V, C {point.capacitance * 1e15:.2f} fF, "
                f"third harmonic {abs(point.drive.harmonics[3]) / point.drive.amplitude * 100:.2f}%")

    parameters, tables = parameters_from(solved, swept, mid, grid)
    parameters.update({"inductance_h": inductance, "resistance_ohm": resistance})

    # Currents and wake-up
    parameters["current_running_a"] = reference.supply_current
    parameters["current_powerdown_a"] = max(job.result() for job in powerdown_jobs)
    bias_time = bias_job.result()
    startups = {}
    for code, job in startup_jobs.items():
        point = solved[(code, mid)]
        loss = coil_admittance(inductance, resistance, 2 * math.pi * point.drive.frequency).real
        startups[code] = startup_time(job.result(), point.drive.amplitude, point.capacitance, loss,
                                      corner.temp)
    settlings = {code: job.result() for code, job in settling_jobs.items()}
    parameters["wake_delay_s"] = wake_delay(bias_time, startups, settlings)
    log(f"wake: tail gate settles in {bias_time * 1e9:.2f} ns, start-up "
        + ", ".join(f"{code} {value * 1e9:.2f} ns" for code, value in startups.items())
        + f"; capacitance within {SETTLING_BAND * 100:g}% after "
        + ", ".join(f"{code} {value * 1e9:.2f} ns" for code, value in settlings.items())
        + f"; wake_delay_s {parameters['wake_delay_s'] * 1e9:.2f} ns")
    return parameters, tables


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
def describe(corner, command):
    return [
        f"Generated by {command}",
        f"Corner {corner.name}: {corner.vdd:g} V, {corner.temp:g} C.",
        "Capacitances are differential, from the fundamental reactive current of the macro with its",
        "coil replaced by a tank drive whose amplitude, frequency and 3rd to 7th harmonics balance",
        "the coil: c_fixed_f at code 0000 and mid-rail VTUNE, each step with its bit alone set.",
        "Each varactor table is its bank's change from mid-rail, where a disabled bank is held.",
        "wake_delay_s is the later of two times after pd falls, over codes 0000 and 1111. One is the",
        "tail gate's settling within 2% plus the envelope's growth from thermal noise to 90% amplitude",
        "by the drive runs' G(A). The other is the last time that the tank capacitance, read over",
        f"windows of {SETTLING_CYCLES} cycles with the code's balanced drive on the tank throughout, lies",
        f"more than {SETTLING_BAND * 100:g}% (0.5% in frequency) from its mean over the last "
        f"{SETTLING_FINAL_S * 1e9:g} ns of a {SETTLING_STOP_S * 1e9:g} ns run.",
    ]


def format_parameters(parameters, tables, header_lines):
    lines = [f"# {line}" for line in header_lines]
    for name in SCALARS:
        lines.append(f"{name:<22}{parameters[name]:.6e}")
    for name in TABLES:
        if not tables.get(name):
            raise MeasureError(f"the {name} table is empty")
        for vtune, value in tables[name]:
            lines.append(f"{name:<22}{vtune:<8.3f}{value: .6e}")
    return "\n".join(lines) + "\n"


def read_parameters(path):
    """Scalars and tables of a parameter file; raises MeasureError where the model would stop."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    scalars, tables = {}, {name: [] for name in TABLES}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name = words[0]
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: malformed number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path.name} line {number}: a value is not finite")
        if name in SCALARS and len(values) == 1:
            if name in scalars:
                raise MeasureError(f"{path.name} line {number}: {name} given twice")
            scalars[name] = values[0]
        elif name in TABLES and len(values) == 2:
            if tables[name] and values[0] <= tables[name][-1][0]:
                raise MeasureError(f"{path.name} line {number}: {name} vtune does not rise")
            tables[name].append(tuple(values))
        else:
            raise MeasureError(f"{path.name} line {number}: unknown or malformed entry '{name}'")
    missing = [name for name in SCALARS if name not in scalars] + \
              [name for name in TABLES if not tables[name]]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    return scalars, tables


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    arguments = argparse.ArgumentParser(description="Builds the VCO model's parameter file at one corner")
    arguments.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    arguments.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    arguments.add_argument("--header", help="model header (default: $SIGNOFF_HEADER)")
    arguments.add_argument("--netlist", help="cell netlists (default: $SIGNOFF_NETLIST)")
    arguments.add_argument("--dir", type=Path, help="run folder (default: $SIGNOFF_DIR/characterize)")
    arguments.add_argument("--out", type=Path, help="parameter file (default: $SIGNOFF_DIR/vco_model.param)")
    options = arguments.parse_args(argv)

    try:
        corner = corner_from_environment(options.corner, options.vdd, options.temp, options.header,
                                         options.netlist)
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        folder = options.dir or (Path(signoff_dir) / "characterize" if signoff_dir else None)
        out = options.out or (Path(signoff_dir) / "vco_model.param" if signoff_dir else None)
        if folder is None or out is None:
            raise MeasureError("no run folder or output file: give --dir and --out, or set SIGNOFF_DIR")
        with ThreadPoolExecutor(max_workers=2 * JOBS) as executor:
            parameters, tables = build(corner, folder, executor)
        command = " ".join(["python3 model/characterize.py"] + argv)
        text = format_parameters(parameters, tables, describe(corner, command))
    except MeasureError as error:
        print(f"characterize.py: {error}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
