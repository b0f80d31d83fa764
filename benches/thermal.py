"""Thermal-node nodeset for decks with npn13G2 devices.

The kit's npn13G2 is a subcircuit around a VBIC transistor with self-heating,
whose temperature rise is the internal node t (in volts, one volt a kelvin).
From ngspice's all-zero first guess a Newton step can drive that node to a
temperature where the model's limiting function takes NaN; at ff and -40 C
this made gmin and source stepping fail in 7 of 16 bands of the loop deck.
A nodeset of zero rise on every such node holds the first steps at the
ambient temperature and is then released, so it changes the path to the
operating point and not the operating point itself.
"""
import os
import re

# kit subcircuits whose thermal node is internal (the _5t variants bring it out as a port)
HBTS = {"npn13g2", "npn13g2l", "npn13g2v"}


def logical_lines(text):
    """Join '+' continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _subcircuit_name(words):
    """The subcircuit an X line calls: the last word that is not a parameter."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise ValueError(f"instance line without nodes and a subcircuit: {' '.join(words)}")
    return names[-1].lower()


def subcircuits(texts):
    """Map each subcircuit name to its X instances as (instance, subcircuit)."""
    table = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            # parameters may carry spaces round '=', which a plain split would cut apart
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                # ngspice keeps the first definition of a name and ignores a redefinition
                current = words[1].lower()
                if current in table:
                    current = None
                else:
                    table[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                table[current].append((words[0].lower(), _subcircuit_name(words)))
    return table


def thermal_nodes(texts, top, path):
    """Every npn13G2 thermal node under the instance `path` of subcircuit `top`."""
    table = subcircuits(texts)
    if top.lower() not in table:
        raise ValueError(f"subcircuit {top} is not defined")
    nodes = []

    def walk(subckt, prefix):
        for instance, called in table[subckt]:
            name = f"{prefix}.{instance}"
            if called in HBTS:
                nodes.append(f"{name}.t")
            elif called in table:
                walk(called, name)
            # anything else is a kit cell without an HBT (resistor, capacitor, MOSFET, standard cell)

    walk(top.lower(), path.lower())
    return nodes


def nodeset(texts, top, path):
    """A .nodeset line at zero temperature rise for every thermal node, or a
    comment when the hierarchy holds no npn13G2."""
    nodes = thermal_nodes(texts, top, path)
    if not nodes:
        return "* no npn13G2 thermal nodes"
    return ".nodeset " + " ".join(f"v({node})=0" for node in nodes)


def _includes(text, base):
    """The paths that a netlist text .includes, relative ones taken from base."""
    paths = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".include":
            name = os.path.expandvars(words[1].strip("'\""))
            paths.append(name if os.path.isabs(name) else os.path.join(base, name))
    return paths


def read_with_includes(path, seen=None):
    """The text of a netlist file and of every file it .includes, in order.
    A missing file raises; .lib sections (the kit's models) are not read."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    with open(path) as f:
        text = f.read()
    texts = [text]
    for name in _includes(text, os.path.dirname(path)):
        texts.extend(read_with_includes(name, seen))
    return texts


def nodeset_deck(netlist, top_text, top, path):
    """The nodeset for a deck made of the netlist file and a top text, which
    may define subcircuits itself and .include others."""
    seen = set()
    texts = read_with_includes(netlist, seen)
    for name in _includes(top_text, os.path.dirname(os.path.abspath(netlist))):
        texts.extend(read_with_includes(name, seen))
    texts.append(top_text)
    return nodeset(texts, top, path)


def nodes_of(line):
    """The node names of a .nodeset line that this module wrote."""
    if not line.startswith(".nodeset "):
        raise ValueError(f"not a nodeset line: {line[:40]!r}")
    return re.findall(r"v\(([^)]+)\)=", line)


def fallback_nodeset(log, line):
    """The nodeset line again, with each thermal node at the value of the
    'Initial Transient Solution' table in an ngspice log.

    When gmin and source stepping fail, ngspice's transient operating point
    still gives a solution whose temperature rises are of the right size,
    even where it missed the run's .ic; a second run started from them
    reaches a proper operating point. A node missing from the table or an
    unreadable value raises ValueError.
    """
    marker = "Initial Transient Solution"
    if marker not in log:
        raise ValueError("the log holds no initial transient solution")
    table = {}
    for row in log.split(marker, 1)[1].splitlines():
        words = row.split()
        if len(words) == 2:
            table[words[0].lower()] = words[1]
    values = []
    for node in nodes_of(line):
        if node not in table:
            raise ValueError(f"thermal node {node} is not in the initial transient solution")
        value = float(table[node])
        if value != value or abs(value) > 1e3:
            raise ValueError(f"thermal node {node} reads {table[node]}")
        values.append(f"v({node})={value:.6g}")
    return ".nodeset " + " ".join(values)


def thermal_lines(text):
    """The .nodeset lines of a deck that set only npn13G2 thermal nodes."""
    found = []
    for line in text.splitlines():
        if line.startswith(".nodeset "):
            nodes = nodes_of(line)
            if nodes and all(node.endswith(".t") for node in nodes):
                found.append(line)
    return found


def raised_nodeset(line, rise):
    """The nodeset line again, with every thermal node at a rise of rise kelvin."""
    if not (rise == rise and 0 < abs(rise) < 100):
        raise ValueError(f"a rise of {rise} K is no first guess")
    return ".nodeset " + " ".join(f"v({node})={rise:g}" for node in nodes_of(line))
