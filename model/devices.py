"""Ring devices of the extracted array"""

import re
from dataclasses import dataclass

RINGS = 16
STAGES = 13
RING_NET = re.compile(r"^xring(\d+)_(\w+)$")
TAP_NET = re.compile(r"^TAP(\d+)$")
NUMBER = re.compile(r"^([-+0-9.eE]+)(k|u|n|p|f|m)?$")
SCALE = {None: 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Threshold roles whose sensitivity the bench measures
ROLES = ("inv_p", "inv_n", "inv_n0", "tg_n", "tg_p", "pullup", "footer", "tap")

MODELS = {
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "lvt",
}


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    ring: int
    role: str


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def ring_of(nets):
    rings = set()
    for net in nets:
        match = RING_NET.match(net) or TAP_NET.match(net)
        if match:
            rings.add(int(match.group(1)))
    if len(rings) > 1:
        raise ValueError(f"a device joins rings {sorted(rings)}")
    return rings.pop() if rings else None


def role_of(kind, drain, gate, source):
    """Name a ring device by what it does, from the nets on its terminals."""
    channel = {drain, source}
    local = {RING_NET.match(net).group(2) for net in channel | {gate} if RING_NET.match(net)}
    if kind == "lvt":
        return "pullup"
    if any(TAP_NET.match(net) for net in channel) or "tmid" in local:
        return "tap"
    gate_local = RING_NET.match(gate).group(2) if RING_NET.match(gate) else None
    if kind == "nfet" and "vfoot" in local and "VSS" in channel and gate_local is None:
        return "footer"
    if gate_local and gate_local.startswith("in"):
        if kind == "pfet":
            return "inv_p"
        return "inv_n0" if gate_local == "in0" else "inv_n"
    if gate.startswith(("CHAIN_EN", "CLOSE_EN")):
        return "tg_p" if kind == "pfet" else "tg_n"
    raise ValueError(f"no role for a {kind} with drain {drain}, gate {gate}, source {source}")


def subcircuit_lines(text, top):
    """Split lines of one subcircuit's body, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == top
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield line, words


def read_devices(text, top="aro_array"):
    """Return the ring devices of the top subcircuit of an extracted netlist."""
    devices = []
    for line, words in subcircuit_lines(text, top):
        if words[0][0] not in "Xx":
            continue
        model = next((word for word in words if word in MODELS), None)
        if model is None:
            continue
        at = words.index(model)
        if at != 5:
            raise ValueError(f"unexpected device line: {line!r}")
        parameters = dict(word.split("=", 1) for word in words[at + 1:] if "=" in word)
        drain, gate, source = words[1], words[2], words[3]
        ring = ring_of((drain, gate, source))
        if ring is None:
            continue
        kind = MODELS[model]
        devices.append(Device(words[0].lower(), kind, drain, gate, source,
                              number(parameters["w"]), number(parameters["l"]),
                              ring, role_of(kind, drain, gate, source)))
    if not devices:
        raise ValueError(f"no ring devices in subcircuit {top}")
    return devices


def check_rings(devices):
    """Fail unless every ring holds the same devices in every role."""
    counts = {}
    for device in devices:
        key = (device.role, device.kind, round(device.width, 3))
        counts.setdefault(device.ring, {}).setdefault(key, 0)
        counts[device.ring][key] += 1
    if sorted(counts) != list(range(RINGS)):
        raise ValueError(f"rings found: {sorted(counts)}")
    reference = counts[0]
    for ring, found in counts.items():
        if found != reference:
            raise ValueError(f"ring {ring} differs from ring 0: {found} against {reference}")
    roles = {key[0] for key in reference}
    if roles != set(ROLES):
        raise ValueError(f"roles found: {sorted(roles)}")
    return reference


def threshold_sigma(kind, width, length):
    """Threshold mismatch sigma of one device in volts, with the kit's coefficients."""
    area = width * length
    if kind == "nfet":
        factor = (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / area + 0.999)
        return 3.356e-3 / area ** 0.5 * factor
    if kind == "pfet":
        return 5.856e-3 / area ** 0.5
    if kind == "lvt":
        return 5.456e-3 / area ** 0.5
    raise ValueError(f"unknown device kind {kind!r}")


def stage_of(device):
    """Stage index of a ring device: the stage whose input it drives or is driven by, else the
    stage of an output on its terminals."""
    for pattern in (r"in(\d+)$", r"out(\d+)$"):
        for net in (device.gate, device.drain, device.source):
            match = RING_NET.match(net)
            if match:
                found = re.match(pattern, match.group(2))
                if found:
                    return int(found.group(1))
    return None


def instance(device, holder="xpair0"):
    """The ngspice name of a device's threshold shift, in the subcircuit instance holder."""
    model = {"pfet": "sky130_fd_pr__pfet_01v8", "nfet": "sky130_fd_pr__nfet_01v8",
             "lvt": "sky130_fd_pr__nfet_01v8_lvt"}[device.kind]
    return f"@m.{holder}.{device.name}.m{model}[delvto]"


def pair_subcircuit(text, pair, top="aro_array"):
    """The extracted devices and capacitors of one pair, with every net of the other rings
    and pairs on VSS, as they sit idle and static while this pair runs in the macro."""
    rings = (2 * pair, 2 * pair + 1)
    enables = {f"{name}{pair}": name for name in ("CHAIN_EN", "CHAIN_EN_B", "CLOSE_EN", "CLOSE_EN_B")}

    def net(name):
        if name in ("VDD", "VSS") or name in enables:
            return name
        match = RING_NET.match(name) or TAP_NET.match(name)
        if match and int(match.group(1)) in rings:
            return name
        if match or name.startswith(("CHAIN_EN", "CLOSE_EN")):
            return "VSS"
        raise ValueError(f"unknown net {name!r} in {top}")

    body = []
    kept_devices = 0
    for line, words in subcircuit_lines(text, top):
        first = words[0][0].upper()
        if first == "C":
            a, b = net(words[1]), net(words[2])
            if a != b:
                body.append(" ".join([words[0], a, b] + words[3:]))
        elif first == "X":
            model_at = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model_at is None:
                raise ValueError(f"unreadable instance: {line!r}")
            nodes = words[1:model_at]
            owners = {int(m.group(1)) for m in (RING_NET.match(n) or TAP_NET.match(n) for n in nodes) if m}
            if owners and owners <= set(rings):
                body.append(" ".join([words[0]] + [net(n) for n in nodes] + words[model_at:]))
                kept_devices += 1
            elif owners & set(rings):
                raise ValueError(f"a device joins rings {sorted(owners)}")
        elif first not in "*.":
            raise ValueError(f"unexpected line in {top}: {line!r}")
    if kept_devices == 0:
        raise ValueError(f"no devices of pair {pair} in {top}")
    ports = list(enables) + [f"TAP{ring}" for ring in rings] + ["VDD", "VSS"]
    return ([f"* pair {pair} of the extracted array",
             f".subckt aro_pair{pair} " + " ".join(ports)] + body + [f".ends aro_pair{pair}"],
            kept_devices)
