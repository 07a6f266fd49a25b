"""Corner crossings of the extracted r2v, and the wire of the extracted netlist at the kit's R and C extremes.

The locked corners pair each process with one supply and one temperature. A crossing moves a corner's
supply or temperature, which signoff runs itself (signoff sim --corner C --at vdd=V). A wire point sets a
corner's res and cap to one extreme and scales the extracted wire to the same extreme, which signoff
cannot do, because the extracted wire is written as fixed resistors and capacitors.
"""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


class CrossingError(ValueError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: tuple

    def arguments(self):
        """signoff sim's --at arguments."""
        return [word for key, value in self.at for word in ("--at", f"{key}={value:g}")]

    def describe(self):
        return f"{self.corner} at " + ", ".join(f"{key} = {value:g}" for key, value in self.at)


@dataclass(frozen=True)
class WirePoint:
    name: str
    corner: str
    extreme: str

    def describe(self):
        return f"{self.corner} with res, cap and the extracted wire {self.extreme}"


CROSSINGS = (
    Crossing("ss_3v6_cold", "ss_cold", (("vdd", 3.6),)),
    Crossing("sf_3v6_cold", "sf_cold", (("vdd", 3.6),)),
    Crossing("fs_3v6_cold", "fs_cold", (("vdd", 3.6),)),
    Crossing("ff_3v0_hot", "ff_hot", (("vdd", 3.0),)),
    Crossing("sf_3v0_hot", "sf_cold", (("temp", 125.0),)),
    Crossing("fs_3v0_hot", "fs_cold", (("temp", 125.0),)),
    Crossing("tt_2v9", "tt", (("vdd", 2.9),)),
    Crossing("ss_2v9_cold", "ss_cold", (("vdd", 2.9),)),
    Crossing("ss_2v9_hot", "ss_hot", (("vdd", 2.9),)),
)

# both extremes at every corner: the ss and ff corners name one extreme for res and cap, which the
# extracted wire does not follow either
WIRE_POINTS = tuple(WirePoint(f"{corner}_wire_{extreme}", corner, extreme)
                    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_cold")
                    for extreme in ("high", "low"))


# wire factors

TECH = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
NOMINAL, HIGH, LOW = "()", "(hrhc)", "(lrlc)"

# what the r2v layout draws: 5 V diffusion, poly, local interconnect, metal 1 to 3, their contacts and the n-well
RESISTANCES = ("(*mvndiff,mvnsd)/active", "(*mvpdiff,*mvpsd)/active", "(allpolynonres)/active", "(allli)/locali",
               "(allm1)/metal1", "(allm2)/metal2", "(allm3)/metal3", "(nwell)/well")
CONTACTS = ("mvndc,mvnsc,mvndic", "mvpdc,mvpsc,mvpdic", "pc,xpc", "mcon", "m2c", "m3c")
CONDUCTORS = ("*poly", "allli", "allm1", "allm2", "allm3")
BELOW = CONDUCTORS + ("nwell,pwell", "allactivenonfet", "allactive", "allpolynonres")
ROUTING = ("allli", "allm1", "allm2", "allm3")
ROUTING_RESISTANCES = ("(allli)/locali", "(allm1)/metal1", "(allm2)/metal2", "(allm3)/metal3")
CAPACITANCES = ("defaultareacap", "defaultperimeter", "defaultoverlap", "defaultsideoverlap")


@dataclass(frozen=True)
class Entry:
    quantity: str
    statement: str
    nominal: float
    corner: float
    nominal_line: int
    corner_line: int

    @property
    def ratio(self):
        return self.corner / self.nominal


@dataclass(frozen=True)
class WireFactors:
    extreme: str
    selection: str
    source: str
    resistance: Entry
    capacitance: Entry
    entries: tuple


def tech_file(root=None):
    root = root if root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CrossingError("PDK_ROOT is not set")
    path = Path(root) / TECH
    if not path.is_file():
        raise CrossingError(f"no Magic technology file at {path}")
    return path


def extract_statements(text, where="technology file"):
    """{(keyword, types...): {variant: (value, line)}} of the extract section's resist, contact and capacitance lines."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "extract"]
    if len(starts) != 1:
        raise CrossingError(f"{where} has {len(starts)} extract sections")
    variants, found = None, {}
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split("#", 1)[0].split()
        if not words:
            continue
        if words == ["end"]:
            return found
        if words[0] == "variants":
            variants = words[1].split(",") if len(words) == 2 else None
            continue
        if words[0] == "resist":
            key, number = ("resist", words[1]), words[2:3]
        elif words[0] == "contact":
            key, number = ("contact", words[1]), words[2:3]
        elif words[0] in CAPACITANCES:
            key, number = tuple(words[:-1]), words[-1:]
        else:
            continue
        if not number or number[0] == "None":
            continue
        if variants is None:
            raise CrossingError(f"{where}:{index + 1}: {words[0]} before a variants line")
        try:
            value = float(number[0])
        except ValueError:
            raise CrossingError(f"{where}:{index + 1}: cannot read {' '.join(words)!r}") from None
        for variant in variants:
            found.setdefault(key, {})[variant] = (value, index + 1)
    raise CrossingError(f"{where}: the extract section has no end")


def chosen(statements, selection="drawn"):
    """The statements of the layers that the r2v wire is drawn in, or of its routing layers alone."""
    if selection == "routing":
        keys = [("R", key) for key in statements if key[0] == "resist" and key[1] in ROUTING_RESISTANCES]
        keys += [("C", key) for key in statements if key[0] in ("defaultareacap", "defaultperimeter")
                 and len(key) == 3 and key[1] in ROUTING]
        if len(keys) != 3 * len(ROUTING):
            raise CrossingError(f"the technology file has {len(keys)} statements of the routing layers, "
                                f"not {3 * len(ROUTING)}")
        return keys
    if selection != "drawn":
        raise CrossingError(f"selection {selection!r} is neither drawn nor routing")
    keys = []
    for key in statements:
        if key[0] == "resist" and key[1] in RESISTANCES or key[0] == "contact" and key[1] in CONTACTS:
            keys.append(("R", key))
        elif key[0] in ("defaultareacap", "defaultperimeter") and len(key) == 3 and key[1] in CONDUCTORS:
            keys.append(("C", key))
        elif key[0] in ("defaultoverlap", "defaultsideoverlap") and len(key) == 5 and key[1] in CONDUCTORS \
                and key[3] in BELOW:
            keys.append(("C", key))
    wanted = {("resist", name) for name in RESISTANCES} | {("contact", name) for name in CONTACTS}
    absent = sorted(" ".join(key) for key in wanted - {key for _, key in keys})
    if absent:
        raise CrossingError(f"the technology file has no {', '.join(absent)}")
    return keys


def wire_factors(extreme, path=None, selection="drawn"):
    """The factor of every resistor and of every capacitor of the extracted wire at one extreme.

    Each factor is the extreme's value over the nominal one of Magic's own extraction styles, ngspice(hrhc)
    or ngspice(lrlc) against ngspice(), which wrote the wire. The netlist does not say which layer a wire
    element is drawn in, and a merged resistor holds several, so every element takes the greatest ratio of
    the layers drawn at the high extreme and the least at the low one: a bound, not a corner extraction.
    The selection "routing" takes only the sheet resistance and the capacitance to the substrate of local
    interconnect and metal 1 to 3, for comparison.
    """
    if extreme not in ("high", "low"):
        raise CrossingError(f"extreme {extreme!r} is neither high nor low")
    path = Path(path) if path is not None else tech_file()
    statements = extract_statements(path.read_text(errors="replace"), path)
    variant = HIGH if extreme == "high" else LOW
    entries = []
    for quantity, key in chosen(statements, selection):
        values = statements[key]
        if NOMINAL not in values or variant not in values:
            raise CrossingError(f"{path}: {' '.join(key)} has no value for {NOMINAL if NOMINAL not in values else variant}")
        (nominal, nominal_line), (corner, corner_line) = values[NOMINAL], values[variant]
        if not (nominal > 0 and corner > 0 and math.isfinite(nominal) and math.isfinite(corner)):
            raise CrossingError(f"{path}:{corner_line}: {' '.join(key)} is {nominal} nominal and {corner} at {variant}")
        entries.append(Entry(quantity, " ".join(key), nominal, corner, nominal_line, corner_line))
    pick = max if extreme == "high" else min
    deciding = {}
    for quantity in ("R", "C"):
        candidates = [entry for entry in entries if entry.quantity == quantity]
        if not candidates:
            raise CrossingError(f"{path}: no {quantity} statement of the drawn layers")
        deciding[quantity] = pick(candidates, key=lambda entry: entry.ratio)
    return WireFactors(extreme, selection, str(path), deciding["R"], deciding["C"], tuple(entries))


# netlist and deck

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)$", re.IGNORECASE)
PREFIXES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise CrossingError(f"{where}: {text!r} is not a number")
    value = float(match.group(1)) * PREFIXES[match.group(2).lower()]
    if not (math.isfinite(value) and value > 0):
        raise CrossingError(f"{where}: {text!r} is not a positive value")
    return value


def scaled_wire(text, resistance, capacitance, where="cells"):
    """The netlist with every wire resistor (Rw...) and wire capacitor (Cw...) scaled; devices stay."""
    lines, counts = [], {"R": 0, "C": 0}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][:1].upper() in "RC":
            kind = words[0][:1].upper()
            if words[0][1:2].lower() != "w":
                raise CrossingError(f"{where}:{number}: {words[0]} is not a wire element of the extraction")
            if len(words) < 4:
                raise CrossingError(f"{where}:{number}: {line.strip()!r} is cut short")
            value = spice_number(words[3], f"{where}:{number}")
            value *= resistance if kind == "R" else capacitance
            line = " ".join([*words[:3], f"{value:.6e}", *words[4:]])
            counts[kind] += 1
        lines.append(line)
    for kind, name in (("R", "resistor"), ("C", "capacitor")):
        if not counts[kind]:
            raise CrossingError(f"{where} has no wire {name}")
    return "\n".join(lines) + "\n", counts


# (include line, how many the deck holds, what becomes of it at an extreme)
PASSIVE_INCLUDES = (
    (re.compile(r"(/continuous/parameters_res_)(nom|high|low)(\.spice)$", re.MULTILINE), 1,
     lambda match, extreme: f"{match.group(1)}{extreme}{match.group(3)}"),
    (re.compile(r"(/continuous/parameters_cap_)(nom|high|low)(\.spice)$", re.MULTILINE), 1,
     lambda match, extreme: f"{match.group(1)}{extreme}{match.group(3)}"),
    (re.compile(r"(/rescap/res_)(typical|high|low)(__cap_)(typical|high|low)((?:__lin)?\.spice)$", re.MULTILINE), 2,
     lambda match, extreme: f"{match.group(1)}{extreme}{match.group(3)}{extreme}{match.group(5)}"),
)


def wire_deck(deck, extreme, cells, where="deck"):
    """signoff's deck with res and cap at the extreme and its include of cells.spice turned to the scaled copy."""
    lines = deck.split("\n", 1)
    if len(lines) != 2 or not lines[0].startswith("*"):
        raise CrossingError(f"{where} has no title line")
    title, body = lines
    for pattern, count, switched in PASSIVE_INCLUDES:
        found = len(pattern.findall(body))
        if found != count:
            raise CrossingError(f"{where} has {found} lines like {pattern.pattern!r}, not {count}")
        body = pattern.sub(lambda match: switched(match, extreme), body)
    include = re.compile(r"^\.include cells\.spice$", re.MULTILINE)
    if len(include.findall(body)) != 1:
        raise CrossingError(f"{where} does not include cells.spice exactly once")
    body = include.sub(lambda match: f".include {cells}", body)
    title = re.sub(r", res \w+, cap \w+$", "", title.rstrip())
    return f"{title}, res {extreme}, cap {extreme}, wire {extreme} (study/crossings.py)\n{body}"


# rows of the configuration

def load_config(path):
    """The configuration with its included files, as signoff adds them up."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"cannot read {path}: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = load_config(Path(name) if Path(name).is_absolute() else Path.cwd() / name)
        for key, value in other.items():
            if isinstance(value, list):
                config.setdefault(key, []).extend(value)
            else:
                config.setdefault(key, value)
    return config


def bench_rows(config, bench):
    """The rows that a bench feeds, without those at their own supply or temperature."""
    rows = [row for row in config.get("spec", []) if row.get("figure", "").split(".", 1)[0] == bench
            and "at" not in row]
    if not rows:
        raise CrossingError(f"no row of the configuration reads the bench {bench}")
    return rows


def figure_name(row):
    return row["figure"].split(".", 1)[1]


def verdict(row, value):
    """met or missed against the row's min and max."""
    if not math.isfinite(value):
        return "missed"
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def figures_of_log(text, names, where):
    """The value of each name printed once as 'name = number' in an ngspice log."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise CrossingError(f"{where}: {name} is printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise CrossingError(f"{where}: cannot read {name} = {values[0]}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{where}: {name} = {values[0]} is not a finite number")
        found[name] = value
    return found
