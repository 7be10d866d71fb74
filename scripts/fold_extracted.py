# ------------------------------------------------------------------
# fold_extracted.py   folds Magic's per-finger devices into schematic form
# ------------------------------------------------------------------
"""Fold the parallel fingers of a Magic extraction back into one device.

usage: fold_extracted.py [--devices KIT_DECK.cir] SCHEMATIC EXTRACTED OUT

Magic writes one MOS device a finger. Fingers that share gate, bulk, the
pair of source and drain nets, model, width and length become one device
in the form that the schematic uses for that model and length: ng fingers
of the summed width, or m copies of one finger where the schematic uses m
(the kit's card adds a bulk network that grows with fingers, so m and ng
simulate differently). Junction areas and perimeters are summed on the
net that each side touches, so nothing drawn is lost. Every other device
and every capacitor is kept as extracted.

Magic does not see the kit's ESD diodes. For a cell that holds them, the
kit's KLayout deck writes the devices (--devices), which are added in the
kit subcircuit's terminal order. Their nets must be ports of the cell,
since the two extractions name inner nets differently.
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
JUNCTION = ("ad", "as", "pd", "ps")
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")

# The deck writes its three-terminal ESD class as C B E; the kit's
# subcircuits take VDD PAD VSS, which are C E B.
DECK_ORDER = ("C", "B", "E")
KIT_ORDER = {"diodevss_2kv": ("C", "E", "B"), "diodevss_4kv": ("C", "E", "B")}


class FoldError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise FoldError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FoldError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and body lines of one subcircuit."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise FoldError(f"subcircuit {name} has no .ends")
    raise FoldError(f"no subcircuit {name}")


def instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    params = OrderedDict()
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise FoldError(f"garbled parameter {word!r} in: {line}")
            params[key.lower()] = value
    if len(positional) < 3:
        raise FoldError(f"garbled device line: {line}")
    return positional[0], positional[1:-1], positional[-1], params


def schematic_forms(text, name):
    """'m' or 'ng' for each (model, length) of the schematic's MOS devices,
    and the (model, drain, gate, source, bulk) of each."""
    _, body = subckt(text, name)
    forms = {}
    oriented = set()
    for line in body:
        if not line[0].lower() == "x":
            continue
        _, nets, model, params = instance(line)
        if not MOS.match(model):
            continue
        oriented.add((model, *nets))
        key = (model, round(number(params["l"]) * 1e9))
        multiplied = number(params.get("m", "1")) > 1
        if forms.get(key) == "m" or multiplied:
            forms[key] = "m"
        else:
            forms[key] = "ng"
    return forms, oriented


def kit_devices(text, name, ports):
    """Instance lines of the ESD devices that the kit's deck found in one cell."""
    deck_ports, body = subckt(text, name)
    if sorted(deck_ports) != sorted(ports):
        raise FoldError(f"the kit deck's ports {deck_ports} differ from {ports}")
    lines = []
    for line in body:
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0].lower() != "d" or len(nets) != 4:
            raise FoldError(f"not a three-terminal device of the kit deck: {line}")
        model = nets.pop()
        if model not in KIT_ORDER:
            raise FoldError(f"no terminal order known for {model}: {line}")
        if number(params.get("m", "1")) != 1:
            raise FoldError(f"combined devices, which the deck writes only without no_simplify: {line}")
        inner = [net for net in nets if net not in ports]
        if inner:
            raise FoldError(f"net {inner[0]} is not a port of {name}: {line}")
        terminal = dict(zip(DECK_ORDER, nets))
        lines.append(f"Xk{len(lines)} {' '.join(terminal[t] for t in KIT_ORDER[model])} {model}")
    if not lines:
        raise FoldError(f"the kit deck found no device in {name}")
    return lines


def fold(schematic_text, extracted_text, name, devices_text=None):
    forms, oriented = schematic_forms(schematic_text, name)
    schematic_ports, _ = subckt(schematic_text, name)
    ports, body = subckt(extracted_text, name)
    if ports != schematic_ports:
        raise FoldError(f"ports {ports} differ from the schematic's {schematic_ports}")
    added = kit_devices(devices_text, name, ports) if devices_text is not None else []

    groups = OrderedDict()
    kept = []
    fingers = 0
    for line in body:
        kind = line[0].lower()
        if kind == "x":
            label, nets, model, params = instance(line)
            if MOS.match(model):
                if len(nets) != 4:
                    raise FoldError(f"a MOS device needs four nets: {line}")
                if "w" not in params or "l" not in params:
                    raise FoldError(f"a MOS device without w or l: {line}")
                if number(params.get("ng", "1")) != 1 or number(params.get("m", "1")) != 1:
                    raise FoldError(f"already folded: {line}")
                drain, gate, source, bulk = nets
                rest = tuple((key, value) for key, value in params.items() if key not in JUNCTION + ("w", "l", "ng", "m"))
                key = (model, gate, bulk, frozenset((drain, source)),
                       round(number(params["w"]) * 1e9), round(number(params["l"]) * 1e9), rest)
                groups.setdefault(key, []).append((drain, source, params))
                fingers += 1
                continue
        elif kind not in "crl":
            if kind != ".":
                raise FoldError(f"unexpected line in {name}: {line}")
        kept.append(line)
    if fingers == 0 and not added:
        raise FoldError(f"no MOS device in {name}")

    out = [f"* {name}: Magic's extraction, parallel fingers folded by scripts/fold_extracted.py",
           f".subckt {name} {' '.join(ports)}"]
    if added:
        out[0] += ", kit devices from the kit's KLayout deck"
    out.extend(added)
    for index, (key, members) in enumerate(groups.items()):
        model, gate, bulk, _, width_nm, length_nm, rest = key
        count = len(members)
        # The schematic's orientation where its device joins the same nets,
        # else the one most fingers have. The card is symmetric, so this
        # only names the sides.
        drains = [drain for drain, _, _ in members]
        drain = max(dict.fromkeys(drains), key=drains.count)
        for candidate in key[3]:
            other = next(iter(set(key[3]) - {candidate}), candidate)
            if (model, candidate, gate, other, bulk) in oriented:
                drain = candidate
        source = next(iter(set(key[3]) - {drain}), drain)
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        for member_drain, member_source, params in members:
            area[member_drain] += number(params.get("ad", "0"))
            perimeter[member_drain] += number(params.get("pd", "0"))
            area[member_source] += number(params.get("as", "0"))
            perimeter[member_source] += number(params.get("ps", "0"))
        width = width_nm * 1e-9
        form = forms.get((model, length_nm), "ng")
        if form == "m":
            size = f"w={width * 1e6:.6g}u l={length_nm / 1e3:.6g}u ng=1 m={count}"
            share = count
        else:
            size = f"w={width * count * 1e6:.6g}u l={length_nm / 1e3:.6g}u ng={count}"
            share = 1
        junction = (f"ad={area[drain] / share * 1e12:.6g}p as={area[source] / share * 1e12:.6g}p "
                    f"pd={perimeter[drain] / share * 1e6:.6g}u ps={perimeter[source] / share * 1e6:.6g}u")
        extra = " ".join(f"{k}={v}" for k, v in rest)
        out.append(f"Xf{index} {drain} {gate} {source} {bulk} {model} {size} {junction} {extra}".rstrip())
    out.extend(kept)
    out.append(f".ends {name}")
    return "\n".join(out) + "\n", fingers, len(groups) + len(added)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    deck = None
    if argv[:1] == ["--devices"] and len(argv) > 1:
        deck = Path(argv[1])
        argv = argv[2:]
    if len(argv) != 3:
        print("usage: fold_extracted.py [--devices KIT_DECK.cir] SCHEMATIC EXTRACTED OUT", file=sys.stderr)
        return 2
    schematic, extracted, out = (Path(arg) for arg in argv)
    name = extracted.stem
    try:
        for path in (schematic, extracted) + ((deck,) if deck else ()):
            if not path.is_file():
                raise FoldError(f"{path} is missing")
        devices_text = deck.read_text() if deck else None
        text, fingers, devices = fold(schematic.read_text(), extracted.read_text(), name, devices_text)
    except (FoldError, KeyError) as error:
        print(f"fold_extracted: {name}: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"fold_extracted: {name}: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
