"""Read one .subckt from a SPICE file (bench specification, section 8.1).

Handles '+' continuation lines, '*' comment lines, '$' comments, keywords in
any case and SPICE number suffixes (420000u, 1e+06u, 0.42, 1meg). Devices are
4-terminal X or M lines (drain gate source bulk model params); other element
lines (C, R, L, ...) are kept as Element, in file order. Independent of Magic.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional, Union

from ..errors import NetlistError

_NUMBER_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")
_SUFFIX = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}


def parse_value(text: str) -> float:
    """A SPICE number: '420000u' -> 0.42, '1e+06u' -> 1.0, '1meg' -> 1e6.

    Letters after the suffix (units such as the F of '2fF') are ignored, as
    SPICE does. Raises ValueError when the text is not a number.
    """
    m = _NUMBER_RE.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: '{text}'")
    mant = float(m.group(1))
    tail = m.group(2).lower()
    if tail.startswith("meg"):
        return mant * 1e6
    if tail.startswith("mil"):
        return mant * 25.4e-6
    if tail and tail[0] in _SUFFIX:
        return mant * _SUFFIX[tail[0]]
    return mant


def _param_value(text: str) -> Union[float, str]:
    try:
        return parse_value(text)
    except ValueError:
        return text


@dataclass
class Device:
    """A transistor (X or M line with four terminals)."""
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)      # name -> float (or str if not a number)
    raw_params: dict = field(default_factory=dict)  # name -> text as written
    line: int = 0

    @property
    def terminals(self) -> tuple:
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def polarity(self) -> Optional[str]:
        """'n' or 'p' from the model name (nfet/nmos, pfet/pmos), else None."""
        low = self.model.lower()
        if "nfet" in low or "nmos" in low:
            return "n"
        if "pfet" in low or "pmos" in low:
            return "p"
        return None

    def to_line(self) -> str:
        parts = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        parts += [f"{k}={v}" for k, v in self.raw_params.items()]
        return " ".join(parts)


@dataclass
class Element:
    """Another element line (C, R, L, ...): name, nodes, value if it has one."""
    name: str
    nodes: tuple
    value: Optional[float] = None
    tokens: tuple = ()       # the line's tokens after the name, as written
    line: int = 0

    @property
    def kind(self) -> str:
        return self.name[0].upper()

    def to_line(self) -> str:
        return " ".join((self.name,) + tuple(self.tokens))


Item = Union[Device, Element]

# Two-terminal elements: name n1 n2 value-or-model ...
_TWO_TERMINAL = set("CRLDVI")
_VALUED = set("CRL")


@dataclass
class Subckt:
    name: str
    ports: list
    items: list = field(default_factory=list)   # Device and Element, in file order
    path: Optional[Path] = None
    line: int = 0

    @property
    def devices(self) -> list:
        return [it for it in self.items if isinstance(it, Device)]

    @property
    def elements(self) -> list:
        return [it for it in self.items if isinstance(it, Element)]

    @property
    def capacitors(self) -> list:
        return [it for it in self.elements if it.kind == "C"]

    def nets(self) -> list:
        """Every node name, ports first, then in order of appearance."""
        seen: dict = {}
        for p in self.ports:
            seen.setdefault(p, None)
        for it in self.items:
            nodes = it.terminals if isinstance(it, Device) else it.nodes
            for n in nodes:
                seen.setdefault(n, None)
        return list(seen)

    def to_spice(self, port_order: Optional[list] = None) -> str:
        """The subckt as SPICE text; port_order must be a permutation of the ports."""
        ports = list(self.ports)
        if port_order is not None:
            order = list(port_order)
            if sorted(order) != sorted(ports):
                missing = sorted(set(ports) - set(order))
                extra = sorted(set(order) - set(ports))
                raise NetlistError(
                    f"subckt {self.name}: port order {order} is not a permutation of its "
                    f"ports {ports} (missing {missing}, unknown {extra})")
            ports = order
        lines = [f".subckt {self.name} {' '.join(ports)}"]
        lines += [it.to_line() for it in self.items]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def _logical_lines(text: str, where: str):
    """Yield (first physical line number, text) with comments stripped and '+' joined."""
    current: Optional[list] = None
    for num, raw in enumerate(text.splitlines(), start=1):
        line = raw
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # '$' starts a comment at the line start or after white space (ngspice rule).
        m = re.search(r"(^|\s)\$", line)
        if m:
            line = line[:m.start()]
            stripped = line.strip()
            if not stripped:
                continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{where}:{num}: continuation '+' with no line before it")
            current[1] += " " + stripped[1:]
            continue
        if current is not None:
            yield current[0], current[1]
        current = [num, stripped]
    if current is not None:
        yield current[0], current[1]


def _parse_item(tokens: list, where: str, num: int) -> Item:
    name = tokens[0]
    letter = name[0].upper()
    if letter in "XM":
        pos = [t for t in tokens[1:] if "=" not in t]
        kv = [t for t in tokens[1:] if "=" in t]
        first_kv = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
        if any("=" not in t for t in tokens[first_kv:]):
            raise NetlistError(f"{where}:{num}: positional field after a parameter in {name}")
        if len(pos) != 5:
            raise NetlistError(
                f"{where}:{num}: {name} has {len(pos) - 1 if pos else 0} terminals; a device "
                "needs drain gate source bulk and a model")
        params, raw = {}, {}
        for t in kv:
            k, _, v = t.partition("=")
            if not k or not v:
                raise NetlistError(f"{where}:{num}: garbled parameter '{t}' in {name}")
            raw[k] = v
            params[k.lower()] = _param_value(v)
        d, g, s, b, model = pos
        return Device(name, d, g, s, b, model, params, raw, num)
    if letter in _TWO_TERMINAL:
        if len(tokens) < 4:
            raise NetlistError(f"{where}:{num}: element {name} needs two nodes and a value")
        value = None
        if letter in _VALUED:
            try:
                value = parse_value(tokens[3])
            except ValueError:
                raise NetlistError(
                    f"{where}:{num}: element {name} has no numeric value ('{tokens[3]}')") from None
        return Element(name, (tokens[1], tokens[2]), value, tuple(tokens[1:]), num)
    raise NetlistError(f"{where}:{num}: element '{name}' of a kind the reader does not know")


def read_subckt(path, cell: str) -> Subckt:
    """Read the .subckt named cell (any case) from a SPICE file."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as exc:
        raise NetlistError(f"cannot read netlist {path}: {exc}") from exc
    where = str(path)
    found: Optional[Subckt] = None
    inside = False
    for num, line in _logical_lines(text, where):
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            if inside:
                raise NetlistError(f"{where}:{num}: .subckt inside .subckt {found.name}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}:{num}: .subckt with no name")
            if tokens[1].lower() == cell.lower():
                ports = []
                for t in tokens[2:]:
                    if "=" in t or t.lower() == "params:":
                        break
                    ports.append(t)
                found = Subckt(tokens[1], ports, [], path, num)
                inside = True
            continue
        if not inside:
            continue
        if key == ".ends":
            return found
        if key.startswith("."):
            raise NetlistError(f"{where}:{num}: control line '{tokens[0]}' inside .subckt "
                               f"{found.name}")
        found.items.append(_parse_item(tokens, where, num))
    if inside:
        raise NetlistError(f"{where}:{found.line}: .subckt {found.name} has no .ends")
    raise NetlistError(f"{where}: no .subckt {cell}")
