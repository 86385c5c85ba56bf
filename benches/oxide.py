"""Device voltage of every MOS device"""

import os
import re
from dataclasses import dataclass

import numpy as np

from model import pnoise


# Each rating is the device's nominal voltage plus 10 %. A device whose name gives no rating fails the measure.
RATINGS = {"01v8": 1.98, "03v3": 3.63}
MAIN_RATING = "01v8"

# The sign-off tool keeps the deck that it ran as run.sp in the run's folder, and the function deck writes nodes.raw.
DECK = "run.sp"
RAW = "nodes.raw"

KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_(?:g5v0d10v5|([0-9]{2}v[0-9]))")


class OxideError(Exception):
    pass


@dataclass
class Device:
    path: str
    cell: str
    model: str
    polarity: str
    rating: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Stress:
    device: Device
    volts: float
    kind: str
    time: float


# netlist

def logical_lines(path, seen=None):
    """Lines of a deck with continuations joined, comments and control blocks dropped, relative includes followed.

    The kit's model files are included by absolute path and are not read.
    """
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        raise OxideError(f"{path} is included twice")
    seen.add(path)
    if not os.path.isfile(path):
        raise OxideError(f"missing netlist {path}")
    with open(path, errors="replace") as handle:
        raw = handle.read().splitlines()

    joined = []
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[;$]\s", " " + stripped + " ", maxsplit=1)[0].strip()
        if stripped.startswith("+"):
            if not joined:
                raise OxideError(f"{path}: continuation with no line before it")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)

    lines, in_control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if not os.path.isabs(target):
                lines += logical_lines(os.path.join(os.path.dirname(path), target), seen)
        else:
            lines.append(line)
    return lines


def split_instance(line):
    """Node list and subcircuit name of an X line; parameters given as key=value are dropped."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    names = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    if len(names) < 2:
        raise OxideError(f"garbled instance line {line[:80]!r}")
    return [name.lower() for name in names[:-1]], names[-1].lower()


def read_netlist(path):
    """Subcircuit definitions and top-level instance lines of a deck."""
    cells, top, current = {}, [], None
    for line in logical_lines(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            fields = re.sub(r"\s*=\s*", "=", line).split()
            if len(fields) < 2:
                raise OxideError(f"garbled subcircuit line {line[:80]!r}")
            ports = [field.lower() for field in fields[2:] if "=" not in field and field.lower() != "params:"]
            current = (fields[1].lower(), ports, [])
        elif word == ".ends":
            if current is None:
                raise OxideError(".ends with no .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif word[0] in "xm":
            (top if current is None else current[2]).append(line)
    if current is not None:
        raise OxideError(f"subcircuit {current[0]} has no .ends")
    return cells, top


def flatten(cells, top, root="barley_quad"):
    """Every kit MOS device below the instances of root, with its terminals as full node names."""
    devices = []

    def visit(lines, cell, prefix, mapping):
        for line in lines:
            name = line.split()[0].lower()
            if name.startswith("m"):
                raise OxideError(f"{prefix}{name} in {cell} is a bare MOS element, not a kit device")
            nodes, subckt = split_instance(line)

            def net(local):
                if local == "0":
                    return "0"
                return mapping.get(local, prefix + local)

            kit = KIT_MOS.match(subckt)
            if kit:
                if len(nodes) != 4:
                    raise OxideError(f"{prefix}{name} ({subckt}) has {len(nodes)} terminals, not d g s b")
                rating = "g5v0d10v5" if kit.group(2) is None else kit.group(2)
                if rating not in RATINGS:
                    raise OxideError(f"{prefix}{name} ({subckt}) has no voltage rating here")
                drain, gate, source, bulk = (net(node) for node in nodes)
                devices.append(Device(prefix + name, cell, subckt, kit.group(1), rating, drain, gate, source, bulk))
            elif subckt in cells:
                ports, body = cells[subckt]
                if len(ports) != len(nodes):
                    raise OxideError(f"{prefix}{name} gives {len(nodes)} nodes to {subckt}, which has {len(ports)} ports")
                visit(body, subckt, f"{prefix}{name}.", {port: net(node) for port, node in zip(ports, nodes)})
            elif not subckt.startswith("sky130_fd_pr__") or "fet" in subckt:
                raise OxideError(f"{prefix}{name} instantiates {subckt}, which this measure cannot judge")

    roots = [line for line in top if split_instance(line)[1] == root]
    if not roots:
        raise OxideError(f"the deck has no instance of {root}")
    visit(roots, "top", "", {})
    if not devices:
        raise OxideError(f"no MOS device below {root}")
    return devices


# stress

def node_voltage(vectors, node):
    if node == "0":
        return None
    for key in (node, f"v({node})"):
        if key in vectors:
            return vectors[key]
    raise OxideError(f"node {node} is not in the raw file")


def device_stress(device, vectors, time, after):
    """Largest of |Vgs|, |Vgd|, |Vds| and the accumulation-side gate-to-bulk voltage, with when it occurs."""
    zero = np.zeros(np.count_nonzero(after))

    def wave(node):
        value = node_voltage(vectors, node)
        return zero if value is None else value[after]

    drain, gate, source, bulk = (wave(node) for node in (device.drain, device.gate, device.source, device.bulk))
    # The bulk faces the oxide only in accumulation: gate above an n-well, or below a p-well.
    accumulation = gate - bulk if device.polarity == "p" else bulk - gate
    candidates = {
        "vgs": np.abs(gate - source),
        "vgd": np.abs(gate - drain),
        "vds": np.abs(drain - source),
        "vgb": np.maximum(accumulation, 0.0),
    }
    worst = None
    for kind, value in candidates.items():
        index = int(np.argmax(value))
        if worst is None or value[index] > worst.volts:
            worst = Stress(device, float(value[index]), kind, float(time[after][index]))
    return worst


def measure(devices, vectors, start):
    """Worst stress of each device after start."""
    time = vectors.get("time")
    if time is None:
        raise OxideError("the raw file has no time vector")
    time = np.real(time)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise OxideError(f"the run holds no points after {start:.3g} s")
    vectors = {name: np.real(value) for name, value in vectors.items()}
    return [device_stress(device, vectors, time, after) for device in devices]


def figures(stresses):
    """vmax_ox_v over the 1.8 V devices, one figure a cell, and one a rating of any other device."""
    if not stresses:
        raise OxideError("no device to judge")
    result = {}
    main = [stress for stress in stresses if stress.device.rating == MAIN_RATING]
    if main:
        result["vmax_ox_v"] = max(stress.volts for stress in main)
        for cell in sorted({stress.device.cell for stress in main}):
            result[f"vmax_ox_{cell}_v"] = max(stress.volts for stress in main if stress.device.cell == cell)
    for rating in sorted({stress.device.rating for stress in stresses} - {MAIN_RATING}):
        result[f"vmax_ox_{rating}_v"] = max(stress.volts for stress in stresses if stress.device.rating == rating)
    return result


def worst_lines(stresses):
    """One line for the worst device of each rating."""
    lines = []
    for rating in sorted({stress.device.rating for stress in stresses}):
        worst = max((stress for stress in stresses if stress.device.rating == rating), key=lambda stress: stress.volts)
        device = worst.device
        lines.append(f"worst {rating} device: {device.path} ({device.model} in {device.cell}), "
                     f"{worst.kind} {worst.volts:.4f} V against {RATINGS[rating]:.2f} at {worst.time * 1e9:.2f} ns")
    return lines


# bench entry

def discard(folder, raw):
    path = os.path.join(folder, raw)
    if os.path.exists(path):
        os.remove(path)


def run(folder, deck, raw, start):
    """Figures of the deck's raw file after start; the raw file is deleted whatever happens."""
    try:
        devices = flatten(*read_netlist(os.path.join(folder, deck)))
        try:
            plot = pnoise.read_plot(os.path.join(folder, raw))
        except pnoise.EstimateError as error:
            raise OxideError(str(error)) from None
        stresses = measure(devices, plot.vectors, start)
    finally:
        discard(folder, raw)
    for line in worst_lines(stresses):
        print(line)
    return figures(stresses)


