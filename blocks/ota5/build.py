"""Build the layout of the five-transistor OTA: python3 -m blocks.ota5.build."""

import sys
from pathlib import Path

from arete import magic
from arete.compare import compare
from .cells import BUILDERS


def main(argv=None):
    names = (argv if argv is not None else sys.argv[1:]) or list(BUILDERS)
    unknown = [name for name in names if name not in BUILDERS]
    if unknown:
        print(f"unknown cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    built = []
    for name in names:
        primitive, schematic = BUILDERS[name]()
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
    magic.build([primitive.cell for primitive in built], "build", jobs=1)
    for primitive in built:
        print(f"built {primitive.cell.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
