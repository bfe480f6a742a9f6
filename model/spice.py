import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class SimulationError(Exception):
    pass


# DECKS

def deck(title, header, netlist, body, parameters=None):
    """A runnable deck: signoff's header and cells, our parameters, then a bench body.

    The body is a bench file without its title line. $ROOT becomes the project's
    root, as signoff does for its own decks.
    """
    lines = [title, f".include {header}", f".include {netlist}"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name}={value}")
    lines.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def bench_body(path, replacements=None):
    """A bench file without its title line, with exact one-time replacements."""
    text = Path(path).read_text()
    title, _, body = text.partition("\n")
    if not title.strip() or not body:
        raise SimulationError(f"{path}: no title line or no body")
    for old, new in (replacements or {}).items():
        count = body.count(old)
        if count != 1:
            raise SimulationError(f"{path}: '{old}' found {count} times, not once")
        body = body.replace(old, new)
    return body


# RUNS

def run(text, folder, name):
    """Run a deck in batch mode in its folder; the log on success."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    with log_path.open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = log_path.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{log_path}: ngspice ended with code {result.returncode}")
    for line in log_text.splitlines():
        if line.lower().startswith(("error", "fatal")):
            raise SimulationError(f"{log_path}: {line.strip()}")
    return log_text


def figures(log, names, source="log"):
    """The named 'name = number' lines of a log, each printed exactly once."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise SimulationError(f"{source}: {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"{source}: {name} is '{word}', not a number")
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is {word}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no figure {', '.join(missing)}")
    return found


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set")
    return value


def with_parameter(text, name, value):
    """A header with its one '.param name=...' line set to value."""
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise SimulationError(f"the header sets {name} {len(found)} times, not once")
    return pattern.sub(f".param {name}={value}", text)


def subcircuits(text, names):
    """The named .subckt blocks of a netlist and those they use, each once."""
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            if words[1] in blocks:
                raise SimulationError(f"subcircuit {words[1]} is defined twice")
            current = blocks[words[1]] = [line]
            continue
        if current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                current = None
    missing = [name for name in names if name not in blocks]
    if missing:
        raise SimulationError(f"no subcircuit {', '.join(missing)} in the cells")

    # Instances of subcircuits defined in the same file come along
    order = []
    waiting = list(names)
    while waiting:
        name = waiting.pop(0)
        if name in order:
            continue
        order.append(name)
        statement = ""
        for line in blocks[name][1:] + [""]:
            if line.startswith("+"):
                statement += " " + line[1:]
                continue
            words = [word for word in statement.split() if "=" not in word]
            if words and words[0][0].lower() == "x" and words[-1] in blocks:
                waiting.append(words[-1])
            statement = line
    return "\n".join("\n".join(blocks[name]) for name in order) + "\n"
