# ---------------------------------------------------------------------------
# post.py  Command line shared by the post scripts
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from measure.waveform import MeasureError


def parser(description, settle=True, tolerance=False):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")),
                           help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    if settle:
        arguments.add_argument("--settle-fraction", type=float, default=0.6,
                               help="share of each segment skipped before measuring")
        arguments.add_argument("--settle-ns", type=float,
                               help="time skipped at the start of each segment, in place of the share")
    if tolerance:
        arguments.add_argument("--tolerance-mv", type=float, default=5.0,
                               help="stimulus change that starts a new segment")
    return arguments


def settle_time(arguments):
    return None if arguments.settle_ns is None else arguments.settle_ns * 1e-9


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6f}"


def run(script, measure):
    """Prints every figure or, on any failure, none and a message on stderr."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {format_value(value)}")
    return 0
