#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py  Datasheet curves from the sign-off runs
# ---------------------------------------------------------------------------
# Generates doc/vco_bands.png, doc/vco_kv.png and doc/vco_wake.png from the
# bands and wake runs of `signoff run signoff/vco.toml` (extracted core),
# which leave their waveforms in build/signoff/vco/spec/BENCH/CORNER/.
# Run from the project's root after that run: python3 doc/plot_curves.py
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import post_bands  # noqa: E402
from measure.waveform import MeasureError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE   = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SIZE    = (6.4, 4.2)
DPI     = 110


def read_corner(runs, corner):
    folder = runs / "bands" / corner
    return post_bands.read_bands(folder, post_bands.CODES, "bands", post_bands.VTUNE_LEVELS,
                                 0.005, post_bands.WINDOW)


def curve(band):
    return ([plateau.vtune for plateau in band.plateaus],
            [plateau.frequency / 1e9 for plateau in band.plateaus])


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
def plot_bands(bands, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for code, band in bands["tt"].items():
        axes.plot(*curve(band), "-", color=f"C{code % 10}", linewidth=1)
    for corner in ("ss_cold", "ff_hot"):
        for code in (0, 15):
            axes.plot(*curve(bands[corner][code]), STYLE[corner], color="black", linewidth=0.8,
                      label=f"{corner}, bands 0000 and 1111" if code == 0 else None)
    axes.axhspan(2.30, 2.70, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("Frequency (GHz)")
    axes.set_title("16 bands at tt, end bands at the extreme corners")
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def plot_kv(bands, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes = sorted(bands[corner])
        axes.plot(codes, [bands[corner][code].kv / 1e6 for code in codes], STYLE[corner],
                  marker="o", markersize=3, color="black", label=f"{corner}, largest 0.2 V slope")
        axes.plot(codes, [bands[corner][code].mean_slope / 1e6 for code in codes], STYLE[corner],
                  marker="s", markersize=3, color="C0", label=f"{corner}, mean 0.5 to 1.3 V")
    axes.axhline(120, color="C3", linewidth=0.8)
    axes.set_xlabel("Band code")
    axes.set_ylabel("KV (MHz/V)")
    axes.set_xticks(range(16))
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def rising_zeros(time, values):
    found = []
    for i in range(1, len(values)):
        if values[i - 1] < 0 <= values[i]:
            found.append(time[i - 1] + (time[i] - time[i - 1]) * -values[i - 1] / (values[i] - values[i - 1]))
    return found


def plot_wake(runs, out):
    wave = read_wrdata(runs / "wake" / "tt" / "wake_code00.dat", ("tankp", "tankn", "pd"))
    time = [t * 1e9 for t in wave.time]
    swing = [p - n for p, n in zip(wave.column("tankp"), wave.column("tankn"))]

    # frequency over 20 cycles, against its value at the end of the run
    zeros = rising_zeros(time, swing)
    if len(zeros) < 60:
        raise MeasureError("wake_code00.dat: fewer than 60 cycles")
    spans = [(zeros[i] + zeros[i + 20]) / 2 for i in range(len(zeros) - 20)]
    rates = [20 / (zeros[i + 20] - zeros[i]) for i in range(len(zeros) - 20)]
    final = rates[-1]

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.plot(time, swing, linewidth=0.3, color="C0", label="tankp - tankn")
    upper.plot(time, wave.column("pd"), color="black", linewidth=1, label="pd")
    upper.set_ylabel("Voltage (V)")
    upper.set_title("Wake-up at tt, code 0000")
    upper.legend(fontsize=8, loc="lower right")
    lower.plot(spans, [100 * (rate / final - 1) for rate in rates], color="C0")
    lower.axhspan(-0.5, 0.5, color="0.9", zorder=0)
    lower.set_ylim(-3, 3)
    lower.set_xlim(0, 200)
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("Frequency error (%)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "vco" / "spec"),
                           help="spec folder of the sign-off run of signoff/vco.toml")
    arguments = arguments.parse_args(argv)
    runs = Path(arguments.runs)
    try:
        bands = {corner: read_corner(runs, corner) for corner in CORNERS}
        plot_bands(bands, ROOT / "doc" / "vco_bands.png")
        plot_kv(bands, ROOT / "doc" / "vco_kv.png")
        plot_wake(runs, ROOT / "doc" / "vco_wake.png")
    except (MeasureError, OSError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    print("wrote doc/vco_bands.png, doc/vco_kv.png, doc/vco_wake.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
