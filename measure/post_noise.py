#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_noise.py  Phase noise at 1 MHz from noise.txt
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.leeson import phase_noise_dbc, read_noise_file

FILE      = "noise.txt"
OFFSET_HZ = 1e6


def measure(folder):
    values = read_noise_file(Path(folder) / FILE)
    return [("phase_noise_1mhz_dbc", phase_noise_dbc(offset_hz=OFFSET_HZ, **values))]


def main(argv=None):
    arguments = post.parser("Leeson estimate of the phase noise at 1 MHz from noise.txt.",
                            settle=False).parse_args(argv)
    return post.run("post_noise", lambda: measure(arguments.dir))


if __name__ == "__main__":
    sys.exit(main())
