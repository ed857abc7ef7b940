#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py  Icarus runs of the band-search benches
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import MeasureError

RTL            = ROOT / "rtl" / "vco_cal.sv"
MODEL          = ROOT / "model" / "vco_model.sv"
TYPICAL        = ROOT / "model" / "vco_model_tt.param"
LOGIC_BENCH    = ROOT / "benches" / "vco_cal_tb.sv"
RESET_BENCH    = ROOT / "benches" / "vco_cal_reset_tb.sv"
SEARCH_BENCH   = ROOT / "benches" / "search_tb.sv"
TYPICAL_VDD    = 1.8
SWEEP_CASES    = 41
SEARCH_TARGETS = 41
OUTPUT_BITS    = 8

CASE   = re.compile(r"^case (.+?)\s+(pass|FAIL)\s+(.*)$")
TARGET = re.compile(r"^target (\d+\.\d+) code ([01]{4}) vtune_needed (-?\d+\.\d+)$")
TROUBLE = ("FATAL", "VVP ERROR", "ERROR:")


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------
def figure(text, name, kind=int):
    """The value of the one 'name = value' line in text."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise MeasureError(f"no '{name} =' line in the log")
    if len(values) > 1:
        raise MeasureError(f"{len(values)} '{name} =' lines in the log, one expected")
    try:
        value = kind(values[0])
    except ValueError:
        raise MeasureError(f"garbled value for {name}: '{values[0]}'") from None
    if kind is float and not math.isfinite(value):
        raise MeasureError(f"{name} is {values[0]}")
    return value


def parse_logic_log(text):
    """failures of the self-checking bench, checked against its case lines."""
    failures = figure(text, "failures")
    cases = figure(text, "cases")
    lines = [line for line in text.splitlines() if line.startswith("case ")]
    results = [CASE.match(line) for line in lines]
    if None in results:
        raise MeasureError(f"garbled case line: '{lines[results.index(None)]}'")
    if len(results) != cases:
        raise MeasureError(f"{len(results)} case lines, the bench reports {cases}")
    failed = sum(result.group(2) == "FAIL" for result in results)
    if failed != failures:
        raise MeasureError(f"{failed} failing case lines, the bench reports {failures}")
    sweep = sum(result.group(1).startswith("sweep ") for result in results)
    if sweep != SWEEP_CASES:
        raise MeasureError(f"{sweep} sweep cases, {SWEEP_CASES} expected")
    return failures


def parse_reset_log(text):
    unknowns = figure(text, "reset_unknowns")
    if not 0 <= unknowns <= OUTPUT_BITS:
        raise MeasureError(f"reset_unknowns = {unknowns}, outside 0 to {OUTPUT_BITS}")
    return unknowns


def parse_search_log(text):
    """search_misses and vtune_excursion_max_v, with one line for each target."""
    lines = [line for line in text.splitlines() if line.startswith("target")]
    for line in lines:
        if not TARGET.match(line):
            raise MeasureError(f"garbled target line: '{line}'")
    if len(lines) != SEARCH_TARGETS:
        raise MeasureError(f"{len(lines)} target lines, {SEARCH_TARGETS} expected")
    misses = figure(text, "search_misses")
    excursion = figure(text, "vtune_excursion_max_v", float)
    if not 0 <= misses <= SEARCH_TARGETS:
        raise MeasureError(f"search_misses = {misses}, outside 0 to {SEARCH_TARGETS}")
    if excursion < 0:
        raise MeasureError(f"vtune_excursion_max_v = {excursion} is negative")
    return {"search_misses": misses, "vtune_excursion_max_v": excursion}


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------
def simulate(name, sources, work_dir, plusargs=()):
    """Compiles and runs one bench in work_dir and returns its log."""
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise MeasureError(f"{source} is missing")
    image = work_dir / f"{name}.vvp"
    log = work_dir / f"{name}.log"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                              cwd=ROOT, capture_output=True, text=True)
    (work_dir / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasureError(f"{name}: iverilog failed\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                         cwd=work_dir, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    log.write_text(text)
    if ran.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {ran.returncode}, see {log}")
    trouble = [line for line in text.splitlines() if line.startswith(TROUBLE)]
    if trouble:
        raise MeasureError(f"{name}: {trouble[0]}")
    return text


def logic_figures(work_dir, model=MODEL, parameters=TYPICAL):
    text = simulate("logic", [RTL, model, LOGIC_BENCH], work_dir,
                    [f"+vco_parameters={Path(parameters).resolve()}", f"+vdd={TYPICAL_VDD}"])
    return parse_logic_log(text)


def reset_figures(work_dir):
    return parse_reset_log(simulate("reset", [RTL, RESET_BENCH], work_dir))


def search_figures(parameters, vdd, work_dir, model=MODEL):
    """Runs the band search over the 41 targets on one corner's model.

    Returns search_misses and vtune_excursion_max_v; raises MeasureError when
    a compile or run fails or a line of the log is missing or garbled.
    """
    if not Path(parameters).is_file():
        raise MeasureError(f"{parameters} is missing")
    text = simulate("search", [RTL, model, SEARCH_BENCH], work_dir,
                    [f"+vco_parameters={Path(parameters).resolve()}", f"+vdd={vdd}"])
    return parse_search_log(text)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    default_dir = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")
    arguments = argparse.ArgumentParser(description="Runs the band-search logic bench and reset test")
    arguments.add_argument("--dir", type=Path, default=Path(default_dir),
                           help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    arguments.add_argument("--model", type=Path, default=MODEL, help="model source")
    arguments.add_argument("--parameters", type=Path, default=TYPICAL,
                           help="typical parameter file of the model")
    options = arguments.parse_args(argv)

    try:
        for path in (options.model, options.parameters):
            if not path.is_file():
                raise MeasureError(f"{path} is missing")
        failures = logic_figures(options.dir, options.model, options.parameters)
        unknowns = reset_figures(options.dir)
    except MeasureError as error:
        print(f"logic_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
