"""Reduction of a flat extracted subcircuit for the channel's long transient.

Magic writes every finger and every resistor unit as a device of its own. In the channel run the
ring sets the time step, and every PSP or r3_cmc instance is evaluated at every step, so the drawn
bridge (98 MOS fingers, 93 rsil units) costs about 2.6 times the schematic bridge a run. This
module rewrites one subcircuit with the same nets at its ports:

- a device whose terminals all sit on one net (a dummy) carries no current and is dropped;
- a floating net (only capacitors, and the 1e15 ohm resistor to ground that keeps it defined) is
  eliminated exactly: its capacitors C_k1 .. C_kn become C_ki C_kj / sum C_k between each pair of
  its neighbours, as Gaussian elimination of the capacitance matrix gives;
- parallel MOS fingers of one model and size become one instance with m and the fingers' mean
  junctions on each net;
- parallel cap_cmim units of one size become one instance with m;
- a chain of series resistor units of one model, w and l, whose inner nodes touch nothing but
  capacitors, becomes one unit. Each unit has two contact ends, so the merged unit is longer by
  two ends' worth of body for every inner node (measured by the caller at the corner for each
  width; the kit gives ends and body one temperature coefficient). The inner nodes' capacitors,
  and the body capacitance that the model puts at every unit's ends, move to the chain's ends
  with the coupling between the ends that they imply, exact to first order in the chain's
  omega R C; the second order is left, about 0.01 degrees of the bridge's phase at 2 MHz.

The caller checks the result against the full netlist in a small-signal run at the bridge's own
frequency.
"""
import collections
import re
from typing import NamedTuple

from gwatsense.spiceio import MOS_MODELS, subcircuit

_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def value(text):
    match = _NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * _SCALE[(match.group(2) or "").lower()]


class Device:
    def __init__(self, line):
        fields = line.split()
        self.name = fields[0]
        self.kind = self.name[0].upper()
        self.params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        positional = [field for field in fields[1:] if "=" not in field]
        if self.kind == "X":
            self.nodes, self.model = positional[:-1], positional[-1].lower()
        elif self.kind == "C":
            if len(positional) != 3:
                raise ValueError(f"unparsed capacitor line: {line}")
            self.nodes, self.model = positional[:2], None
            self.capacitance = value(positional[2])
        else:
            self.nodes, self.model = positional, None
        self.line = line


def _lines(body):
    lines = []
    for line in body:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any device")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def _format(number):
    return f"{number:.6g}"


JUNCTIONS = ("ad", "as", "pd", "ps")


def _merge_mos(devices):
    # parallel fingers of one size become one instance with m, which the kit's MOS subcircuit
    # passes to PSP as its multiplier, each with the fingers' mean junction on each net: the
    # junctions are linear in area and perimeter, so the sums are kept and the merge is exact.
    # (One device with ng and the summed junctions is not: PSP then counts its gate-edge
    # junctions otherwise, and the drawn driver moved the bridge's phase by 0.004 degrees.)
    groups = collections.OrderedDict()
    for device in devices:
        if "m" in device.params and value(device.params["m"]) != 1:
            raise ValueError(f"{device.name} has m={device.params['m']}, which the merge does not take")
        drain, gate, source, bulk = device.nodes
        if drain == source:
            raise ValueError(f"{device.name} has its drain on its source")
        rest = tuple(sorted((name, text) for name, text in device.params.items() if name not in JUNCTIONS + ("m",)))
        groups.setdefault((device.model, gate, bulk, frozenset((drain, source)), rest), []).append(device)
    lines = []
    for number, ((model, gate, bulk, _, rest), fingers) in enumerate(groups.items()):
        drain, source = fingers[0].nodes[0], fingers[0].nodes[2]
        junction = collections.defaultdict(float)
        for finger in fingers:
            for net, area, perimeter in ((finger.nodes[0], "ad", "pd"), (finger.nodes[2], "as", "ps")):
                junction[(net, "a")] += value(finger.params[area]) / len(fingers)
                junction[(net, "p")] += value(finger.params[perimeter]) / len(fingers)
        parameters = " ".join(f"{name}={text}" for name, text in rest)
        lines.append(f"XMR{number} {drain} {gate} {source} {bulk} {model} {parameters} "
                     f"ad={_format(junction[(drain, 'a')])} as={_format(junction[(source, 'a')])} "
                     f"pd={_format(junction[(drain, 'p')])} ps={_format(junction[(source, 'p')])} m={len(fingers)}")
    return lines


def _merge_caps(devices):
    groups = collections.OrderedDict()
    for device in devices:
        key = (tuple(device.nodes), device.params.get("w"), device.params.get("l"))
        groups.setdefault(key, []).append(device)
    lines = []
    for number, ((nodes, width, length), units) in enumerate(groups.items()):
        count = sum(int(value(unit.params.get("m", "1"))) for unit in units)
        lines.append(f"XCR{number} {' '.join(nodes)} cap_cmim w={width} l={length} m={count}")
    return lines


def _chains(resistors, inner):
    # walk each chain of series units from an end that is not an inner node
    touching = collections.defaultdict(list)
    for resistor in resistors:
        for node in resistor.nodes[:2]:
            touching[node].append(resistor)
    used, chains = set(), []
    for resistor in resistors:
        if id(resistor) in used:
            continue
        ends = [node for node in resistor.nodes[:2] if node not in inner]
        if not ends:
            continue  # reached from the chain's end later
        start = ends[0]
        units, nodes, here, unit = [], [start], start, resistor
        while True:
            used.add(id(unit))
            units.append(unit)
            a, b = unit.nodes[:2]
            here = b if a == here else a
            nodes.append(here)
            if here not in inner:
                break
            unit = next(other for other in touching[here] if id(other) not in used)
        chains.append((units, nodes))
    if len(used) != len(resistors):
        raise ValueError("a loop of resistor units with no end outside it")
    return chains


FLOATING_OHMS = 1e12


class _Capacitor:
    kind = "C"

    def __init__(self, a, b, capacitance):
        self.nodes, self.capacitance, self.model, self.params = [a, b], capacitance, None, {}


def _eliminate_floating(devices, ports):
    touched = collections.Counter()
    leaks = collections.defaultdict(list)
    for device in devices:
        if device.kind == "C":
            continue
        if device.kind == "R" and len(device.nodes) == 3 and "0" in device.nodes[:2] \
                and value(device.nodes[2]) >= FLOATING_OHMS:
            leaks[device.nodes[0] if device.nodes[1] == "0" else device.nodes[1]].append(device)
            continue
        touched.update(device.nodes)
    graph = collections.defaultdict(lambda: collections.defaultdict(float))
    for device in devices:
        if device.kind == "C":
            a, b = device.nodes
            if a != b:
                graph[a][b] += device.capacitance
                graph[b][a] += device.capacitance
    floating = [node for node in graph if node not in ports and touched[node] == 0 and node != "0"]
    for node in floating:
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del graph[other][node]
        items = sorted(neighbours.items())
        for index, (a, ca) in enumerate(items):
            for b, cb in items[index + 1:]:
                graph[a][b] += ca * cb / total
                graph[b][a] += ca * cb / total
    gone = set(floating)
    dropped = {id(leak) for node in gone for leak in leaks[node]}
    kept = [device for device in devices if device.kind != "C" and id(device) not in dropped]
    kept += [_Capacitor(a, b, c) for a in sorted(graph) for b, c in sorted(graph[a].items()) if a < b and c > 0]
    return kept, len(gone)


def parse(netlist_text, cell):
    ports, body = subcircuit(netlist_text, cell)
    return ports, [Device(line) for line in _lines(body)]


def _inner_nodes(ports, devices, resistors):
    # inner nodes of resistor chains: on two unit ends and otherwise only on capacitors (and on
    # the units' body terminal)
    chosen = {id(resistor) for resistor in resistors}
    ends = collections.Counter(node for resistor in resistors for node in resistor.nodes[:2])
    elsewhere = collections.Counter()
    for device in devices:
        if device.kind == "C":
            continue
        if id(device) in chosen:
            elsewhere[device.nodes[2]] += 1
        else:
            elsewhere.update(device.nodes)
    port_set = set(ports)
    return {node for node, count in ends.items() if count == 2 and elsewhere[node] == 0 and node not in port_set}


def _resistors(devices, model):
    found = [device for device in devices if device.kind == "X" and device.model == model]
    for resistor in found:
        if len(resistor.nodes) != 3:
            raise ValueError(f"{resistor.name}: a {model} with {len(resistor.nodes)} terminals")
    return found


def resistor_widths(netlist_text, cell, model="rsil"):
    _, devices = parse(netlist_text, cell)
    return sorted({resistor.params["w"] for resistor in _resistors(devices, model)})


def chain_between(netlist_text, cell, a, b, model="rsil"):
    """The units of the one chain of MODEL resistors from net A to net B, in order from A, and the
    nets along it (A first, B last)."""
    ports, devices = parse(netlist_text, cell)
    resistors = _resistors(devices, model)
    found = [(units, nodes) for units, nodes in _chains(resistors, _inner_nodes(ports, devices, resistors))
             if {nodes[0], nodes[-1]} == {a, b}]
    if len(found) != 1:
        raise ValueError(f"{len(found)} chains of {model} between {a} and {b} in {cell}, expected one")
    units, nodes = found[0]
    if nodes[0] != a:
        units, nodes = units[::-1], nodes[::-1]
    return units, nodes


class Unit(NamedTuple):
    """A resistor unit's model at the corner, for one width: the length of body that its two ends
    are worth, and its capacitance to the body terminal, cap_fixed + cap_per_length * l."""
    head_length: float
    cap_fixed: float
    cap_per_length: float


def _merge_chain(units, nodes, models, resistor_model, name, weights, corrections):
    first = units[0]
    count = len(units)
    a, b, body = nodes[0], nodes[-1], first.nodes[2]
    unit_length = value(first.params["l"])
    length = unit_length
    if count > 1:
        if first.params["w"] not in models:
            raise ValueError(f"no unit model for a {resistor_model} {first.params['w']} wide")
        model = models[first.params["w"]]
        length = count * unit_length + (count - 1) * model.head_length
        # the kit's model puts half of a unit's body capacitance at each of its ends. Moved as the
        # inner nodes' capacitors are, the chain's give each merged end count * C_u / 2 and couple
        # the ends by -C_u (count^2 - 1) / (6 count); the merged unit gives C_m / 2 and nothing
        cap_unit = model.cap_fixed + model.cap_per_length * unit_length
        cap_merged = model.cap_fixed + model.cap_per_length * length
        extra = (count * cap_unit - cap_merged) / 2
        corrections += [(a, body, extra), (b, body, extra), (a, b, -cap_unit * (count * count - 1) / (6 * count))]
    for place, node in enumerate(nodes[1:-1], start=1):
        weights[node] = ((a, 1 - place / count), (b, place / count))
    return (f"{name} {a} {b} {body} {resistor_model} w={first.params['w']} "
            f"l={_format(length)} b={first.params.get('b', '0')}")


SMALLEST = 1e-21


def reduce_subcircuit(netlist_text, cell, models, resistor_model="rsil"):
    """The subcircuit CELL of NETLIST_TEXT rewritten as the module's header says, with MODELS
    giving the Unit for each width as written ("0.5u"); returns the new subcircuit text and a
    count of what was merged."""
    ports, devices = parse(netlist_text, cell)
    counts = collections.Counter()
    kept = []
    for device in devices:
        if device.kind in "XC" and len(set(device.nodes)) == 1:
            counts["dummies dropped"] += 1
            continue
        kept.append(device)
    kept, floating = _eliminate_floating(kept, set(ports))
    counts["floating nets eliminated"] = floating

    mos = [device for device in kept if device.kind == "X" and device.model in MOS_MODELS]
    caps = [device for device in kept if device.kind == "X" and device.model == "cap_cmim"]
    resistors = _resistors(kept, resistor_model)
    capacitors = [device for device in kept if device.kind == "C"]
    grouped = {id(device) for device in mos + caps + resistors + capacitors}
    others = [device for device in kept if id(device) not in grouped]
    for device in mos:
        if len(device.nodes) != 4:
            raise ValueError(f"{device.name}: a MOS with {len(device.nodes)} terminals")

    lines, weights, corrections = [], {}, []
    for number, (units, nodes) in enumerate(_chains(resistors, _inner_nodes(ports, kept, resistors))):
        first = units[0]
        for unit in units:
            if (unit.params.get("w"), unit.params.get("l"), unit.nodes[2], unit.params.get("b", "0")) != \
                    (first.params.get("w"), first.params.get("l"), first.nodes[2], first.params.get("b", "0")):
                raise ValueError(f"{unit.name} differs from {first.name} in its chain")
            if value(unit.params.get("m", "1")) != 1:
                raise ValueError(f"{unit.name} has m other than 1")
        if nodes[0] == nodes[-1]:
            raise ValueError(f"a chain from {nodes[0]} returns to it")
        if len(units) > 1:
            counts["resistor units merged"] += len(units)
            counts["resistor chains"] += 1
        lines.append(_merge_chain(units, nodes, models, resistor_model, f"XRR{len(lines)}", weights, corrections))

    # capacitors at inner nodes move to the chain ends. At low frequency an inner node sits at
    # (1 - f) v_a + f v_b and its capacitor's current splits between the ends in the same ratio,
    # so a capacitor C from u to v adds -C d_i d_j between every pair of nets i, j, with d the
    # weights of u less those of v: the congruence of the capacitance matrix with the chain's DC
    # interpolation, which keeps it positive semi-definite. For a capacitor to a fixed net the two
    # ends of its chain are coupled by -C f (1 - f), so a lumped capacitor may be negative; it
    # always stands beside the merged unit, whose own body capacitance at its ends is far larger.
    lumped = collections.defaultdict(float)
    for capacitor in capacitors:
        difference = collections.defaultdict(float)
        for node, sign in zip(capacitor.nodes, (1.0, -1.0)):
            for end, weight in weights.get(node, ((node, 1.0),)):
                difference[end] += sign * weight
        nets = sorted(difference)
        for index, a in enumerate(nets):
            for b in nets[index + 1:]:
                lumped[(a, b)] -= capacitor.capacitance * difference[a] * difference[b]
    for a, b, capacitance in corrections:
        lumped[tuple(sorted((a, b)))] += capacitance
    # products of the floating nets' elimination far under a zeptofarad are left out
    lumped = {pair: c for pair, c in lumped.items() if abs(c) >= SMALLEST}
    lines += [f"CR{number} {a} {b} {c:.6g}" for number, ((a, b), c) in enumerate(sorted(lumped.items()))]
    merged = _merge_mos(mos)
    lines += merged + _merge_caps(caps) + [device.line for device in others]
    counts["MOS fingers"] = len(mos)
    counts["MOS devices"] = len(merged)
    text = "\n".join([f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}"]) + "\n"
    return text, counts


def replace_subcircuit(netlist_text, cell, new_text):
    pattern = re.compile(rf"^\.subckt {cell} .*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    if len(pattern.findall(netlist_text)) != 1:
        raise ValueError(f"not exactly one {cell} subcircuit in the netlist")
    return pattern.sub(lambda _: new_text, netlist_text)
