"""cdl reader"""

import re
from dataclasses import dataclass, field

MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width_nm: int
    length_nm: int
    fingers: int = 1
    multiplier: int = 1

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def finger_width_nm(self):
        return self.width_nm // self.fingers


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    path: str = ""
    line: int = 0

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        where = f"{self.path}:{self.line}: " if self.path else ""
        raise CdlError(f"{where}{self.name} has no device {name}")


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise CdlError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def to_nm(text):
    metres = parse_value(text)
    nm = round(metres * 1e9)
    if nm <= 0 or abs(nm - metres * 1e9) > 1e-3:
        raise CdlError(f"size {text!r} is not a positive whole number of nm")
    return nm


def _lines(text, where):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            joined.append((number, line))
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"{where}{number}: continuation line with nothing to continue")
            first, previous = joined[-1]
            joined[-1] = (first, previous + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def _size(text, cell, name, key):
    try:
        return to_nm(text)
    except CdlError as error:
        raise CdlError(f"{cell}: device {name} {key}: {error}") from None


def _device(words, cell):
    if len(words) < 6:
        raise CdlError(f"{cell}: short device line {' '.join(words)!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise CdlError(f"{cell}: device {name} has unknown model {model!r}")
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise CdlError(f"{cell}: device {name} has a bare word {word!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise CdlError(f"{cell}: device {name} has no {key}")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise CdlError(f"{cell}: device {name} has unknown parameters {sorted(unknown)}")
    counts = {key: params.get(key, "1") for key in ("ng", "m")}
    for key, text in counts.items():
        if not text.isdigit():
            raise CdlError(f"{cell}: device {name} has a garbled {key}={text}")
    fingers, multiplier = int(counts["ng"]), int(counts["m"])
    if fingers < 1 or multiplier < 1:
        raise CdlError(f"{cell}: device {name} has ng or m below 1")
    width = _size(params["w"], cell, name, "w")
    if width % fingers:
        raise CdlError(f"{cell}: device {name} width does not divide into {fingers} fingers")
    return Device(name, drain, gate, source, bulk, model, width, _size(params["l"], cell, name, "l"),
                  fingers, multiplier)


def _statement(cells, current, words, path, number):
    head = words[0].upper()
    if head == ".SUBCKT":
        if current is not None:
            raise CdlError(f"{current.name} has no .ENDS")
        if len(words) < 2:
            raise CdlError(".SUBCKT without a name")
        if words[1] in cells:
            raise CdlError(f"subcircuit {words[1]} is defined twice")
        return Subckt(words[1], words[2:], path=path or "", line=number)
    if head == ".ENDS":
        if current is None:
            raise CdlError(".ENDS outside a subcircuit")
        missing = [port for port in current.ports if port not in current.directions]
        if missing:
            raise CdlError(f"{current.name}: no PININFO direction for {missing}")
        cells[current.name] = current
        return None
    if current is None:
        raise CdlError(f"line outside a subcircuit: {' '.join(words)!r}")
    if head == "*.PININFO":
        for word in words[1:]:
            port, _, direction = word.partition(":")
            if port not in current.ports or direction not in DIRECTIONS:
                raise CdlError(f"{current.name}: bad PININFO entry {word!r}")
            current.directions[port] = DIRECTIONS[direction]
    elif head.startswith("M"):
        device = _device(words, current.name)
        if any(other.name == device.name for other in current.devices):
            raise CdlError(f"{current.name}: device {device.name} is named twice")
        current.devices.append(device)
    else:
        raise CdlError(f"{current.name}: unsupported line {' '.join(words)!r}")
    return current


def parse(text, path=None):
    where = f"{path}:" if path else "line "
    cells = {}
    current = None
    for number, line in _lines(text, where):
        try:
            current = _statement(cells, current, line.split(), path, number)
        except CdlError as error:
            raise CdlError(f"{where}{number}: {error}") from None
    if current is not None:
        raise CdlError(f"{where}{len(text.splitlines())}: the file ends inside {current.name}, "
                       "which has no .ENDS")
    return cells


def read(path, cell):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except UnicodeDecodeError:
        raise CdlError(f"{path}: not a text file") from None
    except OSError as error:
        raise CdlError(f"{path}: cannot read, {(error.strerror or str(error)).lower()}") from None
    if not text.strip():
        raise CdlError(f"{path}: empty file")
    cells = parse(text, str(path))
    if cell not in cells:
        raise CdlError(f"{path}: no subcircuit {cell}")
    return cells[cell]
