"""Magic Tcl for a cell, and the batch runner."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .pdk import kit_file


def rcfile():
    return kit_file("libs.tech/magic/sky130A.magicrc", what="Magic start-up file")


def script(cell, mag_dir, gds_dir):
    """Tcl that paints the cell, labels its ports and writes .mag and GDS.

    Magic runs in mag_dir and saves the cell by its bare name, because a save
    to a path renames the cell to that path, which then becomes the GDS top cell.
    """
    lines = [
        "drc off",
        "snap internal",
        f"load {cell.name} -force",
        "box values 0 0 0 0",
    ]

    # paint in a fixed layer order so that contacts land on their residues
    order = {layer: rank for rank, layer in enumerate(PAINT_ORDER)}
    for rect in sorted(cell.rects, key=lambda r: order.get(r.layer, len(order))):
        lines.append(f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}")
        lines.append(f"paint {rect.layer}")

    index = 1
    for lab in cell.labels:
        if not NAME.fullmatch(lab.text):
            raise ValueError(f"cell {cell.name}: label {lab.text!r} is not a plain net name")
        rect = lab.rect
        lines.append(f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}")
        lines.append(f"label {lab.text} FreeSans 0 0 0 0 c {rect.layer}")
        if lab.port:
            lines.append(f"port make {index}")
            index += 1

    lines += [
        "select top cell",
        f"property FIXED_BBOX [box values]",
        f"save {cell.name}",
        f"gds write {Path(gds_dir) / cell.name}.gds",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


TCL_ERROR = re.compile(r"invalid command name|wrong # args|^Error|can't read")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

PAINT_ORDER = [
    "nwell",
    "mvndiff", "mvpdiff", "mvpsd", "mvnsd",
    "poly", "mvnmos", "mvpmos",
    "mvndiffc", "mvpdiffc", "mvpsc", "mvnsc", "polycont",
    "locali", "viali",
    "metal1", "via1",
    "metal2", "via2",
    "metal3",
]


def build(cells, build_dir="build", jobs=None):
    """Write one Tcl script per cell and run one Magic process for each, in parallel."""
    build_dir = Path(build_dir)
    tcl_dir, mag_dir, gds_dir, log_dir = (build_dir / sub for sub in ("tcl", "mag", "gds", "log"))
    for folder in (tcl_dir, mag_dir, gds_dir, log_dir):
        folder.mkdir(parents=True, exist_ok=True)

    def one(cell):
        if not NAME.fullmatch(cell.name):
            raise ValueError(f"cell name {cell.name!r} is not a plain name")
        mag = mag_dir / f"{cell.name}.mag"
        gds = gds_dir / f"{cell.name}.gds"
        for old in (mag, gds):
            old.unlink(missing_ok=True)
        tcl = tcl_dir / f"{cell.name}.tcl"
        tcl.write_text(script(cell, mag_dir.resolve(), gds_dir.resolve()))
        log = log_dir / f"magic_{cell.name}.log"
        with open(log, "w") as out:
            result = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl.resolve())],
                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                cwd=mag_dir)
        if result.returncode != 0 or not mag.is_file() or not gds.is_file():
            raise RuntimeError(f"Magic did not write {cell.name} (see {log})")
        errors = [line for line in log.read_text().splitlines() if TCL_ERROR.search(line)]
        if errors:
            raise RuntimeError(f"Magic stopped on {errors[0]!r} in {cell.name} (see {log})")
        return mag

    jobs = jobs or min(len(cells), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=max(jobs, 1)) as pool:
        return list(pool.map(one, cells))
