#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  Model against transistors, and the band search, at one corner
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import characterize
from measure.logic_bench import search_figures
from measure.waveform import MeasureError, Segment, amplitude, differential, frequency, read_wrdata, window

CODES        = ("0000", "0101", "1010", "1111")
VCO_STOP_S   = 70e-9
VCO_SETTLE_S = 40e-9
MODEL        = ROOT / "model" / "vco_model.sv"
MODEL_TB     = ROOT / "model" / "model_tb.sv"
CLOCK_MATCH  = 1e-4

CODE_LINE = re.compile(r"^code ([01]{4}) frequency_hz (\S+) clock_hz (\S+)$")


# ---------------------------------------------------------------------------
# Transistors
# ---------------------------------------------------------------------------
def transistor_frequency(folder, corner, code):
    """Tank frequency and amplitude of the whole VCO at code, VTUNE at mid-rail."""
    parameters = " ".join(f"{name}={value}" for name, value in characterize.bits_of(code).items())
    stimulus = f".param {parameters}\n.csparam stop={VCO_STOP_S:g}\n"
    path = characterize.run_deck(folder, characterize.MODEL_DIR / "vco_tran.sp",
                                 characterize.corner_text(corner, whole_vco=True), stimulus, "vco.dat")
    wave = read_wrdata(path, ("tankp", "tankn"))
    trace = differential(wave, *window(wave, Segment(0, len(wave.time), {}), settle_time=VCO_SETTLE_S))
    return frequency(trace, f"{path.parent.name} after {VCO_SETTLE_S * 1e9:g} ns"), amplitude(trace)


# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
def parse_model_log(text):
    """Model frequency of every code; the clock must run at the frequency that the model reports."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("code "):
            continue
        match = CODE_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"garbled model line: '{line}'")
        code = match.group(1)
        try:
            reported, clocked = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasureError(f"garbled model line: '{line}'") from None
        if code in found:
            raise MeasureError(f"code {code} reported twice")
        if not reported > 0 or abs(clocked / reported - 1) > CLOCK_MATCH:
            raise MeasureError(f"code {code}: clock at {clocked:.6g} Hz, model reports {reported:.6g} Hz")
        found[code] = reported
    if len(found) != 16:
        raise MeasureError(f"the model bench reported {len(found)} codes, 16 expected")
    return found


def model_frequencies(parameters, vdd, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL_TB), str(MODEL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image), f"+vco_parameters={Path(parameters).resolve()}",
                          f"+vdd={vdd}"], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    (folder / "model_tb.log").write_text(text)
    trouble = [line for line in text.splitlines() if line.startswith(("FATAL", "ERROR", "VVP ERROR"))]
    if ran.returncode != 0 or trouble:
        detail = trouble[0] if trouble else f"exit code {ran.returncode}"
        raise MeasureError(f"the model run failed: {detail}")
    return parse_model_log(text)


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
def errors_pct(model, transistors):
    """Signed model error of each code, in percent of the transistors' frequency."""
    missing = [code for code in transistors if code not in model]
    if missing:
        raise MeasureError(f"no model frequency for {', '.join(missing)}")
    return {code: (model[code] / measured - 1) * 100 for code, measured in transistors.items()}


def largest_error(errors):
    """The code with the largest unsigned error, and that error."""
    if not errors:
        raise MeasureError("no codes compared")
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, abs(errors[code])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    started = time.time()
    try:
        corner = characterize.corner_from_environment()
        if not os.environ.get("SIGNOFF_DIR"):
            raise MeasureError("SIGNOFF_DIR is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        parameter_file = folder / "vco_model.param"

        # The pools only queue work: every ngspice run waits for a slot of
        # characterize.JOBS.
        with ThreadPoolExecutor(max_workers=1) as transistor_pool, \
                ThreadPoolExecutor(max_workers=2 * characterize.JOBS) as executor:
            transistor_jobs = {code: transistor_pool.submit(transistor_frequency, folder / f"vco_{code}",
                                                            corner, code) for code in CODES}
            parameters, tables = characterize.build(corner, folder / "characterize", executor,
                                                    lambda text: print(text, flush=True))
            command = f"python3 model/model_bench.py at corner {corner.name}"
            parameter_file.write_text(characterize.format_parameters(
                parameters, tables, characterize.describe(corner, command)))
            transistors = {code: job.result() for code, job in transistor_jobs.items()}

        # Model against transistors
        model = model_frequencies(parameter_file, corner.vdd, folder / "model")
        errors = errors_pct(model, {code: value[0] for code, value in transistors.items()})
        for code in CODES:
            measured, swing = transistors[code]
            print(f"code {code}: model {model[code] / 1e9:.5f} GHz, transistors {measured / 1e9:.5f} GHz "
                  f"(amplitude {swing:.3f} V), error {errors[code]:+.3f}%")
        worst_code, worst = largest_error(errors)
        print(f"largest error at code {worst_code}")
        print(f"frequency_error_pct = {worst:.4f}")

        # Band search on this corner's model
        search = search_figures(parameter_file, corner.vdd, folder / "search")
        print(f"search_misses = {search['search_misses']}")
        print(f"vtune_excursion_max_v = {search['vtune_excursion_max_v']:.4f}")
    except MeasureError as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"bench time {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
