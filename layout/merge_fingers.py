#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  Parallel MOS fingers of an extraction merged
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

MOS_MODEL     = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PASSIVE_MODEL = re.compile(r"sky130_fd_pr__(cap_mim_m3_[12]|res_\w+)$")
MOS_KEYS      = {"w", "l", "ad", "as", "pd", "ps", "nf"}
NUMBER        = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
SCALE         = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                 "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def figure(value):
    return format(value, ".8g")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
class Mos:
    def __init__(self, name, drain, gate, source, bulk, model, values):
        self.name   = name
        self.drain  = drain
        self.gate   = gate
        self.source = source
        self.bulk   = bulk
        self.model  = model
        self.values = values

    def key(self):
        """Fingers merge only at equal model, L, finger width, gate and bulk
        on the same pair of nets; a merged device of mixed finger widths
        would move the model's width bin."""
        per_finger = self.values["w"] / self.values["nf"]
        return (self.model, round(self.values["l"], 6), round(per_finger, 6), self.gate, self.bulk,
                frozenset((self.drain, self.source)))


def logical_lines(text):
    """Lines with their continuations joined, each with its first line number."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {index}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([index, line])
    return lines


def parse_parameters(tokens, where):
    values = {}
    for token in tokens:
        if token.count("=") != 1:
            raise MergeError(f"{where}: expected name=value, found '{token}'")
        name, text = token.split("=")
        name = name.lower()
        if name in values:
            raise MergeError(f"{where}: '{name}' given twice")
        values[name] = number(text, where)
    return values


def parse_instance(tokens, where):
    """Splits an X line into nodes, model and parameters at the first name=value."""
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first < 3:
        raise MergeError(f"{where}: instance with no nodes or no model")
    nodes, model = tokens[1:first - 1], tokens[first - 1]
    return nodes, model, parse_parameters(tokens[first:], where)


def read_netlist(text):
    """The subcircuit of a flat extraction as its port line, its elements in
    order (MOS, passives kept as written, capacitors) and its end line."""
    ports, end, elements = None, None, []
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if ports is not None:
                raise MergeError(f"{where}: a second .subckt; the extraction must be flat")
            if len(tokens) < 2:
                raise MergeError(f"{where}: .subckt with no name")
            ports = line
            continue
        if keyword == ".ends":
            if ports is None or end is not None:
                raise MergeError(f"{where}: .ends outside a subcircuit")
            end = line
            continue
        if keyword == ".end" and end is not None:
            continue
        if ports is None or end is not None:
            raise MergeError(f"{where}: '{line}' outside the subcircuit")

        # devices
        if keyword.startswith("x"):
            nodes, model, values = parse_instance(tokens, where)
            if MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise MergeError(f"{where}: {model} needs 4 nodes, found {len(nodes)}")
                unknown = set(values) - MOS_KEYS
                if unknown:
                    raise MergeError(f"{where}: MOS parameter {', '.join(sorted(unknown))} not handled")
                missing = {"w", "l"} - set(values)
                if missing:
                    raise MergeError(f"{where}: MOS without {', '.join(sorted(missing))}")
                for name in ("ad", "as", "pd", "ps"):
                    values.setdefault(name, 0.0)
                values.setdefault("nf", 1.0)
                if values["nf"] < 1 or values["nf"] != int(values["nf"]):
                    raise MergeError(f"{where}: nf must be a whole number of at least 1")
                elements.append(Mos(tokens[0], *nodes, model, values))
            elif PASSIVE_MODEL.match(model):
                elements.append(("passive", line))
            else:
                raise MergeError(f"{where}: unknown device model '{model}'")
            continue

        # parasitic capacitors
        if keyword.startswith("c"):
            if len(tokens) != 4:
                raise MergeError(f"{where}: capacitor must be 'Cname net net value'")
            elements.append(("cap", tokens[0], tokens[1], tokens[2], number(tokens[3], where)))
            continue

        raise MergeError(f"{where}: cannot parse '{line}'")

    if ports is None:
        raise MergeError("no .subckt found")
    if end is None:
        raise MergeError("no .ends found")
    if not any(isinstance(element, Mos) for element in elements):
        raise MergeError("no MOS device found")
    return ports, elements, end


# ---------------------------------------------------------------------------
# Merging
# ---------------------------------------------------------------------------
def orientation(fingers):
    """Drain and source of the merged device. The source is the terminal on
    the bulk net where exactly one is; otherwise the drain is the net that
    most fingers have as drain, and in a tie the first finger's."""
    first = fingers[0]
    nets = (first.drain, first.source)
    if (first.bulk in nets) and first.drain != first.source:
        source = first.bulk
        drain = first.source if first.drain == source else first.drain
        return drain, source
    balance = sum(finger.values["nf"] * (1 if finger.drain == first.drain else -1) for finger in fingers)
    if balance >= 0:
        return first.drain, first.source
    return first.source, first.drain


def merge_group(fingers):
    drain, source = orientation(fingers)
    total = dict.fromkeys(("w", "nf", "ad", "as", "pd", "ps"), 0.0)
    for finger in fingers:
        values = finger.values
        total["w"] += values["w"]
        total["nf"] += values["nf"]

        # A finger drawn the other way round brings its drain junction to the
        # merged source and its source junction to the merged drain.
        swapped = finger.drain != drain
        total["ad"] += values["as"] if swapped else values["ad"]
        total["as"] += values["ad"] if swapped else values["as"]
        total["pd"] += values["ps"] if swapped else values["pd"]
        total["ps"] += values["pd"] if swapped else values["ps"]

    first = fingers[0]
    parameters = " ".join(f"{name}={figure(total[name])}" for name in ("ad", "pd", "as", "ps", "w"))
    return (f"{first.name} {drain} {first.gate} {source} {first.bulk} {first.model} "
            f"{parameters} l={figure(first.values['l'])} nf={int(round(total['nf']))}")


def merge(text):
    """The merged netlist as text, with the device counts before and after."""
    ports, elements, end = read_netlist(text)

    groups, capacitors = {}, {}
    for element in elements:
        if isinstance(element, Mos):
            groups.setdefault(element.key(), []).append(element)
        elif element[0] == "cap":
            capacitors.setdefault(frozenset(element[2:4]), []).append(element)

    # output in order of first appearance
    lines = ["* " + ports.split()[1] + ", extracted by Magic, parallel fingers merged", ports]
    written_groups, written_pairs = set(), set()
    devices_in = devices_out = 0
    for element in elements:
        if isinstance(element, Mos):
            devices_in += 1
            key = element.key()
            if key not in written_groups:
                written_groups.add(key)
                devices_out += 1
                lines.append(merge_group(groups[key]))
        elif element[0] == "passive":
            devices_in += 1
            devices_out += 1
            lines.append(element[1])
        else:
            pair = frozenset(element[2:4])
            if pair not in written_pairs:
                written_pairs.add(pair)
                parallel = capacitors[pair]
                farads = sum(capacitor[4] for capacitor in parallel)
                lines.append(f"{element[1]} {element[2]} {element[3]} {figure(farads)}")
    lines.append(end)
    return "\n".join(lines) + "\n", devices_in, devices_out


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Merges parallel MOS fingers of a flat Magic extraction.")
    parser.add_argument("extracted", type=Path, help="flat SPICE netlist from Magic")
    parser.add_argument("merged", type=Path, help="netlist to write")
    arguments = parser.parse_args(argv)

    try:
        text = arguments.extracted.read_text()
        merged, devices_in, devices_out = merge(text)
    except (OSError, UnicodeDecodeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    except MergeError as error:
        print(f"merge_fingers: {arguments.extracted}: {error}", file=sys.stderr)
        return 1

    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(merged)
    print(f"merge_fingers: {devices_in} devices in {arguments.extracted}, {devices_out} in {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
