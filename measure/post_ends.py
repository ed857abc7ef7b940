#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_ends.py  Coverage and slopes of the end and mid-code bands
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.post_bands import (VTUNE_LEVELS, WINDOW, arguments_of, coverage_figures, overlap,
                                per_band_figures, read_bands, slope_figures)

CODES    = (0, 7, 8, 15)
MIDSTEP  = 7


def ends_figures(bands):
    figures = coverage_figures(bands)
    figures.append(("midstep_overlap_mhz", overlap(bands, MIDSTEP) / 1e6))
    figures += slope_figures(bands)
    figures.append(("amplitude_max_v", max(plateau.amplitude for band in bands.values()
                                           for plateau in band.plateaus)))
    return figures + per_band_figures(bands)


def measure(folder, levels=VTUNE_LEVELS, tolerance=0.005, span=WINDOW):
    return ends_figures(read_bands(folder, CODES, "ends", levels, tolerance, span))


def main(argv=None):
    arguments = arguments_of("Band-end figures from ends_code00, 07, 08 and 15.dat.", argv)
    return post.run("post_ends", lambda: measure(arguments.dir, arguments.levels,
                                                 arguments.tolerance_mv * 1e-3,
                                                 arguments.window_ns * 1e-9))


if __name__ == "__main__":
    sys.exit(main())
