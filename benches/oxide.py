import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

MOS_CELLS = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "sg13_lv_rfnmos", "sg13_lv_rfpmos", "sg13_hv_rfnmos", "sg13_hv_rfpmos",
}

# Kit subcircuits that hold no MOS gate of their own. Any other cell that the
# netlist does not define is an error, so no device can hide in it.
KIT_LEAVES = {
    "rhigh", "rppd", "rsil", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic",
    "isolbox", "ntap1", "ptap1", "dantenna", "dpantenna", "ddnwpsub", "dpwdnw",
    "schottky_nbl1", "sg13_hv_svaricap", "bondpad",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv",
    "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "pnpmpa",
}

GROUND = {"0", "gnd"}
TERMINALS = ("source", "drain", "bulk")


class OxideError(Exception):
    pass


# NETLIST

def strip_comment(text):
    """Drop ';' comments and '$' or '//' comments that follow white space."""
    quote = None
    for i, char in enumerate(text):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == ";":
            return text[:i]
        elif char in "$/" and (i == 0 or text[i - 1] in " \t"):
            rest = text[i:]
            if rest[:2] == "//" or (char == "$" and (len(rest) == 1 or rest[1] in " \t")):
                return text[:i]
    return text


def tokenize(text, where):
    """Split a card into words, keeping {..}, '..' and ".." whole and name=value joined."""
    words, word, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            word += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            word += char
        elif char == "{":
            depth += 1
            word += char
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise OxideError(f"{where}: unbalanced '}}'")
            word += char
        elif char in " \t\r" and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if quote or depth:
        raise OxideError(f"{where}: unbalanced quote or brace")
    if word:
        words.append(word)

    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def cards(path, title, seen):
    """Yield (where, text) for each logical card of a file and its includes."""
    path = Path(path)
    if not path.is_file():
        raise OxideError(f"netlist file {path} is missing")
    if path.resolve() in seen:
        raise OxideError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise OxideError(f"{path}: not a text file ({error})") from None

    # join continuations
    joined = []
    for number, line in enumerate(lines, 1):
        if title and number == 1:
            continue
        text = strip_comment(line).rstrip()
        stripped = text.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise OxideError(f"{path}:{number}: continuation with no card before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([f"{path}:{number}", stripped])

    control = False
    library = False
    for where, text in joined:
        keyword = text.split()[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if library:
            library = keyword != ".endl"
            continue
        if keyword == ".control":
            control = True
        elif keyword == ".end":
            return
        elif keyword == ".lib":
            # a model call names a file and a section; a lone name opens a section
            library = len(text.split()) == 2
        elif keyword in (".include", ".inc"):
            words = text.split(None, 1)
            if len(words) < 2:
                raise OxideError(f"{where}: include with no file")
            name = words[1].strip().strip("'\"")
            # post scripts start in the project root, which decks call $ROOT
            name = os.path.expandvars(name.replace("$ROOT", os.environ.get("ROOT", os.getcwd())))
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            yield from cards(target, False, seen)
        else:
            yield where, text
    if control:
        raise OxideError(f"{path}: .control with no .endc")


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []    # (where, name, nodes, cell)


def parse_netlist(path):
    top = Cell(None, [])
    cells = {}
    globals_ = set()
    defined = []
    current = top
    for where, text in cards(path, True, frozenset()):
        words = tokenize(text, where)
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current is not top:
                raise OxideError(f"{where}: nested subcircuit definitions are not supported")
            if len(words) < 2 or "=" in words[1]:
                raise OxideError(f"{where}: subcircuit with no name")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            name = words[1].lower()
            if name in cells:
                defined.append((where, cells[name]))
            current = cells[name] = Cell(name, ports)
        elif keyword == ".ends":
            if current is top:
                raise OxideError(f"{where}: .ends with no .subckt")
            current = top
        elif keyword == ".global":
            globals_.update(word.lower() for word in words[1:])
        elif keyword.startswith("."):
            continue
        elif keyword[0] in "xm":
            nodes = []
            for word in words[1:]:
                if "=" in word or word.lower() == "params:":
                    break
                if not re.fullmatch(r"[^{}'\"()=]+", word):
                    raise OxideError(f"{where}: cannot read node or cell name '{word}'")
                nodes.append(word.lower())
            if keyword[0] == "x":
                if len(nodes) < 2:
                    raise OxideError(f"{where}: instance with no cell name")
                cell = nodes.pop()
            else:
                if len(nodes) < 5:
                    raise OxideError(f"{where}: MOS card needs four nodes and a model")
                cell = None
                nodes = nodes[:4]
            current.instances.append((where, keyword, nodes, cell))
        elif not keyword[0].isalpha():
            raise OxideError(f"{where}: cannot read card '{text[:40]}'")
    if current is not top:
        raise OxideError(f"{path}: subcircuit {current.name} has no .ends")

    # a repeated definition must hold the same devices
    for where, first in defined:
        last = cells[first.name]
        if first.ports != last.ports or [entry[1:] for entry in first.instances] != \
                [entry[1:] for entry in last.instances]:
            raise OxideError(f"{where}: subcircuit {first.name} is defined twice, differently")
    return top, cells, globals_


def leaves(top, cells, globals_):
    """Yield (where, path, nodes, cell) for every MOS device and kit cell, with
    nodes as ngspice names them; cell is None for an M card."""

    def walk(cell, prefix, portmap, stack):
        for where, name, nodes, child in cell.instances:
            mapped = []
            for node in nodes:
                if node in GROUND:
                    mapped.append("0")
                elif node in portmap:
                    mapped.append(portmap[node])
                elif node in globals_:
                    mapped.append(node)
                else:
                    mapped.append(prefix + node)
            path = prefix + name
            if child in MOS_CELLS or child is None or child in KIT_LEAVES:
                yield where, path, mapped, child
            elif child in cells:
                sub = cells[child]
                if len(mapped) != len(sub.ports):
                    raise OxideError(f"{where}: {path} gives {len(mapped)} nodes to {child}, "
                                     f"which has {len(sub.ports)} ports")
                if child in stack:
                    raise OxideError(f"{where}: {child} instantiates itself")
                yield from walk(sub, path + ".", dict(zip(sub.ports, mapped)), stack | {child})
            else:
                raise OxideError(f"{where}: {path} uses cell {child}, which is not defined")

    yield from walk(top, "", {}, frozenset())


def flatten(top, cells, globals_):
    """Return (device, [drain, gate, source, bulk]) of every MOS device."""
    devices = []
    for where, path, nodes, cell in leaves(top, cells, globals_):
        if cell in MOS_CELLS or cell is None:
            if len(nodes) != 4:
                raise OxideError(f"{where}: MOS {path} has {len(nodes)} nodes, not d g s b")
            devices.append((path, nodes))
    return devices


# RAW FILE

def read_raw(path):
    """Return (names, time, data) of the one transient plot; data is (points, variables)."""
    path = Path(path)
    if not path.is_file():
        raise OxideError(f"raw file {path} is missing")
    size = path.stat().st_size
    plots = []
    with open(path, "rb") as raw:
        while raw.tell() < size:
            header = {}
            names = []
            while True:
                line = raw.readline()
                if not line:
                    raise OxideError(f"{path}: header ends before the data")
                text = line.decode("latin-1").rstrip("\r\n")
                key, _, value = text.partition(":")
                key = key.strip().lower()
                if key in ("binary", "values"):
                    break
                if key == "variables":
                    count = header.get("no. variables", "")
                    if not count.isdigit():
                        raise OxideError(f"{path}: variable list comes before its count")
                    for _ in range(int(count)):
                        fields = raw.readline().decode("latin-1").split()
                        if len(fields) < 3:
                            raise OxideError(f"{path}: cannot read variable list")
                        names.append(fields[1].lower())
                else:
                    header[key] = value.strip()
            count = header.get("no. variables", "")
            points = header.get("no. points", "")
            if not (count.isdigit() and points.isdigit()):
                raise OxideError(f"{path}: header has no variable or point count")
            count, points = int(count), int(points)
            if len(names) != count or count < 2:
                raise OxideError(f"{path}: variable list does not match its count")
            flags = header.get("flags", "real").lower()
            complex_ = "complex" in flags
            offset = raw.tell()

            if key == "binary":
                width = 16 if complex_ else 8
                end = offset + points * count * width
                if end > size:
                    raise OxideError(f"{path}: data is cut short ({size - offset} bytes of {end - offset})")
                if not complex_:
                    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(points, count))
                raw.seek(end)
            else:
                text = raw.read().decode("latin-1")
                head, found, _ = text.partition("Title:")
                if found:
                    raw.seek(offset + len(head.encode("latin-1")))
                if not complex_:
                    try:
                        values = np.array(head.split(), dtype=float)
                    except ValueError:
                        raise OxideError(f"{path}: cannot read ASCII values") from None
                    if values.size != points * (count + 1):
                        raise OxideError(f"{path}: {values.size} ASCII values, not {points * (count + 1)}")
                    data = values.reshape(points, count + 1)[:, 1:]
            if not complex_ and names[0] == "time":
                plots.append((names, data))

    if len(plots) != 1:
        raise OxideError(f"{path}: {len(plots)} transient plots, not one")
    names, data = plots[0]
    names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in names]
    time = np.asarray(data[:, 0])
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise OxideError(f"{path}: time does not rise")
    return names, time, data


# OXIDE VOLTAGE

def window(nodes, names, time, data, start, stop):
    """Return the window's time stamps and a trace of each node, with values
    interpolated at both ends."""
    if not start < stop:
        raise OxideError(f"window {start:g} s to {stop:g} s is empty")
    # ngspice may end a hair short of its stop time
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise OxideError(f"window {start:g} s to {stop:g} s is outside the data, "
                         f"{time[0]:g} s to {time[-1]:g} s")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    first = np.searchsorted(time, start, "left")
    last = np.searchsorted(time, stop, "right")
    if last <= first:
        raise OxideError(f"no simulated point between {start:g} s and {stop:g} s")

    column = {name: index for index, name in enumerate(names)}
    nodes = sorted(node for node in set(nodes) if node != "0")
    for node in nodes:
        if node not in column:
            raise OxideError(f"node {node} is not in the raw file")

    # window rows plus one on each side, for the edge values
    low = max(first - 1, 0)
    high = min(last + 1, time.size)
    rows = np.asarray(data[low:high, [column[node] for node in nodes]], dtype=float)
    stamps = time[low:high]
    if not np.all(np.isfinite(rows)):
        bad = nodes[int(np.nonzero(~np.isfinite(rows).all(axis=0))[0][0])]
        raise OxideError(f"node {bad} is not a finite number in the window")

    def edge(at):
        index = min(max(np.searchsorted(stamps, at, "right") - 1, 0), stamps.size - 2)
        span = stamps[index + 1] - stamps[index]
        weight = (at - stamps[index]) / span if span > 0 else 0.0
        weight = min(max(weight, 0.0), 1.0)
        return rows[index] * (1 - weight) + rows[index + 1] * weight

    inner = rows[first - low:last - low]
    values = np.vstack([edge(start), inner, edge(stop)])
    stamps = np.concatenate([[start], time[first:last], [stop]])
    trace = {node: values[:, index] for index, node in enumerate(nodes)}
    trace["0"] = np.zeros(stamps.size)
    return stamps, trace


def worst_oxide(devices, names, time, data, start, stop):
    known = set(names)
    for device, terminals in devices:
        for node in terminals:
            if node != "0" and node not in known:
                raise OxideError(f"node {node} of {device} is not in the raw file")
    nodes = [node for _, terminals in devices for node in terminals]
    stamps, trace = window(nodes, names, time, data, start, stop)

    worst = (-1.0, None, None, None)
    for device, (drain, gate, source, bulk) in devices:
        for terminal, node in zip(TERMINALS, (source, drain, bulk)):
            stress = np.abs(trace[gate] - trace[node])
            index = int(np.argmax(stress))
            if stress[index] > worst[0]:
                worst = (float(stress[index]), device, terminal, float(stamps[index]))
    return worst


# WELL JUNCTIONS

def well_pairs(names):
    """Return (switch, p-well, deep n-well) for every pair of nodes named
    SWITCH.well and SWITCH.isolation. In a flat extracted netlist the
    schematic's x1/well is x1_well, so SWITCH_well and SWITCH_isolation
    pair too."""
    known = set(names)
    pairs = []
    for name in names:
        for separator in (".", "_"):
            if name.endswith(separator + "well"):
                switch = name[:-len(separator + "well")]
                if switch + separator + "isolation" in known:
                    pairs.append((switch, name, switch + separator + "isolation"))
    return sorted(pairs)


def worst_forward_bias(pairs, names, time, data, start, stop):
    """Largest forward bias of a p-well or of the substrate against its deep
    n-well, with the switch, the junction and the time."""
    nodes = [node for _, well, isolation in pairs for node in (well, isolation)]
    stamps, trace = window(nodes, names, time, data, start, stop)

    worst = (-np.inf, None, None, None)
    for switch, well, isolation in pairs:
        for junction, node in (("p-well", well), ("substrate", "0")):
            bias = trace[node] - trace[isolation]
            index = int(np.argmax(bias))
            if bias[index] > worst[0]:
                worst = (float(bias[index]), switch, junction, float(stamps[index]))
    return worst


def main():
    parser = argparse.ArgumentParser(
        description="Largest gate-oxide voltage of every MOS device in $SIGNOFF_DIR/oxide.raw.")
    parser.add_argument("--start", type=float, required=True, help="window start in seconds")
    parser.add_argument("--stop", type=float, required=True, help="window stop in seconds")
    parser.add_argument("--junctions", action="store_true",
                        help="also the largest forward bias of any well junction")
    arguments = parser.parse_args()

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise OxideError("SIGNOFF_DIR is not set")
        folder = Path(folder)
        top, cells, globals_ = parse_netlist(folder / "run.sp")
        devices = flatten(top, cells, globals_)
        if not devices:
            raise OxideError(f"no MOS device in {folder / 'run.sp'}")
        names, time, data = read_raw(folder / "oxide.raw")
        value, device, terminal, at = worst_oxide(devices, names, time, data,
                                                  arguments.start, arguments.stop)
        if arguments.junctions:
            pairs = well_pairs(names)
            if not pairs:
                raise OxideError("no pair of well and isolation nodes in the raw file")
            bias = worst_forward_bias(pairs, names, time, data, arguments.start, arguments.stop)
    except OxideError as error:
        sys.exit(f"oxide: {error}")

    print(f"oxide_v = {value:.6f}")
    print(f"oxide worst: {device} gate-{terminal} at {at * 1e6:.3f} us, "
          f"of {len(devices)} MOS devices")
    if arguments.junctions:
        value, switch, junction, at = bias
        print(f"well_forward_v = {value:.6f}")
        print(f"well worst: {switch} {junction} at {at * 1e6:.3f} us, of {len(pairs)} deep n-wells")


if __name__ == "__main__":
    main()
