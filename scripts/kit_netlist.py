# ------------------------------------------------------------------
# kit_netlist.py   the kit's rail clamp and its variant benches
# ------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from pathlib import Path

PAD_CELL = "sg13g2_IOPadIOVdd"
CORE_PAD_CELL = "sg13g2_IOPadVdd"
WRAPPER = "kit_clamp"
SWITCH_PREFIX = "sg13g2_Clamp_"
ANTENNAS = {"dantenna", "dpantenna"}
DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"}

# The copies are renamed, since their ports differ from the kit's and
# signoff would otherwise take them for the kit's own cells.
COPY_PREFIX = ("sg13g2_", "kit_")

# pad-cell nets on the wrapper's nodes
NETS = {"iovdd": "VDD", "iovss": "VSS", "ngate": "g", "res_cap": "x"}

# The core-supply pad clamps vdd to iovss. Its iovdd reaches only the
# switch's guard ring, which is empty in the kit's netlist, so it is tied
# to the rail to keep the copy's port from floating.
CORE_NETS = {"vdd": "VDD", "iovdd": "VDD", "iovss": "VSS", "ngate": "g", "res_cap": "x"}

# Inner nodes of fujclamp that the benches probe, as the kit clamp has them.
# It has no bus, string, buffer or hold, so the rail and the string nodes
# are the clamp's VDD node, the source bus is its VSSC node, and the
# buffer and hold nodes are its inverter's output. The detector's reset
# node sits on the rail in standby. Only figures that depend on g, x and
# the rail are compared.
PROBES = {"g": "g", "x": "x", "rail": "VDD", "n1": "VDD", "n2": "VDD", "src": "VSSC",
          "a": "g", "b": "g", "h": "g", "bd": "VDD"}
PORTS = ("VDD", "VSS", "VSSC")


class KitError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class KitClamp:
    """The generated netlist's text and what it holds."""
    text: str
    switch_devices: int
    switch_width_um: float
    switch_length_um: float
    antennas: list
    parts: list
    pad_cell: str


# ------------------------------------------------------------------
# kit netlist
# ------------------------------------------------------------------
def read_subckts(path):
    """Subcircuits of a SPICE library with one statement a line."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such netlist")
    subckts, current = {}, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise KitError(f"{path}:{number}: continuation lines are not read")
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise KitError(f"{path}:{number}: unexpected .subckt")
            current = Subckt(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"{path}:{number}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(words)
    if current is not None:
        raise KitError(f"{path}: {current.name} has no .ends")
    return subckts


def split_instance(words):
    """(name, nodes, model, parameters) of an X line."""
    parameters = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if not words[0].lower().startswith("x") or len(plain) < 2:
        raise KitError(f"not an instance: {' '.join(words)}")
    return words[0], plain[:-1], plain[-1], parameters


def size_um(parameters, key):
    for word in parameters:
        name, _, value = word.partition("=")
        if name.lower() == key:
            match = re.fullmatch(r"([0-9.eE+-]+)um?", value)
            if not match:
                raise KitError(f"{key}={value}: not in um")
            return float(match[1])
    raise KitError(f"no {key} in {' '.join(parameters)}")


def copy_part(subckts, subckt, switch):
    """The part's lines as copied, its extra ports, its dropped antennas and its switch sizes."""
    ports = list(subckt.ports)
    extra, antennas, lines, sizes = [], [], [], []
    ground = subckt.ports[0]
    for words in subckt.lines:
        name, nodes, model, parameters = split_instance(words)
        if model in ANTENNAS:
            antennas.append(f"{subckt.name}.{name} ({model})")
            continue
        if model in subckts:
            if subckts[model].lines:
                raise KitError(f"{subckt.name}.{name}: nested subcircuit {model} is not copied")
            continue
        if model not in DEVICES:
            raise KitError(f"{subckt.name}.{name}: device {model} is not one of {', '.join(sorted(DEVICES))}")
        if "sub!" in nodes:
            nodes = ["sub" if node == "sub!" else node for node in nodes]
            if "sub" not in extra:
                extra.append("sub")
        if switch and model == "sg13_hv_nmos":
            nodes = ["source" if node == ground and index in (0, 2) else node for index, node in enumerate(nodes)]
            sizes.append((size_um(parameters, "w"), size_um(parameters, "l")))
            if "source" not in extra:
                extra.append("source")
        safe = re.sub(r"[\[\]]", "_", name)
        lines.append(" ".join([safe, *nodes, model, *parameters]))
    copy = copy_name(subckt.name)
    return [f".subckt {copy} {' '.join(ports + extra)}", *lines, f".ends {copy}"], extra, antennas, sizes


def copy_name(name):
    if not name.startswith(COPY_PREFIX[0]):
        raise KitError(f"{name}: not a kit cell name")
    return COPY_PREFIX[1] + name[len(COPY_PREFIX[0]):]


def kit_clamp(library, source_name, pad_cell=PAD_CELL, nets=None, writer="scripts/kit_clamp.py"):
    """The pad cell's clamp parts, without antennas, under a wrapper with fujclamp's ports."""
    nets = NETS if nets is None else nets
    subckts = read_subckts(library)
    if pad_cell not in subckts:
        raise KitError(f"{library}: no {pad_cell}")
    body, wrapper, antennas, parts = [], [], [], []
    switch_sizes = []
    for words in subckts[pad_cell].lines:
        name, nodes, model, parameters = split_instance(words)
        if model not in subckts:
            raise KitError(f"{pad_cell}.{name}: no subcircuit {model}")
        if not subckts[model].lines:
            continue
        switch = model.startswith(SWITCH_PREFIX)
        lines, extra, dropped, sizes = copy_part(subckts, subckts[model], switch)
        body += lines + [""]
        antennas += dropped
        parts.append(model)
        if switch:
            switch_sizes += sizes
        unknown = [node for node in nodes if node not in nets]
        if unknown:
            raise KitError(f"{pad_cell}.{name}: net {', '.join(unknown)} has no place in the wrapper")
        ends = {"sub": "VSS", "source": "VSSC"}
        wrapper.append(" ".join([name, *[nets[node] for node in nodes], *[ends[port] for port in extra],
                                 copy_name(model), *parameters]))
    switches = [model for model in parts if model.startswith(SWITCH_PREFIX)]
    if len(switches) != 1:
        raise KitError(f"{pad_cell}: {len(switches)} switch cells, not one")
    if not switch_sizes:
        raise KitError(f"{switches[0]}: no sg13_hv_nmos")
    if not antennas:
        raise KitError(f"{pad_cell}: no antenna diode found, so the note on the discharge no longer holds")
    lengths = {length for _, length in switch_sizes}
    if len(lengths) != 1:
        raise KitError(f"{switches[0]}: switch devices of several lengths")

    text = "\n".join([
        "* ------------------------------------------------------------------",
        f"* kit_clamp.sp   generated copy of the kit's {pad_cell} clamp",
        "* ------------------------------------------------------------------",
        f"* Written by {writer} from {source_name}; never edited or committed.",
        "* The antenna diodes are left out because the kit's dantenna makes a",
        "* discharge transient crawl. sub! is a port on VSS, and the switch's",
        "* sources are a port of their own on VSSC so that the benches measure",
        "* the switch current. The guard rings are empty in the kit's netlist.",
        f"* Each copy is named with {COPY_PREFIX[1]} for {COPY_PREFIX[0]}.",
        "",
        *body,
        f".subckt {WRAPPER} {' '.join(PORTS)}",
        *wrapper,
        f".ends {WRAPPER}",
        "",
    ])
    return KitClamp(text, len(switch_sizes), sum(width for width, _ in switch_sizes), lengths.pop(),
                    antennas, parts, pad_cell)


# ------------------------------------------------------------------
# variant benches
# ------------------------------------------------------------------
PROBE = re.compile(r"\bv\((x\w+)\.(\w+)\)", re.IGNORECASE)


def variant_deck(text, bench, netlist, top="fujclamp", wrapper=WRAPPER, probes=PROBES,
                 title="the kit's rail clamp", writer="scripts/kit_clamp.py", source=None):
    """A bench deck with another clamp where it instances the top; its stimulus is kept as it is.

    With probes None the other clamp has every inner node of the top, and the probes stay."""
    include = re.compile(rf"^\.include\s+(\S*circuits/{re.escape(top)}\.sp)\s*$", re.IGNORECASE)
    source = source or f"benches/{bench}.sp"
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise KitError(f"{bench}: no title line")
    out = [f"* {bench} bench with {title}, generated by {writer} from {source}"]
    instances, includes = {}, 0
    for line in lines[1:]:
        # Nodesets name the top's inner nodes. They are only hints to the
        # operating point, and the other clamp has no such nodes.
        if probes is not None and line.strip().lower().startswith(".nodeset"):
            continue
        if include.match(line.strip()):
            out.append(f".include {netlist}")
            includes += 1
            continue
        words = line.split()
        if words and words[0].lower().startswith("x") and top in words:
            name, nodes, model, parameters = split_instance(words)
            if model != top or len(nodes) != len(PORTS):
                raise KitError(f"{bench}: cannot place {title} at {line.strip()}")
            if any(not word.startswith("pnp=") for word in parameters):
                raise KitError(f"{bench}: parameter of {name} has no meaning for {title}")
            instances[name.lower()] = dict(zip(PORTS, nodes))
            out.append(" ".join([name, *nodes, wrapper, *(parameters if probes is None else [])]))
            continue
        out.append(line)
    if includes != 1:
        raise KitError(f"{bench}: {includes} includes of circuits/{top}.sp, not one")
    if not instances:
        raise KitError(f"{bench}: no {top} instance")

    def probe(match):
        instance, node = match[1].lower(), match[2]
        if instance not in instances:
            raise KitError(f"{bench}: probe {match[0]} of an instance that is not the clamp")
        if probes is None:
            return match[0]
        if node not in probes:
            raise KitError(f"{bench}: probe {match[0]} has no counterpart in {title}")
        target = probes[node]
        if target in PORTS:
            return f"v({instances[instance][target]})"
        return f"v({match[1]}.{target})"

    return "\n".join(PROBE.sub(probe, line) for line in out) + "\n"
