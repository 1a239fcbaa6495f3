# ----------------------------------------------------------------------
# raw.py  Reader of ngspice raw waveform files
# ----------------------------------------------------------------------
"""Real-valued transient data of an ngspice raw file, binary or ASCII."""

from dataclasses import dataclass
from pathlib import Path

import numpy


class RawError(Exception):
    """A raw file that cannot be read as a transient."""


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
            raise RawError(f"vector {vector} is not in the simulation data") from None


def _count(header, key, path):
    text = header.get(key, "0")
    try:
        return int(text)
    except ValueError:
        raise RawError(f"{path}: header field {key!r} is {text!r}, not a count") from None


def read_raw(path):
    """Read a real-valued ngspice raw file, binary or ASCII."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file {path} does not exist")
    blob = path.read_bytes()

    header = {}
    names = []
    position = 0
    body_kind = None
    while position < len(blob):
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without data")
        line = blob[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            body_kind = line[:-1].lower()
            break
        if line.startswith("Variables:"):
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: unparsed variable line")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    if body_kind is None:
        raise RawError(f"{path}: no data section")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not a transient")
    count = len(names)
    points = _count(header, "no. points", path)
    if count < 2 or points < 1:
        raise RawError(f"{path}: empty data ({count} variables, {points} points)")

    if body_kind == "binary":
        size = 8 * count * points
        if len(blob) - position < size:
            raise RawError(f"{path}: {points} points announced, data is short")
        table = numpy.frombuffer(blob, dtype="<f8", count=count * points, offset=position)
        table = table.reshape(points, count)
    else:
        tokens = blob[position:].decode("latin-1").split()
        table = numpy.empty((points, count))
        cursor = 0
        try:
            for row in range(points):
                if int(tokens[cursor]) != row:
                    raise RawError(f"{path}: point {row} out of order")
                cursor += 1
                for column in range(count):
                    table[row, column] = float(tokens[cursor].split(",")[0])
                    cursor += 1
        except (IndexError, ValueError):
            raise RawError(f"{path}: ASCII data ends or breaks before point {points}") from None

    if not numpy.all(numpy.isfinite(table)):
        raise RawError(f"{path}: data holds a value that is not finite")
    time = table[:, 0].copy()
    if names[0] != "time":
        raise RawError(f"{path}: first variable is {names[0]}, not time")
    if numpy.any(numpy.diff(time) <= 0):
        raise RawError(f"{path}: time does not increase")
    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Waveforms(time=time, vectors=vectors)
