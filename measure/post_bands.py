#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_bands.py  Band coverage, tuning gain and amplitude figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import MeasureError, match_levels, tune_plateaus

CODES        = 16
VTUNE_LEVELS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)


def band_file(code):
    return f"bands_code{code:02d}.dat"


def band_figures(bands):
    """Figures from each band's plateaus, listed by code; band k + 1 lies below band k."""
    lows, highs, slopes, amplitudes = [], [], [], []
    for code, plateaus in enumerate(bands):
        plateaus = sorted(plateaus, key=lambda plateau: plateau.vtune)
        frequencies = [plateau.frequency for plateau in plateaus]
        lows.append(min(frequencies))
        highs.append(max(frequencies))
        amplitudes += [plateau.amplitude for plateau in plateaus]
        for below, above in zip(plateaus, plateaus[1:]):
            step = above.vtune - below.vtune
            if step <= 0:
                raise MeasureError(f"{band_file(code)}: two plateaus at VTUNE {above.vtune:.3f} V")
            slopes.append(abs(above.frequency - below.frequency) / step)
    if not slopes:
        raise MeasureError("fewer than two VTUNE plateaus in every band")
    overlaps = [highs[k + 1] - lows[k] for k in range(len(bands) - 1)]

    figures = [
        ("f_low_ghz",        min(lows) / 1e9),
        ("f_high_ghz",       max(highs) / 1e9),
        ("overlap_min_mhz",  min(overlaps) / 1e6),
        ("kv_max_mhz_per_v", max(slopes) / 1e6),
        ("amplitude_min_v",  min(amplitudes)),
    ]
    for code, (low, high) in enumerate(zip(lows, highs)):
        figures.append((f"band_{code:02d}_fmin_ghz", low / 1e9))
        figures.append((f"band_{code:02d}_fmax_ghz", high / 1e9))
    return figures


def measure(folder, levels=VTUNE_LEVELS, tolerance=0.005, settle_fraction=0.6, settle_time=None):
    bands = []
    for code in range(CODES):
        plateaus = tune_plateaus(Path(folder) / band_file(code), tolerance, settle_fraction, settle_time)
        match_levels(band_file(code), [plateau.vtune for plateau in plateaus], levels)
        bands.append(plateaus)
    return band_figures(bands)


def main(argv=None):
    arguments = post.parser("Band figures from bands_code00.dat to bands_code15.dat.", tolerance=True)
    arguments.add_argument("--vtune", default=",".join(str(level) for level in VTUNE_LEVELS),
                           help="expected VTUNE plateaus in V, comma separated")
    arguments = arguments.parse_args(argv)
    levels = [float(level) for level in arguments.vtune.split(",")]
    return post.run("post_bands", lambda: measure(arguments.dir, levels, arguments.tolerance_mv * 1e-3,
                                                  arguments.settle_fraction, post.settle_time(arguments)))


if __name__ == "__main__":
    sys.exit(main())
