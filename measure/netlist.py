"""Netlist flattening and device stress"""

import itertools
import os
import re

import numpy as np

from measure import MeasureError
from measure.checks import finite_array

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "cap_cmim"}
LV_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}
TERMINALS = ("d", "g", "s", "b")

# Nodes of each primitive. Elements d, j and m name a model after their nodes
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "t": 4, "s": 4, "w": 2}
NODE_COUNTS.update({"d": 2, "j": 3, "m": 4})
MODELLED = {"d", "j", "m"}

TOKEN = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")


def read_netlist(path):
    """Text of a netlist file with its .include files inlined (paths relative to the including file)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    text = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() in (".include", ".inc"):
            included = os.path.join(os.path.dirname(path), words[1].strip("\"'"))
            text.append(read_netlist(included))
        else:
            text.append(line)
    return "\n".join(text)


def flatten(text, top_instances_prefix="", title_line=False):
    """Every leaf device as (instance path, model, node names), nodes named as ngspice saves them.

    Project subcircuits are expanded down to kit devices and to subcircuits
    that the text does not define. Only top-level elements whose names start
    with top_instances_prefix are expanded. Set title_line for a whole deck,
    whose first line is its title.
    """
    lines = _logical_lines(text.lower(), title_line)
    subckts, top, global_nodes = _definitions(lines)
    prefix = top_instances_prefix.lower()

    devices = []
    for tokens in top:
        if tokens[0].startswith(prefix):
            devices.extend(_expand(tokens, "", {}, subckts, global_nodes, ()))
    if not devices:
        raise MeasureError(f"no devices found under top-level prefix {prefix!r}")
    return devices


def lv_stress(devices, waves):
    """Largest |V(a) - V(b)| (V) over every terminal pair of every sg13_lv device, with its path and pair."""
    lookup = _WaveLookup(waves)
    worst = None
    for path, model, nodes in devices:
        if model not in LV_DEVICES:
            continue
        if len(nodes) != 4:
            raise MeasureError(f"{path}: {len(nodes)} terminals, 4 expected")

        volts = [lookup(node) for node in nodes]
        for (first, first_volts), (second, second_volts) in itertools.combinations(zip(TERMINALS, volts), 2):
            stress = float(np.max(np.abs(first_volts - second_volts)))
            if worst is None or stress > worst[0]:
                worst = (stress, path, (first, second))
    if worst is None:
        raise MeasureError("no sg13_lv devices among the devices")
    return worst


def _logical_lines(text, title_line):
    raw = text.splitlines()[1:] if title_line else text.splitlines()
    lines = []
    for line in raw:
        line = re.sub(r"(^|\s)\$.*", "", line.split(";")[0]).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation line with nothing to continue: {line[:40]!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [TOKEN.findall(re.sub(r"\s*=\s*", "=", line)) for line in lines]


def _definitions(lines):
    subckts, top, global_nodes, open_definitions = {}, [], set(), []
    in_control = False
    for tokens in lines:
        keyword = tokens[0]
        if in_control or keyword == ".control":
            in_control = keyword != ".endc"
        elif keyword == ".subckt":
            definition = _subckt_header(tokens)
            subckts.setdefault(definition["name"], definition)
            open_definitions.append(definition)
        elif keyword == ".ends":
            if not open_definitions:
                raise MeasureError(".ends without .subckt")
            definition = open_definitions.pop()
            # A netlist may repeat a shared cell's definition; only a differing one is an error
            if subckts[definition["name"]] != definition:
                raise MeasureError(f"subcircuit {definition['name']} is defined twice, differently")
        elif keyword == ".global":
            global_nodes.update(tokens[1:])
        elif keyword == ".end":
            break
        elif not keyword.startswith("."):
            (open_definitions[-1]["body"] if open_definitions else top).append(tokens)
    if open_definitions:
        raise MeasureError(f"subcircuit {open_definitions[-1]['name']} has no .ends")
    return subckts, top, global_nodes


def _subckt_header(tokens):
    if len(tokens) < 2:
        raise MeasureError(".subckt without a name")
    ports = []
    for token in tokens[2:]:
        if token == "params:" or "=" in token:
            break
        ports.append(token)
    return {"name": tokens[1], "ports": ports, "body": []}


def _expand(tokens, path, node_map, subckts, global_nodes, parents):
    name = tokens[0]
    instance = path + name
    model, nodes = _element(tokens)
    nodes = [_node(node, path, node_map, global_nodes) for node in nodes]
    if name[0] != "x" or model in KIT_DEVICES or model not in subckts:
        return [] if model is None else [(instance, model, nodes)]

    # Expand a project subcircuit
    definition = subckts[model]
    if model in parents:
        raise MeasureError(f"{instance}: subcircuit {model} instantiates itself")
    if len(nodes) != len(definition["ports"]):
        raise MeasureError(f"{instance}: {len(nodes)} nodes for the {len(definition['ports'])} ports of {model}")
    child_map = dict(zip(definition["ports"], nodes))
    devices = []
    for child in definition["body"]:
        devices.extend(_expand(child, instance + ".", child_map, subckts, global_nodes, parents + (model,)))
    return devices


def _element(tokens):
    """Model name and node list of one element line, or (None, []) for one without nodes."""
    name, letter = tokens[0], tokens[0][0]
    positional = []
    for token in tokens[1:]:
        if token == "params:" or "=" in token:
            break
        positional.append(token)

    if letter == "x":
        if len(positional) < 2:
            raise MeasureError(f"{name}: instance needs nodes and a subcircuit name")
        return positional[-1], positional[:-1]
    if letter == "k":
        return None, []
    if letter == "q":
        names = [index for index, token in enumerate(positional) if not _is_number(token)]
        if not names or names[-1] not in (3, 4):
            raise MeasureError(f"{name}: expected three or four nodes and a model name")
        return positional[names[-1]], positional[: names[-1]]
    if letter in NODE_COUNTS:
        count = NODE_COUNTS[letter] + (letter in MODELLED)
        if len(positional) < count:
            raise MeasureError(f"{name}: {len(positional)} nodes and model names, {count} expected")
        model = positional[count - 1] if letter in MODELLED else letter
        return model, positional[: NODE_COUNTS[letter]]
    raise MeasureError(f"{name}: unsupported element type")


def _is_number(token):
    return re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*", token) is not None


def _node(node, path, node_map, global_nodes):
    if node in ("0", "gnd"):
        return "0"
    if node in global_nodes:
        return node
    return node_map.get(node, path + node)


class _WaveLookup:
    """Node voltages from a waveform dict, by node name or v(name); ground reads 0 V."""

    def __init__(self, waves):
        self.waves = waves
        self.checked = {}
        self.length = None

    def __call__(self, node):
        if node == "0":
            return 0.0
        if node not in self.checked:
            self.checked[node] = self._check(node)
        return self.checked[node]

    def _check(self, node):
        for key in (f"v({node})", node):
            if key in self.waves:
                values = finite_array(self.waves[key], key)
                if self.length is not None and values.size != self.length:
                    raise MeasureError(f"{key}: {values.size} samples, other nodes have {self.length}")
                self.length = values.size
                return values
        raise MeasureError(f"node {node} is not among the waveforms")
