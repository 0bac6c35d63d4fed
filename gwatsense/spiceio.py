import math
import re

import numpy as np

_VALUE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")
_FAILED = (
    re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([^\s=]+)\s.*\bfailed!?\s*$", re.IGNORECASE),
    re.compile(r"^\s*error:\s*measure\s+([^\s=]+)\s", re.IGNORECASE),
    re.compile(r"\bvector\s+([^\s=]+)\s+is not available", re.IGNORECASE),
)
_FAILURE = "failed"


def read_wrdata(path):
    try:
        with open(path) as file:
            lines = [(number, line.split()) for number, line in enumerate(file, start=1)]
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"cannot read {path}: {exc}") from None

    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path} is empty")
    (_, header), rows = lines[0], lines[1:]
    if _is_number(header[0]):
        raise ValueError(f"{path} starts with numbers, not vector names (set wr_vecnames)")
    if not rows:
        raise ValueError(f"{path} has a header but no data")

    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, the header names {len(header)}")
        for column, field in enumerate(fields):
            value = _parse(field)
            if value is None:
                raise ValueError(f"{path}:{number}: {field!r} is not a finite number")
            data[row, column] = value

    # a complex vector is written as two columns under one name, real part first
    vectors = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in vectors:
            raise ValueError(f"{path}: vector {name} appears twice (set wr_singlescale)")
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column].copy()
            column += 1
    return vectors


def read_measures(text, names, may_fail=()):
    if not isinstance(text, str):
        raise ValueError(f"measure text must be a string, got {type(text).__name__}")
    names = [names] if isinstance(names, str) else list(names)
    may_fail = {may_fail} if isinstance(may_fail, str) else set(may_fail)
    if not names:
        raise ValueError("no measure names given")
    unknown = may_fail - set(names)
    if unknown:
        raise ValueError(f"may_fail names measures that were not asked for: {sorted(unknown)}")

    reports = {}
    for line in text.splitlines():
        for pattern in _FAILED:
            match = pattern.search(line)
            if match:
                reports.setdefault(match.group(1).lower(), []).append(_FAILURE)
                break
        else:
            match = _VALUE.match(line)
            if match:
                token = match.group(2)
                value = _FAILURE if token.lower() == _FAILURE else _parse(token)
                reports.setdefault(match.group(1).lower(), []).append(value if value is not None else token)

    results = {}
    for name in names:
        found = reports.get(name.lower(), [])

        # a failed meas keeps its old value, so one failure anywhere in the text counts
        if not found or _FAILURE in found:
            if name in may_fail:
                results[name] = None
                continue
            raise ValueError(f"measure {name} {'failed' if found else 'is missing'}")

        garbled = [value for value in found if isinstance(value, str)]
        if garbled:
            raise ValueError(f"measure {name} has a value that is not a finite number: {garbled[0]!r}")
        if any(not math.isclose(value, found[0], rel_tol=1e-5, abs_tol=1e-30) for value in found):
            raise ValueError(f"measure {name} is reported with different values: {found}")
        results[name] = found[-1]
    return results


def _parse(field):
    try:
        value = float(field)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def subcircuit(netlist_text, name):
    # ports and body lines of one subcircuit in a netlist
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not match:
        raise ValueError(f"no {name} subcircuit in the netlist")
    return match.group(1).split(), match.group(2).splitlines()


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def logical_lines(body):
    lines = []
    for line in body:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def open_loop(netlist_text, cell, net):
    # the cell again, as CELL_open with one more port NET_open, where every MOS gate on NET now
    # sits; found by net name, so it works on the schematic and on a flat extracted netlist whose
    # devices are renumbered
    ports, body = subcircuit(netlist_text, cell)
    opened = f"{net}_open"
    if net.lower() in (port.lower() for port in ports) or opened in ports:
        raise ValueError(f"{net} is a port of {cell}, so the loop cannot be opened inside it")
    lines, count = [], 0
    for line in logical_lines(body):
        fields = line.split()
        if fields and fields[0][0] in "xXmM":
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1].lower() if nodes else ""
            if model in MOS_MODELS and len(nodes) == 5 and nodes[1].lower() == net.lower():
                fields[2] = opened
                line = " ".join(fields)
                count += 1
        lines.append(line)
    if count == 0:
        raise ValueError(f"no MOS gate on {net} in {cell}")
    return "\n".join([f".subckt {cell}_open {' '.join(ports)} {opened}", *lines, ".ends"]) + "\n"


def sense_outputs(text, netlist_text, senses):
    # each instance of a cell in senses with its port out moved onto NAME_sense and a zero-volt
    # source vsense_NAME from there to the net it drove, NAME being the cell's entry in senses;
    # the port is found by name in the cell's own definition, so a reordered cell is sensed alike
    lines, found = [], set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX" and fields[-1] in senses:
            cell, name = fields[-1], senses[fields[-1]]
            ports, _ = subcircuit(netlist_text, cell)
            index = 1 + [port.lower() for port in ports].index("out")
            net, fields[index] = fields[index], f"{name}_sense"
            lines += [" ".join(fields), f"vsense_{name} {name}_sense {net} 0"]
            found.add(cell)
        else:
            lines.append(line)
    missing = set(senses) - found
    if missing:
        raise ValueError(f"no instance of {', '.join(sorted(missing))} to sense")
    return "\n".join(lines) + "\n"
