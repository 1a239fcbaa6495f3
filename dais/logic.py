# ----------------------------------------------------------------------
# logic.py  Logic functions and signal pins of the row cells
# ----------------------------------------------------------------------
"""Each row cell's output functions, and the grouping of its pins into
rail pairs, lone rails and full-swing pins."""

import re
from dataclasses import dataclass

SUPPLIES = ("vss", "vdd", "vddh")


class LogicError(Exception):
    """A function or a pin that the library's conventions do not allow."""


# ----------------------------------------------------------------------
# Cell functions
# ----------------------------------------------------------------------
# One logic function per output signal, in the signal names; every rail
# and the full-swing output of a signal carry the same value.
FUNCTIONS = {
    "dais_inv_1":   {"y": "!a"},
    "dais_nand2_1": {"y": "!(a&b)"},
    "dais_nor2_1":  {"y": "!(a|b)"},
    "dais_lci_1":   {"y": "a"},
}


def evaluate(expression, values):
    """Value of a function with !, & and | over named signals."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = set(re.findall(r"[a-z_][a-z0-9_]*", text)) - {"not", "and", "or"}
    unknown = names - set(values)
    if unknown:
        raise LogicError(f"function {expression!r} names unknown signals {sorted(unknown)}")
    return bool(eval(text, {"__builtins__": {}}, dict(values)))


# ----------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Signal:
    """One logic input or output: a rail pair, a lone low rail or one
    full-swing pin."""
    name:  str
    low:   str = None
    high:  str = None
    full:  str = None

    @property
    def pins(self):
        return [pin for pin in (self.low, self.high, self.full) if pin]


def signals(ports, directions, wanted):
    """Group the pins of one direction. A pin named with the suffix L has
    a low rail, and with a partner of suffix H the two form a pair."""
    chosen = [port for port in ports if directions[port] == wanted and port not in SUPPLIES]
    grouped = []
    for port in chosen:
        stem = port[:-1]
        if port.endswith("l") and stem + "h" in chosen:
            grouped.append(Signal(stem, low=port, high=stem + "h"))
        elif port.endswith("h") and stem + "l" in chosen:
            continue
        elif port.endswith("l") and stem:
            grouped.append(Signal(stem, low=port))
        elif port.endswith("h") and stem:
            # A high rail is only ever made beside its low rail
            raise LogicError(f"pin {port} is a high rail without the low rail {stem}l")
        elif len(port) == 1 and port in "lh":
            raise LogicError(f"pin {port} is a rail suffix with no signal name")
        else:
            grouped.append(Signal(port, full=port))
    return grouped
