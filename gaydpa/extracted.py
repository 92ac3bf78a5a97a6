import re

from . import MeasurementError

PORTS = ("carrier", "bit", "drain", "vg2", "vdd", "vss")


def _body(text, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\b[^\n]*\n(.*?)^\s*\.ends\b", text, re.I | re.M | re.S)
    if not found:
        raise MeasurementError(f"no subcircuit {name} in the netlist")
    return [line.split() for line in found[1].splitlines() if line.strip() and not line.lstrip().startswith("*")]


def _terminals(tokens):
    """The nets of a device line: up to its model name for an X line, the two nets of a C line."""
    if tokens[0][0] in "Cc":
        if len(tokens) < 4:
            raise MeasurementError(f"short capacitor line: {' '.join(tokens)}")
        return tokens[1:3], tokens[3:]
    if tokens[0][0] in "Xx":
        for index, token in enumerate(tokens[1:], 1):
            if token.startswith("sky130_"):
                return tokens[1:index], tokens[index:]
        raise MeasurementError(f"no kit model on line: {' '.join(tokens)}")
    raise MeasurementError(f"unexpected line in the extracted array: {' '.join(tokens)}")


def one_site(text, site, name="unit_site"):
    """One site of the flat extracted array as a subcircuit with the unit cell's ports: its devices and every
    capacitance that touches its own nets, other sites' nets and bit lines taken to vss."""
    prefix = f"xsite{site}_"
    bit = f"therm{site}"
    lines, devices = [], 0
    for tokens in _body(text, "unit_array"):
        nets, rest = _terminals(tokens)
        own = any(net.startswith(prefix) for net in nets)
        if tokens[0][0] in "Xx":
            if not own and bit not in nets:
                continue
            renamed = []
            for net in nets:
                if net.startswith(prefix):
                    renamed.append(net[len(prefix):])
                elif net == bit:
                    renamed.append("bit")
                elif net in PORTS:
                    renamed.append(net)
                else:
                    raise MeasurementError(f"site {site} device {tokens[0]} reaches net {net} outside the site")
            devices += 1
        else:
            if not own:
                continue
            renamed = [net[len(prefix):] if net.startswith(prefix) else "bit" if net == bit else net if net in PORTS else "vss" for net in nets]
        lines.append(" ".join([tokens[0], *renamed, *rest]))
    if devices == 0:
        raise MeasurementError(f"site {site} has no devices in the extracted array")
    return "\n".join([f".subckt {name} {' '.join(PORTS)}", *lines, f".ends {name}"]) + "\n"


def wiring(text, net):
    """Capacitance from a net to every net that belongs to no site: the wiring that the sites' own copies leave out."""
    total = 0.0
    for tokens in _body(text, "unit_array"):
        if tokens[0][0] not in "Cc":
            continue
        nets, rest = _terminals(tokens)
        if net in nets:
            other = nets[1] if nets[0] == net else nets[0]
            if not other.startswith("xsite"):
                try:
                    total += float(rest[0])
                except ValueError:
                    raise MeasurementError(f"unreadable capacitance on line: {' '.join(tokens)}") from None
    return total
