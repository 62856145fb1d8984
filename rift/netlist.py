import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
NUMBER = re.compile(r"^[+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float

    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def nets(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            seen.update(dict.fromkeys((device.drain, device.gate, device.source, device.body)))
        return list(seen)

    def signal_ports(self):
        return [p for p in self.ports if p not in SUPPLIES]


def model_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set, so the kit's model bins cannot be read")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not path.is_file():
        raise NetlistError(f"model file {path} not found")
    return path


@lru_cache(maxsize=None)
def model_bins(subckt, path=None):
    path = Path(path) if path else model_file()
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read model file {path}: {error.strerror}") from None
    head = re.search(r"^\.subckt\s+" + re.escape(subckt) + r"\s+d\s+g\s+s\s+b\b.*?^\.ends",
                     text, re.M | re.S | re.I)
    if not head:
        raise NetlistError(f"{path}: no subcircuit {subckt}")
    inner = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", head.group(0), re.M)
    if not inner:
        raise NetlistError(f"{path}: subcircuit {subckt} has no transistor line")
    model = inner.group(1)
    bins = []
    pattern = re.compile(r"^\.model\s+" + re.escape(model) + r"\.\d+\s+\w+\s*\n((?:\+.*\n)+)", re.M | re.I)
    for match in pattern.finditer(text):
        values = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", match.group(1)))
        if len(values) != 4:
            raise NetlistError(f"{path}: a bin of {model} lacks its size limits")
        bins.append(tuple(float(values[k]) * 1e6 for k in ("lmin", "lmax", "wmin", "wmax")))
    if not bins:
        raise NetlistError(f"{path}: no model bins for {subckt}")
    return tuple(bins)


def in_bins(w, l, bins):
    tolerance = 1e-6
    return any(lmin - tolerance <= l < lmax - tolerance and wmin - tolerance <= w < wmax - tolerance
               for lmin, lmax, wmin, wmax in bins)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def _size(source, device, key, params):
    if key not in params:
        raise NetlistError(f"{source}: device {device}: missing {key}=")
    text = params[key]
    if not NUMBER.match(text):
        raise NetlistError(f"{source}: device {device}: {key}={text} is not a plain number in um")
    return float(text)


def parse(text, rules, source="netlist", bins_path=None):
    models = {rules.devices.nfet: "n", rules.devices.pfet: "p"}
    subckt = None
    for line in _logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{source}: nested .subckt")
            if len(words) < 2:
                raise NetlistError(f"{source}: .subckt without a name")
            subckt = Netlist(words[1], [w for w in words[2:] if "=" not in w])
        elif head == ".ends":
            if subckt is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            break
        elif subckt is None:
            continue
        elif head.startswith("x") or head.startswith("m"):
            name = words[0]
            positional = [w for w in words[1:] if "=" not in w]
            pairs = [w.split("=", 1) for w in words[1:] if "=" in w]
            params = {}
            for key, value in pairs:
                if key.lower() in params:
                    raise NetlistError(f"{source}: device {name}: {key}= given twice")
                params[key.lower()] = value
            if len(positional) != 5:
                raise NetlistError(f"{source}: device {name} needs drain, gate, source, body and a model")
            drain, gate, src, body, model = positional
            if model not in models:
                raise NetlistError(f"{source}: device {name} uses model {model}, not one of {', '.join(models)}")
            for key in params:
                if key not in ("w", "l"):
                    raise NetlistError(f"{source}: device {name}: parameter {key} is not used by the generator")
            w = _size(source, name, "w", params)
            l = _size(source, name, "l", params)
            if not in_bins(w, l, model_bins(model, bins_path)):
                raise NetlistError(f"{source}: device {name} ({model} w={w:g} l={l:g}) lies outside the kit's model bins")
            if any(d.name.lower() == name.lower() for d in subckt.devices):
                raise NetlistError(f"{source}: device {name} appears twice")
            subckt.devices.append(Device(name, models[model], model, drain, gate, src, body, w, l))
        else:
            raise NetlistError(f"{source}: cannot read line: {line}")
    else:
        if subckt is None:
            raise NetlistError(f"{source}: no .subckt found")
        raise NetlistError(f"{source}: .subckt {subckt.name} has no .ends")
    if len(set(subckt.ports)) != len(subckt.ports):
        raise NetlistError(f"{source}: repeated port in .subckt {subckt.name}")
    for device in subckt.devices:
        expected = "VNB" if device.kind == "n" else "VPB"
        if device.body != expected:
            raise NetlistError(f"{source}: device {device.name} has body {device.body}, expected {expected}")
    return subckt


def read(path, rules):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read schematic {path}: {error.strerror}") from None
    netlist = parse(text, rules, str(path))
    if netlist.name != path.stem:
        raise NetlistError(f"{path}: subcircuit is named {netlist.name}, expected {path.stem}")
    return netlist
