# ----------------------------------------------------------------------
# spice.py  Reader and converter of flat SPICE and CDL netlists
# ----------------------------------------------------------------------
"""MOSFETs of one flat subcircuit, pin directions from CDL PININFO lines,
and the CDL to ngspice conversion of the kit's subcircuit devices."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    """A netlist that cannot be read as flat MOSFETs."""


TERMINALS = {"d": "drain", "g": "gate", "s": "source", "b": "body"}


# ----------------------------------------------------------------------
# Devices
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


def _logical_lines(text, path, comments=False):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*") and not (comments and line.lower().startswith("*.pininfo")):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _model_kind(model, models):
    return models.get(model.lower())


def _device(number, line, path, models):
    tokens = line.split()
    where = f"{path}:{number}"
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 6 or any("=" in token for token in tokens[:6]):
        raise NetlistError(f"{where}: MOSFET line needs four nets and a model before its parameters: {line!r}")
    name, drain, gate, source, body, model = tokens[:6]
    kind = _model_kind(model, models)
    if kind is None:
        raise NetlistError(f"{where}: unknown MOSFET model {model!r}")
    for token in tokens[6:]:
        if not PARAMETER.match(token):
            raise NetlistError(f"{where}: unparsed parameter {token!r}")
    return Device(name=name.lower(), kind=kind, drain=drain.lower(),
                  gate=gate.lower(), source=source.lower(), body=body.lower(),
                  model=model.lower())


def read_netlist(path, cell=None, models=MODEL_KINDS):
    """Return the MOSFETs of one flat subcircuit (or of the whole file)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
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
                raise NetlistError(f"{path}:{number}: nested .SUBCKT")
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .SUBCKT without a name")
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            current = Circuit(name=tokens[1].lower(), ports=ports)
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ENDS without .SUBCKT")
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
                raise NetlistError(f"{path}:{number}: subcircuit instance in a netlist that must be flat: {line!r}")
        elif letter in "rcldvie":
            continue
        else:
            raise NetlistError(f"{path}:{number}: unparsed line {line!r}")

    if current is not None:
        raise NetlistError(f"{path}: .SUBCKT {current.name} has no .ENDS")

    if cell is not None:
        chosen = [circuit for circuit in circuits if circuit.name == cell.lower()]
        if not chosen:
            raise NetlistError(f"{path}: no subcircuit {cell}")
        circuit = chosen[0]
    elif len(circuits) == 1:
        circuit = circuits[0]
    elif not circuits:
        circuit = top
    else:
        raise NetlistError(f"{path}: several subcircuits and no cell named")

    if not circuit.devices:
        raise NetlistError(f"{path}: no MOSFET in {circuit.name or 'the top level'}")
    return circuit


# ----------------------------------------------------------------------
# Pin directions
# ----------------------------------------------------------------------
def pin_directions(path, cell):
    """Direction letter (I, O or B) of every pin of one CDL subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    inside = False
    directions = {}
    for number, line in _logical_lines(path.read_text(), path, comments=True):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell.lower()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
        elif word == ".ends":
            if inside:
                break
        elif inside and word == "*.pininfo":
            for token in tokens[1:]:
                pin, _, direction = token.rpartition(":")
                if not pin or direction.upper() not in ("I", "O", "B"):
                    raise NetlistError(f"{path}:{number}: unparsed pin {token!r}")
                directions[pin.lower()] = direction.upper()
    if not inside:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    missing = [port for port in ports if port not in directions]
    if missing:
        raise NetlistError(f"{path}: {cell} has no PININFO direction for {', '.join(missing)}")
    return {port: directions[port] for port in ports}


def subcircuit_ports(path, cell):
    """Ports of one subcircuit in order, from its .SUBCKT line alone, so
    that the other subcircuits of a library may hold any device."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    for number, line in _logical_lines(path.read_text(), path):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            return [token.lower() for token in tokens[2:] if "=" not in token]
    raise NetlistError(f"{path}: no subcircuit {cell}")


# ----------------------------------------------------------------------
# CDL to ngspice
# ----------------------------------------------------------------------
def spice_from_cdl(source, target):
    """Copy a CDL netlist with X in front of every MOSFET, since the kit's
    devices are subcircuits in ngspice."""
    lines = []
    for line in Path(source).read_text().splitlines():
        if line[:1] in ("m", "M"):
            line = "X" + line
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
