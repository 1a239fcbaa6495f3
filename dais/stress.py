# ----------------------------------------------------------------------
# stress.py  Device terminal stress from ngspice raw data
# ----------------------------------------------------------------------
"""Terminal-pair stress of every MOSFET of a flat cell netlist.

The netlist gives each device's drain, gate, source and body nets. The
waveforms are the node voltages that ngspice wrote at its accepted time
points, so a peak is never an interpolated value.
"""

from dataclasses import dataclass

import numpy

from dais.raw import RawError
from dais.spice import NetlistError


class StressError(Exception):
    """A probe, time or limit that the analysis cannot use."""


# Every input failure of the analysis, whichever reader found it
FAILURES = (StressError, RawError, NetlistError)


# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------
MARGIN          = 0.30      # pair peak above the run's VDD
SETTLED_MARGIN  = 0.12      # pair above the run's VDD after a dwell
DRAIN_CAP       = 1.50      # model file maximum drain-source voltage
GATE_CAP        = 1.65      # gate rating of the process specification
FORWARD_LIMIT   = 0.30      # junction forward bias

PAIRS = ("gs", "gd", "gb", "ds")
TIME_TOLERANCE  = 1e-9      # relative, of a settled time past the last point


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
# Analysis
# ----------------------------------------------------------------------
def check_steps(name, time, step):
    """Fail a run whose accepted points lie further apart than the step."""
    widest = float(numpy.max(numpy.diff(time)))
    if widest > step * (1 + 1e-6):
        raise StressError(f"{name}: time points {widest * 1e12:.3f} ps apart, above the {step * 1e12:.3f} ps step")
    return widest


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
        # ngspice may end a run a rounding error short of its stop time
        if time[-1] < moment <= time[-1] * (1 + TIME_TOLERANCE):
            moment = float(time[-1])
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
