# ----------------------------------------------------------------------
# stress.py  Device terminal stress from ngspice raw data
# ----------------------------------------------------------------------
"""Terminal-pair stress of every MOSFET of a flat cell netlist.

The netlist gives each device's drain, gate, source and body nets. The
waveforms are the node voltages that ngspice wrote at its accepted time
points, so a peak is never an interpolated value.
"""

import re
import struct
from dataclasses import dataclass, field
from pathlib import Path

import numpy


class StressError(Exception):
    """A netlist, waveform or limit that the analysis cannot use."""


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
MARGIN          = 0.30      # pair peak above the run's VDD
SETTLED_MARGIN  = 0.12      # pair above the run's VDD after a dwell
DRAIN_CAP       = 1.50      # model file maximum drain-source voltage
GATE_CAP        = 1.65      # gate rating of the process specification
FORWARD_LIMIT   = 0.30      # junction forward bias

PAIRS = ("gs", "gd", "gb", "ds")
TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}


@dataclass(frozen=True)
class Limits:
    vdd:      float
    gate:     float
    drain:    float
    settled:  float
    forward:  float

    @classmethod
    def for_vdd(cls, vdd):
        if not vdd > 0:
            raise StressError(f"supply {vdd!r} is not a positive voltage")
        return cls(vdd=vdd,
                   gate=min(vdd + MARGIN, GATE_CAP),
                   drain=min(vdd + MARGIN, DRAIN_CAP),
                   settled=vdd + SETTLED_MARGIN,
                   forward=FORWARD_LIMIT)

    def pair(self, pair):
        return self.drain if pair == "ds" else self.gate


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------
MODEL_KINDS = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_nmos": "nmos",
    "sg13_hv_pmos": "pmos",
}

PARAMETER = re.compile(r"^[A-Za-z_][\w.]*=\S+$")


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str

    def net(self, terminal):
        return getattr(self, TERMINALS[terminal])


@dataclass
class Circuit:
    name:    str
    ports:   list
    devices: list = field(default_factory=list)

    def nets(self):
        seen = []
        for device in self.devices:
            for terminal in "dgsb":
                net = device.net(terminal)
                if net not in seen:
                    seen.append(net)
        return seen


def _logical_lines(text, path):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _model_kind(model, models):
    return models.get(model.lower())


def _device(number, line, path, models):
    tokens = line.split()
    where = f"{path}:{number}"
    if len(tokens) < 6:
        raise StressError(f"{where}: MOSFET line has fewer than four nets and a model: {line!r}")
    name, drain, gate, source, body, model = tokens[:6]
    kind = _model_kind(model, models)
    if kind is None:
        raise StressError(f"{where}: unknown MOSFET model {model!r}")
    for token in tokens[6:]:
        if not PARAMETER.match(token):
            raise StressError(f"{where}: unparsed parameter {token!r}")
    nets = [drain, gate, source, body]
    for net in nets:
        if "=" in net:
            raise StressError(f"{where}: parameter in place of a net: {line!r}")
    return Device(name=name.lower(), kind=kind, drain=drain.lower(),
                  gate=gate.lower(), source=source.lower(), body=body.lower(),
                  model=model.lower())


def read_netlist(path, cell=None, models=MODEL_KINDS):
    """Return the MOSFETs of one flat subcircuit (or of the whole file)."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"netlist {path} does not exist")
    lines = _logical_lines(path.read_text(), path)
    models = {key.lower(): value for key, value in models.items()}

    circuits = []
    current = None
    top = Circuit(name="", ports=[])
    for number, line in lines:
        word = line.split()[0].lower()

        if word == ".subckt":
            tokens = line.split()
            if current is not None:
                raise StressError(f"{path}:{number}: nested .SUBCKT")
            if len(tokens) < 2:
                raise StressError(f"{path}:{number}: .SUBCKT without a name")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Circuit(name=tokens[1].lower(), ports=ports)
            continue
        if word == ".ends":
            if current is None:
                raise StressError(f"{path}:{number}: .ENDS without .SUBCKT")
            circuits.append(current)
            current = None
            continue
        if word.startswith("."):
            continue

        target = current if current is not None else top
        letter = word[0]
        if letter == "m":
            target.devices.append(_device(number, line, path, models))
        elif letter == "x":
            tokens = line.split()
            positional = [token for token in tokens if "=" not in token]
            if len(positional) == 6 and _model_kind(positional[5], models):
                target.devices.append(_device(number, line, path, models))
            else:
                raise StressError(f"{path}:{number}: subcircuit instance in a netlist that must be flat: {line!r}")
        elif letter in "rcldvie":
            continue
        else:
            raise StressError(f"{path}:{number}: unparsed line {line!r}")

    if current is not None:
        raise StressError(f"{path}: .SUBCKT {current.name} has no .ENDS")

    if cell is not None:
        chosen = [circuit for circuit in circuits if circuit.name == cell.lower()]
        if not chosen:
            raise StressError(f"{path}: no subcircuit {cell}")
        circuit = chosen[0]
    elif len(circuits) == 1:
        circuit = circuits[0]
    elif not circuits:
        circuit = top
    else:
        raise StressError(f"{path}: several subcircuits and no cell named")

    if not circuit.devices:
        raise StressError(f"{path}: no MOSFET in {circuit.name or 'the top level'}")
    return circuit


# ----------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------
GROUND = {"0", "gnd!"}


def probe_names(circuit, instance=None, connections=None):
    """Map every device net to its ngspice vector, or to None for ground."""
    connections = [net.lower() for net in (connections or [])]
    if instance is not None and len(connections) != len(circuit.ports):
        raise StressError(f"{len(connections)} connections for the {len(circuit.ports)} ports of {circuit.name}")
    ports = dict(zip(circuit.ports, connections))

    probes = {}
    for net in circuit.nets():
        if instance is None:
            top = net
        elif net in ports:
            top = ports[net]
        else:
            top = f"{instance.lower()}.{net}"
        probes[net] = None if top in GROUND else f"v({top})"
    return probes


def save_lines(probes, width=6):
    vectors = sorted({vector for vector in probes.values() if vector})
    return [".save " + " ".join(vectors[index:index + width])
            for index in range(0, len(vectors), width)]


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------
@dataclass
class Waveforms:
    time:    numpy.ndarray
    vectors: dict

    def voltage(self, vector):
        if vector is None:
            return numpy.zeros_like(self.time)
        try:
            return self.vectors[vector.lower()]
        except KeyError:
            raise StressError(f"vector {vector} is not in the simulation data") from None


def read_raw(path):
    """Read a real-valued ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"raw file {path} does not exist")
    blob = path.read_bytes()

    header = {}
    names = []
    position = 0
    body_kind = None
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: header ends without data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            body_kind = line[:-1].lower()
            break
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise StressError(f"{path}: unparsed variable line")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    if body_kind is None:
        raise StressError(f"{path}: no data section")
    if "complex" in header.get("flags", "").lower():
        raise StressError(f"{path}: complex data is not a transient")
    count = len(names)
    points = int(header.get("no. points", "0"))
    if count < 2 or points < 1:
        raise StressError(f"{path}: empty data ({count} variables, {points} points)")

    if body_kind == "binary":
        size = 8 * count * points
        if len(blob) - position < size:
            raise StressError(f"{path}: {points} points announced, data is short")
        table = numpy.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        tokens = blob[position:].decode("latin-1").split()
        table = numpy.empty((points, count))
        cursor = 0
        try:
            for row in range(points):
                if int(tokens[cursor]) != row:
                    raise StressError(f"{path}: point {row} out of order")
                cursor += 1
                for column in range(count):
                    table[row, column] = float(tokens[cursor].split(",")[0])
                    cursor += 1
        except (IndexError, ValueError):
            raise StressError(f"{path}: ASCII data ends or breaks before point {points}") from None

    if not numpy.all(numpy.isfinite(table)):
        raise StressError(f"{path}: data holds a value that is not finite")
    time = table[:, 0].copy()
    if names[0] != "time":
        raise StressError(f"{path}: first variable is {names[0]}, not time")
    if numpy.any(numpy.diff(time) <= 0):
        raise StressError(f"{path}: time does not increase")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Waveforms(time=time, vectors=vectors)


# ----------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------
@dataclass
class Finding:
    check:    str
    headroom: float
    peak:     float
    limit:    float
    device:   str
    pair:     str
    time:     float


@dataclass
class Report:
    limits:    Limits
    transient: dict
    settled:   object
    forward:   Finding

    def worst_transient(self):
        return min(self.transient.values(), key=lambda finding: finding.headroom)

    def passed(self):
        checks = [self.worst_transient(), self.forward]
        if self.settled is not None:
            checks.append(self.settled)
        return all(finding.headroom >= 0 for finding in checks)

    def figures(self, prefix=""):
        lines = {}
        for pair in PAIRS:
            finding = self.transient[pair]
            lines[f"{prefix}{pair}_peak_V"] = f"{finding.peak:.3f}"
            lines[f"{prefix}{pair}_headroom_mV"] = f"{finding.headroom * 1e3:.0f}"
        worst = self.worst_transient()
        lines[f"{prefix}transient_headroom_mV"] = f"{worst.headroom * 1e3:.0f} ({worst.device} {worst.pair} at {worst.time * 1e9:.3f} ns)"
        if self.settled is None:
            lines[f"{prefix}settled_headroom_mV"] = "not run (no settled time given)"
        else:
            lines[f"{prefix}settled_headroom_mV"] = f"{self.settled.headroom * 1e3:.0f} ({self.settled.device} {self.settled.pair} at {self.settled.time * 1e9:.3f} ns)"
        lines[f"{prefix}forward_bias_mV"] = f"{self.forward.peak * 1e3:.0f} ({self.forward.device} {self.forward.pair} at {self.forward.time * 1e9:.3f} ns)"
        return lines


def _pair_wave(device, pair, voltages):
    first, second = pair
    return numpy.abs(voltages[device.net(first)] - voltages[device.net(second)])


def _forward_waves(device, voltages):
    body = voltages[device.body]
    for terminal in "sd":
        other = voltages[device.net(terminal)]
        wave = body - other if device.kind == "nmos" else other - body
        yield "b" + terminal, wave


def analyse(circuit, probes, waves, vdd, settled_times=()):
    """Worst headroom per pair kind, settled headroom and forward bias."""
    limits = Limits.for_vdd(vdd)
    time = waves.time
    if time.size == 0:
        raise StressError("simulation data holds no time point")
    missing = [net for net in circuit.nets() if net not in probes]
    if missing:
        raise StressError(f"no probe for nets {', '.join(missing)}")
    voltages = {net: waves.voltage(probes[net]) for net in circuit.nets()}
    pair_waves = [{pair: _pair_wave(device, pair, voltages) for pair in PAIRS}
                  for device in circuit.devices]

    transient = {}
    for pair in PAIRS:
        limit = limits.pair(pair)
        worst = None
        for device, waves_of_device in zip(circuit.devices, pair_waves):
            wave = waves_of_device[pair]
            index = int(numpy.argmax(wave))
            peak = float(wave[index])
            if worst is None or limit - peak < worst.headroom:
                worst = Finding("transient", limit - peak, peak, limit,
                                device.name, pair, float(time[index]))
        transient[pair] = worst

    settled = None
    for moment in settled_times:
        if moment < time[0] or moment > time[-1]:
            raise StressError(f"settled time {moment} lies outside the data ({time[0]} to {time[-1]})")
        index = int(numpy.searchsorted(time, moment, side="right")) - 1
        for device, waves_of_device in zip(circuit.devices, pair_waves):
            for pair in PAIRS:
                value = float(waves_of_device[pair][index])
                if settled is None or limits.settled - value < settled.headroom:
                    settled = Finding("settled", limits.settled - value, value,
                                      limits.settled, device.name, pair,
                                      float(time[index]))

    forward = None
    for device in circuit.devices:
        for pair, wave in _forward_waves(device, voltages):
            index = int(numpy.argmax(wave))
            peak = float(wave[index])
            if forward is None or limits.forward - peak < forward.headroom:
                forward = Finding("forward", limits.forward - peak, peak,
                                  limits.forward, device.name, pair,
                                  float(time[index]))

    return Report(limits=limits, transient=transient, settled=settled, forward=forward)
