import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build" / "study"
LIMITS = REPOSITORY / "signoff" / "r2v.limits.toml"
MAX_PROCESSES = 4

# signoff's compatibility mode, which bins the kit's devices by finger width, with the model check left on
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

FAILURE_PATTERNS = re.compile(
    r"^\s*error|\berror:|^\s*fatal|could not find|simulation\(s\) aborted|timestep too small"
    r"|singular matrix|no such vector|iteration limit reached|transient op started",
    re.IGNORECASE | re.MULTILINE,
)

# what a deck asks ngspice for
MEASURE_LINE = re.compile(r"^[ \t]*\.?meas(?:ure)?[ \t]+\w+[ \t]+(\w+)", re.IGNORECASE | re.MULTILINE)
PRINT_LINE = re.compile(r"^[ \t]*print[ \t]+(.*)$", re.IGNORECASE | re.MULTILINE)
ECHO_LINE = re.compile(r'^[ \t]*echo[ \t]+"?(\w+) = \$&\w+"?[ \t]*$', re.IGNORECASE | re.MULTILINE)
WRDATA_LINE = re.compile(r"^[ \t]*wrdata[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"\w+|[vi]\([\w.#]+\)", re.IGNORECASE)
PRINT_KEYWORDS = {"all", "col", "line"}

VALUE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class DeckError(SimulationError):
    pass


# where each net of the extracted r2v lies in the schematic's cells
WIRE_NETS = {
    "n1": ("r2v", "N1"),
    "x3_n2": ("r2v_buffer", "N2"),
    "x3_n3": ("r2v_buffer", "N3"),
    "x3_n4": ("r2v_buffer", "N4"),
    "mtj": ("r2v", "MTJ"),
    "x2_p7": ("r2v_comparator", "P7"),
}


def subcircuit_span(lines, name):
    """Indices of the .subckt line of the named subcircuit and of its .ends."""
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt" and line.split()[1] == name]
    if not starts:
        raise DeckError(f"no subcircuit {name}")
    if len(starts) > 1:
        raise DeckError(f"subcircuit {name} is defined {len(starts)} times")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".ends":
            return starts[0], index
        if words and words[0].lower() == ".subckt":
            break
    raise DeckError(f"subcircuit {name} has no .ends")


def nets_of(lines, start, end):
    nets = set(lines[start].split()[2:])
    for line in lines[start + 1:end]:
        words = line.split()
        if words and not words[0].startswith("*"):
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def with_wire(text, wire, places=WIRE_NETS):
    """A capacitor to VSS on every net of wire (fF by extracted net name), in the subcircuit that holds it."""
    lines = text.splitlines()
    for net, femtofarads in wire.items():
        if net not in places:
            raise DeckError(f"no place for the wire of {net}")
        if not femtofarads > 0 or not math.isfinite(femtofarads):
            raise DeckError(f"wire of {net} is {femtofarads!r} fF")
        subcircuit, node = places[net]
        start, end = subcircuit_span(lines, subcircuit)
        if node not in nets_of(lines, start, end):
            raise DeckError(f"subcircuit {subcircuit} has no net {node}")
        lines.insert(end, f"Cwire_{net} {node} VSS {femtofarads:.4f}f")
    return "\n".join(lines) + "\n"


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"model library not found: {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    result = [(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
              for entry in table["corner"]]
    if not result:
        raise SimulationError(f"no corners in {LIMITS}")
    return result


def asked_for(deck):
    """The measurement names and the wrdata files that a deck asks ngspice for."""
    names = {name.lower() for name in MEASURE_LINE.findall(deck) + ECHO_LINE.findall(deck)}
    # a print line with an expression on it names no single measurement
    for arguments in PRINT_LINE.findall(deck):
        words = arguments.split()
        if all(PRINTED.fullmatch(word) for word in words):
            names.update(word.lower() for word in words if word.lower() not in PRINT_KEYWORDS)
    return sorted(names), sorted(set(WRDATA_LINE.findall(deck)))


def missing(log, folder, names, files):
    """What a finished run left out: names without a finite value in its log, files it did not write."""
    absent = []
    for name in names:
        found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S+)", log, re.IGNORECASE | re.MULTILINE)
        try:
            readable = bool(found) and all(math.isfinite(float(value)) for value in found)
        except ValueError:
            readable = False
        if not readable:
            absent.append(name)
    for file in files:
        path = folder / file
        if not path.is_file() or path.stat().st_size == 0:
            absent.append(file)
    return absent


def _run_one(folder, name, deck, spiceinit=SPICEINIT):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    where = f"deck {name} ({folder / 'deck.spice'})"
    names, files = asked_for(deck)
    if not names and not files:
        raise DeckError(f"{where} asks for no measurement")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.spice").write_text(deck)
    with open(folder / "log.txt", "w") as log:
        completed = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "log.txt").read_text(errors="replace")
    failure = FAILURE_PATTERNS.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:text.find("\n", failure.end())].strip()
        if "transient op" in line.lower():
            line = f"no operating point within the deck's iteration limits ({line})"
        raise SimulationError(f"{where}: {line}")
    if completed.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {completed.returncode}")
    absent = missing(text, folder, names, files)
    if absent:
        raise SimulationError(f"{where} ended without {', '.join(absent)}")
    return text


def run_decks(decks, group, processes=None, spiceinit=SPICEINIT):
    """Run every deck in its own folder under build/study/<group>/, at most MAX_PROCESSES (or processes) at once.

    No run has a time limit. A deck is bounded by its own analyses and ngspice's iteration limits, and a run
    fails, naming its deck, when ngspice reports an error or leaves out a measurement that the deck asks for.
    """
    base = BUILD / group
    base.mkdir(parents=True, exist_ok=True)
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(processes or MAX_PROCESSES) as pool:
        futures = {pool.submit(_run_one, base / name, name, deck, spiceinit): name
                   for name, deck in decks.items()}
        try:
            for future in concurrent.futures.as_completed(futures):
                logs[futures[future]] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return logs


def model_check(spiceinit=SPICEINIT):
    """How the runs treat ngspice's model parameter check, for the first lines of a report."""
    words = {line.split()[1] for line in spiceinit.splitlines() if len(line.split()) > 1}
    if "ng_nomodcheck" in words:
        return "ngspice runs with the model check off (ng_nomodcheck)"
    return "ngspice runs with the model check on (.spiceinit: " + ", ".join(spiceinit.strip().splitlines()) + ")"


def signoff_sim(bench, out, corner="tt"):
    """Run signoff's deck of the bench on the netlisted schematic at the corner; the run folders under out/spec/bench."""
    command = ["signoff", "sim", "signoff/r2v.toml", bench, "--schematic", "--corner", corner, "-j", "1",
               "--out", str(out)]
    done = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    lines = done.stdout.strip().splitlines()
    if done.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off."):
        raise SimulationError(f"{' '.join(command)} exited with {done.returncode}:\n"
                              + done.stdout[-2000:] + done.stderr[-2000:])
    return pathlib.Path(out) / "spec" / bench


def signoff_deck(runs, name):
    """The deck of one of signoff's runs (run.sp beside its cells.spice), with the include made absolute."""
    folder = pathlib.Path(runs) / name
    if not (folder / "run.sp").is_file() or not (folder / "cells.spice").is_file():
        raise SystemExit(f"{folder} has no run.sp and cells.spice; run make first")
    return (folder / "run.sp").read_text().replace(".include cells.spice", f".include {folder.resolve()}/cells.spice")


def write_report(group, lines):
    """Write the lines to build/study/<group>/report.txt and print them."""
    text = "\n".join(lines) + "\n"
    (BUILD / group).mkdir(parents=True, exist_ok=True)
    (BUILD / group / "report.txt").write_text(text)
    print(text, end="")


def values(text, names, where):
    found = {}
    for name, value in VALUE_LINE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"{where}: cannot read {name} = {value}") from None
        if not math.isfinite(found[name]):
            raise SimulationError(f"{where}: {name} = {value} is not a finite number")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{where}: missing {', '.join(missing)}")
    return {name: found[name] for name in names}


def table_file(folder, columns):
    rows = []
    for line in pathlib.Path(folder).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SimulationError(f"{folder}: expected {columns} columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SimulationError(f"{folder}: no data")
    return rows
