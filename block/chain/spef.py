import re
from dataclasses import dataclass, field

CAPACITANCE = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
RESISTANCE = {"OHM": 1.0, "KOHM": 1e3}
HEADER = ("*DESIGN", "*C_UNIT", "*R_UNIT")
UNITS = {"*C_UNIT": CAPACITANCE, "*R_UNIT": RESISTANCE}


class SpefError(Exception):
    pass


@dataclass
class Net:
    name: str
    total: float
    ports: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    ground: list = field(default_factory=list)
    coupling: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def nodes(self):
        found = set(self.ports) | {pin for pin, _ in self.pins} | {node for node, _ in self.ground}
        for first, second, _ in self.resistors:
            found |= {first, second}
        return found


@dataclass
class Parasitics:
    design: str
    nets: dict
    cells: dict

    def owners(self):
        owner = {}
        for net in self.nets.values():
            for node in net.nodes():
                if owner.setdefault(node, net.name) != net.name:
                    raise SpefError(f"the node {node} lies in the nets {owner[node]} and {net.name}")
        return owner

    def couplings(self):
        """Every coupling cap once, as {(node, node): farads}. The file lists each
        one in both of its nets."""
        owner = self.owners()
        found = {}
        for net in self.nets.values():
            own = {}
            for first, second, value in net.coupling:
                for node in (first, second):
                    if node not in owner:
                        raise SpefError(f"the net {net.name} couples to {node}, which lies in no net")
                if net.name not in (owner[first], owner[second]):
                    raise SpefError(f"the net {net.name} lists a coupling of {first} to {second}, "
                                    f"which are not its nodes")
                pair = tuple(sorted((first, second)))
                own[pair] = own.get(pair, 0.0) + value
            for pair, value in own.items():
                if pair in found and abs(found[pair] - value) > 1e-6 * max(found[pair], value):
                    raise SpefError(f"the coupling of {pair[0]} to {pair[1]} is {found[pair]:g} F "
                                    f"in one net and {value:g} F in the other")
                found[pair] = value
        return found


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise SpefError(f"{where}: {text!r} is not a number")


def unit(fields, table, where):
    if len(fields) != 2 or fields[1].upper() not in table:
        raise SpefError(f"{where}: cannot read the unit {' '.join(fields)!r}")
    return number(fields[0], where) * table[fields[1].upper()]


def parse(text, source="SPEF"):
    """The part of IEEE 1481 SPEF that OpenROAD writes: the header, the name map,
    the ports and *D_NET sections of *CONN, *CAP and *RES."""
    header, units, names, nets, cells = {}, {}, {}, {}, {}
    net, section = None, None

    def name(token):
        parts = [names.get(part, part) for part in token.split(":")]
        return ":".join(part.replace("\\", "") for part in parts)

    for index, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{index}"
        fields = line.split("//")[0].split()
        if not fields:
            continue
        keyword = fields[0]
        if not header and keyword != "*SPEF":
            raise SpefError(f"{source} does not begin with a *SPEF line, so it is no SPEF file")

        # outside a net
        if net is None:
            if keyword == "*D_NET":
                if len(fields) != 3:
                    raise SpefError(f"{where}: cannot read {line.strip()!r}")
                net = Net(name(fields[1]), number(fields[2], where))
                if net.name in nets:
                    raise SpefError(f"{where}: the net {net.name} appears twice")
                section = None
            elif keyword in ("*NAME_MAP", "*PORTS"):
                section = keyword
            elif section == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword) and len(fields) == 2:
                names[keyword] = fields[1]
            elif section == "*PORTS" and not re.fullmatch(r"\*[A-Z_]+", keyword) and len(fields) >= 2:
                pass
            elif re.fullmatch(r"\*[A-Z_]+", keyword):
                if keyword in header:
                    raise SpefError(f"{where}: a second {keyword} line")
                header[keyword] = fields[1:]
                if keyword in UNITS:
                    units[keyword] = unit(fields[1:], UNITS[keyword], where)
                section = None
            else:
                raise SpefError(f"{where}: cannot read {line.strip()!r}")
            continue

        # inside a net
        if keyword in ("*CONN", "*CAP", "*RES"):
            section = keyword
        elif keyword == "*D_NET":
            raise SpefError(f"{where}: a *D_NET inside the net {net.name}")
        elif keyword == "*END":
            nets[net.name] = net
            net, section = None, None
        elif section == "*CONN" and keyword == "*P" and len(fields) >= 3:
            net.ports.append(name(fields[1]))
        elif section == "*CONN" and keyword == "*I" and len(fields) >= 3:
            pin = name(fields[1])
            net.pins.append((pin, fields[2]))
            if "*D" in fields[3:-1]:
                cells[pin.split(":")[0]] = fields[fields.index("*D") + 1]
        elif section == "*CAP" and len(fields) == 3:
            net.ground.append((name(fields[1]), number(fields[2], where)))
        elif section == "*CAP" and len(fields) == 4:
            net.coupling.append((name(fields[1]), name(fields[2]), number(fields[3], where)))
        elif section == "*RES" and len(fields) == 4:
            net.resistors.append((name(fields[1]), name(fields[2]), number(fields[3], where)))
        else:
            raise SpefError(f"{where}: cannot read {line.strip()!r} in the net {net.name}")

    if net is not None:
        raise SpefError(f"{source} ends inside the net {net.name}")
    for keyword in HEADER:
        if keyword not in header:
            raise SpefError(f"{source} has no {keyword} line")
    if not nets:
        raise SpefError(f"{source} holds no *D_NET")

    farads, ohms = units["*C_UNIT"], units["*R_UNIT"]
    for net in nets.values():
        net.total *= farads
        net.ground = [(node, value * farads) for node, value in net.ground]
        net.coupling = [(first, second, value * farads) for first, second, value in net.coupling]
        net.resistors = [(first, second, value * ohms) for first, second, value in net.resistors]
    return Parasitics(" ".join(header["*DESIGN"]).strip('"'), nets, cells)


def read(path):
    try:
        text = open(path).read()
    except (OSError, UnicodeDecodeError) as error:
        raise SpefError(f"cannot read {path}: {error}")
    return parse(text, str(path))
