#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_midstep.py  Overlap of bands 0111 and 1000
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import match_levels, tune_plateaus

UPPER = "midstep_code07.dat"
LOWER = "midstep_code08.dat"


def measure(folder, vtune_low=0.2, vtune_high=1.4, tolerance=0.005, settle_fraction=0.6,
            settle_time=None):
    ends = {}
    for name in (UPPER, LOWER):
        plateaus = tune_plateaus(Path(folder) / name, tolerance, settle_fraction, settle_time)
        match_levels(name, [plateau.vtune for plateau in plateaus], (vtune_low, vtune_high))
        ends[name] = plateaus

    # Plateaus come sorted by VTUNE, whatever their order in the file
    upper_low = ends[UPPER][0].frequency
    lower_high = ends[LOWER][-1].frequency
    return [
        ("overlap_mhz",       (lower_high - upper_low) / 1e6),
        ("code07_f_low_ghz",  upper_low / 1e9),
        ("code08_f_high_ghz", lower_high / 1e9),
    ]


def main(argv=None):
    arguments = post.parser("Overlap figure from midstep_code07.dat and midstep_code08.dat.",
                            tolerance=True)
    arguments.add_argument("--vtune-low", type=float, default=0.2, help="lower VTUNE plateau, V")
    arguments.add_argument("--vtune-high", type=float, default=1.4, help="upper VTUNE plateau, V")
    arguments = arguments.parse_args(argv)
    return post.run("post_midstep", lambda: measure(
        arguments.dir, arguments.vtune_low, arguments.vtune_high, arguments.tolerance_mv * 1e-3,
        arguments.settle_fraction, post.settle_time(arguments)))


if __name__ == "__main__":
    sys.exit(main())
