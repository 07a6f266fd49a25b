"""Device sizes and nets from a schematic netlisted by xschem."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from .devices import ParameterError, kind_of_model


@dataclass(frozen=True)
class Instance:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    nf: int

    @property
    def finger_um(self):
        return self.w_um / self.nf


@dataclass(frozen=True)
class Child:
    name: str
    cell: str
    nets: tuple


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: dict
    children: dict = field(default_factory=dict)

    def device(self, name):
        if name not in self.instances:
            raise ParameterError(f"subcircuit {self.name} has no instance {name}")
        return self.instances[name]


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ParameterError(f"{where}: {text!r} is not a number") from None


def read_all(path):
    """Every subcircuit in a netlist file, by name."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    defined = {line.split()[1] for line in lines if line.split()[:1] and line.split()[0].lower() == ".subckt"
               and len(line.split()) > 1}
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1], words[2:], {})
            found[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            if positional and positional[-1] in defined:
                if params:
                    raise ParameterError(f"{path}: {words[0]} passes parameters to {positional[-1]}; "
                                         "repeat the instance instead")
                child_name = re.sub(r"^[xX]", "", words[0])
                current.children[child_name] = Child(child_name, positional[-1], tuple(positional[:-1]))
                continue
            if len(positional) != 5:
                raise ParameterError(f"{path}: cannot read instance line {line!r}")
            d, g, s, b, model = positional
            kind = kind_of_model(model)
            where = f"{path}: {words[0]}"
            for key in ("W", "L"):
                if key not in params:
                    raise ParameterError(f"{where} has no {key}")
            nf = int(_number(params.get("nf", "1"), where))
            if "m" in params and _number(params["m"], where) != 1:
                raise ParameterError(f"{where} has m={params['m']}; repeat the instance instead")
            instance_name = re.sub(r"^[xX]", "", words[0])
            current.instances[instance_name] = Instance(
                instance_name, kind, d, g, s, b,
                _number(params["W"], where), _number(params["L"], where), nf)
        elif current is not None and not head.startswith("."):
            raise ParameterError(f"{path}: element {words[0]} is not a kit transistor")

    for subcircuit in found.values():
        for child in subcircuit.children.values():
            ports = found[child.cell].ports if child.cell in found else None
            if ports is None or len(ports) != len(child.nets):
                raise ParameterError(f"{path}: {child.name} gives {len(child.nets)} nets to {child.cell}, "
                                     f"which has {len(ports or [])} ports")
    return found


def read(path, name=None):
    """The subcircuit named name (or the only one) in a netlist file."""
    found = read_all(path)
    if name is None:
        if len(found) != 1:
            raise ParameterError(f"{path} holds {len(found)} subcircuits; name one")
        return next(iter(found.values()))
    if name not in found:
        raise ParameterError(f"{path} has no subcircuit {name}")
    return found[name]


def flatten(cells, name):
    """The subcircuit name with every child expanded, nets and devices named as x<child>_<name>."""
    if name not in cells:
        raise ParameterError(f"no subcircuit {name} to flatten")
    top = cells[name]
    flat = Subcircuit(top.name, list(top.ports), dict(top.instances))
    for child in top.children.values():
        inner = flatten(cells, child.cell)
        nets = dict(zip(inner.ports, child.nets))
        prefix = f"x{child.name}_"
        rename = lambda net: nets.get(net, prefix + net)
        for instance in inner.instances.values():
            flat.instances[prefix + instance.name] = Instance(
                prefix + instance.name, instance.kind, rename(instance.d), rename(instance.g),
                rename(instance.s), rename(instance.b), instance.w_um, instance.l_um, instance.nf)
    return flat
