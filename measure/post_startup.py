#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_startup.py  Cross-coupled pair devices for the startup bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.post_voltages import MeasureError, read_listing

LISTING = "startup_listing.txt"
TANK    = {"tankp", "tankn"}


def pair_devices(devices):
    """MOS devices with the gate on one tank node and the drain or source on the other."""
    # An extracted layout names source and drain by position, so a pair
    # finger can have its source on the tank.
    pair = [device for device in devices if device.kind in ("nmos", "pmos")
            and TANK in ({device.nodes["d"], device.nodes["g"]}, {device.nodes["s"], device.nodes["g"]})]
    if not pair:
        raise MeasureError("no MOS with drain or source and gate on opposite tank nodes")
    return pair


def transconductance_terms(folder):
    return [f"@{device.element}[gm]" for device in pair_devices(read_listing(Path(folder) / LISTING))]


def main(argv=None):
    arguments = post.parser("Transconductance terms of the tank's cross-coupled pair.",
                            settle=False).parse_args(argv)
    try:
        terms = transconductance_terms(arguments.dir)
    except MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    print(" ".join(terms))
    return 0


if __name__ == "__main__":
    sys.exit(main())
