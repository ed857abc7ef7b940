#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_bands.py  Band coverage, tuning slope and amplitude figures
# ---------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import LEVEL_MATCH, MeasureError, match_levels, tune_plateaus

CODES         = range(16)
VTUNE_LEVELS  = tuple(round(0.2 + 0.1 * k, 1) for k in range(13))
KV_SPAN       = 0.2
SEARCH_WINDOW = (0.5, 1.3)
WINDOW        = 11e-9


def band_file(code, stem="bands"):
    return f"{stem}_code{code:02d}.dat"


# ---------------------------------------------------------------------------
# One band
# ---------------------------------------------------------------------------
@dataclass
class Band:
    code: int
    plateaus: list

    @property
    def label(self):
        return f"band {self.code:04b}"

    @property
    def low(self):
        return min(plateau.frequency for plateau in self.plateaus)

    @property
    def high(self):
        return max(plateau.frequency for plateau in self.plateaus)

    def slope(self, below, above):
        return (above.frequency - below.frequency) / (above.vtune - below.vtune)

    def steps(self):
        """Signed slope between neighbouring plateaus."""
        return [self.slope(below, above) for below, above in zip(self.plateaus, self.plateaus[1:])]

    def windows(self, span=KV_SPAN):
        """Signed slope over every pair of plateaus span apart, whatever level the pair starts at."""
        found = []
        for i, below in enumerate(self.plateaus):
            for above in self.plateaus[i + 1:]:
                if abs(above.vtune - below.vtune - span) <= LEVEL_MATCH:
                    found.append(self.slope(below, above))
        if not found:
            raise MeasureError(f"{self.label}: no two plateaus {span:.1f} V apart")
        return found

    @property
    def kv(self):
        return max(self.windows())

    @property
    def least_slope(self):
        return min(self.steps() + self.windows())

    def at(self, vtune):
        near = [plateau for plateau in self.plateaus if abs(plateau.vtune - vtune) <= LEVEL_MATCH]
        if not near:
            raise MeasureError(f"{self.label}: no plateau at {vtune:.3f} V")
        return min(near, key=lambda plateau: abs(plateau.vtune - vtune))

    @property
    def mean_slope(self):
        return self.slope(*(self.at(vtune) for vtune in SEARCH_WINDOW))

    @property
    def slope_ratio(self):
        mean = self.mean_slope
        return self.kv / mean if mean > 0 else None


def make_band(code, plateaus, label=None):
    plateaus = sorted(plateaus, key=lambda plateau: plateau.vtune)
    label = label or f"band {code:04b}"
    if len(plateaus) < 2:
        raise MeasureError(f"{label}: fewer than two VTUNE plateaus")
    for below, above in zip(plateaus, plateaus[1:]):
        if above.vtune - below.vtune <= LEVEL_MATCH:
            raise MeasureError(f"{label}: two plateaus at VTUNE {above.vtune:.3f} V")
    return Band(code, plateaus)


def read_bands(folder, codes, stem, levels, tolerance, span):
    bands = {}
    for code in codes:
        name = band_file(code, stem)
        plateaus = tune_plateaus(Path(folder) / name, tolerance, span=span)
        match_levels(name, [plateau.vtune for plateau in plateaus], levels)
        bands[code] = make_band(code, plateaus, name)
    return bands


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def overlap(bands, upper):
    """Overlap of a band with the next code, which lies below it in frequency."""
    return bands[upper + 1].high - bands[upper].low


def coverage_figures(bands):
    listed = list(bands.values())
    return [
        ("f_low_ghz",  min(band.low for band in listed) / 1e9),
        ("f_high_ghz", max(band.high for band in listed) / 1e9),
    ]


def slope_figures(bands):
    listed = list(bands.values())
    return [
        ("kv_max_mhz_per_v",    max(band.kv for band in listed) / 1e6),
        ("amplitude_min_v",     min(plateau.amplitude for band in listed for plateau in band.plateaus)),
        ("slope_min_mhz_per_v", min(band.least_slope for band in listed) / 1e6),
    ]


def per_band_figures(bands):
    figures = []
    for code, band in sorted(bands.items()):
        name = f"band_{code:02d}"
        figures += [
            (f"{name}_fmin_ghz",             band.low / 1e9),
            (f"{name}_fmax_ghz",             band.high / 1e9),
            (f"{name}_kv_mhz_per_v",         band.kv / 1e6),
            (f"{name}_slope_min_mhz_per_v",  band.least_slope / 1e6),
            (f"{name}_slope_mean_mhz_per_v", band.mean_slope / 1e6),
        ]

        # A band that does not rise over the search window has no flatness to
        # read, so its ratio is left out and said so.
        if band.slope_ratio is None:
            print(f"{band.label}: mean slope over {SEARCH_WINDOW[0]} to {SEARCH_WINDOW[1]} V "
                  f"is not positive, no slope ratio", file=sys.stderr)
        else:
            figures.append((f"{name}_slope_ratio", band.slope_ratio))
    return figures


def band_figures(bands):
    """Figures of all sixteen bands, given as a dictionary by code."""
    missing = [code for code in CODES if code not in bands]
    if missing:
        raise MeasureError(f"no plateaus for codes {', '.join(map(str, missing))}")
    overlaps = [overlap(bands, code) for code in CODES[:-1]]

    figures = coverage_figures(bands)
    figures.append(("overlap_min_mhz", min(overlaps) / 1e6))
    figures += slope_figures(bands)
    return figures + per_band_figures(bands)


def measure(folder, levels=VTUNE_LEVELS, tolerance=0.005, span=WINDOW):
    return band_figures(read_bands(folder, CODES, "bands", levels, tolerance, span))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def arguments_of(description, argv):
    arguments = post.parser(description, settle=False, tolerance=True)
    arguments.add_argument("--vtune", default=",".join(str(level) for level in VTUNE_LEVELS),
                           help="expected VTUNE plateaus in V, comma separated")
    arguments.add_argument("--window-ns", type=float, default=WINDOW * 1e9,
                           help="measured time at the end of each plateau")
    arguments = arguments.parse_args(argv)
    try:
        arguments.levels = [float(level) for level in arguments.vtune.split(",")]
    except ValueError:
        raise SystemExit(f"--vtune: not a list of numbers: {arguments.vtune}") from None
    return arguments


def main(argv=None):
    arguments = arguments_of("Band figures from bands_code00.dat to bands_code15.dat.", argv)
    return post.run("post_bands", lambda: measure(arguments.dir, arguments.levels,
                                                  arguments.tolerance_mv * 1e-3,
                                                  arguments.window_ns * 1e-9))


if __name__ == "__main__":
    sys.exit(main())
