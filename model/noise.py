"""Where the output noise comes from: each device of the bench placed in one group, and the groups' powers.

ngspice's .noise with a summary prints, for every noisy element, its part of the output noise density as
an amplitude (V/sqrt(Hz)) and the same for each of its generators; the squares add up to the square of
onoise_spectrum. Devices inside the dut are named by their instance path (x2.nsg13_lv_nmos on the
extracted core, xstage.xm1_0.nsg13_lv_nmos on the schematic), so the group comes from the device's own
line in the netlist: its model, its nets and, where the nets alone do not tell, its neighbours.
"""

import math
import re
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
RS = 50.0
AGREEMENT = 0.01
TOP = "bistune"
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")
PORTS = ("rfin", "src", "out", "vdd", "vss", "iref", "t0", "t1", "t2", "t3")
GATE = "g"
TRIM_PINS = ("t0", "t1", "t2", "t3")
# the extraction ties floating nets to ground through resistors of this size or more
FLOATING_TIE_OHM = 1e12


@dataclass(frozen=True)
class Group:
    key: str
    label: str
    role: str  # at the gate: shunt, series or "-"


GROUPS = (
    Group("source", "Source resistor (rsource, 290 K)", "-"),
    Group("lg", "Lg series resistance (rlg)", "-"),
    Group("ls", "Ls series resistance (rls)", "-"),
    Group("m1_channel", "M1 channel (idid, ididedge, igig, flicker)", "-"),
    Group("m1_gate", "M1 gate resistance (rgate)", "series"),
    Group("m1_substrate", "M1 substrate, junctions and leakage (rbulk, rwell, rjuns, rjund, ibs, ibd, igs, igd)", "-"),
    Group("m2", "M2 cascode", "-"),
    Group("rb", "Rb gate feed (xrb)", "shunt"),
    Group("holds", "Bank holds (PMOS)", "shunt"),
    Group("gate_resistors", "Bank switch gate resistors (rhigh)", "shunt"),
    Group("switches", "Bank switches", "series"),
    Group("rq", "Rq de-Q resistor (xrq)", "-"),
    Group("ld", "Ld series resistance (rld)", "-"),
    Group("bias", "Bias (m3a to m3e, m4, R1, R2)", "-"),
    Group("decap", "Supply decap damping (xrdec)", "-"),
    Group("bond", "Bond wires (rbondvdd, rbondvss, rbondvss2)", "-"),
    Group("drivers", "Trim drivers (rt0 to rt3)", "-"),
    Group("other", "Other (MIM series resistance, dummies, riref, floating-net ties)", "-"),
)
GROUP_KEYS = tuple(group.key for group in GROUPS)

# the board's resistors (benches/board.spice) and the bench's source, by instance name
BOARD = {
    "rsource": "source",
    "rlg": "lg",
    "rls": "ls",
    "rld": "ld",
    "rbondvdd": "bond",
    "rbondvss": "bond",
    "rbondvss2": "bond",
    "rt0": "drivers",
    "rt1": "drivers",
    "rt2": "drivers",
    "rt3": "drivers",
    "riref": "other",
}

# the PSP 103 generators of the kit's MOS, as ngspice names them; M1 is split by them
M1_GENERATORS = {
    "idid": "m1_channel",
    "ididedge": "m1_channel",
    "igig": "m1_channel",
    "flicker": "m1_channel",
    "rgate": "m1_gate",
    "rbulk": "m1_substrate",
    "rwell": "m1_substrate",
    "rjuns": "m1_substrate",
    "rjund": "m1_substrate",
    "ibs": "m1_substrate",
    "ibd": "m1_substrate",
    "igs": "m1_substrate",
    "igd": "m1_substrate",
    "rsource": "m1_substrate",
    "rdrain": "m1_substrate",
}
M1_PARTS = ("m1_channel", "m1_gate", "m1_substrate")


class NoiseError(ValueError):
    """A device that fits no group, or noise figures that do not add up."""


@dataclass(frozen=True)
class Device:
    path: str  # instance path inside the dut, lower case, dots between levels
    model: str  # kit model, or the element letter (c, r, l) of a primitive
    nets: tuple
    params: dict = field(default_factory=dict, compare=False)


def logical_lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NoiseError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_netlist(text):
    """{subckt name: (ports, element lines as token lists)}, names and nets in lower case."""
    subckts, current = {}, None
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            ports = tuple(token for token in tokens[2:] if "=" not in token)
            current = subckts.setdefault(tokens[1], (ports, []))
        elif tokens[0] == ".ends":
            current = None
        elif tokens[0].startswith("."):
            continue
        elif current is not None:
            current[1].append(tokens)
    return subckts


def split_params(tokens):
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    return [token for token in tokens if "=" not in token], params


def flatten(subckts, top=TOP):
    """Every leaf device under top, with its nets named as at top (inner nets as path.net)."""
    if top not in subckts:
        raise NoiseError(f"no .subckt {top} in the netlist")
    devices = []

    def walk(name, prefix, binding):
        for tokens in subckts[name][1]:
            instance = tokens[0]
            path = prefix + instance
            words, params = split_params(tokens[1:])

            def net(local):
                return binding.get(local, local if local == "0" else prefix + local)

            if instance.startswith("x"):
                if len(words) < 2:
                    raise NoiseError(f"{path}: an instance with no nets")
                model, nets = words[-1], [net(local) for local in words[:-1]]
                if model in subckts:
                    ports = subckts[model][0]
                    if len(ports) != len(nets):
                        raise NoiseError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
                    walk(model, path + ".", dict(zip(ports, nets)))
                else:
                    devices.append(Device(path, model, tuple(nets), params))
            else:
                devices.append(Device(path, instance[0], tuple(net(local) for local in words[:2]), {"value": words[2] if len(words) > 2 else ""}))

    walk(top, "", {port: port for port in subckts[top][0]})
    return devices


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not match:
        raise NoiseError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


@dataclass(frozen=True)
class Neighbours:
    """Nets that the nets of a device alone do not name: the bank's inner nodes, the bias and decap nodes."""

    bank_bottoms: frozenset
    bank_gates: frozenset
    bias_source: frozenset
    decap_nodes: frozenset


def neighbours(devices):
    caps = [device.nets[:2] for device in devices if device.model == "cap_cmim" and len(device.nets) == 2]
    mos = [device for device in devices if device.model == "sg13_lv_nmos" and len(device.nets) == 4]
    bottoms = {b if a == GATE else a for a, b in caps if GATE in (a, b) and {a, b} - {GATE} and not ({a, b} & set(PORTS))}
    fed = set()
    for device in devices:
        if device.model == "rhigh" and len(device.nets) == 3:
            ends = set(device.nets[:2])
            if len(ends & set(TRIM_PINS)) == 1:
                fed |= ends - set(TRIM_PINS)
    # a gate node is fed from a trim pin and drives a switch of a unit's bottom plate
    gates = {device.nets[1] for device in mos if device.nets[1] in fed and {device.nets[0], device.nets[2]} & bottoms}
    bias_source = set()
    for device in mos:
        if device.nets[1] == "vcas" and "vcas" in (device.nets[0], device.nets[2]):
            bias_source |= {device.nets[0], device.nets[2]} - {"vcas"}
    decap = {b if a == "vdd" else a for a, b in caps if "vdd" in (a, b) and not ({a, b} - {"vdd"}) & set(PORTS)}
    return Neighbours(frozenset(bottoms), frozenset(gates), frozenset(bias_source), frozenset(decap))


def classify_mos(device, near):
    drain, gate, source, body = device.nets
    diffusions = {drain, source}
    if {drain, gate, source} <= {"vss"}:
        return "other"
    if device.model == "sg13_lv_nmos":
        if gate == GATE and "src" in diffusions and not diffusions & {GATE, "out"}:
            return "m1"
        if gate in ("vcas", "vcasg") and "out" in diffusions:
            return "m2"
        if gate in near.bank_gates and "src" in diffusions and diffusions - {"src"} <= near.bank_bottoms and body == "vss":
            return "switches"
        if gate in ("iref", "vcas") and not diffusions & {GATE, "src", "out", "vcasg", "rfin"}:
            return "bias"
    if device.model == "sg13_lv_pmos":
        if gate in near.bank_gates and "vdd" in diffusions and diffusions - {"vdd"} <= near.bank_bottoms and body == "vdd":
            return "holds"
    return None


def classify_resistor(device, near):
    ends = frozenset(device.nets[:2])
    if device.model == "rhigh":
        if len(ends & set(TRIM_PINS)) == 1 and ends - set(TRIM_PINS) <= near.bank_gates:
            return "gate_resistors"
        return None
    fixed = {
        frozenset({"iref", GATE}): "rb",
        frozenset({"out", "vdd"}): "rq",
        frozenset({"vcas", "vcasg"}): "bias",
        frozenset({"vdd", "vcas"}): "bias",
    }
    if ends in fixed:
        return fixed[ends]
    if "vss" in ends and len(ends) == 2:
        (other,) = ends - {"vss"}
        if other in near.bias_source:
            return "bias"
        if other in near.decap_nodes:
            return "decap"
    return None


def classify_device(device, near):
    """The group of one device of the dut; None where it fits none."""
    if device.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if len(device.nets) != 4:
            return None
        return classify_mos(device, near)
    if device.model in ("rppd", "rhigh"):
        return classify_resistor(device, near) if len(device.nets) == 3 else None
    if device.model in ("cap_cmim", "c"):
        return "other"
    if device.model == "r":
        value = device.params.get("value", "")
        if "0" in device.nets and value and spice_number(value) >= FLOATING_TIE_OHM:
            return "other"
    return None


def classify(devices):
    """{instance path: group} for every device of the dut; an unplaced device raises NoiseError naming it."""
    near = neighbours(devices)
    groups = {}
    for device in devices:
        if device.model not in KIT_MODELS and device.model not in ("c", "r"):
            raise NoiseError(f"{device.path}: model {device.model} is none of {', '.join(KIT_MODELS)}")
        group = classify_device(device, near)
        if group is None:
            raise NoiseError(f"{device.path}: {device.model} on nets {' '.join(device.nets)} fits no group")
        groups[device.path] = group
    return groups


def gate_side(devices, groups):
    """{group: yes, no or partly}: whether its devices have a terminal on G or on a trim unit's inner node."""
    near = neighbours(devices)
    inner = {GATE} | near.bank_bottoms | near.bank_gates
    found = {}
    for device in devices:
        group = groups[device.path]
        for key in M1_PARTS if group == "m1" else (group,):
            found.setdefault(key, set()).add(bool(set(device.nets) & inner))
    answer = {key: "no" for key in GROUP_KEYS}
    for key, flags in found.items():
        answer[key] = "partly" if len(flags) == 2 else ("yes" if True in flags else "no")
    return answer


def parse_vectors(text):
    """{vector name without onoise_: [values]} from ngspice's print of the noise1 plot, and inoise_spectrum.

    The PSP model prints two generators under one name (flicker); both are kept."""
    vectors, inoise = {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(onoise_|inoise_)(\S.*?)\s*=\s*([-+0-9.eE]+)\s*", line)
        if not match:
            continue
        kind, name, value = match.groups()
        if kind == "inoise_":
            if name == "spectrum":
                inoise = float(value)
            continue
        vectors.setdefault(name, []).append(float(value))
    if "spectrum" not in vectors or inoise is None:
        raise NoiseError("no onoise_spectrum or inoise_spectrum among the noise vectors")
    if len(vectors["spectrum"]) != 1:
        raise NoiseError("onoise_spectrum printed more than once: print the noise plot once")
    return vectors, inoise


def totals_and_generators(vectors):
    """{device: (amplitude, {generator: [amplitudes]})}: a vector whose name extends another's by _name is a generator."""
    names = set(vectors) - {"spectrum"}
    owners = {}
    for name in names:
        prefixes = [name[:index] for index, letter in enumerate(name) if letter == "_" and name[:index] in names]
        if prefixes:
            owners[name] = max(prefixes, key=len)
    devices = {}
    for name in sorted(names - set(owners)):
        if len(vectors[name]) != 1:
            raise NoiseError(f"device {name} printed more than once")
        devices[name] = (vectors[name][0], {})
    for name, owner in owners.items():
        if owner not in devices:
            raise NoiseError(f"{name}: a generator of {owner}, which is itself a generator")
        devices[owner][1][name[len(owner) + 1 :]] = vectors[name]
    return devices


def dut_path(noise_name, paths):
    """The instance path of a dut device from its noise name (n.xdut.x2.nsg13_lv_nmos -> x2)."""
    parts = noise_name.split(".")
    if len(parts) < 3 or parts[1] != "xdut":
        return None
    inner = parts[2:]
    for length in range(len(inner), 0, -1):
        candidate = ".".join(inner[:length])
        if candidate in paths:
            return candidate
    return None


@dataclass(frozen=True)
class Breakdown:
    powers: dict  # group: output noise power density, V^2/Hz, source as simulated
    devices: dict  # dut instance path or bench device name: its power, V^2/Hz
    total: float  # ngspice's onoise_spectrum squared
    gain: float  # |vout / vsource|, onoise over inoise
    source_kelvin: float  # the temperature at which ngspice gave rsource its noise


def breakdown(vectors, inoise, groups, rs=RS, agreement=AGREEMENT):
    """Each group's output noise power; raises unless the groups add up to ngspice's total within agreement."""
    total = vectors["spectrum"][0] ** 2
    if not (math.isfinite(total) and total > 0 and inoise > 0):
        raise NoiseError(f"total output noise {total!r} V^2/Hz or input noise {inoise!r} is not positive")
    powers = {key: 0.0 for key in GROUP_KEYS}
    devices = {}
    for name, (amplitude, generators) in totals_and_generators(vectors).items():
        power = amplitude**2
        if generators:
            parts = sum(value**2 for values in generators.values() for value in values)
            if abs(parts - power) > agreement * max(power, 1e-300) and power > 0:
                raise NoiseError(f"{name}: its generators give {parts:.4e} V^2/Hz, its total {power:.4e}")
        if "." not in name:
            group = BOARD.get(name)
            if group is None:
                raise NoiseError(f"{name}: a bench device in no group")
            powers[group] += power
            devices[name] = devices.get(name, 0.0) + power
            continue
        path = dut_path(name, groups)
        if path is None:
            raise NoiseError(f"{name}: no such device in the dut's netlist")
        devices[path] = devices.get(path, 0.0) + power
        group = groups[path]
        if group != "m1":
            powers[group] += power
            continue
        unknown = sorted(set(generators) - set(M1_GENERATORS))
        if unknown or not generators:
            raise NoiseError(f"{name}: M1 generators {unknown or 'missing'} have no group")
        for generator, values in generators.items():
            powers[M1_GENERATORS[generator]] += sum(value**2 for value in values)
    summed = sum(powers.values())
    if abs(summed - total) > agreement * total:
        raise NoiseError(f"the groups add up to {summed:.4e} V^2/Hz, ngspice's total is {total:.4e} ({100 * (summed / total - 1):+.2f} %)")
    if not powers["source"] > 0:
        raise NoiseError("the source resistor makes no noise: F is undefined")
    gain = vectors["spectrum"][0] / inoise
    kelvin = powers["source"] / (4 * BOLTZMANN * rs * gain**2)
    return Breakdown(powers, devices, total, gain, kelvin)


@dataclass(frozen=True)
class Row:
    key: str
    share_pct: float
    part: float  # share times F: the group's part of F - 1 (1 for the source)


def at_t0(result, rs=RS):
    """The groups' powers with the source's set to 4 k T0 Rs gain^2, from the same run's gain.

    ngspice 45 gives a resistor with temp=16.85 its noise at 16.85 + 300.15 K, whatever the circuit's
    temperature (source_kelvin shows what it used), so the source's own figure cannot be taken as it is."""
    powers = dict(result.powers)
    powers["source"] = 4 * BOLTZMANN * T0_KELVIN * rs * result.gain**2
    return powers


def table(result, rs=RS):
    """Rows of shares and parts of F - 1 with the source at 290 K, and F = total / source."""
    powers = at_t0(result, rs)
    total = sum(powers.values())
    factor = total / powers["source"]
    rows = [Row(key, 100 * powers[key] / total, powers[key] / powers["source"]) for key in GROUP_KEYS]
    return rows, factor


def device_share_pct(result, name, rs=RS):
    """One device's share of the output noise power with the source at 290 K (%)."""
    return 100 * result.devices[name] / sum(at_t0(result, rs).values())


def shunt_at_gate_us(result, rb_ohm):
    """Each shunt group's conductance at G if its noise were that of a shunt at G at Rb's temperature (uS)."""
    if not (rb_ohm > 0 and result.powers["rb"] > 0):
        raise NoiseError("Rb's resistance and noise must be positive")
    scale = 1e6 / rb_ohm / result.powers["rb"]
    return {group.key: result.powers[group.key] * scale for group in GROUPS if group.role == "shunt"}


def largest_gate_shunt(rows, roles=None):
    """The shunt group other than Rb with the largest share."""
    roles = roles or {group.key: group.role for group in GROUPS}
    candidates = [row for row in rows if roles[row.key] == "shunt" and row.key != "rb"]
    return max(candidates, key=lambda row: row.share_pct).key
