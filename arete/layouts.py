"""Build the layouts of a block's cells in Magic, as many processes at once as make's job count allows."""

import os
import re
import sys
from pathlib import Path

from . import magic


def positive(text, what):
    if not re.fullmatch(r"[1-9][0-9]*", text):
        raise ValueError(f"{what} is {text!r}, not a positive whole number")
    return int(text)


def make_jobs(makeflags):
    """make's job count from MAKEFLAGS: a number, None for a bare -j, 0 when make was not given -j."""
    words = makeflags.split()
    found = 0
    for index, word in enumerate(words):
        # variables given on make's command line follow the --
        if word == "--":
            break
        match = re.fullmatch(r"-j(.*)|--jobs(?:=(.*))?", word)
        if not match:
            continue
        value = match.group(1) if word.startswith("-j") else match.group(2)
        if not value and index + 1 < len(words) and words[index + 1].isdigit():
            value = words[index + 1]
        found = positive(value, f"-j in MAKEFLAGS ({makeflags.strip()!r})") if value else None
    return found


def job_count(environment=None):
    """Magic processes at once: make's -j N, else JOBS, else 1.

    A bare -j sets no limit in make, so without JOBS the answer is None and every cell gets its own Magic
    process, up to one per CPU.
    """
    environment = os.environ if environment is None else environment
    from_make = make_jobs(environment.get("MAKEFLAGS", ""))
    if from_make:
        return from_make
    jobs = environment.get("JOBS", "").strip()
    if jobs:
        return positive(jobs, "JOBS")
    return None if from_make is None else 1


def build_all(builders, argv, compare):
    """Build the named cells of builders (every cell without names); 2 for an unknown cell or job count, 1 for a
    layout that differs from its schematic."""
    names = argv or list(builders)
    unknown = [name for name in names if name not in builders]
    if unknown:
        print(f"unknown cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        jobs = job_count()
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    built = []
    for name in names:
        primitive, schematic = builders[name]()
        problems = compare(primitive, schematic)
        if problems:
            for line in problems:
                print(f"{name}: {line}", file=sys.stderr)
            return 1
        built.append(primitive)
    records = Path("build/match")
    records.mkdir(parents=True, exist_ok=True)
    for primitive in built:
        primitive.write(records)
    magic.build([primitive.cell for primitive in built], "build", jobs=jobs)
    for primitive in built:
        print(f"built {primitive.cell.name}")
    return 0
