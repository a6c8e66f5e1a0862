# ----------------------------------------------------------------------------
# noisenet.py  noise sources inserted into the divider netlist
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

from benches.rfdmeas import MeasureError

NOISY_SUFFIX = "_noisy"
BIPOLAR      = re.compile(r"^npn13g2$", re.IGNORECASE)
RESISTOR     = re.compile(r"^(rppd|rhigh|rsil)$", re.IGNORECASE)
SUBCKT       = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS         = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
WAVE_MARK    = "@@wave:{}@@"
WAVE_FIELD   = re.compile(r"@@wave:([^@]+)@@")


@dataclass(frozen=True)
class Source:
    path:   str       # instance path of the device, as in the expanded netlist
    kind:   str       # "npn" (series source at the base) or "res" (series source)
    device: str       # ngspice name of the device's core element


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(text):
    """Subcircuits of a netlist as {name: (header line, [body lines])}."""
    subckts, current = {}, None
    for line in logical_lines(text):
        match = SUBCKT.match(line)
        if match:
            if current is not None:
                raise MeasureError(f"subcircuit {current} has no .ends")
            current = match.group(1).lower()
            subckts[current] = (line, [])
        elif ENDS.match(line):
            if current is None:
                raise MeasureError("an .ends without a .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    return subckts


def instance_fields(line):
    """(name, nodes, reference, parameters) of an X line, or None."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return None
    plain = [index for index, field in enumerate(fields) if "=" not in field]
    if len(plain) < 2:
        raise MeasureError(f"unparsed instance line: {line.strip()}")
    last = plain[-1]
    return fields[0], fields[1:last], fields[last], fields[last + 1:]


# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

def instrument(text, top, instance):
    """Noisy copies of top and every project subcircuit below it.

    text holds the netlist with top and its cells. Every npn13G2 gets a
    series source at its base and every kit resistor one at its second
    terminal, each with a wave marker named after the device's path under
    instance. Returns (copies, sources); the copies are renamed with
    NOISY_SUFFIX so that other instances of the cells stay silent.
    """
    subckts = read_subckts(text)
    top = top.lower()
    if top not in subckts:
        raise MeasureError(f"the netlist has no subcircuit {top}")

    order, paths = [], {}

    def walk(name, path):
        if name in paths:
            raise MeasureError(f"subcircuit {name} is placed twice under {top} "
                               f"({paths[name]} and {path}); its noise would repeat")
        paths[name] = path
        order.append(name)
        for line in subckts[name][1]:
            fields = instance_fields(line)
            if fields and fields[2].lower() in subckts:
                walk(fields[2].lower(), f"{path}.{fields[0].lower()}")

    walk(top, instance.lower())

    copies, sources = [], []
    for name in order:
        header, body = subckts[name]
        copies.append(SUBCKT.sub(lambda match: match.group(0) + NOISY_SUFFIX, header, count=1))
        for line in body:
            fields = instance_fields(line)
            if fields is None:
                copies.append(line)
                continue
            label, nodes, reference, parameters = fields
            path = f"{paths[name]}.{label.lower()}"
            if reference.lower() in subckts:
                copies.append(" ".join([label, *nodes, reference + NOISY_SUFFIX, *parameters]))
            elif BIPOLAR.match(reference):
                if len(nodes) != 4:
                    raise MeasureError(f"npn13G2 {path} has {len(nodes)} nodes, 4 expected")
                inner = f"nb_{label.lower()}"
                copies.append(" ".join([label, nodes[0], inner, *nodes[2:], reference, *parameters]))
                copies.append(f"vn_{label.lower()} {inner} {nodes[1]} {WAVE_MARK.format(path)}")
                sources.append(Source(path, "npn", f"q.{path}.qnpn13g2"))
            elif RESISTOR.match(reference):
                if len(nodes) != 3:
                    raise MeasureError(f"resistor {path} has {len(nodes)} nodes, 3 expected")
                inner = f"nr_{label.lower()}"
                copies.append(" ".join([label, nodes[0], inner, nodes[2], reference, *parameters]))
                copies.append(f"vn_{label.lower()} {inner} {nodes[1]} {WAVE_MARK.format(path)}")
                sources.append(Source(path, "res", f"n.{path}.nr1"))
            else:
                copies.append(line)
        copies.append(f".ends {name}{NOISY_SUFFIX}")

    if not any(source.kind == "npn" for source in sources):
        raise MeasureError(f"no npn13G2 found under {top}, nothing to instrument")
    return "\n".join(copies) + "\n", sources


def render(copies, waves):
    """The noisy copies with each wave marker replaced by waves[path]."""
    used = set()

    def wave(match):
        path = match.group(1)
        if path not in waves:
            raise MeasureError(f"no waveform for {path}")
        used.add(path)
        return waves[path]

    text = WAVE_FIELD.sub(wave, copies)
    extra = sorted(set(waves) - used)
    if extra:
        raise MeasureError(f"waveforms for devices not in the netlist: {' '.join(extra[:3])}")
    return text
