#!/usr/bin/env python3
"""Wire headroom loads

Copies a sign-off run folder (run.sp and cells.spice) and adds one capacitor to
ground on every internal net of the named blocks, the nets of the subcircuits
that they place included, so that a macro bench shows what the wiring of a
drawn block may cost before the block is drawn. A port of a block is not
internal: its load belongs to the level above.

    python3 scripts/headroom_loads.py RUN OUT --cells hoiram_rowdec hoiram_control --farad 1.5f

Then run ngspice on OUT/run.sp in OUT, and the bench's post on OUT's table.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

GROUND = "vss"
FARAD = re.compile(r"^\d+(\.\d*)?(e-?\d+)?[afpn]?$", re.IGNORECASE)


class LoadError(Exception):
    pass


def joined(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines:
                raise LoadError("a '+' line continues nothing")
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped.split(" $ ")[0].strip())
    return lines


def subcircuits(text):
    """Each subcircuit as name -> (ports, element lines)."""
    found, current = {}, None
    for line in joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current:
                raise LoadError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if not current:
                raise LoadError("'.ends' closes no subcircuit")
            current = None
        elif current:
            found[current][1].append(words)
    if current:
        raise LoadError(f"subcircuit {current} is not closed")
    return found


def element_nets(words):
    """Nets of one element line and, for an instance, the subcircuit it places."""
    kind = words[0][0].lower()
    if kind == "x":
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) < 2:
            raise LoadError(f"instance {words[0]} has no nets")
        return nodes[:-1], nodes[-1]
    if kind in "mq":
        return words[1:5] if kind == "m" else words[1:4], None
    if kind in "rcldvie":
        return words[1:3], None
    raise LoadError(f"element {words[0]} is of a kind this script does not read")


def internal_nets(cells, name, seen=None):
    """(subcircuit, net) pairs of every net inside name that is none of its ports, through its own subcircuits."""
    if name not in cells:
        raise LoadError(f"no subcircuit {name}")
    seen = set() if seen is None else seen
    if name in seen:
        return []
    seen.add(name)
    ports, elements = cells[name]
    nets, pairs = [], []
    for words in elements:
        nodes, child = element_nets(words)
        nets += [node for node in nodes if node not in ports and node not in nets and node != "0"]
        if child in cells:
            pairs += internal_nets(cells, child, seen)
    return [(name, net) for net in nets] + pairs


def add_loads(text, names, farad):
    """The netlist with a capacitor from every internal net of names to the subcircuit's ground."""
    cells = subcircuits(text)
    loads = {}
    for name in names:
        for cell, net in internal_nets(cells, name):
            loads.setdefault(cell, []).append(net)
    for cell in loads:
        if GROUND not in cells[cell][0]:
            raise LoadError(f"subcircuit {cell} has no port {GROUND}")
    out, current, count = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        if words and words[0].lower() == ".ends" and current in loads:
            out.append("* headroom loads")
            out += [f"Chead_{net} {net} {GROUND} {farad}" for net in loads[current]]
            count += len(loads[current])
            current = None
        out.append(line)
    return "\n".join(out) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="sign-off run folder with run.sp and cells.spice")
    parser.add_argument("out", type=Path, help="folder to write the loaded copy into")
    parser.add_argument("--cells", nargs="+", required=True, help="blocks whose internal nets take a load")
    parser.add_argument("--farad", default="1.5f", help="capacitance a net, as SPICE writes it")
    options = parser.parse_args()
    try:
        if not FARAD.match(options.farad):
            raise LoadError(f"{options.farad} is not a capacitance")
        for name in ("run.sp", "cells.spice"):
            if not (options.run / name).is_file():
                raise LoadError(f"{options.run / name} is missing")
        text, count = add_loads((options.run / "cells.spice").read_text(), options.cells, options.farad)
    except (LoadError, OSError) as error:
        print(f"headroom_loads: error: {error}", file=sys.stderr)
        return 1
    options.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(options.run / "run.sp", options.out / "run.sp")
    (options.out / "cells.spice").write_text(text)
    (options.out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    print(f"wrote {options.out}, {count} capacitor lines of {options.farad}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
