#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# post_voltages.py  Worst device terminal and junction voltages
# ---------------------------------------------------------------------------
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import post
from measure.waveform import MeasureError, read_wrdata

LISTING = "voltages_listing.txt"
WINDOWS = (
    ("voltages_code00_low.dat",  "code 0000, VTUNE 0.2 V"),
    ("voltages_code00_high.dat", "code 0000, VTUNE 1.4 V"),
    ("voltages_code15_low.dat",  "code 1111, VTUNE 0.2 V"),
    ("voltages_code15_high.dat", "code 1111, VTUNE 1.4 V"),
)
SCOPE     = "xvco"
GROUND    = "0"
SUBSTRATE = GROUND
RANKED    = 5

LINE     = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
KIT_MOS  = re.compile(r"sky130_fd_pr__([np])fet_(\w+)$")
RATED    = re.compile(r"^[np]fet_01v8(_lvt|_hvt)?$")
MOS_PINS = ("d", "g", "s", "b")


# ---------------------------------------------------------------------------
# Devices from the expanded netlist
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    rated: bool
    nodes: dict
    element: str = ""

    def pairs(self):
        pins = list(self.nodes)
        return [(a, b) for i, a in enumerate(pins) for b in pins[i + 1:]]

    def junctions(self):
        """(label, anode, cathode) of each junction that forward-biases when anode > cathode."""
        node = self.nodes
        if self.kind == "nmos":
            return [("b-d", node["b"], node["d"]), ("b-s", node["b"], node["s"])]
        if self.kind == "pmos":
            return [("d-b", node["d"], node["b"]), ("s-b", node["s"], node["b"]),
                    ("substrate-well", SUBSTRATE, node["b"])]
        return [("a-c", node["a"], node["c"])]


def device_name(element):
    # m.xvco.xbuffer.xmclkn.msky130_fd_pr__nfet_01v8 is the kit model inside
    # instance xvco.xbuffer.xmclkn; the instance is the device's name.
    parts = element.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1 and KIT_MOS.search(parts[-1]):
        parts = parts[:-1]
    return ".".join(parts)


def parse_device(element, fields):
    letter = element[0].lower()
    if letter == "m":
        if len(fields) < 5:
            raise MeasureError(f"{element}: {len(fields)} fields, four nodes and a model expected")
        kit = KIT_MOS.search(element.lower())
        if kit:
            polarity, flavour = kit.group(1), kit.group(2)
            rated = bool(RATED.match(f"{polarity}fet_{flavour}"))
        else:
            model = fields[4].split(":")[-1].lower()
            if model[:1] not in ("n", "p"):
                raise MeasureError(f"{element}: cannot tell NMOS from PMOS by model {fields[4]}")
            polarity, rated = model[0], False
        return Device(device_name(element), f"{polarity}mos", rated, dict(zip(MOS_PINS, fields[:4])),
                      element)
    if letter == "d":
        if len(fields) < 3:
            raise MeasureError(f"{element}: {len(fields)} fields, two nodes and a model expected")
        return Device(device_name(element), "diode", False, {"a": fields[0], "c": fields[1]}, element)
    return None


def read_listing(path, scope=SCOPE):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    devices = []
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        match = LINE.match(line)
        if not match:
            continue
        element, fields = match.group(1), match.group(2).split()
        if "." not in element or element.split(".")[1] != scope:
            continue
        device = parse_device(element, fields)
        if device:
            devices.append(device)
    if not any(device.kind != "diode" for device in devices):
        raise MeasureError(f"{path.name}: no MOS device under {scope}")
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path.name}: a device name repeats")
    return devices


def saved_nodes(devices):
    nodes = {node for device in devices for node in device.nodes.values()}
    nodes.discard(GROUND)
    return sorted(nodes)


# ---------------------------------------------------------------------------
# Worst cases over the saved windows
# ---------------------------------------------------------------------------
@dataclass
class Finding:
    value: float
    device: str
    terminals: str
    window: str
    time: float

    def describe(self):
        return (f"{self.device} {self.terminals} {self.value:.3f} V, "
                f"{self.window}, at {self.time * 1e9:.3f} ns")


def largest(values):
    index = max(range(len(values)), key=values.__getitem__)
    return values[index], index


def window_findings(path, label, devices):
    nodes = saved_nodes(devices)
    wave = read_wrdata(path, nodes)
    zero = [0.0] * len(wave.time)

    def trace(node):
        return zero if node == GROUND else wave.column(node)

    terminal, forward = [], []
    for device in devices:
        if device.rated:
            for a, b in device.pairs():
                first, second = trace(device.nodes[a]), trace(device.nodes[b])
                value, index = largest([abs(x - y) for x, y in zip(first, second)])
                terminal.append(Finding(value, device.name, f"{a}-{b}", label, wave.time[index]))
        for junction, anode, cathode in device.junctions():
            value, index = largest([x - y for x, y in zip(trace(anode), trace(cathode))])
            forward.append(Finding(value, device.name, junction, label, wave.time[index]))
    return terminal, forward


def worst_per_device(findings):
    best = {}
    for finding in findings:
        if finding.device not in best or finding.value > best[finding.device].value:
            best[finding.device] = finding
    return sorted(best.values(), key=lambda finding: finding.value, reverse=True)


def measure(folder, scope=SCOPE):
    folder = Path(folder)
    devices = read_listing(folder / LISTING, scope)
    if not any(device.rated for device in devices):
        raise MeasureError(f"{LISTING}: no 1.8 V MOS under {scope}")
    terminal, forward = [], []
    for file, label in WINDOWS:
        found = window_findings(folder / file, label, devices)
        terminal += found[0]
        forward += found[1]
    return worst_per_device(terminal), worst_per_device(forward)


def block_of(device):
    parts = device.split(".")
    return ".".join(parts[:3] if len(parts) > 3 and parts[1] == "xcore" else parts[:2])


def ranking(title, findings):
    lines = [f"{title}, worst devices:"]
    lines += [f"  {finding.describe()}" for finding in findings[:RANKED]]
    lines += [f"{title}, worst of each block:"]
    seen = set()
    for finding in findings:
        block = block_of(finding.device)
        if block not in seen:
            seen.add(block)
            lines.append(f"  {finding.describe()}")
    return lines


def report(folder, scope=SCOPE):
    terminal, forward = measure(folder, scope)
    lines = ranking("terminal pairs of 1.8 V MOS", terminal) + ranking("junction forward bias", forward)
    return [("terminal_max_v", terminal[0].value), ("forward_max_v", forward[0].value)], lines


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    arguments = post.parser("Device voltage figures from the voltages bench.", settle=False)
    arguments.add_argument("--save-list", action="store_true",
                           help="print the nodes that the bench must save, then stop")
    arguments.add_argument("--scope", default=SCOPE,
                           help=f"instance whose devices are judged (default: {SCOPE})")
    arguments = arguments.parse_args(argv)

    if arguments.save_list:
        try:
            print(" ".join(saved_nodes(read_listing(arguments.dir / LISTING, arguments.scope))))
        except MeasureError as error:
            print(f"post_voltages: {error}", file=sys.stderr)
            return 1
        return 0

    details = []

    def figures():
        found, lines = report(arguments.dir, arguments.scope)
        details.extend(lines)
        return found

    status = post.run("post_voltages", figures)
    for line in details:
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
