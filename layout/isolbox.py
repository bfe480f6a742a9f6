import argparse
import re
import sys
from pathlib import Path

# Names that Magic makes up for a node with no label
MADE_UP = re.compile(r"#|^-$")

NBULAY = (32, 0)
NWELL = (31, 0)
RECOGNITION = (99, 31)     # Recog.diode, which the kit's isolbox cell draws over its ring
TEXT = (63, 0)


class IsolboxError(Exception):
    pass


# SCHEMATIC

def subcircuits(path):
    """{name: (ports, [(instance, nodes, cell)])} of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise IsolboxError(f"{path} is missing")
    cards = []
    for line in path.read_text().splitlines():
        text = line.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise IsolboxError(f"{path}: continuation with no card before it")
            cards[-1] += " " + text[1:]
        else:
            cards.append(text)

    parts, current = {}, None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            parts[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif keyword[0] == "x" and current:
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            parts[current][1].append((keyword, nodes[:-1], nodes[-1]))
    return parts


def schematic_junctions(path, top):
    """(top's ports, [(instance, p-well, deep n-well, substrate)]) of every
    isolbox under top, with flat names: x1/x2 becomes x1_x2."""
    parts = subcircuits(path)
    if top not in parts:
        raise IsolboxError(f"{path} has no subcircuit {top}")
    found = []

    def walk(cell, prefix, nets):
        ports, instances = parts[cell]
        for instance, nodes, child in instances:
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if child == "isolbox":
                if len(mapped) != 3:
                    raise IsolboxError(f"{prefix}{instance} gives isolbox {len(mapped)} nodes, not 3")
                found.append((prefix + instance, *mapped))
            elif child in parts:
                if len(mapped) != len(parts[child][0]):
                    raise IsolboxError(f"{prefix}{instance} gives {child} {len(mapped)} nodes")
                walk(child, prefix + instance + "_", dict(zip(parts[child][0], mapped)))

    walk(top, "", {port: port for port in parts[top][0]})
    return parts[top][0], found


# MAGIC'S OUTPUT

def read_wells(path):
    """[(x1, y1, x2, y2, p-well, deep n-well)] as the extraction script wrote them."""
    path = Path(path)
    if not path.is_file():
        raise IsolboxError(f"{path} is missing")
    wells = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            x1, y1, x2, y2 = map(float, words[:4])
        except ValueError:
            raise IsolboxError(f"{path}:{number}: cannot read '{line}'") from None
        if len(words) != 6 or not (x1 < x2 and y1 < y2):
            raise IsolboxError(f"{path}:{number}: cannot read '{line}'")
        wells.append((x1, y1, x2, y2, words[4].lower(), words[5].lower()))
    return wells


def read_substrate(path):
    path = Path(path)
    if not path.is_file():
        raise IsolboxError(f"{path} is missing")
    names = re.findall(r'^substrate "([^"]+)"', path.read_text(), re.M)
    if len(names) != 1:
        raise IsolboxError(f"{path} names {len(names)} substrates, not one")
    return names[0].lower()


def read_netlist(path):
    """(subcircuit name, its ports, its body as written) of Magic's netlist."""
    path = Path(path)
    if not path.is_file():
        raise IsolboxError(f"{path} is missing")
    lines = path.read_text().splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise IsolboxError(f"{path} does not hold exactly one subcircuit")
    header = lines[starts[0]]
    body = lines[starts[0] + 1:ends[0]]
    while body and body[0].startswith("+"):
        header += " " + body.pop(0)[1:]
    words = header.split()
    return words[1].lower(), [word.lower() for word in words[2:]], body


# NETLIST

def junction_lines(wells, junctions, substrate):
    """One isolbox line for each drawn deep n-well, named as in the schematic."""
    if len(wells) != len(junctions):
        raise IsolboxError(f"the layout has {len(wells)} deep n-wells and the schematic {len(junctions)} isolboxes")
    by_nets = {}
    for instance, well, isolation, bulk in junctions:
        if bulk != substrate:
            raise IsolboxError(f"{instance} joins {bulk}, but the substrate is {substrate}")
        by_nets[(well, isolation)] = instance
    lines, placed = [], set()
    for x1, y1, x2, y2, well, isolation in wells:
        where = f"the deep n-well at ({x1:g}, {y1:g})"
        for kind, name in (("p-well", well), ("deep n-well", isolation)):
            if MADE_UP.search(name):
                raise IsolboxError(f"{where}: its {kind} has no name ('{name}'); label it in the top cell")
        instance = by_nets.get((well, isolation))
        if instance is None:
            raise IsolboxError(f"{where} joins {well} and {isolation}, which no isolbox of the schematic joins")
        if instance in placed:
            raise IsolboxError(f"{where}: {instance} is drawn twice")
        placed.add(instance)
        lines.append(f"{instance} {well} {isolation} {substrate} isolbox w={x2 - x1:.4g}u l={y2 - y1:.4g}u")
    return lines


def netlist(arguments):
    ports, junctions = schematic_junctions(arguments.schematic, arguments.cell)
    name, drawn_ports, body = read_netlist(arguments.spice)
    wells = read_wells(arguments.wells)
    substrate = read_substrate(arguments.ext)
    if missing := [port for port in ports if port not in drawn_ports]:
        raise IsolboxError(f"Magic's netlist lacks the ports {' '.join(missing)}")
    text = "\n".join(body).lower()
    for _, well, isolation, _ in junctions:
        for net in (well, isolation):
            if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", text):
                raise IsolboxError(f"Magic's netlist has no net {net}")
    lines = junction_lines(wells, junctions, substrate)
    out = Path(arguments.out)
    out.write_text("\n".join([
        f"* {arguments.cell}, extracted by Magic from the built layout, with the kit's isolbox",
        "* junctions added by layout/isolbox.py at the drawn deep n-wells. Generated by make.",
        f".subckt {arguments.cell} {' '.join(ports)}",
        *body,
        "* isolbox junctions, each deep n-well's outer size with its ring",
        *lines,
        f".ends {arguments.cell}",
        ""]))
    print(f"{out}: {len(lines)} isolbox junctions added to Magic's {name}")


# RECOGNITION LAYERS

def mark(arguments):
    """Give each deep n-well's ring the layers by which the kit's LVS deck
    knows an isolbox. Magic draws neither."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(arguments.magic_gds)
    count = 0
    for cell in layout.each_cell():
        buried = db.Region(cell.shapes(layout.layer(*NBULAY)))
        if buried.is_empty():
            continue
        rings = db.Region(cell.shapes(layout.layer(*NWELL))).merged().interacting(buried)
        if rings.count() != buried.merged().count():
            raise IsolboxError(f"{cell.name}: {buried.merged().count()} deep n-wells but {rings.count()} rings")
        cell.shapes(layout.layer(*RECOGNITION)).insert(rings)
        for ring in rings.each():
            box = ring.bbox()
            inside = db.Point(box.center().x, box.bottom + 300)
            if not ring.inside(inside):
                raise IsolboxError(f"{cell.name}: the ring at {box} is too narrow for its text")
            cell.shapes(layout.layer(*TEXT)).insert(db.Text("isolbox", db.Trans(inside)))
            count += 1
    layout.write(arguments.gds)
    print(f"{arguments.gds}: isolbox recognition added to {count} rings")


def main():
    parser = argparse.ArgumentParser(description="The pump's isolbox junctions: their recognition layers and netlist lines.")
    commands = parser.add_subparsers(dest="command", required=True)
    marking = commands.add_parser("mark", help="add the kit's isolbox recognition to a GDS")
    marking.add_argument("magic_gds")
    marking.add_argument("gds")
    listing = commands.add_parser("netlist", help="add the isolbox lines to Magic's netlist")
    listing.add_argument("--schematic", required=True)
    listing.add_argument("--cell", required=True)
    listing.add_argument("--spice", required=True, help="Magic's netlist of the flattened cell")
    listing.add_argument("--ext", required=True, help="Magic's extraction file of that cell")
    listing.add_argument("--wells", required=True, help="the deep n-wells that the extraction script found")
    listing.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        (mark if arguments.command == "mark" else netlist)(arguments)
    except IsolboxError as error:
        sys.exit(f"isolbox: {error}")


if __name__ == "__main__":
    main()
